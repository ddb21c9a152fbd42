CML to CMOS converter
=====================

The converter turns the DCO's differential CML output (about 0.3 V single-ended swing with its common
mode near 1.65 V) into two rail-to-rail 1.2 V clocks. Each side is coupled by a 54 fF MIM cap into a
CMOS inverter that a 21 kohm rppd holds at its own trip point, so the common mode of the DCO never
reaches a thin-oxide gate. Three more inverters follow on each side. CKV comes from the INP side and
is in phase with INP. CKV_BUF comes from the INN side, so the divider and pulse gate on CKV are isolated
from the clock buffer's kickback.

Sizing
------

The first inverter (1 um / 2 um nMOS / pMOS at minimum length) is small so that the DCO sees about
4.6 fF per side through the coupling cap (6.5 fF with the 2 fF wire estimate, from an AC run at tt).
At 3.2 GHz it gives a gain of only about 1.8, because its output also carries the next gate and the
feedback resistor's own capacitance. The resistor is therefore short (40 um of 0.5 um rppd). Stages 2
and 3 are unit inverters run at fanout 1 for gain rather than drive. The output inverters are sized for
their loads (1.5 um / 3 um for the 10 fF of divider and pulse gate on CKV, 1 um / 2 um for the clock
buffer input on CKV_BUF).

IB_CML ends in a diode-connected nMOS and sets nothing. A shared tail mirrored from it was tried under
the first stage. It lifted the first stage trip point about 0.1 V above the second and left CKV at 64 %
of the rail at the slow corner, so it was removed.

Ports
-----

======= ========= ===============================================
Port    Direction Function
======= ========= ===============================================
VCML    supply    1.8 V (not used inside, kept for the interface)
VDD     supply    1.2 V
VSS     supply    ground
INP     input     DCO output, positive
INN     input     DCO output, negative
IB_CML  input     20 uA from bias into a diode nMOS
CKV     output    divider and pulse gate clock, in phase with INP
CKV_BUF output    clock buffer input
======= ========= ===============================================

The block has 17 MOSFETs, 2 rppd and 2 cap_cmim.

Results
-------

Run ``cml2cmos_dev`` (schematic). Two pulse sources swing from VCML - 0.3 V to VCML with 30 ps edges,
each through 200 ohm and 10 fF, and the real bias block feeds IB_CML. CKV drives a divider input copy
plus 4 fF, and CKV_BUF drives the clock buffer into 150 fF. Figures are taken over eight cycles after
8 ns. Delay runs from the input differential crossing to the CKV mid-rail crossing. Power is the
converter's VDD alone.

=================================== ====== ====== ======
Figure at 3.2 GHz                   tt     slow   fast
=================================== ====== ====== ======
CKV duty cycle (%)                  49.9   50.3   50.1
delay INP to CKV (ps)               185    242    135
power (mW)                          0.40   0.28   0.50
=================================== ====== ====== ======

=============== ===== ===== ===== ===== =====
tt (GHz)        2.4   3.2   4.2   5.0   6.0
duty (%)        50.1  49.9  49.1  48.2  fails
delay (ps)      190   185   173   163
CKV swing (%)   109   109   107   97    57
=============== ===== ===== ===== ===== =====

=============== ===== ===== ===== =====
slow (GHz)      2.4   3.2   3.44  4.0
duty (%)        49.7  50.3  52.0  fails
delay (ps)      265   242   233
CKV swing (%)   108   103   94    55
=============== ===== ===== ===== =====

=============== ===== ===== ===== ===== =====
fast (GHz)      2.4   3.2   5.2   6.0   7.0
duty (%)        49.9  50.1  49.7  49.2  47.3
delay (ps)      131   135   126   121   115
CKV swing (%)   109   109   108   107   99
=============== ===== ===== ===== ===== =====

On the DCO's own outputs (spice/dco at tt, BAND 16, FINE 128, with the real bias and the same loads,
15 ns run by hand, schematic) the ring ran at 3.30 GHz with OUTP swinging from 1.49 to 1.77 V. CKV
reached both rails with a duty cycle of 52.6 %, and the converter drew 0.38 mW.

Swing is peak to peak over VDD, and values over 100 % include the overshoot of the edges. The converter
toggles up to about 5 GHz at tt, 3.44 GHz at slow and over 7 GHz at fast. The slow corner has little
margin at the top of its DCO range (3.44 GHz, 94 % swing). A 64 fF coupling cap (8 um) brings that to
97 % at the cost of about 1 fF more input load. The delay falls by about 17 ps from 2.4 to 4.2 GHz at
tt, because the self-biased first stage shifts its operating point with frequency. The loop sees that
as a small change of a fixed offset inside one band.

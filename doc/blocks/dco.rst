DCO
===

The DCO is a three-stage differential CML ring of npn13G2 with rppd loads, run from VCML. Its band
and fine codes set the ring's tail current, and an OTA holds the swing by trimming a thin-oxide pMOS
that sits beside each rppd load. With the swing held, each stage's load conductance is its tail
current over the swing, so the frequency follows I / (swing * C) and rises with both codes. Every
band and fine switch is an nMOS to VSS whose gate is driven straight from the 1.2 V logic.

We chose this over switching rppd load segments together with tail segments. Binary load segments
need 30 pMOS switches (five bits, six ring nodes), and each one needs a gate swing to VCML, which
means a level shifter per bit on top. With current bands the load follows the tail through one
servo, and the swing holds across bands and corners all the same.

Operation
---------

IB_DCO (20 uA from the bias block) ends in a diode of 112 unit devices (sg13_hv_nmos,
0.3 um by 8.3 um, about 0.18 uA each). Every copy of that current is built from the same unit, so
the ratios hold over temperature. A first cut with units of three different sizes moved the band
step against the fine range by 40 % between -40 and 105 C.

* The band DAC sinks a base of 65 units plus 4, 8, 16, 32 and 64 units for BAND0 to BAND4 from a
  pMOS diode (sum), which is mirrored at 6:4 onto the tail line nd.
* The fine DAC sinks 1 to 128 units for FINE0 to FINE7 from a second pMOS diode (fsum), which is
  mirrored at 1:27 onto nd. A band step is therefore 6 units at nd and the whole fine range 9.4,
  about 1.6 band steps. Four units always flow in fsum, so the fold never turns off at code 0.
* nd drives the three ring tails (16 units of nd each) and the replica tail (one unit).

The ring's frequency rises as about I^0.8, not I, because device and wire capacitance grow with the
current. The base is therefore smaller against the steps (65 to 4) than a linear span of 1.8 to
4.2 GHz would need (23 to 1).

Each fine unit is steered between fsum and VCML by a pair of nMOS, the dump side having its gate on
IB_DCO, so the unit stays in saturation whatever the code. A plain series switch let the unit's
drain fall to 0 V when off, and the change of channel charge at turn-on kicked IB_DCO up by 70 mV,
so the ring ran about 30 % fast for over 20 ns after a full-scale fine step. With steering the kick
is about 5 mV, but IB_DCO carries some 7 pF of unit gates and recovers slowly (see Open points).
The band DAC still has plain series switches, because it moves only during the band search and
the saturation steps.

The replica half-stage is one npn13G2 with its base at VCML, like the on device of a ring stage, a
tail of one unit of nd and a load of 3/32 of a ring load (rppd and pMOS scaled alike). The OTA
(hv nMOS pair, thin-oxide pMOS mirror, 20 uA tail from IB_DCO) holds the replica's collector at
VSW by moving vg, the common gate of every load pMOS. A ring stage runs on 16 times the replica
current with 32/3 times its load conductance, so its I * R is 1.5 times the replica drop, about
0.45 V. A three-stage ring runs near sine and reaches only about 0.62 of I * R, which brings the
single-ended swing back to about 0.28 V. The ring common mode sits near VCML - 0.15 V, and the on
device's base-collector junction is forward biased by at most the swing.

The loop has its dominant pole at vg (24 fF MIM to VCML plus the pMOS gates) and settles with a
time constant of about 2.5 ns at tt. A fine code reaches its new frequency only through this loop,
because at a fixed load a change of tail current changes mostly the swing. A step from fine code
127 to 128 (every bit toggles) settles to 0.02 % in about 8 ns at tt. A band step from 15 to 16
at fine code 128 overshoots by 40 % in the
first 3 ns, because the band units' drains are pulled up from 0 V and kick the sum node, and then
settles to 0.5 % in 13 ns and to 0.1 % in 17 ns. The band search allows two reference cycles
(20 ns) of settling.

Sizing
------

============================ ============================================================
Device                       Reason
============================ ============================================================
npn13G2, Nx = 1              0.3 to 0.8 mA a stage across the bands; the smallest emitter keeps
                             device capacitance small against the timing cap
rppd load, 2.2 kohm          lighter than the lowest band needs at the fast corner, so the pMOS
                             beside it always conducts and the servo never runs out of range
load pMOS, 9.6 um / 0.15 um  2.5 mS at VSG 1.0 V (tt); carries the top band at the slow corner
                             with vg still above its floor
timing cap, 60 fF            MIM across each stage sets the band scale (1.8 to 4.2 GHz at tt)
OTA output floor, 0.5 V      from the hv input pair's VGS; keeps the thin-oxide pMOS within 1.3 V
tail devices, hv             16 units of nd each, VDS about 0.8 V at the tail node
============================ ============================================================

MOS junction areas are left at 0, so the kit model computes them. The subcircuit carries 2 fF of
estimated wire on each inner ring node and 3 fF on nd and vg. The DCO has 58 MOSFETs (7 thin-oxide
pMOS loads, 2 thin-oxide pMOS in the OTA mirror, 45 sg13_hv_nmos, 4 sg13_hv_pmos), 7 npn13G2,
7 rppd and 4 cap_cmim.

Ports
-----

======= ========= =================================================================
Port    Direction Function
======= ========= =================================================================
VCML    supply    1.8 V, the ring, replica, OTA and DACs
VDD     supply    1.2 V, not used inside (the codes arrive at its levels)
VSS     supply    ground
IB_DCO  input     20 uA sourced by bias into a diode of 112 units
VSW     input     replica collector target, VCML - 0.3 V from bias
BAND0-4 input     coarse band, binary, 0 / VDD
FINE0-7 input     fine code, binary, 0 / VDD
OUTP    output    ring output, positive (stage 3)
OUTN    output    ring output, negative
======= ========= =================================================================

Results
-------

All figures are from the schematic (estimated wire loads), run by
``signoff sim signoff/hull_chime.toml dco --corner CORNER`` with the real bias and cml2cmos blocks.
The bench sets every band at fine codes 0 and 255 and sweeps fine codes 64, 128 and 192 in the band
whose middle is nearest 3.2 GHz. Each run starts from its operating point, is kicked by a 100 ps
current pulse into OUTP, and is measured from 0.5 to 4.5 ns at 50 points a cycle. Frequency is the
mean period of the rising zero crossings of OUTP - OUTN, swing is the peak-to-peak of OUTP, and
power is the mean of the DCO's own VCML supply. K_DCO is the secant over 64 codes around the lock
code. The slow corner moves the ring to about 0.9 of tt and the fast corner to about 1.15, much less
than the 0.82 and 1.24 of a fixed-load ring, because the servo takes out the rppd spread.

=================================================== ========= ========= =========
Figure                                              tt        slow      fast
=================================================== ========= ========= =========
lowest frequency, band 0, fine 0 (GHz)              1.831     1.648     2.114
highest frequency, band 31, fine 255 (GHz)          4.227     3.752     4.817
smallest overlap of adjacent bands (%)              35.2      32.9      34.4
smallest fine range over band step                  1.51      1.47      1.49
largest fine step (MHz)                             0.50      0.45      0.55
swing at the lock point (V)                         0.281     0.256     0.319
swing over every run (V)                            0.28-0.29 0.25-0.26 0.31-0.33
lock band and fine code for 3.2 GHz                 17, 116   22, 178   12, 126
K_DCO at the lock point (MHz per code)              0.461     0.374     0.510
DCO power at the lock point (mW)                    3.42      3.87      3.10
bench CPU time (s)                                  110       146       231
=================================================== ========= ========= =========

Bands are linear in frequency, about 79 MHz apart at the bottom and 65 MHz at the top at tt
(2.3 % at 3.2 GHz), and every band's fine range is about 1.5 band steps. The 2.4 to 3.2 GHz range
is covered at every corner, with 0.55 GHz to spare above 3.2 GHz at slow and 0.29 GHz below
2.4 GHz at fast.

Open points
-----------

* The measurement window reads about 1.4 % above a settled 40 ns run (band 17, fine 128, tt:
  3.206 GHz in the bench, 3.162 GHz settled), because the swing servo and the tail line are still
  settling from the operating point. The bias differs slightly from run to run, so single 64-code
  segments of the K_DCO table scatter by up to 15 % (for example 0.41 against 0.46 MHz per code at
  tt), while the fine DAC's DC current is linear to 1.5 %.
* A full-scale fine step still kicks IB_DCO by about 5 mV, and the line recovers with a time
  constant of tens of nanoseconds, so the frequency is about 1.5 % high 20 ns after a step from
  code 0 to 255. A steady gate line for the DAC units (a buffered or separately decoupled IB_DCO)
  is the likely fix. Steps of a few codes, as in lock, are not affected.
* At the fast corner the operating point of every run from band 3 up falls back to gmin stepping,
  and the bench takes about 230 s of CPU there, over the 3 minutes allowed a bench run.
* Start-up from EN, supply steps, mismatch and the corner crossings have not been run.

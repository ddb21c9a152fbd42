CML to CMOS converter
=====================

The converter turns the DCO's differential CML output (about 0.26 to 0.3 V single-ended swing with its
common mode near VCML - 0.2 V) into two rail-to-rail clocks on VDD. Each ring output is coupled by a
54 fF MIM cap onto the gate of an nMOS that an rppd holds at its own drain, under a pMOS current source.
A second stage of the same kind follows, coupled again. The third stage compares the two sides through a
pMOS mirror, and an inverter on each side drives the loads. CKV comes from the INP side and is in phase
with INP. CKV_BUF comes from the INN side, so the divider and pulse gate on CKV are isolated from the clock
buffer's kickback.

We bias the first two stages from IB_CML rather than letting each stage find its own trip point. A
self-biased inverter carries only the current that flows through both of its devices at the trip point,
and at ss, -40 C and 1.14 V the two thresholds add up to nearly the whole supply. The earlier all-inverter
converter drew 31 uA there and gave no CKV at 3.2 GHz. The current sources hold 8 x IB_CML in each branch
at every corner.

The first two stages sit at the nMOS gate voltage for their current, which is not where an inverter trips,
so a plain inverter after them set the duty cycle by the difference of the two (39 % at tt, 55 % at
slow_cold with a 3 um pMOS). The third stage avoids that. Its input nMOS have the same current density as
stage 2, and each side takes s2p against s2n through a mirror, so no trip point has to match.

Sizing
------

================================ ========================================================================
Device                           Reason
================================ ========================================================================
coupling caps, 54 fF             0.9 of the ring's swing reaches the gate. At the second stage 24 fF
                                 passed only about half of the swing past the Miller load of that gate.
feedback rppd, 0.5 by 40 um      21 kohm, long against the load and short for its own capacitance
stage 1 and 2 nMOS, 4/0.13 um    VGS 0.64 V at tt, gm/ID about 9 (gm/ID table). The ring sees 3.2 fF
                                 more a side than with the 1/2 um inverter.
current sources, 1/0.25 um, m=8  8 x IB_CML a branch. With 5 x CKV stayed flat at slow_cold.
stage 3 nMOS, 2/0.13 um          half of stage 2, so the same current density and operating point
stage 3 mirror, 2 um to 3 um     1.5 at the output evens the slower pull-up. At 1 the duty cycle of CKV
                                 was 59 % at tt and 72 % at slow_cold.
output inverters                 1.8/3 um for the 10 fF of divider and pulse gate on CKV, 1.2/2 um for
                                 the clock buffer input on CKV_BUF. The nMOS are 1.2 times the usual
                                 width to bring the duty cycle from 53 % to 50 to 52 %.
vbp cap, 24 fF                   holds the shared gate of the eight current sources against kickback
================================ ========================================================================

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
IB_CML  input     20 uA from bias, copied 8 times into each current source
CKV     output    divider and pulse gate clock, in phase with INP
CKV_BUF output    clock buffer input
======= ========= ===============================================

The block has 23 MOSFETs, 4 rppd and 5 cap_cmim.

Results
-------

The figures below are schematic runs of ``benches/dev/cml2cmos_ring.sp``, made by ``signoff sim
benches/crossings/crossings.toml clock_ring --corner tt,slow,fast,slow_cold,fast_hot --at
fclk=2.4e9,3.2e9 -j 1``. The bench drives INP and INN with sines of the ring's own swing (0.26 V
single-ended, from VCML - 0.35 V to VCML - 0.09 V) through 200 ohm and 10 fF, because the ring runs close
to a sine. The real bias block feeds IB_CML. CKV drives a divider input copy plus 4 fF, and CKV_BUF drives
the clock buffer into 150 fF. Figures are taken over eight cycles after 8 ns. Delay runs from the input
differential crossing to the CKV mid-rail crossing. Current is the converter's VDD alone. Swing is peak to
peak over VDD, and values over 100 % include the overshoot of the edges.

========================= ====== ====== ====== ========= ========
Figure at 3.2 GHz         tt     slow   fast   slow_cold fast_hot
========================= ====== ====== ====== ========= ========
CKV swing (%)             107.5  108.4  105.8  108.5     106.3
CKV duty cycle (%)        51.6   51.9   50.9   49.3      51.4
delay INP to CKV (ps)     183    199    170    242       146
current (mA)              1.07   1.02   1.14   0.68      1.42
CLK_OUT swing (%)         104.8  99.7   104.9  102.5     103.7
========================= ====== ====== ====== ========= ========

========================= ====== ====== ====== ========= ========
Figure at 2.4 GHz         tt     slow   fast   slow_cold fast_hot
========================= ====== ====== ====== ========= ========
CKV swing (%)             107.6  109.0  105.9  110.8     106.4
CKV duty cycle (%)        51.5   52.3   51.0   52.2      51.2
delay INP to CKV (ps)     185    203    169    260       142
current (mA)              1.02   0.96   1.11   0.66      1.34
========================= ====== ====== ====== ========= ========

At rest, with both inputs at the same level, the converter draws 871 uA at tt, 889 at slow, 884 at fast,
505 at slow_cold and 1340 at fast_hot (``conv_ac``). The first three stages are biased by current, so the
converter draws nearly as much at rest as when it runs.

The load on each ring output, from an ac run at 3.2 GHz with differential drive (``conv_cin``,
``benches/dev/cml2cmos_cin.sp``), is 9.7 fF in parallel with 6.1 kohm at tt, and 9.0 to 10.4 fF over the
five corners. The all-inverter converter gave 6.5 fF and 9.2 kohm at tt. The 2 fF wire estimate is part of
both.

The extra conductance matters more to the ring than the extra capacitance. Each ring stage's frequency
goes as its load conductance over its capacitance. In band 14 the loads are about 730 uS and, for a
three-stage ring at 3.2 GHz, about 63 fF a node, so 3.2 fF alone would slow the ring by about 1.7 %
(one node pair in three), and 55 uS more conductance alone would speed it up by about 2.5 %. That
estimate gives +0.8 % (+26 MHz). The dco bench at tt measured +14.2 MHz in band 14 (fine code 128,
3194.3 to 3208.5 MHz), which moves the 3.2 GHz code from 134 to 118 at 0.886 MHz a code. The 2.4 GHz
code moves from 92 to 87 in band 7, and band 0 at fine code 0 falls by 24 MHz. The swing at the lock
code falls from 0.284 to 0.273 V. These runs are ``signoff sim signoff/hull_chime.toml dco --corner tt``
(schematic) with and without the mend. They were made before the output nMOS were widened, which moves
the input load by less than 0.02 fF.

The earlier all-inverter converter on the same bench gave 49.3 % duty, 200 ps delay and 0.37 mW at tt and
3.2 GHz, and at slow and 3.2 GHz reached only 80 % of the rail on CKV and 63 % on CLK_OUT. The mend costs
about 0.9 mW at tt and makes CKV 17 ps earlier at 3.2 GHz (26 ps at 2.4 GHz).

The clock buffer needs CKV_BUF close to 50 % at slow. With 1/2 um output inverters CKV_BUF ran at 53 %
there and CLK_OUT reached only 79 % of the rail at a high time of 31 %, so the output nMOS are 1.2 times
wider. On the crossings' own clock bench (0.3 V square edges, ``signoff sim benches/crossings/crossings.toml
clock --corner slow_cold,slow,tt -j 1``) the converter now gives CKV 108.6 % at 49.5 % duty and CLK_OUT
103.6 % at slow_cold, and CLK_OUT 98.9 % at slow.

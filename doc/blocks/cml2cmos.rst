CML to CMOS converter
=====================

The converter turns the DCO's differential CML output (about 0.26 to 0.3 V single-ended swing with its
common mode near VCML - 0.2 V) into two rail-to-rail clocks on VDD. Each ring output is coupled by a
54 fF MIM cap onto the gate of an nMOS that an rppd holds at its own drain, under a pMOS current source.
A second stage of the same kind follows, coupled again. The third stage compares the two sides through a
pMOS mirror, and an inverter on each side drives the loads. CKV comes from the INP side and is in phase
with INP. CKV_BUF comes from the INN side, so the divider and pulse gate on CKV are isolated from the clock
buffer's kickback.

We bias the first two stages from a current source rather than letting each stage find its own trip
point. A self-biased inverter carries only the current that flows through both of its devices at the trip
point, and at ss, -40 C and 1.14 V the two thresholds add up to nearly the whole supply. The earlier
all-inverter converter drew 31 uA there and gave no CKV at 3.2 GHz. The current sources hold 8 times the
reference current in each branch at every corner.

Every stage swings hundreds of millivolts, so the converter's speed follows its current. IB_CML, a copy of
the beta multiplier, falls to 12 uA at ss and -40 C (19.3 uA at tt), so the converter makes its reference
current itself as VCML/6 over an rppd. Six rppd units like those of the bias block's VSW divider give
VCML/6, an OTA with a pMOS pair holds it across xr1 through the follower xm1, and the follower's drain is
the pMOS diode that the eight sources copy. IB_CML only biases the OTA's tail, through a quarter copy.
xr1 is sized so that the reference equals IB_CML at tt, where the converter's operating point, its load on
the ring and the DCO's codes therefore stay as they were. EN opens the divider and holds the follower off,
so the converter draws nothing while disabled.

The count follows the ring through the converter, the divider and the counter at every code that the band
search counts for N = 24 and 32, at tt, slow, fast and both temperature crossings (count bench, rows
count_search, count_search_slow_cold and count_search_fast_hot). At the slow corner's process and supplies
at -40 C it follows up to 4.01 GHz (band 26, fine code 128) and stops at 4.10 GHz (band 27), where the
counter's first stage drops edges first. DIV2 itself stops at 4.20 GHz (band 28). That is 4.8 % above the
highest code of the search there and 25 % above 3.2 GHz. These figures are from the count deck at fine code
128 of bands 25 to 31 (``benches/count.sp``, run through ``hull_chime.bench_count``'s runner, schematic).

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
current sources, 1/0.25 um, m=8  8 x the reference a branch. With 5 x CKV stayed flat at slow_cold.
xr1, 0.5 by 29.6 um              the reference equals IB_CML at tt (vbp 0.4784 V against 0.4785 V)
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
VCML    supply    1.8 V, the reference's divider
VDD     supply    1.2 V
VSS     supply    ground
INP     input     DCO output, positive
INN     input     DCO output, negative
EN      input     high (VDD) enables, low turns the reference off
IB_CML  input     about 19 uA at tt from bias, a quarter of it the tail of the reference's OTA
CKV     output    divider and pulse gate clock, in phase with INP
CKV_BUF output    clock buffer input
======= ========= ===============================================

The block has 34 MOSFETs (one hv), 11 rppd and 6 cap_cmim.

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
CKV swing (%)             107.5  107.1  106.6  111.9     105.2
CKV duty cycle (%)        51.6   50.7   51.3   52.8      50.8
delay INP to CKV (ps)     183    218    155    210       172
current (mA)              1.08   0.88   1.32   0.88      1.13
CLK_OUT swing (%)         104.8  99.7   104.9  103.0     103.7
========================= ====== ====== ====== ========= ========

========================= ====== ====== ====== ========= ========
Figure at 2.4 GHz         tt     slow   fast   slow_cold fast_hot
========================= ====== ====== ====== ========= ========
CKV swing (%)             107.6  108.3  106.7  112.2     105.5
CKV duty cycle (%)        51.5   52.0   51.1   52.8      51.1
delay INP to CKV (ps)     185    226    151    220       170
current (mA)              1.03   0.84   1.27   0.83      1.08
========================= ====== ====== ====== ========= ========

At rest, with both inputs at the same level, the converter draws 882 uA at tt, 730 at slow, 1062 at fast,
704 at slow_cold and 969 at fast_hot (``conv_ac``). The first three stages are biased by current, so the
converter draws nearly as much at rest as when it runs.

The load on each ring output, from an ac run at 3.2 GHz with differential drive (``conv_cin``,
``benches/dev/cml2cmos_cin.sp``), is 9.7 fF in parallel with 6.1 kohm at tt, and 9.1 to 10.5 fF with
5.4 to 7.3 kohm over the five corners. The 2 fF wire estimate is part of it.

The input's conductance matters more to the ring than its capacitance. Each ring stage's frequency goes
as its load conductance over its capacitance. In band 14 the loads are about 730 uS and, for a three-stage
ring at 3.2 GHz, about 63 fF a node, so 1 fF more on each output slows the ring by about 0.5 % and 10 uS
more conductance speeds it up by about 0.5 %.

The clock buffer needs CKV_BUF close to 50 % at slow. With 1/2 um output inverters CKV_BUF ran at 53 %
there and CLK_OUT reached only 79 % of the rail at a high time of 31 %, so the output nMOS are 1.2 times
wider. On the crossings' own clock bench (0.3 V square edges, ``signoff sim benches/crossings/crossings.toml
clock --corner slow_cold,slow,tt -j 3``) the converter gives CKV 111.8 % at 52.9 % duty and CLK_OUT
102.6 % at slow_cold, CLK_OUT 100.0 % at slow and 104.8 % at tt.

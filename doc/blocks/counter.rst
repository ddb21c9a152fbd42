Divider, counter and pulse gate
===============================

The DCO clock CKV drives a TSPC divide-by-2 (``div2``), and DIV2 clocks a five-bit ripple
counter of TSPC toggle stages (``counter``). Together they give a six-bit count of DCO cycles
that wraps every 64 cycles. The pulse gate (``pulse_gate``) turns each rising REF edge into
PULSE for the TDC pump, ends PULSE on the first whole CKV rising edge after a short blanking
(the gated edge, CKG) and captures the count after that edge. REF is never sampled by a
flip-flop clocked from CKV. The gate only arms while CKV is low, and the capture is clocked by
a level that the gated edge sets, so the count and the end of PULSE always refer to the same
edge.

Ports
-----

========== ============================================================ ==========
Cell       Ports, in order                                              MOSFETs
========== ============================================================ ==========
div2       VDD VSS CKV DIV2                                             11
counter    VDD VSS DIV2 Q0 Q1 Q2 Q3 Q4                                  55
pulse_gate VDD VSS REF CKV DIV2 Q0..Q4 PULSE CONV RST COUNT0..COUNT5    124
========== ============================================================ ==========

Every output carries a 2 fF wire load in the schematic. MOS junction areas are left
at zero so that the kit model computes them.

Divider and counter
-------------------

Each stage is the nine-transistor TSPC toggle with an output inverter. The clocked nMOS of the
evaluate stage sits above the data nMOS. With the data device on top, the evaluate node's fall
coupled the input latch node down by about 0.5 V through the gate-source capacitance, and the
slow toggle came out 40 ps later at tt. The output inverter keeps the feedback node light and
gives the next stage a sharp clock.

The divider's evaluate node is precharged through a 0.6 um pMOS and its input latch is 0.5 um, wider than
the counter's 0.22 um. At 0.3 um the divider divides by three when CKV's low phase is short, at ss, -40 C
and 1.14 V from a 4.2 GHz clock with 50 % duty and 60 ps edges or from a 3.4 GHz clock with 55 %, and the
converter's CKV runs at 51 to 53 % duty.

Stage k toggles on the rising edge of Q(k-1), with DIV2 in front of Q0, so DIV2 and Q4..Q0 read
as a binary number count down. The capture inverts Q0..Q4 and keeps DIV2 as it is, so the
count seen by the logic is

    C = 2 * COUNT[5:1] - COUNT0   (mod 64)

which rises by one on every rising CKV edge, up to a constant that the loop never sees
(the counter has no reset).

Measured toggle delays at tt (clock 50 % to output 50 %, 4.3 GHz, counter loaded). The divider's row
is from the duty run below at tt and 4.3 GHz (its 50 % case with 25 ps edges, pulse gate on CKV and
DIV2), the counter's from the earlier capture runs.

================ ============ ============
Edge             rise (ps)    fall (ps)
================ ============ ============
CKV to DIV2      77           110
Qk-1 to Qk       80 to 93     121 to 123
================ ============ ============

TSPC is dynamic. The highest stage holds its state for 16 CKV periods of its clock's low phase,
about 11 ns at 1.5 GHz. The divider and counter counted exactly for 200 CKV cycles at 1.5 GHz
and at 1.0 GHz at ss, 105 C, 1.14 V, and at 1.5 GHz at ff, 105 C, 1.14 V, so the lowest tested
frequency is 1.0 GHz.

Pulse gate
----------

The gate is built from two set-reset latches, both cleared while REF is low:

========= ================================================= ===================================
Node      Function                                          Set, cleared
========= ================================================= ===================================
ARM       REF high, CKV low and DONE low, then held         set while CKV is low, cleared by
                                                            DONE or REF low
CKGB      NAND(CKV, ARM), the gated edge (active low)       follows CKV while ARM is high
DONE      NAND latch                                        set by CKGB, cleared by REF low
PULSE     NOR(REFB, DONE), REF and not DONE                 rises after REF, falls after CKGB
CONV      DONE through two inverters                        rises after PULSE falls
========= ================================================= ===================================

ARM is a single complex gate with a keeper, so it comes up one gate delay after REF rises (if
CKV is low) or after CKV falls (if REF rose while CKV was high). Because its pull-up passes
through a pMOS gated by CKV, ARM can never rise while CKV is high, and the first CKV rising edge
that meets ARM high is a whole edge rather than a runt. The two gate delays from REF to ARM
form the blanking. When ARM rises at the same moment as CKV, the ARM latch resolves like any
arbiter. No cycle in the runs below lost its count to such a race.

CKGB falls one gate after CKV rises and DONE rises one gate after that, through a single pMOS.
DONE clears ARM, which ends CKGB, but only after DONEB has already fallen and holds DONE.
PULSE is REF and not DONE, so it falls three gates after the gated CKV edge. Its width is a
constant offset plus the time from the end of blanking to the gated edge, so it runs from about
125 ps to 125 ps plus one DCO period at tt. The TDC offset absorbs the constant part.

The count is captured by six TSPC flip-flops clocked from a tap chain on DONE. DONE's rising
edge is a level held until REF falls, so it is never shortened on its way down the chain. The
first tap (two inverter pairs, about 140 ps at tt) clocks the DIV2 flip-flop near the middle of
DIV2's stable window after the gated edge, which is one DCO period long. Each further tap adds
one inverter pair sized to the delay of a counter stage (about 90 ps at tt against 93 to 127 ps
for the toggle stages) and clocks the flip-flop of the next Q bit. Every bit is therefore read
after the change that the gated edge started, and both delays move together over corners. Bit
Qk is stable for 2^(k+1) DCO periods, so the ripple bits have a wide margin and COUNT0 has the
narrowest one.

COUNT0 keeps the polarity of DIV2 (nine-transistor TSPC core and output inverter). COUNT1 to
COUNT5 are Q0 to Q4 inverted, taken from the inverting output stage of the TSPC core. That
node is static while its tap is high, which covers the falling REF edge where the logic reads
COUNT, and holds dynamically while REF is low (5 ns, shorter than the counter's own hold).
DIV2 with Q4..Q0 counts down, so with this polarity

    C = 2 * COUNT[5:1] - COUNT0   (mod 64)

rises by exactly one on every rising CKV edge. For example, 24 CKV edges between two gated
edges advance C by 24.

RST = NOR(REF, RX), where RX is REFB through an rppd and cap_cmim RC (about 10 kohm and 24 fF)
and an inverter. RST is asserted about 0.5 ns after REF falls and released one gate after REF
rises, which is before ARM can rise. It drives the 20 fF of reset switches in the pump, CDAC
and SAR.

Results
-------

The duty runs clock the divider, the counter and an idle pulse gate from a 100 ohm source at 40, 45, 50, 55
and 60 % duty, each with 25 and 60 ps edges, and read DIV2's and Q0's periods over 6 ns against CKV's
(``signoff sim benches/crossings/crossings.toml div2_duty --corner tt,fast --at fck=4.3e9,6.5e9`` and
``--corner slow,slow_cold --at fck=4.6e9``, schematic). The other figures come from the schematic, from the
capture testbench (``benches/capture.sp``). The
testbench drives CKV from a 100 ohm source with 25 ps edges and REF from a 100 ohm source with
30 ps edges, loads CKV with 10 fF and RST with 20 fF, and runs ten REF cycles at the corner's
top band and ten at 2.41 GHz. Both CKV frequencies sit 1/10 of a period per REF cycle off a
multiple of 100 MHz, so the gated edge walks across the DIV2 and ripple transitions. The count
error is the number of REF cycles in which the count read at the falling REF edge did not
advance by the number of CKV rising edges between the two PULSE falling edges.

=============================== ======== ========== ============================================
Run                             Corner   Figure     Value
=============================== ======== ========== ============================================
div2 and Q0, duty run           tt       4.3 GHz    both divide exactly at every duty and edge
div2 and Q0, duty run           tt       6.5 GHz    div2 exact but at 60 % with 60 ps edges; Q0
                                                    drops edges
div2 and Q0, duty run           fast     4.3, 6.5   both divide exactly at every duty and edge
div2 and Q0, duty run           slow     4.6 GHz    div2 exact at every duty and edge; Q0 drops
                                                    edges
div2 and Q0, duty run           ss -40 C 4.6 GHz    div2 exact at every duty and edge; Q0 exact
                                                    at 45 to 55 % and at 60 % with 25 ps edges
div2 and counter, 200 cycles    slow     1.0 GHz    exact
div2 and counter, 200 cycles    ff 105 C 1.5 GHz    exact (1.14 V)
capture, both runs              tt       count      0 errors in 18 steps
capture, both runs              slow     count      0 errors in 18 steps
capture, both runs              fast     count      0 errors in 18 steps
capture, 4.31 GHz               tt       PULSE      125 ps to 323 ps
capture, 2.41 GHz               tt       PULSE      133 ps to 504 ps
capture, 3.51 GHz               slow     PULSE      174 ps to 411 ps
capture, 2.41 GHz               slow     PULSE      175 ps to 535 ps
capture, 5.21 GHz               fast     PULSE      96 ps to 247 ps
capture, 2.41 GHz               fast     PULSE      95 ps to 466 ps
capture                         tt       CONV       at least 47 ps after PULSE falls, at most
                                                    0.66 ns after REF rises
capture                         slow     CONV       at least 68 ps after PULSE falls, at most
                                                    0.76 ns after REF rises
capture                         fast     CONV       at least 32 ps after PULSE falls, at most
                                                    0.57 ns after REF rises
capture                         tt       RST        asserted 0.52 ns after REF falls, released
                                                    53 ps after REF rises
capture                         slow     RST        0.72 ns, 74 ps
capture                         fast     RST        0.38 ns, 41 ps
=============================== ======== ========== ============================================

The shortest PULSE is 95 ps (fast) and the longest 535 ps (slow at 2.41 GHz), inside the TDC's
range. The closest margin is the RST delay at the fast corner, 0.38 ns against the 0.3 ns that
the logic needs to read CODE and COUNT after REF falls.

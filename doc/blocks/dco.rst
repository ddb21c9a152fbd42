DCO
===

The DCO is a three-stage differential CML ring of npn13G2 with rppd loads, run from VCML. Each of the
32 bands switches rppd load segments together with tail current, so the stage's I * R stays the same in
every band and the frequency follows 1 / (R * C). A fine current DAC adds tail current, and a small
triode pMOS beside each load takes exactly that current, so a fine code moves the frequency in
proportion to its current.

Every current in the ring is a copy of one unit current, which is set from the swing reference rather
than from the beta multiplier. An OTA holds the drop of the unit current across a twin of one load
segment at VCML - VSW (about 0.3 V), so the unit is (VCML - VSW) / R. VSW then cancels out of the
frequency to first order. IB_DCO from the bias block only biases the two OTAs.

Operation
---------

**Reference.** The twin segment (one unit of rppd with its always-on switch) runs from VCML to node x,
and 60 unit devices (sg13_hv_nmos, 0.3 um by 8.3 um) sink its current through a cascode whose gate is
on VDD. The OTA drives their common gate ng until x sits at VSW. The unit segment is 35.5 kohm at tt,
so the reference is about 8.5 uA and one unit device about 0.14 uA.

**Bands.** Each ring node carries an always-on base of 12 units and binary segments of 1.17, 2, 4, 8
and 16 units for BAND0 to BAND4. A segment is an rppd with an sg13_hv pMOS switch at its VCML end, and
a unit is one twin of the reference segment. The switch gates swing from 0 to VCML through one level
shifter a bit, because VCML reaches 1.89 V at fast, which is over the thin oxide's limit. The level
shifter needs no inverter: its second input is a common-gate nMOS whose source is the BAND line. The
band DAC sinks 6 unit devices a band unit from the pMOS diode sum, which is mirrored at 1.5 onto the
tail line nd, and each ring tail is 12 times nd. A stage therefore sinks 1.78 * (VCML - VSW) / R a
unit, and its I * R is about 0.53 V whatever the band.

**Fine code.** The fine DAC sinks one unit device a code, plus a fixed offset of 102 units, from the
pMOS diode fsum. fsum is folded 16:1 onto nd, so the whole code range is 1.77 band units of tail
current. A second 16:1 leg feeds the replica half-stage: one npn13G2 with its base at VCML, a load of one
unit segment and a second rppd below it, and one fine pMOS, the same device as each ring node's fine
share. The servo OTA holds the tap between the two rppd at VSW by moving vg, the gate of every fine
pMOS, so the replica's pMOS sees a 0.6 V drop and carries 13.5/12 of one ring tail's fine current.
The pMOS runs in triode, so at the ring's 0.53 V drop each fine share carries about its own tail's fine
current. The offset keeps the pMOS conducting at code 0.

**Off segments.** An off segment still reaches AC ground through the switch's drain capacitance and
the rppd's own capacitance. We made the switches small (R_on 16.6 kohm a unit, about 0.47 of the
segment) so that bits 2 to 4 keep under 5 % of their conductance at 3.2 GHz. A one-unit segment keeps
63 % and bit 1 keeps 14 %, set by the rppd's own capacitance, which no switch size removes (AC runs of
single segments at tt, in the DCO's sizes). Bit 0 is therefore 1.17 units, which evens the band steps
over the span.

**Ring.** The ring's nodes are p1, n1, p2, n2, OUTP and OUTN, and OUTP and OUTN drive the CML-to-CMOS
converter. A 40 fF MIM capacitor across each stage sets the band scale. The ring runs close to a sine,
so the single-ended swing is about half of I * R.

Sizing
------

================================ ========================================================================
Device                           Reason
================================ ========================================================================
npn13G2, Nx = 1                  0.2 to 0.7 mA a stage; the smallest emitter keeps device capacitance
                                 small against the timing cap
unit segment, rppd 18.7 kohm     with its switch 35.5 kohm, so a band unit is 28 uS and the reference
                                 8.5 uA
switch, sg13_hv_pmos 0.56/0.45   R_on 16.6 kohm a unit; a larger switch raises what an off segment keeps
fine pMOS, sg13_lv_pmos 0.5/0.15 short, so its channel capacitance stays small against its conductance;
                                 gate never below about 0.6 V, within the thin oxide's limit
tail, 12 times nd                stage I * R of 1.78 * (VCML - VSW), about 0.53 V, for a swing near 0.3 V
timing cap, 40 fF                span wide enough for the corner spread of rppd and switches
OTA pairs, sg13_hv_nmos 4/1      weak inversion for a few mV of systematic offset
vg cap, 150 fF                   keeps the servo stable with the replica node at about 70 kohm
================================ ========================================================================

MOS junction areas are left at 0, so the kit model computes them from the widths. The subcircuit
carries 2 fF of estimated wire on each inner ring node, 3 fF on nd and vg, 5 fF on ng and 4 fF on each
switch gate line. The DCO has 127 MOSFETs, 7 npn13G2, 39 rppd and 4 cap_cmim.

Ports
-----

======= ========= =================================================================
Port    Direction Function
======= ========= =================================================================
VCML    supply    1.8 V, the ring, replica, OTAs, DACs and level shifters
VDD     supply    1.2 V, gate of the reference cascodes (the codes arrive at its levels)
VSS     supply    ground
IB_DCO  input     20 uA sourced by bias, biases the two OTAs
VSW     input     swing reference, VCML - 0.3 V from bias
BAND0-4 input     coarse band, binary, 0 / VDD
FINE0-7 input     fine code, binary, 0 / VDD
OUTP    output    ring output, positive (stage 3)
OUTN    output    ring output, negative
======= ========= =================================================================

Results
-------

All figures are from the schematic with estimated wire loads, the real bias block and the CML-to-CMOS
converter as load, run by ``signoff sim signoff/hull_chime.toml dco --corner CORNER`` (the crossings
with ``--at``). The bench sets every band at fine codes 0 and 255, then sweeps codes 64, 128 and 192 in
the band whose middle is nearest 3.2 GHz and runs the code nearest 3.2 GHz four times: as it is, with
VSW 10 mV higher (through a 0 V source in the bench's VSW line), with VCML 10 mV higher, and 5 K
colder. Each run starts from its operating point, is kicked by a 100 ps current pulse into OUTP and is
saved from 0.4 ns at 50 points a cycle. A band's end codes are measured over 4.5 periods of the band's
frequency guess (the band below at code 255, plus 5 %), which holds three or four whole periods between
the first and last rising crossing (three in 46 of the 64 band-end runs at tt in CI), and band
0 over 4.5 ns. The fine sweep and the four runs at the lock code are measured over 2.4 ns, because K_DCO
and the sensitivities are differences of a few MHz between runs. Frequency is the mean period of the
rising zero crossings of OUTP - OUTN, swing the peak-to-peak of OUTP, and the base-collector voltage is
v(p1) - v(n2), the largest forward bias of a ring device. K_DCO is the secant over 64 codes around the
lock code. The band and code for 2.4 GHz are read off a straight line through the band's end codes.

The run time goes with the number of cycles simulated and with the 71 operating points. The band-end
windows hold 4.5 cycles where they held 6.5 and at least 2.4 ns, which took 7 to 14 cycles a run above
2.7 GHz. The ring's period settles within about three cycles of the kick, so a window of 4.5 cycles from
0.4 ns reads a band up to about 0.1 % low (0.03 % with the earlier window, tt, band 14), and both end codes
of a band see the same start.

Each of the 71 runs solves its own operating point from the bench's guesses. The level shifters' latches
are guessed with every band bit low, and the replica emitter and the two fold diodes follow the corner's
temperature, which the bench reads at its first operating point and passes back to the guesses with
``alterparam`` and a reset. With these guesses Newton converges in about 30 iterations at tt, fast, slow
and -40 C, and fast and 105 C. Only the first operating point, solved before the temperature is known,
still steps gmin at fast and at slow and -40 C. Without the latch guesses, and with the emitter and
diodes guessed at 27 C, every operating point at slow and -40 C fell back to gmin stepping (about 700
iterations). At slow (ss and 105 C), and at tt and 105 C, every operating point still needs dynamic gmin
stepping, because the HBT temperature limiting receives a NaN in the first Newton steps (at slow even
from a guess of every node at its solution). The bench solves with KLU and a gmin factor of 100. KLU
failed that gmin stepping with the default factor, and it runs the transients 5 to 15 % faster than
Sparse. The bench saves only the vectors that it writes or reads, which takes it from about 390 MB to
40 MB and saves 20 to 30 s a run.

The drift is taken 5 K below the corner's temperature. At slow and -40 C the operating point at -35 C
failed after dynamic gmin, true gmin and source stepping, with a singular matrix at the gate of xmo1,
an input device of the fine servo's OTA, while every band and fine run and the operating point at -45 C
converged. Operating points
at the 3.2 GHz code 5 K below the corner converged at tt, slow, fast and both crossings.

The table below is from the present netlists and this bench, one ``signoff sim`` run a corner. The
column "tt, earlier" is the bench with its earlier windows and the drift taken 5 K warmer, on the same
netlists and under the same machine load, for comparison. Run times are of one core with all eight cores
of the machine busy, from the bench with its present operating-point guesses, solver and saved vectors,
whose figures
agree with the table within 0.01 %.

================================================== ========= ========= ========= ========= ========= =========
Figure                                             tt        tt,       slow      fast      slow,     fast,
                                                             earlier                       -40 C     105 C, low
                                                                                                     supplies
================================================== ========= ========= ========= ========= ========= =========
lowest frequency, band 0, fine 0 (GHz)             1.506     1.506     0.997     2.208     1.306     1.537
highest frequency, band 31, fine 255 (GHz)         5.099     5.100     3.381     7.454     4.386     5.330
smallest overlap of adjacent bands (%)             36.1      36.4      42.5      17.5      38.2      42.0
smallest fine range in band steps                  1.56      1.57      1.70      1.21      1.62      1.72
lock band and fine code (fine sweep)               14, 118   14, 118   29, 182   5, 86     19, 93    13, 139
K_DCO at that code, fine step (MHz per code)       0.886     0.886     0.542     1.336     0.743     0.930
band and fine code for 2.4 GHz                     7, 90     7, 87     18, 144   0, 134    10, 147   6, 155
K_DCO there (MHz per code, end-code line)          0.941     0.933     0.572     1.432     0.854     0.987
swing at the lock code (V)                         0.272     0.273     0.253     0.298     0.258     0.261
swing over every run (V)                           0.26-0.30 0.26-0.30 0.23-0.26 0.27-0.34 0.24-0.27 0.25-0.28
largest base-collector forward voltage (V)         0.323     0.324     0.285     0.375     0.299     0.316
VCML current at the lock code (mA)                 1.51      1.51      1.67      1.44      1.46      1.46
DCO power at the lock code (mW)                    2.72      2.72      2.85      2.72      2.50      2.49
drift at the lock code (MHz per K)                 -6.08     -6.07     -5.97     -5.40     -5.51     -6.29
df/dVSW at the lock code (MHz per mV)              0.92      0.92      1.15      0.43      0.47      1.12
df/dVCML at the lock code (MHz per mV)             1.53      1.53      1.89      1.11      1.66      1.86
run time (s)                                       163       298       227       210       210       195
================================================== ========= ========= ========= ========= ========= =========

The shorter windows move no figure at tt by more than 1 % of its value. The 2.4 GHz code, read off the
end codes of band 7, moves from 87 to 90. The drift taken 5 K below tt agrees with the one taken 5 K
above within 0.2 %. At slow and -40 C the bench now prints
every figure, and both crossing rows are met (1.306 GHz against at most 2.4, 4.386 GHz against at least
3.2).

The table below is from the fine fold of 16:1 (1.77 band units), from the dco runs of a ``signoff run`` of
the whole configuration on a clean clone, made with earlier netlists and the earlier bench.

================================================== ========= ========= ========= ========= =========
Figure                                             tt        slow      fast      slow,     fast,
                                                                                 -40 C     105 C, low
                                                                                           supplies
================================================== ========= ========= ========= ========= =========
lowest frequency, band 0, fine 0 (GHz)             1.530     1.012     2.261     1.272     1.592
highest frequency, band 31, fine 255 (GHz)         5.093     3.370     7.467     4.362     5.336
smallest overlap of adjacent bands (%)             36.2      42.1      18.0      38.9      41.8
smallest fine range in band steps                  1.57      1.72      1.22      1.64      1.72
band and fine code for 3.2 GHz                     14, 134   30, 73    5, 81     19, 148   13, 125
K_DCO at that code, fine step (MHz per code)       0.886     0.554     1.290     0.755     0.920
band and fine code for 2.4 GHz                     7, 92     18, 165   0, 103    11, 75    6, 123
K_DCO there (MHz per code, end-code line)          0.906     0.573     1.347     0.811     0.947
swing at the 3.2 GHz code (V)                      0.284     0.262     0.308     0.270     0.271
swing over every run (V)                           0.27-0.31 0.25-0.27 0.28-0.35 0.25-0.28 0.26-0.28
largest base-collector forward voltage (V)         0.324     0.286     0.380     0.302     0.313
VCML current at 3.2 GHz (mA)                       1.52      1.66      1.44      1.48      1.45
DCO power at 3.2 GHz (mW)                          2.74      2.83      2.72      2.54      2.48
drift at the 3.2 GHz code (MHz per K)              -5.84     -5.74     -5.15     -5.55     -5.92
df/dVSW at the 3.2 GHz code (MHz per mV)           0.89      1.08      0.50      0.48      1.09
df/dVCML at the 3.2 GHz code (MHz per mV)          1.52      1.92      1.11      1.69      1.82
================================================== ========= ========= ========= ========= =========

A first fold of 18:1 left the fast corner's bands 27 and 28 (near 6.5 GHz) overlapping by 7.2 %, under the
specification's 10 %, so the fold is 16:1. With the 18:1 fold the drift run of the slow and cold case (at
-35 C) stopped at the replica HBT's operating point, which voided that bench run. With 16:1 the same run
completes.

The ring runs at about 0.66 of tt at slow and 1.45 at fast, much wider than the 0.82 and 1.24 of rppd
alone, because the switch resistance is 0.47 of each segment and moves with the MOS corner and
temperature. The bands are linear in frequency, about 115 MHz apart at tt, and each band's fine range
is 1.4 to 2 band steps. The smaller steps follow bit 0, whose off segment keeps part of its conductance
at high frequency.

Open points
-----------

* The fine step at 3.2 GHz is 0.89 MHz at tt and 1.34 MHz at fast (16:1 fold), over the 0.7 MHz of
  the jitter budget. The band steps and the fine range scale together with the corner spread, and a fine range
  small enough for 0.7 MHz at fast leaves the overlap under 10 %. A smaller corner spread needs larger
  switches, which keep more of an off segment's conductance.
* A one-unit segment keeps 63 % and bit 1 keeps 14 % of its conductance at 3.2 GHz when off, over the
  10 % that the switch sizing aims at. The cause is the rppd's own capacitance, not the switch. Bit 0
  at 1.17 units was not run on its own.
* The ring drifts by about -5.8 MHz per kelvin at 3.2 GHz (-1800 ppm/K). The rppd's TC1 of 170 ppm/K
  explains a tenth of it, and the rest has not been split by source. The fine range at tt is used up by
  about 35 K, so a band step must follow.
* The base-collector junction of an on device is forward biased by up to 0.32 V at tt and 0.38 V at
  fast (swing 0.27 to 0.35 V). It does not conduct there, but it is not zero.
* A bench run takes 163 s at tt, 210 s at fast, 227 s at slow, 210 s at slow and -40 C and 195 s at
  fast and 105 C of one core on a busy machine, so all but tt are over the 3 minutes allowed. Nearly
  all of it is the transients at 50 points a cycle, and at slow the gmin stepping of every operating
  point adds about 80 s. A window starting earlier than 0.4 ns would read the band ends 0.1 to 0.7 % differently,
  because the period is still settling there (estimate from the model bench's runs at the lock band).
* Start-up from EN, supply steps, band and fine step settling and mismatch have not been run on this
  design.

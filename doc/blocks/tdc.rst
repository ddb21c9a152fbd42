TDC
===

The TDC turns the interval between a REF edge and the next DCO edge into a 7-bit code, in the charge
domain, after the charge-pump and SAR converter of *Charge-Domain Time-to-Digital Converter and Its
Application to Fractional-N Frequency Synthesizer* (chapter 4). While PULSE is high, a pseudo-differential
current-steering pump sources a current into the top plate TOPP and sinks the same current from TOPN. The
two top plates belong to two binary cap_cmim arrays, and an asynchronous SAR then digitises the difference
by moving the bottom plates of the same capacitors, so no charge is ever shared between a sampling and a
DAC array.

The pulse gate, the pump and the two arrays form one subcircuit, ``tdc_front_end``
(``spice/tdc_front_end.spice``), which is the block that gets drawn. ``tdc`` (``spice/tdc.spice``) adds
the comparator and the SAR control to it, and the analog top and the testbench instantiate ``tdc``. The
pump current comes from ``pump_ref``, a switched-capacitor reference.

Step
----

Each side has a unit capacitor Cu (1.14 um square, 2.13 fF with its edge). The SAR switches one side at a
time (monotonic switching), so one code is the time in which the pump moves the difference by
Cu * VDD / Ctot, and Ctot drops out:

    step = Cu * VDD / (2 * I_pump)

``pump_ref`` charges C_ref to VDD and discharges it into a summing node held at VDD/2 once per REF period,
so its current is 1.5 * C_ref * VDD * f_ref. An OTA closes that loop, with a zero at 74 ns (106 k and 0.7 pF)
that keeps it damped at slow. The pump copies it by M = 11, so

    step = T_ref * Cu / (3 * M * C_ref)

VDD cancels between the reference and the SAR full scale, and the step follows the crystal and a capacitor
ratio (C_ref = 124 fF against Cu = 2.13 fF), not rppd. This gives 5.2 ps, which leaves room for one 2.4 GHz
period plus a margin at each end of the code range (next section).

The formula holds only if C_ref's charge moves completely in PH2. Its bottom plate falls through a
1u/0.5u nMOS in about 1.5 ns at slow, slowly enough that the 2u switch to the summing node keeps the top
plate above VSS, and both plates have settled well before REF rises. The pull-down of the first cut
(0.3u/0.5u) was still ramping when PH2 ended, so the unit came out 12 % low at tt and 34 % low at slow, and
the step at slow was 6.7 ps. C_ref was then 142 fF, and it was cut to 124 fF so that the step at tt stayed
at 5.2 ps.

Offset plate
------------

The gate passes no DCO edge earlier than its blanking (about 70 ps after REF at tt, see the results), and
in lock the interval spans the blanking plus up to one DCO period, 417 ps at 2.4 GHz. We want code 0 just
below the shortest pulse and code 127 well beyond the longest, with at least 11 LSB over the 3-sigma
offset at each end.

The half-scale offset is split between the two weight-64 plates. When RST falls, 32 units of TOPN rise and
32 units of TOPP fall, which puts the first comparison at half scale. TOPP then starts low and TOPN high, so
both sides of the pump keep their headroom at slow. An offset plate of 14 units on TOPP rises at the same
moment, so the SAR starts 14 LSB nearer zero. A 14-unit plate on TOPN stays at VSS, and the other halves
of the weight-64 plates stay at VSS too, so both top plates keep the same capacitance. For example, at tt
the pulse 98 ps after REF reads 18 and one 2.4 GHz period after the shortest pulse reads 97 (see the
results).

Timing
------

A conversion runs on the SAR's own DONE, not on REF:

1. REF rises. RST falls one gate later and releases the top plates. Half of plate 64 of TOPN and the
   TOPP offset plate rise, and half of plate 64 of TOPP falls.
2. PULSE runs from REF to the gated DCO edge. GATED is set by that edge and raises CONV.
3. The SAR converts, and DONE rises after bit 0. The output latches take CODE while DONE is high and RST
   is low.
4. RST rises once DONE is up and REF is low, about four gates after DONE (0.2 ns at slow). It resets the
   top plates, the bottom plates and the SAR, and clears GATED. CODE holds from RST until the next DONE.
5. The logic samples CODE and COUNT on the next rising REF edge.

COUNT holds from its capture until tap k of the capture chain rises in the next cycle, which is after the
next gated edge. The capture bench prints that hold as count_hold_ps.

The comparator clock is CMP_CLK = NOR(DECP, DECN, enb, holdb), where holdb is validb inverted. It rises
six gates after a decision. The plate path is two gates long, because each bottom-plate driver takes the
node of its set cell directly. Every comparison therefore sees a settled plate.

The reset ends when the top-plate difference has settled within 1 mV and each plate within 5 mV of its
level at the next REF edge. At slow DONE comes late, so the reset has little time. Every reset switch is a
transmission gate (an nMOS alone has about 0.15 V of overdrive at mid-rail there), and a third gate, three
times as wide, shorts the two plates. About 0.3 ns into the reset the half-scale plates flip back and kick
the difference by about 110 mV, and it is this kick that sets the length of the reset (about 1.2 ns after
DONE at slow).

Two hazards sit in the reset path. DONE reaches the RST gate through three inverters that are fast when DONE
rises and slow when the SAR clears it, because GATED, cleared by RST, must take over the hold of RST before
DONE has gone. The RST gate reads GATED through two inverters (GATEDR), because the latch node itself must
stay lightly loaded. A late ARM, with REF rising just as CKV rises, leaves only a short CKGB pulse, and a
loaded GATED then fails to latch within it.

Pump and sampling array
-----------------------

The pump sources are lv nMOS and pMOS at L = 1 um and gm/ID 6 to 8, copies of the 1.5u/1u reference unit.
PULSE is buffered by two inverters. The pMOS side steers on one gate delay before the nMOS side, and both
sides switch off with the same skew, so each side integrates the whole pulse. When PULSE is low the current
is dumped to the far rail. The reset level vcm comes from a 21 k rppd divider with 1 pF.

Each array holds 64 + 32 + ... + 1 unit capacitors, the 14-unit offset plate and a fixed 0.52 pF that
limits the swing of a top plate to about 0.25 V (about 0.85 pF in all, 3.0 mV per LSB differential).

The comparator is a StrongARM latch with an nMOS pair (4u/0.2u) and an 8u tail. The control is made of set
cells (a precharged node, an nMOS stack, a keeper and a weak hold device), token cells and seven dynamic
output latches.

Ports
-----

``tdc``:

================ ========= =====================================================================
Port             Direction Function
================ ========= =====================================================================
VDD, VSS         supply    1.2 V CMOS supply, ground
REF              input     100 MHz reference
CKV              input     DCO clock from cml2cmos
DIV2, Q0 to Q4   input     divider and ripple counter state
VB_PUMP          input     nMOS gate voltage of the 22.4 uA reference unit, from pump_ref
CODE0 to CODE6   output    code, LSB first, latched at DONE, held until the next DONE
DONE             output    high from the last decision until RST
COUNT0 to COUNT5 output    captured count, held until the next capture
================ ========= =====================================================================

``tdc_front_end`` has the same inputs and, in addition:

================ ========= =====================================================================
Port             Direction Function
================ ========= =====================================================================
DONE             input     the SAR's DONE, which starts the reset
SW0 to SW13      input     low raises a bottom plate. SW0..SW5 serve the TOPP array (weights
                           1..32) and SW7..SW12 the TOPN array. SW13 is RST through two
                           inverters and drives half of TOPN plate 64 and the TOPP offset
                           plate. SW6 is SW13 inverted and drives half of TOPP plate 64.
CONV             output    high from the gated edge until RST
RST              output    reset of top plates, bottom plates and SAR
TOPP, TOPN       output    top plates, to the comparator
COUNT0 to COUNT5 output    as above
================ ========= =====================================================================

``pulse_gate`` gained the input DONE (after Q4). The internal latch that ends PULSE is now called GATED.

Testbench
---------

``benches/tdc.sp`` runs bias, pump_ref and ``tdc`` on transistors. REF (100 MHz, 30 ps edges) comes
through 100 ohm, and so does CKV, which has one rising edge each REF cycle (280 ps high). The same deck
serves the corner runs and the mismatch samples, so it is kept short, because every REF cycle costs about
6.5 s of one core whatever it measures. After ten settling cycles with the edge 300 ps after REF, the bench
measures 13 cycles with the edge placed at these delays after REF:

============== ============= ===============================================================
Delays (ps)    Spacing (ps)  Purpose
============== ============= ===============================================================
65 to 145      20            shortest pulse that the gate passes, at every corner
255, 365       110           middle of the transfer
475, 530       55            within 30 ps of the shortest pulse plus one 2.4 GHz period, at
                             every corner
580 to 700     40            top code, at every corner and under mismatch
============== ============= ===============================================================

The measured intervals come out about 8 ps shorter than these delays, through the edge ramps and the
100 ohm. The range is the span of the points in the monotonic, unsaturated run, so it reads low by at
most one spacing at each end, 20 ps at the low end and 40 ps at the top with this sweep. A coarse sweep
can only make the range read lower. The fit weights each point by the mean of its gaps to its neighbours,
so the sparse middle counts as much as it would in a uniform sweep. DIV2 and Q0 to Q4 are held low through
200 ohm. The post script fails a run whose VB_PUMP moves more than 2 mV during the sweep.

The reference loop is preset to its settled vg at each corner (0.633, 0.554 and 0.485 V at slow, tt and
fast, from runs of pump_ref and bias alone), and the deck fits vg against the supply. REF starts low, so
the first discharge of C_ref comes at 15 ns, and sum starts 0.12 V below VDD/2 to make up for it. At fast
0.11 V stopped the run with "timestep too small" at 14 ns, and 0.16 V at 21 ns.

Mismatch moves the settled VB_PUMP by several mV from the preset, and VB_PUMP settles with a time
constant of about five REF cycles. With four settling cycles the drift over the sweep reached 1.78 mV in
one of ten mismatch samples and -2.30 mV at the fast_hot crossing, against the 2 mV that the post script
allows. With six, two of the 20 samples in CI (11 and 13) still moved 3.04 and 2.97 mV, so the bench is back
to the earlier start, ten settling cycles with sum 0.12 V low. With ten and the 20-point sweep of that time,
``signoff sim signoff/hull_chime.toml tdc --corner tt --samples 13`` passed every sample (the largest drift
was -1.17 mV), with a step sigma/mean of 0.0240.

The sweep then went from 20 measured points to the 13 above, which cuts a run from 31 to 24 REF cycles (about
2.5 minutes of one core), so the 20 samples take about 50 core-minutes. ``signoff sim signoff/hull_chime.toml
tdc --corner tt --samples 20`` passed every sample with the largest drift 1.47 mV (samples 11 and 13 again), a
step sigma/mean of 0.0248, steps from 4.84 to 5.30 ps, ranges from 515 to 555 ps and a 3-sigma offset of 9.8
LSB. The 13-point sweep against the 20-point one at each corner:

============== ================ ================ ================
Figure         tt               slow             fast
============== ================ ================ ================
step (ps)      5.137 (5.135)    5.090 (5.172*)   5.402 (5.387*)
range (ps)     555 (555)        575 (575*)       535 (555*)
offset (LSB)   1.21 (1.11)      -7.94 (-6.37*)   7.85 (7.87*)
============== ================ ================ ================

The figures in brackets are the 20-point sweep with ten settling cycles, those marked * with six (CI run of
commit 752bd11). The range at fast reads 20 ps lower because the top points are now 40 ps apart. At slow the
three shortest points are blanked, so the fit runs over ten points and the step moves by 1.6 %. The tables
below were made with six settling cycles and the 20-point sweep, and were not run again.

``python3 -m hull_chime.bench_tdc`` takes as the interval of each cycle the time from the REF rising edge
to the CKV edge that ended PULSE, reads CODE at the next rising REF edge, as the logic does, and fits the
interval against the code over the longest run of points that is unsaturated and never falls. A cycle
without DONE had its edge blanked and is counted apart. CODE read 0.4 ns after DONE must equal CODE at the sampling edge.

================== ===================================================================================
Figure             Meaning
================== ===================================================================================
step_ps            slope of interval against code over that run
range_ps           interval span of that run
offset_lsb         code that the fit gives at zero interval
dnl_lsb, inl_lsb   code widths between transitions (averaged over the three to four codes between two
                   points at the ends, about ten in the middle), distance from the fit beyond half an
                   LSB
shortest_ps        shortest interval that was converted
code_shortest      code at that interval
code_longest       code at the converted point nearest one 2.4 GHz period later
end_margin_lsb     the smaller of code_shortest and 127 - code_longest
code_mid_3g2       fitted code at the shortest pulse plus half a 3.2 GHz period, the loop's target
done_ns            latest DONE after REF, and done_margin_ns to the next REF edge
reset_end_ns       latest end of the reset after REF, and reset_margin_ns to the next REF edge
================== ===================================================================================

``benches/front_end.sp`` runs bias, pump_ref and ``tdc_front_end`` alone, with DONE from a source 5.5 ns
after REF, SW13 from RST through two inverters and SW6 through three. It samples the top-plate difference 2.5 ns
after REF, raises the TOPP unit plate at 3 ns and samples again at 4.5 ns, so the LSB is measured on the same array in
the same run. ``python3 -m hull_chime.bench_front_end`` prints range_ps, the longest span of intervals
whose differences all lie within half an LSB of their own straight-line fit. The deck runs at reltol 1e-4,
because the default leaves errors of about 0.5 mV on the plates.

Results
-------

Every figure here is from the schematic. The tdc runs are ``signoff sim signoff/hull_chime.toml tdc
--corner CORNER --samples 0`` with the sweep described above. Power is the average over the sweep at 100
MHz, the TDC (front end, comparator and SAR) from its own supply and pump_ref from its own. The last
column of each pair is the earlier sweep (31 uniform points after 10 settling cycles) on the same
netlists, for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, earlier
     - fast
     - fast, earlier
     - slow
     - slow, earlier
   * - step (ps)
     - 5.16
     - 5.17
     - 5.39
     - 5.36
     - 5.17
     - 5.14
   * - monotonic, unsaturated range (ps)
     - 555
     - 540
     - 555
     - 567
     - 575
     - 567
   * - untrimmed offset (LSB)
     - 1.3
     - 1.8
     - 7.9
     - 7.2
     - -6.4
     - -7.1
   * - DNL (LSB)
     - 0.82
     - 0.34
     - 0.74
     - 0.28
     - 1.42
     - 0.42
   * - INL beyond the half LSB of quantisation (LSB)
     - 6.7
     - 6.9
     - 4.6
     - 5.5
     - 5.7
     - 7.7
   * - shortest converted interval (ps) and its code
     - 77, 26
     - 96, 13
     - 57, 21
     - 69, 14
     - 117, 14
     - 123, 14
   * - code one 2.4 GHz period after the shortest pulse
     - 101
     - 98
     - 94
     - 96
     - 94
     - 96
   * - code at mid-window at 3.2 GHz (loop target)
     - 46.6
     - 50.6
     - 47.4
     - 49.2
     - 46.5
     - 47.3
   * - DONE after REF, margin to the next REF edge (ns)
     - 5.44, 4.56
     - 5.49, 4.51
     - 3.98, 6.02
     - 4.00, 6.00
     - 7.61, 2.39
     - 7.72, 2.28
   * - end of the reset after REF, margin (ns)
     - 6.24, 3.77
     - 6.23, 3.77
     - 5.50, 4.50
     - 5.51, 4.50
     - 8.78, 1.22
     - 8.88, 1.12
   * - VB_PUMP drift over the sweep (mV)
     - -0.18
     - -0.84
     - -0.27
     - -0.31
     - -0.29
     - -1.12
   * - TDC power, pump_ref power (mW)
     - 1.01, 0.097
     - 1.02, 0.097
     - 1.09, 0.101
     - 1.10, 0.101
     - 0.89, 0.091
     - 0.94, 0.092
   * - time points of the transient
     - 4870
     - 7708
     - 5441
     -
     - 4284
     -

A run now takes 189 s (tt), 212 s (fast) and 157 s (slow) of one core. These times were taken with the
machine's eight cores busy, where they vary by about a third from run to run, so the number of time
points is the steadier measure: 4870 at tt against 7708 for the earlier sweep (63 %), which took 192 s
at tt on the same machine. The earlier slow run was made with sum preset 0.12002 V below VDD/2.

The step agrees with the earlier sweep within 0.6 % at every corner and stays within 5 % over the
corners, because the pump reference completes its transfer at every corner and the step follows T_ref *
Cu / (3 * M * C_ref). Before that fix it was 5.19, 4.86 and 6.70 ps at tt, fast and slow. The range now
reads higher at tt and slow because the ends are sampled every 20 ps, and lower at fast because of the
runt described below. The DNL is larger because the dense ends resolve the low end of the transfer in
steps of three to four codes, where the earlier sweep averaged over about five. The INL comes mostly
from that low end, where the first 50 ps of interval give about 2.7 ps a code at tt and the pump is
still turning on. At slow the low end has a dead zone (14 at 117 and 137 ps, 29 at 187 ps), whose cause
is in the failure notes.

The shortest pulse that the gate passes reads high at tt and fast: 26 at 77 ps against 13 at 97 ps (tt),
and 21 at 57 ps against 17 at 77 ps (fast). The earlier sweep had no point in the 20 ps just above the
blanking, where this runt sits, and at slow the first converted point (117 ps) shows none. The runt lies
outside the monotonic run, so it moves neither the step nor the offset, but code_shortest and
end_margin_lsb report it as the code at the shortest pulse.

Under a running clock
---------------------

The tdc_running bench (``benches/tdc_running.sp``, ``hull_chime/bench_tdc_running.py``) drives the TDC as
the loop does: CKV runs without a break at 2.301 GHz, 23 periods a REF cycle less 4.5 ps, through a copy of
the converter's output inverter, with the divider and counter running from it, and REF comes through a
two-inverter buffer. The interval falls by 4.5 ps (about 0.9 LSB) a REF cycle and wraps from the shortest
pulse to one period past it, so 100 measured cycles after ten settling ones convert the whole window once.
The period, 434.6 ps, is longer than the LMS's 414.9 ps at N = 24 plus one slip, so the sweep always spans
that window. On that transfer the logic's LMS (``learn_gain``, the RTL's arithmetic) runs at N = 24, 28 and
32 with the DCO 0.1 cycle a reference period fast, from four start phases, and the worst g is held against
the least-squares step from the shortest pulse to one period past it. The loop then locks where g * CODE
equals TARGET; the local step there (least squares within a quarter period) and the learnt g give the
bandwidth and peaking through the loop model. A run takes about 20 minutes of one core.

The runs at the three corners (schematic, ``signoff sim signoff/hull_chime.toml tdc_running --corner
CORNER`` on this netlist) give:

=============================================== ================ ================ ================
Figure                                          tt               slow             fast
=============================================== ================ ================ ================
shortest interval (ps) and its code             86, 29           124, 35          63, 27
lowest codes above it (ps: code)                94: 19, 104: 15  138: 19, 149: 16 72: 19, 76: 18
most a code reads above a longer one (LSB)      14               19               9
LMS error at N = 24, 28, 32 (%)                 -2.7, -6.4, 8.2  18.3, 1.4, 20.0  -3.5, 0.2, -2.0
lock interval at N = 32 (ps), local step (ps)   196, 4.36        232, 3.75        174, 5.11
bandwidth at N = 24, 28, 32 (MHz)               1.83, 1.79, 2.39 2.76, 1.96, 3.18 1.78, 1.92, 1.94
largest peaking (dB)                            1.10             1.04             1.10
=============================================== ================ ================ ================

The low end reads high and then flat, and the LMS learns g mostly from the wraps, which land there, so
the trim misses its 2 % at every corner and the bandwidth at slow and N = 32 is over 2.4 MHz. The cause
lies in the gate and the pump (failure notes, design review TR-1): the rising CKV cuts off ARM's pull-up
while it is still rising, so CKGB comes late over about 40 ps of interval, and PULSE rises slowly while the
pump's nMOS side drops yn to 0.05 V at each turn-on. The rows of the bench are open in signoff/pending.

The reset at slow ends 8.78 ns after REF in its worst cycle, 0.22 ns inside the 9 ns of CP-4. It takes
about 1.2 ns after DONE at slow. DONE itself varies by about 0.6 ns with the code, because the comparator
needs up to 0.6 ns to resolve a small input there.

The mismatch run ``signoff sim signoff/hull_chime.toml tdc --corner tt --samples 6 -j 1`` gives a step
sigma/mean of 0.0217 and a 3-sigma offset of 7.5 LSB over its six samples, and every sample passed the
bench's own checks. A run of the first four samples alone took 1026 s of one core for its five runs, on
the busy machine.

====== ========= ========== ============ ========= ============== ================= =============
Sample step (ps) range (ps) offset (LSB) DNL (LSB) reset end (ns) VB_PUMP drift (mV) shortest pulse
                                                                                    (ps, code)
====== ========= ========== ============ ========= ============== ================= =============
1      5.202     555        1.8          1.40      6.39           -0.41             77, 30
2      5.284     555        2.4          0.77      6.37           -0.48             77, 31
3      5.123     575        -3.8         0.95      6.29           -0.39             77, 21
4      5.109     535        2.0          1.45      6.35           0.40              77, 20
5      5.104     555        -1.2         1.45      6.19           0.21              77, 21
6      4.951     515        0.6          0.51      6.17           1.35              77, 25
====== ========= ========== ============ ========= ============== ================= =============

With four settling cycles the first ten of the 20 samples all passed, with steps from 4.98 to 5.28 ps,
ranges from 515 to 575 ps and VB_PUMP drift from -1.01 to 1.78 mV (sample 6). That run was stopped
there, and the 20 samples have not been run with six settling cycles.

With the earlier sweep the 20 samples of CI gave a step sigma/mean of 0.0251, and a run stopped after
13 samples gave steps between 4.83 and 5.29 ps, ranges between 513 and 567 ps and offsets between -6.6
and 4.7 LSB, with VB_PUMP drift at most 1.20 mV.

The front-end run ``signoff sim signoff/tdc_front_end.toml front_end --corner tt`` (168 s of one core, made
before the pump reference was changed and not repeated since) gives a linear range of 594 ps, from 231 to
825 ps, with an LSB of 2.79 mV and a step of 5.50 ps. The sweep ends at 833 ps, so the top of that range is
the bench's and not the pump's. Below 231 ps the difference bends away from the line by more than half an
LSB, where the pump is turning on. The layout is not drawn yet (``layout = ""``), so signoff notes the cell
and simulates its schematic.

The capture run ``signoff sim signoff/hull_chime.toml capture --corner CORNER`` gives the table below. Its
DONE source comes 8.5 ns after REF, with a first pulse before the first REF edge, and RST carries 80 fF
for the reset switches and the SAR's reset. Each run took 4.4 (tt and slow) or 5.2 (fast) minutes of one
core.

============================================ ======== ======== ========
Figure                                       tt       slow     fast
============================================ ======== ======== ========
count errors, top band and 2.4 GHz           0        0        0
PULSE, shortest to longest (ps)              136-479  189-530  103-475
COUNT held after the sampling REF edge (ps)  408      577      411
RST release after REF, latest (ps)           41       56       32
============================================ ======== ======== ========

Devices: tdc_front_end 188 MOSFETs (pulse gate 138, pump 20, arrays 30), sar_comparator 15 and sar_control
238, so ``tdc`` has 441 and its converter part (pump, arrays, comparator and SAR) 303, against 264 in the
first cut and about 150 planned. pump_ref adds 25. The output latches (42), the reset's transmission
gates and the longer DONE and CONV paths account for the growth. MOS junction areas are left to the kit
model. Wire loads of 1 to 6 fF sit on every net between blocks.

Open points
-----------

* At slow the low end has a dead zone (14 at 117 and 137 ps, 29 at 187 ps), which the LMS trim sees.
* Under a running clock the low end reads high and then flat at every corner, and the LMS trim misses 2 %
  (Under a running clock, above). The first DCO edge that the gate passes comes late because ARM is still
  rising when CKV rises.
* The reset at slow ends 0.22 ns inside the 9 ns of CP-4.
* Against the first cut's 3-sigma offset of 10.7 LSB each end needs 22 LSB. The low end keeps 13 or 14 LSB
  at every corner, and the high end 29 (tt), 31 (fast) and 31 (slow). One 2.4 GHz period now takes 85 (tt)
  and 82 (fast and slow) codes, so 22 LSB at both ends does not fit either.
* sar_control has 238 MOSFETs.

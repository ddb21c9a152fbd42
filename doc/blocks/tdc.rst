TDC
===

The TDC turns the interval between a REF edge and the next DCO edge into a 7-bit code, in the charge
domain, after the charge-pump and SAR converter of *Charge-Domain Time-to-Digital Converter and Its
Application to Fractional-N Frequency Synthesizer* (chapter 4). While PULSE is high, a pseudo-differential
current-steering pump sources a current into the top plate TOPP and sinks the same current from TOPN. The
two top plates belong to two binary cap_cmim arrays, and the asynchronous SAR then digitises the difference
by moving the bottom plates of the same capacitors, so no charge is ever shared between a sampling and a
DAC array.

The block is split into four cells and a wrapper, ``tdc`` in ``spice/tdc.spice``, which the testbench and
the analog top level include. The pump current comes from ``pump_ref``, a switched-capacitor reference.

Step
----

Each side has a unit capacitor Cu (1.14 um square, 2.13 fF with its edge). The SAR switches one side at a
time (monotonic switching), so one code is the time in which the pump moves the difference by
Cu * VDD / Ctot, and Ctot drops out:

    step = Cu * VDD / (2 * I_pump)

``pump_ref`` charges C_ref to VDD and discharges it into a summing node held at VDD/2 once per REF period,
so its current is 1.5 * C_ref * VDD * f_ref. The pump copies it by M = 12, so

    step = T_ref * Cu / (3 * M * C_ref)

VDD cancels between the reference and the SAR full scale, and the step follows the crystal and a capacitor
ratio (C_ref = 142 fF against Cu = 2.13 fF), not rppd. With ideal copies this is 4.2 ps. The step measured
at tt is 5.0 ps, because the top plates take about 15 % less charge than the copy ratio gives (see the open
points).

Pump reference
--------------

Two non-overlapping phases are made from REF by a NOR pair. In PH1 (REF high) C_ref sits between VSS and
VDD. In PH2 its top plate goes to the summing node and its bottom plate to VSS, so each period it takes
C_ref * (VDD + V_sum) from that node. A pMOS copy of the reference current refills the node. A 5 uA OTA
(tail from IB_OTA through a diode nMOS) compares the node with VX = VDD/2 from two equal rppd and drives
the reference nMOS gate vg through a pole-zero network (53 kohm, 0.7 pF). The loop crosses over at a few
MHz.
A 100 kohm, 0.3 pF section outside the loop filters vg into VB_PUMP, which carries no DC current. The
100 MHz sawtooth is about 10 mV on vg and 0.2 to 0.5 mV peak to peak on VB_PUMP.

Pump, sampling array and SAR
----------------------------

The pump sources are lv nMOS and pMOS at L = 1 um and gm/ID 6 to 8, copies of the 1.5u/1u reference unit.
PULSE is buffered by two inverters. The pMOS side steers on one gate delay before the nMOS side, and both
sides switch off with the same skew, so each side integrates the whole pulse. When PULSE is low the current
is dumped to the far rail, where the source drain idles close to its pumping level. RST resets both top
plates to VCM = VDD/2 from an rppd divider.

Each array holds 64 + 32 + ... + 1 unit capacitors and a fixed 0.52 pF that limits the swing of a top plate
to about 0.2 V over the full range (0.82 pF in all, 3.1 mV per LSB differential). When RST falls, the TOPN
plate of weight 64 is raised, which offsets the input by half scale. The first comparison gives bit 6.
After each decision the SAR raises the plate of the next lower weight on the side that compared lower, so
the common mode only rises (0.6 to 0.85 V at the comparator).

The comparator is a StrongARM latch with an nMOS pair (4u/0.2u). The control is made of set cells (a
precharged node, an nMOS stack, a keeper and a weak hold device) and token cells. The self-timed clock is
CMP_CLK = NOR(DECP, DECN, enb): a decision drops the clock, the precharge clears the decision, and the clock
rises for the next bit. DONE is the last bit's decision.

Ports
-----

================ ========= =====================================================================
Port             Direction Function
================ ========= =====================================================================
VDD, VSS         supply    1.2 V CMOS supply, ground
PULSE            input     pump on while high (tdc_pump)
CONV             input     starts the conversion after PULSE has fallen (sar_control)
RST              input     high while REF is low: top plates, CDAC and SAR reset
VB_PUMP          input     nMOS gate voltage of the 25.6 uA reference unit, from pump_ref
TOPP, TOPN       internal  top plates (tdc_pump, tdc_cdac, sar_comparator)
SW0 to SW13      internal  low raises a bottom plate. SW0..SW6 serve the TOPP array (weights
                           1..64) and SW7..SW13 the TOPN array. SW6 is held high, SW13 is RST.
CMP_CLK          internal  comparator clock, high evaluates
DECP, DECN       internal  comparator outputs, DECP high means TOPP > TOPN
CODE0 to CODE6   output    code, LSB first, valid from DONE until RST
DONE             output    high once bit 0 is decided
REF, IB_OTA      input     pump_ref: reference clock, 5 uA bias current into a diode nMOS
================ ========= =====================================================================

Devices: pump_ref 25 MOSFETs, tdc_pump 14, tdc_cdac 28, sar_comparator 15 and sar_control 207, so the loop
part of the TDC has 264 MOSFETs. Every device is lv, also the steered pump sources and the CDAC drivers.
At the slow corner an hv nMOS needs 0.96 V and an hv pMOS 1.07 V of gate drive for 20 uA (nMOS 4u/1u, pMOS 8u/1u, ss,
105 C), which a 1.14 V supply cannot give them. MOS junction areas are left at 0, which the kit model
computes from the width. Wire loads of 1 to 5 fF sit on every inter-block net.

Testbench
---------

``benches/tdc.sp`` runs bias, pump_ref, the pulse gate and the TDC on transistors. REF (100 MHz, 30 ps
edges) comes through 100 ohm, and so does the DCO clock CKV, which has one rising edge each REF cycle (300
ps high). DIV2 and Q0 to Q4 are held low through 200 ohm. The reference loop starts from its settled node
voltages (vg fitted over the three corners, given as a function of the supply in the deck), and REF starts
high so that the first discharge of C_ref is a normal one. After 8 REF cycles with the edge at 300 ps, the
edge sweeps 230 to 950 ps after REF in 40 steps, one a cycle. The pulse gate passes no edge that comes
before about 200 ps at tt (PULSE itself rises about 100 ps after REF), so the sweep cannot start at zero,
and the codes below that interval are not reached. The
code is read at each REF falling edge, as the logic reads it.

``python3 -m hull_chime.bench_tdc`` takes as the interval of each cycle the time from the REF rising edge
to the CKV edge that ended PULSE, and fits it against the code over the unsaturated codes. It prints
step_ps (the slope), range_ps (the span of the longest run of points that is unsaturated and never falls),
offset_lsb (the code that the fit gives at zero interval), dnl_lsb (code widths between transitions,
averaged over about four codes at this density), inl_lsb, done_ns and vb_drift_mv. A code bit between
20 % and 80 % of the supply at the read instant, a PULSE that does not fall, a missing DONE, or a VB_PUMP
drift over 2 mV fails the run.

Before the pulse gate was in the tree, the same bench drove PULSE, CONV and RST from sources through 100
ohm and a kit inverter each (PULSE 0 to 750 ps in 44 steps, CONV at 0.7 ns or 0.15 ns after PULSE, RST
from 5.3 ns to 9.85 ns). Those runs are kept in the results as the development form, with the interval
taken from REF to the fall of PULSE.

Results
-------

All runs are schematic. CPU is ngspice user time for one run. Power is the average over the sweep at 100 MHz: the TDC from its own
supply (pump, sampling array, comparator, SAR) and the reference from its own supply (pump_ref, without the
bias block).

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - step ps
     - range ps
     - offset LSB
     - DNL LSB
     - INL LSB
     - DONE ns
     - TDC mW
     - ref mW
     - CPU s
   * - tdc (pulse gate)
     - tt
     - 5.04
     - 406
     - -2.2
     - 2.7
     - 5.2
     - 4.76
     - 0.94
     - 0.096
     - 159
   * - tdc (pulse gate)
     - fast
     - 4.62
     - 296
     - -3.6
     - 3.0
     - 2.5
     - 3.51
     - 1.04
     - 0.107
     - 167
   * - tdc (pulse gate)
     - slow
     - fails
     - fails
     - fails
     - fails
     - fails
     - fails
     - 0.70
     - 0.072
     - 109
   * - tdc (pulse gate), mismatch seed 1
     - tt
     - 5.59
     - 148
     - 34.8
     - 2.3
     - 7.5
     - 4.64
     - 0.96
     - 0.097
     - 151
   * - tdc (pulse gate), mismatch seed 2
     - tt
     - 5.75
     - 166
     - 24.7
     - 0.6
     - 5.8
     - 4.51
     - 0.94
     - 0.095
     - 175
   * - tdc (pulse gate), mismatch seed 3
     - tt
     - 4.92
     - 425
     - -7.6
     - 2.7
     - 3.2
     - 4.46
     - 0.95
     - 0.095
     - 192
   * - development form
     - tt
     - 4.97
     - 405
     - -9.8
     - 2.5
     - 10.3
     - 4.74
     - 0.95
     - 0.096
     - 156
   * - development form
     - fast
     - 4.55
     - 368
     - -9.0
     - 2.8
     - 3.9
     - 3.49
     - 1.05
     - 0.107
     - 161
   * - development form
     - slow
     - fails
     - fails
     - fails
     - fails
     - fails
     - over 5
     - 0.72
     - 0.072
     - 86
   * - development form, mismatch seed 1
     - tt
     - 4.84
     - 489
     - -15.0
     - 2.6
     - 5.6
     - 4.62
     - 0.96
     - 0.097
     - 137
   * - development form, mismatch seed 2
     - tt
     - 4.98
     - 384
     - -14.3
     - 2.5
     - 5.5
     - 4.68
     - 0.94
     - 0.096
     - 142
   * - development form, mismatch seed 3
     - tt
     - 4.82
     - 648
     - -9.4
     - 2.7
     - 12.9
     - 4.57
     - 0.96
     - 0.095
     - 141

With the pulse gate, the sweep reaches codes 47 to 127 at tt and saturates from about 660 ps, so the
range is set by the pulse gate at the low end and by the first non-monotonic step at the high end. At
slow the pulse gate blanks the first edge of the sweep (230 ps), PULSE stays high for the rest of that REF
cycle, and the run fails there. In the development form the slow run fails on its own: DONE never rises
before CONV falls, and the codes read at the REF falling edge are multiples of 4 (read as a diagnostic,
those coarse codes give a step near 5.5 ps).

Under mismatch with the pulse gate, seeds 1 and 2 move the codes up by 25 to 35 LSB (125 to 175 ps)
against the typical run, so only 12 to 16 points stay unsaturated and their fitted step (5.6 to 5.7 ps)
rests on few points. Seed 3 stays close to the typical run (4.92 ps, -7.6 LSB). The
same seeds in the development form move the offset by only a few LSB (-15.0, -14.3 and -9.4 LSB against
-9.8), so most of that shift comes from the pulse gate. In the development form the three samples give a
step of 4.88 ps with a standard deviation of 0.086 ps (1.8 % of the mean, against the specification's
3.3 %) and an untrimmed offset of -12.9 LSB with a standard deviation of 3.1 LSB. A ``signoff sim`` run of
the same circuits on an earlier form of that bench (48 points, 20 settling cycles, a 50 ps step limit)
finished seeds 1 to 7, of which 1 to 3 are the samples above. It gave a step of 4.94 ps with a standard
deviation of 3.1 % of the mean, and an offset of -10.8 LSB with a standard deviation of 1.95 LSB (3 sigma
5.8 LSB, against the stretch bound of 2 LSB). These few samples are far from the twenty that sign-off uses.

Open points
-----------

These are failures of the present design, not of the testbench.

* The SAR is too slow. Each bit takes about 470 ps at tt, because the self-timed loop holds six gate
  stages and a comparator decision, and a stage here costs 50 to 80 ps (the inverter table gives 80 ps at
  fan-out 4). DONE comes 4.7 ns after REF at tt and 3.5 ns at fast, against 3.5 ns. At slow the
  conversion has reached only bit 2 when CONV falls at 5 ns, so the bench fails there (only multiples of
  4 appear, and DONE never rises).
* Single decisions go wrong by 1 to 10 LSB, mostly at bits 5 to 3, so the transfer is not monotonic
  everywhere and range_ps is cut at the first fall (405 ps at tt, 368 ps at fast, against 500 ps). A debug
  run that records the top plates at each rising CMP_CLK shows the cause: the comparator is clocked again
  while the plate moved by the previous decision is still on its way (the loop re-arms about 160 ps after a
  decision, and the path from a decision to the plate is four gates long). The SAR has no redundancy to
  absorb such an error. Driving the CDAC from the set cell's own node (two gates shorter) was tried and
  moved the plates sooner, but the comparator then repeated its last decision on inputs of up to 30 mV,
  which points at an incomplete latch reset once the loop runs that fast. The fix that remains is to
  re-arm the comparator only after the plate has moved (or to add a redundant comparison), and that costs
  time that the first point above does not have.
* The TDC part has 264 MOSFETs against about 150, most of them in sar_control (207).
* A run takes 150 to 190 s of CPU (192 s for one mismatch sample), at or over the 3 minute budget.
* The TDC draws 0.95 mW at tt against 0.8 mW for pump and SAR. The steered pump current alone is 2 x
  307 uA.
* The pump delivers about 15 % less charge than its copy ratio, so the step is 4.97 ps at tt and not the
  4.2 ps of the formula. The spread over corners is small (4.55 ps at fast), but the loss has not been
  located.
* With the pulse gate in front, PULSE rises about 120 ps after REF at tt, RST is released only one gate
  after REF rises, and no DCO edge earlier than about 200 ps after REF is passed (more at slow, where the
  230 ps edge is blocked). The shortest pulse is then about 280 ps instead of 50 ps, and codes below
  about 47 are never produced.
* The offset is about -10 LSB, so about 50 ps of every pulse is lost. The turn-on of the steered nodes
  xp and yn is the likely cause, which has not been checked.

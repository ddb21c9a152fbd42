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
so its current is 1.5 * C_ref * VDD * f_ref. The pump copies it by M = 11, so

    step = T_ref * Cu / (3 * M * C_ref)

VDD cancels between the reference and the SAR full scale, and the step follows the crystal and a capacitor
ratio (C_ref = 142 fF against Cu = 2.13 fF), not rppd. With ideal copies this is 4.5 ps. The top plates
take about 15 % less charge than the copy ratio gives, so we chose M = 11 to land near 5.4 ps. That step
leaves room for one 2.4 GHz period plus a margin at each end of the code range (next section).

Offset plate
------------

The gate passes no DCO edge earlier than its blanking (about 100 ps after REF at tt, see the results), and
in lock the interval spans the blanking plus up to one DCO period, 417 ps at 2.4 GHz. We want code 0 just
below the shortest pulse and code 127 well beyond the longest, with at least 11 LSB over the 3-sigma
offset at each end. When RST falls, the SAR raises plate 64 of TOPN, which puts the comparison at half
scale. An offset plate of 14 units on TOPP rises at the same moment, so the SAR starts 14 LSB nearer zero.
For example, at tt the shortest pulse then reads about 30 and the longest about 110 (see the results). A
14-unit plate on TOPN stays at VSS, so both top plates keep the same capacitance.

Timing
------

A conversion runs on the SAR's own DONE, not on REF:

1. REF rises. RST falls one gate later and releases the top plates, and plate 64 of TOPN and the TOPP
   offset plate rise.
2. PULSE runs from REF to the gated DCO edge. GATED is set by that edge and raises CONV.
3. The SAR converts, and DONE rises after bit 0. The output latches take CODE while DONE is high and RST
   is low.
4. RST rises once DONE is up and REF is low, about four gates after DONE. It resets the top plates, the
   bottom plates and the SAR, and clears GATED. CODE holds from RST until the next DONE.
5. The logic samples CODE and COUNT on the next rising REF edge.

COUNT holds from its capture until tap k of the capture chain rises in the next cycle, which is after the
next gated edge. The capture bench prints that hold as count_hold_ps.

The comparator clock is CMP_CLK = NOR(DECP, DECN, enb, holdb), where holdb is validb inverted. It rises
six gates after a decision. The plate path is two gates long, because each bottom-plate driver takes the
node of its set cell directly. Every comparison therefore sees a settled plate.

The reset ends when the top-plate difference has settled within 1 mV and each plate within 5 mV of its
level at the next REF edge. At slow DONE comes late, so the reset has little time. Every reset switch is a
transmission gate (an nMOS alone has about 0.15 V of overdrive at mid-rail there), and a third gate shorts
the two plates.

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
VB_PUMP          input     nMOS gate voltage of the 25.6 uA reference unit, from pump_ref
CODE0 to CODE6   output    code, LSB first, latched at DONE, held until the next DONE
DONE             output    high from the last decision until RST
COUNT0 to COUNT5 output    captured count, held until the next capture
================ ========= =====================================================================

``tdc_front_end`` has the same inputs and, in addition:

================ ========= =====================================================================
Port             Direction Function
================ ========= =====================================================================
DONE             input     the SAR's DONE, which starts the reset
SW0 to SW13      input     low raises a bottom plate. SW0..SW6 serve the TOPP array (weights
                           1..64) and SW7..SW13 the TOPN array. SW6 is held high. SW13 is RST
                           through two inverters and also drives the TOPP offset plate.
CONV             output    high from the gated edge until RST
RST              output    reset of top plates, bottom plates and SAR
TOPP, TOPN       output    top plates, to the comparator
COUNT0 to COUNT5 output    as above
================ ========= =====================================================================

``pulse_gate`` gained the input DONE (after Q4). The internal latch that ends PULSE is now called GATED.

Testbench
---------

``benches/tdc.sp`` runs bias, pump_ref and ``tdc`` on transistors. REF (100 MHz, 30 ps edges) comes
through 100 ohm, and so does CKV, which has one rising edge each REF cycle (280 ps high). Its period is 27
ps longer than REF's, so after 20 settling cycles the edge walks from 50 to 860 ps after REF in 31 cycles.
The low end lies below the shortest pulse that the gate passes, so the bench finds that pulse. DIV2 and Q0
to Q4 are held low through 200 ohm. The reference loop starts near its settled node voltages, but it still
wanders by about 5 mV over the first 200 ns, hence the long settling. The post script fails a run whose
VB_PUMP moves more than 2 mV during the sweep.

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
dnl_lsb, inl_lsb   code widths between transitions (averaged over about four codes), distance from the
                   fit beyond half an LSB
shortest_ps        shortest interval that was converted
code_shortest      code at that interval
code_longest       code at the converted point nearest one 2.4 GHz period later
end_margin_lsb     the smaller of code_shortest and 127 - code_longest
code_mid_3g2       fitted code at the shortest pulse plus half a 3.2 GHz period, the loop's target
done_ns            latest DONE after REF, and done_margin_ns to the next REF edge
reset_end_ns       latest end of the reset after REF, and reset_margin_ns to the next REF edge
================== ===================================================================================

``benches/front_end.sp`` runs bias, pump_ref and ``tdc_front_end`` alone, with DONE from a source 5.5 ns
after REF and SW13 from RST through two inverters. It samples the top-plate difference 2.5 ns after REF,
raises the TOPP unit plate at 3 ns and samples again at 4.5 ns, so the LSB is measured on the same array in
the same run. ``python3 -m hull_chime.bench_front_end`` prints range_ps, the longest span of intervals
whose differences all lie within half an LSB of their own straight-line fit. The deck runs at reltol 1e-4,
because the default leaves errors of about 0.5 mV on the plates.

Results
-------

RESULTS_TABLE

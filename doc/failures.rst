Design failures
===============

Each entry gives what failed, its cause and the fix. They are kept in the order they were met.

Loop logic
----------

Plusarg carrying a path
   The co-simulation model failed with "Undefined parameter". ngspice evaluates any text after '=' in a
   ``.model`` line as an expression, so a plusarg cannot carry a path. The phase log became a flag that writes a
   fixed file name in the run folder.

DCO jump after lock in the behavioural loop
   The loop locked and then jumped away near 410 ns. Braces in the fine-code sum applied the division by VDD to
   the top bit alone, so any code other than 128 read wrong. Fixed with parentheses.

Phase drift in the first nanosecond
   The output bridges start at 0 V under ``uic``, so the behavioural DCO saw FINE = 0 until their first event.
   The behavioural phase integrator starts at 2 ns.

Testbench read a combinational sum
   The filter testbench read the sum after the rising edge, where it is no longer valid. It now keeps the value
   each edge registers.

CODE unknown at the sampling edge
   When the samples moved to the rising REF edge, the filter testbench's TDC model still set CODE and COUNT
   unknown at every rising edge and then gave the new values, so the logic sampled x. The model now holds both
   from one update to the next, as the SAR holds CODE from DONE to DONE. The real inputs must likewise hold
   across the rising edge, which the flow constrains as a timed crossing.

Presets lost with RESETN low from the start
   The co-simulation top forced its settings onto the registers on a falling RESETN, which never comes when
   RESETN is low from time zero, and the outputs showed the reset codes (band 16, fine 128). The settings are
   now also forced at time zero whenever RESETN is not high.

Stale fine code when the loop closes
   In the behavioural loop the first phase error of 0.2 cycle grew to 0.7 cycle. On the edge that entered
   acquisition the sequencer switched FINE over to the filter, whose register still held its reset value, so
   the DCO ran one period at code 0. The filter now drives its initial code until the first update is
   registered.

Mapping stalled by a summed gain
   To shorten the path to FINE, the filter formed FINE as the last integrator value plus (alpha + rho) * e.
   Every testbench passed, but ABC's mapping onto sg13g2_stdcell then ran over six minutes of CPU on the filter
   alone without finishing, against 34 s before. The change was withdrawn. The timing of the filter stays open.

Band search kept a band that cannot reach the target
   In the logic bench at slow with N = 32 the search ended on band 24, whose lowest frequency is 3.203 GHz,
   and the frequency lock of the gain measurement saturated at FINE 0. A trial band was kept while its
   mid-code count was at most 1.4 % of N f_ref above the target, half of the planned 2.8 % step, but the
   measured bands are 2.0 to 2.3 % apart near 3.2 GHz, so a band lying wholly above the target still passed.
   The search now compares mid-code counts against the target with no threshold, takes the nearer of the last
   band kept and the last band rejected, and counts that band at FINE 0 and 255. When the target lies
   outside, it steps one band toward it and checks again.

LMS skipped after an early band step
   When the first gain measurement saturated, ``step_band`` in the sequencer cleared ``lms_after_gain``, so
   the loop closed on the nominal g (4.7 ps against 5.0 ps in the bench) and MEASURED_TDC_GAIN read 0. The
   flag is now cleared when the LMS starts and at a new sequence, so a band step before the LMS has run
   still leads to it.

MEASURED_CODE paired two bands
   After a band step the register gave the band that the search found with the fine code locked in the
   next band. The sequencer now registers the band and the locked code together when a gain measurement
   succeeds.

Restart taken from a stale run
   The band search and the gain calibration took a start only when idle, so after a restart a busy block
   ignored it, and its next done pulse, counted with the old codes or the old N, was taken as the new run's.
   A divide-ratio write also cut the bias wait short, so the search counted a DCO that was not yet running.
   In the logic bench 7 of 54 restarted runs ended in band_error or gain_error, for example a divide-ratio
   write 15 cycles into the band search. Every calibration block and the frequency counter now go idle in the
   cycle the sequencer takes a restart, counter starts are gated by the sequencer's state, and a divide-ratio
   write lets the bias wait finish.

Bias, CML-to-CMOS converter and clock buffer
--------------------------------------------

Shared tail under the converter's first stage
   A tail fed from IB_CML lifted the first stage's trip point about 0.1 V above the next stage's, and the swing
   was lost at 3.2 GHz. The tail was removed. IB_CML now ends in a diode and sets nothing.

Low first-stage gain in the converter
   The self-biased first stage had a gain of about 1.8 at 3.2 GHz and CKV reached only 64 % of the rail at slow,
   partly because the long feedback resistor adds its own capacitance. The resistor was shortened and a third
   gain inverter was added on each side.

Weak clock buffer at slow
   A 6/12 um last stage reached 66 % of the swing into 150 fF at slow. The last stage is 14/28 um.

Enable glitch in the bias (open)
   When EN falls, IB_CML and IB_OTA rise to about twice their value for about 0.5 ns before turning off. The
   current is capacitive and its path has not been traced. It is accepted for now because the receiving blocks
   are being disabled at that moment.

Ringing of the enable node in the bias bench
   The 200 ohm and 2 fF EN node made the trapezoidal integration ring after EN fell. The development bench damps
   it with ``xmu=0.49``.

Timestep too small at the start-up node
   The tdc bench stopped at slow (111.6 ns) and on mismatch sample 1 at tt with "timestep too small" at
   xbias.kick. A run that saved kick up to the stop showed it still at 5.34 mV, and the same deck with 10 fF
   added on kick ran past the stop, so the fault was numerical. kick was held a few millivolts above VSS by a
   0.3 uA trickle against a barely-on nMOS, and Newton did not converge there. The start-up now drives kick
   from an inverter fed by a copy of the core current, so kick sits at a rail through an on device.

DCO
---

Operating point of the DCO bench
   With ``.ic`` on the ring the operating point failed, and every operating point fell back to slow gmin stepping.
   The bench starts the ring with a 100 ps current pulse into OUTP, sets ``.nodeset`` values fitted to the corner
   supplies and pins the HBT self-heating nodes, which stops a NaN in the kit's temperature limiting at 105 C.

Band step against fine range moved with temperature
   The ratio moved 40 % between -40 and 105 C and the band overlap fell to 2.4 % at fast, because the DAC used
   devices of three sizes. Every copy of IB_DCO is now built from one unit device.

Fine step kicked IB_DCO
   A full-scale fine step kicked IB_DCO by 70 mV and left the ring about 30 % fast for over 20 ns, because the unit
   drains fell to 0 V under plain series switches. Wide steering pairs cut the kick to about 5 mV.

Swing servo did not regulate
   The OTA's first stage sat in triode and the replica ended 0.13 V off VSW. A thin-oxide pMOS mirror and a smaller
   input pair fixed it. A keep-alive current of four units in the fine fold lets the operating point converge at
   fast.

Wrong band for the fine sweep
   The bench picked the band from the first nanoseconds of the window, which read fast. It now uses about 85 % of
   the window, and one time step for a whole band, because the trapezoidal error moves with the step.

Fine pMOS share acted as a current source
   With a 0.3 um by 1.5 um pMOS servoed to a 0.3 V drop, the fine code moved the ring by 5 % at band 0 and not
   at all at band 31. The pMOS ran in saturation over most of the swing, so it added current but little
   conductance, and as its overdrive rose its channel capacitance moved from VCML to the ring node. The share is
   now a short device (0.5 um by 0.15 um), and the replica holds it at the 0.6 V drop of an on ring node.

Fine servo at its rail
   The replica first carried a full unit current in its rppd branch beside a fine current of a few percent. The
   two OTAs' systematic offsets (plus and minus 9 mV) asked for more rppd current than the tail supplied, so the
   servo drove vg to VCML. Longer OTA devices cut the offsets to 2 to 5 mV and a fine offset of 102 codes keeps
   the replica pMOS in charge of the node.

Band switches on the ring side
   With the switch between the rppd and the ring node, an off segment was isolated, but an on switch put its
   gate-channel capacitance on the node. Band 16 fell from 3.1 to 1.45 GHz, and to 2.3 GHz with complementary
   dummy switches. The switches sit at the VCML end.

Off segments kept their conductance
   With switches of R_on 0.3 of the segment, an off segment kept 13 % (bit 4) to 70 % (bit 0) of its
   conductance at 3.2 GHz, seen through the switch's drain capacitance and the rppd's own capacitance. The band
   steps at the carries grew to twice the others and bands 23 and 24 left a gap (overlap -58 % at tt, run
   ``dco`` at tt). Smaller switches (R_on 0.47 of the segment) bring bits 2 to 4 under 5 %. Bits 0 and 1 still
   keep about 60 % and 14 %, because a long minimum-width rppd alone has a time constant near 100 ps, and bit 0
   is sized 1.17 units to even out the steps.

Switch resistance widened the corner spread
   With R_on 0.47 of each segment, the ring ran at 0.67 of tt at slow and 1.47 of tt at fast, against the 0.82
   and 1.24 of rppd alone, because the hv pMOS resistance moves with the MOS corner and temperature. With a base
   of 18 units the lowest band at fast was 2.81 GHz. The base is now 12 units and the timing capacitors 40 fF,
   which widens the span at tt.

Fine range short of the widest band step
   With the fine fold at 20:1 the fine range was 1.08 times the widest band step and the overlap of bands 27 and
   28 was 7.6 % at tt. The fold is 18:1.

Overlap at the top of the fast corner
   With the 18:1 fold the fast corner's bands 27 and 28 (about 6.5 GHz) overlapped by 7.2 %, and the fine
   range was 1.08 times the widest step. Bit 0's off segment keeps more of its conductance the higher the
   frequency, so the steps where it turns off grow at the top of the fast corner. The fold is 16:1, which
   raises the fine step at 3.2 GHz.

Base-collector forward bias at the wider span
   The same run gave a swing of 0.33 to 0.37 V and a base-collector voltage of up to 0.40 V. The ring tails are
   12 times nd instead of 13.5, which sets I * R to 1.78 * (VCML - VSW).

Drift run failed at slow and cold
   At the slow corner's process and supplies and -40 C, the operating point of the run at -35 C stopped with
   "timestep too small" at the replica HBT, and signoff voided the whole bench run. The band runs before it
   were complete. The cause was not traced. With the fine fold at 16:1 the same run completes, so the stop
   belonged to the 18:1 netlist's operating point, and it is kept here in case it comes back.

Operating point of the new DCO
   Every operating point of the bench fell back to gmin stepping until ``.nodeset`` values for the reference,
   replica, servo and tail nodes were added.

Operating points of the dco bench at slow and -40 C
   Every one of the 71 operating points fell back to gmin stepping there, which took about a third of the run.
   The band level shifters' latches had no guess and started undecided, and the replica emitter and the two
   fold diodes were guessed 0.17 V off at -40 C. The latches now get a guess with every band bit low, and those
   three nodes a guess that follows the temperature read at the first operating point (``alterparam`` and
   ``reset``). At slow (ss, 105 C) the kit's HBT temperature limiting still receives a NaN in the first Newton
   steps whatever the guess, so those operating points keep gmin stepping. The cause is not traced.

Fine code through the swing servo
   The first rebuilt DCO set the shares' gate from a servo around a replica half-stage, so a one-code step
   ran about 0.2 MHz the wrong way for 8 ns and settled after 15 to 20 ns (tt), and the replica's
   minimum-size share, copied onto all six ring shares, gave 8 to 15 ps of jitter. The shares' gate is now
   driven straight from the fine DAC's current through a pMOS diode and an rppd (design review CL-1, CL-2).

Fine gain steeper at the top of the code
   The first feed-forward drive brought the shares only to their threshold at code 0. The ring then moved
   8.6 MHz over the first 64 codes and 27 MHz over the last 64 (tt, band 14), because the shares sat in
   their square law. A larger offset current holds them past it at code 0, and the four 64-code segments now
   step within 0.8 to 1.03 of each other.

Glitch of the fine DAC's switches
   With dump devices on ng, an off bit's drain node sat 0.24 V below its on level, and a bit that turned on
   drew that charge from vg. A step from 128 to 127 first moved the ring 24 MHz the wrong way, 26 times the
   step, for about 3 ns (tt). Each bit is now steered by two equal switches on FINE and its complement. The
   switches' gate overlap still put about 0.1 fC a bit into vg, several one-code steps over the node's 1 ns,
   so a half-width dummy driven by the complement takes it back. Steps across a carry still overshoot in the
   right direction for a few ns, because the bits switch a few tens of ps apart (open).

One-code step below the deck's resolution
   At 50 points a cycle the stepped and held copies' edges wandered apart by 10 to 20 fs, 15 % of a one-code
   step read over 1 ns, and the measurement stopped with the answer "still moving" at the end of the record.
   The fine-step deck runs at 200 points a cycle, with the step at 10 ns and the record to 30 ns.

Fine drive slow at slow
   With one unit current a code into about 10 kohm and the offset's 170 drains on vg, a one-code step settled
   in about 6 ns at slow. The DAC now sinks two unit currents a code into half the rppd, and the offset
   reaches vg through a cascode, which took tt from 2.8 to about 1 ns.

Thin oxide at fast
   Raising the offset and the drive took the shares' gate-source voltage to 1.40 V at code 255 at fast
   (VCML 1.89 V). A wider diode, a smaller offset and a shorter rppd bring it to 1.29 V.

Band overlap at slow with the feed-forward drive
   The first feed-forward DCO overlapped adjacent bands by only 7.8 % at slow (band 8) against 10 %, with a
   fine range of 1.08 band steps (dco bench, schematic). The shares' conductance follows the MOS corner and
   the temperature, while the band steps follow rppd, so the fine range in band steps is smallest at slow.
   Wider shares (1.6 um) give 1.45 band steps and 31 % at slow, at the cost of a larger fine step at fast.

Band windows of the dco bench at slow and -40 C
   With the wider fine range, a window of 4.5 periods taken from code 255 of the band below held only two
   whole periods at code 0 in the low bands, and the post script stopped. The window now comes from code 0 of
   the band below.

Operating point of the loop bench's DCO runs at slow
   In CI on a clean clone of commit 4df2499 the loop bench's block run at band 20, code 128 at slow failed
   dynamic gmin, true gmin and source stepping ("timestep too small" at a ring HBT), so rows lock and
   model_agreement had no figure at slow. The model bench's DCO deck had no guess for the band level
   shifters' latches, which the dco bench already carries. With that guess the run converged after dynamic
   gmin stepping, and the loop bench at slow met both rows (1.15 ps and 9.74 %, outside CI, commit da17bef).

Lowest band at fast above the loop bench's reach
   The fine shares' offset conductance lifts band 0 at fast from 2.208 to 2.344 GHz, so 2.4 GHz sits near
   fine code 30, inside the 32 codes that the loop bench keeps free at each end for the gain measurement.
   In the same CI run the loop bench at fast stopped there, so rows lock and model_agreement had no figure
   at fast. The always-on load base is now 11 units instead of 12, with the band DAC's base tail cut to
   match: band 0 at fast starts at 2.170 GHz and reaches 2.423 GHz at code 128, and the highest frequency at
   slow falls from 3.474 to 3.413 GHz (quick runs of the ring, schematic). The presets and the fast node set
   were made again on this netlist.

Divider, counter and pulse gate
-------------------------------

First pulse gate missed the top band
   The first gate passed a short CKG pulse down a chain of replica stages, where it shrank until the upper capture
   latches were never written, and used PULSE itself as the enable. The count was wrong in every cycle at 4.3 GHz
   and the shortest PULSE was 280 ps. The gate was redrawn: it arms only while CKV is low, CKGB sets a DONE latch,
   and the rising edge of DONE, a level held until REF falls, clocks the capture through the replica taps.

ARM too slow at 4.3 GHz
   A chain of three NOR gates set ARM 124 ps after CKV fell, longer than the 116 ps low phase. ARM is now one
   complex gate with a pMOS driven by CKV and an inverter, so it sets about 30 ps after CKV falls and can never rise
   while CKV is high.

DONE latched late
   A NOR latch behind an inverted CKG set DONE 139 ps after the edge, and a second CKG followed. CKGB now sets a
   NAND latch directly, three gates from CKV to PULSE falling.

COUNT0 captured too early
   One inverter pair clocked COUNT0 only 58 ps after DIV2 toggled, before the flip-flop's input latch had settled.
   Tap 0 is two pairs (about 140 ps at tt) and the input latch is wider.

Slow divider edge
   With the data nMOS at the top of the evaluate stack the divider's slow edge came 40 ps late. The clocked nMOS
   now sits on top.

TDC
---

SAR cut off by REF
   At slow the SAR reached only bit 2 when the falling REF edge dropped CONV and reset it. The pulse gate now
   holds CONV until RST, and RST waits for the SAR's DONE once an edge has been gated. CODE is latched at DONE.

CODE latch open for one gate
   The first output latch opened two gates after DONE and shut one gate after RST, which itself followed DONE by
   two gates. At slow the latch outputs were left between the rails. DONE now reaches RST through three
   inverters, and the latch opens straight from the last set cells.

Top plates not reset at slow
   With RST after DONE the reset lasts about 1.5 ns at slow. The 12u nMOS switches to vcm had about 0.15 V of
   overdrive at mid-rail, and the plates were still 60 to 90 mV apart at the next REF edge, so each code
   depended on the one before. The switches are transmission gates, a third gate shorts the two plates, and
   the vcm divider is 21 k.

Plates unsettled after a short reset
   With RST after DONE the reset lasts about 1.5 ns at slow, and the 0.3u pull-downs of the heavy bottom plates
   needed several nanoseconds there, so the plates were still moving at the next REF edge. The pull-downs of the
   16 to 64 unit plates are 1u to 2u.

First comparison during the pump's turn-off
   With CONV two gates after GATED, codes just below 64 read 64 (at slow from 324 to 404 ps). The first
   comparison came while the pump's steering switches were still turning off. CONV now follows GATED through
   four inverters.

Wrong single decisions (closed at tt and fast)
   Decisions of bits 5 to 3 went wrong by 1 to 10 LSB, because the comparator was clocked again while the
   switched bottom plate was still moving. The bottom-plate drivers now take the set cell's own node, two gates
   sooner, and the comparator is re-armed one gate after its decision has cleared. The transfer is monotonic
   over 513 ps at tt with a DNL of 0.35 LSB.

Pump out of headroom at slow
   TOPP started at vcm and climbed about 0.3 V over the longest pulses, so at 1.14 V the pMOS source left
   saturation and the step grew from 5.5 ps at low codes to 7.2 ps at high ones. The half-scale offset is now
   split, so TOPP starts 32 units low and TOPN 32 units high.

Reference loop off its preset at slow
   In the tdc bench at slow VB_PUMP moved 7.4 mV during the sweep, so the run failed its own drift check. Runs of
   pump_ref and bias alone over 800 ns showed three causes. The loop rang at slow with a damping of about 0.3 (a
   450 ns period), the vg preset was 1.7 mV below the settled point, and sum started 35 mV lower than that corner
   needs, which gave a first swing of 9 mV. The zero resistor is doubled to 106 k, and the bench presets vg and
   sum from the settled points and from the sum offset that gives the smallest first swing at each corner.
   VB_PUMP now moves 1.7 mV during the sweep at slow.

Count error at the slow top band
   The capture bench at slow counted 23 instead of 24 in one of nine cycles at 3.51 GHz. In that cycle REF rose
   just as CKV rose, so ARM reached only 0.9 V and CKGB fell late and for about 70 ps. GATED also carried the 4 um
   of gate of the new RST gate, so it reached only 0.8 V before CKGB returned, the latch hung near mid-rail for
   about 300 ps, and tap 0 sampled DIV2 after its next toggle. The RST gate now takes GATED through two
   inverters, and GATED carries the same load as in the first cut.

Conversion and reset late at slow
   DONE came 8.7 ns after REF at slow and the reset ran past the next REF edge. A bit took about 1 ns there, and
   most of it went into slow edges: validb (1.5u pull-ups into 8 um of gate), holdb (a 0.5u nMOS into the clock
   stack), enb and RST itself (0.4 ns into 40 fF through a 3u stack). The DONE path to RST was three minimum
   inverters. These are resized, and the DONE path is skewed so that it is fast when DONE rises and slow when it
   falls, which keeps the hold of RST through GATEDR in place. The reset then took 1.8 ns after DONE, because the
   half-scale plates flip back 0.3 ns into it and kick the plate difference by about 110 mV, which the 12u
   equaliser settled with a 0.22 ns time constant. The equaliser is now 36u, and the half-scale plate drivers
   and SW13 and SW6 are stronger. At slow DONE now comes at most 7.8 ns and the reset ends at most 9.0 ns after
   REF.

Wider comparator outputs slowed the conversion
   Widening the comparator's output inverters to 3u and the clock gate's pMOS stack to 12u made DONE about 0.35 ns
   later at slow, because DECP and DECN then carried more gate and the latch nodes more load. Both were put back.

Pump charge below the copy ratio (fixed)
   The top plates take about 15 % less charge than the mirror ratio gives, so the step is near 5.2 ps at tt and
   not the 4.5 ps of the formula at a ratio of 11. At slow the loss is larger and the step is 6.7 ps, above the
   6 ps limit. The loss was in the pump reference, not in the pump (next entry).

Reference unit short of its formula
   A copy of the tdc bench with current probes in the pump and in pump_ref showed that the pump copies its unit
   faithfully. At slow the plates took 193 and 189 uA per unit of interval against 11 times the unit, 193 uA.
   The unit itself carried 17.6 uA at slow and 22.4 uA at tt, against the 26.7 and 25.6 uA that
   1.5 * C_ref * VDD * f_ref gives, and those two ratios alone account for the steps of 6.70 and 5.19 ps. In
   PH2 the bottom plate of C_ref fell through the 0.3u/0.5u nMOS at about 40 uA, so at slow it was still at
   0.3 V when REF rose, and the top plate hung at about 0.25 V behind the 0.5u switch instead of reaching sum
   (0.57 V). The pull-down is now 1u/0.5u (a 1.5 ns ramp at slow) and the switch 2u, so PH2 completes (22.3,
   22.7 and 21.1 uA at tt, slow and fast against 22.4, 23.4 and 21.2 uA of the formula, pump_ref alone).
   C_ref drops from 142 to 124 fF, so the unit and the step at tt stay where the loop decks were tuned. The
   reference presets moved with the unit (vg 0.633 V at slow and 0.485 V at fast), and sum now starts 0.12 V
   below VDD/2 at every corner, because 0.16 V stopped the fast run with "timestep too small" at 21 ns.
   The tdc runs (schematic) give these figures at tt, slow and fast:

   ===================================== ==================== ====================
   Figure                                before               after
   ===================================== ==================== ====================
   step (ps)                             5.19, 6.70, 4.86     5.17, 5.14, 5.36
   range (ps)                            540, 729, 513        540, 567, 567
   offset (LSB)                          1.9, -0.5, 6.1       1.8, -7.1, 7.2
   DNL (LSB)                             0.35, 0.60, 0.21     0.34, 0.42, 0.28
   end of the reset after REF (ns)       6.25, 9.00, 5.51     6.23, 8.88, 5.51
   ===================================== ==================== ====================

Front end range at slow after the pump reference change (open)
   The CI run of the commit with the changed pump reference measured the front end's sampled top-plate range at
   594, 486 and 621 ps at tt, slow and fast (front_end bench, schematic), against 500 ps. The change was checked
   on the tdc bench alone, whose range at slow is 567 ps, and the front_end bench was not run before it landed.
   We first took the loss to be at the top, with the plates leaving their linear range sooner on the full unit
   current. Four front_end runs at slow with the pump nodes saved, made for the design review (CL-11) and not
   repeated here, show that it is lost at the low end instead. PULSE rises in about 200 ps through the 1.2u
   pull-up pair, the pump's steering turns on late, yn collapses to 0.05 V and VB_PUMP dips 18 mV, so the codes
   are linear only from 339 ps. With that pair at 4.8u the range is 621 ps (177 to 798 ps), though the wider pair
   loads REFB. The fix (a buffer of its own for PULSE, make-before-break on the nMOS side and wider steering
   switches, then the offset plate set again) goes with the front end made ready to draw, and the row stays open
   on the schematic until then.

Dead zone at short pulses at slow (open)
   At slow the TDC reads 13 at 123 ps, 14 at 150 ps and 24 or 25 at 177 ps, before and after the change to the
   reference. The probed run shows two causes. PULSE rises slowly at slow (about 140 ps from REF to mid-rail),
   so at the shortest pulses pulb falls only to about 0.4 V and the pMOS side delivers 0.5 and 1.7 fC, against
   about 5 fC for each 27 ps further on. On the nMOS side pulb turns the dump switch off one gate before puld
   turns xsna on, and in that gap xmns pulls yn from 0.35 V to about 0.05 V. When xsna then turns on, TOPN
   refills yn at once (the TOPN charge goes from 1.5 to 21 fC between 150 and 177 ps, about seven codes), and
   a pulse too short to raise puld gets none of it. The same step is at tt, from 96 to 123 ps. Driving the nMOS
   dump switch from NAND(PULSE, puld) keeps one switch on at each edge: tried with the running-clock deck, it held
   yn at or above 0.30 V, but it is not in the design (the entry below, change 1).

Runt and compression above the blanking under a running clock (open)
   The tdc bench gives one DCO edge a REF cycle, and its first converted point reads high (26 at 77 ps
   against 13 at 97 ps at tt). Under a running DCO clock (tdc_running bench) the whole low end shows it. In a
   shortened run of that deck at tt (40 measured cycles, 4.5 ps apart, schematic) the codes were 38, 28, 21
   and 18 at 83, 88, 93 and 100 ps, then 15 from 103 to 112 ps, and PULSE was 193 ps wide at 83 ps against
   126 ps at 103 ps. A probed run (gate and pump nodes saved) traces it to the gate. ARM crosses mid-rail
   about 80 ps after REF but reaches only 0.95 to 1.1 V before CKV rises at 82 to 110 ps, because the rising
   CKV cuts off its three-high pull-up stack and the weak ARM latch then regenerates slowly. The NAND that
   makes CKGB pulls down through the half-risen ARM, so CKV to CKGB grows from 41 ps at 146 ps to 46, 57 and
   124 ps at 106, 91 and 82 ps, and GATED, PULSE and the code follow. Over the same span PULSE crosses
   mid-rail 111 ps after REF and pulb 192 ps, and yn falls to 0.05 V at every pulse (the entry above), so
   pulses near the blanking also lose charge. The LMS learns g from the wraps, which land on these codes.
   Five changes were tried in shortened runs of the deck at the three corners (40 to 45 cycles):

   1. Pump: PULSE into a buffer of its own, the nMOS dump switch on NAND(buffered PULSE, puld), steering
      switches 1.5 times wider. yn then stays at or above 0.30 V, but the first buffer drove nine times its
      input and slowed the stop path, the codes rose by about 18, and the runt stayed (54 at 77 ps against
      33 at 100 ps at tt).
   2. ARM's set stack, ARMB and the ARM latch twice and four times wider, REFB doubled, GATED's pull-up
      1.5 times wider, with the pump of 1. At four times the runt shrank to one point (32 at 79 ps against
      17 to 19 above at tt), but CKV to CKGB still grew from 44 ps at 152 ps to 56 ps at 86 ps, and the
      stack adds up to 6 um of gate to CKV, which the converter drives; the count bench was not run on it.
   3. ARM through two inverters into the NAND. Worse: the NAND then fires on the late buffered ARM, CKV to
      CKGB was 59 to 138 ps over the lowest 70 ps, and the codes stayed at 40 to 42 from 94 to 148 ps at tt.
   4. A local CKV buffer for the gate and a four times wider ARM device in the NAND. At slow an ARM stalled
      at 0.8 V fired the NAND while CKV was high, with no CKV edge, and PULSE never rose (the bench stopped).
   5. A master-slave latch on the buffered CKV in place of the ARM latch and the NAND. CKV to CKGB grew to
      196 ps at tt and 272 ps at slow, the blanking moved to about 380 ps at tt, PULSE reached 619 ps at
      fast and the capture bench counted two errors at fast.

   Four more changes were tried on a shorter deck that is not in the repository: the gate, the divider and
   the counter with the pump on a fixed VB_PUMP and 0.85 pF on each top plate, CKV running at 23 periods a
   REF cycle less 2.5 ps, and 70 cycles from about 250 ps down past the blanking, at the three corners
   (schematic, signoff sim of that deck, about 3 minutes a run). Its figures are the delay from the gated
   CKV edge to GATED and the plates' charge 8 ns after REF against a line fitted above the lowest 60 ps. On
   the design as it is, CKV to GATED is 85 to 87 ps at tt and grows to 118 ps at 89 ps, and at slow it is
   120 to 126 ps and grows to 156 ps at 129 ps; at tt the shortest pulses carry 2 to 4.5 LSB less charge
   than the line.

   6. CKV delayed by two inverters (CKVD) as the gated edge, CKGB = NAND(CKVD, CKV, ARM), ARM's latch as it
      is, tap 0 cut to two inverters. CKV to GATED was 158 to 160 ps at tt but 209 and 234 ps at the lowest
      two points, and at slow 217 ps growing to 263 ps over the lowest 20 ps. With the ARM latch 2 to 2.5
      times wider and ARM buffered into the NAND, the blanking rose to 105 ps at tt and 169 ps at slow and
      CKV to GATED still grew from 166 to 230 ps over the lowest 25 ps at tt: ARMB took about 100 ps to fall
      under its 4.6 um of gate.
   7. ARM = NOR(REFB, GATED) sampled by a StrongARM latch clocked by CKV, its decision held by a NAND pair,
      CKGB = NAND(CKVD, held decision) with CKVD four inverters after CKV. CKV to GATED was flat at tt (211
      to 214 ps down to 77 ps, charge within 1.1 LSB of the line) and at fast (157 to 161 ps), but 313 to
      316 ps at slow with 330 to 384 ps at the lowest three points. The latch alone took about 70 ps at tt
      and 150 ps at slow from CKV to its output, because CKV rises in about 60 ps. At the shortest interval
      PULSE ended about 100 ps later than now at tt and 125 ps later at slow, which would take the longest
      pulse at 2.4 GHz at slow (530 ps now) past the 600 ps of row capture_pulse_range.
   8. A master-slave flip-flop of transmission gates on CKV in place of the latch of 7. The blanking was 118
      to 128 ps at tt and 170 to 184 ps at slow, and CKV to GATED 217 to 237 ps at tt and 302 to 366 ps at
      slow: the master's node lagged ARM by 25 to 40 ps through its gate and resolved slowly.
   9. The gate of 7 with PULSE's start delayed by four inverters from REFB, so that the start and the stop
      move together. The shortest pulses (about 100 ps at tt) then fell into the pump's dead zone, with 10
      LSB less charge than the line at tt and none at all below 77 ps at slow. The capture bench at the three
      corners (signoff sim of capture on that netlist) counted no error at tt, one at fast, and at slow
      COUNT2 stood at 0.30 V at the sampling REF edge. GATED came about 190 ps later than now there; the
      cause of the error was not traced.

   The cause is a race between ARM and CKV that the gate resolves slowly, with a slow PULSE and a
   break-before-make gap at the pump behind it. A sampler that decides on the CKV edge and passes a delayed
   copy of it added 75 to 150 ps at tt and 95 to 190 ps at slow between CKV and GATED in these runs. Left as
   it is, that delay takes the longest pulse at 2.4 GHz (530 ps at slow now) to or past the 600 ps of
   capture_pulse_range; taken out of the start of PULSE, it leaves the shortest pulses in the pump's dead
   zone, and the capture bench failed at fast and slow. A mend therefore needs a faster decision than these (a CKV phase that leads the gated
   edge, from the converter, or a sampler clocked from a sharper edge), the pump of 1 with a tapered buffer,
   tap 0 and the SAR start timed again, and the offset plate set again, with every TDC, capture and count
   bench run again. None of the nine changes is in the design, and the rows of the tdc_running bench stay
   open.

Settling cycles of the shortened TDC sweep
   With four settling cycles, one mismatch sample at tt moved VB_PUMP by 1.78 mV during the sweep (the bench
   allows 2 mV) and the fast and hot crossing by 2.30 mV, which failed. Six settling cycles bring them to 1.35
   and 1.85 mV. Presetting the reference loop's sum node 0.11 V low stopped the run at fast with "timestep too
   small" at 14 ns, so fast keeps 0.12 V.

Mismatch samples unsettled with six settling cycles
   In the CI run of commit 752bd11 two of the 20 mismatch samples at tt (11 and 13) moved VB_PUMP by 3.04 and
   2.97 mV during the shortened sweep, and the bench failed them, so row tdc_gain_spread had 18 of its 20 values.
   Six settling cycles had been checked on six samples only. The deck is back to the earlier start, ten settling
   cycles with sum preset 0.12 V low at every corner, with the shortened 20-point sweep after them. The first 13
   samples were run again on it (results on the tdc page); the whole CI was not.

Closed loop
-----------

Operating point of the whole loop
   The loop deck's operating point failed with a NaN in the HBT temperature limiting, through gmin and source
   stepping. The CML-to-CMOS converter sits at its trip point in DC, and with CKV at mid-rail the ripple counter's
   TSPC toggles have no stable solution. The deck holds CKV, DIV2 and the ripple bits low while the operating
   point is solved, and gives the ring's outputs their node set.

DCO still settling when the loop closed
   The open-loop frequency fell by about 140 MHz with a 45 ns time constant after start-up. The output bridges
   give code 0 while the operating point is solved, and IB_DCO (about 7 pF of gates) recovered slowly from the
   step to the preset code. The deck now holds BAND and FINE at the preset code in the operating point, and the
   ring settles within 10 ns.

Settling run too long for CI with the rebuilt blocks
   With the rebuilt DCO (127 MOSFETs) and TDC (441) the loop holds about 820 MOSFETs, and an open-loop run of the
   settling deck took about 43 ms of one core a time point. The model's settling time (1.11 us to 5 % plus the 32
   judged cycles) would then cost about 2.7 hours at N = 32. The settling run moved to N = 24, which needs a quarter
   fewer points a nanosecond, and CI runs 80 reference cycles of it. The whole length is the make target loop-full
   and stays an open item until the device count comes down.

Settling run started with a frequency error
   The first settling run on the rebuilt blocks started at fine code 92, the dco bench's 2.4 GHz code, where the
   ring in the loop deck ran 3.1 MHz fast. The transient was then a frequency step: the phase error went from
   0.33 to -0.35 cycle and was still -0.22 cycle after 70 reference cycles, and the lock error was 13.1 ps against
   10 ps. The preset is now code 88, where that run settled, with REF moved to keep a start error of about 0.2
   cycle, and the run lasts 80 cycles. The rerun is the CI run of the commit that made the change.

Settling run above the lock code after the converter change
   With the current-biased converter the ring in the settling deck ran faster, and the preset moved from code 88
   to code 80, with REF 29 ps earlier for the same 0.155-cycle start error. The loop settled between codes 79 and
   80, so code 80 sat 0.6 code above lock. That frequency error worked against the phase step, and the error
   fell from 0.155 cycle to 0 in 15 cycles, overshot to -0.093 cycle and was still -0.056 cycle after 80 cycles.
   The lock error was 4.04 ps and the model agreement 30.4 % against 20 (``signoff sim signoff/hull_chime.toml
   loop --corner tt``, schematic). The preset is now code 79, just below lock as code 88 was before the change,
   with REF 15 ps earlier than the old timing.

Model agreement at tt after the converter change (open)
   From code 79 the settling run behaved well: the error fell from 0.155 cycle to within 0.02 cycle in 44 cycles
   and the lock error was 2.39 ps (CI run of commit 57e2c10, schematic). The model agreement was 28.6 % against
   20. The comparison takes the DCO's drift from its edges before the loop moves, -0.0054 cycle a period, and the
   model then holds a slow tail (0.034 cycle after 40 cycles) that the run does not have. The loop settles
   between codes 79 and 80 (about 79.4), which puts the drift at code 79 near -0.0036 cycle a period. So the ring
   runs slower over the two reference periods (20 ns) that the comparison reads before the loop moves than later at the same code, and the comparison reads a start-up transient as a
   steady frequency error. Without the drift the model misses by 51 %. Attempts: code 80 (30.4 %), code 79
   (28.6 %). The DCO's start-up after the converter change has not been traced. Closing the loop later, once the
   ring has settled, is the next step, and costs a few cycles of the transistor run.

CI over its 100 minutes
   CI on a clean clone of the commit that added the settling runs at slow and fast and the locked runs at every
   corner took 6545 s. The settling run at tt on transistors started 22.5 minutes in, once the dco and tdc runs,
   the 20 mismatch samples and the model runs had taken their cores, and it took about 80 minutes. The other
   runs ended well before it. Its length or the samples ahead of it must be shortened, which is open.

Locked run stopped by its time-out
   The first locked run on the rebuilt blocks was stopped after 30 minutes, the bench's time-out, at 122 ns of
   200 points a cycle. The time-out is now 90 minutes.

Model comparison read from the end of acquisition
   The first comparison at slow gave 175 %, with a step of -0.007 cycle. The reader took the loop's start from
   the sequencer state that the log ends in, but in preset mode the sequencer moves from ACQUIRE to TRACK once
   lock qualifies (800 ns into that run), so the response was read from there. The loop runs in either state,
   and the response now starts at the second row of the first one. A log that leaves both states voids the
   comparison.

CKV stops at slow on the ring's own outputs (fixed)
   A 12 ns open-loop run of the locked deck at slow (band 30, fine code 75, logic held in reset, schematic) ran
   the ring at 3.201 GHz with OUTP swinging from 1.36 to 1.62 V, but CKV stopped toggling after 8 ns and settled
   between 0.88 and 1.16 V. At ss, 105 C and 1.14 V the converter's first inverter passes the ring's 0.24 V at
   its input (gp) as only 0.23 V (s1p), so the chain has no gain left at 3.2 GHz and its third stage drifts off
   the trip point of the last. The converter's own bench drove it with 0.3 V square edges of 30 ps, which hid
   this. In the same 12 ns run with the first stage twice as wide (m=2 on its four devices, netlist copy only),
   s1p swung 0.37 V and CKV toggled from 0.06 to 1.17 V at a duty cycle of 61 %. The fix belongs in the
   converter's first stage, and it moves the tt results of the closed-loop runs, so it was not made with the
   locked run. The open-loop run gave no REF timing at slow, so the locked deck starts there from the model
   bench's presets with the typical REF timing. Its full run (``signoff sim signoff/hull_chime.toml locked
   --corner slow``, 122 ns, schematic) gave 10 count errors, a correction sign of 0 and a spur of +21.5 dBc, all
   from a CKV that does not toggle. The converter's first stages are now current-biased (converter mend below),
   and the locked run at slow meets its rows (0 count errors, correction sign 1, spur -41.6 dBc, schematic).

Closed-loop operating point at fast
   At fast every closed-loop deck stopped before its first time point (NaN in the HBT temperature limiting, then
   gmin stepping, source stepping and the transient operating point all failed at the ring's replica HBT). CI on
   the rebuilt blocks showed the same for the loop and locked decks. Cutting the deck down at fast, the operating
   point converged with the TDC removed and the ring started by a kick in place of its 0.2 V .ic, and failed with
   either of them back. With the TDC present it still failed when its own .ic, REF's starting level, the pump,
   the comparator or the SAR control were changed or removed one at a time, and with rshunt or more stepping.
   With selft=0 on the HBTs the whole deck converged, so the self-heating nodes are what the first Newton steps
   cannot handle from the partial guess. The closed-loop decks now take a node set of every node at fast,
   written by ``python3 -m hull_chime.node_set`` from an operating point solved with the self-heating off, and
   from it the operating point with self-heating converges.
   The full locked run at fast then met its rows (0 count errors, correction sign 1, spur -45.2 dBc,
   schematic).

Node set under KLU
   With KLU chosen for every signoff run (about a fifth faster on the closed loop, the same CKV edges to
   0.01 fs over 30 ns at tt), the open-loop locked run at fast stopped before its first time point with
   "doAnalyses: out of memory", after KLU warned that it cannot create a matrix element for a node set.
   The node set at fast names every node, and some of them have no element of their own. The node-set
   include now solves with Sparse (``.option sparse``). The node set itself, made on the old converter,
   then failed the operating point with the current-biased converter (NaN at the ring's replica HBT), so
   it was made again from an operating point of the new netlist without it.

Node set at fast after the smaller load base
   With the 11-unit load base the fast lock code moved from band 3 to band 4, and the open-loop locked run at
   fast failed its operating point from the node set of the 12-unit DCO (gmin and source stepping failed,
   "timestep too small"). ``python3 -m hull_chime.node_set`` on that run's folder also failed, because the
   folder's deck still carried the old node set. With the old node set's lines taken out of that build copy of
   the deck, the operating point with the self-heating off converged from the general guess, and the node set
   written from it let the open-loop run converge (schematic, this netlist).

DCO bench at slow and -40 C under KLU
   In the CI run of commit 57e2c10 the dco bench at slow and -40 C (rows dco_fmin_slow_cold and
   dco_fmax_slow_cold) gave no figure: every operating point stopped with "timestep too small" at the ring's
   replica HBT. The same corner had passed every band and fine run with the default solver in the crossing runs,
   where only the drift point at -35 C failed. The deck also still held node-set guesses for the old converter's
   inner nodes. The dco deck now solves with Sparse (``.option sparse``) and without those guesses. A run
   at slow and -40 C then passed every band and fine run, but its drift point at -35 C still failed
   its operating point at the replica HBT, as in the crossing runs, so the rows stay open.

Drift point at slow and -40 C
   With the shortened dco bench the -35 C operating point at slow still failed, now with a singular matrix at
   xmo1 (an input device of the fine servo's OTA) after every stepping method, while -45 C converged. The drift
   is now taken 5 K below the corner's temperature, which converged at tt, slow, fast, slow and -40 C and fast
   and hot. At tt it gives -6.08 MHz/K against -6.07 taken 5 K above. Both crossing rows at slow and -40 C now
   have figures (1.306 to 4.386 GHz, dco bench, schematic). The cause at -35 C was not traced.

Step run clipped at the bottom of the fine range at slow
   On the first feed-forward DCO the slow corner locked at fine code 33 of band 29, and the wide gear's
   alpha was 54.5 codes per cycle. The step run's REF step of one cycle late asked for about 50 codes below
   the preset of 32, so FINE stayed at 0 for seven reference cycles and the model agreement was 33.7 %
   against 20 % (loop bench, slow, schematic). The same run with REF one period early moved FINE up to 96
   and agreed to 14.5 %. The wider fine share moved the slow corner's lock code to 155, so the step stays
   inside the range at every corner. The step's direction is still fixed, not chosen from the preset code.

Loop model and its bench
------------------------

Marginal pole in a proportional-only loop
   With rho = 0 the model reported an unstable loop (a pole of radius 1.0000). The integrator's pole at z = 1
   cancels against the proportional zero there, and the transfer function kept both. The closed loop and the
   DCO noise transfer are now reduced to their minimal form before the poles are read.

LMS pulled g down
   With the update shifted right by 10 and no rounding, g fell by one LSB on most cycles between wraps, because
   a small negative product of error and code change shifts to -1 while a small positive one shifts to 0. The
   update is rounded before the shift, and a second gear (shift 13) for the last 200 cycles averages the
   residual over about 15 wraps.

Trimmed TDC gain over 2 % (open)
   The LMS lands up to 5.5 % (tt) and 4.4 % (fast) away from the TDC's least-squares step over one DCO period,
   against the specification's 2 %, over the three steps of the spread and four start phases. The transfer has a
   DNL of 3.2 LSB at tt and is not monotonic at its lower end (code 38 at 224 ps, 36 at 244 ps), so the number of
   codes that one period spans changes with where the fraction wraps, and the LMS sees the transfer only there.
   The residual is set by the TDC's single wrong decisions, and should come down with the SAR that re-arms the
   comparator only after the plate has settled. With a linear transfer it is under 1.5 %.

Operating point of the DCO deck at fast
   At fast the DCO deck's operating point failed at band 13, fine 119 (gmin and source stepping, then "timestep
   too small"), after a NaN from the HBT temperature limiting. The deck had set only OUTP, OUTN and VSW, because
   the DCO's inner nodes change with its design, and that partial guess was worse than none. Without it dynamic
   gmin stepping converges at that code, in about the same time and to the same frequency (3.2219 GHz at band
   13, fine 128, both ways).

Sweep file of the rebuilt TDC not read
   After the TDC was rebuilt with its front end inside ``tdc``, the model bench stopped at its own sweep
   file ("header has 16 names for 13 columns"), because it read that file with the tdc bench's column list,
   which had grown by RST and the two top plates. The deck now sweeps the TDC exactly as the tdc bench does
   (same edges, preset and saved nodes) and the reader passes the reset waveforms to the tdc bench's cycle
   check. A tdc failure in that check is reported as a bench failure.

Trimmed TDC gain on the rebuilt TDC (open)
   The LMS lands 9.2 % (tt), 5.3 % (slow) and 4.1 % (fast) from the least-squares step over one period past
   the shortest pulse, against 2 %. The rebuilt TDC reads a runt at its shortest pulse at tt (code 39 at 70 ps,
   while 97 ps reads 13), and its lower end is steeper than the rest (about 3.4 ps a code from 97 to 178 ps at
   tt, against 5.2 ps above). The LMS holds the DCO off frequency, so the interval sweeps the whole window and
   meets both. Leaving out the point at the shortest pulse gives 6.2, 2.5 and 1.8 %, read from the same runs
   with the bench's functions. The fix belongs in the TDC's lower end and the gate's blanking, not in the LMS.

Loop gain from the step of the whole sweep (fixed)
   At slow the bandwidth came out at 1.53 MHz, under its 1.6 MHz limit, with a detector gain of 0.82. The
   loop is scaled by the step fitted over the tdc bench's whole monotonic run (124 to 853 ps at slow, 6.73
   ps), while the learnt g follows the window from the shortest pulse to one period past it, where the step is
   5.70 ps. The old sweep stopped at 690 ps and hid the difference. Taking the step over that window gives
   1.90, 1.84 and 2.04 MHz at tt, slow and fast, computed from the saved runs and not yet a bench figure.
   The loop locks where g * CODE equals TARGET, at about 250 ps at slow, where the step is 5.63 ps.
   The bench now fits the step over the swept points within a quarter period of the lock point.
   With the CI run's transfers and g this gives 1.97, 1.82 and 2.06 MHz at tt, slow and fast, in
   place of 1.75, 1.50 and 1.88. The model bench, rerun with the changed LMS offset as well, gives
   1.91, 1.83 and 1.86 MHz (model page).

LMS model not the logic's LMS
   The model's LMS corrected g from second differences of the measured phase, with a second gear
   for the last 200 cycles, while ``rtl/lms_cal.sv`` compares each first difference with a running
   mean and has one gear. On the transfers of the CI run, at the same 32-code offset and the same
   reference, the logic's arithmetic gives 6.3, 3.0 and 4.1 % (tt, slow, fast) where the model
   gave 7.2, 3.8 and 4.1 %. ``learn_gain`` is now the RTL bit for bit, and a test runs both on the
   same samples.

Trimmed TDC gain: offset of 32 codes (fixed)
   With the LMS held 32 codes off lock, the rebuilt DCO (0.56 to 1.31 MHz per code) moves 0.18,
   0.29 and 0.42 cycle a period at slow, tt and fast. At tt that is close to 2/7, so the edge
   visits about seven places in the TDC window, and with the logic's arithmetic the residual at
   1.0 of the measured step runs from 0.0 to +5.5 % over four start phases. The DCO also runs
   0.9 % (tt) to 1.3 % (fast) faster while g is learnt than in lock, where g is used. Taken in
   periods of the locked DCO, the CI run's transfers give 7.3, 2.5 and 5.5 %. The sequencer now
   sets the offset from alpha, so the DCO moves about 0.1 cycle a period at any K_DCO (11, 18 and
   8 codes at tt, slow and fast). The model bench, rerun on the changed logic, gives 1.16, 2.86
   and 0.92 % (model on schematic block figures, model page).

Trimmed TDC gain at slow, set by the TDC's low end (open)
   At slow the residual stays between 2.5 and 3.7 % for every offset tried from 0.1 to 0.2 cycle a
   period. The slow TDC reads 13 at the shortest pulse (123 ps) and 14 at 150 ps, then 24 at 177 ps, so
   the codes just after each wrap sit in a dead zone followed by a jump of ten codes, and the steps
   above it grow from 5.7 to 7.0 ps. With the same points replaced by their least-squares line over the
   window, the bench's functions give 1.1 % at slow (1.2 % at tt and fast). The cause is the TDC's
   front end at short pulses, which is redrawn in later work. Two other changes were tried on the CI
   run's transfers and dropped because they did worse at some corner: raising the offset by one code
   every 64 or 32 cycles (up to 11 % at tt, because the mean has to follow each step), and holding the
   DCO above lock for half the run and below it for the other half (the LMS remembers mostly the second
   half, so the frequency error does not cancel, and slow stays at 2.7 %).

Cold start on the fitted TDC line
   The first cold starts of the RTL around the model bench's figures (from the saved runs of a CI model
   bench at each corner) gave the plant a linear TDC with the fitted step and offset. At slow the step
   fitted over the whole sweep is 6.70 ps, above the 6.46 ps (1.375 times the nominal 4.7 ps) that the
   LMS accepts, so the LMS raised its error and the start never locked, while tt and fast locked after
   840 reference cycles. The LMS on the chip sees only the window from the shortest pulse to one period
   past it, where the step is about 5.7 ps. The plant now reads its TDC from the sweep itself. In the model
   bench at slow the logic then learns g = 0.01738 DCO periods (5.43 ps) and locks after 840 cycles. Note
   that this leaves the LMS's upper bound only about 19 % above the learnt step at slow.

Logic bench
-----------

Cases module not found
   The first run stopped before any case with "No module named 'logic_cases'". cocotb's runner hands the
   simulator its own ``sys.path`` as PYTHONPATH and drops one given in the environment. The runner now puts the
   bench folder and the project root at the front of ``sys.path`` for the run and restores it afterwards.

Drift case expected the wrong band
   The drift case raised the DCO frequency and waited for the band above. A DCO that runs fast drives FINE down
   to 0, so the logic correctly stepped one band down, and the case called that a miss. The case now expects the
   band below, then the home band when the drift is taken back.

Band search keeps a band that cannot reach the target
   At slow with N = 32 the search ends on band 24, whose lowest frequency is 3.203 GHz, above the 3.2 GHz
   target. The search keeps a trial band while it is at most ``HALF_STEP`` (1.4 % of N f_ref, half of a 2.8 %
   step) above the target, but the DCO bench measured bands about 2.0 % apart at slow and 2.3 % at tt near
   3.2 GHz, and under the fine-code curve of DR-2 mid-code sits at 42 % of the fine range. The fix belongs in the
   band search: set the threshold from the measured band step, or keep the band whose mid-code frequency is
   nearest the target. The sequencer recovers by a band step, which leads to the next entry.

LMS skipped after an early band step
   When FINE saturates in the first gain measurement, ``step_band`` in the sequencer clears ``lms_after_gain``,
   so the loop closes without ever running the LMS. It runs on the nominal g (4.7 ps) against a true 5.0 ps, and
   MEASURED_TDC_GAIN reads 0. A band step should clear that flag only once g has been learnt. Both this entry and
   the one above are mended in the logic (see Loop logic), and the bench now passes every case.

Jitter estimate
---------------

Servoed loads and a mirrored bias current in the frequency path
   On the DCO of the first cut the estimate at tt is 123 ps against 12 ps. The swing servo's output (92 ps),
   the beta multiplier's current through IB_DCO (76 ps), the tail line and fine DAC (26 ps) and the swing
   reference (11 ps) all move the frequency directly, because the frequency follows the tail current over a
   swing that the servo sets with the whole pMOS load. The largest single devices are the replica's pMOS load
   and the bias core's mirrors, through their flicker noise. The DCO was rebuilt with switched rppd loads, all
   currents from (VCML - VSW) / R and a servo on a small fine share only. The figure on the rebuilt DCO is in
   the block note.

Over 12 ps at every corner (open)
   On the present netlists ``make jitter``'s runs give 13.6 ps at tt, 13.3 ps at slow and 19.0 ps at fast
   against the specification's 12 ps. At fast the swing servo gives 15.7 ps, because the frequency's sensitivity
   to its output is -1.66 GHz/V there against -0.94 GHz/V at tt, and the ring's own devices give 10.1 ps. At
   slow the servo, the ring and the unit current line give 8.5, 8.1 and 5.1 ps. All of them are DCO noise, which
   the loop passes above its bandwidth, so the fix belongs in the DCO's servo and ring devices and not in the
   loop.

Estimate too slow for the model bench
   One corner takes 46 to 51 minutes of one core (2755, 2958 and 3048 s at fast, slow and tt). Of the 51 minutes
   of wall time at fast, the lock-code search took 6.5, the three kick transients 32, the twelve frozen points 4
   and the ten sensitivity transients 9. At 20 kicks a stage pair instead of 40 each kick transient shortens
   from 123 to 73 ns, so the kicks alone would still take about 19 minutes and the sensitivities another 9. No
   cut within the specification's list (20 to 50 kicks, every source in the frequency path, the cycle's bias
   points) brings a corner near 8 minutes, so the model bench does not call the estimate and it runs by
   ``make jitter`` instead. These cuts were estimated from the split of the runs and not run.

Crossings
---------

Pump reference preset at the crossings
   The first tdc and front_end runs at the crossings started the pump reference from the decks' own preset,
   which follows the supply alone. At fast_hot that preset (0.581 V) lies 93 mV above the point where the
   loop settles (0.487 V), and VB_PUMP was still ringing through the sweep (518, 474 and 487 mV at 90, 210 and
   370 ns). The tdc bench stopped at its own drift check (2.03 mV against 2 mV), and the front end measured
   378 ps of linear range against 500 ps. At slow_cold the preset is 15 mV low, VB_PUMP rose 9 mV during the
   first 100 ns of the sweep, and the front end measured 486 ps. The crossing runs now start from the point
   where bias and pump_ref alone settle at that crossing (``benches/crossings/pump_ref.sp``), and the front end
   gives 567 and 540 ps there. The decks are unchanged, because their preset fits the sign-off corners.

TDC run stopped at fast_wcs
   The tdc run at fast_wcs from the deck's own preset stopped at 163.55 ns with "timestep too small" on node
   ref, during a conversion. VB_PUMP was still creeping up (504 to 520 mV over 150 ns). The run from the
   settled preset went through (step 4.89 ps, range 513 ps). The stop was not traced further, so it can come
   back on another trajectory.

Converter without output at slow_cold (fixed)
   At ss, -40 C and 1.14 V the CML-to-CMOS converter gives no CKV at 3.2 GHz. CKV stays within 90 mV of ground
   and CLK_OUT stays at VDD (cml2cmos_dev at slow_cold). It still switches at 1.6 GHz (367 ps from the input
   crossing to CKV, against 242 ps at slow and 3.2 GHz), reaches 66 % of the rail with a 26 % duty cycle at
   2.4 GHz, and is dead at 2.8 GHz. Every stage is a self-biased inverter, and its bias is the current that
   flows through both devices at the trip point. With the ss thresholds at -40 C their sum nearly reaches
   1.14 V, so the converter draws 31 uA from VDD at its operating point against 106 uA at slow and 189 uA at
   tt. The small-signal gain from the input difference to CKV at 3.2 GHz (an ac run of the same circuit) is
   6.1 at tt, 1.5 at slow and 0.19 at slow_cold, with 0.56 in the first stage. More width does not help,
   because gm and the load grow together. The converter needs a stage that is biased by a current rather
   than by its supply, for example a differential pair with rppd loads on VCML ahead of the inverters. That
   changes the CKV timing at tt, on which the loop decks depend, so it is not done here.

Converter mend for slow and slow_cold
   We rebuilt the converter's first stages as nMOS under pMOS current sources of 8 x IB_CML, so their current
   no longer depends on the thresholds' sum. Stage 1 and stage 2 are each coupled by 54 fF and held at their
   own drain by the 21 kohm rppd. A third stage compares the two sides through a pMOS mirror of 1.5, and the
   output inverters' nMOS are 1.2 times wider to bring CKV_BUF to 50 % duty, which the clock buffer needs at
   slow (doc/blocks/cml2cmos.rst). Widening the old first stage alone does not reach slow_cold, because gm and
   the load grow together. Two attempts on the way failed. A plain inverter after stage 2 set the duty cycle by
   its trip point against stage 2's level (CKV flat at slow_cold with a 2 um pMOS, 34 % duty at tt with 4 um).
   Stage 2 as an inverter coupled by 24 fF left s2p at 0.46 V of swing at slow_cold. A new bench drives the
   converter with sines of the ring's own swing (``clock_ring``, ``benches/dev/cml2cmos_ring.sp``). On it the
   old converter reproduced the slow failure (CKV 80 %, CLK_OUT 63 % at 3.2 GHz). With the mend CKV reaches 106
   to 111 % of VDD at 49.3 to 52.3 % duty at 2.4 and 3.2 GHz at tt, slow, fast, slow_cold and fast_hot
   (schematic). The cost is 1.07 mA against 0.31 mA at tt and 3.2 GHz, 3.2 fF more on each ring output (9.7 fF
   with 6.1 kohm against 6.5 fF with 9.2 kohm, ``conv_cin``), and CKV 17 ps earlier at 3.2 GHz and 26 ps
   earlier at 2.4 GHz. The ring runs faster, not slower, because the new input is also more lossy. In band 14
   at tt it gains 14.2 MHz (3194.3 to 3208.5 MHz at fine code 128), and the dco bench's codes move from 14, 134
   to 14, 118 for 3.2 GHz and from 7, 92 to 7, 87 for 2.4 GHz, with the swing at the lock code 11 mV lower
   (``signoff sim signoff/hull_chime.toml dco --corner tt``, schematic, with and without the mend, before the
   output nMOS were widened). The closed-loop decks were then tuned again on the new converter: the locked
   presets at every corner from the model bench and a 16 ns open-loop run, and the settling deck at tt from
   code 88 to code 80 with REF 29 ps earlier (doc/blocks/model.rst, benches/loop.sp).

SAR and reset late at slow_cold (open)
   At slow_cold DONE comes 8.64 ns after REF and the reset ends 9.93 ns after REF, against the 9 ns of CP-4
   and 67 ps before the next REF edge. At slow (105 C) the same figures are 7.82 and 9.00 ns. The SAR logic and
   the reset's transmission gates have less gate drive when cold at ss and 1.14 V, so every bit takes about
   10 % longer and the reset about 0.1 ns longer. Step and range still hold there (5.60 ps, 621 ps). Speeding
   up the SAR moves the TDC figures at tt, so it is listed and not mended.

Count capture at the top band against light passives (open)
   The capture bench at the DCO's highest frequency counted wrong in 4 of 8 REF cycles at slow_bcs (4.41 GHz)
   and in 1 of 8 at slow_cold (4.31 GHz, one count 4 low). At slow_bcs every error is one count. Runs of a
   copy of the capture deck that saved DIV2, Q0 to Q2, GATED and the taps gave the same counts and show why.
   GATED takes 170 to 310 ps to go from half to 90 % of VDD, because the CKGB pulse that sets it is only one
   CKV high phase (113 ps at 4.41 GHz) long. At slow_bcs tap 0 then rises 300 to 500 ps after the gated CKV
   edge, while DIV2 holds its value only from 155 to 337 ps after it. In the bad cycle at slow_cold GATED took
   248 ps and tap 0 rose 492 ps after the gated edge, past the DIV2 window of 150 to 345 ps, so the bits were
   taken from different counts. Both runs
   count without error at 3.71 GHz, which is above the highest frequency that the band search counts
   (band 24 at mid-code, 3.65 GHz at slow_bcs and slow_cold), so the loop does not meet these frequencies.
   The capture_count row is still missed there, because it is held at the corner's top band. A faster GATED
   latch changes the pulse gate of the front end, which is kept as it is at tt.

Count stops above 3.35 GHz at slow and -40 C (fixed)
   At ss, -40 C, 1.14 V and 1.71 V the count through the converter stopped above about 3.35 GHz. CKV peaked
   at 1.10 V at 3.26 GHz, DIV2 dropped edges at 3.35 GHz and gave none from 3.45 GHz, while the band search
   counts band 24 at mid code (3.82 GHz) for N = 31 and 32. A count that does not move reads as a slow DCO,
   so the search climbed to band 31 and ended in the band error. The count bench (``benches/count.sp`` with
   ``hull_chime.bench_count``: ring, converter, clock buffer, divider, counter and the idle pulse gate as
   the top wires them, at every code that the search counts for N = 24 and 32) gave 2 wrong codes of 13
   there (band 20 at 3.45 GHz and band 24 at 3.82 GHz), and the logic bench's cold start at N = 32 on the
   crossing's plant with the count stopped above 3.35 GHz ended in the error state (state 7) after 1.5 us.

   The cause is the converter's bias. IB_CML was a copy of the beta multiplier's current, which falls to
   12.1 uA at ss and -40 C against 19.3 uA at tt and 21.8 uA at slow, so the converter's stages, which swing
   hundreds of millivolts, ran at 0.68 mA instead of about 1 mA. With IB_CML raised to about 19 uA there by
   an added source, a sine-driven converter gave full CKV to 4.6 GHz, and a second limit showed: the divider
   divided by three whenever CKV's low phase was short, because its 0.3 um precharge pMOS could not restore
   the evaluate node (``div2_duty`` from a CKV source: at ss and -40 C with 60 ps edges, 4.2 GHz at 50 %
   duty or 3.4 GHz at 55 %).

   Five attempts on the converter itself failed, each driven by sines of the ring's swing into the real
   divider, counter and gate at slow_cold. Twice the current in every stage reached about 4.1 GHz for about
   0.8 mW more at tt. An inverter between the mirror stage and the output lost the duty cycle and held CKV
   high. The output inverter AC coupled and self-biased through an rppd gave CKV of only 0.22 to 0.88 V at
   3.8 GHz, the rppd's own capacitance loading it. A push-pull third stage with its pMOS gate AC coupled sat
   below the output inverter's trip point. An npn13G2 pair on VCML as the first stage gave 0.5 V of fast
   swing, but the MOS stages behind it stayed the limit.

   Fix: the converter makes its stage current itself, as VCML/6 held across an rppd by an OTA whose tail
   IB_CML biases, sized to equal IB_CML at tt (19.3 uA), which gives 16.5 uA at ss and -40 C; and the
   divider's precharge pMOS is 0.6 um with its input latch at 0.5 um. The count bench then counts every
   code of the search at tt, slow, fast and both temperature crossings, and at ss and -40 C the count
   follows to 4.01 GHz (band 26) and stops at 4.10 GHz, where the counter's first stage drops
   edges.

   A first version made IB_CML itself VCML / R in the bias block (23.2 uA at tt, 19.8 uA at ss and
   -40 C). It met the count, but every TDC deck holds the bias block for IB_OTA, and with the bias block
   changed the model bench's TDC sweep at tt read one or two codes apart at four of its 29 points and one
   of the tdc bench's 20 mismatch samples stopped with "timestep too small" at REF. On that sweep, and with
   K_DCO 0.5 % lower (1.0276 against about 1.03 MHz a code, the converter's larger current at tt), the LMS
   residual at tt was 2.50 % against 2 %, where the previous sweep gave 1.48 % (CI of commit 902f8d9,
   row tdc_gain_trimmed). The same residual, computed offline on one sweep, moves by 0.5 to 1.5 % when
   K_DCO moves by 0.5 %, so the row follows small changes of the DCO or the sweep by more than the trim's
   own error (signoff/pending, tdc_lms_sensitivity). Inside the converter the reference leaves the bias
   block, every TDC deck and the converter's operating point at tt as they were.

   The count deck's operating point first failed at tt, slow, fast and at ff, 105 C and low supply, with
   the matrix singular at a band segment's rppd after a NaN in the HBTs' temperature limiting. The dynamic
   nodes of the divider, counter and gate float while CKV sits still. Those blocks now come up from a
   supply of their own in the first 300 ps, and the operating points converge without stepping. The
   capture deck, which has no ring, needed a 1 Tohm shunt on every node for the widened divider at ss and
   -40 C.

Jitter estimate
---------------

.noise under KLU
   With the KLU option that every signoff run gets, ``.noise`` ended in an error. The ring and pump noise decks
   set ``.option sparse``.

Sensitivity runs at slow under KLU
   KLU gave NaN operating points at slow after the injection currents were altered ("Transient op failed"). Both
   sensitivity decks solve with the sparse solver.

Second pair's ISF
   Taking the inner pair's ISF unshifted for the second pair put the ring term 0.74 ps high. The cut estimate
   shifts it by the measured stage delay (about 0.17 cycle).

Stepping every control node
   A stepped transient on every control node in turn can't settle in a short run, because VSW takes about 25 ns
   and the servo 15 to 20 ns. Only nd and vg, the two nodes that the ring answers to, are stepped, and the other
   nodes reach them through DC transfers from operating points.

Devices assigned by a 1 % threshold
   The threshold put three fine DAC devices on the unit current line and counted the other fine DAC devices at
   vg alone. Each device is now named by the node where its current enters, found by a walk through the
   netlist, and counted through nd and vg together with their cross-spectrum from one more noise output.

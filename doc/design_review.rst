Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and with small sampled loop models, and ran no
circuit simulation. A second reading of the plan against the specification added the three cases R2-1 to R2-3,
also without simulation. The table keeps each failing case, its severity, the fix and the test or run that covers
it. A run named here that belongs to a part not yet built is listed in signoff/pending until that part lands.

The first loop on transistors was reviewed from its netlists, benches and results, with short block runs, and
gave CR-1 to CR-7. The changed plan was reviewed again by arithmetic from the kit's process figures, which gave
CP-1 to CP-5. The landing of the logic, the model and the corners was reviewed in four areas (the DCO's noise and
the jitter estimate, the logic, the closed-loop verification and CI, and the TDC front end before it is drawn) from
its netlists, RTL, benches and results, with short single-corner runs, which gave CL-1 to CL-15. The plan changed
for them was read once more, by arithmetic alone, which gave CQ-1 to CQ-5. A count run at the crossings gave
CX-1, and a TDC run under a running DCO clock TR-1. Every set is in the same table. Where a
fix belongs to a part that is not built yet, the row says so, and signoff/pending lists the part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A DCO spanning 2.0 to 3.9 GHz at typical tops out at 3.198 GHz at the slow corner and bottoms at 2.44 GHz
       at the fast one, so N = 32 at slow never locks.
     - high
     - Span 1.8 to 4.2 GHz at typical in 32 bands about 2.8 % apart, with the divider and the count capture exact to
       5.2 GHz at the fast corner.
     - dco bench at every corner (rows dco_fmin, dco_fmax); capture bench at the top band of each corner and at
       2.4 GHz (project row capture_count).
   * - DR-2
     - Trimming the tail current moves a CML ring mainly through switching depth, so K_DCO across the fine range
       runs 0.73 to 1.34 of its mid-code value and gains measured at mid-code miss the bandwidth.
     - high
     - Frequency-lock FINE near N times f_ref first, then measure two codes 64 apart around that code.
     - dco bench prints K_DCO against code at every corner. The gain calibration and the model row
       loop_bandwidth at the lock code. Gain calibration at the frequency-locked code in the logic's Icarus test
       (case kdco_bent) and the logic bench (case nonlinear_kdco).
   * - DR-3
     - Whole-cycle counts over 16 periods are uncertain by 6.25 MHz, so K_DCO reads up to 36 % off and adjacent
       bands cannot be told apart.
     - high
     - Every frequency measurement counts phase as C - g_nom * CODE.
     - Logic bench cases band_sweep (every divide ratio at each corner's parameters) and cold_start_tt, slow and
       fast, which check the band chosen and the K_DCO error.
   * - DR-4
     - An integer fine code with a 1.5 MHz step leaves a 25 ps dead zone and limit cycles of 10 to 23 ps rms.
     - high
     - First-order sigma-delta on the fine LSB from four fractional bits, fine step at most 0.7 MHz.
     - Modulator mean checked in the filter's Icarus test (tests/rtl); settling run on transistors (row lock_tt);
       dco bench fine step. The jitter estimate's fine-step line (pending with the row jitter).
   * - DR-5
     - Acquisition after the LMS starts with e anywhere in the 64-cycle window, FINE pins at a rail and the
       integral winds up.
     - high
     - Load the reference phase accumulator from the measured phase when the loop closes, and freeze the
       integrator while FINE sits at a rail.
     - Both are in the loop filter and its Icarus test (24 start phases, both rails). Random start phases
       around the plant are logic bench case random_starts.
   * - DR-6
     - A wrong or unreachable band has no way out, and no error bit is ever set.
     - high
     - Acquisition time-out, a saturated FINE steps BAND one toward that rail, a second saturation sets the band
       error, and a divide-ratio write restarts the band search.
     - Logic bench case band_beyond_top (band error, no lock) and the logic's Icarus test (band_error).
   * - DR-7
     - A beta-multiplier tail moves the DCO swing by 1.3 at slow, forward-biasing the base-collector junction,
       and the fine range falls under the band spacing.
     - medium
     - A replica half-stage and an OTA hold the load drop at VSW, and band and fine segments copy that tail.
     - dco bench prints the swing at every corner (row dco_band_overlap).
   * - DR-8
     - A gear change from wide to nominal cuts the stored frequency when the filter keeps the sum of e.
     - medium
     - The integrator holds rho * e in code units, so a gear change alters only later increments.
     - Logic bench case gear_change (error under 1/8 cycle across the change) and the Icarus test
       (gear_change).
   * - DR-9
     - Bandwidth errors multiply to 1.19, which gives 2.44 MHz.
     - medium
     - Design at 0.60 MHz natural frequency and hold the loop-gain factor within 0.82 to 1.21.
     - Model rows loop_bandwidth and loop_peaking from the model bench at every corner.
   * - DR-10
     - The settling run costs 32 minutes at typical and, at 50 points a cycle, makes a numerical spur of
       -44 to -38 dBc.
     - medium
     - Settling run from a 0.2-cycle phase error for 1.2 us, and count, correction sign, spur and power from ten
       reference cycles at 200 points a cycle.
     - loop and locked benches, with their CPU time in the README.
   * - DR-11
     - The CI budget was understated at 150 core-minutes.
     - medium
     - Budget 230 core-minutes and about 45 minutes on 8 cores.
     - .ci/run prints its wall time.
   * - R2-1
     - The loop can lock with a DCO edge just as the pulse gate opens, where noise passes this edge, the next
       one or a runt.
     - high
     - The accumulator is loaded so that e = 0 puts PULSE at mid-window (blanking plus half a DCO period). The
       logic, the model and the transistor runs share that target.
     - Loop filter target input and its Icarus test. At tt the TDC passes PULSE of about 125 to 437 ps (codes
       about 14 to 87), and the loop and locked benches set the target at code 51, the middle of that window.
   * - R2-2
     - Drift out of a band and back sets a permanent band error, because the saturation history is never
       cleared.
     - medium
     - Clear the saturation history whenever lock is reported, and set the band error only when successive band
       steps saturate without lock between them or no band is left in that direction.
     - Logic bench case band_drift and the Icarus test (band_drift).
   * - R2-3
     - The TDC bench leaves out the reference that sets the TDC gain, so its spread reads 3 % where 12 % is true.
     - high
     - pump_ref and its bias are transistors in the tdc bench at every corner and in the mismatch run, started
       from solved node voltages and settled before the measurement.
     - tdc bench (rows tdc_step, tdc_range, tdc_gain_spread).
   * - CR-1
     - The first DCO's frequency followed the beta multiplier's current (f as I / (V_drop * C)), so 3.2 and
       2.4 GHz were lost at the crossings and the ring drifted about 7 MHz/K.
     - high
     - Bands switch rppd load segments together with tail segments through level-shifted sg13_hv pMOS
       switches, and every tail and fine unit copies (VCML - VSW) / R from a twin of a load segment.
     - dco bench at tt, slow and fast (rows dco_fmin, dco_fmax, dco_band_overlap) and at both crossings
       (project rows dco_fmin_slow_cold, dco_fmax_slow_cold, dco_fmin_fast_hot, dco_fmax_fast_hot). The
       bench prints the drift per kelvin at the 3.2 GHz code.
   * - CR-2
     - The swing reference was a frequency control input (7.1 GHz/V), so the divider noise of VSW alone gave
       about 10 ps of jitter.
     - high
     - The structure of CR-1 takes V_drop out of the frequency to first order.
     - dco bench prints df/dVSW and df/dVCML at every corner (0.89 MHz/mV for VSW at tt). Jitter by source comes
       from the jitter estimate, make jitter (row jitter, open).
   * - CR-3
     - The TDC range was capped near 462 ps by the blanking and the half-scale offset, with codes 0 to 34
       never used.
     - high
     - An offset plate on TOPP and the half-scale offset split between both arrays put code 0 just below the
       shortest pulse.
     - tdc bench range at every corner (row tdc_range), codes at the shortest and longest pulse printed;
       front_end bench (tdc_front_end configuration).
   * - CR-4
     - The SAR was cut off by the falling REF edge, so at slow it never finished.
     - high
     - The conversion is held by the SAR's own DONE, CODE is latched at DONE, and the logic samples CODE and
       COUNT on the next rising REF edge.
     - tdc bench prints DONE and the reset's end with their margin to the next REF edge; the logic's Icarus test
       and the logic bench check two cycles of latency (case latency); locked run at every corner.
   * - CR-5
     - The comparator was clocked again before the switched plate settled, so single decisions went wrong
       by 1 to 10 LSB.
     - high
     - Each plate driver takes its set cell's node, and the comparator re-arms only after its decision clears.
     - tdc bench DNL and monotonic range at every corner; the settling run against the model at every corner (row
       model_agreement).
   * - CR-6
     - The bias start-up node stopped the tdc bench at slow with "timestep too small".
     - medium
     - A numerical stop at a node held a few mV above ground. The node is now driven by an inverter from a copy
       of the core current.
     - tdc bench at slow and mismatch sample 1 at tt run to the end.
   * - CR-7
     - CI took 86 minutes, set by the settling run on transistors.
     - medium
     - The long runs are listed first and the configurations run side by side. The settling run is at
       N = 24 and lasts 80 reference cycles in CI, and its whole length of 145 cycles is the make target
       loop-full, because the loop now holds about 820 MOSFETs.
     - .ci/run prints its wall time, and the README records each long run's CPU time.
   * - CP-1
     - A tail DAC moves a ring with a fixed load only through its switching depth, so a fine range of 1.2 band
       steps would need a 44 % tail swing.
     - high
     - A small triode pMOS share of each load, servoed by a replica half-stage to the same drop, takes the fine
       current.
     - dco bench prints the fine range in band spacings at every corner and crossing (1.57 at tt).
   * - CP-2
     - Load switches must be sg13_hv, whose on-resistance rises 1.6 times at slow and whose off capacitance
       leaves off segments conducting.
     - high
     - sg13_hv pMOS switches with the switch's twin in the unit reference, R_on counted in the spread and a
       wider span at tt.
     - dco bench at every corner and at both crossings (fmin, fmax, overlap, swing).
   * - CP-3
     - The offset plate allowed for the 3-sigma offset at the top only, so a low-offset sample read code 0
       for the first 50 ps of every pulse.
     - high
     - Code 0 is set from all three corners with margin at both ends.
     - tdc bench prints the codes at the shortest and longest pulse at every corner and under mismatch.
   * - CP-4
     - Waiting for the plate path would push DONE at slow past the next REF edge.
     - high
     - Plates are driven straight from the latched decision, CODE is latched at DONE, and DONE plus the reset
       must end within 9 ns of REF at slow.
     - tdc bench prints DONE and the reset's end at every corner.
   * - CP-5
     - Sampling CODE on the next rising edge makes the latency two cycles, which widens the loop to 2.66 MHz at
       the budget's worst loop gain.
     - high
     - The natural frequency follows the latency the logic has, 0.53 MHz at two cycles.
     - Model rows loop_bandwidth and loop_peaking with the RTL's latency; the logic bench and the logic's
       Icarus test check the latency.
   * - CL-1
     - A fine code reaches the frequency through the swing servo. After a one-code step (79 to 78, tt) the ring
       first runs about 0.2 MHz the wrong way for about 8 ns and settles only after 15 to 20 ns, about 1.5
       reference cycles of latency that the model did not have. This was most of the 28.6 % model_agreement miss
       at tt.
     - high
     - The servo and its replica are gone. The fine DAC's current drops across a pMOS diode and an rppd, whose
       voltage drives the fine shares' gates directly, and a copy of it trims the tails. The DAC's bits are
       steered by complementary switch pairs with charge-cancelling dummies. A one-code step at the lock code
       settles within 5 % in about 1 to 3 ns with no wrong-way start (doc/blocks/dco.rst). The model still
       carries the measured step response.
     - Rows dco_fine_settling and dco_fine_wrong_way from the model bench's one-code step at every corner
       (tests/test_fine_step.py); row model_agreement from the transistor step run at every corner. The
       transistor settling run at tt (``make loop``, commit c1b00be, first rebuilt DCO) gave 28.6 %, and was not
       made again on the present DCO (listed in signoff/pending, loop_settling_agreement).
   * - CL-2
     - Jitter misses at every corner (13.6, 13.3 and 19.0 ps estimated), led by the replica's minimum-size
       fine-share pMOS copied onto all six ring shares, and by the ring devices at 146 dB figure of merit.
     - high
     - The fine path has no replica or servo, and its shares are 7.5 times the old area. The ring carries twice
       the current and capacitance, with two-emitter HBTs and degenerated tails. The control-node filters of
       the budget are not built (signoff/pending, dco_control_filters); the estimate meets 12 ps and the stretch
       9 ps at every corner without them.
     - Row jitter, and jitter_stretch printed, by source from the model bench at every corner in CI.
   * - CL-3
     - The jitter row had no figure in CI, the estimate's own code search ended near the top of the fine range
       at slow and fast, and devices were assigned to control nodes by a 1 % threshold.
     - high
     - The model bench runs the estimate at the lock code and K_DCO it has just measured, with kicks,
       sensitivities and ``.noise`` runs side by side, and assigns each device by where its drain current
       enters. The cut estimate was compared once with the full one at tt (doc/blocks/jitter.rst).
     - Row jitter in CI at every corner; tests/test_jitter.py.
   * - CL-4
     - model_agreement at slow and fast compared the model with a behavioural loop built from the same K_DCO
       and TDC table, whose DCO answers at once, so it could not show a transistor difference such as CL-1.
     - high
     - At every corner the loop bench compares the model with a transistor run of the phase-step response,
       started in lock with a lead-in of at least 40 ns. The behavioural settling run stays for the lock error.
     - Row model_agreement at tt, slow and fast from the transistor step run (loop bench).
   * - CL-5
     - CI took 114 minutes on a clean clone, set by the tt settling run on transistors (67 to 83 minutes,
       started 21.5 to 29 minutes in).
     - high
     - The tt transistor settling run leaves CI and stays a make target with its results and commit recorded.
       CI runs the behavioural settling run, the transistor step run and the locked run at every corner, and
       the TDC mismatch samples and the dco bench are shortened.
     - .ci/run's printed wall time on a clean clone (README): 4121 s on commit e171831, set by the locked runs
       and then the fault's rerun of the model bench. ``make loop`` recorded in the README (commit c1b00be).
   * - CL-6
     - The locked run judged its correction sign against a typed-in imposed error.
     - medium
     - The imposed error is read from the logic's own phase log, and the figure fails below a minimum error or
       on the wrong sign.
     - Row lock_correction at every corner; tests/test_bench_locked.py with a wrong-sign log.
   * - CL-7
     - The logic's worst path is 27.9 ns against 10 ns at slow, and the LMS, frequency counter and gain
       divider fail too.
     - high
     - Not built yet: one shared phase datapath, the LMS and counter pipelined, a serial divider. Listed in
       signoff/pending (logic_timing).
     - Flow rows logic_setup_slack and logic_hold_slack, not built yet.
   * - CL-8
     - The logic is about 132,000 um2 and 5 mW against 25,000 um2 and 2 mW.
     - high
     - Not built yet: one register a coefficient, narrower words, serial calibration arithmetic and clock
       gating of every calibration block while tracking. Listed in signoff/pending.
     - Flow row logic_power, not built yet.
   * - CL-9
     - A divide-ratio write, start or enable toggle while band_search or gain_cal runs is ignored by that block,
       so stale counts end the new run in band_error or gain_error.
     - high
     - A restart aborts the band search, the gain calibration with its divider, the LMS and the frequency
       counter in the cycle that the sequencer takes it, and counter starts are gated by the sequencer's
       state. A divide-ratio write lets the bias wait finish, because the DCO may not oscillate yet.
     - Logic bench cases restart_divide_ratio, restart_start and restart_enable (54 restarted runs over
       every calibration state, the wide gear and tracking, each locking to the plant within the lock row);
       on the RTL before the change 7 of the 54 runs ended in band_error or gain_error.
   * - CL-10
     - Cold start is a fixed schedule (8.41 us at every corner), lock is declared whatever the error, and the
       reset test stops inside the LMS.
     - medium
     - Not built yet: lock_time measured as the time until the error stays within the lock row, over random
       targets and phases with a band-step case, and a reset test that runs into tracking and through an error
       state. Listed in signoff/pending.
     - Rows lock_time and logic_reset, with the cases above once built.
   * - CL-11
     - The front end's 486 ps at slow is lost at the low end. PULSE rises slowly through the 1.2u pull-up
       pair, the pump's steering turns on late, and codes are linear only from 339 ps.
     - high
     - Not built yet: a buffer of its own for PULSE, make-before-break on the nMOS side, wider steering
       switches and the offset plate set again, with margin for extraction. Listed in signoff/pending.
     - front_end and tdc benches at every corner, schematic and extracted.
   * - CL-12
     - The comparator's input pair gives about 4.4 to 6.2 mV of offset under the kit's mismatch model, so the
       end margins are not met under mismatch.
     - high
     - Not built yet: a pair sized from the kit's mismatch for at most 6 LSB at 3 sigma, and the comparator's
       own offset printed apart from the intercept. Listed in signoff/pending (tdc_end_margin).
     - tdc bench under mismatch.
   * - CL-13
     - The TDC reset ends 8.88 ns after REF at slow and 9.83 ns at slow and cold, against 9 ns.
     - medium
     - Not built yet: stronger reset drivers or a local RST buffer for the half-scale plates, with at least
       0.2 ns of margin. Listed in signoff/pending (tdc_sar_speed, crossing_sar_reset).
     - tdc bench DONE and reset end at every corner, extracted.
   * - CL-14
     - Every unit capacitor of the sampling array is under the kit's minimum MIM area.
     - high
     - Not built yet: a unit of at least 1.145 um a side, with the step's rise accounted for. Listed in
       signoff/pending (tdc_front_end_layout).
     - DRC of the drawn front end, not built yet.
   * - CL-15
     - The pump mirror's ratio is split between pump_ref and the front end, so a gradient or ground drop adds
       to the step spread.
     - medium
     - Not built yet: the pump's reference diode inside the drawn front end, fed a current from pump_ref.
       Listed in signoff/pending.
     - tdc_gain_spread under mismatch, extracted.
   * - CQ-1
     - Ten cycles of the normal-gear response can't decide model_agreement, because a 1.5-cycle lag and a 20 %
       gain error each move it by less than 20 % of the step.
     - high
     - The transistor step run uses the acquisition (wide) gear, a step of one DCO cycle and the preset's own
       drift removed, so that most of the response falls within the run. No register override was needed,
       because in the wide gear the lock detector is never qualified and the sequencer ignores loss of lock.
     - Row model_agreement at every corner; tests/test_step_run.py (a 1.5-cycle lag fails the row, a 20 %
       loop-gain error is printed, and the normal gear could not decide the row).
   * - CQ-2
     - Band tail units switched off during acquisition or tracking kick the unit current line, which can cost
       lock and a new calibration.
     - high
     - Band DAC units are steered into VCML by dump devices on ng, so a band step moves ng by under 0.2 mV. The
       tail line still takes about 10 ns to follow a band step, with a frequency kick of up to 5.9 MHz (fast,
       CI run on a clean clone of commit 5c37b22). The
       control-node filters and their bypass, and the lock-time case with a band step, are not built
       (signoff/pending, dco_band_step_kick and dco_control_filters).
     - Rows dco_band_step_kick and dco_band_step_ng (printed) from the dco bench at every corner; lock_time with
       a band step not built yet.
   * - CQ-3
     - A binary fine DAC's local step at the lock code can differ from the 64-code secant by up to 24 % at 3
       sigma.
     - medium
     - Not built: the fine DAC is still binary. The model runs the loop on the local step over 16 codes. A
       fixed-seed mismatch run of the DAC's steps around the lock code prints every step, and shows the plain
       LSB step within -5.3 to +7.8 % and the 7-bit carry nearest lock code 84 at -167 to +122 % at 3 sigma
       (the 8-bit carry near the 12-unit DCO's lock code 90 was about 250 %), so units sized from the kit's
       mismatch can't meet it and the remedy is a gain measured around the lock code (signoff/pending,
       dco_fine_dac_mismatch).
     - ``make dco-steps`` (20 samples at tt, outside CI); loop_bandwidth at every corner.
   * - CQ-4
     - One 2.4 GHz period plus 11 LSB and a 6 LSB offset at each end needs a step of at least 4.48 ps.
     - medium
     - Not built yet: the step aimed at 4.9 to 5.2 ps over corners and at most 5.6 ps at fast. Listed in
       signoff/pending (tdc_end_margin).
     - tdc bench codes at the shortest and longest pulse at every corner.
   * - CQ-5
     - CI could not end in 60 minutes, and a fault on a model row reruns the whole model bench at every corner
       after everything else.
     - medium
     - The step run at 50 points a cycle, the model bench's own runs side by side (one ngspice thread each),
       and the TDC mismatch samples within about 40 core-minutes. The tdc bench now sweeps 13 points after ten
       settling cycles, so the samples take about 50 core-minutes (listed in signoff/pending), and CI runs the
       tests beside the sign-off runs.
     - .ci/run's printed wall time on a clean clone, with its critical path in the README: 4121 s on commit
       e171831, not 60 minutes, with the fault's rerun of the model bench at every corner taking 9.7 to 10.7
       minutes.
   * - CX-1
     - At ss and -40 C the count stops above 3.35 GHz, below the band search's 3.82 GHz code, so N = 32
       never locks.
     - high
     - Converter's stage current is VCML/6 over rppd; divider precharge widened.
     - count bench rows count_search*; logic case cold_start_slow_cold.
   * - TR-1
     - Under a running DCO clock the TDC's low end reads high, then flat; the LMS misses 2 %.
     - high
     - Not built: a gate sampling its arming on the CKV edge, a pump buffer with make-before-break
       (failure notes).
     - tdc_running rows.

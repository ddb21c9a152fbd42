Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and with small sampled loop models, and ran no
circuit simulation. A second reading of the plan against the specification added the three cases R2-1 to R2-3,
also without simulation. The table keeps each failing case, its severity, the fix and the test or run that covers
it. A run named here that belongs to a part not yet built is listed in signoff/pending until that part lands.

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
       loop_bandwidth at the lock code come with the logic and the model (pending).
   * - DR-3
     - Whole-cycle counts over 16 periods are uncertain by 6.25 MHz, so K_DCO reads up to 36 % off and adjacent
       bands cannot be told apart.
     - high
     - Every frequency measurement counts phase as C - g_nom * CODE.
     - Band search and gain calibration in the logic, with the model and cocotb sweep (pending).
   * - DR-4
     - An integer fine code with a 1.5 MHz step leaves a 25 ps dead zone and limit cycles of 10 to 23 ps rms.
     - high
     - First-order sigma-delta on the fine LSB from four fractional bits, fine step at most 0.7 MHz.
     - Modulator mean checked in the filter's Icarus test (tests/rtl); settling run on transistors (row lock_tt);
       dco bench fine step. Jitter with the dithered code comes with the model (pending).
   * - DR-5
     - Acquisition after the LMS starts with e anywhere in the 64-cycle window, FINE pins at a rail and the
       integral winds up.
     - high
     - Load the reference phase accumulator from the measured phase when the loop closes, and freeze the
       integrator while FINE sits at a rail.
     - Both are in the loop filter and its Icarus test (24 start phases, both rails). Random start phases
       around the model come with the cocotb bench (pending).
   * - DR-6
     - A wrong or unreachable band has no way out, and no error bit is ever set.
     - high
     - Acquisition time-out, a saturated FINE steps BAND one toward that rail, a second saturation sets the band
       error, and a divide-ratio write restarts the band search.
     - Sequencer and its cocotb case where calibration cannot succeed (pending).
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
     - Built in the loop filter. The gear change itself comes with the sequencer and its cocotb case (pending).
   * - DR-9
     - Bandwidth errors multiply to 1.19, which gives 2.44 MHz.
     - medium
     - Design at 0.60 MHz natural frequency and hold the loop-gain factor within 0.82 to 1.21.
     - Model row loop_bandwidth at every corner (pending).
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
     - Sequencer and a cocotb drift case (pending).
   * - R2-3
     - The TDC bench leaves out the reference that sets the TDC gain, so its spread reads 3 % where 12 % is true.
     - high
     - pump_ref and its bias are transistors in the tdc bench at every corner and in the mismatch run, started
       from solved node voltages and settled before the measurement.
     - tdc bench (rows tdc_step, tdc_range, tdc_gain_spread).

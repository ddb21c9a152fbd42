Settling run, phase-step run and model agreement
================================================

The loop bench (``python3 -m hull_chime.bench_loop``) runs two closed loops at every corner, each
with the product logic in Icarus through d_cosim. A settling run with a behavioural DCO, dividers
and TDC fitted to their own block runs at the corner gives ``lock_error_ps``, the rms edge error
over the last 32 reference cycles (rows lock_tt and lock). A short phase-step run with every analog
block on transistors gives ``model_agreement_pct``, the largest difference between that run and
the loop model over the step and the 15 cycles after it, as a share of the step (row
model_agreement). The bench is a command bench with every block in its cells, so it measures what
it needs at its own corner and shares no result with the other benches.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - On transistors
     - Figures
     - Length, CPU time
   * - phase step
     - ``benches/step.sp`` with ``benches/step_presets.inc``
     - ``hull_chime_analog``, ``tdc_front_end``, ``tdc`` and ``benches/closed_loop.inc``, as the
       locked run has them
     - model_agreement_pct
     - 192 ns at 50 points a DCO cycle, 22 to 32 minutes of one core
   * - settling
     - ``benches/settle.sp`` with ``settle_fit.inc``, which the bench writes
     - none
     - lock_error_ps
     - the model's settling time to 5 % plus 40 cycles (151 cycles)
   * - block runs
     - ``benches/model/``: TDC sweep, DCO codes, fine step
     - each block alone
     - inputs of both runs
     - with the settling run, about 17 minutes of a second core

The step run starts first, and the block runs and the settling run go on beside it in a second
ngspice process, so the bench takes about the step run's time on two cores. The settling run on
transistors at tt over the model's whole settling time (145 cycles, over two hours of one core) is
kept out of CI. ``make loop`` (or ``make loop-full``) runs it from ``benches/settling/settling.toml``
with the deck ``benches/loop.sp``. Its last run, on commit c1b00be from fine code 79 at N = 24, locked to
2.38 ps over the last 32 cycles and agreed with its model of a prompt DCO to 28.6 %, in 120 minutes of
CPU for the loop run. An offline comparison of the same run with the fine-step response measured at
band 7, fine 79 (1.37 cycles of lag) in the model gave 27.5 %, so that lag is not what separates this
run from the model. The cause is open.

Phase-step run
--------------

The loop starts in lock at N = 32 (3.2 GHz) and in the wide gear, and REF then moves late by one
DCO period. The logic is held in reset until 42 ns, so the ring, its bias and the pump reference
run for 40 ns at the preset code first. It loads its accumulator from the REF edge just after
40 ns (edge 0), where the DCO edge sits at the mid-window target, so the first error is near zero.
The bench swaps the REF pulse of ``closed_loop.inc`` for a PWL source whose rising edge 1 and every
edge after it come 312.5 ps late. The logic sees this as a phase step of -1 cycle at edge 1.

Each corner's presets are in ``benches/step_presets.inc``, written by ``python3 -m
hull_chime.step_presets`` from the model bench's output at that corner and a 62 ns open-loop run of
the step deck (``make step-open CORNER=X``). The band and fine code are the model bench's lock
code, moved by the frequency error of the open-loop run from 40 ns on. alpha, rho, g and the target
are those of the locked run. REF is placed so that the logic's first REF edge lies the target's
interval before a DCO edge, which is the locked run's interval less a quarter of a period.

The present include came from the model bench runs that set the locked run's presets (the DCO with
the 11-unit load base) and the open-loop runs of the step deck on the same netlist (``make step-open
CORNER=X``, schematic). The fast open-loop run of the step deck was solved with the node set of the
12-unit DCO, which still converged there; the closed-loop decks now carry the node set written from
the locked deck's open-loop run at fast on the new netlist.

.. list-table::
   :header-rows: 1

   * - Preset
     - tt
     - slow
     - fast
   * - band, lock code of the bench
     - 14, 84
     - 29, 123
     - 4, 150
   * - open loop at the lock code (GHz), fine code after it
     - 3.2000, 84
     - 3.2003, 122
     - 3.2014, 149
   * - alpha, rho, g, target
     - 1993, 28, 1085, 3427
     - 4081, 57, 1077, 3188
     - 1066, 15, 1123, 3453
   * - interval (ps), ref_fall (ns)
     - 246, 5.0989
     - 264, 5.3480
     - 219, 5.1186

The set-up is chosen so that the run can decide the row:

* In the normal gear the response is slow (fn 0.53 MHz, zeta 1.2), and 15 cycles cover only the
  start of it. There a 1.5-cycle lag in the DCO moves the response by 12 % of the step and a 20 %
  loop-gain error by 9 to 11 %, so neither fails a 20 % row. The sequencer runs ACQUIRE in the wide
  gear (alpha times 2, rho times 4, about 5.4 MHz of bandwidth) for its first 64 cycles, and with
  ``+wide_gear`` the whole run stays there. In that gear the same lag moves the response by 26 %
  and the gain error by 14 to 15 %.
* The step is one DCO cycle, so the TDC's quantisation (about 0.015 cycle) is small against it.
  In TRACK a step over a quarter cycle would drop lock. ACQUIRE never declares or loses lock in
  the wide gear (lock_qualify stays low), so the run needs no extra override.
* The DCO runs at the preset code from before edge 0 until edge 2, where the first new code
  reaches it. Its drift against N f_ref is read from the DCO edges end to end over those two
  reference periods, from just after 40 ns, and enters the model as a frequency step at edge 0.
  The run fails if FINE moved earlier or BAND at all.

The comparison reads the phase error at each REF edge from the DCO edges, as N k less the DCO's
phase since edge 0, plus the first error that the logic logged. The model is ``LoopModel`` with the
logic's own g, wide-gear alpha and rho, two cycles of latency and three inputs measured by the
bench at the step run's preset: K_DCO over codes 8 above and below it, the TDC step where the loop
locks (the swept points within a quarter period of the target interval), and the DCO's fine-step
taps (see the loop model page). The bench also prints the agreement with the error that the logic
logged (``loop_phase.txt``), which reaches 12 cycles after the step in the same run, the agreement
with a prompt DCO, and the model cases below on the corner's own loop.

.. list-table:: Largest change of the response over the step and 15 cycles, as a share of the step
   :header-rows: 1

   * - Case
     - normal gear
     - wide gear
   * - DCO answering 1.5 cycles late
     - 12 %
     - 26 % (fails the row)
   * - loop gain 20 % high or low
     - 9 to 11 %
     - 14 to 15 %

These come from a plain sampled loop at fn 0.53 MHz, zeta 1.2 and two cycles of latency
(``tests/test_step_run.py``).

Settling run
------------

The block runs are those of the model bench (``benches/model/``) with the target set to N f_ref =
2.4 GHz. The bench turns them into ``settle_fit.inc`` in the run folder.

.. list-table::
   :header-rows: 1

   * - Block
     - Model in the deck
     - Fitted from
   * - DCO
     - excess phase x in cycles against N f_ref, integrating a frequency offset that is piecewise
       linear in the fine code
     - the DCO runs in the lock band (seven codes, from the band search, the lock-code search and
       the two gain spans)
   * - CML-to-CMOS, divide-by-2, counter and capture
     - an exact count of the DCO's whole cycles at the gated edge, C = 2R - D as the capture
       presents it
     - none, because their delays move every interval alike, and the capture bench shows the count
       exact at each corner (row capture_count)
   * - pulse gate
     - the first DCO edge later than the blanking after REF ends PULSE
     - the blanking, halfway between the shortest converted interval of the TDC sweep and the point
       before it
   * - TDC
     - CODE from the swept transfer, linear between the points of its monotonic run and rounded
     - the TDC sweep (31 intervals from 50 to 860 ps)

The phase that the pulse gate and the counter see is taken at the nominal REF edge from the
present time and frequency, so it does not depend on where in its time step the input bridge sees
REF cross. CODE and COUNT are held from each rising REF edge, and the logic samples them on the
next. The run voids itself if BAND leaves the preset band, because only that band is fitted.

alpha and rho come from the two-cycle design (0.53 MHz, damping 1.2) and K_DCO over 64 codes. g is
the TDC step fitted over the loop's window (from the shortest converted interval to one 2.4 GHz
period later), and the target is the middle of that window. The preset is the lock code, and the
start phase is set so that the logic measures 0.2 cycle at the 40 ns REF edge. The run leaves out
the TDC's DNL between swept points, its runt at the shortest pulse, the DCO's answer to a fine step,
coupling through supplies and bias, and the trapezoidal error of the ring. For that reason the
comparison with the model that this run also prints (``settle_model_agreement_pct``) decides
nothing.

Results
-------

The figures below come from the loop bench in CI on a clean clone of commit 5c37b22 (the DCO with the
11-unit load base and its own step presets, schematic). The lock error is from the behavioural
settling run, everything else from the transistor step run and the block runs beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - step run preset, band and fine code
     - 14, 84
     - 29, 122
     - 4, 149
   * - K_DCO over 16 codes (MHz per code)
     - 1.033
     - 0.496
     - 1.927
   * - TDC step where the loop locks (ps)
     - 5.168
     - 4.757
     - 5.267
   * - one-code fine step: change (MHz), settling to 5 % (ns), wrong way (%)
     - -1.036, 0.4, 0
     - -0.523, 2.0, 0
     - -1.942, 0.7, 0
   * - DCO taps with FINE 1.02 ns after REF, lag (cycles)
     - 0.878, 0.122, 0.000; 0.12
     - 0.843, 0.157, 0.000; 0.16
     - 0.865, 0.135, 0.000; 0.13
   * - first logged error (cycles), drift removed (MHz)
     - 0.057, -0.135
     - 0.076, -0.348
     - 0.031, -0.728
   * - model agreement, DCO edges, step and 15 cycles (%, at most 20)
     - 1.86
     - 9.68
     - 3.56
   * - the same from the logic's log, 12 cycles (%)
     - 5.63
     - 11.25
     - 2.88
   * - the same with a prompt DCO (%)
     - 3.01
     - 11.16
     - 4.88
   * - model cases: 1.5-cycle lag; loop gain 20 % high and low (%)
     - 25.9; 14.2, 15.4
     - 27.4; 14.7, 16.0
     - 26.2; 14.3, 15.5
   * - lock error, last 32 cycles of the behavioural run (ps, at most 10)
     - 1.67
     - 1.66
     - 1.91
   * - CPU time of the step run (min)
     - 19.1
     - 18.0
     - 22.5

The bench as a whole took 25.6, 24.9 and 29.7 minutes of wall time at tt, slow and fast, beside the
other runs of CI.

FINE leaves the logic's d_cosim model about 1 ns after REF, which the bench measures in the run
and puts ahead of the taps. A product flip-flop would be far quicker, so the model bench leaves
this delay out.

At every corner the DCO answers a code step almost at once (0.4 to 2.0 ns to 5 %, no start the
wrong way), and the transistor loop stays within 1.9 to 9.7 % of the step of the model with the
measured taps.

The first run of this bench on the feed-forward DCO (commit 9084953) missed the row at slow, and the
cause was the set-up and not the loop. The lock code there was
33, near the bottom of the fine range, and the wide gear's alpha is 54.5 codes per cycle, so the
one-cycle step asks for about 50 codes below the preset of 32. The logic's log shows FINE held at
0 from the third REF edge after the step to the ninth (phase error -0.92 cycle throughout), so the
loop turns at the rate of code 0 and not at the rate that the linear model gives it. The prompt
DCO in the model gives the same 32 %, which shows that the DCO's step response is not the cause.
The one-code step from 32 to 31 crosses the carry of bit 5, so its change (0.183 MHz against
0.292 MHz per code over 16 codes) and its overshoot (first tap 1.37) describe that carry and
not the DAC as a whole. We ran the same bench at slow once more with REF one period early instead
of late (the step's sign flipped in the bench for that run only, not committed). FINE then rose
from 32 to 96 and stayed inside its range, and the agreement was 14.5 % with the measured taps and
10.8 % with a prompt DCO (logic's log 9.96 %, 24.9 minutes of one core). The bench still steps REF
late at every corner. Choosing the step's direction from the preset code is not made yet.

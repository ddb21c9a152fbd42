Settling run and model agreement
================================

The loop bench (``python3 -m hull_chime.bench_loop``) closes the loop from preset codes with a phase
error of about 0.2 cycle, lets it settle, and prints two figures at every corner: ``lock_error_ps``, the rms
edge error over the last 32 reference cycles (rows lock_tt and lock), and ``model_agreement_pct``, the
largest difference between the loop model and the phase error that the logic logged, as a share of the
first error (row model_agreement). It is a command bench with every block in its cells, so it measures the
blocks it needs at its own corner through the corner's header and netlist, and shares no result with the
other benches.

The whole loop on transistors takes about 43 ms of one core a time point, or about 70 minutes for the 80
reference cycles that CI runs at tt. That is over the 30 minutes a corner that the specification allows for
a transistor settling run, so at slow and fast the settling run uses behavioural blocks fitted at the corner,
and the ten locked cycles on transistors at each corner belong to the locked bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling run
     - Blocks measured alongside
     - Length
   * - tt
     - ``benches/loop.sp``: every analog block on transistors, logic in d_cosim
     - K_DCO at the preset band from codes 8 above and below the preset, and the TDC sweep
     - 80 cycles (``make loop-full`` runs 145)
   * - slow, fast
     - ``benches/settle.sp``: behavioural DCO, dividers, pulse gate and TDC, logic in d_cosim
     - band and fine code for 2.4 GHz, K_DCO around that code, and the TDC sweep
     - the model's settling time to 5 % plus 40 cycles

At tt the transistor run starts first and the block runs go on beside it, so they add about six minutes of
a second core and no wall time.

Behavioural run
---------------

The block runs are those of the model bench (``benches/model/``) with the target set to N f_ref = 2.4 GHz.
The bench turns them into ``settle_fit.inc`` in the run folder, and the deck runs the product logic in
Icarus through d_cosim with the same bridges as the transistor deck.

.. list-table::
   :header-rows: 1

   * - Block
     - Model in the deck
     - Fitted from
   * - DCO
     - excess phase x in cycles against N f_ref, integrating a frequency offset that is piecewise linear in
       the fine code
     - the DCO runs in the lock band (seven codes, from the band search, the lock-code search and the
       two gain spans)
   * - CML-to-CMOS, divide-by-2, counter and capture
     - an exact count of the DCO's whole cycles at the gated edge, C = 2R - D as the capture presents it
     - none, because their delays move every interval alike, and the capture bench shows the count exact at each
       corner (row capture_count)
   * - pulse gate
     - the first DCO edge later than the blanking after REF ends PULSE
     - the blanking, halfway between the shortest converted interval of the TDC sweep and the point before it
   * - TDC
     - CODE from the swept transfer, linear between the points of its monotonic run and rounded
     - the TDC sweep (31 intervals from 50 to 860 ps)

The pulse gate and TDC stay behavioural as well. On transistors they would bring the bias and the pump
reference with them, about 470 MOSFETs, and at the project's 50 points a DCO cycle a 151-cycle run holds
about 181,000 time points. At 16 us a MOSFET and point that is about 23 minutes of one core, an estimate
that has not been run, and with the 8 to 10 minutes of block runs it would pass the 30 minutes allowed.

The phase that the pulse gate and the counter see is taken at the nominal REF edge from the present time
and frequency, so it does not depend on where in its time step the input bridge sees REF cross. CODE and
COUNT are held from each rising REF edge, and the logic samples them on the next, as it samples the SAR.
The run voids itself if BAND leaves the preset band, because only that band is fitted.

The logic's settings follow the way the tt deck's were made. alpha and rho come from the design natural
frequency at two cycles of latency (0.53 MHz, damping 1.2) and K_DCO over 64 codes, rounded to the filter's
fractional bits. g is the TDC step fitted over the loop's window (from the shortest converted interval to
one 2.4 GHz period later) in DCO periods, and the target is the middle of that window. The preset is the
lock code, and the start phase is set so that the logic measures 0.2 cycle at the 40 ns REF edge, which
loads its accumulator.

What the behavioural run leaves out: the DNL of the TDC within the 27 ps between swept points, its runt at
the shortest pulse, any lag in the DCO's answer to a fine step, supply and bias coupling between blocks, and the
trapezoidal error of the ring.

Model agreement
---------------

The model is ``LoopModel`` in ``hull_chime/loop_model.py`` with the logic's own alpha, rho and g, two cycles
of latency, K_DCO over 16 codes around the preset, and the TDC step fitted over the loop's window at the
corner. It runs from the same start as the simulated loop:

* the phase step is the first error that the logic logged after it closed,
* the DCO's drift at the preset code is read from the run itself, from the DCO edges of the two reference
  cycles before FINE first moves, and enters the model as a frequency step at the same edge.

The logged error (``loop_phase.txt``, 12 fractional bits) is compared cycle by cycle with the model's exact
recursion, over every cycle from the first error to the end of the run, and the figure is the largest
difference as a share of the first error (``hull_chime/agreement.py``). The logged error moves in whole TDC
steps, so quantisation alone can give up to half a step (about 3 % of a 0.2-cycle step). At tt the start
drift matters: the ring runs about 0.65 MHz slow at code 88, which the integrator must take up over the
response.

With the current-biased converter the tt deck starts at code 79 (benches/loop.sp). In the CI run of commit
57e2c10 the error fell from 0.155 cycle to within 0.02 cycle in 44 cycles and the lock error was 2.39 ps, but
the comparison gave 28.6 %. The drift read from the first 50 ns was -0.0054 cycle a period, against about
-0.0036 at the code where the loop settled, so the model keeps a tail that the run does not have. This is open
(doc/failures.rst).

Results
-------

The runs below are ``make settle-slow`` and ``make settle-fast`` (``signoff sim signoff/hull_chime.toml loop
--corner CORNER``) on the netlists of this commit. Both runs are behavioural, with the block figures from the
schematic. The tt column is a 20-cycle check of the transistor run (``--at run_cycles=20``), too short for
the lock error, so the bench printed the agreement over its 13 cycles of response and then failed on the
lock error, as it must. The 80-cycle tt run is made in CI and was not run here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (transistors, 20 cycles)
     - slow (behavioural)
     - fast (behavioural)
   * - preset band and fine code
     - 7, 88
     - 18, 163
     - 0, 101
   * - K_DCO over 16 codes (MHz per code)
     - 0.9035
     - 0.5826
     - 1.3488
   * - TDC step over the window (ps), whole sweep
     - 4.988, 5.185
     - 5.970, 6.704
     - 4.742, 4.856
   * - logic's g, alpha, rho, target (register values)
     - 815, 2258, 31, 2827
     - 939, 3516, 49, 2729
     - 746, 1520, 21, 2728
   * - first logged error (cycles), drift at the preset (cycles per period)
     - 0.155, -0.0065
     - 0.208, -0.0014
     - 0.210, +0.0019
   * - run length (reference cycles)
     - 20
     - 151
     - 151
   * - lock error, last 32 cycles (ps, at most 10)
     - not measured
     - 1.17
     - 1.71
   * - model agreement (%, at most 20)
     - 14.2 over 13 cycles
     - 7.8 over 144 cycles
     - 10.3 over 144 cycles
   * - CPU time of the bench (min)
     - 24.7 (20.6 of wall time)
     - 8.0
     - 10.4

At slow and fast the largest difference comes in the fifth or sixth cycle of the response, where the
logged error lags the model's by 0.016 cycle at slow and 0.022 cycle at fast (1.1 and 1.9 TDC steps). The
logged error and the first error, which starts the model, are each quantised to a TDC step, which accounts
for up to one step of that. Later the two stay within a step, with the logged error resting on one or two
codes while the model creeps back from its small undershoot.

At tt the transistor loop lags the model over its first cycles. FINE moved from 88 to 89 at 60 ns, but the
DCO's frequency over the next 20 ns was still 0.54 MHz low, where the K_DCO measured beside the run gives
about 0.25 MHz high, so the logged error first rose by one step and then fell more slowly than the model's.
From 80 to 100 ns, at codes 90 and 89, the ring ran 0.64 MHz high, close to what K_DCO gives. A lag in the
DCO's answer to its first fine step, which the behavioural DCO does not have, would explain the difference,
but it is not traced yet. The 80-cycle CI run will show whether the difference stays under 20 %.

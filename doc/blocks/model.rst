Loop model
==========

The loop model describes the loop at the reference edges, one step per REF cycle, with the
logic's arithmetic and latency. The model bench feeds it with K_DCO and the TDC transfer that it
measures on transistors at each corner, and prints the loop rows from it, the jitter estimate
among them. The logic bench uses the same model (``hull_chime/loop_model.py``). The LMS of the TDC gain is in
``hull_chime/lms.py``.

Equations
---------

We count phase in DCO cycles. With phi[k] the DCO phase at reference edge k,

.. code-block:: text

   measured phase   phi_m[k] = C[k] - g * CODE[k]
   phase error      e[k]     = R[k] - phi_m[k]            R[k+1] = R[k] + N
   integrator       I[k]     = I[k-1] + rho * e[k]
   fine code        FINE[k]  = I[k] + alpha * e[k]
   DCO              phi[k+1] = phi[k] + K_DCO * T_ref * FINE[k - L]

L is the latency. A code computed from the phase at edge k first moves the DCO at edge k + L.
When CODE is sampled on the rising edge after DONE and FINE is registered on the edge after that,
L is 2. The first loop, which samples on the falling edge, has L = 1. The logic uses its own g,
which can differ from the TDC's true step (both in DCO periods), so the detector gain is
g / step and it multiplies the loop gain. The open loop is

.. code-block:: text

   G(z) = (g / step) * K_DCO * T_ref * ((alpha + rho) z - alpha) / ((z - 1)^2 z^L)

and the model gives G/(1 + G) from reference or TDC phase to output phase, and the high-pass
1/(1 + G) from DCO phase to output phase. A closed loop with a pole on or outside the unit circle
is reported as unstable and gives no bandwidth, peaking or settling time.

Gains
-----

alpha is in fine codes per cycle of error and rho in codes per cycle per reference period. We take
them from the continuous limit of the loop:

.. code-block:: text

   2 * zeta * omega_n = K_DCO * alpha
   omega_n^2          = K_DCO * rho * f_ref

The latency does not enter this mapping, but it widens the sampled loop, so the natural frequency
is chosen for the latency the logic really has: 0.60 MHz at one cycle and 0.53 MHz at two, both
at a damping of 1.2. For K_DCO = 0.461 MHz per code and L = 2 this gives alpha = 17.34 and
rho = 0.2406, which the logic stores with eight fractional bits as 17.336 and 0.2422.

The sampled model gives these design figures (``tests/test_loop_model.py``, source model):

.. list-table::
   :header-rows: 1

   * - Latency, natural frequency
     - Loop-gain factor
     - Bandwidth (MHz)
     - Peaking (dB)
     - Settling to 5 % and 2 % of a phase step (us)
   * - 1 cycle, 0.60 MHz
     - 1.00
     - 1.98
     - 1.02
     - 0.99, 1.46
   * - 2 cycles, 0.60 MHz
     - 1.00 and 1.14
     - 2.25 and 2.67
     - 1.09 and 1.00
     - 0.98, 1.45
   * - 2 cycles, 0.53 MHz
     - 0.88
     - 1.65
     - 1.17
     - 1.23, 1.73
   * - 2 cycles, 0.53 MHz
     - 1.00
     - 1.91
     - 1.07
     - 1.11, 1.64
   * - 2 cycles, 0.53 MHz
     - 1.14
     - 2.24
     - 0.97
     - 1.00, 1.55

The budget's loop-gain factors of 0.88 to 1.14 therefore stay inside 1.6 to 2.4 MHz at two cycles
of latency. Note that the nominal bandwidth at two cycles is 1.91 MHz, and that a phase step
settles to 2 % in 1.64 us rather than the 1.4 us that holds at one cycle and 0.60 MHz.

Logic arithmetic
----------------

``phase_step_response`` runs the recursion above exactly, or with ``quantised=True`` in the
logic's arithmetic: the measured phase moves in whole TDC steps, the filter's error is rounded
down to ten fractional bits and limited to plus or minus 8 cycles, the integrator keeps sixteen
fractional bits and FINE four, and a first-order sigma-delta turns FINE into whole codes. With
those steps a 0.2-cycle phase step ends in a limit cycle of about one TDC step.
``drift_cycles`` adds a frequency step at the same edge, a DCO that runs off N f_ref at its
preset code. The loop bench compares its settling runs with the exact recursion from the
run's own step and drift (see the settling run's note).

DCO fine step
-------------

The equations above assume that a new fine code moves the DCO's frequency at once. The present DCO
does not do that, because most of the fine gain reaches the ring through the swing servo. After a
one-code step down at tt the ring first runs about 0.3 MHz faster for 8 ns and reaches its new
frequency only after about 20 ns, two reference cycles. The model therefore carries the step
response that the model bench measures.

Let H[j] be the mean frequency change over reference period j after a code step, as a share of
the final change. The DCO line of the recursion becomes

.. code-block:: text

   phi[k+1] = phi[k] + K_DCO * T_ref * sum_j d_j FINE[k - L - j]      d_j = H[j] - H[j-1]

and G(z) gains the factor D(z) = sum_j d_j z^-j. The taps d_j add up to 1, a prompt DCO has
d = (1), and a negative d_0 is a start the wrong way. sum_j j d_j is the extra lag in reference
cycles. ``LoopModel(..., dco_taps=...)`` takes them, and ``hull_chime/fine_step.py`` makes them
from the run below, so the model follows whatever the DCO does after its next change.

The deck ``benches/model/fine_step.sp`` holds two copies of the DCO, each with its own bias and
its CML-to-CMOS load, at the lock band and fine code. One copy steps one code down at 20 ns, and
the run lasts 60 ns at 50 points a 3.2 GHz cycle (about 2 minutes of one core). Both copies share
one time grid, so their phase difference is the step's own answer and the trapezoidal error of
the ring drops out. The bench reads that difference at every DCO edge and takes its slope over a
sliding 1 ns. The final change is the slope over the last 10 ns, and the run fails if it still
moves by more than 2.5 % across that window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - fine_step_mhz
     - final frequency change for one code
   * - fine_settle_ns
     - time from the step until the frequency stays within 5 % of its final change
   * - fine_wrong_way_pct, fine_wrong_way_ns
     - largest change against the step's direction as a share of the final change, and when it
       ends
   * - fine_lag_cycles
     - sum_j j d_j
   * - bandwidth_mhz, peaking_db
     - the calibrated loop with the measured taps (rows loop_bandwidth and loop_peaking)
   * - bandwidth_ideal_dco_mhz, peaking_ideal_dco_db
     - the same loop with a prompt DCO, the rows' reading before the fine step was measured

The model bench's runs on the schematic netlists of this commit
(``signoff sim signoff/hull_chime.toml model --corner X --samples 0``) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - lock code, band and fine
     - 14, 117
     - 29, 183
     - 5, 82
   * - fine_step_mhz
     - 0.894
     - 0.581
     - 1.353
   * - fine_settle_ns
     - 20.9
     - 20.0
     - 8.1
   * - fine_wrong_way_pct, fine_wrong_way_ns
     - 32.0, 7.8
     - 41.9, 9.3
     - 0, 0
   * - fine_lag_cycles
     - 1.30
     - 1.55
     - 0.52
   * - bandwidth_mhz (prompt DCO)
     - 2.24 (1.90)
     - 2.15 (1.78)
     - 1.94 (1.83)
   * - peaking_db (prompt DCO)
     - 1.18 (1.08)
     - 1.25 (1.12)
     - 1.13 (1.09)

At tt the one-code answer matches the open-loop step on the settling deck (code 79 to 78), a wrong-way
start of about 0.2 to 0.3 MHz for 8 ns and the new frequency after 15 to 20 ns. The lag adds about
0.35 MHz of bandwidth, so the rows now read about 2.2 MHz against the 2.4 MHz limit.

The answer depends on the code. At slow the step from 183 to 182 starts the wrong way by 42 % for
9 ns, while the loop bench's step from 182 to 181 at the same corner starts the wrong way by only
2 % and lags 0.9 cycle (see the settling page). At fast the step from 82 to 81 settles in 8 ns
without a wrong-way start, and the step from 81 to 80 in the loop bench starts the wrong way by
39 %. The model bench measures at the lock code alone.

LMS of the TDC gain
-------------------

The logic learns g while the DCO is held off its lock code, so the DCO edge moves through whole
periods against REF. The true phase then advances by the same amount every cycle, and where g is
wrong the measured increments are uneven. ``learn_gain`` in ``hull_chime/lms.py`` is
``rtl/lms_cal.sv`` bit for bit:

.. code-block:: text

   inc[k]  = (C[k] - C[k-1]) - g * (CODE[k] - CODE[k-1])
   d[k]    = inc[k] - mean
   g      += 2^-15 * d[k] * (CODE[k] - CODE[k-1])
   mean   += d[k] / 8

with g in 24 fractional bits, read out rounded to UQ0.16, the increment in twelve fractional bits,
three samples skipped, one to seed the mean and about 400 updates. ``tests/test_lms_rtl.py`` runs
``lms_cal`` in Icarus on the samples of a bowed transfer and checks that both give the same g.
The wraps of the fraction carry most of the correction, because CODE jumps there by a period's
worth of codes.

The sequencer holds FINE off the lock code by alpha * 5 / 1024 codes, which moves the DCO by about
0.1 cycle a reference period at any K_DCO (see the logic page), so there are about 40 wraps in the
run. On a linear TDC of 4.5 and 5.5 ps, with K_DCO of 0.45, 0.89 and 1.31 MHz per code and five
start phases, this offset leaves under 1 % against the reference below
(``tests/test_bench_model.py``). The model applies the same rule to the alpha that it computes
from the measured K_DCO.

The error after trim is the learnt g against the least-squares step of the transfer from the
shortest pulse to one period of the locked DCO past it, the span that the loop's phase measurement
uses, in periods of the locked DCO. The DCO runs about 0.3 % faster while g is learnt than in
lock, so g comes out about 0.3 % high, and that is part of the error.

Model bench
-----------

``python3 -m hull_chime.bench_model`` is a command bench with every block in its cells. At its
corner it runs the decks in ``benches/model/`` with the corner's header and cells, each in a folder
of its own, and fails when a simulation fails or a figure cannot be read. The decks drive the
blocks through their ports. Inner nodes are named only for start points (the DCO's operating-point
guess and the pump reference, see below) and for the four TDC waveforms that the tdc bench's
timing check reads (the gated pulse, RST and the two top plates).

1. The DCO is run at fine code 128 in a binary search over the bands, and the band whose
   mid-code frequency is nearest 3.2 GHz is kept. Each run is 13 ns at 50 points a cycle of
   3.2 GHz and reads the frequency over its last 7 ns. The swing servo still moves the
   frequency after 6 ns, so a shorter window was tried against 6 to 16 ns on 11 codes around
   the lock code at each corner (schematic): 6 to 13 ns stays within 10.6, 9.6 and 13.3 ppm
   at tt, slow and fast and gives K_DCO over 64 and 16 codes within 0.14 %, where 6 to 12 ns
   reads 20.6 ppm off at fast and 4 to 14 ns 50 ppm.
2. Secant steps find the fine code nearest 3.2 GHz (the lock code), kept 32 codes inside the
   range.
3. K_DCO is measured as the gain calibration measures it, from two codes 64 apart around the lock
   code, and the local gain from two codes 16 apart.
4. The lock band is run at fine codes 0 and 255, the two ends that the logic's band search counts.
   The cold start needs them (see Cold start below).
5. The TDC is swept as the tdc bench sweeps it (31 points from 50 to 860 ps, 27 ps apart, after
   ten settling cycles at 300 ps) and read with the tdc bench's own measurements, reset check
   included. The gate blanks the points below the shortest pulse, so the transfer that the LMS
   sees starts there, as it does for the logic.
6. The LMS runs on the measured transfer at the sequencer's offset, with its step scaled to
   0.9, 1.0 and 1.1 of the measured one, the spread that the specification allows before trim,
   each from four start phases of the DCO edge (0.1, 0.3, 0.5 and 0.7 cycle), because the wraps
   that it sees depend on where it starts.
7. The loop locks where g * CODE equals TARGET (its reset value in ``rtl/registers.sv``), and
   the TDC step there is fitted over the swept points within a quarter period of that interval,
   because lock is lost beyond a quarter cycle of error.
8. The model runs on the local gain with alpha and rho scaled by the measured K_DCO, rounded to
   the fractional bits that ``rtl/loop_filter.sv`` declares (ALPHA_FRAC, RHO_FRAC), and with the
   g learnt at 1.0 against the step of item 7 in periods of the locked DCO.
9. The fine-step run (see DCO fine step above) runs at the lock code beside the TDC sweep, and its
   taps enter the model for bandwidth_mhz and peaking_db.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - lock_band, lock_fine, lock_ghz
     - the code nearest 3.2 GHz and its frequency
   * - kdco_mhz_per_code
     - K_DCO from the two codes 64 apart around the lock code
   * - kdco_local_mhz_per_code
     - K_DCO from the two codes 16 apart around the lock code
   * - tdc_step_ps, tdc_offset_lsb, tdc_dnl_lsb
     - fitted step, code at zero interval and DNL of the short sweep
   * - tdc_gain_learnt
     - g after the LMS on the measured transfer, in DCO periods while it runs
   * - tdc_lock_step_ps
     - TDC step where the loop locks (item 6)
   * - alpha, rho, detector_gain
     - the calibrated gains, and g over the step where the loop locks
   * - bandwidth_mhz, peaking_db
     - the calibrated loop with the DCO's measured fine step (rows loop_bandwidth and loop_peaking)
   * - settling_us, settling_5pct_us
     - time for a 0.2-cycle phase step to settle within 2 % and 5 %
   * - settling_run_ns
     - settling_5pct_us plus the 32 cycles that the lock row judges, the length of the settling run
       (5 % of the step is about 3 ps at 3.2 GHz, well inside the lock row's 10 ps)
   * - tdc_gain_error_pct
     - largest error of g after trim over the three steps and four start phases (row
       tdc_gain_trimmed)
   * - locked_band, locked_fine, locked_alpha, locked_rho, locked_tdc_step, locked_target
     - presets of the locked run at N = 32 (below)
   * - locked_imposed_code, locked_interval_ps
     - the code that the logic reads as 0.25 cycle late of the target, and the interval at which
       the sweep reads it

The rows lock_time and jitter are meant to be filled by other parts of the project through hooks,
each called with the measured figures, the model and the run folder. For them the bench writes every
DCO code that it ran, with its frequency, and the converted points of the TDC sweep to
``measured_codes.json`` in the run folder. lock_time_us comes from ``hull_chime.cold_start:lock_time_us``
(see Cold start below), and a hook that fails fails the bench. jitter_ps and the jitter by source
come from ``hull_chime.jitter:model_jitter``, the cut estimate at the lock code (see the jitter
page). Its kick, noise, sensitivity and pump runs, and the DCO's fine step, are lock-code jobs that
start in the bench's pool as soon as the DCO search has the code, beside the TDC sweep and the rest
of the DCO runs, three ngspice processes at once. The jitter is shaped by the loop with the measured
fine step. A lock-code job that fails leaves its own figures out and fails the bench once the other
figures are printed, and only a bench that succeeded writes ``model_figures.txt``, which ``make
model`` checks. At tt the whole bench took 13.3 minutes of wall time and 31 minutes of CPU on an
otherwise quiet machine (``make model`` on the merged change, before CI).

Presets of the locked run
~~~~~~~~~~~~~~~~~~~~~~~~~

The locked run starts the loop on transistors in lock at N = 32, so it needs the band, fine code,
gains, g and target that the logic would hold there, and a REF edge that gives a known phase error.
Benches share no results, so the bench prints these presets and
``python3 -m hull_chime.locked_presets`` writes them into ``benches/locked_presets.inc``, which the
locked deck includes. The deck picks the corner's block by its supply (``.if`` on vdd).

* alpha and rho are the two-cycle design (0.53 MHz, damping 1.2) for the K_DCO over 64 codes, with
  eight fractional bits. g is the fitted TDC step in 3.2 GHz periods with 16 fractional bits.
* The target is the mid-window code times g with 12 fractional bits, the same target as the
  logic's (``code_mid_3g2`` of the tdc bench's functions).
* The imposed code is the target code plus 0.25 cycle over g. The interval is read from the sweep,
  not from the fitted line, because the lower end of the TDC is steeper than the line and the
  logic's first error is g times the code that it reads.
* The fine code is the lock code less 1.5 MHz of K_DCO, because at the locked run's 200 points a
  cycle the ring runs faster than at the bench's 50. That was 1.5 MHz on the first DCO. On the
  rebuilt DCO it is about 2.6, 3.1 and 1.1 MHz at tt, slow and fast (the open-loop run of the
  locked deck against that of the step deck at 50 points, taken to the same code with K_DCO), so
  the open-loop run below still moves the code.

The generator then takes a short open-loop run of the locked deck at the corner (logic held in
reset, 16 ns), moves the fine code by the frequency error it measured from 9 ns on, and moves REF
so that the last REF edge before the loop closes lies the interval before a DCO edge. A code step
moves the DCO phase at that edge by under 0.02 cycle, so the REF timing still holds after it.
Every corner, tt included, takes its presets this way.

.. code-block:: sh

   signoff sim signoff/hull_chime.toml model --corner slow --samples 0 --out build/signoff/model_slow
   signoff sim signoff/hull_chime.toml locked --corner slow --at close_at=1e-6 --at stop_ns=16 \
       --out build/signoff/open_slow
   python3 -m hull_chime.locked_presets benches/locked_presets.inc \
       --slow build/signoff/model_slow/spec/model/slow/command.log \
              build/signoff/open_slow/spec/locked/slow_close_at_1e-06_stop_ns_16.0 \
       --tt ... --fast ...

The present include came from these runs on the DCO with the 11-unit load base (schematic, the
netlist of the commit that brought it in): the model bench at each corner (``signoff sim
signoff/hull_chime.toml model --corner C --samples 0``) and the open-loop runs of the locked deck. The
fast open-loop run was solved with the node set written from that run's own folder (see the failure
notes, node set at fast after the smaller load base).

.. list-table::
   :header-rows: 1

   * - Preset
     - tt
     - slow
     - fast
   * - band, lock code of the bench, first guess
     - 14, 84, 83
     - 29, 123, 120
     - 4, 150, 149
   * - open loop at the first guess (GHz), fine code after it
     - 3.2019, 81
     - 3.2024, 115
     - 3.2011, 148
   * - alpha, rho (eight fractional bits)
     - 1993, 28
     - 4081, 57
     - 1066, 15
   * - g (16 fractional bits), target (12)
     - 1085, 3427
     - 1077, 3188
     - 1123, 3453
   * - imposed code, interval (ps)
     - 65.6, 324
     - 62.6, 342
     - 63.8, 297
   * - ref_fall (ns)
     - 4.700
     - 4.633
     - 4.719

The TDC is unchanged, so g, the target and the interval are those of the previous include. alpha and
rho follow the new K_DCO (1.027, 0.501 and 1.919 MHz per code over 64 codes). The ring at 200 points a
cycle ran 3.1, 3.8 and 2.9 MHz above the bench's 50-point figure at tt, slow and fast (the open-loop
run against the bench's lock code, taken to the same code with K_DCO), more than the 1.5 MHz that the
first guess allows for, so the open-loop run moved the code by 2, 5 and 1.

The pump reference rings for a few hundred nanoseconds from its operating point, so the TDC deck
starts it from the same preset as the tdc bench, fitted against the supply. A reference that has
not settled moves VB_PUMP by more than 2 mV during the sweep and fails the bench. The DCO deck
takes the dco bench's operating-point guess, fitted against the supplies. With it no fast run and
9 of 11 tt runs converged without gmin stepping, while every slow run still needed it. At tt
band 14, fine code 135, the operating point and transient took 20.5 s of one core with the guess
and 18.7 s without. The guess is kept because every corner below was run with it.


Cold start
----------

The row lock_time asks for a cold start with the RTL sequencer closing around the model at the
corner's parameters. ``hull_chime/cold_start.py`` builds the RTL (``rtl/``, top ``hull_chime_logic``)
in Icarus and closes it with cocotb around the logic bench's plant and harness
(``hull_chime/plant.py``, ``tests/logic/harness.py``), with the DCO and the TDC replaced by what the
model bench measured at that corner. Calibration is included, because the sequencer runs the band
search, the gain calibration and the LMS on its own before it closes the loop.

The model bench runs only a dozen DCO codes, so the plant's DCO is fitted from them:

.. list-table::
   :header-rows: 1

   * - Codes
     - Measured
     - Fitted
   * - lock band
     - the codes of the lock search, the four gain codes and both ends
     - straight lines between the measured codes
   * - other bands at fine code 128
     - the bands of the band search, about six
     - straight lines between them, and beyond the outermost
   * - other bands at other codes
     - none
     - the lock band's curve, scaled by the ratio of the two bands' mid-code frequencies

The logic's band search is the same binary search at mid code as the bench's, so it counts measured
bands, and the lock band at its two ends. Only a band step after a miss would reach a fitted band. The
gain calibration counts at two codes 64 apart around its own lock code, which are the bench's gain
codes whenever both find the same lock code.

The plant's TDC is the sweep itself. Between two converted points the code is interpolated, as the
bench's LMS reads it, 0.1 LSB rms of noise is added (the jitter budget's TDC thermal noise), and the
result is rounded down. Beyond the sweep the code follows the fitted step. The gate opens at the
shortest interval that converted, which is where the bench's LMS starts too. We do not use the fitted
line alone. At slow its step (6.70 ps over the whole sweep) lies above the 1.375 times 4.7 ps that the
LMS accepts, and the cold start then ends in the LMS error, while over the LMS's own window the step is
about 5.7 ps (see Design failures). COUNT and CODE settle at the plant's times for the corner, and the
DCO has edges from 30 reference cycles after EN, both as in the logic bench.

The test holds reset for four REF cycles, writes DIVIDE_RATIO = 32 and CONTROL = ENABLE | WIDE_GEAR,
and waits for LOCKED. The DCO's start phase is drawn from seed 1. lock_time_us is the time from the
release of reset to the first REF edge at which LOCKED reads 1, so it includes the two register
writes. A start that ends in the error state, or has not locked after 3000 reference cycles (30 us,
three times the row's limit), gives lock_time_us as the 30 us waited, which fails the row, and the
bench's other rows are still judged. A slow lock therefore still prints its own time, and a start that
never locks is a failed row and not a missing figure. The run folder's
``cold_start/`` holds the build, the simulation log, the setup and ``result.json`` (state, codes, lock
cycle and time).

Results
-------

The figures come from the model, fed with block figures measured on the schematic of the rebuilt
DCO and TDC, in the runs ``signoff sim signoff/hull_chime.toml model --corner CORNER --samples 0
-j 1``, one corner after the other. Each corner made 11 DCO runs and one TDC sweep. The LMS held
FINE 11, 18 and 8 codes above the lock code at tt, slow and fast, from alpha.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - lock point (band, fine code, GHz)
     -
     - 14, 135, 3.2003
     - 30, 78, 3.2000
     - 5, 79, 3.2001
   * - K_DCO over 64 codes (MHz per code)
     -
     - 0.8934
     - 0.5608
     - 1.3114
   * - K_DCO over 16 codes (MHz per code)
     -
     - 0.8946
     - 0.5619
     - 1.3141
   * - TDC step (ps), offset (LSB), DNL (LSB), converted points
     -
     - 5.18, 1.9, 0.35, 29
     - 6.70, -0.5, 0.60, 28
     - 4.86, 6.1, 0.21, 30
   * - g learnt (DCO periods while learnt)
     -
     - 0.014908
     - 0.017303
     - 0.014587
   * - TDC step where the loop locks (ps), g / step in lock
     -
     - 4.67, 0.997
     - 5.63, 0.961
     - 4.68, 0.975
   * - alpha, rho (codes per cycle)
     -
     - 8.945, 0.1250
     - 14.250, 0.1992
     - 6.094, 0.0859
   * - bandwidth (MHz)
     - 1.6 to 2.4
     - 1.908
     - 1.830
     - 1.863
   * - peaking (dB)
     - at most 1.5
     - 1.08
     - 1.10
     - 1.10
   * - settling of a 0.2-cycle step to 5 % and 2 % (us)
     -
     - 1.11, 1.64
     - 1.14, 1.66
     - 1.13, 1.64
   * - settling run length (ns)
     -
     - 1430
     - 1460
     - 1450
   * - TDC gain error after trim (%)
     - at most 2
     - 1.16
     - 2.86 (missed)
     - 0.92
   * - CPU time of the run (s)
     -
     - 535
     - 551
     - 592

The LMS residual by step of the spread (0.9, 1.0 and 1.1 of the measured step) was -0.87, -1.16
and +0.49 % at tt, -2.15, -2.74 and -2.86 % at slow and +0.92, +0.84 and -0.55 % at fast, each the
worst of the four start phases. The CPU time is the user time of the whole signoff run, while other
runs shared the machine. The jitter and lock-time rows were not measured in those runs, because their
hooks were not built then.

The loop now locks at codes 44, 38 and 45 (tt, slow, fast), about 210, 250 and 180 ps after REF,
and the TDC step there is 4.67, 5.63 and 4.68 ps. The step over the whole sweep (5.18, 6.70 and
4.86 ps) no longer sets the loop gain, because the loop never works at the long intervals that
dominate it. g / step in lock is 0.96 to 1.00, so the bandwidth stays within 5 % of the 1.91 MHz
design.

The trimmed gain at slow is the one figure that misses. The slow TDC reads 13 at its shortest
pulse (123 ps), 14 at 150 ps and 24 at 177 ps, so the codes just after each wrap of the fraction
fall in a dead zone followed by a jump of ten codes, and the steps above grow from 5.7 to 7.0 ps.
The LMS learns g from the codes at both ends of the window, while the reference is a fit over the
whole window. With the same points replaced by their least-squares line, the bench's functions
give 1.1 % at slow. The low end of the TDC is redrawn in later work. The design failures list the
attempts.

After the pump reference change (doc/blocks/tdc.rst) the same runs on the present netlists gave
the TDC step 5.17, 5.15 and 5.36 ps over the whole sweep and 4.71, 4.76 and 5.09 ps where the loop
locks, a bandwidth of 1.94, 1.78 and 1.84 MHz, peaking of 1.07, 1.12 and 1.11 dB and a TDC gain
error after trim of 1.49, 0.48 and 1.17 % at tt, slow and fast, so the trimmed gain now meets its
row at slow as well. The slow TDC still has a dead zone at its shortest pulses, which is listed
in the open items, and the runs do not show why the residual no longer follows it.

The cold start was run in the model bench with the band ends added, in the runs ``signoff sim
signoff/hull_chime.toml model --corner CORNER --samples 0 -j 1``. Its plant is behavioural, fitted to
the blocks measured on the schematic in the same run, and the logic is the RTL in Icarus. The bench's
other figures in these runs agree with the README's results (bandwidth 1.75, 1.50 and 1.88 MHz, TDC
gain error after trim 7.2, 3.8 and 4.1 % at tt, slow and fast), and dco_runs is now 13.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - lock time from reset release (us)
     - at most 10
     - 8.405
     - 8.405
     - 8.405
   * - REF cycles from reset release to LOCKED
     -
     - 840
     - 840
     - 840
   * - band and fine code after calibration
     -
     - 14, 134
     - 30, 78
     - 5, 78
   * - K_DCO measured by the logic (MHz per code)
     -
     - 0.8921
     - 0.5668
     - 1.3099
   * - g learnt by the logic (DCO periods)
     -
     - 0.01540
     - 0.01738
     - 0.01505
   * - CPU time of the whole run (s)
     -
     - 635
     - 622
     - 748

The calibration's steps take fixed numbers of cycles and the loop acquired equally fast at each
corner, so the three runs agree to the cycle, and with the logic bench's 838 cycles counted from the
enable write. The logic's K_DCO and g agree with the bench's own within 1.1 % and 1.3 %. The two band
ends add about 45 s of one core to a run, and the cold start about 30 s.

What the bench does not cover yet:

* The 20 mismatch samples of the TDC. The row on the trimmed gain has no samples, so the bench
  runs once a corner and covers the spread by scaling the measured step to the ends of the
  plus or minus 10 % allowed before trim. Each sample's own DNL is not seen.
* The latency is a constant of two cycles, which is what the logic bench measures on the RTL.
  The bench does not read it from the RTL.
* The jitter estimate in the bench is the cut one. The full estimate (``make jitter``) runs outside
  CI and was compared with it once at tt (jitter page).

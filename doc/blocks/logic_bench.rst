Logic bench
===========

The logic bench runs ``hull_chime_logic`` in Icarus under cocotb and closes its loop around the plant, a
per-cycle model of the analog core as the logic sees it (``hull_chime/plant.py``). Every case checks itself
against the plant, and the runner (``hull_chime/logic_bench.py``) prints two figures for sign-off:
``failures``, the number of failed checks, and ``reset_unknowns``, the number of output bits that are ever
unknown after reset. Both are rows at one corner (logic_bench and logic_reset), because no process, supply or
temperature corner bears on a digital simulation.

Plant
-----

At every rising REF edge the bench reads BAND and FINE, which the logic has just set, and runs the plant for
one reference period with them. A code therefore takes effect at the edge that the logic updates it on. With
phi the DCO phase in cycles at a REF edge,

.. code-block:: text

   f      = f_min + band * df + fine_range * S(fine / 255) + drift
   phi   += f * T_ref
   edge   = floor(phi + f * t_blank) + 1          first whole DCO edge after the blanking
   PULSE  = t_blank + (edge - phi - f * t_blank) / f
   C      = edge mod 64,  D = C mod 2,  R = (C + D) / 2 mod 32,  COUNT = {R, D}
   CODE   = clamp(floor((PULSE - t_zero) / step + offset + noise), 0, 127)

The bands are linear in frequency, as the DCO bench measured them, with df = (f_max - f_min) / (31 + r) for a
fine range of r band steps. S is the integral of a quadratic local gain that runs 0.73, 1.0 and 1.34 at codes
0, 127.5 and 255 (DR-2), normalised so that S(1) = 1. The noise is Gaussian, seeded, and 0.1 LSB rms, the TDC
thermal line of the jitter budget at a 4.7 ps step. For example, at tt a DCO at exactly 3.2 GHz advances the
count by 32 every cycle and gives the same code every cycle, and a DCO that is half a step later gives a
PULSE 2.5 ps longer.

Above a corner's count limit the converter gives no CKV edge, so neither the capture nor the SAR runs. COUNT
and CODE then keep the values of the last gated edge, and the DCO edges of those periods are lost to the count.

Parameters come from the schematic benches in the README's results, each typed in with the run it came from.
The corner slow_cold is the slow corner's timing and TDC with every band's two ends from the dco bench at the
slow corner's process and supplies at -40 C, and a count limit of 4.01 GHz, the highest code at which the count
deck followed the ring there. The other corners have no count limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Source
   * - f_min, f_max (GHz)
     - 1.831, 4.227
     - 1.648, 3.752
     - 2.114, 4.817
     - dco bench
   * - fine range (band steps)
     - 1.51
     - 1.47
     - 1.49
     - dco bench
   * - blanking, shortest PULSE (ps)
     - 125
     - 174
     - 95
     - capture bench
   * - TDC step (ps)
     - 5.00
     - 5.00 (tt's, no slow figure)
     - 4.63
     - tdc bench
   * - comparator offset (LSB)
     - -10.1
     - -10.1 (tt's)
     - -5.3
     - tdc bench, untrimmed
   * - t_zero
     - shortest PULSE less 22 steps
     - same
     - same
     - planned offset plate (11 LSB over a 10.7 LSB 3-sigma offset)
   * - CODE valid after REF (ns)
     - 4.45
     - 9.0 (the SAR's bound)
     - 3.26
     - tdc bench, DONE

With these figures K_DCO at mid-code is 0.43 MHz per code at tt against 0.461 MHz measured at the lock code,
inside the 15 % scatter that the DCO note gives for single 64-code segments.

A fourth set, ``tt_measured``, takes the DCO straight from the dco bench at tt: the ends of all 32 bands (so
band steps run from 79 MHz at the bottom to 65 MHz at the top) and K_DCO over the four quarters of band 17's
fine range (0.4638, 0.4612, 0.4597 and 0.4122 MHz per code), which every band shares. The curve is linear
within each quarter. This is the measured nonlinear K_DCO, much flatter than the DR-2 curve except for the
drop to 0.89 of mid-code in the top quarter.

Timing at the logic's inputs
----------------------------

COUNT is driven as X from the blanking until 1.5 ns after REF, while the capture taps fire, and then holds its
new value for the rest of the cycle. CODE is driven as X for the 200 ps before DONE and then holds until the next
DONE, as the SAR latches it. A logic that samples either input inside its window reads X, which the reset test
counts and the loop cases see as unknown codes. The DCO has no edges until EN (``analog_enable``) has been high
for 30 reference cycles, inside the 50 that the cold-start budget gives bias and DCO start-up, and the TDC then
reads 127. Cases that start from presets run the DCO from the first cycle.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Checked
   * - cold_start_tt, _slow, _fast
     - cold start from reset, N = 32, 32 and 24
     - lock within 1000 cycles (10 us), lock held 256 cycles with no error, DCO at N f_ref, abs(e) under 1/8
       cycle, the gated edge at 0.25 to 0.75 of a period after the gate opens (R2-1), the band found reaches
       N f_ref, K_DCO within 3 % of the secant over 64 codes around the frequency-locked code, g within 2 %, the
       loop-gain factor within 0.88 to 1.14 (DR-9), alpha and rho within 3 % of the design at 0.53 MHz and a
       damping of 1.2
   * - cold_start_slow_cold
     - cold start from reset, N = 32, at slow_cold, where the search counts band 24 at mid code (3.81 GHz in
       the plant) (CX-1)
     - as cold_start
   * - random_starts
     - six cold starts at random corners, N and start phases (DR-5)
     - lock within 1000 cycles
   * - band_sweep
     - cold start at every N from 24 to 32 at every corner and with the measured DCO (DR-3)
     - as cold_start
   * - gear_change
     - cold start at tt, N = 29 (DR-8)
     - the wide gear is used, one change to the nominal gear, abs(e) under 1/8 cycle from 8 cycles before the
       change to 100 after it
   * - nonlinear_kdco
     - targets at 12, 50 and 88 % of a band's fine range, the measured DCO at N = 26, 31 and 32, then a
       linear DCO for comparison (DR-2)
     - as cold_start
   * - band_drift
     - lock at N = 30, drift the DCO up at 8 kHz a cycle until the band changes, then back (R2-2)
     - one band down, lock again, back to the home band, lock again, no band error
   * - band_beyond_top
     - the slow DCO scaled to end at 3.1 GHz, N = 32 (DR-6)
     - band error within 4000 cycles, lock never reported, the error output and state
   * - register_writes
     - lock from presets at N = 28, then divide ratios 23, 33, 0 and 63, writes to the read-only registers, and
       26
     - each bad ratio refused with its status bit, nothing else changed and lock held, read-only registers
       unchanged, an accepted write clears the refusal
   * - latency
     - two preset runs, one with a 0.1-cycle late DCO at cycle 200 (CP-5)
     - the first FINE that differs comes 2 cycles after the REF edge that sees the step, the latency that the
       loop model assumes, and a late DCO raises FINE
   * - restart_divide_ratio
     - a cold start cut short by a divide-ratio write in each state, at the offsets below, N 30 to 26 at tt,
       26 to 31 at slow and 31 to 25 at fast
     - the write taken in that state, lock within 1000 cycles of it, then as cold_start at the new N, the rms
       edge error of the plant's DCO over the last 32 cycles within the lock row (10 ps), and no error state
       from the restart on
   * - restart_start
     - the same with a start, N kept at 30, 26 and 31
     - as restart_divide_ratio
   * - restart_enable
     - the same with enable cleared and set again 3 cycles later
     - as restart_divide_ratio
   * - reset_unknowns
     - reset with every input known, 16 idle cycles, then a cold start for 400 cycles
     - counts every output bit that is ever X or Z, register_read_data at all 16 addresses

The restart cases cut a cold start short 2, 15 or 45 cycles into the bias wait, 2, 15 or 80 into the band
search, 2, 100 or 150 into the gain calibration, 2, 150 or 380 into the LMS, 2, 30 or 60 into the wide gear
of the acquisition, and 2, 60 or 200 into tracking, which gives 18 runs a case. Each offset has its own corner
(tt, slow and fast in that order). On the logic as it was before the calibration blocks took an abort and the
bias wait ran on through a divide-ratio write, 7 of the 54 runs ended in the band or gain error instead of
lock: the divide-ratio write 2 cycles into the bias wait, 15 and 80 into the band search and 2 into the gain
calibration, the start 2 and 15 into the band search, and the enable 2 into the band search.

A failed check counts one. A case that stops without a failing check (an exception or cocotb's time limit of
3 ms of simulated time a case) also counts one. A case that did not run or was skipped, a reset test without its
count, an unreadable results file, or a missing Icarus or cocotb stops the runner with a non-zero exit and no
figure. A failing case stays in the bench and is listed under its case as a miss. Every case has its own
fixed seeds for the plant's noise and start phase, so a run repeats exactly.

Running
-------

.. code-block:: sh

   signoff sim signoff/hull_chime.toml logic --corner tt
   python3 -m hull_chime.logic_bench --case latency --case reset_unknowns   # a few cases while working

The runner builds every file in ``rtl/`` and works in ``$SIGNOFF_DIR/logic`` (``build/logic_bench/logic``
by hand), where cocotb leaves ``results.xml`` and the cases leave ``records.jsonl``.

Results
-------

Behavioural: the product RTL in Icarus against the plant, from
``signoff sim signoff/hull_chime.toml logic --corner tt``, which took 37 to 44 s of one core in the runs made.
The table is the run made with the LMS offset set from alpha.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0 (row logic_bench met)
   * - reset_unknowns
     - 0 (row logic_reset met)
   * - cold start to lock
     - 838 cycles (8.38 us) in every case
   * - measured latency
     - 2 cycles
   * - slow, N = 32
     - band 23 (3.138 to 3.234 GHz), g error +0.2 %, loop-gain factor 1.003
   * - tt, N = 32
     - band 18, K_DCO error +0.7 %, g error +0.0 %, loop-gain factor 0.988
   * - fast, N = 24
     - K_DCO error +0.2 %, g error +0.4 %
   * - measured DCO, N = 26, 31 and 32: K_DCO error
     - +0.0, -1.0 and -0.9 %
   * - largest abs(e) across the gear change
     - 0.008 cycle
   * - drift case length
     - 14,680 cycles
   * - band_beyond_top
     - band error at cycle 146, lock never reported

The run that added the restart cases took 56 s of one core and again gave 0 failures and 0 unknown bits. Its
54 restarted runs locked 788 to 841 cycles after the restart, with the plant's edge error at 0.41 to 0.84 ps
rms, K_DCO within 1.6 % and g within 0.7 %.

The first runs of the bench found two faults in the logic, a band search that kept a band unable to reach the
target and an LMS skipped after an early band step. Both are described with their fixes in the design failures
(Loop logic), and the figures above are from the mended logic.

Note that the plant follows the first DCO that the dco bench measured, whose bands were about 2.0 % (slow) to
2.3 % (tt) apart near 3.2 GHz. The rebuilt DCO's bands are about 100 MHz apart in frequency over the whole span
(dco bench), and its figures are not in the plant yet.

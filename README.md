# hull-chime

hull-chime is an integer-N all-digital PLL, delivered as hard IP in IHP SG13G2, that clocks the PHY of a wide
stacked-memory interface at 2.4 to 3.2 GHz from a 100 MHz reference. One copy sits in every PHY macro, so power
and area come first. The loop is counter-based: a transistor counter gives the integer phase, and a charge-domain
TDC gives the fraction of a DCO period between each reference edge and the next DCO edge. The TDC is a
pseudo-differential charge pump that turns the interval into charge on cap_cmim sampling capacitors, followed by a
7-bit asynchronous SAR whose control is built from transistors, after *Charge-Domain Time-to-Digital Converter and
Its Application to Fractional-N Frequency Synthesizer* (Z. Xu, doctoral thesis, Tokyo Institute of Technology,
2015, chapters 4 and 6).

Every analog block is a hand-written SPICE subcircuit in `spice/`, sized from gm/ID and delay tables that ngspice
makes (`doc/tables.rst`). The logic is synthesisable SystemVerilog in `rtl/` (sequencer, band search, gain and
LMS calibration, loop filter, lock detection and registers). It runs inside ngspice through d_cosim (Icarus) in
the closed-loop benches, and a cocotb bench closes it around a per-cycle plant of the analog core.

```
 REF ──► pulse gate ──PULSE──► pump ──► sampling caps (CDAC) ──► SAR ──CODE[6:0]──┐
          ▲      │ COUNT[5:0] ◄─ capture ◄─ ripple counter ◄─ TSPC /2 ◄─┐          ▼
          │      └──────────────────────────────────────────────────────┼──► loop filter (100 MHz)
          │                                                             │    PI, sigma-delta on FINE
 DCO (CML ring) ──► CML-to-CMOS ──CKV──────────────────────────────────-┘
    ▲                     └──► clock buffer ──► CLK_OUT (150 fF spine)
    └───────────────── BAND[4:0], FINE[7:0] ◄───────────────────────────────────────┘
```

## Results

Every figure below is from the schematic (no block is drawn yet), from a behavioural fit of schematic block runs,
or from the model fed with schematic block figures, and names the bench that made it. Rows marked C come from
`signoff run` in CI on a clean clone of commit 755a943 (Sign-off, below). The jitter figures are estimates.
Rows marked R come from `signoff sim signoff/hull_chime.toml tdc_running --corner CORNER` on the present netlist,
and CI on a clean clone of commit 7b8803c gave the same figures.
The TDC's low end under a running DCO clock reads high and then flat, so the LMS trim misses its 2 % at every
corner and the bandwidth at slow and N = 32 is over its 2.4 MHz there (the TDC page, "Under a running
clock", and the failure notes). Those rows are open in `signoff/pending`. The model bench's rows use the
tdc bench's single-edge sweep at 3.2 GHz alone, where they are met.

| Figure | Limit | tt | slow | fast | Bench, source, set |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 2.4 | 1.449 | 0.945 | 2.169 | dco, schematic, C |
| highest frequency (GHz) | at least 3.2 | 5.175 | 3.413 | 7.514 | dco, schematic, C |
| smallest band overlap (%) | at least 10 | 44.1 | 29.3 | 38.4 | dco, schematic, C |
| fine range, smallest (band spacings) | 1.2 planned | 1.79 | 1.41 | 1.61 | dco, schematic, C |
| band and fine code for 3.2 GHz; K_DCO there (MHz per code) | 0.7 planned | 14, 84; 1.010 | 29, 122; 0.491 | 4, 153; 1.917 | dco, schematic, C |
| band and fine code for 2.4 GHz | | 7, 82 | 18, 138 | 0, 120 | dco, schematic, C |
| single-ended swing at 3.2 GHz (V) | | 0.329 | 0.300 | 0.348 | dco, schematic, C |
| drift at the 3.2 GHz code, taken 5 K colder (MHz/K) | | -6.85 | -6.34 | -7.58 | dco, schematic, C |
| df/dVSW and df/dVCML (MHz/mV) | | 0.86, 1.58 | 0.77, 1.93 | 1.20, 1.29 | dco, schematic, C |
| DCO power at 3.2 GHz (mW) | 5.0 planned | 5.49 | 5.65 | 5.49 | dco, schematic, C |
| band step at the lock code: frequency kick (MHz), change of ng (mV) | | 2.41, 0.12 | 0.50, 0.21 | 6.14, 0.08 | dco, schematic, C |
| lowest and highest frequency, slow at -40 C; fast at 105 C and low supply (GHz) | 2.4, 3.2 | | 1.282, 4.539 | 1.459, 5.296 | dco, schematic, C |
| count errors, top band and 2.4 GHz | 0 | 0 | 0 | 0 | capture, schematic, C |
| codes of the band search (N = 24 and 32) that the count misses; highest code counted (GHz) | 0 | 0; 3.462 | 0; 3.275 | 0; 5.219 | count, schematic, C |
| the same, slow at -40 C; fast at 105 C and low supply | 0 | | 0; 3.830 | 0; 3.495 | count, schematic, C |
| highest frequency that the count follows, slow at -40 C (GHz) | | | 4.01 (stops at 4.10) | | count deck at bands 25 to 31, schematic |
| PULSE, shortest to longest (ps) | at most 600 | 136 to 479 | 189 to 530 | 103 to 475 | capture, schematic, C |
| TDC step (ps) | at most 6 | 5.14 | 5.09 | 5.40 | tdc, schematic, C |
| TDC range, monotonic and unsaturated (ps) | at least 500 | 555 | 575 | 535 | tdc, schematic, C |
| SAR offset, untrimmed (LSB) | | 1.21 | -7.94 | 7.85 | tdc, schematic, C |
| DNL (LSB) | | 0.78 | 0.62 | 0.43 | tdc, schematic, C |
| DONE and the end of the reset after REF (ns) | 9 at slow | 5.50, 6.23 | 7.76, 8.86 | 3.99, 5.50 | tdc, schematic, C |
| TDC step spread under mismatch (sigma/mean) | at most 0.0333 | 0.0248 (20 samples) | | | tdc, schematic, C |
| SAR offset under mismatch (3 sigma, LSB) | 2 (stretch) | 9.8 (20 samples) | | | tdc, schematic, C |
| sampled top-plate range of the front end (ps) | at least 500 | 594 | 486 | 621 | front_end, schematic, C |
| K_DCO at the lock code over 16 codes (MHz per code) | | 1.033 | 0.495 | 1.934 | model bench, schematic, C |
| one-code fine step at the lock code: settling to 5 % (ns), wrong-way start (%) | at most 3, 5 | 0.44, 0 | 2.35, 0 | 0.71, 0 | model bench, schematic, C |
| closed-loop bandwidth with the measured fine step (MHz) | 1.6 to 2.4 | 2.18 | 1.74 | 1.84 | model bench, model, C |
| closed-loop peaking with the measured fine step (dB) | at most 1.5 | 1.00 | 1.15 | 1.12 | model bench, model, C |
| TDC gain error after the LMS trim, single-edge sweep at N = 32 (%) | at most 2 | 1.48 | 1.09 | 1.50 | model bench, model, C |
| TDC gain error after the LMS trim, running DCO clock, worst of N = 24, 28, 32 (%) | at most 2 | 8.2 | 20.0 | 3.5 | tdc_running, schematic and the logic's LMS, R |
| closed-loop bandwidth at N = 24, 28, 32 from the local step under a running clock (MHz) | 1.6 to 2.4 | 1.79 to 2.39 | 1.96 to 3.18 | 1.78 to 1.94 | tdc_running, schematic and model, R |
| closed-loop peaking, the same (dB) | at most 1.5 | 1.10 | 1.04 | 1.10 | tdc_running, schematic and model, R |
| cold start to lock, calibration included (us) | at most 10 | 8.41 | 8.41 | 8.41 | model bench, RTL in Icarus around the measured blocks, C |
| integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | at most 12 (stretch 9) | 5.59 | 6.26 | 6.92 | model bench, schematic and model, C |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic, Icarus, C |
| lock error, last 32 cycles of the settling run (ps rms) | at most 10 | 1.28 | 0.90 | 2.57 | loop, behavioural fits of schematic block runs, C |
| model against the transistor phase-step run (%) | at most 20 | 3.82 | 8.92 | 2.45 | loop, schematic step run and model, C |
| count errors in lock, N = 32 | 0 | 0 | 0 | 0 | locked, schematic, C |
| correction opposes the error that the logic logged (logged error, cycles) | 1 | 1 (0.322) | 1 (0.405) | 1 (0.236) | locked, schematic, C |
| largest reference spur (dBc) | at most -35 | -41.0 | -42.0 | -41.4 | locked, schematic, C |
| power of the analog blocks, locked at 3.2 GHz (mW) | at most 14 (stretch 10) | 9.38 | 8.90 | 10.01 | locked, schematic, C |

Every transient here is noiseless, so none of the closed-loop figures is random jitter. Power counts every analog
block and the clock buffer into the 150 fF spine, and leaves out the logic.

### Closed loop

At every corner the loop bench makes two closed-loop runs with the product logic in Icarus through d_cosim
(doc/blocks/settling.rst). The settling run uses a behavioural DCO, dividers, pulse gate and TDC fitted to block
runs at that corner and gives the lock error (rows lock_tt and lock). The phase-step run has every analog block on
transistors. It starts in lock at 3.2 GHz in the wide gear, moves REF by one DCO period after a 40 ns lead-in, and
gives the model agreement over the step and 15 cycles after it (row model_agreement). The model carries the DCO's
one-code fine-step response, measured at the same corner. The DCO's fine shares are now driven straight from the
fine DAC, so a one-code step settles within 5 % in 0.4 to 2.4 ns with no wrong-way start (model and loop benches), where the
first rebuilt DCO's swing servo added about 1.3 cycles of lag. In that set-up a 1.5-cycle lag fails the row (about
26 % in the model), so the row can decide it. The locked run gives the count, the
correction sign against the error that the logic logged, the spur and the power from ten cycles on transistors at
200 points a cycle.

The settling run on transistors at tt over the model's whole settling time is `make loop`, outside CI. It ran
once at the end of this work, on commit c1b00be (the netlists, logic and settling bench of commit e171831; the
commits between change the run time of the tdc, dco and model decks and CI). From fine code 79 at N = 24 over 145
cycles it locks to 2.38 ps over the last 32 cycles, and it agrees with the settling bench's model, which has a
prompt DCO, to 28.6 % against 20. The loop run took 120 minutes of CPU and 123 minutes of wall time. With the
one-code fine-step response measured at that code (band 7, fine 79, 1.37 cycles of lag) put into the model, an
offline comparison of the same run gives 27.5 %, so the fine step's lag explains little of this miss, and its
cause is not traced (listed in `signoff/pending`). The phase-step runs in CI meet the row at every corner.

### Jitter by source

The model bench runs a cut jitter estimate at the lock code and K_DCO that it has just measured, shaped by the
loop with the measured fine step (doc/blocks/jitter.rst). It kicks the inner and output stage pairs 20 times each
in one transient, steps the two control nodes that the ring answers to in one transient, and runs `.noise` at 12
points of the cycle. Each device is counted at the node where its current enters. By source, in ps rms
(estimate, model bench, set C):

| Source | tt | slow | fast | budget at the worst corner |
|---|---|---|---|---|
| DCO ring devices | 4.68 | 4.92 | 5.70 | 5.0 |
| DCO unit current line | 2.48 | 3.22 | 2.98 | 2.0 (filtered) |
| DCO tail and fine DAC | 0.86 | 1.48 | 1.13 | 1.5 (filtered) |
| DCO swing reference | 1.14 | 1.38 | 1.43 | 1.5 (filtered) |
| DCO fine share drive | 0.59 | 0.45 | 0.98 | 3.0 |
| DCO fine step | 0.78 | 0.37 | 1.44 | 0.7 |
| TDC quantisation | 0.38 | 0.34 | 0.37 | 0.5 with the pump |
| TDC pump and sampling | 0.16 | 0.14 | 0.15 | |
| DCO bias current | 0.08 | 0.11 | 0.09 | |
| reference, assumed floor of -150 dBc/Hz | 0.13 | 0.12 | 0.12 | 0.2 |
| total | 5.59 | 6.26 | 6.92 | 6.6 |

The estimate meets the specification's 12 ps and its stretch of 9 ps at every corner. The DCO's fine shares are
driven straight from the fine DAC, its ring carries twice the first rebuilt ring's current and capacitance with
two-emitter HBTs and degenerated tails, and the shares are 7.5 times the old area (doc/blocks/dco.rst). The first
rebuilt DCO gave 13.67, 13.73 and 14.78 ps, led by its ring (9.3 to 10.0 ps) and its swing servo (7.5 to 10.5 ps).
The unit current line, the tail line and VSW are not filtered below the loop bandwidth as the budget plans, and the
fine step is over its 0.7 MHz at tt and fast, which the total absorbs (both listed in `signoff/pending`). The ring
term at fast (5.70 ps) is over its 5 ps share, and the total at fast (6.92 ps) is over the budget's 6.6 ps, though
well within the specification's 12 ps and the stretch 9 ps. With the 12-unit load base the ring term at fast was 5.42 ps
(CI of commit 4df2499, lock code band 3, fine 148). The lock code at fast is now band 4, fine 149, and the cause of
the rise was not traced. The full
estimate (`make jitter`) was not run on this DCO, so the cut's agreement with it (Gamma_rms within 2.7 %, ring term
within 0.10 ps at tt) is that of the first rebuilt DCO.

### Run times

| Run | CPU time, one core |
|---|---|
| locked run, 122 ns at 200 points a cycle, a corner | 24.6 to 24.9 minutes of wall time in CI of commit 755a943 |
| phase-step run, 192 ns at 50 points a cycle, a corner | 16.3 to 19.1 minutes of wall time in CI of commit 755a943 |
| model bench with the jitter estimate, a corner | 25.3 to 25.9 minutes of wall time in CI of commit 755a943, and 5.3 to 6.0 for its rerun under the pump fault |
| tdc bench, a run (the mismatch samples run it 20 times) | about 2.5 minutes (10 settling cycles and 13 points) |
| dco bench, a run | 2.2 to 5.4 minutes of wall time in CI of commit 755a943, beside the other runs |
| count bench, a corner (the band search's codes for N = 24 and 32, one ngspice run a code) | 5.3 to 7.2 minutes of wall time in CI of commit 755a943 |
| tdc_running bench, a corner (100 measured REF cycles under a running DCO clock) | 17 to 20 minutes of wall time, three corners at once beside other runs |
| settling run on transistors at tt, 145 cycles (`make loop`) | 120 minutes for the loop run, 123 of wall time (commit c1b00be) |
| full jitter estimate, a corner (`make jitter`) | 36 minutes at tt |


`make crossings` runs every block's shortest bench at slow and cold, at fast and hot with both supplies 5 % low,
and at slow and fast with their passives swapped, outside CI, and writes `doc/crossings_results.rst`; the open
cases are listed in `signoff/pending`. The count bench runs in CI at both temperature crossings (rows
count_search_slow_cold and count_search_fast_hot), and the dco bench gives 1.282 to 4.539 GHz at slow and -40 C.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints. The plots in
`doc/plots/` are made by `python3 -m hull_chime.plots tuning|lock RUN_FOLDER OUT.png`. The tuning plot comes from a
dco run at tt of commit dfd4362 and the lock plot from the first loop's settling run at tt of commit 5d10a87.
Neither was made again for this change.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs the
benches at the typical, slow and fast corners, holds each figure to the specification and prints a verdict on its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`. `signoff/hull_chime.toml` is the configuration of the whole IP. It includes
`signoff/hull_chime.limits.toml`, the locked corners and limits, which the project copies unchanged.
`signoff/tdc_front_end.toml` holds the TDC front end, the one block that will be drawn, with its own locked row.

`.ci/run` was run on a clean clone of commit 755a943 with an empty HOME, on the 8 cores of the design machine. It
took 2236 s (37 minutes): pytest passed beside the sign-off runs, `hull_chime` ended in SIGNOFF OPEN (spec 31 of 35
items, the four listed flow rows open), and `tdc_front_end` ended in SIGNOFF OPEN on its listed row, but the pump
fault was not caught: under it the cold start at fast ended in the LMS error, and the model bench stopped before it
judged its rows. Commit f043779 lets a start that never locks give the 30 us it waited, so the bench judges its
other rows; CI on a clean clone of f043779 passed in 2010 s (34 minutes). CI on a clean clone of commit 7b8803c, which adds the tdc_running
bench, took 3141 s (52 minutes) and ended green: pytest passed (608 tests), `hull_chime` ended in SIGNOFF OPEN
(spec 33 of 39 items: the four flow rows and rows tdc_running_trim and tdc_running_bandwidth_high open, all
listed), both planted faults were caught (474 s), and `tdc_front_end` ended in SIGNOFF OPEN on its listed rows. The rows marked C above are those of the
run of 755a943. The model benches and the locked runs take about 25 minutes of wall time each beside one another,
and the pump fault's rerun of the model bench follows them. `.ci/run` prints the wall time of every run, longest
first.

Two planted faults check that the benches catch a designer's slip. Each is a patch that signoff applies to a copy
of the project (`tests/faults/`). In `gain_sign.patch` the logic's gain measurement has its sign swapped, so a
cold start ends in the gain error and the logic bench fails. In `pump_topp_leg.patch` the TDC pump's TOPP
reference leg is drawn as one unit instead of two, so TOPP gets about half the current that TOPN sinks. The step
grows by about a third, which the LMS accepts, but the LMS residual over the step spread misses row
tdc_gain_trimmed at tt and fast (2.39 % and 4.10 % against 2 %, model bench, schematic, the fault's run in CI of
commit 5c37b22). At slow the same run gave 1.54 %, which the row accepts.

## Getting started

The machine provides ngspice 45 (with d_cosim and Icarus), Icarus Verilog, the ihp-sg13g2 kit under `$PDK_ROOT`
and `signoff`. Python packages are installed into `build/venv` from `requirements.txt` (numpy, scipy, pytest,
matplotlib, control for the loop model and cocotb for the logic bench), all served by the registry under those
names.

```sh
make model      # the main job: the blocks measured at tt on transistors, the loop model and the jitter estimate
make test       # the tests: pytest over the measurements, the model, the jitter estimate and the logic
make settle-tt settle-slow settle-fast  # the loop bench at one corner, as in CI: step run and settling run
make loop       # the settling run on transistors at tt for the model's whole settling time, outside CI
make locked     # ten reference cycles on transistors from lock at tt
make jitter     # the full jitter estimate at tt, slow and fast, outside CI (make -j2 jitter runs two at once)
make crossings  # every block's shortest bench at the crossings of the ranges, outside CI
make step-open CORNER=tt  # the open-loop run of the step deck, for python3 -m hull_chime.step_presets
make dco-steps  # the fine DAC's steps around the lock code under the kit's mismatch, 20 samples at tt, outside CI
```

`make model` takes about a quarter of an hour at tt on three cores (not timed on a quiet machine for the present DCO). `signoff sim` exits 1 for a missed row as well as for a
failed run, so the job goes on and checks that the bench wrote `model_figures.txt`, which it does only when every
run of it succeeded. `.ci/run` starts `signoff run` on each configuration in `signoff/`, runs `make test` beside them, and prints the
open items, the wall time of every run, longest first (`python3 -m hull_chime.run_times`), and its own wall time. `make tables` writes the sizing tables into `build/tables`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; the analog top `hull_chime_analog`, the TDC `tdc` and its front end `tdc_front_end` |
| `rtl/` | the loop logic, with its top `hull_chime_logic` |
| `benches/` | ngspice benches; `model/` and `jitter/` hold the decks of the model bench and the jitter estimate, `settling/` the configuration of the runs kept out of CI, `cosim/` the co-simulation tops, `dev/` development benches |
| `hull_chime/` | measurements read by the benches, the loop model, the LMS, the jitter estimate, the logic bench's plant and the sizing tables |
| `tests/` | pytest tests, the Icarus testbenches (`rtl/`), the cocotb logic bench (`logic/`), the planted faults (`faults/`); `tests/cases/` holds inputs the project wrote |
| `doc/` | block notes, the design review table and the design failures |
| `signoff/` | the configurations, the locked limits and the open items |

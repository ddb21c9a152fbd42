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
or from the model fed with schematic block figures, and names the bench that made it. Rows marked D come from
`signoff run` in CI on a clean clone of commit 57e2c10 (the present netlists, with the current-biased converter).
The row marked B comes from `make jitter` on the netlists before the pump reference change and the converter
mend, which moved the ring's load.

| Figure | Limit | tt | slow | fast | Bench, source, set |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 2.4 | 1.506 | 0.997 | 2.208 | dco, schematic, D |
| highest frequency (GHz) | at least 3.2 | 5.100 | 3.382 | 7.455 | dco, schematic, D |
| smallest band overlap (%) | at least 10 | 36.4 | 41.7 | 18.2 | dco, schematic, D |
| fine range, smallest (band spacings) | 1.2 planned | 1.57 | 1.71 | 1.22 | dco, schematic, D |
| band and fine code for 3.2 GHz | | 14, 118 | 29, 182 | 5, 86 | dco, schematic, D |
| band and fine code for 2.4 GHz | | 7, 87 | 18, 142 | 0, 134 | dco, schematic, D |
| K_DCO at the 3.2 GHz code (MHz per code) | 0.7 planned | 0.886 | 0.548 | 1.329 | dco, schematic, D |
| single-ended swing at 3.2 GHz (V) | | 0.273 | 0.253 | 0.298 | dco, schematic, D |
| drift at the 3.2 GHz code (MHz/K) | | -6.07 | -5.93 | -5.55 | dco, schematic, D |
| df/dVSW and df/dVCML (MHz/mV) | | 0.92, 1.53 | 1.14, 1.89 | 0.43, 1.11 | dco, schematic, D |
| DCO power at 3.2 GHz (mW) | 3.2 planned | 2.72 | 2.85 | 2.72 | dco, schematic, D |
| count errors, top band and 2.4 GHz | 0 | 0 | 0 | 0 | capture, schematic, D |
| PULSE, shortest to longest (ps) | at most 600 | 136 to 479 | 189 to 530 | 103 to 475 | capture, schematic, D |
| TDC step (ps) | at most 6 | 5.18 | 5.14 | 5.36 | tdc, schematic, D |
| TDC range, monotonic and unsaturated (ps) | at least 500 | 540 | 567 | 567 | tdc, schematic, D |
| SAR offset, untrimmed (LSB) | | 1.84 | -7.04 | 7.17 | tdc, schematic, D |
| DNL (LSB) | | 0.34 | 0.42 | 0.28 | tdc, schematic, D |
| DONE and the end of the reset after REF (ns) | 9 at slow | 5.41, 6.20 | 7.71, 8.87 | 4.00, 5.51 | tdc, schematic, D |
| TDC step under mismatch, 20 samples (ps) | | 4.80 to 5.33 | | | tdc, schematic, D |
| TDC step spread under mismatch, 20 samples (sigma/mean) | at most 0.0333 | 0.0251 | | | tdc, schematic, D |
| SAR offset under mismatch, 20 samples (3 sigma, LSB) | 2 (stretch) | 9.7 (mean 1.5) | | | tdc, schematic, D |
| sampled top-plate range of the front end (ps) | at least 500 | 594 | 486 | 621 | front_end, schematic, D |
| K_DCO at the lock code, over 64 codes (MHz per code) | | 0.894 | 0.551 | 1.345 | model bench, schematic, D |
| TDC step where the loop locks (ps) | | 4.72 | 4.76 | 5.09 | model bench, schematic, D |
| closed-loop bandwidth (MHz) | 1.6 to 2.4 | 1.90 | 1.78 | 1.83 | model bench, model, D |
| closed-loop peaking (dB) | at most 1.5 | 1.08 | 1.12 | 1.09 | model bench, model, D |
| settling of a 0.2-cycle phase step to 5 % (us) | | 1.12 | 1.16 | 1.14 | model bench, model, D |
| TDC gain error after the LMS trim (%) | at most 2 | 1.69 | 1.21 | 1.41 | model bench, model, D |
| cold start to lock, calibration included (us) | at most 10 | 8.41 | 8.41 | 8.41 | model bench, RTL in Icarus around the measured blocks, D |
| integrated jitter, 10 kHz to 50 MHz (ps rms, estimate) | at most 12 (stretch 9) | 13.6 | 13.3 | 19.0 | make jitter, schematic and model, B |
| logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | logic, Icarus, D |
| lock error, last 32 cycles of the settling run (ps rms) | at most 10 | 2.39 | 0.68 | 1.56 | loop; tt schematic, slow and fast behavioural, D |
| model against the settling run's phase-step response (%) | at most 20 | 28.6 (missed) | 8.8 | 7.3 | loop; tt schematic, slow and fast behavioural, D |
| count errors in lock, N = 32 | 0 | 0 | 0 | 0 | locked, schematic, D |
| correction opposes the imposed phase error | 1 | 1 | 1 | 1 | locked, schematic, D |
| largest reference spur (dBc) | at most -35 | -39.5 | -41.6 | -41.5 | locked, schematic, D |
| power of the analog blocks, locked at 3.2 GHz (mW) | at most 14 (stretch 10) | 6.66 | 6.30 | 7.09 | locked, schematic, D |

In the same CI run the dco bench at slow and -40 C gave no figure for rows dco_fmin_slow_cold and
dco_fmax_slow_cold, because every operating point failed under KLU. With Sparse in the dco deck every band and
fine run there passes, but the drift point at -35 C still fails, so both rows are open (doc/failures.rst).

The CML-to-CMOS converter's first stages are current-biased (doc/blocks/cml2cmos.rst). The old self-biased
first stage had no gain left at slow on the ring's own 0.24 V of swing, so CKV stopped toggling in the locked run
there (10 count errors, spur +20.4 dBc) and at slow and cold in the crossing runs. The new stages give CKV at 49
to 52 % duty at 2.4 and 3.2 GHz at every corner and crossing. They draw 1.07 mA against 0.31 mA at tt and
3.2 GHz and load the ring so that it runs 14 MHz faster at tt, so every preset of the closed-loop runs was set
again from the model bench and short open-loop runs.

The settling run at tt keeps every analog block on transistors (band 7, fine code 79, N = 24, 80 cycles). In the
CI run (set D) it began at 0.155 cycle of error, was within 0.02 cycle after 44 cycles and gave a lock error of
2.39 ps, but the model agreement was 28.6 % against 20. The comparison reads the DCO's drift from the 50 ns before
the loop moves, where the ring with the new converter still runs slower than later at the same code, and the model
then keeps a tail that the run does not have (doc/failures.rst, open). The run took 83 minutes of wall time in CI,
and the block runs beside it (two DCO codes and the TDC sweep) about 4.5 minutes of a second core.
At slow and fast the settling run lasts the model's settling time plus the 32 judged cycles (151 cycles), with the
DCO fitted over seven measured codes, the TDC read from its own sweep at that corner, and the dividers, pulse gate
and TDC behavioural (`make settle-slow`, `make settle-fast`, 8 and 10 minutes of one core). The comparison with
the model starts from the first error that the logic logged, and most of the difference at slow and fast is the
TDC step in that log (doc/blocks/settling.rst).

At every corner the locked run starts from presets that the model bench prints and `python3 -m
hull_chime.locked_presets` writes into `benches/locked_presets.inc`, with the fine code and REF timing corrected
from a 16 ns open-loop run (doc/blocks/model.rst). At fast every closed-loop deck needs a node set of every node,
made from an operating point with the HBTs' self-heating off (`python3 -m hull_chime.node_set`).

The jitter estimate (`make jitter`, 46 to 51 minutes of one core a corner) takes the ring's impulse sensitivity
from 40 small charge kicks a stage and the sources from `.noise` at 12 frozen points of the cycle, and shapes them
with the loop model. It is an estimate, and it is run outside CI because no cut within the sources that it must
cover brings a corner near the model bench's time. By source, in ps rms at tt, slow and fast:

| Source | tt | slow | fast |
|---|---|---|---|
| DCO swing servo | 9.60 | 8.50 | 15.68 |
| DCO ring devices | 8.44 | 8.09 | 10.08 |
| DCO unit current line | 3.78 | 5.12 | 3.12 |
| DCO tail and fine DAC | 1.73 | 2.62 | 0.83 |
| DCO swing reference | 1.53 | 2.19 | 1.00 |
| DCO fine step | 0.67 | 0.41 | 1.02 |
| TDC quantisation | 0.36 | 0.47 | 0.34 |
| TDC pump and sampling | 0.15 | 0.14 | 0.15 |
| reference, assumed floor of -150 dBc/Hz | 0.12 | 0.12 | 0.12 |
| DCO bias current | 0.09 | 0.17 | 0.06 |
| total | 13.55 | 13.27 | 18.98 |

Every source above the TDC is DCO noise that the loop passes above its bandwidth, so the fix belongs in the
swing servo and the ring.

`make crossings` runs every block's shortest bench at slow and cold, at fast and hot with both supplies 5 % low,
and at slow and fast with their passives swapped, outside CI, and writes `doc/crossings_results.rst`. On the
present netlists the converter toggles CKV at every crossing. The dco run at slow and cold stops at its drift point
at -35 C, the tdc run at slow_bcs stops with "timestep too small", the front end gives 486 ps at slow_bcs, the
SAR reset ends 9.83 ns after REF at slow and cold, and the count fails at the DCO's highest frequency against
light passives, all listed in `signoff/pending` (doc/crossings.rst).

Every transient here is noiseless, so none of the closed-loop figures is random jitter. Power counts every analog
block and the clock buffer into the 150 fF spine, and leaves out the logic.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints. The plots in
`doc/plots/` are made by `python3 -m hull_chime.plots tuning|lock RUN_FOLDER OUT.png` from the dco and loop run
folders at tt (the loop's transistor run is in the `loop/` folder of its bench run).

Every signoff run solves with KLU (`[spice] options`), which took about a fifth less time than ngspice's default
solver on the closed loop and gave the same CKV edges to 0.01 fs over 30 ns at tt. The node set at fast solves
with the default solver, because KLU can't place a node set on a node without a matrix element of its own, and so
does the dco deck, whose operating points all failed under KLU at slow and -40 C. The
times below were taken with KLU on a machine running seven or eight runs at once.

| Long run | CPU time, one core |
|---|---|
| settling run at tt, 80 cycles on transistors, plus its block runs | 67 minutes alone, 83 minutes of wall time in CI, plus 4.5 minutes beside it |
| locked run, 122 ns at 200 points a cycle | 41 minutes at each corner, 47 to 48 minutes of wall time in CI |
| settling runs at slow and fast, behavioural, with their block runs | 8 and 10 minutes (measured before KLU) |
| model bench, a corner | 7 to 8 minutes of wall time on two cores (the TDC sweep beside the DCO runs) |
| jitter estimate, a corner | 46 to 51 minutes (default solver) |
| crossing runs, all of them | 76 minutes (default solver, five at a time) |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs the
benches at the typical, slow and fast corners, holds each figure to the specification and prints a verdict on its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`. `signoff/hull_chime.toml` is the configuration of the whole IP. It includes
`signoff/hull_chime.limits.toml`, the locked corners and limits, which the project copies unchanged.
`signoff/tdc_front_end.toml` holds the TDC front end, the one block that will be drawn, with its own locked row.

`.ci/run` on a clean clone of commit 57e2c10 took 6859 s and ended in SIGNOFF FAIL for `hull_chime`, because rows
model_agreement (tt) and dco_fmin_slow_cold and dco_fmax_slow_cold failed without an open item. They are listed
now, with the deck change above, and CI has not been run again since. `tdc_front_end` ended in SIGNOFF OPEN, and
both planted faults were caught.

Two planted faults check that the benches catch a designer's slip. Each is a patch that signoff applies to a copy
of the project (`tests/faults/`). In `gain_sign.patch` the logic's gain measurement has its sign swapped, so a
cold start ends in the gain error and the logic bench fails. In `pump_topp_leg.patch` the TDC pump's TOPP
reference leg is drawn as one unit instead of two, so TOPP gets about half the current that TOPN sinks. The step
grows by about a third, which the LMS accepts, but the LMS residual over the step spread misses row
tdc_gain_trimmed (2.75 % at tt, 1.85 % at slow and 4.18 % at fast against 2 %, model bench, schematic).

## Getting started

The machine provides ngspice 45 (with d_cosim and Icarus), Icarus Verilog, the ihp-sg13g2 kit under `$PDK_ROOT`
and `signoff`. Python packages are installed into `build/venv` from `requirements.txt` (numpy, scipy, pytest,
matplotlib, control for the loop model and cocotb for the logic bench), all served by the registry under those
names.

```sh
make model      # the main job: the blocks measured at tt on transistors and the loop model run on them
make test       # the tests: pytest over the measurements, the model, the jitter estimate and the logic
make loop       # the settling run of the closed loop on transistors at tt, 80 reference cycles as in CI
make loop-full  # the same run for the model's whole settling time, outside CI
make settle-slow settle-fast  # the behavioural settling runs at slow and fast, as in CI
make locked     # ten reference cycles on transistors from lock at tt
make jitter     # the jitter estimate at tt, slow and fast, outside CI (make -j2 jitter runs two at once)
make crossings  # every block's shortest bench at the crossings of the ranges, outside CI
```

`.ci/run` calls `make test`, then `signoff run` on each configuration in `signoff/`, and prints the open items and
its wall time. `make tables` writes the sizing tables into `build/tables`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; the analog top `hull_chime_analog`, the TDC `tdc` and its front end `tdc_front_end` |
| `rtl/` | the loop logic, with its top `hull_chime_logic` |
| `benches/` | ngspice benches; `model/` and `jitter/` hold the decks of the model bench and the jitter estimate, `cosim/` the co-simulation tops, `dev/` development benches |
| `hull_chime/` | measurements read by the benches, the loop model, the LMS, the jitter estimate, the logic bench's plant and the sizing tables |
| `tests/` | pytest tests, the Icarus testbenches (`rtl/`), the cocotb logic bench (`logic/`), the planted faults (`faults/`); `tests/cases/` holds inputs the project wrote |
| `doc/` | block notes, the design review table and the design failures |
| `signoff/` | the configurations, the locked limits and the open items |

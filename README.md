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
makes (`doc/tables.rst`). The logic is synthesisable SystemVerilog in `rtl/`. It runs inside ngspice through
d_cosim (Icarus) in the closed-loop benches.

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

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. The runs are
`signoff sim signoff/hull_chime.toml BENCH --corner CORNER`, whose decks are in `benches/`. The TDC figures at fast
and under mismatch come from `signoff run` in CI on a clean clone, where one of the 20 mismatch samples gave no
figure.

| Figure | Limit | tt | slow | fast | Bench, source |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 2.4 | 1.831 | 1.648 | 2.114 | dco, schematic |
| highest frequency (GHz) | at least 3.2 | 4.227 | 3.752 | 4.817 | dco, schematic |
| smallest band overlap (%) | at least 10 | 35.2 | 32.9 | 34.4 | dco, schematic |
| single-ended swing at the lock code (V) | | 0.281 | 0.256 | 0.319 | dco, schematic |
| K_DCO at the lock code (MHz per code) | | 0.461 | 0.374 | 0.510 | dco, schematic |
| count errors, top band and 2.4 GHz | 0 | 0 | 0 (hand run of the same deck) | 0 | capture, schematic |
| PULSE, shortest to longest (ps) | at most 600 | 125 to 504 | 174 to 535 (hand run) | 95 to 466 | capture, schematic |
| TDC step (ps) | at most 6 | 5.00 | no figure, SAR unfinished | 4.63 | tdc, schematic |
| TDC range (ps) | at least 500 | 461.5 | no figure | 184.6 | tdc, schematic |
| SAR offset, untrimmed (LSB) | | -10.1 | | -5.3 | tdc, schematic |
| SAR conversion, REF to DONE (ns) | 3.5 planned | 4.45 | over 5 | 3.26 | tdc, schematic |
| lock error, last 32 cycles of the settling run (ps rms) | at most 10 | 1.97 | not run | not run | loop, schematic |
| count errors in lock | 0 | 0 | not run | not run | locked, schematic |
| correction opposes the imposed phase error | 1 | 1 | not run | not run | locked, schematic |
| largest reference spur (dBc) | at most -35 | -41.4 | not run | not run | locked, schematic |
| power of the analog blocks, locked at 3.2 GHz (mW) | at most 14 (stretch 10) | 6.49 | | | locked, schematic |
| TDC step spread under mismatch, 19 of 20 samples (sigma/mean) | at most 0.0333 | 0.0265 | | | tdc, schematic |
| SAR offset under mismatch, 19 of 20 samples (3 sigma, LSB) | 2 (stretch) | 10.7 | | | tdc, schematic |

The settling run (`loop`, 1.255 us at 50 points a DCO cycle, 207,244 time points) took 78 minutes of one core, and the locked run (`locked`, 112 ns at 200 points a cycle, 71,852 points) 21 minutes, both at tt on this machine while other runs shared it. That is over the 30 minutes a corner that the plan allows for a settling run on transistors, mainly because the loop holds about 580 MOSFETs against about 500 planned.

The settling run starts from preset codes (band 17, fine code 211) with the logic's first phase error at 0.18
DCO cycle and ends in a limit cycle of about plus or minus 4 ps around a fixed phase (`doc/plots/lock_tt.png`). The
TDC's codes jump by about five around the lock point, so the phase step that the logic measures is larger than
the step of the DCO edges in time. The locked run imposes 0.27 cycle, and the loop filter raises FINE. Every
transient here is noiseless, so none of these figures is random jitter. Power counts every analog block and the
clock buffer into the 150 fF spine, and leaves out the logic. Slow and fast closed-loop runs are not made yet.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints. The plots in
`doc/plots/` are made by `python3 -m hull_chime.plots tuning|lock RUN_FOLDER OUT.png` from the dco and loop run
folders at tt.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs the
benches at the typical, slow and fast corners, holds each figure to the specification and prints a verdict on its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
items in `signoff/pending`. `signoff/hull_chime.toml` is the configuration. It includes
`signoff/hull_chime.limits.toml`, the locked corners and limits, which the project copies unchanged.

## Getting started

The machine provides ngspice 45 (with d_cosim and Icarus), Icarus Verilog, the ihp-sg13g2 kit under `$PDK_ROOT`
and `signoff`. Python packages are installed into `build/venv` from `requirements.txt` (numpy, scipy, pytest,
matplotlib). The model's `control` package and cocotb come with the model and the logic bench.

```sh
make loop     # the main job: the settling run of the closed loop on transistors at tt
make test     # the tests: pytest over the measurements, the tables and the loop filter's RTL test
```

`.ci/run` calls `make test`, then `signoff run` on each configuration in `signoff/`, and prints the open items and
its wall time. `make tables` writes the sizing tables into `build/tables`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top level `hull_chime_analog` and TDC wrapper `tdc` |
| `rtl/` | the loop filter |
| `benches/` | ngspice benches; `benches/cosim/` holds the co-simulation top, `benches/dev/` development benches |
| `hull_chime/` | measurements read by the benches' post scripts, and the sizing tables |
| `tests/` | pytest tests, the RTL testbench; `tests/cases/` holds inputs the project wrote |
| `doc/` | block notes, the design review table and the design failures |
| `signoff/` | the configuration, the locked limits and the open items |

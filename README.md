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
`signoff sim signoff/hull_chime.toml BENCH --corner CORNER`, whose decks are in `benches/`.

RESULTS_TABLE

The closed-loop runs are the expensive ones. CPU_TIMES

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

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

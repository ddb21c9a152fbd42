Crossings
=========

The sign-off corners move process, supplies and temperature together. Slow is ss MOS at 1.14 V and
1.71 V and 105 C with wcs rppd, MIM and HBT, and fast is ff MOS at 1.26 V and 1.89 V and -40 C with bcs.
The specification's ranges (both supplies within 5 %, -40 to 105 C) also allow the combinations in
between, and some blocks are worst there. We run each block's shortest bench once at four such
crossings, outside CI, with ``make crossings``.

The table of results (doc/crossings_results.rst) is generated from the runs of ``make crossings`` on
the present netlists, with the changed pump reference and the current-biased converter. The figures
quoted in the sections below on the converter, the SAR and the count come from the first set of runs,
before those two changes, where they are not marked otherwise.

=========== ===== ================ ====== ======================== =============================================
Crossing    MOS   VDD, VCML (V)    T (C)  rppd, MIM, HBT           What it stresses
=========== ===== ================ ====== ======================== =============================================
slow_cold   ss    1.14, 1.71       -40    wcs                      threshold at its highest, low overdrive logic
fast_hot    ff    1.14, 1.71       105    bcs                      fast devices starved of supply, hot passives
slow_bcs    ss    1.14, 1.71       105    bcs                      slow transistors against light passives
fast_wcs    ff    1.26, 1.89       -40    wcs                      fast transistors against heavy passives
=========== ===== ================ ====== ======================== =============================================

The first two are the temperature and supply crossings. The DCO already has rows of the project's own
there, which CI runs through ``signoff/hull_chime.toml`` with ``at`` settings. The last two are passives
against transistors. A row keeps the res, cap and hbt of its corner, so these two can only be run from a
configuration that defines them as corners. That configuration is ``benches/crossings/crossings.toml``.
It lies outside ``signoff/`` because CI signs off every configuration there, and it holds no rows.

Benches
-------

============= =================================================== ==========================================
Bench         Blocks                                              Deck
============= =================================================== ==========================================
dco           dco, bias, cml2cmos as its load                     ``benches/dco.sp``
pump_ref      bias, pump_ref                                      ``benches/crossings/pump_ref.sp``
tdc           bias, pump_ref, pulse_gate, tdc_pump, tdc_cdac,     ``benches/tdc.sp``, without mismatch
              sar_comparator, sar_control
front_end     pulse_gate, tdc_pump, tdc_cdac                      ``benches/front_end.sp``
capture       div2, counter, pulse_gate                           ``benches/capture.sp``
clock         cml2cmos, clock_buffer into the 150 fF spine        ``benches/dev/cml2cmos_dev.sp``
bias          bias, start-up from the supply ramps and on EN      ``benches/dev/bias_dev.sp``
============= =================================================== ==========================================

Three of the decks were written for the sign-off corners and need a setting at a crossing, which the
Makefile passes with ``--at``:

* The tdc and front_end decks preset the pump reference loop from the supply alone. At fast_hot that
  preset is 93 mV above where the loop settles, and the loop rings for longer than the decks settle
  (about 450 ns a period). So ``pump_ref.sp`` first runs bias and pump_ref alone for 1.5 us from the same
  preset, and the tdc and front_end runs start from the VB_PUMP it settled at (``--at vg0=``).
* The capture deck chooses its top band from the supply. At a crossing it runs at the highest frequency
  of the dco run at the same crossing, rounded down to 10 MHz past a multiple of 100 MHz (``--at ftop=``).

The clock and bias benches are the development decks of those blocks. The clock deck drives the
converter from a differential CML source at 3.2 GHz and loads CLK_OUT with 150 fF. The bias deck ramps
VCML and then VDD from zero, drops EN at 5 us and raises it again at 7 us.

Every figure is judged against a row of the specification or of the project where one exists, and
otherwise against what the block must do for the loop. The results table below gives the bound and
its source for each figure. ``make crossings`` runs at most two benches at a time, writes one run
folder a run into ``build/crossings``, and regenerates the table with ``python3 -m hull_chime.crossings``.
A run that fails leaves its log with its exit status, and every figure of that run is listed as failed.
The whole set took 89 minutes of one core, 34 of them in the four dco runs.

Results
-------

All figures are from the schematic, from the runs of ``make crossings`` on the netlists of this commit.

.. include:: crossings_results.rst

Findings
--------

In the first set of runs the DCO covered 2.4 to 3.2 GHz at every crossing with wide band overlaps, the
TDC kept its step under 6 ps and its range over 500 ps everywhere, the front end kept 540 ps or more of
linear range, the pump reference settled at every crossing, and the bias started and restarted. Three
blocks fell short, and the converter has since been mended.

In the runs on the present netlists the converter toggles CKV at every crossing, and the pump reference,
the bias and the DCO at fast_hot, slow_bcs and fast_wcs hold. Four cases fail there:

* the dco run at slow_cold stops at its last point, the drift run at -35 C at the lock code (band 19,
  fine code 94), whose operating point fails at the ring's replica HBT after every band and fine run
  had passed, so the bench prints nothing and the capture run there, which takes its top band from
  it, is not made,
* the tdc run at slow_bcs stops at 11.9 ns with "timestep too small" at the bias enable node,
* the front end's range at slow_bcs is 486 ps against 500, as at slow with the changed pump reference,
* the SAR reset still ends late at slow_cold (9.83 ns) and the count is still wrong at 4.41 GHz at
  slow_bcs (4 of 8 cycles), as described below.

Those runs drive the capture from a CKV source and the converter from sines. The count bench runs the
ring, the converter, the divider and the counter together (below).

**The converter stops at slow_cold.** At ss, -40 C and 1.14 V the CML-to-CMOS converter gives no CKV
at 3.2 GHz, so neither the count nor the TDC gets a clock and the loop cannot lock there. The converter's
stages are self-biased inverters, and their bias current collapses when the ss thresholds at -40 C
add up to nearly the whole supply. The runs below show where it stops.

======================================== ========= ======================================== =============
Run                                      Crossing  Result                                   Command
======================================== ========= ======================================== =============
clock bench at 1.6 GHz                   slow_cold CKV 109 %, duty 50.1 %, 367 ps delay      (1)
clock bench at 2.4 GHz                   slow_cold CKV 66 %, duty 25.7 %, CLK_OUT flat        (1)
clock bench at 2.8 GHz                   slow_cold no CKV edge after 8 ns                    (1)
converter current from VDD at rest (uA)  all       189 tt, 106 slow, 31 slow_cold            (2)
gain, input difference to CKV, 3.2 GHz   all       6.1 tt, 1.5 slow, 0.19 slow_cold          (2)
======================================== ========= ======================================== =============

(1) ``signoff sim benches/crossings/crossings.toml clock --corner slow_cold --at fclk=1.6e9,2.4e9,2.8e9 -j 1``

(2) ``signoff sim benches/crossings/crossings.toml conv_ac --corner tt,slow,fast,slow_cold,fast_hot,slow_bcs,fast_wcs -j 1``,
an ac run of the converter at 3.2 GHz (``benches/dev/cml2cmos_ac.sp``). The other crossings give 350 uA and
a gain of 13 or more at the fast ones and 106 uA and 1.4 at slow_bcs.

The converter now has current-biased first stages (doc/blocks/cml2cmos.rst). Driven by sines of the
ring's own swing (``clock_ring``, ``benches/dev/cml2cmos_ring.sp``), it gives CKV at 49 to 52 % duty at
2.4 and 3.2 GHz at tt, slow, fast, slow_cold and fast_hot (schematic). The table above is from the old
converter, and the crossing runs of the other blocks have not been made again with the new one.

**The SAR and its reset are late at slow_cold.** DONE comes 8.64 ns after REF and the reset ends
9.93 ns after REF, against 9 ns in CP-4 of the design review, 67 ps before the next REF edge. At slow
the same figures are 7.82 and 9.00 ns. The conversion is still right in the bench, with no margin left.

**Where the count stops.** At ss, -40 C, 1.14 V and 1.71 V the band search counts up to band 24 at mid
code, 3.83 GHz, for N = 31 and 32. There the count through the converter, the divider and the counter
follows the ring up to 4.01 GHz (band 26 at mid code) and stops at 4.10 GHz, where the counter's first
stage drops edges, and DIV2 stops at 4.20 GHz. The count bench counts every code of the search at tt,
slow, fast, both temperature crossings (rows count_search, count_search_slow_cold and
count_search_fast_hot, in CI) and both passives crossings (make crossings), where the search's highest
codes are 3.66 GHz (slow_bcs) and 3.86 GHz (fast_wcs). A count that does not move would read as a slow
DCO, so this margin is what keeps the search on course.

**The count is wrong at the DCO's highest frequency against light passives.** With bcs passives the
ring reaches 4.43 GHz on ss transistors, and the capture counts wrong in 4 of 8 cycles at 4.41 GHz
(slow_bcs) and in 1 of 8 at 4.31 GHz (slow_cold). GATED is set by a CKGB pulse only one CKV high phase
long there and takes up to 310 ps to reach 90 % of VDD, so tap 0 misses the DIV2 window. At slow_cold the
capture counts without error at 3.83 GHz, the search's highest code there, and at slow_bcs at 3.71 GHz,
where the search's highest code has not been measured:

``signoff sim benches/crossings/crossings.toml capture --corner slow_cold --at ftop=3.83e9 -j 1``
(and ``--corner slow_bcs --at ftop=3.71e9``).

The failure notes give the figures of each case. The SAR's reset and the capture at the top band are
open items, because each mend changes a block whose timing at tt the loop decks depend on.

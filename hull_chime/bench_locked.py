"""Count, correction, spur and power of the run started in lock.

The deck writes four files into its run folder, and the logic a fifth:

    locked_setup.txt    name = number lines: divide_ratio and fine_gain_sign
                        (+1 when a higher FINE raises the frequency), written
                        with echo ... > locked_setup.txt
    locked_edges.txt    wrdata locked_edges.txt v(ckv) v(ref)
    locked_codes.txt    wrdata locked_codes.txt v(ref) v(fine0) .. v(fine7)
                        v(count0) .. v(count5)
    locked_supply.txt   wrdata locked_supply.txt v(node) i(source) for every
                        supply measured, voltage first, under set wr_vecnames
    loop_phase.txt      the logic's phase log (+phase_log), one row a REF edge

The imposed error is the first phase error that the running loop registered,
in DCO cycles and positive when the DCO edges are late, as the logic's own
phase detector saw it. The correction sign is judged against it, and an error
smaller than MIN_IMPOSED_CYCLES fails the bench, because a FINE step of about
one code is lost in the sigma-delta dither.

Levels and edges are taken at 0.6 V. Figures are judged from the second
REF rising edge to the last one. COUNT and FINE are read at every REF
falling edge after the first rising one, as the logic reads them. The
count is 2R - D mod 64 with D = COUNT0 and R = COUNT1..COUNT5. The FINE
code the run starts from is the one at time zero, and the correction is
judged on the mean of the FINE codes read in the second half of the run.
"""

import os
import sys
from pathlib import Path

import numpy as np

from hull_chime import measure
from hull_chime.agreement import LOOP_STATES, read_phase_log

THRESHOLD = 0.6
SETUP_FILE = "locked_setup.txt"
EDGES_FILE = "locked_edges.txt"
CODES_FILE = "locked_codes.txt"
SUPPLY_FILE = "locked_supply.txt"
PHASE_FILE = "loop_phase.txt"
SETUP_NAMES = ["divide_ratio", "fine_gain_sign"]
MIN_IMPOSED_CYCLES = 0.1
CODE_NAMES = (["v(ref)"] + [f"v(fine{k})" for k in range(8)]
              + [f"v(count{k})" for k in range(6)])


def supply_pairs(waves):
    names = list(waves)[1:]
    if not names or len(names) % 2:
        raise ValueError(f"{SUPPLY_FILE}: expected voltage and current pairs, got {names}")
    pairs = []
    for voltage, current in zip(names[0::2], names[1::2]):
        if not voltage.startswith("v(") or not current.startswith("i("):
            raise ValueError(f"{SUPPLY_FILE}: {voltage} {current} is not a v(...) i(...) pair")
        pairs.append((waves[voltage], waves[current]))
    return pairs


def imposed_error(log):
    """First phase error of the running loop, in DCO cycles.

    A row shows the registers from before its own REF edge, so the error
    registered at the loop's first running edge is in the row after it.
    """
    running = (log["reset_n"] == 1) & np.isin(log["state"], LOOP_STATES)
    rows = np.nonzero(running)[0]
    if rows.size == 0:
        raise ValueError(f"{PHASE_FILE}: the loop never runs")
    first = int(rows[0]) + 1
    if first >= running.size or not running[first]:
        raise ValueError(f"{PHASE_FILE}: no error registered after the loop started")
    error = float(log["phase_error"][first])
    if abs(error) < MIN_IMPOSED_CYCLES:
        raise ValueError(f"{PHASE_FILE}: imposed error {error:.4f} cycle is below {MIN_IMPOSED_CYCLES}, "
                         "too small to judge the correction's sign")
    return error


def figures(folder):
    folder = Path(folder)
    setup = measure.read_settings(folder / SETUP_FILE, SETUP_NAMES)
    imposed = imposed_error(read_phase_log(folder / PHASE_FILE))
    ratio = setup["divide_ratio"]
    gain_sign = setup["fine_gain_sign"]
    if gain_sign not in (1, -1):
        raise ValueError(f"{SETUP_FILE}: fine_gain_sign must be 1 or -1")

    # edges and the judged window, from the second REF rising edge on
    edges = measure.read_wrdata(folder / EDGES_FILE, ["v(ckv)", "v(ref)"])
    dco = measure.rising_edges(edges["time"], edges["v(ckv)"], THRESHOLD)
    ref = measure.rising_edges(edges["time"], edges["v(ref)"], THRESHOLD)
    if ref.size < 3:
        raise ValueError(f"{EDGES_FILE}: {ref.size} REF rising edges, need at least 3")
    start, stop = ref[1], ref[-1]
    f_ref = (ref.size - 1) / (ref[-1] - ref[0])
    spur = measure.spur_dbc(dco[dco >= start], f_ref)

    # codes sampled on REF falling edges after the first capture
    codes = measure.read_wrdata(folder / CODES_FILE, CODE_NAMES)
    time = codes["time"]
    falls = measure.falling_edges(time, codes["v(ref)"], THRESHOLD)
    falls = falls[falls > ref[0]]
    if falls.size < 3:
        raise ValueError(f"{CODES_FILE}: {falls.size} REF falling edges after the first rising one")
    count_bits = np.column_stack([
        measure.bits_from_voltages(measure.sample_at(time, codes[f"v(count{k})"], falls), THRESHOLD)
        for k in range(6)])
    counts = measure.count_from_bits(count_bits)

    def fine_at(index):
        return measure.code_from_bits(np.column_stack([
            measure.bits_from_voltages(codes[f"v(fine{k})"][index], THRESHOLD) for k in range(8)]))

    fine_start = fine_at([0])[0]
    fine_bits = np.column_stack([
        measure.bits_from_voltages(measure.sample_at(time, codes[f"v(fine{k})"], falls), THRESHOLD)
        for k in range(8)])
    fine = measure.code_from_bits(fine_bits)
    later = fine[fine.size // 2:]

    supplies = measure.read_wrdata(folder / SUPPLY_FILE)
    pairs = supply_pairs(supplies)
    power = measure.power_mw(supplies["time"], [current for _, current in pairs],
                             [voltage for voltage, _ in pairs], start, stop)

    return {
        "count_error": measure.count_error(counts, ratio),
        "correction_sign": measure.correction_sign(imposed, fine_start, later, int(gain_sign)),
        "imposed_phase_cycles": imposed,
        "spur_dbc": spur,
        "power_mw": power,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench_locked: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(folder)
    except ValueError as error:
        print(f"bench_locked: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

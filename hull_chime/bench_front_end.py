"""Linear range of the TDC front end from its sampled top-plate difference."""

import os
import sys
from pathlib import Path

import numpy as np

from hull_chime import measure
from hull_chime.bench_tdc import read_setup

SETUP_FILE = "front_end_setup.txt"
DATA_FILE = "front_end.txt"
NAMES = ["v(ref)", "v(ckv)", "v(xfe.pulse)", "v(done)", "v(topp)", "v(topn)", "v(vb_pump)"]
PERIOD_S = 10e-9
SAMPLE_S = 2.5e-9
LSB_SAMPLE_S = 4.5e-9
BLANKED_S = 2e-9
MIN_POINTS = 8
MAX_LSB_SPREAD = 0.2
SLOWEST_STEP_S = 50e-12


class FrontEndError(ValueError):
    pass


def cycles(t, ref, ckv, pulse, topp, topn, vdd, settle):
    """Interval, top-plate difference and LSB of every measured REF cycle.

    The difference is sampled SAMPLE_S after REF, once the pump has stopped, and
    again LSB_SAMPLE_S after REF, once the TOPP unit plate has been raised, so the
    change between the two is one LSB of the same array. A cycle whose PULSE lasts
    until BLANKED_S or later had its DCO edge blanked and is counted apart.
    """
    half = vdd / 2
    rises = measure.rising_edges(t, ref, half)[int(settle):]
    pulse_falls = measure.falling_edges(t, pulse, half)
    ckv_rises = measure.rising_edges(t, ckv, half)
    difference = np.asarray(topp, dtype=float) - np.asarray(topn, dtype=float)
    intervals, levels, lsbs, blanked = [], [], [], 0
    for start in rises:
        if start + LSB_SAMPLE_S > t[-1]:
            break
        ends = pulse_falls[(pulse_falls > start) & (pulse_falls < start + PERIOD_S)]
        if ends.size == 0:
            raise FrontEndError(f"PULSE does not fall in the REF cycle at {start * 1e9:.2f} ns")
        if ends[0] - start >= BLANKED_S:
            blanked += 1
            continue
        edges = ckv_rises[(ckv_rises > start) & (ckv_rises < ends[0])]
        if edges.size == 0:
            raise FrontEndError(f"no CKV edge before PULSE falls in the REF cycle at {start * 1e9:.2f} ns")
        first, second = measure.sample_at(t, difference, [start + SAMPLE_S, start + LSB_SAMPLE_S])
        intervals.append(edges[-1] - start)
        levels.append(first)
        lsbs.append(second - first)
    if len(intervals) < MIN_POINTS:
        raise FrontEndError(f"{len(intervals)} gated REF cycles, need at least {MIN_POINTS}")
    return np.array(intervals), np.array(levels), np.array(lsbs), blanked


def lsb_volts(lsbs):
    """Median LSB step; a negative, zero or scattered step fails."""
    lsbs = np.asarray(lsbs, dtype=float)
    if lsbs.size == 0 or not np.all(np.isfinite(lsbs)):
        raise FrontEndError("no finite LSB step")
    lsb = float(np.median(lsbs))
    if lsb <= 0:
        raise FrontEndError(f"raising the TOPP unit plate moved the difference by {lsb * 1e3:.3g} mV")
    spread = float(np.max(np.abs(lsbs - lsb)) / lsb)
    if spread > MAX_LSB_SPREAD:
        raise FrontEndError(f"LSB steps scatter by {spread:.0%} of their median")
    return lsb


def linear_range(intervals, levels, lsb):
    """Longest interval span whose points all lie within lsb/2 of their own line fit.

    A window counts only if its line rises by at least one LSB in SLOWEST_STEP_S, so a
    flat, saturated stretch is never taken for a range. Returns (span, slope, first,
    last) with first and last the indices, in interval order, of the window's ends.
    """
    intervals = np.asarray(intervals, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if intervals.shape != levels.shape or intervals.ndim != 1:
        raise FrontEndError("intervals and levels must be equal 1-D arrays")
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(levels))):
        raise FrontEndError("intervals or levels contain NaN or infinity")
    order = np.argsort(intervals, kind="stable")
    x, y = intervals[order], levels[order]
    best = None
    for first in range(x.size):
        for last in range(first + 2, x.size):
            slope, offset = np.polyfit(x[first:last + 1], y[first:last + 1], 1)
            if np.max(np.abs(y[first:last + 1] - (offset + slope * x[first:last + 1]))) > lsb / 2:
                break
            span = x[last] - x[first]
            if slope * SLOWEST_STEP_S >= lsb and (best is None or span > best[0]):
                best = (span, slope, first, last)
    if best is None:
        raise FrontEndError("no three points lie on a rising line within half an LSB")
    return best


def analyse(folder):
    folder = Path(folder)
    setup = read_setup(folder / SETUP_FILE)
    data = measure.read_wrdata(folder / DATA_FILE)
    missing = [name for name in NAMES if name not in data]
    if missing or "time" not in data:
        raise FrontEndError(f"{DATA_FILE}: missing {', '.join(missing or ['time'])}")
    intervals, levels, lsbs, blanked = cycles(
        data["time"], data["v(ref)"], data["v(ckv)"], data["v(xfe.pulse)"], data["v(topp)"],
        data["v(topn)"], setup["vdd_v"], setup["settle_cycles"])
    lsb = lsb_volts(lsbs)
    span, slope, first, last = linear_range(intervals, levels, lsb)
    order = np.sort(intervals)
    return {
        "range_ps": span * 1e12,
        "range_start_ps": order[first] * 1e12,
        "range_end_ps": order[last] * 1e12,
        "lsb_mv": lsb * 1e3,
        "step_ps": lsb / slope * 1e12,
        "points": float(intervals.size),
        "blanked": float(blanked),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(folder)
    except ValueError as error:
        print(f"bench_front_end: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

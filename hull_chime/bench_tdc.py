"""Step, range, offset, DNL and conversion timing of the TDC from one swept transient."""

import os
import sys
from pathlib import Path

import numpy as np

from hull_chime import measure

BITS = 7
FULL = 2 ** BITS - 1
PERIOD_S = 10e-9
SETUP_FILE = "tdc_setup.txt"
CODES_FILE = "tdc_codes.txt"
CODE_NAMES = (["v(ref)", "v(ckv)", "v(xtdc.xfe.pulse)", "v(done)"] + [f"v(code{k})" for k in range(BITS)]
              + ["v(vb_pump)", "v(xtdc.rst)", "v(xtdc.topp)", "v(xtdc.topn)"])
GARBLED = (0.2, 0.8)
MIN_POINTS = 8
MAX_DRIFT_V = 2e-3
SETTLED_V = 1e-3
SETTLED_COMMON_V = 5e-3
LATCH_DELAY_S = 400e-12
LOW_BAND_HZ = 2.4e9
HIGH_BAND_HZ = 3.2e9


class TdcError(ValueError):
    pass


# inputs

def read_setup(path):
    """Read name = number lines; settle_cycles and vdd_v must both be there."""
    path = Path(path)
    if not path.is_file():
        raise TdcError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise TdcError(f"{path}: line {number} is not name = number: {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise TdcError(f"{path}: line {number}: {value.strip()!r} is not a number") from None
    for name in ("settle_cycles", "vdd_v"):
        if name not in values:
            raise TdcError(f"{path}: {name} missing")
    if values["settle_cycles"] < 0 or values["settle_cycles"] != int(values["settle_cycles"]):
        raise TdcError(f"{path}: settle_cycles must be a whole number")
    if not 0.5 < values["vdd_v"] < 2.0:
        raise TdcError(f"{path}: vdd_v = {values['vdd_v']} is not a CMOS supply")
    return values


def decode(bits, vdd):
    """Codes from bit voltages, shape (points, BITS) with the LSB first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != BITS:
        raise TdcError(f"expected {BITS} code bits a point, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise TdcError("code bits contain NaN or infinity")
    low, high = GARBLED[0] * vdd, GARBLED[1] * vdd
    bad = (bits > low) & (bits < high)
    if bad.any():
        point, bit = np.argwhere(bad)[0]
        raise TdcError(f"point {point}: bit {bit} at {bits[point, bit]:.3f} V is neither 0 nor 1")
    weights = 2 ** np.arange(BITS)
    return ((bits > vdd / 2).astype(int) * weights).sum(axis=1)


def settle_time(t, v, start, stop, tolerance=SETTLED_V):
    """Last time in [start, stop] at which v is further than tolerance from v(stop)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise TdcError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    final = measure.sample_at(t, v, [stop])[0]
    excess = np.abs(v - final) - tolerance
    away = np.nonzero(inside & (excess > 0))[0]
    if away.size == 0:
        return start
    k = away[-1]
    if k + 1 >= t.size:
        return t[k]
    return t[k] + (t[k + 1] - t[k]) * excess[k] / (excess[k] - excess[k + 1])


def cycles(t, ref, ckv, pulse, done, bits, vb, vdd, settle, rst=None, topp=None, topn=None):
    """Interval, code and timing of every measured REF cycle.

    A cycle is measured from its REF rising edge to the next one, where the logic
    samples CODE. A cycle with no DONE has had its DCO edge blanked by the gate, and
    is returned as blanked; every such cycle must come before the first converted
    one. CODE is read just after DONE and again at the sampling edge, and the two
    must agree. The reset ends, counted from the RST rise after DONE, when the
    top-plate difference has settled within SETTLED_V and each plate within
    SETTLED_COMMON_V of their levels at the sampling edge.
    """
    half = vdd / 2
    rises = measure.rising_edges(t, ref, half)[int(settle):]
    if rises.size < MIN_POINTS + 1:
        raise TdcError(f"{max(rises.size - 1, 0)} measured REF cycles, need at least {MIN_POINTS}")
    pulse_falls = measure.falling_edges(t, pulse, half)
    ckv_rises = measure.rising_edges(t, ckv, half)
    done_rises = measure.rising_edges(t, done, half)
    rst_rises = measure.rising_edges(t, rst, half) if rst is not None else np.array([])

    rows, blanked = [], []
    for start, sample in zip(rises[:-1], rises[1:]):
        finished = done_rises[(done_rises > start) & (done_rises < sample)]
        edges = ckv_rises[(ckv_rises > start) & (ckv_rises < sample)]
        if finished.size == 0:
            if rows:
                raise TdcError(f"DONE missing in the REF cycle at {start * 1e9:.2f} ns after converted ones")
            if edges.size:
                blanked.append(edges[0] - start)
            continue
        ends = pulse_falls[(pulse_falls > start) & (pulse_falls < finished[0])]
        if ends.size == 0:
            raise TdcError(f"PULSE does not fall before DONE in the REF cycle at {start * 1e9:.2f} ns")
        edges = edges[edges < ends[0]]
        if edges.size == 0:
            raise TdcError(f"no CKV edge before PULSE falls in the REF cycle at {start * 1e9:.2f} ns")
        early = [measure.sample_at(t, bit, [finished[0] + LATCH_DELAY_S])[0] for bit in bits]
        late = [measure.sample_at(t, bit, [sample])[0] for bit in bits]
        reset_end = np.nan
        if rst is not None:
            resets = rst_rises[(rst_rises > finished[0] - LATCH_DELAY_S) & (rst_rises < sample)]
            if resets.size == 0:
                raise TdcError(f"RST does not rise after DONE in the REF cycle at {start * 1e9:.2f} ns")
            reset_end = max(settle_time(t, topp - topn, resets[0], sample),
                            settle_time(t, topp, resets[0], sample, SETTLED_COMMON_V),
                            settle_time(t, topn, resets[0], sample, SETTLED_COMMON_V)) - start
        rows.append((edges[-1] - start, early, late, finished[0] - start, sample - start,
                     reset_end, measure.sample_at(t, vb, [start])[0]))
    if len(rows) < MIN_POINTS:
        raise TdcError(f"{len(rows)} converted REF cycles, need at least {MIN_POINTS}")
    intervals, early, late, delays, periods, resets, levels = (list(column) for column in zip(*rows))
    codes = decode(np.array(late), vdd)
    held = decode(np.array(early), vdd)
    moved = np.nonzero(held != codes)[0]
    if moved.size:
        k = moved[0]
        raise TdcError(f"CODE moved from {held[k]} to {codes[k]} between DONE and the sampling edge "
                       f"(interval {intervals[k] * 1e12:.0f} ps)")
    return {
        "intervals": np.array(intervals),
        "codes": codes,
        "done": np.array(delays),
        "sample": np.array(periods),
        "reset_end": np.array(resets),
        "levels": np.array(levels),
        "blanked": np.array(blanked),
    }


def window_codes(intervals, codes, step, intercept):
    """Codes at the shortest pulse, one 2.4 GHz period later, and mid-window at 3.2 GHz.

    The shortest pulse is the shortest converted interval of the sweep. The code one
    period later is read at the converted point nearest to it, and the mid-window
    code (shortest pulse plus half a 3.2 GHz period) comes from the fitted line.
    """
    order = np.argsort(intervals)
    shortest = intervals[order[0]]
    longest = shortest + 1 / LOW_BAND_HZ
    nearest = order[np.argmin(np.abs(intervals[order] - longest))]
    if abs(intervals[nearest] - longest) > 30e-12:
        raise TdcError(f"no converted point within 30 ps of the longest pulse ({longest * 1e12:.0f} ps)")
    middle = shortest + 0.5 / HIGH_BAND_HZ
    return {
        "shortest_ps": shortest * 1e12,
        "code_shortest": float(codes[order[0]]),
        "code_longest": float(codes[nearest]),
        "end_margin_lsb": float(min(codes[order[0]], FULL - codes[nearest])),
        "code_mid_3g2": float((middle - intercept) / step),
    }


# transfer

def spacing_weights(intervals):
    """Weight of each point in a least-squares fit: the mean of the gaps to its neighbours.

    A sweep that is dense at its ends and sparse in the middle then fits like a
    uniform one, and a uniform sweep gets equal weights.
    """
    intervals = np.asarray(intervals, dtype=float)
    if intervals.size < 2:
        return np.ones(intervals.size)
    order = np.argsort(intervals, kind="stable")
    gaps = np.diff(intervals[order])
    weights = np.empty(intervals.size)
    weights[order] = np.concatenate([gaps[:1], (gaps[:-1] + gaps[1:]) / 2, gaps[-1:]])
    return weights


def fit(intervals, codes, weighted=False):
    """Slope and intercept of interval = intercept + step * code, unsaturated points only.

    With weighted set, each point counts by the interval it stands for (spacing_weights).
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if intervals.shape != codes.shape or intervals.ndim != 1:
        raise TdcError("intervals and codes must be equal 1-D arrays")
    if not np.all(np.isfinite(intervals)):
        raise TdcError("intervals contain NaN or infinity")
    keep = (codes > 0) & (codes < FULL)
    if np.unique(codes[keep]).size < 3:
        raise TdcError("fewer than three distinct unsaturated codes, no transfer to fit")
    weights = np.sqrt(spacing_weights(intervals[keep])) if weighted else None
    step, intercept = np.polyfit(codes[keep], intervals[keep], 1, w=weights)
    if step <= 0:
        raise TdcError(f"code falls as the interval grows (slope {step * 1e12:.3g} ps)")
    return step, intercept


def monotonic_run(intervals, codes):
    """Indices, in interval order, of the longest run that is unsaturated and never falls."""
    order = np.argsort(intervals, kind="stable")
    best, current = [], []
    for index in order:
        code = codes[index]
        if 0 < code < FULL and (not current or code >= codes[current[-1]]):
            current.append(index)
        else:
            current = [index] if 0 < code < FULL else []
        if len(current) > len(best):
            best = list(current)
    return np.array(best, dtype=int)


def transfer(intervals, codes):
    """step_ps, range_ps, offset_lsb, dnl_lsb and inl_lsb of a swept transfer.

    The figures come from the longest run of points, in interval order, that is
    unsaturated and never falls. range_ps is the interval it spans. step_ps is the
    least-squares slope of interval against code over it, each point weighted by the
    interval it stands for (spacing_weights), and offset_lsb the code that
    the fit gives at zero interval (negative when the TDC loses time at the start of a
    pulse). A point outside the run, such as a runt at the shortest pulse, moves
    neither. dnl_lsb is the largest |width / step - 1| in the run, where a width is the
    distance between two code transitions (each halfway between the points that
    straddle it) over the codes crossed, so it is the DNL averaged over the codes
    between two points (three to four at the bench's dense ends, about ten in its
    middle). inl_lsb is the largest distance of a code in the run from
    the fit beyond the half LSB that quantisation alone gives.
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    fit(intervals, codes)
    run = monotonic_run(intervals, codes)
    if run.size < 3:
        raise TdcError("no monotonic, unsaturated run of three points")
    step, intercept = fit(intervals[run], codes[run], weighted=True)
    span = intervals[run[-1]] - intervals[run[0]]

    # Code transitions are placed halfway between the points that straddle them. The
    # width of the codes between two transitions is their distance over the codes
    # crossed, so a wide code shows however many points it holds.
    positions, crossed = [], []
    for first, second in zip(run[:-1], run[1:]):
        if codes[second] > codes[first]:
            positions.append((intervals[first] + intervals[second]) / 2)
            crossed.append(codes[second])
    dnl = 0.0
    for k in range(len(positions) - 1):
        width = (positions[k + 1] - positions[k]) / (crossed[k + 1] - crossed[k])
        dnl = max(dnl, abs(width / step - 1))

    residual = codes[run] - (intervals[run] - intercept) / step
    inl = max(0.0, np.max(np.abs(residual)) - 0.5)
    return {
        "intercept_s": intercept,
        "step_ps": step * 1e12,
        "range_ps": span * 1e12,
        "offset_lsb": -intercept / step,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
    }


def drift(levels):
    """Change of the mean between the first and the last quarter of the points.

    analyse() fails a run whose VB_PUMP moves more than 2 mV, because the pump
    reference has then not settled and the step would follow its drift.
    """
    levels = np.asarray(levels, dtype=float)
    quarter = max(1, levels.size // 4)
    return float(np.mean(levels[-quarter:]) - np.mean(levels[:quarter]))


def analyse(folder):
    folder = Path(folder)
    setup = read_setup(folder / SETUP_FILE)
    data = measure.read_wrdata(folder / CODES_FILE)
    missing = [name for name in CODE_NAMES if name not in data]
    if missing:
        raise TdcError(f"{CODES_FILE}: missing {', '.join(missing)}")
    t = data.get("time")
    if t is None:
        raise TdcError(f"{CODES_FILE}: no time scale")
    bits = [data[f"v(code{k})"] for k in range(BITS)]
    run = cycles(t, data["v(ref)"], data["v(ckv)"], data["v(xtdc.xfe.pulse)"], data["v(done)"], bits,
                 data["v(vb_pump)"], setup["vdd_v"], setup["settle_cycles"],
                 rst=data["v(xtdc.rst)"], topp=data["v(xtdc.topp)"], topn=data["v(xtdc.topn)"])

    unsettled = drift(run["levels"])
    if abs(unsettled) > MAX_DRIFT_V:
        raise TdcError(f"VB_PUMP moved {unsettled * 1e3:.2f} mV during the sweep, the reference has not settled")
    intervals, codes = run["intervals"], run["codes"]
    figures = transfer(intervals, codes)
    intercept = figures.pop("intercept_s")
    figures.update(window_codes(intervals, codes, figures["step_ps"] * 1e-12, intercept))
    figures["done_ns"] = float(np.max(run["done"])) * 1e9
    figures["done_margin_ns"] = float(np.min(run["sample"] - run["done"])) * 1e9
    figures["reset_end_ns"] = float(np.max(run["reset_end"])) * 1e9
    figures["reset_margin_ns"] = float(np.min(run["sample"] - run["reset_end"])) * 1e9
    figures["vb_drift_mv"] = unsettled * 1e3
    figures["points"] = float(intervals.size)
    figures["blanked"] = float(run["blanked"].size)
    return figures


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(folder)
    except (TdcError, ValueError) as error:
        print(f"bench_tdc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Step, range, offset and DNL of the TDC from one swept transient.

The deck leaves tdc_setup.txt (settle_cycles, vdd_v as name = number lines) and
tdc_codes.txt (wrdata with wr_singlescale and wr_vecnames of the vectors in
CODE_NAMES). Each REF cycle after the settling ones is one point: its interval runs
from the REF rising edge to the DCO (CKV) edge that ended PULSE, which is the last CKV
rising edge before PULSE falls, and its code is read at the REF falling edge, as the
logic reads it.
"""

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
CODE_NAMES = (["v(ref)", "v(ckv)", "v(pulse)", "v(done)"] + [f"v(code{k})" for k in range(BITS)]
              + ["v(vb_pump)"])
GARBLED = (0.2, 0.8)
MIN_POINTS = 8
MAX_DRIFT_V = 2e-3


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


def cycles(t, ref, ckv, pulse, done, bits, vb, vdd, settle):
    """Interval, code, DONE delay and VB_PUMP of every measured REF cycle.

    Levels are taken at half the supply. A missing DONE gives an infinite delay. A
    cycle whose PULSE does not fall, or falls with no CKV edge before it, fails.
    """
    half = vdd / 2
    rises = measure.rising_edges(t, ref, half)
    falls = measure.falling_edges(t, ref, half)
    rises = rises[int(settle):]
    if rises.size < MIN_POINTS:
        raise TdcError(f"{rises.size} measured REF cycles, need at least {MIN_POINTS}")
    pulse_falls = measure.falling_edges(t, pulse, half)
    ckv_rises = measure.rising_edges(t, ckv, half)
    done_rises = measure.rising_edges(t, done, half)

    intervals, samples, delays, levels = [], [], [], []
    for start in rises:
        fall = falls[(falls > start) & (falls < start + PERIOD_S)]
        if fall.size == 0:
            break
        read = fall[0]
        ends = pulse_falls[(pulse_falls > start) & (pulse_falls < read)]
        if ends.size == 0:
            raise TdcError(f"PULSE does not fall in the REF cycle at {start * 1e9:.2f} ns")
        edges = ckv_rises[(ckv_rises > start) & (ckv_rises < ends[0])]
        if edges.size == 0:
            raise TdcError(f"no CKV edge before PULSE falls in the REF cycle at {start * 1e9:.2f} ns")
        intervals.append(edges[-1] - start)
        samples.append([measure.sample_at(t, bit, [read])[0] for bit in bits])
        finished = done_rises[(done_rises > start) & (done_rises < read)]
        delays.append(finished[0] - start if finished.size else np.inf)
        levels.append(measure.sample_at(t, vb, [start])[0])
    if len(intervals) < MIN_POINTS:
        raise TdcError(f"{len(intervals)} complete REF cycles, need at least {MIN_POINTS}")
    codes = decode(np.array(samples), vdd)
    return (np.array(intervals), codes, np.array(delays), np.array(levels))


# transfer

def fit(intervals, codes):
    """Slope and intercept of interval = intercept + step * code, unsaturated points only."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if intervals.shape != codes.shape or intervals.ndim != 1:
        raise TdcError("intervals and codes must be equal 1-D arrays")
    if not np.all(np.isfinite(intervals)):
        raise TdcError("intervals contain NaN or infinity")
    keep = (codes > 0) & (codes < FULL)
    if np.unique(codes[keep]).size < 3:
        raise TdcError("fewer than three distinct unsaturated codes, no transfer to fit")
    step, intercept = np.polyfit(codes[keep], intervals[keep], 1)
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

    step_ps is the least-squares slope of interval against code over codes 1 to 126.
    range_ps is the interval spanned by the longest run of points, in interval order,
    that is unsaturated and never falls. offset_lsb is the code that the fit gives at
    zero interval (negative when the TDC loses time at the start of a pulse). dnl_lsb
    is the largest |width / step - 1| in that run, where a width is the distance
    between two code transitions (each halfway between the points that straddle it)
    over the codes crossed, so at 40 to 60 points it is the DNL averaged over about
    three codes. inl_lsb is the largest distance of a code from the fit beyond the
    half LSB that quantisation alone gives.
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    step, intercept = fit(intervals, codes)
    run = monotonic_run(intervals, codes)
    if run.size < 3:
        raise TdcError("no monotonic, unsaturated run of three points")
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

    keep = (codes > 0) & (codes < FULL)
    residual = codes[keep] - (intervals[keep] - intercept) / step
    inl = max(0.0, np.max(np.abs(residual)) - 0.5)
    return {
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
    intervals, codes, delays, levels = cycles(
        t, data["v(ref)"], data["v(ckv)"], data["v(pulse)"], data["v(done)"], bits,
        data["v(vb_pump)"], setup["vdd_v"], setup["settle_cycles"])

    unsettled = drift(levels)
    if abs(unsettled) > MAX_DRIFT_V:
        raise TdcError(f"VB_PUMP moved {unsettled * 1e3:.2f} mV during the sweep, the reference has not settled")
    figures = transfer(intervals, codes)
    if not np.all(np.isfinite(delays)):
        raise TdcError(f"DONE missing in {int(np.sum(~np.isfinite(delays)))} cycles")
    figures["done_ns"] = float(np.max(delays)) * 1e9
    figures["vb_drift_mv"] = unsettled * 1e3
    figures["points"] = float(intervals.size)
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

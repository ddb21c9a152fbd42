"""LMS trim and loop bandwidth on the TDC's transfer as a running DCO clock drives it.

The deck (benches/tdc_running.sp) runs CKV without a break, slipping 4.5 ps a
REF cycle, so every interval from the shortest pulse that the gate passes to
one period past it is converted, as the LMS and the locked loop see them. At
each divide ratio N of 24, 28 and 32 the LMS of the logic runs on that
transfer with the DCO 0.1 cycle a reference period above N * f_ref, from
several start phases, and its g is held against the least-squares step of the
transfer from the shortest pulse to one period of N * f_ref past it. The loop
then locks where g * CODE equals TARGET, and its bandwidth follows from the
TDC's local step there against the g that the logic uses.
"""

import os
import sys
from pathlib import Path

import numpy as np

from hull_chime import bench_model, bench_tdc, lms, loop_model, measure

REFERENCE_HZ = 100e6
DIVIDE_RATIOS = (24, 28, 32)
DRIFT_CYCLES = 0.1
START_PHASES = bench_model.START_PHASES
NOMINAL_STEP_S = bench_model.NOMINAL_STEP_S
# The bandwidth depends on K_DCO only through the rounding of the gains, so one
# K_DCO near the lock code's at tt serves every N.
KDCO_HZ_PER_CODE = 1.0e6
LOW_END_POINTS = 6


class RunningError(ValueError):
    pass


def read_run(folder):
    """Intervals and codes of every measured REF cycle of the deck's run."""
    folder = Path(folder)
    try:
        setup = bench_tdc.read_setup(folder / bench_tdc.SETUP_FILE)
        data = measure.read_wrdata(folder / bench_tdc.CODES_FILE)
    except (bench_tdc.TdcError, ValueError, OSError) as error:
        raise RunningError(str(error)) from None
    missing = [name for name in bench_tdc.CODE_NAMES if name not in data]
    if missing or "time" not in data:
        raise RunningError(f"{bench_tdc.CODES_FILE}: missing {', '.join(missing) or 'time'}")
    bits = [data[f"v(code{k})"] for k in range(bench_tdc.BITS)]
    try:
        run = bench_tdc.cycles(
            data["time"], data["v(ref)"], data["v(ckv)"], data["v(xtdc.xfe.pulse)"], data["v(done)"], bits,
            data["v(vb_pump)"], setup["vdd_v"], setup["settle_cycles"],
            rst=data["v(xtdc.rst)"], topp=data["v(xtdc.topp)"], topn=data["v(xtdc.topn)"])
    except bench_tdc.TdcError as error:
        raise RunningError(f"running sweep: {error}") from None
    drift = bench_tdc.drift(run["levels"])
    if abs(drift) > bench_tdc.MAX_DRIFT_V:
        raise RunningError(f"VB_PUMP moved {drift * 1e3:.2f} mV during the sweep, the reference has not settled")
    return run["intervals"], run["codes"]


def unique_transfer(intervals, codes):
    """The sweep as a transfer, one point an interval (the mean code where two fall within 0.1 ps)."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(intervals, kind="stable")
    intervals, codes = intervals[order], codes[order]
    keep_i, keep_c = [intervals[0]], [[codes[0]]]
    for interval, code in zip(intervals[1:], codes[1:]):
        if interval - keep_i[-1] < 0.1e-12:
            keep_c[-1].append(code)
        else:
            keep_i.append(interval)
            keep_c.append([code])
    return lms.TdcTransfer(np.array(keep_i), np.array([np.floor(np.mean(c)) for c in keep_c]))


def low_end_excess(intervals, codes):
    """Largest amount, in codes, by which a point reads above a point at a longer interval.

    A transfer that never falls gives 0; a runt at the shortest pulse that
    reads high gives its excess over the lowest code above it.
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.shape != codes.shape or intervals.ndim != 1 or intervals.size < 2:
        raise RunningError("intervals and codes must be equal 1-D arrays of two points or more")
    order = np.argsort(intervals, kind="stable")
    ordered = codes[order]
    later_min = np.minimum.accumulate(ordered[::-1])[::-1]
    return float(np.max(ordered[:-1] - later_min[1:], initial=0.0))


def lms_at(transfer, divide_ratio):
    """(learnt g, reference g) in seconds, the learnt one the worst over the start phases."""
    lock_hz = divide_ratio * REFERENCE_HZ
    period = 1 / (lock_hz + DRIFT_CYCLES * REFERENCE_HZ)
    results = []
    for start in START_PHASES:
        learnt, reference = lms.trim(transfer, period, DRIFT_CYCLES, NOMINAL_STEP_S * lock_hz,
                                     start_cycles=start, reference_period_s=1 / lock_hz)
        results.append((learnt, reference))
    learnt, reference = max(results, key=lambda pair: abs(pair[0] - pair[1]))
    return learnt / lock_hz, reference / lock_hz


def lock_point(intervals, codes, lock_code, period_s, rounds=3):
    """(interval, local step) where the transfer reads lock_code.

    The step is the least-squares slope of interval against code over the
    points within a quarter period of the lock interval (lock is lost beyond a
    quarter cycle of error), found again from each round's fit. Points at
    codes 0 and 127 are left out. A transfer that falls here and there, as it
    does at one point a code, still fits.
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    keep = (codes > 0) & (codes < bench_tdc.FULL)
    intervals, codes = intervals[keep], codes[keep]
    near = np.ones(intervals.size, dtype=bool)
    for _ in range(rounds):
        if np.unique(codes[near]).size < 3:
            raise RunningError("fewer than three TDC codes within a quarter period of the lock point")
        step, intercept = np.polyfit(codes[near], intervals[near], 1)
        if step <= 0:
            raise RunningError("code falls as the interval grows near the lock point")
        lock_s = intercept + step * lock_code
        if not intervals.min() <= lock_s <= intervals.max():
            raise RunningError(f"the loop would lock at {lock_s * 1e12:.0f} ps, outside the sweep")
        near = np.abs(intervals - lock_s) <= 0.25 * period_s
    if np.unique(codes[near]).size < 3:
        raise RunningError("fewer than three TDC codes within a quarter period of the lock point")
    step, intercept = np.polyfit(codes[near], intervals[near], 1)
    if step <= 0:
        raise RunningError("code falls as the interval grows near the lock point")
    return float(intercept + step * lock_code), float(step)


def bandwidth_at(intervals, codes, gain_s, divide_ratio):
    """(lock interval, local step, bandwidth, peaking) of the loop locked at N with the learnt g."""
    lock_hz = divide_ratio * REFERENCE_HZ
    dco = {"lock_ghz": lock_hz / 1e9, "kdco_mhz_per_code": KDCO_HZ_PER_CODE / 1e6,
           "kdco_local_mhz_per_code": KDCO_HZ_PER_CODE / 1e6}
    try:
        lock_code = bench_model.rtl_target_fraction() / (gain_s * lock_hz)
        lock_s, step = lock_point(intervals, codes, lock_code, 1 / lock_hz)
        _, figures = bench_model.loop_figures(dco, step, bench_model.rtl_fraction_bits(), gain_s * lock_hz)
    except (bench_model.BenchError, loop_model.LoopError, RunningError) as error:
        raise RunningError(f"N = {divide_ratio}: {error}") from None
    return lock_s, step, figures["bandwidth_mhz"], figures["peaking_db"]


def analyse_transfer(intervals, codes):
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if intervals.size < bench_tdc.MIN_POINTS:
        raise RunningError(f"{intervals.size} converted cycles, need at least {bench_tdc.MIN_POINTS}")
    try:
        transfer = unique_transfer(intervals, codes)
    except lms.LmsError as error:
        raise RunningError(f"transfer: {error}") from None
    order = np.argsort(intervals, kind="stable")
    figures = {"points": float(intervals.size), "shortest_ps": float(intervals[order[0]] * 1e12),
               "longest_ps": float(intervals[order[-1]] * 1e12),
               "low_end_excess_lsb": low_end_excess(intervals, codes)}
    for rank, index in enumerate(order[:LOW_END_POINTS]):
        figures[f"low{rank}_ps"] = float(intervals[index] * 1e12)
        figures[f"low{rank}_code"] = float(codes[index])
    errors, bandwidths, peakings = [], [], []
    for n in DIVIDE_RATIOS:
        try:
            learnt, reference = lms_at(transfer, n)
        except lms.LmsError as error:
            raise RunningError(f"N = {n}: {error}") from None
        error_pct = 100 * (learnt - reference) / reference
        lock_s, step, bandwidth, peaking = bandwidth_at(intervals, codes, learnt, n)
        figures[f"g_learnt_ps_n{n}"] = learnt * 1e12
        figures[f"g_reference_ps_n{n}"] = reference * 1e12
        figures[f"lms_error_pct_n{n}"] = error_pct
        figures[f"lock_ps_n{n}"] = lock_s * 1e12
        figures[f"lock_step_ps_n{n}"] = step * 1e12
        figures[f"bandwidth_mhz_n{n}"] = bandwidth
        figures[f"peaking_db_n{n}"] = peaking
        errors.append(abs(error_pct))
        bandwidths.append(bandwidth)
        peakings.append(peaking)
    figures["lms_error_max_pct"] = max(errors)
    figures["bandwidth_min_mhz"] = min(bandwidths)
    figures["bandwidth_max_mhz"] = max(bandwidths)
    figures["peaking_max_db"] = max(peakings)
    return figures


def analyse(folder):
    intervals, codes = read_run(folder)
    return analyse_transfer(intervals, codes)


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = analyse(folder)
    except (RunningError, ValueError) as error:
        print(f"bench_tdc_running: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

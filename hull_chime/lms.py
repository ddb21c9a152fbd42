"""LMS calibration of the TDC gain g, with the logic's arithmetic."""

import math

import numpy as np

GAIN_FRACTION_BITS = 16
PHASE_FRACTION_BITS = 12
UPDATE_SHIFT = 10
FINE_UPDATE_SHIFT = 13
CODE_FULL = 127
COUNT_MODULUS = 64
LMS_CYCLES = 400


class LmsError(ValueError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LmsError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise LmsError(f"{name}: not finite")
    return number


# TDC transfer

class TdcTransfer:
    """CODE against the interval from REF to the gated DCO edge, from a swept transfer.

    Codes between two swept points are interpolated and rounded down, as the
    SAR would read them.
    """

    def __init__(self, intervals_s, codes):
        try:
            intervals = np.asarray(intervals_s, dtype=float)
            codes = np.asarray(codes, dtype=float)
        except (TypeError, ValueError) as error:
            raise LmsError(f"transfer is not numeric ({error})") from None
        if intervals.ndim != 1 or intervals.shape != codes.shape:
            raise LmsError("intervals and codes must be 1-D arrays of one length")
        if intervals.size < 8:
            raise LmsError(f"{intervals.size} points, need at least 8")
        if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(codes))):
            raise LmsError("transfer contains NaN or infinity")
        if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODE_FULL:
            raise LmsError(f"codes must be whole numbers from 0 to {CODE_FULL}")
        order = np.argsort(intervals, kind="stable")
        intervals, codes = intervals[order], codes[order]
        if np.any(np.diff(intervals) <= 0):
            raise LmsError("two points share an interval")
        self.intervals_s = intervals
        self.codes = codes.astype(int)

    def code_at(self, interval_s):
        interval_s = np.asarray(interval_s, dtype=float)
        if np.any(interval_s < self.intervals_s[0]) or np.any(interval_s > self.intervals_s[-1]):
            raise LmsError("interval outside the swept transfer")
        return np.floor(np.interp(interval_s, self.intervals_s, self.codes)).astype(int)

    def step_s(self, start_s, stop_s):
        """Least-squares step over the unsaturated points from start_s to stop_s."""
        keep = ((self.intervals_s >= start_s) & (self.intervals_s <= stop_s)
                & (self.codes > 0) & (self.codes < CODE_FULL))
        if np.unique(self.codes[keep]).size < 3:
            raise LmsError("fewer than three distinct unsaturated codes in the window")
        step, _ = np.polyfit(self.codes[keep], self.intervals_s[keep], 1)
        if step <= 0:
            raise LmsError("code falls as the interval grows")
        return float(step)

    def scaled(self, factor):
        """The same transfer with its step scaled by factor about its first point."""
        factor = _finite("factor", factor)
        if factor <= 0:
            raise LmsError("factor must be positive")
        start = self.intervals_s[0]
        return TdcTransfer(start + (self.intervals_s - start) * factor, self.codes)


# off-frequency sweep

def sweep(transfer, period_s, drift_cycles, cycles, shortest_s=None, start_cycles=0.3, divide_ratio=32):
    """(count, code) at each reference edge while the DCO runs off frequency.

    The DCO phase at edge k is start + k * (N + drift) cycles. The pulse gate
    passes the first DCO edge at least shortest_s after REF, so the interval
    lies between shortest_s and shortest_s plus one period, and the captured
    count includes that edge.
    """
    period_s = _finite("period_s", period_s)
    drift_cycles = _finite("drift_cycles", drift_cycles)
    if period_s <= 0:
        raise LmsError("period_s must be positive")
    if not 0 < abs(drift_cycles) < 0.5:
        raise LmsError("drift_cycles must lie between 0 and half a cycle, either sign")
    shortest_s = transfer.intervals_s[0] if shortest_s is None else _finite("shortest_s", shortest_s)
    if shortest_s + period_s > transfer.intervals_s[-1]:
        raise LmsError("the swept transfer is shorter than one DCO period past the shortest pulse")
    k = np.arange(int(cycles))
    phase = start_cycles + k * (divide_ratio + drift_cycles)
    gated = np.ceil(phase + shortest_s / period_s)
    intervals = (gated - phase) * period_s
    counts = gated.astype(np.int64) % COUNT_MODULUS
    return counts, transfer.code_at(intervals)


def learn_gain(counts, codes, gain_start, gear_cycles=LMS_CYCLES // 2):
    """g after each update, in DCO periods, from successive measured phases.

    The logic's phase is C - g * CODE with g in UQ0.16 and the phase in twelve
    fractional bits. While the DCO runs at a fixed offset the second difference
    of the true phase is zero, so the second difference of the measured phase
    is the error, and g moves by (error * second difference of CODE) >> 10.
    """
    counts = np.asarray(counts)
    codes = np.asarray(codes)
    if counts.shape != codes.shape or counts.ndim != 1 or counts.size < 3:
        raise LmsError("counts and codes must be 1-D arrays of one length, at least 3")
    gain = int(round(_finite("gain_start", gain_start) * 2 ** GAIN_FRACTION_BITS))
    if not 0 < gain < 2 ** GAIN_FRACTION_BITS:
        raise LmsError("gain_start must lie between 0 and 1 DCO period")
    shift = GAIN_FRACTION_BITS - PHASE_FRACTION_BITS
    history = []
    for k in range(2, counts.size):
        count_change = int(counts[k]) - 2 * int(counts[k - 1]) + int(counts[k - 2])
        count_change = (count_change + COUNT_MODULUS // 2) % COUNT_MODULUS - COUNT_MODULUS // 2
        code_change = int(codes[k]) - 2 * int(codes[k - 1]) + int(codes[k - 2])
        error = (count_change << PHASE_FRACTION_BITS) - ((gain * code_change) >> shift)
        update = UPDATE_SHIFT if k < gear_cycles else FINE_UPDATE_SHIFT
        gain += (error * code_change + (1 << (update - 1))) >> update
        gain = min(max(gain, 1), 2 ** GAIN_FRACTION_BITS - 1)
        history.append(gain)
    return np.array(history, dtype=float) / 2 ** GAIN_FRACTION_BITS


def gain_error_pct(transfer, period_s, drift_cycles, gain_start, cycles=LMS_CYCLES, shortest_s=None,
                   start_cycles=0.3):
    """Error of the learnt g against the transfer's step over one period, in %.

    The reference is the least-squares step of the transfer from the
    shortest pulse to one DCO period past it, which is the span that the
    loop's phase measurement uses.
    """
    shortest_s = transfer.intervals_s[0] if shortest_s is None else shortest_s
    counts, codes = sweep(transfer, period_s, drift_cycles, cycles, shortest_s, start_cycles)
    learnt = learn_gain(counts, codes, gain_start)[-1]
    reference = transfer.step_s(shortest_s, shortest_s + period_s) / period_s
    return 100.0 * (learnt - reference) / reference

"""LMS calibration of the TDC gain g, with the logic's arithmetic."""

import math

import numpy as np

GAIN_FRACTION_BITS = 16
GAIN_EXTRA_BITS = 8
PHASE_FRACTION_BITS = 12
INCREMENT_BITS = 21
ACCUMULATOR_BITS = 25
MEAN_SHIFT = 3
CORRECTION_SHIFT = 3
CODE_FULL = 127
COUNT_MODULUS = 64
LMS_CYCLES = 400
SETTLE_CYCLES = 3
LMS_SAMPLES = SETTLE_CYCLES + LMS_CYCLES + 1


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
    # rounding can put an interval a hair below the shortest pulse
    intervals = np.maximum((gated - phase) * period_s, shortest_s)
    counts = gated.astype(np.int64) % COUNT_MODULUS
    return counts, transfer.code_at(intervals)


def _signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def learn_gain(counts, codes, gain_start):
    """g after each cycle of rtl/lms_cal.sv, in DCO periods, from the samples (C, CODE).

    The arithmetic is the logic's, bit for bit. Each increment of the measured
    phase, C[k] - C[k-1] - g * (CODE[k] - CODE[k-1]), is compared with a running
    mean of the increments, and g moves by 2^-15 times that deviation times the
    step of CODE. g is held in 24 fractional bits and read out rounded to 16.
    The first SETTLE_CYCLES samples are skipped, the next seeds the mean, and
    the entry after LMS_SAMPLES samples is the g that the logic reports when done.
    """
    counts = np.asarray(counts)
    codes = np.asarray(codes)
    if counts.shape != codes.shape or counts.ndim != 1 or counts.size < SETTLE_CYCLES + 3:
        raise LmsError(f"counts and codes must be 1-D arrays of one length, at least {SETTLE_CYCLES + 3}")
    if np.any(codes < 0) or np.any(codes > CODE_FULL):
        raise LmsError(f"codes must lie from 0 to {CODE_FULL}")
    gain = int(round(_finite("gain_start", gain_start) * 2 ** GAIN_FRACTION_BITS))
    if not 0 < gain < 2 ** GAIN_FRACTION_BITS:
        raise LmsError("gain_start must lie between 0 and 1 DCO period")
    accumulator = gain << GAIN_EXTRA_BITS
    mean = 0
    history = []
    for k in range(SETTLE_CYCLES + 1, counts.size):
        code_step = int(codes[k]) - int(codes[k - 1])
        cycle_step = (int(counts[k]) - int(counts[k - 1])) % COUNT_MODULUS
        gain = (accumulator >> GAIN_EXTRA_BITS) & (2 ** GAIN_FRACTION_BITS - 1)
        product = gain * code_step
        increment = _signed((cycle_step << PHASE_FRACTION_BITS)
                            - (product >> (GAIN_FRACTION_BITS - PHASE_FRACTION_BITS)), INCREMENT_BITS)
        deviation = _signed(increment - mean, INCREMENT_BITS)
        rounded = ((accumulator + (1 << (GAIN_EXTRA_BITS - 1))) >> GAIN_EXTRA_BITS) & (2 ** GAIN_FRACTION_BITS - 1)
        history.append(rounded)
        if k == SETTLE_CYCLES + 1:
            mean = increment
        else:
            mean = _signed(mean + (deviation >> MEAN_SHIFT), INCREMENT_BITS)
            accumulator = _signed(accumulator + ((deviation * code_step) >> CORRECTION_SHIFT), ACCUMULATOR_BITS)
    return np.array(history, dtype=float) / 2 ** GAIN_FRACTION_BITS


def trim(transfer, period_s, drift_cycles, gain_start, cycles=LMS_SAMPLES, shortest_s=None, start_cycles=0.3,
         reference_period_s=None):
    """(learnt g, reference g) in DCO periods after an LMS run over the transfer.

    The reference is the least-squares step of the transfer from the
    shortest pulse to one DCO period past it, which is the span that the
    loop's phase measurement uses, in periods of reference_period_s (the
    period of the LMS run when not given).
    """
    shortest_s = transfer.intervals_s[0] if shortest_s is None else shortest_s
    reference_period_s = period_s if reference_period_s is None else _finite("reference_period_s",
                                                                             reference_period_s)
    counts, codes = sweep(transfer, period_s, drift_cycles, cycles, shortest_s, start_cycles)
    learnt = learn_gain(counts, codes, gain_start)[-1]
    reference = transfer.step_s(shortest_s, shortest_s + reference_period_s) / reference_period_s
    return float(learnt), reference


def gain_error_pct(transfer, period_s, drift_cycles, gain_start, **options):
    """Error of the learnt g against the transfer's step over one period, in %."""
    learnt, reference = trim(transfer, period_s, drift_cycles, gain_start, **options)
    return 100.0 * (learnt - reference) / reference

import numpy as np
import pytest

from hull_chime import lms
from hull_chime.lms import LmsError, TdcTransfer

PERIOD = 1 / 3.2e9
STEP = 5e-12
NOMINAL_GAIN = 986 / 2 ** 16


def linear(step=STEP, start=230e-12, stop=950e-12, points=40, offset=3):
    intervals = np.linspace(start, stop, points)
    codes = np.clip(np.floor((intervals - start) / step + offset), 0, 127)
    return TdcTransfer(intervals, codes)


# transfer

def test_code_at_follows_a_linear_transfer():
    transfer = linear()
    assert transfer.code_at(230e-12) == 3
    assert transfer.code_at(transfer.intervals_s[5]) == transfer.codes[5] == 21
    assert abs(transfer.code_at(230e-12 + 100e-12) - 23) <= 1
    assert transfer.step_s(230e-12, 230e-12 + PERIOD) == pytest.approx(STEP, rel=0.02)


def test_scaled_transfer_scales_its_step():
    transfer = linear()
    assert transfer.scaled(1.1).step_s(230e-12, 600e-12) == pytest.approx(1.1 * STEP, rel=0.02)
    assert transfer.scaled(2.0).step_s(230e-12, 950e-12) == pytest.approx(2 * STEP, rel=0.02)


# off-frequency sweep

def test_sweep_intervals_and_counts():
    transfer = linear()
    counts, codes = lms.sweep(transfer, PERIOD, 0.147, 100, divide_ratio=32)
    steps = np.diff(counts) % 64
    assert set(steps) <= {32, 33}
    assert np.count_nonzero(steps == 33) == pytest.approx(100 * 0.147, abs=1.5)
    assert codes.min() >= 3 and codes.max() <= 3 + PERIOD / STEP + 1


def test_measured_phase_advances_evenly_with_the_true_gain():
    transfer = linear()
    counts, codes = lms.sweep(transfer, PERIOD, 0.147, 60)
    phase = counts - STEP / PERIOD * codes
    advance = (np.diff(phase) + 32) % 64 - 32
    assert advance == pytest.approx(np.full(59, 32.147) - 64, abs=2 * STEP / PERIOD)


# learning

@pytest.mark.parametrize("start", [0.85, 1.15])
def test_gain_is_learnt_from_either_side(start):
    transfer = linear()
    counts, codes = lms.sweep(transfer, PERIOD, 0.147, lms.LMS_SAMPLES)
    history = lms.learn_gain(counts, codes, start * STEP / PERIOD)
    assert history[-1] == pytest.approx(STEP / PERIOD, rel=0.01)
    early = history[60]
    assert abs(early - STEP / PERIOD) < abs(start - 1) * STEP / PERIOD


def test_doubled_step_doubles_the_learnt_gain():
    learnt = []
    for step in (STEP, 2 * STEP):
        counts, codes = lms.sweep(linear(step), PERIOD, 0.147, lms.LMS_SAMPLES)
        learnt.append(lms.learn_gain(counts, codes, 0.97 * step / PERIOD)[-1])
    assert learnt[0] == pytest.approx(STEP / PERIOD, rel=0.01)
    assert learnt[1] / learnt[0] == pytest.approx(2, rel=0.02)


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_error_after_trim_over_the_allowed_spread(factor):
    assert abs(lms.gain_error_pct(linear().scaled(factor), PERIOD, 0.147, NOMINAL_GAIN)) < 1


def test_too_few_wraps_leave_a_large_error():
    short = lms.gain_error_pct(linear().scaled(1.1), PERIOD, 0.0173, NOMINAL_GAIN)
    assert abs(short) > 2


def test_a_bowed_transfer_is_judged_against_its_own_step():
    intervals = np.linspace(230e-12, 950e-12, 60)
    bent = (intervals - 230e-12) / STEP
    codes = np.clip(np.floor(bent + 0.08 * bent ** 2 / 100), 0, 127)
    transfer = TdcTransfer(intervals, codes)
    reference = transfer.step_s(230e-12, 230e-12 + PERIOD) / PERIOD
    assert reference < 0.97 * STEP / PERIOD
    assert abs(lms.gain_error_pct(transfer, PERIOD, 0.147, NOMINAL_GAIN)) < 2


# garbled inputs

@pytest.mark.parametrize("intervals, codes", [
    (np.linspace(0, 1e-9, 5), np.arange(5)),
    (np.linspace(0, 1e-9, 10), np.arange(10) + 0.5),
    (np.linspace(0, 1e-9, 10), np.arange(10) * 20),
    (np.append(np.linspace(0, 1e-9, 9), np.nan), np.arange(10)),
    (np.zeros(10), np.arange(10)),
    (np.linspace(0, 1e-9, 10), np.arange(9)),
    ("garbled", np.arange(10)),
])
def test_garbled_transfers_fail(intervals, codes):
    with pytest.raises(LmsError):
        TdcTransfer(intervals, codes)


def test_garbled_sweeps_fail():
    transfer = linear()
    with pytest.raises(LmsError):
        transfer.code_at(100e-12)
    with pytest.raises(LmsError):
        lms.sweep(transfer, PERIOD, 0.0, 100)
    with pytest.raises(LmsError):
        lms.sweep(transfer, float("nan"), 0.147, 100)
    with pytest.raises(LmsError):
        lms.sweep(linear(stop=400e-12), PERIOD, 0.147, 100)
    with pytest.raises(LmsError):
        lms.learn_gain([1, 2], [3, 4], NOMINAL_GAIN)
    with pytest.raises(LmsError):
        lms.learn_gain([1, 2, 3], [3, 4, 5], 1.5)
    with pytest.raises(LmsError):
        linear().scaled(-1)


def test_reference_in_periods_of_the_locked_dco():
    transfer = linear()
    learnt, at_run = lms.trim(transfer, PERIOD, 0.147, NOMINAL_GAIN)
    same, at_lock = lms.trim(transfer, PERIOD, 0.147, NOMINAL_GAIN, reference_period_s=1.05 * PERIOD)
    assert same == learnt
    assert at_lock == pytest.approx(at_run / 1.05, rel=0.01)
    with pytest.raises(LmsError):
        lms.trim(transfer, PERIOD, 0.147, NOMINAL_GAIN, reference_period_s=float("nan"))

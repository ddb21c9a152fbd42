import math

import control
import numpy as np
import pytest

from hull_chime import loop_model
from hull_chime.loop_model import LoopError, LoopModel, gains_for

KDCO = 0.461e6
STEP = 5e-12 * 3.2e9
F_REF = 100e6


def design(latency=2, factor=1.0, natural_hz=None):
    alpha, rho = gains_for(natural_hz, 1.2, KDCO, latency)
    return LoopModel(KDCO * factor, STEP, alpha, rho, latency)


def first_order(alpha, latency=0):
    return LoopModel(KDCO, STEP, alpha, 0.0, latency)


# gains

def test_gains_follow_the_continuous_loop():
    alpha, rho = gains_for(0.53e6, 1.2, KDCO)
    omega = 2 * math.pi * 0.53e6
    assert KDCO * alpha == pytest.approx(2 * 1.2 * omega)
    assert KDCO * rho * F_REF == pytest.approx(omega ** 2)
    assert alpha == pytest.approx(17.34, abs=0.01)
    assert rho == pytest.approx(0.2406, abs=1e-4)


def test_design_natural_frequency_follows_the_latency():
    assert gains_for(None, 1.2, KDCO, 2) == gains_for(0.53e6, 1.2, KDCO, 2)
    assert gains_for(None, 1.2, KDCO, 1) == gains_for(0.60e6, 1.2, KDCO, 1)


def test_gains_halve_with_a_doubled_kdco_and_turn_with_its_sign():
    alpha, rho = gains_for(0.53e6, 1.2, KDCO)
    assert gains_for(0.53e6, 1.2, 2 * KDCO) == pytest.approx((alpha / 2, rho / 2))
    assert gains_for(0.53e6, 1.2, -KDCO) == pytest.approx((-alpha, -rho))


def test_quantised_gain_keeps_its_fraction_bits():
    assert loop_model.quantise_gain(17.3359, 8) == 4438 / 256
    assert loop_model.quantise_gain(0.2421, 8) == 62 / 256
    with pytest.raises(LoopError):
        loop_model.quantise_gain(0.001, 8)


# first-order loop with a closed-form answer

def test_first_order_bandwidth_is_exact():
    # H(z) = a / (z - 1 + a), so |H| = 1/sqrt(2) where
    # cos(theta) = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))
    alpha = 20.0
    a = KDCO / F_REF * alpha
    cosine = (1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a))
    expected = math.acos(cosine) * F_REF / (2 * math.pi)
    model = first_order(alpha)
    assert model.bandwidth_hz() == pytest.approx(expected, rel=1e-5)
    assert model.bandwidth_hz() == pytest.approx(KDCO * alpha / (2 * math.pi), rel=0.05)
    assert model.peaking_db() == pytest.approx(0.0, abs=1e-6)


def test_first_order_step_decays_geometrically():
    alpha = 20.0
    a = KDCO / F_REF * alpha
    errors = first_order(alpha).phase_step_response(50, 0.2)
    assert errors == pytest.approx(0.2 * (1 - a) ** np.arange(50), rel=1e-9)
    expected = math.ceil(math.log(0.02) / math.log(1 - a)) / F_REF
    assert first_order(alpha).settling_time_s(0.02) == pytest.approx(expected)


def test_slow_loop_meets_the_continuous_bandwidth():
    zeta = 1.2
    ratio = math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    model = design(latency=0, natural_hz=10e3)
    assert model.bandwidth_hz() == pytest.approx(10e3 * ratio, rel=2e-3)


# design figures

def test_two_cycles_of_latency_at_the_design_natural_frequency():
    bandwidths = [design(2, factor).bandwidth_hz() for factor in (0.88, 1.0, 1.14)]
    peaking = [design(2, factor).peaking_db() for factor in (0.88, 1.0, 1.14)]
    assert bandwidths[0] == pytest.approx(1.65e6, abs=0.01e6)
    assert bandwidths[1] == pytest.approx(1.91e6, abs=0.01e6)
    assert bandwidths[2] == pytest.approx(2.24e6, abs=0.01e6)
    assert max(peaking) == pytest.approx(1.17, abs=0.01)


def test_one_cycle_of_latency_at_the_first_natural_frequency():
    model = design(1)
    assert model.bandwidth_hz() == pytest.approx(1.98e6, abs=0.01e6)
    assert model.peaking_db() == pytest.approx(1.02, abs=0.01)
    assert model.settling_time_s(0.05) == pytest.approx(1.0e-6, abs=0.02e-6)


def test_latency_widens_the_loop():
    assert design(2, natural_hz=0.60e6).bandwidth_hz() == pytest.approx(2.25e6, abs=0.01e6)
    assert design(2, 1.14, natural_hz=0.60e6).bandwidth_hz() == pytest.approx(2.67e6, abs=0.01e6)


def test_doubled_kdco_widens_the_loop_and_lowers_peaking():
    nominal, doubled = design(), design(factor=2.0)
    assert doubled.bandwidth_hz() / nominal.bandwidth_hz() > 1.5
    assert doubled.bandwidth_hz() > 2.4e6
    assert doubled.peaking_db() < nominal.peaking_db()
    assert doubled.settling_time_s() < nominal.settling_time_s()


def test_a_short_tdc_gain_narrows_the_loop():
    alpha, rho = gains_for(None, 1.2, KDCO)
    short = LoopModel(KDCO, STEP, alpha, rho, tdc_gain_cycles=0.9 * STEP)
    assert short.detector_gain == pytest.approx(0.9)
    assert short.bandwidth_hz() == pytest.approx(design(factor=0.9).bandwidth_hz())


def test_swapped_kdco_sign_is_unstable():
    alpha, rho = gains_for(None, 1.2, KDCO)
    model = LoopModel(-KDCO, STEP, alpha, rho)
    assert not model.is_stable()
    with pytest.raises(LoopError):
        model.bandwidth_hz()
    with pytest.raises(LoopError):
        model.settling_time_s()
    errors = model.phase_step_response(400, 0.2)
    assert not np.all(np.abs(errors[-10:]) < 0.2)


# responses against python-control

def test_step_recursion_matches_the_transfer_function():
    model = design()
    errors = model.phase_step_response(300, 0.2)
    _, output = control.step_response(model.closed_tf, T=np.arange(300) * model.period_s)
    assert errors == pytest.approx(0.2 * (1 - np.squeeze(output)), abs=1e-9)


def test_dco_noise_is_high_passed():
    model = design()
    low, high = np.abs(model.dco_noise_transfer([10e3, 40e6]))
    assert 20 * math.log10(low) < -40
    assert abs(20 * math.log10(high)) < 3
    f = np.logspace(4, 7.5, 50)
    total = model.closed_loop(f) + model.dco_noise_transfer(f)
    assert total == pytest.approx(np.ones_like(f), abs=1e-9)


def test_quantised_response_settles_to_a_small_limit_cycle():
    model = loop_model.design_model(KDCO, STEP, alpha_fraction_bits=8, rho_fraction_bits=8)
    errors = model.phase_step_response(400, 0.2, quantised=True)
    linear = model.phase_step_response(400, 0.2)
    assert np.max(np.abs(errors[-64:])) < 2 * STEP
    assert np.max(np.abs(errors - linear)) < 0.1 * 0.2


def test_design_model_uses_the_measured_kdco_for_its_gains():
    model = loop_model.design_model(KDCO, STEP, measured_kdco_hz_per_code=KDCO / 0.88)
    assert model.bandwidth_hz() == pytest.approx(design(factor=0.88).bandwidth_hz(), rel=1e-6)


# garbled inputs

@pytest.mark.parametrize("arguments", [
    (float("nan"), STEP, 17.0, 0.24),
    (0.0, STEP, 17.0, 0.24),
    ("0.46e6", STEP, 17.0, 0.24),
    (KDCO, 0.0, 17.0, 0.24),
    (KDCO, 1.5, 17.0, 0.24),
    (KDCO, STEP, float("inf"), 0.24),
    (KDCO, STEP, 17.0, None),
])
def test_garbled_model_inputs_fail(arguments):
    with pytest.raises(LoopError):
        LoopModel(*arguments)


@pytest.mark.parametrize("latency", [-1, 1.5, True, "2"])
def test_garbled_latency_fails(latency):
    with pytest.raises(LoopError):
        LoopModel(KDCO, STEP, 17.0, 0.24, latency)
    with pytest.raises(LoopError):
        gains_for(0.53e6, 1.2, KDCO, latency)


def test_garbled_gain_requests_fail():
    with pytest.raises(LoopError):
        gains_for(0.53e6, 1.2, 0.0)
    with pytest.raises(LoopError):
        gains_for(-0.53e6, 1.2, KDCO)
    with pytest.raises(LoopError):
        gains_for(None, 1.2, KDCO, 3)


def test_frequencies_outside_the_sampled_band_fail():
    model = design()
    with pytest.raises(LoopError):
        model.closed_loop([1e6, 60e6])
    with pytest.raises(LoopError):
        model.closed_loop([0.0])
    with pytest.raises(LoopError):
        model.phase_step_response(0)
    with pytest.raises(LoopError):
        model.settling_time_s(tolerance=1.5)


# DCO taps

def two_cycle_model(**options):
    alpha, rho = loop_model.gains_for(None, 1.2, 0.9e6, 2)
    return loop_model.LoopModel(0.9e6, 0.015, alpha, rho, 2, **options)


def test_a_tap_one_period_late_is_one_more_cycle_of_latency():
    late = two_cycle_model(dco_taps=[0.0, 1.0])
    alpha, rho = loop_model.gains_for(None, 1.2, 0.9e6, 2)
    three = loop_model.LoopModel(0.9e6, 0.015, alpha, rho, 3)
    assert late.phase_step_response(40, 0.2) == pytest.approx(three.phase_step_response(40, 0.2), abs=1e-12)
    assert late.bandwidth_hz() == pytest.approx(three.bandwidth_hz(), rel=1e-6)
    assert late.lag_cycles() == 1.0


def test_a_wrong_way_start_widens_the_loop():
    prompt = two_cycle_model()
    wrong = two_cycle_model(dco_taps=[-0.12, 0.96, 0.14, 0.02])
    assert wrong.lag_cycles() == pytest.approx(1.3)
    assert wrong.bandwidth_hz() > prompt.bandwidth_hz() + 0.2e6
    assert wrong.peaking_db() > prompt.peaking_db()


@pytest.mark.parametrize("taps", [[0.5, 0.4], [], [1.0, float("nan")], [[1.0]], "one"])
def test_taps_that_do_not_add_up_to_one_fail(taps):
    with pytest.raises(LoopError):
        two_cycle_model(dco_taps=taps)


def test_response_takes_a_reference_at_every_edge():
    model = two_cycle_model()
    reference = np.full(30, 0.2)
    assert model.response(reference) == pytest.approx(model.phase_step_response(30, 0.2))
    errors, phase = model.response(reference, drift_cycles=0.01, with_phase=True)
    assert phase[0] == 0 and phase[1] == pytest.approx(0.01)
    assert errors == pytest.approx(reference - model.detector_gain * phase)
    with pytest.raises(LoopError):
        model.response([])

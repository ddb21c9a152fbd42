import dataclasses
import math

import numpy as np
import pytest

from hull_chime.plant import (CornerParameters, LINEAR_GAIN, Plant, count_from_word, count_word,
                              fine_shape)

F_REF = 100e6


def quiet(parameters, **changes):
    return dataclasses.replace(parameters, tdc_noise_lsb=0.0, **changes)


def locked_plant(parameters, n, band=17, fine=120, start_phase_cycles=0.3):
    plant = Plant(parameters, start_phase_cycles=start_phase_cycles)
    plant.drift_hz = n * F_REF - plant.frequency_hz(band, fine)
    return plant


# DCO curve

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_bands_cover_the_range_and_overlap(corner):
    parameters = CornerParameters.corner(corner)
    plant = Plant(parameters)
    assert plant.frequency_hz(0, 0) == pytest.approx(parameters.f_min_hz)
    assert plant.frequency_hz(31, 255) == pytest.approx(parameters.f_max_hz)
    assert plant.frequency_hz(0, 0) < 2.4e9 and plant.frequency_hz(31, 255) > 3.2e9
    for band in range(31):
        low, high = plant.frequency_hz(band, 0), plant.frequency_hz(band, 255)
        next_low = plant.frequency_hz(band + 1, 0)
        assert (high - next_low) / (high - low) > 0.10
        assert 0.015 < (next_low - low) / low < 0.045


def test_fine_gain_follows_the_nonlinear_curve():
    plant = Plant(CornerParameters.tt())
    low, middle, high = (plant.gain_hz_per_code(17, code) for code in (0, 255 // 2, 255))
    assert high / low == pytest.approx(1.34 / 0.73, rel=1e-9)
    assert middle / low == pytest.approx(1.0 / 0.73, rel=0.01)
    codes = np.arange(256)
    frequencies = np.array([plant.frequency_hz(17, int(code)) for code in codes])
    assert np.all(np.diff(frequencies) > 0)
    secant = (frequencies[200] - frequencies[136]) / 64
    assert secant == pytest.approx(plant.gain_hz_per_code(17, 168), rel=0.01)

    linear = Plant(CornerParameters.tt(fine_gain=LINEAR_GAIN))
    assert linear.gain_hz_per_code(17, 0) == pytest.approx(linear.gain_hz_per_code(17, 255))
    assert fine_shape(LINEAR_GAIN, 51) == pytest.approx(0.2)


def test_gain_at_the_lock_code_matches_the_dco_bench():
    # dco bench, tt: 0.461 MHz per code at the lock point, within the bench's 15 % scatter
    plant = Plant(CornerParameters.tt())
    assert plant.gain_hz_per_code(17, 128) == pytest.approx(0.461e6, rel=0.15)


# phase and count

def test_phase_advances_by_frequency_times_period():
    plant = Plant(CornerParameters.tt(), start_phase_cycles=0.25)
    frequency = plant.frequency_hz(20, 100)
    plant.step(20, 100)
    plant.step(20, 100)
    assert plant.phase_cycles == pytest.approx(0.25 + 2 * frequency * 10e-9, abs=1e-9)


@pytest.mark.parametrize("n", [24, 29, 32])
def test_dco_at_n_times_reference_gives_constant_count_step_and_code(n):
    plant = locked_plant(quiet(CornerParameters.tt()), n)
    results = [plant.step(17, 120) for _ in range(40)]
    counts = [count_from_word(word) for word, _ in results]
    steps = {(b - a) % 64 for a, b in zip(counts, counts[1:])}
    assert steps == {n}
    assert len({code for _, code in results}) == 1


def test_count_word_encodes_two_r_minus_d():
    assert count_word(0) == 0b000000
    assert count_word(1) == 0b000011
    assert count_word(2) == 0b000010
    assert count_word(63) == 0b000001
    for count in range(64):
        word = count_word(count)
        assert (2 * (word >> 1) - (word & 1)) % 64 == count
        assert count_word(count + 64) == word


def test_swapped_d_bit_gives_a_wrong_count():
    plant = locked_plant(quiet(CornerParameters.tt()), 29)
    words = [plant.step(17, 120)[0] for _ in range(8)]
    swapped = [count_from_word(word ^ 1) for word in words]
    steps = [(b - a) % 64 for a, b in zip(swapped, swapped[1:])]
    assert any(step != 29 for step in steps)


def test_count_follows_whole_dco_edges():
    # 29.5 cycles a period: the count steps by 29 and 30 in turn
    plant = Plant(quiet(CornerParameters.tt()), start_phase_cycles=0.1)
    plant.drift_hz = 29.5 * F_REF - plant.frequency_hz(17, 120)
    counts = [count_from_word(plant.step(17, 120)[0]) for _ in range(9)]
    steps = [(b - a) % 64 for a, b in zip(counts, counts[1:])]
    assert sorted(set(steps)) == [29, 30]
    assert sum(steps) == pytest.approx(29.5 * 8, abs=1)


# pulse gate and TDC

def test_pulse_lies_within_blanking_and_one_period():
    parameters = CornerParameters.tt()
    plant = Plant(parameters)
    frequency = plant.frequency_hz(10, 50)
    for phase in np.linspace(0, 3, 61):
        plant.phase_cycles = float(phase)
        pulse, _ = plant.pulse_s(frequency)
        assert parameters.blanking_s < pulse <= parameters.blanking_s + 1 / frequency + 1e-18


def test_tdc_code_from_a_known_pulse():
    parameters = quiet(CornerParameters.tt())
    plant = Plant(parameters)
    step = parameters.tdc_step_s
    pulse = parameters.tdc_zero_s + 40.25 * step
    assert plant.tdc_code(pulse) == math.floor(40.25 - 10.1)
    assert plant.tdc_code(pulse + 0.5 * step) == 30
    assert plant.tdc_code(pulse + 1.0 * step) == 31
    assert plant.tdc_code(pulse + 2.0 * step) == 32
    assert plant.tdc_code(pulse - 1.0 * step) == 29


def test_later_dco_edge_raises_the_code_by_the_expected_amount():
    parameters = quiet(CornerParameters.tt())
    plant = locked_plant(parameters, 32, start_phase_cycles=0.0)
    frequency = 32 * F_REF
    plant.phase_cycles = -parameters.blanking_s * frequency + 0.5
    _, first = plant.observe(frequency)
    # a DCO that is half a TDC step late lengthens PULSE by half a step
    half_step = 0.5 * parameters.tdc_step_s * frequency
    plant.phase_cycles -= half_step
    _, second = plant.observe(frequency)
    plant.phase_cycles -= half_step
    _, third = plant.observe(frequency)
    exact = (0.5 / frequency + parameters.blanking_s - parameters.tdc_zero_s) / parameters.tdc_step_s
    assert first == math.floor(exact + parameters.tdc_offset_lsb)
    assert second == math.floor(exact + 0.5 + parameters.tdc_offset_lsb)
    assert third == first + 1


def test_codes_clamp_at_both_ends():
    parameters = quiet(CornerParameters.tt())
    plant = Plant(parameters)
    assert plant.tdc_code(parameters.tdc_zero_s - 50 * parameters.tdc_step_s) == 0
    assert plant.tdc_code(parameters.tdc_zero_s + 500 * parameters.tdc_step_s) == 127


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_codes_stay_inside_the_range_from_2_4_to_3_2_ghz(corner):
    parameters = quiet(CornerParameters.corner(corner))
    plant = Plant(parameters)
    for frequency in (2.4e9, 3.2e9):
        for phase in np.linspace(0, 1, 41):
            plant.phase_cycles = float(phase)
            _, code = plant.observe(frequency)
            assert 0 < code < 127


def test_noise_is_seeded_and_sized():
    parameters = CornerParameters.tt()
    # 0.1 LSB above a code boundary, where a noise of 0.1 LSB rms reads low one time in six
    pulse = parameters.tdc_zero_s + (40.1 - parameters.tdc_offset_lsb) * parameters.tdc_step_s

    def codes(seed):
        plant = Plant(parameters, seed=seed)
        return [plant.tdc_code(pulse) for _ in range(2000)]

    assert codes(3) == codes(3)
    assert codes(3) != codes(4)
    low = codes(5).count(39) / 2000
    assert 0.12 < low < 0.21
    assert set(codes(5)) <= {39, 40, 41}


# refused input

@pytest.mark.parametrize("changes", [
    {"f_min_hz": 5e9},
    {"f_max_hz": float("nan")},
    {"fine_range_steps": 0.9},
    {"fine_gain": (1.0, 1.0)},
    {"fine_gain": (1.0, -0.2, 1.0)},
    {"fine_gain": (8.0, 0.3, 1.0)},
    {"tdc_step_s": -5e-12},
    {"tdc_step_s": 5.0},
    {"tdc_noise_lsb": -0.1},
    {"tdc_offset_lsb": "a lot"},
    {"blanking_s": 0.0},
    {"name": ""},
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        dataclasses.replace(CornerParameters.tt(), **changes)


def test_unknown_corner_and_bad_codes_fail():
    with pytest.raises(ValueError):
        CornerParameters.corner("nokit")
    plant = Plant(CornerParameters.tt())
    for band, fine in [(32, 0), (-1, 0), (0, 256), (0, 1.5), (0, None), (True, 3)]:
        with pytest.raises(ValueError):
            plant.step(band, fine)
    with pytest.raises(ValueError):
        Plant({"name": "tt"})
    with pytest.raises(ValueError):
        Plant(CornerParameters.tt(), start_phase_cycles=float("inf"))


# measured DCO

def test_measured_dco_reproduces_the_dco_bench():
    parameters = CornerParameters.tt_measured()
    plant = Plant(parameters)
    assert plant.frequency_hz(0, 0) == pytest.approx(1.8310e9)
    assert plant.frequency_hz(17, 255) == pytest.approx(3.2611e9)
    assert plant.frequency_hz(31, 255) == pytest.approx(4.2268e9)
    # secants over the four stretches of band 17, MHz per code
    ends = [0, 64, 128, 192, 255]
    measured = [0.4638, 0.4612, 0.4597, 0.4122]
    for (low, high), kdco in zip(zip(ends, ends[1:]), measured):
        secant = (plant.frequency_hz(17, high) - plant.frequency_hz(17, low)) / (high - low)
        assert secant == pytest.approx(kdco * 1e6, rel=0.01)
    assert plant.gain_hz_per_code(17, 230) == pytest.approx(0.4122e6, rel=0.01)
    assert plant.gain_hz_per_code(17, 10) == pytest.approx(0.4638e6, rel=0.01)


def test_measured_dco_covers_the_range_with_overlap():
    plant = Plant(CornerParameters.tt_measured())
    for band in range(31):
        high = plant.frequency_hz(band, 255)
        next_low = plant.frequency_hz(band + 1, 0)
        assert (high - next_low) / (high - plant.frequency_hz(band, 0)) > 0.10
    frequencies = [plant.frequency_hz(17, code) for code in range(256)]
    assert all(b > a for a, b in zip(frequencies, frequencies[1:]))


@pytest.mark.parametrize("changes", [
    {"band_table": CornerParameters.tt_measured().band_table[:31]},
    {"band_table": ((2.0e9, 1.9e9),) + CornerParameters.tt_measured().band_table[1:]},
    {"band_table": CornerParameters.tt_measured().band_table[:5] + ((2.5e9, 2.6e9),)
     + CornerParameters.tt_measured().band_table[6:]},
    {"band_table": ((1.8e9,),) + CornerParameters.tt_measured().band_table[1:]},
    {"fine_segments": (0.46, -0.1, 0.46)},
    {"fine_segments": (0.46, float("nan"))},
])
def test_garbled_measured_dco_fails(changes):
    with pytest.raises(ValueError):
        dataclasses.replace(CornerParameters.tt_measured(), **changes)


# count limit of the converter

def test_count_stops_above_the_limit_and_resumes_below_it():
    parameters = quiet(CornerParameters.slow_cold())
    plant = Plant(parameters, start_phase_cycles=0.3)
    fast_band, slow_band = 29, 17
    assert plant.frequency_hz(fast_band, 128) > parameters.count_limit_hz > plant.frequency_hz(slow_band, 128)

    before = plant.step(slow_band, 128)
    held = [plant.step(fast_band, 128) for _ in range(3)]
    assert held == [before] * 3
    assert plant.last_pulse_s is None

    # Back below the limit, the count goes on from where it stopped, not from the DCO's phase.
    phase_before = plant.phase_cycles
    word, _ = plant.step(slow_band, 128)
    edges = math.floor(plant.phase_cycles) - math.floor(phase_before)
    step = (count_from_word(word) - count_from_word(before[0])) % 64
    assert step in (edges, edges + 1) and step < 40
    assert plant.lost_edges > 3 * 40


def test_no_limit_counts_every_edge():
    parameters = quiet(CornerParameters.slow_cold(), count_limit_hz=None)
    plant = locked_plant(parameters, 43, band=29, fine=128)
    counts = [count_from_word(plant.step(29, 128)[0]) for _ in range(6)]
    assert {(b - a) % 64 for a, b in zip(counts, counts[1:])} == {43}
    assert plant.lost_edges == 0


@pytest.mark.parametrize("limit", [-1.0, 1.0e9, float("nan"), "fast"])
def test_garbled_count_limit_fails(limit):
    with pytest.raises(ValueError):
        dataclasses.replace(CornerParameters.slow_cold(), count_limit_hz=limit)


def test_slow_cold_bands_are_the_dco_bench_figures():
    plant = Plant(CornerParameters.slow_cold())
    assert plant.frequency_hz(0, 0) == pytest.approx(1.2821e9)
    assert plant.frequency_hz(24, 255) == pytest.approx(3.9500e9)
    assert plant.frequency_hz(31, 255) == pytest.approx(4.5410e9)

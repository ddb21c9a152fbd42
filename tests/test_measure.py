import math
from pathlib import Path

import numpy as np
import pytest

from hull_chime import bench_loop, measure

CASES = Path(__file__).parent / "cases"
F_REF = 100e6


def edge_train(n, cycles, frequency_error=0.0, offset=0.2e-9, jitter=None):
    period = 1 / (n * F_REF) * (1 + frequency_error)
    dco = offset + np.arange(n * (cycles + 2)) * period
    if jitter is not None:
        dco = dco + jitter(dco)
    ref = np.arange(cycles + 1) / F_REF
    return dco, ref


# crossings

def test_rising_and_falling_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(measure.rising_edges(t, v, 0.25), [0.25])
    assert np.allclose(measure.falling_edges(t, v, 0.25), [2.75])


def test_edges_refuse_garbled_input():
    with pytest.raises(ValueError):
        measure.rising_edges([], [], 0.6)
    with pytest.raises(ValueError):
        measure.rising_edges([0, 1, 2], [0, float("nan"), 1], 0.6)
    with pytest.raises(ValueError):
        measure.rising_edges([0, 2, 1], [0, 1, 0], 0.6)
    with pytest.raises(ValueError):
        measure.rising_edges([0, 1, 2], [0, 1], 0.6)
    with pytest.raises(ValueError):
        measure.rising_edges([0, 1], ["a", "b"], 0.6)


# wrdata files

@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_single.txt"])
def test_wrdata_layouts_give_the_same_edges(name):
    waves = measure.read_wrdata(CASES / name, ["v(ckv)", "v(ref)"])
    assert list(waves) == ["time", "v(ckv)", "v(ref)"]
    ckv = measure.rising_edges(waves["time"], waves["v(ckv)"], 0.6)
    ref = measure.rising_edges(waves["time"], waves["v(ref)"], 0.6)
    assert np.allclose(ckv, 0.11e-9 + np.arange(20) * 1e-9, atol=1e-13)
    assert np.allclose(ref, [0.31e-9, 10.31e-9], atol=1e-13)
    fall = measure.falling_edges(waves["time"], waves["v(ckv)"], 0.6)
    assert np.isclose(fall[0], 0.61e-9, atol=1e-13)


def test_wrdata_truncated_file_fails(tmp_path):
    text = (CASES / "wrdata_single.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) // 2 + 20])
    with pytest.raises(ValueError, match="fields"):
        measure.read_wrdata(cut, ["v(ckv)", "v(ref)"])


def test_wrdata_refuses_wrong_names_and_garble(tmp_path):
    with pytest.raises(ValueError, match="do not match"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(ref)", "v(ckv)"])
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-9 nan 2\n2e-9 1 2\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(garbled, ["a", "b"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(ValueError, match="backwards"):
        measure.read_wrdata(backwards, ["a"])


def test_wrdata_drops_repeated_time_rows(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(a)\n0 0\n1e-9 0.2\n1e-9 0.4\n2e-9 1\n")
    waves = measure.read_wrdata(path)
    assert np.array_equal(waves["v(a)"], [0, 0.4, 1])


# lock error

def test_lock_error_ignores_a_fixed_phase():
    for offset in (0.05e-9, 0.2e-9):
        dco, ref = edge_train(32, 40, offset=offset)
        assert measure.lock_error_ps(dco, ref, 32) < 1e-3


def test_lock_error_catches_a_frequency_error_of_one_in_ten_thousand():
    # every N-th edge drifts 1 ps a reference cycle, about 9.2 ps rms over 32 cycles
    dco, ref = edge_train(32, 40, frequency_error=1e-4)
    drift = np.arange(32) * 1e-8 * 1e-4
    expected = np.std(drift) * 1e12
    assert measure.lock_error_ps(dco, ref, 32) == pytest.approx(expected, rel=1e-3)
    assert 9.0 < expected < 9.5


def test_lock_error_of_a_known_wander():
    # a 10 ps sinusoid over whole windows has an rms of 10 / sqrt(2) ps
    wander = lambda t: 10e-12 * np.sin(2 * np.pi * 25e6 * t)
    dco, ref = edge_train(24, 40, jitter=wander, offset=0)
    assert measure.lock_error_ps(dco, ref, 24) == pytest.approx(10 / math.sqrt(2), rel=0.02)


def test_lock_error_uses_the_last_cycles_and_a_slip_shows():
    dco, ref = edge_train(32, 40)
    slipped = np.delete(dco, 32 * 30)
    assert measure.lock_error_ps(slipped, ref, 32) > 50
    early_slip = np.delete(dco, 32 * 2 + 5)
    assert measure.lock_error_ps(early_slip, ref, 32) < 1e-3


def test_lock_error_refuses_short_or_bad_input():
    dco, ref = edge_train(32, 10)
    with pytest.raises(ValueError, match="REF edges"):
        measure.lock_error_ps(dco, ref, 32)
    dco, ref = edge_train(32, 40)
    with pytest.raises(ValueError):
        measure.lock_error_ps(dco, ref, 0)
    with pytest.raises(ValueError):
        measure.lock_error_ps(dco, ref, 31.5)
    with pytest.raises(ValueError):
        measure.lock_error_ps(dco[::-1], ref, 32)


# counts and codes

def test_count_error_counts_wrong_steps():
    good = (np.arange(10) * 28) % 64
    assert measure.count_error(good, 28) == 0
    bad = good.copy()
    bad[4] = (bad[4] + 1) % 64
    assert measure.count_error(bad, 28) == 2
    assert measure.count_error(good, 27) == 9


def test_count_error_refuses_garble():
    for counts in ([5], [1, 64], [1.5, 3], [1, float("nan")], []):
        with pytest.raises(ValueError):
            measure.count_error(counts, 28)


def test_count_from_bits_is_twice_ripple_less_div2():
    # D = 1, R = 0b00101 = 5 gives 2 * 5 - 1 = 9; D = 1, R = 0 wraps to 63
    bits = np.array([[1, 1, 0, 1, 0, 0], [0, 1, 0, 1, 0, 0], [1, 0, 0, 0, 0, 0]])
    assert list(measure.count_from_bits(bits)) == [9, 10, 63]
    with pytest.raises(ValueError):
        measure.count_from_bits([[1, 0, 0, 0, 0]])
    with pytest.raises(ValueError):
        measure.count_from_bits([[1, 0, 0, 0, 0, 2]])


def test_code_and_threshold():
    bits = measure.bits_from_voltages([[1.2, 0.1, 0.59, 0.61]], 0.6)
    assert list(bits[0]) == [1, 0, 0, 1]
    assert list(measure.code_from_bits(bits)) == [9]


# correction sign

def test_correction_sign_both_ways():
    assert measure.correction_sign(0.2, 100, [101, 102, 101]) == 1
    assert measure.correction_sign(0.2, 100, [99, 98, 99]) == 0
    assert measure.correction_sign(-0.2, 100, [99, 98, 99]) == 1
    assert measure.correction_sign(-0.2, 100, [101, 102]) == 0
    assert measure.correction_sign(0.2, 100, [99, 98], fine_gain_sign=-1) == 1
    assert measure.correction_sign(0.2, 100, [100, 100]) == 0


def test_correction_sign_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.correction_sign(0, 100, [101])
    with pytest.raises(ValueError):
        measure.correction_sign(0.2, 100, [])
    with pytest.raises(ValueError):
        measure.correction_sign(0.2, float("nan"), [101])
    with pytest.raises(ValueError):
        measure.correction_sign(0.2, 100, [101], fine_gain_sign=0)


# spur

def modulated(n, cycles, tones):
    period = 1 / (n * F_REF)
    ideal = 3e-9 + np.arange(n * cycles + 1) * period
    phase = sum(theta * np.sin(2 * np.pi * k * F_REF * ideal + 0.4) for k, theta in tones)
    return ideal + phase / (2 * np.pi) * period


def test_spur_of_a_known_modulation():
    assert measure.spur_dbc(modulated(32, 10, [(1, 0.02)]), F_REF) == pytest.approx(-40, abs=0.05)
    assert measure.spur_dbc(modulated(24, 10, [(3, 0.002)]), F_REF) == pytest.approx(-60, abs=0.05)


def test_spur_picks_the_largest_in_either_order():
    first = measure.spur_dbc(modulated(32, 10, [(1, 0.02), (2, 0.01)]), F_REF)
    second = measure.spur_dbc(modulated(32, 10, [(1, 0.01), (2, 0.02)]), F_REF)
    assert first == pytest.approx(-40, abs=0.05)
    assert second == pytest.approx(-40, abs=0.05)
    quiet = measure.spur_dbc(modulated(32, 10, [(1, 0.01), (2, 0.005)]), F_REF)
    assert quiet == pytest.approx(-46.02, abs=0.05)


def test_spur_ignores_a_frequency_offset_and_a_clean_train_is_low():
    edges = 1e-9 + np.arange(321) / (32 * F_REF) * (1 + 1e-3)
    assert measure.spur_dbc(edges, F_REF) < -150


def test_spur_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.spur_dbc(np.arange(5) * 1e-10, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(np.arange(100) * 1e-12, F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(modulated(32, 10, []), 0)


# power

def test_power_of_two_supplies_with_ngspice_signs():
    t = np.linspace(0, 10e-9, 101)
    vdd_current = -2e-3 * np.ones_like(t)
    vcml_current = -1e-3 * (1 + np.sin(2 * np.pi * 1e9 * t))
    power = measure.power_mw(t, [vdd_current, vcml_current], [1.2, 1.8])
    assert power == pytest.approx(2.4 + 1.8, rel=1e-3)
    window = measure.power_mw(t, [vdd_current], [np.full_like(t, 1.2)], 2e-9, 4e-9)
    assert window == pytest.approx(2.4, rel=1e-9)


def test_power_refuses_the_wrong_sign_and_garble():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="absorbs"):
        measure.power_mw(t, [np.full_like(t, -1e-3), np.full_like(t, 2e-3)], [1.2, 1.8])
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.full_like(t, -1e-3)], [1.2, 1.8])
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.full(5, -1e-3)], [1.2])
    with pytest.raises(ValueError):
        measure.power_mw(t, [np.full_like(t, -1e-3)], [1.2], 0.5e-9, 2e-9)


# settings

def test_read_settings(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("* made by the deck\ndivide_ratio = 32\nimposed_phase_cycles = -0.2\n")
    assert measure.read_settings(path, ["divide_ratio", "imposed_phase_cycles"]) == {
        "divide_ratio": 32.0, "imposed_phase_cycles": -0.2}
    with pytest.raises(ValueError, match="missing"):
        measure.read_settings(path, ["fine_gain_sign"])
    path.write_text("divide_ratio 32\n")
    with pytest.raises(ValueError):
        measure.read_settings(path, ["divide_ratio"])


# post scripts

def write_columns(path, names, time, columns):
    lines = [" ".join(["time"] + names)]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def square(time, edges, period, high, vdd=1.2, rise=20e-12):
    phase = np.mod(time - edges, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high) / rise, 0, 1)
    return vdd * (up - down)


def test_bench_loop_reads_its_files(tmp_path):
    n = 32
    time = np.arange(0, 400e-9, 5e-12)
    ckv = square(time, 0.2e-9, 1 / (n * F_REF) * (1 + 1e-4), 0.5 / (n * F_REF))
    ref = square(time, 0.0, 1 / F_REF, 0.5 / F_REF)
    write_columns(tmp_path / "loop_edges.txt", ["v(ckv)", "v(ref)"], time, [ckv, ref])
    (tmp_path / "loop_setup.txt").write_text("divide_ratio = 32\n")
    dco, ref, divide_ratio = bench_loop.transistor_edges(tmp_path)
    assert divide_ratio == 32
    assert 9.0 < measure.lock_error_ps(dco, ref, divide_ratio) < 9.5

    (tmp_path / "loop_setup.txt").unlink()
    with pytest.raises(ValueError, match="loop_setup.txt"):
        bench_loop.transistor_edges(tmp_path)

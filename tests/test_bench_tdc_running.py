import numpy as np
import pytest

from hull_chime import bench_tdc_running as running

STEP = 5.1e-12
SHORTEST = 95e-12


def linear(step=STEP, shortest=SHORTEST, first_code=18, slip=4.5e-12, span=520e-12):
    """A sweep of a linear TDC, one point every slip from the shortest pulse."""
    intervals = shortest + np.arange(0, span, slip)
    codes = np.clip(first_code + np.floor((intervals - shortest) / step), 0, 127).astype(int)
    return intervals, codes


# low end

def test_a_transfer_that_never_falls_has_no_excess():
    intervals, codes = linear()
    assert running.low_end_excess(intervals, codes) == 0


def test_a_runt_that_reads_high_gives_its_excess_in_either_order():
    intervals, codes = linear()
    codes = codes.copy()
    codes[0] = 35                      # the shortest pulse reads 17 codes over the lowest code above it
    assert running.low_end_excess(intervals, codes) == 35 - 18
    assert running.low_end_excess(intervals[::-1], codes[::-1]) == 35 - 18


def test_garbled_low_end_input_fails():
    with pytest.raises(running.RunningError):
        running.low_end_excess([1e-12, 2e-12], [3])
    with pytest.raises(running.RunningError):
        running.low_end_excess([1e-12], [3])


# LMS and bandwidth

def test_a_linear_transfer_trims_to_its_step_at_every_divide_ratio():
    figures = running.analyse_transfer(*linear())
    for n in running.DIVIDE_RATIOS:
        assert figures[f"g_reference_ps_n{n}"] == pytest.approx(STEP * 1e12, rel=0.01)
        assert abs(figures[f"lms_error_pct_n{n}"]) < 1.0
        assert figures[f"lock_step_ps_n{n}"] == pytest.approx(STEP * 1e12, rel=0.03)
        assert 1.6 < figures[f"bandwidth_mhz_n{n}"] < 2.4
        assert figures[f"peaking_db_n{n}"] < 1.5
    assert figures["lms_error_max_pct"] < 1.0
    assert figures["low_end_excess_lsb"] == 0
    assert figures["shortest_ps"] == pytest.approx(SHORTEST * 1e12)


def test_a_step_a_quarter_longer_is_learnt_a_quarter_longer():
    one = running.analyse_transfer(*linear())
    longer = running.analyse_transfer(*linear(step=1.25 * STEP, first_code=12))
    for n in running.DIVIDE_RATIOS:
        assert longer[f"g_learnt_ps_n{n}"] == pytest.approx(1.25 * one[f"g_learnt_ps_n{n}"], rel=0.02)


def test_a_runt_at_the_shortest_pulses_pulls_the_trim_off_the_step():
    intervals, codes = linear()
    codes = codes.copy()
    codes[:5] = [40, 34, 30, 26, 24]   # the shortest 20 ps read high, as a runt does
    figures = running.analyse_transfer(intervals, codes)
    assert figures["lms_error_max_pct"] > 2.0
    assert figures["low_end_excess_lsb"] == 40 - 22


def test_a_steep_low_end_under_the_lock_point_raises_the_bandwidth():
    intervals = SHORTEST + np.arange(0, 520e-12, 4.5e-12)
    # 4.0 ps a code for the first 150 ps, then 5.1 ps
    knee = SHORTEST + 150e-12
    codes = np.where(intervals < knee, 18 + (intervals - SHORTEST) / 4.0e-12,
                     18 + 150 / 4.0 + (intervals - knee) / STEP)
    steep = running.analyse_transfer(intervals, np.floor(codes).astype(int))
    flat = running.analyse_transfer(*linear())
    # at N = 32 the loop locks near 200 ps, inside the steep part
    assert steep["lock_step_ps_n32"] < 4.5
    assert steep["bandwidth_mhz_n32"] > 1.05 * flat["bandwidth_mhz_n32"]


def test_the_worst_error_and_the_band_of_bandwidths_are_picked_in_either_order(monkeypatch):
    for errors in ((1.0, -3.0, 2.0), (2.0, -3.0, 1.0)):
        table = dict(zip(running.DIVIDE_RATIOS, errors))
        bandwidths = dict(zip(running.DIVIDE_RATIOS, (2.3, 1.7, 2.0) if errors[0] == 1.0 else (2.0, 1.7, 2.3)))
        monkeypatch.setattr(running, "lms_at", lambda transfer, n, t=table: (5e-12 * (1 + t[n] / 100), 5e-12))
        monkeypatch.setattr(running, "bandwidth_at",
                            lambda i, c, g, n, b=bandwidths: (200e-12, 5e-12, b[n], b[n] - 1.0))
        figures = running.analyse_transfer(*linear())
        assert figures["lms_error_max_pct"] == pytest.approx(3.0)
        assert figures["bandwidth_min_mhz"] == pytest.approx(1.7)
        assert figures["bandwidth_max_mhz"] == pytest.approx(2.3)
        assert figures["peaking_max_db"] == pytest.approx(1.3)


def test_too_few_points_fail():
    intervals, codes = linear()
    with pytest.raises(running.RunningError):
        running.analyse_transfer(intervals[:5], codes[:5])


def test_a_sweep_shorter_than_one_period_at_24_fails():
    intervals, codes = linear(span=300e-12)
    with pytest.raises(running.RunningError):
        running.analyse_transfer(intervals, codes)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(running.RunningError):
        running.read_run(tmp_path)
    (tmp_path / "tdc_setup.txt").write_text("settle_cycles = 10\nvdd_v = 1.2\n")
    (tmp_path / "tdc_codes.txt").write_text("time v(ref)\n0 0\n1e-9 1.2\n")
    with pytest.raises(running.RunningError):
        running.read_run(tmp_path)


def test_main_fails_on_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert running.main() == 1
    assert "bench_tdc_running" in capsys.readouterr().err


def test_the_lock_point_and_its_step_on_a_line_with_a_dip():
    intervals, codes = linear()
    codes = codes.copy()
    codes[30] -= 1                     # one point a code low does not stop the fit
    lock_s, step = running.lock_point(intervals, codes, 40.0, 1 / 3.2e9)
    assert step == pytest.approx(STEP, rel=0.03)
    assert lock_s == pytest.approx(SHORTEST + (40 - 18 + 0.5) * STEP, abs=3e-12)


def test_a_lock_code_outside_the_sweep_fails():
    intervals, codes = linear()
    with pytest.raises(running.RunningError):
        running.lock_point(intervals, codes, 300.0, 1 / 3.2e9)

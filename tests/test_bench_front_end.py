import numpy as np
import pytest

from hull_chime import bench_front_end

VDD = 1.2
LSB = 3e-3
STEP = 5e-12


def transfer(intervals, start=120e-12, stop=780e-12):
    """Top-plate difference of an ideal pump that starts and saturates at the given intervals."""
    clipped = np.clip(intervals, start, stop)
    return (clipped - start) / STEP * LSB - 0.2


# linear range

def test_linear_part_of_a_clipped_line_is_its_range():
    intervals = np.linspace(100e-12, 900e-12, 41)
    span, slope, first, last = bench_front_end.linear_range(intervals, transfer(intervals), LSB)
    assert span == pytest.approx(660e-12, abs=25e-12)
    assert slope * STEP == pytest.approx(LSB, rel=0.01)


def test_a_bend_cuts_the_range_on_the_longer_side_in_either_order():
    intervals = np.linspace(100e-12, 900e-12, 41)
    for bend, expected in ((300e-12, 600e-12), (700e-12, 600e-12)):
        levels = transfer(intervals, start=0.0, stop=1e-9)
        levels = levels + np.where(intervals > bend, (intervals - bend) / STEP * LSB * 0.1, 0.0)
        span = bench_front_end.linear_range(intervals, levels, LSB)[0]
        assert span == pytest.approx(expected, abs=45e-12)


def test_half_lsb_tolerance_is_tight_enough_to_see_a_doubled_error():
    intervals = np.linspace(100e-12, 900e-12, 41)
    wobble = np.where(np.arange(41) % 2, 1.0, -1.0)
    quiet = transfer(intervals, 0.0, 1e-9) + 0.2 * LSB * wobble
    loud = transfer(intervals, 0.0, 1e-9) + 0.6 * LSB * wobble
    assert bench_front_end.linear_range(intervals, quiet, LSB)[0] == pytest.approx(800e-12)
    with pytest.raises(bench_front_end.FrontEndError):
        bench_front_end.linear_range(intervals, loud, LSB)


def test_falling_or_garbled_transfer_is_refused():
    intervals = np.linspace(100e-12, 900e-12, 41)
    with pytest.raises(bench_front_end.FrontEndError):
        bench_front_end.linear_range(intervals, -transfer(intervals, 0.0, 1e-9), LSB)
    levels = transfer(intervals)
    levels[5] = np.nan
    with pytest.raises(bench_front_end.FrontEndError):
        bench_front_end.linear_range(intervals, levels, LSB)
    with pytest.raises(bench_front_end.FrontEndError):
        bench_front_end.linear_range(intervals[:-1], transfer(intervals), LSB)


def test_lsb_is_the_median_and_refuses_bad_steps():
    assert bench_front_end.lsb_volts([3.0e-3, 3.1e-3, 2.9e-3]) == pytest.approx(3.0e-3)
    for steps in ([], [-3e-3, -3e-3], [3e-3, 3e-3, 6e-3], [3e-3, np.nan]):
        with pytest.raises(bench_front_end.FrontEndError):
            bench_front_end.lsb_volts(steps)


# waveforms and files

def ramps(t, edges):
    """Piecewise-linear logic level with 20 ps edges, from (time, level) steps."""
    corners = [(0.0, 0.0)]
    for time, level in edges:
        corners += [(time - 10e-12, corners[-1][1]), (time + 10e-12, level * VDD)]
    return np.interp(t, [time for time, _ in corners], [level for _, level in corners])


def write_run(folder, intervals, settle=2, blank_below=0.0, lsb=LSB, drop=None):
    """Signals of the bench, the difference carried on TOPP."""
    cycles = settle + len(intervals)
    t = np.arange(0, (cycles + 1) * bench_front_end.PERIOD_S + 1e-9, 20e-12)
    ref, ckv, pulse = [], [], []
    topp = np.full_like(t, 0.6)
    for c in range(cycles):
        start = (c + 1) * bench_front_end.PERIOD_S
        width = intervals[c - settle] if c >= settle else 300e-12
        ref += [(start, 1), (start + 5e-9, 0)]
        ckv += [(start + width, 1), (start + width + 280e-12, 0)]
        end = start + (5e-9 if width < blank_below else width + 90e-12)
        pulse += [(start + 60e-12, 1), (end, 0)]
        level = 0.6 + (transfer(np.array([width]))[0] if width >= blank_below else -0.2)
        topp[(t >= end) & (t < start + 3e-9)] = level
        topp[(t >= start + 3e-9) & (t < start + 5.5e-9)] = level + lsb
    columns = {"v(ref)": ramps(t, ref), "v(ckv)": ramps(t, ckv), "v(xfe.pulse)": ramps(t, pulse),
               "v(done)": np.zeros_like(t), "v(topp)": topp, "v(topn)": np.full_like(t, 0.6),
               "v(vb_pump)": np.full_like(t, 0.55)}
    names = [name for name in bench_front_end.NAMES if name != drop]
    data = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(folder / bench_front_end.DATA_FILE, data, fmt="%.9e",
               header=" ".join(["time"] + names), comments="")
    (folder / bench_front_end.SETUP_FILE).write_text(f"settle_cycles = {settle}\nvdd_v = {VDD}\n")


def test_analyse_recovers_range_lsb_and_step(tmp_path):
    intervals = np.linspace(60e-12, 900e-12, 43)
    write_run(tmp_path, intervals, blank_below=90e-12)
    figures = bench_front_end.analyse(tmp_path)
    assert figures["blanked"] == 2
    assert figures["points"] == 41
    assert figures["lsb_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["step_ps"] == pytest.approx(5.0, rel=0.02)
    assert figures["range_ps"] == pytest.approx(660, abs=25)


def test_analyse_step_follows_a_halved_lsb(tmp_path):
    intervals = np.linspace(100e-12, 900e-12, 41)
    write_run(tmp_path, intervals, lsb=LSB / 2)
    assert bench_front_end.analyse(tmp_path)["step_ps"] == pytest.approx(2.5, rel=0.02)


def test_analyse_refuses_missing_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_front_end.main() == 1
    intervals = np.linspace(100e-12, 900e-12, 41)
    write_run(tmp_path, intervals, drop="v(topn)")
    with pytest.raises(bench_front_end.FrontEndError):
        bench_front_end.analyse(tmp_path)
    write_run(tmp_path, intervals)
    assert bench_front_end.main() == 0
    assert "range_ps = " in capsys.readouterr().out
    (tmp_path / bench_front_end.SETUP_FILE).write_text("vdd_v = 1.2\n")
    assert bench_front_end.main() == 1


def test_analyse_refuses_a_short_run(tmp_path):
    write_run(tmp_path, np.linspace(100e-12, 900e-12, 5))
    with pytest.raises(bench_front_end.FrontEndError):
        bench_front_end.analyse(tmp_path)

import numpy as np
import pytest

from hull_chime import bench_capture

VDD = 1.2
STEP = 5e-12
REF_PERIOD = 10e-9
REF_START = 2e-9
CKV_PERIOD = 1 / 2.41e9


def record(cycles=6, ckv_period=CKV_PERIOD, skip_from=None, swap_in=None, settle=200e-12):
    """Synthetic capture waveforms with the count a gate should capture.

    PULSE ends 80 ps after the first CKV rising edge that comes 60 ps or more after
    REF rises, and the count read in each cycle is the number of CKV rising edges up
    to that one. The count bits change settle after PULSE falls. skip_from makes the
    count one short from that cycle on (a missed edge). swap_in puts PULSE's falling
    edge before its rising edge in that cycle.
    """
    t = np.arange(0, REF_START + cycles * REF_PERIOD + 2e-9, STEP)
    ref_rise = REF_START + REF_PERIOD * np.arange(cycles)
    ref_fall = ref_rise + REF_PERIOD / 2
    ckv_rise = np.arange(0.1e-9, t[-1], ckv_period)

    def level(starts, stops):
        high = np.zeros_like(t)
        for start, stop in zip(starts, stops):
            high[(t >= start) & (t < stop)] = VDD
        return high

    ref = level(ref_rise, ref_fall)
    ckv = level(ckv_rise, ckv_rise + ckv_period / 2)
    gated = np.array([ckv_rise[ckv_rise >= start + 60e-12][0] for start in ref_rise])
    pulse_rise = ref_rise + 50e-12
    pulse_fall = gated + 80e-12
    pulse = level(pulse_rise, pulse_fall)
    if swap_in is not None:
        k = swap_in
        pulse[(t >= ref_rise[k] - 1e-9) & (t < ref_fall[k] + 1e-9)] = VDD
        pulse[(t >= ref_rise[k] + 100e-12) & (t < ref_rise[k] + 300e-12)] = 0
    conv = level(pulse_fall + 100e-12, ref_fall + 100e-12)
    rst = level(np.append(0, ref_fall + 0.5e-9), np.append(ref_rise, t[-1] + 1) + 50e-12)

    counts = np.array([np.count_nonzero(ckv_rise <= edge) for edge in gated])
    if skip_from is not None:
        counts[skip_from:] -= 1
    counts %= 64
    bits = np.zeros((t.size, 6))
    for k, count in enumerate(counts):
        odd = count % 2
        ripple = ((count + odd) // 2) % 32
        word = [odd] + [(ripple >> b) & 1 for b in range(5)]
        bits[t >= pulse_fall[k] + settle] = np.array(word) * VDD
    return t, ref, ckv, pulse, conv, rst, bits


def write(path, columns):
    t, ref, ckv, pulse, conv, rst, bits = columns
    data = np.column_stack([t, ref, ckv, pulse, conv, rst, bits])
    header = " ".join(["time"] + bench_capture.NAMES)
    np.savetxt(path, data, fmt="%.9e", header=header, comments="")


# count check

def test_count_that_follows_the_ckv_edges_gives_no_error():
    rows = bench_capture.cycles(*record())
    assert bench_capture.count_errors(rows["count"], rows["edges"]) == 0
    assert set(rows["edges"]) <= {24, 25}


def test_one_skipped_edge_gives_one_error():
    rows = bench_capture.cycles(*record(skip_from=3))
    assert bench_capture.count_errors(rows["count"], rows["edges"]) == 1


def test_count_wraps_modulo_64():
    counts = np.array([60, 20, 44])
    edges = np.array([24, 24])
    assert bench_capture.count_errors(counts, edges) == 0
    assert bench_capture.count_errors(counts, edges + 64) == 0
    assert bench_capture.count_errors(counts, edges + 1) == 2


def test_swapped_pulse_edges_are_refused():
    with pytest.raises(bench_capture.CaptureError, match="before it rises"):
        bench_capture.cycles(*record(swap_in=2))


def test_half_level_count_bit_is_refused():
    t, ref, ckv, pulse, conv, rst, bits = record()
    bits[:, 4] = VDD / 2
    with pytest.raises(bench_capture.CaptureError, match="neither 0 nor 1"):
        bench_capture.cycles(t, ref, ckv, pulse, conv, rst, bits)


def test_count_hold_after_the_sampling_edge():
    t, ref, ckv, pulse, conv, rst, bits = record()
    rows = bench_capture.cycles(t, ref, ckv, pulse, conv, rst, bits)
    # the next count appears 200 ps after the next PULSE falls
    expected = (rows["pulse_fall"][1:] + 200e-12 - rows["sample"][:-1]).min()
    assert np.nanmin(rows["hold"]) == pytest.approx(expected, abs=2 * STEP)
    assert 250e-12 < expected < 800e-12


def test_count_that_moves_just_after_the_sampling_edge_shows_a_short_hold():
    t, ref, ckv, pulse, conv, rst, bits = record()
    for start in bench_capture.measure.rising_edges(t, ref, VDD / 2)[1:]:
        window = (t >= start + 50e-12) & (t < start + 100e-12)
        bits[window, 3] = VDD - bits[window, 3]
    rows = bench_capture.cycles(t, ref, ckv, pulse, conv, rst, bits)
    assert np.nanmin(rows["hold"]) == pytest.approx(50e-12, abs=2 * STEP)


def test_widths_and_delays_of_the_record():
    columns = record()
    rows = bench_capture.cycles(*columns)
    widths = rows["pulse_fall"] - rows["pulse_rise"]
    assert widths.min() >= 90e-12
    assert widths.max() <= 90e-12 + CKV_PERIOD + 2 * STEP
    assert rows["conv_rise"] - rows["pulse_fall"] == pytest.approx(100e-12, abs=2 * STEP)
    assert rows["rst_rise"] - rows["ref_fall"] == pytest.approx(0.5e-9, abs=2 * STEP)


# worst of two runs

def test_combine_picks_the_worst_in_either_order():
    one = {"count_error": 0, "pulse_min_ps": 120.0, "pulse_max_ps": 330.0, "conv_max_ns": 0.4,
           "conv_after_pulse_min_ps": 50.0, "rst_delay_min_ns": 0.6, "rst_release_max_ps": 40.0,
           "count_hold_ps": 300.0}
    two = {"count_error": 2, "pulse_min_ps": 150.0, "pulse_max_ps": 560.0, "conv_max_ns": 0.6,
           "conv_after_pulse_min_ps": 45.0, "rst_delay_min_ns": 0.5, "rst_release_max_ps": 55.0,
           "count_hold_ps": 420.0}
    for top, low in ((one, two), (two, one)):
        figures = bench_capture.combine(top, low)
        assert figures["count_error"] == 2
        assert figures["pulse_min_ps"] == 120.0
        assert figures["pulse_max_ps"] == 560.0
        assert figures["conv_max_ns"] == 0.6
        assert figures["conv_after_pulse_min_ps"] == 45.0
        assert figures["rst_delay_min_ns"] == 0.5
        assert figures["rst_release_max_ps"] == 55.0
        assert figures["count_hold_ps"] == 300.0
    assert bench_capture.combine(one, two)["pulse_max_low_ps"] == 560.0
    assert bench_capture.combine(two, one)["pulse_max_top_ps"] == 560.0


# files

def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = bench_capture.main()
    return code, capsys.readouterr()


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "capture_top.txt", record(ckv_period=1 / 5.21e9))
    write(tmp_path / "capture_low.txt", record(skip_from=2))
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    lines = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(lines["count_error"]) == 1
    assert float(lines["pulse_min_ps"]) >= 90
    assert float(lines["conv_max_ns"]) < 1


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "capture_top.txt", record())
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "capture_low.txt" in output.err


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "capture_top.txt", record())
    write(tmp_path / "capture_low.txt", record())
    path = tmp_path / "capture_low.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    code, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "capture_top.txt", record())
    write(tmp_path / "capture_low.txt", record(cycles=2))
    code, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "whole REF cycles" in output.err


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench_capture.main() != 0

import numpy as np
import pytest

from hull_chime import bench_tdc

VDD = 1.2
STEP = 4.7e-12


def ideal_codes(intervals, step=STEP, offset_s=0.0):
    return np.clip(np.floor((np.asarray(intervals) + offset_s) / step), 0, bench_tdc.FULL).astype(int)


def sweep(points=48, top=750e-12, start=0.0):
    return np.linspace(start, top, points)


def gated_sweep():
    """Intervals that a pulse gate can pass: from just past its blanking."""
    return sweep(40, start=60e-12)


# transfer

def test_ideal_transfer_gives_step_range_and_zero_offset():
    intervals = sweep()
    figures = bench_tdc.transfer(intervals, ideal_codes(intervals))
    assert figures["step_ps"] == pytest.approx(4.7, rel=0.02)
    # unsaturated between 4.7 ps and 127 * 4.7 ps, sampled every 16 ps
    assert 560 < figures["range_ps"] < 597
    # a floor quantiser reads half an LSB low against the fitted line
    assert figures["offset_lsb"] == pytest.approx(-0.5, abs=0.3)
    assert figures["dnl_lsb"] < 0.35
    assert figures["inl_lsb"] < 0.2


def test_step_catches_a_factor_of_two():
    intervals = sweep()
    figures = bench_tdc.transfer(intervals, ideal_codes(intervals, step=2 * STEP))
    assert figures["step_ps"] == pytest.approx(9.4, rel=0.02)


def test_offset_sign_follows_a_late_reading_tdc():
    intervals = sweep()
    early = bench_tdc.transfer(intervals, ideal_codes(intervals, offset_s=20 * STEP))
    late = bench_tdc.transfer(intervals, ideal_codes(intervals, offset_s=-20 * STEP))
    assert early["offset_lsb"] == pytest.approx(19.5, abs=0.4)
    assert late["offset_lsb"] == pytest.approx(-20.5, abs=0.4)


def test_falling_code_is_refused():
    intervals = sweep()
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.transfer(intervals, bench_tdc.FULL - ideal_codes(intervals))


def test_range_stops_at_a_code_that_falls():
    intervals = sweep()
    codes = ideal_codes(intervals)
    codes[20] = codes[19] - 10
    figures = bench_tdc.transfer(intervals, codes)
    whole = bench_tdc.transfer(intervals, ideal_codes(intervals))
    assert figures["range_ps"] < 0.7 * whole["range_ps"]


def test_dnl_finds_a_wide_code_in_either_half():
    intervals = np.linspace(0, 590e-12, 400)
    for wide in (30, 100):
        edges = np.arange(bench_tdc.FULL + 1) * STEP
        edges[wide + 1:] += 2 * STEP
        codes = np.clip(np.searchsorted(edges, intervals, side="right") - 1, 0, bench_tdc.FULL)
        figures = bench_tdc.transfer(intervals, codes)
        assert figures["dnl_lsb"] > 1.5


def test_largest_dnl_is_picked_whichever_comes_first():
    intervals = np.linspace(0, 590e-12, 400)
    results = []
    for pair in ((20, 90), (90, 20)):
        edges = np.arange(bench_tdc.FULL + 1) * STEP
        edges[pair[0] + 1:] += 1.0 * STEP
        edges[pair[1] + 1:] += 3.0 * STEP
        codes = np.clip(np.searchsorted(edges, intervals, side="right") - 1, 0, bench_tdc.FULL)
        results.append(bench_tdc.transfer(intervals, codes)["dnl_lsb"])
    assert results[0] == pytest.approx(results[1], abs=0.4)
    assert results[0] > 2.5


def test_saturated_only_sweep_is_refused():
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.transfer(sweep(), np.full(48, bench_tdc.FULL))


def test_fit_refuses_unequal_lengths_and_nan():
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.fit(sweep(10), np.arange(9))
    intervals = sweep()
    intervals[3] = np.nan
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.fit(intervals, ideal_codes(sweep()))


# decoding

def test_decode_reads_lsb_first():
    bits = np.zeros((2, 7))
    bits[0, 0] = VDD
    bits[1, 6] = VDD
    bits[1, 1] = VDD
    assert list(bench_tdc.decode(bits, VDD)) == [1, 66]


def test_decode_refuses_a_bit_between_levels():
    bits = np.zeros((1, 7))
    bits[0, 3] = 0.5 * VDD
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.decode(bits, VDD)


def test_decode_refuses_a_missing_bit():
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.decode(np.zeros((3, 6)), VDD)


def test_drift_sign():
    assert bench_tdc.drift(np.linspace(0.50, 0.51, 40)) > 0
    assert bench_tdc.drift(np.linspace(0.51, 0.50, 40)) < 0


# waveforms and files

def waveforms(intervals, codes, settle=2, vdd=VDD, done_ns=3.0):
    """Piecewise-linear REF, PULSE, DONE and code bits with 20 ps edges."""
    edge = 20e-12
    cycles = settle + len(intervals)
    stop = (cycles + 1) * bench_tdc.PERIOD_S
    events = {name: [] for name in ["ref", "ckv", "pulse", "done"] + [f"b{k}" for k in range(7)]}
    for c in range(cycles):
        start = (c + 1) * bench_tdc.PERIOD_S
        width = intervals[c - settle] if c >= settle else 300e-12
        code = codes[c - settle] if c >= settle else 0
        events["ref"] += [(start, 1), (start + 5e-9, 0)]
        # the gate delays PULSE by 60 ps from REF and by 90 ps from the CKV edge
        events["ckv"] += [(start + width, 1), (start + width + 300e-12, 0)]
        events["pulse"] += [(start + 60e-12, 1), (start + width + 90e-12, 0)]
        finish = (done_ns[c - settle] if c >= settle else 3.0) if np.ndim(done_ns) else done_ns
        events["done"] += [(start + finish * 1e-9, 1), (start + 5.4e-9, 0)]
        for k in range(7):
            events[f"b{k}"] += [(start + finish * 1e-9, (code >> k) & 1), (start + 5.4e-9, 0)]
    times = np.unique(np.concatenate([[0.0, stop]] + [
        [time + shift for time, _ in changes for shift in (0.0, edge)] for changes in events.values()]))
    series = {}
    for name, changes in events.items():
        level = np.zeros(times.size)
        for time, value in sorted(changes):
            ramp = np.clip((times - time) / edge, 0, 1)
            level = level + (value * vdd - level) * ramp * (times >= time)
        series[name] = level
    bits = [series[f"b{k}"] for k in range(7)]
    return times, series["ref"], series["ckv"], series["pulse"], series["done"], bits


def write_run(folder, intervals, codes, settle=2, vb=None, **options):
    t, ref, ckv, pulse, done, bits = waveforms(intervals, codes, settle=settle, **options)
    vb = np.full(t.size, 0.54) if vb is None else vb(t)
    columns = [t, ref, ckv, pulse, done] + bits + [vb]
    names = ["time"] + bench_tdc.CODE_NAMES
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
    (folder / bench_tdc.CODES_FILE).write_text("\n".join(lines) + "\n")
    (folder / bench_tdc.SETUP_FILE).write_text(f"settle_cycles = {settle}\nvdd_v = {VDD}\n")


def test_analyse_recovers_the_step_from_waveforms(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals))
    figures = bench_tdc.analyse(tmp_path)
    assert figures["step_ps"] == pytest.approx(4.7, rel=0.03)
    # the interval is taken from the CKV edge, not from the later PULSE fall
    assert figures["offset_lsb"] == pytest.approx(-0.5, abs=0.5)
    assert figures["done_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["points"] == 40


def test_analyse_leaves_out_the_settling_cycles(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals), settle=5)
    assert bench_tdc.analyse(tmp_path)["points"] == 40


def test_analyse_refuses_a_moving_reference(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals), vb=lambda t: 0.54 + 0.02 * t / t[-1])
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.analyse(tmp_path)


def test_analyse_refuses_missing_files(tmp_path):
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.analyse(tmp_path)
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals))
    (tmp_path / bench_tdc.SETUP_FILE).write_text("settle_cycles = 2\n")
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.analyse(tmp_path)


def test_analyse_refuses_a_garbled_data_file(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals))
    path = tmp_path / bench_tdc.CODES_FILE
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench_tdc.analyse(tmp_path)


def test_latest_done_is_picked_at_either_end(tmp_path):
    intervals = gated_sweep()
    for late in (0, 39):
        finish = np.full(40, 3.0)
        finish[late] = 4.2
        write_run(tmp_path, intervals, ideal_codes(intervals), done_ns=finish)
        assert bench_tdc.analyse(tmp_path)["done_ns"] == pytest.approx(4.2, abs=0.05)


def test_analyse_refuses_a_pulse_that_never_ends(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals))
    path = tmp_path / bench_tdc.CODES_FILE
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(pulse)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{VDD:.6e}" if float(row[1]) > 0.6 else row[column]
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.analyse(tmp_path)


def test_analyse_refuses_a_missing_done(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals), done_ns=6.0)
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.analyse(tmp_path)


def test_main_prints_figures_and_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_tdc.main() == 1
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals))
    assert bench_tdc.main() == 0
    out = capsys.readouterr().out
    assert "step_ps = " in out and "range_ps = " in out and "offset_lsb = " in out

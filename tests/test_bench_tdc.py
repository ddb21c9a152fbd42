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


def bench_points():
    """The deck's measured intervals: dense at both ends, sparse in the middle."""
    return np.concatenate([np.arange(45, 146, 20), np.arange(195, 526, 55), np.arange(580, 701, 20)]) * 1e-12


def bent_codes(intervals):
    """4 ps a code below 300 ps and 6 ps above, so every fit slope depends on where the points lie."""
    intervals = np.asarray(intervals)
    below = np.minimum(intervals, 300e-12) / 4e-12
    above = np.maximum(intervals - 300e-12, 0) / 6e-12
    return np.clip(np.floor(below + above), 0, bench_tdc.FULL).astype(int)


def test_uniform_sweep_gets_equal_weights_in_either_order():
    intervals = sweep(10)
    assert bench_tdc.spacing_weights(intervals) == pytest.approx(np.full(10, intervals[1] - intervals[0]))
    assert bench_tdc.spacing_weights(intervals[::-1]) == pytest.approx(np.full(10, intervals[1] - intervals[0]))


def test_weights_follow_the_gaps_to_the_neighbours():
    intervals = np.array([0.0, 10.0, 30.0, 90.0])
    assert bench_tdc.spacing_weights(intervals) == pytest.approx([10.0, 15.0, 40.0, 60.0])
    shuffled = intervals[[2, 0, 3, 1]]
    assert bench_tdc.spacing_weights(shuffled) == pytest.approx([40.0, 10.0, 60.0, 15.0])


def test_sparse_middle_fits_like_a_uniform_sweep():
    uniform = np.arange(45, 711, 5) * 1e-12
    reference = bench_tdc.transfer(uniform, bent_codes(uniform))
    sparse = bench_points()
    figures = bench_tdc.transfer(sparse, bent_codes(sparse))
    assert figures["step_ps"] == pytest.approx(reference["step_ps"], rel=0.01)
    assert figures["offset_lsb"] == pytest.approx(reference["offset_lsb"], abs=0.5)

    # unweighted, the dense ends would pull the slope towards the end-to-end secant
    keep = (bent_codes(sparse) > 0) & (bent_codes(sparse) < bench_tdc.FULL)
    plain, _ = np.polyfit(bent_codes(sparse)[keep], sparse[keep], 1)
    assert abs(plain * 1e12 / reference["step_ps"] - 1) > 0.012


def test_bench_points_resolve_the_range_within_their_end_spacing():
    intervals = bench_points()
    codes = ideal_codes(intervals, step=5.2e-12, offset_s=-40e-12)
    figures = bench_tdc.transfer(intervals, codes)
    # unsaturated from 45.2 to 700.4 ps, end spacing 20 ps
    assert 655.2 - 40 < figures["range_ps"] <= 655.2
    assert figures["step_ps"] == pytest.approx(5.2, rel=0.02)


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

def waveforms(intervals, codes, settle=2, vdd=VDD, done_ns=3.0, blank_below=0.0, reset_ns=1.0,
              moved=None):
    """Piecewise-linear signals of the bench with 20 ps edges.

    A cycle whose interval is below blank_below has its edge blanked: no DONE, and
    PULSE ends with REF. CODE is latched at DONE and held until the next DONE. RST
    rises 0.2 ns after DONE or at the REF fall, whichever is later, and the top plates
    ramp to their reset level over reset_ns. moved = (cycle, ns) flips bit 0 of that
    cycle's code at that time after REF.
    """
    edge = 20e-12
    cycles = settle + len(intervals)
    stop = (cycles + 2) * bench_tdc.PERIOD_S
    names = ["ref", "ckv", "pulse", "done", "rst", "topp", "topn"] + [f"b{k}" for k in range(7)]
    events = {name: [] for name in names}
    events["topp"].append((0.0, 0.6 / vdd))
    events["topn"].append((0.0, 0.6 / vdd))
    for c in range(cycles + 1):
        start = (c + 1) * bench_tdc.PERIOD_S
        measured = settle <= c < cycles
        width = intervals[c - settle] if measured else 300e-12
        code = codes[c - settle] if measured else 0
        events["ref"] += [(start, 1), (start + 5e-9, 0)]
        events["ckv"] += [(start + width, 1), (start + width + 300e-12, 0)]
        blanked = width < blank_below or c == cycles
        finish = (done_ns[c - settle] if measured else 3.0) if np.ndim(done_ns) else done_ns
        end = start + (5e-9 if blanked else width + 90e-12)
        events["pulse"] += [(start + 60e-12, 1), (end, 0)]
        events["topp"].append((start + 60e-12, 0.6 / vdd))
        events["topn"].append((start + 60e-12, 0.6 / vdd))
        reset = max(start + finish * 1e-9 + 0.2e-9, start + 5e-9)
        events["rst"] += [(start + 50e-12, 0), (reset, 1)]
        if blanked:
            continue
        events["done"] += [(start + finish * 1e-9, 1), (reset + 0.1e-9, 0)]
        for k in range(7):
            events[f"b{k}"].append((start + finish * 1e-9, (code >> k) & 1))
        if moved is not None and moved[0] == c - settle:
            events["b0"].append((start + moved[1] * 1e-9, 1 - (code & 1)))
        for name, level in (("topp", 0.7), ("topn", 0.5)):
            events[name] += [(end, level / vdd), (reset, level / vdd), (reset + reset_ns * 1e-9, 0.6 / vdd)]
    times = np.unique(np.concatenate([[0.0, stop]] + [
        [time + shift for time, _ in changes for shift in (0.0, edge)] for changes in events.values()]))
    series = {}
    for name, changes in events.items():
        level = np.zeros(times.size)
        for time, value in sorted(changes):
            if name in ("topp", "topn"):
                continue
            ramp = np.clip((times - time) / edge, 0, 1)
            level = level + (value * vdd - level) * ramp * (times >= time)
        series[name] = level
    for name in ("topp", "topn"):
        points = sorted(events[name])
        series[name] = np.interp(times, [time for time, _ in points], [value * vdd for _, value in points])
    bits = [series[f"b{k}"] for k in range(7)]
    return times, series, bits


def write_run(folder, intervals, codes, settle=2, vb=None, **options):
    t, series, bits = waveforms(intervals, codes, settle=settle, **options)
    vb = np.full(t.size, 0.54) if vb is None else vb(t)
    columns = ([t, series["ref"], series["ckv"], series["pulse"], series["done"]] + bits
               + [vb, series["rst"], series["topp"], series["topn"]])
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
    assert figures["done_margin_ns"] == pytest.approx(7.0, abs=0.05)
    # RST at the REF fall (5 ns), plates settled 1 ns later
    assert figures["reset_end_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["reset_margin_ns"] == pytest.approx(4.0, abs=0.05)
    assert figures["points"] == 40
    assert figures["blanked"] == 0


def test_late_done_moves_the_reset(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals), done_ns=7.5, reset_ns=1.2)
    figures = bench_tdc.analyse(tmp_path)
    assert figures["done_margin_ns"] == pytest.approx(2.5, abs=0.05)
    assert figures["reset_end_ns"] == pytest.approx(8.9, abs=0.05)
    assert figures["reset_margin_ns"] == pytest.approx(1.1, abs=0.05)


def test_blanked_cycles_at_the_start_are_counted_and_left_out(tmp_path):
    intervals = sweep(40, start=100e-12)
    codes = ideal_codes(intervals - 150e-12)
    write_run(tmp_path, intervals, codes, blank_below=160e-12)
    figures = bench_tdc.analyse(tmp_path)
    assert figures["blanked"] == 4
    assert figures["points"] == 36
    assert figures["shortest_ps"] == pytest.approx(intervals[4] * 1e12, abs=1)
    assert figures["code_shortest"] == codes[4]


def test_window_codes_of_a_known_line():
    step, intercept = 5e-12, 100e-12
    intervals = np.linspace(250e-12, 900e-12, 66)
    codes = np.clip(np.round((intervals - intercept) / step), 0, bench_tdc.FULL).astype(int)
    window = bench_tdc.window_codes(intervals, codes, step, intercept)
    assert window["code_shortest"] == 30
    # 250 + 416.7 ps is 113.3 codes, read at the point at 670 ps
    assert window["code_longest"] == 114
    assert window["end_margin_lsb"] == 13
    assert window["code_mid_3g2"] == pytest.approx(61.25, abs=0.01)


def test_end_margin_takes_the_nearer_end_in_either_order():
    step, intercept = 5e-12, 100e-12
    intervals = np.linspace(250e-12, 900e-12, 66)
    low = np.clip(np.round((intervals - intercept) / step) - 25, 0, bench_tdc.FULL).astype(int)
    high = np.clip(np.round((intervals - intercept) / step) + 10, 0, bench_tdc.FULL).astype(int)
    assert bench_tdc.window_codes(intervals, low, step, intercept)["end_margin_lsb"] == 5
    assert bench_tdc.window_codes(intervals, high, step, intercept)["end_margin_lsb"] == 3


def test_code_that_moves_before_the_sampling_edge_is_refused(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals), moved=(10, 6.0))
    with pytest.raises(bench_tdc.TdcError, match="CODE moved"):
        bench_tdc.analyse(tmp_path)


def test_done_missing_after_converted_cycles_is_refused(tmp_path):
    intervals = gated_sweep()
    intervals[20] = 10e-12
    write_run(tmp_path, intervals, ideal_codes(intervals), blank_below=40e-12)
    with pytest.raises(bench_tdc.TdcError, match="DONE missing"):
        bench_tdc.analyse(tmp_path)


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
    column = lines[0].split().index("v(xtdc.xfe.pulse)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{VDD:.6e}" if float(row[1]) > 0.6 else row[column]
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(bench_tdc.TdcError):
        bench_tdc.analyse(tmp_path)


def test_analyse_refuses_a_missing_done(tmp_path):
    intervals = gated_sweep()
    write_run(tmp_path, intervals, ideal_codes(intervals), done_ns=10.5)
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


def test_runt_at_the_shortest_pulse_moves_neither_step_nor_offset():
    intervals = sweep(40, start=60e-12)
    codes = ideal_codes(intervals)
    clean = bench_tdc.transfer(intervals, codes)
    codes[0] = 50
    figures = bench_tdc.transfer(intervals, codes)
    assert figures["step_ps"] == pytest.approx(clean["step_ps"], rel=0.01)
    assert figures["offset_lsb"] == pytest.approx(clean["offset_lsb"], abs=0.3)
    assert figures["range_ps"] == pytest.approx(clean["range_ps"] - (intervals[1] - intervals[0]) * 1e12, abs=1)
    window = bench_tdc.window_codes(intervals, codes, figures["step_ps"] * 1e-12, 0.0)
    assert window["code_shortest"] == 50

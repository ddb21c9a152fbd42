import io
import math

import numpy as np
import pytest

from hull_chime import bench_dco


def ring(f, cycles=12, points=50, amplitude=0.15, phase=0.0, common=1.65):
    t = np.arange(cycles * points + 1) / (points * f)
    wave = amplitude * np.sin(2 * math.pi * f * t + phase)
    return t, common + wave, common - wave


# frequency and edges

def test_frequency_of_a_known_sine():
    t, outp, outn = ring(3.2e9)
    assert bench_dco.frequency(t, outp, outn) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_at_low_sampling_and_odd_phase():
    t, outp, outn = ring(1.8e9, points=23, phase=1.0)
    assert bench_dco.frequency(t, outp, outn) == pytest.approx(1.8e9, rel=1e-3)


def test_rising_edges_are_not_falling_edges():
    f = 2.5e9
    t, outp, outn = ring(f, cycles=6, phase=0.3)
    edges = bench_dco.differential_edges(t, outp, outn)
    # OUTP - OUTN rises through zero where the phase is a whole turn
    expected = (np.arange(1, 7) - 0.3 / (2 * math.pi)) / f
    assert edges == pytest.approx(expected, abs=1e-13)
    swapped = bench_dco.differential_edges(t, outn, outp)
    assert swapped == pytest.approx(expected - 0.5 / f, abs=1e-13)


def test_a_stopped_ring_fails():
    t = np.linspace(0, 5e-9, 1000)
    flat = np.full_like(t, 1.65)
    with pytest.raises(ValueError):
        bench_dco.frequency(t, flat, flat)


def test_too_few_cycles_fail():
    t, outp, outn = ring(3e9, cycles=3)
    with pytest.raises(ValueError):
        bench_dco.frequency(t, outp, outn)


def test_nan_in_a_waveform_fails():
    t, outp, outn = ring(3e9)
    outp[40] = np.nan
    with pytest.raises(ValueError):
        bench_dco.frequency(t, outp, outn)


# swing and power

def test_swing_is_single_ended_peak_to_peak():
    t, outp, outn = ring(3e9, amplitude=0.15)
    assert bench_dco.swing(t, outp, outn) == pytest.approx(0.30, abs=1e-3)


def test_power_is_positive_for_current_drawn():
    t, outp, outn = ring(3e9)
    current = np.full_like(t, -1.0e-3)
    voltage = np.full_like(t, 1.8)
    assert bench_dco.supply_power(t, current, voltage, outp, outn) == pytest.approx(1.8e-3, rel=1e-9)


# band overlap

def test_overlap_of_a_known_pair():
    ranges = {0: (2.0e9, 2.1e9), 1: (2.08e9, 2.2e9)}
    # 20 MHz shared, narrower span 100 MHz
    assert bench_dco.smallest_overlap(ranges) == (0, pytest.approx(20.0))


@pytest.mark.parametrize("ranges, expected", [
    ({0: (2.00e9, 2.10e9), 1: (2.09e9, 2.19e9), 2: (2.15e9, 2.25e9)}, (0, 10.0)),
    ({0: (2.00e9, 2.10e9), 1: (2.06e9, 2.16e9), 2: (2.15e9, 2.25e9)}, (1, 10.0)),
])
def test_smallest_overlap_is_picked_in_either_order(ranges, expected):
    band, overlap = bench_dco.smallest_overlap(ranges)
    assert band == expected[0]
    assert overlap == pytest.approx(expected[1])


def test_overlap_uses_the_narrower_span_in_either_order():
    wide_first = {0: (2.0e9, 2.2e9), 1: (2.15e9, 2.25e9)}
    narrow_first = {0: (2.0e9, 2.1e9), 1: (2.05e9, 2.25e9)}
    assert bench_dco.smallest_overlap(wide_first)[1] == pytest.approx(50.0)
    assert bench_dco.smallest_overlap(narrow_first)[1] == pytest.approx(50.0)


def test_a_gap_gives_a_negative_overlap():
    ranges = {0: (2.0e9, 2.1e9), 1: (2.11e9, 2.21e9)}
    assert bench_dco.smallest_overlap(ranges)[1] == pytest.approx(-10.0)


def test_missing_band_or_end_code_fails():
    runs = {(0, 0): 2.0e9, (0, 255): 2.1e9, (2, 0): 2.2e9, (2, 255): 2.3e9}
    with pytest.raises(ValueError):
        bench_dco.band_ranges(runs)
    with pytest.raises(ValueError):
        bench_dco.band_ranges({(0, 0): 2.0e9, (0, 128): 2.05e9})
    with pytest.raises(ValueError):
        bench_dco.band_ranges({})


def test_a_falling_fine_span_fails():
    with pytest.raises(ValueError):
        bench_dco.band_ranges({(0, 0): 2.1e9, (0, 255): 2.0e9})


def test_one_band_has_no_overlap():
    with pytest.raises(ValueError):
        bench_dco.smallest_overlap({0: (2.0e9, 2.1e9)})


# lock point and gain

def test_lock_code_and_gain_on_a_line():
    codes = np.array([0, 64, 128, 192, 255], dtype=float)
    frequencies = 3.1e9 + 0.5e6 * codes
    code = bench_dco.lock_code(codes, frequencies)
    assert code == 200
    assert bench_dco.kdco_at(codes, frequencies, code) == pytest.approx(0.5e6)


def test_gain_is_local_on_a_bent_curve():
    codes = np.array([0, 64, 128, 192, 255], dtype=float)
    frequencies = 3.0e9 + np.array([0, 40e6, 100e6, 180e6, 280e6])
    # codes 48 to 112 reach into the first two segments
    expected = (85e6 - 30e6) / 64
    assert bench_dco.kdco_at(codes, frequencies, 80) == pytest.approx(expected)


def test_a_falling_fine_curve_fails():
    runs = {(3, 0): 3.2e9, (3, 64): 3.19e9, (3, 128): 3.18e9}
    with pytest.raises(ValueError):
        bench_dco.fine_curve(runs, 3)


# run folder

def write_run(folder, band, fine, f, amplitude=0.15, current=-1.7e-3, prefix="dco"):
    t, outp, outn = ring(f, cycles=14, amplitude=amplitude)
    # p1 leads n2 by the phase of one stage, so the base-collector peak is known
    base = 1.65 + amplitude * np.sin(2 * math.pi * f * t + 1.0)
    collector = 1.65 - amplitude * np.sin(2 * math.pi * f * t)
    lines = [" time v(outp) v(outn) i(vcmld) v(vcml_dco) v(xdco.p1) v(xdco.n2)"]
    for row in zip(t, outp, outn, np.full_like(t, current), np.full_like(t, 1.8), base, collector):
        lines.append(" ".join(f"{x:.12e}" for x in row))
    (folder / f"{prefix}_b{band}_f{fine}.txt").write_text("\n".join(lines) + "\n")


def write_operating_point(folder, text=None):
    if text is None:
        text = " vcml v(xdco.ng) v(xdco.vg) v(vsw)\n 1.8e+00 8.9e-01 1.08e+00 1.5e+00\n"
    (folder / "dco_op.txt").write_text(text)


def write_lock_runs(folder, band, fine, f, shifts=(5.0e6, -2.0e6, 1.0e6)):
    """Nominal run at the lock code and the three perturbed runs."""
    write_run(folder, band, fine, f)
    for name, shift in zip(("vsw10m", "vcml10m", "cold5k"), shifts):
        write_run(folder, band, fine, f + shift, prefix=f"dco_{name}")


def test_report_on_synthetic_runs(tmp_path):
    for band in range(4):
        for fine in (0, 255):
            write_run(tmp_path, band, fine, 3.0e9 + band * 80e6 + fine * 0.5e6)
    for fine in (64, 128, 192):
        write_run(tmp_path, 2, fine, 3.16e9 + fine * 0.5e6)
    write_lock_runs(tmp_path, 2, 80, 3.2e9)
    write_operating_point(tmp_path)
    write_band_step(tmp_path, kick=-1.5e6, ng_kick=2.5e-3)
    out = io.StringIO()
    figures = bench_dco.report(tmp_path, out)
    assert figures["fmin_ghz"] == pytest.approx(3.0, rel=1e-4)
    assert figures["fmax_ghz"] == pytest.approx(3.24 + 0.1275, rel=1e-4)
    # spans 127.5 MHz, steps 80 MHz
    assert figures["band_overlap_pct"] == pytest.approx(100 * 47.5 / 127.5, rel=1e-3)
    assert figures["lock_band"] == 2
    assert figures["lock_fine"] == 80
    assert figures["kdco_mhz_per_code"] == pytest.approx(0.5, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(3.06, rel=1e-6)
    assert figures["swing_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["current_ma"] == pytest.approx(1.7, rel=1e-6)
    # spans 127.5 MHz over steps of 80 MHz
    assert figures["fine_range_steps_min"] == pytest.approx(127.5 / 80, rel=1e-3)
    assert figures["fine_step_mhz"] == pytest.approx(0.5, rel=1e-3)
    # +5 MHz for +10 mV of VSW, -2 MHz for +10 mV of VCML, +1 MHz for 5 K colder
    assert figures["dfdvsw_mhz_per_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["dfdvcml_mhz_per_mv"] == pytest.approx(-0.2, rel=1e-3)
    assert figures["drift_mhz_per_k"] == pytest.approx(-0.2, rel=1e-3)
    assert figures["drift_ppm_per_k"] == pytest.approx(-0.2e6 / 3.2e9 * 1e6, rel=1e-3)
    assert figures["vbc_max_v"] == pytest.approx(0.30 * math.cos(0.5), rel=3e-3)
    assert "band_2g4" not in figures
    assert "no band holds 2.4 GHz" in out.getvalue()
    assert "kdco_mhz_per_code = " in out.getvalue()
    assert "vg" in out.getvalue()
    assert figures["band_step_kick_mhz"] == pytest.approx(1.5, rel=2e-2)
    assert figures["band_step_ng_mv"] == pytest.approx(2.5, rel=1e-2)


def test_garbled_run_file_fails(tmp_path):
    write_run(tmp_path, 0, 0, 3.0e9)
    path = tmp_path / "dco_b0_f0.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench_dco.read_runs(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        bench_dco.read_runs(tmp_path)
    with pytest.raises(SystemExit):
        import os
        saved = os.environ.pop("SIGNOFF_DIR", None)
        try:
            bench_dco.main()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_DIR"] = saved


def test_exactly_one_swept_band():
    runs = {(b, f): 3.0e9 + b * 80e6 + f * 0.5e6 for b in range(3) for f in (0, 255)}
    with pytest.raises(ValueError):
        bench_dco.swept_band(runs)
    runs.update({(1, 64): 3.11e9, (1, 128): 3.14e9})
    assert bench_dco.swept_band(runs) == 1
    runs.update({(2, 64): 3.19e9, (2, 128): 3.22e9})
    with pytest.raises(ValueError):
        bench_dco.swept_band(runs)


def test_report_fails_without_a_perturbed_run(tmp_path):
    for band in range(4):
        for fine in (0, 255):
            write_run(tmp_path, band, fine, 3.0e9 + band * 80e6 + fine * 0.5e6)
    for fine in (64, 128, 192):
        write_run(tmp_path, 2, fine, 3.16e9 + fine * 0.5e6)
    write_lock_runs(tmp_path, 2, 80, 3.2e9)
    write_operating_point(tmp_path)
    write_band_step(tmp_path)
    (tmp_path / "dco_cold5k_b2_f80.txt").unlink()
    with pytest.raises(ValueError):
        bench_dco.report(tmp_path, io.StringIO())


def test_report_fails_without_the_operating_point(tmp_path):
    for band in range(4):
        for fine in (0, 255):
            write_run(tmp_path, band, fine, 3.0e9 + band * 80e6 + fine * 0.5e6)
    for fine in (64, 128, 192):
        write_run(tmp_path, 2, fine, 3.16e9 + fine * 0.5e6)
    write_lock_runs(tmp_path, 2, 80, 3.2e9)
    write_band_step(tmp_path)
    with pytest.raises(ValueError):
        bench_dco.report(tmp_path, io.StringIO())


def test_report_fails_without_the_band_step(tmp_path):
    for band in range(4):
        for fine in (0, 255):
            write_run(tmp_path, band, fine, 3.0e9 + band * 80e6 + fine * 0.5e6)
    for fine in (64, 128, 192):
        write_run(tmp_path, 2, fine, 3.16e9 + fine * 0.5e6)
    write_lock_runs(tmp_path, 2, 80, 3.2e9)
    write_operating_point(tmp_path)
    write_band_step(tmp_path)
    (tmp_path / "band_step_b2_b3_f80.txt").unlink()
    with pytest.raises(ValueError):
        bench_dco.report(tmp_path, io.StringIO())


def test_report_fails_for_a_band_step_away_from_the_lock_run(tmp_path):
    for band in range(4):
        for fine in (0, 255):
            write_run(tmp_path, band, fine, 3.0e9 + band * 80e6 + fine * 0.5e6)
    for fine in (64, 128, 192):
        write_run(tmp_path, 2, fine, 3.16e9 + fine * 0.5e6)
    write_lock_runs(tmp_path, 2, 80, 3.2e9)
    write_operating_point(tmp_path)
    write_band_step(tmp_path, lower=1, upper=2)
    with pytest.raises(ValueError):
        bench_dco.report(tmp_path, io.StringIO())
    for path in tmp_path.glob("band_*"):
        path.unlink()
    write_band_step(tmp_path, code=81)
    with pytest.raises(ValueError):
        bench_dco.report(tmp_path, io.StringIO())


def test_a_band_step_of_two_bands_fails(tmp_path):
    write_band_step(tmp_path, lower=2, upper=4)
    with pytest.raises(ValueError):
        bench_dco.read_band_step(tmp_path)


# sensitivities and operating point

def test_sensitivity_sign_and_scale():
    results = {(4, 100): {"f": 3.2e9}}
    perturbed = {"vsw10m": ((4, 100), 3.203e9), "vcml10m": ((4, 100), 3.199e9), "cold5k": ((4, 100), 3.2025e9)}
    slopes = bench_dco.sensitivities(results, perturbed)
    assert slopes["vsw10m"] == pytest.approx(3e6 / 0.01)
    assert slopes["vcml10m"] == pytest.approx(-1e6 / 0.01)
    # faster when colder is a negative drift
    assert slopes["cold5k"] == pytest.approx(-2.5e6 / 5)


def test_sensitivity_needs_the_nominal_run():
    with pytest.raises(ValueError):
        bench_dco.sensitivities({(4, 100): {"f": 3.2e9}}, {"vsw10m": ((4, 101), 3.2e9)})


def test_perturbed_runs_unknown_or_doubled_fail(tmp_path):
    write_lock_runs(tmp_path, 2, 80, 3.2e9)
    assert set(bench_dco.read_perturbed(tmp_path)) == {"vsw10m", "vcml10m", "cold5k"}
    write_run(tmp_path, 2, 81, 3.2e9, prefix="dco_cold5k")
    with pytest.raises(ValueError):
        bench_dco.read_perturbed(tmp_path)
    (tmp_path / "dco_cold5k_b2_f81.txt").unlink()
    write_run(tmp_path, 2, 80, 3.2e9, prefix="dco_vdd10m")
    with pytest.raises(ValueError):
        bench_dco.read_perturbed(tmp_path)


def test_operating_point_is_read_by_name(tmp_path):
    write_operating_point(tmp_path)
    voltages = bench_dco.read_operating_point(tmp_path)
    assert voltages == {"xdco.ng": pytest.approx(0.89), "xdco.vg": pytest.approx(1.08), "vsw": pytest.approx(1.5)}


@pytest.mark.parametrize("text", [
    " vcml v(xdco.ng)\n 1.8e+00\n",
    " vcml v(xdco.ng)\n 1.8e+00 abc\n",
    " vcml v(xdco.ng)\n 1.8e+00 0.9\n 1.8e+00 0.9\n",
    "",
])
def test_garbled_operating_point_fails(tmp_path, text):
    write_operating_point(tmp_path, text)
    with pytest.raises(ValueError):
        bench_dco.read_operating_point(tmp_path)


def test_base_collector_peak_is_base_minus_collector():
    f = 3.0e9
    t, outp, outn = ring(f)
    base = 1.65 + 0.15 * np.sin(2 * math.pi * f * t + 1.0)
    collector = 1.65 - 0.15 * np.sin(2 * math.pi * f * t)
    # the sum of two sines 1 rad apart peaks at 2 * 0.15 * cos(0.5)
    expected = 0.30 * math.cos(0.5)
    assert bench_dco.base_collector_max(t, base, collector, outp, outn) == pytest.approx(expected, rel=3e-3)
    lifted = collector + 0.1
    assert bench_dco.base_collector_max(t, base, lifted, outp, outn) == pytest.approx(expected - 0.1, rel=3e-3)
    assert bench_dco.base_collector_max(t, lifted, base, outp, outn) == pytest.approx(expected + 0.1, rel=3e-3)


# codes for a target frequency

def test_code_for_a_target_inside_one_band():
    ranges = {0: (2.30e9, 2.42e9), 1: (2.40e9, 2.52e9), 2: (2.50e9, 2.62e9)}
    band, code, gain = bench_dco.code_for(ranges, 2.45e9)
    assert band == 1
    assert code == round(255 * 50 / 120)
    assert gain == pytest.approx(120e6 / 255)


def test_code_for_prefers_the_band_with_the_target_nearer_its_middle():
    narrow_low = {0: (2.30e9, 2.41e9), 1: (2.38e9, 2.50e9)}
    assert bench_dco.code_for(narrow_low, 2.40e9)[0] == 1
    narrow_high = {0: (2.30e9, 2.50e9), 1: (2.39e9, 2.60e9)}
    assert bench_dco.code_for(narrow_high, 2.40e9)[0] == 0


def test_code_for_an_unreached_target_is_none():
    assert bench_dco.code_for({0: (2.5e9, 2.6e9)}, 2.4e9) is None


def test_a_sweep_far_from_the_lock_band_fails(tmp_path):
    for band in range(6):
        for fine in (0, 255):
            write_run(tmp_path, band, fine, 3.0e9 + band * 80e6 + fine * 0.5e6)
    for fine in (64, 128, 192):
        write_run(tmp_path, 5, fine, 3.4e9 + fine * 0.5e6)
    with pytest.raises(ValueError):
        bench_dco.report(tmp_path, io.StringIO())


# band step

def stepped_ring(f_before, f_after, step, stop, points=50, ng_before=0.9, ng_kick=0.0, settle=1e-9,
                 late=None):
    """Ring whose frequency moves from f_before to f_after at step, phase-continuous.

    late = (time, Hz) moves it once more. The unit current line steps by ng_kick
    at the step and decays with time constant settle.
    """
    dt = 1.0 / (points * max(f_before, f_after))
    t = np.arange(0.0, stop, dt)
    f = np.where(t < step, f_before, f_after)
    if late is not None:
        f = np.where(t < late[0], f, late[1])
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(f[:-1]) * dt])
    outp = 1.65 + 0.15 * np.sin(phase)
    outn = 1.65 - 0.15 * np.sin(phase)
    ng = ng_before + np.where(t < step, 0.0, ng_kick * np.exp(-(t - step) / settle))
    return {"time": t, "v(outp)": outp, "v(outn)": outn, "v(xdco.ng)": ng}


def test_windowed_frequency_of_a_known_sine():
    t, outp, outn = ring(3.2e9, cycles=20)
    start, end, f = bench_dco.windowed_frequency(t, outp, outn, cycles=4)
    assert f == pytest.approx(np.full(f.size, 3.2e9), rel=1e-4)
    assert end - start == pytest.approx(np.full(f.size, 4 / 3.2e9), rel=1e-4)


def test_kick_of_a_known_offset():
    # 3 MHz above the held run from the step on, and ng 5 mV up
    held = stepped_ring(3.3e9, 3.3e9, 4e-9, 20e-9)
    stepped = stepped_ring(3.2e9, 3.303e9, 4e-9, 20e-9, ng_kick=5e-3, settle=1.0)
    kick, change = bench_dco.band_step_kick(stepped, held, 4e-9)
    assert kick == pytest.approx(3e6, rel=2e-2)
    assert change == pytest.approx(5e-3, rel=1e-2)


def test_kick_keeps_its_sign_and_skips_the_settling_time():
    held = stepped_ring(3.3e9, 3.3e9, 4e-9, 20e-9)
    # 50 MHz low for 1.5 ns after the step is inside the settling time
    stepped = stepped_ring(3.2e9, 3.25e9, 4e-9, 20e-9, late=(5.5e-9, 3.298e9))
    kick, change = bench_dco.band_step_kick(stepped, held, 4e-9)
    assert kick == pytest.approx(-2e6, rel=5e-2)
    assert change == pytest.approx(0.0, abs=1e-12)
    # the same dip read from 1 ns after the step
    kick, _ = bench_dco.band_step_kick(stepped, held, 4e-9, settle=0.2e-9)
    assert kick < -20e6


def test_ng_change_is_the_larger_of_either_sign():
    held = stepped_ring(3.3e9, 3.3e9, 4e-9, 20e-9)
    up = stepped_ring(3.2e9, 3.3e9, 4e-9, 20e-9, ng_kick=2e-3)
    down = stepped_ring(3.2e9, 3.3e9, 4e-9, 20e-9, ng_kick=-3e-3)
    assert bench_dco.band_step_kick(up, held, 4e-9)[1] == pytest.approx(2e-3, rel=1e-2)
    assert bench_dco.band_step_kick(down, held, 4e-9)[1] == pytest.approx(-3e-3, rel=1e-2)


def test_band_step_time_from_the_lines():
    t = np.linspace(0, 10e-9, 1001)
    rising = np.where(t < 4e-9, 0.0, 1.2)
    falling = np.where(t < 4.02e-9, 1.2, 0.0)
    held = np.full_like(t, 1.2)
    assert bench_dco.band_step_time(t, [held, falling, rising]) == pytest.approx(4e-9, abs=11e-12)
    assert bench_dco.band_step_time(t, [falling, held]) == pytest.approx(4.02e-9, abs=11e-12)
    with pytest.raises(ValueError):
        bench_dco.band_step_time(t, [held, np.zeros_like(t)])


def write_band_step(folder, lower=2, upper=3, code=80, kick=1e6, ng_kick=4e-3, held_band=None, step=4e-9):
    stepped = stepped_ring(3.2e9, 3.3e9 + kick, step, 20e-9, ng_kick=ng_kick, settle=1.0)
    held = stepped_ring(3.3e9, 3.3e9, step, 20e-9)
    t = stepped["time"]
    lines = []
    for bit in range(5):
        old, new = (lower >> bit) & 1, (upper >> bit) & 1
        lines.append(1.2 * np.where(t < step, old, new).astype(float))
    columns = [stepped[name] for name in ("time", "v(outp)", "v(outn)", "v(xdco.ng)")] + lines
    header = " time v(outp) v(outn) v(xdco.ng) " + " ".join(f"v(band{bit})" for bit in range(5))
    text = [header] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    (folder / f"band_step_b{lower}_b{upper}_f{code}.txt").write_text("\n".join(text) + "\n")
    columns = [held[name] for name in ("time", "v(outp)", "v(outn)", "v(xdco.ng)")]
    text = [" time v(outp) v(outn) v(xdco.ng)"] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    band = upper if held_band is None else held_band
    (folder / f"band_held_b{band}_f{code}.txt").write_text("\n".join(text) + "\n")


def test_band_step_runs_read_back(tmp_path):
    write_band_step(tmp_path, lower=15, upper=16, kick=-2e6, ng_kick=-6e-3)
    lower, upper, code, kick, change, step_time = bench_dco.read_band_step(tmp_path)
    assert (lower, upper, code) == (15, 16, 80)
    assert step_time == pytest.approx(4e-9, abs=10e-12)
    assert kick == pytest.approx(-2e6, rel=2e-2)
    assert change == pytest.approx(-6e-3, rel=1e-2)


def test_band_step_swapped_or_missing_runs_fail(tmp_path):
    write_band_step(tmp_path, held_band=2)
    with pytest.raises(ValueError):
        bench_dco.read_band_step(tmp_path)
    for path in tmp_path.iterdir():
        path.unlink()
    write_band_step(tmp_path)
    (tmp_path / "band_held_b3_f80.txt").unlink()
    with pytest.raises(ValueError):
        bench_dco.read_band_step(tmp_path)


def test_band_step_with_a_garbled_row_fails(tmp_path):
    write_band_step(tmp_path)
    path = tmp_path / "band_step_b2_b3_f80.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench_dco.read_band_step(tmp_path)


def test_a_held_run_without_the_step_as_the_stepped_run_fails():
    held = stepped_ring(3.3e9, 3.3e9, 4e-9, 20e-9)
    t = held["time"]
    with pytest.raises(ValueError):
        bench_dco.band_step_time(t, [np.full_like(t, 1.2)] * 5)

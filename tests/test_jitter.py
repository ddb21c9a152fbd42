import io
import math
from pathlib import Path

import numpy as np
import pytest

from hull_chime import jitter

PERIOD = 312.5e-12
CHARGE = 0.6e-15


def synthetic_run(sensitivity, kicks=40, spacing=8.025, drift=0.0):
    """Edges of a ring whose edges shift by -g(phase) * q * T / (2 pi) after each kick."""
    times = 20e-9 + np.arange(kicks) * spacing * PERIOD + 0.37 * PERIOD
    count = int(kicks * spacing) + 80
    index = np.arange(count)
    edges = 20e-9 - 5 * PERIOD + index * PERIOD + drift * index ** 2
    for kick in times:
        last = edges[edges < kick][-1]
        phase = ((kick - last) / PERIOD) % 1
        shift = -sensitivity(phase) * CHARGE * PERIOD / (2 * np.pi)
        edges = np.where(edges > kick, edges + shift, edges)
    return edges, times


def sine(phase):
    return 2e13 * np.sin(2 * np.pi * phase) + 4e12


# impulse sensitivity

def test_sinusoidal_isf_recovered():
    edges, kicks = synthetic_run(sine, drift=2e-17)
    isf, period = jitter.isf_from_kicks(edges, kicks, CHARGE)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    grid = np.linspace(0, 1, 50, endpoint=False)
    assert np.allclose(isf(grid), sine(grid), atol=2e11)
    assert isf.mean() == pytest.approx(4e12, rel=0.05)
    assert isf.rms() == pytest.approx(math.sqrt(2e13 ** 2 / 2 + 4e12 ** 2), rel=0.01)


def test_swapped_sign_is_caught():
    edges, kicks = synthetic_run(lambda phase: -sine(phase))
    isf, _ = jitter.isf_from_kicks(edges, kicks, CHARGE)
    assert isf(0.25)[0] < 0
    assert isf.mean() == pytest.approx(-4e12, rel=0.05)


def test_charge_factor_of_two_is_caught():
    edges, kicks = synthetic_run(sine)
    isf, _ = jitter.isf_from_kicks(edges, kicks, 2 * CHARGE)
    assert isf.rms() == pytest.approx(0.5 * math.sqrt(2e13 ** 2 / 2 + 4e12 ** 2), rel=0.01)


def test_kick_phase_follows_the_kick():
    edges, kicks = synthetic_run(lambda phase: 0 * phase)
    phases, shifts, _ = jitter.kick_shifts(edges, kicks)
    assert phases[0] == pytest.approx(0.37, abs=1e-6)
    assert phases[1] == pytest.approx(0.395, abs=1e-6)
    assert np.allclose(shifts, 0, atol=1e-18)


@pytest.mark.parametrize("edges, kicks", [
    ([], [1e-9]),
    (np.arange(100) * PERIOD, []),
    (np.r_[np.arange(99) * PERIOD, np.nan], [10 * PERIOD]),
    (np.arange(100) * PERIOD, [1.5 * PERIOD]),
    (np.arange(100)[::-1] * PERIOD, [50 * PERIOD]),
])
def test_bad_kick_runs_fail(edges, kicks):
    with pytest.raises(ValueError):
        jitter.isf_from_kicks(edges, kicks, CHARGE)


def test_kicks_too_close_fail():
    edges = np.arange(200) * PERIOD
    with pytest.raises(ValueError):
        jitter.kick_shifts(edges, [50.5 * PERIOD, 53.5 * PERIOD])


def test_charge_scale_from_steps():
    t = np.arange(0, 40 * PERIOD, PERIOD / 400)
    vd = 0.3 * np.sin(2 * np.pi * t / PERIOD)
    kick = 30.2 * PERIOD
    vd = vd + np.where(t > kick, 0.006, 0.0)
    scale = jitter.charge_scale(t, vd, [kick], CHARGE, PERIOD, 4e-12)
    assert scale == pytest.approx(CHARGE * 0.3 / 0.006, rel=0.02)


def test_charge_scale_wrong_direction_fails():
    t = np.arange(0, 40 * PERIOD, PERIOD / 400)
    vd = 0.3 * np.sin(2 * np.pi * t / PERIOD) - np.where(t > 30.2 * PERIOD, 0.006, 0.0)
    with pytest.raises(ValueError):
        jitter.charge_scale(t, vd, [30.2 * PERIOD], CHARGE, PERIOD, 4e-12)


# phase noise by mechanism

class FlatIsf:
    def __init__(self, function):
        self.function = function

    def __call__(self, phases):
        return self.function(np.asarray(phases, dtype=float))


def test_ring_white_is_hajimiri():
    isf = FlatIsf(lambda phase: 1e14 + 0 * phase)
    phases = np.arange(12) / 12
    s = jitter.ring_white(isf, phases, np.full(12, 4e-24), [1e6])
    assert s[0] == pytest.approx(1e28 * 4e-24 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_ring_white_follows_the_cycle():
    isf = FlatIsf(lambda phase: np.where(phase < 0.5, 1e14, 0.0))
    phases = np.arange(12) / 12
    early = np.where(phases < 0.5, 4e-24, 0.0)
    late = np.where(phases < 0.5, 0.0, 4e-24)
    assert jitter.ring_white(isf, phases, early, [1e6])[0] > 10 * jitter.ring_white(isf, phases, late, [1e6])[0]


def test_ring_flicker_keeps_the_sign():
    isf = FlatIsf(lambda phase: np.where(phase < 0.5, 1e14, -1e14))
    phases = (np.arange(12) + 0.5) / 12
    matched = np.where(phases < 0.5, 1e-12, -1e-12)
    constant = np.full(12, 1e-12)
    s_matched = jitter.ring_flicker(isf, phases, matched, [1e5])[0]
    s_constant = jitter.ring_flicker(isf, phases, constant, [1e5])[0]
    assert s_matched == pytest.approx((1e14 * 1e-12) ** 2 / 1e5 / (2 * np.pi * 1e5) ** 2, rel=0.02)
    assert s_constant < 1e-3 * s_matched


def test_control_path():
    assert jitter.control_path(7e9, [1e-15], [1e6])[0] == pytest.approx(49e18 * 1e-15 / 1e12)


def test_time_errors():
    assert jitter.quantisation_sigma(5e-12) == pytest.approx(5e-12 / math.sqrt(12))
    assert jitter.sampling_sigma(1e-12, 1e-3, 300) == pytest.approx(
        math.sqrt(2 * 1.380649e-23 * 300 * 1e-12) / 2e-3)
    assert jitter.pump_white_sigma(4e-24, 300e-12, 1e-3) == pytest.approx(math.sqrt(2e-24 * 3e-10) / 2e-3)
    s = jitter.sampled_time_error(1e-12, 3.2e9, [1e6, 2e6])
    assert np.allclose(s, 2 * (2 * np.pi * 3.2e9 * 1e-12) ** 2 / 1e8)
    with pytest.raises(ValueError):
        jitter.sampled_time_error(-1e-12, 3.2e9, [1e6])


def test_sigma_delta_total_power():
    f = np.linspace(1, 40 * 1e8, 400001)
    s = jitter.sigma_delta(0.5e6, f)
    power = np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f))
    variance = (2 * np.pi * 0.5e6 / 1e8) ** 2 * (1 - 1 / 256) / 12
    assert power == pytest.approx(2 / 3 * variance, rel=0.01)


def test_reference_floor():
    assert jitter.reference([1e6], 32)[0] == pytest.approx(2e-15 * 1024)


# integration and loop

def test_integrated_jitter_flat():
    f = np.linspace(1e4, 5e7, 1001)
    s = np.full(f.size, 1e-12)
    assert jitter.integrated_jitter(f, s, 3.2e9) == pytest.approx(
        math.sqrt(1e-12 * (5e7 - 1e4)) / (2 * math.pi * 3.2e9))


@pytest.mark.parametrize("f, s", [
    ([1e4], [1.0]),
    ([1e4, 1e5], [1.0]),
    ([1e5, 1e4], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, -1.0]),
    ([1e4, 1e5], [1.0, np.nan]),
])
def test_integrated_jitter_bad_input(f, s):
    with pytest.raises(ValueError):
        jitter.integrated_jitter(f, s, 3.2e9)


class TestLoop:
    def dco_noise_transfer(self, f):
        return 1j * f / (1e6 + 1j * f)

    def closed_loop(self, f):
        return 1e6 / (1e6 + 1j * f)


def test_jitter_by_source_shapes_and_sums():
    f = jitter.offsets()
    flat = np.full(f.size, 1e-13)
    first = jitter.Source("dco", flat, "dco")
    second = jitter.Source("tdc", 4 * flat, "input")
    total, by_source = jitter.jitter_by_source([first, second], TestLoop(), 3.2e9, f)
    _, reversed_order = jitter.jitter_by_source([second, first], TestLoop(), 3.2e9, f)
    assert by_source == pytest.approx(reversed_order)
    assert by_source["dco"] > by_source["tdc"]
    assert total == pytest.approx(math.hypot(by_source["dco"], by_source["tdc"]))


def test_jitter_by_source_bad_input():
    f = jitter.offsets()
    flat = np.full(f.size, 1e-13)
    with pytest.raises(ValueError):
        jitter.jitter_by_source([], TestLoop(), 3.2e9, f)
    with pytest.raises(ValueError):
        jitter.jitter_by_source([jitter.Source("a", flat, "dco")] * 2, TestLoop(), 3.2e9, f)
    with pytest.raises(ValueError):
        jitter.jitter_by_source([jitter.Source("a", flat, "both")], TestLoop(), 3.2e9, f)


def test_report_lines():
    out = io.StringIO()
    jitter.report(2.5, {"DCO ring": 2.0, "TDC quantisation": 1.5}, out)
    lines = out.getvalue().splitlines()
    assert "estimate" in lines[0]
    assert lines[1] == "jitter_ps = 2.500"
    assert lines[2] == "jitter_dco_ring_ps = 2.000"
    assert lines[3] == "jitter_tdc_quantisation_ps = 1.500"


# noise files and netlists

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def noise_file(tmp_path):
    """ASCII noise run of two devices, one with its flicker mechanism listed below it."""
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    tail = np.sqrt(4e-24 + 4e-20 / f)
    transistor = np.sqrt(1e-24 + 0 * f)
    mechanism = np.sqrt(4e-20 / f)
    total = np.sqrt(tail ** 2 + transistor ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_n.xdco.xmt1.nsg13_hv_nmos",
             "onoise_n.xdco.xmt1.nsg13_hv_nmos_flicker", "onoise_q.xdco.xq1a.qnpn13g2", "onoise_spectrum"]
    lines = ["Title: jitter test case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {f.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index in range(f.size):
        row = [total[index], tail[index], mechanism[index], transistor[index], total[index]]
        lines.append(f" {index}\t{f[index]:.15e}")
        lines += [f"\t{value:.15e}" for value in row]
        lines.append("")
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_device_noise_totals(noise_file):
    frequency, devices = jitter.device_noise(noise_file)
    assert sorted(devices) == ["xdco.xmt1", "xdco.xq1a"]
    assert devices["xdco.xmt1"][0] == pytest.approx(4e-24 + 4e-23, rel=1e-9)
    assert devices["xdco.xq1a"][-1] == pytest.approx(1e-24, rel=1e-9)
    white, flicker = jitter.split_flicker(frequency, devices["xdco.xmt1"])
    assert white == pytest.approx(4e-24, rel=0.01)
    assert flicker == pytest.approx(4e-20, rel=0.01)


def test_device_noise_that_does_not_add_up_fails(tmp_path, noise_file):
    text = noise_file.read_text().splitlines()
    values = text.index("Values:")
    text[values + 3] = "\t1.0e-3"
    (tmp_path / "bad.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        jitter.device_noise(tmp_path / "bad.raw")


@pytest.mark.parametrize("content", ["", "Title: x\nNo. Points: 2\n", None])
def test_bad_raw_files_fail(tmp_path, content):
    path = tmp_path / "case.raw"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ValueError):
        jitter.read_raw(path)


def test_truncated_raw_fails(tmp_path, noise_file):
    text = noise_file.read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        jitter.read_raw(tmp_path / "cut.raw")


def test_ring_devices_and_signs():
    subcircuits = jitter.parse_subcircuits((CASES / "jitter_ring.spice").read_text())
    devices = jitter.flatten((CASES / "jitter_top.spice").read_text(), subcircuits)
    assert devices["xdco.xmt1"][0] == ["xdco.t1", "xdco.nd", "0", "0"]
    local = jitter.ring_devices(devices)
    assert "xdco.xnd" not in local
    assert local["xdco.xr1p"].stage_sides == {0: 1}
    assert local["xdco.xr1n"].stage_sides == {0: -1}
    assert local["xdco.xsp10"].stage_sides == {0: 1}
    assert local["xdco.xmt1"].stage_sides == {0: 0}
    # the tail's current goes to the side whose base is higher, out of that node
    high_p = {"outp": 1.7, "outn": 1.5}
    high_n = {"outp": 1.5, "outn": 1.7}
    assert jitter.flicker_sign(local["xdco.xmt1"], 0, high_p) == -1
    assert jitter.flicker_sign(local["xdco.xmt1"], 0, high_n) == 1
    assert jitter.flicker_sign(local["xdco.xr1n"], 0, high_p) == -1


def test_flatten_port_count_mismatch_fails():
    subcircuits = jitter.parse_subcircuits((CASES / "jitter_ring.spice").read_text())
    with pytest.raises(jitter.JitterError):
        jitter.flatten("xdco VCML 0 OUTP dco\n", subcircuits)


def test_fill_leaves_nothing_open(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter, "DECKS", tmp_path)
    (tmp_path / "deck.sp").write_text("title\n.include @HEADER@\n@CODES@\n")
    assert jitter.fill("deck.sp", {"HEADER": "h.spice", "CODES": "op"}) == "title\n.include h.spice\nop\n"
    with pytest.raises(jitter.JitterError):
        jitter.fill("deck.sp", {"HEADER": "h.spice"})


def test_code_lines():
    text = jitter.code_lines(17, 151)
    assert "let level = v(vdd) * 1\nalter vb0" in text
    assert "let level = v(vdd) * 0\nalter vb1" in text
    assert "let level = v(vdd) * 1\nalter vb4" in text
    assert "let level = v(vdd) * 1\nalter vf7" in text
    assert "let level = v(vdd) * 0\nalter vf3" in text


def test_read_print(tmp_path):
    (tmp_path / "edges.txt").write_text("tfirst = 1.417387e-08\ntlast = 1.917509e-08\n")
    assert jitter.read_print(tmp_path / "edges.txt") == {"tfirst": 1.417387e-08, "tlast": 1.917509e-08}
    (tmp_path / "bad.txt").write_text("tfirst = none\n")
    with pytest.raises(ValueError):
        jitter.read_print(tmp_path / "bad.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        jitter.read_print(tmp_path / "empty.txt")
    with pytest.raises(ValueError):
        jitter.read_print(tmp_path / "missing.txt")


def test_entry_node_is_the_first_that_carries_the_noise():
    assert jitter.entry_node([0.4, 0.0, 0.4, 1.0]) == 0
    assert jitter.entry_node([1e-6, 0.0, 0.4, 1.0]) == 2
    assert jitter.entry_node([1.0, 0.0, 0.4, 1e-6]) == 0
    assert jitter.entry_node([0.0, 0.0, 0.0, 1.0]) == 3
    with pytest.raises(ValueError):
        jitter.entry_node([])
    with pytest.raises(ValueError):
        jitter.entry_node([1.0, -1.0])


def test_plot_sources_writes_a_png(tmp_path):
    f = jitter.offsets(200)
    sources = [jitter.Source("dco", np.full(f.size, 1e-13), "dco"),
               jitter.Source("tdc", np.full(f.size, 1e-12), "input")]
    jitter.plot_sources(sources, TestLoop(), f, tmp_path / "noise.png", "test")
    assert (tmp_path / "noise.png").read_bytes()[:4] == b"\x89PNG"


# by-source table

REPORT = """lock code band 14 fine 158, 3.2030 GHz, fine step 0.790 MHz
jitter below is an estimate from the ring's ISF and device noise, 10 kHz to 50 MHz
jitter_ps = 13.500
jitter_dco_ring_ps = 8.440
jitter_dco_swing_servo_ps = 9.590
jitter_reference_ps = 0.120
"""


def test_report_round_trip():
    out = io.StringIO()
    jitter.report(13.5, {"DCO ring": 8.44, "DCO swing servo": 9.59, "reference": 0.12}, out)
    assert jitter.read_report(out.getvalue()) == jitter.read_report(REPORT) == {
        "jitter_ps": 13.5, "jitter_dco_ring_ps": 8.44, "jitter_dco_swing_servo_ps": 9.59,
        "jitter_reference_ps": 0.12}


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("jitter_ps = 13.500\n", ""),
    "jitter_ps = 13.500\n",
    REPORT.replace("0.120", "nan"),
    REPORT.replace("0.120", "-0.120"),
])
def test_an_unfinished_or_garbled_report_fails(text):
    with pytest.raises(ValueError):
        jitter.read_report(text)


def test_source_table_puts_each_corner_in_its_column(tmp_path):
    (tmp_path / "tt.log").write_text(REPORT)
    (tmp_path / "slow.log").write_text(REPORT.replace("13.500", "15.250").replace("8.440", "9.125"))
    text = jitter.write_source_table(tmp_path, ("tt", "slow"))
    assert (tmp_path / jitter.TABLE_FILE).read_text() == text
    lines = text.splitlines()
    assert lines[1].split() == ["source", "tt", "slow"]
    assert lines[2].split() == ["dco", "ring", "8.44", "9.12"]
    assert lines[-1].split() == ["total", "(rss)", "13.50", "15.25"]
    with pytest.raises(jitter.JitterError, match="fast.log"):
        jitter.write_source_table(tmp_path, ("tt", "slow", "fast"))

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
    # a degenerated tail's resistor counts with its pair, the tail line's does not
    assert local["xdco.xrt2"].stage_sides == {1: 0}
    assert "xdco.xrnd" not in local and "xdco.xnd2" not in local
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


# where a device's current enters

FOLD = {
    "xdco.xmu": (["xdco.ng", "xdco.ng", "0", "0"], "sg13_hv_nmos"),
    "xdco.xmf7": (["xdco.df7", "xdco.ng", "0", "0"], "sg13_hv_nmos"),
    "xdco.xsf7": (["xdco.fsum", "fine7", "xdco.df7", "0"], "sg13_hv_nmos"),
    "xdco.xpf": (["xdco.fsum", "xdco.fsum", "vcml_dco", "vcml_dco"], "sg13_hv_pmos"),
    "xdco.xpfm": (["xdco.nd", "xdco.fsum", "vcml_dco", "vcml_dco"], "sg13_hv_pmos"),
    "xdco.xnd": (["xdco.nd", "xdco.nd", "0", "0"], "sg13_hv_nmos"),
    "xdco.xmt1": (["xdco.t1", "xdco.nd", "0", "0"], "sg13_hv_nmos"),
    "xdco.xmtb": (["xdco.ot", "ib_dco", "0", "0"], "sg13_hv_nmos"),
    "xdco.xmo2": (["xdco.vg", "vsw", "xdco.ot", "0"], "sg13_hv_nmos"),
    "xdco.xrr": (["xdco.tap", "xdco.sr", "0"], "rppd"),
    "xdco.xmo1": (["xdco.o1", "xdco.tap", "xdco.ot", "0"], "sg13_hv_nmos"),
    "xdco.xla0": (["xdco.g0", "band0", "0", "0"], "sg13_hv_nmos"),
    "xdco.xsp10": (["xdco.p1s0", "xdco.g0", "vcml_dco", "vcml_dco"], "sg13_hv_pmos"),
    "xdco.xrp10": (["xdco.p1", "xdco.p1s0", "0"], "rppd"),
    "xdco.xc1": (["xdco.p1", "xdco.n1"], "cap_cmim"),
}
NODES = ["ib_dco", "vsw", "xdco.ng", "xdco.nd", "xdco.vg"]


def test_a_dac_device_enters_where_its_drain_current_goes():
    entries = jitter.entry_nodes(FOLD, NODES, stops=["xdco.p1", "xdco.t1"])
    # the unit's drain is ng, the DAC device's current is folded onto nd
    assert entries["xdco.xmu"] == 2
    assert entries["xdco.xmf7"] == 3
    assert entries["xdco.xsf7"] == 3
    assert entries["xdco.xpfm"] == 3
    # the servo's tail current reaches vg through the pair, and the tap through its gate
    assert entries["xdco.xmtb"] == 4
    assert entries["xdco.xrr"] == 4
    # a load switch acts on the ring directly, and a capacitor carries no current
    assert "xdco.xsp10" not in entries
    assert "xdco.xla0" not in entries
    assert "xdco.xc1" not in entries


def test_entry_ties_go_to_the_earlier_node():
    devices = {"xbias.xr": (["ib_dco", "vsw", "0"], "rppd")}
    assert jitter.entry_nodes(devices, NODES) == {"xbias.xr": 0}
    assert jitter.entry_nodes(devices, ["vsw", "ib_dco"]) == {"xbias.xr": 0}


def test_assignment_does_not_follow_a_small_share():
    f = np.ones(3)
    # a DAC device shows 2 % of its nd contribution at ng, which the old 1 % rule took
    candidates = {"xdco.xmf7": [0 * f, 0 * f, 0.02 * f, 1.0 * f, 0 * f],
                  "xmota": [0 * f, 0.3 * f, 0 * f, 0 * f, 0.1 * f]}
    assigned, unplaced = jitter.assign_devices(candidates, {"xdco.xmf7": 3})
    assert assigned == {"xdco.xmf7": 3, "xmota": 1}
    assert unplaced == ["xmota"]
    reordered = {"xmota": [0 * f, 0.1 * f, 0 * f, 0 * f, 0.3 * f]}
    assert jitter.assign_devices(reordered, {})[0] == {"xmota": 4}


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


# cut estimate

def two_pair_run(inner, output, kicks=20, spacing=8.025):
    """Edges of a ring whose pairs take turns at being kicked, each with its own ISF."""
    times, stages = jitter.kick_schedule(kicks, spacing * PERIOD, 20e-9)
    count = int(2 * kicks * spacing) + 80
    edges = 20e-9 - 5 * PERIOD + 0.41 * PERIOD + np.arange(count) * PERIOD
    for kick, stage in zip(times, stages):
        last = edges[edges < kick][-1]
        phase = ((kick - last) / PERIOD) % 1
        sensitivity = inner if stage == 0 else output
        edges = np.where(edges > kick, edges - sensitivity(phase) * CHARGE * PERIOD / (2 * np.pi), edges)
    return edges, times, stages


def cosine(phase):
    return 1.5e13 * np.cos(2 * np.pi * phase) - 3e12


def test_kick_schedule_alternates_the_pairs():
    times, stages = jitter.kick_schedule(3, 2.5e-9, 20e-9)
    assert list(stages) == [0, 2, 0, 2, 0, 2]
    assert times[0] == pytest.approx(20e-9 + jitter.KICK_EDGE + 0.5 * jitter.KICK_WIDTH)
    assert np.allclose(np.diff(times), 2.5e-9)
    with pytest.raises(ValueError):
        jitter.kick_schedule(0, 2.5e-9)


def test_each_pair_gets_its_own_isf():
    edges, times, stages = two_pair_run(sine, cosine)
    isfs, period = jitter.isf_by_pair(edges, times, stages, CHARGE, harmonics=6)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    grid = np.linspace(0, 1, 40, endpoint=False)
    assert np.allclose(isfs[0](grid), sine(grid), atol=3e11)
    assert np.allclose(isfs[2](grid), cosine(grid), atol=3e11)
    assert isfs[0].mean() == pytest.approx(4e12, rel=0.05)
    assert isfs[2].mean() == pytest.approx(-3e12, rel=0.05)
    swapped, _ = jitter.isf_by_pair(edges, times, 2 - stages, CHARGE, harmonics=6)
    assert np.allclose(swapped[2](grid), sine(grid), atol=3e11)


def test_a_later_window_reads_the_same_step():
    edges, times, stages = two_pair_run(sine, cosine, spacing=12.0125)
    early, _ = jitter.isf_by_pair(edges, times, stages, CHARGE, settle=3, harmonics=6)
    late, _ = jitter.isf_by_pair(edges, times, stages, CHARGE, settle=7, harmonics=6)
    assert late[0].rms() == pytest.approx(early[0].rms(), rel=1e-3)
    with pytest.raises(ValueError):
        jitter.isf_by_pair(edges, times, stages, CHARGE, settle=9, harmonics=6)


def test_isf_by_pair_bad_input():
    edges, times, stages = two_pair_run(sine, cosine)
    with pytest.raises(ValueError):
        jitter.isf_by_pair(edges, times, stages[:-1], CHARGE)
    with pytest.raises(ValueError):
        jitter.isf_by_pair(edges, times, stages, 0.0)


def test_injections_step_one_node_at_a_time():
    begins, ends = jitter.sensitivity_schedule(2, start=14e-9, settle=6e-9, measure=5e-9)
    assert np.allclose(ends, [19e-9, 30e-9, 41e-9, 52e-9])
    assert np.allclose(begins, [0, 19e-9, 30e-9, 41e-9])
    lines = jitter.injection_lines(["xdco.nd", "xdco.vg"], [1e-6, 2e-6], begins).splitlines()
    assert lines[0].startswith("istep0 0 xdco.nd pwl(0 1e-06 ")
    assert lines[1].startswith("istep1 0 xdco.vg pwl(0 0 ")

    def level(line, time):
        values = [float(value) for value in line[line.index("(") + 1:-1].split()]
        return np.interp(time, values[0::2], values[1::2])

    middles = 0.5 * (begins + ends) + 1e-9
    assert [level(lines[0], time) for time in middles] == pytest.approx([1e-6, -1e-6, 0, 0])
    assert [level(lines[1], time) for time in middles] == pytest.approx([0, 0, 2e-6, -2e-6])


def stepped_run(slopes, ends, swings, coupling=0.0, lag=0.0):
    """A ring whose frequency follows two nodes, each stepped in turn as scheduled.

    The second node follows the first's steps by `coupling`, and with a lag
    both approach their levels with that time constant.
    """
    t = np.arange(0, ends[-1], PERIOD / 40)
    begins = np.r_[0.0, ends[:-1]]
    targets = []
    for number, swing in enumerate(swings):
        target = np.zeros(t.size)
        target[(t >= begins[2 * number]) & (t < ends[2 * number])] = swing
        target[(t >= begins[2 * number + 1]) & (t < ends[2 * number + 1])] = -swing
        targets.append(target)
    targets[1] = targets[1] + coupling * targets[0]
    voltages = []
    for target in targets:
        if lag:
            v = np.zeros(t.size)
            for index in range(1, t.size):
                v[index] = v[index - 1] + (target[index] - v[index - 1]) * (t[index] - t[index - 1]) / lag
        else:
            v = target
        voltages.append(0.8 + v)
    frequency = 3.2e9 + sum(slope * (v - 0.8) for slope, v in zip(slopes, voltages))
    phase = np.cumsum(np.r_[0.0, 0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t)])
    return t, 0.3 * np.sin(2 * np.pi * phase), voltages


def test_ring_sensitivities_recover_each_slope():
    _, ends = jitter.sensitivity_schedule(2)
    slopes = [1.26e9, -0.94e9]
    t, vd, voltages = stepped_run(slopes, ends, [3e-3, 35e-3])
    found, drift = jitter.ring_sensitivities(t, vd, voltages, ends)
    assert found == pytest.approx(slopes, rel=0.01)
    assert drift < 0.02
    t, vd, voltages = stepped_run(slopes[::-1], ends, [35e-3, 3e-3])
    assert jitter.ring_sensitivities(t, vd, voltages, ends)[0] == pytest.approx(slopes[::-1], rel=0.01)


def test_a_node_that_follows_another_is_read_where_it_is():
    _, ends = jitter.sensitivity_schedule(2)
    slopes = [1.26e9, -0.94e9]
    t, vd, voltages = stepped_run(slopes, ends, [3e-3, 35e-3], coupling=0.5, lag=1e-9)
    found, _ = jitter.ring_sensitivities(t, vd, voltages, ends)
    assert found == pytest.approx(slopes, rel=0.02)


def test_an_unsettled_window_shows_its_drift():
    _, ends = jitter.sensitivity_schedule(2)
    _, drift = jitter.ring_sensitivities(*stepped_run([1.26e9, -0.94e9], ends, [3e-3, 35e-3], lag=20e-9), ends)
    assert drift > 0.05


def test_ring_sensitivities_bad_input():
    _, ends = jitter.sensitivity_schedule(2)
    t, vd, voltages = stepped_run([1.26e9, -0.94e9], ends, [3e-3, 35e-3])
    with pytest.raises(ValueError):
        jitter.ring_sensitivities(t, vd, voltages, ends[:3])
    with pytest.raises(ValueError):
        jitter.ring_sensitivities(t, vd, [voltages[0], np.full(t.size, 0.8)], ends)
    half = t.size // 2
    with pytest.raises(ValueError):
        jitter.ring_sensitivities(t[:half], vd[:half], [v[:half] for v in voltages], ends)


def write_sensitivity_runs(folder, slopes, transfers, swings=(3e-3, 35e-3)):
    _, ends = jitter.sensitivity_schedule(2)
    t, vd, voltages = stepped_run(slopes, ends, list(swings))
    outp, outn = 1.5 + 0.5 * vd, 1.5 - 0.5 * vd
    rows = ["time v(outp) v(outn) v(xdco.nd) v(xdco.vg)"]
    rows += [f"{a:.12e} {b:.9e} {c:.9e} {d:.9e} {e:.9e}" for a, b, c, d, e in zip(t, outp, outn, *voltages)]
    (folder / "sensitivity_steps.txt").write_text("\n".join(rows) + "\n")
    for number, (_, node, _) in enumerate(jitter.CONTROL_NODES):
        for sign, label in ((1, "up"), (-1, "down")):
            moved = {node: 0.8 + sign * 1e-3}
            for target, transfer in zip(jitter.RING_CONTROLS, transfers[number]):
                moved.setdefault(target, 0.8 + sign * 1e-3 * transfer)
            text = "".join(f"v({name}) = {value:.9e}\n" for name, value in moved.items())
            (folder / f"sensitivity_op{number}_{label}.txt").write_text(text)


def test_every_control_node_reaches_the_ring_through_its_transfers(tmp_path):
    transfers = [[-0.0055, 0.0135], [-0.40, 0.70], [0.82, -2.25], [1.0, 0.0], [0.0, 1.0]]
    write_sensitivity_runs(tmp_path, [1.11e9, -0.95e9], transfers)
    sensitivities, drift, found, slopes = jitter.read_stepped_sensitivity(tmp_path)
    assert slopes == pytest.approx([1.11e9, -0.95e9], rel=0.01)
    assert found == pytest.approx(np.array(transfers), rel=1e-6, abs=1e-9)
    expected = [1.11e9 * nd - 0.95e9 * vg for nd, vg in transfers]
    assert sensitivities == pytest.approx(expected, rel=0.01)
    assert drift < 0.02


def test_a_missing_or_garbled_sensitivity_run_fails(tmp_path):
    transfers = [[0.0, 0.01], [-0.4, 0.7], [0.8, -2.2], [1.0, 0.0], [0.0, 1.0]]
    write_sensitivity_runs(tmp_path, [1.11e9, -0.95e9], transfers)
    (tmp_path / "sensitivity_op2_down.txt").write_text("v(xdco.ng) = 8.0e-01\nv(xdco.nd) = 8.0e-01\n")
    with pytest.raises(ValueError, match="vg"):
        jitter.read_stepped_sensitivity(tmp_path)
    (tmp_path / "sensitivity_op2_down.txt").unlink()
    with pytest.raises(ValueError):
        jitter.read_stepped_sensitivity(tmp_path)
    with pytest.raises(ValueError):
        jitter.read_stepped_sensitivity(tmp_path / "nowhere")


def test_operating_point_runs_print_the_ring_controls():
    lines = jitter.operating_point_runs().splitlines()
    assert lines[0] == "alter iop0 dc = 2e-07"
    assert "print v(xdco.ng) v(xdco.nd) v(xdco.vg) > sensitivity_op2_up.txt" in lines
    assert lines[-1] == "alter iop4 dc = 0"


def test_model_jitter_needs_a_known_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(jitter.JitterError):
        jitter.model_jitter({"lock_band": 14, "lock_fine": 117}, None, tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ValueError):
        jitter.model_jitter({"lock_band": 14, "lock_fine": 117, "kdco_local_mhz_per_code": 0.9,
                             "tdc_step_ps": 5.2}, None, tmp_path)


def write_kick_run(folder, kicks=20, step=0.009, missing=None):
    """The files of a kick run whose pairs have the ISFs sine and cosine.

    Each kick also lifts its pair's differential voltage by `step`, gone half a period later.
    """
    edges, times, stages = two_pair_run(sine, cosine, kicks)
    t = np.arange(edges[0] - PERIOD, edges[-1], PERIOD / 60)
    phase = np.interp(t, edges, np.arange(edges.size))
    columns = {}
    for number, (p, n) in enumerate(jitter.RING_PAIRS):
        jumps = np.zeros(t.size)
        for kick in times[stages == number]:
            jumps += step * np.clip(1 - (t - kick) / (0.5 * PERIOD), 0, 1) * (t > kick)
        differential = 0.3 * np.sin(2 * np.pi * (phase + (2 - number) / 3)) + jumps
        columns[p], columns[n] = 1.5 + 0.5 * differential, 1.5 - 0.5 * differential
    names = [f"v({node})" for node in jitter.RING_NODES]
    rows = ["time " + " ".join(names)]
    rows += [" ".join(f"{value:.12e}" for value in row)
             for row in zip(t, *[columns[node] for node in jitter.RING_NODES])]
    (folder / "kicks.txt").write_text("\n".join(rows) + "\n")
    settings = {"band": 14, "fine": 117, "kicks": kicks, "kick_current_a": 100e-6, "kick_width_s": 4e-12,
                "kick_edge_s": 2e-12, "kick_delay_s": 20e-9, "kick_interval_s": 8.025 * PERIOD}
    settings.pop(missing, None)
    (folder / "kicks_setup.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in settings.items()))


def test_kick_run_files_give_each_pair(tmp_path):
    write_kick_run(tmp_path)
    isfs, scales, period, setup = jitter.measure_kicks(tmp_path)
    grid = np.linspace(0, 1, 40, endpoint=False)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert np.allclose(isfs[0](grid), sine(grid), atol=5e11)
    # pair 2 crosses a third of a cycle after pair 1 in the stand-in
    assert np.allclose(isfs[1](grid + 1 / 3), isfs[0](grid), atol=2e10)
    assert not np.allclose(isfs[1](grid), isfs[0](grid), atol=1e12)
    assert isfs[1].rms() == isfs[0].rms() and isfs[1].mean() == isfs[0].mean()
    assert np.allclose(isfs[2](grid), cosine(grid), atol=5e11)
    assert scales[0] == scales[1] == pytest.approx(CHARGE * 0.3 / 0.009, rel=0.05)
    assert scales[2] == pytest.approx(CHARGE * 0.3 / 0.009, rel=0.05)
    assert (setup["band"], setup["fine"]) == (14, 117)


@pytest.mark.parametrize("missing", ["kick_interval_s", "band"])
def test_a_kick_run_without_its_settings_fails(tmp_path, missing):
    write_kick_run(tmp_path, missing=missing)
    with pytest.raises(ValueError):
        jitter.measure_kicks(tmp_path)


def test_a_kick_run_that_stopped_early_fails(tmp_path):
    write_kick_run(tmp_path)
    text = (tmp_path / "kicks.txt").read_text().splitlines()
    (tmp_path / "kicks.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(ValueError):
        jitter.measure_kicks(tmp_path)


def test_stage_delay_of_a_lagging_pair():
    t = np.arange(0, 10e-9, PERIOD / 200)
    first = np.sin(2 * np.pi * t / PERIOD)
    for delay in (0.17, 0.67):
        second = np.sin(2 * np.pi * (t / PERIOD - delay))
        assert jitter.stage_delay(t, first, second, 8e-9) == pytest.approx(delay, abs=2e-3)
        assert jitter.stage_delay(t, second, first, 8e-9) == pytest.approx(1 - delay, abs=2e-3)
    with pytest.raises(ValueError):
        jitter.stage_delay(t, first, first, 1e-9)


def test_a_shifted_isf_is_read_later():
    edges, kicks = synthetic_run(sine)
    isf, _ = jitter.isf_from_kicks(edges, kicks, CHARGE)
    later = jitter.ShiftedIsf(isf, 0.25)
    assert later(0.5)[0] == pytest.approx(isf(0.25)[0])
    assert later(0.25)[0] == pytest.approx(isf(0.0)[0])


def test_a_device_reaching_nd_and_vg_counts_with_its_cross_spectrum():
    slopes = (1.05e9, -0.96e9)
    a = np.array([1e-14, 4e-16])
    # noise at nd alone, then the same noise at both in phase, then in opposite phase
    assert jitter.ring_frequency_noise(slopes, a, 0 * a, a) == pytest.approx(1.05e9 ** 2 * a)
    assert jitter.ring_frequency_noise(slopes, a, a, 4 * a) == pytest.approx((1.05e9 - 0.96e9) ** 2 * a)
    assert jitter.ring_frequency_noise(slopes, a, a, 0 * a) == pytest.approx((1.05e9 + 0.96e9) ** 2 * a)
    # a fine DAC device: a quarter of its effect through nd, the rest through the servo, both raising f
    nd, vg = 1e-14, (3 * 1.05 / 0.96) ** 2 * 1e-14
    both = (np.sqrt(nd) - np.sqrt(vg)) ** 2
    assert jitter.ring_frequency_noise(slopes, nd, vg, both) == pytest.approx(16 * 1.05e9 ** 2 * nd)

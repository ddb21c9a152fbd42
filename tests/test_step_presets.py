import numpy as np
import pytest

from hull_chime import locked_presets, measure, step_presets
from hull_chime.step_presets import PresetError

PERIOD = 1 / 3.2e9


def model_log(path, **changes):
    values = {"lock_band": 29, "lock_fine": 183, "locked_band": 29, "locked_fine": 180, "locked_alpha": 3715,
              "locked_rho": 52, "locked_tdc_step": 1077, "locked_target": 3188, "locked_interval_ps": 341.848,
              "kdco_local_mhz_per_code": 0.551}
    values.update(changes)
    lines = ["DCO locks at band 29, fine 183"] + [f"{name} = {value}" for name, value in values.items()
                                                 if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_lock_code_and_the_target_interval_come_from_the_model_log(tmp_path):
    preset = step_presets.read_model_log(model_log(tmp_path / "model.log"))
    assert preset["band"] == 29 and preset["fine"] == 183
    assert preset["alpha"] == 3715 and preset["rho"] == 52 and preset["tdc_step"] == 1077
    # the locked run's interval less a quarter of a 3.2 GHz period
    assert preset["interval_ps"] == pytest.approx(341.848 - 78.125)


@pytest.mark.parametrize("changes", [{"lock_fine": None}, {"locked_rho": "x"}])
def test_a_short_or_garbled_model_log_fails(tmp_path, changes):
    with pytest.raises(PresetError):
        step_presets.read_model_log(model_log(tmp_path / "model.log", **changes))


def square(time, edges, width):
    level = np.zeros(time.size)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = 1.2
    return level


def write_open_run(folder, frequency, phase_s=0.1e-9, ref_fall=5.2e-9, stop=62e-9, setup=True):
    folder.mkdir()
    time = np.arange(0, stop, 2e-12)
    dco_edges = np.arange(phase_s, stop, 1 / frequency)
    ref_edges = ref_fall + 5.015e-9 + np.arange(0, stop, 10e-9)
    ckv = square(time, dco_edges, 0.5 / frequency)
    ref = square(time, ref_edges, 5e-9)
    lines = ["time v(ckv) v(ref)"] + [f"{t:.6e} {a:.4f} {b:.4f}" for t, a, b in zip(time, ckv, ref)]
    (folder / "step_edges.txt").write_text("\n".join(lines) + "\n")
    if setup:
        (folder / "step_setup.txt").write_text(f"divide_ratio = 32\nref_fall_s = {ref_fall}\nvdd_v = 1.14\n")
    return folder


def test_a_fast_open_loop_lowers_the_code_and_moves_ref_earlier(tmp_path):
    preset = step_presets.read_model_log(model_log(tmp_path / "model.log"))
    on_time = step_presets.corrected(preset, write_open_run(tmp_path / "on", 3.2e9))
    fast = step_presets.corrected(preset, write_open_run(tmp_path / "fast", 3.2e9 + 2.2 * 0.551e6))
    assert on_time["fine"] == 183 and fast["fine"] == 181
    assert abs(on_time["ref_fall_ns"] - 5.2) <= PERIOD / 2 * 1e9
    new_edge = on_time["ref_fall_ns"] * 1e-9 + 35.015e-9
    phase = ((new_edge + preset["interval_ps"] * 1e-12 - 0.1e-9) * 3.2e9) % 1
    assert min(phase, 1 - phase) < 0.01
    assert fast["open_loop_ghz"] == pytest.approx(3.2012, abs=3e-4)
    # two codes down put the DCO edge at the first REF edge 2 * 0.551 MHz * 40.2 ns / 3.2 GHz later
    edges = measure.read_wrdata(tmp_path / "fast" / "step_edges.txt", ["v(ckv)", "v(ref)"])
    timing = locked_presets.open_loop_timing(edges["time"], edges["v(ckv)"], edges["v(ref)"], 0.6, 5.2e-9,
                                             preset["interval_ps"] * 1e-12, 42e-9, 40e-9)
    later = fast["ref_fall_ns"] * 1e-9 - timing["ref_fall_s"]
    assert later == pytest.approx(2 * 0.551e6 * timing["edge_time_s"] / 3.2e9, rel=1e-6)
    assert later > 0


def test_a_run_without_its_setup_fails(tmp_path):
    preset = step_presets.read_model_log(model_log(tmp_path / "model.log"))
    with pytest.raises(ValueError, match="no such file"):
        step_presets.corrected(preset, write_open_run(tmp_path / "run", 3.2e9, setup=False))


def test_the_section_has_the_wide_gear_and_each_corner(tmp_path):
    corners = {name: step_presets.read_model_log(model_log(tmp_path / f"{name}.log", lock_band=band))
               for name, band in (("tt", 14), ("slow", 29), ("fast", 5))}
    corners["fast"]["ref_fall_ns"] = 5.31
    text = step_presets.section(corners)
    assert ".param ref_fall={vdd < 1.17 ? 5.2000n : vdd > 1.23 ? 5.3100n : 5.2000n}" in text
    assert text.count('"+wide_gear" "+phase_log"') == 3
    assert '"+preset_band=29"' in text[text.index(".if"):text.index(".elseif")]
    assert '"+preset_band=14"' in text[text.index(".else\n"):]
    corners["fast"]["ref_fall_ns"] = 5.45
    with pytest.raises(PresetError, match="timing"):
        step_presets.section(corners)
    corners["fast"]["ref_fall_ns"] = 5.31
    corners["tt"]["fine"] = 256
    with pytest.raises(PresetError, match="out of range"):
        step_presets.section(corners)

from pathlib import Path

import numpy as np
import pytest

from hull_chime import bench_tdc, locked_presets
from hull_chime.locked_presets import PresetError

ROOT = Path(__file__).resolve().parent.parent
BITS = (8, 8)
PERIOD = 1 / 3.2e9


# presets

def test_presets_of_the_first_typical_locked_run_come_back_from_its_measurements():
    preset = locked_presets.presets(14, 134, 0.886e6, 0.886e6, 1086 / 65536 / 3.2e9, 50.5, BITS)
    expected = {"band": 14, "fine": 132, "alpha": 2309, "rho": 32, "tdc_step": 1086, "target": 3428}
    assert {key: preset[key] for key in locked_presets.PRESET_NAMES} == expected


def test_gains_follow_the_inverse_of_k_dco():
    fast = locked_presets.presets(5, 81, 1.2e6, 1.2e6, 5e-12, 50, BITS)
    slow = locked_presets.presets(5, 81, 0.6e6, 0.6e6, 5e-12, 50, BITS)
    assert slow["alpha"] == pytest.approx(2 * fast["alpha"], abs=1)
    assert slow["rho"] == pytest.approx(2 * fast["rho"], abs=1)


def test_g_target_and_imposed_code_follow_the_step():
    preset = locked_presets.presets(5, 81, 1e6, 1e6, 6e-12, 40, BITS)
    assert preset["tdc_step"] == round(6e-12 * 3.2e9 * 65536) == 1258
    assert preset["target"] == round(40 * 1258 / 16)
    # a quarter of a 312.5 ps period is 13.02 steps of 6 ps
    assert preset["imposed_code"] == pytest.approx(40 + 13.02, abs=0.01)


def test_the_preset_sits_below_the_lock_code_by_the_finer_step_shift():
    assert locked_presets.presets(5, 81, 0.5e6, 0.5e6, 5e-12, 50, BITS)["fine"] == 78
    assert locked_presets.presets(5, 81, 1.3e6, 1.3e6, 5e-12, 50, BITS)["fine"] == 80


@pytest.mark.parametrize("arguments", [
    (0, 0.5e6, 5e-12, 50), (0.5e6, -1, 5e-12, 50), (0.5e6, 0.5e6, 0, 50),
    (0.5e6, 0.5e6, 5e-12, 130), (0.5e6, 0.5e6, 5e-12, -2)])
def test_bad_measurements_fail(arguments):
    kdco, local, step, code_mid = arguments
    with pytest.raises(PresetError):
        locked_presets.presets(5, 81, kdco, local, step, code_mid, BITS)


def test_model_presets_from_a_linear_tdc():
    intervals = np.arange(100e-12, 800e-12, 7e-12)
    codes = np.floor((intervals - 30e-12) / 5e-12).astype(int)
    transfer = bench_tdc.transfer(intervals, codes)
    dco = {"lock_band": 30, "lock_fine": 73, "kdco_mhz_per_code": 0.55, "kdco_local_mhz_per_code": 0.56}
    preset = locked_presets.model_presets(dco, intervals, codes, transfer, BITS)
    # mid-window is the shortest pulse plus half a period, and the error a quarter period more
    assert preset["interval_ps"] == pytest.approx(100 + 156.25 + 78.125, abs=4)
    assert preset["band"] == 30 and preset["fine"] == 70
    assert preset["tdc_step"] == pytest.approx(5e-12 * 3.2e9 * 65536, abs=3)


def test_swept_interval_follows_the_codes_not_the_line():
    # steeper below 200 ps: 2.5 ps a code there, 5 ps above
    intervals = np.arange(100e-12, 700e-12, 3e-12)
    codes = np.where(intervals < 200e-12, (intervals - 100e-12) / 2.5e-12,
                     40 + (intervals - 200e-12) / 5e-12).astype(int) + 5
    assert locked_presets.swept_interval(intervals, codes, 25) == pytest.approx(150e-12, abs=3e-12)
    assert locked_presets.swept_interval(intervals, codes, 65) == pytest.approx(300e-12, abs=3e-12)
    with pytest.raises(PresetError, match="outside"):
        locked_presets.swept_interval(intervals, codes, 2)


# model bench output

def model_log(path, **changes):
    values = {"locked_band": 30, "locked_fine": 70, "locked_alpha": 3700, "locked_rho": 51,
              "locked_tdc_step": 1405, "locked_target": 3000, "locked_interval_ps": 390.5,
              "kdco_local_mhz_per_code": 0.561}
    values.update(changes)
    lines = ["DCO locks at band 30, fine 73"] + [f"{name} = {value}" for name, value in values.items()
                                                if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_log_is_read(tmp_path):
    preset = locked_presets.read_model_log(model_log(tmp_path / "model.log"))
    assert preset["band"] == 30 and preset["fine"] == 70 and preset["rho"] == 51
    assert preset["interval_ps"] == 390.5
    assert preset["kdco_hz_per_code"] == pytest.approx(0.561e6)


@pytest.mark.parametrize("changes", [{"locked_target": None}, {"locked_alpha": "nan?"}])
def test_a_short_or_garbled_model_log_fails(tmp_path, changes):
    with pytest.raises(PresetError):
        locked_presets.read_model_log(model_log(tmp_path / "model.log", **changes))


def test_a_missing_model_log_fails(tmp_path):
    with pytest.raises(PresetError, match="no such file"):
        locked_presets.read_model_log(tmp_path / "absent.log")


# open-loop run

def square(time, edges, width):
    level = np.zeros(time.size)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = 1.2
    return level


def open_run(frequency, phase_s, ref_fall=4.629e-9, stop=16e-9):
    time = np.arange(0, stop, 1e-12)
    dco_edges = np.arange(phase_s, stop, 1 / frequency)
    ref_edges = ref_fall + 5.015e-9 + np.arange(0, stop, 10e-9)
    return time, square(time, dco_edges, 0.5 / frequency), square(time, ref_edges, 5e-9), ref_edges[0]


def test_ref_timing_puts_the_wanted_interval_before_a_dco_edge():
    time, ckv, ref, first = open_run(3.2e9, 0.1e-9)
    timing = locked_presets.open_loop_timing(time, ckv, ref, 0.6, 4.629e-9, 369e-12)
    assert timing["frequency_hz"] == pytest.approx(3.2e9, rel=1e-4)
    assert timing["edge_time_s"] == pytest.approx(first, abs=2e-12)
    moved = timing["ref_fall_s"] - 4.629e-9
    assert abs(moved) <= PERIOD / 2
    # the new REF edge lies the wanted interval before a DCO edge
    new_ref = first + moved
    phase = ((new_ref + 369e-12 - 0.1e-9) / PERIOD) % 1
    assert min(phase, 1 - phase) < 0.01


def test_a_later_dco_moves_ref_later():
    time, ckv, ref, _ = open_run(3.2e9, 0.10e-9)
    early = locked_presets.open_loop_timing(time, ckv, ref, 0.6, 4.629e-9, 369e-12)["ref_fall_s"]
    time, ckv, ref, _ = open_run(3.2e9, 0.13e-9)
    late = locked_presets.open_loop_timing(time, ckv, ref, 0.6, 4.629e-9, 369e-12)["ref_fall_s"]
    assert late - early == pytest.approx(30e-12, abs=2e-12)


def test_an_open_loop_run_too_short_fails():
    time, ckv, ref, _ = open_run(3.2e9, 0.1e-9, stop=9.8e-9)
    with pytest.raises(PresetError, match="too short"):
        locked_presets.open_loop_timing(time, ckv, ref, 0.6, 4.629e-9, 369e-12)


def write_open_run(folder, frequency, setup=True):
    folder.mkdir()
    time, ckv, ref, _ = open_run(frequency, 0.1e-9)
    step = 2
    lines = ["time v(ckv) v(ref)"] + [f"{t:.6e} {a:.4f} {b:.4f}" for t, a, b in
                                       zip(time[::step], ckv[::step], ref[::step])]
    (folder / "locked_edges.txt").write_text("\n".join(lines) + "\n")
    if setup:
        (folder / "locked_setup.txt").write_text("divide_ratio = 32\nref_fall_s = 4.629e-9\nvdd_v = 1.14\n")
    return folder


def test_a_fast_open_loop_lowers_the_fine_code(tmp_path):
    preset = locked_presets.read_model_log(model_log(tmp_path / "model.log"))
    result = locked_presets.corrected(preset, write_open_run(tmp_path / "run", 3.2e9 + 2.2 * 0.561e6))
    assert result["fine"] == 68
    assert result["open_loop_fine"] == 70
    assert result["open_loop_ghz"] == pytest.approx(3.2012, abs=1e-4)


def test_an_open_loop_run_without_its_setup_fails(tmp_path):
    preset = locked_presets.read_model_log(model_log(tmp_path / "model.log"))
    with pytest.raises(ValueError, match="no such file"):
        locked_presets.corrected(preset, write_open_run(tmp_path / "run", 3.2e9, setup=False))


# deck section

def corner_presets():
    slow = {"band": 30, "fine": 70, "alpha": 3700, "rho": 51, "tdc_step": 1405, "target": 3000,
            "interval_ps": 390.0, "ref_fall_ns": 4.5}
    fast = {"band": 5, "fine": 80, "alpha": 1590, "rho": 22, "tdc_step": 1019, "target": 3300,
            "interval_ps": 340.0, "ref_fall_ns": 4.7}
    typical = {"band": 14, "fine": 117, "alpha": 2250, "rho": 31, "tdc_step": 1086, "target": 3428,
               "interval_ps": 330.0, "ref_fall_ns": 4.6}
    return {"slow": slow, "fast": fast, "tt": typical}


def test_section_picks_each_corner_by_its_supply():
    text = locked_presets.section(corner_presets())
    assert ".param ref_fall={vdd < 1.17 ? 4.500n : vdd > 1.23 ? 4.700n : 4.600n}" in text
    branches = [line for line in text.splitlines() if line.startswith((".if", ".elseif", ".else", ".endif"))]
    assert branches == [".if (vdd < 1.17)", ".elseif (vdd > 1.23)", ".else", ".endif"]
    slow_block = text[text.index(".if"):text.index(".elseif")]
    # band 30 is 11110 and fine 70 is 01000110, LSB first
    assert "v(band0)=0 v(band1)={vdd} v(band2)={vdd} v(band3)={vdd} v(band4)={vdd}" in slow_block
    assert ("v(fine0)=0 v(fine1)={vdd} v(fine2)={vdd} v(fine3)=0 v(fine4)=0 v(fine5)=0 v(fine6)={vdd} "
            "v(fine7)=0") in slow_block
    assert '"+alpha=3700" "+rho=51"' in slow_block and '"+preset_fine=70"' in slow_block


def test_section_puts_the_typical_presets_in_the_else_branch():
    text = locked_presets.section(corner_presets())
    typical = text[text.index(".else\n"):]
    assert '"+tdc_step=1086" "+alpha=2250" "+rho=31" "+target_fraction=3428"' in typical
    assert '"+preset_band=14" "+preset_fine=117"' in typical
    assert "v(band0)=0 v(band1)={vdd} v(band2)={vdd} v(band3)={vdd} v(band4)=0" in typical


def test_a_corner_without_an_open_loop_run_keeps_the_first_ref_timing():
    corners = corner_presets()
    del corners["slow"]["ref_fall_ns"]
    text = locked_presets.section(corners)
    assert ".param ref_fall={vdd < 1.17 ? 4.629n : vdd > 1.23 ? 4.700n : 4.600n}" in text
    assert "no open-loop run" in text[text.index(".if"):text.index(".elseif")]


@pytest.mark.parametrize("change", [{"fine": 256}, {"band": -1}])
def test_section_refuses_codes_out_of_range(change):
    corners = corner_presets()
    corners["fast"].update(change)
    with pytest.raises(PresetError, match="out of range"):
        locked_presets.section(corners)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_section_needs_every_corner(corner):
    corners = corner_presets()
    del corners[corner]
    with pytest.raises(PresetError, match=corner):
        locked_presets.section(corners)


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    code = locked_presets.main([str(tmp_path / "out.inc"), "--tt", str(tmp_path / "c.log"),
                                "--slow", str(tmp_path / "a.log"), "--fast", str(tmp_path / "b.log")])
    assert code == 1 and "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.inc").exists()


def test_committed_section_is_generated_for_every_corner():
    text = (ROOT / "benches" / "locked_presets.inc").read_text()
    assert "python3 -m hull_chime.locked_presets" in text.splitlines()[1]
    assert text.count(".model loop_logic") == 3
    for name in ("slow", "fast", "tt"):
        assert f"* {name}: model bench presets" in text

import io
import json
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from hull_chime import bench_model, lms
from hull_chime.bench_model import BenchError
import fine_step_waves

KDCO = 0.461e6


def counted(function):
    calls = []

    def wrapper(value):
        calls.append(value)
        return function(value)

    return wrapper, calls


# band and fine code search

def band_frequency(band):
    return 1.8e9 * 1.028 ** band


def test_band_search_finds_the_nearest_band():
    at, calls = counted(band_frequency)
    expected = min(range(32), key=lambda band: abs(band_frequency(band) - 3.2e9))
    assert bench_model.find_band(at) == expected == 21
    assert len(set(calls)) <= 7


def test_band_search_takes_the_lower_band_when_it_is_nearer():
    assert bench_model.find_band(lambda band: 3.0e9 + 0.081e9 * band) == 2
    assert bench_model.find_band(lambda band: 3.0e9 + 0.12e9 * band) == 2
    assert bench_model.find_band(lambda band: 3.0e9 + 0.14e9 * band) == 1


def test_band_search_at_the_ends():
    assert bench_model.find_band(lambda band: 3.5e9 + 1e6 * band) == 0
    assert bench_model.find_band(lambda band: 1.0e9 + 1e6 * band) == 31


def curved(code):
    return 3.14e9 + KDCO * code * (1 + 0.3 * (code - 128) / 256)


def test_lock_code_is_found_by_secant_steps():
    at, calls = counted(curved)
    expected = min(range(32, 224), key=lambda code: abs(curved(code) - 3.2e9))
    assert bench_model.find_lock_code(at) == expected
    assert len(set(calls)) <= 6


@pytest.mark.parametrize("offset", [-20e6, 20e6])
def test_lock_code_from_either_side_of_mid_code(offset):
    def at(code):
        return 3.2e9 + offset + KDCO * (code - 128)

    expected = int(round(128 - offset / KDCO))
    assert bench_model.find_lock_code(at) == expected


def test_lock_code_beyond_the_band_fails():
    with pytest.raises(BenchError):
        bench_model.find_lock_code(lambda code: 2.9e9 + KDCO * code)
    with pytest.raises(BenchError):
        bench_model.find_lock_code(lambda code: 3.5e9 + KDCO * code)


def test_a_falling_fine_code_fails():
    with pytest.raises(BenchError):
        bench_model.find_lock_code(lambda code: 3.3e9 - KDCO * code)


def test_secant_gain_of_a_known_curve():
    assert bench_model.secant_gain(lambda code: 1e6 * code ** 2, 100, 64) == pytest.approx(200e6)
    assert bench_model.secant_gain(lambda code: 3e9 + KDCO * code, 100, 16) == pytest.approx(KDCO)


def test_code_bits_are_lsb_first():
    assert bench_model.code_bits("band", 17, 5) == {"band0": 1, "band1": 0, "band2": 0, "band3": 0, "band4": 1}


# loop figures

def dco_figures(secant=KDCO, local=KDCO):
    return {"lock_ghz": 3.2, "kdco_mhz_per_code": secant / 1e6, "kdco_local_mhz_per_code": local / 1e6}


def test_loop_figures_at_the_design_gain():
    _, figures = bench_model.loop_figures(dco_figures(), 5e-12, (8, 8))
    assert figures["bandwidth_mhz"] == pytest.approx(1.91, abs=0.01)
    assert figures["peaking_db"] == pytest.approx(1.07, abs=0.01)
    assert figures["alpha"] * 256 == round(figures["alpha"] * 256)
    assert figures["settling_us"] == pytest.approx(1.64, abs=0.02)
    assert figures["settling_run_ns"] == pytest.approx(figures["settling_5pct_us"] * 1e3 + 320)


def test_a_local_gain_above_the_measured_one_widens_the_loop():
    _, steep = bench_model.loop_figures(dco_figures(local=1.14 * KDCO), 5e-12, (8, 8))
    _, flat = bench_model.loop_figures(dco_figures(secant=1.14 * KDCO), 5e-12, (8, 8))
    assert steep["bandwidth_mhz"] == pytest.approx(2.24, abs=0.01)
    assert flat["bandwidth_mhz"] < 1.7


def test_a_learnt_tdc_gain_scales_the_loop():
    _, short = bench_model.loop_figures(dco_figures(), 5e-12, (8, 8), tdc_gain_cycles=0.88 * 5e-12 * 3.2e9)
    assert short["detector_gain"] == pytest.approx(0.88)
    assert short["bandwidth_mhz"] == pytest.approx(1.65, abs=0.01)


def test_trimmed_gain_of_a_linear_tdc_is_its_step():
    learnt = bench_model.trimmed_gain(*linear_transfer(), dco_figures())
    period, drift = bench_model.lms_period(dco_figures())
    assert drift == pytest.approx(0.1, abs=KDCO / 100e6)
    assert period == pytest.approx(1 / (3.2e9 + drift * 100e6))
    assert learnt == pytest.approx(5e-12 / period, rel=0.015)


@pytest.mark.parametrize("kdco", [0.43e6, 0.89e6, 1.31e6])
def test_the_lms_offset_gives_a_tenth_of_a_cycle_at_any_kdco(kdco):
    offset = bench_model.lms_offset_codes(dco_figures(secant=kdco))
    assert abs(offset * kdco / 100e6 - 0.1) <= kdco / 100e6 / 2 + 1e-4


def test_the_lms_offset_turns_down_near_the_top_code():
    assert bench_model.lms_offset_codes({**dco_figures(), "lock_fine": 128}) == 22
    assert bench_model.lms_offset_codes({**dco_figures(), "lock_fine": 240}) == -22
    _, drift = bench_model.lms_period({**dco_figures(), "lock_fine": 240})
    assert drift == pytest.approx(-22 * KDCO / 100e6)


def test_project_rtl_has_the_lms_offset_parameters():
    scale, largest = bench_model.rtl_parameters(bench_model.SEQUENCER_RTL, ("LMS_DRIFT_SCALE", "LMS_OFFSET_MAX"))
    assert scale > 0 and 0 < largest < 128
    assert 0 < bench_model.rtl_target_fraction() < 1


def test_rtl_target_fraction(tmp_path):
    rtl = tmp_path / "registers.sv"
    rtl.write_text("always_ff begin\n  target_fraction <= 12'd2048;\nend\n")
    assert bench_model.rtl_target_fraction(rtl) == 0.5
    rtl.write_text("always_ff begin\n  target_fraction <= 12'd2048;\n  target_fraction <= 12'd1;\nend\n")
    with pytest.raises(BenchError):
        bench_model.rtl_target_fraction(rtl)
    with pytest.raises(BenchError):
        bench_model.rtl_target_fraction(tmp_path / "missing.sv")


# TDC step where the loop locks

def bent_transfer():
    """3 ps a code up to code 40 (190 ps), 6 ps a code above."""
    intervals = np.arange(70e-12, 861e-12, 9e-12)
    codes = np.where(intervals < 190e-12, (intervals - 70e-12) / 3e-12, 40 + (intervals - 190e-12) / 6e-12)
    return intervals, np.clip(np.floor(codes), 0, 127)


def test_lock_step_is_the_slope_where_the_loop_locks():
    intervals, codes = bent_transfer()
    gain = 0.015
    low = bench_model.lock_step_s(intervals, codes, gain, dco_figures(), target_cycles=25 * gain)
    high = bench_model.lock_step_s(intervals, codes, gain, dco_figures(), target_cycles=90 * gain)
    assert low == pytest.approx(3e-12, rel=0.1)
    assert high == pytest.approx(6e-12, rel=0.05)


def test_lock_step_outside_the_transfer_fails():
    intervals, codes = bent_transfer()
    with pytest.raises(BenchError):
        bench_model.lock_step_s(intervals, codes, 0.015, dco_figures(), target_cycles=0.99 * 200 * 0.015)
    with pytest.raises(BenchError):
        bench_model.lock_step_s(intervals, codes, 1.5, dco_figures(), target_cycles=0.5)
    with pytest.raises(BenchError):
        bench_model.lock_step_s(intervals[::40], codes[::40], 0.015, dco_figures(), target_cycles=0.5)


def test_rtl_fraction_bits(tmp_path):
    rtl = tmp_path / "loop_filter.sv"
    rtl.write_text("module m #(\n  parameter int ALPHA_FRAC = 8,\n  parameter int RHO_FRAC = 6\n);\nendmodule\n")
    assert bench_model.rtl_fraction_bits(rtl) == (8, 6)
    rtl.write_text("module m #(parameter int ALPHA_FRAC = 8);\nendmodule\n")
    with pytest.raises(BenchError):
        bench_model.rtl_fraction_bits(rtl)
    with pytest.raises(BenchError):
        bench_model.rtl_fraction_bits(tmp_path / "missing.sv")


def test_project_rtl_has_its_fraction_bits():
    alpha_bits, rho_bits = bench_model.rtl_fraction_bits()
    assert alpha_bits >= 5 and rho_bits >= 5


# trimmed TDC gain

def linear_transfer(step=5e-12):
    intervals = np.linspace(230e-12, 690e-12, 24)
    codes = np.clip(np.floor((intervals - 210e-12) / step), 0, 127)
    return intervals, codes


def test_trimmed_gain_error_is_small_for_a_linear_tdc():
    largest, errors = bench_model.trimmed_gain_error_pct(*linear_transfer(), dco_figures())
    assert len(errors) == 3
    assert largest == max(abs(error) for error in errors)
    assert largest < 1.5


@pytest.mark.parametrize("worst", [(0.9, 0.1, -2.5), (1.1, 0.7, 2.5)])
def test_the_worst_residual_is_picked_wherever_it_lies(monkeypatch, worst):
    factor, start, value = worst
    step = 5e-12

    def residual(transfer, period, drift, gain_start, start_cycles, reference_period_s):
        scale = transfer.step_s(230e-12, 690e-12) / step
        if abs(scale - factor) < 0.02 and start_cycles == start:
            return value
        return 0.5 if start_cycles < 0.4 else -0.7

    monkeypatch.setattr(lms, "gain_error_pct", residual)
    largest, errors = bench_model.trimmed_gain_error_pct(*linear_transfer(step), dco_figures())
    assert largest == 2.5
    assert errors[bench_model.STEP_SPREAD.index(factor)] == value
    assert errors[1] == -0.7


def test_trimmed_gain_error_fails_on_a_short_sweep():
    intervals, codes = linear_transfer()
    with pytest.raises(lms.LmsError):
        bench_model.trimmed_gain_error_pct(intervals[:10], codes[:10], dco_figures())


# hooks

def test_a_missing_hook_gives_no_figure():
    assert bench_model.hooked_figure("hull_chime.no_such_part:figure", {}, None, None) is None


def test_a_hook_gives_its_figures(monkeypatch):
    module = types.ModuleType("hull_chime_test_figures")
    module.figures = lambda measured, model, folder: {"jitter_ps": 13.25, "jitter_dco_ring_ps": 8.5}
    module.broken = lambda measured, model, folder: {"jitter_ps": 13.25, "jitter_dco_ring_ps": float("inf")}

    def failing(measured, model, folder):
        raise ValueError("kicks.txt: no such file")

    module.failing = failing
    monkeypatch.setitem(sys.modules, "hull_chime_test_figures", module)
    assert bench_model.hooked_figure("hull_chime_test_figures:figures", {}, None, None) == {
        "jitter_ps": 13.25, "jitter_dco_ring_ps": 8.5}
    with pytest.raises(BenchError, match="jitter_dco_ring_ps"):
        bench_model.hooked_figure("hull_chime_test_figures:broken", {}, None, None)
    with pytest.raises(BenchError, match="kicks.txt"):
        bench_model.hooked_figure("hull_chime_test_figures:failing", {}, None, None)


def test_a_hook_gives_its_figure(monkeypatch):
    module = types.ModuleType("hull_chime_test_hook")
    module.figure = lambda measured, model, folder: measured["value"] * 2
    module.broken = lambda measured, model, folder: float("nan")
    monkeypatch.setitem(sys.modules, "hull_chime_test_hook", module)
    assert bench_model.hooked_figure("hull_chime_test_hook:figure", {"value": 3.5}, None, None) == 7.0
    assert bench_model.hooked_figure("hull_chime_test_hook:absent", {}, None, None) is None
    with pytest.raises(BenchError):
        bench_model.hooked_figure("hull_chime_test_hook:broken", {}, None, None)


# simulator

@pytest.fixture
def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title of the deck\nvdd VDD 0 {vdd}\n.end\n")
    return header, netlist, deck


def fake_program(tmp_path, body):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return str(program)


def test_deck_text_puts_the_corner_after_the_title(tmp_path, corner_files):
    header, netlist, deck = corner_files
    simulator = bench_model.Simulator(tmp_path / "runs", header, netlist)
    lines = simulator.deck_text(deck, {"band0": 1, "fine7": 0}, [netlist]).splitlines()
    assert lines[0] == "* title of the deck"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    assert lines[4] == ".param band0=1 fine7=0"
    assert lines[-1] == ".end"


def test_a_clean_run_returns_its_folder(tmp_path, corner_files):
    header, netlist, deck = corner_files
    program = fake_program(tmp_path, "echo 'Warning: redefinition of .subckt'\necho done > out.txt\n")
    simulator = bench_model.Simulator(tmp_path / "runs", header, netlist, program)
    folder = simulator.run("first", deck)
    assert (folder / "out.txt").read_text() == "done\n"
    assert (folder / "run.sp").is_file()


@pytest.mark.parametrize("body", [
    "exit 1\n",
    "echo 'Error: unknown subckt: xdco'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'\n",
    "echo 'Simulation interrupted due to error!'\n",
])
def test_a_failed_simulation_fails(tmp_path, corner_files, body):
    header, netlist, deck = corner_files
    simulator = bench_model.Simulator(tmp_path / "runs", header, netlist, fake_program(tmp_path, body))
    with pytest.raises(BenchError):
        simulator.run("bad", deck)


def test_missing_inputs_fail(tmp_path, corner_files):
    header, netlist, deck = corner_files
    with pytest.raises(BenchError):
        bench_model.Simulator(tmp_path, tmp_path / "none.spice", netlist)
    simulator = bench_model.Simulator(tmp_path / "runs", header, netlist, str(tmp_path / "no_program"))
    with pytest.raises(BenchError):
        simulator.run("missing", deck)
    untitled = tmp_path / "untitled.sp"
    untitled.write_text("vdd VDD 0 1.2\n")
    with pytest.raises(BenchError):
        simulator.deck_text(untitled)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        bench_model.environment()
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert bench_model.main() == 1


# whole bench on stand-in simulations

VDD = 1.2
PERIOD = 10e-9


def pwl(times, events, edge=20e-12):
    level = np.zeros(times.size)
    for time, value in sorted(events):
        ramp = np.clip((times - time) / edge, 0, 1)
        level = level + (value * VDD - level) * ramp * (times >= time)
    return level


def write_tdc_run(folder, intervals, codes, settle=10, shortest=104e-12, unfinished=None, vb_slope=0.0,
                  columns=None):
    """The sweep file as the TDC deck writes it, with the reset and the top plates.

    An interval under the shortest pulse is blanked by the gate, so that cycle
    has no PULSE, DONE or code. The cycle numbered unfinished has no DONE either.
    """
    cycles = settle + len(intervals)
    names = ["ref", "ckv", "pulse", "done", "rst"] + [f"b{k}" for k in range(7)]
    events = {name: [] for name in names}
    for c in range(cycles):
        start = (c + 1) * PERIOD
        width = intervals[c - settle] if c >= settle else 300e-12
        code = int(codes[c - settle]) if c >= settle else 40
        events["ref"] += [(start, 1), (start + 5e-9, 0)]
        events["ckv"] += [(start + width, 1), (start + width + 280e-12, 0)]
        if width < shortest or c - settle == unfinished:
            continue
        events["pulse"] += [(start + 60e-12, 1), (start + width + 90e-12, 0)]
        events["done"] += [(start + 3e-9, 1), (start + 5.4e-9, 0)]
        events["rst"] += [(start + 3.2e-9, 1), (start + 5.4e-9, 0)]
        for k in range(7):
            events[f"b{k}"] += [(start + 3e-9, (code >> k) & 1)]
    events["ref"].append(((cycles + 1) * PERIOD, 1))
    stop = (cycles + 1.1) * PERIOD
    times = np.unique(np.concatenate([[0.0, stop]] + [
        [time + shift for time, _ in changes for shift in (0.0, 20e-12)] for changes in events.values()]))
    waves = [pwl(times, events[name]) for name in ("ref", "ckv", "pulse", "done")]
    waves += [pwl(times, events[f"b{k}"]) for k in range(7)]
    waves += [0.55 + vb_slope * times, pwl(times, events["rst"]), np.full(times.size, 0.6), np.full(times.size, 0.6)]
    header = ["time"] + bench_model.bench_tdc.CODE_NAMES
    data = [times] + waves
    if columns is not None:
        header, data = header[:columns + 1], data[:columns + 1]
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*data)]
    (folder / "tdc_codes.txt").write_text("\n".join(lines) + "\n")
    (folder / "tdc_setup.txt").write_text(f"settle_cycles = {settle}\nvdd_v = {VDD}\n")


def write_dco_run(folder, frequency):
    t = np.arange(0, 10e-9, 1 / (50 * 3.2e9))
    outp = 1.6 + 0.15 * np.sin(2 * np.pi * frequency * t)
    outn = 1.6 - 0.15 * np.sin(2 * np.pi * frequency * t)
    lines = ["time v(outp) v(outn)"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, outp, outn)]
    (folder / "dco_run.txt").write_text("\n".join(lines) + "\n")


TDC_INTERVALS = 50e-12 + 27e-12 * np.arange(31)
CONVERTED = TDC_INTERVALS >= 104e-12


class StandIn:
    """Writes what the decks would write, for a linear DCO and TDC."""

    def __init__(self, folder, kdco=KDCO, step=4.75e-12, unfinished=None, vb_slope=0.0, columns=None):
        self.folder = folder
        self.kdco = kdco
        self.step = step
        self.unfinished = unfinished
        self.vb_slope = vb_slope
        self.columns = columns
        self.runs = []

    def run(self, name, deck, parameters=None, includes=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        self.runs.append(name)
        if deck.name == "dco.sp":
            band = sum(parameters[f"band{bit}"] << bit for bit in range(5))
            fine = sum(parameters[f"fine{bit}"] << bit for bit in range(8))
            write_dco_run(folder, 1.8e9 * 1.028 ** band + self.kdco * (fine - 128))
        elif deck.name == "fine_step.sp":
            fine_step_waves.write(folder, step_hz=-self.kdco, tau=2e-9)
        else:
            assert [Path(path).name for path in includes] == ["tdc_front_end.spice", "tdc.spice"]
            codes = np.clip(np.floor((TDC_INTERVALS - 50e-12) / self.step), 0, 127)
            write_tdc_run(folder, TDC_INTERVALS, codes, unfinished=self.unfinished, vb_slope=self.vb_slope,
                          columns=self.columns)
        return folder


def test_tdc_sweep_is_read_with_the_tdc_measurements(tmp_path):
    intervals, codes, figures = bench_model.measure_tdc(StandIn(tmp_path))
    assert len(codes) == np.count_nonzero(CONVERTED) == 29
    assert intervals == pytest.approx(TDC_INTERVALS[CONVERTED], abs=1e-13)
    assert codes[0] == 11 and codes[-1] == 127
    assert figures["step_ps"] == pytest.approx(4.75, rel=0.03)
    assert figures["offset_lsb"] == pytest.approx(-10.5, abs=1)


def test_a_tdc_that_does_not_finish_fails(tmp_path):
    with pytest.raises(BenchError, match="DONE missing"):
        bench_model.measure_tdc(StandIn(tmp_path, unfinished=12))


def test_a_moving_pump_reference_fails(tmp_path):
    with pytest.raises(BenchError, match="VB_PUMP moved"):
        bench_model.measure_tdc(StandIn(tmp_path, vb_slope=0.03 / 421e-9))


def test_a_sweep_without_the_reset_columns_fails(tmp_path):
    with pytest.raises((BenchError, ValueError)):
        bench_model.measure_tdc(StandIn(tmp_path, columns=12))


def test_dco_measurement_finds_the_lock_point(tmp_path):
    stand_in = StandIn(tmp_path)
    dco = bench_model.measure_dco(bench_model.Dco(stand_in))
    assert dco["lock_band"] == 21
    assert abs(dco["lock_ghz"] - 3.2) < KDCO / 1e9
    assert dco["kdco_mhz_per_code"] == pytest.approx(0.461, rel=1e-3)
    assert dco["kdco_local_mhz_per_code"] == pytest.approx(0.461, rel=5e-3)
    assert len(stand_in.runs) == len(set(stand_in.runs)) <= 16
    assert {"dco_b21_f0", "dco_b21_f255"} <= set(stand_in.runs)


class LockCodeJobs:
    """Stand-ins for the lock-code jobs and the jitter hook, recording what they were given."""

    def __init__(self, failing=None):
        self.calls = []
        self.failing = failing

    def module(self):
        module = types.ModuleType("hull_chime_test_jobs")
        for name in ("long", "short"):
            module.__dict__[name] = self.job(name)
        module.jitter = lambda measured, model, folder: {
            "jitter_ps": 13.0 + 0 * measured["lock_fine"], "jitter_dco_ring_ps": model.bandwidth_hz() / 1e6}
        return module

    def job(self, name):
        def run(simulator, band, fine):
            self.calls.append((name, band, fine))
            if name == self.failing:
                raise RuntimeError(f"{name} failed")
            return {f"{name}_figure": band + fine / 1000} if name == "short" else None
        return run


@pytest.fixture
def lock_code_jobs(monkeypatch):
    def install(failing=None):
        jobs = LockCodeJobs(failing)
        monkeypatch.setitem(sys.modules, "hull_chime_test_jobs", jobs.module())
        monkeypatch.setattr(bench_model, "LOCK_CODE_JOBS",
                            ["hull_chime_test_jobs:long", "hull_chime_test_jobs:short"])
        monkeypatch.setattr(bench_model, "JITTER_HOOK", "hull_chime_test_jobs:jitter")
        return jobs
    return install


def test_whole_bench_on_stand_ins(tmp_path, monkeypatch, lock_code_jobs):
    monkeypatch.setattr(bench_model, "Simulator", lambda folder, header, netlist: StandIn(Path(folder)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    jobs = lock_code_jobs()
    out = io.StringIO()
    figures = bench_model.run(tmp_path, "header.spice", "cells.spice", out)
    printed = out.getvalue()
    # every lock-code job ran once at the code that the DCO search found
    code = (figures["lock_band"], figures["lock_fine"])
    assert sorted(jobs.calls) == [("long", *code), ("short", *code)]
    assert figures["short_figure"] == pytest.approx(code[0] + code[1] / 1000)
    assert figures["jitter_ps"] == 13.0
    assert figures["jitter_dco_ring_ps"] == pytest.approx(figures["bandwidth_mhz"])
    assert "jitter_ps = 13" in printed and "jitter_dco_ring_ps = " in printed
    assert figures["bandwidth_mhz"] == pytest.approx(1.9, abs=0.05)
    assert figures["peaking_db"] < 1.2
    assert figures["tdc_gain_error_pct"] < 2
    assert "bandwidth_mhz = " in printed and "tdc_gain_error_pct = " in printed
    # a stand-in DCO that settles in a few ns moves the bandwidth a little
    assert figures["fine_settle_ns"] == pytest.approx(2 * np.log(20), abs=0.5)
    assert figures["bandwidth_ideal_dco_mhz"] < figures["bandwidth_mhz"] < figures["bandwidth_ideal_dco_mhz"] + 0.1
    assert "fine_wrong_way_pct = 0" in printed
    # the RTL's cold start around the stand-ins, in Icarus
    assert 7.5 < figures["lock_time_us"] < 9.5
    assert "lock_time_us = " in printed
    assert (tmp_path / bench_model.FIGURES_FILE).read_text().splitlines()[0].startswith("lock_band = ")
    record = json.loads((tmp_path / bench_model.CODES_FILE).read_text())
    assert len(record["dco"]) == figures["dco_runs"]
    assert len(record["tdc"]) == figures["tdc_points"]


def test_a_failed_lock_code_job_fails_the_bench_after_the_other_figures(tmp_path, monkeypatch, lock_code_jobs):
    monkeypatch.setattr(bench_model, "Simulator", lambda folder, header, netlist: StandIn(Path(folder)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    lock_code_jobs(failing="short")
    out = io.StringIO()
    with pytest.raises(BenchError, match="short"):
        bench_model.run(tmp_path, "header.spice", "cells.spice", out)
    printed = out.getvalue()
    assert not (tmp_path / bench_model.FIGURES_FILE).exists()
    assert "error: hull_chime_test_jobs:short: short failed" in printed
    assert "short_figure" not in printed
    assert "bandwidth_mhz = " in printed and "lock_time_us = " in printed


def test_a_failed_jitter_run_fails_the_bench_without_jitter(tmp_path, monkeypatch, lock_code_jobs):
    monkeypatch.setattr(bench_model, "Simulator", lambda folder, header, netlist: StandIn(Path(folder)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    lock_code_jobs(failing="long")
    monkeypatch.setattr(bench_model, "JITTER_HOOK", "hull_chime_test_jobs:jitter")
    out = io.StringIO()
    with pytest.raises(BenchError, match="long"):
        bench_model.run(tmp_path, "header.spice", "cells.spice", out)
    printed = out.getvalue()
    assert "error: jitter_ps is not printed, hull_chime_test_jobs:long failed" in printed
    assert "jitter_ps = " not in printed
    assert "short_figure = " in printed


def test_a_jitter_hook_that_fails_fails_the_bench(tmp_path, monkeypatch, lock_code_jobs):
    monkeypatch.setattr(bench_model, "Simulator", lambda folder, header, netlist: StandIn(Path(folder)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    lock_code_jobs()
    monkeypatch.setattr(bench_model, "JITTER_HOOK", "hull_chime.jitter:model_jitter")
    out = io.StringIO()
    with pytest.raises(BenchError, match="jitter"):
        bench_model.run(tmp_path, "header.spice", "cells.spice", out)
    printed = out.getvalue()
    assert "error: jitter_ps is not printed" in printed
    assert "jitter_ps = " not in printed
    assert "lock_time_us = " in printed


def test_a_missing_lock_code_job_fails_the_bench(tmp_path, monkeypatch, lock_code_jobs):
    monkeypatch.setattr(bench_model, "Simulator", lambda folder, header, netlist: StandIn(Path(folder)))
    lock_code_jobs()
    monkeypatch.setattr(bench_model, "LOCK_CODE_JOBS", ["hull_chime_test_jobs:absent"])
    with pytest.raises(BenchError, match="absent"):
        bench_model.run(tmp_path, "header.spice", "cells.spice", io.StringIO())


def test_the_project_jobs_and_hook_exist():
    for job in bench_model.LOCK_CODE_JOBS + [bench_model.JITTER_HOOK]:
        assert callable(bench_model._hook(job)), job


def test_a_failed_cold_start_fails_the_bench(tmp_path, monkeypatch, lock_code_jobs):
    lock_code_jobs()
    monkeypatch.setattr(bench_model, "Simulator", lambda folder, header, netlist: StandIn(Path(folder)))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="cold_start"):
        bench_model.run(tmp_path, "header.spice", "cells.spice", io.StringIO())


@pytest.mark.parametrize("kdco", [0.45e6, 0.89e6, 1.31e6])
@pytest.mark.parametrize("step", [4.5e-12, 5.5e-12])
def test_lms_residual_on_a_linear_tdc_at_any_kdco(kdco, step):
    intervals = np.linspace(80e-12, 860e-12, 800)
    codes = np.clip(np.floor((intervals - 80e-12) / step + 13.3), 0, 127)
    transfer = lms.TdcTransfer(intervals, codes)
    dco = dco_figures(secant=kdco, local=kdco)
    period, drift = bench_model.lms_period(dco)
    errors = [lms.gain_error_pct(transfer, period, drift, bench_model.NOMINAL_STEP_S * bench_model.LOCK_HZ,
                                 shortest_s=80.001e-12, start_cycles=start, reference_period_s=1 / 3.2e9)
              for start in (0.03, 0.27, 0.5, 0.73, 0.97)]
    assert max(abs(error) for error in errors) < 1.0

import re

import numpy as np
import pytest

from hull_chime import agreement, bench_loop, bench_model
from hull_chime.agreement import AgreementError
from hull_chime.loop_model import LoopModel

F_REF = 100e6
N = 24
KDCO = 0.906e6
STEP = 5.19e-12 * N * F_REF
GAIN = 815 / 65536
ALPHA = 2258 / 256
RHO = 31 / 256
ACQUIRE = 5
TRACK = 6


def model(factor=1.0):
    return LoopModel(KDCO * factor, STEP, ALPHA, RHO, 2, F_REF, tdc_gain_cycles=GAIN)


def write_log(path, errors, closed_row=6, reset_rows=5, track_row=40):
    """A log as the cosim writes it: RESETN low, a row in reset state, then acquisition and tracking."""
    lines = ["0 0 x x x x"]
    rows = closed_row + 1 + len(errors)
    for row in range(1, rows):
        time = row * 10000 + 18
        reset = 0 if row < reset_rows else 1
        state = 0 if row < closed_row else ACQUIRE if row < track_row else TRACK
        k = row - closed_row - 1
        error = round(errors[k] * 4096) if k >= 0 else 0
        lines.append(f"{time} {reset} {error} 88 1408 {state}")
    path.write_text("\n".join(lines) + "\n")


def edges_at(frequency_hz, stop_s=200e-9):
    return np.arange(0.3e-9, stop_s, 1 / frequency_hz)


# phase log

def test_log_gives_the_response_from_the_first_closed_error(tmp_path):
    errors = [0.155, 0.155, 0.168, 0.143, 0.130, 0.118, 0.105, 0.093]
    write_log(tmp_path / "loop_phase.txt", errors)
    response, moved = agreement.logged_response(agreement.read_phase_log(tmp_path / "loop_phase.txt"))
    assert response == pytest.approx(errors, abs=1 / 4096)
    assert moved == pytest.approx(60.018e-9)


def test_loop_states_are_the_sequencers():
    text = (bench_loop.ROOT / "rtl" / "sequencer.sv").read_text()
    assert re.search(r"\bACQUIRE\s*=\s*4'd5\b", text)
    assert re.search(r"\bTRACK\s*=\s*4'd6\b", text)
    assert agreement.LOOP_STATES == (ACQUIRE, TRACK)


def test_a_loop_that_leaves_tracking_fails(tmp_path):
    path = tmp_path / "loop_phase.txt"
    write_log(path, [0.2] * 20)
    lines = path.read_text().splitlines()
    lines[15] = lines[15][:-1] + "4"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AgreementError, match="left acquisition and tracking"):
        agreement.logged_response(agreement.read_phase_log(path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(AgreementError, match="no such file"):
        agreement.read_phase_log(tmp_path / "loop_phase.txt")


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "loop_phase.txt"
    write_log(path, [0.2] * 10)
    lines = path.read_text().splitlines()
    for bad in ("70018 1 636 89 1430", "70018 1 6x6 89 1430 5", "70018 1 x 89 1430 5"):
        path.write_text("\n".join(lines[:7] + [bad] + lines[8:]) + "\n")
        with pytest.raises(AgreementError):
            agreement.read_phase_log(path)


def test_log_that_never_closes_or_is_short_fails(tmp_path):
    path = tmp_path / "loop_phase.txt"
    write_log(path, [0.2] * 4)
    with pytest.raises(AgreementError, match="cycles of closed-loop response"):
        agreement.logged_response(agreement.read_phase_log(path))
    path.write_text("10018 1 0 88 0 0\n20018 1 0 88 0 0\n")
    with pytest.raises(AgreementError, match="closing"):
        agreement.logged_response(agreement.read_phase_log(path))


# start of the run

def test_drift_is_the_excess_phase_a_reference_cycle_with_its_sign():
    slow = agreement.drift_cycles(edges_at(N * F_REF - 0.65e6), 60e-9, N)
    fast = agreement.drift_cycles(edges_at(N * F_REF + 1.3e6), 60e-9, N)
    assert slow == pytest.approx(-0.0065, rel=1e-3)
    assert fast == pytest.approx(0.013, rel=1e-3)


def test_drift_needs_edges_before_fine_moves():
    with pytest.raises(AgreementError, match="DCO edges"):
        agreement.drift_cycles(edges_at(N * F_REF, 30e-9), 60e-9, N)


def test_phase_edges_of_a_constant_excess_phase():
    time = np.linspace(0, 20e-9, 401)
    edges = agreement.phase_edges(time, np.full(time.size, 0.25), N, F_REF)
    period = 1 / (N * F_REF)
    assert edges[0] == pytest.approx(0.75 * period)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, period))


def test_phase_edges_follow_a_drifting_phase():
    time = np.linspace(0, 20e-9, 401)
    drift = 1e6
    edges = agreement.phase_edges(time, drift * time, N, F_REF)
    assert np.mean(np.diff(edges)) == pytest.approx(1 / (N * F_REF + drift), rel=1e-9)


# agreement

def test_the_model_agrees_with_itself(tmp_path):
    logged = model().phase_step_response(60, 0.155, drift_cycles=-0.0065)
    write_log(tmp_path / "loop_phase.txt", logged)
    figures = agreement.compare(tmp_path / "loop_phase.txt", edges_at(N * F_REF - 0.65e6), N, model())
    assert figures["model_agreement_pct"] < 0.5
    assert figures["compared_cycles"] == 60
    assert figures["start_drift_cycles"] == pytest.approx(-0.0065, rel=1e-3)


def test_known_difference_and_both_orders():
    logged = np.array([0.2, 0.15, 0.10, 0.05])
    assert agreement.agreement_pct(logged, logged + [0, 0.01, -0.03, 0]) == pytest.approx(15.0)
    assert agreement.agreement_pct(logged, logged + [0, -0.03, 0.01, 0]) == pytest.approx(15.0)
    assert agreement.agreement_pct(-logged, -logged + [0, 0.01, 0, 0]) == pytest.approx(5.0)


def test_a_loop_gain_twice_the_model_is_caught(tmp_path):
    logged = model(2.0).phase_step_response(60, 0.2)
    write_log(tmp_path / "loop_phase.txt", logged)
    figures = agreement.compare(tmp_path / "loop_phase.txt", edges_at(N * F_REF), N, model())
    assert figures["model_agreement_pct"] > 20


def test_a_drift_of_the_wrong_sign_is_caught(tmp_path):
    logged = model().phase_step_response(60, 0.2, drift_cycles=0.0065)
    write_log(tmp_path / "loop_phase.txt", logged)
    figures = agreement.compare(tmp_path / "loop_phase.txt", edges_at(N * F_REF - 0.65e6), N, model())
    assert figures["model_agreement_pct"] > 20


def test_an_error_of_the_wrong_sign_is_caught():
    modelled = model().phase_step_response(60, 0.2)
    with pytest.raises(AgreementError):
        agreement.agreement_pct(modelled, modelled[:-1])
    assert agreement.agreement_pct(-modelled, modelled) == pytest.approx(200.0)


def test_a_response_that_blows_up_fails():
    with pytest.raises(AgreementError, match="NaN or infinity"):
        agreement.agreement_pct([0.2, 0.1], [0.2, np.inf])


# loop bench

def test_settings_are_read_from_the_tt_deck():
    settings = bench_loop.logic_settings(bench_loop.TRANSISTOR_DECK.read_text())
    assert settings == {"divide_ratio": 24, "tdc_step": 815, "alpha": 2192, "rho": 30,
                        "target_fraction": 2827, "preset_band": 7, "preset_fine": 79}
    with pytest.raises(bench_loop.LoopBenchError, match="preset_fine"):
        bench_loop.logic_settings('"+divide_ratio=24" "+tdc_step=815" "+alpha=1" "+rho=1" '
                                  '"+target_fraction=1" "+preset_band=7"')


def test_gains_reproduce_the_tt_settings():
    settings = bench_loop.logic_gains(0.906e6, 815 / 65536 / (N * F_REF), 13, 98, bench_model.rtl_fraction_bits())
    assert settings == {"divide_ratio": 24, "tdc_step": 815, "alpha": 2258, "rho": 31, "target_fraction": 2827}


def test_tdc_window_of_a_linear_transfer():
    intervals = 50e-12 + 27e-12 * np.arange(4, 31)
    codes = np.round((intervals - 80e-12) / 5e-12).astype(int)
    codes = np.minimum(codes, 127)
    window = bench_loop.tdc_window(intervals, codes, N * F_REF)
    assert window["step_s"] == pytest.approx(5e-12, rel=0.02)
    assert window["blanking_s"] == pytest.approx(intervals[0] - 13.5e-12)
    assert window["code_shortest"] == codes[0]


def test_start_phase_puts_the_gated_edge_at_the_interval():
    frequency = N * F_REF
    for interval in (150e-12, 300e-12):
        phase = bench_loop.start_phase(interval, frequency, 0.0)
        assert (phase + interval * frequency) % 1.0 == pytest.approx(0.0, abs=1e-9)
    drift = 0.5e6
    late = bench_loop.start_phase(200e-12, frequency + drift, drift)
    at_edge = late + drift * (bench_loop.LOADED_EDGE_S - bench_loop.INTEGRATOR_ON_S)
    assert (at_edge + 200e-12 * (frequency + drift)) % 1.0 == pytest.approx(0.0, abs=1e-9)


def test_a_band_step_voids_the_behavioural_run(tmp_path):
    time = np.linspace(0, 400e-9, 8001)
    ref = 1.14 * ((time % 10e-9) < 5e-9)
    band = np.where(time < 200e-9, 7.0, 8.0)
    lines = ["time v(x) v(ref) v(fine) v(band)"]
    lines += [f"{t:.9e} 0.1 {r:.4f} 88 {b:.1f}" for t, r, b in zip(time, ref, band)]
    (tmp_path / "settle_wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(bench_loop.LoopBenchError, match="BAND left 7"):
        bench_loop.behavioural_edges(tmp_path, 1.14, 7)


def test_environment_needs_the_corner_and_reads_the_run_length(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "c.spice"), ("SIGNOFF_CORNER", "slow"), ("SIGNOFF_VDD", "1.14")):
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_RUN_CYCLES", "20.0")
    assert bench_loop.environment() == (str(tmp_path), "h.spice", "c.spice", "slow", 1.14, 20)
    monkeypatch.delenv("SIGNOFF_RUN_CYCLES")
    assert bench_loop.environment()[-1] is None
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(bench_loop.LoopBenchError, match="SIGNOFF_CORNER"):
        bench_loop.environment()


def test_transistor_deck_takes_project_paths_and_the_run_length(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    simulator = bench_model.Simulator(tmp_path, header, netlist)
    text = bench_loop.transistor_text(simulator, 20)
    assert f".include {bench_loop.ROOT / 'benches' / 'closed_loop.inc'}" in text
    assert f".include {header}" in text
    assert '"./cosim_image"' in text and "$ROOT" not in text
    assert text.rstrip().endswith(".param run_cycles=20")
    assert not bench_loop.transistor_text(simulator).rstrip().endswith(".param run_cycles=20")


def test_a_short_run_still_gives_the_agreement(tmp_path):
    logged = model().phase_step_response(12, 0.155, drift_cycles=-0.0065)
    write_log(tmp_path / "loop_phase.txt", logged)
    dco = edges_at(N * F_REF - 0.65e6)
    ref = np.arange(1, 20) * 10e-9
    problems = []
    figures = bench_loop.run_figures(dco, ref, N, tmp_path / "loop_phase.txt", model(), problems)
    assert "lock_error_ps" not in figures
    assert figures["model_agreement_pct"] < 0.5
    assert len(problems) == 1 and problems[0].startswith("lock error")

import re

import numpy as np
import pytest

from hull_chime import loop_model, step_run
from hull_chime.step_run import StepRunError

N = 32
T = 10e-9
SHIFT = 1 / 3.2e9
KDCO = 0.9e6


def wide_model(taps=None, factor=1.0):
    alpha, rho = loop_model.gains_for(None, 1.2, KDCO, 2)
    return loop_model.LoopModel(KDCO * factor, 0.015, 2 * alpha, 4 * rho, 2, dco_taps=taps)


def pwl_times(text, ref_fall=5.2e-9):
    pairs = re.findall(r"\{ref_fall \+ ([-0-9.e]+)\} (\{vdd\}|0)", text)
    return [(ref_fall + float(at), level) for at, level in pairs]


def test_ref_source_moves_the_step_edge_and_every_later_edge():
    points = pwl_times(step_run.ref_source(stop_ns=80))
    rises = [at for (at, level), (_, before) in zip(points[1:], points[:-1]) if level == "{vdd}" and before == "0"]
    rises = np.array(rises) - 30e-12
    expected = 5.2e-9 + 5e-9 + T * np.arange(rises.size) + SHIFT * (np.arange(rises.size) >= step_run.STEP_EDGE)
    assert rises == pytest.approx(expected, abs=1e-15)
    times = np.array([at for at, _ in points])
    assert np.all(np.diff(times) > 0)


def test_the_closed_loop_include_gets_the_stepped_source():
    text = step_run.closed_loop_text("vref refsrc 0 pwl(0 1)")
    assert "vref refsrc 0 pwl(0 1)" in text and "pulse({vdd} 0 {ref_fall}" not in text


def test_a_changed_ref_line_fails(tmp_path, monkeypatch):
    changed = tmp_path / "closed_loop.inc"
    changed.write_text(step_run.CLOSED_LOOP.read_text().replace("4.97n 10n", "4.9n 10n"))
    monkeypatch.setattr(step_run, "CLOSED_LOOP", changed)
    with pytest.raises(StepRunError, match="found 0"):
        step_run.closed_loop_text("vref refsrc 0 pwl(0 1)")


def test_each_corner_reads_its_own_presets():
    tt, slow, fast = (step_run.preset_settings(vdd) for vdd in (1.2, 1.14, 1.26))
    assert tt["divide_ratio"] == slow["divide_ratio"] == fast["divide_ratio"] == N
    assert len({tt["preset_band"], slow["preset_band"], fast["preset_band"]}) == 3


def test_presets_without_the_wide_gear_fail(tmp_path):
    path = tmp_path / "presets.inc"
    path.write_text(step_run.PRESETS.read_text().replace(' "+wide_gear"', ""))
    with pytest.raises(StepRunError, match="lacks"):
        step_run.preset_settings(1.2, path)


def ref_edges(start=40.2e-9, count=18, shift=SHIFT):
    k = np.arange(count)
    return start + T * k + shift * (k >= 1)


def test_ref_edges_are_checked_for_lead_in_and_step():
    earlier = np.array([10.2e-9, 20.2e-9, 30.2e-9])
    edges = step_run.ref_edges_of_run(np.concatenate([earlier, ref_edges()]))
    assert edges[0] == pytest.approx(40.2e-9)
    with pytest.raises(StepRunError, match="lead-in"):
        step_run.ref_edges_of_run(ref_edges(start=39.8e-9))
    with pytest.raises(StepRunError, match="step"):
        step_run.ref_edges_of_run(ref_edges(shift=0.0))


def synthetic_dco(refs, errors, first_error):
    """DCO edges whose phase at REF edge k gives errors[k], linear between REF edges."""
    phase = 1000.5 + N * np.arange(refs.size) + first_error - errors
    phase = np.append(phase, phase[-1] + N)
    refs = np.append(refs, refs[-1] + T)
    whole = np.arange(np.ceil(phase[0] - 40), np.floor(phase[-1]) + 1)
    slope = N / T
    before = refs[0] + (whole[whole < phase[0]] - phase[0]) / slope
    inside = np.interp(whole[whole >= phase[0]], phase, refs)
    return np.concatenate([before, inside])


def test_drift_is_read_end_to_end_with_its_sign():
    refs = ref_edges(shift=0.0)
    for drift in (0.004, -0.006):
        dco = 40.2e-9 + np.arange(-200, 900) / (N / T + drift / T)
        assert step_run.drift_cycles(dco, refs[0], N) == pytest.approx(drift, abs=1e-9)


def test_edge_errors_give_back_the_phase_error():
    refs = ref_edges(shift=0.0)
    errors = 0.01 - 0.003 * np.minimum(np.arange(refs.size), 3)
    dco = synthetic_dco(refs, errors, 0.01)
    assert step_run.edge_errors(dco, refs, N, 0.01) == pytest.approx(errors, abs=1e-4)
    assert step_run.edge_errors(dco, refs, N, -0.01) == pytest.approx(errors - 0.02, abs=1e-4)


def run_of(model, drift=0.002, first=0.01, step=-1.0, truth=None):
    refs = ref_edges()
    _, phase_error = step_run.modelled(truth or model, first, step, refs.size, drift)
    logic, _ = step_run.modelled(truth or model, first, step, refs.size, drift)
    return {"dco": synthetic_dco(refs, phase_error, first), "ref": refs, "n": N, "logged": logic[:13],
            "drift": drift}


def test_a_run_that_follows_the_model_agrees():
    model = wide_model()
    result = step_run.compare(run_of(model), model, -1.0)
    assert result["model_agreement_pct"] < 0.3
    assert result["logged_agreement_pct"] < 0.01
    assert result["compared_cycles"] == 15 and result["logged_compared_cycles"] == 12


def test_a_lagging_run_misses_the_model_and_a_lagging_model_finds_it():
    lagging = wide_model(taps=[0.0, 0.5, 0.5])
    run = run_of(wide_model(), truth=lagging)
    assert step_run.compare(run, wide_model(), -1.0)["model_agreement_pct"] > 20
    assert step_run.compare(run, lagging, -1.0)["model_agreement_pct"] < 0.3


def test_a_short_run_fails():
    model = wide_model()
    run = run_of(model)
    run["ref"] = run["ref"][:10]
    with pytest.raises(StepRunError, match="need 15"):
        step_run.compare(run, model, -1.0)


def test_difference_is_a_share_of_the_step_in_both_orders():
    assert step_run.difference_pct([0.0, -1.0, -0.5], [0.0, -1.0, -0.3], -1.0) == pytest.approx(20)
    assert step_run.difference_pct([0.0, -1.0, -0.3], [0.0, -1.0, -0.5], -1.0) == pytest.approx(20)
    with pytest.raises(StepRunError):
        step_run.difference_pct([0.0, 1.0], [0.0, np.nan], -1.0)
    with pytest.raises(StepRunError):
        step_run.difference_pct([0.0, 1.0], [0.0, 1.0], 0.0)


# The model cases that the set-up must separate: a plain sampled loop at 0.53 MHz, zeta 1.2 and
# two cycles of latency, in the wide gear, over the step's edge and 15 cycles after it.

def test_a_lag_of_one_and_a_half_cycles_fails_the_row():
    cases = step_run.model_cases(wide_model())
    print(f"1.5-cycle lag: {cases['lag_1p5_cycles_pct']:.1f} % of the step")
    assert cases["lag_1p5_cycles_pct"] == pytest.approx(26, abs=1.5)
    assert cases["lag_1p5_cycles_pct"] > 20


def test_a_loop_gain_error_of_20_percent():
    cases = step_run.model_cases(wide_model())
    print(f"loop gain 20 % high: {cases['gain_high_20_pct']:.1f} %, "
          f"20 % low: {cases['gain_low_20_pct']:.1f} % of the step")
    assert 13 < cases["gain_high_20_pct"] < 16
    assert 13 < cases["gain_low_20_pct"] < 16


def test_the_normal_gear_could_not_decide_the_row():
    alpha, rho = loop_model.gains_for(None, 1.2, KDCO, 2)
    cases = step_run.model_cases(loop_model.LoopModel(KDCO, 0.015, alpha, rho, 2))
    assert cases["lag_1p5_cycles_pct"] < 20


def code_bits(codes, width=8):
    codes = np.asarray(codes)
    return np.array([(codes >> bit) & 1 for bit in range(width)]).T * 1.2


def test_codes_are_judged_after_the_bridges_settle():
    time = np.arange(0, 80e-9, 0.5e-9)
    codes = np.where(time < 1e-9, 0, np.where(time < 61.4e-9, 117, 118))
    assert step_run.held_codes(time, code_bits(codes), 0.6, 60.4e-9) == 117
    assert step_run.held_codes(time, code_bits(codes), 0.6, 62e-9) is None
    assert step_run.held_codes(time, code_bits(codes), 0.6) is None
    assert step_run.first_change_s(time, code_bits(codes), 0.6, 60.4e-9) == pytest.approx(61.5e-9)
    with pytest.raises(StepRunError, match="never moved"):
        step_run.first_change_s(time, code_bits(np.full(time.size, 117)), 0.6, 60.4e-9)


def test_the_loop_bench_takes_the_settling_run_as_its_one_argument(tmp_path):
    from hull_chime import bench_loop
    assert bench_loop.main(["bogus"]) == 2
    with pytest.raises(bench_loop.LoopBenchError, match="typical corner"):
        bench_loop.run_settling(tmp_path, "h.spice", "c.spice", "slow", 1.14)

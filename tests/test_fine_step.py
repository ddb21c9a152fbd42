import math

import numpy as np
import pytest

from hull_chime import fine_step, loop_model
from hull_chime.fine_step import FineStepError
from fine_step_waves import STEP_AT, phase_gain, write

PERIOD = 10e-9


def exact_shares(tau, wrong, periods):
    ends = phase_gain(PERIOD * np.arange(periods + 1), tau, wrong)
    return np.diff(ends) / PERIOD


def test_a_slow_answer_gives_its_settling_time_and_taps(tmp_path):
    result = fine_step.analyse(write(tmp_path, tau=5e-9), codes=-1)
    assert result["final_hz"] == pytest.approx(-0.9e6, rel=0.01)
    assert result["settle_s"] == pytest.approx(5e-9 * math.log(20), abs=0.5e-9)
    assert result["wrong_way"] == 0
    shares = np.cumsum(result["taps"])[:3]
    assert shares == pytest.approx(exact_shares(5e-9, 0.0, 3), abs=0.01)
    assert result["taps"].sum() == pytest.approx(1.0)


def test_a_wrong_way_start_is_caught(tmp_path):
    result = fine_step.analyse(write(tmp_path, tau=10e-9, wrong=0.3, stop=90e-9), codes=-1)
    assert 0.2 < result["wrong_way"] <= 0.31
    assert 1.5e-9 < result["wrong_way_s"] < 3e-9
    assert result["taps"][0] == pytest.approx(exact_shares(10e-9, 0.3, 1)[0], abs=0.01)
    assert result["taps"][0] < 0.5


def test_twice_the_wrong_way_start_reads_larger(tmp_path):
    small = fine_step.analyse(write(tmp_path, tau=10e-9, wrong=0.3, stop=90e-9), codes=-1)
    large = fine_step.analyse(write(tmp_path, tau=10e-9, wrong=0.6, stop=90e-9), codes=-1)
    assert large["wrong_way"] > 1.6 * small["wrong_way"]


def test_a_prompt_dco_gives_one_tap(tmp_path):
    result = fine_step.analyse(write(tmp_path, tau=0.05e-9), codes=-1)
    assert result["taps"][0] == pytest.approx(1.0, abs=0.01)
    assert result["settle_s"] < 0.7e-9
    figures = fine_step.figures({**result, "fine": 100, "after": 99})
    assert figures["fine_step_mhz"] == pytest.approx(0.9, rel=0.01)
    assert figures["fine_lag_cycles"] == pytest.approx(0.005, abs=0.01)


def test_swapped_copies_read_as_a_wrong_sign(tmp_path):
    with pytest.raises(FineStepError, match="wrong way"):
        fine_step.analyse(write(tmp_path, swap=True), codes=-1)


def test_an_answer_still_moving_at_the_end_fails(tmp_path):
    with pytest.raises(FineStepError, match="end of the record"):
        fine_step.analyse(write(tmp_path, tau=30e-9), codes=-1)


def test_copies_that_part_before_the_step_fail(tmp_path):
    with pytest.raises(FineStepError, match="before the step"):
        fine_step.analyse(write(tmp_path, parted=1e-3), codes=-1)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        fine_step.analyse(tmp_path, codes=-1)
    write(tmp_path)
    path = tmp_path / "fine_step_run.txt"
    path.write_text(path.read_text().replace("v(houtn)", "v(other)"))
    with pytest.raises(ValueError):
        fine_step.analyse(tmp_path, codes=-1)


def test_step_code_and_parameters():
    assert fine_step.step_code(79) == 78
    assert fine_step.step_code(0) == 1
    parameters = fine_step.deck_parameters(14, 128, 127)
    assert [parameters[f"fine{bit}"] for bit in range(8)] == [0] * 7 + [1]
    assert [parameters[f"step{bit}"] for bit in range(8)] == [1] * 7 + [0]
    assert [parameters[f"band{bit}"] for bit in range(5)] == [0, 1, 1, 1, 0]
    with pytest.raises(FineStepError):
        fine_step.deck_parameters(14, 128, 128)


def test_measured_taps_move_the_loop(tmp_path):
    result = fine_step.analyse(write(tmp_path, tau=5e-9, wrong=0.3), codes=-1)
    alpha, rho = loop_model.gains_for(None, 1.2, 0.9e6, 2)
    model = loop_model.LoopModel(0.9e6, 0.015, alpha, rho, 2)
    figures = fine_step.loop_figures({**result, "fine": 100, "after": 99}, model)
    assert figures["bandwidth_ideal_dco_mhz"] == pytest.approx(model.bandwidth_hz() / 1e6)
    assert figures["bandwidth_mhz"] > figures["bandwidth_ideal_dco_mhz"] + 0.1
    assert figures["peaking_db"] > figures["peaking_ideal_dco_db"]


def test_a_late_code_shifts_the_taps(tmp_path):
    result = fine_step.analyse(write(tmp_path, tau=0.05e-9), codes=-1)
    late = fine_step.taps(result["edges"], result["phase"], result["final_hz"], code_delay_s=1e-9)
    assert late[0] == pytest.approx(0.9, abs=0.01) and late[1] == pytest.approx(0.1, abs=0.01)
    with pytest.raises(FineStepError):
        fine_step.taps(result["edges"], result["phase"], result["final_hz"], code_delay_s=-1e-9)

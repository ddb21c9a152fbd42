import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hull_chime.logic_bench import BenchError

sys.path.insert(0, str(Path(__file__).parent / "logic"))
import logic_cases  # noqa: E402

PERIOD = 10e-9


def samples(n, cycles=34, frequency_error=0.0, jump_cycle=None, jump_cycles=0.0, start=0.3):
    """Plant records of a DCO at N f_ref, optionally off frequency or with one fast period."""
    records = []
    phase = start
    for cycle in range(cycles):
        frequency = n / PERIOD * (1 + frequency_error)
        if cycle == jump_cycle:
            frequency += jump_cycles / PERIOD
        records.append(SimpleNamespace(cycle=cycle, phase_cycles=phase, frequency_hz=frequency))
        phase += frequency * PERIOD
    return records


def test_edges_of_a_dco_at_n_times_f_ref():
    edges, ref = logic_cases.plant_edges(samples(32, cycles=3, start=0.25))
    assert ref == [0.0, PERIOD]
    assert len(edges) == 64
    assert edges[0] == pytest.approx(0.75 / 3.2e9)
    assert np.diff(edges) == pytest.approx(np.full(63, 1 / 3.2e9))


def test_locked_dco_has_no_edge_error():
    assert logic_cases.plant_lock_error_ps(samples(32), 32) < 1e-3


def test_frequency_error_of_one_in_ten_thousand():
    # 1 ps more a reference period, a ramp of 32 steps
    expected = np.std(np.arange(32)) * 1.0
    assert logic_cases.plant_lock_error_ps(samples(32, frequency_error=1e-4), 32) \
        == pytest.approx(expected, rel=1e-2)
    assert logic_cases.plant_lock_error_ps(samples(32, frequency_error=-1e-4), 32) \
        == pytest.approx(expected, rel=1e-2)
    assert logic_cases.plant_lock_error_ps(samples(32, frequency_error=2e-4), 32) > 18


def test_phase_jump_in_the_window():
    # 0.1 cycle at 3.2 GHz moves 15 of the 32 edges by 31.25 ps, 15.6 ps rms
    records = samples(32, jump_cycle=17, jump_cycles=0.1)
    assert logic_cases.plant_lock_error_ps(records, 32) == pytest.approx(15.625, rel=0.02)


def test_wrong_divide_ratio_shows():
    assert logic_cases.plant_lock_error_ps(samples(31), 32) > 100


def test_garbled_or_short_records_fail():
    with pytest.raises(BenchError, match="REF edges"):
        logic_cases.plant_lock_error_ps(samples(32, cycles=20), 32)
    with pytest.raises(BenchError, match="at least 2"):
        logic_cases.plant_edges(samples(32, cycles=1))
    records = samples(32)
    records[5].frequency_hz = None
    with pytest.raises(BenchError, match="no DCO phase"):
        logic_cases.plant_lock_error_ps(records, 32)
    records = samples(32)
    records[7].phase_cycles += 0.01
    with pytest.raises(BenchError, match="does not follow"):
        logic_cases.plant_lock_error_ps(records, 32)
    records = samples(32)
    del records[9]
    with pytest.raises(BenchError, match="not consecutive"):
        logic_cases.plant_lock_error_ps(records, 32)

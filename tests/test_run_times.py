import os

import pytest

from hull_chime import run_times
from hull_chime.run_times import RunTimeError


def write_run(folder, first, last):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", first), ("run.log", last)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_runs_are_listed_longest_first_with_their_start(tmp_path):
    write_run(tmp_path / "spec" / "tdc" / "tt", 1000, 1300)
    write_run(tmp_path / "spec" / "locked" / "tt", 1060, 3460)
    write_run(tmp_path / "faults" / "pump" / "run" / "spec" / "model" / "tt", 4000, 4600)
    rows = run_times.table(tmp_path)
    assert [name for name, _, _ in rows] == ["spec/locked/tt", "faults/pump/run/spec/model/tt", "spec/tdc/tt"]
    assert rows[0][1:] == pytest.approx((1.0, 40.0))
    assert rows[1][1:] == pytest.approx((50.0, 10.0))
    assert rows[2][1:] == pytest.approx((0.0, 5.0))


def test_the_order_follows_the_time_not_the_name(tmp_path):
    write_run(tmp_path / "spec" / "a" / "tt", 0, 60)
    write_run(tmp_path / "spec" / "b" / "tt", 0, 120)
    assert [name for name, _, _ in run_times.table(tmp_path)] == ["spec/b/tt", "spec/a/tt"]


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(RunTimeError, match="no spec folder"):
        run_times.table(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(RunTimeError, match="no run folders"):
        run_times.table(tmp_path)
    (tmp_path / "spec" / "tdc" / "tt").mkdir(parents=True)
    with pytest.raises(RunTimeError, match="no files"):
        run_times.table(tmp_path)
    assert run_times.main([str(tmp_path)]) == 1

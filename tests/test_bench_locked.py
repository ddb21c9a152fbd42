import numpy as np
import pytest

from hull_chime import bench_locked
from test_measure import square, write_columns

F_REF = 100e6
N = 32
ACQUIRE = 5
TRACK = 6



def write_phase_log(path, imposed, edges=10):
    """Rows as the cosim writes them: reset, IDLE, the first running edge, then the errors."""
    lines = ["1000 0 x x x x", "11000 1 0 120 1920 0", "21000 1 0 120 1920 5"]
    for k in range(3, edges):
        state = ACQUIRE if k < 8 else TRACK
        error = round(imposed * 4096 * 0.8 ** (k - 3))
        lines.append(f"{k * 10000 + 1000} 1 {error} 121 1936 {state}")
    path.write_text("\n".join(lines) + "\n")


def locked_run(folder, imposed=0.2, fine_step=+1, count_slip=False):
    time = np.arange(0, 100e-9, 5e-12)
    period = 1 / (N * F_REF)
    ref = square(time, 1e-9, 1 / F_REF, 0.5 / F_REF)
    ckv = square(time, 1.2e-9, period, period / 2)
    write_columns(folder / "locked_edges.txt", ["v(ckv)", "v(ref)"], time, [ckv, ref])

    # codes move 3 ns after each REF rising edge
    cycle = np.floor((time - 1e-9 - 3e-9) / 1e-8).astype(int) + 1
    cycle = np.maximum(cycle, 0)
    count = (cycle * N) % 64
    if count_slip:
        count = np.where(cycle >= 5, (count + 1) % 64, count)
    ripple, div2 = (count + 1) // 2 % 32, (count % 2)
    count_bits = [div2] + [(ripple >> k) & 1 for k in range(5)]
    fine = np.where(cycle > 0, 120 + fine_step, 120)
    fine_bits = [(fine >> k) & 1 for k in range(8)]
    names = ["v(ref)"] + [f"v(fine{k})" for k in range(8)] + [f"v(count{k})" for k in range(6)]
    columns = [ref] + [1.2 * bit for bit in fine_bits] + [1.2 * bit for bit in count_bits]
    write_columns(folder / "locked_codes.txt", names, time, columns)

    write_columns(folder / "locked_supply.txt", ["v(vdd)", "i(vvdd)", "v(vcml)", "i(vvcml)"], time,
                  [np.full_like(time, 1.2), np.full_like(time, -2e-3),
                   np.full_like(time, 1.8), np.full_like(time, -1e-3)])
    (folder / "locked_setup.txt").write_text(f"divide_ratio = {N}\nfine_gain_sign = 1\n")
    write_phase_log(folder / "loop_phase.txt", imposed)


def test_known_run(tmp_path):
    locked_run(tmp_path, imposed=0.2)
    results = bench_locked.figures(tmp_path)
    assert results["count_error"] == 0
    assert results["correction_sign"] == 1
    assert results["imposed_phase_cycles"] == pytest.approx(0.2, abs=1 / 4096)
    assert results["spur_dbc"] < -100
    assert results["power_mw"] == pytest.approx(4.2, rel=1e-6)


def test_imposed_error_is_the_first_registered_one_with_its_sign(tmp_path):
    path = tmp_path / "loop_phase.txt"
    write_phase_log(path, -0.31)
    log = bench_locked.read_phase_log(path)
    assert bench_locked.imposed_error(log) == pytest.approx(-0.31, abs=1 / 4096)


def test_wrong_sign_log_fails_the_correction(tmp_path):
    # FINE rises, which answers a late DCO, but the logic saw an early one
    locked_run(tmp_path, imposed=-0.25)
    results = bench_locked.figures(tmp_path)
    assert results["correction_sign"] == 0
    assert results["imposed_phase_cycles"] == pytest.approx(-0.25, abs=1 / 4096)

    locked_run(tmp_path, imposed=-0.25, fine_step=-1)
    assert bench_locked.figures(tmp_path)["correction_sign"] == 1


def test_slip_and_falling_fine_are_caught(tmp_path):
    locked_run(tmp_path, imposed=0.25, fine_step=-1, count_slip=True)
    results = bench_locked.figures(tmp_path)
    assert results["count_error"] == 1
    assert results["correction_sign"] == 0


def test_error_below_the_minimum_fails(tmp_path, monkeypatch, capsys):
    locked_run(tmp_path, imposed=0.05)
    with pytest.raises(ValueError, match="below"):
        bench_locked.figures(tmp_path)
    locked_run(tmp_path, imposed=-0.05)
    with pytest.raises(ValueError, match="below"):
        bench_locked.figures(tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_locked.main() == 1
    assert "loop_phase.txt" in capsys.readouterr().err

    locked_run(tmp_path, imposed=0.11)
    assert bench_locked.figures(tmp_path)["correction_sign"] == 1


def test_garbled_or_missing_log_fails(tmp_path, monkeypatch, capsys):
    locked_run(tmp_path)
    path = tmp_path / "loop_phase.txt"
    lines = path.read_text().splitlines()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bad in ("31000 1 819 121 1936", "31000 1 8l9 121 1936 5", "31000 1 x 121 1936 5"):
        path.write_text("\n".join(lines[:3] + [bad] + lines[4:]) + "\n")
        assert bench_locked.main() == 1
        assert "loop_phase.txt" in capsys.readouterr().err

    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(ValueError, match="never runs"):
        bench_locked.figures(tmp_path)
    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(ValueError, match="no error registered"):
        bench_locked.figures(tmp_path)

    path.unlink()
    assert bench_locked.main() == 1
    assert "no such file" in capsys.readouterr().err


def test_truncated_wave_file_fails(tmp_path, monkeypatch, capsys):
    locked_run(tmp_path)
    path = tmp_path / "locked_codes.txt"
    text = path.read_text()
    path.write_text(text[:len(text) - 40])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_locked.main() == 1
    assert "locked_codes.txt" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench_locked.main() == 1

import io

import numpy as np
import pytest

from hull_chime import bench_dco_steps


def drops_of(lock=171, unit=1.4e-3, offset=0.25, bit_errors=None):
    """Codes lock - 40 to lock + 40 and the drop of a binary DAC whose bit k is off by bit_errors[k]."""
    codes = np.arange(lock - 40, lock + 41)
    weights = np.array([2.0 ** k * (1 + (bit_errors or {}).get(k, 0.0)) for k in range(8)])
    bits = (codes[:, None] >> np.arange(8)) & 1
    return codes, offset + unit * bits @ weights


def write_run(folder, codes, drops, text=None):
    if text is None:
        lines = [" v-sweep v(code) v(xdco.fa) v(xdco.vg) v(xdco.ng)"]
        for code, drop in zip(codes, drops):
            lines.append(f" {code:.10e} {code:.10e} {1.3:.10e} {1.3 - drop:.10e} {0.895:.10e}")
        text = "\n".join(lines) + "\n"
    (folder / "dco_steps.txt").write_text(text)


def test_an_ideal_dac_has_no_step_error(tmp_path):
    write_run(tmp_path, *drops_of())
    figures = bench_dco_steps.report(tmp_path, io.StringIO())
    assert figures["lock_code"] == 171
    assert figures["secant_mv_per_code"] == pytest.approx(1.4, rel=1e-6)
    assert figures["worst_step_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_weak_bit_four_shows_at_its_carry(tmp_path):
    # bit 4 at 16 * 0.98 units: the step 175 to 176 is 15.68 - 15 = 0.68 of a unit
    codes, drops = drops_of(bit_errors={4: -0.02})
    write_run(tmp_path, codes, drops)
    out = io.StringIO()
    figures = bench_dco_steps.report(tmp_path, out)
    secant = (drops[40 + 32] - drops[40 - 32]) / 64
    assert figures["worst_step_code"] == 175
    expected = 100 * (0.68 * 1.4e-3 / secant - 1)
    assert figures["worst_step_error_pct"] == pytest.approx(abs(expected), rel=1e-6)
    assert expected < -30
    assert "      175      176     5" in out.getvalue()


def test_lsb_and_carry_steps_keep_their_signs(tmp_path):
    # a strong bit 0 and a weak bit 6: the LSB step is high, the carry into 192 low
    codes, drops = drops_of(bit_errors={0: 0.02, 6: -0.01})
    write_run(tmp_path, codes, drops)
    figures = bench_dco_steps.report(tmp_path, io.StringIO())
    secant = (drops[72] - drops[8]) / 64
    assert figures["lsb_step_code"] == 170
    assert figures["lsb_step_error_pct"] == pytest.approx(100 * (1.02 * 1.4e-3 / secant - 1), rel=1e-6)
    assert figures["lsb_step_error_pct"] > 0
    assert figures["carry_step_code"] == 191
    assert figures["carry_step_bits"] == 7
    carry = 1.4e-3 * (64 * 0.99 - (63 + 0.02))
    assert figures["carry_step_error_pct"] == pytest.approx(100 * (carry / secant - 1), rel=1e-6)
    assert figures["carry_step_error_pct"] < 0


def test_the_worst_step_is_found_in_either_order():
    codes, drops = drops_of()
    secant = 1.4e-3
    low_first = drops.copy()
    low_first[40 - 3 + 1:] -= 0.1 * secant
    low_first[40 + 5 + 1:] += 0.05 * secant
    high_first = drops.copy()
    high_first[40 - 3 + 1:] += 0.05 * secant
    high_first[40 + 5 + 1:] -= 0.1 * secant
    for trial, code in ((low_first, 168), (high_first, 176)):
        secant_here = bench_dco_steps.secant_gain(codes, trial, 171)
        errors = {c: bench_dco_steps.step_error(codes, trial, secant_here, c) for c in range(163, 179)}
        assert max(errors, key=lambda c: abs(errors[c])) == code


def test_nearest_code_takes_the_lower_on_a_tie():
    assert bench_dco_steps.nearest([168, 170, 172], 171) == 170
    assert bench_dco_steps.nearest([127, 191], 159) == 127


def test_a_falling_drop_fails(tmp_path):
    codes, drops = drops_of()
    write_run(tmp_path, codes, drops[::-1])
    with pytest.raises(ValueError):
        bench_dco_steps.report(tmp_path, io.StringIO())


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        bench_dco_steps.report(tmp_path, io.StringIO())
    codes, drops = drops_of()
    write_run(tmp_path, codes[:-1], drops[:-1])
    with pytest.raises(ValueError):
        bench_dco_steps.report(tmp_path, io.StringIO())
    gapped = np.delete(np.arange(len(codes)), 20)
    write_run(tmp_path, codes[gapped], drops[gapped])
    with pytest.raises(ValueError):
        bench_dco_steps.report(tmp_path, io.StringIO())
    write_run(tmp_path, codes, drops)
    path = tmp_path / "dco_steps.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench_dco_steps.report(tmp_path, io.StringIO())


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench_dco_steps.main()

"""Icarus testbenches of the loop logic, its reset test and its read-back through Yosys."""

import re
import shutil
import subprocess

import pytest

from rtl_runner import RTL, ROOT, BenchFailure, run_testbench


def test_hull_chime_logic_testbench(tmp_path):
    print(run_testbench(ROOT / "tests" / "rtl" / "hull_chime_logic_tb.sv", tmp_path))


def test_reset_has_no_unknown_output(tmp_path):
    print(run_testbench(ROOT / "tests" / "rtl" / "reset_tb.sv", tmp_path))


def test_cosim_top(tmp_path):
    print(run_testbench(ROOT / "tests" / "rtl" / "cosim_tb.sv", tmp_path))


def test_runner_reports_a_failed_check(tmp_path):
    with pytest.raises(BenchFailure, match="a check failed"):
        run_testbench(ROOT / "tests" / "cases" / "failing_tb.sv", tmp_path, sources=[])


def test_runner_fails_without_simulator(tmp_path):
    with pytest.raises(BenchFailure, match="did not run"):
        run_testbench(ROOT / "tests" / "cases" / "failing_tb.sv", tmp_path, sources=[],
                      iverilog=str(tmp_path / "no-iverilog"))


def test_runner_fails_on_a_build_error(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"PASS broken_tb\") end\n")
    with pytest.raises(BenchFailure, match="build failed"):
        run_testbench(broken, tmp_path, sources=[])


def test_rtl_has_no_initial_block():
    for source in RTL:
        text = re.sub(r"//.*", "", source.read_text())
        assert not re.search(r"\binitial\b", text), source.name


def test_yosys_reads_and_synthesises(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    script = (f"read_slang {' '.join(str(source) for source in RTL)} --top hull_chime_logic; "
              "synth -top hull_chime_logic; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; "
              "select -assert-count 0 t:$mem* t:$_DFFSR_*; stat")
    run = subprocess.run([yosys, "-p", script], capture_output=True, text=True, cwd=tmp_path)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-4000:]
    assert "0 errors" in output, output[-4000:]
    clocks = set(re.findall(r"always_ff @\((?:posedge|negedge) (\w+)", "".join(
        source.read_text() for source in RTL)))
    assert clocks == {"ref_clock"}, clocks


def test_logic_fault_is_caught(tmp_path):
    """The planted gain-sign fault applies to a copy and fails the top testbench."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "gain_sign.patch")],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    sources = [copy / "rtl" / source.name for source in RTL]
    sources += [path for path in (ROOT / "benches" / "cosim").glob("*.sv")]
    sources += [ROOT / "tests" / "rtl" / "dco_plant.sv"]
    with pytest.raises(BenchFailure, match="FAIL cold_start_lock"):
        run_testbench(ROOT / "tests" / "rtl" / "hull_chime_logic_tb.sv", tmp_path, sources=sources)

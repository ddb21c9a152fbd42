"""Builds an Icarus testbench with the product RTL and runs it."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL = [ROOT / "rtl" / name for name in (
    "registers.sv", "phase_sampler.sv", "frequency_counter.sv", "divider.sv", "band_search.sv",
    "gain_cal.sv", "lms_cal.sv", "loop_filter.sv", "lock_detect.sv", "sequencer.sv",
    "hull_chime_logic.sv")]
COSIM = [ROOT / "benches" / "cosim" / "hull_chime_cosim.sv",
         ROOT / "benches" / "cosim" / "loop_cosim.sv"]
PLANT = ROOT / "tests" / "rtl" / "dco_plant.sv"
COSIM_SETTINGS = ["-DLOGIC_PRESET_BAND=17", "-DLOGIC_PRESET_FINE=170"]


class BenchFailure(AssertionError):
    pass


def run_testbench(testbench, folder, top=None, sources=None, iverilog="iverilog", vvp="vvp"):
    """Returns the testbench's output. Raises BenchFailure unless it built, ran and passed."""
    testbench = pathlib.Path(testbench)
    top = top or testbench.stem
    sources = RTL + COSIM + [PLANT] if sources is None else sources
    image = pathlib.Path(folder) / f"{top}.vvp"
    try:
        build = subprocess.run(
            [iverilog, "-g2012", "-Wall", *COSIM_SETTINGS, "-s", top, "-o", str(image),
             *[str(source) for source in sources], str(testbench)],
            capture_output=True, text=True)
    except OSError as problem:
        raise BenchFailure(f"{top}: iverilog did not run: {problem}") from problem
    if build.returncode != 0:
        raise BenchFailure(f"{top}: build failed\n{build.stdout}{build.stderr}")

    try:
        run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except OSError as problem:
        raise BenchFailure(f"{top}: vvp did not run: {problem}") from problem
    output = run.stdout + run.stderr
    lines = output.splitlines()
    if run.returncode != 0:
        raise BenchFailure(f"{top}: vvp returned {run.returncode}\n{output}")
    if any(line.startswith("FAIL") for line in lines):
        raise BenchFailure(f"{top}: a check failed\n{output}")
    if f"PASS {top}" not in lines or "0 failures" not in lines:
        raise BenchFailure(f"{top}: no final verdict\n{output}")
    return output

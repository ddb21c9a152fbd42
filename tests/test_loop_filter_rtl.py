"""Icarus testbench of the loop filter, and the sampled-loop design figures."""

import pathlib
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "loop_filter.sv", ROOT / "tests" / "rtl" / "loop_filter_tb.sv"]

REF_PERIOD = 10e-9
K_DCO = 0.43e6
ALPHA = 5388 / 256
RHO = 85 / 256


def test_loop_filter_testbench(tmp_path):
    image = tmp_path / "loop_filter_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "loop_filter_tb", "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    output = run.stdout + run.stderr
    print(output)
    assert run.returncode == 0, output
    assert "FAIL" not in output, output
    assert "PASS loop_filter_tb" in output, output
    assert "0 failures" in output, output


def test_sampled_loop_design():
    """Nominal alpha and rho at 0.43 MHz per code, with one cycle of latency."""
    kp = ALPHA * K_DCO * REF_PERIOD
    ki = RHO * K_DCO * REF_PERIOD
    assert abs(kp / 0.0905 - 1) < 0.01
    assert abs(ki / 0.00142 - 1) < 0.01

    frequency = np.logspace(4, 7.6, 4000)
    z = np.exp(2j * np.pi * frequency * REF_PERIOD)
    open_loop = (kp + ki / (1 - 1 / z)) * z ** -2 / (1 - 1 / z)
    magnitude = 20 * np.log10(np.abs(open_loop / (1 + open_loop)))
    bandwidth = frequency[np.nonzero(magnitude > -3)[0][-1]]
    peaking = magnitude.max()
    print(f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    assert 1.9e6 < bandwidth < 2.05e6
    assert 0.9 < peaking < 1.1

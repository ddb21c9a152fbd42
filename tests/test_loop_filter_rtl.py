"""Icarus testbench of the loop filter, and the sampled-loop design figures."""

import numpy as np

from rtl_runner import ROOT, run_testbench

REF_PERIOD = 10e-9
K_DCO = 0.43e6
ALPHA = 4758 / 256
RHO = 66 / 256


def test_loop_filter_testbench(tmp_path):
    output = run_testbench(ROOT / "tests" / "rtl" / "loop_filter_tb.sv", tmp_path)
    print(output)


def closed_loop(kp, ki, latency, frequency):
    """Phase transfer of the sampled loop; latency counts the DCO's own integration cycle too."""
    z = np.exp(2j * np.pi * frequency * REF_PERIOD)
    open_loop = (kp + ki / (1 - 1 / z)) * z ** -latency / (1 - 1 / z)
    return 20 * np.log10(np.abs(open_loop / (1 + open_loop)))


def bandwidth_and_peaking(kp, ki, latency):
    frequency = np.logspace(4, 7.6, 8000)
    magnitude = closed_loop(kp, ki, latency, frequency)
    return frequency[np.nonzero(magnitude > -3)[0][-1]], magnitude.max()


def test_sampled_loop_design():
    """Nominal alpha and rho at 0.43 MHz per code, with the RTL's two cycles of latency."""
    kp = ALPHA * K_DCO * REF_PERIOD
    ki = RHO * K_DCO * REF_PERIOD
    assert abs(kp / 0.0799 - 1) < 0.01
    assert abs(ki / 0.00111 - 1) < 0.01

    bandwidth, peaking = bandwidth_and_peaking(kp, ki, 3)
    print(f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    assert 1.85e6 < bandwidth < 1.95e6
    assert 1.0 < peaking < 1.1

    # the budget's loop-gain factors
    low, _ = bandwidth_and_peaking(0.88 * kp, 0.88 * ki, 3)
    high, worst = bandwidth_and_peaking(1.14 * kp, 1.14 * ki, 3)
    print(f"{low / 1e6:.3f} to {high / 1e6:.3f} MHz, peaking up to {worst:.3f} dB")
    assert 1.6e6 < low and high < 2.4e6
    assert worst < 1.5


def test_latency_matters():
    """The same gains with one cycle less latency would give a clearly narrower loop."""
    kp = ALPHA * K_DCO * REF_PERIOD
    ki = RHO * K_DCO * REF_PERIOD
    two, _ = bandwidth_and_peaking(kp, ki, 3)
    one, _ = bandwidth_and_peaking(kp, ki, 2)
    assert two / one > 1.08

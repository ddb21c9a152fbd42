"""The LMS model against rtl/lms_cal.sv in Icarus, on the same samples."""

import re

import numpy as np
import pytest

from hull_chime import lms
from rtl_runner import ROOT, BenchFailure, run_testbench

TESTBENCH = ROOT / "tests" / "rtl" / "lms_cal_tb.sv"
SOURCES = [ROOT / "rtl" / "lms_cal.sv"]
PERIOD = 1 / 3.2e9
NOMINAL = 986


def bowed_transfer(step=5e-12):
    # steeper below 180 ps, like the TDC's low end
    intervals = np.linspace(90e-12, 860e-12, 120)
    position = (intervals - 90e-12) / step
    codes = np.floor(12 + position + 10 * (1 - np.exp(-position / 12)))
    return lms.TdcTransfer(intervals, np.clip(codes, 0, 127))


def run_rtl(folder, counts, codes, initial, nominal=NOMINAL):
    (folder / "lms_setup.hex").write_text(f"{initial:04x}\n{nominal:04x}\n")
    words = (np.asarray(counts) % 64) * 128 + np.asarray(codes)
    (folder / "lms_samples.hex").write_text("".join(f"{int(word):04x}\n" for word in words))
    output = run_testbench(TESTBENCH, folder, sources=SOURCES)
    found = re.findall(r"^GAIN (\d+) ERROR (\d)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0][0]), int(found[0][1])


@pytest.mark.parametrize("drift, start, scale, initial", [
    (0.286, 0.1, 1.0, NOMINAL),
    (0.179, 0.5, 1.1, NOMINAL),
    (-0.147, 0.7, 0.9, 1100),
])
def test_model_matches_the_rtl_bit_for_bit(tmp_path, drift, start, scale, initial):
    counts, codes = lms.sweep(bowed_transfer(5e-12 * scale), PERIOD, drift, lms.LMS_SAMPLES,
                              shortest_s=95e-12, start_cycles=start)
    rtl_gain, rtl_error = run_rtl(tmp_path, counts, codes, initial)
    model_gain = lms.learn_gain(counts, codes, initial / 2 ** 16)[-1] * 2 ** 16
    assert rtl_gain == model_gain
    assert rtl_error == 0
    assert abs(rtl_gain / (5e-12 * scale / PERIOD * 2 ** 16) - 1) < 0.15


def test_far_gain_sets_the_lms_error(tmp_path):
    intervals = np.linspace(90e-12, 860e-12, 120)
    codes = np.clip(np.floor((intervals - 90e-12) / 3e-12) + 5, 0, 127)
    counts, codes = lms.sweep(lms.TdcTransfer(intervals, codes), PERIOD, 0.2, lms.LMS_SAMPLES, shortest_s=95e-12)
    rtl_gain, rtl_error = run_rtl(tmp_path, counts, codes, NOMINAL)
    assert rtl_gain == lms.learn_gain(counts, codes, NOMINAL / 2 ** 16)[-1] * 2 ** 16
    assert rtl_gain < 0.75 * NOMINAL and rtl_error == 1


def test_missing_samples_fail(tmp_path):
    (tmp_path / "lms_setup.hex").write_text(f"{NOMINAL:04x}\n{NOMINAL:04x}\n")
    (tmp_path / "lms_samples.hex").write_text("0001\n0002\n")
    with pytest.raises(BenchFailure):
        run_testbench(TESTBENCH, tmp_path, sources=SOURCES)

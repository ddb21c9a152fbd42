"""Fine DAC steps around the lock code, from the drop across the share drive's rppd."""

import os
import sys
from pathlib import Path

import numpy as np

from hull_chime.measure import read_wrdata

RUN_FILE = "dco_steps.txt"
COLUMNS = ["v(code)", "v(xdco.fa)", "v(xdco.vg)", "v(xdco.ng)"]
SWEEP_HALF_WIDTH = 40
STEP_HALF_WIDTH = 8
SECANT_HALF_WIDTH = 32


def read_drops(path):
    """(codes, volts) of v(fa) - v(vg) at every swept code, in code order.

    The codes must be consecutive integers, 2 * SWEEP_HALF_WIDTH + 1 of them.
    """
    data = read_wrdata(path, COLUMNS)
    codes = data["v(code)"]
    whole = np.rint(codes)
    if np.any(np.abs(codes - whole) > 1e-6):
        raise ValueError(f"{path}: codes are not whole numbers")
    whole = whole.astype(int)
    if whole.size != 2 * SWEEP_HALF_WIDTH + 1 or np.any(np.diff(whole) != 1):
        raise ValueError(f"{path}: expected {2 * SWEEP_HALF_WIDTH + 1} consecutive codes, "
                         f"got {whole.size} from {whole[0]} to {whole[-1]}")
    if whole[0] < 0 or whole[-1] > 255:
        raise ValueError(f"{path}: codes {whole[0]} to {whole[-1]} leave 0 to 255")
    return whole, data["v(xdco.fa)"] - data["v(xdco.vg)"]


def flipped_bits(code):
    """Number of bits that change from code to code + 1."""
    return bin(code ^ (code + 1)).count("1")


def secant_gain(codes, drops, lock):
    """Volts per code over 2 * SECANT_HALF_WIDTH codes centred on lock, the gain that the calibration measures."""
    index = {int(code): k for k, code in enumerate(codes)}
    try:
        low = drops[index[lock - SECANT_HALF_WIDTH]]
        high = drops[index[lock + SECANT_HALF_WIDTH]]
    except KeyError:
        raise ValueError(f"codes {lock - SECANT_HALF_WIDTH} to {lock + SECANT_HALF_WIDTH} not all swept") from None
    secant = (high - low) / (2 * SECANT_HALF_WIDTH)
    if not secant > 0:
        raise ValueError(f"secant {secant:.4g} V per code does not rise with the code")
    return secant


def step_error(codes, drops, secant, code):
    """Step from code to code + 1 as a share of the secant, in % off it."""
    index = {int(c): k for k, c in enumerate(codes)}
    if code not in index or code + 1 not in index:
        raise ValueError(f"step {code} to {code + 1} not swept")
    return 100.0 * ((drops[index[code + 1]] - drops[index[code]]) / secant - 1.0)


def nearest(codes, lock):
    """The code nearest lock, the lower one on a tie."""
    return min(codes, key=lambda code: (abs(code + 0.5 - lock), code))


def report(folder, out=sys.stdout):
    codes, drops = read_drops(Path(folder) / RUN_FILE)
    lock = int(codes[SWEEP_HALF_WIDTH])
    secant = secant_gain(codes, drops, lock)
    errors = {code: step_error(codes, drops, secant, code)
              for code in range(lock - STEP_HALF_WIDTH, lock + STEP_HALF_WIDTH)}

    print("code  drop_mv", file=out)
    for code, drop in zip(codes, drops):
        print(f"{code:4d}  {drop * 1e3:9.4f}", file=out)

    print(f"fine DAC steps around code {lock}, as % off the {2 * SECANT_HALF_WIDTH}-code secant "
          f"({secant * 1e3:.4f} mV per code)", file=out)
    print("code_from  code_to  bits  step_mv  error_pct", file=out)
    for code, error in errors.items():
        step = secant * (1 + error / 100)
        print(f"{code:9d}  {code + 1:7d}  {flipped_bits(code):4d}  {step * 1e3:7.4f}  {error:9.3f}", file=out)

    # plain LSB step and the largest carry of the sweep, each nearest the lock code
    swept = [int(code) for code in codes[:-1]]
    lsb = nearest([code for code in swept if code % 2 == 0], lock)
    most = max(flipped_bits(code) for code in swept)
    carry = nearest([code for code in swept if flipped_bits(code) == most], lock)

    worst = max(errors, key=lambda code: abs(errors[code]))
    figures = {
        "lock_code": lock,
        "secant_mv_per_code": secant * 1e3,
        "worst_step_error_pct": abs(errors[worst]),
        "worst_step_code": worst,
        "lsb_step_code": lsb,
        "lsb_step_error_pct": step_error(codes, drops, secant, lsb),
        "carry_step_code": carry,
        "carry_step_bits": most,
        "carry_step_error_pct": step_error(codes, drops, secant, carry),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    report(folder)


if __name__ == "__main__":
    main()

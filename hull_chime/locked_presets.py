"""Presets of the locked run at every corner, and the deck section that holds them.

The model bench prints each corner's presets from its DCO and TDC measurements. A
short open-loop run of benches/locked.sp from those presets then gives the ring's
frequency at the locked run's finer step and the DCO edges around the REF edge that
the logic measures first. From these the generator writes benches/locked_presets.inc:

    python3 -m hull_chime.locked_presets benches/locked_presets.inc \\
        --tt MODEL_LOG OPEN_RUN --slow MODEL_LOG OPEN_RUN --fast MODEL_LOG OPEN_RUN

MODEL_LOG is the output of the model bench at the corner and OPEN_RUN the run folder
of the open-loop run there (close_at past stop_ns). Without an open-loop run the
section carries the model bench's presets and the REF timing of the first locked runs
at tt, which is how the first open-loop run is made.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from hull_chime import bench_tdc, loop_model, measure

LOCK_HZ = 3.2e9
REFERENCE_HZ = 100e6
DIVIDE_RATIO = 32
LATENCY_CYCLES = 2
IMPOSED_CYCLES = 0.25
TDC_GAIN_FRACTION_BITS = 16
TARGET_FRACTION_BITS = 12
CLOSE_AT_S = 12e-9
FREQUENCY_FROM_S = 9e-9

# At the locked run's 200 points a cycle the ring ran 1.5 MHz faster at tt than at the
# model bench's 50, so the first guess of the preset sits that far below the lock code.
FINER_STEP_SHIFT_HZ = 1.5e6

# REF timing before an open-loop run, that of the first locked runs at tt
FIRST_REF_FALL_NS = 4.629

# each corner's branch of the deck, by its supply; tt takes the .else
CORNERS = {"slow": "vdd < 1.17", "fast": "vdd > 1.23", "tt": None}
PRESET_NAMES = ("band", "fine", "alpha", "rho", "tdc_step", "target")
MODEL_NAMES = tuple(f"locked_{name}" for name in PRESET_NAMES) + (
    "locked_interval_ps", "kdco_local_mhz_per_code")
FIGURE_LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class PresetError(ValueError):
    pass


# presets from the model bench's measurements

def presets(band, lock_fine, kdco_hz_per_code, kdco_local_hz_per_code, step_s, code_mid, fraction_bits):
    """Presets for N = 32 at 3.2 GHz from the DCO and TDC measured at one corner.

    The gains are the two-cycle design (0.53 MHz, zeta 1.2) for the K_DCO that
    the gain calibration measures, in the logic's fixed point. g is the TDC step
    in 3.2 GHz periods with 16 fractional bits, and the target is the mid-window
    code times g with 12. imposed_code is the code that the logic reads as
    IMPOSED_CYCLES late of the target.
    """
    if kdco_hz_per_code <= 0 or kdco_local_hz_per_code <= 0:
        raise PresetError("K_DCO must be positive")
    if step_s <= 0:
        raise PresetError("the TDC step must be positive")
    if not 0 < code_mid < 127:
        raise PresetError(f"mid-window code {code_mid} lies outside the TDC's codes")
    alpha_bits, rho_bits = fraction_bits
    alpha, rho = loop_model.gains_for(None, loop_model.DESIGN_DAMPING, kdco_hz_per_code,
                                      LATENCY_CYCLES, REFERENCE_HZ)
    tdc_step = round(step_s * LOCK_HZ * 2 ** TDC_GAIN_FRACTION_BITS)
    gain_cycles = tdc_step / 2 ** TDC_GAIN_FRACTION_BITS
    fine = lock_fine - round(FINER_STEP_SHIFT_HZ / kdco_local_hz_per_code)
    return {
        "band": int(band),
        "fine": int(fine),
        "alpha": round(alpha * 2 ** alpha_bits),
        "rho": round(rho * 2 ** rho_bits),
        "tdc_step": tdc_step,
        "target": round(code_mid * gain_cycles * 2 ** TARGET_FRACTION_BITS),
        "imposed_code": code_mid + IMPOSED_CYCLES / gain_cycles,
    }


def swept_interval(intervals, codes, code):
    """Interval at which the swept TDC reads code, over its monotonic run.

    Points of one code are averaged, and the interval between codes is interpolated.
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    run = bench_tdc.monotonic_run(intervals, codes)
    if run.size < 2:
        raise PresetError("the TDC sweep has no monotonic run")
    levels = np.unique(codes[run])
    means = np.array([intervals[run][codes[run] == level].mean() for level in levels])
    if not levels[0] <= code <= levels[-1]:
        raise PresetError(f"code {code:.1f} lies outside the swept codes {levels[0]} to {levels[-1]}")
    return float(np.interp(code, levels, means))


def model_presets(dco, intervals, codes, transfer, fraction_bits):
    """presets() from the model bench's DCO figures and TDC sweep.

    interval_ps is the REF-to-DCO interval at which the sweep reads the imposed code.
    It comes from the sweep and not from the fitted line, because the logic's first
    error is g times the code it reads.
    """
    step = transfer["step_ps"] * 1e-12
    window = bench_tdc.window_codes(np.asarray(intervals), np.asarray(codes), step, transfer["intercept_s"])
    result = presets(dco["lock_band"], dco["lock_fine"], dco["kdco_mhz_per_code"] * 1e6,
                     dco["kdco_local_mhz_per_code"] * 1e6, step, window["code_mid_3g2"], fraction_bits)
    result["interval_ps"] = swept_interval(intervals, codes, result["imposed_code"]) * 1e12
    return result


def read_model_log(path):
    """The locked_* figures and the local K_DCO that the model bench printed."""
    path = Path(path)
    if not path.is_file():
        raise PresetError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if found and found.group(1) in MODEL_NAMES:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PresetError(f"{path}: {found.group(1)} is not a number: {found.group(2)!r}") from None
    missing = [name for name in MODEL_NAMES if name not in values]
    if missing:
        raise PresetError(f"{path}: missing {', '.join(missing)}")
    result = {name: int(round(values[f"locked_{name}"])) for name in PRESET_NAMES}
    result["interval_ps"] = values["locked_interval_ps"]
    result["kdco_hz_per_code"] = values["kdco_local_mhz_per_code"] * 1e6
    return result


# open-loop run

def open_loop_timing(time, ckv, ref, threshold, ref_fall_s, interval_s, close_at_s=CLOSE_AT_S,
                     frequency_from_s=FREQUENCY_FROM_S):
    """DCO frequency and the REF timing that gives the wanted interval.

    The logic's first measurement is that of the last REF rising edge before
    close_at. The DCO runs on regardless of REF, so moving ref_fall moves that
    edge alone, and the new ref_fall puts it interval_s before the nearest DCO
    edge.
    """
    dco = measure.rising_edges(time, ckv, threshold)
    ref_edges = measure.rising_edges(time, ref, threshold)
    ref_edges = ref_edges[ref_edges < close_at_s]
    if ref_edges.size == 0:
        raise PresetError(f"no REF rising edge before {close_at_s * 1e9:.1f} ns")
    measured = ref_edges[-1]
    counted = dco[dco >= frequency_from_s]
    if counted.size < 20 or counted[-1] < measured + interval_s:
        raise PresetError("the open-loop run is too short for the frequency and the measured edge")
    frequency = (counted.size - 1) / (counted[-1] - counted[0])
    wanted = measured + interval_s
    nearest = dco[np.argmin(np.abs(dco - wanted))]
    return {"frequency_hz": frequency, "ref_fall_s": ref_fall_s + nearest - wanted,
            "edge_time_s": measured}


def corrected(preset, open_run):
    """Preset fine code and ref_fall from the open-loop run made at preset["fine"].

    A code step changes the DCO phase at the measured edge by about K_DCO times its
    time, under 0.02 cycle, so the REF timing of the run still holds after it.
    """
    folder = Path(open_run)
    setup = measure.read_settings(folder / "locked_setup.txt", ["ref_fall_s", "vdd_v"])
    edges = measure.read_wrdata(folder / "locked_edges.txt", ["v(ckv)", "v(ref)"])
    timing = open_loop_timing(edges["time"], edges["v(ckv)"], edges["v(ref)"], setup["vdd_v"] / 2,
                              setup["ref_fall_s"], preset["interval_ps"] * 1e-12)
    codes = round((timing["frequency_hz"] - LOCK_HZ) / preset["kdco_hz_per_code"])
    result = dict(preset)
    result["fine"] = preset["fine"] - codes
    result["ref_fall_ns"] = timing["ref_fall_s"] * 1e9
    result["open_loop_ghz"] = timing["frequency_hz"] / 1e9
    result["open_loop_fine"] = preset["fine"]
    return result


# deck section

def ic_line(band, fine):
    def level(code, bit):
        return "{vdd}" if (code >> bit) & 1 else "0"
    bands = " ".join(f"v(band{bit})={level(band, bit)}" for bit in range(5))
    fines = " ".join(f"v(fine{bit})={level(fine, bit)}" for bit in range(8))
    return f".ic {bands}\n+ {fines}"


def model_line(preset):
    return (f'.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"\n'
            f'+ "+divide_ratio={DIVIDE_RATIO}" "+tdc_step={preset["tdc_step"]}" "+alpha={preset["alpha"]}"'
            f' "+rho={preset["rho"]}" "+target_fraction={preset["target"]}"\n'
            f'+ "+preset_band={preset["band"]}" "+preset_fine={preset["fine"]}" "+phase_log"])')


def describe(name, preset):
    text = (f"* {name}: model bench presets, band {preset['band']}, g {preset['tdc_step']}, "
            f"REF-to-DCO interval {preset['interval_ps']:.0f} ps")
    if "open_loop_ghz" in preset:
        text += (f"\n* open loop at fine code {preset['open_loop_fine']}: "
                 f"{preset['open_loop_ghz']:.4f} GHz, so fine code {preset['fine']}")
    else:
        text += ("\n* no open-loop run, so the fine code is the first guess and REF keeps the timing of"
                 "\n* the first locked runs")
    return text


def section(corners):
    """The deck text for {"tt": preset, "slow": preset, "fast": preset}."""
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PresetError(f"no presets for {', '.join(missing)}")
    for name, preset in corners.items():
        if not (0 <= preset["band"] < 32 and 0 <= preset["fine"] < 256):
            raise PresetError(f"{name}: band {preset['band']} or fine code {preset['fine']} out of range")

    def ref_fall(name):
        return corners[name].get("ref_fall_ns", FIRST_REF_FALL_NS)

    lines = [
        "* hull-chime locked run: presets at each corner",
        "* Generated by python3 -m hull_chime.locked_presets from the model bench at each corner and,",
        "* where it was made, a short open-loop run of the locked deck. Rerun the generator, and do",
        "* not edit this file.",
        "",
        f".param ref_fall={{{CORNERS['slow']} ? {ref_fall('slow'):.3f}n : "
        f"{CORNERS['fast']} ? {ref_fall('fast'):.3f}n : {ref_fall('tt'):.3f}n}}",
        "",
    ]
    branches = [(".if", "slow"), (".elseif", "fast"), (".else", "tt")]
    for keyword, name in branches:
        preset = corners[name]
        condition = f" ({CORNERS[name]})" if CORNERS[name] else ""
        lines += [keyword + condition, describe(name, preset),
                  ic_line(preset["band"], preset["fine"]), model_line(preset)]
    lines += [".endif"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hull_chime.locked_presets")
    parser.add_argument("output")
    for name in CORNERS:
        parser.add_argument(f"--{name}", nargs="+", required=True, metavar="PATH",
                            help="model bench output, then the open-loop run folder if made")
    args = parser.parse_args(argv)
    corners = {}
    try:
        for name in CORNERS:
            paths = getattr(args, name)
            if len(paths) > 2:
                raise PresetError(f"--{name} takes a model log and at most one run folder")
            preset = read_model_log(paths[0])
            if len(paths) == 2:
                preset = corrected(preset, paths[1])
            corners[name] = preset
        Path(args.output).write_text(section(corners))
    except ValueError as error:
        print(f"locked_presets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

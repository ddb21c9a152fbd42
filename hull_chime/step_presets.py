"""Presets of the phase-step run at every corner, and the deck section that holds them.

The model bench prints each corner's lock code and the locked run's settings for N = 32
at 3.2 GHz. The step run uses the same settings in the wide gear, starts at the lock code
that the model bench found at 50 points a cycle, and puts REF where the logic reads the
mid-window target, so the loop starts in lock. A 62 ns open-loop run of benches/step.sp
(make step-open CORNER=X) then corrects the fine code and the REF timing:

    python3 -m hull_chime.step_presets benches/step_presets.inc \\
        --tt MODEL_LOG OPEN_RUN --slow MODEL_LOG OPEN_RUN --fast MODEL_LOG OPEN_RUN
"""

import argparse
import sys
from pathlib import Path

from hull_chime import locked_presets, measure, step_run

LOCK_HZ = 3.2e9
DIVIDE_RATIO = 32
# The locked run's REF timing imposes a quarter cycle late of the target. Here REF comes that
# much later, so the first error is near zero.
IMPOSED_CYCLES = locked_presets.IMPOSED_CYCLES
CLOSE_AT_S = 42e-9
FREQUENCY_FROM_S = 40e-9

# First REF timing: the logic's first REF edge near 40.2 ns. The open-loop run moves it by
# at most half a DCO period, so the edge stays after 40 ns.
FIRST_REF_FALL_NS = 5.2

CORNERS = locked_presets.CORNERS
MODEL_NAMES = ("lock_band", "lock_fine", "locked_alpha", "locked_rho", "locked_tdc_step", "locked_target",
               "locked_interval_ps", "kdco_local_mhz_per_code")


class PresetError(ValueError):
    pass


def read_model_log(path):
    """The step run's presets from the figures that the model bench printed."""
    path = Path(path)
    if not path.is_file():
        raise PresetError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        found = locked_presets.FIGURE_LINE.match(line)
        if found and found.group(1) in MODEL_NAMES:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise PresetError(f"{path}: {found.group(1)} is not a number: {found.group(2)!r}") from None
    missing = [name for name in MODEL_NAMES if name not in values]
    if missing:
        raise PresetError(f"{path}: missing {', '.join(missing)}")
    return {
        "band": int(round(values["lock_band"])),
        "fine": int(round(values["lock_fine"])),
        "alpha": int(round(values["locked_alpha"])),
        "rho": int(round(values["locked_rho"])),
        "tdc_step": int(round(values["locked_tdc_step"])),
        "target": int(round(values["locked_target"])),
        "interval_ps": values["locked_interval_ps"] - IMPOSED_CYCLES / LOCK_HZ * 1e12,
        "kdco_hz_per_code": values["kdco_local_mhz_per_code"] * 1e6,
    }


def corrected(preset, open_run):
    """Fine code and ref_fall from the open-loop run made at preset["fine"].

    The new code moves the DCO's phase at the logic's first REF edge by its
    frequency change times the edge's time, and REF moves with it.
    """
    folder = Path(open_run)
    setup = measure.read_settings(folder / "step_setup.txt", ["ref_fall_s", "vdd_v"])
    edges = measure.read_wrdata(folder / "step_edges.txt", ["v(ckv)", "v(ref)"])
    try:
        timing = locked_presets.open_loop_timing(
            edges["time"], edges["v(ckv)"], edges["v(ref)"], setup["vdd_v"] / 2, setup["ref_fall_s"],
            preset["interval_ps"] * 1e-12, close_at_s=CLOSE_AT_S, frequency_from_s=FREQUENCY_FROM_S)
    except locked_presets.PresetError as error:
        raise PresetError(str(error)) from None
    codes = round((timing["frequency_hz"] - LOCK_HZ) / preset["kdco_hz_per_code"])
    moved_hz = -codes * preset["kdco_hz_per_code"]
    result = dict(preset)
    result["fine"] = preset["fine"] - codes
    result["ref_fall_ns"] = (timing["ref_fall_s"] - moved_hz * timing["edge_time_s"] / LOCK_HZ) * 1e9
    result["open_loop_ghz"] = timing["frequency_hz"] / 1e9
    result["open_loop_fine"] = preset["fine"]
    return result


def model_line(preset):
    return (f'.model loop_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/loop_cosim.vvp"\n'
            f'+ "+divide_ratio={DIVIDE_RATIO}" "+tdc_step={preset["tdc_step"]}" "+alpha={preset["alpha"]}"'
            f' "+rho={preset["rho"]}" "+target_fraction={preset["target"]}"\n'
            f'+ "+preset_band={preset["band"]}" "+preset_fine={preset["fine"]}" "+wide_gear" "+phase_log"])')


def describe(name, preset):
    text = (f"* {name}: model bench presets, band {preset['band']}, g {preset['tdc_step']}, "
            f"REF-to-DCO interval {preset['interval_ps']:.0f} ps")
    if "open_loop_ghz" in preset:
        text += (f"\n* open loop at fine code {preset['open_loop_fine']}: "
                 f"{preset['open_loop_ghz']:.4f} GHz, so fine code {preset['fine']}")
    else:
        text += "\n* no open-loop run, so the fine code is the model bench's and REF keeps its first timing"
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

    low, high = (limit * 1e9 for limit in step_run.REF_FALL_RANGE_S)
    for name in corners:
        if not low < ref_fall(name) < high:
            raise PresetError(f"{name}: ref_fall {ref_fall(name):.4f} ns puts the logic's first REF edge "
                              "outside the step run's timing")

    lines = [
        "* hull-chime phase-step run: presets at each corner",
        "* Generated by python3 -m hull_chime.step_presets from the model bench at each corner and,",
        "* where it was made, an open-loop run of the step deck. Rerun the generator, and do not",
        "* edit this file.",
        "",
        f".param ref_fall={{{CORNERS['slow']} ? {ref_fall('slow'):.4f}n : "
        f"{CORNERS['fast']} ? {ref_fall('fast'):.4f}n : {ref_fall('tt'):.4f}n}}",
        "",
    ]
    for keyword, name in ((".if", "slow"), (".elseif", "fast"), (".else", "tt")):
        preset = corners[name]
        condition = f" ({CORNERS[name]})" if CORNERS[name] else ""
        lines += [keyword + condition, describe(name, preset),
                  locked_presets.ic_line(preset["band"], preset["fine"]), model_line(preset)]
    lines += [".endif"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hull_chime.step_presets")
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
        print(f"step_presets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

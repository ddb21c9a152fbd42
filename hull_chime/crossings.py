"""Results table of the crossing runs, read from their run folders."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hull_chime import run_times

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings/crossings.toml"
ROW_FILES = ("signoff/hull_chime.limits.toml", "signoff/hull_chime.toml", "signoff/tdc_front_end.limits.toml")

CROSSINGS = ("slow_cold", "fast_hot", "slow_bcs", "fast_wcs")

BLOCKS = {
    "dco": "dco, bias, cml2cmos",
    "pump_ref": "bias, pump_ref",
    "tdc": "bias, pump_ref, pulse_gate, tdc_pump, tdc_cdac, sar_comparator, sar_control",
    "front_end": "pulse_gate, tdc_pump, tdc_cdac",
    "capture": "div2, counter, pulse_gate",
    "count": "bias, dco, cml2cmos, clock_buffer, div2, counter, pulse_gate",
    "clock": "cml2cmos, clock_buffer",
    "bias": "bias",
}


@dataclass
class Check:
    bench: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    source: str = ""


class CrossingError(ValueError):
    pass


# limits

def specification_rows(root=ROOT):
    """Every plain row of the configurations by name: no samples, no stretch, no corner list."""
    rows = {}
    for name in ROW_FILES:
        with open(Path(root) / name, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            if row.get("samples") or row.get("stretch") or row.get("corners"):
                continue
            rows[row["name"]] = row
    return rows


def row_check(rows, name):
    if name not in rows:
        raise CrossingError(f"no row {name} in {', '.join(ROW_FILES)}")
    row = rows[name]
    bench, figure = row["figure"].split(".", 1)
    return Check(bench, figure, row.get("min"), row.get("max"), f"row {name}")


def checks(root=ROOT):
    """What each bench must show at a crossing: the specification's rows, then what the blocks must do."""
    rows = specification_rows(root)
    listed = [row_check(rows, name) for name in (
        "dco_fmin", "dco_fmax", "dco_band_overlap", "tdc_step", "tdc_range", "front_end_range",
        "capture_count", "capture_pulse_range", "count_search")]
    listed += [
        Check("pump_ref", "vb_drift_mv", minimum=-0.5, maximum=0.5, source="VB_PUMP settled, change over 100 ns"),
        Check("pump_ref", "vb_settled_v", source="shown, preset of the tdc and front_end runs"),
        Check("pump_ref", "vb_preset_error_mv", source="shown, against the decks' own preset"),
        Check("tdc", "reset_end_ns", maximum=9, source="DONE and reset within 9 ns of REF (CP-4)"),
        Check("tdc", "reset_margin_ns", minimum=0, source="reset ends before the next REF edge"),
        Check("tdc", "end_margin_lsb", minimum=1, source="no code 0 or 127 over a 2.4 GHz period"),
        Check("clock", "ckv_swing_pct", minimum=90, source="CKV reaches the rails at 3.2 GHz"),
        Check("clock", "duty_pct", minimum=45, maximum=55, source="CKV duty cycle at 3.2 GHz"),
        Check("clock", "out_swing_pct", minimum=90, source="CLK_OUT reaches the rails in 150 fF"),
        Check("bias", "start_us", maximum=5, source="starts on the supply ramp, before EN falls"),
        Check("bias", "restart_ns", maximum=2000, source="starts again after EN returns"),
        Check("bias", "reenabled_ib_cml_ua", source="IB_CML after EN returns, against its first value"),
        Check("bias", "ib_dco_ua", source="shown, 20.1 at tt"),
        Check("bias", "ib_ota_ua", source="shown, 4.84 at tt"),
    ]
    return listed


# figures

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(text):
    """Figures printed as "name = number" with single spaces (echo, print, post scripts).

    ngspice's own meas lines pad the name and are left out. A name printed twice with two
    values is an error, because the table could not say which one the bench meant.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise CrossingError(f"{name}: {text_value!r} is not a number") from None
        if name in figures and figures[name] != value:
            raise CrossingError(f"{name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def read_run(folder, bench, crossing):
    """Exit status, figures and wall time of one run; a missing log gives exit None."""
    folder = Path(folder)
    log = folder / f"{bench}.{crossing}.log"
    result = {"exit": None, "figures": {}, "minutes": None, "error": "", "setting": ""}
    if not log.exists():
        result["error"] = "not run"
        return result
    statuses = re.findall(r"^exit = (\d+)\s*$", log.read_text(errors="replace"), re.M)
    result["exit"] = int(statuses[-1]) if statuses else None
    # A run with --at gets a folder named after the crossing and its settings.
    found = sorted((folder / f"{bench}.{crossing}" / "spec" / bench).glob(f"{crossing}*"))
    if len(found) > 1:
        result["error"] = f"{len(found)} run folders for one crossing"
    run = found[0] if found else folder / f"{bench}.{crossing}" / "spec" / bench / crossing
    try:
        for name in ("run.log", "post.log", "command.log"):
            if (run / name).exists():
                result["figures"].update(read_figures((run / name).read_text(errors="replace")))
    except CrossingError as error:
        result["error"] = str(error)
    result["setting"] = setting(run.name[len(crossing):])
    if (run / "run.sp").exists():
        seconds, _ = run_times.span(run)
        result["minutes"] = seconds / 60
    if result["exit"] != 0 and not result["error"]:
        result["error"] = "signoff sim ended with exit " + str(result["exit"])
    return result


def setting(suffix):
    """The --at settings that signoff puts in a run folder's name, as NAME = VALUE."""
    words = suffix.strip("_").split("_")
    pairs = []
    for name, value in zip(words[::2], words[1::2]):
        try:
            value = f"{float(value):.6g}"
        except ValueError:
            pass
        pairs.append(f"{name} = {value}")
    return ", ".join(pairs)


# judgement

def judge(check, figures):
    """Status and the figure's text; a missing figure fails."""
    if check.figure == "reenabled_ib_cml_ua":
        return judge_same(figures, "reenabled_ib_cml_ua", "ib_cml_ua", 0.02)
    value = figures.get(check.figure)
    if value is None or value != value:
        return "fail", "missing"
    if check.minimum is None and check.maximum is None:
        return "shown", f"{value:.4g}"
    passed = True
    if check.minimum is not None and value < check.minimum:
        passed = False
    if check.maximum is not None and value > check.maximum:
        passed = False
    return ("pass" if passed else "fail"), f"{value:.4g}"


def judge_same(figures, name, reference, tolerance):
    value, base = figures.get(name), figures.get(reference)
    if value is None or base is None or not base > 0:
        return "fail", "missing"
    passed = abs(value / base - 1) <= tolerance
    return ("pass" if passed else "fail"), f"{value:.4g} against {base:.4g}"


def bound(check):
    if check.figure == "reenabled_ib_cml_ua":
        return "within 2 %"
    if check.minimum is not None and check.maximum is not None:
        return f"{check.minimum:g} to {check.maximum:g}"
    if check.minimum is not None:
        return f"at least {check.minimum:g}"
    if check.maximum is not None:
        return f"at most {check.maximum:g}"
    return ""


SETTINGS = {"tdc": " --at vg0=VG0", "front_end": " --at vg0=VG0", "capture": " --at ftop=FTOP"}


def command(bench):
    setting = SETTINGS.get(bench, "")
    return f"signoff sim {CONFIG} {bench} --corner CROSSING{setting} -j 1 --out build/crossings/{bench}.CROSSING"


def results(folder, root=ROOT):
    """Per bench, the cells of each check at each crossing, run times and the failures."""
    listed = checks(root)
    benches = {}
    failures = []
    for bench in BLOCKS:
        runs = {crossing: read_run(folder, bench, crossing) for crossing in CROSSINGS}
        rows = []
        for check in (item for item in listed if item.bench == bench):
            cells = []
            for crossing, run in runs.items():
                status, text = judge(check, run["figures"])
                if run["error"] == "not run":
                    text = "not run"
                if status == "fail" or run["error"]:
                    failures.append((bench, crossing, check.figure, text, run["error"]))
                    text += " (fail)"
                cells.append(text)
            rows.append((check.figure, bound(check), check.source, *cells))
        if bench in SETTINGS:
            rows.append(("setting", "", "from the Makefile", *(run["setting"] for run in runs.values())))
        times = ["" if run["minutes"] is None else f"{run['minutes']:.1f}" for run in runs.values()]
        rows.append(("run time (min)", "", "one core", *times))
        benches[bench] = rows
    return benches, failures


def simple_table(header, rows):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def render(benches, failures):
    out = [".. Generated by python3 -m hull_chime.crossings from build/crossings (make crossings).", ""]
    header = ("Figure", "Needed", "Source", *CROSSINGS)
    for bench, rows in benches.items():
        title = f"{bench} bench ({BLOCKS[bench]})"
        out += [title, "~" * len(title), "", f"``{command(bench)}``", ""]
        out += simple_table(header, rows)
        out.append("")
    if failures:
        out += ["Figures that failed:", ""]
        for bench, crossing, figure, text, error in failures:
            reason = f", {error}" if error and error != text else ""
            out.append(f"* {bench} at {crossing}: {figure} {text}{reason}")
    else:
        out.append("Every figure holds at every crossing.")
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the crossing runs (build/crossings)")
    parser.add_argument("--out", required=True, help="reStructuredText table to write")
    args = parser.parse_args(argv)
    if not Path(args.folder).is_dir():
        print(f"crossings: no folder {args.folder}", file=sys.stderr)
        return 1
    benches, failures = results(args.folder)
    Path(args.out).write_text(render(benches, failures))
    print(f"crossings: {len(failures)} failed figures, table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

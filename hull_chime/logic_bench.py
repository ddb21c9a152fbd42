"""Logic bench: cocotb on Icarus around the plant, printing failures and reset_unknowns."""

import argparse
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
TOP = "hull_chime_logic"

CASES = (
    "cold_start_tt",
    "cold_start_slow",
    "cold_start_fast",
    "cold_start_slow_cold",
    "random_starts",
    "band_sweep",
    "gear_change",
    "nonlinear_kdco",
    "band_drift",
    "band_beyond_top",
    "register_writes",
    "latency",
    "restart_divide_ratio",
    "restart_start",
    "restart_enable",
    "reset_unknowns",
)
RESET_CASE = "reset_unknowns"


class BenchError(Exception):
    pass


def output_ports(path):
    """Names of the output ports in a module's ANSI header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(r"\bmodule\s+\w+\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if header is None:
        raise BenchError(f"{path}: no module header")
    ports = []
    direction = None
    for item in header.group(1).split(","):
        words = item.split()
        if not words:
            raise BenchError(f"{path}: empty port in the header")
        if words[0] in ("input", "output", "inout"):
            direction = words[0]
        if direction is None:
            raise BenchError(f"{path}: port {item.strip()!r} has no direction")
        name = re.search(r"(\w+)\s*(?:\[[^\]]*\]\s*)*$", item.strip())
        if name is None:
            raise BenchError(f"{path}: cannot read port {item.strip()!r}")
        if direction == "output":
            ports.append(name.group(1))
    if not ports:
        raise BenchError(f"{path}: no output ports")
    return ports


# measurements of the cases

def secant_hz_per_code(plant, band, fine, span=64):
    """K_DCO as the gain calibration sees it: the secant over `span` codes around a code."""
    low = min(max(fine - span // 2, 0), 255 - span)
    return (plant.frequency_hz(band, low + span) - plant.frequency_hz(band, low)) / span


def loop_gain_factor(local_kdco, measured_kdco, measured_g, true_g):
    """Loop gain against its design: alpha and rho follow 1 / measured K_DCO, and the phase
    detector scales the TDC's fraction by measured g over the true g."""
    if measured_kdco <= 0 or true_g <= 0:
        return float("inf")
    return (local_kdco / measured_kdco) * (measured_g / true_g)


def gate_position(pulses, blanking_s, frequency_hz):
    """Mean time from the gate opening to the gated DCO edge, in DCO periods."""
    waits = [(pulse - blanking_s) * frequency_hz for pulse in pulses if pulse is not None]
    if not waits:
        return None
    return sum(waits) / len(waits)


def latency_cycles(reference, stepped, step_cycle):
    """REF edges from the one that first sees a phase step to the first code that differs.

    Raises when the two runs differ before the step, because then they were not the same run.
    """
    if len(reference) != len(stepped):
        raise BenchError("the two runs differ in length")
    for cycle, (first, second) in enumerate(zip(reference, stepped)):
        if first != second:
            if cycle < step_cycle:
                raise BenchError(f"the runs differ at cycle {cycle}, before the step")
            return cycle - step_cycle
    return None


def read_results(path):
    """Pass or fail of every test case in cocotb's xUnit file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read results {path}: {error}") from None
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case without a name")
        problems = [child for child in case if child.tag in ("failure", "error", "skipped")]
        outcome = "pass"
        message = ""
        if problems:
            outcome = "skipped" if problems[0].tag == "skipped" else "fail"
            message = problems[0].get("message") or (problems[0].text or "").strip()
        results[name] = (outcome, message)
    return results


def read_records(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read records {path}: {error}") from None
    records = []
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if not isinstance(record, dict) or "case" not in record:
            raise BenchError(f"{path}:{number}: record without a case")
        if "check" in record and not isinstance(record.get("passed"), bool):
            raise BenchError(f"{path}:{number}: check without a result")
        records.append(record)
    return records


@dataclass
class Tally:
    failures: int = 0
    reset_unknowns: int = 0
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)


def tally(results, records, cases=CASES, reset_case=RESET_CASE):
    """Count failed checks; a case that crashed counts as one failure, a missing one stops the bench."""
    known = set(cases)
    strays = sorted({record["case"] for record in records} - known)
    if strays:
        raise BenchError(f"records of unknown cases {strays}")
    missing = [case for case in cases if case not in results]
    if missing:
        raise BenchError(f"cases that did not run: {missing}")
    result = Tally()

    for case in cases:
        outcome, message = results[case]
        if outcome == "skipped":
            raise BenchError(f"case {case} was skipped")
        own = [record for record in records if record["case"] == case]

        if case == reset_case:
            figures = [record["value"] for record in own if record.get("figure") == "unknown_bits"]
            if outcome != "pass" or len(figures) != 1 or not isinstance(figures[0], int):
                raise BenchError(f"reset test gave no count of unknown bits ({outcome} {message})")
            result.reset_unknowns = figures[0]
            names = [record["value"] for record in own if record.get("figure") == "unknown_names"]
            listed = ", ".join(names[0][:8]) if names and names[0] else ""
            result.lines.append(f"case {case}: {figures[0]} unknown output bits {listed}".rstrip())
            continue

        checks = [record for record in own if "check" in record]
        failed = [record for record in checks if not record["passed"]]
        count = len(failed)
        if outcome == "fail" and not failed:
            count = 1
            result.lines.append(f"case {case}: fail, stopped after {len(checks)} checks: {message}")
        elif not checks:
            count = 1
            result.lines.append(f"case {case}: fail, no checks recorded")
        elif failed:
            result.lines.append(f"case {case}: fail, {len(failed)} of {len(checks)} checks")
        else:
            result.lines.append(f"case {case}: pass, {len(checks)} checks")
        for record in failed:
            result.lines.append(f"  miss: {record['check']} {record['detail']}".rstrip())
            result.misses.append(f"{case}: {record['check']}")
        if count and not failed:
            result.misses.append(f"{case}: stopped")
        result.failures += count
    return result


def run_bench(work, cases=CASES, seed=1):
    """Build the RTL and run the cases in Icarus; returns the results and records files."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise BenchError(f"rtl/{TOP}.sv is missing")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    records = work / "records.jsonl"
    results = work / "results.xml"
    for stale in (records, results):
        stale.unlink(missing_ok=True)
    records.touch()

    # cocotb hands its own sys.path to the simulator as PYTHONPATH
    saved_path = list(sys.path)
    sys.path[:0] = [str(BENCH), str(ROOT)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=work / "build", always=True,
                     timescale=("1ps", "1ps"), build_args=["-Wall"])
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=work / "build",
                    test_dir=work, results_xml=str(results), testcase=list(cases), seed=seed,
                    extra_env={"LOGIC_BENCH_RECORDS": str(records), "LOGIC_BENCH_ROOT": str(ROOT)})
    except SystemExit as error:
        raise BenchError(f"simulator stopped with {error.code}") from None
    except Exception as error:
        raise BenchError(f"cocotb could not run: {error}") from None
    finally:
        sys.path[:] = saved_path
    return results, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args(argv)
    cases = tuple(arguments.case) if arguments.case else CASES
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        print(f"logic bench: unknown cases {unknown}", file=sys.stderr)
        return 2
    try:
        results, records = run_bench(Path(arguments.work) / "logic", cases)
        result = tally(read_results(results), read_records(records), cases,
                       RESET_CASE if RESET_CASE in cases else None)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in result.lines:
        print(line)
    print(f"failures = {result.failures}")
    if RESET_CASE in cases:
        print(f"reset_unknowns = {result.reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

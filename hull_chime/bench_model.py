"""Model bench: K_DCO and the TDC measured on transistors at the corner, then the loop model."""

import importlib
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hull_chime import bench_dco, bench_tdc, fine_step, lms, locked_presets, loop_model, measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LOOP_FILTER_RTL = ROOT / "rtl" / "loop_filter.sv"
SEQUENCER_RTL = ROOT / "rtl" / "sequencer.sv"
REGISTERS_RTL = ROOT / "rtl" / "registers.sv"

LOCK_HZ = 3.2e9
REFERENCE_HZ = 100e6
BANDS = 32
FINE_CODES = 256
MID_CODE = 128
GAIN_SPAN = 64
LOCAL_SPAN = 16
LOCK_SEARCH_STEPS = 4
LATENCY_CYCLES = 2
START_STEP_CYCLES = 0.2
JUDGED_CYCLES = 32

# LMS of g: the logic starts from the TDC's design step
NOMINAL_STEP_S = 4.7e-12
STEP_SPREAD = (0.9, 1.0, 1.1)
START_PHASES = (0.1, 0.3, 0.5, 0.7)

# Figures that other parts of the project compute from this bench's measurements.
# Each is "module:function", called with (measured, model, folder), and reads what it needs
# beyond the figures from CODES_FILE in the folder.
LOCK_TIME_HOOK = "hull_chime.cold_start:lock_time_us"
CODES_FILE = "measured_codes.json"
FIGURES_FILE = "model_figures.txt"

JITTER_HOOK = "hull_chime.jitter:model_jitter"

# Runs at the lock code, each "module:function" called with (simulator, band, fine) in the
# bench's pool as soon as the DCO search has the code, in this order, so the longest come first.
# A job that returns a dict adds those figures to the bench's own.
LOCK_CODE_JOBS = [
    "hull_chime.jitter:kick_job",
    "hull_chime.jitter:noise_job",
    "hull_chime.jitter:sensitivity_job",
    "hull_chime.jitter:pump_job",
]

# ngspice runs at once, one thread each: the TDC sweep beside the DCO search, then the lock-code
# jobs beside the rest of the DCO runs. The kick run starts at the lock code and sets the
# bench's wall time, so a wider pool would not end sooner.
WORKERS = 3

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation interrupted", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# simulation

class Simulator:
    """Runs the bench's decks with the corner's header and cells, one folder a run."""

    def __init__(self, folder, header, netlist, program="ngspice"):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.program = program
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

    def deck_text(self, deck, parameters=None, includes=()):
        deck = Path(deck)
        if not deck.is_file():
            raise BenchError(f"{deck}: no such deck")
        lines = deck.read_text().splitlines()
        if not lines or not lines[0].startswith("*"):
            raise BenchError(f"{deck}: no title line")
        text = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        text += [f".include {Path(path).resolve()}" for path in includes]
        if parameters:
            text.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
        return "\n".join(text + lines[1:]) + "\n"

    def run(self, name, deck, parameters=None, includes=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "run.sp"
        path.write_text(self.deck_text(deck, parameters, includes))
        log = folder / "run.log"
        try:
            with log.open("w") as out:
                result = subprocess.run([self.program, "-b", str(path)], cwd=folder, stdout=out,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise BenchError(f"{name}: {self.program} did not start ({error})") from None
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
        if result.returncode != 0 or errors:
            detail = errors[0].strip() if errors else f"exit status {result.returncode}"
            raise BenchError(f"{name}: the simulation failed: {detail} (see {log})")
        return folder


# DCO

def code_bits(prefix, code, width):
    return {f"{prefix}{bit}": (code >> bit) & 1 for bit in range(width)}


class Dco:
    """Frequencies of the DCO at its codes, each from one transient."""

    def __init__(self, simulator):
        self.simulator = simulator
        self.measured = {}

    def frequency_hz(self, band, fine):
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
            raise BenchError(f"code band {band} fine {fine} is out of range")
        key = (int(band), int(fine))
        if key not in self.measured:
            parameters = {**code_bits("band", key[0], 5), **code_bits("fine", key[1], 8)}
            folder = self.simulator.run(f"dco_b{key[0]}_f{key[1]}", DECKS / "dco.sp", parameters)
            data = measure.read_wrdata(folder / "dco_run.txt", ["v(outp)", "v(outn)"])
            self.measured[key] = bench_dco.frequency(data["time"], data["v(outp)"], data["v(outn)"])
        return self.measured[key]


def find_band(frequency_at, target_hz=LOCK_HZ):
    """Band whose mid-code frequency is nearest the target, by binary search.

    frequency_at(band) must rise with the band. The search finds the highest
    band at or below the target, then takes the next one up if that is nearer.
    """
    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high + 1) // 2
        if frequency_at(middle) <= target_hz:
            low = middle
        else:
            high = middle - 1
    candidates = [low] + ([low + 1] if low + 1 < BANDS else [])
    return min(candidates, key=lambda band: abs(frequency_at(band) - target_hz))


def find_lock_code(frequency_at, target_hz=LOCK_HZ, margin=GAIN_SPAN // 2):
    """Fine code nearest the target by secant steps, kept margin codes inside the range.

    frequency_at(code) must rise with the code. A target outside the codes
    reached from the margin fails, because no code of the band locks there.
    """
    low_code, high_code = margin, FINE_CODES - 1 - margin
    first = MID_CODE
    second = MID_CODE + GAIN_SPAN if frequency_at(first) < target_hz else MID_CODE - GAIN_SPAN
    points = {first: frequency_at(first), second: frequency_at(second)}
    for _ in range(LOCK_SEARCH_STEPS):
        (code_a, f_a), (code_b, f_b) = sorted(points.items(), key=lambda item: abs(item[1] - target_hz))[:2]
        if f_b == f_a:
            raise BenchError(f"fine codes {code_a} and {code_b} give the same frequency")
        estimate = code_a + (target_hz - f_a) * (code_b - code_a) / (f_b - f_a)
        code = int(np.clip(round(estimate), low_code, high_code))
        if code in points:
            break
        points[code] = frequency_at(code)
    best = min(points, key=lambda code: abs(points[code] - target_hz))
    codes = sorted(points)
    frequencies = [points[code] for code in codes]
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the frequency does not rise with the fine code")
    if best in (low_code, high_code) and not frequencies[0] <= target_hz <= frequencies[-1]:
        raise BenchError(f"{target_hz / 1e9:.3f} GHz lies beyond fine code {best} of the band")
    return best


def secant_gain(frequency_at, code, span):
    low, high = code - span // 2, code + span // 2
    return (frequency_at(high) - frequency_at(low)) / (high - low)


def measure_dco(dco, target_hz=LOCK_HZ):
    band = find_band(lambda b: dco.frequency_hz(b, MID_CODE), target_hz)
    fine = find_lock_code(lambda code: dco.frequency_hz(band, code), target_hz)

    def at(code):
        return dco.frequency_hz(band, code)

    kdco = secant_gain(at, fine, GAIN_SPAN)
    local = secant_gain(at, fine, LOCAL_SPAN)
    if not (kdco > 0 and local > 0):
        raise BenchError(f"K_DCO at fine code {fine} is not positive")

    # band ends, which the logic's band search counts and the cold start needs
    at(0)
    at(FINE_CODES - 1)
    return {
        "lock_band": band,
        "lock_fine": fine,
        "lock_ghz": at(fine) / 1e9,
        "kdco_mhz_per_code": kdco / 1e6,
        "kdco_local_mhz_per_code": local / 1e6,
        "dco_runs": len(dco.measured),
    }


# TDC

TDC_INCLUDES = [ROOT / "spice" / "tdc_front_end.spice", ROOT / "spice" / "tdc.spice"]


def measure_tdc(simulator):
    folder = simulator.run("tdc", DECKS / "tdc.sp", includes=TDC_INCLUDES)
    setup = bench_tdc.read_setup(folder / bench_tdc.SETUP_FILE)
    data = measure.read_wrdata(folder / bench_tdc.CODES_FILE)
    missing = [name for name in bench_tdc.CODE_NAMES if name not in data]
    if missing or "time" not in data:
        raise BenchError(f"{bench_tdc.CODES_FILE}: missing {', '.join(missing) or 'time'}")
    bits = [data[f"v(code{k})"] for k in range(bench_tdc.BITS)]
    try:
        run = bench_tdc.cycles(
            data["time"], data["v(ref)"], data["v(ckv)"], data["v(xtdc.xfe.pulse)"], data["v(done)"], bits,
            data["v(vb_pump)"], setup["vdd_v"], setup["settle_cycles"],
            rst=data["v(xtdc.rst)"], topp=data["v(xtdc.topp)"], topn=data["v(xtdc.topn)"])
    except bench_tdc.TdcError as error:
        raise BenchError(f"TDC sweep: {error}") from None
    drift = bench_tdc.drift(run["levels"])
    if abs(drift) > bench_tdc.MAX_DRIFT_V:
        raise BenchError(f"VB_PUMP moved {drift * 1e3:.2f} mV during the sweep, the reference has not settled")
    intervals, codes = run["intervals"], run["codes"]
    transfer = bench_tdc.transfer(intervals, codes)
    return intervals, codes, transfer


# loop

def rtl_parameters(path, names):
    """Values of the named integer parameters of an RTL file, each declared once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    values = []
    for name in names:
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise BenchError(f"{path}: expected one parameter {name}, found {len(found)}")
        values.append(int(found[0]))
    return tuple(values)


def rtl_fraction_bits(path=LOOP_FILTER_RTL):
    """ALPHA_FRAC and RHO_FRAC, the fractional bits of the loop filter's gains."""
    return rtl_parameters(path, ("ALPHA_FRAC", "RHO_FRAC"))


def rtl_target_fraction(path=REGISTERS_RTL):
    """Reset value of TARGET, g * CODE where the loop locks, in cycles."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = re.findall(r"\btarget_fraction\s*<=\s*12'd(\d+)\s*;", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path}: expected one reset value of target_fraction, found {len(found)}")
    return int(found[0]) / 2 ** 12


def lock_step_s(intervals, codes, gain_cycles, dco, target_cycles=None):
    """TDC step where the loop locks, from the swept transfer.

    The loop settles where g * CODE equals TARGET. The step is the
    least-squares slope over the swept points within a quarter of a DCO period
    of that interval, because lock is lost beyond a quarter cycle of error.
    """
    target = rtl_target_fraction() if target_cycles is None else target_cycles
    gain = float(gain_cycles)
    if not 0 < gain < 1:
        raise BenchError(f"g of {gain} is not a fraction of a DCO period")
    run = bench_tdc.monotonic_run(np.asarray(intervals, dtype=float), np.asarray(codes, dtype=int))
    if run.size < 3:
        raise BenchError("no monotonic, unsaturated run of three TDC points")
    run_intervals = np.asarray(intervals, dtype=float)[run]
    run_codes = np.asarray(codes, dtype=float)[run]
    lock_code = target / gain
    if not run_codes[0] <= lock_code <= run_codes[-1]:
        raise BenchError(f"the loop would lock at code {lock_code:.1f}, outside the TDC's "
                         f"monotonic run ({run_codes[0]:.0f} to {run_codes[-1]:.0f})")

    # interval at the lock code, between the points that straddle it
    above = int(np.searchsorted(run_codes, lock_code, side="left"))
    below = int(np.searchsorted(run_codes, lock_code, side="right")) - 1
    lock_s = 0.5 * (run_intervals[max(below, 0)] + run_intervals[min(above, run.size - 1)])

    quarter = 0.25 / (dco["lock_ghz"] * 1e9)
    near = np.abs(run_intervals - lock_s) <= quarter
    if np.unique(run_codes[near]).size < 3:
        raise BenchError(f"fewer than three TDC codes within a quarter period of the lock point "
                         f"({lock_s * 1e12:.0f} ps)")
    step, _ = np.polyfit(run_codes[near], run_intervals[near], 1)
    return float(step)


def loop_figures(dco, tdc_step_s, fraction_bits, tdc_gain_cycles=None):
    """Figures of the calibrated loop from the measured blocks.

    The gains are scaled by the K_DCO that the gain calibration measures (two
    codes 64 apart around the lock code) and rounded to the RTL's fractional
    bits, and the loop runs on the local gain at the lock code. The logic
    measures phase with the g that the LMS learnt off frequency
    (tdc_gain_cycles), against tdc_step_s, the TDC's step where the loop
    locks (lock_step_s), in periods of the locked DCO.
    """
    lock_hz = dco["lock_ghz"] * 1e9
    alpha_bits, rho_bits = fraction_bits
    model = loop_model.design_model(
        dco["kdco_local_mhz_per_code"] * 1e6, tdc_step_s * lock_hz, LATENCY_CYCLES, REFERENCE_HZ,
        measured_kdco_hz_per_code=dco["kdco_mhz_per_code"] * 1e6,
        alpha_fraction_bits=alpha_bits, rho_fraction_bits=rho_bits, tdc_gain_cycles=tdc_gain_cycles)
    # The settling run needs the 5 % time and the cycles that the lock row judges,
    # because 5 % of a 0.2-cycle step is about 3 ps, well inside the lock row's 10 ps.
    settling = model.settling_time_s(0.05, START_STEP_CYCLES)
    figures = {
        "alpha": model.alpha,
        "rho": model.rho,
        "bandwidth_mhz": model.bandwidth_hz() / 1e6,
        "peaking_db": model.peaking_db(),
        "detector_gain": model.detector_gain,
        "tdc_lock_step_ps": tdc_step_s * 1e12,
        "settling_us": model.settling_time_s(0.02, START_STEP_CYCLES) * 1e6,
        "settling_5pct_us": settling * 1e6,
        "settling_run_ns": (settling + JUDGED_CYCLES / REFERENCE_HZ) * 1e9,
    }
    return model, figures


def lms_offset_codes(dco):
    """Fine codes between the lock code and the code that the LMS holds, signed.

    The sequencer scales the offset with the alpha of the gain calibration, so
    the DCO runs about 0.1 cycle a reference period off N * f_ref at any
    K_DCO, and goes below the lock code when above would pass code 255.
    """
    alpha_bits, _ = rtl_fraction_bits()
    scale, largest = rtl_parameters(SEQUENCER_RTL, ("LMS_DRIFT_SCALE", "LMS_OFFSET_MAX"))
    alpha, _ = loop_model.gains_for(None, loop_model.DESIGN_DAMPING, dco["kdco_mhz_per_code"] * 1e6,
                                    LATENCY_CYCLES, REFERENCE_HZ)
    alpha_code = int(round(loop_model.quantise_gain(alpha, alpha_bits) * 2 ** alpha_bits))
    offset = min(max((alpha_code * scale + 512) >> 10, 1), largest)
    fine = int(dco.get("lock_fine", MID_CODE))
    return offset if fine <= FINE_CODES - 1 - offset else -offset


def lms_period(dco):
    """DCO period and drift per reference cycle while the LMS holds the DCO off frequency."""
    lock_hz = dco["lock_ghz"] * 1e9
    offset_hz = lms_offset_codes(dco) * dco["kdco_mhz_per_code"] * 1e6
    return 1 / (lock_hz + offset_hz), offset_hz / REFERENCE_HZ


def trimmed_gain(intervals, codes, dco):
    """g that the LMS learns from the measured transfer, in DCO periods while it runs."""
    period, drift = lms_period(dco)
    learnt, _ = lms.trim(lms.TdcTransfer(intervals, codes), period, drift, NOMINAL_STEP_S * LOCK_HZ)
    return learnt


def trimmed_gain_error_pct(intervals, codes, dco):
    """Largest |g error| after the LMS, and the largest error at each step of the spread.

    The error is taken against the TDC's step over one period of the locked
    DCO, because the logic learns g off frequency and uses it in lock. The LMS
    starts at a random phase of the DCO edge against REF, and the wraps that
    it sees depend on it, so every step of the spread is run from several
    start phases.
    """
    period, drift = lms_period(dco)
    lock_period = 1 / (dco["lock_ghz"] * 1e9)
    transfer = lms.TdcTransfer(intervals, codes)
    errors = []
    for factor in STEP_SPREAD:
        results = [lms.gain_error_pct(transfer.scaled(factor), period, drift, NOMINAL_STEP_S * LOCK_HZ,
                                      start_cycles=start, reference_period_s=lock_period)
                   for start in START_PHASES]
        errors.append(max(results, key=abs))
    return max(abs(error) for error in errors), errors


def write_codes(path, frequencies, intervals, codes):
    """Every DCO code run with its frequency, and the TDC sweep, for the hooks."""
    if not frequencies or len(intervals) != len(codes) or not len(codes):
        raise BenchError("no DCO runs or no TDC sweep to write")
    record = {
        "dco": [[band, fine, float(frequencies[(band, fine)])] for band, fine in sorted(frequencies)],
        "tdc": [[float(interval), int(code)] for interval, code in zip(intervals, codes)],
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return Path(path)


def _hook(hook):
    module_name, _, function_name = hook.partition(":")
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name == module_name:
            return None
        raise
    return getattr(module, function_name, None)


def hooked_figure(hook, measured, model, folder):
    """A figure from another part of the project, or None while that part is not built.

    A hook may also give a dict of figures, each checked the same way.
    """
    function = _hook(hook)
    if function is None:
        return None
    try:
        value = function(measured, model, folder)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"{hook}: {error}") from None
    values = value if isinstance(value, dict) else {None: value}
    checked = {}
    for name, figure in values.items():
        figure = float(figure)
        if not math.isfinite(figure):
            raise BenchError(f"{hook} gave {name or 'a figure'} = {figure}")
        checked[name] = figure
    return checked if isinstance(value, dict) else checked[None]


# bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def run(folder, header, netlist, out=sys.stdout):
    simulator = Simulator(folder, header, netlist)
    fraction_bits = rtl_fraction_bits()
    oscillator = Dco(simulator)
    jobs = []
    for job in LOCK_CODE_JOBS:
        function = _hook(job)
        if function is None:
            raise BenchError(f"lock-code job {job} not found")
        jobs.append((job, function))

    # TDC sweep beside the DCO runs, and every lock-code job as soon as the code is known
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        sweep = pool.submit(measure_tdc, simulator)
        band = find_band(lambda trial: oscillator.frequency_hz(trial, MID_CODE))
        fine = find_lock_code(lambda code: oscillator.frequency_hz(band, code))
        # The first job and the rest of the DCO runs start at once, and the others as workers free up.
        # measure_dco repeats the search from the runs already made, then runs K_DCO and the band ends.
        runs = [(job, pool.submit(function, simulator, band, fine)) for job, function in jobs[:1]]
        rest = pool.submit(measure_dco, oscillator)
        step = pool.submit(fine_step.measure_step, simulator, band, fine)
        runs += [(job, pool.submit(function, simulator, band, fine)) for job, function in jobs[1:]]
        dco = rest.result()
        if (dco["lock_band"], dco["lock_fine"]) != (band, fine):
            raise BenchError(f"the DCO search gave band {dco['lock_band']} fine {dco['lock_fine']}, "
                             f"the lock-code runs were started at {band}, {fine}")
        print(f"DCO locks at band {dco['lock_band']}, fine {dco['lock_fine']} ({dco['lock_ghz']:.4f} GHz), "
              f"K_DCO {dco['kdco_mhz_per_code']:.4f} MHz per code over 64 codes, "
              f"{dco['kdco_local_mhz_per_code']:.4f} over 16", file=out, flush=True)
        intervals, codes, tdc = sweep.result()
        response = step.result()
        write_codes(Path(folder) / CODES_FILE, oscillator.measured, intervals, codes)
        learnt = trimmed_gain(intervals, codes, dco)
        model, figures = loop_figures(dco, lock_step_s(intervals, codes, learnt, dco), fraction_bits, learnt)
        # bandwidth_mhz and peaking_db carry the DCO's measured fine step from here on
        figures.update(fine_step.loop_figures(response, model))
        measured_loop = fine_step.with_taps(model, response["taps"])
        largest, errors = trimmed_gain_error_pct(intervals, codes, dco)

        measured = {**dco, "tdc_step_ps": tdc["step_ps"], "tdc_offset_lsb": tdc["offset_lsb"],
                    "tdc_dnl_lsb": tdc["dnl_lsb"], "tdc_points": len(codes), "tdc_gain_learnt": learnt}
        figures = {**measured, **figures, "tdc_gain_error_pct": largest}
        for factor, error in zip(STEP_SPREAD, errors):
            print(f"largest LMS residual with the step at {factor:.2f} of the measured one: {error:+.3f} %",
                  file=out)

        # The cold start runs in Icarus while the lock-code runs go on.
        value = hooked_figure(LOCK_TIME_HOOK, measured, model, Path(folder))
        if value is None:
            print(f"note: lock_time_us is not printed, {LOCK_TIME_HOOK} is not built yet", file=out)
        else:
            figures["lock_time_us"] = value

        # A failed lock-code run leaves its own figures out and fails the bench at the end.
        failed = []
        for job, future in runs:
            try:
                result = future.result()
            except (RuntimeError, ValueError) as error:
                failed.append(job)
                print(f"error: {job}: {error}", file=out)
                print(f"bench_model: {job}: {error}", file=sys.stderr)
                continue
            if isinstance(result, dict):
                figures.update(result)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    jitter_runs = [job for job in failed if job.partition(":")[0] == JITTER_HOOK.partition(":")[0]]
    if jitter_runs:
        print(f"error: jitter_ps is not printed, {', '.join(jitter_runs)} failed", file=out)
    else:
        try:
            jitter = hooked_figure(JITTER_HOOK, measured, measured_loop, Path(folder))
        except BenchError as error:
            print(f"error: jitter_ps is not printed: {error}", file=out)
            print(f"bench_model: {error}", file=sys.stderr)
            failed.append(JITTER_HOOK)
            jitter = {}
        if jitter is None:
            print(f"note: jitter_ps is not printed, {JITTER_HOOK} is not built yet", file=out)
        elif jitter:
            print("jitter figures are an estimate from the ring's ISF and device noise, 10 kHz to 50 MHz",
                  file=out)
            figures.update(jitter)

    # presets of the locked run, N = 32 at 3.2 GHz
    presets = locked_presets.model_presets(dco, intervals, codes, tdc, fraction_bits)
    figures.update({f"locked_{name}": value for name, value in presets.items()})

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)

    # A failed simulation fails the bench, as the sign-off asks, after the other figures are printed.
    if failed:
        raise BenchError(f"{', '.join(failed)} failed")
    Path(folder, FIGURES_FILE).write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return figures


def main():
    try:
        run(*environment())
    except (BenchError, ValueError, loop_model.LoopError, lms.LmsError) as error:
        print(f"bench_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Loop bench: the behavioural settling run and the transistor phase-step run at the corner."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hull_chime import agreement, bench_model, bench_tdc, fine_step, loop_model, measure, step_run

ROOT = Path(__file__).resolve().parent.parent
TRANSISTOR_DECK = ROOT / "benches" / "loop.sp"
BEHAVIOURAL_DECK = ROOT / "benches" / "settle.sp"
COSIM_IMAGE = ROOT / "build" / "logic" / "loop_cosim.vvp"
COSIM_LINK = "cosim_image"

THRESHOLD = 0.6
EDGES_FILE = "loop_edges.txt"
SETUP_FILE = "loop_setup.txt"
PHASE_FILE = "loop_phase.txt"
WAVE_FILE = "settle_wave.txt"
FIT_FILE = "settle_fit.inc"

REFERENCE_HZ = 100e6
DIVIDE_RATIO = 24
LATENCY_CYCLES = 2
START_STEP_CYCLES = 0.2
JUDGED_CYCLES = 32
LOCAL_SPAN = 16
TDC_GAIN_BITS = 16
TARGET_BITS = 12

# behavioural run timing
# Reset is released at 42 ns, so the logic loads its accumulator from the measurement of the
# 40 ns REF edge, as in the tt deck.
CLOSE_AT_S = 42e-9
LOADED_EDGE_S = 40e-9
INTEGRATOR_ON_S = 2e-9

# cycles before the loop closes, and two to spare
LEAD_CYCLES = 8


class LoopBenchError(RuntimeError):
    pass


# decks

def logic_settings(text):
    """Plusargs of the d_cosim model in a deck, as integers by name."""
    settings = {}
    for name, value in re.findall(r'"\+(\w+)=(-?\d+)"', text):
        if name in settings:
            raise LoopBenchError(f"logic setting {name} appears twice")
        settings[name] = int(value)
    for name in ("divide_ratio", "tdc_step", "alpha", "rho", "target_fraction", "preset_band", "preset_fine"):
        if name not in settings:
            raise LoopBenchError(f"logic setting {name} is missing")
    return settings


def link_cosim(folder):
    """Link the logic's image into the run folder, because ngspice mangles a path in a .model line."""
    if not COSIM_IMAGE.is_file():
        raise LoopBenchError(f"{COSIM_IMAGE}: no such file (make logic)")
    link = Path(folder) / COSIM_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM_IMAGE)


def transistor_text(simulator, run_cycles=None):
    """The tt deck with its includes from the project and the logic's image from the run folder."""
    text = simulator.deck_text(TRANSISTOR_DECK)
    text = re.sub(r"^\.include\s+(\S+)", lambda found: f".include {ROOT / found.group(1)}", text,
                  flags=re.MULTILINE | re.IGNORECASE)
    text = text.replace("$ROOT/build/logic/loop_cosim.vvp", f"./{COSIM_LINK}")
    if run_cycles is not None:
        text += f".param run_cycles={run_cycles:g}\n"
    return text


def start_run(simulator, name, text):
    folder = simulator.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    link_cosim(folder)
    path = folder / "run.sp"
    path.write_text(text)
    log = (folder / "run.log").open("w")
    try:
        process = subprocess.Popen([simulator.program, "-b", str(path)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        log.close()
        raise LoopBenchError(f"{name}: {simulator.program} did not start ({error})") from None
    return process, folder, log


def finish_run(name, process, folder, log):
    """Wait for a run and return its folder and its CPU time in seconds."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    status = process.returncode
    log.close()
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if bench_model.ERROR_LINE.search(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise LoopBenchError(f"{name}: the simulation failed: {detail} (see {folder / 'run.log'})")
    return folder, usage.ru_utime + usage.ru_stime


def stop_run(process, log):
    process.kill()
    process.wait()
    log.close()


# fits of the blocks

def frequency_table(measured, band):
    """Fine codes and frequencies measured in one band, in code order."""
    points = sorted((fine, hz) for (b, fine), hz in measured.items() if b == band)
    if len(points) < 3:
        raise LoopBenchError(f"{len(points)} DCO points in band {band}, need at least 3")
    codes, frequencies = (np.array(column, dtype=float) for column in zip(*points))
    if np.any(np.diff(frequencies) <= 0):
        raise LoopBenchError(f"the frequency does not rise with the fine code in band {band}")
    return codes, frequencies


def tdc_window(intervals, codes, frequency_hz):
    """The TDC over the loop's window: from the shortest converted interval to one DCO period past it.

    Returns the step and intercept fitted over the window, the codes at its
    ends, the blanking (halfway between the shortest converted interval and
    the sweep's point before it) and the monotonic run as a table of interval
    and code.
    """
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=int)
    run = bench_tdc.monotonic_run(intervals, codes)
    if run.size < 3:
        raise LoopBenchError("the TDC sweep has no monotonic run of three points")
    order = np.argsort(intervals)
    shortest = intervals[order[0]]
    spacing = intervals[order[1]] - shortest
    inside = (intervals >= shortest) & (intervals <= shortest + 1 / frequency_hz + spacing / 2)
    inside &= np.isin(np.arange(intervals.size), run)
    step, intercept = bench_tdc.fit(intervals[inside], codes[inside])
    ends = bench_tdc.window_codes(intervals, codes, step, intercept)
    table = (intervals[run], codes[run].astype(float))
    return {
        "step_s": step,
        "intercept_s": intercept,
        "code_shortest": ends["code_shortest"],
        "code_longest": ends["code_longest"],
        "blanking_s": shortest - spacing / 2,
        "table": table,
    }


def logic_gains(kdco_hz_per_code, tdc_step_s, code_shortest, code_longest, fraction_bits):
    """The logic's settings for the corner, as the tt deck's were made.

    alpha and rho follow the design natural frequency for two cycles of
    latency at the measured K_DCO, g is the TDC step over the window in DCO
    periods at N f_ref, and the target is the middle of the window.
    """
    alpha, rho = loop_model.gains_for(None, loop_model.DESIGN_DAMPING, kdco_hz_per_code, LATENCY_CYCLES,
                                      REFERENCE_HZ)
    alpha_bits, rho_bits = fraction_bits
    tdc_step = round(tdc_step_s * DIVIDE_RATIO * REFERENCE_HZ * 2 ** TDC_GAIN_BITS)
    middle = (code_shortest + code_longest) / 2
    return {
        "divide_ratio": DIVIDE_RATIO,
        "tdc_step": tdc_step,
        "alpha": round(alpha * 2 ** alpha_bits),
        "rho": round(rho * 2 ** rho_bits),
        "target_fraction": round(middle * tdc_step / 2 ** (TDC_GAIN_BITS - TARGET_BITS)),
    }


def start_phase(interval_s, frequency_hz, drift_hz):
    """Excess phase at 0 s that puts the gated DCO edge interval_s after the 40 ns REF edge."""
    at_edge = -interval_s * frequency_hz % 1.0
    return at_edge - drift_hz * (LOADED_EDGE_S - INTEGRATOR_ON_S)


def pwl_source(name, node, control, xs, ys):
    pairs = " ".join(f"{x:.6g}, {y:.9g}," for x, y in zip(xs, ys)).rstrip(",")
    lines = [f"{name} {node} 0 V = pwl(v({control}),"]
    words = pairs.split(" ")
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def fit_text(settings, codes, offsets_hz, tdc_table, parameters):
    """settle_fit.inc: the parameters, the two fitted sources and the logic's model line."""
    intervals, table_codes = tdc_table
    lines = [".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
             pwl_source("bdf", "df", "fine", codes, offsets_hz),
             pwl_source("bcodereal", "codereal", "interval", intervals, table_codes)]
    plusargs = " ".join(f'"+{name}={value}"' for name, value in settings.items())
    lines.append(f'.model loop_logic d_cosim(simulation="ivlng" sim_args=["./{COSIM_LINK}"\n+ {plusargs}'
                 '\n+ "+phase_log"])')
    return "\n".join(lines) + "\n"


def tdc_table(window):
    """The swept transfer, extended along the window's line to 0 and 2 ns so that no interval falls off it."""
    intervals, codes = window["table"]
    ends = np.array([0.0, 2e-9])
    line = (ends - window["intercept_s"]) / window["step_s"]
    return (np.concatenate([ends[:1], intervals, ends[1:]]), np.concatenate([line[:1], codes, line[1:]]))


# figures

def transistor_edges(folder):
    """DCO and REF rising edges of the transistor run, and its divide ratio."""
    folder = Path(folder)
    setup = measure.read_settings(folder / SETUP_FILE, ["divide_ratio"])
    waves = measure.read_wrdata(folder / EDGES_FILE, ["v(ckv)", "v(ref)"])
    time = waves["time"]
    dco = measure.rising_edges(time, waves["v(ckv)"], THRESHOLD)
    ref = measure.rising_edges(time, waves["v(ref)"], THRESHOLD)
    return dco, ref, int(setup["divide_ratio"])


def behavioural_edges(folder, vdd, band):
    """DCO edges from the behavioural run's phase and REF edges, after checking that BAND held."""
    waves = measure.read_wrdata(Path(folder) / WAVE_FILE, ["v(x)", "v(ref)", "v(fine)", "v(band)"])
    time = waves["time"]
    running = time > 2 * INTEGRATOR_ON_S
    moved = np.abs(waves["v(band)"][running] - band) > 0.5
    if moved.any():
        raise LoopBenchError(f"BAND left {band} at {time[running][moved][0] * 1e9:.1f} ns, "
                             "and the run models that band alone")
    dco = agreement.phase_edges(time, waves["v(x)"], DIVIDE_RATIO, REFERENCE_HZ)
    ref = measure.rising_edges(time, waves["v(ref)"], vdd / 2)
    return dco, ref


def run_figures(dco, ref, n, log_path, model, problems):
    """Lock error and model agreement, each on its own, so a run too short for one still gives the other."""
    figures = {}
    try:
        figures["lock_error_ps"] = measure.lock_error_ps(dco, ref, n)
    except ValueError as error:
        problems.append(f"lock error: {error}")
    try:
        figures.update(agreement.compare(log_path, dco, n, model))
    except ValueError as error:
        problems.append(f"model agreement: {error}")
    return figures


def comparison_model(kdco_hz_per_code, tdc_step_s, settings):
    """The loop model with the logic's own gains and g, on K_DCO and the TDC step measured at the corner."""
    alpha_bits, rho_bits = bench_model.rtl_fraction_bits()
    return loop_model.LoopModel(
        kdco_hz_per_code, tdc_step_s * settings["divide_ratio"] * REFERENCE_HZ,
        settings["alpha"] / 2 ** alpha_bits, settings["rho"] / 2 ** rho_bits,
        LATENCY_CYCLES, REFERENCE_HZ, tdc_gain_cycles=settings["tdc_step"] / 2 ** TDC_GAIN_BITS)


# runs

def run_transistors(simulator, run_cycles, out, problems):
    """tt, outside CI: the whole loop on transistors settling, with K_DCO and the TDC measured alongside it."""
    settings = logic_settings(TRANSISTOR_DECK.read_text())
    band, fine = settings["preset_band"], settings["preset_fine"]
    loop = start_run(simulator, "loop", transistor_text(simulator, run_cycles))
    try:
        dco = bench_model.Dco(simulator)
        low, high = fine - LOCAL_SPAN // 2, fine + LOCAL_SPAN // 2
        kdco = (dco.frequency_hz(band, high) - dco.frequency_hz(band, low)) / (high - low)
        intervals, codes, transfer = bench_model.measure_tdc(simulator)
    except BaseException:
        stop_run(loop[0], loop[2])
        raise
    window = tdc_window(intervals, codes, settings["divide_ratio"] * REFERENCE_HZ)
    print(f"blocks at the preset: K_DCO {kdco / 1e6:.4f} MHz per code over codes {low} to {high} of band {band}, "
          f"TDC step {window['step_s'] * 1e12:.3f} ps over the window (whole sweep {transfer['step_ps']:.3f} ps)",
          file=out, flush=True)
    folder, seconds = finish_run("loop", *loop)
    dco_edges, ref_edges, n = transistor_edges(folder)
    model = comparison_model(kdco, window["step_s"], settings)
    figures = run_figures(dco_edges, ref_edges, n, folder / PHASE_FILE, model, problems)
    figures.update({"kdco_mhz_per_code": kdco / 1e6, "tdc_step_ps": window["step_s"] * 1e12,
                    "preset_band": band, "preset_fine": fine, "transistor_run": 1,
                    "settling_cpu_min": seconds / 60})
    return figures


def run_behavioural(simulator, vdd, run_cycles, out, problems, sweep):
    """DCO, dividers and TDC fitted to their runs at the corner, the logic in d_cosim."""
    target_hz = DIVIDE_RATIO * REFERENCE_HZ
    dco = bench_model.Dco(simulator)
    found = bench_model.measure_dco(dco, target_hz)
    band, fine = found["lock_band"], found["lock_fine"]
    codes, frequencies = frequency_table(dco.measured, band)
    kdco = found["kdco_mhz_per_code"] * 1e6
    local = found["kdco_local_mhz_per_code"] * 1e6
    print(f"DCO at {target_hz / 1e9:.1f} GHz: band {band}, fine {fine} ({found['lock_ghz']:.4f} GHz), "
          f"K_DCO {kdco / 1e6:.4f} MHz per code over 64 codes, {local / 1e6:.4f} over 16, "
          f"{len(codes)} codes of the band measured", file=out, flush=True)

    intervals, codes_swept, transfer = sweep
    window = tdc_window(intervals, codes_swept, target_hz)
    print(f"TDC over the window: step {window['step_s'] * 1e12:.3f} ps, codes {window['code_shortest']:.0f} "
          f"to {window['code_longest']:.0f}, blanking {window['blanking_s'] * 1e12:.0f} ps "
          f"(whole sweep {transfer['step_ps']:.3f} ps)", file=out, flush=True)

    settings = logic_gains(kdco, window["step_s"], window["code_shortest"], window["code_longest"],
                           bench_model.rtl_fraction_bits())
    settings.update({"preset_band": band, "preset_fine": fine})
    model = comparison_model(local, window["step_s"], settings)
    settling = model.settling_time_s(0.05, START_STEP_CYCLES)
    if run_cycles is None:
        run_cycles = math.ceil(settling * REFERENCE_HZ) + JUDGED_CYCLES + LEAD_CYCLES
    drift_hz = float(np.interp(fine, codes, frequencies)) - target_hz
    gain = settings["tdc_step"] / 2 ** TDC_GAIN_BITS
    target = settings["target_fraction"] / 2 ** TARGET_BITS
    start_code = (target + START_STEP_CYCLES) / gain
    interval = window["intercept_s"] + window["step_s"] * start_code
    parameters = {
        "ndiv": DIVIDE_RATIO, "fref": REFERENCE_HZ, "blanking": window["blanking_s"],
        "x_start": start_phase(interval, target_hz + drift_hz, drift_hz),
        "close_at": CLOSE_AT_S, "tstop": run_cycles / REFERENCE_HZ,
    }
    table = tdc_table(window)
    fit = simulator.folder / FIT_FILE
    fit.write_text(fit_text(settings, codes, frequencies - target_hz, table, parameters))
    print(f"settling run: {run_cycles} cycles, preset band {band} fine {fine} ({drift_hz / 1e6:+.3f} MHz), "
          f"logic {settings}", file=out, flush=True)

    folder = simulator.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    link_cosim(folder)
    folder = simulator.run("settle", BEHAVIOURAL_DECK, includes=[fit])
    dco_edges, ref_edges = behavioural_edges(folder, vdd, band)
    figures = run_figures(dco_edges, ref_edges, DIVIDE_RATIO, folder / PHASE_FILE, model, problems)
    figures = {name if name == "lock_error_ps" else f"settle_{name}": value for name, value in figures.items()}
    figures.update({"settle_kdco_mhz_per_code": local / 1e6, "settle_tdc_step_ps": window["step_s"] * 1e12,
                    "settle_preset_band": band, "settle_preset_fine": fine, "settling_run_cycles": run_cycles})
    return figures


# phase-step run

def step_blocks(simulator, settings, sweep, out):
    """K_DCO over 16 codes, the TDC step where the loop locks and the fine step, at the step run's preset."""
    band, fine = settings["preset_band"], settings["preset_fine"]
    lock_hz = settings["divide_ratio"] * REFERENCE_HZ
    dco = bench_model.Dco(simulator)
    low, high = fine - LOCAL_SPAN // 2, fine + LOCAL_SPAN // 2
    kdco = (dco.frequency_hz(band, high) - dco.frequency_hz(band, low)) / (high - low)
    if not kdco > 0:
        raise LoopBenchError(f"K_DCO around fine code {fine} is not positive")
    gain = settings["tdc_step"] / 2 ** TDC_GAIN_BITS
    intervals, codes, _ = sweep
    step_s = bench_model.lock_step_s(intervals, codes, gain, {"lock_ghz": lock_hz / 1e9},
                                     target_cycles=settings["target_fraction"] / 2 ** TARGET_BITS)
    response = fine_step.measure_step(simulator, band, fine)
    print(f"blocks at the step run's preset, band {band} fine {fine}: K_DCO {kdco / 1e6:.4f} MHz per code "
          f"over codes {low} to {high}, TDC step {step_s * 1e12:.3f} ps where the loop locks, fine step "
          f"{response['final_hz'] / 1e6:+.3f} MHz settling in {response['settle_s'] * 1e9:.1f} ns, "
          f"taps {', '.join(f'{tap:+.3f}' for tap in response['taps'])}", file=out, flush=True)
    return kdco, step_s, response


def step_figures(folder, settings, blocks, out):
    kdco, step_s, response = blocks
    alpha_bits, rho_bits = bench_model.rtl_fraction_bits()
    run = step_run.read_run(folder)
    # The d_cosim model puts its outputs out about 1 ns after REF, so the taps start that late.
    taps = fine_step.taps(response["edges"], response["phase"], response["final_hz"],
                          code_delay_s=run["code_delay_s"])
    print(f"FINE reaches the DCO {run['code_delay_s'] * 1e9:.2f} ns after REF in the step run, "
          f"taps {', '.join(f'{tap:+.3f}' for tap in taps)}", file=out)
    model = step_run.comparison_model(kdco, step_s, settings, taps, alpha_bits, rho_bits)
    step = -step_run.STEP_PERIODS
    result = step_run.compare(run, model, step)
    print("cycle  edges  model  (phase error in DCO cycles, from the loading edge)", file=out)
    for cycle, (measured, modelled) in enumerate(zip(result.pop("edge_errors"), result.pop("model_errors"))):
        print(f"{cycle:5d} {measured:+.4f} {modelled:+.4f}", file=out)
    ideal = step_run.comparison_model(kdco, step_s, settings, None, alpha_bits, rho_bits)
    ideal_result = step_run.compare(run, ideal, step)
    cases = step_run.model_cases(model, step)
    print(f"model cases on this set-up: a 1.5-cycle lag moves the response by {cases['lag_1p5_cycles_pct']:.1f} % "
          f"of the step, a loop gain 20 % high by {cases['gain_high_20_pct']:.1f} % and 20 % low by "
          f"{cases['gain_low_20_pct']:.1f} %", file=out)
    result.update({
        "ideal_dco_agreement_pct": ideal_result["model_agreement_pct"],
        "step_kdco_mhz_per_code": kdco / 1e6, "step_tdc_lock_step_ps": step_s * 1e12,
        "step_preset_band": settings["preset_band"], "step_preset_fine": settings["preset_fine"],
        "step_fine_settle_ns": response["settle_s"] * 1e9, "step_fine_wrong_way_pct": response["wrong_way"] * 100,
        "step_fine_lag_cycles": model.lag_cycles(), "step_code_delay_ns": run["code_delay_s"] * 1e9,
        "step_drift_hz": run["drift"] * REFERENCE_HZ, **cases})
    return result


def environment():
    """Folder, header, netlist, corner, VDD and the run length that --at run_cycles= sets, if any."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopBenchError(f"{', '.join(missing)} not set")
    folder, header, netlist, corner, vdd = (os.environ[name] for name in names)
    cycles = os.environ.get("SIGNOFF_RUN_CYCLES")
    return folder, header, netlist, corner, float(vdd), int(float(cycles)) if cycles else None


def run(folder, header, netlist, corner, vdd, run_cycles=None, out=sys.stdout):
    """The CI bench: lock error from the behavioural run, model agreement from the transistor step run.

    The step run starts first and the block runs and the behavioural run go on
    beside it, one ngspice process each.
    """
    simulator = bench_model.Simulator(folder, header, netlist)
    problems = []
    settings = step_run.preset_settings(vdd)
    print(f"phase-step run at {corner}: every analog block on transistors, logic in d_cosim, started in lock "
          f"in the wide gear, REF one DCO period late from the edge after loading", file=out, flush=True)
    step = start_run(simulator, "step", step_run.deck_text(simulator, COSIM_LINK))
    started = time.monotonic()
    try:
        sweep = bench_model.measure_tdc(simulator)
        blocks = step_blocks(simulator, settings, sweep, out)
        print("settling run: behavioural DCO, dividers, pulse gate and TDC fitted at the corner, "
              "logic in d_cosim", file=out, flush=True)
        figures = run_behavioural(simulator, vdd, run_cycles, out, problems, sweep)
    except BaseException:
        stop_run(step[0], step[2])
        raise
    print(f"lock_error_ps comes from the behavioural settling run, model_agreement_pct from the "
          f"transistor step run", file=out, flush=True)
    step_folder, seconds = finish_run("step", *step)
    figures.update({"step_run_cpu_min": seconds / 60, "step_run_wall_min": (time.monotonic() - started) / 60})
    try:
        figures.update(step_figures(step_folder, settings, blocks, out))
    except (step_run.StepRunError, fine_step.FineStepError, agreement.AgreementError, loop_model.LoopError,
            ValueError) as error:
        problems.append(f"step run: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    if problems:
        raise LoopBenchError("; ".join(problems))
    return figures


def run_settling(folder, header, netlist, corner, vdd, run_cycles=None, out=sys.stdout):
    """The transistor settling run, kept out of CI (make loop)."""
    if corner != "tt":
        raise LoopBenchError(f"the transistor settling run's presets are the typical corner's, not {corner}")
    simulator = bench_model.Simulator(folder, header, netlist)
    problems = []
    print("settling run: every analog block on transistors", file=out, flush=True)
    figures = run_transistors(simulator, run_cycles, out, problems)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    if problems:
        raise LoopBenchError("; ".join(problems))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["settling"]):
        print("usage: python3 -m hull_chime.bench_loop [settling]", file=sys.stderr)
        return 2
    bench = run_settling if argv else run
    try:
        bench(*environment())
    except (LoopBenchError, bench_model.BenchError, agreement.AgreementError, loop_model.LoopError,
            fine_step.FineStepError, step_run.StepRunError, ValueError) as error:
        print(f"bench_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

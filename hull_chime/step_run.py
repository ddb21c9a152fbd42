"""Phase-step run on transistors: its deck, its reading and its comparison with the loop model."""

import re
from pathlib import Path

import numpy as np

from hull_chime import agreement, fine_step, loop_model, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "step.sp"
CLOSED_LOOP = ROOT / "benches" / "closed_loop.inc"
PRESETS = ROOT / "benches" / "step_presets.inc"

EDGES_FILE = "step_edges.txt"
CODES_FILE = "step_codes.txt"
SETUP_FILE = "step_setup.txt"
PHASE_FILE = "loop_phase.txt"
THRESHOLD = 0.6

REFERENCE_HZ = 100e6
LOCK_HZ = 3.2e9
CLOSE_AT_S = 42e-9
LEAD_IN_S = 40e-9
# REF rising edges are ref_fall + 5 ns + 10 ns * m. With ref_fall between 5.0 and 5.4 ns the
# logic loads from edge 3, just after 40 ns, and edge 4 carries the step.
STEP_EDGE = 4
REF_FALL_RANGE_S = (5.0e-9, 5.4e-9)
STEP_PERIODS = 1.0
RESPONSE_CYCLES = 15
# the last REF edge of the response, then a DCO edge past it
STOP_NS = 192
DRIFT_PERIODS = 2
LATENCY_CYCLES = 2
WIDE_ALPHA = 2
WIDE_RHO = 4
ACQUIRE = 5

REF_LINE = re.compile(r"^vref refsrc 0 pulse\(\{vdd\} 0 \{ref_fall\} 30p 30p 4\.97n 10n\)$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)", re.MULTILINE | re.IGNORECASE)


class StepRunError(ValueError):
    pass


# deck

def ref_source(stop_ns=STOP_NS, shift_s=STEP_PERIODS / LOCK_HZ, step_edge=STEP_EDGE):
    """REF as the closed-loop include's pulse, with rising edge step_edge and all after it shift_s late."""
    points = ["0 {vdd}"]
    period = 10e-9
    edge = 0
    while edge * period < stop_ns * 1e-9:
        fall = edge * period + (shift_s if edge > step_edge else 0.0)
        rise = edge * period + 5e-9 + (shift_s if edge >= step_edge else 0.0)
        for at, level in ((fall, "{vdd}"), (fall + 30e-12, "0"), (rise, "0"), (rise + 30e-12, "{vdd}")):
            points.append(f"{{ref_fall + {at:.6g}}} {level}")
        edge += 1
    lines = ["vref refsrc 0 pwl(" + " ".join(points[:4])]
    for start in range(4, len(points), 4):
        lines.append("+ " + " ".join(points[start:start + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


def closed_loop_text(source):
    text = CLOSED_LOOP.read_text()
    found = REF_LINE.findall(text)
    if len(found) != 1:
        raise StepRunError(f"{CLOSED_LOOP}: expected one REF pulse line of the known form, found {len(found)}")
    return REF_LINE.sub(lambda _: source, text)


def deck_text(simulator, cosim_link, stop_ns=STOP_NS, shift_s=STEP_PERIODS / LOCK_HZ):
    """The step deck with the corner's header, the stepped REF and the includes from the project."""
    text = simulator.deck_text(DECK)
    for name, inline in (("closed_loop.inc", closed_loop_text(ref_source(stop_ns, shift_s))),
                         ("step_presets.inc", PRESETS.read_text())):
        text, count = re.subn(rf"^\.include\s+benches/{re.escape(name)}\s*$", lambda _: inline, text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise StepRunError(f"{DECK}: expected one include of benches/{name}, found {count}")
    text = INCLUDE_LINE.sub(lambda found: f".include {ROOT / found.group(1)}"
                            if not Path(found.group(1)).is_absolute() else found.group(0), text)
    if "$ROOT/build/logic/loop_cosim.vvp" not in text:
        raise StepRunError("the presets name no logic image")
    text = text.replace("$ROOT/build/logic/loop_cosim.vvp", f"./{cosim_link}")
    text, count = re.subn(r"^(\.param close_at=\S+ stop_ns=)\S+$", lambda found: f"{found.group(1)}{stop_ns:g}",
                          text, flags=re.MULTILINE)
    if count != 1:
        raise StepRunError(f"{DECK}: expected one .param line with close_at and stop_ns, found {count}")
    return text


def preset_settings(vdd, path=PRESETS):
    """The logic's plusargs in the presets' branch for this supply."""
    text = Path(path).read_text()
    branches = re.split(r"^\.(?:if|elseif|else|endif)\b.*$", text, flags=re.MULTILINE)
    if len(branches) != 5:
        raise StepRunError(f"{path}: expected the slow, fast and tt branches")
    branch = branches[1] if vdd < 1.17 else branches[2] if vdd > 1.23 else branches[3]
    settings = {}
    for name, value in re.findall(r'"\+(\w+)=(-?\d+)"', branch):
        settings[name] = int(value)
    needed = ("divide_ratio", "tdc_step", "alpha", "rho", "target_fraction", "preset_band", "preset_fine")
    missing = [name for name in needed if name not in settings]
    if missing or '"+wide_gear"' not in branch or '"+phase_log"' not in branch:
        raise StepRunError(f"{path}: the branch for {vdd} V lacks {', '.join(missing) or 'a flag'}")
    return settings


# reading the run

def dco_phase(dco_edges, times):
    """DCO phase in cycles at the given times, counting from its first edge."""
    dco_edges = np.asarray(dco_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.min() < dco_edges[0] or times.max() > dco_edges[-1]:
        raise StepRunError("a REF edge lies outside the DCO edges")
    return np.interp(times, dco_edges, np.arange(dco_edges.size, dtype=float))


def ref_edges_of_run(ref_edges, close_at_s=CLOSE_AT_S, shift_s=STEP_PERIODS / LOCK_HZ):
    """The loading edge and every edge after it, after checking the lead-in and the step."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    before = np.nonzero(ref_edges < close_at_s)[0]
    if before.size == 0:
        raise StepRunError("no REF edge before the loop closes")
    edges = ref_edges[before[-1]:]
    if edges[0] < LEAD_IN_S:
        raise StepRunError(f"the logic loads from the REF edge at {edges[0] * 1e9:.2f} ns, "
                           f"inside the {LEAD_IN_S * 1e9:.0f} ns lead-in")
    if edges.size < 3:
        raise StepRunError("fewer than two REF edges after the loading edge")
    gaps = np.diff(edges)
    expected = np.full(gaps.size, 1 / REFERENCE_HZ)
    expected[0] += shift_s
    if np.max(np.abs(gaps - expected)) > 5e-12:
        raise StepRunError("the REF edges do not carry the step at the edge after loading")
    return edges


def drift_cycles(dco_edges, start_s, n, periods=DRIFT_PERIODS):
    """Phase the DCO gains on N reference periods each period, end to end over whole periods."""
    phase = dco_phase(dco_edges, [start_s, start_s + periods / REFERENCE_HZ])
    return float((phase[1] - phase[0] - n * periods) / periods)


# The output bridges give code 0 while the operating point is solved and return to the preset
# within about 1 ns, so the codes are checked from here on.
CODES_FROM_S = 2e-9


def held_codes(time, bits, threshold, until_s=None):
    """The code from CODES_FROM_S on, or None if it changed before until_s (the end if None)."""
    time = np.asarray(time)
    codes = measure.code_from_bits(measure.bits_from_voltages(bits, threshold))
    inside = (time >= CODES_FROM_S) & (time <= (time[-1] if until_s is None else until_s))
    if not inside.any():
        raise StepRunError("no code samples in the window")
    codes = codes[inside]
    return int(codes[0]) if np.all(codes == codes[0]) else None


def first_change_s(time, bits, threshold, after_s):
    """Time of the first code change after after_s."""
    time = np.asarray(time)
    codes = measure.code_from_bits(measure.bits_from_voltages(bits, threshold))
    later = np.nonzero((time[1:] > after_s) & (np.diff(codes) != 0))[0]
    if later.size == 0:
        raise StepRunError(f"FINE never moved after {after_s * 1e9:.1f} ns")
    return float(time[later[0] + 1])


def edge_errors(dco_edges, ref_edges, n, first_error):
    """The phase error at each REF edge from the DCO edges, in cycles, starting at the logic's first."""
    phase = dco_phase(dco_edges, ref_edges)
    return first_error + n * np.arange(ref_edges.size) - (phase - phase[0])


def read_run(folder, close_at_s=CLOSE_AT_S, shift_s=STEP_PERIODS / LOCK_HZ):
    """Edges, codes and the logged errors of a step run."""
    folder = Path(folder)
    setup = measure.read_settings(folder / SETUP_FILE, ["divide_ratio", "vdd_v"])
    waves = measure.read_wrdata(folder / EDGES_FILE, ["v(ckv)", "v(ref)"])
    threshold = setup["vdd_v"] / 2
    dco = measure.rising_edges(waves["time"], waves["v(ckv)"], threshold)
    ref = ref_edges_of_run(measure.rising_edges(waves["time"], waves["v(ref)"], threshold), close_at_s, shift_s)
    names = [f"v(fine{bit})" for bit in range(8)] + [f"v(band{bit})" for bit in range(5)]
    codes = measure.read_wrdata(folder / CODES_FILE, names)
    fine = np.array([codes[f"v(fine{bit})"] for bit in range(8)]).T
    band = np.array([codes[f"v(band{bit})"] for bit in range(5)]).T
    if held_codes(codes["time"], band, threshold) is None:
        raise StepRunError("BAND moved during the run")
    drift_end = ref[0] + DRIFT_PERIODS / REFERENCE_HZ
    preset = held_codes(codes["time"], fine, threshold, drift_end)
    if preset is None:
        raise StepRunError("FINE moved before the end of the drift window")
    # the first new code reaches the DCO this long after the REF edge that registered it
    changed = first_change_s(codes["time"], fine, threshold, drift_end)
    code_delay = changed - ref[ref <= changed][-1]
    log = agreement.read_phase_log(folder / PHASE_FILE)
    running = (log["reset_n"] == 1) & (log["time_s"] > close_at_s)
    states = set(log["state"][running].tolist())
    if states - {ACQUIRE} and states != {0, ACQUIRE}:
        raise StepRunError(f"the sequencer left ACQUIRE (states {sorted(states)})")
    logged, _ = agreement.logged_response(log)
    return {"dco": dco, "ref": ref, "n": int(setup["divide_ratio"]), "logged": logged,
            "drift": drift_cycles(dco, ref[0], int(setup["divide_ratio"])), "fine": preset,
            "code_delay_s": code_delay}


# comparison

def comparison_model(kdco_hz_per_code, tdc_step_s, settings, dco_taps, alpha_bits, rho_bits,
                     gain_factor=1.0):
    """The loop model with the logic's own g and its wide-gear gains, on the blocks measured at the corner."""
    lock_hz = settings["divide_ratio"] * REFERENCE_HZ
    return loop_model.LoopModel(
        kdco_hz_per_code * gain_factor, tdc_step_s * lock_hz,
        WIDE_ALPHA * settings["alpha"] / 2 ** alpha_bits, WIDE_RHO * settings["rho"] / 2 ** rho_bits,
        LATENCY_CYCLES, REFERENCE_HZ, tdc_gain_cycles=settings["tdc_step"] / 2 ** 16, dco_taps=dco_taps)


def reference(first_error, step_cycles, cycles):
    values = np.full(cycles, first_error + step_cycles)
    values[0] = first_error
    return values


def modelled(model, first_error, step_cycles, cycles, drift):
    """The model's logic error and its phase error from the DCO's phase, edge by edge."""
    target = reference(first_error, step_cycles, cycles)
    errors, phase = model.response(target, drift_cycles=drift, with_phase=True)
    return errors, target - phase


def difference_pct(measured, model, step_cycles):
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.shape != model.shape or measured.size < 2:
        raise StepRunError("the measured and modelled responses differ in length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise StepRunError("a response holds NaN or infinity")
    if step_cycles == 0:
        raise StepRunError("the step is zero")
    return float(np.max(np.abs(measured - model)) / abs(step_cycles) * 100)


def compare(run, model, step_cycles, cycles=RESPONSE_CYCLES):
    """Agreement over the step's edge and the cycles after it, from the DCO edges and from the log."""
    compared = cycles + 1
    if run["ref"].size < compared:
        raise StepRunError(f"{run['ref'].size - 1} REF edges after loading, need {cycles} after the step")
    first = float(run["logged"][0])
    measured = edge_errors(run["dco"], run["ref"][:compared], run["n"], first)
    logic_model, edge_model = modelled(model, first, step_cycles, compared, run["drift"])
    logged = run["logged"][:compared]
    if logged.size < 8:
        raise StepRunError(f"{logged.size} logged errors, need at least 8")
    return {
        "model_agreement_pct": difference_pct(measured, edge_model, step_cycles),
        "logged_agreement_pct": difference_pct(logged, logic_model[:logged.size], step_cycles),
        "logged_compared_cycles": float(logged.size - 1),
        "compared_cycles": float(cycles),
        "step_cycles": float(step_cycles),
        "first_error_cycles": first,
        "drift_cycles_per_period": run["drift"],
        "edge_errors": measured,
        "model_errors": edge_model,
    }


def model_cases(model, step_cycles=-STEP_PERIODS, cycles=RESPONSE_CYCLES):
    """Largest change of the set-up's response, as a share of the step, for a 1.5-cycle lag and 20 % gain errors."""
    base = model.response(reference(0.0, step_cycles, cycles + 1))

    def moved(other):
        return float(np.max(np.abs(other.response(reference(0.0, step_cycles, cycles + 1)) - base))
                     / abs(step_cycles) * 100)

    lagged = fine_step.with_taps(model, np.convolve(model.dco_taps, [0.0, 0.5, 0.5]))
    cases = {"lag_1p5_cycles_pct": moved(lagged)}
    for name, factor in (("gain_high_20_pct", 1.2), ("gain_low_20_pct", 0.8)):
        cases[name] = moved(loop_model.LoopModel(
            model.kdco_hz_per_code * factor, model.tdc_step_cycles, model.alpha, model.rho, model.latency_cycles,
            model.reference_hz, tdc_gain_cycles=model.tdc_gain_cycles, dco_taps=model.dco_taps))
    return cases

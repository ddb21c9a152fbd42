"""The DCO's answer to a one-code fine step, measured against an unstepped copy of itself."""

import math
from pathlib import Path

import numpy as np

from hull_chime import bench_dco, loop_model, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model" / "fine_step.sp"
WAVE_FILE = "fine_step_run.txt"
WAVE_NAMES = ["v(soutp)", "v(soutn)", "v(houtp)", "v(houtn)"]

REFERENCE_HZ = 100e6
STEP_AT_S = 10e-9
STOP_S = 30e-9
RECORD_FROM_S = 6e-9

# Frequency is read from the phase difference over a sliding 1 ns, three DCO cycles at
# 3.2 GHz. Shorter windows see the edge interpolation, longer ones smear the wrong-way start.
SLOPE_WINDOW_S = 1e-9
FINAL_WINDOW_S = 10e-9
SETTLE_BAND = 0.05
# the copies are one circuit on one time grid, so they part only at the step
MATCH_BEFORE_S = 1e-15


class FineStepError(ValueError):
    pass


def step_code(fine):
    """Code after the step: one below, as the loop steps down from a preset above lock."""
    if not 0 <= fine < 256:
        raise FineStepError(f"fine code {fine} is out of range")
    return fine - 1 if fine > 0 else 1


def deck_parameters(band, fine, after, step_at_s=STEP_AT_S, stop_s=STOP_S):
    if not 0 <= band < 32 or not 0 <= after < 256 or after == fine:
        raise FineStepError(f"band {band}, fine {fine} to {after} is not a one-code step")
    parameters = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    parameters.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(8)})
    parameters.update({f"step{bit}": (after >> bit) & 1 for bit in range(8)})
    parameters.update({"t_step": f"{step_at_s:.6g}", "t_stop": f"{stop_s:.6g}"})
    return parameters


# analysis

def phase_difference(time, stepped_p, stepped_n, held_p, held_n, step_at_s=STEP_AT_S):
    """Edge times of the held copy, and the stepped copy's phase against it in cycles.

    The copies' rising differential edges are paired by count. They must agree
    before the step, or the difference is not the step's.
    """
    stepped = bench_dco.differential_edges(time, stepped_p, stepped_n)
    held = bench_dco.differential_edges(time, held_p, held_n)
    count = min(stepped.size, held.size) - 1
    if count < 20:
        raise FineStepError(f"{count + 1} paired DCO edges, the ring has not run")
    stepped, held = stepped[:count], held[:count]
    before = held < step_at_s
    if not before.any() or not (held > step_at_s).any():
        raise FineStepError("the record does not span the step")
    parted = np.max(np.abs(stepped[before] - held[before]))
    if parted > MATCH_BEFORE_S:
        raise FineStepError(f"the copies differ by {parted * 1e15:.2f} fs before the step")
    frequency = (held.size - 1) / (held[-1] - held[0])
    return held, (held - stepped) * frequency, frequency


def frequency_difference(edges, phase, window_s=SLOPE_WINDOW_S):
    """Slope of the phase difference in Hz, fitted over window_s around each edge."""
    edges = np.asarray(edges, dtype=float)
    phase = np.asarray(phase, dtype=float)
    half = window_s / 2
    inside = (edges - edges[0] >= half) & (edges[-1] - edges >= half)
    centres = edges[inside]
    slopes = np.empty(centres.size)
    for index, centre in enumerate(centres):
        near = np.abs(edges - centre) <= half
        slopes[index] = np.polyfit(edges[near], phase[near], 1)[0]
    return centres, slopes


def response(edges, phase, step_at_s=STEP_AT_S, final_window_s=FINAL_WINDOW_S):
    """Final frequency change, settling time to 5 %, wrong-way start and the normalised answer.

    The final change is the slope over the last final_window_s. The settling
    time is from the step to the last moment the frequency lies outside 5 % of
    it, and the wrong-way start is the largest excursion of the other sign, as
    a share of it.
    """
    edges = np.asarray(edges, dtype=float)
    phase = np.asarray(phase, dtype=float)
    last = edges >= edges[-1] - final_window_s
    if edges[-1] - final_window_s <= step_at_s or last.sum() < 10:
        raise FineStepError("the record after the step is shorter than the final window")
    final_hz = np.polyfit(edges[last], phase[last], 1)[0]
    if final_hz == 0:
        raise FineStepError("the fine step did not move the frequency")
    middle = edges[-1] - final_window_s / 2
    early = last & (edges <= middle)
    late = last & (edges >= middle)
    moving = (np.polyfit(edges[late], phase[late], 1)[0] - np.polyfit(edges[early], phase[early], 1)[0]) / final_hz
    if abs(moving) > SETTLE_BAND / 2:
        raise FineStepError(f"the frequency still moves by {moving * 100:.1f} % of its change over the "
                            "last window, at the end of the record")
    centres, slopes = frequency_difference(edges, phase)
    after = centres > step_at_s
    share = slopes[after] / final_hz
    times = centres[after] - step_at_s
    outside = np.nonzero(np.abs(share - 1) > SETTLE_BAND)[0]
    settle_s = float(times[outside[-1]]) if outside.size else 0.0
    if settle_s > times[-1] - final_window_s / 2:
        raise FineStepError(f"the frequency is still {share[outside[-1]]:.2f} of its final change "
                            "at the end of the record")
    wrong = -share.min() if share.min() < 0 else 0.0
    wrong_s = float(times[np.nonzero(share < 0)[0][-1]]) if wrong > 0 else 0.0
    return {"final_hz": float(final_hz), "settle_s": settle_s, "wrong_way": float(wrong),
            "wrong_way_s": wrong_s, "times_s": times, "share": share}


def taps(edges, phase, final_hz, step_at_s=STEP_AT_S, reference_hz=REFERENCE_HZ, code_delay_s=0.0):
    """The DCO taps of LoopModel from the measured step.

    H[j] is the mean frequency change over reference period j after the REF
    edge at which the code is registered, as a share of the final change, read
    from the phase difference at whole periods. The code reaches the DCO
    code_delay_s after that edge. The taps are H[j] - H[j - 1], and the last
    one takes the rest to 1, so a DCO that answers at once gives (1, 0, ...).
    """
    period = 1 / reference_hz
    edges = np.asarray(edges, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if not 0 <= code_delay_s < period:
        raise FineStepError(f"a code delay of {code_delay_s * 1e9:.2f} ns is not within one reference period")
    start = step_at_s - code_delay_s
    periods = int(math.floor((edges[-1] - start) / period + 1e-9))
    if periods < 1:
        raise FineStepError("the record after the step is shorter than one reference period")
    marks = start + period * np.arange(periods + 1)
    at_marks = np.interp(marks, np.concatenate([[step_at_s], edges[edges > step_at_s]]),
                         np.concatenate([[0.0], phase[edges > step_at_s]]))
    shares = np.diff(at_marks) / (final_hz * period)
    values = np.diff(np.concatenate([[0.0], shares]))
    return np.append(values, 1.0 - shares[-1])


def analyse(folder, codes, step_at_s=STEP_AT_S, reference_hz=REFERENCE_HZ):
    """The step's answer from the run folder, for a step of codes (negative for a step down)."""
    waves = measure.read_wrdata(Path(folder) / WAVE_FILE, WAVE_NAMES)
    try:
        edges, phase, frequency = phase_difference(waves["time"], *(waves[name] for name in WAVE_NAMES),
                                                   step_at_s=step_at_s)
    except ValueError as error:
        raise FineStepError(f"fine step: {error}") from None
    result = response(edges, phase, step_at_s)
    if result["final_hz"] * codes < 0:
        raise FineStepError(f"a fine step of {codes:+d} codes moved the frequency the wrong way "
                            f"({result['final_hz'] / 1e6:+.3f} MHz)")
    result["taps"] = taps(edges, phase, result["final_hz"], step_at_s, reference_hz)
    result.update({"frequency_hz": frequency, "edges": edges, "phase": phase})
    return result


def measure_step(simulator, band, fine, name="fine_step"):
    """One run of the fine-step deck at band and fine, stepping one code down."""
    after = step_code(fine)
    folder = simulator.run(name, DECK, deck_parameters(band, fine, after))
    result = analyse(folder, after - fine)
    result.update({"band": band, "fine": fine, "after": after})
    return result


def figures(result, prefix="fine_"):
    """Printed figures of a measured step, the final change per code in MHz."""
    codes = result["after"] - result["fine"]
    return {
        f"{prefix}step_mhz": result["final_hz"] / codes / 1e6,
        f"{prefix}settle_ns": result["settle_s"] * 1e9,
        f"{prefix}wrong_way_pct": result["wrong_way"] * 100,
        f"{prefix}wrong_way_ns": result["wrong_way_s"] * 1e9,
        f"{prefix}lag_cycles": float(np.dot(np.arange(result["taps"].size), result["taps"])),
    }


def with_taps(model, dco_taps):
    """The same loop with the DCO's measured answer."""
    return loop_model.LoopModel(model.kdco_hz_per_code, model.tdc_step_cycles, model.alpha, model.rho,
                                model.latency_cycles, model.reference_hz, tdc_gain_cycles=model.tdc_gain_cycles,
                                dco_taps=dco_taps)


def loop_figures(result, model):
    """Bandwidth and peaking with the measured answer, which the rows read, and with an ideal DCO."""
    measured = with_taps(model, result["taps"])
    return {
        "bandwidth_mhz": measured.bandwidth_hz() / 1e6,
        "peaking_db": measured.peaking_db(),
        "bandwidth_ideal_dco_mhz": model.bandwidth_hz() / 1e6,
        "peaking_ideal_dco_db": model.peaking_db(),
        **figures(result),
    }

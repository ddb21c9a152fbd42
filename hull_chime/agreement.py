"""Agreement of the loop model with a settling run, from the phase error that the logic logged."""

import math
from pathlib import Path

import numpy as np

from hull_chime import loop_model

PHASE_FRACTION_BITS = 12
LOG_COLUMNS = 6
MIN_RESPONSE_CYCLES = 8
DRIFT_WINDOW_CYCLES = 2

# ACQUIRE and TRACK in rtl/sequencer.sv
LOOP_STATES = (5, 6)


class AgreementError(ValueError):
    pass


# phase log

def read_phase_log(path):
    """Rows of loop_phase.txt as integer arrays.

    Each line is: time (ps), RESETN, phase error (12 fractional bits), FINE,
    FINE with four fractional bits, sequencer state. Icarus prints x for a
    value that is still unknown, which is allowed only while RESETN is low.
    """
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != LOG_COLUMNS:
            raise AgreementError(f"{path}: line {number} has {len(fields)} fields, expected {LOG_COLUMNS}")
        if fields[1] == "0" and any(field.lower() in ("x", "z") for field in fields[2:]):
            continue
        try:
            rows.append([int(field) for field in fields])
        except ValueError:
            raise AgreementError(f"{path}: line {number} is not six integers: {line.strip()!r}") from None
    if not rows:
        raise AgreementError(f"{path}: no rows")
    data = np.array(rows, dtype=np.int64)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise AgreementError(f"{path}: times do not rise")
    return {
        "time_s": data[:, 0] * 1e-12,
        "reset_n": data[:, 1],
        "phase_error": data[:, 2] / 2 ** PHASE_FRACTION_BITS,
        "fine": data[:, 3],
        "fine_fraction": data[:, 4],
        "state": data[:, 5],
    }


def logged_response(log):
    """Phase errors of the closed loop, in DCO cycles, from its first one on.

    The loop runs while the sequencer is in ACQUIRE or TRACK. It enters
    ACQUIRE at one REF edge, closes at the next and registers its first error
    there, and a row shows the values from before its own edge, so the first
    error is in the second running row. Returns the errors and the time of the
    edge at which FINE first moved.
    """
    running = np.isin(log["state"], LOOP_STATES) & (log["reset_n"] == 1)
    rows = np.nonzero(running)[0]
    if rows.size == 0:
        raise AgreementError("the log does not show the loop closing")
    first = int(rows[0])
    if not running[first:].all():
        left = first + int(np.argmin(running[first:]))
        raise AgreementError(f"the loop left acquisition and tracking at {log['time_s'][left] * 1e9:.1f} ns")
    errors = log["phase_error"][first + 1:]
    if errors.size < MIN_RESPONSE_CYCLES:
        raise AgreementError(f"{errors.size} cycles of closed-loop response, need at least {MIN_RESPONSE_CYCLES}")
    if errors[0] == 0:
        raise AgreementError("the first phase error is zero, so there is no step to compare")
    return errors, float(log["time_s"][first])


# start of the run

def drift_cycles(dco_edges, until_s, n, reference_hz=loop_model.REFERENCE_HZ, cycles=DRIFT_WINDOW_CYCLES):
    """Phase that the DCO gains on N reference periods each cycle, before FINE first moves.

    The frequency is the slope of a line through the DCO edges of the last
    `cycles` reference periods before until_s, and the drift is its excess over
    N * f_ref in DCO cycles per reference period (negative for a slow DCO).
    """
    edges = np.asarray(dco_edges, dtype=float)
    period = 1 / reference_hz
    inside = edges[(edges > until_s - cycles * period) & (edges <= until_s)]
    if inside.size < n:
        raise AgreementError(f"{inside.size} DCO edges in the {cycles} cycles before FINE moved, "
                             f"need at least {n}")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    if slope <= 0:
        raise AgreementError("DCO edges do not rise in time")
    return (1 / slope) * period - n


def model_response(model, cycles, step_cycles, drift):
    """The model's phase error from the run's start: a phase step and the DCO's drift at the preset code."""
    return model.phase_step_response(cycles, step_cycles, drift_cycles=drift)


def agreement_pct(logged, modelled):
    """Largest |logged - modelled| over the response, as a share of the first logged error."""
    logged = np.asarray(logged, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if logged.shape != modelled.shape or logged.ndim != 1 or logged.size == 0:
        raise AgreementError("logged and modelled responses must be equal 1-D arrays")
    if not (np.all(np.isfinite(logged)) and np.all(np.isfinite(modelled))):
        raise AgreementError("a response holds NaN or infinity")
    step = logged[0]
    if step == 0:
        raise AgreementError("the step is zero")
    return float(np.max(np.abs(logged - modelled)) / abs(step) * 100)


def compare(log_path, dco_edges, n, model):
    """Figures of the comparison: the step, the drift, the cycles compared and the agreement."""
    errors, moved_s = logged_response(read_phase_log(log_path))
    drift = drift_cycles(dco_edges, moved_s, n, model.reference_hz)
    modelled = model_response(model, errors.size, errors[0], drift)
    return {
        "step_cycles": float(errors[0]),
        "start_drift_cycles": float(drift),
        "compared_cycles": float(errors.size),
        "model_agreement_pct": agreement_pct(errors, modelled),
    }


def phase_edges(time, excess, n, reference_hz=loop_model.REFERENCE_HZ):
    """DCO rising edges of a behavioural run, where N f_ref t plus the excess phase crosses a whole cycle."""
    time = np.asarray(time, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if time.shape != excess.shape or time.ndim != 1 or time.size < 2:
        raise AgreementError("time and phase must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(excess))):
        raise AgreementError("the phase holds NaN or infinity")
    total = n * reference_hz * time + excess
    if np.any(np.diff(total) <= 0):
        raise AgreementError("the DCO phase does not rise")
    whole = np.arange(math.ceil(total[0]), math.floor(total[-1]) + 1)
    return np.interp(whole, total, time)

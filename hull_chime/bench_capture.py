"""Count capture, PULSE width, CONV and RST timing of the pulse gate."""

import os
import sys
from pathlib import Path

import numpy as np

from hull_chime import measure

RUNS = ("capture_top.txt", "capture_low.txt")
COUNT_NAMES = [f"v(count{k})" for k in range(6)]
NAMES = ["v(ref)", "v(ckv)", "v(pulse)", "v(conv)", "v(rst)"] + COUNT_NAMES
GARBLED = (0.2, 0.8)
MIN_CYCLES = 4


class CaptureError(ValueError):
    pass


def _single(edges, start, stop, what):
    """The one edge in [start, stop); none or several is an error."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size != 1:
        raise CaptureError(f"{inside.size} {what} between {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns")
    return float(inside[0])


# one run

def cycles(t, ref, ckv, pulse, conv, rst, bits):
    """Figures of every whole REF cycle in one run.

    Returns a dict of arrays, one entry a cycle that has a following REF rise:
    ref_rise, ref_fall, sample (the following REF rise, where the logic reads the
    count), pulse_rise, pulse_fall, conv_rise, rst_rise, rst_fall (the release after
    the following REF rise), hold (from the following REF rise to the first COUNT
    change after it, NaN if none) and count. bits has shape (samples, 6), COUNT0 first.
    """
    t = np.asarray(t, dtype=float)
    ref = np.asarray(ref, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != 6 or bits.shape[0] != t.size:
        raise CaptureError(f"count bits must have shape ({t.size}, 6), got {bits.shape}")
    vdd = float(np.max(ref))
    if not 0.5 < vdd < 2.0:
        raise CaptureError(f"REF peaks at {vdd:.3f} V, not a CMOS level")
    half = vdd / 2

    ref_rise = measure.rising_edges(t, ref, half)
    ref_fall = measure.falling_edges(t, ref, half)
    pulse_rise = measure.rising_edges(t, pulse, half)
    pulse_fall = measure.falling_edges(t, pulse, half)
    conv_rise = measure.rising_edges(t, conv, half)
    rst_rise = measure.rising_edges(t, rst, half)
    rst_fall = measure.falling_edges(t, rst, half)

    changes = np.sort(np.concatenate(
        [measure.rising_edges(t, bits[:, k], half) for k in range(6)]
        + [measure.falling_edges(t, bits[:, k], half) for k in range(6)]))

    rows = {key: [] for key in ("ref_rise", "ref_fall", "sample", "pulse_rise", "pulse_fall",
                                "conv_rise", "rst_rise", "rst_fall", "hold")}
    for start in ref_rise:
        falls = ref_fall[ref_fall > start]
        rises = ref_rise[ref_rise > start]
        if falls.size == 0 or rises.size == 0:
            break
        stop = float(falls[0])
        following = float(rises[0])
        rise = _single(pulse_rise, start, stop, "PULSE rising edges")
        fall = _single(pulse_fall, start, stop, "PULSE falling edges")
        if fall <= rise:
            raise CaptureError(f"PULSE falls at {fall * 1e9:.3f} ns before it rises "
                               f"at {rise * 1e9:.3f} ns")
        rows["ref_rise"].append(start)
        rows["ref_fall"].append(stop)
        rows["sample"].append(following)
        later = changes[changes > following]
        rows["hold"].append(float(later[0]) - following if later.size else np.nan)
        rows["pulse_rise"].append(rise)
        rows["pulse_fall"].append(fall)
        rows["conv_rise"].append(_single(conv_rise, start, stop, "CONV rising edges"))
        rows["rst_rise"].append(_single(rst_rise, stop, following, "RST rising edges"))
        after = rst_fall[rst_fall >= following - 0.5e-9]
        rows["rst_fall"].append(float(after[0]) if after.size else np.nan)
    if len(rows["ref_rise"]) < MIN_CYCLES:
        raise CaptureError(f"{len(rows['ref_rise'])} whole REF cycles, need at least {MIN_CYCLES}")
    figures = {key: np.array(value) for key, value in rows.items()}

    volts = np.column_stack([measure.sample_at(t, bits[:, k], figures["sample"])
                             for k in range(6)])
    bad = (volts > GARBLED[0] * vdd) & (volts < GARBLED[1] * vdd)
    if bad.any():
        cycle, bit = np.argwhere(bad)[0]
        raise CaptureError(f"cycle {cycle}: COUNT{bit} at {volts[cycle, bit]:.3f} V "
                           "is neither 0 nor 1 at the sampling REF edge")
    figures["count"] = measure.count_from_bits((volts > half).astype(int))

    # the edges of CKV itself, counted between successive PULSE falling edges
    ckv_rise = measure.rising_edges(t, ckv, half)
    figures["edges"] = np.array([np.count_nonzero((ckv_rise > a) & (ckv_rise <= b))
                                 for a, b in zip(figures["pulse_fall"][:-1],
                                                 figures["pulse_fall"][1:])])
    return figures


def count_errors(counts, edges):
    """Cycles whose count step mod 64 is not the CKV edge count mod 64."""
    counts = np.asarray(counts, dtype=int)
    edges = np.asarray(edges, dtype=int)
    if edges.size != counts.size - 1:
        raise CaptureError(f"{counts.size} counts need {counts.size - 1} edge counts, got {edges.size}")
    steps = np.diff(counts) % 64
    return int(np.count_nonzero(steps != edges % 64))


def run_figures(path):
    data = measure.read_wrdata(path, NAMES)
    bits = np.column_stack([data[name] for name in COUNT_NAMES])
    rows = cycles(data["time"], data["v(ref)"], data["v(ckv)"], data["v(pulse)"],
                  data["v(conv)"], data["v(rst)"], bits)
    release = rows["rst_fall"] - rows["sample"]
    release = release[np.isfinite(release)]
    if release.size == 0:
        raise CaptureError(f"{path}: no RST release after a REF rising edge")
    if not np.any(np.isfinite(rows["hold"])):
        raise CaptureError(f"{path}: COUNT never changes after a sampling edge")
    return {
        "count_error": count_errors(rows["count"], rows["edges"]),
        "pulse_min_ps": float(np.min(rows["pulse_fall"] - rows["pulse_rise"]) * 1e12),
        "pulse_max_ps": float(np.max(rows["pulse_fall"] - rows["pulse_rise"]) * 1e12),
        "conv_max_ns": float(np.max(rows["conv_rise"] - rows["ref_rise"]) * 1e9),
        "conv_after_pulse_min_ps": float(np.min(rows["conv_rise"] - rows["pulse_fall"]) * 1e12),
        "rst_delay_min_ns": float(np.min(rows["rst_rise"] - rows["ref_fall"]) * 1e9),
        "rst_release_max_ps": float(np.max(release) * 1e12),
        "count_hold_ps": float(np.nanmin(rows["hold"]) * 1e12),
    }


# both runs

def combine(top, low):
    """Worst of the two runs, plus the PULSE range of each."""
    return {
        "count_error": top["count_error"] + low["count_error"],
        "pulse_min_ps": min(top["pulse_min_ps"], low["pulse_min_ps"]),
        "pulse_max_ps": max(top["pulse_max_ps"], low["pulse_max_ps"]),
        "pulse_min_top_ps": top["pulse_min_ps"],
        "pulse_max_top_ps": top["pulse_max_ps"],
        "pulse_min_low_ps": low["pulse_min_ps"],
        "pulse_max_low_ps": low["pulse_max_ps"],
        "conv_max_ns": max(top["conv_max_ns"], low["conv_max_ns"]),
        "conv_after_pulse_min_ps": min(top["conv_after_pulse_min_ps"],
                                       low["conv_after_pulse_min_ps"]),
        "rst_delay_min_ns": min(top["rst_delay_min_ns"], low["rst_delay_min_ns"]),
        "rst_release_max_ps": max(top["rst_release_max_ps"], low["rst_release_max_ps"]),
        "count_hold_ps": min(top["count_hold_ps"], low["count_hold_ps"]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench_capture: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        top, low = (run_figures(Path(folder) / name) for name in RUNS)
        figures = combine(top, low)
    except ValueError as error:
        print(f"bench_capture: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

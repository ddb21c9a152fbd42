"""DCO bench figures: band coverage, overlap, swing, power and K_DCO."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from hull_chime.measure import read_wrdata, rising_edges

LOCK_HZ = 3.2e9
FINE_CODES = 256
RUN_NAME = re.compile(r"^dco_b(\d+)_f(\d+)\.txt$")
COLUMNS = ["v(outp)", "v(outn)", "i(vcmld)", "v(vcml_dco)"]


# waveform measurements

def differential_edges(t, outp, outn):
    """Rising zero crossings of OUTP - OUTN, in seconds."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    return rising_edges(t, difference, 0.0)


def frequency(t, outp, outn, minimum_cycles=4):
    """Oscillation frequency in Hz from the mean period of the differential edges.

    The mean period is the span of the first to the last rising edge over the
    number of whole cycles between them. Fewer than minimum_cycles whole
    cycles raises ValueError, so a ring that has stopped never reads as slow.
    """
    edges = differential_edges(t, outp, outn)
    cycles = edges.size - 1
    if cycles < minimum_cycles:
        raise ValueError(f"{cycles} whole cycles, need at least {minimum_cycles}")
    period = (edges[-1] - edges[0]) / cycles
    if not period > 0:
        raise ValueError("edges do not advance")
    return 1.0 / period


def whole_cycles(t, outp, outn):
    """Index mask of the samples between the first and last differential rising edge."""
    edges = differential_edges(t, outp, outn)
    if edges.size < 2:
        raise ValueError("fewer than two differential edges")
    t = np.asarray(t, dtype=float)
    return (t >= edges[0]) & (t <= edges[-1])


def swing(t, outp, outn):
    """Single-ended peak-to-peak swing of OUTP over whole cycles, in volts."""
    mask = whole_cycles(t, outp, outn)
    v = np.asarray(outp, dtype=float)[mask]
    return float(v.max() - v.min())


def supply_power(t, current, voltage, outp, outn):
    """Mean power drawn from a supply over whole cycles, in watts.

    ngspice gives a source's current flowing into its positive terminal, so
    the power delivered is -v * i.
    """
    mask = whole_cycles(t, outp, outn)
    t = np.asarray(t, dtype=float)[mask]
    power = -np.asarray(voltage, dtype=float)[mask] * np.asarray(current, dtype=float)[mask]
    return float(np.trapezoid(power, t) / (t[-1] - t[0]))


# band figures

def band_ranges(runs):
    """{band: (f at fine 0, f at fine 255)} from {(band, fine): f}.

    Every band from 0 to the highest present must have both end codes, and
    each band's span must be positive (frequency rising with the fine code).
    """
    if not runs:
        raise ValueError("no runs")
    bands = sorted({band for band, _ in runs})
    if bands != list(range(bands[-1] + 1)):
        raise ValueError(f"bands missing from {bands}")
    ranges = {}
    for band in bands:
        try:
            low = runs[(band, 0)]
            high = runs[(band, FINE_CODES - 1)]
        except KeyError:
            raise ValueError(f"band {band} lacks fine code 0 or {FINE_CODES - 1}") from None
        if not high > low:
            raise ValueError(f"band {band}: fine span {high - low:.4g} Hz is not positive")
        ranges[band] = (low, high)
    return ranges


def band_overlaps(ranges):
    """Overlap of each band with the next, as % of the narrower span.

    A gap between two bands gives a negative overlap.
    """
    bands = sorted(ranges)
    if len(bands) < 2:
        raise ValueError("need at least two bands for an overlap")
    overlaps = {}
    for lower, upper in zip(bands[:-1], bands[1:]):
        low_a, high_a = ranges[lower]
        low_b, high_b = ranges[upper]
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps[lower] = 100.0 * shared / narrower
    return overlaps


def smallest_overlap(ranges):
    """(band, %) of the adjacent pair with the smallest overlap."""
    overlaps = band_overlaps(ranges)
    band = min(overlaps, key=overlaps.get)
    return band, overlaps[band]


def nearest_band(ranges, target=LOCK_HZ):
    """Band whose mid-code frequency is nearest the target."""
    return min(ranges, key=lambda band: abs(0.5 * sum(ranges[band]) - target))


def swept_band(runs, minimum_codes=4):
    """The one band measured at minimum_codes fine codes or more."""
    counts = {}
    for band, _ in runs:
        counts[band] = counts.get(band, 0) + 1
    swept = [band for band, count in counts.items() if count >= minimum_codes]
    if len(swept) != 1:
        raise ValueError(f"expected one band with a fine sweep, found {sorted(swept)}")
    return swept[0]


def fine_curve(runs, band):
    """(codes, frequencies) measured in one band, sorted by code."""
    points = sorted((fine, f) for (b, fine), f in runs.items() if b == band)
    codes = np.array([fine for fine, _ in points], dtype=float)
    frequencies = np.array([f for _, f in points], dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"band {band}: frequency does not rise with the fine code")
    return codes, frequencies


def lock_code(codes, frequencies, target=LOCK_HZ):
    """Fine code whose interpolated frequency is nearest the target, clipped to the band."""
    code = np.interp(target, frequencies, codes)
    return int(np.clip(np.rint(code), 0, FINE_CODES - 1))


def kdco_at(codes, frequencies, code, half_width=32):
    """Secant gain in Hz per code over code +- half_width, inside the measured codes."""
    low = max(code - half_width, codes[0])
    high = min(code + half_width, codes[-1])
    if not high > low:
        raise ValueError("no span around the code")
    return (np.interp(high, codes, frequencies) - np.interp(low, codes, frequencies)) / (high - low)


# run folder

def read_runs(folder):
    """{(band, fine): {'f': Hz, 'swing': V, 'power': W}} from every run file in folder."""
    folder = Path(folder)
    results = {}
    for path in sorted(folder.iterdir()):
        match = RUN_NAME.match(path.name)
        if not match:
            continue
        data = read_wrdata(path, COLUMNS)
        t = data["time"]
        outp, outn = data["v(outp)"], data["v(outn)"]
        results[(int(match.group(1)), int(match.group(2)))] = {
            "f": frequency(t, outp, outn),
            "swing": swing(t, outp, outn),
            "power": supply_power(t, data["i(vcmld)"], data["v(vcml_dco)"], outp, outn),
        }
    if not results:
        raise ValueError(f"{folder}: no DCO run files")
    return results


def report(folder, out=sys.stdout):
    results = read_runs(folder)
    runs = {key: value["f"] for key, value in results.items()}
    ranges = band_ranges(runs)

    # bands
    print("band  f_fine0_ghz  f_fine255_ghz  span_mhz  step_to_next_mhz  overlap_pct", file=out)
    overlaps = band_overlaps(ranges)
    for band, (low, high) in ranges.items():
        if band + 1 in ranges:
            step = f"{(ranges[band + 1][0] - low) / 1e6:16.1f}  {overlaps[band]:11.1f}"
        else:
            step = ""
        print(f"{band:4d}  {low / 1e9:11.4f}  {high / 1e9:13.4f}  {(high - low) / 1e6:8.1f}  {step}", file=out)

    # lock point
    # The deck picks the band for the fine sweep from a short early window, so
    # near a tie it can pick the neighbour of the band chosen here. Either
    # holds 3.2 GHz inside its fine range; the swept band is the one reported.
    band = swept_band(runs)
    nearest = nearest_band(ranges)
    if abs(nearest - band) > 1:
        raise ValueError(f"fine sweep in band {band}, but 3.2 GHz is nearest the middle of band {nearest}")
    if nearest != band:
        print(f"note: band {nearest} is as near 3.2 GHz as the swept band {band}", file=out)
    codes, frequencies = fine_curve(runs, band)
    code = lock_code(codes, frequencies)
    kdco = kdco_at(codes, frequencies, code)

    print("K_DCO against fine code in band", band, file=out)
    print("code_from  code_to  f_from_ghz  kdco_mhz_per_code", file=out)
    for k in range(codes.size - 1):
        slope = (frequencies[k + 1] - frequencies[k]) / (codes[k + 1] - codes[k])
        print(f"{codes[k]:9.0f}  {codes[k + 1]:7.0f}  {frequencies[k] / 1e9:10.4f}  {slope / 1e6:17.4f}", file=out)

    lock_run = min(((b, f) for b, f in results if b == band), key=lambda key: abs(results[key]["f"] - LOCK_HZ))
    swings = [value["swing"] for value in results.values()]
    spans = [high - low for low, high in ranges.values()]
    coverage = [min(spans[b], spans[b + 1]) / (ranges[b + 1][0] - ranges[b][0])
                for b in ranges if b + 1 in ranges]
    print(f"swing over all runs {min(swings):.3f} to {max(swings):.3f} V", file=out)
    print(f"lock run band {lock_run[0]} fine {lock_run[1]} at {results[lock_run]['f'] / 1e9:.4f} GHz", file=out)

    low_band, overlap = smallest_overlap(ranges)
    figures = {
        "fmin_ghz": min(low for low, _ in ranges.values()) / 1e9,
        "fmax_ghz": max(high for _, high in ranges.values()) / 1e9,
        "band_overlap_pct": overlap,
        "band_overlap_low_band": low_band,
        "swing_v": results[lock_run]["swing"],
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
        "kdco_mhz_per_code": kdco / 1e6,
        "lock_band": band,
        "lock_fine": code,
        "power_mw": results[lock_run]["power"] * 1e3,
        "fine_step_max_mhz": max(spans) / (FINE_CODES - 1) / 1e6,
        "fine_range_per_step_min": min(coverage),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    report(folder)


if __name__ == "__main__":
    main()

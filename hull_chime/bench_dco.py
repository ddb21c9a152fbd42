"""DCO bench figures: band coverage, overlap, fine range, swing, power, K_DCO, sensitivities and band-step kick."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from hull_chime.measure import falling_edges, read_wrdata, rising_edges

LOCK_HZ = 3.2e9
LOW_HZ = 2.4e9
FINE_CODES = 256
RUN_NAME = re.compile(r"^dco_b(\d+)_f(\d+)\.txt$")
PERTURBED_NAME = re.compile(r"^dco_([a-z0-9]+)_b(\d+)_f(\d+)\.txt$")
COLUMNS = ["v(outp)", "v(outn)", "i(vcmld)", "v(vcml_dco)", "v(xdco.p1)", "v(xdco.n2)"]
OPERATING_POINT = "dco_op.txt"
BAND_STEP_NAME = re.compile(r"^band_step_b(\d+)_b(\d+)_f(\d+)\.txt$")
BAND_HELD_NAME = re.compile(r"^band_held_b(\d+)_f(\d+)\.txt$")
BAND_LINES = [f"v(band{bit})" for bit in range(5)]
STEP_COLUMNS = ["v(outp)", "v(outn)", "v(xdco.ng)"]

# band step: windows of whole cycles, read from this long after the step
KICK_WINDOW_CYCLES = 4
KICK_SETTLE_S = 2e-9

# steps of the perturbed runs at the lock code, in V or K
PERTURBATIONS = {"vsw10m": 0.01, "vcml10m": 0.01, "cold5k": -5.0}


# waveform measurements

def differential_edges(t, outp, outn):
    """Rising zero crossings of OUTP - OUTN, in seconds."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    return rising_edges(t, difference, 0.0)


def frequency(t, outp, outn, minimum_cycles=3):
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


def base_collector_max(t, base, collector, outp, outn):
    """Largest base-collector voltage of a ring device over whole cycles, in volts.

    Positive means forward bias. p1 drives the base of the device whose
    collector is n2, so v(p1) - v(n2) peaks while that device is on.
    """
    mask = whole_cycles(t, outp, outn)
    difference = np.asarray(base, dtype=float)[mask] - np.asarray(collector, dtype=float)[mask]
    return float(difference.max())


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


def code_for(ranges, target):
    """(band, code, Hz per code) that reach target, by a straight line through the band's end codes.

    Of the bands whose fine range holds the target, the one with the target
    nearest its middle is taken. None if no band holds it.
    """
    holding = [band for band, (low, high) in ranges.items() if low <= target <= high]
    if not holding:
        return None
    band = min(holding, key=lambda b: abs(0.5 * sum(ranges[b]) - target))
    low, high = ranges[band]
    gain = (high - low) / (FINE_CODES - 1)
    return band, int(np.rint((target - low) / gain)), gain


def kdco_at(codes, frequencies, code, half_width=32):
    """Secant gain in Hz per code over code +- half_width, inside the measured codes."""
    low = max(code - half_width, codes[0])
    high = min(code + half_width, codes[-1])
    if not high > low:
        raise ValueError("no span around the code")
    return (np.interp(high, codes, frequencies) - np.interp(low, codes, frequencies)) / (high - low)


# band step

def windowed_frequency(t, outp, outn, cycles=KICK_WINDOW_CYCLES):
    """(window start, window end, Hz) over every run of `cycles` whole periods.

    Each window spans `cycles` periods between differential rising edges, and
    slides by one period.
    """
    edges = differential_edges(t, outp, outn)
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} differential edges, need at least {cycles + 1}")
    starts = edges[:-cycles]
    ends = edges[cycles:]
    return starts, ends, cycles / (ends - starts)


def band_step_time(t, lines, least_swing=0.3):
    """Time at which the band lines step, from their waveforms.

    A line that ends at least least_swing volts from where it starts has
    stepped, and the earliest crossing of its midpoint among those is the step.
    """
    t = np.asarray(t, dtype=float)
    times = []
    for line in lines:
        v = np.asarray(line, dtype=float)
        if abs(v[-1] - v[0]) < least_swing:
            continue
        middle = 0.5 * (v[0] + v[-1])
        crossings = rising_edges(t, v, middle) if v[-1] > v[0] else falling_edges(t, v, middle)
        times.append(crossings[0])
    if not times:
        raise ValueError("no band line steps")
    return float(min(times))


def band_step_kick(stepped, held, step_time, settle=KICK_SETTLE_S):
    """Largest frequency and unit-current-line change of a band step against a held run.

    stepped and held are {"time", "v(outp)", "v(outn)", "v(xdco.ng)"} of two runs that
    end at the same band and code. The frequency difference is taken over windows of
    whole cycles that start settle after the step, and the ng difference from the
    step on. Returns (kick in Hz, signed; ng change in V, signed), each the value of
    largest magnitude.
    """
    start, end, f_step = windowed_frequency(stepped["time"], stepped["v(outp)"], stepped["v(outn)"])
    held_start, held_end, f_held = windowed_frequency(held["time"], held["v(outp)"], held["v(outn)"])
    middle = 0.5 * (start + end)
    held_middle = 0.5 * (held_start + held_end)
    use = (start >= step_time + settle) & (middle >= held_middle[0]) & (middle <= held_middle[-1])
    if np.count_nonzero(use) < 2:
        raise ValueError("fewer than two windows after the step")
    difference = f_step[use] - np.interp(middle[use], held_middle, f_held)
    kick = float(difference[np.argmax(np.abs(difference))])

    t = np.asarray(stepped["time"], dtype=float)
    held_t = np.asarray(held["time"], dtype=float)
    after = (t >= step_time) & (t <= held_t[-1])
    if np.count_nonzero(after) < 2 or held_t[0] > step_time:
        raise ValueError("the held run does not cover the step")
    change = np.asarray(stepped["v(xdco.ng)"], dtype=float)[after] - np.interp(t[after], held_t, held["v(xdco.ng)"])
    return kick, float(change[np.argmax(np.abs(change))])


def read_band_step(folder):
    """(from band, to band, code, kick Hz, ng change V, step time s) from the two band-step runs."""
    folder = Path(folder)
    steps = [(path, BAND_STEP_NAME.match(path.name)) for path in sorted(folder.iterdir())]
    steps = [(path, match) for path, match in steps if match]
    helds = [(path, BAND_HELD_NAME.match(path.name)) for path in sorted(folder.iterdir())]
    helds = [(path, match) for path, match in helds if match]
    if len(steps) != 1 or len(helds) != 1:
        raise ValueError(f"expected one band step run and one held run, found {len(steps)} and {len(helds)}")
    step_path, step_match = steps[0]
    held_path, held_match = helds[0]
    lower, upper, code = (int(group) for group in step_match.groups())
    if upper != lower + 1:
        raise ValueError(f"{step_path.name} does not step one band up")
    if (int(held_match.group(1)), int(held_match.group(2))) != (upper, code):
        raise ValueError(f"{held_path.name} is not held at band {upper} and code {code}")
    stepped = read_wrdata(step_path, STEP_COLUMNS + BAND_LINES)
    held = read_wrdata(held_path, STEP_COLUMNS)
    step_time = band_step_time(stepped["time"], [stepped[line] for line in BAND_LINES])
    kick, change = band_step_kick(stepped, held, step_time)
    return lower, upper, code, kick, change, step_time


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
            "vbc": base_collector_max(t, data["v(xdco.p1)"], data["v(xdco.n2)"], outp, outn),
            "vcml": float(np.mean(data["v(vcml_dco)"])),
        }
    if not results:
        raise ValueError(f"{folder}: no DCO run files")
    return results


def read_perturbed(folder):
    """{name: ((band, fine), Hz)} from the perturbed runs at the lock code.

    Every name in PERTURBATIONS must be there exactly once, and no other.
    """
    found = {}
    for path in sorted(Path(folder).iterdir()):
        match = PERTURBED_NAME.match(path.name)
        if not match:
            continue
        name = match.group(1)
        if name not in PERTURBATIONS:
            raise ValueError(f"{path.name}: unknown perturbation {name}")
        if name in found:
            raise ValueError(f"more than one run for {name}")
        data = read_wrdata(path, COLUMNS)
        key = (int(match.group(2)), int(match.group(3)))
        found[name] = (key, frequency(data["time"], data["v(outp)"], data["v(outn)"]))
    missing = sorted(set(PERTURBATIONS) - set(found))
    if missing:
        raise ValueError(f"no perturbed run for {', '.join(missing)}")
    return found


def sensitivities(results, perturbed):
    """{name: (f_perturbed - f_nominal) / step} against the nominal run at the same codes."""
    slopes = {}
    for name, (key, f) in perturbed.items():
        if key not in results:
            raise ValueError(f"{name}: no nominal run at band {key[0]} fine {key[1]}")
        slopes[name] = (f - results[key]["f"]) / PERTURBATIONS[name]
    return slopes


def read_operating_point(folder):
    """{node: volts} from the operating point that the deck writes with wrdata.

    The file holds a header and exactly one row, whose first column is the
    scale that ngspice picks for an operating point.
    """
    path = Path(folder) / OPERATING_POINT
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise ValueError(f"{path}: expected a header and one row of equal width")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    voltages = {}
    for name, value in zip(lines[0][1:], values[1:]):
        if name.startswith("v(") and name.endswith(")"):
            if not np.isfinite(value):
                raise ValueError(f"{path}: {name} is not finite")
            voltages[name[2:-1].lower()] = value
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return voltages


def report(folder, out=sys.stdout):
    results = read_runs(folder)
    runs = {key: value["f"] for key, value in results.items()}
    ranges = band_ranges(runs)

    # bands
    print("band  f_fine0_ghz  f_fine255_ghz  span_mhz  step_to_next_mhz  overlap_pct  fine_range_steps", file=out)
    overlaps = band_overlaps(ranges)
    for band, (low, high) in ranges.items():
        if band + 1 in ranges:
            step = ranges[band + 1][0] - low
            tail = f"{step / 1e6:16.1f}  {overlaps[band]:11.1f}  {(high - low) / step:16.2f}"
        else:
            tail = ""
        print(f"{band:4d}  {low / 1e9:11.4f}  {high / 1e9:13.4f}  {(high - low) / 1e6:8.1f}  {tail}", file=out)

    # lock point
    # The deck picks the band for the fine sweep from its end codes, so near a
    # tie it can pick the neighbour of the band chosen here. Either holds
    # 3.2 GHz inside its fine range, and the swept band is the one reported.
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
    lock = results[lock_run]
    swings = [value["swing"] for value in results.values()]
    spans = [high - low for low, high in ranges.values()]
    coverage = [(ranges[b][1] - ranges[b][0]) / (ranges[b + 1][0] - ranges[b][0])
                for b in ranges if b + 1 in ranges]
    print(f"swing over all runs {min(swings):.3f} to {max(swings):.3f} V", file=out)
    print(f"lock run band {lock_run[0]} fine {lock_run[1]} at {lock['f'] / 1e9:.4f} GHz", file=out)

    # sensitivities at the lock run
    slopes = sensitivities(results, read_perturbed(folder))

    # 2.4 GHz, from the band's end codes
    low_point = code_for(ranges, LOW_HZ)
    if low_point is None:
        print("note: no band holds 2.4 GHz, so no band and code are given for it", file=out)

    # band step
    lower, upper, step_code, kick, change, step_time = read_band_step(folder)
    if step_code != lock_run[1] or lower != min(band, 30):
        raise ValueError(f"band step from band {lower} code {step_code}, not from the lock run's "
                         f"band {band} code {lock_run[1]}")
    print(f"band step {lower} to {upper} at code {step_code}, {step_time * 1e9:.3f} ns: "
          f"kick {kick / 1e6:+.3f} MHz, ng {change * 1e3:+.3f} mV against the held run", file=out)

    # operating point
    print("operating point (V)", file=out)
    for node, volts in read_operating_point(folder).items():
        print(f"  {node:12s} {volts:8.4f}", file=out)

    low_band, overlap = smallest_overlap(ranges)
    figures = {
        "fmin_ghz": min(low for low, _ in ranges.values()) / 1e9,
        "fmax_ghz": max(high for _, high in ranges.values()) / 1e9,
        "band_overlap_pct": overlap,
        "band_overlap_low_band": low_band,
        "fine_range_steps_min": min(coverage),
        "swing_v": lock["swing"],
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
        "vbc_max_v": max(value["vbc"] for value in results.values()),
        "lock_band": band,
        "lock_fine": code,
        "kdco_mhz_per_code": kdco / 1e6,
        "fine_step_mhz": kdco / 1e6,
        "fine_step_max_mhz": max(spans) / (FINE_CODES - 1) / 1e6,
        "power_mw": lock["power"] * 1e3,
        "current_ma": lock["power"] / lock["vcml"] * 1e3,
        "drift_mhz_per_k": slopes["cold5k"] / 1e6,
        "drift_ppm_per_k": slopes["cold5k"] / lock["f"] * 1e6,
        "dfdvsw_mhz_per_mv": slopes["vsw10m"] / 1e9,
        "dfdvcml_mhz_per_mv": slopes["vcml10m"] / 1e9,
        "band_step_kick_mhz": abs(kick) / 1e6,
        "band_step_ng_mv": abs(change) * 1e3,
    }
    if low_point is not None:
        figures["band_2g4"], figures["fine_2g4"], gain = low_point
        figures["kdco_2g4_mhz_per_code"] = gain / 1e6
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

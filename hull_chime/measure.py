"""Waveform and edge measurements for the hull-chime benches."""

import math
from pathlib import Path

import numpy as np


# input checks

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _time_vector(name, values, minimum=2):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def _waveform(t, v):
    t = _time_vector("t", t)
    v = _vector("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    return t, v


# threshold crossings

def _crossings(t, v, threshold, rising):
    t, v = _waveform(t, v)
    threshold = _scalar("threshold", threshold)
    above = v > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = v[index]
    v1 = v[index + 1]
    fraction = (threshold - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, threshold):
    """Times where v rises through threshold, linearly interpolated.

    A sample exactly at the threshold counts as below it, so an edge is
    reported once, between the last sample at or below and the first above.
    """
    return _crossings(t, v, threshold, rising=True)


def falling_edges(t, v, threshold):
    """Times where v falls through threshold, linearly interpolated."""
    return _crossings(t, v, threshold, rising=False)


def sample_at(t, v, times):
    """Values of v at the given times, linearly interpolated inside t."""
    t, v = _waveform(t, v)
    times = _vector("times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times fall outside the waveform")
    return np.interp(times, t, v)


# ngspice wrdata files

def read_wrdata(path, names=None):
    """Read a file written by ngspice wrdata and return {name: array}.

    Both of the layouts that wrdata writes are accepted: the default one, with
    a scale column before every vector (scale v1 scale v2 ...), and the one set
    by `set wr_singlescale` (scale v1 v2 ...). A header line, written under
    `set wr_vecnames`, gives the names. Without it the caller passes the
    vector names in order and the scale is called "time".

    The returned dict has the scale under its own name ("time" for a
    transient) followed by each vector. ValueError is raised for a missing or
    empty file, a ragged or truncated row, a non-numeric field, NaN, a
    header that does not match names, or a scale that goes backwards.
    Rows that repeat the previous scale value are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")

    header = None
    try:
        float(lines[0][0])
    except ValueError:
        header = [field.lower() for field in lines[0]]
        lines = lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    width = len(lines[0])
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, expected {width}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    if header is not None and len(header) != width:
        raise ValueError(f"{path}: header has {len(header)} names for {width} columns")

    # collapse the repeated scale columns of the default layout
    columns = list(range(width))
    pairs = width >= 4 and width % 2 == 0 and all(
        np.array_equal(data[:, 0], data[:, k]) for k in range(2, width, 2))
    if pairs:
        columns = [0] + list(range(1, width, 2))

    if header is not None:
        labels = [header[k] for k in columns]
    else:
        if names is None:
            raise ValueError(f"{path}: no header line and no names given")
        labels = ["time"] + [str(name).lower() for name in names]
    if names is not None:
        wanted = [str(name).lower() for name in names]
        if labels[1:] != wanted:
            raise ValueError(f"{path}: columns {labels[1:]} do not match {wanted}")
    if len(labels) != len(columns):
        raise ValueError(f"{path}: {len(columns) - 1} vectors for {len(labels) - 1} names")
    if len(set(labels)) != len(labels):
        raise ValueError(f"{path}: repeated column name in {labels}")

    # wrdata prints six significant digits, so two time points close to a
    # breakpoint can print alike; keep the later row of such a pair
    scale = data[:, 0]
    step = np.diff(scale)
    if np.any(step < 0):
        raise ValueError(f"{path}: scale column goes backwards")
    keep = np.append(step > 0, True)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: fewer than two distinct scale values")
    return {label: data[keep, k].copy() for label, k in zip(labels, columns)}


# loop figures

def _edges(name, values, minimum):
    return _time_vector(name, values, minimum)


def _ratio(n):
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError(f"divide ratio must be a positive integer, got {n!r}")
    return int(n)


def aligned_edges(dco_edges, ref_edges, n, cycles=32):
    """REF edges of the judged window and the DCO edges aligned to them.

    The window is the last `cycles` REF rising edges for which the run holds
    the aligned DCO edge. The first of them is aligned to the first DCO
    rising edge at or after it, and REF edge k of the window to DCO edge
    k * n after that one, so a slip of a DCO cycle shows as an error of a
    whole DCO period and is never hidden by picking the nearest edge.
    """
    dco = _edges("dco_edges", dco_edges, 2)
    ref = _edges("ref_edges", ref_edges, 2)
    n = _ratio(n)
    cycles = int(cycles)
    if cycles < 2:
        raise ValueError("cycles must be at least 2")
    for first in range(ref.size - cycles, -1, -1):
        start = np.searchsorted(dco, ref[first], side="left")
        last = start + (cycles - 1) * n
        if last < dco.size:
            window = ref[first:first + cycles]
            return window, dco[start:last + 1:n]
    raise ValueError(f"fewer than {cycles} REF edges with their aligned DCO edges "
                     f"({ref.size} REF and {dco.size} DCO edges)")


def lock_error_ps(dco_edges, ref_edges, n, cycles=32):
    """RMS output edge error against N reference periods, in ps.

    Edge times are in seconds. With r[k] the last `cycles` REF rising edges
    and a[k] the DCO rising edges aligned to them (see aligned_edges: every
    n-th DCO edge from the first one at or after r[0]), the offset
    d[k] = a[k] - r[k] is the output edge time minus the time it would have
    if every N DCO periods spanned exactly the measured reference period.
    The figure is the rms of d[k] - mean(d), so a fixed phase gives 0 while
    a drift (a frequency error), wander or a slipped cycle does not.
    """
    ref, aligned = aligned_edges(dco_edges, ref_edges, n, cycles)
    offset = aligned - ref
    return float(np.sqrt(np.mean((offset - offset.mean()) ** 2)) * 1e12)


def count_from_bits(bits):
    """Captured count C = 2R - D mod 64 from COUNT0..COUNT5 bits.

    bits has shape (samples, 6) with COUNT0 (the DIV2 state D) first and
    COUNT1..COUNT5 (the ripple value R, LSB first) after it, each 0 or 1.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != 6 or bits.shape[0] == 0:
        raise ValueError(f"count bits must have shape (samples, 6), got {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("count bits must be 0 or 1")
    bits = bits.astype(int)
    ripple = bits[:, 1:] @ (1 << np.arange(5))
    return (2 * ripple - bits[:, 0]) % 64


def code_from_bits(bits):
    """Unsigned code from bits of shape (samples, width), LSB first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] == 0 or bits.shape[1] == 0:
        raise ValueError(f"code bits must have shape (samples, width), got {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("code bits must be 0 or 1")
    return bits.astype(int) @ (1 << np.arange(bits.shape[1]))


def bits_from_voltages(volts, threshold=0.6):
    """Logic levels (0 or 1) of node voltages against a threshold."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0 or not np.all(np.isfinite(volts)):
        raise ValueError("node voltages are empty or not finite")
    return (volts > _scalar("threshold", threshold)).astype(int)


def count_error(counts, n):
    """Number of successive captured counts whose difference mod 64 is not n."""
    counts = _vector("counts", counts, 2)
    if np.any(counts != np.round(counts)) or counts.min() < 0 or counts.max() > 63:
        raise ValueError("counts must be integers from 0 to 63")
    n = _ratio(n)
    steps = np.diff(counts.astype(int)) % 64
    return int(np.count_nonzero(steps != n % 64))


def correction_sign(imposed_phase, fine_before, fine_after, fine_gain_sign=1):
    """1 where the loop filter's correction opposes an imposed phase error, else 0.

    imposed_phase is the phase error put on the loop at the start, in DCO
    cycles, positive when the DCO edges are late against REF (the DCO has
    to run faster to catch up). fine_before is the FINE code the run starts
    from, fine_after the FINE codes the loop applied later (their mean is
    taken, so a sigma-delta dither averages out). fine_gain_sign is +1 when
    a higher FINE code raises the DCO frequency and -1 when it lowers it.
    The correction opposes the error when the mean change of FINE, times
    fine_gain_sign, has the sign of imposed_phase. No change gives 0.
    """
    imposed_phase = _scalar("imposed_phase", imposed_phase)
    if imposed_phase == 0:
        raise ValueError("imposed phase error is zero, so no correction sign exists")
    if fine_gain_sign not in (1, -1):
        raise ValueError(f"fine_gain_sign must be +1 or -1, got {fine_gain_sign!r}")
    before = _scalar("fine_before", fine_before)
    after = _vector("fine_after", np.atleast_1d(fine_after))
    change = (after.mean() - before) * fine_gain_sign
    return int(change * imposed_phase > 0)


def spur_dbc(edge_times, f_ref):
    """Largest reference spur of an edge train, in dBc.

    The edges (rising output edges, in seconds) are cut to the longest span
    of whole reference periods from the first edge. Their time deviation
    from a straight line through edge number, scaled to carrier phase
    (2 pi times deviation over the mean period), is fitted by least squares
    together with the line and a cosine and sine at every k * f_ref from
    f_ref up to half the edge rate. A phase amplitude theta_k (radians)
    gives sidebands at 20 log10(theta_k / 2) dBc, and the largest over k
    is returned.
    """
    edges = _edges("edge_times", edge_times, 8)
    f_ref = _scalar("f_ref", f_ref)
    if f_ref <= 0:
        raise ValueError("f_ref must be positive")
    periods = int(np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-9)))
    if periods < 1:
        raise ValueError("edges span less than one reference period")
    # edges within whole reference periods, the closing edge left out
    stop = edges[0] + periods / f_ref
    edges = edges[edges < stop - 1e-15]
    index = np.arange(edges.size)
    slope, _ = np.polyfit(index, edges, 1)
    rate = 1 / slope
    harmonics = int(np.floor(rate / 2 / f_ref * (1 + 1e-9)))
    if harmonics < 1:
        raise ValueError("edge rate is below twice f_ref")
    if edges.size < 2 * harmonics + 2:
        raise ValueError("too few edges for the harmonics asked for")

    # at exactly half the edge rate the sine is not observable, so only the cosine is fitted
    time = edges - edges[0]
    columns = [np.ones_like(time), index.astype(float)]
    terms = []
    for k in range(1, harmonics + 1):
        angle = 2 * np.pi * k * f_ref * time
        columns.append(np.cos(angle))
        if abs(k * f_ref - rate / 2) > 1e-3 * f_ref:
            columns.append(np.sin(angle))
            terms.append(2)
        else:
            terms.append(1)
    solution = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)[0]
    amplitudes = []
    position = 2
    for count in terms:
        amplitudes.append(np.linalg.norm(solution[position:position + count]))
        position += count
    largest = max(amplitudes) * 2 * np.pi / slope
    if largest <= 0:
        return -400.0
    return float(20 * np.log10(largest / 2))


def power_mw(t, currents, volts, start=None, stop=None):
    """Average power delivered by supply sources over [start, stop], in mW.

    currents holds one waveform per supply as ngspice reports a voltage
    source's current, which is negative while the source delivers power.
    volts holds each supply's voltage, a number or a waveform. The power
    of supply j is -V_j * I_j, integrated by the trapezoid rule and divided
    by the window length. A supply whose average comes out negative would
    be absorbing power, which for these supplies means a current of the
    wrong sign convention, so ValueError is raised rather than letting it
    cancel another supply's power.
    """
    t = _time_vector("t", t)
    if len(currents) == 0 or len(currents) != len(volts):
        raise ValueError("give one voltage for every current, at least one")
    start = t[0] if start is None else _scalar("start", start)
    stop = t[-1] if stop is None else _scalar("stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("averaging window lies outside the waveform or is empty")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    total = 0.0
    for j, (current, volt) in enumerate(zip(currents, volts)):
        current = _vector(f"currents[{j}]", current, 2)
        if current.size != t.size:
            raise ValueError(f"currents[{j}] and t differ in length")
        if np.ndim(volt) == 0:
            voltage = np.full(t.size, _scalar(f"volts[{j}]", volt))
        else:
            voltage = _vector(f"volts[{j}]", volt, 2)
            if voltage.size != t.size:
                raise ValueError(f"volts[{j}] and t differ in length")
        power = np.interp(grid, t, -voltage * current)
        average = np.trapezoid(power, grid) / (stop - start)
        if average < 0:
            raise ValueError(f"supply {j} absorbs {-average * 1e3:.3g} mW; "
                             "its current must be the source current as ngspice reports it")
        total += average
    return float(total * 1e3)


# bench setup files

def read_settings(path, names):
    """Read `name = number` lines and return {name: float} for every name asked for.

    Blank lines and lines starting with * or # are skipped. A missing file,
    a line that is not `name = number`, a repeated name or a missing name
    raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line[0] in "*#":
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name:
            raise ValueError(f"{path}: line {number} is not name = number: {line!r}")
        if name in values:
            raise ValueError(f"{path}: {name} given twice")
        values[name] = _scalar(f"{path}: {name}", value.strip())
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}

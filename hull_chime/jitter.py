"""Jitter estimate of hull-chime from the ring's impulse sensitivity and device noise.

ngspice devices are silent in transient, so random jitter is never simulated here.
We measure the ring's phase shift per injected charge (ISF) with small kicks, take
device noise from .noise with the ring frozen at points of its cycle, and combine
them with Hajimiri's model and the loop's shaping. Every figure is an estimate.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hull_chime.measure import read_settings, read_wrdata, rising_edges
from hull_chime.spice import SpiceError, run_ngspice

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "jitter"

BAND_LOW_HZ = 1e4
BAND_HIGH_HZ = 5e7
REFERENCE_HZ = 1e8
LOCK_HZ = 3.2e9
REFERENCE_FLOOR_DBC = -150.0          # assumed, not measured

RING_PAIRS = [("xdco.p1", "xdco.n1"), ("xdco.p2", "xdco.n2"), ("outp", "outn")]

# Control nodes of the DCO's frequency path, with the DC current injected to
# measure the frequency's sensitivity to each. Names follow the DCO's netlist.
# Keep the order from the bias ports to the fine drive, because a device that the
# netlist walk reaches at two nodes at once is named after the earlier one.
CONTROL_NODES = [
    ("bias current", "ib_dco", 0.2e-6),
    ("swing reference", "vsw", 0.05e-6),
    ("unit current line", "xdco.ng", 0.2e-6),
    ("tail and fine DAC", "xdco.nd", 1e-6),
    ("fine share drive", "xdco.vg", 2e-6),
]

FREEZE_POINTS = 12

# TDC step (ps) and shortest PULSE (ps) of each corner, from the tdc and capture benches on
# the schematic, for runs outside the model bench
CORNER_INPUTS = {
    "tt": (5.19, 136),
    "slow": (6.70, 189),
    "fast": (4.86, 103),
}


class JitterError(RuntimeError):
    pass


# impulse sensitivity

def _finite(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def kick_shifts(edges, kicks, settle=3, window=4):
    """Edge shift caused by each kick and the kick's place in the cycle.

    edges are the ring's rising crossings and kicks the charge centroids, in
    seconds. For each kick a line with a common period and a slow quadratic
    drift is fitted to `window` edges before it and `window` edges starting
    `settle` edges after it; the step between the two gives the shift (s,
    positive when the edges come later). Returns (phase in cycles, shift,
    period) arrays.
    """
    edges = _finite("edges", edges, 2 * window + settle + 1)
    kicks = _finite("kicks", kicks, 1)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edges and kicks must be increasing")

    phases, shifts, periods = [], [], []
    settled = 0
    for number, kick in enumerate(kicks):
        following = kicks[number + 1] if number + 1 < kicks.size else np.inf
        first_after = int(np.searchsorted(edges, kick))
        before = np.arange(first_after - window, first_after)
        after = np.arange(first_after + settle, first_after + settle + window)
        if before[0] < 0 or after[-1] >= edges.size:
            raise ValueError(f"kick {number} at {kick:.4g} s lacks {window} edges on either side")
        if before[0] < settled or edges[after[-1]] >= following:
            raise ValueError(f"kick {number}: its fit windows reach an edge that another kick moved")
        index = np.concatenate([before, after]) - first_after
        step = np.concatenate([np.zeros(window), np.ones(window)])
        design = np.column_stack([np.ones(index.size), index, index ** 2, step])
        solution, *_ = np.linalg.lstsq(design, edges[np.concatenate([before, after])], rcond=None)
        period = solution[1]
        if not period > 0:
            raise ValueError(f"kick {number}: edges do not advance")
        phases.append(((kick - edges[first_after - 1]) / period) % 1.0)
        shifts.append(solution[3])
        periods.append(period)
        settled = first_after + settle
    return np.array(phases), np.array(shifts), np.array(periods)


@dataclass
class Isf:
    """Phase shift per charge against the place in the cycle, as a Fourier series."""

    phases: np.ndarray          # cycles, 0 to 1
    per_charge: np.ndarray      # rad per coulomb, positive when a charge advances the edges
    harmonics: int = 8
    coefficients: np.ndarray = field(init=False)

    def __post_init__(self):
        self.phases = _finite("phases", self.phases, 3)
        self.per_charge = _finite("per_charge", self.per_charge, 3)
        if self.phases.size != self.per_charge.size:
            raise ValueError("phases and per_charge differ in length")
        self.harmonics = min(self.harmonics, (self.phases.size - 1) // 2)
        self.coefficients, *_ = np.linalg.lstsq(self._basis(self.phases), self.per_charge, rcond=None)

    def _basis(self, phases):
        angle = 2 * np.pi * np.asarray(phases, dtype=float)[:, None]
        orders = np.arange(1, self.harmonics + 1)[None, :]
        return np.hstack([np.ones((angle.shape[0], 1)), np.cos(orders * angle), np.sin(orders * angle)])

    def __call__(self, phases):
        return self._basis(np.atleast_1d(phases)) @ self.coefficients

    def rms(self):
        grid = np.arange(720) / 720
        return float(np.sqrt(np.mean(self(grid) ** 2)))

    def mean(self):
        return float(self.coefficients[0])


def isf_from_kicks(edges, kicks, charge, settle=3, window=4, harmonics=8):
    """Isf from the edge times of one kick run and the charge of each kick (C)."""
    if not charge > 0:
        raise ValueError("charge must be positive")
    phases, shifts, periods = kick_shifts(edges, kicks, settle, window)
    per_charge = -2 * np.pi * shifts / periods / charge
    return Isf(phases, per_charge, harmonics), float(np.median(periods))


def charge_scale(t, vd, kicks, charge, period, width):
    """Charge that moves the differential node pair by its peak, from the kicks' own steps.

    The step of vd across each kick is taken against the same span one period
    earlier, so the waveform's own slope cancels. Gamma = per_charge * scale.
    """
    t = _finite("t", t, 3)
    vd = _finite("vd", vd, 3)
    kicks = _finite("kicks", kicks, 1)
    half = 0.5 * width + 2e-12
    steps = []
    for kick in kicks:
        now = np.interp([kick - half, kick + half], t, vd)
        earlier = np.interp([kick - half - period, kick + half - period], t, vd)
        steps.append((now[1] - now[0]) - (earlier[1] - earlier[0]))
    steps = np.array(steps)
    if np.median(steps) <= 0:
        raise ValueError("the kicks do not raise the differential voltage")
    quiet = (t > kicks[0] - 3 * period) & (t < kicks[0] - period)
    if not np.any(quiet):
        raise ValueError("no unperturbed cycle before the first kick")
    peak = 0.5 * (vd[quiet].max() - vd[quiet].min())
    return float(charge * peak / np.median(steps))


# phase noise by mechanism, single-sided S_phi in rad^2/Hz at the DCO

def ring_white(isf, phases, white, frequencies):
    """1/f^2 phase noise of a white current between a node pair, cyclostationary.

    white is the single-sided PSD (A^2/Hz) of the floating current at each of
    the given phases (cycles), so S_phi = <g^2 S> / (2 pi f)^2.
    """
    phases = _finite("phases", phases, 1)
    white = _finite("white", white, phases.size)
    if np.any(white < 0):
        raise ValueError("white noise must not be negative")
    grid = np.arange(360) / 360
    density = np.interp(grid, phases, white, period=1.0)
    weight = float(np.mean(isf(grid) ** 2 * density))
    f = np.asarray(frequencies, dtype=float)
    return weight / (2 * np.pi * f) ** 2


def ring_flicker(isf, phases, amplitude, frequencies):
    """1/f^3 phase noise of a flicker current whose signed root PSD at 1 Hz is given.

    amplitude(theta) = sign * sqrt(F) with S(theta, f) = F / f, so only the
    mean of g times the amplitude (Gamma_dc) converts it.
    """
    phases = _finite("phases", phases, 1)
    amplitude = _finite("amplitude", amplitude, phases.size)
    grid = np.arange(360) / 360
    signed = np.interp(grid, phases, amplitude, period=1.0)
    coupling = float(np.mean(isf(grid) * signed))
    f = np.asarray(frequencies, dtype=float)
    return coupling ** 2 / f / (2 * np.pi * f) ** 2


def control_path(sensitivity, voltage_psd, frequencies):
    """Phase noise of a control node's voltage noise (V^2/Hz) at sensitivity df/dV (Hz/V)."""
    f = np.asarray(frequencies, dtype=float)
    return sensitivity ** 2 * np.asarray(voltage_psd, dtype=float) / f ** 2


def sampled_time_error(sigma, f_dco, frequencies, f_ref=REFERENCE_HZ):
    """White time error of sigma seconds a reference cycle, as DCO phase."""
    if not sigma >= 0:
        raise ValueError("sigma must not be negative")
    return np.full(np.shape(frequencies), 2 * (2 * np.pi * f_dco * sigma) ** 2 / f_ref)


def quantisation_sigma(step):
    return step / math.sqrt(12)


def sampling_sigma(capacitance, current, temperature):
    """Time error of the kT/C noise on both top plates, pumped in opposite directions."""
    return math.sqrt(2 * BOLTZMANN * temperature * capacitance) / (2 * current)


def pump_white_sigma(white, pulse, current):
    """Time error of a white differential pump current (A^2/Hz) integrated over the pulse."""
    return math.sqrt(0.5 * white * pulse) / (2 * current)


def sigma_delta(fine_step, frequencies, f_ref=REFERENCE_HZ, levels=16):
    """Phase noise of a first-order sigma-delta dither of the fine code.

    The frequency error of each cycle is the step times the difference of two
    quantisation errors, so the phase error telescopes to step * T_ref * e[k]
    with e uniform over `levels` values, interpolated linearly between samples.
    """
    variance = (2 * np.pi * fine_step / f_ref) ** 2 * (1 - 1 / levels ** 2) / 12
    f = np.asarray(frequencies, dtype=float)
    return 2 * variance / f_ref * np.sinc(f / f_ref) ** 4


def reference(frequencies, ratio, floor_dbc=REFERENCE_FLOOR_DBC):
    return np.full(np.shape(frequencies), 2 * 10 ** (floor_dbc / 10) * ratio ** 2)


# integration and loop shaping

def offsets(points=2000):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def integrated_jitter(frequencies, s_phi, f_dco):
    """RMS jitter in seconds of single-sided S_phi over the given frequencies."""
    f = _finite("frequencies", frequencies, 2)
    s = _finite("s_phi", s_phi, f.size)
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must increase")
    if np.any(s < 0):
        raise ValueError("s_phi must not be negative")
    power = float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))
    return math.sqrt(power) / (2 * math.pi * f_dco)


@dataclass
class Source:
    name: str
    s_phi: np.ndarray           # open loop, at the offsets
    shaping: str                # "dco" for a high-pass, "input" for a low-pass


def shaped(source, loop, frequencies):
    if source.shaping == "dco":
        gain = np.abs(loop.dco_noise_transfer(frequencies)) ** 2
    elif source.shaping == "input":
        gain = np.abs(loop.closed_loop(frequencies)) ** 2
    else:
        raise ValueError(f"{source.name}: unknown shaping {source.shaping!r}")
    return source.s_phi * gain


def jitter_by_source(sources, loop, f_dco, frequencies):
    """Integrated jitter in ps of each source after the loop, and their RSS total."""
    if not sources:
        raise ValueError("no sources")
    result = {}
    for source in sources:
        if source.name in result:
            raise ValueError(f"source {source.name} given twice")
        result[source.name] = 1e12 * integrated_jitter(frequencies, shaped(source, loop, frequencies), f_dco)
    total = math.sqrt(sum(value ** 2 for value in result.values()))
    return total, result


def figure_name(name):
    return "jitter_" + re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") + "_ps"


def report(total, by_source, out=sys.stdout):
    print("jitter below is an estimate from the ring's ISF and device noise, 10 kHz to 50 MHz", file=out)
    print(f"jitter_ps = {total:.3f}", file=out)
    for name, value in by_source.items():
        print(f"{figure_name(name)} = {value:.3f}", file=out)


REPORT_LINE = re.compile(r"^(jitter(?:_[a-z0-9_]+)?_ps)\s*=\s*(\S+)$")
TABLE_FILE = "by_source.txt"


def read_report(text):
    """{figure: ps} of the lines that report() printed. A report without its total fails."""
    figures = {}
    for line in text.splitlines():
        match = REPORT_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable figure in {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{match.group(1)} = {value}")
        figures[match.group(1)] = value
    if "jitter_ps" not in figures:
        raise ValueError("no jitter_ps line, the estimate did not finish")
    if len(figures) < 2:
        raise ValueError("no jitter by source")
    return figures


def source_table(reports):
    """Jitter by source (rows) and corner (columns) in ps, as a plain text table."""
    if not reports:
        raise ValueError("no reports")
    names = []
    for figures in reports.values():
        names += [name for name in figures if name != "jitter_ps" and name not in names]
    names.append("jitter_ps")
    labels = {name: name[len("jitter_"):-len("_ps")].replace("_", " ") for name in names}
    labels["jitter_ps"] = "total (rss)"
    width = max(len(label) for label in labels.values())
    lines = ["jitter by source, 10 kHz to 50 MHz, ps rms (estimate)",
             f"{'source':<{width}}" + "".join(f"{corner:>9}" for corner in reports)]
    for name in names:
        cells = [f"{figures[name]:9.2f}" if name in figures else f"{'-':>9}" for figures in reports.values()]
        lines.append(f"{labels[name]:<{width}}" + "".join(cells))
    return "\n".join(lines) + "\n"


def write_source_table(folder, corners=tuple(CORNER_INPUTS)):
    """Table of the reports <corner>.log in folder, written to by_source.txt; a missing one fails."""
    folder = Path(folder)
    reports = {}
    for corner in corners:
        path = folder / f"{corner}.log"
        if not path.is_file():
            raise JitterError(f"{path}: no such file")
        try:
            reports[corner] = read_report(path.read_text())
        except ValueError as error:
            raise JitterError(f"{path}: {error}") from None
    text = source_table(reports)
    (folder / TABLE_FILE).write_text(text)
    return text


# ngspice runs

def fill(template, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z0-9_]+@", text)
    if leftover:
        raise JitterError(f"{template}: unfilled fields {sorted(set(leftover))}")
    return text


def read_raw(path):
    """Read an ASCII raw file into (names, array of points by vectors)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    head, marker, body = text.partition("Values:\n")
    if not marker:
        raise ValueError(f"{path}: no Values section (not an ASCII raw file)")
    names, points = [], None
    for line in head.splitlines():
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("\t"):
            fields = line.split("\t")
            if len(fields) >= 4:
                names.append(fields[2])
    if not names or points is None:
        raise ValueError(f"{path}: no variables or point count")
    numbers = np.array(body.split(), dtype=float)
    width = len(names) + 1
    if numbers.size != points * width:
        raise ValueError(f"{path}: {numbers.size} numbers, expected {points * width}")
    data = numbers.reshape(points, width)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN in the noise")
    return names, data


def device_noise(path):
    """Frequencies and {device path: output PSD} of one noise run, in squared units per Hz.

    ngspice lists each device's total and then its mechanisms under longer names,
    so a device's total is the name that no other name extends.
    """
    names, data = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no noise spectrum")
    contributions = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    listed = set(contributions)
    totals = [name for name in contributions
              if not any(char == "_" and name[:index] in listed for index, char in enumerate(name))]
    if not totals:
        raise ValueError(f"{path}: no device contributions (pts_per_summary missing)")
    frequency = data[:, names.index("frequency")]
    result = {}
    for name in totals:
        parts = name[len("onoise_"):].split(".")
        device = ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]
        result[device.lower()] = result.get(device.lower(), 0) + data[:, names.index(name)] ** 2
    total = data[:, names.index("onoise_spectrum")] ** 2
    if not np.allclose(sum(result.values()), total, rtol=1e-3, atol=0):
        raise ValueError(f"{path}: device contributions do not add up to the total")
    return frequency, result


def split_flicker(frequency, psd):
    """White level and flicker coefficient F of S(f) = W + F / f."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    high = (frequency >= 3e6) & (frequency <= 1e8)
    low = frequency <= 1e4
    if not np.any(high) or not np.any(low):
        raise ValueError("noise run must span 1 kHz to 100 MHz")
    white = float(np.median(psd[high]))
    flicker = float(np.median(np.maximum(psd[low] - white, 0) * frequency[low]))
    return white, flicker


# netlist

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _nodes(fields):
    plain = [field for field in fields[1:] if "=" not in field]
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def parse_subcircuits(text):
    subcircuits, current = {}, None
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            subcircuits[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes, model = _nodes(fields)
            subcircuits[current][1].append((keyword, nodes, model))
    return subcircuits


def flatten(top_text, subcircuits):
    """{device path: (nodes, model)} of every kit device one level below the top."""
    devices = {}
    for line in _logical_lines(top_text):
        fields = line.split()
        name = fields[0].lower()
        if not name.startswith("x"):
            continue
        nodes, model = _nodes(fields)
        if model not in subcircuits:
            continue
        ports, children = subcircuits[model]
        if len(ports) != len(nodes):
            raise JitterError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {model}")
        mapping = dict(zip(ports, nodes))
        for child, child_nodes, child_model in children:
            flat = [mapping.get(node, f"{name}.{node}") for node in child_nodes]
            devices[f"{name}.{child}"] = (flat, child_model)
    return devices


@dataclass
class RingDevice:
    stage_sides: dict           # stage index: +1 p side, -1 n side, 0 through the pair's emitters
    bases: dict                 # stage index: (p-side base node, n-side base node)


def ring_devices(devices):
    """Devices that touch a ring node or a ring pair's emitters, with how they touch them."""
    sides = {}
    for stage, (p, n) in enumerate(RING_PAIRS):
        sides[p] = (stage, 1)
        sides[n] = (stage, -1)
    # A switched load segment hangs from its ring node through an rppd, so the
    # switch's noise reaches that node alone and counts with it.
    for path, (nodes, model) in devices.items():
        if model.startswith("rppd") and len(nodes) >= 2:
            first, second = nodes[0], nodes[1]
            if first in sides and second not in sides and "." in second:
                sides[second] = sides[first]
            elif second in sides and first not in sides and "." in first:
                sides[first] = sides[second]
    emitters, bases = {}, {}
    for path, (nodes, model) in devices.items():
        if model.startswith("npn") and len(nodes) >= 3 and nodes[0] in sides:
            stage, side = sides[nodes[0]]
            emitters[nodes[2]] = stage
            bases.setdefault(stage, {})[side] = nodes[1]
    # A degenerated tail's source node carries the tail current too, so its
    # resistor counts with the pair's emitters.
    for path, (nodes, model) in devices.items():
        if "mos" in model and len(nodes) >= 3 and nodes[0] in emitters and nodes[2] not in SUPPLY_NODES:
            emitters.setdefault(nodes[2], emitters[nodes[0]])
    result = {}
    for path, (nodes, model) in devices.items():
        touched = {}
        for node in nodes:
            if node in sides:
                stage, side = sides[node]
                touched.setdefault(stage, side)
            elif node in emitters:
                touched.setdefault(emitters[node], 0)
        if touched:
            result[path] = RingDevice(touched, {stage: (pair.get(1), pair.get(-1))
                                                for stage, pair in bases.items()})
    return result


def flicker_sign(device, stage, voltages):
    """Sign of a device's current into stage's pair: fixed by its side, or by the pair's state."""
    side = device.stage_sides.get(stage, 1)
    if side:
        return side
    base_p, base_n = device.bases.get(stage, (None, None))
    if base_p not in voltages or base_n not in voltages:
        return 1
    return -1 if voltages[base_p] > voltages[base_n] else 1


# one corner

KICK_CURRENT = 100e-6
KICK_WIDTH = 4e-12
KICK_EDGE = 2e-12
RING_NODES = ["xdco.p1", "xdco.n1", "xdco.p2", "xdco.n2", "outp", "outn"]
RING_EMITTERS = ["xdco.t1", "xdco.t2", "xdco.t3"]


def code_lines(band, fine):
    lines = []
    for bit in range(5):
        lines.append(f"let level = v(vdd) * {(band >> bit) & 1}")
        lines.append(f"alter vb{bit} dc = $&level")
    for bit in range(8):
        lines.append(f"let level = v(vdd) * {(fine >> bit) & 1}")
        lines.append(f"alter vf{bit} dc = $&level")
    return "op\n" + "\n".join(lines)


def temperature_kelvin(header):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise JitterError(f"{header}: no .temp line")
    return float(match.group(1)) + 273.15


@dataclass
class RingRun:
    isf: list                   # Isf of each stage pair
    scale: list                 # charge that moves each pair by its peak (C)
    period: float
    points: np.ndarray          # freeze phases, cycles
    voltages: list              # {ring node: V} at each freeze point


def measure_isf(folder):
    setup = read_settings(Path(folder) / "isf_setup.txt",
                          ["kick_current_a", "kick_width_s", "kick_edge_s", "kick_delay_s",
                           "kick_interval_s"])
    charge = setup["kick_current_a"] * (setup["kick_width_s"] + setup["kick_edge_s"])
    centre_offset = setup["kick_edge_s"] + 0.5 * setup["kick_width_s"]
    columns = [f"v({node})" for node in RING_NODES]
    isfs, scales, periods, reference = [], [], [], None
    for stage in range(3):
        data = read_wrdata(Path(folder) / f"isf_stage{stage + 1}.txt", columns)
        t = data["time"]
        edges = rising_edges(t, data["v(outp)"] - data["v(outn)"], 0.0)
        last = t[-1] - 9 * setup["kick_interval_s"] / 8.025
        kicks = setup["kick_delay_s"] + centre_offset + setup["kick_interval_s"] * np.arange(64)
        kicks = kicks[kicks < last]
        isf, period = isf_from_kicks(edges, kicks, charge)
        p, n = RING_PAIRS[stage]
        scale = charge_scale(t, data[f"v({p})"] - data[f"v({n})"], kicks, charge, period,
                             setup["kick_width_s"] + setup["kick_edge_s"])
        isfs.append(isf)
        scales.append(scale)
        periods.append(period)
        if reference is None:
            reference = (t, data, edges)

    t, data, edges = reference
    points, voltages = freeze_voltages(t, data, edges[edges < setup["kick_delay_s"]])
    return RingRun(isfs, scales, float(np.median(periods)), points, voltages)


def freeze_voltages(t, data, edges, points=FREEZE_POINTS):
    """Ring node voltages at evenly spaced points of the last whole cycle before the given edges end."""
    if len(edges) < 2:
        raise JitterError("no whole cycle to freeze the ring at")
    start, stop = edges[-2], edges[-1]
    phases = np.arange(points) / points
    voltages = []
    for phase in phases:
        when = start + phase * (stop - start)
        voltages.append({node: float(np.interp(when, t, data[f"v({node})"])) for node in RING_NODES})
    return phases, voltages


def run_ring_noise(folder, header, netlist, band, fine, points):
    controls = []
    for number, (_, node, _) in enumerate(CONTROL_NODES):
        controls += [f"noise v({node}) vref dec 5 1k 1g 1", "setplot previous",
                     f"write @NAME@_c{number}.raw"]
    controls += ["noise v(ring_sum) vref dec 5 1k 1g 1", "setplot previous", "write @NAME@_s.raw"]
    for point, voltages in enumerate(points):
        name = f"ring_noise_{point:02d}"
        values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CODES": code_lines(band, fine),
                  "CONTROL_NOISE": "\n".join(controls).replace("@NAME@", name), "NAME": name}
        values.update({f"V_{node.split('.')[-1].upper()}": f"{voltages[node]:.6f}" for node in RING_NODES})
        run_ngspice(folder, name, fill("ring_noise.sp", values), ring_noise_outputs(name))


def ring_noise_outputs(name):
    outputs = [f"{name}_d{stage}.raw" for stage in (1, 2, 3)]
    return outputs + [f"{name}_c{number}.raw" for number in range(len(CONTROL_NODES))] + [f"{name}_s.raw"]


def read_ring_noise(folder, points=FREEZE_POINTS):
    """Device noise of every freeze point: the three pairs, each control node, then nd + vg."""
    return [[device_noise(Path(folder) / output) for output in ring_noise_outputs(f"ring_noise_{point:02d}")]
            for point in range(points)]


def run_sensitivity(folder, header, netlist, band, fine):
    injections, runs = [], []
    for number, (_, node, current) in enumerate(CONTROL_NODES):
        injections.append(f"iinj{number} 0 {node} dc 0")
        for sign, label in ((1, "up"), (-1, "down")):
            runs += [f"alter iinj{number} dc = {sign * current:g}",
                     "op",
                     f"print v({node}) > sensitivity_c{number}_{label}.txt",
                     "tran 3p 20n 14n 3p",
                     "meas tran tfirst when v(outp)=v(outn) rise=1",
                     "meas tran tlast when v(outp)=v(outn) rise=17",
                     f"print tfirst tlast > sensitivity_c{number}_{label}_edges.txt"]
        runs.append(f"alter iinj{number} dc = 0")
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CODES": code_lines(band, fine),
              "INJECTIONS": "\n".join(injections), "RUNS": "\n".join(runs)}
    outputs = [f"sensitivity_c{number}_{label}{suffix}.txt" for number in range(len(CONTROL_NODES))
               for label in ("up", "down") for suffix in ("", "_edges")]
    run_ngspice(folder, "sensitivity", fill("sensitivity.sp", values), outputs)
    sensitivities = []
    for number, (_, node, _) in enumerate(CONTROL_NODES):
        voltage, frequency = {}, {}
        for label in ("up", "down"):
            voltage[label] = read_print(Path(folder) / f"sensitivity_c{number}_{label}.txt")[f"v({node})"]
            edges = read_print(Path(folder) / f"sensitivity_c{number}_{label}_edges.txt")
            frequency[label] = 16 / (edges["tlast"] - edges["tfirst"])
        change = voltage["up"] - voltage["down"]
        if change == 0:
            raise JitterError(f"{node}: the injected current moved nothing")
        sensitivities.append((frequency["up"] - frequency["down"]) / change)
    return sensitivities


def read_print(path):
    """{vector: value} of an ngspice print of scalars, one `name = value` a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: not a number: {line!r}") from None
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def run_pump_noise(folder, header, netlist):
    values = {"HEADER": header, "NETLIST": netlist}
    run_ngspice(folder, "pump_noise", fill("pump_noise.sp", values), ["pump_noise.raw", "pump_setup.txt"])
    return read_pump_noise(folder)


def read_pump_noise(folder):
    """Pump current (A), plate capacitance (F), frequencies and the pump's output noise."""
    setup = read_settings(Path(folder) / "pump_setup.txt",
                          ["pump_current_p_a", "pump_current_n_a", "plate_capacitance_f"])
    current = 0.5 * (setup["pump_current_p_a"] - setup["pump_current_n_a"])
    if not current > 0:
        raise JitterError(f"pump current {current} A: the pump does not pump")
    frequency, devices = device_noise(Path(folder) / "pump_noise.raw")
    return current, abs(setup["plate_capacitance_f"]), frequency, sum(devices.values())


# Supplies end a walk through the netlist.
SUPPLY_NODES = {"0", "vdd", "vcml", "vcml_dco"}


def _terminals(nodes, model):
    """(channel terminals, control terminals) of a kit device."""
    model = model.lower()
    if model.startswith("sg13_") and len(nodes) >= 4:
        return [nodes[0], nodes[2]], [nodes[1]]
    if model.startswith("npn") and len(nodes) >= 3:
        return [nodes[0], nodes[2]], [nodes[1]]
    if model.startswith(("rppd", "rsil", "rhigh")) and len(nodes) >= 2:
        return list(nodes[:2]), []
    return [], []


def entry_nodes(devices, control_nodes, stops=(), supplies=SUPPLY_NODES):
    """{device path: index into control_nodes} of the node where each device's current enters.

    We follow a device's current from its drain and source through the
    channels it can flow in, and where it becomes a gate voltage on to the
    channels that gate drives, one step at a time, and stop at the first
    control node. Ties go to the earlier node in control_nodes. A walk that
    reaches a node in stops (the ring) or nothing leaves the device out.
    """
    index = {node.lower(): number for number, node in enumerate(control_nodes)}
    stops = {node.lower() for node in stops}
    neighbours = {}
    terminals = {}
    for path, (nodes, model) in devices.items():
        channel, controls = _terminals([node.lower() for node in nodes], model)
        channel = [node for node in channel if node not in supplies]
        terminals[path] = channel
        for node in channel:
            neighbours.setdefault(node, set()).update(channel)
        for node in controls:
            if node not in supplies:
                neighbours.setdefault(node, set()).update(channel)
    result = {}
    for path, start in terminals.items():
        frontier, seen = set(start), set(start)
        while frontier:
            found = [index[node] for node in frontier if node in index]
            if found:
                result[path] = min(found)
                break
            following = set()
            for node in frontier - stops:
                following |= neighbours.get(node, set())
            frontier = following - seen
            seen |= following
    return result


def assign_devices(candidates, entries):
    """{device: control node index} from the netlist, and the devices that reach none.

    candidates maps each device to its phase noise through every control node.
    A device that the netlist walk does not place is counted at the node where
    it gives the most, so that nothing is dropped.
    """
    assigned, unplaced = {}, []
    for path, phis in candidates.items():
        if path in entries:
            assigned[path] = entries[path]
        else:
            totals = [float(np.sum(phi)) for phi in phis]
            assigned[path] = int(np.argmax(totals))
            unplaced.append(path)
    return assigned, unplaced


def ring_frequency_noise(slopes, nd, vg, both):
    """Frequency noise (Hz^2/Hz) of one device from its noise at nd, at vg and at their sum (V^2/Hz).

    The two reach the ring together, so their cross-spectrum counts:
    Re(S_nd,vg) = (S_sum - S_nd - S_vg) / 2.
    """
    slope_nd, slope_vg = slopes
    nd, vg, both = (np.asarray(value, dtype=float) for value in (nd, vg, both))
    cross = 0.5 * (both - nd - vg)
    return np.maximum(slope_nd ** 2 * nd + slope_vg ** 2 * vg + 2 * slope_nd * slope_vg * cross, 0.0)


def _on_offsets(frequency, psd, f):
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


@dataclass
class CornerEstimate:
    f_dco: float
    band: int
    fine: int
    fine_step: float
    sources: list
    details: dict


def run_isf(folder, header, netlist):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    outputs = [f"isf_stage{stage}.txt" for stage in (1, 2, 3)] + ["isf_setup.txt"]
    run_ngspice(folder, "isf", fill("isf.sp", values), outputs)


def estimate_corner(folder, header, netlist, tdc_step, shortest_pulse, frequencies=None):
    """Run the jitter decks at one corner and return the open-loop sources."""
    run_isf(folder, header, netlist)
    return estimate_after_isf(folder, header, netlist, tdc_step, shortest_pulse, frequencies)


def estimate_after_isf(folder, header, netlist, tdc_step, shortest_pulse, frequencies=None):
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    setup = read_settings(folder / "isf_setup.txt", ["band", "fine", "fine_low", "fine_high",
                                                     "frequency_low_hz", "frequency_high_hz"])
    band, fine = int(setup["band"]), int(setup["fine"])
    fine_step = abs(setup["frequency_high_hz"] - setup["frequency_low_hz"]) / (
        setup["fine_high"] - setup["fine_low"])
    ring = measure_isf(folder)
    f_dco = 1 / ring.period
    if abs(f_dco / LOCK_HZ - 1) > 0.05:
        raise JitterError(f"the lock code search ended at {f_dco / 1e9:.3f} GHz (band {band}, fine {fine})")

    run_ring_noise(folder, header, netlist, band, fine, ring.voltages)
    spectra = read_ring_noise(folder, len(ring.voltages))
    sensitivities = run_sensitivity(folder, header, netlist, band, fine)
    pump = run_pump_noise(folder, header, netlist)
    nodes = [node for _, node, _ in CONTROL_NODES]
    slopes = [sensitivities[nodes.index(node)] for node in RING_CONTROLS]
    return combine(ring, spectra, sensitivities, pump, Path(netlist).read_text(), header, band, fine,
                   fine_step, tdc_step, shortest_pulse, slopes, frequencies)


def combine(ring, spectra, sensitivities, pump, netlist_text, header, band, fine, fine_step, tdc_step,
            shortest_pulse, ring_slopes, frequencies=None):
    """Open-loop phase noise by source from the measured ring, noise runs and sensitivities.

    ring_slopes holds df/dV of the ring at nd and vg, through which every
    other device reaches it.
    """
    f = offsets() if frequencies is None else np.asarray(frequencies, dtype=float)
    f_dco = 1 / ring.period
    devices = flatten((DECKS / "dco_setup.inc").read_text(), parse_subcircuits(netlist_text))
    local = ring_devices(devices)

    # ring devices through the ISF
    ring_phi = np.zeros(f.size)
    by_device = {}
    for path, device in local.items():
        phi = np.zeros(f.size)
        for stage in range(3):
            white, amplitude = [], []
            for point, voltages in enumerate(ring.voltages):
                frequency, noise = spectra[point][stage]
                level, flicker = split_flicker(frequency, noise.get(path, np.zeros(frequency.size)))
                white.append(level / 4)
                amplitude.append(flicker_sign(device, stage, voltages) * math.sqrt(flicker / 4))
            phi += ring_white(ring.isf[stage], ring.points, white, f)
            phi += ring_flicker(ring.isf[stage], ring.points, amplitude, f)
        by_device[path] = phi
        ring_phi += phi

    # everything else through nd and vg, named by the control node where its current enters
    everything = set()
    for point in spectra:
        for _, noise in point[3:]:
            everything.update(noise)
    nodes = [node for _, node, _ in CONTROL_NODES]
    candidates, through_ring = {}, {}
    for path in sorted(everything - set(local)):
        mean = []
        for output in range(3, 4 + len(CONTROL_NODES)):
            frequency = spectra[0][output][0]
            mean.append(np.mean([point[output][1].get(path, np.zeros(frequency.size)) for point in spectra],
                                axis=0))
        candidates[path] = [control_path(sensitivity, _on_offsets(frequency, psd, f), f)
                            for sensitivity, psd in zip(sensitivities, mean)]
        nd, vg = (mean[nodes.index(node)] for node in RING_CONTROLS)
        frequency_psd = ring_frequency_noise(ring_slopes, nd, vg, mean[-1])
        through_ring[path] = _on_offsets(frequency, frequency_psd, f) / f ** 2
    entries = entry_nodes({path: devices[path] for path in candidates if path in devices}, nodes,
                          stops=RING_NODES + RING_EMITTERS)
    assigned, unplaced = assign_devices(candidates, entries)
    control_phi = [np.zeros(f.size) for _ in CONTROL_NODES]
    for path, entry in assigned.items():
        control_phi[entry] += through_ring[path]
        by_device[path] = through_ring[path]

    # TDC
    current, plate, frequency, pump_psd = pump
    pulse = shortest_pulse + 0.5 / f_dco
    level, flicker = split_flicker(frequency, pump_psd)
    sigma_thermal = math.hypot(pump_white_sigma(level, pulse, current),
                               sampling_sigma(plate, current, temperature_kelvin(header)))
    tdc_thermal = sampled_time_error(sigma_thermal, f_dco, f)
    tdc_thermal = tdc_thermal + (2 * np.pi * f_dco * pulse / (2 * current)) ** 2 * flicker / f
    ratio = round(f_dco / REFERENCE_HZ)

    sources = [Source("DCO ring", ring_phi, "dco")]
    sources += [Source(f"DCO {name}", phi, "dco") for (name, _, _), phi in zip(CONTROL_NODES, control_phi)]
    sources += [
        Source("DCO fine step", sigma_delta(fine_step, f), "dco"),
        Source("TDC quantisation", sampled_time_error(quantisation_sigma(tdc_step), f_dco, f), "input"),
        Source("TDC pump and sampling", tdc_thermal, "input"),
        Source("reference", reference(f, ratio), "input"),
    ]
    details = {
        "gamma_rms": [isf.rms() * scale for isf, scale in zip(ring.isf, ring.scale)],
        "gamma_dc": [isf.mean() * scale for isf, scale in zip(ring.isf, ring.scale)],
        "sensitivity_hz_per_v": {node: value for (_, node, _), value in zip(CONTROL_NODES, sensitivities)},
        "pump_current_a": current,
        "plate_capacitance_f": plate,
        "pump_sigma_s": sigma_thermal,
        "pulse_s": pulse,
        "by_device": by_device,
        "entry": {path: CONTROL_NODES[entry][1] for path, entry in assigned.items()},
        "unplaced": unplaced,
        "ratio": ratio,
    }
    return CornerEstimate(f_dco, band, fine, fine_step, sources, details)


# cut estimate at the model bench's lock code

CUT_KICKS = 20                  # on each of the two pairs
CUT_INTERVAL_PERIODS = 8.025    # the pairs take turns, so a pair steps 1/20 of a cycle a kick
CUT_SETTLE_EDGES = 3
CUT_WINDOW_EDGES = 4
CUT_HARMONICS = 8
KICK_START = 20e-9

# The ring answers to the control nodes only through nd and vg. We step those two in one
# transient and reach the others through DC transfers onto them, because VSW (25 ns) settles
# too slowly to step every node in turn. Each window still waits
# 20 ns, four thermal time constants of the ring's HBTs (about 5 ns), which a step moves too.
RING_CONTROLS = ["xdco.nd", "xdco.vg"]
SENSITIVITY_START = 20e-9
SENSITIVITY_SETTLE = 20e-9
SENSITIVITY_MEASURE = 5e-9
SENSITIVITY_RAMP = 0.1e-9

# one folder a job, because each run copies the kit's .spiceinit beside its deck
KICK_FOLDER = "jitter_kicks"
NOISE_FOLDER = "jitter_noise"
SENSITIVITY_FOLDER = "jitter_sensitivity"
PUMP_FOLDER = "jitter_pump"
KICK_SETTINGS = ["band", "fine", "kicks", "kick_current_a", "kick_width_s", "kick_edge_s", "kick_delay_s",
                 "kick_interval_s"]


def kick_schedule(kicks, interval, delay=KICK_START):
    """Charge centre of every kick and the stage pair it hits (0 inner, 2 output), in time order."""
    if kicks < 1 or not interval > 0:
        raise ValueError("need at least one kick a pair and a positive interval")
    count = 2 * int(kicks)
    times = delay + KICK_EDGE + 0.5 * KICK_WIDTH + interval * np.arange(count)
    stages = np.where(np.arange(count) % 2 == 0, 0, 2)
    return times, stages


def kick_values(header, netlist, band, fine, name, current, kicks, interval, start):
    stop = KICK_START + 2 * kicks * interval
    return {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CODES": code_lines(band, fine),
            "KICK_A": f"{current:g}", "EDGE": f"{KICK_EDGE:g}", "WIDTH": f"{KICK_WIDTH:g}",
            "DELAY_1": f"{KICK_START:.6g}", "DELAY_3": f"{KICK_START + interval:.6g}",
            "REPEAT": f"{2 * interval:.6g}", "STOP": f"{stop:.6g}", "START": f"{start:.6g}", "NAME": name}


def run_kicks(folder, header, netlist, band, fine, name="kicks", kicks=CUT_KICKS,
              interval_periods=CUT_INTERVAL_PERIODS, frequency=LOCK_HZ):
    """One transient that kicks the inner pair 1 and the output pair in turn."""
    folder = Path(folder)
    interval = interval_periods / frequency
    values = kick_values(header, netlist, band, fine, name, KICK_CURRENT, kicks, interval, KICK_START - 5e-9)
    run_ngspice(folder, name, fill("kicks.sp", values), [f"{name}.txt"])
    settings = {"band": band, "fine": fine, "kicks": kicks, "kick_current_a": KICK_CURRENT,
                "kick_width_s": KICK_WIDTH, "kick_edge_s": KICK_EDGE, "kick_delay_s": KICK_START,
                "kick_interval_s": interval}
    text = "".join(f"{key} = {value:.9g}\n" for key, value in settings.items())
    (folder / f"{name}_setup.txt").write_text(text)


class ShiftedIsf:
    """A measured Isf read a fixed part of a cycle later, for a stage drawn like the measured one."""

    def __init__(self, isf, delay):
        self.isf = isf
        self.delay = float(delay)

    def __call__(self, phases):
        return self.isf(np.asarray(phases, dtype=float) - self.delay)

    def rms(self):
        return self.isf.rms()

    def mean(self):
        return self.isf.mean()


def stage_delay(t, first, second, before, cycles=4):
    """Delay from the rising crossing of one pair's differential voltage to the next pair's, in cycles.

    It is the median over the last `cycles` whole cycles before the time `before`.
    """
    early = rising_edges(t, first, 0.0)
    late = rising_edges(t, second, 0.0)
    early = early[early < before]
    if early.size < cycles + 1:
        raise ValueError(f"fewer than {cycles + 1} crossings before {before * 1e9:.1f} ns")
    period = float(np.median(np.diff(early[-cycles - 1:])))
    delays = []
    for edge in early[-cycles - 1:-1]:
        following = late[late > edge]
        if following.size == 0:
            raise ValueError("no crossing of the second pair after the first")
        delays.append((following[0] - edge) / period)
    return float(np.median(delays)) % 1.0


def measure_kicks(folder, name="kicks", settle=CUT_SETTLE_EDGES, window=CUT_WINDOW_EDGES,
                  harmonics=CUT_HARMONICS):
    """Isf and charge scale of pairs 1, 2 and 3 from one run, and the period.

    Pair 2 takes pair 1's Isf, shifted by the delay from pair 1 to pair 2,
    because the noise of each pair is taken at the same points of the cycle
    and must meet its own stage's sensitivity.
    """
    folder = Path(folder)
    setup = read_settings(folder / f"{name}_setup.txt", KICK_SETTINGS)
    data = read_wrdata(folder / f"{name}.txt", [f"v({node})" for node in RING_NODES])
    t = data["time"]
    edges = rising_edges(t, data["v(outp)"] - data["v(outn)"], 0.0)
    times, stages = kick_schedule(int(setup["kicks"]), setup["kick_interval_s"], setup["kick_delay_s"])
    charge = setup["kick_current_a"] * (setup["kick_width_s"] + setup["kick_edge_s"])
    isfs, period = isf_by_pair(edges, times, stages, charge, settle, window, harmonics)
    scales = {}
    for stage in isfs:
        hit = stages == stage
        p, n = RING_PAIRS[stage]
        scales[stage] = charge_scale(t, data[f"v({p})"] - data[f"v({n})"], times[hit], charge, period,
                                     setup["kick_width_s"] + setup["kick_edge_s"])
    (p1, n1), (p2, n2) = RING_PAIRS[0], RING_PAIRS[1]
    delay = stage_delay(t, data[f"v({p1})"] - data[f"v({n1})"], data[f"v({p2})"] - data[f"v({n2})"],
                        setup["kick_delay_s"])
    return [isfs[0], ShiftedIsf(isfs[0], delay), isfs[2]], [scales[0], scales[0], scales[2]], period, setup


def isf_by_pair(edges, times, stages, charge, settle=CUT_SETTLE_EDGES, window=CUT_WINDOW_EDGES,
                harmonics=CUT_HARMONICS):
    """{stage: Isf} from one run whose kicks hit different pairs, and the median period."""
    if not charge > 0:
        raise ValueError("charge must be positive")
    stages = np.asarray(stages)
    if stages.size != np.size(times):
        raise ValueError("one stage a kick is needed")
    phases, shifts, periods = kick_shifts(edges, times, settle, window)
    per_charge = -2 * np.pi * shifts / periods / charge
    isfs = {int(stage): Isf(phases[stages == stage], per_charge[stages == stage], harmonics)
            for stage in np.unique(stages)}
    return isfs, float(np.median(periods))


def run_cycle(folder, header, netlist, band, fine, name="cycle"):
    """The ring at the code without kicks, long enough to settle, for the freeze points."""
    values = kick_values(header, netlist, band, fine, name, 0.0, 1, 1 / LOCK_HZ, KICK_START - 1e-9)
    values["STOP"] = f"{KICK_START + 1e-9:.6g}"
    run_ngspice(folder, name, fill("kicks.sp", values), [f"{name}.txt"])


def read_cycle(folder, name="cycle"):
    data = read_wrdata(Path(folder) / f"{name}.txt", [f"v({node})" for node in RING_NODES])
    edges = rising_edges(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)
    return freeze_voltages(data["time"], data, edges)


def sensitivity_schedule(count, start=SENSITIVITY_START, settle=SENSITIVITY_SETTLE,
                         measure=SENSITIVITY_MEASURE):
    """Begin and end of every segment: node k is driven up in segment 2k and down in 2k + 1.

    The first segment holds its current from the operating point on, so it
    needs only the ring's start-up before its window.
    """
    ends = start + measure + np.arange(2 * count) * (settle + measure)
    begins = np.r_[0.0, ends[:-1]]
    return begins, ends


def injection_lines(nodes, currents, begins, ramp=SENSITIVITY_RAMP, prefix="istep"):
    """PWL current sources into each node for the segments from sensitivity_schedule."""
    lines = []
    for number, (node, current) in enumerate(zip(nodes, currents)):
        up, down = begins[2 * number], begins[2 * number + 1]
        points = [(0.0, current)] if up == 0 else [(0.0, 0.0), (up, 0.0), (up + ramp, current)]
        points += [(down, current), (down + ramp, -current)]
        if 2 * number + 2 < len(begins):
            after = begins[2 * number + 2]
            points += [(after, -current), (after + ramp, 0.0)]
        text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        lines.append(f"{prefix}{number} 0 {node} pwl({text})")
    return "\n".join(lines)


def operating_point_runs():
    """Control lines that move each control node up and down and print where the ring's nodes go."""
    lines = []
    watched = " ".join(f"v({node})" for node in RING_CONTROLS)
    for number, (_, node, current) in enumerate(CONTROL_NODES):
        for sign, label in ((1, "up"), (-1, "down")):
            lines += [f"alter iop{number} dc = {sign * current:g}", "op",
                      f"print v({node}) {watched} > sensitivity_op{number}_{label}.txt"]
        lines.append(f"alter iop{number} dc = 0")
    return "\n".join(lines)


def run_stepped_sensitivity(folder, header, netlist, band, fine):
    currents = {node: current for _, node, current in CONTROL_NODES}
    begins, ends = sensitivity_schedule(len(RING_CONTROLS))
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "CODES": code_lines(band, fine),
              "OP_INJECTIONS": "\n".join(f"iop{number} 0 {node} dc 0"
                                         for number, (_, node, _) in enumerate(CONTROL_NODES)),
              "STEP_INJECTIONS": injection_lines(RING_CONTROLS, [currents[node] for node in RING_CONTROLS],
                                                 begins),
              "OP_RUNS": operating_point_runs(), "STOP": f"{ends[-1]:.6g}",
              "START": f"{SENSITIVITY_START - 1e-9:.6g}",
              "NODES": " ".join(f"v({node})" for node in RING_CONTROLS)}
    outputs = ["sensitivity_steps.txt"] + [f"sensitivity_op{number}_{label}.txt"
                                           for number in range(len(CONTROL_NODES)) for label in ("up", "down")]
    run_ngspice(folder, "sensitivity_steps", fill("sensitivity_steps.sp", values), outputs)


def _window_frequency(edges, start, stop, minimum=8):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < minimum:
        raise ValueError(f"{inside.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                         f"need {minimum}")
    return (inside.size - 1) / (inside[-1] - inside[0]), inside[0], inside[-1]


def _mean_between(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.r_[start, t[inside], stop]
    values = np.r_[np.interp(start, t, v), v[inside], np.interp(stop, t, v)]
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def ring_sensitivities(t, vd, voltages, ends, measure=SENSITIVITY_MEASURE):
    """df/dV of the ring to each of its control nodes, and how far the windows were from settled.

    voltages holds one waveform a node, and node k is stepped up in segment 2k
    and down in 2k + 1. Each segment is measured over its last `measure`
    seconds: the frequency from the rising crossings of vd and each node's
    voltage as its mean over the same whole cycles. The up-down differences of
    every node's pair of windows give one equation each, so a node that
    follows another's step is read where it is and a slow common drift
    cancels. The drift figure is the largest change of frequency between the
    two halves of a window, as a fraction of that node's step.
    """
    t = _finite("t", t, 3)
    vd = _finite("vd", vd, t.size)
    ends = _finite("ends", ends, 2)
    if ends.size != 2 * len(voltages):
        raise ValueError(f"{ends.size} segments for {len(voltages)} nodes")
    voltages = [_finite(f"node {number}", v, t.size) for number, v in enumerate(voltages)]
    edges = rising_edges(t, vd, 0.0)
    frequency, levels, halves = [], [], []
    for end in ends:
        found, first, last = _window_frequency(edges, end - measure, end)
        frequency.append(found)
        levels.append([_mean_between(t, v, first, last) for v in voltages])
        middle = 0.5 * (first + last)
        halves.append(_window_frequency(edges, first, middle, 4)[0]
                      - _window_frequency(edges, middle, last, 4)[0])
    frequency, levels, halves = np.array(frequency), np.array(levels), np.abs(halves)
    steps = frequency[0::2] - frequency[1::2]
    changes = levels[0::2] - levels[1::2]
    if np.any(np.abs(np.diag(changes)) < 1e-7) or np.linalg.cond(changes) > 1e6:
        raise ValueError("the steps did not move every node on its own")
    slopes = np.linalg.solve(changes, steps)
    drift = max(max(halves[2 * number], halves[2 * number + 1]) / abs(step) if step else math.inf
                for number, step in enumerate(steps))
    return list(slopes), drift


def dc_transfers(values):
    """DC transfer from each control node onto each ring control node.

    values[k] is a pair of {vector: volts} from the operating points with the
    node pushed up and down. Returns one row a control node.
    """
    rows = []
    for number, (up, down) in enumerate(values):
        node = CONTROL_NODES[number][1]
        change = up[f"v({node})"] - down[f"v({node})"]
        if abs(change) < 1e-7:
            raise ValueError(f"{node}: the injected current moved nothing")
        rows.append([(up[f"v({target})"] - down[f"v({target})"]) / change for target in RING_CONTROLS])
    return np.array(rows)


def read_stepped_sensitivity(folder):
    """df/dV at every control node, the stepped windows' drift, the DC transfers and the ring's slopes."""
    folder = Path(folder)
    columns = ["v(outp)", "v(outn)"] + [f"v({node})" for node in RING_CONTROLS]
    data = read_wrdata(folder / "sensitivity_steps.txt", columns)
    _, ends = sensitivity_schedule(len(RING_CONTROLS))
    slopes, drift = ring_sensitivities(data["time"], data["v(outp)"] - data["v(outn)"],
                                          [data[f"v({node})"] for node in RING_CONTROLS], ends)
    values = []
    for number in range(len(CONTROL_NODES)):
        pair = []
        for label in ("up", "down"):
            printed = read_print(folder / f"sensitivity_op{number}_{label}.txt")
            wanted = [CONTROL_NODES[number][1]] + RING_CONTROLS
            missing = [node for node in wanted if f"v({node})" not in printed]
            if missing:
                raise ValueError(f"sensitivity_op{number}_{label}.txt: no v({missing[0]})")
            pair.append(printed)
        values.append(pair)
    transfers = dc_transfers(values)
    return list(transfers @ np.array(slopes)), drift, transfers, slopes


# jobs in the model bench's pool, each called with (simulator, band, fine)

def kick_job(simulator, band, fine):
    run_kicks(Path(simulator.folder) / KICK_FOLDER, Path(simulator.header).resolve(),
              Path(simulator.netlist).resolve(), band, fine)


def noise_job(simulator, band, fine):
    folder = Path(simulator.folder) / NOISE_FOLDER
    header, netlist = Path(simulator.header).resolve(), Path(simulator.netlist).resolve()
    run_cycle(folder, header, netlist, band, fine)
    _, voltages = read_cycle(folder)
    run_ring_noise(folder, header, netlist, band, fine, voltages)


def sensitivity_job(simulator, band, fine):
    run_stepped_sensitivity(Path(simulator.folder) / SENSITIVITY_FOLDER, Path(simulator.header).resolve(),
                            Path(simulator.netlist).resolve(), band, fine)


def pump_job(simulator, band, fine):
    run_pump_noise(Path(simulator.folder) / PUMP_FOLDER, Path(simulator.header).resolve(),
                   Path(simulator.netlist).resolve())



def cut_estimate(folder, header, netlist, band, fine, fine_step, tdc_step, shortest_pulse, frequencies=None):
    """The cut estimate from the runs of the four jobs in folder, at the given code."""
    folder = Path(folder)
    isfs, scales, period, setup = measure_kicks(folder / KICK_FOLDER)
    if (int(setup["band"]), int(setup["fine"])) != (band, fine):
        raise JitterError(f"the kick run is at band {setup['band']:.0f} fine {setup['fine']:.0f}, "
                          f"not at {band}, {fine}")
    points, voltages = read_cycle(folder / NOISE_FOLDER)
    ring = RingRun(isfs, scales, period, points, voltages)
    if abs(1 / period / LOCK_HZ - 1) > 0.05:
        raise JitterError(f"the ring runs at {1e-9 / period:.3f} GHz at band {band}, fine {fine}")
    spectra = read_ring_noise(folder / NOISE_FOLDER)
    sensitivities, drift, _, slopes = read_stepped_sensitivity(folder / SENSITIVITY_FOLDER)
    pump = read_pump_noise(folder / PUMP_FOLDER)
    corner = combine(ring, spectra, sensitivities, pump, Path(netlist).read_text(), header, band, fine,
                     fine_step, tdc_step, shortest_pulse, slopes, frequencies)
    corner.details["sensitivity_drift"] = drift
    return corner


def model_jitter(measured, model, folder):
    """Jitter by source for the model bench, at its lock code and K_DCO and through its loop model."""
    corner = os.environ.get("SIGNOFF_CORNER")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if corner not in CORNER_INPUTS:
        raise JitterError(f"no shortest pulse stored for corner {corner!r}")
    if not header or not netlist:
        raise JitterError("SIGNOFF_HEADER and SIGNOFF_NETLIST are needed")
    estimate = cut_estimate(folder, header, netlist, int(measured["lock_band"]), int(measured["lock_fine"]),
                            measured["kdco_local_mhz_per_code"] * 1e6, measured["tdc_step_ps"] * 1e-12,
                            CORNER_INPUTS[corner][1] * 1e-12)
    total, by_source = jitter_by_source(estimate.sources, model, estimate.f_dco, offsets())
    figures = {"jitter_ps": total}
    figures.update({figure_name(name): value for name, value in by_source.items()})
    details = estimate.details
    for label, stage in (("inner", 0), ("output", 2)):
        figures[f"isf_gamma_rms_{label}"] = details["gamma_rms"][stage]
        figures[f"isf_gamma_dc_{label}"] = details["gamma_dc"][stage]
    for node, value in details["sensitivity_hz_per_v"].items():
        figures[f"dfdv_{node.split('.')[-1]}_ghz_per_v"] = value / 1e9
    figures["dfdv_window_drift"] = details["sensitivity_drift"]
    return figures


def loop_for(corner, tdc_step):
    from hull_chime.loop_model import design_model
    return design_model(corner.fine_step, tdc_step * corner.f_dco)


def plot_sources(sources, loop, frequencies, path, title):
    """Phase noise of each source after the loop, in dBc/Hz, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for source in sources:
        level = shaped(source, loop, frequencies) / 2
        if np.any(level > 0):
            axes.semilogx(frequencies, 10 * np.log10(np.maximum(level, 1e-30)), label=source.name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) after the loop (dBc/Hz)")
    axes.set_ylim(bottom=-180)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the jitter by source at one corner.")
    parser.add_argument("--tdc-step-ps", type=float, help="TDC step at this corner")
    parser.add_argument("--shortest-pulse-ps", type=float, help="shortest PULSE at this corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of the phase noise by source after the loop")
    parser.add_argument("--table", metavar="FOLDER",
                        help=f"write {TABLE_FILE} from the reports tt.log, slow.log and fast.log in FOLDER")
    arguments = parser.parse_args(argv)
    if arguments.table:
        try:
            print(write_source_table(arguments.table), end="")
        except JitterError as error:
            print(f"jitter table: {error}", file=sys.stderr)
            return 1
        return 0
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not arguments.folder:
        print("SIGNOFF_HEADER, SIGNOFF_NETLIST and a folder are needed", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER")
    if arguments.tdc_step_ps is None or arguments.shortest_pulse_ps is None:
        if corner not in CORNER_INPUTS:
            print(f"no TDC step or shortest pulse given, and none stored for corner {corner!r}",
                  file=sys.stderr)
            return 2
        step, pulse = CORNER_INPUTS[corner]
        arguments.tdc_step_ps = arguments.tdc_step_ps if arguments.tdc_step_ps is not None else step
        arguments.shortest_pulse_ps = (arguments.shortest_pulse_ps if arguments.shortest_pulse_ps is not None
                                       else pulse)
    print(f"TDC step {arguments.tdc_step_ps:.2f} ps, shortest pulse {arguments.shortest_pulse_ps:.0f} ps")
    try:
        corner = estimate_corner(arguments.folder, header, netlist, arguments.tdc_step_ps * 1e-12,
                                 arguments.shortest_pulse_ps * 1e-12)
        loop = loop_for(corner, arguments.tdc_step_ps * 1e-12)
        f = offsets()
        total, by_source = jitter_by_source(corner.sources, loop, corner.f_dco, f)
    except (JitterError, SpiceError, ValueError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    print(f"lock code band {corner.band} fine {corner.fine}, {corner.f_dco / 1e9:.4f} GHz, "
          f"fine step {corner.fine_step / 1e6:.3f} MHz")
    for stage, (rms, dc) in enumerate(zip(corner.details["gamma_rms"], corner.details["gamma_dc"]), start=1):
        print(f"stage {stage}: Gamma_rms {rms:.3f}, Gamma_dc {dc:.4f}")
    for node, value in corner.details["sensitivity_hz_per_v"].items():
        print(f"df/dV at {node}: {value / 1e9:.3f} GHz/V")
    if corner.details["unplaced"]:
        print("reaching no control node, counted where they give the most:",
              ", ".join(corner.details["unplaced"]))
    report(total, by_source)
    if arguments.plot:
        plot_sources(corner.sources, loop, f, arguments.plot,
                     f"jitter estimate by source, {os.environ.get('SIGNOFF_CORNER', 'corner unknown')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hull_chime.measure import read_settings, read_wrdata, rising_edges

BOLTZMANN = 1.380649e-23
PDK = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "jitter"

BAND_LOW_HZ = 1e4
BAND_HIGH_HZ = 5e7
REFERENCE_HZ = 1e8
REFERENCE_FLOOR_DBC = -150.0

RING_PAIRS = [("xdco.p1", "xdco.n1"), ("xdco.p2", "xdco.n2"), ("outp", "outn")]

# Control nodes of the DCO's frequency path, with the DC current injected to
# measure the frequency's sensitivity to each. Names follow the present DCO.
CONTROL_NODES = [
    ("bias current", "ib_dco", 0.5e-6),
    ("swing reference", "vsw", 0.1e-6),
    ("tail and fine DAC", "xdco.nd", 2e-6),
    ("swing servo", "xdco.vg", 2e-6),
]

FREEZE_POINTS = 12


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

"""Sampled z-domain model of the hull-chime loop."""

import math
import numbers

import control
import numpy as np
from scipy import optimize

REFERENCE_HZ = 100e6
DESIGN_DAMPING = 1.2
DESIGN_NATURAL_HZ = {1: 0.60e6, 2: 0.53e6}
START_STEP_CYCLES = 0.2

# logic arithmetic
FILTER_FRACTION_BITS = 10
INTEGRATOR_FRACTION_BITS = 16
FINE_FRACTION_BITS = 4
FILTER_ERROR_LIMIT = 8.0


class LoopError(ValueError):
    pass


# input checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LoopError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LoopError(f"{name} is not finite")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise LoopError(f"{name} must be positive, got {value}")
    return value


def _latency(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
        raise LoopError(f"latency_cycles must be a whole number of cycles, got {value!r}")
    return int(value)


def _frequencies(frequency_hz, reference_hz):
    f = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(f > reference_hz / 2):
        raise LoopError("frequencies must lie between 0 and half the reference frequency")
    return f


# gains

def gains_for(natural_hz, damping, kdco_hz_per_code, latency_cycles=2, reference_hz=REFERENCE_HZ):
    """(alpha, rho) of the PI filter for a natural frequency and damping.

    alpha is in fine codes per cycle of phase error and rho in codes per cycle
    per reference period. They come from the continuous limit of the loop,
    where omega_n^2 = K_DCO * rho * f_ref and 2 zeta omega_n = K_DCO * alpha.
    The latency does not enter the mapping, but it sets the design natural
    frequency, which natural_hz = None picks (0.60 MHz at one cycle, 0.53 MHz
    at two).
    """
    latency_cycles = _latency(latency_cycles)
    if natural_hz is None:
        if latency_cycles not in DESIGN_NATURAL_HZ:
            raise LoopError(f"no design natural frequency for {latency_cycles} cycles of latency")
        natural_hz = DESIGN_NATURAL_HZ[latency_cycles]
    natural_hz = _positive("natural_hz", natural_hz)
    damping = _positive("damping", damping)
    kdco = _number("kdco_hz_per_code", kdco_hz_per_code)
    if kdco == 0:
        raise LoopError("kdco_hz_per_code is zero")
    reference_hz = _positive("reference_hz", reference_hz)
    omega = 2 * math.pi * natural_hz
    return 2 * damping * omega / kdco, omega ** 2 / (kdco * reference_hz)


def quantise_gain(value, fraction_bits):
    """A gain rounded to the logic's fixed point, as the gain calibration stores it."""
    value = _number("gain", value)
    if isinstance(fraction_bits, bool) or not isinstance(fraction_bits, numbers.Integral) or fraction_bits < 0:
        raise LoopError(f"fraction_bits must be a whole number, got {fraction_bits!r}")
    scale = 2 ** int(fraction_bits)
    quantised = round(value * scale) / scale
    if quantised == 0:
        raise LoopError(f"gain {value} rounds to zero with {fraction_bits} fractional bits")
    return quantised


# model

class LoopModel:
    """The loop sampled at the reference edges.

    With phi[k] the DCO phase at reference edge k in DCO cycles and e[k] the
    phase error that the logic measures,

        I[k]       = I[k-1] + rho * e[k]
        FINE[k]    = I[k] + alpha * e[k]
        phi[k + 1] = phi[k] + K_DCO * T_ref * FINE[k - L]

    where L is the latency: a code computed from the phase at edge k first
    moves the DCO at edge k + L. The logic measures phase as C - g * CODE, so a
    g that differs from the TDC's true step scales the detector by
    g / tdc_step_cycles. The open loop is then

        G(z) = (g / step) * K_DCO * T_ref * ((alpha + rho) z - alpha) / ((z - 1)^2 z^L)

    A DCO that does not answer a code at once is carried by dco_taps d_j, the
    share of a code's frequency change that first counts j reference periods
    after it reaches the DCO (fine_step.taps makes them from the measured fine
    step, and they add up to 1). The last line of the recursion becomes

        phi[k + 1] = phi[k] + K_DCO * T_ref * sum_j d_j FINE[k - L - j]

    and G(z) takes the factor D(z) = sum_j d_j z^-j. A negative d_0 is a start
    the wrong way, and sum_j j d_j is the lag in reference cycles.
    """

    def __init__(self, kdco_hz_per_code, tdc_step_cycles, alpha, rho, latency_cycles=2,
                 reference_hz=REFERENCE_HZ, tdc_gain_cycles=None, dco_taps=None):
        self.kdco_hz_per_code = _number("kdco_hz_per_code", kdco_hz_per_code)
        if self.kdco_hz_per_code == 0:
            raise LoopError("kdco_hz_per_code is zero")
        self.tdc_step_cycles = _positive("tdc_step_cycles", tdc_step_cycles)
        if self.tdc_step_cycles >= 1:
            raise LoopError(f"tdc_step_cycles {self.tdc_step_cycles} is not a fraction of a DCO period")
        self.tdc_gain_cycles = (self.tdc_step_cycles if tdc_gain_cycles is None
                                else _positive("tdc_gain_cycles", tdc_gain_cycles))
        self.alpha = _number("alpha", alpha)
        self.rho = _number("rho", rho)
        self.latency_cycles = _latency(latency_cycles)
        self.reference_hz = _positive("reference_hz", reference_hz)
        self.period_s = 1 / self.reference_hz

        self.dco_taps = _taps(dco_taps)
        self.detector_gain = self.tdc_gain_cycles / self.tdc_step_cycles
        self.dco_gain = self.kdco_hz_per_code * self.period_s

        gain = self.detector_gain * self.dco_gain
        numerator = np.polymul([gain * (self.alpha + self.rho), -gain * self.alpha], self.dco_taps)
        denominator = np.polymul([1.0, -2.0, 1.0], [1.0] + [0.0] * (self.latency_cycles + self.dco_taps.size - 1))
        self.open_tf = control.tf(numerator, denominator, self.period_s)
        # With rho = 0 the integrator's pole at z = 1 cancels against the
        # proportional zero, and it would read as a marginal pole if kept.
        self.closed_tf = control.minreal(control.feedback(self.open_tf, 1), verbose=False)
        self.dco_noise_tf = control.minreal(
            control.feedback(control.tf([1.0], [1.0], self.period_s), self.open_tf), verbose=False)

    # frequency responses

    def _evaluate(self, system, frequency_hz):
        f = _frequencies(frequency_hz, self.reference_hz)
        z = np.exp(2j * np.pi * f * self.period_s)
        return np.asarray(system(z), dtype=complex)

    def open_loop(self, frequency_hz):
        return self._evaluate(self.open_tf, frequency_hz)

    def closed_loop(self, frequency_hz):
        """Reference (or TDC) phase to output phase."""
        return self._evaluate(self.closed_tf, frequency_hz)

    def dco_noise_transfer(self, frequency_hz):
        """DCO phase to output phase, a high-pass."""
        return self._evaluate(self.dco_noise_tf, frequency_hz)

    def poles(self):
        return np.asarray(control.poles(self.closed_tf), dtype=complex)

    def is_stable(self):
        return bool(np.all(np.abs(self.poles()) < 1 - 1e-12))

    def _require_stable(self):
        if not self.is_stable():
            largest = np.max(np.abs(self.poles()))
            raise LoopError(f"the closed loop is unstable (largest pole radius {largest:.4f})")

    def _grid(self, points=4000):
        return np.logspace(math.log10(self.reference_hz * 1e-6), math.log10(self.reference_hz / 2), points)

    def bandwidth_hz(self):
        """Lowest frequency where the closed loop falls to -3 dB."""
        self._require_stable()
        level = 1 / math.sqrt(2)
        f = self._grid()
        magnitude = np.abs(self.closed_loop(f))
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0:
            raise LoopError("the closed loop does not fall to -3 dB below half the reference frequency")
        first = below[0]
        if first == 0:
            raise LoopError("the closed loop is below -3 dB at the lowest frequency")

        def excess(x):
            return abs(self.closed_loop(x)) - level

        return float(optimize.brentq(excess, f[first - 1], f[first], xtol=1e-3))

    def peaking_db(self):
        """Largest closed-loop gain in dB, 0 for a loop that never rises above its DC gain."""
        self._require_stable()
        f = self._grid()
        magnitude = np.abs(self.closed_loop(f))
        top = int(np.argmax(magnitude))
        low = f[max(top - 1, 0)]
        high = f[min(top + 1, f.size - 1)]
        if high > low:
            best = optimize.minimize_scalar(lambda x: -abs(self.closed_loop(x)), bounds=(low, high),
                                            method="bounded", options={"xatol": 1e-3})
            peak = max(magnitude[top], -best.fun)
        else:
            peak = magnitude[top]
        return float(max(0.0, 20 * math.log10(peak)))

    # time responses

    def lag_cycles(self):
        """Mean delay of the DCO's answer beyond the latency, in reference cycles."""
        return float(np.dot(np.arange(self.dco_taps.size), self.dco_taps))

    def phase_step_response(self, cycles, step_cycles=START_STEP_CYCLES, quantised=False, drift_cycles=0.0):
        """Phase error e[k] that the logic sees after a phase step at edge 0, in DCO cycles.

        The loop is at rest before the step, so e[0] equals the step. A DCO
        that runs off N f_ref at the preset code adds drift_cycles to its phase
        every reference period, a frequency step at edge 0. With
        quantised=True the logic's arithmetic is used: the TDC's code steps,
        the filter's error with ten fractional bits, the integrator with
        sixteen and FINE with four, dithered to whole codes by a first-order
        sigma-delta. Otherwise the recursion is exact.
        """
        if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
            raise LoopError(f"cycles must be a positive whole number, got {cycles!r}")
        step = _number("step_cycles", step_cycles)
        if step == 0:
            raise LoopError("step_cycles is zero")
        return self.response(np.full(int(cycles), step), quantised=quantised, drift_cycles=drift_cycles)

    def response(self, reference_cycles, quantised=False, drift_cycles=0.0, with_phase=False):
        """Phase error e[k] for a reference phase r[k] given at every edge, in DCO cycles.

        The DCO starts at phase 0 with its code at the preset, so e[0] = r[0],
        and drift_cycles is added to its phase every period from edge 0 on.
        with_phase=True also returns the DCO phase phi[k] at each edge.
        """
        reference = np.asarray(reference_cycles, dtype=float)
        if reference.ndim != 1 or reference.size == 0:
            raise LoopError("the reference phase must be a 1-D array of one or more edges")
        if not np.all(np.isfinite(reference)):
            raise LoopError("the reference phase holds NaN or infinity")
        drift = _number("drift_cycles", drift_cycles)

        phase = 0.0
        integrator = 0.0
        residue = 0.0
        in_flight = [0.0] * self.latency_cycles
        applied = [0.0] * self.dco_taps.size
        errors = np.empty(reference.size)
        phases = np.empty(reference.size)
        for k, target in enumerate(reference):
            phases[k] = phase
            if quantised:
                codes = math.floor(phase / self.tdc_step_cycles + 0.5)
                error = target - self.tdc_gain_cycles * codes
                error = _floor_to(min(max(error, -FILTER_ERROR_LIMIT), FILTER_ERROR_LIMIT), FILTER_FRACTION_BITS)
                integrator += _floor_to(self.rho * error, INTEGRATOR_FRACTION_BITS)
                fine = _floor_to(integrator + self.alpha * error, FINE_FRACTION_BITS)
                whole = math.floor(fine)
                residue += fine - whole
                carry = math.floor(residue)
                residue -= carry
                fine = whole + carry
            else:
                error = target - self.detector_gain * phase
                integrator += self.rho * error
                fine = integrator + self.alpha * error
            errors[k] = error
            in_flight.append(fine)
            applied.insert(0, in_flight.pop(0))
            applied.pop()
            phase += self.dco_gain * float(np.dot(self.dco_taps, applied)) + drift
            if not math.isfinite(phase) or abs(phase) > 1e6:
                errors[k + 1:] = np.inf
                phases[k + 1:] = np.inf
                break
        return (errors, phases) if with_phase else errors

    def settling_time_s(self, tolerance=0.02, step_cycles=START_STEP_CYCLES, longest_cycles=20000):
        """Time after which the phase error stays within tolerance of the step."""
        tolerance = _positive("tolerance", tolerance)
        if tolerance >= 1:
            raise LoopError("tolerance must be a fraction of the step")
        self._require_stable()
        errors = self.phase_step_response(longest_cycles, step_cycles)
        outside = np.nonzero(np.abs(errors) > tolerance * abs(step_cycles))[0]
        if outside.size == 0:
            return 0.0
        last = int(outside[-1])
        if last >= longest_cycles - longest_cycles // 4:
            raise LoopError(f"the phase error does not settle within {longest_cycles} cycles")
        return (last + 1) * self.period_s


def _taps(taps):
    if taps is None:
        return np.array([1.0])
    try:
        values = np.asarray(taps, dtype=float)
    except (TypeError, ValueError):
        raise LoopError(f"dco_taps must be numbers, got {taps!r}") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise LoopError("dco_taps must be a 1-D list of finite numbers")
    if abs(values.sum() - 1) > 1e-6:
        raise LoopError(f"dco_taps add up to {values.sum():.6f}, not 1")
    return values


def _floor_to(value, fraction_bits):
    scale = 2 ** fraction_bits
    return math.floor(value * scale) / scale


def design_model(kdco_hz_per_code, tdc_step_cycles, latency_cycles=2, reference_hz=REFERENCE_HZ,
                 measured_kdco_hz_per_code=None, alpha_fraction_bits=None, rho_fraction_bits=None,
                 tdc_gain_cycles=None, dco_taps=None):
    """The loop after calibration.

    The gains follow the design natural frequency and damping, scaled by the
    K_DCO that the calibration measured (measured_kdco_hz_per_code, or the
    true one) and rounded to the logic's fractional bits, while the loop runs
    on the true kdco_hz_per_code.
    """
    measured = kdco_hz_per_code if measured_kdco_hz_per_code is None else measured_kdco_hz_per_code
    alpha, rho = gains_for(None, DESIGN_DAMPING, measured, latency_cycles, reference_hz)
    if alpha_fraction_bits is not None:
        alpha = quantise_gain(alpha, alpha_fraction_bits)
    if rho_fraction_bits is not None:
        rho = quantise_gain(rho, rho_fraction_bits)
    return LoopModel(kdco_hz_per_code, tdc_step_cycles, alpha, rho, latency_cycles, reference_hz,
                     tdc_gain_cycles=tdc_gain_cycles, dco_taps=dco_taps)

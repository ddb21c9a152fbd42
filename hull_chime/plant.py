"""The analog core as the logic sees it, one reference cycle at a time."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

BANDS = 32
FINE_CODES = 256
COUNT_MODULUS = 64
CODE_MAX = 127

# The architecture's TDC step section keeps 11 LSB over a 3-sigma offset of 10.7 LSB below the
# shortest pulse, so we place code 0 that far below it until the tdc bench measures the offset plate.
SHORTEST_PULSE_CODE = 22

# COUNT settles once the last capture tap has fired: CONV at 0.76 ns at the latest (capture, slow)
# and five more taps of about 0.1 ns. We round up and use one time at every corner.
COUNT_VALID_S = 1.5e-9

# DR-2: local K_DCO at fine codes 0, 127.5 and 255, relative to mid-code
NONLINEAR_GAIN = (0.73, 1.0, 1.34)
LINEAR_GAIN = (1.0, 1.0, 1.0)

# dco bench at tt on the schematic (signoff sim signoff/hull_chime.toml dco --corner tt):
# every band at fine codes 0 and 255 (GHz), and K_DCO in MHz per code over codes 0-64,
# 64-128, 128-192 and 192-255 of band 17
DCO_BANDS_TT = tuple((low * 1e9, high * 1e9) for low, high in (
    (1.8310, 1.9544), (1.9101, 2.0342), (1.9874, 2.1146), (2.0680, 2.1923),
    (2.1474, 2.2717), (2.2251, 2.3523), (2.3055, 2.4291), (2.3828, 2.5091),
    (2.4615, 2.5871), (2.5413, 2.6630), (2.6171, 2.7411), (2.6959, 2.8160),
    (2.7727, 2.8919), (2.8473, 2.9686), (2.9240, 3.0414), (3.0004, 3.1162),
    (3.0720, 3.1896), (3.1465, 3.2611), (3.2208, 3.3344), (3.2919, 3.4075),
    (3.3640, 3.4760), (3.4368, 3.5479), (3.5060, 3.6189), (3.5777, 3.6872),
    (3.6476, 3.7561), (3.7156, 3.8259), (3.7853, 3.8924), (3.8548, 3.9610),
    (3.9201, 4.0279), (3.9886, 4.0956), (4.0562, 4.1602), (4.1214, 4.2268)))
DCO_FINE_SEGMENTS_TT = (0.4638, 0.4612, 0.4597, 0.4122)

# dco bench at the slow corner at -40 C (signoff sim signoff/hull_chime.toml dco --corner slow
# --at temp=-40, schematic): every band at fine codes 0 and 255 (GHz)
DCO_BANDS_SLOW_COLD = tuple((low * 1e9, high * 1e9) for low, high in (
    (1.2821, 1.5876), (1.4112, 1.7058), (1.5039, 1.7966), (1.6236, 1.9171),
    (1.7060, 2.0003), (1.8289, 2.1184), (1.9214, 2.2114), (2.0417, 2.3260),
    (2.1181, 2.4046), (2.2359, 2.5168), (2.3301, 2.6113), (2.4439, 2.7196),
    (2.5318, 2.8093), (2.6428, 2.9147), (2.7388, 3.0106), (2.8456, 3.1117),
    (2.9253, 3.1938), (3.0298, 3.2927), (3.1268, 3.3891), (3.2268, 3.4834),
    (3.3225, 3.5809), (3.4193, 3.6726), (3.5170, 3.7690), (3.6099, 3.8552),
    (3.7029, 3.9500), (3.7922, 4.0334), (3.8893, 4.1285), (3.9729, 4.2062),
    (4.0755, 4.3089), (4.1552, 4.3823), (4.2499, 4.4741), (4.3233, 4.5410)))


def _finite(name, value, low=None, high=None):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    if low is not None and number <= low:
        raise ValueError(f"{name}: {number} must be above {low}")
    if high is not None and number >= high:
        raise ValueError(f"{name}: {number} must be below {high}")
    return number


def _code(name, value, size):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name}: not an integer code: {value!r}")
    if not 0 <= value < size:
        raise ValueError(f"{name}: {value} outside 0 to {size - 1}")
    return int(value)


@dataclass(frozen=True)
class CornerParameters:
    name: str
    f_min_hz: float
    f_max_hz: float
    fine_range_steps: float
    fine_gain: tuple
    blanking_s: float
    tdc_step_s: float
    tdc_zero_s: float
    tdc_offset_lsb: float
    tdc_noise_lsb: float
    count_valid_s: float
    code_valid_s: float
    ref_period_s: float = 10e-9
    band_table: tuple = ()
    fine_segments: tuple = ()
    count_limit_hz: float = None

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ValueError("name: empty")
        f_min = _finite("f_min_hz", self.f_min_hz, low=0)
        f_max = _finite("f_max_hz", self.f_max_hz, low=0)
        if f_max <= f_min:
            raise ValueError(f"f_max_hz {f_max} is not above f_min_hz {f_min}")

        # bands must overlap, or some frequencies cannot be reached
        _finite("fine_range_steps", self.fine_range_steps, low=1.0, high=BANDS)

        if len(self.fine_gain) != 3:
            raise ValueError("fine_gain: needs the gain at codes 0, 127.5 and 255")
        for value in self.fine_gain:
            _finite("fine_gain", value, low=0)
        a0, a1, a2 = _gain_polynomial(self.fine_gain)
        if a2 > 0 and 0 < -a1 / (2 * a2) < 1 and a0 - a1 * a1 / (4 * a2) <= 0:
            raise ValueError("fine_gain: the DCO gain would turn negative inside the fine range")

        _finite("blanking_s", self.blanking_s, low=0, high=self.ref_period_s / 2)
        _finite("tdc_step_s", self.tdc_step_s, low=0, high=100e-12)
        _finite("tdc_zero_s", self.tdc_zero_s)
        _finite("tdc_offset_lsb", self.tdc_offset_lsb, low=-64, high=64)
        if not 0 <= _finite("tdc_noise_lsb", self.tdc_noise_lsb) < 16:
            raise ValueError(f"tdc_noise_lsb: {self.tdc_noise_lsb} outside 0 to 16")
        _finite("ref_period_s", self.ref_period_s, low=0)
        _finite("count_valid_s", self.count_valid_s, low=self.blanking_s, high=self.ref_period_s)
        _finite("code_valid_s", self.code_valid_s, low=self.count_valid_s, high=self.ref_period_s)

        # measured DCO: both ends of every band, and K_DCO over equal stretches of the fine range
        if self.band_table:
            if len(self.band_table) != BANDS:
                raise ValueError(f"band_table: needs {BANDS} bands, has {len(self.band_table)}")
            for band, ends in enumerate(self.band_table):
                if len(ends) != 2:
                    raise ValueError(f"band_table: band {band} needs its two ends")
                low = _finite("band_table", ends[0], low=0)
                high = _finite("band_table", ends[1], low=low)
                if band and not self.band_table[band - 1][0] < low < self.band_table[band - 1][1]:
                    raise ValueError(f"band_table: band {band} does not overlap the band below")
        for value in self.fine_segments:
            _finite("fine_segments", value, low=0)
        if self.count_limit_hz is not None:
            _finite("count_limit_hz", self.count_limit_hz, low=f_min)

    @property
    def band_step_hz(self):
        return (self.f_max_hz - self.f_min_hz) / (BANDS - 1 + self.fine_range_steps)

    @property
    def fine_range_hz(self):
        return self.fine_range_steps * self.band_step_hz

    def band_ends_hz(self, band):
        """Frequency of a band at fine codes 0 and 255."""
        if self.band_table:
            low, high = self.band_table[band]
            return float(low), float(high)
        low = self.f_min_hz + band * self.band_step_hz
        return low, low + self.fine_range_hz

    def fine_share(self, fine):
        """Share of the fine range reached at a fine code, 0 at code 0 and 1 at code 255."""
        if self.fine_segments:
            return _segment_share(self.fine_segments, fine)
        return fine_shape(self.fine_gain, fine)

    def fine_slope(self, fine):
        """Derivative of the share over the code, per code."""
        if self.fine_segments:
            index = min(int(fine / (FINE_CODES - 1) * len(self.fine_segments)),
                        len(self.fine_segments) - 1)
            return self.fine_segments[index] / sum(self.fine_segments) * len(self.fine_segments) \
                / (FINE_CODES - 1)
        a0, a1, a2 = _gain_polynomial(self.fine_gain)
        x = fine / (FINE_CODES - 1)
        return (a0 + a1 * x + a2 * x * x) / (a0 + a1 / 2 + a2 / 3) / (FINE_CODES - 1)

    # Sources: dco, capture and tdc benches on the schematic, signoff sim at each corner,
    # as the README's results table gives them. The fine-code curve is DR-2's.

    @classmethod
    def tt(cls, fine_gain=NONLINEAR_GAIN):
        step = 5.00e-12                        # tdc, tt
        blanking = 125e-12                     # capture, tt, shortest PULSE
        return cls(name="tt",
                   f_min_hz=1.831e9,           # dco, tt
                   f_max_hz=4.227e9,           # dco, tt
                   fine_range_steps=1.51,      # dco, tt
                   fine_gain=tuple(fine_gain),
                   blanking_s=blanking,
                   tdc_step_s=step,
                   tdc_zero_s=blanking - SHORTEST_PULSE_CODE * step,
                   tdc_offset_lsb=-10.1,       # tdc, tt, untrimmed
                   tdc_noise_lsb=0.1,          # jitter budget, TDC thermal 0.5 ps
                   count_valid_s=COUNT_VALID_S,
                   code_valid_s=4.45e-9)       # tdc, tt, DONE

    @classmethod
    def tt_measured(cls):
        """tt with the DCO as the dco bench measured it: every band's ends and K_DCO across band 17."""
        return dataclasses.replace(cls.tt(), name="tt_measured", band_table=DCO_BANDS_TT,
                                   fine_segments=DCO_FINE_SEGMENTS_TT)

    @classmethod
    def slow(cls, fine_gain=NONLINEAR_GAIN):
        # The tdc bench gives no figure at slow yet, so step and offset are tt's, and DONE
        # is put at the 9 ns that the SAR must meet there.
        step = 5.00e-12
        blanking = 174e-12                     # capture, slow, shortest PULSE
        return cls(name="slow",
                   f_min_hz=1.648e9,           # dco, slow
                   f_max_hz=3.752e9,           # dco, slow
                   fine_range_steps=1.47,      # dco, slow
                   fine_gain=tuple(fine_gain),
                   blanking_s=blanking,
                   tdc_step_s=step,
                   tdc_zero_s=blanking - SHORTEST_PULSE_CODE * step,
                   tdc_offset_lsb=-10.1,
                   tdc_noise_lsb=0.1,
                   count_valid_s=COUNT_VALID_S,
                   code_valid_s=9.0e-9)

    @classmethod
    def fast(cls, fine_gain=NONLINEAR_GAIN):
        step = 4.63e-12                        # tdc, fast
        blanking = 95e-12                      # capture, fast, shortest PULSE
        return cls(name="fast",
                   f_min_hz=2.114e9,           # dco, fast
                   f_max_hz=4.817e9,           # dco, fast
                   fine_range_steps=1.49,      # dco, fast
                   fine_gain=tuple(fine_gain),
                   blanking_s=blanking,
                   tdc_step_s=step,
                   tdc_zero_s=blanking - SHORTEST_PULSE_CODE * step,
                   tdc_offset_lsb=-5.3,        # tdc, fast, untrimmed
                   tdc_noise_lsb=0.1,
                   count_valid_s=COUNT_VALID_S,
                   code_valid_s=3.26e-9)       # tdc, fast, DONE

    @classmethod
    def slow_cold(cls, fine_gain=NONLINEAR_GAIN):
        """The slow corner's process and supplies at -40 C, with every band as the dco bench measured it.

        The count bench at the same crossing counts every code of the band search and follows the
        ring up to band 26 at fine code 128 (4.014 GHz), but not at band 27 (4.095 GHz), where the
        counter's first stage drops edges.
        """
        return dataclasses.replace(cls.slow(fine_gain), name="slow_cold",
                                   f_min_hz=DCO_BANDS_SLOW_COLD[0][0],
                                   f_max_hz=DCO_BANDS_SLOW_COLD[-1][1],
                                   fine_range_steps=2.27,      # dco, slow at -40 C
                                   band_table=DCO_BANDS_SLOW_COLD,
                                   count_limit_hz=4.01e9)

    @classmethod
    def corner(cls, name, **options):
        if name not in ("tt", "slow", "fast", "tt_measured", "slow_cold"):
            raise ValueError(f"unknown corner {name!r}")
        return getattr(cls, name)(**options)


def _gain_polynomial(gain):
    """Coefficients of the relative K_DCO, a0 + a1 x + a2 x^2 over x = fine / 255."""
    g0, g1, g2 = (float(value) for value in gain)
    a2 = 2 * (g0 - 2 * g1 + g2)
    a1 = g2 - g0 - a2
    return g0, a1, a2


def _segment_share(segments, fine):
    """Share of the fine range with a constant K_DCO over each equal stretch of codes."""
    x = fine / (FINE_CODES - 1) * len(segments)
    whole = int(min(x, len(segments) - 1))
    reached = sum(segments[:whole]) + segments[whole] * (x - whole)
    return reached / sum(segments)


def fine_shape(gain, fine):
    """Share of the fine range reached at a fine code, 0 at code 0 and 1 at code 255."""
    a0, a1, a2 = _gain_polynomial(gain)
    x = fine / (FINE_CODES - 1)
    whole = a0 + a1 / 2 + a2 / 3
    return (a0 * x + a1 * x ** 2 / 2 + a2 * x ** 3 / 3) / whole


def count_word(count):
    """Six-bit word of the capture for a count C: bit 0 is D, bits 5:1 are R, C = 2R - D."""
    count %= COUNT_MODULUS
    divided = count & 1
    ripple = ((count + divided) >> 1) % (COUNT_MODULUS // 2)
    return (ripple << 1) | divided


def count_from_word(word):
    return (2 * (word >> 1) - (word & 1)) % COUNT_MODULUS


class Plant:
    def __init__(self, parameters, seed=0, start_phase_cycles=0.0):
        if not isinstance(parameters, CornerParameters):
            raise ValueError("parameters: expected CornerParameters")
        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.phase_cycles = _finite("start_phase_cycles", start_phase_cycles)
        self.drift_hz = 0.0
        self.cycle = 0
        self.last_pulse_s = None
        self.lost_edges = 0
        self.last_observed = (count_word(0), CODE_MAX)

    def frequency_hz(self, band, fine):
        band = _code("band", band, BANDS)
        fine = _code("fine", fine, FINE_CODES)
        low, high = self.parameters.band_ends_hz(band)
        return low + (high - low) * self.parameters.fine_share(fine) + self.drift_hz

    def gain_hz_per_code(self, band, fine):
        """Local K_DCO, the slope of the fine curve at this code."""
        band = _code("band", band, BANDS)
        fine = _code("fine", fine, FINE_CODES)
        low, high = self.parameters.band_ends_hz(band)
        return (high - low) * self.parameters.fine_slope(fine)

    def pulse_s(self, frequency):
        """PULSE at the present REF edge: the blanking, then the wait for the next DCO edge."""
        p = self.parameters
        opening = self.phase_cycles + frequency * p.blanking_s
        gated_edge = math.floor(opening) + 1
        return p.blanking_s + (gated_edge - opening) / frequency, gated_edge

    def tdc_code(self, pulse):
        p = self.parameters
        noise = p.tdc_noise_lsb * self.random.standard_normal() if p.tdc_noise_lsb else 0.0
        value = math.floor((pulse - p.tdc_zero_s) / p.tdc_step_s + p.tdc_offset_lsb + noise)
        return min(max(value, 0), CODE_MAX)

    def counts(self, frequency):
        """Whether the converter still gives CKV edges at this DCO frequency."""
        limit = self.parameters.count_limit_hz
        return limit is None or frequency <= limit

    def observe(self, frequency):
        """Count word and TDC code that the present REF edge gives.

        Above the count limit no CKV edge reaches the gate, so neither the capture nor the
        SAR runs and both outputs keep the values of the last edge that was gated.
        """
        if not self.counts(frequency):
            self.last_pulse_s = None
            return self.last_observed
        pulse, gated_edge = self.pulse_s(frequency)
        self.last_pulse_s = pulse
        self.last_observed = (count_word(gated_edge - self.lost_edges), self.tdc_code(pulse))
        return self.last_observed

    def step(self, band, fine):
        """One reference period with these codes; returns (count_word, code) of the next REF edge."""
        frequency = self.frequency_hz(band, fine)
        if frequency <= 0:
            raise ValueError(f"drift leaves the DCO at {frequency} Hz")
        start = self.phase_cycles
        self.phase_cycles += frequency * self.parameters.ref_period_s
        if not self.counts(frequency):
            self.lost_edges += math.floor(self.phase_cycles) - math.floor(start)
        self.cycle += 1
        return self.observe(frequency)

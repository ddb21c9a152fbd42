"""Cold start of the RTL in Icarus around the DCO and TDC that the model bench measured."""

import bisect
import dataclasses
import json
import math
import os
import random
import shutil
import sys
from pathlib import Path

import cocotb
import numpy as np

from hull_chime.bench_model import CODES_FILE, LOCK_HZ, MID_CODE, REFERENCE_HZ
from hull_chime.plant import BANDS, CODE_MAX, FINE_CODES, CornerParameters, Plant

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "tests" / "logic"
TOP = "hull_chime_logic"
MODULE = "hull_chime.cold_start"

DIVIDE_RATIO = round(LOCK_HZ / REFERENCE_HZ)
SEED = 1

# The row allows 10 us. We wait three times as long, so that a slow lock still prints a figure
# for the row to judge. A start that never locks gives the time waited, which fails the row
# while the bench's other rows are still judged.
LOCK_LIMIT_CYCLES = 3000

SETUP_FILE = "setup.json"
RESULT_FILE = "result.json"


class ColdStartError(RuntimeError):
    pass


# measured DCO

def read_codes(path):
    """DCO frequencies {(band, fine): Hz} and the TDC sweep (intervals in s, codes) of the model bench.

    Anything missing, garbled or out of range fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ColdStartError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
        rows = [(int(band), int(fine), float(frequency)) for band, fine, frequency in record["dco"]]
        sweep = [(float(interval), int(code)) for interval, code in record["tdc"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ColdStartError(f"{path}: unreadable ({error})") from None
    points = {}
    for band, fine, frequency in rows:
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
            raise ColdStartError(f"{path}: code band {band}, fine {fine} is out of range")
        if not (math.isfinite(frequency) and frequency > 0):
            raise ColdStartError(f"{path}: frequency {frequency} at band {band}, fine {fine}")
        if (band, fine) in points:
            raise ColdStartError(f"{path}: band {band}, fine {fine} given twice")
        points[(band, fine)] = frequency
    if not points or not sweep:
        raise ColdStartError(f"{path}: no DCO runs or no TDC sweep")
    intervals = np.array([interval for interval, _ in sweep])
    codes = np.array([code for _, code in sweep])
    if not np.all(np.isfinite(intervals)) or np.any(intervals <= 0):
        raise ColdStartError(f"{path}: TDC intervals must be positive")
    if np.any((codes < 0) | (codes > CODE_MAX)):
        raise ColdStartError(f"{path}: TDC codes outside 0 to {CODE_MAX}")
    order = np.argsort(intervals)
    if np.any(np.diff(intervals[order]) <= 0):
        raise ColdStartError(f"{path}: two TDC points share an interval")
    return points, intervals[order], codes[order]


class MeasuredDco:
    """The DCO at every code, from the codes that the model bench ran.

    Every band's mid-code frequency is interpolated, and extrapolated straight beyond the
    outermost bands, from the bands that the bench ran at fine code 128. The fine curve is
    piecewise linear through the codes run in the lock band, which must include both ends.
    Other bands take that curve scaled by their mid-code frequency over the lock band's.
    """

    def __init__(self, points, lock_band):
        self.lock_band = int(lock_band)
        middles = sorted((band, f) for (band, fine), f in points.items() if fine == MID_CODE)
        if len(middles) < 2:
            raise ColdStartError("fewer than two bands measured at mid code")
        self.bands = np.array([band for band, _ in middles], dtype=float)
        self.middles = np.array([f for _, f in middles])
        if np.any(np.diff(self.middles) <= 0):
            raise ColdStartError("the mid-code frequency does not rise with the band")

        curve = sorted((fine, f) for (band, fine), f in points.items() if band == self.lock_band)
        fines = [fine for fine, _ in curve]
        if not curve or fines[0] != 0 or fines[-1] != FINE_CODES - 1 or MID_CODE not in fines:
            raise ColdStartError(f"band {self.lock_band} needs fine codes 0, {MID_CODE} and "
                                 f"{FINE_CODES - 1}, has {fines}")
        self.fines = np.array(fines, dtype=float)
        self.curve = np.array([f for _, f in curve])
        if np.any(np.diff(self.curve) <= 0):
            raise ColdStartError(f"the frequency of band {self.lock_band} does not rise with the fine code")
        self.lock_middle = points[(self.lock_band, MID_CODE)]

        lowest = self.frequency_hz(0, 0)
        if not lowest > 0:
            raise ColdStartError(f"the fitted DCO reaches {lowest / 1e9:.3f} GHz at band 0, fine 0")

    def middle_hz(self, band):
        index = min(max(bisect.bisect_right(self.bands, band), 1), self.bands.size - 1)
        low, high = self.bands[index - 1], self.bands[index]
        slope = (self.middles[index] - self.middles[index - 1]) / (high - low)
        return float(self.middles[index - 1] + slope * (band - low))

    def frequency_hz(self, band, fine):
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
            raise ColdStartError(f"code band {band}, fine {fine} is out of range")
        shape = float(np.interp(fine, self.fines, self.curve)) - self.lock_middle
        middle = self.middle_hz(band)
        return middle + shape * middle / self.lock_middle


class MeasuredTdc:
    """CODE against the interval from REF to the gated DCO edge, from the model bench's sweep.

    Between two swept points the code is interpolated, as the model bench's LMS reads it.
    Beyond the sweep it follows the fitted step from the outermost point.
    """

    def __init__(self, intervals, codes, step):
        self.intervals = np.asarray(intervals, dtype=float)
        self.codes = np.asarray(codes, dtype=float)
        if self.intervals.size < 2 or self.intervals.shape != self.codes.shape:
            raise ColdStartError("the TDC sweep needs two points or more")
        if not (math.isfinite(step) and 0 < step < 100e-12):
            raise ColdStartError(f"TDC step {step * 1e12:.3g} ps")
        self.step = float(step)

    def code(self, interval):
        if interval < self.intervals[0]:
            return self.codes[0] - (self.intervals[0] - interval) / self.step
        if interval > self.intervals[-1]:
            return self.codes[-1] + (interval - self.intervals[-1]) / self.step
        return float(np.interp(interval, self.intervals, self.codes))


class ModelPlant(Plant):
    """The logic bench's plant with the measured DCO and TDC in place of its formulas."""

    def __init__(self, parameters, dco, tdc, seed=0, start_phase_cycles=0.0):
        super().__init__(parameters, seed=seed, start_phase_cycles=start_phase_cycles)
        self.dco = dco
        self.tdc = tdc

    def frequency_hz(self, band, fine):
        return self.dco.frequency_hz(int(band), int(fine)) + self.drift_hz

    def gain_hz_per_code(self, band, fine):
        low, high = max(fine - 1, 0), min(fine + 1, FINE_CODES - 1)
        return (self.dco.frequency_hz(band, high) - self.dco.frequency_hz(band, low)) / (high - low)

    def tdc_code(self, pulse):
        noise = self.parameters.tdc_noise_lsb * self.random.standard_normal()
        return min(max(math.floor(self.tdc.code(pulse) + noise), 0), CODE_MAX)


def corner_parameters(corner, measured, shortest):
    """The corner's plant timing with the TDC figures of the model bench.

    The gate opens at the shortest interval that the TDC sweep converted, which is where the
    model bench's LMS starts too. COUNT and CODE settle at the corner's own times (capture and
    tdc benches). The plant reads its TDC from the sweep, and the fitted step and offset are
    kept only for the harness.
    """
    try:
        base = CornerParameters.corner(corner)
    except ValueError as error:
        raise ColdStartError(str(error)) from None
    try:
        step = float(measured["tdc_step_ps"]) * 1e-12
        offset = float(measured["tdc_offset_lsb"])
    except (KeyError, TypeError, ValueError) as error:
        raise ColdStartError(f"measured figures lack the TDC step or offset ({error})") from None
    try:
        return dataclasses.replace(base, name=f"{corner}_model", blanking_s=float(shortest),
                                   tdc_step_s=step, tdc_zero_s=0.0, tdc_offset_lsb=offset)
    except ValueError as error:
        raise ColdStartError(f"plant from the model bench's figures: {error}") from None


# simulation

def simulate(folder, setup):
    """Run the cold start in Icarus; returns the result that the test wrote."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ColdStartError(f"cocotb is not installed: {error}") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ColdStartError(f"{tool} is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(source.stem == TOP for source in sources):
        raise ColdStartError(f"rtl/{TOP}.sv is missing")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup_path = folder / SETUP_FILE
    result_path = folder / RESULT_FILE
    result_path.unlink(missing_ok=True)
    setup_path.write_text(json.dumps(setup, indent=1))

    # cocotb hands its own sys.path to the simulator as PYTHONPATH
    saved_path = list(sys.path)
    sys.path[:0] = [str(HARNESS), str(ROOT)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                     timescale=("1ps", "1ps"), build_args=["-Wall"], log_file=folder / "build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    results_xml=str(folder / "results.xml"), seed=setup["seed"],
                    log_file=folder / "simulation.log",
                    extra_env={"COLD_START_SETUP": str(setup_path), "COLD_START_RESULT": str(result_path)})
    except SystemExit as error:
        raise ColdStartError(f"simulator stopped with {error.code}") from None
    except Exception as error:
        raise ColdStartError(f"cocotb could not run: {error}") from None
    finally:
        sys.path[:] = saved_path
    if not result_path.is_file():
        raise ColdStartError(f"the cold start wrote no result (see {folder / 'simulation.log'})")
    try:
        return json.loads(result_path.read_text())
    except json.JSONDecodeError as error:
        raise ColdStartError(f"{result_path}: {error}") from None


def lock_time_us(measured, model, folder, corner=None, seed=SEED):
    """Time from reset release to LOCKED in a cold start at the measured corner, in us."""
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ColdStartError("no corner given and SIGNOFF_CORNER is not set")
    try:
        lock_band = int(measured["lock_band"])
    except (KeyError, TypeError, ValueError):
        raise ColdStartError("measured figures lack lock_band") from None
    folder = Path(folder)
    points, intervals, codes = read_codes(folder / CODES_FILE)
    parameters = corner_parameters(corner, measured, intervals[0])
    MeasuredDco(points, lock_band)
    MeasuredTdc(intervals, codes, parameters.tdc_step_s)
    setup = {
        "corner": corner,
        "parameters": dataclasses.asdict(parameters),
        "points": [[band, fine, frequency] for (band, fine), frequency in sorted(points.items())],
        "intervals": intervals.tolist(),
        "codes": codes.tolist(),
        "lock_band": lock_band,
        "divide_ratio": DIVIDE_RATIO,
        "seed": seed,
        "limit_cycles": LOCK_LIMIT_CYCLES,
    }
    result = simulate(folder / "cold_start", setup)
    time_us = lock_time_from_result(result)
    if not result["locked"]:
        print(f"cold start: no lock within {result['limit_cycles']} REF cycles: state {result.get('state')}, "
              f"error bits {result.get('error_bits')}; lock_time_us is the {time_us:g} us waited", flush=True)
        return time_us
    print(f"cold start: LOCKED {result['lock_cycle']} REF cycles after reset, calibrated at band "
          f"{result.get('calibrated_band')}, fine {result.get('calibrated_fine')}, with K_DCO "
          f"{result.get('measured_kdco_hz_per_code', math.nan) / 1e6:.4f} MHz per code and g "
          f"{result.get('measured_tdc_gain', math.nan):.5f}", flush=True)
    return time_us


def lock_time_from_result(result):
    if not isinstance(result, dict) or "locked" not in result:
        raise ColdStartError(f"unreadable cold-start result {result!r}")
    if not result["locked"]:
        limit = result.get("limit_cycles")
        if isinstance(limit, bool) or not isinstance(limit, int) or limit <= 0:
            raise ColdStartError(f"cold-start result without lock or a cycle limit: {result!r}")
        return limit / REFERENCE_HZ * 1e6
    time_ps = result.get("lock_time_ps")
    if not isinstance(time_ps, (int, float)) or not time_ps > 0:
        raise ColdStartError(f"cold-start result without a lock time: {result!r}")
    return time_ps * 1e-6


# the test that simulate() runs in Icarus

def _setup_parameters(setup):
    values = dict(setup["parameters"])
    for name in ("fine_gain", "band_table", "fine_segments"):
        values[name] = tuple(tuple(item) if isinstance(item, list) else item for item in values[name])
    return CornerParameters(**values)


@cocotb.test()
async def cold_start(dut):
    import harness
    from cocotb.utils import get_sim_time

    setup = json.loads(Path(os.environ["COLD_START_SETUP"]).read_text())
    points = {(band, fine): frequency for band, fine, frequency in setup["points"]}
    parameters = _setup_parameters(setup)
    dco = MeasuredDco(points, setup["lock_band"])
    tdc = MeasuredTdc(setup["intervals"], setup["codes"], parameters.tdc_step_s)
    phase = random.Random(setup["seed"]).random()

    harness.start_clock(dut)
    await harness.reset(dut)
    released = get_sim_time("ps")
    loop = harness.Loop(dut, parameters, seed=setup["seed"], start_phase_cycles=phase)
    loop.plant = ModelPlant(parameters, dco, tdc, seed=setup["seed"], start_phase_cycles=phase)
    first_lock = []

    def note_lock(_, sample):
        if sample.locked == 1 and not first_lock:
            first_lock.append(get_sim_time("ps"))

    loop.on_cycle.append(note_lock)
    loop.start()

    await harness.write_register(dut, harness.DIVIDE_RATIO, setup["divide_ratio"])
    await harness.write_register(dut, harness.CONTROL, harness.ENABLE | harness.WIDE_GEAR)
    limit = setup["limit_cycles"]
    sample = await harness.wait_for(loop, lambda s: s.locked == 1 or s.error == 1, limit)
    last = loop.history[-1]
    result = {
        "locked": bool(sample is not None and sample.locked == 1 and first_lock),
        "limit_cycles": limit,
        "state": harness.STATE_NAMES[last.status.state] if last.status is not None else None,
        "error_bits": last.status.error_bits if last.status is not None else None,
        "band": last.band,
        "fine": last.fine,
        "start_phase_cycles": phase,
    }
    if result["locked"]:
        result["lock_time_ps"] = first_lock[0] - released
        result["lock_cycle"] = sample.cycle
        values = await harness.read_registers(dut, [harness.MEASURED_KDCO, harness.MEASURED_TDC_GAIN,
                                                    harness.MEASURED_CODE])
        result["measured_kdco_hz_per_code"] = values[harness.MEASURED_KDCO] / 2 ** 21 * REFERENCE_HZ
        result["measured_tdc_gain"] = values[harness.MEASURED_TDC_GAIN] / 2 ** 16
        result["calibrated_band"] = values[harness.MEASURED_CODE] >> 8
        result["calibrated_fine"] = values[harness.MEASURED_CODE] & 0xFF
    Path(os.environ["COLD_START_RESULT"]).write_text(json.dumps(result, indent=1))
    loop.stop()

"""Closed loop of hull_chime_logic around the plant, with register access and check records."""

import json
import math
import os
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from hull_chime.plant import CODE_MAX, Plant

REF_PERIOD_PS = 10_000

# register map
CONTROL = 0x0
DIVIDE_RATIO = 0x1
PRESET_CODE = 0x2
PRESET_TDC_GAIN = 0x3
PRESET_ALPHA = 0x4
PRESET_RHO = 0x5
TARGET = 0x6
NOMINAL_STEP = 0x7
STATUS = 0x8
MEASURED_KDCO = 0x9
MEASURED_TDC_GAIN = 0xA
MEASURED_ALPHA = 0xB
MEASURED_RHO = 0xC
MEASURED_CODE = 0xD
PHASE_ERROR = 0xE
LIVE_CODE = 0xF

ENABLE = 1 << 0
PRESET_MODE = 1 << 1
WIDE_GEAR = 1 << 2
START = 1 << 3

STATE_NAMES = ["idle", "bias wait", "band search", "gain calibration", "LMS", "acquisition",
               "tracking", "error"]

# Design values at two cycles of latency (CP-5): zeta 1.2 and fn 0.53 MHz, so
# Kp = 2 zeta wn T and Ki = (wn T)^2 in DCO cycles per reference cycle.
MODEL_LATENCY_CYCLES = 2
NATURAL_FREQUENCY_HZ = 0.53e6
DAMPING = 1.2
WN_T = 2 * math.pi * NATURAL_FREQUENCY_HZ * 10e-9
DESIGN_KP = 2 * DAMPING * WN_T
DESIGN_KI = WN_T ** 2

# We assume the bias and the DCO run 30 reference cycles after EN, inside the 50 cycles that
# the cold-start budget gives them. Until then the DCO has no edges.
STARTUP_CYCLES = 30


def bits(handle):
    """Value of a port as a string of bits, MSB first."""
    return str(handle.value)


def as_int(handle):
    text = bits(handle)
    if any(bit not in "01" for bit in text):
        return None
    return int(text, 2)


def signed(value, width):
    if value is None:
        return None
    return value - (1 << width) if value >> (width - 1) else value


@dataclass
class Status:
    raw: int

    locked = property(lambda self: bool(self.raw & 1))
    error = property(lambda self: bool(self.raw >> 1 & 1))
    band_error = property(lambda self: bool(self.raw >> 2 & 1))
    gain_error = property(lambda self: bool(self.raw >> 3 & 1))
    lms_error = property(lambda self: bool(self.raw >> 4 & 1))
    acquisition_error = property(lambda self: bool(self.raw >> 5 & 1))
    divide_ratio_refused = property(lambda self: bool(self.raw >> 6 & 1))
    state = property(lambda self: self.raw >> 8 & 0xF)
    saturation_seen = property(lambda self: bool(self.raw >> 12 & 1))
    wide_gear_active = property(lambda self: bool(self.raw >> 13 & 1))

    @property
    def error_bits(self):
        return self.raw >> 2 & 0xF


class Checks:
    """Named pass or fail results of one case, written for the runner to count."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.records = []

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.records.append({"case": self.case, "check": name, "passed": passed,
                             "detail": str(detail)})
        self.dut._log.info("%s %s: %s %s", "PASS" if passed else "FAIL", self.case, name, detail)
        return passed

    def figure(self, name, value):
        self.records.append({"case": self.case, "figure": name, "value": value})
        self.dut._log.info("figure %s: %s = %s", self.case, name, value)

    def write(self):
        path = os.environ.get("LOGIC_BENCH_RECORDS")
        if not path:
            raise RuntimeError("LOGIC_BENCH_RECORDS is not set")
        with open(path, "a") as stream:
            for record in self.records:
                stream.write(json.dumps(record) + "\n")

    def finish(self):
        self.write()
        failed = [record["check"] for record in self.records
                  if "check" in record and not record["passed"]]
        assert not failed, f"{self.case}: failed checks {failed}"
        assert any("check" in record for record in self.records), f"{self.case}: no checks ran"


@dataclass
class Sample:
    cycle: int
    band: int
    fine: int
    enable: int
    locked: int
    error: int
    status: Status
    phase_error: float
    count_word: int
    code: int
    phase_cycles: float
    frequency_hz: float
    pulse_s: float


class Loop:
    """Drives CODE and COUNT from the plant and reads BAND and FINE at every REF edge.

    COUNT and CODE are driven as X while the capture and the SAR are still settling, so a
    sample taken at the wrong moment shows up as an unknown.
    """

    def __init__(self, dut, parameters, seed=0, start_phase_cycles=0.0, running=False):
        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters, seed=seed, start_phase_cycles=start_phase_cycles)
        self.running = running
        self.enabled_cycles = 0
        self.cycle = 0
        self.history = []
        self.phase_steps = {}
        self.on_cycle = []
        self.pending = (0, CODE_MAX)
        self.pending_pulse = None
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def phase_step(self, cycle, cycles):
        """Move the DCO phase by some cycles so that the step first shows at REF edge `cycle`."""
        self.phase_steps[cycle] = self.phase_steps.get(cycle, 0.0) + cycles

    async def _monitor(self):
        dut = self.dut
        address = dut.register_address.value
        values = {}
        for register in (STATUS, PHASE_ERROR):
            dut.register_address.value = register
            await Timer(1, unit="ps")
            values[register] = as_int(dut.register_read_data)
        dut.register_address.value = address
        return values

    async def _run(self):
        dut = self.dut
        p = self.parameters
        count_x = LogicArray("X" * len(dut.count))
        code_x = LogicArray("X" * len(dut.code))
        blanking_ps = max(1, round(p.blanking_s * 1e12))
        count_ps = round(p.count_valid_s * 1e12)
        code_ps = round(p.code_valid_s * 1e12)
        settle_ps = 200

        while True:
            await RisingEdge(dut.ref_clock)
            word, code = self.pending
            pulse = self.pending_pulse
            elapsed = 0

            await Timer(min(blanking_ps, 100), unit="ps")
            elapsed += min(blanking_ps, 100)
            band, fine = as_int(dut.band), as_int(dut.fine)
            enable = as_int(dut.analog_enable)
            locked, error = as_int(dut.locked), as_int(dut.error)
            registers = await self._monitor()
            elapsed += 2

            # DCO runs for the coming period with the codes just set
            if enable:
                self.enabled_cycles += 1
            else:
                self.enabled_cycles = 0
            running = self.running or self.enabled_cycles > STARTUP_CYCLES
            self.plant.phase_cycles += self.phase_steps.pop(self.cycle + 1, 0.0)
            phase = self.plant.phase_cycles
            frequency = None
            if running and band is not None and fine is not None:
                frequency = self.plant.frequency_hz(band, fine)
                self.pending = self.plant.step(band, fine)
                self.pending_pulse = self.plant.last_pulse_s
            elif running:
                # unknown codes: the DCO is anywhere, so the next sample is unknown too
                self.pending = (None, None)
                self.pending_pulse = None
            else:
                self.pending = (word, CODE_MAX)
                self.pending_pulse = None

            status = registers[STATUS]
            error_value = signed(registers[PHASE_ERROR], 16)
            sample = Sample(self.cycle, band, fine, enable, locked, error,
                            Status(status) if status is not None else None,
                            error_value / 1024 if error_value is not None else None,
                            word, code, phase, frequency, pulse)
            self.history.append(sample)
            for hook in self.on_cycle:
                hook(self, sample)

            # capture and SAR
            if blanking_ps > elapsed:
                await Timer(blanking_ps - elapsed, unit="ps")
                elapsed = blanking_ps
            dut.count.value = count_x
            await Timer(count_ps - elapsed, unit="ps")
            elapsed = count_ps
            dut.count.value = count_x if word is None else word
            await Timer(code_ps - settle_ps - elapsed, unit="ps")
            dut.code.value = code_x
            await Timer(settle_ps, unit="ps")
            dut.code.value = code_x if code is None else code
            self.cycle += 1

    def samples(self, first=0, last=None):
        return self.history[first:last]


async def reset(dut, cycles=4):
    dut.reset_n.value = 0
    dut.register_write.value = 0
    dut.register_address.value = 0
    dut.register_write_data.value = 0
    dut.code.value = 0
    dut.count.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.ref_clock)
    await FallingEdge(dut.ref_clock)
    dut.reset_n.value = 1


def start_clock(dut):
    return cocotb.start_soon(Clock(dut.ref_clock, REF_PERIOD_PS, unit="ps").start())


async def write_register(dut, address, value):
    await FallingEdge(dut.ref_clock)
    dut.register_address.value = address
    dut.register_write_data.value = value & 0xFFFF
    dut.register_write.value = 1
    await RisingEdge(dut.ref_clock)
    await Timer(50, unit="ps")
    dut.register_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clock)
    dut.register_address.value = address
    await Timer(1, unit="ps")
    return as_int(dut.register_read_data)


async def read_registers(dut, addresses):
    await FallingEdge(dut.ref_clock)
    values = {}
    for address in addresses:
        dut.register_address.value = address
        await Timer(1, unit="ps")
        values[address] = as_int(dut.register_read_data)
    return values


async def wait_for(loop, condition, limit):
    """Run until condition(sample) holds; returns the sample or None after `limit` cycles."""
    first = len(loop.history)
    while len(loop.history) - first < limit:
        await RisingEdge(loop.dut.ref_clock)
        await Timer(REF_PERIOD_PS // 2, unit="ps")
        if len(loop.history) > first and condition(loop.history[-1]):
            return loop.history[-1]
    return None


async def run_cycles(loop, cycles):
    for _ in range(cycles):
        await RisingEdge(loop.dut.ref_clock)
    await Timer(REF_PERIOD_PS // 2, unit="ps")


def preset_codes(plant, frequency_hz):
    """Band and fine code nearest a frequency, with the fine code kept inside 40 to 215."""
    best = None
    for band in range(32):
        for fine in range(40, 216):
            distance = abs(plant.frequency_hz(band, fine) - frequency_hz)
            if best is None or distance < best[0]:
                best = (distance, band, fine)
    return best[1], best[2]


def mid_window_code(parameters, frequency_hz):
    pulse = parameters.blanking_s + 0.5 / frequency_hz
    return (pulse - parameters.tdc_zero_s) / parameters.tdc_step_s + parameters.tdc_offset_lsb


async def close_from_presets(dut, loop, n):
    """Write presets that the plant would have measured and close the loop at once."""
    plant = loop.plant
    frequency = n / (REF_PERIOD_PS * 1e-12)
    band, fine = preset_codes(plant, frequency)
    kdco_t = plant.gain_hz_per_code(band, fine) * REF_PERIOD_PS * 1e-12
    g = loop.parameters.tdc_step_s * frequency
    target = g * mid_window_code(loop.parameters, frequency)
    await write_register(dut, DIVIDE_RATIO, n)
    await write_register(dut, PRESET_CODE, band << 8 | fine)
    await write_register(dut, PRESET_TDC_GAIN, round(g * 65536))
    await write_register(dut, PRESET_ALPHA, round(DESIGN_KP / kdco_t * 256))
    await write_register(dut, PRESET_RHO, round(DESIGN_KI / kdco_t * 256))
    await write_register(dut, TARGET, round(target % 1 * 4096))
    await write_register(dut, CONTROL, ENABLE | PRESET_MODE)
    return band, fine

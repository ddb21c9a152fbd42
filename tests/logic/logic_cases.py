"""Cases of the logic bench: hull_chime_logic in a closed loop around the plant."""

import dataclasses
import math
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import harness as h
from hull_chime.logic_bench import (BenchError, gate_position, latency_cycles, loop_gain_factor,
                                    output_ports, secant_hz_per_code)
from hull_chime.measure import lock_error_ps
from hull_chime.plant import CornerParameters, LINEAR_GAIN

F_REF = 100e6
LOCK_LIMIT_CYCLES = 1000
HOLD_CYCLES = 256
LOCK_ERROR_MAX_PS = 10.0  # the specification's lock row
TOP_RTL = os.path.join(os.environ.get("LOGIC_BENCH_ROOT", "."), "rtl", "hull_chime_logic.sv")


# cold start

async def cold_start(dut, loop, n, checks, limit=LOCK_LIMIT_CYCLES, label=""):
    """Enable from reset and wait for lock; returns the cycle of the enable write and the lock sample."""
    await h.write_register(dut, h.DIVIDE_RATIO, n)
    await h.write_register(dut, h.CONTROL, h.ENABLE | h.WIDE_GEAR)
    enabled = loop.cycle
    locked = await h.wait_for(loop, lambda s: s.locked == 1 or s.error == 1, limit)
    if locked is None or locked.locked != 1:
        state = loop.history[-1].status
        checks.check(f"{label}lock within {limit} cycles", False,
                     f"N {n}: no lock, state {state.state if state else 'unknown'}, "
                     f"error {loop.history[-1].error}")
        return enabled, None
    cycles = locked.cycle - enabled
    checks.check(f"{label}lock within {limit} cycles", cycles <= limit, f"N {n}: {cycles} cycles")
    checks.figure(f"lock_cycles_n{n}", cycles)
    return enabled, locked


async def check_locked_loop(dut, loop, n, checks, label=""):
    """Hold lock for a while, then compare what the logic measured with the plant."""
    first = len(loop.history)
    await h.run_cycles(loop, HOLD_CYCLES)
    held = loop.history[first:]
    drops = [s.cycle for s in held if s.locked != 1]
    checks.check(f"{label}lock holds for {HOLD_CYCLES} cycles", not drops,
                 f"lock dropped at cycles {drops[:5]}" if drops else "")
    reported_errors = [s.cycle for s in held if s.locked == 1 and s.error != 0]
    checks.check(f"{label}no error while locked", not reported_errors,
                 f"error and lock together at {reported_errors[:5]}" if reported_errors else "")

    advance = (held[-1].phase_cycles - held[0].phase_cycles) / (len(held) - 1)
    checks.check(f"{label}DCO at N times f_ref", abs(advance - n) < 0.25 / len(held),
                 f"{advance:.5f} cycles a reference period against {n}")
    errors = [s.phase_error for s in held[-64:] if s.phase_error is not None]
    worst = max((abs(e) for e in errors), default=None)
    checks.check(f"{label}phase error under 1/8 cycle in lock",
                 worst is not None and len(errors) == 64 and worst < 0.125,
                 f"largest {worst} cycle over the last 64 cycles")

    # R2-1: e = 0 puts the gated DCO edge in the middle of the gate's window
    middle = gate_position([s.pulse_s for s in held[-64:]], loop.parameters.blanking_s, n * F_REF)
    checks.check(f"{label}gated edge at mid-window in lock",
                 middle is not None and 0.25 <= middle <= 0.75,
                 f"DCO edge {middle:.3f} of a period after the gate opens" if middle is not None
                 else "no pulse")

    values = await h.read_registers(dut, [h.MEASURED_KDCO, h.MEASURED_TDC_GAIN, h.MEASURED_ALPHA,
                                          h.MEASURED_RHO, h.MEASURED_CODE])
    if any(value is None for value in values.values()):
        checks.check(f"{label}measured registers readable", False, f"{values}")
        return
    plant = loop.plant
    searched = values[h.MEASURED_CODE] >> 8
    locked_fine = values[h.MEASURED_CODE] & 0xFF
    target = n * F_REF
    reachable = plant.frequency_hz(searched, 0) <= target <= plant.frequency_hz(searched, 255)
    checks.check(f"{label}band found reaches N f_ref", reachable,
                 f"band {searched}: {plant.frequency_hz(searched, 0) / 1e9:.4f} to "
                 f"{plant.frequency_hz(searched, 255) / 1e9:.4f} GHz, target {target / 1e9:.3f} GHz")

    # A saturated code may have stepped the band since the search, so K_DCO and the loop
    # gain are judged in the band that the loop runs in.
    bands = [s.band for s in held[-64:]]
    band = max(set(bands), key=bands.count) if None not in bands else None
    if band is None or bands.count(band) < 64:
        checks.check(f"{label}one band in lock", False, f"bands {sorted(set(bands), key=str)}")
        return

    # K_DCO: the secant over 64 codes around the frequency-locked code (DR-2, DR-3)
    secant = secant_hz_per_code(plant, band, locked_fine)
    measured_kdco = values[h.MEASURED_KDCO] / 2 ** 21 * F_REF
    kdco_error = measured_kdco / secant - 1
    checks.check(f"{label}K_DCO measured within 3 %", abs(kdco_error) < 0.03,
                 f"{measured_kdco / 1e6:.4f} MHz per code against {secant / 1e6:.4f} "
                 f"({100 * kdco_error:+.1f} %)")

    true_g = loop.parameters.tdc_step_s * target
    measured_g = values[h.MEASURED_TDC_GAIN] / 65536
    g_error = measured_g / true_g - 1
    checks.check(f"{label}TDC gain learnt within 2 %", abs(g_error) < 0.02,
                 f"g {measured_g:.5f} against {true_g:.5f} ({100 * g_error:+.1f} %)")

    # loop gain where the loop really sits (DR-9 budget 0.88 to 1.14)
    fines = [s.fine for s in held[-64:] if s.fine is not None]
    if len(fines) < 64:
        checks.check(f"{label}loop-gain factor within 0.88 to 1.14", False, "unknown FINE in lock")
        return
    mean_fine = round(sum(fines) / len(fines))
    local = plant.gain_hz_per_code(band, mean_fine)
    factor = loop_gain_factor(local, measured_kdco, measured_g, true_g)
    checks.check(f"{label}loop-gain factor within 0.88 to 1.14", 0.88 <= factor <= 1.14,
                 f"{factor:.3f} at fine code {mean_fine}")
    kp = values[h.MEASURED_ALPHA] / 256 * measured_kdco / F_REF
    ki = values[h.MEASURED_RHO] / 256 * measured_kdco / F_REF
    checks.check(f"{label}alpha and rho scaled to the measured K_DCO",
                 abs(kp / h.DESIGN_KP - 1) < 0.03 and abs(ki / h.DESIGN_KI - 1) < 0.03,
                 f"Kp {kp:.4f} against {h.DESIGN_KP:.4f}, Ki {ki:.5f} against {h.DESIGN_KI:.5f}")


async def cold_start_case(dut, corner, n, seed):
    checks = h.Checks(dut, f"cold_start_{corner}")
    try:
        h.start_clock(dut)
        await h.reset(dut)
        rng = random.Random(seed)
        loop = h.Loop(dut, CornerParameters.corner(corner), seed=seed,
                      start_phase_cycles=rng.random())
        loop.start()
        _, locked = await cold_start(dut, loop, n, checks)
        if locked is not None:
            await check_locked_loop(dut, loop, n, checks)
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def cold_start_tt(dut):
    await cold_start_case(dut, "tt", 32, seed=1)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def cold_start_slow(dut):
    await cold_start_case(dut, "slow", 32, seed=2)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def cold_start_fast(dut):
    await cold_start_case(dut, "fast", 24, seed=3)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def cold_start_slow_cold(dut):
    """The band search counts band 24 at mid code (3.8 GHz) here, so the count must follow it."""
    await cold_start_case(dut, "slow_cold", 32, seed=4)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def random_starts(dut):
    """DR-5: random start phases, divide ratios and corners must all lock in time."""
    checks = h.Checks(dut, "random_starts")
    rng = random.Random(2026)
    try:
        h.start_clock(dut)
        for run in range(6):
            corner = rng.choice(["tt", "slow", "fast"])
            n = rng.randint(24, 32)
            await h.reset(dut)
            loop = h.Loop(dut, CornerParameters.corner(corner), seed=100 + run,
                          start_phase_cycles=rng.random() * 64)
            loop.start()
            await cold_start(dut, loop, n, checks, label=f"run {run} ({corner}, N {n}): ")
            loop.stop()
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def band_sweep(dut):
    """DR-3: band choice, K_DCO and g over every divide ratio at every corner and the measured DCO."""
    checks = h.Checks(dut, "band_sweep")
    try:
        h.start_clock(dut)
        for corner in ("tt", "slow", "fast", "tt_measured"):
            for n in range(24, 33):
                await h.reset(dut)
                loop = h.Loop(dut, CornerParameters.corner(corner), seed=300 + n,
                              start_phase_cycles=0.37 * n)
                loop.start()
                label = f"{corner}, N {n}: "
                _, locked = await cold_start(dut, loop, n, checks, label=label)
                if locked is not None:
                    await check_locked_loop(dut, loop, n, checks, label=label)
                loop.stop()
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def gear_change(dut):
    """DR-8: the phase error stays under 1/8 cycle across the change from wide to nominal gear."""
    checks = h.Checks(dut, "gear_change")
    try:
        h.start_clock(dut)
        await h.reset(dut)
        loop = h.Loop(dut, CornerParameters.tt(), seed=11, start_phase_cycles=0.61)
        loop.start()
        _, locked = await cold_start(dut, loop, 29, checks)
        await h.run_cycles(loop, 128)
        wide = [s for s in loop.history if s.status is not None and s.status.wide_gear_active]
        changes = [b.cycle for a, b in zip(loop.history, loop.history[1:])
                   if a.status is not None and b.status is not None
                   and a.status.wide_gear_active and not b.status.wide_gear_active]
        checks.check("wide gear used during acquisition", bool(wide))
        checks.check("one change to the nominal gear", len(changes) == 1, f"at cycles {changes}")
        if changes:
            window = loop.history[max(changes[0] - 8, 0):changes[0] + 100]
            errors = [s.phase_error for s in window]
            known = [abs(e) for e in errors if e is not None]
            worst = max(known, default=None)
            checks.check("phase error under 1/8 cycle across the gear change",
                         len(known) == len(errors) and worst is not None and worst < 0.125,
                         f"largest {worst} cycle from 8 before to 100 after cycle {changes[0]}")
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def nonlinear_kdco(dut):
    """DR-2: K_DCO running 0.73 to 1.34 of mid-code with targets near either end, and the measured DCO."""
    checks = h.Checks(dut, "nonlinear_kdco")
    try:
        h.start_clock(dut)
        base = CornerParameters.tt()
        for run, (n, share) in enumerate([(27, 0.12), (30, 0.5), (31, 0.88)]):
            await h.reset(dut)
            loop = h.Loop(dut, base, seed=200 + run, start_phase_cycles=0.3 * run)
            # shift the DCO so that N f_ref sits at this share of one band's fine range
            band = max(b for b in range(32) if loop.plant.frequency_hz(b, 0) <= n * F_REF)
            low, high = loop.plant.frequency_hz(band, 0), loop.plant.frequency_hz(band, 255)
            loop.plant.drift_hz = n * F_REF - (low + share * (high - low))
            loop.start()
            _, locked = await cold_start(dut, loop, n, checks)
            if locked is not None:
                await check_locked_loop(dut, loop, n, checks, label=f"N {n}, share {share}: ")
            loop.stop()

        # the DCO as the dco bench measured it at tt, whose K_DCO falls to 0.89 of mid-code in
        # the top quarter of the fine range
        measured = CornerParameters.tt_measured()
        for run, n in enumerate((26, 31, 32)):
            await h.reset(dut)
            loop = h.Loop(dut, measured, seed=220 + run, start_phase_cycles=0.45 * run)
            loop.start()
            _, locked = await cold_start(dut, loop, n, checks)
            if locked is not None:
                await check_locked_loop(dut, loop, n, checks, label=f"measured DCO, N {n}: ")
            loop.stop()

        # the same DCO with a linear curve, for comparison in the log
        await h.reset(dut)
        linear = dataclasses.replace(base, fine_gain=LINEAR_GAIN)
        loop = h.Loop(dut, linear, seed=210, start_phase_cycles=0.5)
        loop.start()
        _, locked = await cold_start(dut, loop, 30, checks)
        if locked is not None:
            await check_locked_loop(dut, loop, 30, checks, label="linear DCO: ")
        loop.stop()
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def band_drift(dut):
    """R2-2: drift out of a band and back must not leave a band error."""
    checks = h.Checks(dut, "band_drift")
    rate_hz = 8e3
    try:
        h.start_clock(dut)
        await h.reset(dut)
        loop = h.Loop(dut, CornerParameters.tt(), seed=31, start_phase_cycles=0.2)
        loop.start()
        n = 30
        _, locked = await cold_start(dut, loop, n, checks)
        if locked is None:
            return
        await h.run_cycles(loop, 128)
        home = loop.history[-1].band
        direction = {"sign": 1.0}

        # a DCO drifting fast pushes FINE down to 0, so the loop must step one band down
        def ramp(loop_, sample):
            loop_.plant.drift_hz += direction["sign"] * rate_hz

        loop.on_cycle.append(ramp)
        lower = await h.wait_for(loop, lambda s: s.band is not None and s.band != home, 20000)
        checks.check("fast drift moves one band down", lower is not None and lower.band == home - 1,
                     f"band {lower.band if lower else None} from {home}")
        direction["sign"] = 0.0
        relock = await h.wait_for(loop, lambda s: s.locked == 1 or s.error == 1, 2000)
        checks.check("lock again in the lower band", relock is not None and relock.locked == 1)

        direction["sign"] = -1.0
        back = await h.wait_for(loop, lambda s: s.band is not None and s.band > home - 1, 30000)
        checks.check("drift back returns to the home band", back is not None and back.band == home,
                     f"band {back.band if back else None}")
        direction["sign"] = 0.0
        relock = await h.wait_for(loop, lambda s: s.locked == 1 or s.error == 1, 2000)
        checks.check("lock again in the home band", relock is not None and relock.locked == 1)
        await h.run_cycles(loop, 64)
        final = loop.history[-1].status
        checks.check("no band error after the drift", final is not None and not final.band_error
                     and not final.error, f"STATUS 0x{final.raw:04x}" if final else "unknown")
        checks.figure("drift_cycles", loop.cycle)
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def band_beyond_top(dut):
    """DR-6: a target above the top band ends in the band error and never reports lock."""
    checks = h.Checks(dut, "band_beyond_top")
    try:
        h.start_clock(dut)
        await h.reset(dut)
        # the slow corner's DCO scaled so that its top band ends at 3.1 GHz
        slow = CornerParameters.slow()
        scale = 3.1e9 / slow.f_max_hz
        low_dco = dataclasses.replace(slow, f_min_hz=slow.f_min_hz * scale, f_max_hz=3.1e9)
        loop = h.Loop(dut, low_dco, seed=41, start_phase_cycles=0.4)
        loop.start()
        await h.write_register(dut, h.DIVIDE_RATIO, 32)
        await h.write_register(dut, h.CONTROL, h.ENABLE | h.WIDE_GEAR)
        ended = await h.wait_for(loop, lambda s: s.status is not None and s.status.band_error, 4000)
        checks.check("band error set", ended is not None,
                     f"at cycle {ended.cycle}" if ended else "not within 4000 cycles")
        await h.run_cycles(loop, 64)
        reported = [s.cycle for s in loop.history if s.locked != 0]
        checks.check("lock never reported", not reported, f"at cycles {reported[:5]}")
        last = loop.history[-1]
        checks.check("error output and error state", last.error == 1 and last.status is not None
                     and last.status.state == 7,
                     f"error {last.error}, STATUS {last.status.raw if last.status else None}")
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def register_writes(dut):
    """A divide ratio outside 24 to 32 is refused and changes nothing, in lock too."""
    checks = h.Checks(dut, "register_writes")
    try:
        h.start_clock(dut)
        await h.reset(dut)
        loop = h.Loop(dut, CornerParameters.tt(), seed=51, running=True, start_phase_cycles=0.1)
        loop.start()
        await h.close_from_presets(dut, loop, 28)
        locked = await h.wait_for(loop, lambda s: s.locked == 1, 600)
        checks.check("preset loop locks", locked is not None)

        before = await h.read_registers(dut, range(16))
        for value in (23, 33, 0, 63):
            await h.write_register(dut, h.DIVIDE_RATIO, value)
            await h.run_cycles(loop, 4)
            after = await h.read_registers(dut, range(16))
            status = h.Status(after[h.STATUS]) if after[h.STATUS] is not None else None
            checks.check(f"divide ratio {value} refused", status is not None
                         and status.divide_ratio_refused and after[h.DIVIDE_RATIO] == 28,
                         f"DIVIDE_RATIO {after[h.DIVIDE_RATIO]}, STATUS "
                         f"{after[h.STATUS]}")
            same = [address for address in range(16)
                    if address not in (h.STATUS, h.PHASE_ERROR, h.LIVE_CODE)
                    and after[address] != before[address]]
            checks.check(f"divide ratio {value} changes nothing else", not same,
                         f"changed registers {same}")
            checks.check(f"lock held after the refused write of {value}",
                         all(s.locked == 1 for s in loop.history[-4:]))

        for address in range(h.STATUS, 16):
            await h.write_register(dut, address, 0xFFFF)
        await h.run_cycles(loop, 4)
        after = await h.read_registers(dut, range(16))
        same = [address for address in range(h.MEASURED_KDCO, h.PHASE_ERROR)
                if after[address] != before[address]]
        checks.check("read-only registers ignore writes", not same, f"changed {same}")

        await h.write_register(dut, h.DIVIDE_RATIO, 26)
        await h.run_cycles(loop, 4)
        after = await h.read_registers(dut, [h.STATUS, h.DIVIDE_RATIO])
        status = h.Status(after[h.STATUS]) if after[h.STATUS] is not None else None
        checks.check("accepted write clears the refusal", status is not None
                     and not status.divide_ratio_refused and after[h.DIVIDE_RATIO] == 26)
    finally:
        checks.finish()


async def preset_run(dut, step_cycle=None, cycles=260):
    await h.reset(dut)
    loop = h.Loop(dut, CornerParameters.tt(), seed=61, running=True, start_phase_cycles=0.25)
    if step_cycle is not None:
        loop.phase_step(step_cycle, -0.1)
    loop.start()
    await h.close_from_presets(dut, loop, 30)
    await h.run_cycles(loop, cycles)
    loop.stop()
    return loop.history


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def latency(dut):
    """CP-5: cycles from the REF edge that measures a phase step to the first FINE that moves."""
    checks = h.Checks(dut, "latency")
    try:
        h.start_clock(dut)
        step_cycle = 200
        reference = await preset_run(dut)
        stepped = await preset_run(dut, step_cycle)
        length = min(len(reference), len(stepped))
        try:
            measured = latency_cycles([s.fine for s in reference[:length]],
                                      [s.fine for s in stepped[:length]], step_cycle)
            checks.check("runs agree before the step", True)
        except BenchError as error:
            measured = None
            checks.check("runs agree before the step", False, str(error))
        checks.figure("latency_cycles", measured)
        checks.check(f"latency is the model's {h.MODEL_LATENCY_CYCLES} cycles",
                     measured == h.MODEL_LATENCY_CYCLES, f"{measured} cycles")
        moved = [b.cycle for a, b in zip(reference, stepped)
                 if a.cycle >= step_cycle and a.fine != b.fine]
        rose = [b.cycle for a, b in zip(reference, stepped) if a.cycle >= step_cycle
                and a.fine is not None and b.fine is not None and b.fine > a.fine]
        checks.check("a late DCO raises FINE", bool(moved) and rose and rose[0] == moved[0])
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def reset_unknowns(dut):
    """Output bits that are ever unknown after reset, register_read_data at every address."""
    checks = h.Checks(dut, "reset_unknowns")
    unknown = set()

    def sample(label):
        for port in outputs:
            text = h.bits(getattr(dut, port))
            for position, bit in enumerate(reversed(text)):
                if bit not in "01":
                    unknown.add(f"{port}[{position}]{label}")

    async def sample_all():
        sample("")
        address = dut.register_address.value
        for register in range(16):
            dut.register_address.value = register
            await Timer(1, unit="ps")
            text = h.bits(dut.register_read_data)
            for position, bit in enumerate(reversed(text)):
                if bit not in "01":
                    unknown.add(f"register {register:x}[{position}]")
        dut.register_address.value = address

    try:
        outputs = [port for port in output_ports(TOP_RTL) if port != "register_read_data"]
        dut.reset_n.value = 0
        dut.register_write.value = 0
        dut.register_address.value = 0
        dut.register_write_data.value = 0
        dut.code.value = 0
        dut.count.value = 0
        await Timer(1, unit="ns")
        await sample_all()
        h.start_clock(dut)
        for _ in range(4):
            await FallingEdge(dut.ref_clock)
            await sample_all()
        dut.reset_n.value = 1

        loop = h.Loop(dut, CornerParameters.tt(), seed=71, start_phase_cycles=0.3)
        loop.start()
        for _ in range(16):
            await FallingEdge(dut.ref_clock)
            await sample_all()
        await h.write_register(dut, h.CONTROL, h.ENABLE | h.WIDE_GEAR)
        for _ in range(400):
            await RisingEdge(dut.ref_clock)
            await Timer(500, unit="ps")
            sample("")
            await FallingEdge(dut.ref_clock)
            await sample_all()
        checks.figure("unknown_bits", len(unknown))
        checks.figure("unknown_names", sorted(unknown)[:40])
    finally:
        checks.write()


# restarts

def plant_edges(samples, ref_period_s=h.REF_PERIOD_PS * 1e-12):
    """REF edges and rising DCO edges of consecutive samples, from the plant's phase and frequency.

    The DCO runs at one frequency through each reference period, so its edges follow from the
    phase at the REF edge. The last sample only closes the period before it.
    """
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} samples, need at least 2")
    ref, edges = [], []
    for sample, following in zip(samples, samples[1:]):
        if following.cycle != sample.cycle + 1:
            raise BenchError(f"samples {sample.cycle} and {following.cycle} are not consecutive")
        phase, frequency = sample.phase_cycles, sample.frequency_hz
        if phase is None or frequency is None or not frequency > 0:
            raise BenchError(f"cycle {sample.cycle}: no DCO phase or frequency")
        if following.phase_cycles is None \
                or abs(following.phase_cycles - phase - frequency * ref_period_s) > 1e-6:
            raise BenchError(f"cycle {following.cycle}: phase does not follow the frequency")
        start = sample.cycle * ref_period_s
        ref.append(start)
        edge = math.ceil(phase)
        while edge < following.phase_cycles:
            edges.append(start + (edge - phase) / frequency)
            edge += 1
    return edges, ref


def plant_lock_error_ps(samples, n, cycles=32):
    """The lock row's figure on the plant: rms DCO edge error against N reference periods."""
    edges, ref = plant_edges(samples)
    try:
        return lock_error_ps(edges, ref, n, cycles)
    except ValueError as error:
        raise BenchError(str(error)) from None


RESTART_STATES = {
    # name: (STATUS state, wide gear active, cycles into the state)
    "bias wait": (1, None, (2, 15, 45)),
    "band search": (2, None, (2, 15, 80)),
    "gain calibration": (3, None, (2, 100, 150)),
    "LMS": (4, None, (2, 150, 380)),
    "wide gear": (5, True, (2, 30, 60)),
    "tracking": (6, None, (2, 60, 200)),
}

# corner, divide ratio of the first run and the one written as a restart, one a cycle offset
RESTART_RUNS = (("tt", 30, 26), ("slow", 26, 31), ("fast", 31, 25))


def in_state(state, wide_gear):
    def condition(sample):
        status = sample.status
        return status is not None and status.state == state \
            and (wide_gear is None or status.wide_gear_active == wide_gear)
    return condition


async def restart_action(dut, loop, kind, n):
    """Make the restart; returns the cycles of the REF edges that take its first and last write.

    A write returns just after its edge, before the loop has sampled it, so the edge's cycle is
    the length of the history at that moment.
    """
    if kind == "divide_ratio":
        await h.write_register(dut, h.DIVIDE_RATIO, n)
        taken = last = len(loop.history)
    elif kind == "start":
        await h.write_register(dut, h.CONTROL, h.ENABLE | h.WIDE_GEAR | h.START)
        taken = last = len(loop.history)
    elif kind == "enable":
        await h.write_register(dut, h.CONTROL, h.WIDE_GEAR)
        taken = len(loop.history)
        await h.run_cycles(loop, 2)
        await h.write_register(dut, h.CONTROL, h.ENABLE | h.WIDE_GEAR)
        last = len(loop.history)
    else:
        raise BenchError(f"unknown restart {kind!r}")
    await h.run_cycles(loop, 0)
    return taken, last


async def restart_run(dut, checks, kind, state_name, offset, run, seed):
    """Restart a cold start in one state and judge the run that follows against the plant."""
    corner, n_first, n_next = RESTART_RUNS[run]
    if kind != "divide_ratio":
        n_next = n_first
    state, wide_gear, _ = RESTART_STATES[state_name]
    label = f"{kind} in {state_name} +{offset} ({corner}, N {n_first} to {n_next}): "

    await h.reset(dut)
    rng = random.Random(seed)
    loop = h.Loop(dut, CornerParameters.corner(corner), seed=seed,
                  start_phase_cycles=rng.random() * 64)
    loop.start()
    try:
        await h.write_register(dut, h.DIVIDE_RATIO, n_first)
        await h.write_register(dut, h.CONTROL, h.ENABLE | h.WIDE_GEAR)
        entered = await h.wait_for(loop, in_state(state, wide_gear), 2 * LOCK_LIMIT_CYCLES)
        if entered is None:
            checks.check(f"{label}state reached", False, f"last STATUS {loop.history[-1].status}")
            return
        await h.run_cycles(loop, offset - 1)

        first, last = await restart_action(dut, loop, kind, n_next)
        taken = loop.history[first]
        checks.check(f"{label}restart taken in {state_name}",
                     in_state(state, wide_gear)(taken) and taken.cycle - entered.cycle == offset,
                     f"cycle {taken.cycle}, entered at {entered.cycle}, last write at {last}, "
                     f"STATUS {taken.status.raw:04x}" if taken.status else "STATUS unknown")

        locked = await h.wait_for(loop, lambda s: s.locked == 1 or s.error == 1, LOCK_LIMIT_CYCLES)
        if locked is None or locked.locked != 1:
            final = loop.history[-1].status
            checks.check(f"{label}lock within {LOCK_LIMIT_CYCLES} cycles", False,
                         f"no lock, STATUS {final.raw:04x}" if final else "STATUS unknown")
        else:
            checks.check(f"{label}lock within {LOCK_LIMIT_CYCLES} cycles", True,
                         f"{locked.cycle - taken.cycle} cycles")
            await check_locked_loop(dut, loop, n_next, checks, label)
            try:
                error_ps = plant_lock_error_ps(loop.history[-34:], n_next)
            except BenchError as error:
                error_ps = None
                detail = str(error)
            else:
                detail = f"{error_ps:.2f} ps rms over the last 32 cycles"
            checks.check(f"{label}edge error within the lock row",
                         error_ps is not None and error_ps <= LOCK_ERROR_MAX_PS, detail)

        # from the edge after the write on, lock or not
        after = loop.history[first + 1:]
        errors = [s.cycle for s in after if s.error != 0 or s.status is None
                  or s.status.error_bits or s.status.state == 7]
        checks.check(f"{label}no error state after the restart", not errors,
                     f"error at cycles {errors[:5]}" if errors else "")
    finally:
        loop.stop()


async def restart_case(dut, kind, seed):
    checks = h.Checks(dut, f"restart_{kind}")
    try:
        h.start_clock(dut)
        for state_index, (state_name, (_, _, offsets)) in enumerate(RESTART_STATES.items()):
            for run, offset in enumerate(offsets):
                await restart_run(dut, checks, kind, state_name, offset, run,
                                  seed + 10 * state_index + run)
    finally:
        checks.finish()


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def restart_divide_ratio(dut):
    """A divide ratio written in every calibration state ends locked at the new N f_ref."""
    await restart_case(dut, "divide_ratio", seed=400)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def restart_start(dut):
    """A start in every calibration state ends in lock."""
    await restart_case(dut, "start", seed=500)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def restart_enable(dut):
    """Enable cleared and set again in every calibration state ends in lock."""
    await restart_case(dut, "enable", seed=600)

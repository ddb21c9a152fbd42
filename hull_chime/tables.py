"""Sizing tables for hull-chime from ngspice runs on the kit models."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from hull_chime import measure
from hull_chime.spice import SpiceError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "tables"

CORNERS = {
    "tt": {"mos": "mos_tt", "hbt": "hbt_typ", "vdd": 1.20, "vcml": 1.80, "temp": 27},
    "slow": {"mos": "mos_ss", "hbt": "hbt_wcs", "vdd": 1.14, "vcml": 1.71, "temp": 105},
    "fast": {"mos": "mos_ff", "hbt": "hbt_bcs", "vdd": 1.26, "vcml": 1.89, "temp": -40},
}

# gm/ID sweeps: lengths in um and the supply that sets the gate range and half of it the drain
MOSFETS = {
    "sg13_lv_nmos": {"lengths": (0.13, 0.26, 0.5, 1.0), "supply": "vdd", "polarity": 1},
    "sg13_lv_pmos": {"lengths": (0.13, 0.26, 0.5, 1.0), "supply": "vdd", "polarity": -1},
    "sg13_hv_nmos": {"lengths": (0.45, 0.9), "supply": "vcml", "polarity": 1},
    "sg13_hv_pmos": {"lengths": (0.45, 0.9), "supply": "vcml", "polarity": -1},
}
MOS_WIDTH_UM = 2.0
VGS_STEP = 0.01
OP_VALUES = ("ids", "gm", "gds", "fug", "vdss", "vth")

NPN_VCE = 0.9
NPN_BASE_CURRENTS = np.logspace(-9, math.log10(60e-6), 25)
NPN_PROBE_HZ = 10e9

INVERTER_WIDTHS_UM = (0.3, 0.5, 1.0, 2.0, 4.0)
INVERTER_FANOUTS = (1, 4)
PMOS_RATIO = 2.0

TSPC_WIDTHS_UM = (0.3, 0.5, 1.0, 2.0)
TSPC_DELAY_GHZ = 2.0
TSPC_COARSE_STEP_GHZ = 2.0
TSPC_LIMIT_GHZ = 40.0
TSPC_BISECTIONS = 3
TSPC_CYCLES = 16
TSPC_JUDGED = 8
TSPC_POINTS_PER_CYCLE = 100


class TableError(RuntimeError):
    pass


# deck handling

def fill(template, values):
    text = (TEMPLATES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise TableError(f"{template}: unfilled fields {leftover}")
    return text


def write_table(path, columns, rows):
    """Write rows (one list of numbers per row) under the column names as CSV."""
    columns = list(columns)
    if not columns or len(set(columns)) != len(columns):
        raise ValueError("column names must be given and distinct")
    data = np.asarray(rows, dtype=float)
    if data.ndim != 2 or data.shape[0] == 0:
        raise ValueError("no rows to write")
    if data.shape[1] != len(columns):
        raise ValueError(f"{data.shape[1]} values a row for {len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("table holds NaN or infinity")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(columns)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(path):
    """Read a table written by write_table as {column: array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    columns = lines[0].split(",")
    try:
        data = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise ValueError(f"{path}: ragged rows")
    return {name: data[:, k] for k, name in enumerate(columns)}


# gm/ID

def instance(device, length):
    return f"x{device.split('_', 1)[1]}_{round(length * 1000)}"


def gmid_tables(corner, folder, out):
    settings = CORNERS[corner]
    sources = {
        "sg13_lv_nmos": ("vgn", "dn", "gn"), "sg13_lv_pmos": ("vgp", "dp", "gp"),
        "sg13_hv_nmos": ("vghn", "dhn", "ghn"), "sg13_hv_pmos": ("vghp", "dhp", "ghp"),
    }
    devices = []
    sweeps = []
    for device, spec in MOSFETS.items():
        source, drain, gate = sources[device]
        vectors = []
        for length in spec["lengths"]:
            name = instance(device, length)
            devices.append(f"{name} {drain} {gate} 0 0 {device} w={MOS_WIDTH_UM}u l={length}u ng=1")
            vectors += [f"@n.{name}.n{device}[{value}]" for value in OP_VALUES]
        top = settings[spec["supply"]]
        sweeps.append(f"save {' '.join(vectors)}")
        # pMOS gates are swept negative, so their source runs from -top up to 0 to keep the scale rising
        if spec["polarity"] > 0:
            sweeps.append(f"dc {source} 0 {top:.4f} {VGS_STEP}")
        else:
            sweeps.append(f"dc {source} {-top:.4f} 0 {VGS_STEP}")
        sweeps.append(f"wrdata gmid_{device}.txt {' '.join(vectors)}")
        sweeps.append("destroy all")

    deck = fill("gmid.sp", {
        "MOS": settings["mos"], "TEMP": settings["temp"],
        "VDS_LV": f"{settings['vdd'] / 2:.4f}", "VDS_HV": f"{settings['vcml'] / 2:.4f}",
        "DEVICES": "\n".join(devices), "SWEEPS": "\n".join(sweeps)})
    outputs = [f"gmid_{device}.txt" for device in MOSFETS]
    run_ngspice(folder, "gmid", deck, outputs)

    written = []
    for device, spec in MOSFETS.items():
        data = list(measure.read_wrdata(Path(folder) / f"gmid_{device}.txt").values())
        expected = 1 + len(OP_VALUES) * len(spec["lengths"])
        if len(data) != expected:
            raise TableError(f"gmid_{device}.txt: {len(data)} columns, expected {expected}")
        vgs = np.abs(data[0])
        rows = []
        for k, length in enumerate(spec["lengths"]):
            values = dict(zip(OP_VALUES, data[1 + k * len(OP_VALUES):1 + (k + 1) * len(OP_VALUES)]))
            current = np.abs(values["ids"])
            gm = np.abs(values["gm"])
            keep = current > 1e-12 * MOS_WIDTH_UM
            for j in np.nonzero(keep)[0]:
                rows.append([length, vgs[j], current[j] / MOS_WIDTH_UM, gm[j] / current[j],
                             values["fug"][j] / 1e9, gm[j] / max(abs(values["gds"][j]), 1e-18),
                             abs(values["vdss"][j]), abs(values["vth"][j])])
        rows.sort(key=lambda row: (row[0], row[1]))
        path = Path(out) / f"gmid_{device}_{corner}.csv"
        written.append(write_table(path, ["l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v", "ft_ghz",
                                          "gm_gds", "vdsat_v", "vth_v"], rows))
    return written


# npn13G2

def npn_table(corner, folder, out):
    settings = CORNERS[corner]
    deck = fill("npn.sp", {
        "HBT": settings["hbt"], "TEMP": settings["temp"], "VCE": NPN_VCE,
        "IBASE": " ".join(f"{value:.4e}" for value in NPN_BASE_CURRENTS),
        "FPROBE": f"{NPN_PROBE_HZ:.4e}"})
    log = run_ngspice(folder, "npn", deck, [])
    rows = []
    for line in log.splitlines():
        if line.startswith("npn_point"):
            try:
                ic, ib, vbe, h21 = (float(field) for field in line.split()[1:5])
            except ValueError:
                raise TableError(f"npn: unreadable line {line!r}") from None
            rows.append([ic, ib, ic / ib, vbe, h21 * NPN_PROBE_HZ / 1e9])
    if len(rows) != len(NPN_BASE_CURRENTS):
        raise TableError(f"npn: {len(rows)} points printed, expected {len(NPN_BASE_CURRENTS)}")
    path = Path(out) / f"npn13G2_{corner}.csv"
    return [write_table(path, ["ic_a", "ib_a", "beta", "vbe_v", "ft_ghz"], rows)]


# inverter delay

def edge_pairs(start, end):
    """Pair each start time with the first end time after it."""
    pairs = []
    for time in start:
        later = end[end > time]
        if later.size:
            pairs.append(later[0] - time)
    return np.array(pairs)


def inverter_table(corner, folder, out):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    chains = []
    nodes = []
    cases = []
    for width in INVERTER_WIDTHS_UM:
        for fanout in INVERTER_FANOUTS:
            tag = f"{round(width * 1000)}_{fanout}"
            size = f"wn={width}u wp={width * PMOS_RATIO}u"
            chains.append(f"r{tag} src s0_{tag} 100")
            stages = [f"s0_{tag}", f"s1_{tag}", f"a_{tag}", f"y_{tag}"]
            for k in range(3):
                chains.append(f"xi{k}_{tag} {stages[k]} {stages[k + 1]} vdd 0 inv {size}")
                # every stage sees the same fan-out, so the input edge of the stage under test is realistic
                extra = fanout - 1 if k < 2 else fanout
                for j in range(extra):
                    chains.append(f"xd{k}_{j}_{tag} {stages[k + 1]} n{k}_{j}_{tag} vdd 0 inv {size}")
            nodes += [f"v(a_{tag})", f"v(y_{tag})"]
            cases.append((width, fanout))

    deck = fill("inverter.sp", {"MOS": settings["mos"], "TEMP": settings["temp"], "VDD": vdd,
                                "CHAINS": "\n".join(chains), "NODES": " ".join(nodes)})
    run_ngspice(folder, "inverter", deck, ["inverter.txt"])
    data = list(measure.read_wrdata(Path(folder) / "inverter.txt").values())
    time = data[0]
    rows = []
    for k, (width, fanout) in enumerate(cases):
        vin, vout = data[1 + 2 * k], data[2 + 2 * k]
        settled = 1.0e-9
        in_rise = measure.rising_edges(time, vin, vdd / 2)
        in_fall = measure.falling_edges(time, vin, vdd / 2)
        out_rise = measure.rising_edges(time, vout, vdd / 2)
        out_fall = measure.falling_edges(time, vout, vdd / 2)
        tphl = edge_pairs(in_rise[in_rise > settled], out_fall)
        tplh = edge_pairs(in_fall[in_fall > settled], out_rise)
        low_rise = measure.rising_edges(time, vout, 0.2 * vdd)
        high_fall = measure.falling_edges(time, vout, 0.8 * vdd)
        rise = edge_pairs(low_rise[low_rise > settled], measure.rising_edges(time, vout, 0.8 * vdd))
        fall = edge_pairs(high_fall[high_fall > settled], measure.falling_edges(time, vout, 0.2 * vdd))
        if min(tphl.size, tplh.size, rise.size, fall.size) == 0:
            raise TableError(f"inverter wn={width} fan-out {fanout}: output did not switch")
        rows.append([width, width * PMOS_RATIO, fanout, tphl[0] * 1e12, tplh[0] * 1e12,
                     (tphl[0] + tplh[0]) / 2 * 1e12, rise[0] * 1e12, fall[0] * 1e12])
    path = Path(out) / f"inverter_delay_{corner}.csv"
    return [write_table(path, ["wn_um", "wp_um", "fanout", "tphl_ps", "tplh_ps", "tpd_ps",
                               "rise_ps", "fall_ps"], rows)]


# TSPC divide-by-2

def tspc_run(corner, folder, width, frequency):
    """Simulate one divider at one clock frequency; return (divides, clock-to-q s, power W)."""
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    period = 1 / frequency
    edge = min(20e-12, 0.1 * period)
    deck = fill("tspc.sp", {
        "MOS": settings["mos"], "TEMP": settings["temp"], "VDD": vdd,
        "WN": f"{width}u", "WP": f"{width * PMOS_RATIO}u",
        "WBN": f"{2 * width}u", "WBP": f"{2 * width * PMOS_RATIO}u",
        "PERIOD": f"{period:.6e}", "HIGH": f"{period / 2 - edge:.6e}", "EDGE": f"{edge:.6e}",
        "TSTEP": f"{period / TSPC_POINTS_PER_CYCLE:.6e}", "TSTOP": f"{TSPC_CYCLES * period:.6e}"})
    run_ngspice(folder, "tspc", deck, ["tspc.txt"])
    data = measure.read_wrdata(Path(folder) / "tspc.txt")
    time, clock, q, supply = (data[key] for key in ("time", "v(clk)", "v(q)", "i(vddf)"))

    # a divider counts as working when the output halves the clock and still swings
    # beyond 20 % and 80 % of VDD, because the next stage is clocked by it
    start = (TSPC_CYCLES - TSPC_JUDGED) * period
    window = time >= start
    swing = q[window].min() < 0.2 * vdd and q[window].max() > 0.8 * vdd
    q_rise = measure.rising_edges(time, q, vdd / 2)
    q_rise = q_rise[q_rise >= start]
    periods = np.diff(q_rise)
    divides = (swing and q_rise.size >= TSPC_JUDGED // 2 - 1 and periods.size > 0
               and np.all(np.abs(periods - 2 * period) < 0.1 * period))
    if not divides:
        return False, math.nan, math.nan

    clock_rise = measure.rising_edges(time, clock, vdd / 2)
    q_edges = np.sort(np.concatenate([q_rise, measure.falling_edges(time, q, vdd / 2)]))
    q_edges = q_edges[q_edges >= start]
    delays = []
    for edge_time in q_edges:
        before = clock_rise[clock_rise < edge_time]
        delays.append(edge_time - before[-1])
    power = -vdd * np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    return True, float(np.mean(delays)), float(power)


def tspc_table(corner, folder, out):
    rows = []
    for width in TSPC_WIDTHS_UM:
        ok, delay, power = tspc_run(corner, folder, width, TSPC_DELAY_GHZ * 1e9)
        if not ok:
            raise TableError(f"tspc w={width}: does not divide at {TSPC_DELAY_GHZ} GHz")
        passing = TSPC_DELAY_GHZ
        failing = None
        frequency = passing + TSPC_COARSE_STEP_GHZ
        while frequency <= TSPC_LIMIT_GHZ:
            if tspc_run(corner, folder, width, frequency * 1e9)[0]:
                passing = frequency
                frequency += TSPC_COARSE_STEP_GHZ
            else:
                failing = frequency
                break
        if failing is None:
            raise TableError(f"tspc w={width}: still divides at {TSPC_LIMIT_GHZ} GHz")
        for _ in range(TSPC_BISECTIONS):
            middle = (passing + failing) / 2
            if tspc_run(corner, folder, width, middle * 1e9)[0]:
                passing = middle
            else:
                failing = middle
        rows.append([width, width * PMOS_RATIO, delay * 1e12, passing,
                     power / (TSPC_DELAY_GHZ * 1e9) * 1e15])
    path = Path(out) / f"tspc_div2_{corner}.csv"
    return [write_table(path, ["wn_um", "wp_um", "clk_to_q_ps", "fmax_ghz", "energy_fj_per_cycle"],
                        rows)]


def build(corner, out, work=None):
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}; choose from {', '.join(CORNERS)}")
    steps = (gmid_tables, npn_table, inverter_table, tspc_table)
    written = []
    if work is not None:
        Path(work).mkdir(parents=True, exist_ok=True)
        for step in steps:
            written += step(corner, work, out)
        return written
    with tempfile.TemporaryDirectory(prefix="hc_tables_") as folder:
        for step in steps:
            written += step(corner, folder, out)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hull_chime.tables",
                                     description="Make gm/ID, npn13G2 and delay tables with ngspice.")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--work", help="run folder to keep for inspection (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        written = build(args.corner, args.out, args.work)
    except (TableError, SpiceError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

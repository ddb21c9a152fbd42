"""Count bench: the count through converter, divider and counter at every code the band search counts."""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hull_chime import bench_dco, measure
from hull_chime.bench_model import BenchError, Simulator, code_bits

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "count.sp"
COLUMNS = ["v(vdd)", "v(outp)", "v(outn)", "v(ckv)", "v(div2)", "v(q0)"]

REFERENCE_HZ = 100e6
BANDS = 32
FINE_CODES = 256
MID_CODE = 128

# The search's path for the highest ratio holds the highest code that any ratio counts
# (band_search: a kept trial only ever moves up), and the lowest ratio's path the lowest.
DIVIDE_RATIOS = (32, 24)

# A divider that drops one edge in the window reads several percent slow. The divided outputs
# are read from 2 ns, a nanosecond after the divider, counter and gate have come up.
TOLERANCE = 0.01
SETTLED_S = 2e-9
LEAST_EDGES = {"v(div2)": 4, "v(q0)": 3}
RATIOS = {"v(div2)": 2, "v(q0)": 4}
WORKERS = 2


# measurement of one run

def count_follows(data):
    """(ring Hz, divided outputs that follow the ring, those that do not) of one run.

    DIV2 must run at exactly half the ring's frequency and Q0 at a quarter, each
    within TOLERANCE, from the mean period between its first and last rising edge at
    half the supply from SETTLED_S on. An output with fewer than its least number of
    edges there does not follow.
    """
    t = data["time"]
    ring = bench_dco.frequency(t, data["v(outp)"], data["v(outn)"])
    vdd = float(np.mean(data["v(vdd)"]))
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V")
    following, failing = [], []
    for name, ratio in RATIOS.items():
        edges = measure.rising_edges(t, data[name], vdd / 2)
        edges = edges[edges >= SETTLED_S]
        if edges.size < LEAST_EDGES[name]:
            failing.append(f"{name} {edges.size} edges")
            continue
        divided = (edges.size - 1) / (edges[-1] - edges[0])
        error = ratio * divided / ring - 1
        (following if abs(error) < TOLERANCE else failing).append(f"{name} {100 * error:+.2f} %")
    return ring, following, failing


# the band search of the logic, on the ring's own frequency

def search_codes(measure_code, divide_ratio):
    """Codes that rtl/band_search.sv counts for one divide ratio, in order.

    measure_code(band, fine) gives the ring's frequency. The trials keep a band whose
    mid-code frequency is not above N f_ref, the nearer of the kept band and the one
    above is then counted at fine 0 and 255, and one step toward the target is allowed.
    """
    target = divide_ratio * REFERENCE_HZ
    visited = []

    def deviation(band, fine):
        visited.append((band, fine))
        return measure_code(band, fine) - target

    result, band, bit = 0, 16, 4
    kept = rejected = None
    while True:
        value = deviation(band, MID_CODE)
        if value <= 0:
            result, kept = band, value
        else:
            rejected = value
        if bit == 0:
            break
        bit -= 1
        band = result | (1 << bit)
    nearest = result + 1 if kept is not None and rejected is not None and rejected < -kept else result

    band, stepped = nearest, False
    while True:
        if deviation(band, 0) > 0:
            if stepped or band == 0:
                break
            band, stepped = band - 1, True
            continue
        if deviation(band, FINE_CODES - 1) >= 0 or stepped or band == BANDS - 1:
            break
        band, stepped = band + 1, True
    return visited


class Runs:
    """One transient a code, shared between the searches."""

    def __init__(self, simulator, temperature):
        self.simulator = simulator
        self.temperature = temperature
        self.lock = threading.Lock()
        self.pending = {}
        self.results = {}

    def _run(self, band, fine):
        parameters = {**code_bits("band", band, 5), **code_bits("fine", fine, 8),
                      "guess_temperature": self.temperature}
        folder = self.simulator.run(f"count_b{band}_f{fine}", DECK, parameters)
        return count_follows(measure.read_wrdata(folder / "count_run.txt", COLUMNS))

    def frequency_hz(self, band, fine):
        key = (int(band), int(fine))
        with self.lock:
            if key not in self.pending:
                self.pending[key] = threading.Event()
                owner = True
            else:
                owner = False
        if owner:
            try:
                self.results[key] = self._run(*key)
            except (BenchError, ValueError) as error:
                self.results[key] = error
            self.pending[key].set()
        self.pending[key].wait()
        result = self.results[key]
        if isinstance(result, Exception):
            raise result
        return result[0]


def report(runs, paths, out=sys.stdout):
    """Print each code the searches counted and return the figures."""
    codes = sorted({code for path in paths.values() for code in path})
    print("band  fine  ring_ghz  follows  does_not_follow", file=out)
    errors = 0
    for code in codes:
        ring, following, failing = runs.results[code]
        errors += bool(failing)
        print(f"{code[0]:4d}  {code[1]:4d}  {ring / 1e9:8.4f}  {', '.join(following) or '-'}  "
              f"{', '.join(failing) or '-'}", file=out)
    for ratio, path in paths.items():
        print(f"path for N {ratio}: " + " ".join(f"{band}/{fine}" for band, fine in path), file=out)
    return {
        "count_error": errors,
        "codes": len(codes),
        "top_ghz": max(runs.results[code][0] for code in codes) / 1e9,
    }


def run(folder, header, netlist, temperature, out=sys.stdout):
    runs = Runs(Simulator(folder, header, netlist), temperature)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {ratio: pool.submit(search_codes, runs.frequency_hz, ratio) for ratio in DIVIDE_RATIOS}
        paths = {ratio: future.result() for ratio, future in futures.items()}
    figures = report(runs, paths, out)

    # The ring's top code, which a search counts only where the top band is near the target
    runs.frequency_hz(BANDS - 1, FINE_CODES - 1)
    ring, _, failing = runs.results[(BANDS - 1, FINE_CODES - 1)]
    print(f"top code: ring {ring / 1e9:.4f} GHz, {', '.join(failing) or 'the count follows'}", file=out)
    figures["ring_top_ghz"] = ring / 1e9
    figures["ring_top_follows"] = int(not failing)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)
    return figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"bench_count: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        run(*(os.environ[name] for name in names[:3]), temperature)
    except (BenchError, ValueError) as error:
        print(f"bench_count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

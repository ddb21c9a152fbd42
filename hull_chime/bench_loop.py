"""Lock error of the settling run, read from the files its deck writes.

The deck writes two files into its run folder:

    loop_setup.txt   echo "divide_ratio = 32" > loop_setup.txt
    loop_edges.txt   wrdata loop_edges.txt v(ckv) v(ref)

CKV is the DCO's CMOS clock and REF the reference, both top-level nodes,
and either wrdata layout is read. Edges are rising crossings of 0.6 V.
The run must hold at least 33 REF rising edges with the DCO edges after
them. The figure is measure.lock_error_ps over the last 32 REF cycles.
"""

import os
import sys
from pathlib import Path

from hull_chime import measure

THRESHOLD = 0.6
EDGES_FILE = "loop_edges.txt"
SETUP_FILE = "loop_setup.txt"


def figures(folder):
    folder = Path(folder)
    setup = measure.read_settings(folder / SETUP_FILE, ["divide_ratio"])
    waves = measure.read_wrdata(folder / EDGES_FILE, ["v(ckv)", "v(ref)"])
    time = waves["time"]
    dco = measure.rising_edges(time, waves["v(ckv)"], THRESHOLD)
    ref = measure.rising_edges(time, waves["v(ref)"], THRESHOLD)
    return {"lock_error_ps": measure.lock_error_ps(dco, ref, setup["divide_ratio"])}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench_loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(folder)
    except ValueError as error:
        print(f"bench_loop: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

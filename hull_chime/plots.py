"""Datasheet plots from bench run folders: python3 -m hull_chime.plots tuning|lock FOLDER OUT.png"""

import sys

import numpy as np

from hull_chime import bench_dco, measure


def tuning(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    results = bench_dco.read_runs(folder)
    runs = {key: value["f"] for key, value in results.items()}
    ranges = bench_dco.band_ranges(runs)
    band = bench_dco.swept_band(runs)
    codes, frequencies = bench_dco.fine_curve(runs, band)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    bands = np.array(sorted(ranges))
    lows = np.array([ranges[b][0] for b in bands]) / 1e9
    highs = np.array([ranges[b][1] for b in bands]) / 1e9
    left.vlines(bands, lows, highs, linewidth=4)
    left.axhspan(2.4, 3.2, alpha=0.15)
    left.set_xlabel("band")
    left.set_ylabel("frequency (GHz), fine 0 to 255")
    right.plot(codes, frequencies / 1e9, "o-", markersize=3)
    right.axhline(3.2, linestyle=":")
    right.set_xlabel(f"fine code, band {band}")
    right.set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = measure.read_wrdata(f"{folder}/loop_edges.txt", ["v(ckv)", "v(ref)"])
    time = waves["time"]
    dco = measure.rising_edges(time, waves["v(ckv)"], 0.6)
    ref = measure.rising_edges(time, waves["v(ref)"], 0.6)
    ref = ref[(ref > dco[0]) & (ref < dco[-1])]
    nearest = np.array([dco[np.argmin(np.abs(dco - edge))] for edge in ref])
    offset = (nearest - ref) * 1e12

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(ref * 1e6, offset, ".-", markersize=3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("nearest DCO edge after REF (ps)")
    figure.tight_layout()
    figure.savefig(out)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("tuning", "lock"):
        print(__doc__, file=sys.stderr)
        return 2
    {"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())

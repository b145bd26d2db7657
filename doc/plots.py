#!/usr/bin/env python3
"""Draws doc/tuning_tt.png and doc/lock_tt.png from the vco bench and the whole-loop run at tt."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def tuning(table, output):
    rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"{table} holds no frequencies")
    curves = {}
    for band, code, frequency, *_ in rows:
        curves.setdefault(int(band), []).append((int(code), float(frequency)))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.get_cmap("viridis")
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([c for c, _ in points], [f for _, f in points], marker="o", markersize=3,
                  color=colours(band / 15))
        axes.annotate(f"{band}", (points[-1][0], points[-1][1]), xytext=(4, -3),
                      textcoords="offset points", fontsize=7)
    axes.axhspan(0.8, 1.0, color="0.9", zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning at tt by band, extracted ring (vco bench)")
    axes.set_xlim(-30, 1120)
    figure.tight_layout()
    figure.savefig(output)


def lock(trace, output):
    data = np.load(trace)
    closure = float(data["closure"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot((data["centres"] - closure) * 1e6, data["errors"])
    top.axhline(100, color="0.5", linestyle="--")
    top.axhline(-100, color="0.5", linestyle="--")
    top.set_ylabel("1 µs frequency error (ppm)")
    top.set_title("Whole transistor loop at tt, N = 18 (make loop, extracted ring)")
    times = (data["code_times"] - closure) * 1e6
    keep = times >= (data["centres"][0] - closure) * 1e6 - 0.5
    bottom.step(times[keep], data["codes"][keep], where="post")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time after loop closure (µs)")
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco-table", type=Path,
                        default=RUNS / "purtick.sim.vco" / "spec" / "vco" / "tt" / "vco_table.txt")
    parser.add_argument("--lock-trace", type=Path,
                        default=ROOT / "build" / "loop_whole" / "spec" / "loop" / "tt" / "int_whole_trace.npz")
    arguments = parser.parse_args()
    for path in (arguments.vco_table, arguments.lock_trace):
        if not path.exists():
            sys.exit(f"plots: {path} is missing; run the vco bench at tt and make loop first")
    tuning(arguments.vco_table, ROOT / "doc" / "tuning_tt.png")
    lock(arguments.lock_trace, ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    main()

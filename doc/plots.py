#!/usr/bin/env python3
"""Draws doc/tuning_tt.png and doc/lock_tt.png from the vco bench and the whole-loop run at tt, and
the phase noise by source at the model bench's worst corner (doc/phase_noise_CORNER.png)."""

import argparse
import json
import math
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


def worst_corner(records):
    """The model bench's noise record, of those given, whose worst integer N has the most jitter."""
    data = [json.loads(Path(record).read_text()) for record in records]
    if not data:
        raise ValueError("no noise records")
    return max(data, key=lambda record: record["worst"]["jitter_s"])


def phase_noise(data, output):
    worst = data["worst"]
    point = data["points"][f"{worst['point']:g}"]
    ring, ictl = point["ring"], point["ictl"]
    offsets = np.asarray(ring["offset_hz"])

    # open-loop L(f) of each source; a current into ictl is FM at K_i
    levels = {name: np.asarray(value) for name, value in ring["by_source"].items()}
    frequency = np.asarray(ictl["freq_hz"])
    for name, current in ictl["by_source"].items():
        ratio = ring["k_i_hz_per_a"] ** 2 * np.asarray(current) / (2 * frequency ** 2)
        levels[name] = 10 * np.interp(np.log10(offsets), np.log10(frequency), np.log10(np.maximum(ratio, 1e-30)))

    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    left.semilogx(offsets, ring["l_dbc_hz"], color="black", linewidth=2, label="ring, all devices")
    for name, value in levels.items():
        left.semilogx(offsets, value, linewidth=1, linestyle="-" if name.startswith("ring") else "--", label=name)
    left.set_xlim(1e4, 1e8)
    left.set_ylim(-160, -60)
    left.set_xlabel("offset (Hz)")
    left.set_ylabel("L(f), open loop (dBc/Hz)")
    left.set_title(f"By source at N = {worst['point']:g}, {ring['f_carrier_hz'] / 1e9:.3f} GHz", fontsize=10)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6, loc="lower left")

    # each group's total above its sources
    groups = {"ring": [name for name in worst["by_source"] if name.startswith("ring ")]}
    groups["control node"] = [name for name in worst["by_source"] if name not in groups["ring"]]
    names, values, budgets = [], [], []
    for group, members in groups.items():
        names += [f"{group}, all"] + members
        values += [math.sqrt(sum(worst["by_source"][name] ** 2 for name in members)) * 1e12]
        values += [worst["by_source"][name] * 1e12 for name in members]
        budgets += [worst["group_budget_ps"][group]] + [worst["budget_ps"].get(name) for name in members]
    rows = np.arange(len(names))
    colours = ["tab:red" if budget is not None and value > budget else "tab:blue"
               for value, budget in zip(values, budgets)]
    right.barh(rows, values, color=colours)
    right.scatter([budget for budget in budgets if budget is not None],
                  [row for row, budget in zip(rows, budgets) if budget is not None],
                  marker="|", s=200, color="black", label="budget")
    right.set_yticks(rows, names, fontsize=7)
    right.invert_yaxis()
    right.set_xlabel("jitter, 10 kHz to 25 MHz (ps rms)")
    right.set_title(f"Closed loop at N = {worst['n']:g}, the worst: {worst['jitter_s'] * 1e12:.1f} ps in all",
                    fontsize=10)
    right.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Phase noise and jitter by source at {data['corner']} (estimate)", fontsize=11)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco-table", type=Path,
                        default=RUNS / "purtick.sim.vco" / "spec" / "vco" / "tt" / "vco_table.txt")
    parser.add_argument("--lock-trace", type=Path,
                        default=ROOT / "build" / "loop_whole" / "spec" / "loop" / "tt" / "int_whole_trace.npz")
    parser.add_argument("--noise", type=Path, nargs="+",
                        default=[RUNS / "purtick.sim.model" / "spec" / "model" / corner / "noise.json"
                                 for corner in ("tt", "ss_hot", "ff_cold")],
                        help="the model bench's noise records; the corner with the most jitter is drawn")
    parser.add_argument("plots", nargs="*", choices=["tuning", "lock", "phase_noise"],
                        help="the plots to draw, every one when none is named")
    arguments = parser.parse_args()
    plots = {"tuning": [arguments.vco_table], "lock": [arguments.lock_trace], "phase_noise": arguments.noise}
    chosen = arguments.plots or list(plots)
    for name in chosen:
        for path in plots[name]:
            if not path.exists():
                sys.exit(f"plots: {path} is missing; run the vco bench at tt, the model bench at every corner "
                         "and make loop first")
    if "tuning" in chosen:
        tuning(arguments.vco_table, ROOT / "doc" / "tuning_tt.png")
    if "lock" in chosen:
        lock(arguments.lock_trace, ROOT / "doc" / "lock_tt.png")
    if "phase_noise" in chosen:
        data = worst_corner(arguments.noise)
        phase_noise(data, ROOT / "doc" / f"phase_noise_{data['corner']}.png")


if __name__ == "__main__":
    main()

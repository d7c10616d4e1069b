"""Tuning curves of every band from the oscillator bench's tuning tables.

usage: python3 scripts/plot_tuning.py RUN_FOLDER OUT.png [--run NAME]

The run folder is a sign-off run's (it holds osc/CORNER_temp_T/tuning.csv), or one osc
folder of it.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fracn.measure import MeasureError  # noqa: E402
from fracn.osc import Tuning, read_tuning  # noqa: E402


def label(folder):
    match = re.match(r"(tt|ss|ff)_\S*?_temp_(-?\d+)$", folder.name)
    if not match:
        raise SystemExit(f"{folder}: no corner and temperature in the folder name")
    return match.group(1), int(match.group(2))


def folders(run):
    if (run / "tuning.csv").exists():
        return [run]
    found = sorted(path.parent for path in (run / "osc").glob("*/tuning.csv"))
    if not found:
        raise SystemExit(f"{run}: no osc/*/tuning.csv")
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--run", help="name of the run, printed under the plot")
    args = parser.parse_args(argv)
    try:
        runs = sorted((label(folder), folder, read_tuning(folder / "tuning.csv")) for folder in folders(args.run_folder))
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
    corners = sorted({corner for (corner, _), _, _ in runs}, key="tt ss ff".split().index)

    figure, axes = plt.subplots(1, len(corners), figsize=(3.6 * len(corners), 3.6), sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
    for axis, corner in zip(axes[0], corners):
        for (name, temp), _, table in runs:
            if name != corner:
                continue
            tuning = Tuning(*table)
            lo, hi = tuning.vcs[0], tuning.vcs[-1]
            sweep = np.linspace(lo, hi, 60)
            style = "-" if temp < 25 else "--"
            for band in range(16):
                curve = [tuning.frequency(band, vc) / 1e9 for vc in sweep]
                axis.plot(sweep, curve, style, color=colours[band], linewidth=0.8)
            quarter = (hi - lo) / 4
            for edge in (lo + quarter, hi - quarter):
                axis.axvline(edge, color="grey", linestyle=style, linewidth=0.6)
        axis.axhspan(4.0, 6.0, color="orange", alpha=0.15)
        axis.set_yscale("log")
        ticks = [0.5, 1, 2, 4, 6, 10, 16]
        axis.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
        axis.minorticks_off()
        axis.set_title(f"{corner}: solid -40 C, dashed 125 C", fontsize=8)
        axis.set_xlabel("vc (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("ring frequency (GHz), bands 0 to 15", fontsize=8)
    figure.text(0.5, 0.01, args.run or str(args.run_folder), ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.png, dpi=75)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Phase noise by source in both trim modes, from the CSV that model.report writes.

usage: python3 scripts/plot_phase_noise.py CSV_OR_RUN_FOLDER OUT.png [--corner NAME] [--run NAME]

A sign-off run's folder stands for its model/CORNER/params_phase_noise.csv.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np


def read(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or header[0] != "offset_hz":
            raise ValueError(f"{path}: not a phase-noise table")
        values = np.array([[float(v) for v in row] for row in reader if row])
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(header):
        raise ValueError(f"{path}: table has no data or ragged rows")
    return header, values


def grouped(header, values, mode):
    """One curve a source; the ring's devices, on every node, add up as one."""
    curves = {}
    for index, name in enumerate(header):
        if not name.startswith(mode + ":"):
            continue
        label = name.split(":", 1)[1]
        if label.startswith("ring") and ":" in label:
            label = "ring devices"
        curves[label] = curves.get(label, 0.0) + values[:, index]
    if not curves:
        raise ValueError(f"no {mode} columns")
    return curves


def table_path(source, corner):
    if source.is_dir():
        return source / "model" / corner / "params_phase_noise.csv"
    return source


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--corner", default="ss_0p665v_125c")
    parser.add_argument("--run", help="name of the run, printed under the plot")
    args = parser.parse_args(argv)
    path = table_path(args.csv, args.corner)
    try:
        header, values = read(path)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.4), sharey=True)
    offset = values[:, 0]
    for axis, mode in zip(axes, ("trim", "fallback")):
        curves = grouped(header, values, mode)
        for label, curve in curves.items():
            style = {"color": "black", "linewidth": 2} if label == "total" else \
                {"linestyle": "--", "color": "grey"} if label == "free-running ring" else {}
            axis.semilogx(offset, 10 * np.log10(curve), label=label, **style)
        axis.set_title(f"{mode} codes (model estimate)")
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-200, -40)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("L (dBc/Hz)")
    axes[1].legend(fontsize=8)
    corner = args.corner if args.csv.is_dir() else path.parent.name
    figure.text(0.5, 0.01, f"{corner}, {args.run or path}", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Tuning curves of every band from the oscillator bench's tuning tables.

usage: python3 scripts/plot_tuning.py OUT.png RUN_FOLDER...

Each run folder holds the tuning.csv that benches/osc.tcl writes; its name carries the
corner and temperature (for example ss_0p665v_125c_temp_125).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fracn.osc import Tuning, read_tuning  # noqa: E402


def label(folder):
    match = re.match(r"(tt|ss|ff)_\S*?_temp_(-?\d+)$", folder.name)
    if not match:
        raise SystemExit(f"{folder}: no corner and temperature in the folder name")
    return match.group(1), int(match.group(2))


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    out = Path(argv[0])
    runs = sorted((label(Path(folder)), Path(folder)) for folder in argv[1:])
    corners = sorted({corner for (corner, _), _ in runs}, key="tt ss ff".split().index)
    figure, axes = plt.subplots(1, len(corners), figsize=(3.6 * len(corners), 3.4), sharey=True, squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 16))
    for axis, corner in zip(axes[0], corners):
        for (name, temp), folder in runs:
            if name != corner:
                continue
            bands, vcs, frequencies = read_tuning(folder / "tuning.csv")
            tuning = Tuning(bands, vcs, frequencies)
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
    figure.tight_layout()
    figure.savefig(out, dpi=75)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Lock transient of the loop bench's settling run.

usage: python3 scripts/plot_lock.py OUT.png SETTLE_FOLDER VDD [TITLE]

The folder is the settling run's own (it holds settle.dat).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fracn.loop import SETTLE_COLUMNS, nearest_errors  # noqa: E402
from fracn.measure import crossings  # noqa: E402
from fracn.waves import read_table  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out, folder, vdd = Path(argv[0]), Path(argv[1]), float(argv[2])
    title = argv[3] if len(argv) > 3 else folder.name
    table = read_table(folder / "settle.dat", SETTLE_COLUMNS)
    time = table["time"]
    ref = crossings(time, table["ref_d"], vdd / 2)
    div = crossings(time, table["div_a"], vdd / 2)
    error = nearest_errors(ref, div)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    upper.plot(ref * 1e6, error * 1e12, ".", markersize=2)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title, fontsize=9)
    upper.grid(alpha=0.3)
    step = max(1, time.size // 4000)
    lower.plot(time[::step] * 1e6, table["vc"][::step], label="vc")
    lower.plot(time[::step] * 1e6, table["vdd_ring"][::step], label="vdd_ring")
    lower.set_xlabel("time (µs)")
    lower.set_ylabel("V")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])

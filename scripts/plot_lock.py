"""Lock transient of the loop bench's settling run.

usage: python3 scripts/plot_lock.py RUN_FOLDER OUT.png [--corner NAME] [--run NAME]

The run folder is a sign-off run's (it holds loop/CORNER/settle/settle.dat); the supply,
which sets the crossing level, is read from the corner's name.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fracn.loop import SETTLE_COLUMNS, nearest_errors  # noqa: E402
from fracn.measure import MeasureError, crossings  # noqa: E402
from fracn.waves import read_table  # noqa: E402


def supply(corner):
    match = re.fullmatch(r"(tt|ss|ff)_(\d+)p(\d+)v_m?\d+c", corner)
    if not match:
        raise SystemExit(f"{corner}: no supply in the corner's name")
    return float(f"{match.group(2)}.{match.group(3)}")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--corner", default="tt_0p70v_25c")
    parser.add_argument("--run", help="name of the run, printed in the title")
    args = parser.parse_args(argv)
    vdd = supply(args.corner)
    try:
        table = read_table(args.run_folder / "loop" / args.corner / "settle" / "settle.dat", SETTLE_COLUMNS)
        time = table["time"]
        ref = crossings(time, table["ref_d"], vdd / 2)
        div = crossings(time, table["div_a"], vdd / 2)
        error = nearest_errors(ref, div)
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
    if ref.size < 2 or error.size != ref.size:
        raise SystemExit(f"error: {args.run_folder}: too few reference edges to plot")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.plot(ref * 1e6, error * 1e12, ".", markersize=2)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"settling run at {args.corner}\n{args.run or args.run_folder}", fontsize=8)
    upper.grid(alpha=0.3)
    step = max(1, time.size // 4000)
    lower.plot(time[::step] * 1e6, table["vc"][::step], label="vc")
    lower.plot(time[::step] * 1e6, table["vdd_ring"][::step], label="vdd_ring")
    lower.set_xlabel("time (µs)")
    lower.set_ylabel("V")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Spur of one channel from every k-th LMS start over one residue wrap, a line a start.

usage: python3 scripts/spur_starts.py PARAMS N STRIDE [WORKERS]
"""

import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import params, spur  # noqa: E402
from model.loop import Loop  # noqa: E402


def one(path, n, start):
    p = params.load(path)
    r = spur.run(p, Loop(p, n), start=start)
    first, last = r.span
    return start, r.spur_dbc, r.offset_hz, int(r.gains[first:last].min()), int(r.gains[first:last].max())


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    path, n, stride = argv[0], float(argv[1]), int(argv[2])
    workers = int(argv[3]) if len(argv) == 4 else 1
    period = spur.fractional_period(n)
    if not period or stride < 1:
        print(f"N = {n} has no residue wrap, or the stride {stride} is not positive", file=sys.stderr)
        return 2
    starts = list(range(0, period, stride))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(one, [path] * len(starts), [n] * len(starts), starts))

    root = Path(__file__).resolve().parents[1]
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    print(f"# written by scripts/spur_starts.py on commit {commit}: python3 scripts/spur_starts.py {' '.join(argv)}")
    own = spur.starts(n)
    print(f"# {path}, N = {n}, starts 0 to {starts[-1]} in steps of {stride} (the spur row takes {len(own)}:"
          f" {own[0]} to {own[-1]})")
    print("start  spur_dbc  line_khz  gain")
    for start, dbc, hz, low, high in rows:
        print(f"{start:5d}  {dbc:8.3f}  {hz / 1e3:8.1f}  {low} to {high}")
    worst = max(rows, key=lambda row: row[1])
    chosen = [row for row in rows if row[0] in own]
    picked = max(chosen, key=lambda row: row[1]) if chosen else None
    print(f"worst over these starts: {worst[1]:.3f} dBc at +{worst[0]}")
    if picked:
        print(f"worst over the row's own starts among them: {picked[1]:.3f} dBc at +{picked[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

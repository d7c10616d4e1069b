"""Delay pushing of a block from runs at two supply voltages."""

import sys

import numpy as np

from fracn.measure import MeasureError, crossings
from fracn.waves import read_table


def edge_delay(time, trigger, target, level, settle, trigger_rising=True, target_rising=True):
    """Mean delay from each target crossing back to the latest trigger crossing before it,
    over the target crossings after `settle`."""
    starts = crossings(time, trigger, level, rising=trigger_rising)
    ends = crossings(time, target, level, rising=target_rising)
    ends = ends[ends > settle]
    if ends.size < 2 or starts.size < 2:
        raise MeasureError("fewer than two edges to time after settling")
    delays = []
    for end in ends:
        before = starts[starts < end]
        if before.size == 0:
            raise MeasureError("a target edge comes before any trigger edge")
        delays.append(end - before[-1])
    delays = np.asarray(delays)
    if np.ptp(delays) > 0.5 * np.min(np.diff(starts)):
        raise MeasureError("target edges follow different trigger edges")
    return float(np.mean(delays))


def pushing(delay_low, delay_high, supply_low, supply_high):
    """Delay change per volt of the block's own supply (s/V)."""
    if not supply_high > supply_low:
        raise MeasureError("the high supply must be above the low one")
    return (delay_high - delay_low) / (supply_high - supply_low)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def main(argv):
    usage = ("usage: python3 -m fracn.pushing LOW.txt HIGH.txt V_LOW V_HIGH LEVEL SETTLE TRIGGER_EDGE TARGET_EDGE"
             " | worst VALUE...")
    if len(argv) >= 2 and argv[0] == "worst":
        try:
            values = [float(word) for word in argv[1:]]
        except ValueError as error:
            raise MeasureError(str(error)) from error
        print(f"worst = {worst(values):.9g}")
        return
    if len(argv) != 8 or argv[6] not in ("rise", "fall") or argv[7] not in ("rise", "fall"):
        raise SystemExit(usage)
    delays = []
    for path, supply in ((argv[0], float(argv[2])), (argv[1], float(argv[3]))):
        table = read_table(path, ["trigger", "target"])
        delays.append(edge_delay(table["time"], table["trigger"], table["target"], float(argv[4]),
                                 float(argv[5]), argv[6] == "rise", argv[7] == "rise"))
    print(f"delay_low = {delays[0]:.9g}")
    print(f"delay_high = {delays[1]:.9g}")
    print(f"pushing_s_per_v = {pushing(delays[0], delays[1], float(argv[2]), float(argv[3])):.9g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"pushing: {error}")

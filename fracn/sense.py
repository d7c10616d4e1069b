"""Decision point of the sense flop from runs at chosen div arrival times."""

import math
import sys

from fracn.measure import MeasureError

CODES = (-16, 0, 15)


def is_early(level, vdd):
    """early read at the end of a run: high means div was taken as ahead of ref."""
    if not (math.isfinite(level) and math.isfinite(vdd)) or vdd <= 0:
        raise MeasureError(f"early level {level} at vdd {vdd} is not a number")
    if not -0.1 * vdd <= level <= 1.1 * vdd:
        raise MeasureError(f"early level {level} V is outside the rails")
    return level > vdd / 2


def bracket(points, vdd):
    """The latest early run and the earliest late one, by source delay.

    points: (delay, skew, level) for each run, with delay the source offset of div
    against ref and skew the same offset measured at the pins. Every early run must
    come before every late one.
    """
    if not points:
        raise MeasureError("no runs")
    for point in points:
        if len(point) != 3 or not all(math.isfinite(value) for value in point):
            raise MeasureError(f"run {point!r} is garbled")
    early = [point for point in points if is_early(point[2], vdd)]
    late = [point for point in points if not is_early(point[2], vdd)]
    if not early:
        raise MeasureError(f"early is low even with div {min(p[0] for p in points) * 1e12:.1f} ps ahead")
    if not late:
        raise MeasureError(f"early is high even with div {max(p[0] for p in points) * 1e12:.1f} ps behind")
    last_early = max(early, key=lambda point: point[0])
    first_late = min(late, key=lambda point: point[0])
    if last_early[0] >= first_late[0]:
        raise MeasureError("early does not change once from high to low as div moves later")
    if last_early[1] >= first_late[1]:
        raise MeasureError("pin skew does not follow the source delay")
    return last_early, first_late


def next_delay(points, vdd):
    """Source delay halfway across the bracket."""
    low, high = bracket(points, vdd)
    return (low[0] + high[0]) / 2


def grid_delay(index, span, levels):
    """Source delay of grid point `index` on the bisection grid of +-span.

    A plain bisection from the two ends, run `levels` times, lands on exactly these
    points, so a search that keeps to them ends on the same final pair of runs.
    """
    count = 2 ** levels
    return span * (2 * index - count) / count


def grid_index(delay, span, levels):
    count = 2 ** levels
    index = round((delay + span) * count / (2 * span))
    if not 0 <= index <= count or abs(grid_delay(index, span, levels) - delay) > 1e-3 * span / count:
        raise MeasureError(f"div delay {delay * 1e12:.4f} ps is not a point of the search grid")
    return index


def start_delays(center, width, span, levels):
    """Two grid points about `width` apart, around an expected decision point."""
    if not (math.isfinite(center) and math.isfinite(width)) or width <= 0 or span <= 0:
        raise MeasureError(f"no search start from centre {center} and width {width}")
    count = 2 ** levels
    steps = max(1, round(width * count / (2 * span)))
    low = round((center + span) * count / (2 * span)) - steps // 2
    low = min(max(low, 0), count - steps)
    return grid_delay(low, span, levels), grid_delay(low + steps, span, levels)


def next_grid_delay(points, vdd, span, levels):
    """Next source delay on the grid, or None once the bracket is one grid step wide.

    Where every run so far falls on one side, the search steps out past the furthest
    run by the width the runs already cover, so it doubles until it holds the flip.
    """
    if not points:
        raise MeasureError("no runs")
    indices = [grid_index(point[0], span, levels) for point in points]
    count = 2 ** levels
    states = [is_early(point[2], vdd) for point in points]
    width = max(1, max(indices) - min(indices))
    if all(states):
        if max(indices) == count:
            bracket(points, vdd)
        return grid_delay(min(count, max(indices) + width), span, levels)
    if not any(states):
        if min(indices) == 0:
            bracket(points, vdd)
        return grid_delay(max(0, min(indices) - width), span, levels)
    low, high = bracket(points, vdd)
    low, high = grid_index(low[0], span, levels), grid_index(high[0], span, levels)
    if high - low <= 1:
        return None
    return grid_delay((low + high) // 2, span, levels)


def decision(points, vdd):
    """Pin skew (div less ref) at which early flips, and the bracket's half width.

    Positive means div must arrive that much after ref before early goes low.
    """
    low, high = bracket(points, vdd)
    return (low[1] + high[1]) / 2, (high[1] - low[1]) / 2


def trim(offsets):
    """Step and reach of the skew trim from the decision points at codes -16, 0 and 15."""
    missing = [code for code in CODES if code not in offsets]
    if missing:
        raise MeasureError(f"no decision point at codes {missing}")
    step = (offsets[15] - offsets[-16]) / (15 - -16)
    if not step > 0:
        raise MeasureError("a higher skew code does not move the decision later")
    return {"step": step, "lo": offsets[-16] - offsets[0], "hi": offsets[15] - offsets[0],
            "range": offsets[15] - offsets[-16]}


def _points(words):
    if len(words) % 3:
        raise MeasureError(f"{len(words)} numbers do not make delay, skew, level triples")
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"unparsed number: {error}") from None
    return [tuple(values[index:index + 3]) for index in range(0, len(values), 3)]


def _numbers(words):
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"unparsed number: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a search setting is not finite")
    return values


def _levels(word):
    try:
        levels = int(word)
    except ValueError:
        raise MeasureError(f"unparsed level count: {word}") from None
    if not 1 <= levels <= 30:
        raise MeasureError(f"level count {levels} is out of range")
    return levels


def _grid_main(argv):
    if argv[0] == "start":
        if len(argv) != 5:
            raise SystemExit("usage: python3 -m fracn.sense start SPAN LEVELS CENTER WIDTH")
        span, center, width = _numbers([argv[1], argv[3], argv[4]])
        low, high = start_delays(center, width, span, _levels(argv[2]))
        print(f"low = {low:.9g}")
        print(f"high = {high:.9g}")
        return
    if len(argv) < 4:
        raise SystemExit("usage: python3 -m fracn.sense grid VDD SPAN LEVELS [DELAY SKEW LEVEL]...")
    vdd, span = _numbers(argv[1:3])
    delay = next_grid_delay(_points(argv[4:]), vdd, span, _levels(argv[3]))
    print("done = 1" if delay is None else f"delay = {delay:.9g}")


def main(argv):
    if argv and argv[0] == "trim":
        if len(argv) != 1 + len(CODES):
            raise SystemExit("usage: python3 -m fracn.sense trim OFFSET_M16 OFFSET_0 OFFSET_15")
        try:
            offsets = dict(zip(CODES, (float(word) for word in argv[1:])))
        except ValueError as error:
            raise MeasureError(f"unparsed number: {error}") from None
        if not all(math.isfinite(value) for value in offsets.values()):
            raise MeasureError("a decision point is not finite")
        for name, value in trim(offsets).items():
            print(f"{name} = {value:.9g}")
        return
    if argv and argv[0] in ("start", "grid"):
        _grid_main(argv)
        return
    if len(argv) < 2 or argv[0] not in ("next", "decision"):
        raise SystemExit("usage: python3 -m fracn.sense next|decision VDD [DELAY SKEW LEVEL]...")
    try:
        vdd = float(argv[1])
    except ValueError:
        raise MeasureError(f"unparsed vdd: {argv[1]}") from None
    points = _points(argv[2:])
    if argv[0] == "next":
        print(f"delay = {next_delay(points, vdd):.9g}")
    else:
        offset, resolution = decision(points, vdd)
        low, high = bracket(points, vdd)
        print(f"offset = {offset:.9g}")
        print(f"resolution = {resolution:.9g}")
        print(f"source = {(low[0] + high[0]) / 2:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])

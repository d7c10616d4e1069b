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
        print(f"offset = {offset:.9g}")
        print(f"resolution = {resolution:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Settling figures of the filter preset, from ngspice wrdata columns."""

import sys

import numpy as np

from fracn.measure import MeasureError, _series


def settle_time(t, v, final, band):
    """Time after which v stays within band of final, by linear interpolation.

    Returns 0 when v never leaves the band. Fails when the last sample is
    outside the band, since the node has then not settled in the record.
    """
    t, v = _series(t, v)
    if not band > 0:
        raise MeasureError("band must be positive")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError("the last sample is outside the band")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    v0, v1 = v[last], v[last + 1]
    edge = final + band if v0 > final else final - band
    return float(t[last] + (edge - v0) / (v1 - v0) * (t[last + 1] - t[last]))


def value_at(t, v, at):
    t, v = _series(t, v)
    if not t[0] <= at <= t[-1]:
        raise MeasureError("time outside the record")
    return float(np.interp(at, t, v))


def settle_figures(t, nodes, band, at, tail):
    """Per node: final value (mean over the last `tail` seconds), settling time and error at `at`."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or tail <= 0 or t[-1] - tail <= t[0]:
        raise MeasureError("record shorter than its tail")
    figures = {}
    for name, v in nodes.items():
        t, v = _series(t, v)
        window = v[t >= t[-1] - tail]
        if np.ptp(window) > band / 10:
            raise MeasureError(f"{name} still moves over the tail")
        final = float(window.mean())
        settle = settle_time(t, v, final, band)
        if settle > t[-1] - tail:
            raise MeasureError(f"{name} settles inside the tail")
        figures[name] = {"final": final, "settle": settle,
                         "error": abs(value_at(t, v, at) - final)}
    return figures


def window_offset(value, low, high):
    """Distance of value from the window's middle, as a share of the half-window (signed)."""
    numbers = np.array([value, low, high], dtype=float)
    if not np.all(np.isfinite(numbers)):
        raise MeasureError("preset or window edge is not a number")
    if not high > low:
        raise MeasureError(f"window {low} to {high} V is empty or reversed")
    return float((value - (low + high) / 2) / ((high - low) / 2))


def main(argv):
    if argv and argv[0] == "offset":
        if len(argv) != 4:
            raise SystemExit("usage: python3 -m fracn.preset offset VALUE LOW HIGH")
        try:
            value, low, high = (float(word) for word in argv[1:])
        except ValueError as error:
            raise MeasureError(f"unparsed number: {error}") from None
        print(f"preset_offset = {window_offset(value, low, high):.6g}")
        return

    # wrdata file with one time column, then one column per node name given
    if len(argv) < 5:
        raise SystemExit("usage: python3 -m fracn.preset FILE BAND AT TAIL NODE...")
    path, band, at, tail = argv[0], float(argv[1]), float(argv[2]), float(argv[3])
    names = argv[4:]
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} nodes")
    figures = settle_figures(data[:, 0], dict(zip(names, data[:, 1:].T)), band, at, tail)
    for name, values in figures.items():
        for key, value in values.items():
            print(f"{name}_{key} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])

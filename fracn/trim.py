"""Trim code of each band from the node's c0 at the codes measured."""

import json
import sys

import numpy as np

from fracn.measure import MeasureError

TRIM_DEFAULT = 4
CODES = 8


def choose(codes):
    """The least-|c0| code of one band, with a tie going to the code nearer the default.

    codes: {code: c0_dc} with codes 0, TRIM_DEFAULT and CODES - 1 at least. c0 must rise
    with the code, since each step adds pull-down and removes pull-up.
    Returns a dict: code, c0, fallback_c0, crossing (c0 at codes 0 and 7 of opposite sign
    or zero) and step (the largest change between neighbouring measured codes, or None).
    """
    try:
        values = {int(code): float(c0) for code, c0 in codes.items()}
    except (AttributeError, TypeError, ValueError) as error:
        raise MeasureError(f"codes {codes!r}: {error}") from error
    for code, c0 in values.items():
        if not 0 <= code < CODES:
            raise MeasureError(f"code {code} is outside 0..{CODES - 1}")
        if not np.isfinite(c0):
            raise MeasureError(f"code {code}: c0 is not finite")
    for code in (0, TRIM_DEFAULT, CODES - 1):
        if code not in values:
            raise MeasureError(f"code {code} was not measured")
    order = sorted(values)
    for low, high in zip(order, order[1:]):
        if values[high] <= values[low]:
            raise MeasureError(f"c0 does not rise from code {low} ({values[low]:.4g}) to code {high} ({values[high]:.4g})")
    best = min(order, key=lambda code: (abs(values[code]), abs(code - TRIM_DEFAULT)))
    steps = [values[high] - values[low] for low, high in zip(order, order[1:]) if high == low + 1]
    return {"code": best, "c0": values[best], "fallback_c0": values[TRIM_DEFAULT],
            "crossing": values[0] * values[CODES - 1] <= 0, "step": max(steps) if steps else None}


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m fracn.trim BANDS.json")
    try:
        with open(argv[0]) as handle:
            bands = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{argv[0]}: {error}") from error
    if not isinstance(bands, dict) or not bands:
        raise MeasureError(f"{argv[0]}: no bands")
    missing = 0
    worst = 0.0
    for band in sorted(bands, key=int):
        if not isinstance(bands[band], dict):
            raise MeasureError(f"band {band}: not a table of codes")
        figures = choose(bands[band])
        step = "none" if figures["step"] is None else f"{figures['step']:.4g}"
        print(f"band {int(band)} code {figures['code']} c0_dc {figures['c0']:.4g} "
              f"fallback_c0_dc {figures['fallback_c0']:.4g} crossing {int(figures['crossing'])} step {step}")
        missing += not figures["crossing"]
        worst = max(worst, abs(figures["c0"]))
    print(f"no_crossing = {missing}")
    print(f"least_c0_worst = {worst:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"trim: {error}")

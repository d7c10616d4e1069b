"""Trim code of each band from its codes' c0 measurements."""

import json
import sys

import numpy as np

from fracn.measure import MeasureError

TRIM_DEFAULT = 4
CODES = 8


def upconversion(devices):
    """Flicker that reaches the 1/f^3 skirt: the sum over devices of K c0^2, with K the
    device's flicker coefficient (A^2, density K / f) and c0 its effective c0."""
    total = 0.0
    for device in devices:
        try:
            scale = float(device["flicker_a2"])
            c0 = float(device["c0"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"device entry {device!r}: {error}") from error
        if not np.isfinite(scale) or not np.isfinite(c0) or scale < 0:
            raise MeasureError(f"device entry {device!r} is not finite")
        total += scale * c0 ** 2
    return total


def choose(codes, tolerance=0.05):
    """The code with the least flicker upconversion. Codes within `tolerance` of the
    least count as tied (5 % is 0.2 dB of flicker phase noise), and a tie goes to the
    least |c0_dc|, then to the code nearest the default.

    codes: {code: {"c0_dc": x, "devices": [...]}} for one band, every code 0..7.
    Returns (code, {code: weight}).
    """
    if sorted(int(code) for code in codes) != list(range(CODES)):
        raise MeasureError(f"codes {sorted(codes)} are not 0..{CODES - 1}")
    weights = {}
    nodes = {}
    for code, record in codes.items():
        try:
            c0 = float(record["c0_dc"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"code {code}: {error}") from error
        if not np.isfinite(c0):
            raise MeasureError(f"code {code}: c0_dc is not finite")
        if not record.get("devices"):
            raise MeasureError(f"code {code}: no device c0")
        weights[int(code)] = upconversion(record["devices"])
        nodes[int(code)] = abs(c0)
    least = min(weights.values())
    tied = [code for code in weights if weights[code] <= least * (1 + tolerance)]
    best = min(tied, key=lambda code: (nodes[code], abs(code - TRIM_DEFAULT)))
    return best, weights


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
    for band in sorted(bands, key=int):
        best, weights = choose(bands[band])
        least = min(bands[band], key=lambda code: abs(float(bands[band][code]["c0_dc"])))
        fallback = weights[TRIM_DEFAULT]
        ratio = weights[best] / fallback if fallback > 0 else float("nan")
        print(f"band {int(band)} code {best} least_c0_code {int(least)} "
              f"c0_dc {float(bands[band][str(best)]['c0_dc']):.4g} "
              f"fallback_c0_dc {float(bands[band][str(TRIM_DEFAULT)]['c0_dc']):.4g} "
              f"upconversion_ratio {ratio:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"trim: {error}")

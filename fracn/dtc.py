"""Transfer-curve figures of the reference dtc."""

import argparse
import sys

import numpy as np

from fracn import measure

CODES = 256
SPAN_START = 16
SPAN = 1.0 / 6.0e9


def figures(delays, span=SPAN, start=SPAN_START):
    """Full scale, mean lsb, peak and fundamental INL, peak DNL of a delay curve.

    delays[k] is the rising-edge delay at code k, in seconds. Times come back in ps.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < start + 4 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("need one finite delay per code")
    full = delays[-1] - delays[0]
    if full <= 0:
        raise measure.MeasureError("delay does not rise with code")
    lsb = full / (delays.size - 1)
    error = measure.inl(delays)
    dnl = np.diff(delays) / lsb - 1.0
    fundamental = measure.inl_fundamental(delays[start:], span)
    return {
        "full_scale_ps": full * 1e12,
        "lsb_ps": lsb * 1e12,
        "inl_pk_ps": float(np.max(np.abs(error))) * 1e12,
        "inl_fund_ps": fundamental * 1e12,
        "dnl_pk_lsb": float(np.max(np.abs(dnl))),
    }


def read_delays(path, count=CODES, limit=None):
    values = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line:
                continue
            try:
                values.append(float(line))
            except ValueError:
                raise measure.MeasureError(f"{path}: not a delay: {line!r}") from None
    delays = np.asarray(values)
    if delays.size != count:
        raise measure.MeasureError(f"{path}: {delays.size} delays, expected {count}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise measure.MeasureError(f"{path}: a delay is not positive")
    if limit is not None and np.any(delays >= limit):
        raise measure.MeasureError(f"{path}: a delay reaches {limit:g} s, so an edge was missed")
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("delays", help="one rising-edge delay per line, code 0 first, in seconds")
    parser.add_argument("--limit", type=float, help="largest believable delay, in seconds")
    args = parser.parse_args(argv)
    try:
        result = figures(read_delays(args.delays, limit=args.limit))
    except (OSError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

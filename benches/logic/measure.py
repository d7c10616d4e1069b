"""Figures the logic cases judge, from plant edges and parameters."""

import numpy as np


class MeasureError(ValueError):
    pass


def edge_errors(refd, div):
    """Each divider edge less the nearest delayed reference edge (s)."""
    refd = np.asarray(refd, dtype=float)
    div = np.asarray(div, dtype=float)
    if refd.size < 2 or div.size == 0:
        raise MeasureError("no edges to compare")
    if np.any(np.diff(refd) <= 0):
        raise MeasureError("reference edges are not in time order")
    index = np.clip(np.searchsorted(refd, div), 1, refd.size - 1)
    before, after = refd[index - 1], refd[index]
    nearest = np.where(np.abs(after - div) < np.abs(before - div), after, before)
    return div - nearest


def ideal_gain(delay, n, fref):
    """DTC gain whose codes above the bias of 16 span one oscillator period, in quarter LSBs."""
    delay = np.asarray(delay, dtype=float)
    if delay.size != 256 or np.any(np.diff(delay) <= 0):
        raise MeasureError("the DTC curve must rise over 256 codes")
    if n <= 0 or fref <= 0:
        raise MeasureError("N and fref must be positive")
    span = delay - delay[16]
    period = 1 / (n * fref)
    if period > span[-1]:
        # beyond the last code, at the mean slope
        return 4 * 239 * period / span[-1]
    return 4 * (np.interp(period, span[16:], np.arange(16, 256)) - 16)


def skew_code(value):
    """Two's complement value of the 5-bit skew trim."""
    if not 0 <= value < 32:
        raise MeasureError(f"skew {value} does not fit 5 bits")
    return value - 32 if value >= 16 else value

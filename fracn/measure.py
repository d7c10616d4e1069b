"""Waveform measurements shared by the benches and the model."""

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("series holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t, v = _series(t, v)
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def period(t, v, level, skip=2):
    """Mean period between rising crossings, after skipping the first ones."""
    edges = crossings(t, v, level, rising=True)[skip:]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges to take a period from")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def duty_cycle(t, v, level, skip=2):
    rise = crossings(t, v, level, rising=True)[skip:]
    fall = crossings(t, v, level, rising=False)
    if rise.size < 3:
        raise MeasureError("fewer than three rising edges to take a duty cycle from")
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError("edges do not alternate")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def band_overlap_pct(bands):
    """Least overlap of adjacent bands as a share of the narrower band.

    bands: (low, high) frequency of each band inside the control window, in any order.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasureError("need two bands or more, each as (low, high)")
    if not np.all(np.isfinite(bands)) or np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasureError("every band needs a high end above its low end")
    bands = bands[np.argsort(bands.mean(axis=1))]
    low, high = bands[:, 0], bands[:, 1]
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(shared / narrower) * 100.0)


def inl(delays):
    """Integral nonlinearity against the end-point line, in the unit of delays."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise MeasureError("need three finite delays or more")
    codes = np.arange(delays.size)
    line = delays[0] + (delays[-1] - delays[0]) * codes / (codes[-1])
    return delays - line


def inl_fundamental(delays, span):
    """Fundamental of the INL over the codes that span one period `span`.

    delays[k] is the delay at code k, from the code where the span starts.
    The INL is taken against the straight line through the span's ends, and
    its first Fourier component over the span is returned as an amplitude.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 4 or not np.all(np.isfinite(delays)):
        raise MeasureError("need four finite delays or more")
    rel = delays - delays[0]
    if rel[-1] < span:
        raise MeasureError("the delays do not reach one period")
    last = int(np.nonzero(rel >= span)[0][0])
    if last < 3:
        raise MeasureError("fewer than four codes in one period")
    part = rel[: last + 1]
    error = inl(part)[:-1]
    phase = 2 * np.pi * np.arange(last) / last
    a = 2 * np.mean(error * np.cos(phase))
    b = 2 * np.mean(error * np.sin(phase))
    return float(np.hypot(a, b))


def lock_figures(ref_edges, div_edges, ring_edges, n, fref, cycles=64):
    """Lock criterion over the last `cycles` reference cycles.

    ref_edges: delayed reference edges at the PFD; div_edges: feedback edges;
    ring_edges: oscillator edges. Returns mean frequency error in ppm of
    n * fref, the peak phase error about its mean, and whether both hold.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ref_edges.size < cycles + 1 or div_edges.size < cycles + 1:
        raise MeasureError("fewer edges than the window needs")
    if ring_edges.size < 3:
        raise MeasureError("no oscillator edges")
    ref = ref_edges[-(cycles + 1):]
    start, stop = ref[0], ref[-1]
    inside = ring_edges[(ring_edges >= start) & (ring_edges <= stop)]
    if inside.size < 3:
        raise MeasureError("no oscillator edges inside the window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    ppm = (frequency / (n * fref) - 1.0) * 1e6
    errors = []
    for edge in ref:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        errors.append(nearest - edge)
    errors = np.asarray(errors)
    if np.max(np.abs(errors)) > 0.5 / fref:
        raise MeasureError("a reference edge has no feedback edge within half a cycle")
    residual = float(np.max(np.abs(errors - errors.mean())))
    return {"ppm": float(ppm), "residual": residual, "mean_error": float(errors.mean()),
            "locked": bool(abs(ppm) <= 100.0 and residual <= 25e-12)}

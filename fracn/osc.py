"""Ring oscillator figures from one transient."""

import sys

import numpy as np

from fracn.measure import MeasureError, _series, band_overlap_pct, crossings, duty_cycle


def mean_over(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples to average over")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def ring_figures(t, ring, vring, branch, clock, settle, drift=0.01):
    """Frequency, supply and duty cycle of a running ring after `settle` seconds.

    branch is the current of the vdd source as SPICE gives it (negative while it supplies).
    Only whole cycles are averaged. The frequency of the first and second half of the
    window must agree within `drift`, or the ring has not settled.
    """
    t, ring = _series(t, ring)
    _, vring = _series(t, vring)
    _, branch = _series(t, branch)
    _, clock = _series(t, clock)
    if settle >= t[-1]:
        raise MeasureError("settle time is past the end of the run")
    late = t >= settle
    swing = np.ptp(ring[late])
    supply = float(np.mean(vring[late]))
    if supply <= 0 or swing < 0.5 * supply:
        raise MeasureError("ring does not oscillate")
    level = (ring[late].max() + ring[late].min()) / 2
    edges = crossings(t[late], ring[late], level, rising=True)
    if edges.size < 5:
        raise MeasureError("fewer than five ring cycles after settling")
    first, last = edges[0], edges[-1]
    frequency = (edges.size - 1) / (last - first)
    half = edges.size // 2
    early = half / (edges[half] - first)
    later = (edges.size - 1 - half) / (last - edges[half])
    change = abs(later / early - 1)
    if change > drift:
        raise MeasureError(f"ring frequency still moves by {change:.2%}")
    clock_level = (clock[late].max() + clock[late].min()) / 2
    return {
        "freq_hz": float(frequency),
        "vring_v": mean_over(t, vring, first, last),
        "supply_a": -mean_over(t, branch, first, last),
        "duty": duty_cycle(t[late], clock[late], clock_level, skip=1),
        "drift": float(change),
    }


def main(argv):
    usage = "usage: python3 -m fracn.osc ring FILE SETTLE DRIFT | overlap LOW HIGH [LOW HIGH]..."
    if len(argv) < 1:
        raise SystemExit(usage)
    if argv[0] == "ring" and len(argv) == 4:
        # wrdata file with one time column, then ring node, vdd_ring, vdd branch and clock
        data = np.loadtxt(argv[1], ndmin=2)
        if data.shape[1] != 5:
            raise MeasureError(f"{argv[1]}: {data.shape[1]} columns, expected 5")
        for name, value in ring_figures(*data.T, float(argv[2]), float(argv[3])).items():
            print(f"{name} = {value:.9g}")
    elif argv[0] == "overlap" and len(argv) >= 5 and len(argv) % 2 == 1:
        bands = np.array([float(word) for word in argv[1:]]).reshape(-1, 2)
        print(f"overlap_pct = {band_overlap_pct(bands):.6g}")
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    main(sys.argv[1:])

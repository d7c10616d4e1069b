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


def duty_change(t, clock, settle):
    """Difference of the clock's duty cycle between the two halves after `settle`.

    The restoring buffers are AC-coupled and settle over nanoseconds, so a duty cycle
    only counts once both halves agree.
    """
    t, clock = _series(t, clock)
    if settle >= t[-1]:
        raise MeasureError("settle time is past the end of the run")
    late = t >= settle
    level = (clock[late].max() + clock[late].min()) / 2
    middle = (settle + t[-1]) / 2
    halves = [(t >= settle) & (t <= middle), t >= middle]
    first, second = (duty_cycle(t[half], clock[half], level, skip=0) for half in halves)
    return abs(second - first)


def duty_error_pct(duties):
    """Worst |duty - 50 %| in percent, duties given as fractions."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size == 0 or not np.all(np.isfinite(duties)):
        raise MeasureError("need one finite duty cycle or more")
    if np.any((duties <= 0) | (duties >= 1)):
        raise MeasureError("a duty cycle lies outside 0 to 1")
    return float(np.max(np.abs(duties - 0.5)) * 100.0)


def read_tuning(path):
    """band, vc, frequency rows of a tuning table, checked."""
    try:
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.shape[1] != 4 or rows.shape[0] == 0:
        raise MeasureError(f"{path}: expected band, trim, vc_v, freq_ghz rows")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 3] <= 0):
        raise MeasureError(f"{path}: a value is not a positive number")
    return rows[:, 0].astype(int), rows[:, 2], rows[:, 3] * 1e9


class Tuning:
    """Frequency of every band over vc, from a sparse table.

    At each measured vc the period is interpolated linearly in the band code between the
    bands measured there, since a band adds a fixed capacitance and the delay follows it.
    Between measured vc points log f is interpolated linearly.
    """

    def __init__(self, bands, vcs, frequencies):
        bands = np.asarray(bands, dtype=int)
        vcs = np.asarray(vcs, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if not (bands.shape == vcs.shape == frequencies.shape) or bands.ndim != 1:
            raise MeasureError("bands, vcs and frequencies must be equal 1-D lists")
        if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
            raise MeasureError("every frequency must be a positive number")
        self.vcs = np.unique(np.round(vcs, 6))
        if self.vcs.size < 2:
            raise MeasureError("need two vc points or more")
        self.known = []
        for vc in self.vcs:
            here = np.isclose(vcs, vc, atol=1e-6)
            codes, index = np.unique(bands[here], return_index=True)
            if codes[0] != 0 or codes[-1] != 15:
                raise MeasureError(f"bands 0 and 15 must both be measured at vc {vc:.4f} V")
            self.known.append((codes, 1.0 / frequencies[here][index]))

    def at_grid(self, band):
        return np.array([1.0 / np.interp(band, codes, periods) for codes, periods in self.known])

    def frequency(self, band, vc):
        if not (self.vcs[0] - 1e-9 <= vc <= self.vcs[-1] + 1e-9):
            raise MeasureError(f"vc {vc:.4f} V lies outside the table")
        return float(np.exp(np.interp(vc, self.vcs, np.log(self.at_grid(band)))))

    def crossing(self, band, target):
        """vc at which the band reaches target; outside the table, the end segment extended."""
        curve = np.log(self.at_grid(band))
        if np.any(np.diff(curve) <= 0):
            raise MeasureError(f"band {band} does not rise with vc")
        goal = np.log(target)
        if curve[0] <= goal <= curve[-1]:
            return float(np.interp(goal, curve, self.vcs))
        pair = slice(0, 2) if goal < curve[0] else slice(-2, None)
        (v0, v1), (c0, c1) = self.vcs[pair], curve[pair]
        return float(v0 + (goal - c0) * (v1 - v0) / (c1 - c0))


def band_search(tuning, vc, target):
    """The sequencer's 4-step search: the highest code still at or above target at vc."""
    band = 0
    for bit in (8, 4, 2, 1):
        if tuning.frequency(band | bit, vc) >= target:
            band |= bit
    return band


def landing(tuning, lo, hi, preset, targets):
    """Band, lock vc and |vlock - vmid| / half-window for each target, and the worst."""
    if not lo < hi:
        raise MeasureError("the window's low end must lie below its high end")
    middle, half = (lo + hi) / 2, (hi - lo) / 2
    rows = []
    for target in targets:
        band = band_search(tuning, preset, target)
        vlock = tuning.crossing(band, target)
        rows.append((target, band, vlock, abs(vlock - middle) / half))
    return rows, max(row[3] for row in rows)


def read_run(path):
    """wrdata file with one time column, then ring node, vdd_ring, vdd branch and clock."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected 5")
    return data


def main(argv):
    usage = (
        "usage: python3 -m fracn.osc ring FILE SETTLE DRIFT | rings SETTLE DRIFT FILE... | clock FILE SETTLE | "
        "clocks SETTLE FILE... | overlap LOW HIGH [LOW HIGH]... | duty DUTY... | landing TABLE LO HI PRESET TARGET..."
    )
    if len(argv) < 1:
        raise SystemExit(usage)
    if argv[0] == "ring" and len(argv) == 4:
        for name, value in ring_figures(*read_run(argv[1]).T, float(argv[2]), float(argv[3])).items():
            print(f"{name} = {value:.9g}")
    elif argv[0] == "rings" and len(argv) >= 4:
        # a run whose waves give no figure is reported as error_N, and the caller decides;
        # a file that can't be read stops the whole call
        settle, drift = float(argv[1]), float(argv[2])
        runs = [read_run(path) for path in argv[3:]]
        for index, data in enumerate(runs):
            try:
                figures = ring_figures(*data.T, settle, drift)
            except MeasureError as error:
                print(f"error_{index} = {error}")
                continue
            for name, value in figures.items():
                print(f"{name}_{index} = {value:.9g}")
    elif argv[0] == "clock" and len(argv) == 3:
        data = read_run(argv[1])
        print(f"duty_change = {duty_change(data[:, 0], data[:, 4], float(argv[2])):.9g}")
    elif argv[0] == "clocks" and len(argv) >= 3:
        settle = float(argv[1])
        for index, path in enumerate(argv[2:]):
            data = read_run(path)
            print(f"duty_change_{index} = {duty_change(data[:, 0], data[:, 4], settle):.9g}")
    elif argv[0] == "overlap" and len(argv) >= 5 and len(argv) % 2 == 1:
        bands = np.array([float(word) for word in argv[1:]]).reshape(-1, 2)
        print(f"overlap_pct = {band_overlap_pct(bands):.6g}")
    elif argv[0] == "duty" and len(argv) >= 2:
        print(f"duty_error_pct = {duty_error_pct([float(word) for word in argv[1:]]):.6g}")
    elif argv[0] == "landing" and len(argv) >= 6:
        bands, vcs, frequencies = read_tuning(argv[1])
        lo, hi, preset = (float(word) for word in argv[2:5])
        rows, worst = landing(Tuning(bands, vcs, frequencies), lo, hi, preset,
                              [float(word) for word in argv[5:]])
        for target, band, vlock, share in rows:
            tag = f"{target / 1e9:.1f}".replace(".", "p")
            print(f"band_{tag}g = {band}")
            print(f"vlock_{tag}g_v = {vlock:.6g}")
            print(f"landing_{tag}g = {share:.6g}")
        print(f"landing = {worst:.6g}")
    else:
        raise SystemExit(usage)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Relock from the stored codes on the same channel."""

import copy
from types import SimpleNamespace

import numpy as np

from fracn import dsm

from . import parallel
from .loop import Loop
from .plant import Plant

PRESET_S = 200e-9
RUN_S = 5e-6
TOLERANCE_S = 5e-12
TAIL = 64
GEAR_CYCLES = 448
ICP_MAX = 15


def gear_code(icp):
    """Pump code of the fast-lock gear: three times the calibrated current, within the code range."""
    return min(3 * icp + 2, ICP_MAX)


def stored_gain(p, n):
    """DTC gain g (quarter LSBs per oscillator period) from the measured transfer's mean slope."""
    lsb = (p.dtc.delay_s[-1] - p.dtc.delay_s[0]) / 255
    return int(round(4 / (n * p.fref_hz) / lsb))


def ring_top(p, band):
    """Highest frequency of one band over the control window (end slopes beyond its points)."""
    curve = p.bands[band]
    top = p.window_v[1]
    v, f = curve.vc_v, curve.freq_hz
    if top <= v[-1]:
        return float(np.interp(top, v, f))
    return float(f[-1] + (top - v[-1]) * (f[-1] - f[-2]) / (v[-1] - v[-2]))


def shifted(p, band, vlock_from, vlock_to):
    """Parameters with one band's tuning curve moved along vc so that it locks at vlock_to."""
    moved = copy.copy(p)
    moved.bands = dict(p.bands)
    curve = copy.copy(p.bands[band])
    curve.vc_v = curve.vc_v + (vlock_to - vlock_from)
    moved.bands[band] = curve

    # div.fmax_hz is the ring's top over the window, where the bench showed the divider
    # counting every ratio, not where it stops; a moved ring carries that top with it
    moved.div = copy.copy(p.div)
    moved.div.fmax_hz = max(p.div.fmax_hz, ring_top(moved, band))
    return moved


def phase_error(div, counts, n, fref, tail=TAIL):
    """Ring edge time less the ideal fractional phase, aligned over the last `tail` edges."""
    ideal = np.asarray(counts, dtype=float) / (n * fref)
    error = np.asarray(div) - ideal
    return error - np.mean(error[-tail:])


def settle_time(times, error, tolerance=TOLERANCE_S):
    """Time after which |error| stays within tolerance (inf if the last sample is outside)."""
    if error.size == 0:
        return float("inf")
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] >= error.size - 1:
        return float("inf")
    return float(times[outside[-1] + 1])


def run(p, loop, vlock, start_v, run_s=RUN_S, seed=0, fast_code=None, fast_cycles=GEAR_CYCLES,
        fast_r_scale=None):
    """Relock time (s from the start of the preset) at one lock point and starting voltage.

    During the gear the pump runs at `fast_code` and R at `fast_r_scale` of R1, by default
    the measured share with the gear resistor switched in (p.lpf.gear_r_scale)."""
    moved = shifted(p, loop.band, loop.vlock, vlock)
    plant = Plant(moved, seed=seed, band=loop.band, icp=loop.icp_code, vc=start_v, c1=start_v,
                  trim=p.trim_table[loop.band])
    nint, nfrac = dsm.channel(loop.n)
    pairs = dsm.sequence(nint, nfrac, stored_gain(p, loop.n), int(run_s * p.fref_hz * 1.5) + 10)
    plant.set_ratio(pairs[0][0])
    plant.set_dtc(pairs[0][1])

    plant.preset_en = True
    plant.advance(PRESET_S)
    plant.preset_en = False
    plant.cp_en = True
    if fast_code is None:
        fast_code = gear_code(loop.icp_code)
    if fast_r_scale is None:
        fast_r_scale = p.lpf.gear_r_scale
    plant.icp = fast_code if fast_cycles else loop.icp_code
    plant.r_scale = fast_r_scale if fast_cycles else 1.0
    references = 0

    # the modulator starts with the close, from its reset pair
    k, count, ratios = 0, 0, dsm.cycle_ratios(pairs)
    times, counts = [], []
    while plant.time < PRESET_S + run_s:
        event = plant.next_event()
        if event.kind == "clk_ref":
            references += 1
            if references == fast_cycles:
                plant.icp = loop.icp_code
                plant.r_scale = 1.0
        elif event.kind == "div_clk":
            count += ratios[k] if k else 0
            times.append(event.time)
            counts.append(count)
            k += 1
            plant.set_ratio(pairs[k][0])
            plant.set_dtc(pairs[k][1])
    # a divider that stopped, or too few edges to align the ideal phase, never settled
    if len(times) <= TAIL:
        return float("inf"), np.array(times), np.array([])
    error = phase_error(times, counts, loop.n, p.fref_hz)
    return settle_time(np.array(times), error), np.array(times), error


def relock_time(p, loop, vlock, start_v, run_s=RUN_S):
    return run(p, loop, vlock, start_v, run_s)[0]


def gear_margin(p, loop, fast_code=None):
    """Bandwidth and phase margin of one channel's loop in the gear: pump at the gear code and
    R at p.lpf.gear_r_scale of R1."""
    geared = copy.copy(p)
    geared.lpf = copy.copy(p.lpf)
    geared.lpf.r_ohm = p.lpf.r_ohm * p.lpf.gear_r_scale
    code = gear_code(loop.icp_code) if fast_code is None else fast_code
    bw_hz, pm_deg = Loop(geared, loop.n, icp_code=code, band=loop.band).crossover()
    return SimpleNamespace(n=loop.n, icp_code=code, bw_hz=bw_hz, pm_deg=pm_deg)


def figures(p, loops=None, run_s=RUN_S):
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    lo, hi = p.window_v
    quarter = (hi - lo) / 4
    cases = [(loop, vlock, start) for loop in loops
             for vlock in (lo + quarter, (lo + hi) / 2, hi - quarter) for start in (lo, hi)]
    times = parallel.starmap(relock_time, [(p, loop, vlock, start, run_s) for loop, vlock, start in cases])
    rows = [SimpleNamespace(n=loop.n, vlock=vlock, start_v=start, relock_s=time)
            for (loop, vlock, start), time in zip(cases, times)]
    worst = max(rows, key=lambda r: r.relock_s)
    # a run that never settles is printed as its own length, a lower bound that fails the row
    bounded = not np.isfinite(worst.relock_s)
    relock_s = PRESET_S + run_s if bounded else worst.relock_s
    return SimpleNamespace(rows=rows, relock_us=relock_s * 1e6, worst=worst, bounded=bounded)


def gear_figures(p, loops=None):
    """Every channel's loop in the gear, and the least phase margin among them."""
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    rows = [gear_margin(p, loop) for loop in loops]
    worst = min(rows, key=lambda row: row.pm_deg)
    return SimpleNamespace(rows=rows, worst=worst, gear_pm_deg=worst.pm_deg)

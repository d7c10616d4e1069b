"""Open-loop gain, lock point, band search and bandwidth calibration."""

from types import SimpleNamespace

import numpy as np
from scipy.optimize import brentq

from .params import BANDS, ICP_CODES
from .regulator import Regulator

BW_TARGET_HZ = 4e6


class LoopError(ValueError):
    pass


def curve_at(curve, vc):
    return float(np.interp(vc, curve.vc_v, curve.freq_hz))


def curve_slope(curve, vc):
    """df/dvc of a tuning curve (Hz/V), central difference over the neighbouring points."""
    v, f = curve.vc_v, curve.freq_hz
    grad = np.gradient(f, v)
    return float(np.interp(vc, v, grad))


def band_search(p, n):
    """Band the 4-step binary search ends on at the preset: the slowest band still at or above N fref."""
    target = n * p.fref_hz
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if trial not in p.bands:
            raise LoopError(f"band {trial} has no tuning curve")
        if curve_at(p.bands[trial], p.preset_v) >= target:
            band = trial
    return band


def lock_point(p, n, band=None):
    """(band, vlock, Kv in Hz/V of vc) for channel N."""
    if band is None:
        band = band_search(p, n)
    curve = p.bands[band]
    target = n * p.fref_hz
    if not curve.freq_hz[0] <= target <= curve.freq_hz[-1]:
        raise LoopError(f"N = {n}: band {band} does not reach {target / 1e9:.3f} GHz over its curve")
    vlock = float(np.interp(target, curve.freq_hz, curve.vc_v))
    return band, vlock, curve_slope(curve, vlock)


def impedance(lpf, s):
    r, c1, c2 = lpf.r_ohm, lpf.c1_f, lpf.c2_f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


class Loop:
    """Linear loop of one channel at one pump code."""

    def __init__(self, p, n, icp_code=None, band=None):
        self.p = p
        self.n = n
        self.regulator = Regulator(p.vreg)
        self.band, self.vlock, self.kv = lock_point(p, n, band)
        lo, hi = p.window_v
        self.in_window = lo <= self.vlock <= hi
        self.icp_code = calibrate(p, n, self.kv, self.regulator) if icp_code is None else icp_code
        self.icp = pump_current(p, self.icp_code)

    def open_loop(self, freq):
        return open_loop(self.p, self.n, self.icp, self.kv, self.regulator, freq)

    def closed(self, freq):
        """G/(1+G) and 1/(1+G)."""
        g = self.open_loop(freq)
        return g / (1 + g), 1 / (1 + g)

    def crossover(self):
        return crossover(self.p, self.n, self.icp, self.kv, self.regulator)

    @property
    def f0(self):
        return self.n * self.p.fref_hz


def pump_current(p, code):
    return 0.5 * (p.pump.up_a[code] + p.pump.dn_a[code])


def open_loop(p, n, icp, kv, regulator, freq):
    """G(f) = Icp Kv Z / (N s), with the PFD's half-period sampling delay and the regulator."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    delay = np.exp(-s / (2 * p.fref_hz))
    return icp * kv * regulator.per_vc(freq) * impedance(p.lpf, s) / (n * s) * delay


def crossover(p, n, icp, kv, regulator):
    """(unity-gain frequency in Hz, phase margin in degrees)."""
    def excess(log_f):
        return np.log(abs(open_loop(p, n, icp, kv, regulator, np.exp(log_f))))

    grid = np.linspace(np.log(1e4), np.log(p.fref_hz / 2), 400)
    values = np.array([excess(x) for x in grid])
    above = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if above.size != 1:
        raise LoopError(f"N = {n}: the loop gain crosses unity {above.size} times below fref/2")
    i = above[0]
    fc = float(np.exp(brentq(excess, grid[i], grid[i + 1], xtol=1e-12)))
    phase = np.degrees(np.angle(open_loop(p, n, icp, kv, regulator, fc)))
    return fc, float(180 + phase)


def calibrate(p, n, kv, regulator):
    """Pump code whose bandwidth is nearest the calibration's target."""
    best = None
    for code in range(ICP_CODES):
        fc, _ = crossover(p, n, pump_current(p, code), kv, regulator)
        if best is None or abs(fc - BW_TARGET_HZ) < best[1]:
            best = (code, abs(fc - BW_TARGET_HZ))
    return best[0]


def channel_loops(p):
    return [Loop(p, float(n)) for n in p.channels]


def figures(p):
    """Worst bandwidth (farthest from target) and worst phase margin over the channels."""
    rows = []
    for loop in channel_loops(p):
        fc, pm = loop.crossover()
        rows.append(SimpleNamespace(n=loop.n, band=loop.band, vlock=loop.vlock, kv=loop.kv,
                                    icp_code=loop.icp_code, bw_hz=fc, pm_deg=pm, in_window=loop.in_window))
    worst_bw = max(rows, key=lambda r: abs(r.bw_hz - BW_TARGET_HZ))
    worst_pm = min(rows, key=lambda r: r.pm_deg)
    return SimpleNamespace(rows=rows, bw_mhz=worst_bw.bw_hz / 1e6, pm_deg=worst_pm.pm_deg)

"""Leeson fit of the free-running ring's phase noise."""

from types import SimpleNamespace

import numpy as np

from .noise import BOLTZMANN, RJ_BAND_HZ

# quality factor of a three-stage ring (Razavi's open-loop definition, 3 sqrt(3) / 4)
RING_Q = 3 * np.sqrt(3) / 4
STAGES = 3


class LeesonError(ValueError):
    pass


def fit_skirt(df, ssb):
    """(a, b) of L = a / df^2 + b / df^3 over the jitter band, fitted in relative error."""
    df = np.asarray(df, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    low, high = RJ_BAND_HZ
    use = (df >= low) & (df <= high)
    if np.count_nonzero(use) < 3:
        raise LeesonError("too few offsets in the fit band")
    basis = np.column_stack([df[use] ** -2, df[use] ** -3]) / ssb[use, None]
    (a, b), *_ = np.linalg.lstsq(basis, np.ones(np.count_nonzero(use)), rcond=None)
    if a <= 0:
        raise LeesonError("the curve has no 1/f^2 part")
    b = max(b, 0.0)
    misfit = np.max(np.abs((a / df[use] ** 2 + b / df[use] ** 3) / ssb[use] - 1))
    if misfit > 0.5:
        raise LeesonError(f"the curve is not a 1/f^2 and 1/f^3 skirt (misfit {misfit:.2f})")
    return a, b


def fit(df, ssb, f0, signal_power_w, temp_c, q=RING_Q):
    """Noise factor F and 1/f^3 corner of L = (2 F k T / Ps) (f0 / (2 Q df))^2 (1 + fc / df)."""
    a, b = fit_skirt(df, ssb)
    kt = BOLTZMANN * (temp_c + 273.15)
    noise_factor = a * signal_power_w / (2 * kt) * (2 * q / f0) ** 2
    return SimpleNamespace(noise_factor=noise_factor, corner_hz=b / a)


def ring_power(qmax, vswing, f0):
    """Switching power of the ring, one node charge a stage per cycle."""
    return STAGES * qmax * vswing * f0

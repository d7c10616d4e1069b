"""Regulator transfers from the measured vdd_ring/vc and vdd_ring/vdd responses."""

import numpy as np


class Regulator:
    """Measured regulator, or an ideal one (vdd_ring = vc, no supply path) when vreg is None."""

    def __init__(self, vreg):
        self.vreg = vreg
        self.ideal = vreg is None
        self.pole_rad = 0.0 if self.ideal else 2 * np.pi * fit_pole(vreg.freq_hz, vreg.ring_per_vc)

    def _interp(self, values, freq):
        freq = np.asarray(freq, dtype=float)
        grid = np.log(self.vreg.freq_hz)
        at = np.log(np.clip(freq, self.vreg.freq_hz[0], self.vreg.freq_hz[-1]))
        magnitude = np.exp(np.interp(at, grid, np.log(np.abs(values))))
        phase = np.interp(at, grid, np.unwrap(np.angle(values)))
        return magnitude * np.exp(1j * phase)

    def per_vc(self, freq):
        """vdd_ring / vc, normalised to its low-frequency value (the tuning curve holds the DC part)."""
        freq = np.asarray(freq, dtype=float)
        if self.ideal:
            return np.ones_like(freq, dtype=complex)
        measured = self._interp(self.vreg.ring_per_vc, freq)
        beyond = freq > self.vreg.freq_hz[-1]
        # above the measured range the fitted pole carries on
        pole = 1 / (1 + 1j * freq / (self.pole_rad / (2 * np.pi)))
        edge = 1 / (1 + 1j * self.vreg.freq_hz[-1] / (self.pole_rad / (2 * np.pi)))
        measured = np.where(beyond, self._interp(self.vreg.ring_per_vc, freq) * pole / edge, measured)
        return measured / self.vreg.ring_per_vc[0]

    def per_vdd(self, freq):
        """vdd_ring / vdd, the supply path."""
        freq = np.asarray(freq, dtype=float)
        if self.ideal:
            raise ValueError("the regulator was not measured, so its supply path is unknown")
        return self._interp(self.vreg.ring_per_vdd, freq)

    def noise(self, freq):
        """Output noise density at vdd_ring (V^2/Hz); an ideal regulator is silent."""
        freq = np.asarray(freq, dtype=float)
        if self.ideal:
            return np.zeros_like(freq)
        grid = np.log(self.vreg.freq_hz)
        at = np.log(np.clip(freq, self.vreg.freq_hz[0], self.vreg.freq_hz[-1]))
        return np.exp(np.interp(at, grid, np.log(self.vreg.noise_v2_per_hz)))


def fit_pole(freq, response):
    """Single pole (Hz) of a low-pass response, from the points between 0.2 and 0.95 of its DC gain."""
    freq = np.asarray(freq, dtype=float)
    normal = np.asarray(response, dtype=complex) / response[0]
    magnitude = np.abs(normal)
    use = (magnitude > 0.2) & (magnitude < 0.95)
    if not np.any(use):
        raise ValueError("the regulator response never falls between 0.2 and 0.95 of its DC gain")
    excess = np.imag(1 / normal[use] - 1)
    if np.any(excess <= 0):
        raise ValueError("the regulator response does not lag like a low-pass")
    return float(np.median(freq[use] / excess))

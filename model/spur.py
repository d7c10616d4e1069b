"""Fractional spur after LMS convergence, from a cycle-by-cycle run of the loop."""

from math import gcd
from types import SimpleNamespace

import numpy as np

from fracn import dsm

from .loop import Loop
from .plant import Plant
from .relock import stored_gain

LMS_MU = 8
GAIN_FRACTION_BITS = 10
LOWPASS_SHIFT = 3
NULL_WINDOW = 64
CONVERGE_CYCLES = 4000
MEASURE_CYCLES = 1024


class Modulator:
    """One div_clk edge at a time, with the arithmetic of fracn.dsm.sequence."""

    def __init__(self, nint, nfrac):
        self.nint, self.nfrac = nint, nfrac
        self.residue = self.shaper = 0
        self.ratio, self.code = dsm.clamp_ratio(nint), dsm.CODE_BIAS

    def step(self, gain):
        """Next pair; returns the residue that set its code."""
        used = self.residue
        product = gain * used
        mask = (1 << dsm.SHAPER_BITS) - 1
        total = self.shaper + (product & mask)
        self.shaper = total & mask
        self.code = min(dsm.CODE_BIAS + (product >> dsm.SHAPER_BITS) + (total >> dsm.SHAPER_BITS),
                        dsm.CODE_MAX)
        difference = used - self.nfrac
        self.residue = difference % (1 << dsm.FRAC_BITS)
        self.ratio = dsm.clamp_ratio(self.nint + int(difference < 0))
        return used


class Lms:
    """Sign-sign LMS of the DTC gain with the regressor sign(h - lowpass(h))."""

    def __init__(self, gain, mu=LMS_MU, highpass=True):
        self.accumulator = gain << GAIN_FRACTION_BITS
        self.step_size = 1 << (GAIN_FRACTION_BITS - mu)
        self.lowpass = None
        self.highpass = highpass

    @property
    def gain(self):
        return min(max(self.accumulator >> GAIN_FRACTION_BITS, 1), (1 << 10) - 1)

    def update(self, early, residue):
        if self.lowpass is None:
            self.lowpass = float(residue)
        reference = self.lowpass if self.highpass else (1 << (dsm.FRAC_BITS - 1))
        regressor = 1 if residue > reference else -1
        self.lowpass += (residue - self.lowpass) / (1 << LOWPASS_SHIFT)
        # early with a large residue means the DTC over-delays: lower the gain
        self.accumulator -= (1 if early else -1) * regressor * self.step_size
        self.accumulator = min(max(self.accumulator, 1 << GAIN_FRACTION_BITS),
                               ((1 << 10) - 1) << GAIN_FRACTION_BITS)


def fractional_period(n):
    nint, nfrac = dsm.channel(n)
    return (1 << dsm.FRAC_BITS) // gcd(nfrac, 1 << dsm.FRAC_BITS) if nfrac else 0


def amplitudes(error, period):
    """Amplitude of each harmonic of the fractional frequency up to fref/2, by cycle index."""
    error = np.asarray(error, dtype=float)
    count = (error.size // period) * period
    if count < period:
        raise ValueError("fewer samples than one fractional period")
    x = error[-count:] - np.mean(error[-count:])
    k = np.arange(count)
    harmonics = np.arange(1, period // 2 + 1)
    return harmonics, np.array([2 / count * abs(np.sum(x * np.exp(-2j * np.pi * h * k / period)))
                                for h in harmonics])


def spur_dbc(f0, amplitude_s):
    """Sideband of a sinusoidal time error of the given amplitude at the output."""
    return 20 * np.log10(np.pi * f0 * amplitude_s)


def run(p, loop, converge=CONVERGE_CYCLES, measure=MEASURE_CYCLES, gain=None, highpass=True,
        null=True, seed=0, skew=0, mu=LMS_MU):
    """Cycle-by-cycle run of one fractional channel; returns the spur and the run's record."""
    period = fractional_period(loop.n)
    if period == 0:
        raise ValueError(f"N = {loop.n} has no fractional spur")
    measure = max(period, (measure // period) * period)
    nint, nfrac = dsm.channel(loop.n)
    modulator = Modulator(nint, nfrac)
    lms = Lms(stored_gain(p, loop.n) if gain is None else gain, highpass=highpass, mu=mu)
    plant = Plant(p, seed=seed, band=loop.band, icp=loop.icp_code, trim=p.trim_table[loop.band],
                  vc=loop.vlock, c1=loop.vlock, ratio=modulator.ratio, dtc_code=modulator.code, skew=skew)
    plant.cp_en = True

    total = converge + measure
    pending, ratios = [], [modulator.ratio]
    times, counts, gains, skews = [], [], [], []
    count, window = 0, []
    while len(times) < total:
        event = plant.next_event()
        if event.kind != "div_clk":
            continue
        if len(times) >= 1:
            count += ratios.pop(0)
        times.append(event.time)
        counts.append(count)

        # early judges the edge delayed by the code of the previous pair
        if pending and nfrac:
            lms.update(event.early, pending.pop(0))
        window.append(event.early)
        if null and len(window) == NULL_WINDOW:
            high = sum(window)
            code = plant.skew_code()
            if high > NULL_WINDOW // 2 and code > -16:
                plant.skew = code - 1
            elif high < NULL_WINDOW // 2 and code < 15:
                plant.skew = code + 1
            window = []

        pending.append(modulator.step(lms.gain))
        ratios.append(modulator.ratio)
        plant.set_ratio(modulator.ratio)
        plant.set_dtc(modulator.code)
        gains.append(lms.gain)
        skews.append(plant.skew_code())

    # ring edge less the ideal fractional phase; the ratio captured at edge 0 counts first
    ideal = np.array(counts, dtype=float) / (loop.n * p.fref_hz)
    error = np.array(times) - ideal
    harmonics, amps = amplitudes(error[-measure:], period)
    worst = int(np.argmax(amps))
    return SimpleNamespace(n=loop.n, period=period, spur_dbc=float(spur_dbc(loop.f0, amps[worst])),
                           harmonic=int(harmonics[worst]), amplitude_s=float(amps[worst]),
                           gains=np.array(gains), skews=np.array(skews), error=error)


def figures(p, loops=None, converge=CONVERGE_CYCLES, measure=MEASURE_CYCLES):
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    rows = [run(p, loop, converge, measure) for loop in loops if fractional_period(loop.n)]
    if not rows:
        raise ValueError("no fractional model channel")
    worst = max(rows, key=lambda r: r.spur_dbc)
    return SimpleNamespace(rows=rows, spur_dbc=worst.spur_dbc, worst=worst)

"""Fractional spur after LMS convergence, from a cycle-by-cycle run of the loop."""

from math import gcd
from types import SimpleNamespace

import numpy as np

from fracn import dsm

from . import parallel
from .loop import Loop
from .plant import Plant
from .relock import stored_gain

LMS_MU = 8
GAIN_FRACTION_BITS = 10
GAIN_MIN, GAIN_MAX = 32, 956
LOWPASS_SHIFT = 3
WINDOW_MIN, WINDOW_MAX, SIGN_MIN = 127, 8191, 8
GEAR_START = 5
COMMIT_LATENCY = 4
LMS_TIMEOUT = 4095

NULL_WINDOW = 16
NULL_TIMEOUT = 64
LOCK_WINDOW = 256
BACKGROUND_LOW, BACKGROUND_HIGH = 96, 160
SKEW_MIN, SKEW_MAX = -16, 15

SETTLE_CYCLES = 4 * LOCK_WINDOW
CONVERGE_CYCLES = 4000
# least span of whole LMS windows that is judged; the background LMS dither repeats over
# several windows, so its lines lie below the fractional frequency
MEASURE_CYCLES = 8192
# spectrum taken on a quarter of a bin, so that a line between bins loses under 0.1 dB
PAD = 4
# LMS starts over one residue wrap; where the wrap stands when LMS starts picks the dither
# cycle that the gain settles into, and the sequencer's earlier steps set it, not the logic
STARTS = 16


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
    """Sign-sign LMS of the DTC gain as fracn_lms.sv: balanced window votes and a falling gear."""

    def __init__(self, gain, mu=LMS_MU, highpass=True, gear=GEAR_START):
        if not GAIN_MIN <= gain <= GAIN_MAX:
            raise ValueError(f"gain {gain} is outside {GAIN_MIN}..{GAIN_MAX}")
        self.accumulator = gain << GAIN_FRACTION_BITS
        self.mu = mu
        self.gear = gear
        self.highpass = highpass
        self.lowpass = 0
        self.last_positive = False
        self.last_down = None
        self.settled = False
        self.windows = self.moves = 0
        self.ends = 0
        self._commits = []
        self._restart()

    def _restart(self):
        self.first_window = True
        self._clear()

    def _clear(self):
        self.cycles = 0
        self.count = {True: 0, False: 0}
        self.votes = {True: 0, False: 0}
        self.weights = {True: 0, False: 0}

    @property
    def gain(self):
        return self.accumulator >> GAIN_FRACTION_BITS

    def freeze(self, residue):
        """A cycle with LMS frozen: the low-pass runs, windows restart, gain and gear hold."""
        self._regressor(residue)
        self._restart()
        self._commits = []
        self.last_down = None

    def _regressor(self, residue):
        if self.highpass:
            value = residue - (self.lowpass >> LOWPASS_SHIFT)
        else:
            value = residue - (1 << (dsm.FRAC_BITS - 1))
        self.lowpass += residue - (self.lowpass >> LOWPASS_SHIFT)
        return value

    def update(self, early, residue):
        """One divider cycle: early judged the edge whose code came from this residue."""
        for commit in self._commits:
            commit[0] -= 1
        while self._commits and self._commits[0][0] == 0:
            self._apply(self._commits.pop(0)[1])

        value = self._regressor(residue)
        positive, negative = value > 0, value < 0
        boundary = (positive or negative) and positive != self.last_positive
        if positive or negative:
            self.last_positive = positive
        close = (not self.first_window and self.cycles >= WINDOW_MIN and boundary
                 and self.count[True] >= SIGN_MIN and self.count[False] >= SIGN_MIN)

        if self.first_window:
            self.first_window = not boundary
            self.ends += boundary
        elif close or self.cycles == WINDOW_MAX:
            if close:
                self._commits.append([COMMIT_LATENCY, self._decision()])
            self._clear()
            self.ends += 1
        else:
            self.cycles += 1
            if positive or negative:
                magnitude = abs(value) >> 4
                self.count[positive] += 1
                self.votes[positive] += magnitude if early else -magnitude
                self.weights[positive] += magnitude

    def _decision(self):
        """+1 lowers the gain, -1 raises it, 0 is a window in exact balance."""
        above = self.weights[False] * self.votes[True]
        below = self.weights[True] * self.votes[False]
        return (above > below) - (above < below)

    def _apply(self, decision):
        self.windows += 1
        down = decision > 0
        if decision:
            step = 4 << (self.mu + self.gear)
            low, high = GAIN_MIN << GAIN_FRACTION_BITS, (GAIN_MAX << GAIN_FRACTION_BITS) + 1023
            if down:
                self.accumulator = self.accumulator - step if self.accumulator > low + step else low
            else:
                self.accumulator = self.accumulator + step if self.accumulator + step < high else high
            self.moves += 1
        if not decision or (self.last_down is not None and self.last_down != down):
            if self.gear:
                self.gear -= 1
            else:
                self.settled = True
        if decision:
            self.last_down = down


def fractional_period(n):
    nint, nfrac = dsm.channel(n)
    return (1 << dsm.FRAC_BITS) // gcd(nfrac, 1 << dsm.FRAC_BITS) if nfrac else 0


def lines(error):
    """Offsets (a share of fref) and amplitudes (s) of the lines of a time error, one sample a cycle.

    Hann window, read on a quarter-bin grid; a line is a peak of the spectrum from one bin
    to fref/2, so the slope of a line's own lobe never counts as a line of its own."""
    x = np.asarray(error, dtype=float)
    if x.ndim != 1 or x.size < 16:
        raise ValueError(f"a time error of {x.size} samples: 16 or more are needed")
    if not np.all(np.isfinite(x)):
        raise ValueError("the time error holds a value that is not finite")
    count = x.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    magnitude = np.abs(np.fft.rfft((x - x.mean()) * window, n=PAD * count))
    offsets = np.arange(magnitude.size) / (PAD * count)
    peak = np.r_[False, (magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:]),
                 magnitude[-1] >= magnitude[-2]]
    peak &= offsets >= 1 / count
    # a line at fref/2 is real on every cycle, so its bin holds all of it
    amps = np.where(offsets == 0.5, 1, 2) * magnitude / window.sum()
    return offsets[peak], amps[peak]


def largest(error):
    """Offset (a share of fref) and amplitude (s) of the largest line."""
    offsets, amps = lines(error)
    worst = int(np.argmax(amps))
    return float(offsets[worst]), float(amps[worst])


class Windows:
    """LMS window boundaries of the locked step, by cycle index, from `converge` locked cycles on."""

    def __init__(self, n, converge, measure):
        self.n, self.converge, self.measure = n, converge, measure
        self.boundaries, self.start = [], None

    def note(self, locked, index, ended):
        """A locked cycle: its count before this one, its index in the run, and whether a window ended."""
        if locked > self.converge + self.measure + 2 * WINDOW_MAX:
            raise ValueError(f"N = {self.n}: no span of whole LMS windows of {self.measure} cycles "
                             "in the locked step")
        if locked == self.converge:
            self.start = index
        if self.start is not None and ended:
            self.boundaries.append(index)

    @property
    def done(self):
        return len(self.boundaries) > 1 and self.boundaries[-1] - self.boundaries[0] >= self.measure

    def span(self):
        """First and last cycle judged: the last `measure` cycles or more of whole windows."""
        if not self.boundaries:
            raise ValueError(f"N = {self.n}: no LMS window ended in the locked step")
        last = self.boundaries[-1]
        first = [b for b in self.boundaries if b <= last - self.measure]
        if not first:
            raise ValueError(f"N = {self.n}: the LMS windows of the locked step span "
                             f"{last - self.boundaries[0]} cycles, under {self.measure}")
        return first[-1], last


def judge(times, counts, n, fref, f0, windows):
    """Spur of a run: the output time error over whole LMS windows, and its largest line."""
    ideal = np.array(counts, dtype=float) / (n * fref)
    error = np.array(times) - ideal
    first, last = windows.span()
    offset, amplitude = largest(error[first:last])
    return SimpleNamespace(error=error, span=(first, last), offset=offset, offset_hz=offset * fref,
                           amplitude_s=amplitude, spur_dbc=float(spur_dbc(f0, amplitude)))


def spur_dbc(f0, amplitude_s):
    """Sideband of a sinusoidal time error of the given amplitude at the output."""
    return 20 * np.log10(np.pi * f0 * amplitude_s)


class OffsetNull:
    """Skew steps of the sequencer: foreground windows of 16 cycles, then the background rule."""

    def __init__(self, skew):
        self.skew = skew
        self.rail = False
        self.restart()

    def restart(self):
        self.highs = self.cycles = self.windows = 0
        self.last_down = None
        self.done = False

    def foreground(self, early):
        self.highs += early
        self.cycles += 1
        if self.cycles < NULL_WINDOW:
            return
        high, low = self.highs > NULL_WINDOW // 2, self.highs < NULL_WINDOW // 2
        rail = (high and self.skew == SKEW_MIN) or (low and self.skew == SKEW_MAX)
        self.rail |= rail
        self.windows += 1
        self.done = (not (high or low) or rail or (self.last_down is not None and self.last_down != high)
                     or self.windows == NULL_TIMEOUT)
        if not self.done:
            self.skew += -1 if high else 1
            self.last_down = high
        self.highs = self.cycles = 0

    def background(self, early):
        self.highs += early
        self.cycles += 1
        if self.cycles < LOCK_WINDOW:
            return
        if self.highs > BACKGROUND_HIGH and self.skew != SKEW_MIN:
            self.skew -= 1
        elif self.highs < BACKGROUND_LOW and self.skew != SKEW_MAX:
            self.skew += 1
        self.highs = self.cycles = 0


def run(p, loop, converge=CONVERGE_CYCLES, measure=MEASURE_CYCLES, gain=None, highpass=True,
        null=True, seed=0, skew=0, mu=LMS_MU, start=0):
    """Cycle-by-cycle run of one fractional channel; returns the spur and the run's record.

    The steps follow the sequencer from frequency lock (four lock windows): offset null with LMS frozen, LMS
    until settled, offset null again, then the locked step with the background null. After
    `converge` locked cycles, whole LMS windows of `measure` cycles or more are judged. `start`
    lengthens the four lock windows by that many cycles, which moves the start of LMS.
    """
    period = fractional_period(loop.n)
    if period == 0:
        raise ValueError(f"N = {loop.n} has no fractional spur")
    nint, nfrac = dsm.channel(loop.n)
    modulator = Modulator(nint, nfrac)
    lms = Lms(stored_gain(p, loop.n) if gain is None else gain, highpass=highpass, mu=mu)
    offset = OffsetNull(skew)
    plant = Plant(p, seed=seed, band=loop.band, icp=loop.icp_code, trim=p.trim_table[loop.band],
                  vc=loop.vlock, c1=loop.vlock, ratio=modulator.ratio, dtc_code=modulator.code, skew=skew)
    plant.cp_en = True

    steps = ["settle", "null", "lms", "null", "locked"] if null else ["settle", "lms", "locked"]
    step, step_cycles, locked = steps.pop(0), 0, 0
    pending, ratios = [], [modulator.ratio]
    times, counts, gains, skews = [], [], [], []
    windows = Windows(loop.n, converge, measure)
    count = 0
    while not windows.done:
        event = plant.next_event()
        if event.kind != "div_clk":
            continue
        if times:
            count += ratios.pop(0)
        times.append(event.time)
        counts.append(count)

        # early judges the edge delayed by the code of the previous pair
        residue = pending.pop(0) if pending else 0
        ends = lms.ends
        if step == "settle" or (null and len(steps) == 3) or not nfrac:
            lms.freeze(residue)
        else:
            lms.update(event.early, residue)
        if step == "locked":
            windows.note(locked, len(times) - 1, lms.ends != ends)

        step_cycles += 1
        if step == "settle":
            finished = step_cycles >= SETTLE_CYCLES + start
        elif step == "null":
            offset.foreground(event.early)
            finished = offset.done
        elif step == "lms":
            finished = lms.settled or step_cycles >= LMS_TIMEOUT
        else:
            if null:
                offset.background(event.early)
            locked += 1
            finished = False
        if finished:
            step, step_cycles = steps.pop(0), 0
            offset.restart()
        plant.skew = offset.skew

        pending.append(modulator.step(lms.gain))
        ratios.append(modulator.ratio)
        plant.set_ratio(modulator.ratio)
        plant.set_dtc(modulator.code)
        gains.append(lms.gain)
        skews.append(offset.skew)

    # ring edge less the ideal fractional phase; the ratio captured at edge 0 counts first
    spur = judge(times, counts, loop.n, p.fref_hz, loop.f0, windows)
    return SimpleNamespace(n=loop.n, period=period, spur_dbc=spur.spur_dbc, offset_hz=spur.offset_hz,
                           order=spur.offset * period, amplitude_s=spur.amplitude_s, span=spur.span,
                           gains=np.array(gains), skews=np.array(skews), error=spur.error,
                           settled=lms.settled, null_rail=offset.rail, windows=lms.windows, start=start)


def starts(n):
    """Extra settle cycles that spread the start of the LMS step over one residue wrap."""
    period = fractional_period(n)
    return list(range(0, period, max(1, period // STARTS)))


def run_from(p, loop, converge, measure, start):
    return run(p, loop, converge, measure, start=start)


def figures(p, loops=None, converge=CONVERGE_CYCLES, measure=MEASURE_CYCLES):
    """Each channel's worst largest line over its LMS starts, and the worst channel."""
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    fractional = [loop for loop in loops if fractional_period(loop.n)]
    if not fractional:
        raise ValueError("no fractional model channel")
    jobs = [(index, start) for index, loop in enumerate(fractional) for start in starts(loop.n)]
    runs = parallel.starmap(run_from, [(p, fractional[index], converge, measure, start) for index, start in jobs])
    rows = []
    for index in range(len(fractional)):
        own = [r for (owner, _), r in zip(jobs, runs) if owner == index]
        row = max(own, key=lambda r: r.spur_dbc)
        row.starts = len(own)
        row.best_dbc = min(r.spur_dbc for r in own)
        rows.append(row)
    worst = max(rows, key=lambda r: r.spur_dbc)
    return SimpleNamespace(rows=rows, spur_dbc=worst.spur_dbc, worst=worst)

"""Event-driven phase-domain plant of the analog loop, for the logic testbench."""

from typing import NamedTuple, Optional

import math
from bisect import bisect_right

import numpy as np

from . import params as params_module
from .regulator import Regulator

STEP_MAX = 0.25e-9
SKEW_BITS = 5


class Event(NamedTuple):
    time: float
    kind: str
    early: Optional[int] = None


class Plant:
    """Loop from the delayed reference edge to div_clk, with the logic's controls as inputs.

    Events are ("clk_ref", t), ("ref_d", t) and ("div_clk", t, early). The divider takes
    the ratio set before a div_clk edge for the cycle that the edge starts, so a ratio
    set after edge k counts in the cycle from edge k + 1 to edge k + 2. The DTC code set
    before a reference edge delays that edge.
    """

    def __init__(self, params, seed=0, ratio=20, band=8, trim=params_module.TRIM_DEFAULT, icp=7,
                 skew=0, dtc_code=16, vc=None, c1=None, div_fall=False):
        self.p = params_module.coerce(params)
        rng = np.random.default_rng(seed)

        self.band = band
        self.trim = trim
        self.icp = icp
        self.skew = skew
        self.preset_en = False
        self.cp_en = False
        self.ring_en = True
        self.div_fall = div_fall
        self.r_scale = 1.0

        self.regulator = Regulator(self.p.vreg)
        self.time = 0.0
        self.period = 1.0 / self.p.fref_hz
        start = self.p.preset_v if vc is None else vc
        self.state = [float(start), float(self.p.preset_v if c1 is None else c1), float(start)]
        self._modes = {}
        self._tuning_key = None
        self._tuning_value = None
        self._curves = {}
        self._scales = {}

        self._ratio_in = ratio
        self._dtc_in = dtc_code
        self._ref_index = 0
        self._next_ref = float(rng.uniform(0.2, 0.8)) * self.period
        self._pending_refd = []
        self._last_sample = None

        self._phase = float(rng.uniform(0.0, 0.5))
        self._target = float(ratio)
        self._div_times = []
        self._fall_at = None
        self._dn_at = None

        self.up = False
        self.dn = False
        self._reset_at = None
        self._out = []

    # controls

    def set_ratio(self, ratio):
        if not 16 <= ratio <= 25:
            raise ValueError(f"ratio {ratio} is outside 16..25")
        self._ratio_in = int(ratio)

    def set_dtc(self, code):
        if not 0 <= code <= 255:
            raise ValueError(f"dtc code {code} is outside 0..255")
        self._dtc_in = int(code)

    def __setattr__(self, name, value):
        if name == "cp_en" and not value:
            object.__setattr__(self, "up", False)
            object.__setattr__(self, "dn", False)
            object.__setattr__(self, "_reset_at", None)
            object.__setattr__(self, "_dn_at", None)
        object.__setattr__(self, name, value)

    # measured transfers

    @property
    def vc(self):
        return float(self.state[0])

    @property
    def c1(self):
        return float(self.state[1])

    def skew_code(self):
        code = int(self.skew)
        if 0 <= code < 1 << SKEW_BITS and code >= 1 << (SKEW_BITS - 1):
            code -= 1 << SKEW_BITS
        if not -(1 << (SKEW_BITS - 1)) <= code < 1 << (SKEW_BITS - 1):
            raise ValueError(f"skew {self.skew} does not fit {SKEW_BITS} signed bits")
        return code

    def dtc_delay(self, code):
        return float(self.p.dtc.delay_s[code])

    def frequency(self, vr):
        """Ring frequency at the regulator's settled control voltage vr."""
        if not self.ring_en:
            return 0.0
        vc, freq, scale = self._tuning()
        i = min(max(bisect_right(vc, vr), 1), len(vc) - 1)
        value = freq[i - 1] + (vr - vc[i - 1]) * (freq[i] - freq[i - 1]) / (vc[i] - vc[i - 1])
        return max(value, 0.0) * scale

    def _tuning(self):
        # looked up again only when the band or trim moves; three calls a time step
        key = (self.band, self.trim)
        if self._tuning_key != key:
            curve = self.p.bands.get(self.band)
            if curve is None:
                raise ValueError(f"band {self.band} has no tuning curve")
            self._tuning_value = (*self._curve(curve), self._trim_scale())
            self._tuning_key = key
        return self._tuning_value

    def _curve(self, curve):
        key = id(curve)
        if key not in self._curves:
            self._curves[key] = (curve, curve.vc_v.tolist(), curve.freq_hz.tolist())
        return self._curves[key][1:]

    def _trim_scale(self):
        if self.trim == params_module.TRIM_DEFAULT:
            return 1.0
        key = (self.band, self.trim)
        if key not in self._scales:
            self._scales[key] = self._trim_ratio()
        return self._scales[key]

    def _trim_ratio(self):
        at = {entry.trim: entry.freq_hz for entry in self.p.isf if entry.band == self.band}
        if self.trim in at and params_module.TRIM_DEFAULT in at:
            return at[self.trim] / at[params_module.TRIM_DEFAULT]
        return 1.0

    def current(self):
        up = self.p.pump.up_a[self.icp] if self.up else 0.0
        dn = self.p.pump.dn_a[self.icp] if self.dn else 0.0
        return up - dn

    # filter and regulator, exact between events

    def _mode(self):
        key = (bool(self.preset_en), float(self.r_scale))
        if key not in self._modes:
            if not self.r_scale > 0:
                raise ValueError(f"filter resistor scale {self.r_scale} is not positive")
            r, c1, c2 = self.p.lpf.r_ohm * self.r_scale, self.p.lpf.c1_f, self.p.lpf.c2_f
            g = 1.0 / self.p.preset_r_ohm if key[0] else 0.0
            wp = self.regulator.pole_rad
            a = np.array([[-1 / (r * c2) - g / c2, 1 / (r * c2), 0.0],
                          [1 / (r * c1), -1 / (r * c1) - g / c1, 0.0],
                          [wp, 0.0, -wp]])
            b = np.array([[1 / c2, g / c2], [0.0, g / c1], [0.0, 0.0]])
            lam, vec = np.linalg.eig(a)
            if np.max(np.abs(np.imag(lam))) > 0:
                raise ValueError("the filter and regulator state has complex modes")
            vec = np.real(vec)
            inv = np.linalg.inv(vec)
            self._modes[key] = (np.real(lam).tolist(), vec.tolist(), inv.tolist(), (inv @ b).tolist())
        return self._modes[key]

    def _solve(self, state, drive, tau):
        """State after tau and the integral of the state over tau, with the drive constant."""
        lam, vec, inv, inv_b = self._mode()
        z0 = [row[0] * state[0] + row[1] * state[1] + row[2] * state[2] for row in inv]
        forced = [row[0] * drive[0] + row[1] * drive[1] for row in inv_b]
        end, area = [0.0] * 3, [0.0] * 3
        for i in range(3):
            x = lam[i] * tau
            if abs(x) < 1e-3:
                first = tau * (1 + x / 2 + x * x / 6 + x ** 3 / 24)
                second = tau * tau / 2 * (1 + x / 3 + x * x / 12 + x ** 3 / 60)
            else:
                first = math.expm1(x) / lam[i]
                second = (first - tau) / lam[i]
            end[i] = (1 + lam[i] * first) * z0[i] + first * forced[i]
            area[i] = first * z0[i] + second * forced[i]
        return ([row[0] * end[0] + row[1] * end[1] + row[2] * end[2] for row in vec],
                [row[0] * area[0] + row[1] * area[1] + row[2] * area[2] for row in vec])

    def _propagate(self, state, dt, drive):
        return self._solve(state, drive, dt)[0]

    def _vr(self, state):
        return state[2] if self.regulator.pole_rad else state[0]

    def _drive(self):
        return (self.current(), self.p.preset_v)

    def _rate(self, vr):
        """Divider input rate and its slope against vr, taken over the step."""
        freq = self.frequency(vr)
        if freq <= 0 or freq > self.p.div.fmax_hz:
            return 0.0, 0.0
        delta = 1e-4
        return freq, (self.frequency(vr + delta) - self.frequency(vr - delta)) / (2 * delta)

    def _phase_gain(self, state, drive, tau, rate, slope, solved=None):
        """Cycles gained over tau with the rate linear in vr, vr itself exact."""
        area = (solved or self._solve(state, drive, tau))[1]
        index = 2 if self.regulator.pole_rad else 0
        return rate * tau + slope * (area[index] - state[index] * tau)

    def _evolve(self, t_stop):
        """Run the continuous state to t_stop, or to the next divider edge before it."""
        drive = self._drive()
        while self.time < t_stop:
            dt = min(STEP_MAX, t_stop - self.time)
            last = dt == t_stop - self.time
            rate, slope = self._rate(self._vr(self.state))
            solved = self._solve(self.state, drive, dt)
            gained = self._phase_gain(self.state, drive, dt, rate, slope, solved)
            if self._phase + gained >= self._target:
                tau = self._crossing(drive, dt, rate, slope)
                self.state = self._clamp(self._propagate(self.state, tau, drive))
                self.time += tau
                self._phase = self._target
                return True
            self.state = self._clamp(solved[0])
            self.time = t_stop if last else self.time + dt
            self._phase += gained
        return False

    def _crossing(self, drive, dt, rate, slope):
        need = self._target - self._phase
        low, high = 0.0, dt
        tau = min(need / rate, dt) if rate > 0 else dt / 2
        for _ in range(60):
            value = self._phase_gain(self.state, drive, tau, rate, slope) - need
            if abs(value) < 1e-12:
                break
            if value > 0:
                high = tau
            else:
                low = tau
            speed = rate + slope * (self._vr(self._propagate(self.state, tau, drive)) - self._vr(self.state))
            guess = tau - value / speed if speed > 0 else (low + high) / 2
            tau = guess if low < guess < high else (low + high) / 2
            if high - low < 1e-18:
                break
        return tau

    def _clamp(self, state):
        state[0] = min(max(state[0], 0.0), self.p.vdd)
        state[1] = min(max(state[1], 0.0), self.p.vdd)
        return state

    # discrete events

    def _sample_time(self, refd):
        return refd + self.p.sense.offset_s + self.skew_code() * self.p.sense.skew_step_s

    def _early_for(self, t_div):
        """sense_ff output for the delayed reference edge nearest this div_clk edge."""
        candidates = list(self._pending_refd)
        if self._last_sample is not None:
            candidates.append(self._last_sample)
        # an edge whose reference has not arrived yet is placed with the code set now
        candidates.append(self._next_ref + self.dtc_delay(self._dtc_in))
        refd = min(candidates, key=lambda t: abs(t - t_div))
        sample = self._sample_time(refd)
        width = 1.0 / max(self.frequency(self._vr(self.state)), 1e-3)
        return int(t_div <= sample < t_div + width)

    def _pfd_set(self, which):
        if not self.cp_en or self._reset_at is not None:
            return
        object.__setattr__(self, which, True)
        if self.up and self.dn:
            self._reset_at = self.time + self.p.pump.reset_pulse_s

    def _next_time(self):
        times = [self._next_ref]
        times += self._pending_refd[:1]
        for extra in (self._reset_at, self._dn_at, self._fall_at):
            if extra is not None:
                times.append(extra)
        return min(times)

    def _step(self, t_end):
        if self._evolve(min(self._next_time(), t_end)):
            self._divider_edge()
            return
        now = self.time
        if self._reset_at is not None and now >= self._reset_at:
            self._reset_at = None
            object.__setattr__(self, "up", False)
            object.__setattr__(self, "dn", False)
        if self._dn_at is not None and now >= self._dn_at:
            self._dn_at = None
            self._pfd_set("dn")
        if self._fall_at is not None and now >= self._fall_at:
            self._fall_at = None
            self._out.append(Event(now, "div_fall"))
        if self._pending_refd and now >= self._pending_refd[0]:
            self._last_sample = self._pending_refd.pop(0)
            self._out.append(Event(now, "ref_d"))
            self._pfd_set("up")
        if now >= self._next_ref:
            code = self._dtc_in
            self._out.append(Event(now, "clk_ref"))
            self._pending_refd.append(now + self.dtc_delay(code))
            self._pending_refd.sort()
            self._ref_index += 1
            self._next_ref += self.period

    def _divider_edge(self):
        ring = self.time
        edge = ring + self.p.div.delay_s
        self._div_times.append(edge)
        self._target = self._phase + self._ratio_in
        self._out.append(Event(edge, "div_clk", self._early_for(edge)))
        self._dn_at = edge
        if self.div_fall:
            self._fall_at = edge + 1.0 / max(self.frequency(self._vr(self.state)), 1e-3)

    def advance(self, t_end):
        """Events up to t_end, in time order."""
        if t_end < self.time:
            raise ValueError("time runs forward only")
        while self.time < t_end:
            self._step(t_end)
        events = sorted(self._out, key=lambda e: e.time)
        keep = [e for e in events if e.time > t_end]
        self._out = keep
        return [e for e in events if e.time <= t_end]

    def next_event(self, limit=1e-6):
        """Run to the next event and return it (None if nothing happens within limit)."""
        stop = self.time + limit
        while True:
            first = min((e.time for e in self._out), default=None)
            if first is not None and first <= self.time:
                break
            if self.time >= stop:
                return None
            self._step(stop if first is None else min(first, stop))
        self._out.sort(key=lambda e: e.time)
        return self._out.pop(0)

"""Deterministic jitter from a supply sine, every supply path through its own transfer."""

from types import SimpleNamespace

import numpy as np

from fracn import dsm

from .loop import Loop
from .relock import stored_gain

RIPPLE_V = 2e-3
RIPPLE_HZ = 100e3
MEAN_CYCLES = 4096


def mean_code(p, n, cycles=MEAN_CYCLES):
    """Mean DTC code of a channel under the stored gain: the code that the in-band pushing follows."""
    nint, nfrac = dsm.channel(n)
    pairs = dsm.sequence(nint, nfrac, stored_gain(p, n), cycles)
    return float(np.mean([code for _, code in pairs[1:]]))


def channel_dj(p, loop, amplitude=RIPPLE_V, freq=RIPPLE_HZ):
    """Peak-to-peak output time error (s) and the phasor of each path (s, positive is late)."""
    if loop.regulator.ideal:
        raise ValueError("the regulator's supply path was not measured, so dj cannot be computed")
    g = complex(loop.open_loop(freq))
    to_osc, to_ref = 1 / (1 + g), g / (1 + g)
    push = p.pushing_s_per_v
    code = mean_code(p, loop.n)
    dtc = push["dtc"] + push["dtc_per_code"] * (code - dsm.CODE_BIAS)

    # a faster ring moves its edges early: x = -integral of df / f0
    ring_v = complex(loop.regulator.per_vdd(freq)) * amplitude
    paths = {
        "regulator and ring": -p.ring_pushing_hz_per_v * ring_v / (loop.f0 * 2j * np.pi * freq) * to_osc,
        "reference path": (push["refbuf"] + dtc) * amplitude * to_ref,
        "feedback path": -(push["mmd"] + push["retime_ff"]) * amplitude * to_ref,
        "reference replica": -push["ref_replica"] * amplitude * to_ref,
        "outbuf": push["outbuf"] * amplitude,
    }
    total = sum(paths.values())
    return SimpleNamespace(n=loop.n, paths=paths, pp_s=2 * abs(total), mean_code=code,
                           pp_by_path={name: 2 * abs(value) for name, value in paths.items()})


def figures(p, loops=None):
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    rows = [channel_dj(p, loop) for loop in loops]
    worst = max(rows, key=lambda r: r.pp_s)
    return SimpleNamespace(rows=rows, dj_pp_ps=worst.pp_s * 1e12, worst=worst)

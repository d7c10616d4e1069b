"""Deterministic jitter from a supply sine, every supply path through its own transfer."""

from types import SimpleNamespace

import numpy as np

from .loop import Loop

RIPPLE_V = 2e-3
RIPPLE_HZ = 100e3


def channel_dj(p, loop, amplitude=RIPPLE_V, freq=RIPPLE_HZ):
    """Peak-to-peak output time error (s) and the phasor of each path (s, positive is late)."""
    if loop.regulator.ideal:
        raise ValueError("the regulator's supply path was not measured, so dj cannot be computed")
    g = complex(loop.open_loop(freq))
    to_osc, to_ref = 1 / (1 + g), g / (1 + g)
    push = p.pushing_s_per_v

    # a faster ring moves its edges early: x = -integral of df / f0
    ring_v = complex(loop.regulator.per_vdd(freq)) * amplitude
    paths = {
        "regulator and ring": -p.ring_pushing_hz_per_v * ring_v / (loop.f0 * 2j * np.pi * freq) * to_osc,
        "reference path": (push["refbuf"] + push["dtc"]) * amplitude * to_ref,
        "feedback path": -(push["mmd"] + push["retime_ff"]) * amplitude * to_ref,
        "outbuf": push["outbuf"] * amplitude,
    }
    total = sum(paths.values())
    return SimpleNamespace(n=loop.n, paths=paths, pp_s=2 * abs(total),
                           pp_by_path={name: 2 * abs(value) for name, value in paths.items()})


def figures(p, loops=None):
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    rows = [channel_dj(p, loop) for loop in loops]
    worst = max(rows, key=lambda r: r.pp_s)
    return SimpleNamespace(rows=rows, dj_pp_ps=worst.pp_s * 1e12, worst=worst)

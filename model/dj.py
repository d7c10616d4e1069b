"""Deterministic jitter from a supply sine, every supply path through its own transfer."""

from types import SimpleNamespace

import numpy as np

from . import codes
from .loop import Loop

RIPPLE_V = 2e-3
RIPPLE_HZ = 100e3
# code of the DTC's pushing in pushing_s_per_v, printed as a bound
BOUND_CODE = 128


def dtc_pushing(p, n):
    """The DTC's pushing (s/V) at the channel's mean code, and that code."""
    if p.dtc_pushing is None:
        raise ValueError("the DTC's pushing at its codes (dtc_pushing) was not measured, so dj cannot be computed")
    used = codes.channel_codes(p, n)
    return codes.at_code(p.dtc_pushing.codes, p.dtc_pushing.s_per_v, used.mean), used


def channel_dj(p, loop, amplitude=RIPPLE_V, freq=RIPPLE_HZ, bound=False):
    """Peak-to-peak output time error (s) and the phasor of each path (s, positive is late).

    The DTC pushes at the channel's mean code, or with bound at code 128."""
    if loop.regulator.ideal:
        raise ValueError("the regulator's supply path was not measured, so dj cannot be computed")
    if p.ring_pin_pushing_hz_per_v is None:
        raise ValueError("the ring's pushing by its vdd pin (ring_pin_pushing_hz_per_v) was not measured, "
                         "so dj cannot be computed")
    g = complex(loop.open_loop(freq))
    to_osc, to_ref = 1 / (1 + g), g / (1 + g)
    push = p.pushing_s_per_v
    if bound:
        dtc, used, code = push["dtc"], None, BOUND_CODE
    else:
        dtc, used = dtc_pushing(p, loop.n)
        code = used.mean

    # vdd moves the ring through the regulated rail and through its own vdd pin; a faster
    # ring moves its edges early: x = -integral of df / f0
    rail = complex(loop.regulator.per_vdd(freq))
    ring_hz = (p.ring_pushing_hz_per_v * rail + p.ring_pin_pushing_hz_per_v) * amplitude
    paths = {
        "regulator and ring": -ring_hz / (loop.f0 * 2j * np.pi * freq) * to_osc,
        "reference path": (push["refbuf"] + dtc) * amplitude * to_ref,
        "feedback path": -(push["mmd"] + push["retime_ff"]) * amplitude * to_ref,
        "outbuf": push["outbuf"] * amplitude,
    }
    total = sum(paths.values())
    return SimpleNamespace(n=loop.n, paths=paths, pp_s=2 * abs(total), code=code, codes=used, dtc_s_per_v=dtc,
                           pp_by_path={name: 2 * abs(value) for name, value in paths.items()},
                           rail_per_vdd=rail)


def figures(p, loops=None):
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    rows = [channel_dj(p, loop) for loop in loops]
    worst = max(rows, key=lambda r: r.pp_s)
    bounds = [channel_dj(p, loop, bound=True) for loop in loops]
    bound = max(bounds, key=lambda r: r.pp_s)
    ring = max(rows, key=lambda r: r.pp_by_path["regulator and ring"])
    return SimpleNamespace(rows=rows, dj_pp_ps=worst.pp_s * 1e12, worst=worst,
                           bound_pp_ps=bound.pp_s * 1e12, bound=bound,
                           ring_pp_ps=ring.pp_by_path["regulator and ring"] * 1e12, ring=ring)

"""Phase noise by source and random jitter, from the ISF and device noise."""

from types import SimpleNamespace

import numpy as np

from . import codes
from .loop import Loop, impedance
from .params import DTC_EDGE_NAME, TRIM_DEFAULT

BOLTZMANN = 1.380649e-23
RJ_BAND_HZ = (10e3, 100e6)
POINTS = 601
# code of the DTC's edge noise printed as a bound
BOUND_CODE = 255


class NoiseError(ValueError):
    pass


def offsets(low=1e3, high=1e9, points=POINTS):
    return np.logspace(np.log10(low), np.log10(high), points)


def ssb_white(density, gamma_rms, qmax, df):
    """L(df) of a white current density (A^2/Hz, one-sided) into a node."""
    return density * gamma_rms ** 2 / (2 * qmax ** 2 * (2 * np.pi * np.asarray(df)) ** 2)


def ssb_flicker(density, c0, qmax, df):
    """L(df) of a baseband current density upconverted through c0."""
    return density * c0 ** 2 / 2 / (2 * qmax ** 2 * (2 * np.pi * np.asarray(df)) ** 2)


def corner_1f3(device_corner, gamma_rms, c0):
    return device_corner * c0 ** 2 / (2 * gamma_rms ** 2)


def split_density(freq, density):
    """(flicker coefficient A, white B) of S(f) = A / f + B, fitted in relative error."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    basis = np.column_stack([1 / freq, np.ones_like(freq)]) / density[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    if b <= 0:
        raise NoiseError("the noise density has no white part above its flicker")
    return max(a, 0.0), b


def isf_entry(p, band, trim):
    for entry in p.isf:
        if entry.band == band and entry.trim == trim:
            return entry
    raise NoiseError(f"no ISF run for band {band} at trim {trim}")


def ring_sources(p, band, trim):
    """Free-running ring sources as (name, L(df) function, white part, flicker part) of one mode."""
    qmax = isf_entry(p, band, trim).qmax_c
    devices = [d for d in p.noise if d.band == band and d.trim == trim]
    if not devices:
        raise NoiseError(f"no device noise for band {band} at trim {trim}")
    out = []
    for device in devices:
        a, b = split_density(device.freq_hz, device.current_a2_per_hz)
        out.append(SimpleNamespace(name=device.name, qmax=qmax, white=b, flicker=a,
                                   gamma_rms=device.gamma_rms, c0=device.c0))
    return out


def ring_free(sources, df):
    """(1/f^2 part, 1/f^3 part) of the free-running ring."""
    white = sum(ssb_white(s.white, s.gamma_rms, s.qmax, df) for s in sources)
    flicker = sum(ssb_flicker(s.flicker / np.asarray(df), s.c0, s.qmax, df) for s in sources)
    return white, flicker


def ring_corner(sources):
    """Offset where the ring's 1/f^3 part meets its 1/f^2 part."""
    white = sum(s.white * s.gamma_rms ** 2 / s.qmax ** 2 for s in sources)
    flicker = sum(s.flicker * s.c0 ** 2 / 2 / s.qmax ** 2 for s in sources)
    return flicker / white


def timing_density(source, df):
    """One-sided time density (s^2/Hz) of a timing source, white and flicker."""
    return source.time_s2_per_hz + (source.flicker_s2 / df ** source.flicker_exponent
                                    if source.flicker_s2 > 0 else 0.0)


def dtc_density(p, share, df):
    """The DTC's edge time density, its variance straight between the measured codes and
    taken over the codes' shares."""
    if p.dtc_edges is None:
        raise NoiseError("the DTC's edge noise at its codes (dtc_edges) was not measured")
    weights = codes.weights(p.dtc_edges.codes, share)
    return sum(w * timing_density(entry, df) for w, entry in zip(weights, p.dtc_edges.entries) if w > 0)


def by_source(p, loop, trim, df, dtc_share=None):
    """Closed-loop L(df) of every source at the output, one-sided SSB, as a dict of arrays;
    dtc_share is the DTC's share of each code, by default the channel's own."""
    if dtc_share is None:
        dtc_share = codes.channel_codes(p, loop.n).share
    g = loop.open_loop(df)
    to_osc = np.abs(1 / (1 + g)) ** 2
    to_ref = np.abs(g / (1 + g)) ** 2
    f0 = loop.f0
    s = 2j * np.pi * df
    table = {}

    for source in ring_sources(p, loop.band, trim):
        white, flicker = ring_free([source], df)
        table[source.name] = (white + flicker) * to_osc

    # the regulator's output noise moves the ring by its vdd_ring gain
    kv_ring = loop.kv if loop.regulator.ideal else loop.kv / abs(p.vreg.ring_per_vc[0])
    table["regulator"] = kv_ring ** 2 * loop.regulator.noise(df) / df ** 2 / 2 * to_osc

    # filter resistor: series source in the R-C1 branch, seen at vc through C2
    lpf = p.lpf
    v_r = 4 * BOLTZMANN * (p.temp + 273.15) * lpf.r_ohm
    share = lpf.c1_f / (lpf.c1_f + lpf.c2_f) / (1 + s * lpf.r_ohm * lpf.c1_f * lpf.c2_f / (lpf.c1_f + lpf.c2_f))
    phase = loop.kv * loop.regulator.per_vc(df) * share / (1j * df)
    table["filter resistor"] = v_r * np.abs(phase / (1 + g)) ** 2 / 2

    # timing noise at either PFD input, white and flicker
    transfer = {"reference": to_ref, "feedback": np.abs(-g / (1 + g)) ** 2}
    for source in p.ref_noise:
        table[source.name] = (2 * np.pi * f0) ** 2 * timing_density(source, df) * transfer[source.path] / 2
    table[DTC_EDGE_NAME] = (2 * np.pi * f0) ** 2 * dtc_density(p, dtc_share, df) * to_ref / 2
    return table


def rms_jitter(f0, df, ssb):
    """rms jitter (s) of an SSB density over the RJ band."""
    low, high = RJ_BAND_HZ
    use = (df >= low * (1 - 1e-9)) & (df <= high * (1 + 1e-9))
    if np.count_nonzero(use) < 10 or df[use][0] > low * 1.01 or df[use][-1] < high * 0.99:
        raise NoiseError("the offset grid does not cover the jitter band")
    phase_var = np.trapezoid(2 * ssb[use], df[use])
    return float(np.sqrt(phase_var) / (2 * np.pi * f0))


def jitter_by_group(p, jitter):
    """Root sum of squares of the per-source jitter, by where the source sits."""
    paths = {source.name: source.path for source in p.ref_noise}
    paths[DTC_EDGE_NAME] = "reference"
    groups = {}
    for name, value in jitter.items():
        if name in paths:
            group = "pump" if name == "cp" else f"{paths[name]} edges"
        elif name.startswith("ring:"):
            group = "ring shared devices"
        elif name.startswith("ring"):
            group = "ring stage devices"
        else:
            group = name
        groups[group] = groups.get(group, 0.0) + value ** 2
    return {name: float(np.sqrt(value)) for name, value in groups.items()}


def channel_noise(p, loop, df=None, share=None):
    """Noise of one channel in both trim modes, the DTC over the channel's own codes unless
    share gives its share of each code."""
    df = offsets() if df is None else df
    used = codes.channel_codes(p, loop.n)
    share = used.share if share is None else share
    modes = {}
    for mode, trim in (("trim", p.trim_table[loop.band]), ("fallback", TRIM_DEFAULT)):
        table = by_source(p, loop, trim, df, share)
        total = sum(table.values())
        sources = ring_sources(p, loop.band, trim)
        free_white, free_flicker = ring_free(sources, df)
        modes[mode] = SimpleNamespace(
            trim=trim, table=table, total=total,
            rj_s=rms_jitter(loop.f0, df, total),
            jitter_by_source={name: rms_jitter(loop.f0, df, value) for name, value in table.items()},
            corner_hz=ring_corner(sources), free=free_white + free_flicker)
    return SimpleNamespace(n=loop.n, band=loop.band, df=df, modes=modes, codes=used,
                           f3_ratio=modes["trim"].corner_hz / modes["fallback"].corner_hz)


def figures(p, loops=None, share=None):
    loops = [Loop(p, float(n)) for n in p.channels] if loops is None else loops
    channels = [channel_noise(p, loop, share=share) for loop in loops]
    trim = max(channels, key=lambda c: c.modes["trim"].rj_s)
    fallback = max(channels, key=lambda c: c.modes["fallback"].rj_s)
    ratio = max(channels, key=lambda c: c.f3_ratio)
    return SimpleNamespace(channels=channels, rj_trim_ps=trim.modes["trim"].rj_s * 1e12,
                           rj_fallback_ps=fallback.modes["fallback"].rj_s * 1e12,
                           f3_ratio=ratio.f3_ratio, worst_trim=trim, worst_fallback=fallback)

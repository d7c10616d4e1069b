import copy
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import leeson, loop, noise, params

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


def random_walk_level(gamma, density, qmax, f0, cycles=400, walks=1000, steps=64, seed=1):
    """Diffusion of phase under increments gamma(phase) i dt / qmax, as L at 1 Hz."""
    rng = np.random.default_rng(seed)
    dt = 1 / (f0 * steps)
    shape = np.interp(np.arange(steps) * 2 * np.pi / steps, np.linspace(0, 2 * np.pi, gamma.size,
                                                                        endpoint=False), gamma)
    phase = np.zeros(walks)
    sigma = np.sqrt(density / 2 / dt)
    for _ in range(cycles):
        current = rng.normal(0.0, sigma, size=(walks, steps))
        phase += (current * shape).sum(axis=1) * dt / qmax
    diffusion = phase.var() / (cycles / f0)
    return diffusion / (2 * np.pi) ** 2


def test_level_against_random_walk(p):
    entry = p.isf[0]
    density, f0 = 4e-22, 5e9
    walk = random_walk_level(entry.gamma, density, entry.qmax_c, f0)
    gamma_rms = np.sqrt(np.mean(entry.gamma ** 2))
    formula = noise.ssb_white(density, gamma_rms, entry.qmax_c, 1.0)
    assert walk == pytest.approx(formula, rel=0.15)

    # the form with 4 qmax^2 df^2 reads 13 dB high, which this comparison must show
    other = density * gamma_rms ** 2 / (4 * entry.qmax_c ** 2 * 1.0 ** 2)
    assert 10 * np.log10(other / walk) == pytest.approx(12.95, abs=1.0)
    assert noise.ssb_white(2 * density, gamma_rms, entry.qmax_c, 1.0) > 1.7 * walk


def test_known_corner_case():
    assert noise.corner_1f3(1e6, 0.5, 0.4) == pytest.approx(320e3, rel=1e-9)
    assert noise.corner_1f3(1e6, 0.5, 0.04) == pytest.approx(3.2e3, rel=1e-9)

    # the same through a device density with a 1 MHz corner and the ring's fitted curve
    freq = np.logspace(3, 9, 40)
    for c0, expected in ((0.4, 320e3), (0.04, 3.2e3)):
        source = SimpleNamespace(name="m", qmax=10e-15, gamma_rms=0.5, c0=c0,
                                 flicker=None, white=None)
        source.flicker, source.white = noise.split_density(freq, 1e-22 * (1 + 1e6 / freq))
        assert noise.ring_corner([source]) == pytest.approx(expected, rel=1e-3)
        df = noise.offsets()
        white, flicker = noise.ring_free([source], df)
        assert leeson.fit(df, white + flicker, 5e9, 1e-3, 25).corner_hz == pytest.approx(expected, rel=1e-3)


def test_split_density_rejects_pure_flicker():
    freq = np.logspace(3, 9, 20)
    with pytest.raises(noise.NoiseError):
        noise.split_density(freq, 1e-16 / freq ** 1.5)


def test_transfer_shapes(p):
    lp = loop.Loop(p, 20.5)
    df = noise.offsets()
    table = noise.by_source(p, lp, p.trim_table[lp.band], df)
    low, high = np.argmin(abs(df - 10e3)), np.argmin(abs(df - 300e6))

    # reference-referred: flat in band at (2 pi f0)^2 S / 2, gone far outside
    s_t = next(s.time_s2_per_hz for s in p.ref_noise if s.name == "cp")
    assert table["cp"][low] == pytest.approx((2 * np.pi * lp.f0) ** 2 * s_t / 2, rel=0.01)
    assert table["cp"][high] < 1e-3 * table["cp"][low]

    # oscillator-referred: the free ring far outside the loop, suppressed in band
    mode = noise.channel_noise(p, lp).modes["trim"]
    free = noise.ring_free(noise.ring_sources(p, lp.band, mode.trim), df)
    ring = table["ring nmos"] + table["ring pmos"]
    assert ring[high] == pytest.approx((free[0] + free[1])[high], rel=0.02)
    assert ring[low] < 1e-3 * (free[0] + free[1])[low]


def test_resistor_follows_temperature_and_value(p):
    lp = loop.Loop(p, 20.5)
    df = noise.offsets()
    base = noise.by_source(p, lp, 0, df)["filter resistor"]
    hot = copy.deepcopy(p)
    hot.temp = 2 * (p.temp + 273.15) - 273.15
    assert noise.by_source(hot, lp, 0, df)["filter resistor"] == pytest.approx(2 * base, rel=1e-9)


def test_rms_jitter_of_flat_density():
    df = noise.offsets()
    flat = np.full_like(df, 1e-14)
    expected = np.sqrt(2 * 1e-14 * (100e6 - 10e3)) / (2 * np.pi * 5e9)
    assert noise.rms_jitter(5e9, df, flat) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(5e9, np.logspace(5, 9, 100), np.full(100, 1e-14))


def test_worst_over_channels_in_both_orders(p):
    values = []
    for order in ([16.0, 24.0], [24.0, 16.0]):
        changed = copy.deepcopy(p)
        changed.channels = np.array(order)
        values.append(noise.figures(changed))
    assert values[0].rj_trim_ps == values[1].rj_trim_ps
    single = [noise.figures(SimpleNamespace(**{**vars(p), "channels": np.array([n])})).rj_trim_ps
              for n in (16.0, 24.0)]
    assert values[0].rj_trim_ps == max(single) and single[0] != single[1]


def test_trim_modes_and_missing_runs(p):
    figures = noise.figures(p)
    # trim table code 0 leaves c0 = 0.002 against 0.05 at the default code
    assert figures.f3_ratio == pytest.approx((0.002 / 0.05) ** 2, rel=1e-6)
    assert figures.rj_fallback_ps >= figures.rj_trim_ps
    missing = copy.deepcopy(p)
    missing.noise = [d for d in p.noise if d.trim != 4]
    with pytest.raises(noise.NoiseError):
        noise.figures(missing)


def test_leeson_noise_factor_known_curve():
    df = noise.offsets()
    kt = noise.BOLTZMANN * 300.0
    f0, power = 5e9, 2e-3
    for factor in (2.0, 4.0):
        curve = 2 * factor * kt / power * (f0 / (2 * leeson.RING_Q * df)) ** 2 * (1 + 50e3 / df)
        fit = leeson.fit(df, curve, f0, power, 300.0 - 273.15)
        assert fit.noise_factor == pytest.approx(factor, rel=1e-6)
        assert fit.corner_hz == pytest.approx(50e3, rel=1e-6)
    with pytest.raises(leeson.LeesonError):
        leeson.fit(df, 1e-30 * df ** 2, f0, power, 25.0)
    with pytest.raises(leeson.LeesonError):
        leeson.fit(np.array([1e5, 1e6]), np.array([1e-10, 1e-12]), f0, power, 25.0)

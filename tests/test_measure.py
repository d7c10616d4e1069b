import numpy as np
import pytest

from fracn.measure import (MeasureError, band_overlap_pct, crossings, duty_cycle, inl,
                           inl_fundamental, lock_figures, period)


def square(freq, duty, stop, step=1e-13, delay=0.0):
    t = np.arange(0.0, stop, step)
    phase = np.mod((t - delay) * freq, 1.0)
    return t, np.where(phase < duty, 1.0, 0.0)


def test_rising_and_falling_edges_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.5, rising=True) == pytest.approx([0.5])
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([2.5])


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 4.0])
    assert crossings(t, v, 1.0) == pytest.approx([0.25])


def test_period_of_a_5_ghz_square():
    t, v = square(5e9, 0.5, 4e-9)
    assert period(t, v, 0.5) == pytest.approx(200e-12, rel=1e-3)


def test_duty_cycle_is_not_its_complement():
    t, v = square(1e9, 0.3, 10e-9, step=1e-12)
    assert duty_cycle(t, v, 0.5) == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_garbled_series_fail(bad):
    with pytest.raises(MeasureError):
        crossings(*bad, 0.5)


def test_period_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        period(t, np.zeros_like(t), 0.5)


def test_band_overlap_takes_the_least_pair_in_either_order():
    bands = [(3.0, 4.0), (3.8, 4.8), (4.5, 5.5)]
    # pairs: 0.2 of 1.0 and 0.3 of 1.0
    assert band_overlap_pct(bands) == pytest.approx(20.0)
    assert band_overlap_pct(bands[::-1]) == pytest.approx(20.0)
    swapped = [(3.0, 4.0), (3.7, 4.7), (4.6, 5.6)]
    assert band_overlap_pct(swapped) == pytest.approx(10.0)
    assert band_overlap_pct(swapped[::-1]) == pytest.approx(10.0)


def test_band_overlap_shares_the_narrower_band():
    assert band_overlap_pct([(1.0, 3.0), (2.5, 3.5)]) == pytest.approx(50.0)


def test_band_gap_is_negative_overlap():
    assert band_overlap_pct([(1.0, 2.0), (2.5, 3.5)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [[(1.0, 2.0)], [(2.0, 1.0), (2.0, 3.0)], [(1.0, np.nan), (1, 2)], "x"])
def test_band_overlap_rejects_garbled_bands(bands):
    with pytest.raises((MeasureError, ValueError)):
        band_overlap_pct(bands)


def test_inl_of_a_straight_line_is_zero():
    assert np.allclose(inl(np.arange(10) * 1.2e-12), 0.0)


def test_inl_fundamental_of_a_sine_error():
    lsb = 1.0
    span = 160.0
    codes = np.arange(200)
    error = 0.4 * np.sin(2 * np.pi * codes * lsb / span)
    delays = codes * lsb + error
    assert inl_fundamental(delays, span) == pytest.approx(0.4, rel=0.05)
    doubled = codes * lsb + 2 * error
    assert inl_fundamental(doubled, span) == pytest.approx(0.8, rel=0.05)


def test_inl_fundamental_ignores_a_second_harmonic():
    codes = np.arange(200)
    delays = codes + 0.4 * np.sin(4 * np.pi * codes / 160.0)
    assert inl_fundamental(delays, 160.0) < 0.05


def test_inl_fundamental_needs_a_whole_period():
    with pytest.raises(MeasureError):
        inl_fundamental(np.arange(50) * 1.0, 160.0)


def edges(start, step, count, jitter=None):
    times = start + step * np.arange(count)
    if jitter is not None:
        times = times + jitter
    return times


def test_lock_figures_in_lock():
    fref, n = 250e6, 20.0
    ref = edges(0.0, 1 / fref, 100)
    div = ref + 3e-12
    ring = edges(0.0, 1 / (n * fref), 2000 * 20)
    result = lock_figures(ref, div, ring, n, fref)
    assert result["locked"]
    assert result["ppm"] == pytest.approx(0.0, abs=1.0)
    assert result["mean_error"] == pytest.approx(3e-12, abs=1e-15)
    assert result["residual"] == pytest.approx(0.0, abs=1e-15)


def test_lock_figures_catch_a_frequency_error_of_either_sign():
    fref, n = 250e6, 20.0
    ref = edges(0.0, 1 / fref, 100)
    for factor in (1.0002, 0.9998):
        ring = edges(0.0, 1 / (n * fref * factor), 2000 * 20)
        result = lock_figures(ref, ref, ring, n, fref)
        assert abs(result["ppm"]) == pytest.approx(200.0, rel=0.01)
        assert np.sign(result["ppm"]) == np.sign(factor - 1)
        assert not result["locked"]


def test_lock_figures_residual_is_peak_about_the_mean():
    fref, n = 250e6, 20.0
    ref = edges(0.0, 1 / fref, 100)
    wobble = np.zeros(100)
    wobble[-10] = 30e-12
    ring = edges(0.0, 1 / (n * fref), 2000 * 20)
    result = lock_figures(ref, ref + wobble, ring, n, fref)
    assert result["residual"] == pytest.approx(30e-12 * (1 - 1 / 65), rel=1e-3)
    assert not result["locked"]
    result = lock_figures(ref, ref - wobble / 2, ring, n, fref)
    assert result["residual"] == pytest.approx(15e-12 * (1 - 1 / 65), rel=1e-3)
    assert result["locked"]


def test_lock_figures_refuse_short_or_missing_edges():
    fref = 250e6
    ref = edges(0.0, 1 / fref, 30)
    with pytest.raises(MeasureError):
        lock_figures(ref, ref, edges(0, 2e-10, 1000), 20.0, fref)
    ref = edges(0.0, 1 / fref, 100)
    with pytest.raises(MeasureError):
        lock_figures(ref, ref, np.array([]), 20.0, fref)
    with pytest.raises(MeasureError):
        lock_figures(ref, ref[:80], edges(0, 2e-10, 5000), 20.0, fref)

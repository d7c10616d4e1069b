import numpy as np
import pytest

from fracn.loop import align_shift, detector_edges, ten_figures
from fracn.measure import MeasureError
from test_loop import alternating, table_for

DELAY = 150e-12


def with_detector(table, div, delay=DELAY, vdd=0.7):
    """The table with a div_d column: every divider edge `delay` later."""
    table["div_d"] = np.zeros_like(table["time"])
    for edge in div:
        table["div_d"][(table["time"] >= edge + delay) & (table["time"] < edge + delay + 100e-12)] = vdd
    return table


def test_detector_edges_follow_each_divider_edge():
    div = np.array([1e-9, 5e-9, 9e-9])
    assert detector_edges(div, div + DELAY) == pytest.approx(div + DELAY)
    # an earlier detector edge belongs to the cycle before
    assert detector_edges(div[1:], np.concatenate([div + DELAY])) == pytest.approx(div[1:] + DELAY)


@pytest.mark.parametrize("detector", [np.array([1.1e-9, 5.1e-9]), np.array([2.5e-9, 6.5e-9, 10.5e-9]), np.array([])])
def test_detector_edges_refuse_a_missing_or_late_edge(detector):
    with pytest.raises(MeasureError):
        detector_edges(np.array([1e-9, 5e-9, 9e-9]), detector)


def test_ten_cycles_judge_the_error_at_the_detector():
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 20e-12, +1)
    table = with_detector(table, div)
    at_divider = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20)
    at_detector = ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20, feedback="div_d")
    assert at_divider["ten_first_error_ps"] == pytest.approx(20, abs=1.5)
    assert at_detector["ten_first_error_ps"] == pytest.approx(170, abs=1.5)
    assert at_detector["ten_count_errors"] == 0


def test_align_shift_places_the_reference_against_the_detector_edge():
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 300e-12, +1)
    table = with_detector(table, div)
    first, shift = align_shift(table, 0.7, -20e-12, 2e-12, 100e-12, feedback="div_d")
    assert first == pytest.approx(div[div > 1e-9][1], abs=2e-12)
    assert shift == pytest.approx(430e-12, abs=2e-12)
    first, shift = align_shift(table, 0.7, +20e-12, 2e-12, 100e-12, feedback="div_d")
    assert shift == pytest.approx(470e-12, abs=2e-12)


def test_missing_detector_column_fails():
    written = alternating(16)
    ratios = [20, 20] + written[:14]
    table, div = table_for(ratios, written, 20e-12, +1)
    with pytest.raises(KeyError):
        ten_figures(table, 0.7, div[3], 10, 400e-12, 16e-12, early=True, nint=20, feedback="div_d")

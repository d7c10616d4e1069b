import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import runner  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="logic_cases"/>
<testcase name="second" classname="logic_cases"><failure message="AssertionError: gain 244&#10;assert 0.03 &lt;= 0.02"/></testcase>
<testcase name="third" classname="logic_cases"><error message="crash"/></testcase>
<testcase name="fourth" classname="logic_cases"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_every_case_is_counted_with_its_verdict(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    rows = runner.summarize(path)
    assert rows == [("first", "pass", ""), ("second", "FAIL", "AssertionError: gain 244"),
                    ("third", "ERROR", "crash"), ("fourth", "SKIPPED", "")]


@pytest.mark.parametrize("text", ["", "<testsuites>", "<testsuites></testsuites>",
                                  "<testsuites><testcase/></testsuites>"])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(runner.RunnerError):
        runner.summarize(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(runner.RunnerError, match="missing"):
        runner.summarize(tmp_path / "results.xml")


import measure  # noqa: E402


def test_edge_errors_pick_the_nearest_reference_edge():
    refd = [0.0, 4e-9, 8e-9, 12e-9]
    div = [4.003e-9, 7.998e-9, 11.9e-9]
    errors = measure.edge_errors(refd, div)
    assert np.allclose(errors, [3e-12, -2e-12, -100e-12], atol=1e-18)


def test_edge_errors_need_ordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([4e-9, 0.0], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([0.0], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([0.0, 4e-9], [])


def test_ideal_gain_of_a_straight_dtc():
    # 2 ps a code: one 200 ps period is 100 codes, 400 quarter codes
    delay = 50e-12 + 2e-12 * np.arange(256)
    assert measure.ideal_gain(delay, 20.0, 250e6) == pytest.approx(400.0)
    assert measure.ideal_gain(delay, 10.0, 250e6) == pytest.approx(800.0)
    # a period beyond the last code continues at the mean slope
    assert measure.ideal_gain(delay, 8.0, 250e6) == pytest.approx(1000.0)


def test_ideal_gain_follows_a_steeper_start():
    codes = np.arange(256)
    delay = 2e-12 * codes + 1e-12 * np.minimum(codes, 40)
    assert measure.ideal_gain(delay, 20.0, 250e6) < 400.0


@pytest.mark.parametrize("delay", [np.arange(255) * 1e-12, np.zeros(256), -np.arange(256) * 1e-12])
def test_ideal_gain_refuses_a_bad_curve(delay):
    with pytest.raises(measure.MeasureError):
        measure.ideal_gain(delay, 20.0, 250e6)


def test_skew_code():
    assert [measure.skew_code(v) for v in (0, 15, 16, 31)] == [0, 15, -16, -1]
    with pytest.raises(measure.MeasureError):
        measure.skew_code(32)

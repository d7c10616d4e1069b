import pytest

from fracn import sense
from fracn.measure import MeasureError

VDD = 0.7


def runs(flip, delays, offset=0.0):
    """Ideal flop: early high when div's pin skew is below flip."""
    return [(delay, delay + offset, VDD if delay + offset < flip else 0.0) for delay in delays]


def test_decision_point_is_the_pin_skew_at_the_flip():
    points = runs(3e-12, [-50e-12, 50e-12, 0.0, 2.5e-12, 3.5e-12])
    offset, resolution = sense.decision(points, VDD)
    assert offset == pytest.approx(3e-12)
    assert resolution == pytest.approx(0.5e-12)


def test_decision_point_reads_the_pins_not_the_source():
    points = runs(-2e-12, [-10e-12, -4e-12, 0.0, 10e-12], offset=1e-12)
    offset, resolution = sense.decision(points, VDD)
    assert offset == pytest.approx(-2e-12)
    assert resolution == pytest.approx(2e-12)


def test_decision_point_sign_follows_div_later():
    ahead = sense.decision(runs(-5e-12, [-20e-12, -6e-12, -4e-12, 20e-12]), VDD)[0]
    behind = sense.decision(runs(5e-12, [-20e-12, 4e-12, 6e-12, 20e-12]), VDD)[0]
    assert ahead == pytest.approx(-5e-12)
    assert behind == pytest.approx(5e-12)


def test_bisection_halves_the_bracket_onto_the_flip():
    flip = 7.3e-12
    points = runs(flip, [-50e-12, 50e-12])
    for _ in range(12):
        points += runs(flip, [sense.next_delay(points, VDD)])
    offset, resolution = sense.decision(points, VDD)
    assert resolution == pytest.approx(100e-12 / 2 ** 13)
    assert abs(offset - flip) <= resolution


def test_run_order_does_not_matter():
    points = runs(1e-12, [-50e-12, 0.0, 0.5e-12, 2e-12, 50e-12])
    assert sense.decision(points, VDD) == sense.decision(points[::-1], VDD)


def test_levels_near_the_threshold_split_at_half_vdd():
    assert sense.is_early(0.36, VDD)
    assert not sense.is_early(0.34, VDD)


def test_bracket_without_a_flip_fails():
    with pytest.raises(MeasureError, match="low even"):
        sense.bracket(runs(-60e-12, [-50e-12, 50e-12]), VDD)
    with pytest.raises(MeasureError, match="high even"):
        sense.bracket(runs(60e-12, [-50e-12, 50e-12]), VDD)


def test_swapped_output_fails():
    points = [(delay, delay, VDD - level) for delay, _, level in runs(0.0, [-50e-12, -1e-12, 1e-12, 50e-12])]
    with pytest.raises(MeasureError, match="once"):
        sense.bracket(points, VDD)


def test_pins_against_the_source_fail():
    points = [(-10e-12, 5e-12, VDD), (10e-12, -5e-12, 0.0)]
    with pytest.raises(MeasureError, match="pin skew"):
        sense.bracket(points, VDD)


@pytest.mark.parametrize("level", [float("nan"), 2.0, -0.5])
def test_garbled_level_fails(level):
    with pytest.raises(MeasureError):
        sense.bracket([(-10e-12, -10e-12, VDD), (10e-12, 10e-12, level)], VDD)


def test_no_runs_or_short_run_fails():
    with pytest.raises(MeasureError):
        sense.bracket([], VDD)
    with pytest.raises(MeasureError):
        sense.bracket([(-10e-12, -10e-12)], VDD)


def test_trim_step_and_reach():
    figures = sense.trim({-16: -8e-12, 0: 0.5e-12, 15: 7.5e-12})
    assert figures["step"] == pytest.approx(0.5e-12)
    assert figures["range"] == pytest.approx(15.5e-12)
    assert figures["lo"] == pytest.approx(-8.5e-12)
    assert figures["hi"] == pytest.approx(7e-12)


def test_trim_in_the_wrong_sense_or_missing_code_fails():
    with pytest.raises(MeasureError, match="later"):
        sense.trim({-16: 8e-12, 0: 0.0, 15: -7.5e-12})
    with pytest.raises(MeasureError, match="codes"):
        sense.trim({-16: -8e-12, 15: 7.5e-12})


def test_command_line(capsys):
    words = [f"{value:.6g}" for point in runs(2e-12, [-50e-12, 50e-12, 0.0]) for value in point]
    sense.main(["next", "0.7", *words])
    assert capsys.readouterr().out == "delay = 2.5e-11\n"
    sense.main(["decision", "0.7", *words])
    assert capsys.readouterr().out.split("\n")[:2] == ["offset = 2.5e-11", "resolution = 2.5e-11"]
    sense.main(["trim", "-8e-12", "0", "8e-12"])
    assert "step = 5.16129032e-13" in capsys.readouterr().out


def test_command_line_garbled_input_fails():
    with pytest.raises(MeasureError):
        sense.main(["next", "0.7", "1e-12", "x", "0.7"])
    with pytest.raises(MeasureError):
        sense.main(["next", "0.7", "1e-12", "0.7"])
    with pytest.raises(MeasureError):
        sense.main(["trim", "-8e-12", "nan", "8e-12"])
    with pytest.raises(SystemExit):
        sense.main(["trim", "-8e-12"])


SPAN = 30e-12
LEVELS = 9


def printed(delay):
    """A delay as it passes through the bench: printed by Python, read back by Tcl."""
    return float(f"{delay:.9g}")


def bisection(flip):
    points = runs(flip, [-SPAN, SPAN])
    for _ in range(LEVELS):
        points += runs(flip, [printed(sense.next_delay(points, VDD))])
    return points


def grid_search(flip, center, width):
    points = runs(flip, [printed(delay) for delay in sense.start_delays(center, width, SPAN, LEVELS)])
    for _ in range(4 * LEVELS):
        delay = sense.next_grid_delay(points, VDD, SPAN, LEVELS)
        if delay is None:
            return points
        points += runs(flip, [printed(delay)])
    raise AssertionError("grid search did not finish")


@pytest.mark.parametrize("flip", [-29.9e-12, -7.77e-12, -0.01e-12, 0.0, 1.234e-12, 3.87e-12, 29.95e-12])
@pytest.mark.parametrize("center, width", [(3.75e-12, 7.5e-12), (-20e-12, 2e-12), (25e-12, 1e-12), (1e-12, 60e-12)])
def test_grid_search_ends_on_the_bisection_pair(flip, center, width):
    assert sense.decision(grid_search(flip, center, width), VDD) == sense.decision(bisection(flip), VDD)


def test_grid_search_from_a_close_guess_takes_fewer_runs():
    flip = 2.34e-12
    assert len(grid_search(flip, 2.0e-12, 1.875e-12)) <= 7
    assert len(grid_search(flip, 3.75e-12, 7.5e-12)) <= 8
    assert len(bisection(flip)) == 11


def test_grid_points_print_as_the_bisection_prints_them():
    delays = {f"{delay:.9g}" for point in bisection(-13.3e-12) for delay in point[:1]}
    grid = {f"{sense.grid_delay(index, SPAN, LEVELS):.9g}" for index in range(2 ** LEVELS + 1)}
    assert delays <= grid
    assert f"{sense.grid_delay(2 ** (LEVELS - 1), SPAN, LEVELS):.9g}" == "0"


def test_grid_search_beyond_the_span_fails():
    with pytest.raises(MeasureError, match="high even"):
        grid_search(31e-12, 25e-12, 2e-12)
    with pytest.raises(MeasureError, match="low even"):
        grid_search(-31e-12, -25e-12, 2e-12)


def test_off_grid_delay_fails():
    with pytest.raises(MeasureError, match="grid"):
        sense.next_grid_delay(runs(0.0, [-1e-12, 1e-12]), VDD, SPAN, LEVELS)


def test_grid_command_line(capsys):
    sense.main(["start", "3e-11", "9", "3.75e-12", "7.5e-12"])
    assert capsys.readouterr().out == "low = 0\nhigh = 7.5e-12\n"
    words = [f"{value:.9g}" for point in runs(2e-12, [0.0, 7.5e-12]) for value in point]
    sense.main(["grid", "0.7", "3e-11", "9", *words])
    assert capsys.readouterr().out == "delay = 3.75e-12\n"
    words = [f"{value:.9g}" for point in runs(2e-12, [1.9921875e-12, 2.109375e-12]) for value in point]
    sense.main(["grid", "0.7", "3e-11", "9", *words])
    assert capsys.readouterr().out == "done = 1\n"
    with pytest.raises(MeasureError):
        sense.main(["grid", "0.7", "3e-11", "x", *words])
    with pytest.raises(MeasureError):
        sense.main(["start", "3e-11", "9", "nan", "1e-12"])

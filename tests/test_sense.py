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

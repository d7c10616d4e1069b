import numpy as np
import pytest

from fracn.loop import main, supply_at
from fracn.measure import MeasureError


def curve(vring):
    # a bent tuning curve in GHz: 37 GHz/V at 0.39 V, rising 20 GHz/V per volt
    return 5.0 + 37.0 * (vring - 0.39) + 10.0 * (vring - 0.39) ** 2


def test_supply_on_a_bent_curve():
    vring = np.array([0.34, 0.355, 0.37, 0.385, 0.40, 0.415, 0.445])
    target = curve(0.38912)
    assert supply_at(vring, curve(vring), target) == pytest.approx(0.38912, abs=1e-6)


def test_supply_takes_the_rows_in_either_order():
    vring = np.array([0.37, 0.385, 0.40, 0.415])
    forward = supply_at(vring, curve(vring), 5.2)
    backward = supply_at(vring[::-1], curve(vring)[::-1], 5.2)
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(0.39 + 0.2 / 37.0, abs=2e-4)


def test_supply_is_closer_than_a_straight_line():
    vring = np.array([0.37, 0.385, 0.40])
    freq = curve(vring)
    target = curve(0.3895)
    line = np.interp(target, freq, vring)
    assert abs(supply_at(vring, freq, target) - 0.3895) < 0.1 * abs(line - 0.3895)


def test_supply_of_a_falling_curve_fails():
    vring = np.array([0.37, 0.385, 0.40])
    with pytest.raises(MeasureError):
        supply_at(vring, curve(vring)[::-1], 5.0)


def test_supply_outside_the_rows_fails():
    vring = np.array([0.37, 0.385, 0.40])
    with pytest.raises(MeasureError):
        supply_at(vring, curve(vring), 6.0)


def test_supply_needs_three_rows():
    with pytest.raises(MeasureError):
        supply_at([0.37, 0.385], [4.3, 4.9], 4.5)


def test_supply_from_the_command_line(capsys):
    assert main(["supply-at", "--vring", "0.37,0.385,0.40", "--freq", "4.63,5.185,5.74",
                 "--target", "5.0"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(0.38, abs=1e-3)


def test_supply_with_a_garbled_row_fails(capsys):
    assert main(["supply-at", "--vring", "0.37,nan,0.40", "--freq", "4.63,5.185,5.74",
                 "--target", "5.0"]) == 1
    with pytest.raises(SystemExit):
        main(["supply-at", "--vring", "0.37,x,0.40", "--freq", "4.63,5.185,5.74", "--target", "5.0"])

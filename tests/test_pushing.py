import numpy as np
import pytest

from fracn import pushing
from fracn.measure import MeasureError


def square(time, period, delay, rising_first=True):
    phase = ((time - delay) / period) % 1.0
    return np.where(phase < 0.5, 0.7, 0.0) if rising_first else np.where(phase < 0.5, 0.0, 0.7)


def ramped(time, period, delay):
    # finite edges so that crossings interpolate
    return np.convolve(square(time, period, delay), np.ones(10) / 10, mode="same")


def write(path, delay):
    time = np.arange(0, 4e-9, 1e-12)
    np.savetxt(path, np.column_stack([time, ramped(time, 1e-9, 0.1e-9), ramped(time, 1e-9, 0.1e-9 + delay)]))


def test_known_delay_and_pushing_sign(tmp_path, capsys):
    write(tmp_path / "low.txt", 30e-12)
    write(tmp_path / "high.txt", 26e-12)
    pushing.main([str(tmp_path / "low.txt"), str(tmp_path / "high.txt"), "0.69", "0.71", "0.35", "0.5e-9",
                  "rise", "rise"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["delay_low"]) == pytest.approx(30e-12, abs=0.5e-12)
    # a faster block at the higher supply pushes negative
    assert float(figures["pushing_s_per_v"]) == pytest.approx(-4e-12 / 0.02, rel=0.1)


def test_falling_target_is_timed_from_the_rising_trigger():
    time = np.arange(0, 4e-9, 1e-12)
    trigger = ramped(time, 1e-9, 0.1e-9)
    target = 0.7 - ramped(time, 1e-9, 0.15e-9)
    assert pushing.edge_delay(time, trigger, target, 0.35, 0.5e-9, True, False) == pytest.approx(50e-12, abs=1e-12)
    assert pushing.edge_delay(time, trigger, target, 0.35, 0.5e-9, True, True) == pytest.approx(550e-12, abs=1e-12)


def test_missing_edges_or_supplies_in_the_wrong_order_fail(tmp_path):
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        pushing.edge_delay(time, ramped(time, 1e-9, 0.1e-9), np.zeros(time.size), 0.35, 0.5e-9)
    with pytest.raises(MeasureError):
        pushing.pushing(1e-12, 2e-12, 0.71, 0.69)
    (tmp_path / "bad.txt").write_text("0 0.1\n1e-12 x\n")
    write(tmp_path / "good.txt", 30e-12)
    with pytest.raises(MeasureError):
        pushing.main([str(tmp_path / "bad.txt"), str(tmp_path / "good.txt"), "0.69", "0.71", "0.35", "0",
                      "rise", "rise"])


def test_worst_keeps_the_sign_in_either_order(capsys):
    assert pushing.worst([2e10, -3e10, 1e10]) == -3e10
    assert pushing.worst([1e10, -3e10, 2e10]) == -3e10
    assert pushing.worst([3e10, -2e10]) == 3e10
    assert pushing.worst([-2e10, 3e10]) == 3e10
    with pytest.raises(MeasureError):
        pushing.worst([])
    with pytest.raises(MeasureError):
        pushing.main(["worst", "1e10", "x"])

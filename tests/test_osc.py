import numpy as np
import pytest

from fracn.measure import MeasureError
from fracn.osc import main, mean_over, ring_figures


def waves(freq=5e9, duty=0.5, stop=4e-9, step=1e-13, vring=0.45, current=4e-3, chirp=0.0):
    t = np.arange(0.0, stop, step)
    phase = freq * t * (1 + chirp * t / stop)
    ring = vring * (0.5 + 0.5 * np.sin(2 * np.pi * phase))
    clock = np.where(np.mod(phase, 1.0) < duty, 0.7, 0.0)
    return t, ring, np.full_like(t, vring), np.full_like(t, -current), clock


def test_frequency_supply_and_current_of_a_known_ring():
    figures = ring_figures(*waves(), settle=1e-9)
    assert figures["freq_hz"] == pytest.approx(5e9, rel=1e-3)
    assert figures["vring_v"] == pytest.approx(0.45)
    assert figures["supply_a"] == pytest.approx(4e-3)


def test_duty_cycle_is_not_inverted():
    low = ring_figures(*waves(duty=0.4), settle=1e-9)["duty"]
    high = ring_figures(*waves(duty=0.6), settle=1e-9)["duty"]
    assert low == pytest.approx(0.4, abs=2e-3)
    assert high == pytest.approx(0.6, abs=2e-3)


def test_a_drifting_ring_fails():
    with pytest.raises(MeasureError, match="still moves"):
        ring_figures(*waves(chirp=0.2), settle=1e-9)


def test_a_stopped_ring_fails():
    t, ring, vring, branch, clock = waves()
    with pytest.raises(MeasureError, match="does not oscillate"):
        ring_figures(t, np.full_like(t, 0.2), vring, branch, clock, settle=1e-9)


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="fewer than five"):
        ring_figures(*waves(freq=1e9, stop=4e-9), settle=1e-9)


def test_settle_past_the_end_fails():
    with pytest.raises(MeasureError):
        ring_figures(*waves(), settle=5e-9)


def test_mean_over_a_ramp():
    t = np.linspace(0, 1, 101)
    assert mean_over(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        main(["ring", str(path), "1e-9", "0.01"])


def test_overlap_from_the_command_line(capsys):
    main(["overlap", "4e9", "6e9", "5e9", "7e9"])
    assert capsys.readouterr().out.strip() == "overlap_pct = 50"


def test_odd_band_list_fails():
    with pytest.raises(SystemExit):
        main(["overlap", "4e9", "6e9", "5e9"])

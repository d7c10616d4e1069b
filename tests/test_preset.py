import numpy as np
import pytest

from fracn.measure import MeasureError
from fracn.preset import main, settle_figures, settle_time, value_at, window_offset


def exponential(start, final, tau, stop=1e-6, points=20001):
    t = np.linspace(0, stop, points)
    return t, final + (start - final) * np.exp(-t / tau)


def test_settle_time_rising_and_falling():
    tau = 20e-9
    for start in (0.15, 0.70):
        t, v = exponential(start, 0.425, tau)
        expected = tau * np.log(abs(start - 0.425) / 1e-3)
        assert settle_time(t, v, 0.425, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_takes_the_last_exit():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full_like(t, 0.5)
    v[(t > 40e-9) & (t < 60e-9)] = 0.51
    assert settle_time(t, v, 0.5, 1e-3) == pytest.approx(60e-9, abs=0.2e-9)
    assert settle_time(t, np.full_like(t, 0.5), 0.5, 1e-3) == 0.0


def test_unsettled_record_fails():
    t, v = exponential(0.15, 0.425, 500e-9)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.425, 1e-3)
    with pytest.raises(MeasureError):
        settle_figures(t, {"vc": v}, 1e-3, 200e-9, 100e-9)


def test_figures_per_node():
    t, slow = exponential(0.15, 0.425, 30e-9)
    _, fast = exponential(0.55, 0.425, 10e-9)
    figures = settle_figures(t, {"vc": fast, "c1": slow}, 1e-3, 200e-9, 100e-9)
    assert figures["c1"]["settle"] == pytest.approx(30e-9 * np.log(0.275 / 1e-3), rel=1e-3)
    assert figures["vc"]["settle"] == pytest.approx(10e-9 * np.log(0.125 / 1e-3), rel=1e-3)
    assert figures["c1"]["error"] == pytest.approx(0.275 * np.exp(-200 / 30), rel=1e-3)
    assert figures["vc"]["final"] == pytest.approx(0.425, abs=1e-9)


def test_garbled_input_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settle_time(t, np.full(10, 0.4), 0.4, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], np.full(11, 0.4), 0.4, 1e-3)
    v = np.full(11, 0.4)
    v[3] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.4, 1e-3)
    with pytest.raises(MeasureError):
        value_at(t, np.full(11, 0.4), 2e-6)


def test_window_offset_sign_and_scale():
    # window 0.25 to 0.45 V: middle 0.35 V, half-window 0.10 V
    assert window_offset(0.36, 0.25, 0.45) == pytest.approx(0.10)
    assert window_offset(0.34, 0.25, 0.45) == pytest.approx(-0.10)
    assert window_offset(0.45, 0.25, 0.45) == pytest.approx(1.0)
    assert window_offset(0.404, 0.234, 0.465) == pytest.approx(0.472, abs=1e-3)


def test_window_offset_bad_window_fails():
    with pytest.raises(MeasureError):
        window_offset(0.35, 0.45, 0.25)
    with pytest.raises(MeasureError):
        window_offset(0.35, 0.30, 0.30)
    with pytest.raises(MeasureError):
        window_offset(float("nan"), 0.25, 0.45)


def test_offset_command(capsys):
    main(["offset", "0.38", "0.25", "0.45"])
    assert capsys.readouterr().out.strip() == "preset_offset = 0.3"
    with pytest.raises(MeasureError):
        main(["offset", "0.38", "0.25", "high"])
    with pytest.raises(SystemExit):
        main(["offset", "0.38", "0.25"])

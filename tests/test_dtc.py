import numpy as np
import pytest

from fracn import dtc
from fracn.measure import MeasureError

LSB = 1.5e-12
CODES = np.arange(256)


def curve(bump=None):
    delays = 100e-12 + LSB * CODES
    if bump is not None:
        delays = delays + bump
    return delays


def test_straight_curve():
    result = dtc.figures(curve())
    assert result["full_scale_ps"] == pytest.approx(255 * 1.5)
    assert result["lsb_ps"] == pytest.approx(1.5)
    assert result["inl_pk_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["inl_fund_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["dnl_pk_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_bow_gives_peak_and_fundamental():
    # half a sine over the whole range: peak 0.8 ps at mid code
    bump = 0.8e-12 * np.sin(np.pi * CODES / 255)
    result = dtc.figures(curve(bump))
    assert result["inl_pk_ps"] == pytest.approx(0.8, rel=0.01)
    assert 0.0 < result["inl_fund_ps"] < 0.8


def test_fundamental_of_a_period_sine():
    # one full sine over the codes of one 6 GHz period from code 16
    span = int(np.ceil(dtc.SPAN / LSB))
    bump = np.zeros(256)
    index = np.arange(span + 1)
    bump[16 : 16 + span + 1] = 0.4e-12 * np.sin(2 * np.pi * index / span)
    result = dtc.figures(curve(bump))
    assert result["inl_fund_ps"] == pytest.approx(0.4, rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_of_unequal_errors_in_either_order(sign):
    bump = np.zeros(256)
    bump[60] = sign * 0.3e-12
    bump[180] = -sign * 0.5e-12
    result = dtc.figures(curve(bump))
    assert result["inl_pk_ps"] == pytest.approx(0.5, rel=1e-6)
    # the step into code 180 and out of it are both 0.5 ps off one lsb of 1.5 ps
    assert result["dnl_pk_lsb"] == pytest.approx(0.5 / 1.5, rel=1e-3)


def test_falling_curve_fails():
    with pytest.raises(MeasureError):
        dtc.figures(curve()[::-1])


def test_short_span_fails():
    with pytest.raises(MeasureError):
        dtc.figures(100e-12 + 0.1e-12 * CODES)


def write(tmp_path, values):
    path = tmp_path / "delays.txt"
    path.write_text("\n".join(values) + "\n")
    return path


def test_read_and_main(tmp_path, capsys):
    path = write(tmp_path, [f"{value:.6e}" for value in curve()])
    assert dtc.main([str(path), "--limit", "2e-9"]) == 0
    printed = capsys.readouterr().out
    assert "full_scale_ps = 382.5" in printed
    assert "lsb_ps = 1.5" in printed


@pytest.mark.parametrize("values", [
    [f"{value:.6e}" for value in curve()[:-1]],
    [f"{value:.6e}" for value in curve()[:-1]] + ["failed"],
    [f"{value:.6e}" for value in curve()[:-1]] + ["nan"],
    [f"{value:.6e}" for value in curve()[:-1]] + ["-1e-12"],
    [f"{value:.6e}" for value in curve()[:-1]] + ["3e-9"],
])
def test_garbled_input_fails(tmp_path, values):
    path = write(tmp_path, values)
    assert dtc.main([str(path), "--limit", "2e-9"]) == 1

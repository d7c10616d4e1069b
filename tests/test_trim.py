import json

import pytest

from fracn import trim
from fracn.measure import MeasureError


def line(zero, step=0.01, codes=range(8)):
    """c0 rising by step a code and crossing zero at code `zero`."""
    return {str(code): step * (code - zero) for code in codes}


def test_least_c0_code_sits_at_the_crossing_on_either_side():
    assert trim.choose(line(2.2))["code"] == 2
    assert trim.choose(line(4.8))["code"] == 5
    figures = trim.choose(line(5.6))
    assert figures["code"] == 6
    assert figures["c0"] == pytest.approx(0.004)
    assert figures["fallback_c0"] == pytest.approx(-0.016)
    assert figures["step"] == pytest.approx(0.01)
    assert figures["crossing"]


def test_no_crossing_when_codes_0_and_7_share_a_sign():
    figures = trim.choose(line(-1.5))
    assert not figures["crossing"]
    assert figures["code"] == 0
    assert figures["c0"] == pytest.approx(0.015)
    figures = trim.choose(line(8.5))
    assert not figures["crossing"]
    assert figures["code"] == 7


def test_a_tie_goes_to_the_code_nearer_the_default():
    assert trim.choose(line(4.5))["code"] == 4
    assert trim.choose(line(3.5))["code"] == 4


def test_a_subset_of_codes_is_enough_and_the_step_needs_neighbours():
    figures = trim.choose(line(2.3, codes=(0, 2, 3, 4, 7)))
    assert figures["code"] == 2
    assert figures["step"] == pytest.approx(0.01)
    assert trim.choose(line(2.3, codes=(0, 4, 7)))["step"] is None


def test_falling_missing_or_garbled_codes_fail(tmp_path):
    falling = {code: -c0 for code, c0 in line(3.0).items()}
    with pytest.raises(MeasureError):
        trim.choose(falling)
    with pytest.raises(MeasureError):
        trim.choose(line(3.0, codes=(0, 1, 2, 3, 7)))
    record = line(3.0)
    record["2"] = "nan"
    with pytest.raises(MeasureError):
        trim.choose(record)
    record = line(3.0)
    record["9"] = 0.5
    with pytest.raises(MeasureError):
        trim.choose(record)
    (tmp_path / "bad.json").write_text("{\"3\": ")
    with pytest.raises(MeasureError):
        trim.main([str(tmp_path / "bad.json")])
    (tmp_path / "flat.json").write_text(json.dumps({"3": [0.1, 0.2]}))
    with pytest.raises(MeasureError):
        trim.main([str(tmp_path / "flat.json")])


@pytest.mark.parametrize("order", [("2", "9"), ("9", "2")])
def test_command_prints_each_band_and_the_worst(tmp_path, capsys, order):
    bands = {"2": line(3.7), "9": line(-1.2)}
    (tmp_path / "bands.json").write_text(json.dumps({band: bands[band] for band in order}))
    trim.main([str(tmp_path / "bands.json")])
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[0].startswith("band 2 code 4 c0_dc 0.003 ")
    assert lines[0].endswith("crossing 1 step 0.01")
    assert lines[1].startswith("band 9 code 0 c0_dc 0.012 ")
    assert " crossing 0 " in lines[1]
    assert lines[2] == "no_crossing = 1"
    assert lines[3] == "least_c0_worst = 0.012"

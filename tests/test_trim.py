import json

import pytest

from fracn import trim
from fracn.measure import MeasureError


def band(weights, c0s):
    return {str(code): {"c0_dc": c0s[code], "devices": [{"flicker_a2": 1e-19, "c0": weights[code] ** 0.5}]}
            for code in range(8)}


def test_least_upconversion_wins_in_either_order():
    weights = [8, 5, 3, 0.5, 2, 6, 7, 9]
    c0s = [0.1] * 8
    assert trim.choose(band(weights, c0s))[0] == 3
    assert trim.choose(band(weights[::-1], c0s))[0] == 4


def test_codes_within_the_tolerance_tie_and_go_to_the_least_node_c0():
    weights = [1.0, 1.03, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7]
    c0s = [0.02, 0.001, -0.01, 0.03, 0.04, 0.05, 0.06, 0.07]
    assert trim.choose(band(weights, c0s))[0] == 1
    assert trim.choose(band(weights, c0s), tolerance=0.01)[0] == 0


def test_a_tie_goes_to_the_least_node_c0_in_either_order():
    weights = [1, 1, 2, 2, 2, 2, 2, 2]
    assert trim.choose(band(weights, [0.02, -0.01, 0, 0, 0, 0, 0, 0]))[0] == 1
    assert trim.choose(band(weights, [-0.01, 0.02, 0, 0, 0, 0, 0, 0]))[0] == 0


def test_upconversion_is_a_sum_of_k_c0_squared():
    devices = [{"flicker_a2": 2e-19, "c0": 0.3}, {"flicker_a2": 1e-19, "c0": -0.4}]
    assert trim.upconversion(devices) == pytest.approx(2e-19 * 0.09 + 1e-19 * 0.16)


def test_missing_code_or_garbled_entry_fails(tmp_path):
    record = band([1] * 8, [0.0] * 8)
    del record["5"]
    with pytest.raises(MeasureError):
        trim.choose(record)
    record = band([1] * 8, [0.0] * 8)
    record["2"]["c0_dc"] = "nan"
    with pytest.raises(MeasureError):
        trim.choose(record)
    record = band([1] * 8, [0.0] * 8)
    record["2"]["devices"] = []
    with pytest.raises(MeasureError):
        trim.choose(record)
    (tmp_path / "bad.json").write_text("{\"3\": ")
    with pytest.raises(MeasureError):
        trim.main([str(tmp_path / "bad.json")])


def test_command_prints_each_band(tmp_path, capsys):
    (tmp_path / "bands.json").write_text(json.dumps({"2": band([3, 2, 1, 4, 5, 6, 7, 8], [0.1] * 8)}))
    trim.main([str(tmp_path / "bands.json")])
    line = capsys.readouterr().out.strip()
    assert line.startswith("band 2 code 2 ")
    assert "upconversion_ratio 0.2" in line

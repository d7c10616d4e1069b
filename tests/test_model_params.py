import copy
import json
from pathlib import Path

import pytest

from model import params

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(CASE.read_text())


def test_loads_complete_file(record):
    p = params.load(CASE)
    assert p.fref_hz == 250e6
    assert p.lpf.r_ohm == 500.0
    assert p.lpf.gear_r_scale == 0.61
    assert p.pump.up_a[7] == pytest.approx(42.7e-6)
    assert sorted(p.bands) == list(range(16))
    assert p.dtc.delay_s.size == 256
    assert abs(p.vreg.ring_per_vc[0] - 1) < 1e-4


@pytest.mark.parametrize("path", [("lpf", "r_ohm"), ("lpf", "gear_r_scale"), ("pump", "reset_pulse_s"), ("sense", "offset_s"),
                                  ("div", "fmax_hz"), ("preset_r_ohm",), ("trim_table",), ("vreg",),
                                  ("isf",), ("noise",), ("ref_noise",), ("pushing_s_per_v", "dtc")])
def test_missing_field_fails(record, path):
    broken = copy.deepcopy(record)
    target = broken
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(params.ParamsError, match=path[-1]):
        params.from_dict(broken)


@pytest.mark.parametrize("change", [
    lambda r: r["lpf"].__setitem__("c1_f", "400p"),
    lambda r: r["lpf"].__setitem__("c2_f", -16e-12),
    lambda r: r["lpf"].__setitem__("gear_r_scale", 0.0),
    lambda r: r["lpf"].__setitem__("gear_r_scale", 1.2),
    lambda r: r["pump"]["up_a"].pop(),
    lambda r: r["dtc"]["delay_s"].reverse(),
    lambda r: r["osc"]["bands"][0]["freq_hz"].pop(),
    lambda r: r["trim_table"].__setitem__(0, 9),
    lambda r: r.__setitem__("fref_hz", float("nan")),
    lambda r: r["vreg"]["ring_per_vc"].__setitem__(0, [1.0]),
    lambda r: r["isf"][0].__setitem__("gamma_rms", True),
    lambda r: r["osc"]["bands"].append(copy.deepcopy(r["osc"]["bands"][0])),
])
def test_garbled_field_fails(record, change):
    broken = copy.deepcopy(record)
    change(broken)
    with pytest.raises(params.ParamsError):
        params.from_dict(broken)


def test_regulator_may_be_stated_absent(record):
    changed = copy.deepcopy(record)
    changed["vreg"] = None
    assert params.from_dict(changed).vreg is None


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text('{"corner": ')
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "bad.json")

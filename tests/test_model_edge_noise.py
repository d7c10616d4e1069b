import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise, params

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(CASE.read_text())


def with_timing(record, entries):
    changed = copy.deepcopy(record)
    changed["ref_noise"] = entries
    return params.from_dict(changed)


def timing(name, path, white, flicker=0.0, exponent=0.0):
    return {"name": name, "path": path, "time_s2_per_hz": white, "flicker_s2": flicker, "flicker_exponent": exponent}


def test_both_paths_reach_the_output_alike(record):
    p = with_timing(record, [timing("refbuf", "reference", 1e-32, 1e-28, 1.0),
                             timing("retime_ff", "feedback", 1e-32, 1e-28, 1.0)])
    lp = loop.Loop(p, 20.5)
    df = noise.offsets()
    table = noise.by_source(p, lp, p.trim_table[lp.band], df)
    np.testing.assert_allclose(table["refbuf"], table["retime_ff"], rtol=1e-12)
    g = lp.open_loop(df)
    expected = (2 * np.pi * lp.f0) ** 2 * (1e-32 + 1e-28 / df) / 2 * np.abs(g / (1 + g)) ** 2
    np.testing.assert_allclose(table["refbuf"], expected, rtol=1e-12)
    # flicker 1e-28 / f equals the white part at 10 kHz and is a hundredth of it at 1 MHz
    white = noise.by_source(with_timing(record, [timing("refbuf", "reference", 1e-32)]), lp,
                            p.trim_table[lp.band], df)["refbuf"]
    for offset, ratio in ((10e3, 2.0), (1e6, 1.01)):
        index = np.argmin(abs(df - offset))
        assert df[index] == pytest.approx(offset)
        assert table["refbuf"][index] / white[index] == pytest.approx(ratio, rel=1e-9)


def test_edge_jitter_adds_to_the_total(record):
    quiet = with_timing(record, [timing("cp", "reference", 6e-32)])
    loud = with_timing(record, [timing("cp", "reference", 6e-32), timing("refbuf", "reference", 4e-32)])
    lp_quiet, lp_loud = loop.Loop(quiet, 20.5), loop.Loop(loud, 20.5)
    base = noise.channel_noise(quiet, lp_quiet).modes["trim"]
    more = noise.channel_noise(loud, lp_loud).modes["trim"]
    assert more.rj_s ** 2 == pytest.approx(base.rj_s ** 2 + more.jitter_by_source["refbuf"] ** 2, rel=1e-6)
    # a white density S through |H|^2 ~ 1 in band: jitter^2 about S times the noise bandwidth
    assert 1e6 < more.jitter_by_source["refbuf"] ** 2 / 4e-32 < 3e7


@pytest.mark.parametrize("key", ["path", "flicker_s2", "flicker_exponent", "time_s2_per_hz"])
def test_timing_entry_needs_every_field(record, key):
    entry = timing("refbuf", "reference", 1e-32)
    del entry[key]
    with pytest.raises(params.ParamsError, match=key):
        with_timing(record, [entry])


@pytest.mark.parametrize("field, value", [("path", "sideways"), ("flicker_s2", -1e-30), ("time_s2_per_hz", "x")])
def test_timing_entry_rejects_garbled_fields(record, field, value):
    entry = timing("refbuf", "reference", 1e-32)
    entry[field] = value
    with pytest.raises(params.ParamsError):
        with_timing(record, [entry])


def test_jitter_groups(record):
    p = with_timing(record, [timing("cp", "reference", 1e-32), timing("refbuf", "reference", 1e-32),
                             timing("mmd", "feedback", 1e-32)])
    jitter = {"ring1:n.a": 3e-13, "ring2:n.a": 4e-13, "ring:n.foot": 2e-13, "cp": 1e-13, "refbuf": 6e-13,
              "dtc": 8e-13, "mmd": 5e-13, "regulator": 7e-13}
    groups = noise.jitter_by_group(p, jitter)
    assert groups == pytest.approx({"ring stage devices": 5e-13, "ring shared devices": 2e-13, "pump": 1e-13,
                                    "reference edges": 1e-12, "feedback edges": 5e-13, "regulator": 7e-13})

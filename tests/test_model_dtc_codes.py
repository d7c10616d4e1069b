import copy
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import codes, dj, loop, noise, params

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"
TABLE = [0, 32, 64, 128, 255]
LSB = 2.5e-12
OFFSET = 60e-12


@pytest.fixture(scope="module")
def record():
    # a straight transfer of 2.5 ps a code: at N = 20.5 one period is 78.05 codes, so the
    # gain is 312 and the codes are 16 and 16 + 312/8 = 55 in turn, a mean of 35.5
    changed = json.loads(CASE.read_text())
    changed["dtc"]["delay_s"] = (OFFSET + LSB * np.arange(256)).tolist()
    return changed


@pytest.fixture(scope="module")
def p(record):
    return params.from_dict(record)


def only_dtc(p, table, bound=0.0, mmd=0.0):
    changed = copy.deepcopy(p)
    changed.pushing_s_per_v = {name: 0.0 for name in params.PUSHING_BLOCKS}
    changed.pushing_s_per_v["dtc"] = bound
    changed.pushing_s_per_v["mmd"] = mmd
    changed.ring_pushing_hz_per_v = 0.0
    changed.ring_pin_pushing_hz_per_v = 0.0
    changed.dtc_pushing = SimpleNamespace(codes=np.array(TABLE), s_per_v=np.array(table, dtype=float))
    return changed


def with_edges(p, white, flicker=None):
    changed = copy.deepcopy(p)
    flicker = [0.0] * len(white) if flicker is None else flicker
    changed.dtc_edges = SimpleNamespace(codes=np.array(TABLE), entries=[
        SimpleNamespace(time_s2_per_hz=w, flicker_s2=k, flicker_exponent=1.0) for w, k in zip(white, flicker)])
    return changed


def test_gain_and_codes_of_a_known_channel(p):
    assert codes.lms_gain(p, 20.5) == 312
    used = codes.channel_codes(p, 20.5)
    assert set(used.codes) == {16, 55}
    assert used.mean == pytest.approx(35.5, abs=1e-9)
    assert (used.low, used.high) == (16, 55)
    # an integer channel holds the bias code
    assert codes.channel_codes(p, 20.0).mean == 16.0
    # residues 0, 15/16, ..., 1/16 of the period: a mean of 15/32 of g/4 codes
    gain = codes.lms_gain(p, 16.0625)
    assert codes.channel_codes(p, 16.0625).mean == pytest.approx(16 + gain / 4 * 15 / 32, abs=0.05)


def test_gain_follows_the_transfer_near_the_codes_in_use(record):
    # a transfer twice as steep above code 100 leaves the gain at codes 16 to 55 alone
    changed = copy.deepcopy(record)
    delay = OFFSET + LSB * np.arange(256)
    delay[100:] += LSB * (np.arange(156))
    changed["dtc"]["delay_s"] = delay.tolist()
    assert codes.lms_gain(params.from_dict(changed), 20.5) == 312
    # one period past the last code fails
    changed["dtc"]["delay_s"] = (OFFSET + 0.5e-12 * np.arange(256)).tolist()
    with pytest.raises(codes.CodesError):
        codes.lms_gain(params.from_dict(changed), 20.5)


def test_weights_of_a_known_distribution():
    share = np.zeros(256)
    share[16], share[48] = 0.5, 0.5
    np.testing.assert_allclose(codes.weights(TABLE, share), [0.25, 0.5, 0.25, 0, 0], atol=1e-15)
    np.testing.assert_allclose(codes.weights(TABLE, codes.one_code(255)), [0, 0, 0, 0, 1])
    # y = code^2 at the table codes: the mean over codes 16 and 48 reads the straight lines between them
    y = np.array(TABLE, dtype=float) ** 2
    assert codes.weights(TABLE, share) @ y == pytest.approx(0.5 * (512 + 2560), rel=1e-12)


@pytest.mark.parametrize("table, share", [
    ([0, 64, 32, 255], codes.one_code(20)), ([16, 64, 255], codes.one_code(20)), ([0, 64, 128], codes.one_code(20)),
    (TABLE, np.full(256, 1 / 128)), (TABLE, -codes.one_code(20)), (TABLE, np.ones(10) / 10),
])
def test_weights_reject_bad_tables_and_shares(table, share):
    with pytest.raises(codes.CodesError):
        codes.weights(table, share)


def test_pushing_at_the_mean_code(p):
    lp = loop.Loop(p, 20.5)
    slope = -1e-11
    table = [slope * code for code in TABLE]
    value, used = dj.dtc_pushing(only_dtc(p, table), 20.5)
    assert value == pytest.approx(slope * 35.5, rel=1e-9)
    # in band the loop follows the reference path: 2 pushing v pp
    row = dj.channel_dj(only_dtc(p, table), lp)
    assert row.pp_s == pytest.approx(2 * 35.5e-11 * 2e-3, rel=0.01)
    assert row.paths["reference path"].real < 0
    # the feedback path at the same pushing cancels it only at the mean code
    assert dj.channel_dj(only_dtc(p, table, mmd=slope * 35.5), lp).pp_s < 1e-18
    assert dj.channel_dj(only_dtc(p, table, mmd=slope * 71), lp).pp_s > 0.9 * row.pp_s


def test_bound_takes_code_128(p):
    lp = loop.Loop(p, 20.5)
    changed = only_dtc(p, [-1e-11 * code for code in TABLE], bound=-1.28e-9)
    bound = dj.channel_dj(changed, lp, bound=True)
    assert bound.code == 128 and bound.pp_s == pytest.approx(2 * 1.28e-9 * 2e-3, rel=0.01)
    result = dj.figures(changed, [lp])
    assert result.bound_pp_ps == pytest.approx(bound.pp_s * 1e12)
    assert result.dj_pp_ps == pytest.approx(result.rows[0].pp_s * 1e12)
    assert result.bound_pp_ps > 3 * result.dj_pp_ps


def test_worst_channel_in_both_orders(p):
    changed = only_dtc(p, [-1e-11 * code for code in TABLE])
    results = []
    for order in ([20.0, 20.5], [20.5, 20.0]):
        changed.channels = np.array(order)
        results.append(dj.figures(changed))
    assert results[0].dj_pp_ps == results[1].dj_pp_ps
    assert results[0].worst.n == results[1].worst.n == 20.5


def test_mean_edge_variance_over_the_codes(p):
    lp = loop.Loop(p, 20.5)
    df = noise.offsets()
    # variance straight in code: the mean over codes 16 and 55 is the value at 35.5
    white = [1e-34 * (code + 10) for code in TABLE]
    changed = with_edges(p, white)
    table = noise.by_source(changed, lp, p.trim_table[lp.band], df)
    expected = (2 * np.pi * lp.f0) ** 2 * 1e-34 * 45.5 * np.abs(lp.open_loop(df) / (1 + lp.open_loop(df))) ** 2 / 2
    np.testing.assert_allclose(table["dtc"], expected, rtol=1e-12)
    # with flicker, each code's density in its share
    flicker = [1e-30 * (code + 1) for code in TABLE]
    share = np.zeros(256)
    share[16], share[96] = 0.25, 0.75
    density = noise.dtc_density(with_edges(p, white, flicker), share, df)
    w16 = [0.5, 0.5, 0, 0, 0]
    w96 = [0, 0, 0.5, 0.5, 0]
    each = [np.array(white[i]) + flicker[i] / df for i in range(5)]
    np.testing.assert_allclose(density, sum((0.25 * a + 0.75 * b) * e for a, b, e in zip(w16, w96, each)),
                               rtol=1e-12)


def test_edge_bound_at_code_255_and_jitter_scales_with_variance(p):
    lp = loop.Loop(p, 20.5)
    white = [1e-34 * (code + 10) for code in TABLE]
    mean = noise.channel_noise(with_edges(p, white), lp).modes["trim"].jitter_by_source["dtc"]
    doubled = noise.channel_noise(with_edges(p, [2 * w for w in white]), lp).modes["trim"].jitter_by_source["dtc"]
    assert doubled == pytest.approx(np.sqrt(2) * mean, rel=1e-9)
    bound = noise.channel_noise(with_edges(p, white), lp, share=codes.one_code(255)).modes["trim"]
    assert bound.jitter_by_source["dtc"] == pytest.approx(mean * np.sqrt(265 / 45.5), rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda r: r["dtc_pushing"].update(codes=[0, 64, 32, 128, 255]),
    lambda r: r["dtc_pushing"].update(codes=[16, 32, 64, 128, 255]),
    lambda r: r["dtc_pushing"].update(s_per_v=r["dtc_pushing"]["s_per_v"][:-1]),
    lambda r: r["dtc_pushing"].update(s_per_v=["x"] * 5),
    lambda r: r["dtc_pushing"].pop("codes"),
    lambda r: r["dtc_edges"].update(entries=r["dtc_edges"]["entries"][:-1]),
    lambda r: r["dtc_edges"]["entries"][2].update(time_s2_per_hz=-1e-33),
    lambda r: r["dtc_edges"]["entries"][2].pop("flicker_s2"),
    lambda r: r["dtc_edges"].update(codes=[0, 32, 64, 128, 256]),
    lambda r: r["ref_noise"].append({"name": "dtc", "path": "reference", "time_s2_per_hz": 1e-32,
                                     "flicker_s2": 0, "flicker_exponent": 0}),
])
def test_garbled_tables_fail(change):
    changed = json.loads(CASE.read_text())
    change(changed)
    with pytest.raises(params.ParamsError):
        params.from_dict(changed)


def test_missing_tables_fail_their_rows(record):
    changed = copy.deepcopy(record)
    del changed["dtc_pushing"], changed["dtc_edges"]
    p = params.from_dict(changed)
    with pytest.raises(ValueError, match="dtc_pushing"):
        dj.figures(p)
    with pytest.raises(ValueError, match="dtc_edges"):
        noise.figures(p)

import copy
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import dj, loop, params, step

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"
LOOP = dict(kv=30e9, icp=40e-6, r=500.0, c1=400e-12, c2=16e-12, n=20, lsb=2.67e-12)


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


def decay_rate(errors, cycles=10):
    k = np.arange(cycles)
    return -np.polyfit(k, np.log(errors[:cycles] / errors[0]), 1)[0]


def test_first_order_limit():
    # a huge C1 and a tiny C2 leave G = Icp R Kv / (N s); each cycle's pump pulse takes
    # the share Icp R Kv / f0 of the error away
    first = dict(LOOP, c1=1e-6, c2=1e-15)
    errors = step.step(**first, settle=1e-6, cycles=20)
    assert errors[0] == pytest.approx(-16 * 2.67e-12, rel=1e-3)
    share = 40e-6 * 500 * 30e9 / (20 * 250e6)
    assert decay_rate(errors) == pytest.approx(-np.log(1 - share), rel=0.05)

    double = step.step(**dict(first, icp=80e-6), settle=1e-6, cycles=20)
    assert decay_rate(double) == pytest.approx(-np.log(1 - 2 * share), rel=0.05)


def test_second_order_response_and_mismatch():
    errors = step.step(**LOOP)
    assert errors.size == 100
    crossing = np.argmax(errors > 0)
    assert 10 < crossing < 25
    assert 0 < errors.max() < 0.3 * 16 * 2.67e-12
    stronger = step.step(**dict(LOOP, icp=80e-6))
    assert step.step_mismatch_pct(stronger, errors) > 20
    assert step.step_mismatch_pct(errors, errors) == 0.0


def test_mismatch_share_known_values():
    transistor = np.array([-10.0, -5.0, 0.0, 2.0])
    model = np.array([-9.0, -5.0, 1.0, 2.0])
    assert step.step_mismatch_pct(model, transistor) == pytest.approx(10.0)
    assert step.step_mismatch_pct(transistor, model) == pytest.approx(100 / 9)


@pytest.mark.parametrize("model, transistor", [
    ([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 2.0]), ([1.0, 2.0], [0.0, 0.0]),
])
def test_mismatch_bad_inputs_fail(model, transistor):
    with pytest.raises(step.StepError):
        step.step_mismatch_pct(model, transistor)


def test_step_bad_parameters_fail():
    with pytest.raises(step.StepError):
        step.step(**dict(LOOP, kv=-1.0))
    with pytest.raises(step.StepError):
        step.step(**dict(LOOP, n=20.5))


def only(p, **pushing):
    changed = copy.deepcopy(p)
    changed.pushing_s_per_v = {name: pushing.get(name, 0.0) for name in params.PUSHING_BLOCKS}
    # the dtc pushes alike at every code
    changed.dtc_pushing = SimpleNamespace(codes=np.array([0, 255]), s_per_v=np.full(2, pushing.get("dtc", 0.0)))
    changed.ring_pushing_hz_per_v = pushing.get("ring", 0.0)
    changed.ring_pin_pushing_hz_per_v = pushing.get("pin", 0.0)
    return changed


def test_dj_paths_known_answers(p):
    lp = loop.Loop(p, 20.0)
    assert dj.channel_dj(only(p, outbuf=1e-10), lp).pp_s == pytest.approx(2 * 1e-10 * 2e-3, rel=1e-9)
    # in band the loop follows the reference path
    assert dj.channel_dj(only(p, dtc=1e-10), lp).pp_s == pytest.approx(2 * 1e-10 * 2e-3, rel=0.01)
    # equal pushing in the reference and feedback paths cancels
    assert dj.channel_dj(only(p, dtc=1e-10, mmd=1e-10), lp).pp_s < 1e-18

    ring = dj.channel_dj(only(p, ring=30e9), lp).pp_s
    g = lp.open_loop(1e5)
    expected = 2 * 30e9 * abs(lp.regulator.per_vdd(1e5)) * 2e-3 / (lp.f0 * 2 * np.pi * 1e5) / abs(1 + g)
    assert ring == pytest.approx(expected, rel=1e-9)
    assert dj.channel_dj(only(p, ring=60e9), lp).pp_s == pytest.approx(2 * ring, rel=1e-9)


def test_dj_counts_the_ring_vdd_pin(p):
    # vdd moves the ring through the regulator and through its own pin, each a frequency
    # pushing that the loop integrates into phase and high-passes
    lp = loop.Loop(p, 20.0)
    g = lp.open_loop(1e5)
    scale = 2e-3 / (lp.f0 * 2 * np.pi * 1e5) / abs(1 + g)
    pin = dj.channel_dj(only(p, pin=250e6), lp)
    assert pin.pp_s == pytest.approx(2 * 250e6 * scale, rel=1e-9)
    rail = lp.regulator.per_vdd(1e5)
    both = dj.channel_dj(only(p, ring=30e9, pin=250e6), lp)
    assert both.pp_s == pytest.approx(2 * abs(30e9 * rail + 250e6) * scale, rel=1e-9)
    assert both.pp_by_path["regulator and ring"] == both.pp_s
    # a pin that pushes as hard as the rail path nearly doubles it
    rail_only = dj.channel_dj(only(p, ring=30e9), lp).pp_s
    matched = dj.channel_dj(only(p, ring=30e9, pin=30e9 * abs(rail)), lp).pp_s
    assert 1.5 * rail_only < matched <= 2 * rail_only * (1 + 1e-9)


def test_dj_ring_row_is_the_worst_channel_of_that_path(p):
    result = dj.figures(only(p, ring=30e9, pin=250e6, outbuf=1e-10))
    paths = [r.pp_by_path["regulator and ring"] for r in result.rows]
    assert len(set(paths)) > 1
    assert result.ring_pp_ps == pytest.approx(max(paths) * 1e12)
    assert result.ring.pp_by_path["regulator and ring"] == max(paths)


def test_dj_needs_the_pin_pushing(p):
    changed = copy.deepcopy(p)
    changed.ring_pin_pushing_hz_per_v = None
    with pytest.raises(ValueError, match="vdd pin"):
        dj.figures(changed)
    record = json.loads(CASE.read_text())
    del record["ring_pin_pushing_hz_per_v"]
    assert params.from_dict(record).ring_pin_pushing_hz_per_v is None
    record["ring_pin_pushing_hz_per_v"] = "fast"
    with pytest.raises(params.ParamsError):
        params.from_dict(record)


def test_dj_worst_in_both_orders_and_needs_regulator(p):
    values = []
    for order in ([16.0, 24.0], [24.0, 16.0]):
        changed = copy.deepcopy(p)
        changed.channels = np.array(order)
        values.append(dj.figures(changed))
    assert values[0].dj_pp_ps == values[1].dj_pp_ps
    assert values[0].rows[0].pp_s != values[0].rows[1].pp_s
    assert values[0].dj_pp_ps == pytest.approx(max(r.pp_s for r in values[0].rows) * 1e12)
    changed = copy.deepcopy(p)
    changed.vreg = None
    with pytest.raises(ValueError):
        dj.figures(changed)

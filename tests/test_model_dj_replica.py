import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import dj, loop, params
from model.relock import stored_gain

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


def only(p, **pushing):
    changed = copy.deepcopy(p)
    changed.pushing_s_per_v = {name: pushing.get(name, 0.0) for name in params.PUSHING_BLOCKS}
    changed.ring_pushing_hz_per_v = 0.0
    return changed


def test_mean_code_known_answers(p):
    assert dj.mean_code(p, 20.0) == 16.0
    # residues 0 and one half: codes 16 and 16 + g/8 in turn
    assert dj.mean_code(p, 20.5) == pytest.approx(16 + stored_gain(p, 20.5) / 16, abs=0.01)
    # residues 0, 15/16, ..., 1/16: a mean of 15/32 of the period, g/4 LSB
    assert dj.mean_code(p, 16.0625) == pytest.approx(16 + stored_gain(p, 16.0625) / 4 * 15 / 32, abs=0.01)


def test_replica_cancels_the_reference_path_at_the_bias_code(p):
    lp = loop.Loop(p, 20.0)
    alone = dj.channel_dj(only(p, refbuf=1e-11, dtc=2e-10), lp)
    both = dj.channel_dj(only(p, refbuf=1e-11, dtc=2e-10, ref_replica=2.1e-10), lp)
    assert alone.pp_s == pytest.approx(2 * 2.1e-10 * 2e-3, rel=0.01)
    assert both.pp_s < 1e-18
    # the replica alone is the reference path's phasor with the other sign
    replica = dj.channel_dj(only(p, ref_replica=2.1e-10), lp)
    assert replica.paths["reference replica"] == pytest.approx(-alone.paths["reference path"], rel=1e-12)


def test_slope_per_code_follows_the_mean_code(p):
    # an integer channel holds the bias code, so the slope adds nothing there
    assert dj.channel_dj(only(p, dtc_per_code=1e-11), loop.Loop(p, 20.0)).pp_s < 1e-18
    lp = loop.Loop(p, 20.5)
    above = dj.mean_code(p, 20.5) - 16
    result = dj.channel_dj(only(p, dtc_per_code=1e-11), lp)
    assert result.pp_s == pytest.approx(2 * 1e-11 * above * 2e-3, rel=0.01)
    # a replica at the bias code leaves the slope's part alone
    both = dj.channel_dj(only(p, dtc=2e-10, dtc_per_code=1e-11, ref_replica=2e-10), lp)
    assert both.pp_s == pytest.approx(result.pp_s, rel=1e-9)


def test_worst_channel_in_both_orders(p):
    base = only(p, dtc=2e-10, dtc_per_code=1e-11, ref_replica=2e-10)
    values = []
    for order in ([20.0, 20.5], [20.5, 20.0]):
        changed = copy.deepcopy(base)
        changed.channels = np.array(order)
        values.append(dj.figures(changed))
    assert values[0].dj_pp_ps == values[1].dj_pp_ps
    assert values[0].worst.n == values[1].worst.n == 20.5


@pytest.mark.parametrize("name", ["dtc_per_code", "ref_replica"])
def test_params_without_a_pushing_entry_fail(name):
    record = json.loads(CASE.read_text())
    del record["pushing_s_per_v"][name]
    with pytest.raises(params.ParamsError):
        params.from_dict(record)

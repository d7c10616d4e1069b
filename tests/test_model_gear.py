import copy
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import loop, params, relock, report, spur

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"
N = 20.00390625


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


def test_gear_resistor_share_lowers_r(p):
    # the gear at the calibrated code with R halved is the loop on a filter of half the R
    lp = loop.Loop(p, N)
    halved = copy.deepcopy(p)
    halved.lpf.gear_r_scale = 0.5
    row = relock.gear_margin(halved, lp, fast_code=lp.icp_code)
    plain = copy.deepcopy(p)
    plain.lpf.r_ohm = p.lpf.r_ohm / 2
    fc, pm = loop.Loop(plain, N, icp_code=lp.icp_code, band=lp.band).crossover()
    assert row.bw_hz == pytest.approx(fc, rel=1e-9)
    assert row.pm_deg == pytest.approx(pm, abs=1e-9)
    # above the zero the gain follows R, so half the R gives well under the full bandwidth
    full, _ = lp.crossover()
    assert 0.4 < row.bw_hz / full < 0.75


@pytest.mark.parametrize("margins", [(57.0, 54.5, 56.0), (54.5, 57.0, 56.0), (56.0, 57.0, 54.5)])
def test_gear_figures_pick_the_least_margin(p, monkeypatch, margins):
    loops = [SimpleNamespace(n=float(k)) for k in range(len(margins))]
    monkeypatch.setattr(relock, "gear_margin", lambda p, lp: SimpleNamespace(
        n=lp.n, icp_code=15, bw_hz=6e6, pm_deg=margins[int(lp.n)]))
    result = relock.gear_figures(p, loops)
    assert result.gear_pm_deg == 54.5
    assert result.worst.n == margins.index(54.5)
    assert len(result.rows) == 3


def quick(monkeypatch):
    # the relock and spur runs take minutes and have tests of their own
    monkeypatch.setattr(relock, "figures", lambda p, loops: SimpleNamespace(
        relock_us=1.0, bounded=False, worst=SimpleNamespace(n=20.5, vlock=0.3, start_v=0.2)))
    monkeypatch.setattr(spur, "figures", lambda p, loops: SimpleNamespace(
        spur_dbc=-40.0, rows=[], worst=SimpleNamespace(n=20.5, offset_hz=125e6, order=1.0, amplitude_s=1e-13,
                                                gains=np.full(13192, 300), span=(5000, 13192), start=0)))


def test_report_prints_the_gear_margin(p, monkeypatch):
    quick(monkeypatch)
    loops = [loop.Loop(p, float(n)) for n in p.channels]
    expected = relock.gear_figures(p, loops).gear_pm_deg
    figures, failures = report.compute(p, lambda line: None)
    assert not failures
    assert figures["gear_pm_deg"] == pytest.approx(expected, abs=1e-6)


def test_report_fails_without_a_gear_margin(tmp_path, capsys, monkeypatch):
    record = json.loads(CASE.read_text())
    target = tmp_path / "params.json"
    target.write_text(json.dumps(record))

    def broken(p, loops):
        raise ValueError("the loop gain crosses unity 3 times below fref/2")

    quick(monkeypatch)
    monkeypatch.setattr(relock, "gear_figures", broken)
    assert report.main([str(target)]) == 1
    captured = capsys.readouterr()
    assert "gear_pm_deg" in captured.err
    assert "gear_pm_deg =" not in captured.out

import copy
from pathlib import Path

import numpy as np
import pytest

from model import loop, params, step
from model.regulator import Regulator, fit_pole

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


@pytest.fixture(scope="module")
def p():
    return params.load(CASE)


def test_margin_at_geometric_mean_of_zero_and_pole():
    # C1/C2 = 25 with the crossover between zero and pole gives 67.8 deg, less the PFD's
    # half-period delay (2.88 deg at 4 MHz) and a 60 MHz regulator pole (3.81 deg)
    c1, c2, icp, n, fc = 400e-12, 16e-12, 40e-6, 20, 4e6
    wc = 2 * np.pi * fc
    r = np.sqrt(26) / (wc * c1)
    z = abs(loop.impedance(params.from_dict(step.linear_params(1e9, icp, r, c1, c2, n, 2e-12)).lpf, 1j * wc))
    kv = n * wc / (icp * z) / abs(1 / (1 + 1j * fc / 60e6))
    p = params.from_dict(step.linear_params(kv, icp, r, c1, c2, n, 2e-12, regulator_pole_hz=60e6))
    lp = loop.Loop(p, n, icp_code=7, band=0)
    bw, pm = lp.crossover()
    assert bw == pytest.approx(fc, rel=1e-3)
    assert pm == pytest.approx(np.degrees(np.arctan(np.sqrt(26)) - np.arctan(1 / np.sqrt(26))) - 2.88 - 3.81, abs=0.2)

    ideal = params.from_dict(step.linear_params(kv, icp, r, c1, c2, n, 2e-12))
    assert loop.Loop(ideal, n, icp_code=7, band=0).crossover()[1] == pytest.approx(pm + 3.81, abs=0.2)


def test_band_search_and_lock_point(p):
    band, vlock, kv = loop.lock_point(p, 20.5)
    curve = p.bands[band]
    assert np.interp(p.preset_v, curve.vc_v, curve.freq_hz) >= 20.5 * 250e6
    slower = p.bands[band + 1]
    assert np.interp(p.preset_v, slower.vc_v, slower.freq_hz) < 20.5 * 250e6
    assert np.interp(vlock, curve.vc_v, curve.freq_hz) == pytest.approx(20.5 * 250e6, rel=1e-9)
    assert kv == pytest.approx(6.0 * 20.5 * 250e6, rel=0.02)


def test_calibration_picks_nearest_code(p):
    lp = loop.Loop(p, 20.5)
    reg = Regulator(p.vreg)
    spread = {code: abs(loop.crossover(p, 20.5, loop.pump_current(p, code), lp.kv, reg)[0] - 4e6)
              for code in range(16)}
    assert lp.icp_code == min(spread, key=spread.get)
    double = loop.crossover(p, 20.5, 2 * lp.icp, lp.kv, reg)[0]
    assert double > 1.5 * lp.crossover()[0]


def test_worst_in_both_orders(p):
    changed = copy.deepcopy(p)
    changed.bands[0].freq_hz = changed.bands[0].freq_hz * np.exp(3.0 * (changed.bands[0].vc_v - 0.36))
    results = []
    for order in ([16.0, 24.0], [24.0, 16.0]):
        changed.channels = np.array(order)
        results.append(loop.figures(changed))
    rows = results[0].rows
    assert rows[0].pm_deg != rows[1].pm_deg
    for result in results:
        assert result.pm_deg == min(r.pm_deg for r in rows)
        assert result.bw_mhz * 1e6 == max((r.bw_hz for r in rows), key=lambda f: abs(f - 4e6))


def test_missing_band_and_unreachable_channel_fail(p):
    changed = copy.deepcopy(p)
    del changed.bands[8]
    with pytest.raises(loop.LoopError):
        loop.band_search(changed, 20.0)
    changed = copy.deepcopy(p)
    changed.bands[15].freq_hz = 0.3 * changed.bands[15].freq_hz
    with pytest.raises(loop.LoopError):
        loop.lock_point(changed, 20.0, band=15)


def test_regulator_pole_fit():
    freq = np.logspace(4, 9, 40)
    assert fit_pole(freq, 0.9 / (1 + 1j * freq / 60e6)) == pytest.approx(60e6, rel=1e-3)
    with pytest.raises(ValueError):
        fit_pole(freq, np.ones(40, dtype=complex))
    with pytest.raises(ValueError):
        fit_pole(freq, 1 / (1 - 1j * freq / 60e6))

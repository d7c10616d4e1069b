import copy
import json
from pathlib import Path

import numpy as np
import pytest

from fracn import dsm
from model import params
from model.plant import Plant

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(CASE.read_text())


def run_loop(plant, n, until, lsb=2.67e-12):
    nint, nfrac = dsm.channel(n)
    gain = round(4 / (n * plant.p.fref_hz) / lsb)
    pairs = dsm.sequence(nint, nfrac, gain, int(until * plant.p.fref_hz * 1.2) + 10)
    plant.set_ratio(pairs[0][0])
    plant.set_dtc(pairs[0][1])
    k = 0
    ref, div, early = [], [], []
    while plant.time < until:
        event = plant.next_event()
        if event.kind == "div_clk":
            div.append(event.time)
            early.append(event.early)
            k += 1
            plant.set_ratio(pairs[k][0])
            plant.set_dtc(pairs[k][1])
        elif event.kind == "ref_d":
            ref.append(event.time)
    return np.array(ref), np.array(div), np.array(early)


def pfd_errors(ref, div, count):
    return np.array([div[np.argmin(np.abs(div - edge))] - edge for edge in ref[-count:]])


def test_open_loop_edge_count(record):
    for ratio, band in ((20, 5), (17, 9)):
        plant = Plant(record, band=band, ratio=ratio)
        plant.preset_en = True
        freq = plant.frequency(record["preset_v"])
        events = plant.advance(2e-6)
        edges = [e.time for e in events if e.kind == "div_clk"]
        assert abs(len(edges) - freq / ratio * 2e-6) <= 1
        assert np.mean(np.diff(edges)) * freq == pytest.approx(ratio, rel=1e-6)


def test_events_in_time_order(record):
    plant = Plant(record, band=5)
    plant.preset_en = True
    events = plant.advance(200e-9) + plant.advance(400e-9)
    times = [e.time for e in events]
    assert times == sorted(times)
    kinds = {e.kind for e in events}
    assert kinds == {"clk_ref", "ref_d", "div_clk"}
    assert sum(e.kind == "clk_ref" for e in events) == pytest.approx(400e-9 * 250e6, abs=1)


def test_locks_fractional(record):
    plant = Plant(record, band=5, ratio=20)
    plant.cp_en = True
    ref, div, _ = run_loop(plant, 20.5, 4e-6)
    last = div[-257:]
    mean = 256 * 20.5 / (last[-1] - last[0])
    assert abs(mean / (20.5 * 250e6) - 1) < 100e-6
    errors = pfd_errors(ref, div, 64)
    assert np.max(np.abs(errors - errors.mean())) < 5e-12


def test_ratio_latency(record):
    plant = Plant(record, band=5, ratio=20)
    plant.preset_en = True
    freq = plant.frequency(record["preset_v"])
    edges = []
    while len(edges) < 6:
        event = plant.next_event()
        if event.kind == "div_clk":
            edges.append(event.time)
            if len(edges) == 2:
                plant.set_ratio(24)
    cycles = np.round(np.diff(edges) * freq).astype(int)
    # set after edge 2, counted in the cycle from edge 3 to edge 4
    assert list(cycles) == [20, 20, 24, 24, 24]


def mismatch_offset(record, up_scale):
    changed = copy.deepcopy(record)
    changed["pump"]["up_a"] = [value * up_scale for value in record["pump"]["dn_a"]]
    plant = Plant(changed, band=5, ratio=20)
    plant.cp_en = True
    ref, div, _ = run_loop(plant, 20.0, 3e-6)
    return pfd_errors(ref, div, 64).mean()


def test_charge_balance_offset_sign(record):
    pulse = record["pump"]["reset_pulse_s"]
    # up strong: down must stay on longer, so the divider edge leads
    strong = mismatch_offset(record, 1.2)
    weak = mismatch_offset(record, 0.8)
    assert strong == pytest.approx(pulse * (1 - 1.2), rel=0.1)
    assert weak == pytest.approx(pulse * (1 - 0.8) / 0.8, rel=0.1)
    assert strong < 0 < weak


def test_sense_flop_and_skew(record):
    # in lock the divider leads by pulse * (up - dn) / dn, 0.36 ps; offset 0.5 ps
    levels = {}
    for skew in (0, -2, 30):
        plant = Plant(record, band=5, ratio=20, skew=skew)
        plant.cp_en = True
        _, _, early = run_loop(plant, 20.0, 3e-6)
        levels[skew] = early[-64:].mean()
    assert levels[0] == 1.0
    assert levels[-2] == 0.0
    assert levels[30] == 0.0


def test_divider_stops_above_its_range(record):
    changed = copy.deepcopy(record)
    plant = Plant(changed, band=5, ratio=20)
    changed["div"]["fmax_hz"] = 0.9 * plant.frequency(record["preset_v"])
    plant = Plant(changed, band=5, ratio=20)
    plant.preset_en = True
    assert not [e for e in plant.advance(1e-6) if e.kind == "div_clk"]

    # closed, the pump sees no feedback and runs vc to the rail
    plant.preset_en = False
    plant.cp_en = True
    plant.advance(6e-6)
    assert plant.vc == pytest.approx(record["vdd"])


def test_ring_disabled_gives_no_edges(record):
    plant = Plant(record, band=5)
    plant.ring_en = False
    assert not [e for e in plant.advance(500e-9) if e.kind == "div_clk"]


def test_preset_pulls_both_nodes(record):
    plant = Plant(record, band=5, vc=0.2, c1=0.5)
    plant.preset_en = True
    plant.advance(600e-9)
    assert plant.vc == pytest.approx(record["preset_v"], abs=1e-3)
    assert plant.c1 == pytest.approx(record["preset_v"], abs=1e-3)


def test_bad_controls_and_params_fail(record):
    plant = Plant(record)
    with pytest.raises(ValueError):
        plant.set_ratio(26)
    with pytest.raises(ValueError):
        plant.set_dtc(256)
    with pytest.raises(ValueError):
        plant.advance(-1.0)
    broken = copy.deepcopy(record)
    del broken["pump"]["dn_a"]
    with pytest.raises(params.ParamsError):
        Plant(broken)
    plant = Plant(record, band=3)
    record_without = copy.deepcopy(record)
    record_without["osc"]["bands"] = [b for b in record["osc"]["bands"] if b["band"] != 3]
    plant = Plant(record_without, band=3)
    with pytest.raises(ValueError):
        plant.advance(10e-9)


def test_resistor_scale_moves_the_filter_modes(record):
    plant = Plant(record)
    lpf = record["lpf"]
    pole = plant.regulator.pole_rad
    for scale in (0.5, 2.0):
        plant.r_scale = scale
        lam = [x for x in plant._mode()[0] if abs(x + pole) > 1e-6 * pole]
        expected = -(1 / lpf["c1_f"] + 1 / lpf["c2_f"]) / (lpf["r_ohm"] * scale)
        assert min(lam) == pytest.approx(expected, rel=1e-6)
        assert max(lam) == pytest.approx(0.0, abs=1e-3)

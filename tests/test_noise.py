import json

import numpy as np
import pytest

from fracn import noise
from fracn.measure import MeasureError

FREQUENCY = np.logspace(3, 10, 36)


def test_split_recovers_floor_flicker_and_corner():
    floor, scale = 2e-23, 2e-19
    density = floor + scale / FREQUENCY
    got_floor, got_scale, exponent, corner = noise.split(FREQUENCY, density)
    assert got_floor == pytest.approx(floor, rel=1e-3)
    assert exponent == pytest.approx(1.0, abs=0.01)
    assert got_scale == pytest.approx(scale, rel=0.05)
    assert corner == pytest.approx(1e4, rel=0.05)


def test_split_of_white_noise_has_no_corner_and_fails_on_garbage():
    assert noise.split(FREQUENCY, np.full(FREQUENCY.size, 3e-23))[1:] == (0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        noise.split(FREQUENCY, np.zeros(FREQUENCY.size))
    with pytest.raises(MeasureError):
        noise.split(FREQUENCY[:3], np.ones(3))
    # a density that rises with frequency at the bottom is no flicker
    rising = 1e-23 + 1e-33 * FREQUENCY ** 2 * (FREQUENCY < 1e6)
    assert noise.split(FREQUENCY, rising)[1:] == (0.0, 0.0, 0.0)
    with pytest.raises(MeasureError):
        noise.split(FREQUENCY, np.full(FREQUENCY.size, np.nan))


def spectra(weights, floor=1e-23, scale=1e-19):
    return [(w * (floor + scale / FREQUENCY), (w * floor, w * scale, 1.0, 1e4)) for w in weights]


def test_device_figures_weight_the_isf_by_conduction():
    phases = np.arange(8) * 2 * np.pi / 8
    gamma_phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    gamma = np.cos(gamma_phase)
    # conducting only around phase 0, where the ISF is +1
    on = (np.cos(phases) > 0.5).astype(float)
    figures = noise.device_figures(phases, spectra(on), gamma_phase, gamma)
    assert figures["c0"] == pytest.approx(2 * np.mean(np.cos(phases) * on), rel=1e-6)
    assert figures["c0"] > 0
    assert figures["gamma_rms"] == pytest.approx(np.sqrt(np.mean((np.cos(phases) * on) ** 2)), rel=1e-6)
    assert figures["current_a2_per_hz"] == pytest.approx(1e-23 + 1e-19 / FREQUENCY)
    # the same device conducting half a cycle later sees the ISF's other lobe
    shifted = noise.device_figures(phases, spectra(np.roll(on, 4)), gamma_phase, gamma)
    assert shifted["c0"] == pytest.approx(-figures["c0"], rel=1e-6)
    measured = noise.device_figures(phases, spectra(on), gamma_phase, gamma, 1e-3, 0.012)
    assert measured["c0"] == 0.012 and measured["c0_source"] == "threshold"


def test_reference_density_is_the_largest_in_either_order():
    phases = np.arange(4) * np.pi / 2
    gamma_phase = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    for weights in ([1, 3, 2, 0.5], [0.5, 2, 3, 1]):
        figures = noise.device_figures(phases, spectra(weights), gamma_phase, np.ones(16))
        assert figures["current_a2_per_hz"][-1] == pytest.approx(3 * (1e-23 + 1e-29))


def write_points(tmp_path, names, rows):
    points = []
    for index, scale in enumerate(rows):
        columns = [FREQUENCY]
        total = np.zeros(FREQUENCY.size)
        for weight in scale:
            part = np.sqrt(weight * (1e-23 + 1e-19 / FREQUENCY))
            columns.append(part)
            total += part ** 2
        columns.insert(1, np.sqrt(total))
        path = tmp_path / f"point{index}.txt"
        np.savetxt(path, np.column_stack(columns))
        points.append({"phase": index * 2 * np.pi / len(rows), "file": str(path)})
    return points


def test_command_keeps_sources_that_reach_the_node(tmp_path, capsys):
    names = ["n.xring.nmn1", "n.xring.nmp1", "r.xring.rb1_0"]
    rows = [[1, 0.2, 1e-9], [0.8, 0.5, 1e-9], [0.1, 1, 1e-9], [0.4, 0.6, 1e-9]]
    setup = {"points": write_points(tmp_path, names, rows), "sources": names, "band": 3, "trim": 4,
             "isf": {"phase": [0, 1.5, 3, 4.5], "gamma": [0.5, -0.2, -0.4, 0.3]},
             "least_share": 1e-3, "nodes": 3, "shared": []}
    (tmp_path / "setup.json").write_text(json.dumps(setup))
    noise.main([str(tmp_path / "setup.json")])
    entries = json.loads(capsys.readouterr().out)
    assert [entry["name"] for entry in entries] == [f"ring{node}:{name}" for node in (1, 2, 3) for name in names[:2]]
    assert entries[0]["flicker_corner_hz"] == pytest.approx(1e4, rel=0.05)
    assert entries[2]["current_a2_per_hz"] == entries[0]["current_a2_per_hz"]


def test_command_fails_on_a_garbled_table(tmp_path):
    names = ["n.xring.nmn1"]
    setup = {"points": write_points(tmp_path, names, [[1], [1], [1], [1]]), "sources": names,
             "band": 3, "trim": 4, "isf": {"phase": [0, 1, 2, 3], "gamma": [1, 1, 1, 1]},
             "least_share": 1e-3, "nodes": 3, "shared": []}
    (tmp_path / "point2.txt").write_text("1e3 2e-12 nan\n")
    (tmp_path / "setup.json").write_text(json.dumps(setup))
    with pytest.raises(MeasureError):
        noise.main([str(tmp_path / "setup.json")])
    with pytest.raises(MeasureError):
        noise.read_noise(tmp_path / "absent.txt", names)


def test_floor_command(tmp_path, capsys):
    np.savetxt(tmp_path / "pump.txt", np.column_stack([FREQUENCY, np.sqrt(4e-24 + 1e-18 / FREQUENCY)]))
    noise.main(["floor", str(tmp_path / "pump.txt")])
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(4e-24, rel=0.01)
    (tmp_path / "bad.txt").write_text("1e3\n")
    with pytest.raises(MeasureError):
        noise.main(["floor", str(tmp_path / "bad.txt")])

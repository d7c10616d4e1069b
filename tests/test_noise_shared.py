import json

import numpy as np
import pytest

from fracn import noise
from fracn.measure import MeasureError

FREQUENCY = np.logspace(3, 10, 71)
PHASES = 2 * np.pi * np.arange(12) / 12


def spectra(weights):
    return [(weight * (1e-23 + 1e-19 / FREQUENCY), (weight * 1e-23, weight * 1e-19, 1.0, 1e4)) for weight in weights]


def test_a_common_source_cancels_the_isf_swing():
    # gamma = c + sin(phi): the three shifted sines sum to zero, the means add
    gamma = 0.1 + np.sin(PHASES)
    figures = noise.shared_figures(PHASES, spectra(np.ones(12)), PHASES, gamma, 3)
    assert figures["gamma_rms"] == pytest.approx(0.3, rel=1e-9)
    assert figures["c0"] == pytest.approx(0.6, rel=1e-9)
    assert figures["gamma_rms_node"] == pytest.approx(np.sqrt(0.01 + 0.5), rel=1e-9)
    assert figures["c0_node"] == pytest.approx(0.2, rel=1e-9)


def test_stages_conducting_in_turn():
    # each node's share conducts a third of the cycle: thermal powers add, flicker c0 triples
    weights = np.array([1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    figures = noise.shared_figures(PHASES, spectra(weights), PHASES, np.ones(12), 3)
    assert figures["gamma_rms_node"] == pytest.approx(np.sqrt(1 / 3), rel=1e-9)
    assert figures["gamma_rms"] == pytest.approx(1.0, rel=1e-9)
    assert figures["c0_node"] == pytest.approx(2 / 3, rel=1e-9)
    assert figures["c0"] == pytest.approx(2.0, rel=1e-9)
    # the largest density over the points is the reference, wherever it lies
    for order in (weights, weights[::-1]):
        scaled = order * np.linspace(1, 2, 12)
        result = noise.shared_figures(PHASES, spectra(scaled), PHASES, np.ones(12), 3)
        assert result["current_a2_per_hz"][0] == pytest.approx(scaled.max() * (1e-23 + 1e-19 / 1e3))


def test_shared_points_must_divide_evenly():
    with pytest.raises(MeasureError):
        noise.shared_figures(PHASES[:8] * 12 / 8, spectra(np.ones(8)), PHASES, np.ones(12), 3)
    with pytest.raises(MeasureError):
        noise.shared_figures(np.sort(np.append(PHASES[:11], 6.0)), spectra(np.ones(12)), PHASES, np.ones(12), 3)


def write_points(tmp_path, rows):
    points = []
    for index, scale in enumerate(rows):
        parts = [np.sqrt(weight * (1e-23 + 1e-19 / FREQUENCY)) for weight in scale]
        total = np.sqrt(sum(part ** 2 for part in parts))
        path = tmp_path / f"point{index}.txt"
        np.savetxt(path, np.column_stack([FREQUENCY, total] + parts))
        points.append({"phase": index * 2 * np.pi / len(rows), "file": str(path)})
    return points


def setup(tmp_path, shared):
    names = ["n.xring.nmn1", "n.xring.nmen"]
    rows = [[1, 0.5 + 0.5 * np.cos(phase)] for phase in PHASES]
    record = {"points": write_points(tmp_path, rows), "sources": names, "band": 3, "trim": 4,
              "isf": {"phase": PHASES.tolist(), "gamma": (0.1 + np.sin(PHASES)).tolist()},
              "least_share": 1e-3, "nodes": 3, "shared": shared}
    (tmp_path / "setup.json").write_text(json.dumps(record))
    return tmp_path / "setup.json"


def test_command_sums_the_shared_device_once(tmp_path, capsys):
    noise.main([str(setup(tmp_path, ["n.xring.nmen"]))])
    entries = json.loads(capsys.readouterr().out)
    names = [entry["name"] for entry in entries]
    assert names == ["ring:n.xring.nmen"] + [f"ring{node}:n.xring.nmn1" for node in (1, 2, 3)]
    foot = entries[0]
    assert foot["c0"] == pytest.approx(3 * foot["c0_node"], rel=1e-9)
    assert foot["coherent_nodes"] == 3


def test_command_fails_on_an_unknown_shared_device(tmp_path):
    with pytest.raises(MeasureError):
        noise.main([str(setup(tmp_path, ["n.xring.nmfoot"]))])
    record = json.loads(setup(tmp_path, []).read_text())
    del record["shared"]
    (tmp_path / "setup.json").write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        noise.main([str(tmp_path / "setup.json")])

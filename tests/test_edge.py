import json

import numpy as np
import pytest

from fracn import edge
from fracn.measure import MeasureError

FREQUENCY = np.logspace(3, 10, 71)


def test_stage_without_conductance_gathers_over_the_whole_window():
    # I = 2 fF * 50 mV/ps = 100 uA, tau = 0.35 V / 50 mV/ps = 7 ps
    variance, factor = edge.stage_parts(4e-24, 1e-19, 2e-15, 0.0, 5e10, 0.7)
    assert variance == pytest.approx(4e-24 * 7e-12 / 2 / 1e-4 ** 2, rel=1e-9)
    assert factor == pytest.approx((7e-12 / 1e-4) ** 2, rel=1e-9)


def test_stage_conductance_bleeds_the_charge():
    # C / g = 2 ps against tau = 7 ps: the white window tends to C / (2 g), the slow one to C / g
    variance, factor = edge.stage_parts(4e-24, 1e-19, 2e-15, 1e-3, 5e10, 0.7)
    white = 1e-12 * (1 - np.exp(-7.0))
    slow = 2e-12 * (1 - np.exp(-3.5))
    assert variance == pytest.approx(4e-24 * white / 2 / 1e-4 ** 2, rel=1e-9)
    assert factor == pytest.approx((slow / 1e-4) ** 2, rel=1e-9)
    # a regenerative node keeps the whole window
    assert edge.stage_parts(4e-24, 0, 2e-15, -1e-3, 5e10, 0.7)[0] == pytest.approx(4e-24 * 7e-12 / 2 / 1e-8)


@pytest.mark.parametrize("arguments", [(4e-24, 0, 0.0, 0, 5e10, 0.7), (4e-24, 0, 2e-15, 0, -5e10, 0.7),
                                       (4e-24, 0, 2e-15, float("nan"), 5e10, 0.7), (-1e-24, 0, 2e-15, 0, 5e10, 0.7)])
def test_stage_rejects_bad_figures(arguments):
    with pytest.raises(MeasureError):
        edge.stage_parts(*arguments)


def stage(node, white, flicker, cnode=2e-15, gnode=0.0, slew=5e10, swing=0.7):
    return {"node": node, "freq_hz": FREQUENCY, "current_a2_per_hz": white + flicker / FREQUENCY,
            "cnode_f": cnode, "gnode_s": gnode, "slew_v_per_s": slew, "swing_v": swing}


def test_block_adds_its_stages_and_samples_at_fref():
    result = edge.block([stage("a", 4e-24, 4e-20), stage("b", 1e-24, 0.0, slew=1e11)], 250e6)
    first = 4e-24 * 7e-12 / 2 / 1e-4 ** 2
    second = 1e-24 * 3.5e-12 / 2 / 2e-4 ** 2
    assert result["edge_rms_s"] == pytest.approx(np.sqrt(first + second), rel=1e-3)
    assert result["time_s2_per_hz"] == pytest.approx(2 * (first + second) / 250e6, rel=2e-3)
    assert result["flicker_exponent"] == pytest.approx(1.0, abs=0.01)
    assert result["flicker_s2"] == pytest.approx(4e-20 * (7e-12 / 1e-4) ** 2, rel=0.02)


def test_switching_points_and_directions():
    time = np.linspace(0, 2e-9, 2001)
    trigger = np.clip((time - 1.0e-9) / 20e-12, 0, 1) * 0.7
    # a falling node with an earlier crossing before the trigger, and a rising one
    falling = 0.7 - np.clip((time - 1.1e-9) / 100e-12, 0, 1) * 0.7
    falling[time < 0.5e-9] = 0.0
    rising = np.clip((time - 1.3e-9) / 50e-12, 0, 1) * 0.7
    found = edge.switching(time, trigger, {"down": falling, "up": rising}, 0.35, 0.8e-9)
    assert found["down"][0] == pytest.approx(1.15e-9, abs=1e-13)
    assert found["down"][1] == pytest.approx(7e9, rel=1e-6)
    assert found["down"][3] is False
    assert found["up"][0] == pytest.approx(1.325e-9, abs=1e-13)
    assert found["up"][1] == pytest.approx(1.4e10, rel=1e-6)
    assert found["up"][3] is True
    assert found["up"][4] == 0.35
    with pytest.raises(MeasureError):
        edge.switching(time, trigger, {"flat": np.zeros_like(time)}, 0.35, 0.8e-9)
    # a node that barely moves has not switched in the run
    with pytest.raises(MeasureError):
        edge.switching(time, trigger, {"stuck": rising / 4}, 0.2, 0.8e-9)
    with pytest.raises(MeasureError):
        edge.switching(time, trigger, {"up": rising}, 0.35, 1.9e-9)


def entry(white, flicker):
    return {"name": "dtc", "time_s2_per_hz": white, "flicker_s2": flicker, "flicker_exponent": 1.0,
            "edge_rms_s": 1e-13}


def test_worst_code_in_both_orders():
    quiet, loud = entry(1e-33, 1e-30), entry(2e-33, 1e-29)
    assert edge.worst([quiet, loud], 1e4, 1e8) is loud
    assert edge.worst([loud, quiet], 1e4, 1e8) is loud
    flat = entry(0.0, 0.0)
    flat["time_s2_per_hz"] = 1e-32
    assert edge.in_band(flat, 1e4, 1e8) == pytest.approx(1e-32 * (1e8 - 1e4), rel=1e-6)


def write_setup(tmp_path, path="reference"):
    files = []
    for index in range(2):
        file = tmp_path / f"point{index}.txt"
        np.savetxt(file, np.column_stack([FREQUENCY, np.sqrt(4e-24 + 4e-20 / FREQUENCY)]))
        files.append(str(file))
    setup = {"name": "refbuf", "label": "refbuf", "path": path, "fref_hz": 250e6,
             "stages": [{"node": f"n{index}", "file": file, "cnode_f": 2e-15, "gnode_s": 0.0,
                         "slew_v_per_s": 5e10, "swing_v": 0.7} for index, file in enumerate(files)]}
    (tmp_path / "setup.json").write_text(json.dumps(setup))
    return tmp_path / "setup.json"


def test_block_command(tmp_path, capsys):
    edge.main(["block", str(write_setup(tmp_path))])
    result = json.loads(capsys.readouterr().out)
    assert result["path"] == "reference" and result["name"] == "refbuf"
    assert result["edge_rms_s"] == pytest.approx(np.sqrt(2 * 4e-24 * 7e-12 / 2 / 1e-8), rel=1e-3)


def test_block_command_fails_on_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        edge.main(["block", str(write_setup(tmp_path, path="sideways"))])
    setup = write_setup(tmp_path)
    (tmp_path / "point1.txt").write_text("1e3 nan\n")
    with pytest.raises(MeasureError):
        edge.main(["block", str(setup)])
    record = json.loads(setup.read_text())
    del record["stages"][0]["gnode_s"]
    setup.write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        edge.main(["block", str(setup)])
    with pytest.raises(MeasureError):
        edge.main(["block", str(tmp_path / "absent.json")])


def test_points_command(tmp_path, capsys):
    time = np.linspace(0, 2e-9, 2001)
    trigger = np.clip((time - 1.0e-9) / 20e-12, 0, 1) * 0.7
    node = 0.7 - np.clip((time - 1.1e-9) / 100e-12, 0, 1) * 0.7
    other = np.full_like(time, 0.2)
    np.savetxt(tmp_path / "tran.txt", np.column_stack([time, trigger, node, other]))
    edge.main(["points", str(tmp_path / "tran.txt"), "0.8e-9", "0.35", "clk", "clk x.n y", "--", "x.n"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[:2] == ["stage", "x.n"] and lines[0].endswith("fall")
    assert float(lines[0].split()[2]) == pytest.approx(1.15e-9, abs=1e-13)
    assert lines[3] == "at x.n y 0.200000"
    with pytest.raises(MeasureError):
        edge.main(["points", str(tmp_path / "tran.txt"), "0.8e-9", "0.35", "clk", "clk x.n y", "--", "x.m"])
    with pytest.raises(MeasureError):
        edge.main(["points", str(tmp_path / "tran.txt"), "0.8e-9", "0.35", "clk", "clk x.n", "--", "x.n"])

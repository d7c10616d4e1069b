import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from model import loop, params, relock, report, step

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"
LOOP_KEYS = ("corner", "process", "vdd", "temp", "run", "fref_hz", "channels", "window_v", "preset_v",
             "osc", "pump", "lpf", "vreg")


def loop_only(record):
    kept = {key: copy.deepcopy(record[key]) for key in LOOP_KEYS}
    del kept["pump"]["reset_pulse_s"]
    return kept


def known_record():
    # C1/C2 = 25 with the crossover at 4 MHz between zero and pole: 67.8 deg less the PFD's
    # half-period delay (2.88 deg); band 0 alone reaches N fref at the preset
    c1, c2, icp, n, fc = 400e-12, 16e-12, 40e-6, 20, 4e6
    wc = 2 * np.pi * fc
    r = np.sqrt(26) / (wc * c1)
    z = abs(loop.impedance(params.loop_from_dict(loop_only(step.linear_params(1e9, icp, r, c1, c2, n, 2e-12))).lpf,
                           1j * wc))
    kv = n * wc / (icp * z)
    record = loop_only(step.linear_params(kv, icp, r, c1, c2, n, 2e-12))
    first = record["osc"]["bands"][0]
    record["osc"]["bands"] += [{"band": band, "vc_v": first["vc_v"],
                                "freq_hz": [f * (1 - 0.01 * band) for f in first["freq_hz"]]} for band in range(1, 16)]
    return record


def run(tmp_path, record, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(record))
    status = report.main(["--loop", str(path)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return status, figures, captured.err


def test_known_margin(tmp_path, capsys):
    status, figures, _ = run(tmp_path, known_record(), capsys)
    expected = np.degrees(np.arctan(np.sqrt(26)) - np.arctan(1 / np.sqrt(26))) - 2.88
    assert status == 0
    assert figures["bw_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)
    # every code carries the same current and the gear keeps R, so the gear changes nothing
    assert figures["gear_pm_deg"] == pytest.approx(expected, abs=0.1)


def test_gear_resistor_and_c2_lower_the_margin(tmp_path, capsys):
    record = known_record()
    record["lpf"]["gear_r_scale"] = 0.5
    status, figures, _ = run(tmp_path, record, capsys)
    assert status == 0
    assert figures["gear_pm_deg"] < figures["pm_deg"] - 10

    record = known_record()
    record["lpf"]["c2_f"] *= 10
    status, figures, _ = run(tmp_path, record, capsys)
    assert status == 0
    assert figures["pm_deg"] < 40


def test_agrees_with_the_whole_model():
    record = json.loads(CASE.read_text())
    whole = params.from_dict(record)
    alone = params.loop_from_dict(loop_only(record))
    lf = loop.figures(whole)
    assert loop.figures(alone).pm_deg == lf.pm_deg
    assert relock.gear_figures(alone).gear_pm_deg == relock.gear_figures(whole).gear_pm_deg
    with pytest.raises(params.ParamsError, match="reset_pulse_s"):
        params.from_dict(loop_only(record))


@pytest.mark.parametrize("change", [
    lambda r: r["lpf"].pop("c2_f"),
    lambda r: r["lpf"].__setitem__("c2_f", "16p"),
    lambda r: r["pump"].pop("up_a"),
    lambda r: r.pop("vreg"),
    lambda r: r["osc"]["bands"].pop(8),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, change):
    record = known_record()
    change(record)
    status, figures, error = run(tmp_path, record, capsys)
    assert status == 1
    assert "error" in error
    assert "pm_deg" not in figures


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text("{\"corner\": ")
    assert report.main(["--loop", str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err

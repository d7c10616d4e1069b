import copy
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import loop, noise, params, relock, report, spur

CASE = Path(__file__).resolve().parent / "cases" / "params_typical.json"


def rows(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    target = folder / "params.json"
    shutil.copy(CASE, target)
    return folder, target


def test_complete_file(full_run, capsys, monkeypatch):
    # two LMS starts a channel keep the run short; the spur runs go side by side
    monkeypatch.setattr(spur, "STARTS", 2)
    monkeypatch.setenv("MODEL_WORKERS", "4")
    folder, target = full_run
    assert report.main([str(target)]) == 0
    out = capsys.readouterr().out
    figures = rows(out)
    assert set(figures) == set(report.ROWS + report.BOUNDS)
    p = params.load(CASE)
    assert figures["bw_mhz"] == pytest.approx(loop.figures(p).bw_mhz, rel=1e-5)
    assert figures["rj_trim_ps"] == pytest.approx(noise.figures(p).rj_trim_ps, rel=1e-5)
    assert figures["f3_ratio"] == pytest.approx((0.002 / 0.05) ** 2, rel=1e-4)
    assert -60 < figures["spur_dbc"] < -20
    assert re.search(r"^spur at N=\S+: .* worst of 2 LMS starts over one residue wrap at \+\d+ cycles", out, re.M)
    assert "estimates" in out
    table = (folder / "params_phase_noise.csv").read_text().splitlines()
    header = table[0].split(",")
    assert header[0] == "offset_hz" and "trim:total" in header and "fallback:filter resistor" in header
    assert len(table) == noise.POINTS + 1


def test_garbled_file_fails(tmp_path, capsys):
    record = json.loads(CASE.read_text())
    del record["lpf"]["c2_f"]
    target = tmp_path / "garbled.json"
    target.write_text(json.dumps(record))
    assert report.main([str(target)]) == 1
    captured = capsys.readouterr()
    assert "c2_f" in captured.err and not rows(captured.out)
    target.write_text(CASE.read_text()[:5000])
    assert report.main([str(target)]) == 1


def test_unmeasured_regulator_fails_dj_only(tmp_path, capsys, monkeypatch):
    record = json.loads(CASE.read_text())
    record["vreg"] = None
    target = tmp_path / "noreg.json"
    target.write_text(json.dumps(record))
    monkeypatch.setattr(relock, "figures", lambda p, loops: SimpleNamespace(
        relock_us=1.0, bounded=False, worst=SimpleNamespace(n=20.5, vlock=0.3, start_v=0.2)))
    monkeypatch.setattr(spur, "figures", lambda p, loops: SimpleNamespace(
        spur_dbc=-40.0, rows=[], worst=SimpleNamespace(n=20.5, offset_hz=125e6, order=1.0, amplitude_s=1e-13,
                                                gains=np.full(13192, 300), span=(5000, 13192), start=0)))
    assert report.main([str(target)]) == 1
    captured = capsys.readouterr()
    figures = rows(captured.out)
    assert "dj_pp_ps" not in figures and "bw_mhz" in figures
    assert "regulator not measured" in captured.out and "dj_pp_ps" in captured.err


def test_plot_reader(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "plot_phase_noise", Path(__file__).resolve().parents[1] / "scripts" / "plot_phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    good = tmp_path / "good.csv"
    good.write_text("offset_hz,trim:total\n1e3,1e-10\n1e4,1e-11\n")
    header, values = plot.read(good)
    assert header == ["offset_hz", "trim:total"] and values.shape == (2, 2)
    for text in ("freq,trim:total\n1e3,1e-10\n1e4,1e-11\n", "offset_hz,trim:total\n1e3\n1e4,1\n",
                 "offset_hz,trim:total\n1e3,x\n1e4,1\n", ""):
        bad = tmp_path / "bad.csv"
        bad.write_text(text)
        with pytest.raises(ValueError):
            plot.read(bad)


def test_plot_groups_ring_devices(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "plot_phase_noise", Path(__file__).resolve().parents[1] / "scripts" / "plot_phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    header = ["offset_hz", "trim:ring1:n.a", "trim:ring2:n.b", "trim:regulator", "fallback:ring1:n.a",
              "trim:free-running ring"]
    values = np.array([[1e3, 1e-10, 3e-10, 5e-10, 7e-10, 9e-10], [1e4, 2e-11, 4e-11, 6e-11, 8e-11, 1e-10]])
    curves = plot.grouped(header, values, "trim")
    assert set(curves) == {"ring devices", "regulator", "free-running ring"}
    assert curves["ring devices"] == pytest.approx([4e-10, 6e-11])
    assert plot.grouped(header, values, "fallback")["ring devices"] == pytest.approx([7e-10, 8e-11])
    with pytest.raises(ValueError):
        plot.grouped(header, values, "none")

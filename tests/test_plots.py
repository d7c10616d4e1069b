import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = "CI run 0, a test"


def plot(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, args)],
                          capture_output=True, text=True)


def write_tuning(folder, scale=1.0):
    folder.mkdir(parents=True)
    rows = ["band,trim,vc_v,freq_ghz"]
    for band in (0, 8, 15):
        for vc, frequency in ((0.27, 1.0), (0.40, 5.0), (0.53, 12.0)):
            rows.append(f"{band},4,{vc},{scale * frequency * (1 - 0.02 * band)}")
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")


def test_tuning_from_a_run_folder(tmp_path):
    write_tuning(tmp_path / "run" / "osc" / "tt_0p70v_25c_temp_-40")
    write_tuning(tmp_path / "run" / "osc" / "tt_0p70v_25c_temp_125", 0.8)
    result = plot("plot_tuning.py", tmp_path / "run", tmp_path / "out.png", "--run", RUN)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").stat().st_size > 1000


@pytest.mark.parametrize("broken", ["no osc", "garbled", "unnamed"])
def test_tuning_fails_on_a_broken_run(tmp_path, broken):
    if broken == "garbled":
        write_tuning(tmp_path / "run" / "osc" / "tt_0p70v_25c_temp_25")
        (tmp_path / "run" / "osc" / "tt_0p70v_25c_temp_25" / "tuning.csv").write_text("band,trim,vc_v,freq_ghz\n0,4,x\n")
    if broken == "unnamed":
        write_tuning(tmp_path / "run" / "osc" / "typical")
    (tmp_path / "run").mkdir(exist_ok=True)
    result = plot("plot_tuning.py", tmp_path / "run", tmp_path / "out.png", "--run", RUN)
    assert result.returncode != 0
    assert not (tmp_path / "out.png").exists()


def load(script):
    import importlib.util
    spec = importlib.util.spec_from_file_location(script, ROOT / "scripts" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lock_supply_from_the_corner():
    lock = load("plot_lock")
    assert lock.supply("tt_0p70v_25c") == pytest.approx(0.70)
    assert lock.supply("ss_0p665v_125c") == pytest.approx(0.665)
    assert lock.supply("ff_0p735v_m40c") == pytest.approx(0.735)
    with pytest.raises(SystemExit):
        lock.supply("typical")


def write_settle(folder, lag):
    folder.mkdir(parents=True)
    time = np.arange(0, 40e-9, 10e-12)
    ref = (np.mod(time, 4e-9) < 2e-9) * 0.7
    div = (np.mod(time - lag, 4e-9) < 2e-9) * 0.7
    columns = [time, ref, div] + [np.full(time.size, 0.4)] * 5
    np.savetxt(folder / "settle.dat", np.column_stack(columns))


def test_lock_plots_a_settling_run_and_fails_without_one(tmp_path):
    write_settle(tmp_path / "run" / "loop" / "tt_0p70v_25c" / "settle", 100e-12)
    result = plot("plot_lock.py", tmp_path / "run", tmp_path / "out.png", "--run", RUN)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").exists()
    result = plot("plot_lock.py", tmp_path / "run", tmp_path / "slow.png", "--corner", "ss_0p665v_125c")
    assert result.returncode != 0 and "settle.dat" in result.stderr
    (tmp_path / "run" / "loop" / "tt_0p70v_25c" / "settle" / "settle.dat").write_text("0 1 2\n")
    assert plot("plot_lock.py", tmp_path / "run", tmp_path / "bad.png").returncode != 0


def test_phase_noise_from_a_run_folder(tmp_path):
    folder = tmp_path / "run" / "model" / "ss_0p665v_125c"
    folder.mkdir(parents=True)
    (folder / "params_phase_noise.csv").write_text(
        "offset_hz,trim:total,trim:ring1:n.a,fallback:total\n1e3,1e-10,1e-11,2e-10\n1e6,1e-12,1e-13,2e-12\n")
    result = plot("plot_phase_noise.py", tmp_path / "run", tmp_path / "out.png", "--run", RUN)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.png").exists()
    result = plot("plot_phase_noise.py", tmp_path / "run", tmp_path / "fast.png", "--corner", "ff_0p735v_m40c")
    assert result.returncode != 0 and "params_phase_noise.csv" in result.stderr

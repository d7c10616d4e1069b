import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(folder):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "bench_times.tcl"), str(folder), "run x"],
                          capture_output=True, text=True)


def place(folder, bench, corner, log, start, end):
    where = folder / bench / corner
    where.mkdir(parents=True)
    (where / "command.log.cmd").write_text("cd . && tclsh x\n")
    (where / "command.log").write_text(log)
    os.utime(where / "command.log.cmd", (start, start))
    os.utime(where / "command.log", (end, end))


def test_cpu_and_wall_of_each_run(tmp_path):
    place(tmp_path, "osc", "tt_0p70v_25c_temp_125.0", "fmin = 1\ncpu_s = 10.0\ncpu_s = 284.24\n", 1000, 1300)
    place(tmp_path, "loop", "ss_0p665v_125c", "cpu_s = 2850\n", 1000, 2700)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = result.stdout.split("   * - ")[2:]
    assert rows[0].split() == ["loop", "-", "ss_0p665v_125c", "-", "2850", "-", "1700"]
    assert rows[1].split() == ["osc", "-", "tt_0p70v_25c", "at", "125.0", "-", "284", "-", "300"]


def test_run_without_cpu_fails(tmp_path):
    place(tmp_path, "osc", "tt_0p70v_25c", "fmin = 1\n", 1000, 1300)
    assert run(tmp_path).returncode != 0


def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_markdown_rows(tmp_path):
    place(tmp_path, "power", "tt_0p70v_25c", "cpu_s = 333.4\n", 1000, 1200)
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "bench_times.tcl"), "-md", str(tmp_path), "run x"],
                            capture_output=True, text=True)
    assert "| power | tt_0p70v_25c | 333 | 200 |" in result.stdout.splitlines()

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "corner_table.tcl"
CASES = ROOT / "tests" / "cases" / "corner_table"
TRIM_RECORD = CASES / "trim_table.txt"

STUB = """#!/bin/bash
echo "$@" >> "$STUB_CALLS"
while [ $# -gt 0 ]; do
    case $1 in
        --out) out=$2; shift ;;
        --corner) corner=$2; shift ;;
    esac
    shift
done
folder="$out/spec/model/$corner"
mkdir -p "$folder"
echo "table seen: $MODEL_TRIM_TABLE" >> "$STUB_CALLS"
cp "$CASES/command.log" "$CASES/params_phase_noise.csv" "$folder/"
[ "$STUB_MODE" = no_rj ] && sed -i '/^rj_trim_ps/d' "$folder/command.log"
echo "model $corner: rj_trim_ps=3.1"
[ "$STUB_MODE" = fail ] && exit 1
exit 0
"""


def tcl(script):
    return subprocess.run(["tclsh", "/dev/stdin"], input=f"source {ROOT}/benches/lib/trim.tcl\n{script}\n",
                          capture_output=True, text=True)


def script(*args):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_a_table_of_sixteen_codes_with_bands_left_out():
    result = tcl('puts [trim::table "5 - - - - 3 - - - - - - - 5 - 2"]\n'
                 'puts [trim::filled [trim::table "5 - - - - 3 - - - - - - - 5 - 2"]]\n'
                 'trim::require [trim::table "5 - - - - 3 - - - - - - - 5 - 2"] {0 5 13 15}')
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["5 - - - - 3 - - - - - - - 5 - 2", "5 4 4 4 4 3 4 4 4 4 4 4 4 5 4 2"]


@pytest.mark.parametrize("text", ["7 6 6", "7 6 6 6 6 6 6 6 6 6 6 7 7 7 7 7 7", "8 6 6 6 6 6 6 6 6 6 6 7 7 7 7 7",
                                  "-1 6 6 6 6 6 6 6 6 6 6 7 7 7 7 7", "x 6 6 6 6 6 6 6 6 6 6 7 7 7 7 7",
                                  "- - - - - - - - - - - - - - - -", ""])
def test_a_garbled_table_fails(text):
    result = tcl(f'trim::table "{text}"')
    assert result.returncode != 0


def test_a_used_band_without_a_code_fails():
    result = tcl('trim::require [trim::table "5 - - - - 3 - - - - - - - 5 - 2"] {13 12}')
    assert result.returncode != 0
    assert "no code for band 12" in result.stderr


def test_the_last_complete_run_of_the_corner_gives_the_table():
    result = script("-table", "ss", TRIM_RECORD)
    assert result.returncode == 0, result.stderr
    source, table = result.stdout.splitlines()
    assert "on commit 3333333" in source
    assert table == "7 6 6 5 6 6 6 6 6 6 6 7 7 7 7 0"
    result = script("-table", "ff", TRIM_RECORD)
    assert result.stdout.splitlines()[1] == "5 - - - - 3 - - - - - - - 5 - 2"


@pytest.mark.parametrize("corner", ["xx", "fs", "sf"])
def test_no_run_or_a_garbled_run_fails(corner):
    assert script("-table", corner, TRIM_RECORD).returncode != 0


def test_noise_figures_and_phase_noise_of_both_modes():
    result = script("-figures", CASES / "command.log")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "rj_trim_ps = 3.1" in lines and "rj_fallback_ps = 3.2" in lines and "f3_ratio = 0.95" in lines
    assert lines[0].startswith("note: trim table from MODEL_TRIM_TABLE")
    assert ("phase noise at N=16.0, trim, dBc/Hz: 10 kHz -110.0, 100 kHz -130.0, 1 MHz -150.0, "
            "10 MHz -160.0, 100 MHz -170.0") in lines
    assert ("phase noise at N=16.0, fallback, dBc/Hz: 10 kHz -107.0, 100 kHz -127.0, 1 MHz -147.0, "
            "10 MHz -157.0, 100 MHz -167.0") in lines


@pytest.mark.parametrize("change", [("rj_trim_ps = 3.1\n", ""), ("f3_ratio = 0.95", "f3_ratio = none"),
                                    ("note: phase noise by source", "note: phase noise")])
def test_a_missing_or_garbled_figure_fails(tmp_path, change):
    shutil.copy(CASES / "params_phase_noise.csv", tmp_path)
    (tmp_path / "command.log").write_text((CASES / "command.log").read_text().replace(*change))
    assert script("-figures", tmp_path / "command.log").returncode != 0


@pytest.mark.parametrize("change", [("fallback:total", "fallback:sum"), ("1.000000e+05,", "1.100000e+05,")])
def test_a_garbled_phase_noise_file_fails(tmp_path, change):
    shutil.copy(CASES / "command.log", tmp_path)
    (tmp_path / "params_phase_noise.csv").write_text((CASES / "params_phase_noise.csv").read_text().replace(*change))
    assert script("-figures", tmp_path / "command.log").returncode != 0


def run(tmp_path, corner, mode="good"):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    stub = bin_dir / "signoff"
    stub.write_text(STUB)
    stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", STUB_MODE=mode, CASES=str(CASES),
               STUB_CALLS=str(tmp_path / "calls.txt"), CORNER_TABLE_OUT=str(tmp_path / "out"))
    env.pop("MODEL_TRIM_TABLE", None)
    record = tmp_path / "record.txt"
    result = subprocess.run(["tclsh", str(SCRIPT), "signoff/fracn.toml", corner, str(TRIM_RECORD), str(record)],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    calls = (tmp_path / "calls.txt").read_text().splitlines() if (tmp_path / "calls.txt").exists() else []
    return result, record.read_text() if record.exists() else "", calls


def test_the_model_bench_runs_with_the_derived_table(tmp_path):
    result, record, calls = run(tmp_path, "ff")
    assert result.returncode == 0, result.stdout + result.stderr
    assert calls[0].startswith("sim signoff/fracn.toml model --corner ff ")
    assert calls[1] == "table seen: 5 - - - - 3 - - - - - - - 5 - 2"
    assert record.startswith("make corner-table TABLE_CORNER=ff on commit ")
    assert "on commit 5555555" in record and "band 0 first: 5 - - - - 3 - - - - - - - 5 - 2" in record
    assert "  rj_trim_ps = 3.1\n" in record and "  rj_fallback_ps = 3.2\n" in record
    assert "every noise figure given" in record and "FAILED" not in record


@pytest.mark.parametrize("mode", ["fail", "no_rj"])
def test_a_failed_run_or_a_missing_figure_is_recorded_and_fails(tmp_path, mode):
    result, record, calls = run(tmp_path, "ss", mode)
    assert result.returncode != 0
    assert "FAILED" in record and "1 failures" in record


def test_a_corner_without_a_run_fails_before_the_bench(tmp_path):
    result, record, calls = run(tmp_path, "xx")
    assert result.returncode != 0
    assert not calls
    assert "FAILED: no complete make trim-table run at xx" in record

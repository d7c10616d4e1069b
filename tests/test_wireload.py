import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/wireload.toml"

STUB = """#!/bin/bash
echo "$@" >> "$STUB_CALLS"
bench=$3
while [ $# -gt 0 ]; do
    case $1 in
        --out) out=$2; shift ;;
        --corner) corner=$2; shift ;;
    esac
    shift
done
mkdir -p "$out/spec/$bench/$corner"
echo "fmax_ghz = 7.5" > "$out/spec/$bench/$corner/command.log"
{
    echo "row,where,value,unit,netlist"
    case $bench in
        osc)
            echo "range_high,$corner temp=-40,7.5,GHz,configured"
            echo "range_high,$corner temp=125,6.9,GHz,configured"
            echo "duty_cycle,$corner temp=-40,0.4,%,configured"
            [ "$STUB_MODE" = missing ] || echo "duty_cycle,$corner temp=125,0.5,%,configured"
            [ "$STUB_MODE" = garbled ] && echo "duty_cycle,$corner temp=125,none,%,configured"
            ;;
        power) echo "power,$corner,3.1,mW,configured" ;;
    esac
} > "$out/spec/values.csv"
echo "$bench $corner: fmax_ghz=7.5"
[ "$STUB_MODE" = fail ] && exit 1
exit 0
"""


def run(tmp_path, mode="good", **settings):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    stub = bin_dir / "signoff"
    stub.write_text(STUB)
    stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", STUB_MODE=mode,
               STUB_CALLS=str(tmp_path / "calls.txt"), WIRELOAD_OUT=str(tmp_path / "out"))
    for key in ("WIRELOAD_SCALE", "WIRELOAD_BENCHES", "WIRELOAD_CORNERS"):
        env.pop(key, None)
    env.update(settings)
    record = tmp_path / "record.txt"
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "wireload.tcl"), CONFIG, str(record)],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    calls = (tmp_path / "calls.txt").read_text().splitlines() if (tmp_path / "calls.txt").exists() else []
    return result, record.read_text() if record.exists() else "", calls


def test_every_bench_with_rows_at_its_corners_doubled(tmp_path):
    result, record, calls = run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [call.split()[2] + " " + call.split()[4] for call in calls] == ["osc tt", "osc ss", "power tt"]
    assert "--at cwire=3e-16" in calls[0] and "--at cwire=5e-16" in calls[1]
    assert "every bench with rows" in record
    assert "osc ss at 2x wire load (cwire 5e-16)" in record
    assert "fmax_ghz=7.5" in record
    assert "FAILED" not in record


def test_scale_and_narrowing_are_recorded(tmp_path):
    result, record, calls = run(tmp_path, WIRELOAD_SCALE="1", WIRELOAD_BENCHES="osc", WIRELOAD_CORNERS="ss")
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(calls) == 1 and "--at cwire=2.5e-16" in calls[0]
    assert "narrowed run" in record and "WIRELOAD_SCALE=1" in record


def test_missing_figure_fails(tmp_path):
    result, record, _ = run(tmp_path, "missing", WIRELOAD_BENCHES="osc", WIRELOAD_CORNERS="tt")
    assert result.returncode != 0
    assert "FAILED: row duty_cycle has 1 of 2 figures" in record


def test_garbled_figure_fails(tmp_path):
    result, record, _ = run(tmp_path, "garbled", WIRELOAD_BENCHES="osc", WIRELOAD_CORNERS="tt")
    assert result.returncode != 0
    assert "FAILED: row duty_cycle has no number" in record


def test_failed_run_fails_and_the_rest_still_run(tmp_path):
    result, record, calls = run(tmp_path, "fail")
    assert result.returncode != 0
    assert len(calls) == 3
    assert record.count("FAILED: signoff sim exited non-zero") == 3


def test_unknown_bench_or_corner_or_scale_fails(tmp_path):
    for settings in ({"WIRELOAD_BENCHES": "cp"}, {"WIRELOAD_BENCHES": "logic"}, {"WIRELOAD_CORNERS": "ff"},
                     {"WIRELOAD_SCALE": "two"}, {"WIRELOAD_SCALE": "-2"}):
        result, _, calls = run(tmp_path, **settings)
        assert result.returncode != 0, settings
        assert not calls

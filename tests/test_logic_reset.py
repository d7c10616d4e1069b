import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "reset.tcl"
BUG = ROOT / "tests" / "cases" / "reset_bug_skew.patch"


def run_reset(tmp_path, rtl=None):
    args = ["tclsh", str(SCRIPT), f"work={tmp_path / 'work'}"]
    if rtl is not None:
        args.append(f"rtl={rtl}")
    return subprocess.run(args, capture_output=True, text=True, timeout=300)


def figure(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^reset_unknown = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_product_has_no_unknown_output(tmp_path):
    assert figure(run_reset(tmp_path)) == 0


def test_missing_reset_is_counted(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with open(BUG) as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    # skew[4:0] and the same five bits of prdata when SKEW is read
    assert figure(run_reset(tmp_path, copy / "rtl")) == 10


def test_missing_sources_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_reset(tmp_path, empty)
    assert result.returncode != 0
    assert "reset_unknown" not in result.stdout


def test_broken_source_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    top = copy / "rtl" / "fracn_logic.sv"
    top.write_text(top.read_text().replace("endmodule", "", 1))
    result = run_reset(tmp_path, copy / "rtl")
    assert result.returncode != 0
    assert "reset_unknown" not in result.stdout

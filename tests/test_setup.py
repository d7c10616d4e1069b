import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["ngspice", "xschem", "iverilog", "verilator", "yosys", "signoff", "tclsh", "make", "renice"]


def tool_folder(tmp_path, leave_out):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool != leave_out:
            (folder / tool).symlink_to(shutil.which(tool))
    return folder


def run(path, home):
    tclsh = shutil.which("tclsh")
    env = {"PATH": str(path), "HOME": str(home)}
    return subprocess.run([tclsh, str(ROOT / "scripts" / "setup.tcl"), sys.executable],
                          capture_output=True, text=True, env=env)


def test_missing_tool_fails_and_names_it(tmp_path):
    result = run(tool_folder(tmp_path, "ngspice"), tmp_path / "home")
    assert result.returncode != 0
    assert "missing tool: ngspice" in result.stderr


def test_empty_home_fails(tmp_path):
    result = run(tool_folder(tmp_path, None), "")
    assert result.returncode != 0
    assert "HOME" in result.stderr

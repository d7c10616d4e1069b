import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

SCRIPT = """
source {lib}
set file [open [lindex $argv 0]]
set log [read $file]
close $file
if {{[catch {{bench::check_log case $log}} message]}} {{
    puts "failed: $message"
}} else {{
    puts passed
}}
"""


def check(tmp_path, text):
    log = tmp_path / "case.log"
    log.write_text(text)
    script = tmp_path / "check.tcl"
    script.write_text(SCRIPT.format(lib=ROOT / "benches" / "lib" / "bench.tcl"))
    result = subprocess.run(["tclsh", str(script), str(log)], capture_output=True, text=True, check=True)
    return result.stdout.strip()


STEPPED = ("Warning: singular matrix:  check node xdut.n1\n"
           "Note: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n")


def test_singular_matrix_before_completed_stepping_passes(tmp_path):
    assert check(tmp_path, STEPPED + "Initial Transient Solution\n") == "passed"


def test_singular_matrix_after_completed_stepping_fails(tmp_path):
    result = check(tmp_path, STEPPED + "Warning: singular matrix:  check node xdut.n2\n")
    assert result.startswith("failed") and "xdut.n2" in result


def test_singular_matrix_without_stepping_fails(tmp_path):
    assert check(tmp_path, "Warning: singular matrix:  check node xdut.n1\n").startswith("failed")


@pytest.mark.parametrize("line", ["Timestep too small; time = 3.7e-08", "simulation(s) aborted",
                                  "Error: unknown subckt: ring"])
def test_other_failures_stand_after_stepping(tmp_path, line):
    assert check(tmp_path, STEPPED + line + "\n").startswith("failed")

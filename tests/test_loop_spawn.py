import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

SCRIPT = """
foreach library {{bench cp osc dtc div preset cosim loop}} {{
    source [file join {lib} $library.tcl]
}}
bench::corner
set handle [loop::spawn [lindex $argv 0]]
if {{[catch {{loop::collect $handle}} result]}} {{
    puts "failed: [lindex [split $result \\n] 0]"
}} else {{
    puts "result: <$result>"
}}
"""


def spawn(tmp_path, command):
    script = tmp_path / "spawn.tcl"
    script.write_text(SCRIPT.format(lib=ROOT / "benches" / "lib"))
    env = dict(os.environ)
    for key, value in {"CORNER": "tt_0p70v_25c", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25",
                       "HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": str(tmp_path / "run"),
                       "RSCALE": "1", "CSCALE": "1", "CWIRE": "1.5e-16", "SIGMA_VT": "0.015"}.items():
        env[f"SIGNOFF_{key}"] = value
    result = subprocess.run(["tclsh", str(script), command], capture_output=True, text=True, check=True,
                            env=env, cwd=tmp_path)
    return result.stdout.strip().splitlines()


def test_spawned_result_and_output(tmp_path):
    assert spawn(tmp_path, "puts note; list 2.5e-12 [expr {3 * 7}]") == ["note", "result: <2.5e-12 21>"]


def test_spawned_worker_count_is_one(tmp_path):
    assert spawn(tmp_path, "set bench::workers") == ["result: <1>"]


def test_spawned_error_fails(tmp_path):
    assert spawn(tmp_path, "error boom") == ["failed: spawned command failed: boom"]


def test_spawned_error_after_a_result_line_fails(tmp_path):
    lines = spawn(tmp_path, "puts {task result: 1}; error late")
    assert lines[0].startswith("failed: spawned command failed")

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

STUBS = r"""
namespace eval bench {}
proc bench::get {key} { return $::dir }
proc bench::path {args} { return [file join $::root {*}$args] }
proc bench::head {args} { return "* ring noise" }
proc bench::deck {name text} { return $text }
source [file join $::root benches lib isf.tcl]
source [file join $::root benches lib trim.tcl]
proc isf::dut {args} { return "* dut" }
proc osc::nodeset {args} { return "" }
proc osc::options {args} { return "" }
"""


NOISE = ("isf::noise_deck isf_noise_b13 13 5 0.41 {{0 0.1 0.2 0.3} {0.5 0.3 0.2 0.1}} "
         "{xvco.xring.nmp1} {xvco.xring.nmp1 xvco.xring.nmn1}")


def deck(tmp_path, call=NOISE):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    script = tmp_path / "driver.tcl"
    script.write_text(f"set ::root {{{ROOT}}}\nset ::dir {{{tmp_path}}}\n{STUBS}\nputs [{call}]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_a_rerun_starts_its_values_file_afresh(tmp_path):
    prints = [line for line in deck(tmp_path) if line.startswith("print ")]
    values = str(tmp_path / "isf_noise_b13" / "values.txt")
    assert len(prints) == 6
    assert prints[0] == f"print @n.xvco.xring.nmp1[gm] > {values}"
    assert all(line.endswith(f" >> {values}") for line in prints[1:])


def test_the_node_capacitance_deck_too(tmp_path):
    call = "trim::cnode_deck trim_cnode 13 5 0.41 {{0 0.1 0.2 0.3} {0.5 0.3 0.2 0.1} {0.7 0.2 0.3 0.1}}"
    prints = [line for line in deck(tmp_path, call) if line.startswith("print ")]
    values = str(tmp_path / "trim_cnode" / "values.txt")
    assert prints == [f"print cnode > {values}", f"print cnode >> {values}", f"print cnode >> {values}"]

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

STUBS = r"""
source [file join $::root benches lib bench.tcl]
proc bench::get {key} { return [dict get [dict create dir $::dir vdd 0.7] $key] }
proc bench::head {args} { return "* ring run" }
proc bench::deck {name text} { return $text }
proc bench::run_all {decks} { set ::decks $decks }
source [file join $::root benches lib isf.tcl]
proc isf::dut {args} { return "* dut" }
proc osc::nodeset {args} { return "" }
proc osc::options {args} { return "" }
"""


def tcl(tmp_path, body):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    script = tmp_path / "driver.tcl"
    script.write_text(f"set ::root {{{ROOT}}}\nset ::dir {{{tmp_path}}}\n{STUBS}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_supply_deck_moves_vdd_and_every_bit_held_at_vdd(tmp_path):
    # band 5 holds b0 and b2 at vdd, trim 6 holds t1 and t2
    plan = "[isf::plan 5e9 100e-6]"
    result = tcl(tmp_path, f"puts [isf::deck isf_pin_x supply 5 6 0.38 {plan} {{0.69 0.71}}]")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    alters = [line for line in lines if line.startswith("alter ")]
    sources = ["Vdd", "Ven", "Vb0", "Vb2", "Vt1", "Vt2"]
    assert alters == [f"alter {s} dc = 0.69" for s in sources] + [f"alter {s} dc = 0.71" for s in sources]
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert [line.split()[1] for line in lines if line.startswith("wrdata ")] == [
        str(tmp_path / "isf_pin_x" / "run0.txt"), str(tmp_path / "isf_pin_x" / "run1.txt")]


def pushing(tmp_path, low, high):
    # the shift measure answers from the run's file: run0 at vdd - 10 mV, run1 at vdd + 10 mV
    body = (f'proc isf::python {{module args}} {{ return [expr {{[string match *run0.txt [lindex $args 1]]'
            f' ? "freq0 = {low}" : "freq0 = {high}"}}] }}\n'
            'puts [isf::pin_pushing [list [dict create band 0 trim 4 vc 0.35 vring 0.34 freq 5e9 supply 1e-4] '
            '[dict create band 3 trim 4 vc 0.36 vring 0.35 freq 4e9 supply 1e-4] '
            '[dict create band 0 trim 4 vc 0.35 vring 0.34 freq 5e9 supply 1e-4]]]\n'
            'puts [llength $::decks]')
    return tcl(tmp_path, body)


@pytest.mark.parametrize("low, high, expected", [(5.0e9, 5.002e9, 100e6), (5.002e9, 5.0e9, -100e6)])
def test_pin_pushing_known_shift_both_signs(tmp_path, low, high, expected):
    result = pushing(tmp_path, low, high)
    assert result.returncode == 0, result.stderr
    values, count = result.stdout.splitlines()
    assert [float(v) for v in values.split()] == pytest.approx([expected] * 3, rel=1e-6)
    # the third channel shares the first one's lock point, so its deck too
    assert count == "2"


def test_pin_pushing_fails_on_a_missing_frequency(tmp_path):
    result = pushing(tmp_path, "nan", "garbled")
    assert result.returncode != 0
    assert "freq0" in result.stderr

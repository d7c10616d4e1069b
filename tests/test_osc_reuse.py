import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# ngspice and the wave readers are replaced: every run is logged, a pilot below 0.2 V
# stops, and vreg holds vdd_ring on vc from 0.25 V up
STUBS = r"""
namespace eval bench { variable workers 1 }
namespace eval cp {}
set ::runs {}
proc bench::get {key} { return $::dir }
proc bench::path {args} { return [file join $::root {*}$args] }
proc bench::head {args} { return "*" }
proc bench::deck {name text} { return $name }
proc bench::run {deck} {
    lappend ::runs $deck
    if {[string match osc_op_* $deck]} {
        regexp {osc_op_([0-9p]+)} $deck -> vc
        set vc [string map {p .} $vc]
        set vring [expr {$vc < 0.25 ? $vc - 0.05 : $vc}]
        return "v(xreg.gate) = 0.1\nv(xreg.dio) = 0.2\nv(xreg.tail) = 0.05\nv(vdd_ring) = $vring\n"
    }
    return "v(nbias) = 0.3\nv(xbuf.x) = 0.35\n"
}
proc bench::run_all {decks} {
    foreach deck $decks { lappend ::runs $deck }
    return [lmap deck $decks { string cat }]
}
source [file join $::root benches lib osc.tcl]
proc osc::run_all {decks} { bench::run_all $decks }
proc osc::figures {file settle} {
    set name [file tail $file]
    regexp {_(0p[0-9]+)} $name -> vc
    set vc [string map {p .} $vc]
    if {[string match osc_pilot_* $name] && $vc < 0.2} { error "$name: fewer than five ring cycles" }
    set band 15
    regexp {osc_b([0-9]+)} $name -> band
    return [dict create freq_hz [expr {(20 - [scan $band %d]) * 1e9 * $vc}] vring_v $vc supply_a 1e-3 \
        duty 0.5 drift 0]
}
proc osc::figures_all {files settle} {
    lmap file $files { list [expr {[catch {osc::figures $file $settle} result] ? "error" : "ok"}] $result }
}
proc count {pattern} { llength [lsearch -all -glob $::runs $pattern] }
"""


def run_tcl(tmp_path, body):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    script = tmp_path / "driver.tcl"
    script.write_text(f"set ::root {{{ROOT}}}\nset ::dir {{{tmp_path}}}\n{STUBS}\n{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)


def test_repeated_points_run_once(tmp_path):
    out = run_tcl(tmp_path, """
set first [osc::measure {{0 4 0.3} {8 4 0.3} {8 4 0.3} {0 4 0.4}}]
set before [llength $::runs]
set second [osc::measure {{8 4 0.3000} {0 4 0.4} {15 4 0.4}}]
puts "same = [expr {[lindex $first 1] eq [lindex $second 0] && [lindex $first 3] eq [lindex $second 1]}]"
puts "repeat = [expr {[lindex $first 1] eq [lindex $first 2]}]"
puts "new = [lrange $::runs $before end]"
puts "transients = [count osc_b*]"
puts "pilots = [count osc_pilot_*]"
""")
    assert out["same"] == "1"
    assert out["repeat"] == "1"
    assert out["new"] == "osc_b15_t4_0p4"
    assert out["transients"] == "4"
    assert out["pilots"] == "2"


def test_a_changed_setting_runs_again(tmp_path):
    out = run_tcl(tmp_path, """
osc::measure {{0 4 0.3}}
osc::measure {{0 4 0.3}} 8e-9 4e-9
set osc::clock ser
osc::measure {{0 4 0.3}}
osc::measure {{0 0 0.3}}
puts "transients = [count osc_b*]"
puts "pilots = [count osc_pilot_*]"
""")
    assert out["transients"] == "4"
    assert out["pilots"] == "2"


def test_a_stopped_ring_stays_stopped(tmp_path):
    out = run_tcl(tmp_path, """
puts "held = [osc::holds 0.15 4]"
set before [llength $::runs]
puts "again = [osc::holds 0.15 4]"
puts "error = [catch {osc::pilots 4 {0.15 0.3}} message]"
puts "message = $message"
puts "reruns = [expr {[count osc_pilot_0p15] }]"
""")
    assert out["held"] == "0"
    assert out["again"] == "0"
    assert out["error"] == "1"
    assert out["message"] == "ring stopped at vc 0.15"
    assert out["reruns"] == "2"


def test_window_ends_do_not_depend_on_each_other(tmp_path):
    out = run_tcl(tmp_path, """
set both [osc::window 0.1 0.6]
set probes [count osc_pilot_*]
set ::runs {}
set osc::made [dict create]
set high [osc::window 0.1 0.6 4 high]
puts "both = $both"
puts "high = $high"
puts "fewer = [expr {[count osc_pilot_*] < $probes}]"
puts "bad = [catch {osc::window 0.1 0.6 4 top}]"
""")
    assert out["both"].split()[1] == out["high"].split()[-1] == "0.6"
    assert out["both"].split()[0] != "0.1"
    assert out["high"] == "{} 0.6"
    assert out["fewer"] == "1"
    assert out["bad"] == "1"


@pytest.mark.parametrize("value, expected", [("3", "3"), (None, "2")])
def test_bench_workers_caps_the_runs(tmp_path, value, expected):
    script = tmp_path / "workers.tcl"
    script.write_text(f"source {{{ROOT / 'benches' / 'lib' / 'bench.tcl'}}}\nputs $bench::workers\n")
    env = {key: item for key, item in os.environ.items() if key != "BENCH_WORKERS"}
    if value is not None:
        env["BENCH_WORKERS"] = value
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected


@pytest.mark.parametrize("value", ["0", "two", ""])
def test_a_bad_worker_count_fails(tmp_path, value):
    script = tmp_path / "workers.tcl"
    script.write_text(f"source {{{ROOT / 'benches' / 'lib' / 'bench.tcl'}}}\n")
    env = dict(os.environ, BENCH_WORKERS=value)
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "BENCH_WORKERS" in result.stderr


def test_a_changed_tolerance_or_load_runs_again(tmp_path):
    out = run_tcl(tmp_path, """
osc::measure {{0 4 0.3}}
set osc::drift 0.01
osc::measure {{0 4 0.3}}
set osc::serializer 20e-15
osc::measure {{0 4 0.3}}
puts "transients = [count osc_b*]"
""")
    assert out["transients"] == "3"

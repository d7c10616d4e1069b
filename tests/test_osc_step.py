import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# ngspice is replaced: every deck is kept by name, a pilot below 0.25 V needs the long
# run and one below 0.2 V stops, and the ring runs at (20 - band) GHz a volt
STUBS = r"""
namespace eval bench { variable workers 1 }
namespace eval cp {}
set ::runs {}
set ::texts [dict create]
proc bench::get {key} { return $::dir }
proc bench::path {args} { return [file join $::root {*}$args] }
proc bench::head {args} { return "*" }
proc bench::deck {name text} { dict set ::texts $name $text; return $name }
proc bench::run {deck} {
    lappend ::runs $deck
    if {[string match osc_op_* $deck]} {
        regexp {osc_op_([0-9p]+)} $deck -> vc
        set vc [string map {p .} $vc]
        return "v(xreg.gate) = 0.1\nv(xreg.dio) = 0.2\nv(xreg.tail) = 0.05\nv(vdd_ring) = $vc\n"
    }
    return "v(nbias) = 0.3\nv(xbuf.x) = 0.35\n"
}
proc bench::run_all {decks} {
    foreach deck $decks { lappend ::runs "$deck [stop $deck]" }
    return [lmap deck $decks { string cat }]
}
proc stop {name} {
    regexp -line {^tran (\S+) (\S+) 0 (\S+)} [dict get $::texts $name] -> step length ceiling
    return $length
}
proc ceiling {name} {
    regexp -line {^tran (\S+) (\S+) 0 (\S+)} [dict get $::texts $name] -> step length ceiling
    return $ceiling
}
source [file join $::root benches lib osc.tcl]
proc osc::run_all {decks} { bench::run_all $decks }
proc osc::figures {file settle} {
    set name [file rootname [file tail $file]]
    regexp {_([0-9]+p[0-9]+)} $name -> vc
    set vc [string map {p .} $vc]
    if {[string match osc_pilot_* $name] && ($vc < 0.2 || ($vc < 0.25 && [stop $name] < 10e-9))} {
        error "$name: fewer than five ring cycles after settling"
    }
    set band 15
    regexp {osc_b([0-9]+)} $name -> band
    return [dict create freq_hz [expr {(20 - [scan $band %d]) * 1e9 * $vc}] vring_v $vc supply_a 1e-3 \
        duty 0.5 drift 0]
}
proc osc::figures_all {files settle} {
    lmap file $files { list [expr {[catch {osc::figures $file $settle} result] ? "error" : "ok"}] $result }
}
proc pilots {vc} { lsearch -all -inline -glob $::runs "osc_pilot_[string map {. p} $vc] *" }
"""


def run_tcl(tmp_path, body):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    script = tmp_path / "driver.tcl"
    script.write_text(f"set ::root {{{ROOT}}}\nset ::dir {{{tmp_path}}}\n{STUBS}\n{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)


@pytest.mark.parametrize("period, band, expected", [
    (2.69e-9, "", "4.0e-12"),
    (2.69e-9, "15", "4.0e-12"),
    (2.69e-9, "0", "3.9e-12"),
    (7.42e-10, "0", "2.0e-12"),
    (7.42e-10, "15", "2.7e-12"),
    (3.0e-10, "", "1.5e-12"),
    (1.59e-10, "", "0.7e-12"),
    (1.59e-10, "0", "0.7e-12"),
    (8.48e-11, "0", "0.4e-12"),
    (1.0 / 6e9, "", "0.8e-12"),
])
def test_ceiling_follows_the_period(tmp_path, period, band, expected):
    out = run_tcl(tmp_path, f"puts \"ceiling = [osc::ceiling {period!r} {{{band}}}]\"")
    assert out["ceiling"] == expected


@pytest.mark.parametrize("period, band", [
    ("1e-13", ""), ("0", ""), ("-1e-10", ""), ("fast", ""), ("1e-9", "16"), ("1e-9", "-1"), ("1e-9", "x"),
])
def test_a_period_too_short_or_garbled_fails(tmp_path, period, band):
    out = run_tcl(tmp_path, f"puts \"failed = [catch {{osc::ceiling {period} {{{band}}}}}]\"")
    assert out["failed"] == "1"


def test_runs_take_the_ceiling_of_their_slowest_period(tmp_path):
    # pilot (band 15) at 1.2 V: 6 GHz; at 0.3 V: 1.5 GHz
    out = run_tcl(tmp_path, """
osc::measure {{0 4 1.2} {0 4 0.3} {15 4 0.3}}
osc::measure {{0 4 0.3}} 8e-9 4e-9 {1e-10}
puts "fast = [ceiling osc_b00_t4_1p2]"
puts "slow = [ceiling osc_b00_t4_0p3]"
puts "slowest = [ceiling osc_b15_t4_0p3]"
puts "given = [ceiling osc_b00_t4_0p3_long]"
puts "count = [catch {osc::measure {{0 4 0.3} {8 4 0.3}} 8e-9 4e-9 {1e-10}}]"
""")
    assert out["fast"] == "0.8e-12"
    assert out["slow"] == "2.0e-12"
    assert out["slowest"] == "2.4e-12"
    assert out["given"] == "0.5e-12"
    assert out["count"] == "1"


def test_a_pilot_below_a_long_one_starts_long(tmp_path):
    out = run_tcl(tmp_path, """
osc::pilots 4 {0.3}
osc::pilots 4 {0.22}
osc::pilots 4 {0.21}
osc::pilots 4 {0.24}
osc::pilots 4 {0.23}
osc::pilots 4 {0.26}
foreach vc {0.3 0.22 0.21 0.24 0.23 0.26} { puts "p$vc = [join [lmap run [pilots $vc] {lindex $run 1}] ,]" }
puts "short = [ceiling osc_pilot_0p26]"
puts "long = [ceiling osc_pilot_0p21]"
puts "stopped = [catch {osc::pilots 4 {0.19}} message]"
puts "message = $message"
puts "p0.19 = [join [lmap run [pilots 0.19] {lindex $run 1}] ,]"
""")
    assert out["p0.3"] == "3e-9"
    assert out["p0.22"] == "3e-9,15e-9"
    assert out["p0.21"] == "15e-9"
    assert out["p0.24"] == "3e-9,15e-9"
    assert out["p0.23"] == "15e-9"
    assert out["p0.26"] == "3e-9"
    assert out["short"] == "1e-12"
    assert out["long"] == "4e-12"
    assert out["stopped"] == "1"
    assert out["message"] == "ring stopped at vc 0.19"
    assert out["p0.19"] == "15e-9"


def test_long_pilots_are_kept_per_trim(tmp_path):
    out = run_tcl(tmp_path, """
osc::pilots 4 {0.22}
osc::pilots 0 {0.21}
puts "other = [join [lmap run [pilots 0.21] {lindex $run 1}] ,]"
""")
    assert out["other"] == "3e-9,15e-9"


# decks named abort_* end on a time step too small at reltol 1e-3, stuck_* at any
# reltol, broken_* on another error, and noop_* find no operating point until the first
# aid of bench::run_all is in
RUNNER = r"""
source [file join $::root benches lib bench.tcl]
source [file join $::root benches lib osc.tcl]
set bench::workers 2
proc bench::start {deck} { return $deck }
proc bench::wait {deck} {
    set name [file rootname [file tail $deck]]
    set text [bench::text $deck]
    set log "ran $name"
    if {([string match abort_* $name] && [string match "*reltol=1e-3*" $text]) || [string match stuck_* $name]} {
        set log "doAnalyses: TRAN:  Timestep too small; time = 1e-11"
    } elseif {[string match broken_* $name]} {
        set log "Error: no such vector"
    } elseif {[string match noop_* $name] && ![string match "*gminfactor=2*" $text]} {
        set log "Transient op failed"
    }
    set handle [open [file rootname $deck].log w]
    puts $handle $log
    close $handle
    if {$log ne "ran $name"} { error "run $name failed: $log" }
    return $log
}
proc deck {name} {
    set path [file join $::dir $name.sp]
    set handle [open $path w]
    puts $handle "* $name\n[osc::run_options]\n.control\ntran 4.0e-12 1e-8 0 4.0e-12\n.endc\n.end"
    close $handle
    return $path
}
"""


def run_runner(tmp_path, body):
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    script = tmp_path / "runner.tcl"
    script.write_text(f"set ::root {{{ROOT}}}\nset ::dir {{{tmp_path}}}\n{RUNNER}\n{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)


def test_a_run_too_small_a_step_runs_again_at_the_finer_tolerance(tmp_path):
    out = run_runner(tmp_path, """
set logs [osc::run_all [list [deck plain_a] [deck abort_b] [deck plain_c]]]
puts "logs = [join $logs ,]"
puts "retries = $osc::retries"
puts "options = [regexp {reltol=1e-4} [bench::text [file join $::dir abort_b.sp]]]"
puts "kept = [file exists [file join $::dir abort_b.reltol.log]]"
puts "ceiling = [regexp -line {^tran 2e-12 1e-8 0 2e-12$} [bench::text [file join $::dir abort_b.sp]]]"
puts "untouched = [regexp {reltol=1e-3} [bench::text [file join $::dir plain_a.sp]]]"
""")
    assert out["logs"] == "ran plain_a,ran abort_b,ran plain_c"
    assert out["retries"] == "1"
    assert out["options"] == "1"
    assert out["kept"] == "1"
    assert out["ceiling"] == "1"
    assert out["untouched"] == "1"


@pytest.mark.parametrize("name", ["stuck_a", "broken_a"])
def test_other_failures_stand(tmp_path, name):
    out = run_runner(tmp_path, f"""
puts "failed = [catch {{osc::run_all [list [deck plain_a] [deck {name}]]}} message]"
puts "message = [string range $message 0 40]"
puts "retries = $osc::retries"
""")
    assert out["failed"] == "1"
    assert name in out["message"]
    assert out["retries"] == ("1" if name == "stuck_a" else "0")


def test_a_failed_operating_point_goes_through_the_aids(tmp_path):
    out = run_runner(tmp_path, """
set logs [osc::run_all [list [deck noop_a] [deck plain_b]]]
puts "logs = [join $logs ,]"
puts "aid = [regexp -line {^.options gminfactor=2$} [bench::text [file join $::dir noop_a.sp]]]"
puts "kept = [file exists [file join $::dir noop_a.aid0.log]]"
puts "retries = $osc::retries"
""")
    assert out["logs"] == "ran noop_a,ran plain_b"
    assert out["aid"] == "1"
    assert out["kept"] == "1"
    assert out["retries"] == "0"


def test_a_count_of_steps_replaces_the_default(tmp_path):
    out = run_tcl(tmp_path, """
puts "default = [osc::ceiling 2e-10]"
puts "given = [osc::ceiling 2e-10 {} 100]"
puts "capped = [osc::ceiling 2.5e-10 {} 100]"
puts "bad = [catch {osc::ceiling 2e-10 {} 0}]"
puts "garbled = [catch {osc::ceiling 2e-10 {} many}]"
""")
    assert out["default"] == "1.0e-12"
    assert out["given"] == "2.0e-12"
    assert out["capped"] == "2.0e-12"
    assert out["bad"] == "1"
    assert out["garbled"] == "1"


def test_duty_runs_take_their_own_count(tmp_path):
    # 5 GHz target: 2 ps at 100 steps, 1 ps at the default 200
    out = run_tcl(tmp_path, """
set osc::duty_steps 100
osc::measure {{0 4 0.3}} 8e-9 4e-9 {2e-10} $osc::duty_steps
puts "duty = [ceiling osc_b00_t4_0p3_long]"
set osc::made [dict create]
osc::measure {{0 4 0.3}} 8e-9 4e-9 {2e-10}
puts "plain = [ceiling osc_b00_t4_0p3_long]"
""")
    assert out["duty"] == "2.0e-12"
    assert out["plain"] == "1.0e-12"


def test_the_long_pilot_keeps_its_own_ceiling(tmp_path):
    out = run_tcl(tmp_path, """
set osc::slow_step 8e-12
osc::pilots 4 {0.21}
puts "long = [ceiling osc_pilot_0p21]"
set osc::long_step 6e-12
set osc::made [dict create]
osc::pilots 4 {0.22}
puts "changed = [ceiling osc_pilot_0p22]"
""")
    assert out["long"] == "4e-12"
    assert out["changed"] == "6e-12"

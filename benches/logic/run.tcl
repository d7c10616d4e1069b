#!/usr/bin/env tclsh
# logic bench: reset test in Icarus, then the cocotb cases around the plant
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib bench.tcl]

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# reset test
if {[catch {exec tclsh [file join $root benches logic reset.tcl] work=[file join $work reset] 2>@1} output]} {
    fail "reset test failed:\n$output"
}
if {![regexp -line {^reset_unknown = (\d+)$} $output -> unknown]} {
    fail "reset test printed no reset_unknown:\n$output"
}
puts "reset_unknown = $unknown"

# cocotb cases; the log keeps the simulator's own lines
set log [file join $work bench.log]
set status [catch {exec python3 [file join $root benches logic runner.py] --work [file join $work bench] \
    > $log 2>@1} message]
set handle [open $log]
set text [read $handle]
close $handle
if {$status} { fail "the cocotb run failed: $message\n[string range $text end-4000 end]" }

set lines [regexp -all -inline -line {^case \S+: .*$} $text]
if {![regexp -line {^cases = (\d+)$} $text -> cases] || ![regexp -line {^failures = (\d+)$} $text -> failures]} {
    fail "the cocotb run printed no case count:\n[string range $text end-4000 end]"
}
if {$cases == 0 || [llength $lines] != $cases} {
    fail "[llength $lines] case lines for $cases cases"
}
foreach line $lines { puts $line }
puts "cases = $cases"
puts "failures = $failures"
bench::say cpu_s [bench::cpu_seconds] %.1f

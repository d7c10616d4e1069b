#!/usr/bin/env tclsh
# usage: tclsh scripts/bench_times.tcl ?-md? SPEC_FOLDER RUN_NAME > TABLE

package require Tcl 8.6

proc fail {message} {
    puts stderr "bench_times: $message"
    exit 1
}

set markdown 0
if {[lindex $argv 0] eq "-md"} {
    set markdown 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} { fail "usage: tclsh scripts/bench_times.tcl ?-md? SPEC_FOLDER RUN_NAME" }
lassign $argv folder run

# one folder a bench and a corner, each with its command log
set logs [lsort [glob -nocomplain -directory $folder */*/command.log]]
if {![llength $logs]} { fail "no command logs under $folder" }

if {$markdown} {
    puts "| Bench | Corner | CPU (s) | Wall (s) |"
    puts "|---|---|---|---|"
} else {
    puts ".. list-table:: CPU and wall time of each bench run ($run)"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - Bench\n     - Corner\n     - CPU (s)\n     - Wall (s)"
}
foreach log $logs {
    set place [file dirname $log]
    set corner [file tail $place]
    set bench [file tail [file dirname $place]]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set cpu [lindex [regexp -all -inline -line {^cpu_s\s*=\s*([0-9.eE+-]+)\s*$} $text] end]
    if {$cpu eq "" || ![string is double -strict $cpu]} { fail "$log prints no cpu_s" }
    set started [file join $place command.log.cmd]
    if {![file exists $started]} { fail "$started is missing" }
    set wall [expr {[file mtime $log] - [file mtime $started]}]
    if {$wall < 0} { fail "$log ends before it starts" }
    set where [string map {_temp_ " at "} $corner]
    if {$markdown} {
        puts "| $bench | $where | [format %.0f $cpu] | $wall |"
    } else {
        puts "   * - $bench\n     - $where\n     - [format %.0f $cpu]\n     - $wall"
    }
}

#!/usr/bin/env tclsh
# usage: tclsh scripts/flow.tcl [layout|timing] [work=FOLDER]
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set steps {layout timing}
foreach argument $argv {
    if {$argument in {layout timing}} {
        set steps [list $argument]
    } elseif {![regexp {^work=(.+)$} $argument -> work]} {
        puts stderr "flow: unknown argument $argument"
        exit 1
    }
}
set work [file normalize $work]
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} { set flow_home $::env(FLOW_HOME) }
set cores 2
if {[info exists ::env(FLOW_CORES)] && $::env(FLOW_CORES) ne ""} { set cores $::env(FLOW_CORES) }

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
if {![file exists [file join $flow_home Makefile]]} { fail "no OpenROAD flow at $flow_home" }
if {![string is integer -strict $cores] || $cores < 1} { fail "FLOW_CORES is '$cores'" }

set final [file join $work results asap7 fracn_logic base 6_final.odb]
set done [file join $work layout.done]
if {"layout" ni $steps && ![file exists $done]} { fail "no finished layout under $work: run the layout step first" }

# Yosys's ABC writes its scratch files under TMPDIR and fails on a long path there
set base /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} { set base $::env(TMPDIR) }
set scratch [file join $base fracn-flow-[pid]]

set variables [list FLOW_HOME=$flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]

proc run_make {log args} {
    global flow_home variables scratch
    if {[catch {exec env TMPDIR=$scratch make -f [file join $flow_home Makefile] {*}$variables {*}$args \
            > $log 2>@1} message]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
        error "make $args failed ($message); the end of $log:\n[string range $text end-3000 end]"
    }
}

# stock flow to the routed and filled layout, from an empty folder; then the timing
# script at each corner on that layout
set status [catch {
    if {"layout" in $steps} {
        file delete -force $work
        file mkdir $work $scratch
        run_make [file join $work flow.log]
        if {![file exists $final]} { error "the flow ended without $final" }
        close [open $done w]
    }
    if {"timing" in $steps} {
        file mkdir $scratch
        run_make [file join $work timing.log] run RUN_SCRIPT=[file join $root flow timing.tcl] \
            RUN_LOG_NAME_STEM=7_timing
    }
} message]
file delete -force $scratch
if {$status} { fail $message }
puts "flow: reports under $work"

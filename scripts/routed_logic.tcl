#!/usr/bin/env tclsh
# usage: tclsh scripts/routed_logic.tcl [FLOW_WORK [PNG]]
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set png [file join $root doc plots routed_logic.png]
if {[llength $argv] > 0} { set work [file normalize [lindex $argv 0]] }
if {[llength $argv] > 1} { set png [file normalize [lindex $argv 1]] }
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/routed_logic.tcl \[FLOW_WORK \[PNG\]\]"
    exit 1
}

set odb [file join $work results asap7 fracn_logic base 6_final.odb]
if {![file exists $odb]} {
    puts stderr "routed_logic: $odb is missing: run make flow first"
    exit 1
}

# fill cells hidden, so that the rows show the logic's own cells
set base /tmp
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} { set base $::env(TMPDIR) }
set script [file join $base routed_logic_[pid].tcl]
set handle [open $script w]
puts $handle "read_db {$odb}"
puts $handle "gui::set_display_controls {Instances/Physical/*} visible false"
puts $handle "save_image -width 640 {$png}"
close $handle
file delete -force $png
set status [catch {exec env QT_QPA_PLATFORM=offscreen openroad -no_init -no_splash -exit $script 2>@1} message]
file delete $script
if {$status || ![file exists $png]} {
    puts stderr "routed_logic: openroad did not write $png:\n$message"
    exit 1
}

# a palette of 32 colours keeps the file small
set quantize {
import sys
from PIL import Image
Image.open(sys.argv[1]).convert("RGB").quantize(colors=32).save(sys.argv[1], optimize=True)
}
if {[catch {exec python3 -c $quantize $png 2>@1} message]} {
    puts stderr "routed_logic: could not reduce $png to a palette:\n$message"
    exit 1
}
if {[file size $png] > 150000} {
    puts stderr "routed_logic: $png is [file size $png] bytes, above 150 kB"
    exit 1
}
puts "routed_logic: $png, [file size $png] bytes"

#!/usr/bin/env tclsh
# tclsh benches/logic/reset.tcl ?rtl=FOLDER? ?work=FOLDER?
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
set rtl [file join $root rtl]
set work [file join $root build logic reset]

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

foreach argument $argv {
    if {![regexp {^(rtl|work)=(.+)$} $argument -> key value]} {
        fail "argument $argument is not rtl=FOLDER or work=FOLDER"
    }
    set $key [file normalize $value]
}

set sources [lsort [glob -nocomplain [file join $rtl *.sv]]]
if {![llength $sources]} { fail "no SystemVerilog sources in $rtl" }
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

file mkdir $work
set image [file join $work reset_tb.vvp]
if {[catch {exec iverilog -g2012 -I$rtl -o $image -s reset_tb {*}$sources \
        [file join $root benches logic reset_tb.sv] 2>@1} message]} {
    fail "iverilog failed:\n$message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed:\n$output"
}

# the figure must appear exactly once
set found [regexp -all -line {^reset_unknown = (\d+)$} $output]
if {$found != 1} { fail "no single reset_unknown line in the simulation output:\n$output" }
regexp -line {^reset_unknown = (\d+)$} $output -> count
puts "reset_unknown = $count"

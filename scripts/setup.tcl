#!/usr/bin/env tclsh
# usage: tclsh scripts/setup.tcl PYTHON

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "setup: $message"
    exit 1
}

if {[llength $argv] != 1} { fail "usage: tclsh scripts/setup.tcl PYTHON" }
set python [lindex $argv 0]

# tools with no pinned package of their own
foreach tool [list ngspice xschem iverilog verilator yosys signoff tclsh make renice $python] {
    if {[auto_execok $tool] eq ""} { fail "missing tool: $tool (install it; no registry is asked for it)" }
}

# xschem exits 1 with no netlist where HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} { fail "HOME is not set" }
if {[catch {file mkdir [file join $env(HOME) .xschem]} error]} { fail "cannot make HOME/.xschem: $error" }

# pinned python packages, installed again only when the interpreter or the pins change
set requirements [file join $root requirements.txt]
if {![file readable $requirements]} { fail "cannot read $requirements" }
set handle [open $requirements]
set pins [string trim [read $handle]]
close $handle
if {[catch {exec $python -c {import sys; print(sys.prefix)}} prefix]} { fail "$python does not run: $prefix" }
set key "$prefix\n$pins"

set stamp [file join $root build setup.stamp]
if {[file readable $stamp]} {
    set handle [open $stamp]
    set old [string trim [read $handle]]
    close $handle
    if {$old eq $key} { exit 0 }
}

puts "setup: installing the pinned packages of requirements.txt into $prefix"
if {[catch {exec $python -m pip install -q --disable-pip-version-check --root-user-action=ignore \
        -r $requirements >@ stdout 2>@ stderr} error]} {
    fail "pip could not install requirements.txt: $error"
}
file mkdir [file dirname $stamp]
set handle [open $stamp w]
puts $handle $key
close $handle

#!/usr/bin/env tclsh
# usage: tclsh scripts/results_table.tcl ?-md? VALUES_CSV RUN_NAME > TABLE

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

set markdown 0
if {[lindex $argv 0] eq "-md"} {
    set markdown 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} { fail "usage: tclsh scripts/results_table.tcl ?-md? VALUES_CSV RUN_NAME" }
lassign $argv values_file run

# a [[spec]] header opens a row; any other header closes it
proc read_rows {files} {
    set rows {}
    foreach path $files {
        set handle [open $path]
        set open 0
        set row {}
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$open} { lappend rows $row }
                set open [expr {$line eq {[[spec]]}}]
                set row {}
                continue
            }
            if {$open && [regexp {^(name|figure|min|max|unit|stretch)\s*=\s*(.+?)\s*$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        if {$open} { lappend rows $row }
        close $handle
    }
    return $rows
}

set rows [read_rows [list [file join $root signoff fracn.limits.toml] [file join $root signoff fracn.toml]]]
if {![llength $rows]} { fail "no rows read" }

# worst value of each row at each corner, over temperatures
set handle [open $values_file]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$values_file: unexpected header [lindex $lines 0]" }
set values [dict create]
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} { fail "$values_file: unparsed line: $line" }
    lassign $fields name where value
    if {![string is double -strict $value]} { fail "$values_file: no number in: $line" }
    set corner [lindex [split $where] 0]
    dict lappend values $name,$corner $value
}

set corners {tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c}
if {$markdown} {
    puts "| Row | Limit | Typical | Slow | Fast | From |"
    puts "|---|---|---|---|---|---|"
} else {
    puts ".. list-table:: Rows of the specification and of the project, worst at each corner ($run)"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - Row\n     - Limit\n     - Typical\n     - Slow\n     - Fast\n     - From"
}
foreach row $rows {
    set name [dict get $row name]
    set limit [expr {[dict exists $row min] ? "≥ [dict get $row min]" : ""}]
    if {[dict exists $row max]} {
        set limit [string trim "$limit ≤ [dict get $row max]"]
    }
    if {[dict exists $row unit]} { append limit " [dict get $row unit]" }
    if {[dict exists $row stretch]} { append limit " (stretch)" }
    set figure [dict get $row figure]
    set source [expr {[string match model.* $figure] ? "model" : "schematic"}]
    if {[string match logic.* $figure] || [string match flow.* $figure]} { set source "logic" }
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $name,$corner]} { lappend cells "—"; continue }
        set list [dict get $values $name,$corner]
        set least [tcl::mathfunc::min {*}$list]
        set greatest [tcl::mathfunc::max {*}$list]
        if {[dict exists $row min] && [dict exists $row max]} {
            lappend cells [expr {$least == $greatest ? [format %.4g $least] : "[format %.4g $least] to [format %.4g $greatest]"}]
        } else {
            lappend cells [format %.4g [expr {[dict exists $row max] ? $greatest : $least}]]
        }
    }
    if {$markdown} {
        puts "| $name | $limit | [join $cells { | }] | $source |"
    } else {
        puts "   * - ``$name``\n     - $limit"
        foreach cell $cells { puts "     - $cell" }
        puts "     - $source"
    }
}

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

source [file join $root scripts rows.tcl]

set rows [read_rows [list [file join $root signoff fracn.limits.toml] [file join $root signoff fracn.toml]]]

# worst value of each row at each corner, over temperatures
set values [dict create]
dict for {name points} [read_values $values_file] {
    foreach point $points {
        lassign $point where value
        dict lappend values $name,[lindex [split $where] 0] $value
    }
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
    set limit [limit_text $row]
    set figure [dict get $row figure]
    set source [expr {[regexp {^(model|model_loop|mismatch)\.} $figure] ? "model" : "schematic"}]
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

#!/usr/bin/env tclsh
# usage: tclsh scripts/results_table.tcl ?-md? ?-margin? VALUES_CSV RUN_NAME > TABLE

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

set markdown 0
set margins 0
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -md { set markdown 1 }
        -margin { set margins 1 }
        default { fail "unknown option [lindex $argv 0]" }
    }
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} { fail "usage: tclsh scripts/results_table.tcl ?-md? ?-margin? VALUES_CSV RUN_NAME" }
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

# room left to the row's nearer limit, negative where a figure misses it
proc margin {row value} {
    set room Inf
    if {[dict exists $row max]} { set room [expr {min($room, [dict get $row max] - $value)}] }
    if {[dict exists $row min]} { set room [expr {min($room, $value - [dict get $row min])}] }
    return $room
}

proc cells_of {row values corners margins} {
    set name [dict get $row name]
    set cells {}
    set least {}
    foreach corner $corners {
        if {![dict exists $values $name,$corner]} { lappend cells "—"; continue }
        set list [dict get $values $name,$corner]
        if {$margins} {
            set room [tcl::mathfunc::min {*}[lmap value $list { margin $row $value }]]
            lappend cells [if {$room == 0} { string cat 0 } else { format %+.3g $room }]
            if {$least eq "" || $room < [lindex $least 0]} { set least [list $room $corner] }
            continue
        }
        set low [tcl::mathfunc::min {*}$list]
        set high [tcl::mathfunc::max {*}$list]
        if {[dict exists $row min] && [dict exists $row max]} {
            lappend cells [expr {$low == $high ? [format %.4g $low] : "[format %.4g $low] to [format %.4g $high]"}]
        } else {
            lappend cells [format %.4g [expr {[dict exists $row max] ? $high : $low}]]
        }
    }
    if {$margins} {
        lappend cells [expr {$least eq "" ? "—" : [lindex $least 1]}]
    }
    return $cells
}

if {$margins} {
    set title "Margin of each row to its nearer limit at each corner, in the row's unit ($run)"
    set heads {Row Limit Typical Slow Fast {Least at}}
} else {
    set title "Rows of the specification and of the project, worst at each corner ($run)"
    set heads {Row Limit Typical Slow Fast From}
}
if {$markdown} {
    puts "| [join $heads { | }] |"
    puts "|[string repeat ---| [llength $heads]]"
} else {
    puts ".. list-table:: $title"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - [lindex $heads 0]"
    foreach head [lrange $heads 1 end] { puts "     - $head" }
}
foreach row $rows {
    set name [dict get $row name]
    set cells [cells_of $row $values $corners $margins]
    if {!$margins} {
        set figure [dict get $row figure]
        set source [expr {[regexp {^(model|model_loop|mismatch)\.} $figure] ? "model" : "schematic"}]
        if {[string match logic.* $figure] || [string match flow.* $figure]} { set source "logic" }
        lappend cells $source
    }
    if {$markdown} {
        puts "| $name | [limit_text $row] | [join $cells { | }] |"
    } else {
        puts "   * - ``$name``\n     - [limit_text $row]"
        foreach cell $cells { puts "     - $cell" }
    }
}

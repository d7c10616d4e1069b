#!/usr/bin/env tclsh
# usage: tclsh scripts/margin_table.tcl ONE_X_VALUES ONE_X_RUN TWO_X_VALUES TWO_X_RUN ?TWO_X_VALUES TWO_X_RUN ...?

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "margin_table: $message"
    exit 1
}

if {[llength $argv] < 4 || [llength $argv] % 2} {
    fail "usage: tclsh scripts/margin_table.tcl ONE_X_VALUES ONE_X_RUN TWO_X_VALUES TWO_X_RUN ?...?"
}
source [file join $root scripts rows.tcl]
set rows [read_rows [list [file join $root signoff fracn.limits.toml] [file join $root signoff fracn.toml]]]

# the point nearest the row's limit, as {where value}; a row with both limits takes the
# point with the least room to either
proc worst {row points} {
    set best {}
    set room Inf
    foreach point $points {
        set value [lindex $point 1]
        set here Inf
        if {[dict exists $row max]} { set here [expr {min($here, [dict get $row max] - $value)}] }
        if {[dict exists $row min]} { set here [expr {min($here, $value - [dict get $row min])}] }
        if {$here < $room} {
            set room $here
            set best $point
        }
    }
    return $best
}

# where a point fell, without the wire load that every point of a run shares
proc place {where} {
    return [join [lsearch -all -inline -not -glob [split $where] cwire=*] " "]
}

lassign $argv one_file one_run
set one [read_values $one_file]
set two [dict create]
set two_runs [dict create]
foreach {file run} [lrange $argv 2 end] {
    dict for {name points} [read_values $file] {
        dict lappend two $name {*}$points
        if {![dict exists $two_runs $name] || $run ni [dict get $two_runs $name]} { dict lappend two_runs $name $run }
    }
}

puts ".. list-table:: Worst figure of each row at 1x and 2x wire load (1x: $one_run)"
puts "   :header-rows: 1"
puts ""
puts "   * - Row\n     - Limit\n     - 1x\n     - 2x\n     - Change\n     - 2x run"
foreach row $rows {
    set name [dict get $row name]
    set cells {}
    set figures {}
    foreach table [list $one $two] {
        if {![dict exists $table $name]} {
            lappend cells "—"
            continue
        }
        lassign [worst $row [dict get $table $name]] where value
        lappend cells "[format %.4g $value] ([place $where])"
        lappend figures $value
    }
    if {[llength $figures] == 2} {
        lappend cells [format %+.3g [expr {[lindex $figures 1] - [lindex $figures 0]}]]
    } else {
        lappend cells "—"
    }
    lappend cells [expr {[dict exists $two_runs $name] ? [join [dict get $two_runs $name] {; }] : "not run"}]
    puts "   * - ``$name``\n     - [limit_text $row]"
    foreach cell $cells { puts "     - $cell" }
}

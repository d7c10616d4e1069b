#!/usr/bin/env tclsh
# usage: tclsh scripts/wireload.tcl CONFIG RECORD
# WIRELOAD_SCALE, WIRELOAD_BENCHES, WIRELOAD_CORNERS and WIRELOAD_OUT from the environment
package require Tcl 8.6

namespace eval wireload {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# [[KIND]] tables of a configuration and the files it includes, each a dict of its
# one-line keys; top-level keys go in a table of kind "top"
proc wireload::tables {path} {
    variable root
    set full [expr {[file pathtype $path] eq "absolute" ? $path : [file join $root $path]}]
    if {![file readable $full]} { error "cannot read configuration $path" }
    set handle [open $full]
    set text [read $handle]
    close $handle
    set tables {}
    set kind top
    set current {}
    set includes {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            lappend tables $kind $current
            set kind $next
            set current {}
        } elseif {[regexp {^\[(\w+)\]$} $line -> next]} {
            lappend tables $kind $current
            set kind $next
            set current {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key $value
            if {$kind eq "top" && $key eq "include"} { lappend includes [wireload::string_of $value] }
        }
    }
    lappend tables $kind $current
    foreach include $includes {
        lappend tables {*}[wireload::tables $include]
    }
    return $tables
}

proc wireload::string_of {value} {
    if {![regexp {^"([^"]*)"} $value -> text]} { error "not a string: $value" }
    return $text
}

proc wireload::strings_of {value} {
    return [lmap {- text} [regexp -all -inline {"([^"]*)"} $value] {set text}]
}

# corner names in order and each one's cwire
proc wireload::corners {tables} {
    set corners {}
    foreach {kind table} $tables {
        if {$kind ne "corner"} continue
        set name [wireload::string_of [dict get $table name]]
        if {![dict exists $table params] || ![regexp {cwire\s*=\s*([-+0-9.eE]+)} [dict get $table params] -> cwire]
            || ![string is double -strict $cwire] || $cwire <= 0} {
            error "corner $name has no cwire"
        }
        dict set corners $name $cwire
    }
    if {![dict size $corners]} { error "the configuration has no corners" }
    return $corners
}

# {bench {row ...}} for every bench with corners that holds a row; each row is
# {name corners points}, corners empty for all, points the count of its at combinations
proc wireload::rows {tables} {
    set benches {}
    set cornerless {}
    foreach {kind table} $tables {
        if {$kind ne "bench"} continue
        set name [wireload::string_of [dict get $table name]]
        if {[dict exists $table no_corners]} { lappend cornerless $name } else { dict set benches $name {} }
    }
    foreach {kind table} $tables {
        if {$kind ne "spec" || ![dict exists $table figure]} continue
        set figure [wireload::string_of [dict get $table figure]]
        set bench [lindex [split $figure .] 0]
        if {$bench in $cornerless || ![dict exists $benches $bench]} continue
        set corners [expr {[dict exists $table corners] ? [wireload::strings_of [dict get $table corners]] : {}}]
        set points 1
        if {[dict exists $table at]} {
            foreach {- list} [regexp -all -inline {\[([^\]]*)\]} [dict get $table at]] {
                set points [expr {$points * [llength [split $list ,]]}]
            }
        }
        dict lappend benches $bench [list [wireload::string_of [dict get $table name]] $corners $points]
    }
    return [dict filter $benches script {bench rows} {expr {[llength $rows] > 0}}]
}

# the bench's corners: those of its rows, in the configuration's order
proc wireload::bench_corners {rows corners} {
    set wanted {}
    foreach row $rows {
        lassign $row - own
        if {![llength $own]} { return [dict keys $corners] }
        lappend wanted {*}$own
    }
    return [lmap corner [dict keys $corners] {expr {$corner in $wanted ? $corner : [continue]}}]
}

# problems with a run's values.csv: each row needs a number at each of its points
proc wireload::missing {csv rows} {
    if {![file readable $csv]} { return [list "no values file $csv"] }
    set handle [open $csv]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { return [list "garbled header in $csv"] }
    set found {}
    set problems {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { lappend problems "garbled line in $csv: $line"; continue }
        lassign $fields name where value
        if {![string is double -strict $value]} { lappend problems "row $name has no number at $where"; continue }
        dict lappend found $name $value
    }
    foreach row $rows {
        lassign $row name - points
        set count [expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}]
        if {$count < $points} { lappend problems "row $name has $count of $points figures" }
    }
    return $problems
}

# figures that the bench printed, one line a point, from each point's command log
proc wireload::figures {folder bench} {
    set lines {}
    foreach log [lsort [glob -nocomplain [file join $folder spec $bench * command.log]]] {
        set handle [open $log]
        set text [read $handle]
        close $handle
        set pairs [lmap {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {string cat $name = $value}]
        lappend lines "  [file tail [file dirname $log]]: [join $pairs {, }]"
    }
    return $lines
}

proc wireload::say {record text} {
    puts $text
    set handle [open $record a]
    puts $handle $text
    close $handle
}

proc wireload::env {name default} {
    return [expr {[info exists ::env($name)] && [string trim $::env($name)] ne "" ? [string trim $::env($name)] : $default}]
}

proc wireload::main {config record} {
    variable root
    set record [file normalize $record]
    cd $root
    set scale [wireload::env WIRELOAD_SCALE 2]
    if {![string is double -strict $scale] || $scale <= 0} { error "WIRELOAD_SCALE must be a positive number, not '$scale'" }
    set tables [wireload::tables $config]
    set corners [wireload::corners $tables]
    set benches [wireload::rows $tables]
    set chosen [wireload::env WIRELOAD_BENCHES [dict keys $benches]]
    set only [wireload::env WIRELOAD_CORNERS [dict keys $corners]]
    foreach name $chosen {
        if {![dict exists $benches $name]} { error "no bench $name with rows and corners in $config; there are [dict keys $benches]" }
    }
    foreach name $only {
        if {![dict exists $corners $name]} { error "no corner $name in $config; there are [dict keys $corners]" }
    }
    set narrowed [expr {$chosen ne [dict keys $benches] || $only ne [dict keys $corners]}]

    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [catch {exec git -C $root diff --quiet HEAD -- . :!runs}]
    set workers [wireload::env BENCH_WORKERS 2]
    file mkdir [file dirname $record]
    wireload::say $record "make wireload WIRELOAD_SCALE=$scale WIRELOAD_BENCHES='[join $chosen]' WIRELOAD_CORNERS='[join $only]'\
on commit $commit[expr {$changed ? " with changes" : ""}], BENCH_WORKERS=$workers, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
    wireload::say $record [expr {$narrowed ? "narrowed run: not every bench or corner of $config" : "every bench with rows, at each corner of its rows"}]

    set failures {}
    foreach bench $chosen {
        set rows [dict get $benches $bench]
        foreach corner [wireload::bench_corners $rows $corners] {
            if {$corner ni $only} continue
            set cwire [format %.4g [expr {$scale * [dict get $corners $corner]}]]
            set out [file join [wireload::env WIRELOAD_OUT [file join build wireload]] x$scale $bench.$corner]
            set command [list signoff sim $config $bench --corner $corner --at cwire=$cwire -j 1 --out $out]
            set start [clock seconds]
            set status [catch {exec -ignorestderr nice -n 5 {*}$command 2>@1} output]
            set minutes [format %.1f [expr {([clock seconds] - $start) / 60.0}]]
            # one block a run, so that two scales run side by side keep their lines together
            set block [list "$bench $corner at ${scale}x wire load (cwire $cwire) on commit $commit, $minutes min: [join $command]"]
            foreach line [split [string trim $output] \n] {
                if {![string match "child process exited*" $line]} { lappend block "  $line" }
            }
            lappend block {*}[wireload::figures [file join $root $out] $bench]
            set problems [wireload::missing [file join $root $out spec values.csv] $rows]
            if {$status} { lappend problems "signoff sim exited non-zero (a failed run or a row not met)" }
            foreach problem $problems {
                lappend block "  FAILED: $problem"
                lappend failures "$bench $corner: $problem"
            }
            wireload::say $record [join $block \n]
        }
    }
    if {[llength $failures]} {
        wireload::say $record "wireload at ${scale}x on commit $commit: [llength $failures] failures\n"
        exit 1
    }
    wireload::say $record "wireload at ${scale}x on commit $commit: every run gave every figure and met every row\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { error "usage: tclsh scripts/wireload.tcl CONFIG RECORD" }
    wireload::main {*}$argv
}

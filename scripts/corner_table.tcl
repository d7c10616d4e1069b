#!/usr/bin/env tclsh
# usage: tclsh scripts/corner_table.tcl CONFIG CORNER TRIM_RECORD RECORD
#        tclsh scripts/corner_table.tcl -table CORNER TRIM_RECORD
#        tclsh scripts/corner_table.tcl -figures COMMAND_LOG
package require Tcl 8.6

namespace eval corner_table {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable noise_rows {rj_trim_ps rj_fallback_ps f3_ratio leeson_f leeson_corner_hz rj_trim_code255_ps rj_fallback_code255_ps}
    variable other_rows {bw_mhz pm_deg gear_pm_deg relock_us spur_dbc dj_pp_ps dj_pp_code128_ps}
    variable offsets {1e4 "10 kHz" 1e5 "100 kHz" 1e6 "1 MHz" 1e7 "10 MHz" 1e8 "100 MHz"}
}

proc corner_table::text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The last complete make trim-table run of a corner: {header table} with sixteen entries
# from band 0, "-" for a band that run did not derive. A run is complete when it printed
# its summary, a code for each band it names and the codes line, and no failure.
proc corner_table::derived {corner trim_record} {
    set found {}
    set runs {}
    foreach line [split [corner_table::text $trim_record] \n] {
        if {[string match "make trim-table *" $line]} {
            lappend runs [list $line]
        } elseif {[llength $runs]} {
            lset runs end [concat [lindex $runs end] [list $line]]
        }
    }
    foreach run $runs {
        set lines [lrange $run 1 end]
        if {[lsearch -regexp $lines "^trim_table $corner: "] < 0} continue
        if {[lsearch -regexp $lines {exited with|FAILED}] >= 0} continue
        set codes [lsearch -inline -regexp $lines {^codes = }]
        if {$codes eq ""} continue
        set table [lrepeat 16 -]
        set listed {}
        foreach line $lines {
            if {[regexp {^band(\d+)_trim\s*=\s*(.*)$} $line -> band code]} {
                scan $band %d band
                if {$band > 15 || ![regexp {^[0-7]$} $code]} { error "garbled trim line in $trim_record: $line" }
                lset table $band $code
                lappend listed $code
            }
        }
        if {![llength $listed] || [join $listed] ne [string range $codes 8 end]} {
            error "the band lines of the run \"[lindex $run 0]\" disagree with its [string trim $codes]"
        }
        set found [list [lindex $run 0] $table]
    }
    if {![llength $found]} { error "no complete make trim-table run at $corner in $trim_record" }
    return $found
}

# figure lines of a model bench log, with the closed loop's phase noise at decade offsets
# from the bench's CSV; a missing or garbled noise row fails
proc corner_table::figures {log} {
    variable noise_rows
    variable other_rows
    variable offsets
    set text [corner_table::text $log]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^note: trim table|^note: Leeson|^channel N=|^band \d+ c0 by code|^jitter by group|^note: bound with the DTC's edge} $line]} {
            lappend lines $line
        }
    }
    set values {}
    foreach name [concat $noise_rows $other_rows] {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            if {$name in $noise_rows} { error "no $name in $log" }
            continue
        }
        if {![string is double -strict $value]} { error "$name = $value in $log is not a number" }
        lappend values "$name = $value"
    }
    lappend lines {*}$values

    if {![regexp -line {^note: phase noise by source at N=(\S+) written to (\S+)$} $text -> n csv]} {
        error "no phase noise file named in $log"
    }
    if {![file readable $csv]} { set csv [file join [file dirname $log] [file tail $csv]] }
    set rows [split [string trim [corner_table::text $csv]] \n]
    set header [split [lindex $rows 0] ,]
    foreach mode {trim fallback} {
        set column [lsearch -exact $header $mode:total]
        if {$column < 0} { error "no $mode:total column in $csv" }
        set parts {}
        foreach {offset label} $offsets {
            set hit {}
            foreach row [lrange $rows 1 end] {
                set fields [split $row ,]
                set at [lindex $fields 0]
                if {![string is double -strict $at] || $at <= 0} { error "garbled offset in $csv: $row" }
                if {abs($at / $offset - 1) < 1e-3} { set hit [lindex $fields $column]; break }
            }
            if {$hit eq "" || ![string is double -strict $hit] || $hit <= 0} {
                error "no $mode phase noise at [format %g $offset] Hz in $csv"
            }
            lappend parts "$label [format %.1f [expr {10 * log10($hit)}]]"
        }
        lappend lines "phase noise at N=$n, $mode, dBc/Hz: [join $parts {, }]"
    }
    return $lines
}

proc corner_table::say {record text} {
    puts $text
    set handle [open $record a]
    puts $handle $text
    close $handle
}

proc corner_table::main {config corner trim_record record} {
    variable root
    set record [file normalize $record]
    set trim_record [file normalize $trim_record]
    cd $root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [catch {exec git -C $root diff --quiet HEAD -- . :!runs}]
    set workers [expr {[info exists ::env(BENCH_WORKERS)] ? $::env(BENCH_WORKERS) : 2}]
    set out [expr {[info exists ::env(CORNER_TABLE_OUT)] && $::env(CORNER_TABLE_OUT) ne "" ? $::env(CORNER_TABLE_OUT) : "build/corner_table/$corner"}]
    set command [list signoff sim $config model --corner $corner -j 1 --out $out]
    file mkdir [file dirname $record]
    corner_table::say $record "make corner-table TABLE_CORNER=$corner on commit $commit[expr {$changed ? " with changes" : ""}],\
 BENCH_WORKERS=$workers, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"

    if {[catch {corner_table::derived $corner $trim_record} found]} {
        corner_table::say $record "  FAILED: $found\n"
        exit 1
    }
    lassign $found source table
    corner_table::say $record "  table from $source ([file tail $trim_record]), band 0 first: [join $table]"
    set ::env(MODEL_TRIM_TABLE) [join $table]
    set start [clock seconds]
    set status [catch {exec -ignorestderr nice -n 5 {*}$command 2>@1} output]
    set block [list "  MODEL_TRIM_TABLE='[join $table]' [join $command], [format %.1f [expr {([clock seconds] - $start) / 60.0}]] min"]
    foreach line [split [string trim $output] \n] {
        if {![string match "child process exited*" $line]} { lappend block "  $line" }
    }
    set problems {}
    set log [file join $root $out spec model $corner command.log]
    if {[catch {corner_table::figures $log} lines]} {
        lappend problems $lines
    } else {
        lappend block {*}[lmap line $lines {string cat "  " $line}]
    }
    if {$status} { lappend problems "signoff sim exited non-zero (a failed run or a row not met)" }
    lappend block {*}[lmap problem $problems {string cat "  FAILED: " $problem}]
    corner_table::say $record [join $block \n]
    if {[llength $problems]} {
        corner_table::say $record "corner table at $corner on commit $commit: [llength $problems] failures\n"
        exit 1
    }
    corner_table::say $record "corner table at $corner on commit $commit: every noise figure given\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        -table {
            if {[llength $argv] != 3} { error "usage: tclsh scripts/corner_table.tcl -table CORNER TRIM_RECORD" }
            lassign [corner_table::derived {*}[lrange $argv 1 end]] source table
            puts $source
            puts [join $table]
        }
        -figures {
            if {[llength $argv] != 2} { error "usage: tclsh scripts/corner_table.tcl -figures COMMAND_LOG" }
            puts [join [corner_table::figures [lindex $argv 1]] \n]
        }
        default {
            if {[llength $argv] != 4} { error "usage: tclsh scripts/corner_table.tcl CONFIG CORNER TRIM_RECORD RECORD" }
            corner_table::main {*}$argv
        }
    }
}

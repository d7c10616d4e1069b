#!/usr/bin/env tclsh
# flow bench: the logic through the stock OpenROAD flow, figures from its own reports
package require Tcl 8.6

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {slow fast}
    variable clocks {clk_ref div_clk}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc flow::read_text {path} {
    if {![file exists $path]} { error "$path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# sections of the timing report, each from its "== title" line to the next
proc flow::sections {text} {
    set result [dict create]
    set title {}
    foreach line [split $text \n] {
        if {[regexp {^== (.+)$} $line -> next]} {
            set title [string trim $next]
            if {[dict exists $result $title]} { error "timing report: section '$title' appears twice" }
            dict set result $title {}
        } elseif {$title ne ""} {
            dict append result $title "$line\n"
        }
    }
    return $result
}

proc flow::section {sections title} {
    if {![dict exists $sections $title]} { error "timing report: section '$title' is missing" }
    return [dict get $sections $title]
}

proc flow::one {pattern text what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] != 2} { error "timing report: expected one $what, found [expr {[llength $matches] / 2}]" }
    return [lindex $matches 1]
}

proc flow::is_number {value} {
    variable number
    return [regexp "^$number\$" $value]
}

# nanoseconds in one unit of the report's time
proc flow::time_scale {sections} {
    set unit [flow::one {^\s*time\s+(\S+)\s*$} [flow::section $sections units] "time unit"]
    set scales {1ps 1e-3 1ns 1.0 1fs 1e-6}
    if {![dict exists $scales $unit]} { error "timing report: unknown time unit '$unit'" }
    return [dict get $scales $unit]
}

proc flow::parse_timing {text} {
    variable corners
    variable clocks
    variable number
    set sections [flow::sections $text]
    set scale [flow::time_scale $sections]
    set result [dict create]

    # clock periods
    set periods {}
    set table [flow::section $sections clocks]
    foreach clock $clocks {
        set period [flow::one "^$clock\\s+($number)\\s+$number\\s+$number\\s*\$" $table "period of $clock"]
        lappend periods [expr {$period * $scale}]
    }
    dict set result clock_period_ns [tcl::mathfunc::max {*}$periods]

    # worst slack at each corner
    foreach corner $corners {
        set body [flow::section $sections "corner $corner"]
        foreach {check delay} {setup max hold min} {
            set slack [flow::one "^worst slack $delay (\\S+)\\s*\$" $body "$delay slack at $corner"]
            if {![flow::is_number $slack]} { error "timing report: $delay slack at $corner is '$slack'" }
            if {$slack * $scale >= [dict get $result clock_period_ns]} {
                error "timing report: $delay slack at $corner is a clock period or more, so nothing was timed"
            }
            dict set result ${check}_slack_${corner}_ns [expr {$slack * $scale}]
        }
    }

    # derate from the arrival with and without it
    set body [flow::section $sections derate]
    foreach delay {max min} {
        set pattern "^$delay\\s+\\S+\\s+derated\\s+($number)\\s+plain\\s+($number)\\s*\$"
        set matches [regexp -all -inline -line $pattern $body]
        if {[llength $matches] != 3} { error "timing report: expected one $delay derate line" }
        lassign $matches -> derated plain
        if {!($plain > 0)} { error "timing report: the $delay arrival without derate is $plain" }
        set ratio($delay) [expr {double($derated) / $plain}]
    }
    set late [expr {100.0 * ($ratio(max) - 1)}]
    set early [expr {100.0 * (1 - $ratio(min))}]
    # OpenSTA adds delays in single precision, which leaves about 1e-6 of rounding in the
    # ratio, so the derate is read to 0.01 %
    dict set result derate_pct [expr {round(100 * min($late, $early)) / 100.0}]

    # area, cells and power
    set body [flow::section $sections area]
    dict set result area_um2 [flow::one "^Design area ($number) um\\^2" $body "design area"]
    set total [flow::one "^\\s*Total\\s+(\\d+)\\s+$number" $body "cell total"]
    set fill 0
    regexp -line "^\\s*Fill cell\\s+(\\d+)\\s+$number" $body -> fill
    dict set result cells [expr {$total - $fill}]
    set body [flow::section $sections "power slow"]
    set watts [flow::one "^Total\\s+$number\\s+$number\\s+$number\\s+($number)\\s" $body "total power"]
    dict set result power_uw [expr {$watts * 1e6}]
    return $result
}

# violations left by the detailed router: its report lists one "violation type" each,
# and its log's last count must agree
proc flow::parse_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    set counts [regexp -all -inline -line {Number of violations = (\d+)} $log]
    if {![llength $counts]} { error "detailed route log: no violation count" }
    set last [lindex $counts end]
    if {$last != $listed} { error "detailed route: the log counts $last violations, the report lists $listed" }
    return $listed
}

proc flow::figures {work} {
    set base asap7/fracn_logic/base
    set text [flow::read_text [file join $work reports $base 7_timing.rpt]]
    set result [flow::parse_timing $text]
    set report [flow::read_text [file join $work reports $base 5_route_drc.rpt]]
    set log [flow::read_text [file join $work logs $base 5_2_route.log]]
    dict set result violations [flow::parse_violations $report $log]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $flow::root benches lib bench.tcl]
    # make remakes the layout only where the RTL or the flow's files are newer than it
    set work [file join $flow::root build flow]
    set started [clock milliseconds]
    # four threads, so that the router ends within the model benches' time in CI
    set cores 4
    if {[info exists ::env(FLOW_CORES)] && $::env(FLOW_CORES) ne ""} { set cores $::env(FLOW_CORES) }
    if {[catch {exec env FLOW_CORES=$cores make -C $flow::root flow FLOW_WORK=$work 2>@1} output]} {
        puts stderr "flow bench: the flow failed:\n$output"
        exit 1
    }
    if {[regexp -line {scripts/flow.tcl layout} $output]} {
        puts "note: layout made in this run"
    } else {
        puts "note: layout of the earlier run under $work, no input newer than it; timing script run again"
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[catch {flow::figures $work} figures]} {
        puts stderr "flow bench: $figures"
        exit 1
    }
    foreach name {clock_period_ns derate_pct setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns
            hold_slack_fast_ns} {
        bench::say $name [dict get $figures $name]
    }
    bench::say violations [dict get $figures violations] %d
    bench::say cells [dict get $figures cells] %d
    bench::say area_um2 [dict get $figures area_um2]
    bench::say power_uw [dict get $figures power_uw]
    bench::say wall_s $wall %.1f
    bench::say cpu_s [bench::cpu_seconds] %.1f
}

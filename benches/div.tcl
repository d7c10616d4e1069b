source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib div.tcl]

bench::corner
cd [bench::path]

# name, clock, write delay after div_clk, counter start, cycles checked
set ratio_runs {
    ratio_6g6 6.6e9 1e-9 0 10
    ratio_4g 4.0e9 30e-12 6 2
}
set decks {}
foreach {name fclk write start checks} $ratio_runs {
    lappend decks [div::ratio_deck $name $fclk $write $start $checks]
}
lappend decks [div::power_deck power_6g 6.0e9] [div::setup_deck setup]
set logs [div::run_all $decks]

set setup [div::setup_times [lindex $logs 3]]
set errors 0
set latency {}
set setup_slack {}
set hold_slack {}
foreach {name fclk write start checks} $ratio_runs {
    set figures [bench::figures [div::post ratio $name $fclk --skip 0 --least $checks] {
        cycles ratio_errors ratio_latency_cycles ratios_seen delay_ps delay_spread_ps
        m0_rise_to_clock_ps m0_rise_from_clock_ps m0_fall_to_clock_ps m0_fall_from_clock_ps
        write_settle_ps
    }]
    dict for {key value} $figures { bench::say ${name}_$key $value }
    incr errors [expr {int([dict get $figures ratio_errors])}]
    lappend latency [expr {int([dict get $figures ratio_latency_cycles])}]
    foreach edge {rise fall} {
        lappend setup_slack [expr {[dict get $figures m0_${edge}_to_clock_ps] - [dict get $setup $edge]}]
        lappend hold_slack [expr {[dict get $figures m0_${edge}_from_clock_ps] + [dict get $setup $edge]}]
    }
}

set power [bench::figures [lindex $logs 2] {idiv iob ob_rise ob_fall}]
set delay [bench::figures [div::post delay power_6g 6.0e9 --skip 0] {delay_ps delay_spread_ps}]

# one latency for every run, else -1
set latency [lsort -unique $latency]
if {[llength $latency] != 1} { set latency -1 }

bench::say ratio_errors $errors
bench::say ratio_latency_cycles $latency
bench::say delay_ps [dict get $delay delay_ps]
bench::say retime_setup_rise_ps [dict get $setup rise]
bench::say retime_setup_fall_ps [dict get $setup fall]
bench::say setup_slack_ps [tcl::mathfunc::min {*}$setup_slack]
bench::say hold_slack_ps [tcl::mathfunc::min {*}$hold_slack]
bench::say outbuf_rise_ps [expr {[dict get $power ob_rise] * 1e12}]
bench::say outbuf_fall_ps [expr {[dict get $power ob_fall] * 1e12}]
bench::say idiv_ua [expr {-[dict get $power idiv] * 1e6}]
bench::say ioutbuf_ua [expr {-[dict get $power iob] * 1e6}]
bench::say step_retries $div::retries
bench::say cpu_s [bench::cpu_seconds] %.1f

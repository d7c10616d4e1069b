source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib div.tcl]

bench::corner
bench::give_way
cd [bench::path]

# ring's highest frequency at this corner and temperature; the divider must count every
# ratio 10 % above it, and a chirp from there to twice as high finds how far it goes
lassign [div::ring_fmax] ring_fmax ring_vc
set top [expr {1.1 * $ring_fmax}]

# name, clock, write delay after div_clk, counter start, cycles checked
# the write comes five clock cycles after div_clk at the top, inside the capture window
# that a ratio-16 cycle leaves
# The first output edge comes from the supply ramp, not from a ratio, and the cycle
# before it can be as short as 8 clocks, so a 1 ns write after it is missed. Every run
# skips that first write and checks one cycle more, so ten ratios are still seen.
set skip 1
set ratio_runs [list \
    ratio_6g6 6.6e9 1e-9 0 11 \
    ratio_4g 4.0e9 30e-12 6 3 \
    ratio_top $top [expr {5.0 / $top}] 0 11]
set decks {}
foreach {name fclk write start checks} $ratio_runs {
    lappend decks [div::ratio_deck $name $fclk $write $start $checks]
}
lappend decks [div::power_deck power_6g 6.0e9] [div::setup_deck setup] \
    [div::chirp_deck chirp $top [expr {2.0 * $ring_fmax}]]
set logs [div::run_all $decks]

set setup [div::setup_times [lindex $logs 4]]
set errors 0
set latency {}
set setup_slack {}
set hold_slack {}
foreach {name fclk write start checks} $ratio_runs {
    set figures [bench::figures [div::post ratio $name $fclk --skip $skip --least [expr {$checks - $skip}]] {
        cycles ratio_errors ratio_latency_cycles ratios_seen delay_ps delay_spread_ps
        m0_rise_to_clock_ps m0_rise_from_clock_ps m0_fall_to_clock_ps m0_fall_from_clock_ps
        write_settle_ps
    }]
    dict for {key value} $figures { bench::say ${name}_$key $value }
    if {$name eq "ratio_top"} {
        set errors_top [expr {int([dict get $figures ratio_errors])}]
        continue
    }
    incr errors [expr {int([dict get $figures ratio_errors])}]
    lappend latency [expr {int([dict get $figures ratio_latency_cycles])}]
    foreach edge {rise fall} {
        lappend setup_slack [expr {[dict get $figures m0_${edge}_to_clock_ps] - [dict get $setup $edge]}]
        lappend hold_slack [expr {[dict get $figures m0_${edge}_from_clock_ps] + [dict get $setup $edge]}]
    }
}

set power [bench::figures [lindex $logs 3] {idiv iob ob_rise ob_fall}]
set chirp [bench::figures [div::post chirp chirp [expr {2.0 * $ring_fmax}] --skip 1] {fmax_hz found cycles}]
set delay [bench::figures [div::post delay power_6g 6.0e9 --skip 0] {delay_ps delay_spread_ps}]

# one latency for every run, else -1
set latency [lsort -unique $latency]
if {[llength $latency] != 1} { set latency -1 }

bench::say ratio_errors $errors
bench::say ring_fmax_ghz [expr {$ring_fmax / 1e9}]
bench::say ring_fmax_vc_v $ring_vc
bench::say ratio_errors_top $errors_top
bench::say div_fmax_ghz [expr {[dict get $chirp fmax_hz] / 1e9}]
bench::say div_fmax_found [dict get $chirp found] %d
bench::say div_fmax_margin [expr {[dict get $chirp fmax_hz] / $ring_fmax}]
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

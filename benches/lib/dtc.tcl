# reference buffer and dtc transfer decks, shared with the loop bench
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

namespace eval dtc {
    variable period 4e-9
    variable start 0.5e-9
    variable codes 256
    variable chunk 64
    variable warmup 2
    # the code steps this long before the rising reference edge, once the
    # slowest falling edge has left the dtc, so every measured edge sees a settled code
    variable lead 0.4e-9
    variable edge 20e-12
}

# one bit of the code sequence, a level for each reference period
proc dtc::pwl {bit sequence} {
    variable period
    variable start
    variable lead
    variable edge
    set level [expr {([lindex $sequence 0] >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    for {set cycle 1} {$cycle < [llength $sequence]} {incr cycle} {
        set next [expr {([lindex $sequence $cycle] >> $bit) & 1}]
        if {$next == $level} continue
        set time [expr {$start + $cycle * $period - $lead}]
        lappend points [format %.6g $time] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.6g [expr {$time + $edge}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "PWL([join $points])"
}

# one measured code a reference period, after a few periods of the code before the first
proc dtc::deck {name codes} {
    variable period
    variable start
    variable warmup
    set first [lindex $codes 0]
    set sequence [concat [lrepeat $warmup [expr {max($first - 1, 0)}]] $codes]
    set half [expr {[bench::get vdd] / 2.0}]
    set stop [expr {$start + [llength $sequence] * $period}]
    set width [expr {$period / 2 - 30e-12}]

    set lines [list [bench::head "dtc transfer, codes $first to [lindex $codes end]"]]
    lappend lines "Vdd vdd 0 {vdd}"
    lappend lines "Vref ref_src 0 PULSE(0 {vdd} $start 30p 30p $width $period)"
    lappend lines "Rref ref_src ref_in 50"
    lappend lines "Xbuf ref_in ref_sq clk_ref vdd 0 refbuf"
    lappend lines "* flop clock input on the logic branch"
    lappend lines "Cclk clk_ref 0 2f"
    lappend lines "Xdut ref_sq out d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 dtc"
    lappend lines "* pfd and sense flop ref inputs"
    foreach load {1 2} {
        lappend lines "NLP$load load$load out vdd vdd pmos_lvt l=20e-9 nfin=4"
        lappend lines "NLN$load load$load out 0 0 nmos_lvt l=20e-9 nfin=4"
    }
    lappend lines "Cw_ref_sq ref_sq 0 {cwire}" "Cw_out out 0 {cwire}" "Cw_clk_ref clk_ref 0 {cwire}"
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "Vcode$bit code$bit 0 [dtc::pwl $bit $sequence]"
        lappend lines "Rcode$bit code$bit d$bit 50"
    }
    # a tight charge tolerance puts sub-ps steps on every edge and long ones between
    # them; the delays agree with a fixed 0.5 ps step to 0.01 ps at a third of the cost
    lappend lines ".option method=trap reltol=1e-4 chgtol=1e-17 trtol=3 rshunt=1e10"
    lappend lines ".save v(ref_sq) v(out)"
    lappend lines [format ".tran 1p %.6g 0 20p" $stop]
    set edge $warmup
    foreach code $codes {
        incr edge
        lappend lines [format ".meas tran delay%03d_%d trig v(ref_sq) val=%.6g rise=%d targ v(out) val=%.6g rise=%d" \
            $code $edge $half $edge $half $edge]
    }
    lappend lines ".end"
    return [bench::deck $name [join $lines \n]]
}

# rising-edge delay from dtc input to output at every code, in seconds
proc dtc::curve {{prefix dtc_curve}} {
    variable codes
    variable chunk
    set plan {}
    for {set first 0} {$first < $codes} {incr first $chunk} {
        set part {}
        for {set code $first} {$code < min($first + $chunk, $codes)} {incr code} {
            lappend part $code
        }
        lappend plan [dtc::deck ${prefix}_$first $part] $part
    }
    set delays {}
    foreach log [bench::run_all [dict keys $plan]] part [dict values $plan] {
        lappend delays {*}[dtc::delays $log $part]
    }
    return $delays
}

# measured delays of one deck, in the order of its codes
proc dtc::delays {log codes} {
    variable warmup
    set names {}
    set edge $warmup
    foreach code $codes {
        incr edge
        lappend names [format delay%03d_%d $code $edge]
    }
    return [dict values [bench::figures $log $names]]
}

# transfer figures from fracn.dtc; fails on a garbled or short curve
proc dtc::figures {delays} {
    variable period
    set file [file join [bench::get dir] dtc_delays.txt]
    set handle [open $file w]
    puts $handle [join $delays \n]
    close $handle
    set output [exec env PYTHONPATH=[bench::path] python3 -m fracn.dtc $file --limit [expr {$period / 2}] 2>@1]
    return [bench::figures $output {full_scale_ps lsb_ps inl_pk_ps inl_fund_ps dnl_pk_lsb}]
}

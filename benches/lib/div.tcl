# divider decks: ratio sequence, retime setup, supply current and edges
package require Tcl 8.6

namespace eval div {
    variable retries 0
    variable edge 15e-12
    variable div_load 3e-15
    variable ob_load 10e-15
    variable ob_edge 20e-12
    # ceiling of the ratio runs; at 6 ps they ended on "timestep too small" at either corner tried
    variable ratio_step 4e-12
}

# Maximum time step: 50 a cycle for the supply current and edge runs, 25 a cycle for the
# ratio runs and the chirp, which count cycles and time the retime flop's input against a
# 2 ps setup grid. It is rounded to 0.1 ps: a step that divides the clock period exactly
# lands next to the clock breakpoints and ends in "timestep too small".
proc div::step {fclk {steps 50} {most 4e-12}} {
    return [format %.1fe-12 [expr {floor(min($most, 1.0 / ($steps * $fclk)) * 1e13) / 10.0}]]
}

# The TSPC nodes that hold charge have no DC path and the operating point does not
# converge, so runs start from zero with uic and ramp the supply before the clock starts.
proc div::options {} {
    return ".option method=trap"
}

proc div::supply {name node} {
    return "V$name $node 0 PWL(0 0 100p {vdd})"
}

# edges at most a quarter period, so a clock above 16 GHz still reaches both rails
proc div::clock {name node fclk {delay 50e-12}} {
    set period [expr {1.0 / $fclk}]
    set edge [div::edge $period]
    set high [expr {$period / 2 - $edge}]
    return "V$name ${node}_src 0 PULSE(0 {vdd} $delay $edge $edge $high $period)\nR$name ${node}_src $node 50"
}

proc div::edge {period} {
    variable edge
    return [expr {min($edge, 0.25 * $period)}]
}

# clock whose frequency rises linearly from first to last over the given cycles
proc div::chirp {name node first last cycles {delay 200e-12}} {
    set points [list 0 0 $delay 0]
    set time $delay
    for {set k 0} {$k < $cycles} {incr k} {
        set period [expr {1.0 / ($first + ($last - $first) * $k / ($cycles - 1.0))}]
        set edge [div::edge $period]
        lappend points [expr {$time + $edge}] "{vdd}" [expr {$time + $period / 2}] "{vdd}" \
            [expr {$time + $period / 2 + $edge}] 0
        set time [expr {$time + $period}]
        lappend points $time 0
    }
    set text "V$name ${node}_src 0 PWL("
    foreach {t v} $points { append text "\n+ [format %.5e $t] $v" }
    return "$text)\nR$name ${node}_src $node 50"
}

# mmd on a 50 ohm clock; a mod-10 counter on div_clk, from state start, writes the ratio
# write_delay after each div_clk edge. The run stops at the output edge that ends the
# cycle of the last checked write. Its length allows 50 clock cycles for the first edge
# and the cycle after it, and stands only where the output stops or runs slow.
proc div::ratio_deck {name fclk write_delay start checks {clock {}} {stop {}}} {
    variable div_load
    set periods 52
    for {set edge 1} {$edge <= $checks} {incr edge} {
        # the supply ramp may advance the counter once
        incr periods [expr {16 + max(($start + $edge) % 10, ($start + $edge + 1) % 10)}]
    }
    if {$stop eq ""} { set stop [expr {200e-12 + $periods / $fclk}] }
    if {$clock eq ""} { set clock [div::clock clk clk $fclk 200e-12] }
    set step [div::step $fclk 25 $div::ratio_step]
    set dac_edge 20e-12
    set clk_delay [expr {$write_delay - $dac_edge - 1e-12}]
    set level_low [expr {0.45 * [bench::get vdd]}]
    set level_high [expr {0.55 * [bench::get vdd]}]
    set text [bench::head "div ratio sequence, $fclk Hz" mmd]
    append text "
[div::options]
.save v(clk) v(div) v(p0) v(p1) v(p2) v(p3) v(xdut.m0)[expr {$checks > 0 ? " v(edges_done)" : ""}]
[div::supply sup vdd]
$clock
Xdut clk p0 p1 p2 p3 div vdd 0 mmd
* pfd, sense_ff and logic clock inputs
Cdiv div 0 $div_load
Cw_div div 0 {cwire}

* ratio logic: mod-10 counter on div_clk
Aadc \[div\] \[divd\] adc
.model adc adc_bridge(in_low=$level_low in_high=$level_high rise_delay=1e-12 fall_delay=1e-12)
Aand0 \[q0 nq3\] c0 gate_and
Aand1 \[q1 q0\] c1 gate_and
Aand2 \[q3 nq0\] c2 gate_and
Aand3 \[q2 c1\] c3 gate_and
Axor1 \[q1 c0\] n1 gate_xor
Axor2 \[q2 c1\] n2 gate_xor
Aor3 \[c2 c3\] n3 gate_or
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
Aff0 nq0 divd null null q0 nq0 counter_ff[expr {$start & 1}]
Aff1 n1 divd null null q1 nq1 counter_ff[expr {($start >> 1) & 1}]
Aff2 n2 divd null null q2 nq2 counter_ff[expr {($start >> 2) & 1}]
Aff3 n3 divd null null q3 nq3 counter_ff[expr {($start >> 3) & 1}]
.model counter_ff0 d_dff(clk_delay=$clk_delay rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model counter_ff1 d_dff(clk_delay=$clk_delay rise_delay=1e-12 fall_delay=1e-12 ic=1)
Adac \[q0 q1 q2 q3\] \[s0 s1 s2 s3\] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=$dac_edge t_fall=$dac_edge)
Rp0 s0 p0 50
Rp1 s1 p1 50
Rp2 s2 p2 50
Rp3 s3 p3 50
[expr {$checks > 0 ? [div::edge_stop [expr {$checks + 3}]] : ""}]
.tran $step $stop 0 $step uic
.control
[expr {$checks > 0 ? "stop when v(edges_done) > 0.5" : ""}]
run
set wr_singlescale
wrdata $name.dat v(clk) v(div) v(p0) v(p1) v(p2) v(p3) v(xdut.m0)
.endc
.end
"
    return [bench::deck $name $text]
}

# Ripple counter of divd's rising edges that raises edges_done at the given count, where
# the control section stops the run. The post needs checks + 2 output edges after the
# clock starts, and one more is counted for the edge that the supply ramp may give.
proc div::edge_stop {count} {
    if {![string is integer -strict $count] || $count < 1} { error "no edge count $count to stop at" }
    set lines [list "* run stops at $count output edges"]
    set clock divd
    set high {}
    for {set bit 0} {(1 << $bit) <= $count} {incr bit} {
        lappend lines "Aedge$bit nedge$bit $clock null null edge$bit nedge$bit edge_ff"
        set clock nedge$bit
        if {($count >> $bit) & 1} { lappend high edge$bit }
    }
    if {[llength $high] == 1} {
        lappend lines "Adone $high done edge_buffer"
    } else {
        lappend lines "Adone \[$high\] done edge_and"
    }
    lappend lines "Adone_dac \[done\] \[edges_done\] edge_dac" \
        ".model edge_ff d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)" \
        ".model edge_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model edge_and d_and(rise_delay=1e-12 fall_delay=1e-12)" \
        ".model edge_dac dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)"
    return [join $lines \n]
}

# retime_ff alone: data edges at a range of times before a clock edge at 307.5 ps (50 %)
proc div::setup_offsets {} {
    set offsets {}
    for {set offset -16} {$offset <= 30} {incr offset 2} { lappend offsets $offset }
    return $offsets
}

proc div::setup_deck {name} {
    set edge 15e-12
    set text [bench::head "div retime setup sweep"]
    append text "
[div::options]
[div::supply sup vdd]
Vclk clk_src 0 PULSE(0 {vdd} 100p 15p 15p 85p 200p)
Rclk clk_src clk 50
"
    set saves {}
    foreach polarity {r f} {
        set from [expr {$polarity eq "r" ? "0" : "{vdd}"}]
        set to [expr {$polarity eq "r" ? "{vdd}" : "0"}]
        foreach offset [div::setup_offsets] {
            set tag $polarity[expr {$offset + 16}]
            set start [expr {300 - $offset}]e-12
            set stop [expr {300 - $offset + 15}]e-12
            append text "Vd$tag d${tag}_src 0 PWL(0 $from $start $from $stop $to)\n"
            append text "Rd$tag d${tag}_src d$tag 50\n"
            append text "X$tag clk d$tag q$tag vdd 0 retime_ff\n"
            append text "Cq$tag q$tag 0 1f\n"
            append text ".meas tran q_$tag find v(q$tag) at=400p\n"
            lappend saves v(q$tag)
        }
    }
    append text ".save [join $saves]\n.tran 1p 420p 0 1p uic\n.end\n"
    return [bench::deck $name $text]
}

# setup time of retime_ff in ps for rising and falling data: the earliest data edge that
# every later offset also captures; a negative setup is a hold requirement after the clock
proc div::setup_times {log} {
    set vdd [bench::get vdd]
    set result {}
    foreach polarity {r f} {
        set offsets [lsort -integer -decreasing [div::setup_offsets]]
        set names [lmap offset $offsets {string cat q_ $polarity [expr {$offset + 16}]}]
        set values [bench::figures $log $names]
        set setup {}
        foreach offset $offsets name $names {
            set high [expr {[dict get $values $name] > $vdd / 2}]
            if {$high != ($polarity eq "r")} break
            set setup $offset
        }
        if {$setup eq "" || $setup == [lindex $offsets end]} {
            error "retime setup sweep does not bracket the setup time ($polarity)"
        }
        dict set result [dict get {r rise f fall} $polarity] $setup
    }
    return $result
}

# mmd at ratio 24 and outbuf into its load, each on its own supply
proc div::power_deck {name fclk {outbuf 1}} {
    variable div_load
    variable ob_load
    variable ob_edge
    set period [expr {1.0 / $fclk}]
    set start [expr {200e-12 + 30 * $period}]
    set stop [expr {$start + 24 * $period}]
    set step [div::step $fclk]
    set text [bench::head "div supply current and edges, $fclk Hz" mmd]
    append text "
[div::options]
.save v(clk) v(div) i(vdiv) i(vob) v(ob)
[div::supply div vdd_div]
[div::clock clk clk $fclk 200e-12]
Vp p_src 0 PWL(0 0 100p {vdd})
Rp3 p_src p3 50
Xdut clk 0 0 0 p3 div vdd_div 0 mmd
Cdiv div 0 $div_load
Cw_div div 0 {cwire}
.meas tran idiv avg i(vdiv) from=$start to=$stop
"
    if {$outbuf} {
        variable edge
        set high [expr {$period / 2 - $ob_edge}]
        append text "
[div::supply ob vdd_ob]
Vin obin_src 0 PULSE(0 {vdd} 200p $ob_edge $ob_edge $high $period)
Rin obin_src obin 50
Xob obin ob vdd_ob 0 outbuf
Cob ob 0 $ob_load
Cw_ob ob 0 {cwire}
.meas tran iob avg i(vob) from=$start to=$stop
.meas tran ob_rise trig v(ob) val={0.2*vdd} rise=10 targ v(ob) val={0.8*vdd} rise=10
.meas tran ob_fall trig v(ob) val={0.8*vdd} fall=10 targ v(ob) val={0.2*vdd} fall=10
"
    }
    append text "
.tran $step $stop 0 $step uic
.control
run
set wr_singlescale
wrdata $name.dat v(clk) v(div)
.endc
.end
"
    return [bench::deck $name $text]
}

# ASAP7 runs abort now and then with "Timestep too small" at a step that works elsewhere
# at the same corner, so a run that fails so is repeated with half the step, at most
# three times
proc div::run_all {decks} {
    return [bench::run_all $decks div::refine]
}

proc div::refine {deck path count} {
    variable retries
    if {$count >= 3} { return {} }
    set text [bench::text $deck]
    if {![regexp -line {^\.tran (\S+) (\S+) 0 (\S+)(.*)$} $text line step stop most rest]} {
        error "$deck has no .tran line to refine"
    }
    incr retries
    puts "note: [file tail $deck] ended on a time step too small, run again at half the step"
    return [string map [list $line ".tran [expr {$step / 2}] $stop 0 [expr {$most / 2}]$rest"] $text]
}

proc div::post {kind name fclk args} {
    set table [file join [bench::get dir] $name $name.dat]
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.div $kind $table \
            --fclk $fclk --vdd [bench::get vdd] {*}$args 2>@1
    } output]
    if {$status} { error "div $kind measure of $name failed: $output" }
    return $output
}

# clock-to-div_clk delay in seconds at the corner, for the behavioural divider of the loop
proc div::delay {fclk} {
    set name delay_[string map {. p} [format %.4g [expr {$fclk / 1e9}]]]g
    div::run_all [list [div::power_deck $name $fclk 0]]
    set figures [bench::figures [div::post delay $name $fclk --skip 0] {delay_ps delay_spread_ps}]
    return [expr {[dict get $figures delay_ps] * 1e-12}]
}

# the ring's highest frequency over the control window at this corner and temperature:
# band 0 at the top of the window that the osc bench measures, whose bottom is not needed
proc div::ring_fmax {} {
    lassign [cp::window] pump_lo pump_hi
    lassign [osc::window $pump_lo $pump_hi 4 high] low high
    set figures [lindex [osc::measure [list [list 0 4 $high]]] 0]
    return [list [dict get $figures freq_hz] $high]
}

# cycles of a chirp from first to last that pass every ratio about once; the figure is
# then good to about 8 % of the ring's highest frequency, one output cycle of the sweep
proc div::chirp_cycles {} {
    return 240
}

proc div::chirp_deck {name first last} {
    set cycles [div::chirp_cycles]
    set mean_period [expr {2.0 / ($first + $last)}]
    set stop [expr {200e-12 + $cycles * $mean_period}]
    set clock [div::chirp clk clk $first $last $cycles]
    return [div::ratio_deck $name $last [expr {5.0 / $last}] 0 0 $clock $stop]
}

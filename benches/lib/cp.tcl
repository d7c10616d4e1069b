# charge pump, pfd, sense flop and bias decks, shared with the loop and power benches
# sourcing bench.tcl again would clear a corner already read
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

namespace eval cp {
    # unit mirror of nbias as it is placed in cp and vreg
    variable unit "nmos_lvt l=40e-9 nfin=1"
    # decision point search: the outer bracket each side of ref, in s, and the halvings
    # that set its final step (0.117 ps)
    variable decision_span 30e-12
    variable decision_levels 9
    # first bracket at code 0, and its width at the other codes and after an early sample,
    # placed from the code 0 point after a late one
    variable decision_first {0 7.5e-12}
    variable decision_near 1.875e-12
    # Start of the pump decks where Newton, gmin and source stepping all fail: ngspice's
    # transient operating point from every node at zero, at a step and length that suit
    # the bias cell's own start-up (its default 100 ns step ends on a time step too
    # small at nbias). The transient's end state stands as the first point of the sweep
    # without a Newton solve, so that row is dropped.
    variable start "optran 1 1 1 10p 50n 10n"
}

# bias: operating point, start from a supply ramp and from all nodes at zero
proc cp::bias_decks {} {
    variable unit
    set probe "Nunit dmir nbias 0 0 $unit\nVmir dmir 0 0.35"
    set op [bench::deck cp_bias_op [join [list \
        [bench::head "cgm_bias operating point"] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        $probe \
        ".control" \
        "op" \
        "let unit_ua = -i(vmir)/1e-6" \
        "let supply_ua = -i(vdd)/1e-6" \
        "print unit_ua supply_ua v(nbias) v(xbias.st) v(xbias.pg)" \
        ".endc" ".end"] \n]]
    set decks [list $op]
    foreach {name supply} {
        ramp  "PWL(0 0 1u {vdd})"
        zero  "PWL(0 0 10p {vdd})"
    } {
        lappend decks [bench::deck cp_bias_$name [join [list \
            [bench::head "cgm_bias start-up, $name"] \
            "Vdd vdd 0 $supply" \
            "Xbias nbias vdd 0 cgm_bias" \
            $probe \
            ".save v(nbias) i(vmir)" \
            ".tran 1n 3u 0 2n uic" \
            ".meas tran unit_ua avg par('-i(vmir)*1e6') from=2.5u to=3u" \
            ".meas tran nbias_v avg v(nbias) from=2.5u to=3u" \
            ".end"] \n]]
    }
    return $decks
}

proc cp::bias {} {
    lassign [bench::run_all [cp::bias_decks]] op ramp zero
    set result [dict create]
    dict set result unit_ua [dict get [bench::figures $op unit_ua] unit_ua]
    dict set result start_ramp_ua [dict get [bench::figures $ramp unit_ua] unit_ua]
    dict set result start_zero_ua [dict get [bench::figures $zero unit_ua] unit_ua]
    return $result
}

# static pump with cgm_bias, controls tied to the rails; out is the swept source vc
proc cp::static_deck {name code side analysis} {
    set level(1) "{vdd}"
    set level(0) 0
    set on [expr {$side eq "up"}]
    set lines [list [bench::head "cp $side current, code $code"] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Xcp up upb dn dnb out i0 i1 i2 i3 nbias vdd 0 cp" \
        "Vc out 0 0.4" \
        "Vup up 0 $level($on)" "Vupb upb 0 $level([expr {!$on}])" \
        "Vdn dn 0 $level([expr {!$on}])" "Vdnb dnb 0 $level($on)"]
    foreach bit {0 1 2 3} {
        lappend lines "Vi$bit i$bit 0 $level([expr {($code >> $bit) & 1}])"
    }
    lappend lines {*}$analysis .end
    return [bench::deck $name [join $lines \n]]
}

# out current against vc, both sides: {vc iup_ua idn_ua} rows
proc cp::sweep {code {from 0.1} {to 0.65} {step 0.005}} {
    variable start
    set decks {}
    foreach side {up dn} {
        set file [file join [bench::get dir] cp_sweep_$side $side.txt]
        lappend decks [cp::static_deck cp_sweep_$side $code $side [list \
            .control $start "dc vc $from $to $step" "wrdata $file i(vc)" .endc]]
        lappend files $file
    }
    bench::run_all $decks
    lassign [lmap file $files {lrange [bench::table $file] 1 end}] up dn
    set rows {}
    foreach a $up b $dn {
        lassign $a vc iup
        lassign $b vc2 idn
        if {abs($vc - $vc2) > 1e-9} { error "sweeps do not line up at $vc" }
        lappend rows [list $vc [expr {$iup * 1e6}] [expr {-$idn * 1e6}]]
    }
    return $rows
}

# UP and DN currents in uA at each listed vc, from one sweep
proc cp::currents {code vcs} {
    set sorted [lsort -real $vcs]
    set from [expr {[lindex $sorted 0] - 0.005}]
    set to [expr {[lindex $sorted end] + 0.005}]
    set rows [cp::sweep $code $from $to 0.0025]
    return [lmap vc $vcs {list [cp::interpolate $rows 1 $vc] [cp::interpolate $rows 2 $vc]}]
}

# UP and DN currents in uA at vc for each code, every code's sweep in one deck a side:
# a list of {up dn} in the order of the codes
proc cp::code_currents {codes vc} {
    variable start
    set from [expr {$vc - 0.005}]
    set to [expr {$vc + 0.005}]
    set vdd [bench::get vdd]
    set decks {}
    foreach side {up dn} {
        set folder [file join [bench::get dir] cp_codes_$side]
        set analysis [list .control $start]
        foreach code $codes {
            foreach bit {0 1 2 3} {
                lappend analysis "alter vi$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
            }
            lappend analysis "dc vc $from $to 0.0025" "wrdata [file join $folder $side$code.txt] i(vc)"
        }
        lappend analysis .endc
        lappend decks [cp::static_deck cp_codes_$side [lindex $codes 0] $side $analysis]
    }
    bench::run_all $decks
    set result {}
    foreach code $codes {
        lassign [lmap side {up dn} {
            lrange [bench::table [file join [bench::get dir] cp_codes_$side $side$code.txt]] 1 end
        }] up dn
        set rows {}
        foreach a $up b $dn {
            lassign $a at iup
            lassign $b at2 idn
            if {abs($at - $at2) > 1e-9} { error "sweeps of code $code do not line up at $at" }
            lappend rows [list $at [expr {$iup * 1e6}] [expr {-$idn * 1e6}]]
        }
        lappend result [list [cp::interpolate $rows 1 $vc] [cp::interpolate $rows 2 $vc]]
    }
    cp::check_codes $codes $result
    return $result
}

# a dead bias cell gives a sweep of zero current
proc cp::check_codes {codes currents} {
    foreach code $codes pair $currents {
        lassign $pair up dn
        if {$up <= 0 || $dn <= 0} { error "no pump current at code $code: up $up uA, dn $dn uA" }
    }
}

proc cp::interpolate {rows column vc} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $vc} {
            if {$previous eq ""} { return [lindex $row $column] }
            lassign $previous x0
            lassign $row x1
            set y0 [lindex $previous $column]
            set y1 [lindex $row $column]
            return [expr {$y0 + ($y1 - $y0) * ($vc - $x0) / ($x1 - $x0)}]
        }
        set previous $row
    }
    error "vc $vc is past the sweep"
}

# widest run of sweep points around center where both currents stay within tolerance
proc cp::span {rows center tolerance} {
    set up0 [cp::interpolate $rows 1 $center]
    set dn0 [cp::interpolate $rows 2 $center]
    if {$up0 <= 0 || $dn0 <= 0} { error "no pump current at vc = $center" }
    set inside [lmap row $rows {
        lassign $row vc up dn
        expr {abs($up / $up0 - 1) <= $tolerance && abs($dn / $dn0 - 1) <= $tolerance}
    }]
    set index 0
    set best 1e9
    foreach row $rows {
        set distance [expr {abs([lindex $row 0] - $center)}]
        if {$distance < $best} { set best $distance; set start $index }
        incr index
    }
    if {![lindex $inside $start]} { error "the window does not hold its own center" }
    set lo $start
    while {$lo > 0 && [lindex $inside $lo-1]} { incr lo -1 }
    set hi $start
    while {$hi < [llength $rows] - 1 && [lindex $inside $hi+1]} { incr hi }
    return [list [lindex $rows $lo 0] [lindex $rows $hi 0]]
}

# control window: the mid-window point is where the currents are taken as reference, so
# the center is moved to the middle of what it finds until the two agree
proc cp::window_of {rows {center 0.425} {tolerance 0.10}} {
    for {set pass 0} {$pass < 20} {incr pass} {
        lassign [cp::span $rows $center $tolerance] lo hi
        set middle [expr {($lo + $hi) / 2.0}]
        if {abs($middle - $center) < 0.003} break
        set center $middle
    }
    if {$hi == [lindex $rows end 0] || $lo == [lindex $rows 0 0]} {
        error "window reaches the end of the sweep"
    }
    return [list $lo $hi $middle]
}

# {lo hi} in volts at the corner, code 7
proc cp::window {{code 7}} {
    lassign [cp::window_of [cp::sweep $code]] lo hi
    return [list $lo $hi]
}

# pfd into the pump at code 7, vc held at a source; ref and div through 50 ohm
proc cp::pfd_deck {name title vc ref div tran measures} {
    set lines [list [bench::head $title] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Xpfd ref div en up upb dn dnb vdd 0 pfd" \
        "Xcp up upb dn dnb out vdd vdd vdd 0 nbias vdd 0 cp" \
        "Cw_up up 0 {cwire}" "Cw_upb upb 0 {cwire}" "Cw_dn dn 0 {cwire}" "Cw_dnb dnb 0 {cwire}" \
        "Cw_nbias nbias 0 {cwire}" \
        "Vc out 0 $vc" \
        "Vref ref_s 0 $ref" "Rref ref_s ref 50" \
        "Vdiv div_s 0 $div" "Rdiv div_s div 50" \
        "Ven en_s 0 PWL(0 0 2n 0 2.03n {vdd})" "Ren en_s en 50" \
        ".save v(up) v(dn) i(vc)" \
        $tran {*}$measures .end]
    return [bench::deck $name [join $lines \n]]
}

proc cp::clock {delay} {
    return "PULSE(0 {vdd} $delay 30p 30p 1.97n 4n)"
}

# reset pulse with ref and div aligned, en low through the first edges; with currents
# set, pump currents with one input held low, so the other output stays on
proc cp::pfd_decks {vc {currents 1}} {
    set half {vdd/2}
    set decks {}
    lappend decks [cp::pfd_deck cp_pfd_reset "pfd reset pulse" $vc [cp::clock 0.5n] [cp::clock 0.5n] \
        ".tran 1p 9.5n 0 1p" [list \
        ".meas tran held_up max v(up) from=0.4n to=1.9n" \
        ".meas tran held_dn max v(dn) from=0.4n to=1.9n" \
        ".meas tran up_ps trig v(up) val=$half rise=1 targ v(up) val=$half fall=1" \
        ".meas tran dn_ps trig v(dn) val=$half rise=1 targ v(dn) val=$half fall=1" \
        ".meas tran up3_ps trig v(up) val=$half rise=2 targ v(up) val=$half fall=2" \
        ".meas tran dn3_ps trig v(dn) val=$half rise=2 targ v(dn) val=$half fall=2"]]
    if {!$currents} { return $decks }
    lappend decks [cp::pfd_deck cp_pfd_up "pfd holding up" $vc [cp::clock 2.5n] 0 \
        ".tran 1p 6n 0 2p" [list ".meas tran i_out avg i(vc) from=4n to=6n"]]
    lappend decks [cp::pfd_deck cp_pfd_dn "pfd holding dn" $vc 0 [cp::clock 2.5n] \
        ".tran 1p 6n 0 2p" [list ".meas tran i_out avg i(vc) from=4n to=6n"]]
    return $decks
}

# reset pulse figures, and with currents set also the pump currents through the pfd
proc cp::pfd {vc {currents 1}} {
    lassign [bench::run_all [cp::pfd_decks $vc $currents]] reset up dn
    set figures [bench::figures $reset {held_up held_dn up_ps dn_ps up3_ps dn3_ps}]
    set widths [lmap name {up_ps dn_ps up3_ps dn3_ps} {expr {[dict get $figures $name] * 1e12}}]
    set held [expr {max([dict get $figures held_up], [dict get $figures held_dn])}]
    set result [dict create]
    dict set result reset_ps [tcl::mathfunc::max {*}$widths]
    dict set result reset_min_ps [tcl::mathfunc::min {*}$widths]
    dict set result held_off_v $held
    if {$currents} {
        dict set result pfd_iup_ua [expr {[dict get [bench::figures $up i_out] i_out] * 1e6}]
        dict set result pfd_idn_ua [expr {-[dict get [bench::figures $dn i_out] i_out] * 1e6}]
    }
    return $result
}

# The flop's dynamic nodes have only device leakage to set them before the first clock
# edge, and at the slow process, 0.665 V and -40 C the operating point failed there unless
# rshunt tied every node to ground, which on these nodes leaks more than the devices do.
# They start from an initial condition instead: the output node opposite to what the first
# sample must leave in it, so that the check of that sample still means something, and
# with div high the first stage's foot at vss, where the last clock left it.
proc cp::sense_start {first div} {
    set held [expr {$first eq "early" ? "{vdd}" : 0}]
    set line ".ic v(xs.f_q)=$held"
    if {$div} { append line " v(xs.f_b)=0" }
    return $line
}

# sense flop runs under the aids that add no shunt
proc cp::sense_runs {decks} {
    set aids $bench::aids
    set bench::aids [lsearch -all -inline -not -glob $aids *rshunt*]
    try {
        return [bench::run_all $decks]
    } finally {
        set bench::aids $aids
    }
}

# sense_ff: clock delay from ref at a signed trim code, and the flop's decision
# with div 100 ps ahead of ref, then 100 ps behind it
proc cp::sense_deck {code} {
    set half {vdd/2}
    set bits [expr {$code & 31}]
    set lines [list [bench::head "sense_ff at trim $code"]]
    lappend lines "Vdd vdd 0 {vdd}" \
        "Xs ref div early s0 s1 s2 s3 s4 vdd 0 sense_ff" \
        "Cearly early 0 1f" \
        "Vref ref_s 0 PULSE(0 {vdd} 200p 30p 30p 470p 1n)" "Rref ref_s ref 50" \
        "Vdiv div_s 0 PWL(0 0 100p 0 130p {vdd} 700p {vdd} 730p 0 1300p 0 1330p {vdd})" \
        "Rdiv div_s div 50"
    foreach bit {0 1 2 3 4} {
        lappend lines "Vs$bit s$bit 0 [expr {($bits >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines [cp::sense_start early 0] ".save v(ref) v(xs.clk) v(early)" ".tran 1p 1.9n 0 1p" \
        ".meas tran delay trig v(ref) val=$half rise=1 targ v(xs.clk) val=$half rise=1" \
        ".meas tran early_rise trig v(ref) val=$half rise=1 targ v(early) val=$half rise=1" \
        ".meas tran early_fall trig v(ref) val=$half rise=2 targ v(early) val=$half fall=1" \
        ".meas tran early_ahead find v(early) at=0.9n" \
        ".meas tran early_behind find v(early) at=1.9n" .end
    set name cp_sense_[expr {$code < 0 ? "m[expr {-$code}]" : $code}]
    return [bench::deck $name [join $lines \n]]
}

# decision point: a first sample that leaves early low (previous late) or high (previous
# early), then div rising `delay` after the second ref edge; early is loaded by the
# logic's input. The output node holds the previous sample and the dynamic nodes keep
# moving through the low half of the clock, so the reference keeps its own 4 ns period
proc cp::decision_deck {name code delay previous} {
    set half {vdd/2}
    set bits [expr {$code & 31}]
    set rise [expr {4.1e-9 + $delay}]
    set edge [expr {$rise + 30e-12}]
    if {$previous eq "late"} {
        set div "PWL(0 0 $rise 0 $edge {vdd})"
    } else {
        set div "PWL(0 {vdd} 200p {vdd} 230p 0 $rise 0 $edge {vdd})"
    }
    set lines [list [bench::head "sense_ff decision at trim $code after a $previous sample, div $delay s after ref"]]
    lappend lines "Vdd vdd 0 {vdd}" \
        "Xs ref div early s0 s1 s2 s3 s4 vdd 0 sense_ff" \
        "NPL load early vdd vdd pmos_lvt l=20e-9 nfin=2" \
        "NNL load early 0 0 nmos_lvt l=20e-9 nfin=2" \
        "Cw_early early 0 {cwire}" "Cw_load load 0 {cwire}" \
        "Cw_ref ref 0 {cwire}" "Cw_div div 0 {cwire}" \
        "Vref ref_s 0 [cp::clock 100p]" "Rref ref_s ref 50" \
        "Vdiv div_s 0 $div" "Rdiv div_s div 50"
    foreach bit {0 1 2 3 4} {
        lappend lines "Vs$bit s$bit 0 [expr {($bits >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines [cp::sense_start $previous [expr {$previous eq "early"}]] \
        ".save v(ref) v(div) v(early)" ".tran 1p 4.4n 0 1p" \
        ".meas tran first find v(early) at=4n" \
        ".meas tran level find v(early) at=4.38n" \
        ".meas tran skew trig v(ref) val=$half rise=2 targ v(div) val=$half rise=1" .end
    return [bench::deck $name [join $lines \n]]
}

proc cp::sense_python {args} {
    set output [exec env PYTHONPATH=[bench::path] python3 -m fracn.sense {*}$args 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

# Decision point of each {code previous} case, all cases in step. The runs keep to the
# grid that a bisection from +-decision_span would visit over decision_levels halvings, so
# that a search started near the flip ends on the same pair of runs as the full
# bisection, in fewer runs. starts gives each case its first two delays.
proc cp::decision_points {starts} {
    variable decision_span
    variable decision_levels
    set vdd [bench::get vdd]
    set cases [dict keys $starts]
    foreach case $cases {
        set points($case) {}
        set delays($case) [dict get $starts $case]
    }
    set active $cases
    for {set pass 0} {[llength $active]} {incr pass} {
        if {$pass > 4 * $decision_levels} { error "decision point search of $active did not close" }
        set decks {}
        set runs {}
        foreach case $active {
            lassign $case code previous
            foreach delay $delays($case) {
                set tag [expr {$code < 0 ? "m[expr {-$code}]" : $code}]
                lappend decks [cp::decision_deck cp_decide_${tag}_${previous}_[llength $runs] $code $delay $previous]
                lappend runs [list $case $delay]
            }
        }
        foreach run $runs log [cp::sense_runs $decks] {
            lassign $run case delay
            lassign $case code previous
            set figures [bench::figures $log {first level skew}]
            set first [dict get $figures first]
            if {$previous eq "late" ? $first > 0.2 * $vdd : $first < 0.8 * $vdd} {
                error "sense_ff at trim $code: early does not hold the first, $previous sample"
            }
            lappend points($case) $delay [dict get $figures skew] [dict get $figures level]
        }
        set open {}
        foreach case $active {
            set next [cp::sense_python grid $vdd $decision_span $decision_levels {*}$points($case)]
            if {[dict exists $next done]} continue
            set delays($case) [list [dict get $next delay]]
            lappend open $case
        }
        set active $open
    }
    set result [dict create]
    foreach case $cases {
        dict set result $case [cp::sense_python decision $vdd {*}$points($case)]
    }
    return $result
}

# first two delays on the search grid, width apart around center
proc cp::decision_start {center width} {
    variable decision_span
    variable decision_levels
    set start [cp::sense_python start $decision_span $decision_levels $center $width]
    return [list [dict get $start low] [dict get $start high]]
}

# The code 0 point after a late sample is searched first, on its own. The other codes
# start where the trim's clock delay moves it, and the point after an early sample starts
# just above it, where a positive hysteresis puts it; a wrong guess costs a run or two.
proc cp::decisions {clock} {
    variable decision_first
    variable decision_near
    set base [cp::decision_points [dict create {0 late} $decision_first]]
    set center [dict get $base {0 late} source]
    set starts [dict create]
    foreach code {-16 15} {
        set shift [expr {1e-12 * ([dict get $clock $code] - [dict get $clock 0])}]
        dict set starts [list $code late] [cp::decision_start [expr {$center + $shift}] $decision_near]
    }
    dict set starts {0 early} [cp::decision_start [expr {$center + $decision_near / 2}] $decision_near]
    return [dict merge $base [cp::decision_points $starts]]
}

# the skew trim's clock delay at each code, then the decision points; msb 0 leaves out
# code -1, which only the step at the sign bit needs
proc cp::sense {{msb 1}} {
    set codes [expr {$msb ? {-16 -1 0 15} : {-16 0 15}}]
    set logs [cp::sense_runs [lmap code $codes {cp::sense_deck $code}]]
    set vdd [bench::get vdd]
    set outputs {}
    foreach code $codes log $logs {
        set figures [bench::figures $log {delay early_rise early_fall early_ahead early_behind}]
        set delay($code) [expr {[dict get $figures delay] * 1e12}]
        if {[dict get $figures early_ahead] < 0.8 * $vdd || [dict get $figures early_behind] > 0.2 * $vdd} {
            error "sense_ff at trim $code: early does not follow the order of div and ref"
        }
        foreach edge {early_rise early_fall} {
            set seconds [dict get $figures $edge]
            if {$seconds <= 0 || $seconds > 500e-12} {
                error "sense_ff at trim $code: $edge of $seconds s is not a clock-to-output delay"
            }
            lappend outputs [expr {$seconds * 1e12}]
        }
    }
    set result [dict create]
    dict set result skew_step_ps [expr {($delay(15) - $delay(-16)) / 31.0}]
    dict set result skew_range_ps [expr {$delay(15) - $delay(-16)}]
    dict set result skew_lo_ps [expr {$delay(-16) - $delay(0)}]
    dict set result skew_hi_ps [expr {$delay(15) - $delay(0)}]
    if {$msb} { dict set result skew_msb_step_ps [expr {$delay(0) - $delay(-1)}] }
    dict set result sense_clock_ps $delay(0)
    dict set result sense_early_delay_ps [tcl::mathfunc::max {*}$outputs]

    # decision point: positive means div must arrive that much after ref for early to go
    # low; the offset is the middle of the points after a late and after an early sample
    set cases {{-16 late} {0 late} {15 late} {0 early}}
    set decisions [cp::decisions [array get delay]]
    set offsets [lmap code {-16 0 15} {dict get $decisions [list $code late] offset}]
    set trim [cp::sense_python trim {*}$offsets]
    set late [dict get $decisions {0 late} offset]
    set early [dict get $decisions {0 early} offset]
    dict set result sense_offset_ps [expr {($late + $early) / 2 * 1e12}]
    dict set result sense_offset_late_ps [expr {$late * 1e12}]
    dict set result sense_offset_early_ps [expr {$early * 1e12}]
    dict set result sense_hysteresis_ps [expr {($early - $late) * 1e12}]
    dict set result sense_step_ps [expr {[dict get $trim step] * 1e12}]
    dict set result sense_range_ps [expr {[dict get $trim range] * 1e12}]
    dict set result sense_lo_ps [expr {[dict get $trim lo] * 1e12}]
    dict set result sense_hi_ps [expr {[dict get $trim hi] * 1e12}]
    set widths [lmap case $cases {dict get $decisions $case resolution}]
    dict set result sense_resolution_ps [expr {[tcl::mathfunc::max {*}$widths] * 1e12}]
    return $result
}

# oscillator decks: vreg, ring and clkrestore in the vco level, shared with the loop and power benches
# sourcing bench.tcl again would clear a corner already read
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}
if {![namespace exists ::cp]} {
    source [file join [file dirname [info script]] cp.tcl]
}

namespace eval osc {
    # settling time after the start from the running operating point, and ring cycles timed
    variable settle 1e-9
    variable cycles 4
    # the regulator is slow at the bottom of the window, where a slow wander of a few mV stays
    variable drift 0.03
    # Time step ceiling: 2 ps, lower for fast rings (steps in the slowest period at the
    # point, or in the run's own where given), and up to 4 ps for a band whose own
    # period holds slow_steps of it.
    # The first cut aborted at the ring start with a 4 ps ceiling before rshunt and
    # chgtol were set; a run that aborts now runs again as before (osc::run_all).
    variable step 2e-12
    variable steps 200
    variable slow_step 4e-12
    variable slow_steps 270
    # widest ratio of band 15's period to band 0's at one vc, so that a band's own period
    # is never overestimated
    variable span 2.5
    # ceilings of the short pilot, whose ring may run at up to 15 GHz, and of the long one
    variable pilot_step 1e-12
    variable long_step 4e-12
    # a ring that gives fewer than five cycles in this time counts as stopped
    variable longest 15e-9
    # vdd_ring may stand this far from vc and still count as regulated
    variable regulation 10e-3
    # clock input of the divider: all the clk gates of tspc23
    variable loads {
        div {pmos 8 nmos 10}
    }
    # the serializer input that outbuf drives
    variable serializer 10e-15
    # duty-cycle runs: length, and the time after which the duty cycle is taken
    variable duty_stop 8e-9
    variable duty_settle 4e-9
    # the two halves of a duty-cycle run may differ by this much, or it has not settled
    variable duty_settled 0.003
    variable duty_trims {0 4 7}
    # steps in the target period of a duty-cycle run
    variable duty_steps 200
    # clock column of the oscillator runs: the divider clock, or the serializer input in
    # the duty-cycle runs
    variable clock clk_div
    variable targets {4.0e9 5.0e9 6.0e9}
}

# nbias of cgm_bias at this corner, from one operating point; the transients hold it
# with a source, which leaves sixteen bias devices out of every step
proc osc::nbias {} {
    variable nbias
    if {[info exists nbias]} { return $nbias }
    set deck [bench::deck osc_nbias [join [list \
        [bench::head "cgm_bias operating point"] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        [osc::options] \
        ".control" "op" "print v(nbias)" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    if {![regexp -line {^v\(nbias\)\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no nbias in the operating point"
    }
    set nbias $value
    return $nbias
}

proc osc::bits {prefix count code} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]
        lappend lines "V$prefix$bit $prefix$bit 0 $level"
    }
    return $lines
}

# vco with its next stages, vc from a bench source; vddv feeds the vco alone
proc osc::dut {band trim vc} {
    variable loads
    variable serializer
    set lines [list \
        "Vdd vdd 0 {vdd}" \
        "Vvco vddv 0 {vdd}" \
        "Vnbias nbias 0 [osc::nbias]" \
        "Vc vc 0 $vc" \
        "Ven en 0 {vdd}" \
        {*}[osc::bits b 4 $band] \
        {*}[osc::bits t 3 $trim] \
        "Xvco vc en b0 b1 b2 b3 t0 t1 t2 nbias clk_div clk_out vdd_ring vddv 0 vco" \
        "Xser clk_out ser vdd 0 outbuf" \
        "Cser ser 0 $serializer" \
        "Cw_vdd_ring vdd_ring 0 {cwire}" "Cw_clk_div clk_div 0 {cwire}" \
        "Cw_clk_out clk_out 0 {cwire}" "Cw_ser ser 0 {cwire}"]
    dict for {name sizes} $loads {
        lappend lines \
            "NPL$name load_$name clk_$name vdd vdd pmos_lvt l=20e-9 nfin=[dict get $sizes pmos]" \
            "NNL$name load_$name clk_$name 0 0 nmos_lvt l=20e-9 nfin=[dict get $sizes nmos]" \
            "CL$name load_$name 0 1f"
    }
    return [join $lines \n]
}

proc osc::deck {name band trim vc stop step start} {
    variable clock
    set file [file join [bench::get dir] $name $name.txt]
    set deck [bench::deck $name [join [list \
        [bench::head "vco band $band trim $trim at vc $vc" vco] \
        [osc::dut $band $trim $vc] \
        "* ring started from a definite state, regulator from its running point" \
        ".ic v(xvco.ring1)=0 v(xvco.ring2)=$vc [osc::ic xvco.xreg $start] [osc::coupling $vc]" \
        [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] \
        [osc::run_options] \
        ".save v(xvco.ring1) v(vdd_ring) i(vvco) v($clock)" \
        ".control" \
        "tran $step $stop 0 $step" \
        "set wr_singlescale" \
        "wrdata $file v(xvco.ring1) v(vdd_ring) i(vvco) v($clock)" \
        ".endc" \
        ".end"] \n]]
    return [list $deck $file]
}

# trip point of clkrestore's self-biased first stage, from one operating point
proc osc::trip {} {
    variable trip
    if {[info exists trip]} { return $trip }
    set deck [bench::deck osc_trip [join [list \
        [bench::head "clkrestore operating point"] \
        "Vdd vdd 0 {vdd}" \
        "Vin in 0 0" \
        "Xbuf in out vdd 0 clkrestore" \
        [osc::nodeset xbuf] \
        [osc::options] \
        ".control" "op" "print v(xbuf.x)" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    if {![regexp -line {^v\(xbuf\.x\)\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no trip point in the clkrestore operating point"
    }
    set trip $value
    return $trip
}

# charge of the restoring buffers' coupling capacitors as in a running ring, whose nodes
# swing about half of vc; from the stopped ring's operating point they would take about
# three time constants (9 ns at the slow corner) to settle, and the duty cycle with them
proc osc::coupling {vc} {
    set trip [osc::trip]
    set low [expr {$trip - $vc / 2.0}]
    set high [expr {$trip + $vc / 2.0}]
    return [format "v(xvco.xdiv.x)=%.5g v(xvco.xout.x)=%.5g v(xvco.xdummy.x)=%.5g" $low $high $low]
}

# a path to ground for the devices' inner nodes and a charge tolerance at the scale of
# fF nodes; without them the pilot at the top of the fast corner's window ended on
# "Timestep too small" at the ring's footer
proc osc::options {} {
    return ".options rshunt=1e10 chgtol=1e-16 reltol=1e-4"
}

# The ring runs take reltol 1e-3 under a ceiling that follows the period. At 1e-4 most of
# their Newton iterations went into steps rejected at the edges (Design failures,
# Oscillator bench time).
proc osc::run_options {} {
    return ".options rshunt=1e10 chgtol=1e-16 reltol=1e-3"
}

# time step ceiling on a 0.1 ps grid, for a band at a point whose slowest period (band
# 15's) is given, or for a run whose own period is given with no band; count replaces
# the steps a period where given
proc osc::ceiling {period {band {}} {count {}}} {
    variable step
    variable steps
    variable slow_step
    variable slow_steps
    variable span
    if {![string is double -strict $period] || $period <= 0} { error "no time step ceiling for a period of $period s" }
    if {$count eq ""} { set count $steps }
    if {![string is double -strict $count] || $count <= 0} { error "no time step ceiling for $count steps a period" }
    set own $period
    if {$band ne ""} {
        if {![string is integer -strict $band] || $band < 0 || $band > 15} { error "band $band is not 0 to 15" }
        set own [expr {$period * (1.0 / $span + (1 - 1.0 / $span) * $band / 15.0)}]
    }
    set ceiling [expr {max(min($step, $period / $count), min($slow_step, $own / $slow_steps))}]
    set tenths [expr {int(floor($ceiling * 1e13 + 1e-6))}]
    if {$tenths < 1} { error "no time step ceiling for a period of $period s" }
    return [format %.1fe-12 [expr {$tenths / 10.0}]]
}

# Ring runs side by side. One that ends on "Timestep too small" runs again at reltol
# 1e-4 under at most 2 ps, since the fast corner's pilot at 0.59 V, -40 C did so at the
# ring start at 1e-3 under 2 ps. A failed operating point goes through the aids of
# bench::run_all, and any other failure stands.
namespace eval osc {
    variable retries 0
}

proc osc::run_all {decks} {
    return [bench::run_all $decks osc::tighten]
}

proc osc::tighten {deck path count} {
    variable retries
    variable step
    set text [bench::text $deck]
    if {$count > 0 || ![string match "*[osc::run_options]*" $text]} { return {} }
    file copy -force $path [file rootname $deck].reltol.log
    set text [string map [list [osc::run_options] [osc::options]] $text]
    if {[regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $text line - stop ceiling] && $ceiling > $step} {
        set text [string map [list $line "tran $step $stop 0 $step"] $text]
    }
    incr retries
    puts "note: [file tail $deck] ended on a time step too small, run again with [osc::options]"
    return $text
}

# the buffers' bias guessed at their trip point; without it the operating point goes
# through gmin stepping, which reports a singular matrix
proc osc::nodeset {args} {
    set guesses [lmap instance $args {format "v(%s.x)={vdd/2} v(%s.mid)={vdd/2}" $instance $instance}]
    return ".nodeset [join $guesses]"
}

proc osc::ic {instance nodes} {
    return [join [lmap {node value} $nodes {
        if {$node eq "vdd_ring"} { format "v(vdd_ring)=%s" $value } else { format "v(%s.%s)=%s" $instance $node $value }
    }]]
}

# ring and buffers on an ideal vdd_ring at vc, slowest band: current and period for the
# regulator start and the run length
proc osc::pilot_deck {name trim vc stop step} {
    set file [file join [bench::get dir] $name $name.txt]
    set lines [list [bench::head "ring on an ideal supply at $vc"] \
        "Vdd vdd 0 {vdd}" \
        "Vring vdd_ring 0 $vc" \
        "Ven en 0 {vdd}" \
        {*}[osc::bits b 4 15] \
        {*}[osc::bits t 3 $trim] \
        "Xring en ring1 ring2 ring3 b0 b1 b2 b3 t0 t1 t2 vdd_ring vdd 0 ring" \
        "Xdiv ring1 clk_div vdd 0 clkrestore" \
        "Xout ring2 clk_out vdd 0 clkrestore" \
        "Xdummy ring3 dummy vdd 0 clkrestore" \
        "Cw_ring1 ring1 0 {cwire}" "Cw_ring2 ring2 0 {cwire}" "Cw_ring3 ring3 0 {cwire}" \
        "Cw_dummy dummy 0 {cwire}" \
        ".ic v(ring1)=0 v(ring2)=$vc" \
        [osc::nodeset xdiv xout xdummy] \
        [osc::run_options] \
        ".save v(ring1) v(vdd_ring) i(vring)" \
        ".control" \
        "set wr_singlescale"]
    # the ring node stands in for the clock column: the buffers need longer than a pilot to settle
    lappend lines "tran $step $stop 0 $step" "wrdata $file v(ring1) v(vdd_ring) i(vring) v(ring1)" ".endc" ".end"
    return [list [bench::deck $name [join $lines \n]] $file]
}

# regulator operating point with the ring's mean current as its load. The closed loop
# starts from a .nodeset of a first solve with vdd_ring held at vc, since the 1.25 mA
# regulator failed gmin and source stepping at -40 C. The gate is left out: held, the
# pair balances it at dio, while the loop puts it where the pass device carries the load.
proc osc::operating {vc current} {
    if {[osc::recall [osc::key operating $vc $current] nodes]} { return $nodes }
    set name osc_op_[string map {. p} $vc]
    set held [osc::regulator_op ${name}_held $vc $current "Vring vdd_ring 0 $vc"]
    set nodeset [format ".nodeset v(vdd_ring)=%s v(xreg.dio)=%s v(xreg.tail)=%s" \
        $vc [dict get $held dio] [dict get $held tail]]
    return [osc::remember [osc::key operating $vc $current] [osc::regulator_op $name $vc $current $nodeset]]
}

proc osc::regulator_op {name vc current extra} {
    set deck [bench::deck $name [join [list \
        [bench::head "vreg at $vc with a $current A load"] \
        "Vdd vdd 0 {vdd}" \
        "Vnbias nbias 0 [osc::nbias]" \
        "Vc vc 0 $vc" \
        "Xreg vc vdd_ring nbias vdd 0 vreg" \
        "Iload vdd_ring 0 $current" \
        $extra \
        [osc::options] \
        ".control" "op" "print v(xreg.gate) v(xreg.dio) v(xreg.tail) v(vdd_ring)" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    if {![regexp -line {^v\(vdd_ring\)\s*=\s*(\S+)} $log -> vring] || ![string is double -strict $vring]} {
        error "no vdd_ring in the vreg operating point at $vc"
    }
    # vdd_ring goes with the regulator nodes, so that the run starts where it settles
    set nodes [list vdd_ring $vring]
    foreach node {gate dio tail} {
        if {![regexp -line "^v\\(xreg\\.$node\\)\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $node voltage in the vreg operating point at $vc"
        }
        lappend nodes $node $value
    }
    return $nodes
}

proc osc::overlap {bands} {
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.osc overlap {*}[concat {*}$bands] 2>@1
    } output]
    if {$status} { error "band overlap: $output" }
    return [dict get [bench::figures $output overlap_pct] overlap_pct]
}

# figures of several runs from one python process, in the order given: {ok FIGURES} for
# a run that measured, {error MESSAGE} for one whose waves gave no figure
proc osc::figures_all {files settle} {
    variable drift
    if {![llength $files]} { return {} }
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.osc rings $settle $drift {*}$files 2>@1
    } output]
    if {$status} { error "ring figures: $output" }
    set names {freq_hz vring_v supply_a duty drift}
    set index -1
    return [lmap file $files {
        incr index
        if {[regexp -line "^error_$index = (.*)\$" $output -> message]} {
            list error "[file tail $file]: $message"
        } else {
            set figures [bench::figures $output [lmap name $names {format %s_%d $name $index}]]
            list ok [dict create {*}[concat {*}[lmap name $names {
                list $name [dict get $figures ${name}_$index]
            }]]]
        }
    }]
}

# runs already made in this bench: a pilot, operating point or transient is repeated with
# exactly the same deck, so its figures are taken again from here
namespace eval osc {
    variable made [dict create]
}

proc osc::key {kind args} {
    return [list $kind {*}[lmap value $args {
        expr {[string is double -strict $value] ? [format %.17g $value] : $value}
    }]]
}

proc osc::recall {key resultVar} {
    variable made
    upvar 1 $resultVar result
    if {![dict exists $made $key]} { return 0 }
    set result [dict get $made $key]
    return 1
}

proc osc::remember {key result} {
    variable made
    dict set made $key $result
    return $result
}

# pilot figures at each vc: {current period}, the run growing until the slowest band gives
# its cycles; a vc whose ring stopped is remembered as stopped
proc osc::pilots {trim vcs} {
    variable long_step
    variable pilot_step
    variable longest
    set result [dict create]
    set pending {}
    set stopped {}
    foreach vc $vcs {
        if {![osc::recall [osc::key pilot $trim $vc] figures]} {
            lappend pending $vc
        } elseif {$figures eq "stopped"} {
            lappend stopped $vc
        } else {
            dict set result $vc $figures
        }
    }
    # a ring slows as vc falls, so at or below a vc whose short pilot gave too few cycles
    # only the long one is run
    set direct {}
    if {[osc::recall [osc::key long $trim] highest]} {
        set direct [lmap vc $pending {if {$vc > $highest} continue; set vc}]
        set pending [lmap vc $pending {if {$vc <= $highest} continue; set vc}]
    }
    # a ring that needs the long pilot runs slower than 0.5 GHz
    foreach stop [list 3e-9 $longest] ceiling [list $pilot_step $long_step] {
        if {$stop == $longest} { set pending [concat $pending $direct] }
        if {![llength $pending]} continue
        set decks {}
        set files {}
        foreach vc $pending {
            set name osc_pilot_[string map {. p} $vc]
            lassign [osc::pilot_deck $name $trim $vc $stop $ceiling] deck file
            lappend decks $deck
            lappend files $file
        }
        osc::run_all $decks
        set again {}
        foreach vc $pending outcome [osc::figures_all $files 0.3e-9] {
            lassign $outcome status figures
            if {$status ne "ok"} {
                if {![string match "*fewer than five*" $figures] && ![string match "*not oscillate*" $figures]} {
                    error $figures
                }
                lappend again $vc
                continue
            }
            dict set result $vc [osc::remember [osc::key pilot $trim $vc] \
                [list [dict get $figures supply_a] [expr {1.0 / [dict get $figures freq_hz]}]]]
        }
        if {$stop != $longest && [llength $again]} {
            set highest [tcl::mathfunc::max {*}$again]
            if {![osc::recall [osc::key long $trim] known] || $highest > $known} {
                osc::remember [osc::key long $trim] $highest
            }
        }
        set pending $again
    }
    foreach vc $pending { osc::remember [osc::key pilot $trim $vc] stopped }
    set stopped [concat $stopped $pending]
    if {[llength $stopped]} { error "ring stopped at vc [lsort -real $stopped]" }
    return $result
}

# one transient a point: {band trim vc} in, a dict of figures out, in the same order;
# a run length, where given, replaces the one from the slowest pilot, and a period a
# point, where given, replaces the slowest pilot's in the time step ceiling, with count
# steps in it where given
proc osc::measure {points {length 0} {from 0} {periods {}} {count {}}} {
    variable settle
    variable cycles
    variable clock
    variable drift
    variable loads
    variable serializer
    set trim [lindex $points 0 1]
    set vcs [lsort -unique -real [lmap point $points {lindex $point 2}]]
    set pilots [osc::pilots $trim $vcs]
    set starts [dict create]
    foreach vc $vcs {
        dict set starts $vc [osc::operating $vc [lindex [dict get $pilots $vc] 0]]
    }
    set start [expr {$from > 0 ? $from : $settle}]
    set keys {}
    set decks {}
    set files {}
    if {[llength $periods] && [llength $periods] != [llength $points]} {
        error "[llength $periods] periods for [llength $points] points"
    }
    set index -1
    foreach point $points {
        incr index
        lassign $point band trim vc
        set slowest [lindex [dict get $pilots $vc] 1]
        set stop [expr {$length > 0 ? $length : $settle + ($cycles + 1.5) * $slowest}]
        if {[llength $periods]} {
            set step [osc::ceiling [lindex $periods $index] {} $count]
        } else {
            set step [osc::ceiling $slowest $band]
        }
        set key [osc::key run $band $trim $vc $stop $step $start $clock $drift $loads $serializer \
            {*}[dict get $starts $vc]]
        lappend keys $key
        if {[osc::recall $key figures] || $key in [dict keys $files]} continue
        set name [format "osc_b%02d_t%d_%s%s" $band $trim [string map {. p} $vc] [expr {$length > 0 ? "_long" : ""}]]
        lassign [osc::deck $name $band $trim $vc $stop $step [dict get $starts $vc]] deck file
        lappend decks $deck
        dict set files $key $file
    }
    osc::run_all $decks
    foreach key [dict keys $files] outcome [osc::figures_all [dict values $files] $start] {
        lassign $outcome status figures
        if {$status ne "ok"} { error $figures }
        osc::remember $key $figures
    }
    variable made
    return [lmap key $keys {dict get $made $key}]
}

# {vdd_ring freq_hz supply_a} for each vc, at this corner
proc osc::tuning {band trim vcs} {
    set points [lmap vc $vcs {list $band $trim $vc}]
    return [lmap figures [osc::measure $points] {
        list [dict get $figures vring_v] [dict get $figures freq_hz] [dict get $figures supply_a]
    }]
}

proc osc::regulated {figures vc} {
    variable regulation
    return [expr {abs([dict get $figures vring_v] - $vc) <= $regulation}]
}

proc osc::holds {vc trim} {
    variable regulation
    if {[catch {osc::pilots $trim [list $vc]} pilot]} {
        if {![string match "ring stopped*" $pilot]} { error $pilot }
        return 0
    }
    set vring [dict get [osc::operating $vc [lindex [dict get $pilot $vc] 0]] vdd_ring]
    return [expr {abs($vring - $vc) <= $regulation}]
}

# pump window, each end pulled in on a 10 mV grid, by bisection, to where the ring runs and
# vreg, loaded with the ring's current there, holds vdd_ring on vc; each end is searched
# on its own, so a bench that needs only the top can leave the bottom out ("high")
proc osc::window {lo hi {trim 4} {which both}} {
    if {$which ni {both low high}} { error "window end $which is not both, low or high" }
    set mid [format %.3f [expr {($lo + $hi) / 2.0}]]
    if {![osc::holds $mid $trim]} { error "vreg does not regulate at mid-window $mid V" }
    set ends {}
    foreach {outer inner} [list $lo $mid $hi $mid] end {low high} {
        if {$which ni [list both $end]} { lappend ends {}; continue }
        if {[osc::holds $outer $trim]} { lappend ends $outer; continue }
        while {abs($outer - $inner) > 0.0101} {
            set probe [format %.3f [expr {($outer + $inner) / 2.0}]]
            if {[osc::holds $probe $trim]} { set inner $probe } else { set outer $probe }
        }
        lappend ends $inner
    }
    return $ends
}

# every band at both window ends, then kv at mid-window for the band nearest 5 GHz
proc osc::sweep {lo hi {trim 4}} {
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        lappend points [list $band $trim $lo] [list $band $trim $hi]
    }
    set results [osc::measure $points]
    set bands {}
    foreach {low high} $results {
        foreach figures [list $low $high] vc [list $lo $hi] {
            if {![osc::regulated $figures $vc]} {
                error "vdd_ring [dict get $figures vring_v] V does not follow vc $vc V"
            }
        }
        lappend bands [list [dict get $low freq_hz] [dict get $high freq_hz]]
    }

    # mid-window frequency of every band, scaled from one band by the ratio at the top
    set mid [format %.4f [expr {($lo + $hi) / 2.0}]]
    set reference [dict get [lindex [osc::measure [list [list 8 $trim $mid]]] 0] freq_hz]
    set top8 [lindex $bands 8 1]
    set nearest 0
    set best 1e99
    set band 0
    foreach pair $bands {
        set distance [expr {abs($reference * [lindex $pair 1] / $top8 - 5e9)}]
        if {$distance < $best} { set best $distance; set nearest $band }
        incr band
    }
    set delta 0.01
    set around [osc::measure [list \
        [list $nearest $trim [expr {$mid - $delta}]] [list $nearest $trim [expr {$mid + $delta}]]]]
    lassign [lmap figures $around {dict get $figures freq_hz}] fdown fup

    # vco supply current at 6 GHz, between the points of the kv band that straddle it
    set curve [lsort -real -index 0 [lmap figures [list \
        [lindex $results [expr {2 * $nearest}]] {*}$around [lindex $results [expr {2 * $nearest + 1}]]] {
        list [dict get $figures freq_hz] [dict get $figures supply_a]
    }]]
    set supply_6g {}
    foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
        lassign $a f0 i0
        lassign $b f1 i1
        if {$f0 <= 6e9 && $f1 >= 6e9} {
            set supply_6g [expr {$i0 + ($i1 - $i0) * (6e9 - $f0) / ($f1 - $f0)}]
        }
    }

    return [dict create bands $bands kv_hz_per_v [expr {($fup - $fdown) / (2 * $delta)}] \
        kv_band $nearest supply_6g $supply_6g]
}

# the preset cell's value with en high, loaded by the filter
proc osc::preset_value {} {
    set deck [bench::deck osc_preset [join [list \
        [bench::head "preset value"] \
        "Vdd vdd 0 {vdd}" \
        "Xpreset vdd vc c1top vdd 0 preset" \
        "Xlpf vc c1top 0 lpf" \
        [osc::options] \
        ".control" "op" "print v(vc)" ".endc" ".end"] \n]]
    set log [bench::run $deck]
    if {![regexp -line {^v\(vc\)\s*=\s*(\S+)} $log -> value] || ![string is double -strict $value]} {
        error "no preset value in the operating point"
    }
    return $value
}

# bands 0, 8 and 15 at the quarter points and the middle of the window; with the sweep's
# every band at both ends they make the tuning table: {band trim vc freq_hz} rows
proc osc::table {lo hi sweep {trim 4}} {
    set rows {}
    set band 0
    foreach pair [dict get $sweep bands] {
        lappend rows [list $band $trim $lo [lindex $pair 0]] [list $band $trim $hi [lindex $pair 1]]
        incr band
    }
    set quarter [expr {($hi - $lo) / 4.0}]
    set points {}
    foreach share {1 2 3} {
        set vc [format %.4f [expr {$lo + $share * $quarter}]]
        foreach band {0 8 15} {
            lappend points [list $band $trim $vc]
        }
    }
    foreach point $points figures [osc::measure $points] {
        if {![osc::regulated $figures [lindex $point 2]]} {
            error "vdd_ring [dict get $figures vring_v] V does not follow vc [lindex $point 2] V"
        }
        lappend rows [list {*}$point [dict get $figures freq_hz]]
    }
    return $rows
}

proc osc::write_table {rows file} {
    set handle [open $file w]
    puts $handle "band,trim,vc_v,freq_ghz"
    foreach row $rows {
        lassign $row band trim vc frequency
        puts $handle [format "%d,%d,%.4f,%.6f" $band $trim $vc [expr {$frequency / 1e9}]]
    }
    close $handle
}

# band search at the preset and the lock point of each target: a dict of the figures
# that fracn.osc landing prints
proc osc::landing {file lo hi preset} {
    variable targets
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.osc landing $file $lo $hi $preset {*}$targets 2>@1
    } output]
    if {$status} { error "landing: $output" }
    set names {landing}
    foreach target $targets {
        set tag [string map {. p} [format %.1f [expr {$target / 1e9}]]]
        lappend names band_${tag}g vlock_${tag}g_v landing_${tag}g
    }
    return [bench::figures $output $names]
}

# duty cycle at the serializer input at each lock point and trim code, from runs long
# enough for the coupling to settle: a list of {target trim freq_hz duty}
proc osc::duty {lo hi locks} {
    variable clock
    variable duty_trims
    variable duty_stop
    variable duty_settle
    variable duty_settled
    variable duty_steps
    set points {}
    set labels {}
    set periods {}
    foreach {target band vlock} $locks {
        set vc [format %.4f [expr {min(max($vlock, $lo), $hi)}]]
        foreach trim $duty_trims {
            lappend points [list $band $trim $vc]
            lappend labels [list $target $trim]
            lappend periods [expr {1.0 / $target}]
        }
    }
    set clock ser
    set status [catch {osc::measure $points $duty_stop $duty_settle $periods $duty_steps} results]
    set clock clk_div
    if {$status} { error $results }
    set files [lmap point $points {
        lassign $point band trim vc
        set name [format "osc_b%02d_t%d_%s_long" $band $trim [string map {. p} $vc]]
        file join [bench::get dir] $name $name.txt
    }]
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.osc clocks $duty_settle {*}$files 2>@1
    } output]
    if {$status} { error "duty cycle change: $output" }
    set index -1
    set changes [bench::figures $output [lmap file $files {format duty_change_%d [incr index]}]]
    set rows {}
    set index -1
    foreach label $labels figures $results file $files {
        incr index
        set change [dict get $changes duty_change_$index]
        if {$change > $duty_settled} {
            error "duty cycle of [file rootname [file tail $file]] still moves by $change"
        }
        lappend rows [list {*}$label [dict get $figures freq_hz] [dict get $figures duty]]
    }
    return $rows
}

proc osc::duty_error {rows} {
    set status [catch {
        exec env PYTHONPATH=[bench::path] python3 -m fracn.osc duty {*}[lmap row $rows {lindex $row 3}] 2>@1
    } output]
    if {$status} { error "duty error: $output" }
    return [dict get [bench::figures $output duty_error_pct] duty_error_pct]
}

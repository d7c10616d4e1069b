# ring sensitivity decks: charge kicks, DC shifts, threshold steps and .noise at bias points
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}
if {![namespace exists ::osc]} {
    source [file join [file dirname [info script]] osc.tcl]
}

namespace eval isf {
    variable kicks 24
    # cycles between kicks, plus 1/kicks of a cycle so that the kicks walk once round the phase
    variable spacing 2
    variable kick_share 0.01
    variable kick_width 1e-12
    # DC current into the node as a share of qmax * f; large enough for c0 to show above
    # the crossings' numerical noise, small beside the ring's own node current
    variable dc_share 0.05
    variable steps 200
    variable settle 1e-9
    # +I, -I, +I, so that a linear drift of the ring's frequency cancels
    variable section 8
    variable skip 2
    variable threshold 5e-3
    variable points 12
    # the node that is kicked, measured and held, named as the vco level names it
    variable node ring1
    # sources under this share of the node's total noise at every frequency are left out
    variable least 1e-3
    # vdd step of the pin runs, either side, with vdd_ring held
    variable supply_step 10e-3
}

# leaf-cell and level netlists, as text: subcircuit name -> {ports lines}
proc isf::subckts {} {
    variable subckts
    if {[info exists subckts]} { return $subckts }
    set subckts [dict create]
    set files [list [bench::get netlist] [bench::path spice vco.spice]]
    set seen {}
    while {[llength $files]} {
        set file [lindex $files 0]
        set files [lrange $files 1 end]
        if {$file in $seen} continue
        lappend seen $file
        set handle [open $file]
        set text [read $handle]
        close $handle
        set name {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".include"} {
                lappend files [string trim [lindex $words 1] {"'}]
            } elseif {$first eq ".subckt"} {
                set name [string tolower [lindex $words 1]]
                dict set subckts $name [list [string tolower [lrange $words 2 end]] {}]
            } elseif {$first eq ".ends"} {
                set name {}
            } elseif {$name ne "" && [llength $words] && [string index $first 0] ni {* +}} {
                lassign [dict get $subckts $name] ports lines
                lappend lines [string tolower $words]
                dict set subckts $name [list $ports $lines]
            }
        }
    }
    foreach cell {ring vco clkrestore} {
        if {![dict exists $subckts $cell]} { error "no .subckt $cell in the netlists" }
    }
    return $subckts
}

# the instance of cell in the vco level, and its port map to vco nets
proc isf::instance {cell} {
    set subckts [isf::subckts]
    lassign [dict get $subckts $cell] ports
    foreach words [lindex [dict get $subckts vco] 1] {
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $words end] eq $cell} {
            return [list [lindex $words 0] [lrange $words 1 end-1] $ports]
        }
    }
    error "no $cell instance in the vco level"
}

# noise sources that can reach the kicked node: every ring device and resistor, and
# the restoring buffer that taps the node
proc isf::sources {} {
    variable node
    set subckts [isf::subckts]
    lassign [isf::instance ring] ring
    set names {}
    foreach words [lindex [dict get $subckts ring] 1] {
        set kind [string index [lindex $words 0] 0]
        if {$kind in {n r}} { lappend names "$kind.xvco.$ring.[lindex $words 0]" }
    }
    foreach words [lindex [dict get $subckts vco] 1] {
        if {[lindex $words end] eq "clkrestore" && [lindex $words 1] eq $node} {
            set tap [lindex $words 0]
            foreach device [lindex [dict get $subckts clkrestore] 1] {
                set kind [string index [lindex $device 0] 0]
                if {$kind in {n r}} { lappend names "$kind.xvco.$tap.[lindex $device 0]" }
            }
        }
    }
    if {![info exists tap]} { error "no clkrestore taps $node in the vco level" }
    return $names
}

# ring devices shared by every stage: no ring node on their channel, and every other net
# of it (rails aside) reached by channels that touch each ring node, as the enable foot.
# Their noise enters all stages at once.
proc isf::shared {} {
    set subckts [isf::subckts]
    lassign [isf::instance ring] ring nets ports
    set nodes {}
    set rails {}
    foreach net $nets port $ports {
        if {[regexp {^ring[0-9]+$} $net]} { lappend nodes $port }
        if {$net in {vdd_ring vdd vss 0}} { lappend rails $port }
    }
    set devices [lmap words [lindex [dict get $subckts ring] 1] {
        if {[string index [lindex $words 0] 0] ne "n"} continue
        list [lindex $words 0] [lsort -unique [list [lindex $words 1] [lindex $words 3]]]
    }]
    set names {}
    foreach device $devices {
        lassign $device name channel
        set own [lmap net $channel { if {$net in $rails} continue; set net }]
        if {![llength $own] || [llength [lmap net $own { if {$net ni $nodes} continue; set net }]]} continue
        set common 1
        foreach net $own {
            set reached {}
            foreach other $devices {
                if {$net in [lindex $other 1]} {
                    foreach node [lindex $other 1] { if {$node in $nodes} { lappend reached $node } }
                }
            }
            if {[llength [lsort -unique $reached]] != [llength $nodes]} { set common 0 }
        }
        if {$common} { lappend names "n.xvco.$ring.$name" }
    }
    return $names
}

# the widest pull-up and pull-down of the stage that drives the node, by fins: these
# carry the node's flicker, and get their own threshold runs
proc isf::drivers {} {
    variable node
    lassign [isf::instance ring] ring nets ports
    set inner [lindex $ports [lsearch -exact $nets $node]]
    if {$inner eq ""} { error "the ring instance does not reach $node" }
    set best [dict create]
    foreach words [lindex [dict get [isf::subckts] ring] 1] {
        if {[string index [lindex $words 0] 0] ne "n" || [lindex $words 1] ne $inner} continue
        if {![regexp {nfin=(\d+)} $words -> fins]} continue
        set type [expr {[string match pmos* [lindex $words 5]] ? "pmos" : "nmos"}]
        if {![dict exists $best $type] || $fins > [lindex [dict get $best $type] 1]} {
            dict set best $type [list "xvco.$ring.[lindex $words 0]" $fins]
        }
    }
    if {[dict size $best] != 2} { error "no pull-up and pull-down drive $node" }
    return [lmap type {pmos nmos} {lindex [dict get $best $type] 0}]
}

# +1 for a pull-up, whose current a positive delvtrand raises into the node, -1 for a pull-down
proc isf::into_node {driver} {
    return [expr {[lsearch -exact [isf::drivers] $driver] == 0 ? 1 : -1}]
}

# the vco level without its regulator, as text: the ring and its buffers on a vdd_ring
# port that the bench holds at the regulated value
proc isf::fixed_vco {} {
    lassign [dict get [isf::subckts] vco] ports lines
    set body [lmap words $lines {
        if {[lindex $words end] eq "vreg"} continue
        join $words
    }]
    if {[llength $body] != [llength $lines] - 1} { error "the vco level has no single vreg instance" }
    return [join [list ".subckt vco_fixed [join $ports]" {*}$body ".ends"] \n]
}

# ring, buffers and next stages on a held vdd_ring
proc isf::dut {band trim vring} {
    set lines [list [isf::fixed_vco] \
        "Vdd vdd 0 {vdd}" \
        "Vring vdd_ring 0 $vring" \
        "Vc vc 0 $vring" \
        "Vnbias nbias 0 0" \
        "Ven en 0 {vdd}" \
        {*}[osc::bits b 4 $band] \
        {*}[osc::bits t 3 $trim] \
        "Xvco vc en b0 b1 b2 b3 t0 t1 t2 nbias clk_div clk_out vdd_ring vdd 0 vco_fixed" \
        "Xser clk_out ser vdd 0 outbuf" \
        "Cser ser 0 10f" \
        "Cw_clk_div clk_div 0 {cwire}" "Cw_clk_out clk_out 0 {cwire}" "Cw_ser ser 0 {cwire}"]
    # the divider's clock gates; clk_out drives outbuf itself
    dict for {name sizes} $::osc::loads {
        if {$name eq "out"} continue
        lappend lines \
            "NPL$name load_$name clk_$name vdd vdd pmos_lvt l=20e-9 nfin=[dict get $sizes pmos]" \
            "NNL$name load_$name clk_$name 0 0 nmos_lvt l=20e-9 nfin=[dict get $sizes nmos]" \
            "CL$name load_$name 0 1f"
    }
    return [join $lines \n]
}

proc isf::options {} {
    return "[osc::options] method=trap"
}

# timing of one configuration from its frequency and vco supply current: kick charge,
# kick times, DC current and the windows in which each frequency is taken
proc isf::plan {frequency supply {kicks {}}} {
    variable spacing
    variable kick_share
    variable dc_share
    variable steps
    variable settle
    variable section
    variable skip
    if {$kicks eq ""} { set kicks $isf::kicks }
    set period [expr {1.0 / $frequency}]
    # the node's charge swing from the supply current, which charges each of the three
    # nodes once a cycle; it sizes the kick and the DC current only
    set qmax [expr {$supply / (3.0 * $frequency)}]
    set plan [dict create period $period qmax_est $qmax \
        step [format %.3g [expr {$period / $steps}]] \
        charge [expr {$kick_share * $qmax}] current [expr {$dc_share * $qmax * $frequency}]]
    set first [expr {$settle + 3 * $period}]
    set times {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend times [expr {$first + $k * ($spacing + 1.0 / $kicks) * $period}]
    }
    set free_end [expr {$kicks ? [lindex $times end] + ($spacing + 0.5) * $period : $first + 8 * $period}]
    set dc [expr {$free_end + 0.2 * $period}]
    dict set plan kick_times $times
    dict set plan kick_stop [expr {$free_end + $period}]
    dict set plan free [list [expr {$settle + $period}] $free_end]
    dict set plan short [list [expr {$settle + $period}] [expr {$settle + 9 * $period}]]
    dict set plan dc_start $dc
    dict set plan plus [list [expr {$dc + $skip * $period}] [expr {$dc + $section * $period}]]
    dict set plan minus [list [expr {$dc + ($section + $skip) * $period}] [expr {$dc + 2 * $section * $period}]]
    dict set plan plus2 [list [expr {$dc + (2 * $section + $skip) * $period}] [expr {$dc + 3 * $section * $period}]]
    dict set plan stop [expr {$dc + (3 * $section + 0.5) * $period}]
    return $plan
}

proc isf::pwl {points} {
    return "PWL([join [lmap value $points {format %.6g $value}]])"
}

# DC current into the node: zero, then +I, -I and +I, with 20 ps ramps
proc isf::dc_source {plan} {
    variable node
    variable section
    set current [dict get $plan current]
    set start [dict get $plan dc_start]
    set flip [expr {$start + $section * [dict get $plan period]}]
    set back [expr {$start + 2 * $section * [dict get $plan period]}]
    set ramp 20e-12
    return "Idc 0 xvco.$node [isf::pwl [list 0 0 $start 0 [expr {$start + $ramp}] $current \
        $flip $current [expr {$flip + $ramp}] [expr {-$current}] \
        $back [expr {-$current}] [expr {$back + $ramp}] $current]]"
}

# triangular pulses of the planned charge, centred on the kick times
proc isf::kick_source {plan} {
    variable node
    variable kick_width
    set peak [expr {[dict get $plan charge] / $kick_width}]
    set points {0 0}
    foreach time [dict get $plan kick_times] {
        lappend points [expr {$time - $kick_width}] 0 $time $peak [expr {$time + $kick_width}] 0
    }
    return "Ikick 0 xvco.$node [isf::pwl $points]"
}

# one transient of the configuration: kind ref (unkicked, then the DC sections), kick,
# or a threshold run with a list of {device step} pairs, one tran each
proc isf::deck {name kind band trim vring plan {steps {}}} {
    variable node
    set folder [file join [bench::get dir] $name]
    set step [dict get $plan step]
    set lines [list [bench::head "ring $kind run, band $band trim $trim on vdd_ring $vring" vco] \
        [isf::dut $band $trim $vring] \
        ".ic v(xvco.ring1)=0 v(xvco.ring2)=$vring" \
        [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] \
        [isf::options]]
    switch -- $kind {
        ref {
            lappend lines [isf::dc_source $plan] ".save v(xvco.ring1) v(xvco.ring2) v(xvco.ring3)" \
                ".control" "set wr_singlescale" \
                "tran $step [format %.6g [dict get $plan stop]] 0 $step" \
                "wrdata [file join $folder ref.txt] v(xvco.$node) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3)"
        }
        kick {
            lappend lines [isf::kick_source $plan] ".save v(xvco.$node)" \
                ".control" "set wr_singlescale" \
                "tran $step [format %.6g [dict get $plan kick_stop]] 0 $step" \
                "wrdata [file join $folder kick.txt] v(xvco.$node)"
        }
        threshold {
            set stop [format %.6g [expr {[lindex [dict get $plan short] 1] + 0.2 * [dict get $plan period]}]]
            lappend lines ".save v(xvco.$node)" ".control" "set wr_singlescale"
            set index 0
            foreach {device delta} $steps {
                lappend lines "alter @n.$device\[delvtrand\] = $delta" \
                    "tran $step $stop 0 $step" \
                    "wrdata [file join $folder run$index.txt] v(xvco.$node)" \
                    "alter @n.$device\[delvtrand\] = 0"
                incr index
            }
        }
        supply {
            # vdd, and the enable and code bits that the logic drives at vdd, at each level
            set stop [format %.6g [expr {[lindex [dict get $plan short] 1] + 0.2 * [dict get $plan period]}]]
            set driven [concat Vdd Ven [lmap bit {0 1 2 3} { if {!(($band >> $bit) & 1)} continue; set bit Vb$bit }] \
                [lmap bit {0 1 2} { if {!(($trim >> $bit) & 1)} continue; set bit Vt$bit }]]
            lappend lines ".save v(xvco.$node)" ".control" "set wr_singlescale"
            set index 0
            foreach level $steps {
                lappend lines {*}[lmap source $driven {format "alter %s dc = %.6g" $source $level}] \
                    "tran $step $stop 0 $step" \
                    "wrdata [file join $folder run$index.txt] v(xvco.$node)"
                incr index
            }
        }
        default { error "unknown ring run $kind" }
    }
    lappend lines ".endc" ".end"
    return [bench::deck $name [join $lines \n]]
}

proc isf::python {module args} {
    if {[catch {exec env PYTHONPATH=[bench::path] python3 -m fracn.$module {*}$args 2>@1} output]} {
        error "fracn.$module $args: $output"
    }
    return $output
}

# the ring frozen at each bias point: nodes held by sources, the held node's current
# read through a 1 ohm transresistance. Each point prints the drivers' gm and the node
# capacitance at 1 GHz, then writes the density of every source. Keep this deck on
# Sparse: KLU breaks .noise.
proc isf::noise_deck {name band trim vring points sources drivers} {
    variable node
    set folder [file join [bench::get dir] $name]
    set held Vn[string index $node end]
    # printed values go to a file of their own: in the log, notes on stderr can split a line
    set values [file join $folder values.txt]
    set lines [list [bench::head "ring noise at bias points, band $band trim $trim on vdd_ring $vring" vco] \
        [isf::dut $band $trim $vring]]
    foreach index {1 2 3} voltage [lrange [lindex $points 0] 1 3] {
        set line "Vn$index xvco.ring$index 0 $voltage"
        if {"Vn$index" eq $held} { append line " ac 1" }
        lappend lines $line
    }
    lappend lines "Hsense sense 0 $held 1" \
        [osc::nodeset xvco.xdiv xvco.xout xvco.xdummy] \
        [osc::options]
    lappend lines ".control" "set wr_singlescale"
    set vectors [concat onoise_spectrum [lmap source $sources {string cat onoise_ $source}]]
    set index 0
    # the first print empties the file, since a deck that runs again under a convergence aid
    # would otherwise add its values to those of the failed run
    set write >
    foreach point $points {
        lassign $point phase v1 v2 v3
        lappend lines "alter vn1 dc = $v1" "alter vn2 dc = $v2" "alter vn3 dc = $v3" "op"
        foreach driver $drivers {
            lappend lines "print @n.$driver\[gm\] $write $values"
            set write >>
        }
        lappend lines "ac lin 1 1e9 1e9" \
            "let cnode = abs(imag(i($held))) / (2 * pi * 1e9)" "print cnode >> $values" \
            "noise v(sense) $held dec 10 1e3 1e10 1" \
            "setplot noise[expr {2 * $index + 1}]" \
            "wrdata [file join $folder point$index.txt] [join $vectors]" \
            "setplot const"
        incr index
    }
    lappend lines ".endc" ".end"
    return [bench::deck $name [join $lines \n]]
}

# gm of each driver and the node capacitance at each bias point, from the noise run
proc isf::noise_log {name drivers count} {
    set handle [open [file join [bench::get dir] $name values.txt]]
    set log [read $handle]
    close $handle
    set gm [dict create]
    foreach driver $drivers {
        set pattern "^@n\\.[string map {. \\.} $driver]\\\[gm\\\]\\s*=\\s*(\\S+)"
        set values [regexp -all -inline -line -nocase $pattern $log]
        set values [lmap {- value} $values {set value}]
        if {[llength $values] != $count} { error "[llength $values] gm values of $driver, expected $count" }
        foreach value $values {
            if {![string is double -strict $value]} { error "gm of $driver is not a number: $value" }
        }
        dict set gm $driver [tcl::mathfunc::max {*}$values]
    }
    set caps [lmap {- value} [regexp -all -inline -line {^cnode\s*=\s*(\S+)} $log] {set value}]
    if {[llength $caps] != $count} { error "[llength $caps] node capacitances, expected $count" }
    foreach value $caps {
        if {![string is double -strict $value] || $value <= 0} { error "node capacitance is not a positive number: $value" }
    }
    return [list $gm [expr {[::tcl::mathop::+ {*}$caps] / double($count)}]]
}

proc isf::json {value} {
    if {[string is double -strict $value]} {
        if {$value ne [string trim $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "not a finite number: $value"
        }
        return [format %.12g $value]
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}

proc isf::json_list {values} {
    return "\[[join [lmap value $values {isf::json $value}] {, }]\]"
}

proc isf::write {file text} {
    set handle [open $file w]
    puts $handle $text
    close $handle
    return $file
}

proc isf::tag {band trim vc} {
    return [format "b%02d_t%d_%s" $band $trim [string map {. p} [format %.4f $vc]]]
}

# every configuration {band trim vc vring freq supply}, vring being the regulated
# vdd_ring at vc, freq and supply the vco's figures there: runs in two rounds (transients, then
# .noise at the bias points that the unkicked run gives), then the measures.
# Returns a dict for each: isf (the params entry), noise (a list of entries), c0_dc,
# and the drivers' threshold c0.
proc isf::measure {configs {kicks {}}} {
    variable threshold
    variable points
    variable node
    if {$kicks eq ""} { set kicks $isf::kicks }
    set drivers [isf::drivers]
    set sources [isf::sources]
    set decks {}
    set plans {}
    foreach config $configs {
        dict with config {}
        set plan [isf::plan $freq $supply $kicks]
        lappend plans $plan
        set tag [isf::tag $band $trim $vc]
        lappend decks [isf::deck isf_ref_$tag ref $band $trim $vring $plan]
        if {$kicks} {
            lappend decks [isf::deck isf_kick_$tag kick $band $trim $vring $plan]
        }
        set steps {}
        foreach driver $drivers {
            lappend steps $driver $threshold $driver [expr {-$threshold}]
        }
        lappend decks [isf::deck isf_vt_$tag threshold $band $trim $vring $plan $steps]
    }
    bench::run_all $decks

    set noise_decks {}
    set biases {}
    foreach config $configs plan $plans {
        dict with config {}
        set tag [isf::tag $band $trim $vc]
        set folder [file join [bench::get dir] isf_ref_$tag]
        set output [isf::python isf bias [file join $folder ref.txt] {*}[dict get $plan free] $points]
        set figures [bench::figures $output {level swing}]
        set rows {}
        foreach line [split $output \n] {
            if {[regexp {^point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> phase v1 v2 v3]} {
                lappend rows [list $phase $v1 $v2 $v3]
            }
        }
        if {[llength $rows] != $points} { error "[llength $rows] bias points for $tag, expected $points" }
        lappend biases [list $figures $rows]
        lappend noise_decks [isf::noise_deck isf_noise_$tag $band $trim $vring $rows $sources $drivers]
    }
    bench::run_all $noise_decks

    set results {}
    foreach config $configs plan $plans bias $biases {
        dict with config {}
        set tag [isf::tag $band $trim $vc]
        lassign $bias figures rows
        set level [dict get $figures level]
        lassign [isf::noise_log isf_noise_$tag $drivers $points] gm cnode
        set qmax [expr {$cnode * [dict get $figures swing]}]
        set base [bench::get dir]

        # dc shift and kicks
        set setup [file join $base isf_ref_$tag setup.json]
        set kicked [expr {$kicks ? [file join $base isf_kick_$tag kick.txt] : [file join $base isf_ref_$tag ref.txt]}]
        isf::write $setup "{\"reference\": [isf::json [file join $base isf_ref_$tag ref.txt]],\
 \"kicked\": [isf::json $kicked], \"level\": [isf::json $level], \"qmax_c\": [isf::json $qmax],\
 \"charge_c\": [isf::json [dict get $plan charge]],\
 \"kick_times_s\": [isf::json_list [expr {$kicks ? [dict get $plan kick_times] : {}}]],\
 \"dc_current_a\": [isf::json [dict get $plan current]],\
 \"dc_plus_s\": [isf::json_list [dict get $plan plus]], \"dc_minus_s\": [isf::json_list [dict get $plan minus]],\
 \"dc_plus2_s\": [isf::json_list [dict get $plan plus2]],\
 \"free_s\": [isf::json_list [dict get $plan free]]}"
        if {$kicks} {
            set entry [isf::python isf kicks $setup]
        } else {
            set output [isf::python isf shift [file join $base isf_ref_$tag ref.txt] $level \
                {*}[dict get $plan free] {*}[dict get $plan plus] {*}[dict get $plan minus] {*}[dict get $plan plus2]]
            set shifts [bench::figures $output {freq0 freq1 freq2 freq3}]
            set plus [expr {([dict get $shifts freq1] + [dict get $shifts freq3]) / 2.0}]
            set c0 [dict get [bench::figures [isf::python isf dcshift $plus \
                [dict get $shifts freq2] [dict get $plan current] $qmax] c0] c0]
            set entry "{\"freq_hz\": [isf::json [dict get $shifts freq0]], \"qmax_c\": [isf::json $qmax],\
 \"c0_dc\": [isf::json $c0]}"
        }

        # each driver's threshold steps
        set threshold_c0 [dict create]
        set index 0
        foreach driver $drivers {
            set frequencies {}
            foreach sign {+ -} {
                set output [isf::python isf shift [file join $base isf_vt_$tag run$index.txt] $level \
                    {*}[dict get $plan short]]
                lappend frequencies [dict get [bench::figures $output freq0] freq0]
                incr index
            }
            set output [isf::python isf threshold {*}$frequencies $threshold [dict get $gm $driver] $qmax \
                [isf::into_node $driver]]
            dict set threshold_c0 $driver [dict get [bench::figures $output c0] c0]
        }

        set result [dict create band $band trim $trim vc $vc entry $entry qmax $qmax \
            threshold $threshold_c0 gm $gm setup $setup rows $rows]
        lappend results $result
    }
    return $results
}

# device noise entries of one measured configuration, with its ISF from the kicks
proc isf::noise_entries {result} {
    variable points
    set base [bench::get dir]
    set tag [isf::tag [dict get $result band] [dict get $result trim] [dict get $result vc]]
    set entry [dict get $result entry]
    set file [isf::write [file join $base isf_noise_$tag isf.json] $entry]
    # without kicks there is no ISF to weight the sources by
    set isf_file [expr {[string match {*"phase"*} $entry] ? [isf::json $file] : "null"}]
    set threshold {}
    dict for {driver c0} [dict get $result threshold] {
        lappend threshold "\"n.$driver\": {\"gm_s\": [isf::json [dict get $result gm $driver]], \"c0\": [isf::json $c0]}"
    }
    set index 0
    set point_list {}
    foreach row [dict get $result rows] {
        lappend point_list "{\"phase\": [isf::json [lindex $row 0]], \"file\": [isf::json [file join $base isf_noise_$tag point$index.txt]]}"
        incr index
    }
    set setup [isf::write [file join $base isf_noise_$tag setup.json] "{\"points\": \[[join $point_list {, }]\],\
 \"sources\": [isf::json_list [isf::sources]], \"band\": [dict get $result band], \"trim\": [dict get $result trim],\
 \"isf_file\": $isf_file, \"threshold\": {[join $threshold {, }]}, \"least_share\": [isf::json $isf::least],\
 \"nodes\": 3, \"shared\": [isf::json_list [isf::shared]]}"]
    return [isf::python noise $setup]
}

# frequency pushing (Hz/V) by the vco's vdd with vdd_ring held: the ring's own vdd pin,
# its band and trim bits and its restoring buffers and loads, for every configuration
# {band trim vc vring freq supply}
proc isf::pin_pushing {configs} {
    variable supply_step
    set vdd [bench::get vdd]
    set levels [list [expr {$vdd - $supply_step}] [expr {$vdd + $supply_step}]]
    # channels that share a lock point share one deck and its folder
    set decks [dict create]
    set points {}
    foreach config $configs {
        dict with config {}
        set name isf_pin_[isf::tag $band $trim $vc]
        set plan [isf::plan $freq $supply]
        lappend points [list $name $plan $vring]
        if {![dict exists $decks $name]} {
            dict set decks $name [isf::deck $name supply $band $trim $vring $plan $levels]
        }
    }
    bench::run_all [dict values $decks]
    set result {}
    foreach point $points {
        lassign $point name plan vring
        set frequencies [lmap index {0 1} {
            set output [isf::python isf shift [file join [bench::get dir] $name run$index.txt] \
                [expr {$vring / 2.0}] {*}[dict get $plan short]]
            dict get [bench::figures $output freq0] freq0
        }]
        lappend result [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / (2 * $supply_step)}]
    }
    return $result
}

# loop filter with the gear resistor: resistance in the gear, leakage and the step on vc
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

namespace eval lpf {
    # vc above c1top in the resistance runs, small beside the switch's overdrive
    variable probe 1e-3
    variable fall 2e-9
    variable after 20e-9
    # holds the filter at its level before the fall; 1 Mohm against 416 pF is 400 us
    variable hold 1e6
}

# R1 of the filter at this corner, from the netlist and the files it includes: the lpf
# resistor spread by rscale
proc lpf::r1 {} {
    set files [list [bench::get netlist]]
    set found {}
    set subckt 0
    while {[llength $files]} {
        set handle [open [lindex $files 0]]
        set text [read $handle]
        close $handle
        set files [lrange $files 1 end]
        set inside 0
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            switch -- $first {
                .include { lappend files [string trim [lindex $words 1] {"'}] }
                .subckt {
                    set inside [expr {[string tolower [lindex $words 1]] eq "lpf"}]
                    if {$inside} { incr subckt }
                }
                .ends { set inside 0 }
                default {
                    if {$inside && [string index $first 0] eq "r"
                            && [regexp {^\{([0-9.eE+-]+)\*rscale\}$} [lindex $words 3] -> value]} {
                        lappend found $value
                    }
                }
            }
        }
    }
    if {$subckt != 1} { error "the netlist holds $subckt lpf subcircuits, not one" }
    if {[llength $found] != 1} { error "lpf holds [llength $found] spread resistors, not one" }
    return [expr {[lindex $found 0] * [bench::get rscale]}]
}

proc lpf::dut {gear} {
    return [join [list \
        "Vdd vdd 0 {vdd}" \
        "Vgear gear_source 0 $gear" \
        "Rgear gear_source gear 50" \
        "Xlpf vc c1top 0 lpf" \
        "Xrgear gear vc c1top vdd 0 rgear" \
        "Cw_vc vc 0 {cwire}" "Cw_c1top c1top 0 {cwire}"] \n]
}

# filter resistance with the gear high, vc and c1top held a probe apart at each level;
# returns the resistances in ohm, in the order of the levels
proc lpf::resistance_deck {name levels} {
    variable probe
    return [bench::deck $name [join [list \
        [bench::head "filter resistance in the gear"] \
        [lpf::dut {{vdd}}] \
        "Vvc vc c1top $probe" \
        "Vc1 c1top 0 0" \
        ".control" \
        "let index = 0" \
        "foreach level $levels" \
        "  alter vc1 dc = \$level" \
        "  op" \
        "  let r_gear = $probe / abs(i(vvc))" \
        "  print index r_gear" \
        "  let index = index + 1" \
        "end" \
        ".endc" ".end"] \n]]
}

# values of a vector that the control section printed, each under its plot's name
proc lpf::printed {log name} {
    return [lmap {- value} [regexp -all -inline -line "^\\s*(?:\\w+\\.)?$name\\s*=\\s*(\\S+)" $log] {set value}]
}

proc lpf::resistances {log count} {
    set values [lpf::printed $log r_gear]
    if {[llength $values] != $count} {
        error "filter resistance: [llength $values] values in the log, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} { error "filter resistance: $value" }
    }
    return $values
}

# gear low, both filter nodes held together at each level; worst magnitude of their sum
proc lpf::leak_deck {levels} {
    return [bench::deck lpf_leak [join [list \
        [bench::head "gear resistor leakage, gear low"] \
        "Vdd vdd 0 {vdd}" \
        "Vgear gear 0 0" \
        "Xrgear gear vc c1top vdd 0 rgear" \
        "Vvc vc 0 [lindex $levels 0]" \
        "Vc1 c1top vsweep 0" \
        "Vsweep vsweep 0 [lindex $levels 0]" \
        ".control" \
        "let worst = 0" \
        "let count = 0" \
        "foreach level $levels" \
        "  alter vvc dc = \$level" \
        "  alter vsweep dc = \$level" \
        "  op" \
        "  let total = abs(i(vvc) + i(vc1))" \
        "  if total > worst" \
        "    let worst = total" \
        "  end" \
        "  let count = count + 1" \
        "end" \
        "let leak_na = worst * 1e9" \
        "print count leak_na" \
        ".endc" ".end"] \n]]
}

# gear falls with the filter at a level and no pump; vc's largest move after the fall
proc lpf::step_deck {name level} {
    variable fall
    variable after
    variable hold
    set before [expr {$fall - 0.1e-9}]
    set stop [expr {$fall + $after}]
    return [bench::deck $name [join [list \
        [bench::head "gear resistor, gear falls at $level V"] \
        [lpf::dut "PWL(0 {vdd} $fall {vdd} [expr {$fall + 30e-12}] 0)"] \
        "Vlevel level 0 $level" \
        "Rhold level vc $hold" \
        ".options method=trap rshunt=1e10 chgtol=1e-16" \
        ".save v(vc)" \
        ".tran 1p $stop 0 2p" \
        ".meas tran vc_before find v(vc) at=$before" \
        ".meas tran vc_max max v(vc) from=$fall to=$stop" \
        ".meas tran vc_min min v(vc) from=$fall to=$stop" \
        ".end"] \n]]
}

# gear resistance as a share of R1 at the levels, the leakage and the worst step in uV
proc lpf::measure {levels} {
    set r1 [lpf::r1]
    set decks [list [lpf::resistance_deck lpf_gear $levels] [lpf::leak_deck $levels]]
    set index 0
    foreach level $levels {
        lappend decks [lpf::step_deck lpf_step[incr index] $level]
    }
    set logs [bench::run_all $decks]

    set result [dict create]
    dict set result shares [lmap value [lpf::resistances [lindex $logs 0] [llength $levels]] {
        expr {$value / $r1}
    }]
    set count [lpf::printed [lindex $logs 1] count]
    set leak [lpf::printed [lindex $logs 1] leak_na]
    if {[llength $count] != 1 || ![string is double -strict $count] || $count != [llength $levels]
            || [llength $leak] != 1 || ![string is double -strict $leak]} {
        error "leakage: levels run $count, leakage $leak"
    }
    dict set result leak_na $leak

    set worst 0.0
    foreach log [lrange $logs 2 end] {
        set step [bench::figures $log {vc_before vc_max vc_min}]
        set rise [expr {[dict get $step vc_max] - [dict get $step vc_before]}]
        set drop [expr {[dict get $step vc_before] - [dict get $step vc_min]}]
        set worst [expr {max($worst, $rise, $drop)}]
    }
    dict set result step_uv [expr {$worst * 1e6}]
    return $result
}

# share of R1 left in the gear at one level, for the model
proc lpf::gear_share {level} {
    set log [bench::run [lpf::resistance_deck model_gear [list $level]]]
    return [expr {[lindex [lpf::resistances $log 1] 0] / [lpf::r1]}]
}

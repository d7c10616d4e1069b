# filter preset decks: settling from both pump limits, leakage and charge when en falls
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}
if {![namespace exists ::osc]} {
    source [file join [file dirname [info script]] osc.tcl]
}

namespace eval preset {
    # pump output limits that the filter may start from
    variable margin 0.15
    variable band 1e-3
    variable at 200e-9
    variable stop 1e-6
    variable tail 100e-9
    variable fall 5e-9
}

# en through a 50 ohm source; the vc node also carries the pump output and the regulator input,
# both of which are small beside C2
proc preset::dut {en_source} {
    return [join [list \
        "Vdd vdd 0 {vdd}" \
        "Ven en_source 0 $en_source" \
        "Ren en_source en 50" \
        "Xpreset en vc c1top vdd 0 preset" \
        "Xlpf vc c1top 0 lpf" \
        "Cw_vc vc 0 {cwire}" "Cw_c1top c1top 0 {cwire}"] \n]
}

# operating point guess with en low; ngspice otherwise falls back to gmin stepping
proc preset::nodeset {} {
    return ".nodeset v(xpreset.en_1)={vdd} v(xpreset.gate_on)=0 v(xpreset.en_3)={vdd}\
 v(xpreset.supply_on)=0 v(xpreset.mid)={vdd} v(xpreset.floor)={vdd} v(xpreset.bottom)={vdd}"
}

# a path to ground for the devices' inner nodes and a charge tolerance at fF scale; without
# them the start from the pump's top ended on "Timestep too small" at en, slow corner, -40 C
proc preset::options {} {
    return ".options method=trap rshunt=1e10 chgtol=1e-16"
}

# control window at this corner and temperature, as the osc bench takes it
proc preset::window {} {
    lassign [cp::window] pump_lo pump_hi
    return [osc::window $pump_lo $pump_hi]
}

proc preset::offset {value low high} {
    set command [list env PYTHONPATH=[bench::path] python3 -m fracn.preset offset $value $low $high]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "preset offset: $output"
    }
    return [dict get [bench::figures $output preset_offset] preset_offset]
}

proc preset::settle_deck {name start} {
    variable stop
    set folder [file join [bench::get dir] $name]
    return [bench::deck $name [join [list \
        [bench::head "filter preset from $start"] \
        [preset::dut "PULSE(0 {vdd} 0 30p 30p 1 2)"] \
        ".ic v(vc)=$start v(c1top)=$start" \
        [preset::nodeset] \
        [preset::options] \
        ".save v(vc) v(c1top)" \
        ".tran 20p $stop 0 200p" \
        ".control" \
        "run" \
        "set wr_singlescale" \
        "wrdata [file join $folder $name.txt] v(vc) v(c1top)" \
        ".endc" ".end"] \n]]
}

# en falls with the filter at its preset value, which the operating point sets
proc preset::step_deck {} {
    variable fall
    set before [expr {$fall - 0.1e-9}]
    set after [expr {$fall + 20e-9}]
    return [bench::deck preset_step [join [list \
        [bench::head "filter preset, en falls"] \
        [preset::dut "PULSE({vdd} 0 $fall 30p 30p 1 2)"] \
        [preset::options] \
        ".save v(vc) i(vdd)" \
        ".tran 1p $after 0 1p" \
        ".meas tran vc_before find v(vc) at=$before" \
        ".meas tran supply_a find i(vdd) at=$before" \
        ".meas tran vc_max max v(vc) from=$fall to=$after" \
        ".meas tran vc_min min v(vc) from=$fall to=$after" \
        ".end"] \n]]
}

# en low, both filter nodes held across the control window; worst magnitude of the sum
proc preset::leak_deck {window} {
    lassign $window low high
    return [bench::deck preset_leak [join [list \
        [bench::head "filter preset leakage, en low"] \
        "Vdd vdd 0 {vdd}" \
        "Ven en 0 0" \
        "Xpreset en vc c1top vdd 0 preset" \
        "Vvc vc 0 $low" \
        "Vc1 c1top vsweep 0" \
        "Vsweep vsweep 0 $low" \
        [preset::nodeset] \
        ".control" \
        "let worst = 0" \
        "foreach level $low [expr {($low + $high) / 2}] $high" \
        "  alter vvc dc = \$level" \
        "  alter vsweep dc = \$level" \
        "  op" \
        "  let total = abs(i(vvc) + i(vc1))" \
        "  if total > worst" \
        "    let worst = total" \
        "  end" \
        "end" \
        "let leak_na = worst * 1e9" \
        "print leak_na" \
        ".endc" ".end"] \n]]
}

proc preset::waves {name} {
    variable band
    variable at
    variable tail
    set file [file join [bench::get dir] $name $name.txt]
    set command [list env PYTHONPATH=[bench::path] python3 -m fracn.preset $file $band $at $tail vc c1]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "preset run $name: $output"
    }
    return [bench::figures $output {vc_final vc_settle vc_error c1_final c1_settle c1_error}]
}

proc preset::settle {window} {
    variable margin
    set vdd [bench::get vdd]
    set low $margin
    set high [expr {$vdd - $margin}]
    set decks [list [preset::settle_deck preset_low $low] [preset::settle_deck preset_high $high] \
        [preset::step_deck] [preset::leak_deck $window]]
    lassign [bench::run_all $decks] - - step leak

    set result [dict create]
    set errors {}
    set finals {}
    foreach name {low high} {
        set waves [preset::waves preset_$name]
        dict set result settle_vc_${name}_ns [expr {[dict get $waves vc_settle] * 1e9}]
        dict set result settle_c1_${name}_ns [expr {[dict get $waves c1_settle] * 1e9}]
        lappend errors [dict get $waves vc_error] [dict get $waves c1_error]
        lappend finals [dict get $waves vc_final] [dict get $waves c1_final]
    }
    dict set result err_200ns_mv [expr {[tcl::mathfunc::max {*}$errors] * 1e3}]

    # both starts must reach the same value
    set spread [expr {[tcl::mathfunc::max {*}$finals] - [tcl::mathfunc::min {*}$finals]}]
    if {$spread > 0.1e-3} {
        error "preset values differ by [format %.3g [expr {$spread * 1e3}]] mV between runs"
    }
    dict set result vmid_v [lindex $finals 0]

    dict set result leak_na [dict get [bench::figures $leak leak_na] leak_na]

    set step [bench::figures $step {vc_before vc_max vc_min supply_a}]
    set supply [expr {-[dict get $step supply_a]}]
    if {$supply <= 0} {
        error "preset draws no current from vdd while en is high"
    }
    dict set result supply_ma [expr {$supply * 1e3}]
    set rise [expr {[dict get $step vc_max] - [dict get $step vc_before]}]
    set drop [expr {[dict get $step vc_before] - [dict get $step vc_min]}]
    dict set result step_mv [expr {($rise >= $drop ? $rise : -$drop) * 1e3}]
    return $result
}

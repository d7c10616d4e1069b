# the whole fracn_logic through d_cosim: the fracn_cosim wrapper with its preset
# registers fixed at build time

namespace eval cosim {
    # one list for each output port of the wrapper, in the order in which vlnggen lists
    # them (by C type, the byte-wide gear_taps ahead of taps); d_cosim takes the bits of
    # every port as one vector
    variable outputs {
        {gear}
        {b0 b1 b2 b3 t0 t1 t2 i0 i1 i2 i3 s0 s1 s2 s3 s4 preset_en cp_en ring_en
            p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7}
    }
    variable keys {nint nfrac gain band trim icp skew step_fs gear_fs gear_close}
    # input delays at typical: two buffer stages of clock tree on clk_ref and div_clk,
    # one input buffer on early (estimates; the logic has no layout)
    variable clock_delay 30e-12
    variable data_delay 10e-12
}

# every output name, vector after vector
proc cosim::names {} {
    variable outputs
    return [concat {*}$outputs]
}

# verilator library in the run folder, named after its settings
proc cosim::image {folder settings} {
    variable keys
    set arguments {}
    set name fracn_cosim
    dict for {key value} $settings {
        if {$key ni $keys} { error "fracn_cosim has no setting $key" }
        lappend arguments $key=$value
        append name _$value
    }
    set image [file join $folder $name.so]
    exec tclsh [bench::path scripts logic.tcl] sim=verilator top=fracn_cosim {*}$arguments out=$image 2>@1
    if {![file exists $image]} { error "no co-simulation image $image" }
    return $image
}

# deck lines of the logic: clk_ref, div_clk and early from analog nets through bridges,
# and each output as the digital node named by `nodes` (output name to node; an output
# left out gets a node of its own name with an l_ prefix)
proc cosim::instance {image clk_ref div_clk early nodes} {
    variable clock_delay
    variable data_delay
    set out [lmap name [cosim::names] {expr {[dict exists $nodes $name] ? [dict get $nodes $name] : "l_$name"}}]
    return [join [list \
        "* fracn_logic through d_cosim, clocked by clk_ref and div_clk" \
        "alogic_clocks \[$clk_ref $div_clk\] \[logic_clk_ref logic_div_clk\] logic_clocks" \
        ".model logic_clocks adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=$clock_delay fall_delay=$clock_delay)" \
        "alogic_early \[$early\] \[logic_early\] logic_data" \
        ".model logic_data adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=$data_delay fall_delay=$data_delay)" \
        "alogic \[logic_clk_ref logic_div_clk logic_early\] \[[join $out]\] logic_model" \
        ".model logic_model d_cosim(simulation=\"$image\" delay=40e-12)"] \n]
}

# dac bridges from digital logic nodes onto analog nets, with the edges of the code bits
proc cosim::drive {digital analog} {
    if {[llength $digital] != [llength $analog]} { error "cosim::drive: [llength $digital] nodes onto [llength $analog] nets" }
    return [join [list \
        "alogic_dac \[[join $digital]\] \[[join $analog]\] logic_dac" \
        ".model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)"] \n]
}

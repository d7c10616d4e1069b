namespace eval noise {}

# reference-path noise decks: the charge pump's current noise, referred to time at the PFD
if {![namespace exists ::bench]} {
    source [file join [file dirname [info script]] bench.tcl]
}

# both pump sides on, as during the PFD's reset pulse, out held at vc; the current into
# the holding source read through a 1 ohm transresistance. Sparse, since KLU breaks .noise.
proc noise::pump_deck {code vc} {
    set folder [file join [bench::get dir] noise_pump]
    set lines [list [bench::head "cp current noise, both sides on, code $code"] \
        "Vdd vdd 0 {vdd}" \
        "Xbias nbias vdd 0 cgm_bias" \
        "Xcp up upb dn dnb out i0 i1 i2 i3 nbias vdd 0 cp" \
        "Vc out 0 $vc ac 1" \
        "Hsense sense 0 Vc 1" \
        "Vup up 0 {vdd}" "Vupb upb 0 0" "Vdn dn 0 {vdd}" "Vdnb dnb 0 0"]
    foreach bit {0 1 2 3} {
        lappend lines "Vi$bit i$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines ".control" "set wr_singlescale" "noise v(sense) Vc dec 10 1e3 1e9" "setplot noise1" \
        "wrdata [file join $folder pump.txt] onoise_spectrum" ".endc" ".end"
    return [bench::deck noise_pump [join $lines \n]]
}

# time density (s^2/Hz) of the pump: its white current density, on for the reset pulse
# of every reference cycle, over the pump's charge per second of phase error
proc noise::pump {code vc current reset fref} {
    bench::run [noise::pump_deck $code $vc]
    set file [file join [bench::get dir] noise_pump pump.txt]
    if {[catch {exec env PYTHONPATH=[bench::path] python3 -m fracn.noise floor $file 2>@1} output]} {
        error "pump noise: $output"
    }
    set floor [dict get [bench::figures $output floor_a2_per_hz] floor_a2_per_hz]
    return [expr {$floor * $reset * $fref / pow($current * $fref, 2)}]
}

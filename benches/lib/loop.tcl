# closed-loop runs: the settling run and the ten-cycle run

namespace eval loop {
    variable fref 250e6
    # blocks that the settling run holds; each is "cell" (transistors) or "behav"
    variable blocks {refbuf dtc pfd cp sense_ff lpf preset cgm_bias vreg}
    variable ports {
        refbuf {ref_in ref_sq clk_ref vdd 0}
        dtc {ref_sq ref_d d0 d1 d2 d3 d4 d5 d6 d7 vdd 0}
        pfd {ref_d div_a pfd_en up upb dn dnb vdd 0}
        cp {up upb dn dnb vc i0 i1 i2 i3 nbias vdd 0}
        sense_ff {ref_d div_a early s0 s1 s2 s3 s4 vdd 0}
        lpf {vc c1top 0}
        preset {preset_en vc c1top vdd 0}
        cgm_bias {nbias vdd 0}
        vreg {vc vdd_ring nbias vdd 0}
    }
}

# static control bits tie to the rails, as the logic's outputs hold them
proc loop::bits {names value} {
    set lines {}
    set index 0
    foreach name $names {
        set rail [expr {($value >> $index) & 1 ? "vdd" : "0"}]
        lappend lines "R_$name $name $rail 1"
        incr index
    }
    return [join $lines \n]
}

proc loop::instances {models} {
    variable blocks
    variable ports
    set lines {}
    foreach block $blocks {
        set kind [dict get $models $block]
        set name [expr {$kind eq "behav" ? "${block}_behav" : $block}]
        lappend lines "X$block [dict get $ports $block] $name"
    }
    return [join $lines \n]
}

proc loop::includes {models} {
    set lines {}
    dict for {block kind} $models {
        if {$kind eq "behav"} {
            lappend lines ".include [bench::path benches behav $block.spice]"
        }
    }
    return [join $lines \n]
}

# 250 MHz square with 30 ps edges rising at t0 + k/fref. Its corners are breakpoints,
# which restart the step small at every edge: a smooth source let long steps run
# into the edges and ended on a time step too small
proc loop::reference {t0} {
    variable fref
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - 30e-12}]
    return "Vref ref_src 0 pulse(0 {vdd} $t0 30p 30p $high $period)"
}

# pwl table of a behavioural source from x and y lists
proc loop::pwl {xs ys} {
    set pairs {}
    foreach x $xs y $ys { lappend pairs "$x, $y" }
    return [join $pairs ", "]
}

# settling run: ring and divider behavioural, every other block as models says
#   cfg: models nint nfrac gain icp vmid tref0 tstop osc_v osc_f load_v load_i cosim
proc loop::settling_deck {name cfg} {
    variable fref
    set models [dict get $cfg models]
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - 30e-12}]
    set vmid [dict get $cfg vmid]
    set text "[bench::head "closed loop, settling run" {}]
[loop::includes $models]

Vdd vdd 0 {vdd}

* reference: 50 ohm source, 30 ps edges
[loop::reference [dict get $cfg tref0]]
Rref ref_src ref_in 50
Cpad ref_in 0 200f

* analog blocks
[loop::instances $models]
Cw_vc vc 0 {cwire}
Cw_c1 c1top 0 {cwire}
Cw_ref ref_d 0 {cwire}
Cw_div div_a 0 {cwire}

* control bits from the logic
[loop::bits {pfd_en} 1]
[loop::bits {preset_en} 0]
[loop::bits {i0 i1 i2 i3} [dict get $cfg icp]]
[loop::bits {s0 s1 s2 s3 s4} 0]

* behavioural ring: frequency and supply current follow vdd_ring
Bring_load vdd_ring 0 I = pwl(v(vdd_ring), [loop::pwl [dict get $cfg load_v] [dict get $cfg load_i]])
aring vdd_ring ring_clk ring_model
.model ring_model d_osc(cntl_array=\[[dict get $cfg osc_v]\] freq_array=\[[dict get $cfg osc_f]\]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)

* behavioural divider and modulator
[dict get $cfg divider]
adiv_dac \[div_dig code0 code1 code2 code3 code4 code5 code6 code7\] \[div_a d0 d1 d2 d3 d4 d5 d6 d7\] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)

.ic v(vc)=$vmid v(c1top)=$vmid
.options method=trap reltol=1e-4 rshunt=1e10 chgtol=1e-17 trtol=3
.save v(ref_d) v(div_a) v(vc) v(c1top) v(vdd_ring) v(early)
.tran 1p [dict get $cfg tstop] 0 [dict get $cfg tmax]
.control
set num_threads=1
set wr_singlescale
run
wrdata $name.dat v(ref_d) v(div_a) v(vc) v(c1top) v(vdd_ring) v(early)
eprvcd ring_clk div_dig > $name.vcd
quit
.endc
.end
"
    return $text
}

# integer behavioural divider from the xspice library, for the first closures
proc loop::fdiv {ratio code} {
    set lines [list "adiv ring_clk div_dig fdiv_model" \
        ".model fdiv_model d_fdiv(div_factor=$ratio high_cycles=[expr {$ratio / 2}] i_count=0 rise_delay=1e-13 fall_delay=1e-13)"]
    for {set bit 0} {$bit < 8} {incr bit} {
        set model [expr {($code >> $bit) & 1 ? "code_one" : "code_zero"}]
        lappend lines "acode$bit code$bit $model"
    }
    lappend lines ".model code_one d_pullup" ".model code_zero d_pulldown"
    return [join $lines \n]
}

# verilator library of a d_cosim wrapper with its settings fixed, in the run folder.
# icarus cannot step back when ngspice rejects a time step after a ring edge, and its
# time reversals ended settling runs on a time step too small
proc loop::image {folder top nint nfrac gain} {
    set image [file join $folder $top.so]
    exec tclsh [bench::path scripts logic.tcl] sim=verilator top=$top nint=$nint nfrac=$nfrac \
        gain=$gain out=$image 2>@1
    if {![file exists $image]} { error "no co-simulation image $image" }
    return $image
}

# behavioural divider with the modulator: div_clk rises on a ring edge, 15 ps
# after it as retime_ff does
proc loop::behav_divider {image} {
    return [join [list \
        "adiv \[ring_clk\] \[div_dig code0 code1 code2 code3 code4 code5 code6 code7\] divider" \
        ".model divider d_cosim(simulation=\"$image\" delay=15e-12)"] \n]
}

# the co-simulation cannot step back when ngspice rejects a time step, so an input
# edge can reach icarus up to one rejected step late; each one is counted and sized
set bench::tolerated [list {time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI}]

proc loop::reversals {log} {
    set count 0
    set worst 0.0
    foreach {all later earlier} [regexp -all -inline {time reversal \(([0-9.e+-]+)->([0-9.e+-]+)\)} $log] {
        incr count
        set worst [expr {max($worst, $later - $earlier)}]
    }
    return [list $count $worst]
}

proc loop::analyse {folder name n cycles} {
    variable fref
    set script [bench::path benches loop_measure.py]
    set out [exec python3 $script $folder/$name.dat $folder/$name.vcd $n $fref $cycles 2>@1]
    return $out
}

# ten-cycle run: every block on transistors, started in lock
#   cfg: nint nfrac gain icp band trim vlock tref0 ten_start cycles offset enable_at cosim
proc loop::ten_deck {name cfg} {
    variable fref
    set period [expr {1.0 / $fref}]
    set high [expr {$period / 2 - 30e-12}]
    set vlock [dict get $cfg vlock]
    set stop [expr {[dict get $cfg tref0] + ([dict get $cfg cycles] + 0.5) * $period}]
    set text "[bench::head "closed loop, ten cycles on transistors" {vco mmd}]

Vdd vdd 0 {vdd}

* reference: 50 ohm source, 30 ps edges
[loop::reference [dict get $cfg tref0]]
Rref ref_src ref_in 50
Cpad ref_in 0 200f

Xrefbuf ref_in ref_sq clk_ref vdd 0 refbuf
Xdtc ref_sq ref_d d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 dtc
Xpfd ref_d div_clk pfd_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vc i0 i1 i2 i3 nbias vdd 0 cp
Xsense ref_d div_clk early s0 s1 s2 s3 s4 vdd 0 sense_ff
Xlpf vc c1top 0 lpf
Xpreset preset_en vc c1top vdd 0 preset
Xbias nbias vdd 0 cgm_bias
Xvco vc ring_en b0 b1 b2 b3 t0 t1 t2 nbias clk_div clk_out vdd_ring vdd 0 vco
Xmmd clk_div p0 p1 p2 p3 mmd_out vdd 0 mmd
Xretime clk_div mmd_out div_clk vdd 0 retime_ff
Xout clk_out tx_clk vdd 0 outbuf
Cser tx_clk 0 10f
Cw_vc vc 0 {cwire}
Cw_ref ref_d 0 {cwire}
Cw_div div_clk 0 {cwire}
Cw_mmd mmd_out 0 {cwire}
Cw_clk clk_div 0 {cwire}

* control bits from the logic
[loop::bits {preset_en} 0]
[loop::bits {ring_en} 1]
[loop::bits {i0 i1 i2 i3} [dict get $cfg icp]]
[loop::bits {s0 s1 s2 s3 s4} 0]
[loop::bits {b0 b1 b2 b3} [dict get $cfg band]]
[loop::bits {t0 t1 t2} [dict get $cfg trim]]
* cp_en from the sequencer: the pump is let in just before the first judged edge
Ven en_src 0 pulse(0 {vdd} [dict get $cfg enable_at] 20p 20p 1 2)
Ren en_src pfd_en 1k

* modulator and dtc code path through d_cosim, clocked by div_clk
adiv_adc \[div_clk\] \[div_dig\] div_adc
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adsm \[div_dig\] \[q0 q1 q2 q3 c0 c1 c2 c3 c4 c5 c6 c7\] dsm_model
.model dsm_model d_cosim(simulation=\"[dict get $cfg cosim]\" delay=40e-12)
adsm_dac \[q0 q1 q2 q3 c0 c1 c2 c3 c4 c5 c6 c7\] \[p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7\] dsm_dac
.model dsm_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)

.ic v(vc)=$vlock v(c1top)=$vlock v(vdd_ring)=$vlock
.options method=trap reltol=1e-4 rshunt=1e10 chgtol=1e-17 trtol=3
.save v(ref_d) v(div_clk) v(clk_div) v(vc) v(c1top) v(up) v(dn) v(p0) v(p1) v(p2) v(p3)
.tran 0.5p $stop 0 1p uic
.control
set num_threads=1
set wr_singlescale
run
wrdata $name.dat v(ref_d) v(div_clk) v(clk_div) v(vc) v(c1top) v(up) v(dn) v(p0) v(p1) v(p2) v(p3)
quit
.endc
.end
"
    return $text
}

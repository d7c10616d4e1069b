# closed-loop runs: the settling run and the ten-cycle run

namespace eval loop {
    variable fref 250e6
    # blocks that the settling run holds; each is "cell" (transistors) or "behav"
    variable blocks {refbuf dtc pfd cp sense_ff preset cgm_bias vreg}
    variable ports {
        refbuf {ref_in ref_sq clk_ref vdd 0}
        dtc {ref_sq ref_d d0 d1 d2 d3 d4 d5 d6 d7 vdd 0}
        pfd {ref_d div_a pfd_en up upb dn dnb vdd 0}
        cp {up upb dn dnb vc i0 i1 i2 i3 nbias vdd 0}
        sense_ff {ref_d div_a early s0 s1 s2 s3 s4 vdd 0}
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
Vref ref_src 0 pulse(0 {vdd} [dict get $cfg tref0] 30p 30p $high $period)
Rref ref_src ref_in 50

* analog blocks
[loop::instances $models]
R1 vc c1top {500*rscale}
C1 c1top 0 {400e-12*cscale}
C2 vc 0 {16e-12*cscale}
Cw_vc vc 0 {cwire}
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

.ic v(vc)=$vmid v(c1top)=$vmid v(vdd_ring)=$vmid
.options method=trap reltol=1e-4
.save v(ref_d) v(div_a) v(vc) v(c1top) v(vdd_ring) v(early)
.tran 1p [dict get $cfg tstop] 0 [dict get $cfg tmax] uic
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

proc loop::analyse {folder name n cycles} {
    variable fref
    set script [bench::path benches loop_measure.py]
    set out [exec python3 $script $folder/$name.dat $folder/$name.vcd $n $fref $cycles 2>@1]
    return $out
}

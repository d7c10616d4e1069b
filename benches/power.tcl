source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib preset.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

bench::corner

# every block at 6.0 GHz: integer channel 24, dtc at its bias code, pump off and the
# preset released, ring in the band the search picks for 6 GHz at mid-window
set ratio 24
set trim 4
set presets [loop::presets [list $ratio 0] $trim]
dict with presets {}
lassign [loop::lock_voltage $tuning $target] vc
set load [loop::load_at $tuning $vc]

set settle 4e-9
set window 20e-9
set cfg [dict create band $band trim $trim icp 7 vlock $vc cosim [list $ratio 16] \
    start [loop::static_ic $vc $load $band $trim] tref0 1e-9 enable_at {} stop [expr {$settle + $window}] \
    extra ".meas tran ivdd avg i(vdd) from=$settle to=[expr {$settle + $window}]
.meas tran fout trig v(xana.clk_div) val={vdd/2} rise=5 targ v(xana.clk_div) val={vdd/2} rise=45"]
set log [bench::run [bench::deck power [loop::ten_deck power $cfg]]]
set figures [bench::figures $log {ivdd fout}]

# the reference replica's own share, on a supply of its own: driven by the divider's
# retiming flop at the reference rate and loaded by the pfd and sense flop, as in the macro
set period [expr {1.0 / $loop::fref}]
set log [bench::run [bench::deck power_replica [join [list \
    [bench::head "reference replica supply current" ref_replica] \
    "Vdd vdd 0 {vdd}" "Vrep vrep 0 {vdd}" \
    "Vclk clk_src 0 PULSE(0 {vdd} 100p 15p 15p [expr {$period / 4 - 15e-12}] [expr {$period / 2}])" "Rclk clk_src clk 50" \
    "Vd d_src 0 PULSE(0 {vdd} [expr {100e-12 + $period / 8}] 15p 15p [expr {$period / 2 - 15e-12}] $period)" "Rd d_src d 50" \
    "Xff clk d div vdd 0 retime_ff" \
    "Xrep div out vrep 0 ref_replica" \
    "Xpfd 0 out en up upb dn dnb vdd 0 pfd" "Ven en 0 0" \
    "Xsense 0 out early s0 s1 s2 s3 s4 vdd 0 sense_ff" \
    "Vs s0 0 0" "Rs1 s1 s0 1" "Rs2 s2 s0 1" "Rs3 s3 s0 1" "Rs4 s4 s0 1" \
    ".option method=trap rshunt=1e10 chgtol=1e-16" \
    ".tran 1p [expr {100e-12 + 5 * $period}] 0 4p uic" \
    ".meas tran irep avg i(vrep) from=[expr {100e-12 + $period}] to=[expr {100e-12 + 5 * $period}]" \
    ".end"] \n]]]
set replica [bench::figures $log irep]

bench::say band $band
bench::say vc_v $vc
bench::say fout_ghz [expr {40.0 / [dict get $figures fout] / 1e9}]
bench::say total_mw [expr {-[dict get $figures ivdd] * [bench::get vdd] * 1e3}]
bench::say replica_uw [expr {-[dict get $replica irep] * [bench::get vdd] * 1e6}]
bench::say cpu_s [bench::cpu_seconds]

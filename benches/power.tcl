source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib preset.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

bench::corner
bench::give_way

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
set log [loop::run_macro [bench::deck power [loop::ten_deck power $cfg]]]
set figures [bench::figures $log {ivdd fout}]

bench::say band $band
bench::say vc_v $vc
bench::say fout_ghz [expr {40.0 / [dict get $figures fout] / 1e9}]
bench::say total_mw [expr {-[dict get $figures ivdd] * [bench::get vdd] * 1e3}]
bench::say cpu_s [bench::cpu_seconds]

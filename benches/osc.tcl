source [file join [file dirname [info script]] lib osc.tcl]

bench::corner

lassign [cp::window] pump_lo pump_hi
lassign [osc::window $pump_lo $pump_hi] lo hi
set result [osc::sweep $lo $hi]

set bands [dict get $result bands]
set frequencies [concat {*}$bands]
set overlap [osc::overlap $bands]

bench::say fmin_ghz [expr {[tcl::mathfunc::min {*}$frequencies] / 1e9}]
bench::say fmax_ghz [expr {[tcl::mathfunc::max {*}$frequencies] / 1e9}]
bench::say overlap_pct $overlap
bench::say kv_ghz_per_v [expr {[dict get $result kv_hz_per_v] / 1e9}]
bench::say kv_band [dict get $result kv_band] %d
bench::say window_lo_v $lo
bench::say window_hi_v $hi
bench::say pump_lo_v $pump_lo
bench::say pump_hi_v $pump_hi
bench::say duty_worst_pct [expr {100 * [dict get $result duty_worst]}]
if {[dict get $result supply_6g] ne ""} {
    bench::say iring_ma [expr {1e3 * [dict get $result supply_6g]}]
}
bench::say cpu_s [bench::cpu_seconds]

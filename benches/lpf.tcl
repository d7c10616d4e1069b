source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib lpf.tcl]

bench::corner
bench::give_way
if {[info exists ::env(BENCH_WORKERS)]} { set bench::workers $::env(BENCH_WORKERS) }

# both ends and the middle of the pump's output window at code 7
lassign [cp::window] low high
set levels [list $low [expr {($low + $high) / 2.0}] $high]
set result [lpf::measure $levels]

set shares [dict get $result shares]
bench::say gear_r_share_min [tcl::mathfunc::min {*}$shares]
bench::say gear_r_share_max [tcl::mathfunc::max {*}$shares]
bench::say gear_r_share_mid [lindex $shares 1]
bench::say gear_leak_na [dict get $result leak_na]
bench::say gear_step_uv [dict get $result step_uv]
bench::say window_lo_v $low
bench::say window_hi_v $high
bench::say cpu_s [bench::cpu_seconds]

source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib dtc.tcl]
source [file join [file dirname [info script]] lib preset.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

# the whole loop on transistors from preset codes, as the settling run starts, for as
# many reference cycles as asked (LOCK_FULL_CYCLES, default 375, 1.5 us); it records
# what a step of the whole loop costs
bench::corner
set cycles [expr {[info exists ::env(LOCK_FULL_CYCLES)] ? $::env(LOCK_FULL_CYCLES) : 375}]
set channel {20 256}
set trim 4
set presets [loop::presets $channel $trim]
dict with presets {}
lassign [loop::dtc_fit] lsb dtc_base
set gain [expr {int(round(4.0 / ($target * $lsb)))}]
set images [file join [bench::get dir] logic]
file mkdir $images
set dsm [loop::image $images dsm_cosim {*}$channel $gain]
set load [loop::load_at $tuning $vmid]

set release 1e-9
set stop [expr {$release + $cycles / $loop::fref}]
set cfg [dict create band $band trim $trim icp 7 vlock $vmid cosim $dsm \
    start [loop::static_ic $vmid $load $band $trim] tref0 [expr {$release + 2e-9}] \
    release $release enable_at $release stop $stop]
set start [clock milliseconds]
set cpu0 [bench::cpu_seconds]
bench::run [bench::deck lock_full [loop::ten_deck lock_full $cfg]]
set cpu [expr {[bench::cpu_seconds] - $cpu0}]
bench::say simulated_ns [expr {($stop) * 1e9}]
bench::say run_cpu_s $cpu
bench::say cpu_ms_per_ps [expr {$cpu * 1e3 / ($stop * 1e12)}]
bench::say hours_for_1p5us [expr {$cpu / ($stop / 1.5e-6) / 3600.0}]
bench::say cpu_s [bench::cpu_seconds]

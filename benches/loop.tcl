source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib lpf.tcl]
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib dtc.tcl]
source [file join [file dirname [info script]] lib div.tcl]
source [file join [file dirname [info script]] lib preset.tcl]
source [file join [file dirname [info script]] lib cosim.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

bench::corner


# channels: the settling run's, with its first spur inside the loop, the ten-cycle run's,
# whose ratio alternates every cycle, and the step run's integer channel
set settle_channel {20 256}
set ten_channel {20 32768}
set step_nint 20
set step_lsbs 16
set step_before 60
set step_cycles 100
set trim 4
set icp 7

# blocks held behavioural for a swap study; the bench as signed off has none
set behav [expr {[info exists ::env(LOOP_BEHAV)] ? $::env(LOOP_BEHAV) : ""}]
set models {}
foreach block $loop::blocks {
    dict set models $block [expr {$block in $behav ? "behav" : "cell"}]
}
if {[llength $behav]} { puts "behavioural blocks: $behav" }

# presets as loop::presets makes them. The dtc slope over its used codes and the divider
# delay run beside the band search and the fit, whose runs come one at a time
set bench_start [clock milliseconds]
set n [loop::ratio {*}$settle_channel]
set target [expr {$n * $loop::fref}]
set vmid [loop::preset_value]
set dtc_task [loop::spawn loop::dtc_fit]
set delay_task [loop::spawn [list div::delay $target]]
set band [loop::band_search $trim $vmid $target]
set tuning [loop::fit $band $trim $vmid]
lassign [loop::collect $dtc_task] lsb dtc_base
set delay [loop::collect $delay_task]
lassign [loop::lock_voltage $tuning $target] vlock
set n_ten [loop::ratio {*}$ten_channel]
lassign [loop::lock_voltage $tuning [expr {$n_ten * $loop::fref}]] vlock_ten

# loop parameters: gain in quarter lsb per oscillator period, pump current and
# oscillator gain at the lock point
set gain [expr {int(round(4.0 / ($target * $lsb)))}]
set gain_ten [expr {int(round(4.0 / ($n_ten * $loop::fref * $lsb)))}]
lassign [lindex [cp::currents $icp [list $vlock]] 0] iup idn
set icp_a [expr {($iup + $idn) / 2 * 1e-6}]
set fit_vc [lmap row $tuning {lindex $row 0}]
set fit_f [lmap row $tuning {lindex $row 2}]
set kv [loop::slope $fit_vc $fit_f $vlock]
set r [expr {500 * [bench::get rscale]}]
set c1 [expr {400e-12 * [bench::get cscale]}]
set c2 [expr {16e-12 * [bench::get cscale]}]

# logic images, built beside the pump, filter and regulator runs below
set images [file join [bench::get dir] logic]
file mkdir $images
set registers [dict create band $band trim $trim icp $icp skew 0]
set ten_image [loop::spawn [list cosim::image $images [dict merge $registers [dict create \
    nint [lindex $ten_channel 0] nfrac [lindex $ten_channel 1] gain $gain_ten]]]]
set settle_image [loop::spawn [list cosim::image $images [dict merge $registers [dict create \
    nint [lindex $settle_channel 0] nfrac [lindex $settle_channel 1] gain $gain gear_close 1]]]]
# the step run has no gear, and leaves rgear out: with it in, gear low, the step run at
# typical ended on a time step too small 32 cycles after the step
set step_cfg [loop::step_config [dict remove $models rgear] $tuning $delay $dtc_base $step_nint $step_lsbs \
    $step_before $step_cycles [dict merge $registers [dict create gain $gain]]]
set step_image [loop::spawn [list cosim::image $images [dict get $step_cfg logic_settings]]]

# the settling run's close in the fast-lock gear: pump at the gear code, R with rgear beside it
set gear_code [expr {min(3 * $icp + 2, 15)}]
lassign [lindex [cp::currents $gear_code [list $vlock]] 0] iup_gear idn_gear
set gear_icp_a [expr {($iup_gear + $idn_gear) / 2 * 1e-6}]
set gear_share [lpf::gear_share $vlock]

bench::say preset_v $vmid
bench::say band $band
bench::say vlock_v $vlock
bench::say kv_ghz_per_v [expr {$kv / 1e9}]
bench::say icp_ua [expr {$icp_a * 1e6}]
bench::say dtc_lsb_ps [expr {$lsb * 1e12}]
bench::say dtc_gain $gain
bench::say div_delay_ps [expr {$delay * 1e12}]
bench::say gear_icp_ua [expr {$gear_icp_a * 1e6}]
bench::say gear_r_share $gear_share

# the settling run's longest length from the model's predicted settling in the gear at this
# corner: until its error stays within half the lock residual, then the 64 judged cycles.
# The run itself stops earlier where its own judged window is met first.
set predicted [loop::predicted_settle $fit_vc $fit_f $vmid $n $icp_a $r $c1 $c2 $lsb $delay \
    $gear_icp_a $gear_share]
bench::say predicted_settle_ns [expr {$predicted * 1e9}]

set settle_cfg [loop::settle_config $models $tuning $vmid [loop::collect $settle_image] $delay $dtc_base \
    [lindex $settle_channel 0] $predicted]
bench::say settle_limit_ns [expr {[dict get $settle_cfg tstop] * 1e9}]
dict set step_cfg logic [loop::collect $step_image]

# two workers. A long settling run has one to itself, and the lock search, the ten-cycle
# run and the step run go on the other, the step run on whichever is free first. A short
# one follows the lock search on the first worker, and the step run comes ahead of the
# ten-cycle run on the second, which keeps the two workers' loads closer.
set start [clock milliseconds]
set settle_deck [bench::deck settle [loop::settling_deck settle $settle_cfg]]
set step_deck [bench::deck step [loop::settling_deck step $step_cfg]]
set settle_alone [expr {[dict get $settle_cfg tstop] >= $loop::settle_alone}]
if {$settle_alone} {
    set chain [loop::start_chain [list $settle_deck $step_deck]]
} else {
    set step_chain [loop::start_chain [list $step_deck]]
}
bench::say settle_alone $settle_alone
bench::say presets_wall_s [expr {($start - $bench_start) / 1000.0}]
set logic [loop::collect $ten_image]

# ten cycles from lock on the transistor ring under the whole logic, the reference 20 ps
# early at the first judged edge
set cycles 10
set ten_cfg [dict create nint [lindex $ten_channel 0] band $band trim $trim icp $icp logic $logic \
    tref0 [expr {[dict get $settle_cfg tref0] - 1e-9}] enable_at {} stop 10e-9]
lassign [loop::transistor_lock $ten_cfg $tuning $vlock_ten [expr {$n_ten * $loop::fref}] $kv] ten_cfg align_folder
bench::say ten_vlock_v [dict get $ten_cfg vlock]
bench::say ten_vlock_shift_mv [expr {([dict get $ten_cfg vlock] - $vlock_ten) * 1e3}]
bench::say ten_ring_error_ppm [dict get $ten_cfg ring_ppm]
bench::say lock_search_runs [dict get $ten_cfg search_runs]
bench::say lock_search_wall_s [expr {([clock milliseconds] - $start) / 1000.0}]
set ten_cfg [loop::align $ten_cfg $align_folder -20e-12 $cycles $lsb $dtc_base]
set ten_deck [bench::deck ten [loop::ten_deck ten $ten_cfg]]
if {!$settle_alone} {
    set chain [loop::start_chain [list $settle_deck]]
    loop::wait_chain $step_chain
}
loop::run_macro $ten_deck
bench::say ten_wall_s [expr {[file mtime [file join [file dirname $ten_deck] ten.dat]] - $start / 1000.0}]
set ten [loop::ten_figures [file dirname $ten_deck] $ten_cfg $cycles]
dict for {name value} $ten { bench::say $name $value }

if {!$settle_alone} {
    bench::say step_after_settle 0
} elseif {[loop::claim $step_deck]} {
    loop::wait_chain [loop::start_chain [list $step_deck]]
    bench::say step_after_settle 0
} else {
    bench::say step_after_settle 1
}
lassign [loop::wait_chain $chain] settle_log
set settle_folder [file dirname $settle_deck]
bench::say settle_wall_s [expr {[file mtime [file join $settle_folder settle.dat]] - $start / 1000.0}]
bench::say step_wall_s [expr {[file mtime [file join [file dirname $step_deck] step.dat]] - $start / 1000.0}]
lassign [loop::settle_stop $settle_log $settle_cfg] stop_cycle stop_time
if {$stop_cycle ne ""} { bench::say settle_stop_cycle $stop_cycle }
bench::say settle_run_ns [expr {$stop_time * 1e9}]
set settle [loop::settle_figures $settle_folder $n [lindex $settle_channel 0]]
dict for {name value} $settle { bench::say $name $value }

set kv_step [loop::slope $fit_vc $fit_f [dict get $step_cfg vlock]]
set step [loop::step_figures [file dirname $step_deck] $step_cfg $kv_step $icp_a $r $c1 $c2 $step_nint $lsb \
    $delay $step_lsbs $step_cycles]
dict for {name value} $step { bench::say $name $value }

set locked [expr {[dict get $settle settle_locked] && [dict get $ten ten_pass]}]
bench::say locked $locked
bench::say residual_ps [dict get $settle settle_residual_ps]
puts "figures: locked from the settling and ten-cycle runs; residual_ps from the settling run;\
step_mismatch_pct from the step run and the model"
bench::say cpu_s [bench::cpu_seconds]

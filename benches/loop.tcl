source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib dtc.tcl]
source [file join [file dirname [info script]] lib div.tcl]
source [file join [file dirname [info script]] lib preset.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

bench::corner


# channels: the settling run's, with its first spur inside the loop, and the ten-cycle
# run's, whose ratio alternates every cycle
set settle_channel {20 256}
set ten_channel {20 32768}
set trim 4
set icp 7

# blocks held behavioural for a swap study; the bench as signed off has none
set behav [expr {[info exists ::env(LOOP_BEHAV)] ? $::env(LOOP_BEHAV) : ""}]
set models {}
foreach block $loop::blocks {
    dict set models $block [expr {$block in $behav ? "behav" : "cell"}]
}
if {[llength $behav]} { puts "behavioural blocks: $behav" }

# presets, and the behavioural ring fitted to the oscillator in the chosen band
set presets [loop::presets $settle_channel $trim]
dict with presets {}
lassign [loop::lock_voltage $tuning $target] vlock
set n_ten [loop::ratio {*}$ten_channel]
lassign [loop::lock_voltage $tuning [expr {$n_ten * $loop::fref}]] vlock_ten

# dtc gain in quarter lsb per oscillator period, from the dtc slope over its used codes
lassign [loop::dtc_fit] lsb dtc_base
set gain [expr {int(round(4.0 / ($target * $lsb)))}]
set gain_ten [expr {int(round(4.0 / ($n_ten * $loop::fref * $lsb)))}]
set delay [div::delay $target]

bench::say preset_v $vmid
bench::say band $band
bench::say vlock_v $vlock
bench::say dtc_lsb_ps [expr {$lsb * 1e12}]
bench::say dtc_gain $gain
bench::say div_delay_ps [expr {$delay * 1e12}]

# settling run and the ten-cycle run's alignment pass, side by side
set images [file join [bench::get dir] logic]
file mkdir $images
set settle_dsm [loop::image $images dsm_cosim {*}$settle_channel $gain]
set dsm [loop::image $images dsm_cosim {*}$ten_channel $gain_ten]
set settle_cfg [loop::settle_config $models $tuning $vmid $settle_dsm $delay $dtc_base [lindex $settle_channel 0]]
set start_nodes [loop::static_ic $vlock_ten [loop::load_at $tuning $vlock_ten] $band $trim]
set ten_cfg [dict create nint [lindex $ten_channel 0] band $band trim $trim icp $icp vlock $vlock_ten cosim $dsm \
    start $start_nodes tref0 [expr {[dict get $settle_cfg tref0] - 1e-9}] enable_at {} stop 10e-9]

# the settling run goes alongside the alignment run and the ten-cycle run after it
set start [clock milliseconds]
set settle_deck [bench::deck settle [loop::settling_deck settle $settle_cfg]]
set align_deck [bench::deck align [loop::ten_deck align $ten_cfg]]
set settle_run [bench::start $settle_deck]
bench::run $align_deck

# ten cycles from lock, the reference 20 ps early at the first judged edge
set cycles 10
set ten_cfg [loop::align $ten_cfg [file dirname $align_deck] -20e-12 $cycles $lsb $dtc_base]
set ten_deck [bench::deck ten [loop::ten_deck ten $ten_cfg]]
bench::run $ten_deck
set ten [loop::ten_figures [file dirname $ten_deck] $ten_cfg $cycles]
dict for {name value} $ten { bench::say $name $value }

bench::wait $settle_run
bench::say settle_wall_s [expr {([clock milliseconds] - $start) / 1000.0}]
set settle [loop::settle_figures [file dirname $settle_deck] $n [lindex $settle_channel 0]]
dict for {name value} $settle { bench::say $name $value }

set locked [expr {[dict get $settle settle_locked] && [dict get $ten ten_pass]}]
bench::say locked $locked
bench::say residual_ps [dict get $settle settle_residual_ps]
puts "figures: locked from the settling and ten-cycle runs; residual_ps from the settling run"
bench::say cpu_s [bench::cpu_seconds]

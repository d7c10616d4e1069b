source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

bench::corner
set folder [file join [bench::get dir] settle]

set models {}
set behav [expr {[info exists ::env(LOOP_BEHAV)] ? $::env(LOOP_BEHAV) : ""}]
foreach block $loop::blocks {
    dict set models $block [expr {$block in $behav ? "behav" : "cell"}]
}

set vmid 0.425
set nint 20
set nfrac 256
set n [expr {$nint + $nfrac / 65536.0}]
set f0 5.0e9
set kv 25e9
set osc_v {0.2 0.3 0.4 0.5 0.6 0.7}
set osc_f [lmap v $osc_v {expr {max(0.5e9, $f0 + $kv * ($v - $vmid))}}]
set load_v {0 0.2 0.425 0.7}
set load_i {0 1e-3 4e-3 8e-3}

# first div edge: nint ring edges after start; reference 100 ps early at the pfd
set tdiv [expr {($nint - 0.5) / $f0 + 15e-12 + 10e-12}]
set tref0 [expr {$tdiv - 100e-12 - 40e-12 - 16 * 1.25e-12 - 12e-12 - 15e-12}]

set gain [expr {int(round(4 * (1.0 / $f0) / 1.25e-12))}]
set images [file join [bench::get dir] logic]
file mkdir $images
set image [loop::image $images behav_div $nint $nfrac $gain]
set cfg [dict create models $models icp 7 vmid $vmid tref0 $tref0 tstop 2.5e-6 tmax 200e-12 \
    osc_v $osc_v osc_f $osc_f load_v $load_v load_i $load_i divider [loop::behav_divider $image]]
set deck [bench::deck settle [loop::settling_deck settle $cfg]]
set start [clock milliseconds]
set log [bench::run $deck]
lassign [loop::reversals $log] count worst
bench::say cosim_reversals $count
bench::say cosim_reversal_max_ps [expr {$worst * 1e12}]
puts [loop::analyse [file dirname $deck] settle $n 64]
bench::say settle_wall_s [expr {([clock milliseconds] - $start) / 1000.0}]
bench::say cpu_s [bench::cpu_seconds]

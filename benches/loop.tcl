source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib loop.tcl]

bench::corner
set folder [file join [bench::get dir] settle]

set models {}
foreach block $loop::blocks { dict set models $block behav }

set vmid 0.425
set n 20
set f0 5.0e9
set kv 25e9
set osc_v {0.2 0.3 0.4 0.5 0.6 0.7}
set osc_f [lmap v $osc_v {expr {max(0.5e9, $f0 + $kv * ($v - $vmid))}}]
set load_v {0 0.2 0.425 0.7}
set load_i {0 1e-3 4e-3 8e-3}

# first div edge: n ring periods after start; reference 100 ps early, less the dtc delay
set tdiv [expr {$n / $f0}]
set tref0 [expr {$tdiv - 100e-12 - 40e-12 - 16 * 1.25e-12 - 12e-12 - 15e-12 - 4e-9}]
while {$tref0 < 0} { set tref0 [expr {$tref0 + 4e-9}] }

set cfg [dict create models $models icp 7 vmid $vmid tref0 $tref0 tstop 2.5e-6 tmax 20e-12 \
    osc_v $osc_v osc_f $osc_f load_v $load_v load_i $load_i divider [loop::fdiv $n 16]]
set deck [bench::deck settle [loop::settling_deck settle $cfg]]
set start [clock milliseconds]
bench::run $deck
puts [loop::analyse [file dirname $deck] settle $n 64]
bench::say settle_wall_s [expr {([clock milliseconds] - $start) / 1000.0}]
bench::say cpu_s [bench::cpu_seconds]

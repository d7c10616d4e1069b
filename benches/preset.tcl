source [file join [file dirname [info script]] lib preset.tcl]

bench::corner
bench::give_way
if {[info exists ::env(BENCH_WORKERS)]} { set bench::workers $::env(BENCH_WORKERS) }

set window [preset::window]
lassign $window low high
set result [preset::settle $window]
dict for {name value} $result {
    bench::say $name $value
}
bench::say window_lo_v $low
bench::say window_hi_v $high
bench::say preset_offset [preset::offset [dict get $result vmid_v] $low $high]
bench::say cpu_s [bench::cpu_seconds]

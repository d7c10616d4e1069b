source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib pushing.tcl]

bench::corner

set push [pushing::measure]
dict for {block value} $push {
    bench::say push_${block}_ps_per_mv [expr {$value * 1e12 / 1e3}]
}
# the detector's two inputs at the bias code, and the slope that the mean code adds
set reference [expr {[dict get $push refbuf] + [dict get $push dtc]}]
set feedback [expr {[dict get $push mmd] + [dict get $push retime_ff] + [dict get $push ref_replica]}]
bench::say push_reference_ps_per_mv [expr {$reference * 1e9}]
bench::say push_feedback_ps_per_mv [expr {$feedback * 1e9}]
bench::say push_difference_ps_per_mv [expr {($reference - $feedback) * 1e9}]
bench::say cpu_s [bench::cpu_seconds]

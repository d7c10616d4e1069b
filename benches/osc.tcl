source [file join [file dirname [info script]] lib osc.tcl]

bench::corner

# Ceilings of this bench's own runs, coarser than the shared ones that the model, loop
# and div benches keep. Each was set from runs of the same deck at both ceilings
# (Design failures, Oscillator bench time).
set osc::steps 140
set osc::pilot_step 1.5e-12
set osc::duty_steps 100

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
if {[dict get $result supply_6g] ne ""} {
    bench::say iring_ma [expr {1e3 * [dict get $result supply_6g]}]
}

# band steps at each window end, from band 0 to 15; binary band search needs every
# band slower than the one below it, so the least step of both ends must stay above zero
set every {}
foreach end {0 1} name {step_lo_pct step_hi_pct} {
    set steps {}
    foreach a [lrange $bands 0 end-1] b [lrange $bands 1 end] {
        lappend steps [expr {100.0 * (double([lindex $a $end]) / [lindex $b $end] - 1)}]
    }
    bench::say $name [tcl::mathfunc::max {*}$steps]
    lappend every {*}$steps
}
bench::say step_least_pct [tcl::mathfunc::min {*}$every]
bench::say span_lo [expr {double([lindex $bands 0 0]) / [lindex $bands 15 0]}]
bench::say span_hi [expr {double([lindex $bands 0 1]) / [lindex $bands 15 1]}]

# landing of band search, with vc held at the preset
set table [file join [bench::get dir] tuning.csv]
osc::write_table [osc::table $lo $hi $result] $table
set preset [osc::preset_value]
set middle [expr {($lo + $hi) / 2.0}]
set half [expr {($hi - $lo) / 2.0}]
bench::say preset_v $preset
bench::say preset_offset [expr {($preset - $middle) / $half}]
set landing [osc::landing $table $lo $hi $preset]
dict for {name value} $landing {
    bench::say $name $value
}

# duty cycle at the serializer input
set locks {}
foreach target $osc::targets {
    set tag [string map {. p} [format %.1f [expr {$target / 1e9}]]]
    lappend locks $target [dict get $landing band_${tag}g] [dict get $landing vlock_${tag}g_v]
}
set duties [osc::duty $lo $hi $locks]
foreach row $duties {
    lassign $row target trim frequency duty
    bench::say [format "duty_%s_t%d_pct" [string map {. p} [format %.1f [expr {$target / 1e9}]]] $trim] [expr {100 * $duty}]
}
puts "note: duty cycle at the serializer input at the lock points of [join [lmap target $osc::targets {format %.1f [expr {$target / 1e9}]}] {, }] GHz, trim codes [join $osc::duty_trims {, }] only"
bench::say duty_error_pct [osc::duty_error $duties]

bench::say cpu_s [bench::cpu_seconds]

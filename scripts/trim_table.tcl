source [file join [file dirname [info script]] .. benches lib trim.tcl]

bench::corner
set bands [expr {[info exists ::env(TRIM_BANDS)] && $::env(TRIM_BANDS) ne "" ? $::env(TRIM_BANDS) : [lsearch -all [lrepeat 16 x] x]}]
foreach band $bands {
    if {![string is integer -strict $band] || $band < 0 || $band > 15} { error "no band $band" }
}

# band search leaves vc in the middle of the window, where the codes are compared
lassign [cp::window] pump_lo pump_hi
lassign [osc::window $pump_lo $pump_hi] lo hi
set vc [format %.4f [expr {($lo + $hi) / 2.0}]]
bench::say window_lo_v $lo
bench::say window_hi_v $hi

set points [lmap band $bands {list $band 4 $vc}]
set configs [dict create]
foreach band $bands figures [osc::measure $points] {
    dict set configs $band [dict create vc $vc vring [dict get $figures vring_v] \
        freq [dict get $figures freq_hz] supply [dict get $figures supply_a]]
}

# node c0 by DC shift at codes 0, 4 and 7, then at the two codes around zero
set scan [trim::scan $configs]
dict for {band entry} $scan {
    puts [trim::line $band [dict get $entry c0]]
    dict for {code c0} [dict get $entry c0] {
        bench::say [format band%02d_code%d_c0_dc $band $code] $c0
    }
}
set table [trim::summary $scan [file join [bench::get dir] trim_bands.json]]
set missing 0
set worst 0
dict for {band figures} $table {
    bench::say [format band%02d_trim $band] [dict get $figures code] %d
    bench::say [format band%02d_crossing $band] [dict get $figures crossing] %d
    if {[dict get $figures step] ne "none" && [dict get $figures fallback_c0] != 0} {
        bench::say [format band%02d_step_over_fallback $band] \
            [expr {[dict get $figures step] / abs([dict get $figures fallback_c0])}]
    }
    if {![dict get $figures crossing]} { incr missing }
    set worst [expr {max($worst, abs([dict get $figures c0]))}]
}
bench::say no_crossing $missing %d
bench::say least_c0_worst $worst

# the register defaults change only at typical, and only when every band has been derived
set codes [lmap band [lsort -integer [dict keys $table]] {dict get $table $band code}]
puts "codes = [join $codes]"
if {[bench::get corner] eq "tt_0p70v_25c" && [llength $bands] == 16} {
    exec tclsh [bench::path scripts write_trim_table.tcl] -note "codes from make trim-table at tt_0p70v_25c" {*}$codes
    bench::say table_written 1 %d
} else {
    bench::say table_written 0 %d
}
bench::say cpu_s [bench::cpu_seconds]

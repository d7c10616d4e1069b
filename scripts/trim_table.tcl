source [file join [file dirname [info script]] .. benches lib isf.tcl]

bench::corner
if {[bench::get corner] ne "tt_0p70v_25c"} {
    error "the trim table is derived at the typical corner, not at [bench::get corner]"
}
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
set configs {}
foreach band $bands figures [osc::measure $points] {
    for {set code 0} {$code < 8} {incr code} {
        lappend configs [dict create band $band trim $code vc $vc vring [dict get $figures vring_v] \
            freq [dict get $figures freq_hz] supply [dict get $figures supply_a]]
    }
}

# node c0 by DC shift, drivers' c0 by threshold steps, their flicker from .noise; no kicks
set records [dict create]
foreach result [isf::measure $configs 0] {
    set band [dict get $result band]
    set code [dict get $result trim]
    set entry [dict get $result entry]
    if {![regexp {"c0_dc": ([-0-9.eE+]+)} $entry -> c0]} { error "no c0_dc for band $band code $code" }
    dict set records $band $code "{\"c0_dc\": $c0, \"devices\": [isf::noise_entries $result]}"
    bench::say [format band%02d_code%d_c0_dc $band $code] $c0
}

set file [file join [bench::get dir] trim_bands.json]
isf::write $file "{[join [lmap band [dict keys $records] {
    set codes [dict get $records $band]
    string cat "\"$band\": {" [join [lmap code [dict keys $codes] {string cat "\"$code\": " [dict get $codes $code]}] {, }] "}"
}] {, }]}"
set output [isf::python trim $file]
set table [dict create]
foreach line [split $output \n] {
    if {![regexp {^band (\d+) code (\d) least_c0_code (\d) c0_dc (\S+) fallback_c0_dc (\S+) upconversion_ratio (\S+)$} \
        $line -> band code least c0 fallback ratio]} continue
    dict set table $band $code
    bench::say [format band%02d_trim $band] $code %d
    bench::say [format band%02d_least_c0_code $band] $least %d
    bench::say [format band%02d_upconversion_ratio $band] $ratio
}
if {[dict size $table] != [llength $bands]} { error "trim codes for [dict size $table] of [llength $bands] bands:\n$output" }

# the register defaults change only when every band has been derived
if {[llength $bands] == 16} {
    set codes [lmap band [lsort -integer [dict keys $table]] {dict get $table $band}]
    set writer [bench::path scripts write_trim_table.tcl]
    if {[file exists $writer]} {
        exec tclsh $writer -note "codes from make trim-table at tt_0p70v_25c" {*}$codes
    } else {
        puts "codes = [join $codes]"
    }
    bench::say table_written [file exists $writer] %d
}
bench::say cpu_s [bench::cpu_seconds]

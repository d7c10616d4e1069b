source [file join [file dirname [info script]] lib isf.tcl]
source [file join [file dirname [info script]] lib cp.tcl]
source [file join [file dirname [info script]] lib dtc.tcl]
source [file join [file dirname [info script]] lib pool.tcl]
source [file join [file dirname [info script]] lib mismatch.tcl]

bench::corner
bench::give_way
set ::env(OPENBLAS_NUM_THREADS) 1
set seeds {1 2 3 4 5 6 7 8 9 10}
# Codes 0 to 66 are in use at 4 GHz (code bias 16 plus one period). The powers of two set
# the fit of bit weights and delay scale, and the others check it. Code 255 is left out:
# run after code 128 it lay 0.33 ps off the transfer that the model bench runs code by code.
set dtc_codes {0 1 2 4 8 16 32 64 128 23 41 50 66 97 170}
# a decision grid of 0.23 ps, a third of a skew step, saves two runs a chip
set cp::decision_levels 8

# The blocks that no draw reaches come from a typical model bench run committed as a
# case, since that bench takes about twenty minutes of CPU; the nominal chip of this bench
# must agree with it, or the bench fails. A study outside the sign-off, such as the one at
# doubled wire load, names its own model bench run in MISMATCH_BASELINE.
set base_file [bench::path tests cases params_tt_model.json]
if {[info exists ::env(MISMATCH_BASELINE)] && $::env(MISMATCH_BASELINE) ne ""} {
    set base_file [file normalize $::env(MISMATCH_BASELINE)]
}
if {![file exists $base_file]} { error "no typical parameter file $base_file" }
set base [bench::text $base_file]
if {![regexp {"corner":\s*"([^"]+)"} $base -> base_corner] || $base_corner ne [bench::get corner]} {
    error "$base_file holds no parameters of corner [bench::get corner]"
}
if {![regexp {"window_v":\s*\[\s*([^,\s]+)\s*,\s*([^\]\s]+)\s*\]} $base -> lo hi]} {
    error "$base_file has no control window"
}
if {![regexp {"run":\s*"([^"]+)"} $base -> base_run]} { error "$base_file does not name its run" }
puts "note: pump, DTC and sense flop drawn at sigma_vt [bench::get sigma_vt] V a device, seeds $seeds;\
 everything else from $base_run ([file tail $base_file])"
set mid [expr {($lo + $hi) / 2.0}]

# the nominal chip's sense flop first, since the drawn chips start their searches from it
mismatch::task nominal {} nominal_sense 3 mismatch::sense
mismatch::task nominal {} nominal_pump 1 mismatch::pump $mid
mismatch::task nominal {} nominal_dtc 0 mismatch::dtc $dtc_codes
proc drawn_sense {} { return [mismatch::sense [pool::join nominal_sense]] }
foreach seed $seeds {
    mismatch::task seed$seed $seed seed${seed}_sense 2 drawn_sense
    mismatch::task seed$seed $seed seed${seed}_pump 1 mismatch::pump $mid
    mismatch::task seed$seed $seed seed${seed}_dtc 0 mismatch::dtc $dtc_codes
}
pool::run

# each chip's blocks, for the model
set chips {}
foreach chip [concat nominal [lmap seed $seeds {set chip seed$seed}]] {
    lassign [pool::join ${chip}_pump] up dn
    set sense [pool::join ${chip}_sense]
    set fields [list "\"up_a\": [isf::json_list $up]" "\"dn_a\": [isf::json_list $dn]" \
        "\"dtc_codes\": \[[join $dtc_codes {, }]\]" "\"dtc_delay_s\": [isf::json_list [pool::join ${chip}_dtc]]"]
    foreach key {late_s early_s clock_step_s} {
        lappend fields "\"$key\": [isf::json [dict get $sense $key]]"
    }
    lappend chips "\"$chip\": {[join $fields {, }]}"
    set record($chip) [list $up $dn [pool::join ${chip}_dtc] $sense]
}

# a draw that reached no device would leave the chip nominal
lassign $record(nominal) up0 dn0 delays0 sense0
foreach seed $seeds {
    lassign $record(seed$seed) up dn delays sense
    set moved [list \
        [expr {[lindex $up 7] != [lindex $up0 7] && [lindex $dn 7] != [lindex $dn0 7]}] \
        [expr {$delays ne $delays0}] \
        [expr {[dict get $sense clock_step_s] != [dict get $sense0 clock_step_s]}]]
    if {0 in $moved} { error "seed $seed left the pump, DTC or sense flop at its nominal figures ($moved)" }
}
puts "note: every seed moved the pump currents, the DTC delays and the skew clock step"

set file [file join [bench::get dir] chips.json]
isf::write $file "{\n[join $chips ",\n"]\n}"
if {[catch {exec env PYTHONPATH=[bench::path] MODEL_WORKERS=$bench::workers python3 -m model.mismatch chips $base_file $file 2>@1} output]} {
    error "model: $output"
}
puts $output
bench::say cpu_s [bench::cpu_seconds]

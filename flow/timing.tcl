source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

set spef [file join $::env(RESULTS_DIR) 6_final.spef]
if {![file exists $spef]} { error "no extracted parasitics at $spef" }
read_spef $spef

set report [file join $::env(REPORTS_DIR) 7_timing.rpt]
set handle [open $report w]
close $handle

proc section {title} {
    global report
    set handle [open $report a]
    puts $handle "== $title"
    close $handle
}

proc line {text} {
    global report
    set handle [open $report a]
    puts $handle $text
    close $handle
}

section units
report_units >> $report

section clocks
report_clock_properties >> $report

foreach corner $::env(CORNERS) {
    section "corner $corner"
    report_worst_slack -max -corner $corner -digits 3 >> $report
    report_worst_slack -min -corner $corner -digits 3 >> $report
    report_checks -path_delay max -corner $corner -format full_clock_expanded >> $report
    report_checks -path_delay min -corner $corner -format full_clock_expanded >> $report
}

section "power slow"
report_power -corner slow >> $report

section area
report_design_area >> $report
report_cell_usage >> $report

# The derate is read back from the timing engine: the arrival at the end of one path
# launched on a rising clk_ref edge, with the constraints' derate and then without it.
# Every delay on such a path is a cell or wire delay, so the ratio is the derate itself.
proc arrival {delay} {
    set ends [find_timing_paths -path_delay $delay -corner slow -rise_from [get_clocks clk_ref] \
        -to [all_registers -data_pins] -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} { error "no $delay path from clk_ref to a register" }
    set end [lindex $ends 0]
    set points [get_property $end points]
    return [list [get_property [lindex $points end] pin] [get_property [lindex $points end] arrival]]
}

section derate
set derated [dict create]
foreach delay {max min} {
    lassign [arrival $delay] pin time
    dict set derated $delay [list $pin $time]
}
unset_timing_derate
foreach delay {max min} {
    lassign [dict get $derated $delay] pin time
    set ends [find_timing_paths -path_delay $delay -corner slow -rise_from [get_clocks clk_ref] \
        -to $pin -group_path_count 1 -endpoint_path_count 1]
    set points [get_property [lindex $ends 0] points]
    set plain [get_property [lindex $points end] arrival]
    line "$delay [get_full_name $pin] derated $time plain $plain"
}

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]

set spef [file join $::env(RESULTS_DIR) 6_final.spef]
if {![file exists $spef]} { error "no extracted parasitics at $spef" }
read_spef $spef

# 5 % on every cell and wire delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [file join $::env(REPORTS_DIR) 7_timing.rpt]
set handle [open $report w]
close $handle

proc capture {args} {
    global report
    sta::redirect_file_append_begin $report
    try {
        uplevel 1 $args
    } finally {
        sta::redirect_file_end
    }
}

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
capture report_units

section clocks
capture report_clock_properties

foreach corner $::env(CORNERS) {
    section "corner $corner"
    set scene [sta::find_scene $corner]
    foreach delay {max min} {
        line "worst slack $delay [sta::format_time [sta::worst_slack_scene $scene $delay] 3]"
    }
    capture report_checks -path_delay max -corner $corner -format full_clock_expanded
    capture report_checks -path_delay min -corner $corner -format full_clock_expanded
}

section "power slow"
capture report_power -corner slow

section area
capture report_design_area
capture report_cell_usage

# The derate is read back from the timing engine: the arrival at the end of the worst
# path launched by a rising clk_ref edge at a register, with the derate above and
# then without it. Every delay on such a path is a cell or wire delay, so the ratio is
# the derate itself.
proc worst_path {delay from to} {
    set ends [find_timing_paths -path_delay $delay -corner slow -rise_from $from -to $to \
        -sort_by_slack -group_path_count 1 -endpoint_path_count 1]
    if {![llength $ends]} { error "no $delay path from a clk_ref register" }
    set end [lindex $ends 0]
    set last [lindex [get_property $end points] end]
    return [list [get_property $end startpoint] [get_property $last pin] [get_property $last arrival]]
}

section derate
set launch [all_registers -rise_clock clk_ref -clock_pins]
foreach delay {max min} {
    set derated($delay) [worst_path $delay $launch [all_registers -data_pins]]
}
unset_timing_derate
foreach delay {max min} {
    lassign $derated($delay) start end time
    lassign [worst_path $delay $start $end] - - plain
    line "$delay [get_full_name $end] derated $time plain $plain"
}

# ------------------------------------------------------------------------------
# report.tcl  slack by corner and antenna check after the final report
# ------------------------------------------------------------------------------
# Runs in the flow's final step, on the routed design with its extracted
# parasitics, both corners and the derate of encoder.sdc.
set report [open $::env(REPORTS_DIR)/corners.rpt w]

# ------------------------------------------------------------------------------
# Worst slack of every check
# ------------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $report "$corner setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts $report "$corner hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# ------------------------------------------------------------------------------
# Antenna rule on the final layout
# ------------------------------------------------------------------------------
puts $report "antenna_violations [check_antennas]"
close $report

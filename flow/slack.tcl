# ----------------------------------------------------------------------------
# slack.tcl : worst slack and electrical checks of the routed lrc_cal
# ----------------------------------------------------------------------------

# Inputs, one corner a session
foreach name {LRC_CORNER LRC_LIBERTY LRC_ODB LRC_SPEF LRC_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# Design
foreach liberty $::env(LRC_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(LRC_ODB)

set ::clock_tree_built 1
read_sdc $::env(LRC_SDC)
set_propagated_clock [all_clocks]

read_spef $::env(LRC_SPEF)

# The derate is set here as well, so that the figures never rest on the SDC.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# Reports for the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# sta::max_fanout_violation_count crashes this OpenROAD (signal 11) unless a
# report_check_types has run before it, so the violators are reported first.
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
puts "corner = $::env(LRC_CORNER)"
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

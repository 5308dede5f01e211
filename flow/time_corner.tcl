# ns_ctrl routed timing at one Liberty corner

# Check the inputs
foreach name {NS_ODB NS_SPEF NS_LIBERTY NS_SDC NS_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "time_corner.tcl: $name is not set"
    exit 1
  }
}

# Load the routed design with this corner's Liberty alone
read_liberty $::env(NS_LIBERTY)
read_db $::env(NS_ODB)
read_spef $::env(NS_SPEF)

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(NS_SDC)
set_propagated_clock [all_clocks]

# Apply the bench's 5% derate whatever the SDC sets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Count the cells that are not fill
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}

# Check antennas on the final routing
check_antennas
set antenna_violations [ant::antenna_violation_count]

# Write the report
set report [open $::env(NS_REPORT) w]
puts $report "liberty $::env(NS_LIBERTY)"
puts $report "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $report "cells $cells"
puts $report "antenna_violations $antenna_violations"
close $report

# Keep the worst paths in the log
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
exit 0

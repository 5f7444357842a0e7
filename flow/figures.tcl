# Final figures of the gain controller

source $::env(SCRIPTS_DIR)/util.tcl

# Load the routed design at both library corners
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Count detailed-route DRC markers
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "no detailed-route DRC report at $drc_report"
}
set drc_count 0
set channel [open $drc_report]
foreach line [split [read $channel] "\n"] {
  if { [string match "*violation type*" $line] } {
    incr drc_count
  }
}
close $channel

# Count antenna, slew, capacitance and fanout violations
# The violators are reported first, because this OpenROAD build crashes when it counts
# fanout violations before any fanout check has run.
set antenna_count [check_antennas]
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical_count [expr {
  [sta::max_slew_violation_count]
  + [sta::max_capacitance_violation_count]
  + [sta::max_fanout_violation_count]
}]

# Read the slacks
set setup_slack [sta::worst_slack -max -corner slow]
set hold_slack [sta::worst_slack -min -corner fast]
foreach slack [list $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "unconstrained or unread slack: $slack"
  }
}

puts "drc markers $drc_count, antenna violations $antenna_count, electrical violations $electrical_count"
puts "violations = [expr {$drc_count + $antenna_count + $electrical_count}]"
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]

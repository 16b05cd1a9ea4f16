# WORST SLACK BY CORNER
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] max] 4]
  set hold [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] min] 4]
  puts $report "corner $corner setup_slack $setup hold_slack $hold"
}
close $report

# NETLIST WITH EVERY CELL
# The stock netlist leaves out physical-only cells, so one with them is written too and the
# SPICE generator can say what it drops.
write_verilog $::env(RESULTS_DIR)/6_final_cells.v

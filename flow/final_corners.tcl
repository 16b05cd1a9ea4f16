# WORST SLACK BY CORNER
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] max] 4]
  set hold [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] min] 4]
  puts $report "corner $corner setup_slack $setup hold_slack $hold"
}
close $report

# SPICE NETLIST
# The routed encoder as kit cells in the kit's pin order, with its supplies, for the converter's
# transistor-level benches. Fill cells hold no devices and are left out.
write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
  $::env(RESULTS_DIR)/6_final.cdl

# The final report's slack at each corner (ORFS POST_FINAL_REPORT_TCL, after the flow's own
# report_metrics on the extracted parasitics of 6_final): the worst setup and hold slack of
# every path group, recovery and removal included, at the slow and at the fast corner, into the
# stage's metrics (6_report.json, finish__timing__setup__ws__corner:NAME and
# finish__timing__hold__ws__corner:NAME) and into reports/.../6_corners.rpt with the worst path
# of each.
set rx_report $::env(REPORTS_DIR)/6_corners.rpt
set rx_file [open $rx_report w]
close $rx_file
foreach rx_corner $::env(CORNERS) {
  set rx_setup [sta::worst_slack -max -corner $rx_corner]
  set rx_hold [sta::worst_slack -min -corner $rx_corner]
  utl::metric_float "timing__setup__ws__corner:$rx_corner" $rx_setup
  utl::metric_float "timing__hold__ws__corner:$rx_corner" $rx_hold
  set rx_file [open $rx_report a]
  puts $rx_file "corner $rx_corner setup_ws [format %.4f $rx_setup] hold_ws [format %.4f $rx_hold]"
  close $rx_file
  report_checks -path_delay max -corner $rx_corner -format full_clock_expanded >> $rx_report
  report_checks -path_delay min -corner $rx_corner -format full_clock_expanded >> $rx_report
}

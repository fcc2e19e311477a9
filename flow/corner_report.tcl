# The flow's own metrics keep only the worst slack over both corners, so the
# final session, on the extracted parasitics, reports each corner apart.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "clock clk period %.4f" [get_property [get_clocks clk] period]]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "corner %s %s %.4f" $corner $check [worst_slack -corner $corner $min_max]]
  }
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}

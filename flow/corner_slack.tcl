set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack -corner $corner -max]"
  puts $report "$corner hold [worst_slack -corner $corner -min]"
}
close $report

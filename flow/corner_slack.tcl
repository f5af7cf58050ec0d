# Worst slack of each corner after the final extraction, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -scene $corner -max]
  set hold [sta::worst_slack -scene $corner -min]
  puts $report [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report

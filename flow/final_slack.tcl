# akaveil slack by corner

# Write the worst setup and hold slack of each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report [format "%s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report

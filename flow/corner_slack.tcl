set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup slack [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "hold slack [format %.4f [sta::worst_slack -corner $corner -min]]"
}

puts $report "design area [format %.2f [expr {[rsz::design_area] * 1e12}]]"
close $report

# Worst slack at each corner, on the final database with its extracted parasitics
set summary [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $summary [format "setup_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $summary [format "hold_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $summary

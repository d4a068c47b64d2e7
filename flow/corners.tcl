# Worst setup and hold slack at each corner, in the final report's session on the extracted routing
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    puts $report [format "%s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
close $report

# SLACK AT EACH CORNER
# The flow's metrics keep only the worst over its corners, so each corner's worst setup and hold slack is
# written here from the timer of the final report, in ns (the timer returns seconds).
set corners_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slack [expr {1e9 * [sta::worst_slack_scene $corner $delay]}]
    puts $corners_report [format "%s %s_slack_ns %.4f" $corner $check $slack]
  }
}
close $corners_report

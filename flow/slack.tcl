# WORST SLACK BY CORNER
# Runs at the end of the flow's final report, on the routed design with its extracted
# parasitics and propagated clocks. report_worst_slack takes no corner in this
# OpenROAD, so each corner's paths are reported by group.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $slack_report
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $slack_report
  }
}

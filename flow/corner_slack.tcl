# Worst slack of each path group at each corner, on the flow's own extraction
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $slack_report $path_report

foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 3 >> $slack_report
  }
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded -digits 3 >> $path_report
}

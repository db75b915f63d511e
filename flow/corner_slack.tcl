# worst setup and hold slack of each path group at each corner, after the final extraction
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $report

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}

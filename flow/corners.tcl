# The stock report gives the worst slack over both corners only, so each corner is written here
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $report a]
    puts $out "== $corner $delay"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}

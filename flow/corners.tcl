set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]

proc heading {report text} {
  set handle [open $report a]
  puts $handle "== $text"
  close $handle
}

# OpenSTA's default, stated: inputs toggle once in ten clocks, high half the time
set_power_activity -input -activity 0.1 -duty 0.5

foreach corner $::env(CORNERS) {
  heading $report "$corner setup"
  report_checks -corner $corner -path_delay max >> $report
  heading $report "$corner hold"
  report_checks -corner $corner -path_delay min >> $report
  heading $report "$corner power"
  report_power -corner $corner >> $report
}

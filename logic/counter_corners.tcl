# Counter slack at each corner

set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report

# list the worst endpoint of every path group
foreach corner $::env(CORNERS) {
  set stream [open $report a]
  puts $stream "corner $corner"
  close $stream
  report_checks -scenes $corner -path_delay min_max -format end -digits 4 >> $report
}

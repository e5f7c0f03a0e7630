# the stock final report gives one worst slack over both corners, so the
# worst paths of each corner go in a report of their own
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3 >> $report
}

# worst slack of each corner, with the extracted parasitics and the derate of the constraints
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report "corner $corner setup [format %.4f $setup] hold [format %.4f $hold]"
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corners.rpt
}

# one report per corner, each with the worst setup and hold path of every group
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
  report_checks -scenes $corner -path_delay max -group_path_count 1 -format full_clock_expanded > $report
  report_checks -scenes $corner -path_delay min -group_path_count 1 -format full_clock_expanded >> $report
  set setup [sta::worst_slack_scene $corner max]
  set hold [sta::worst_slack_scene $corner min]
  set handle [open $report a]
  puts $handle "worst setup slack $corner [format %.4f [sta::time_sta_ui $setup]] ns"
  puts $handle "worst hold slack $corner [format %.4f [sta::time_sta_ui $hold]] ns"
  close $handle
}

# Worst slack of each corner on the extracted routed design, after the flow's final report
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack_ns [expr {[sta::time_ui_sta [sta::worst_slack $min_max -corner $corner]] * 1e9}]
    puts $report [format "%s_slack_ns %s = %.4f" $check $corner $slack_ns]
  }
}
close $report

# worst paths of each corner, for the record
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    report_checks -path_delay $min_max -corner $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 1 >> [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
  }
}

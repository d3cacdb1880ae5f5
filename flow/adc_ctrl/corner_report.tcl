# Timing of each corner alone

# Write the worst path of every group at each corner on the routed, extracted
# design, because the flow's own summary takes the worst over both corners.
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
  puts "corner_report: writing $report"
  set handle [open $report w]
  puts $handle "corner $corner"
  close $handle
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 3 >> $report
  }
}

# Timing of each corner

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

# Time the strobe gate in a session of its own at each corner. With both
# corners loaded, the fast corner takes its pin capacitances from the slow
# Liberty, which made search reach the gate 9 ps early.
set strobe_gate [file join [file dirname [file normalize [info script]]] strobe_gate.tcl]
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_strobe_gate_$corner.rpt
  file delete $report
  puts "corner_report: writing $report"
  set ::env(STROBE_GATE_CORNER) $corner
  set ::env(STROBE_GATE_REPORT) $report
  exec [info nameofexecutable] -no_init -no_splash -exit $strobe_gate >@ stdout 2>@ stderr
}

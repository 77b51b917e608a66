# WORST SLACK AT EACH CORNER
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set file [open $report a]
    puts $file "corner $corner $check"
    close $file
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report
  }
}

# CLOCKS
set file [open $report a]
puts $file "clocks"
close $file
report_clock_properties >> $report

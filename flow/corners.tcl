# SLACK AT EACH CORNER
# The stock report gives the worst path of each group over both corners together, so the routed
# design's slack is also written corner by corner.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel "corner $corner report_checks -path_delay $delay"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format end -no_line_splits >> $report
  }
}

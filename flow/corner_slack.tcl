set path $::env(REPORTS_DIR)/6_finish_corners.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
  puts $report "\n=========================================================================="
  puts $report "finish worst_slack -corner $corner"
  puts $report "--------------------------------------------------------------------------"
  foreach min_max {max min} {
    puts $report [format "worst slack %s %.4f" $min_max [worst_slack -corner $corner -$min_max]]
  }
}
close $report

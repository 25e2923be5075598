# Each corner's worst slack, appended to the final report

# The stock report merges the corners into one worst path per group, and the
# report reader needs each corner's own setup and hold figure.
set filename $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set command "report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3"
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "finish $command"
    puts $report "--------------------------------------------------------------------------"
    close $report
    {*}$command >> $filename
  }
}

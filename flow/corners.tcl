# WORST SLACK PER CORNER
# every path end counts, so recovery and removal are in as well
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
sta::redirect_file_begin $report
foreach corner $::env(CORNERS) {
  puts [format "corner %s setup_ns %.4f hold_ns %.4f" $corner \
    [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -digits 4
  report_checks -path_delay min -corner $corner -digits 4
}
sta::redirect_file_end

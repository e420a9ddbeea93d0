# worst setup and hold slack at each corner, after the final extraction
source $::env(SAPTCA_ROOT)/flow/constraints.tcl
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
file delete $::env(REPORTS_DIR)/6_corners_paths.rpt
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $::env(REPORTS_DIR)/6_corners_paths.rpt
}

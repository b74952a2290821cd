# worst slack of each corner, in the units of the SDC
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack -max -corner $corner]"
  puts $report "$corner hold [worst_slack -min -corner $corner]"
}
close $report

# Worst setup and hold slack of each Liberty corner, after the final extraction

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {kind min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $kind [worst_slack $min_max -corner $corner]]
  }
}
close $report

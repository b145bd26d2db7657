# Worst setup and hold slack of each Liberty corner after the final extraction, and the drivers
# that the extraction left without parasitics

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {kind min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $kind [worst_slack $min_max -corner $corner]]
  }
}

# An unannotated net times as a bare wire, so its slack means nothing. The clock tree's dummy
# loads and the spare half of each tie cell drive no net and are left out. A driver whose name
# can't be found again is counted.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if { ![regexp {Found (\d+) unannotated drivers} $annotation]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] } {
  error "corner_slack.tcl: can't read the parasitic annotation report"
}
set unannotated 0
set unannotated_list [lindex [regexp -inline {Found \d+ unannotated drivers.\n(.*)Found \d+ partially} $annotation] 1]
foreach name [split $unannotated_list "\n"] {
  set name [string trim $name]
  if { $name eq "" } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { [llength $pin] == 1 } {
    set net [get_nets -quiet -of_objects $pin]
    if { $net eq "" || [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] == 0 } {
      continue
    }
  }
  incr unannotated
}
puts $report "unannotated $unannotated"
puts $report "partially_annotated $partial"
close $report

# WORST SLACK AT EACH CORNER
# Sourced by the flow after the final extraction, so the slacks are those of the routed layout.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "period %.4f" [get_property [get_clocks clk] period]]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -scene $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -scene $corner -min]]
}
close $report

# Worst setup and hold slack of each corner, after extraction
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $channel [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $channel [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $channel

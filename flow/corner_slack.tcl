set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "setup_slow [sta::worst_slack -max -corner slow]"
puts $report "hold_fast [sta::worst_slack -min -corner fast]"
close $report

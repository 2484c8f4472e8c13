# worst setup and hold slack at each corner, in ns, after the finish report's extraction
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]
foreach scene [sta::scenes] {
  puts $channel [format "%s setup %.4f" $scene [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
  puts $channel [format "%s hold %.4f" $scene [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
close $channel

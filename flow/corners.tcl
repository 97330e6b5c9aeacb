# worst setup and hold slack of each corner, on the extracted parasitics

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 3]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 3]
  puts $report "corner $name setup_slack_ps $setup hold_slack_ps $hold"
}
close $report

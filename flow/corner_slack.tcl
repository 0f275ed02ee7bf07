# POST_FINAL_REPORT_TCL of the sequencer's flow (flow/config.mk): the worst setup and hold
# slack of each corner (OpenSTA scene) on its own, on the final extracted parasitics, written
# to REPORTS_DIR/6_corner_slack.rpt for flow/report.py; each corner's worst paths go to
# REPORTS_DIR/6_corner_paths.rpt, for reading by hand. Max paths include recovery (RST_N's
# release) and the asynchronous inputs' max delay; min paths are hold.
set rpt_name $::env(REPORTS_DIR)/6_corner_slack.rpt
set rpt [open $rpt_name w]
puts $rpt "# worst slack of each corner, ns, final parasitics (flow/corner_slack.tcl)"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold  [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $rpt "corner $corner setup $setup hold $hold"
}
close $rpt
set paths_name $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths_name w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      >> $paths_name
  }
}

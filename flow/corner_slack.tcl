# Run by the flow's final report (POST_FINAL_REPORT_TCL) in its own OpenROAD process: the routed
# design, its OpenRCX parasitics and the SDC are loaded, clocks propagated. Writes the worst
# setup and hold slack of each Liberty corner (an OpenSTA scene) in ns to
# reports/.../6_corner_slack.rpt, one line each, e.g.
#   corner slow setup_ws -0.0120
# flow/flow_figures.py reads this file. A corner with no constrained path prints OpenSTA's
# infinity, which the reader refuses.
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check minmax} {setup_ws max hold_ws min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $minmax]]
    puts $out [format "corner %s %s %.4f" $corner $check $slack]
  }
}
close $out

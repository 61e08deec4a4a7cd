# WORST SLACK AT EACH CORNER
# Read after the final extraction. The flow's own metrics give only the worst over both corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene $scene $min_max] * 1e9}]
        puts $report [format "%s %s %.4f" $corner $check $slack]
    }
}
close $report

# Worst setup and hold slack of each corner, after extraction, in ns

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
        puts $report "$corner $check $slack"
    }
}
close $report

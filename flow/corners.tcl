# the path types min and max also hold the removal and recovery checks of the
# asynchronous reset, so hold and setup below count them too
set slack_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $slack_report w]

foreach scene $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set handle [open $slack_report a]
        puts $handle "corner $scene $check"
        close $handle
        report_checks -path_delay $path_delay -scenes $scene -format slack_only -digits 4 >> $slack_report
    }
}

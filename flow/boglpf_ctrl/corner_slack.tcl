# ============================================================================
# corner_slack.tcl  worst paths of each corner after routing
# ============================================================================

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set stream [open $report_file a]
        puts $stream "corner $corner $check"
        close $stream
        report_checks -path_delay $path_delay -scenes $corner -format full -digits 4 >> $report_file
    }
}

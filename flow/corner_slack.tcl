# ============================================================================
# corner_slack.tcl    Worst setup and hold slack at each corner
# ============================================================================

# The stock final report gives one worst slack over both corners, so each
# corner is reported on its own from the same extracted parasitics.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $filename w]
close $report

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set report [open $filename a]
        puts $report "corner $corner $delay"
        close $report
        report_checks -path_delay $delay -scenes $corner -format slack_only \
            -digits 4 >> $filename
    }
}

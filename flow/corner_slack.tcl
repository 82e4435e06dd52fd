# ============================================================================
# corner_slack.tcl         worst slack of each corner after routing
# ============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
set unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -$side -corner $corner]
        puts $report [format "%-6s %-5s %10.4f %s" $corner $check $slack $unit]
    }
}
close $report

report_checks -path_delay min_max -group_path_count 5 -format end -digits 4 \
    > $::env(REPORTS_DIR)/6_corner_paths.rpt

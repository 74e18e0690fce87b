# ==============================================================================
# corner_slack.tcl  Worst slack of each library corner after routing
# ==============================================================================
set report_path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel     [open $report_path w]

# ------------------------------------------------------------------------------
# Slack by corner
# ------------------------------------------------------------------------------
foreach name $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set paths [find_timing_paths -scenes $name -path_delay $side -sort_by_slack]
        if {[llength $paths] == 0} {
            error "no $check path at corner $name"
        }
        set slack_ns [expr {[[lindex $paths 0] slack] * 1e9}]
        puts $channel [format "%-6s %-5s %.4f ns" $name $check $slack_ns]
    }
}
close $channel

# ------------------------------------------------------------------------------
# Constraints as applied
# ------------------------------------------------------------------------------
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_corner_slack.sdc]

# ==============================================================================
# corner_slack.tcl  Worst setup and hold slack at each corner
# ==============================================================================

# Runs after the final report, with the extracted parasitics still loaded.
set report_path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report_path w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    if {$scene eq "NULL" || $scene eq ""} {
        error "corner $corner is not defined"
    }
    foreach {side check} {max setup min hold} {
        set slack [sta::worst_slack_scene $scene $side]
        puts $channel [format "corner %-6s %-5s worst slack %s" $corner $check [sta::format_time $slack 4]]
    }
}
close $channel

# Worst paths
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
            >> [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
    }
}

# ==============================================================================
# flow.test  Violation, slack and power figures from the flow's reports
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases flow]

proc case {name} {
    file join $::cases $name
}

# A work folder laid out as the flow leaves it, filled from the cases
proc make_work {route_log drc_report finish corner_report metrics} {
    set work [makeDirectory flow_work]
    set tail [file join ihp-sg13g2 sar_logic base]
    foreach folder {logs reports results} {
        file delete -force [file join $work $folder]
        file mkdir [file join $work $folder $tail]
    }
    set reports [file join $work reports $tail]
    set logs    [file join $work logs $tail]
    set results [file join $work results $tail]
    file copy [case $route_log] [file join $logs 5_2_route.log]
    file copy [case $metrics] [file join $logs 6_report.json]
    file copy [case $drc_report] [file join $reports 5_route_drc.rpt]
    file copy [case $finish] [file join $reports 6_finish.rpt]
    file copy [case $corner_report] [file join $reports 6_corner_slack.rpt]
    close [open [file join $reports drt_antennas.log] w]
    foreach result {6_final.odb 6_final.gds} {
        close [open [file join $results $result] w]
    }
    return $work
}

# ------------------------------------------------------------------------------
# Routing and antenna violations
# ------------------------------------------------------------------------------

test route-1 {clean route, last iteration counts} -body {
    flow::route_violations [case drc_clean.rpt] [case route_clean.log]
} -result 0

test route-2 {three markers} -body {
    flow::route_violations [case drc_three.rpt] [case route_three.log]
} -result 3

test route-3 {report and log disagree} -body {
    flow::route_violations [case drc_three.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*ends with 0 violations*lists 3*}

test route-4 {marker without its box} -body {
    flow::route_violations [case drc_garbled.rpt] [case route_three.log]
} -returnCodes error -match glob -result {garbled DRC report*}

test route-5 {log without a count} -body {
    flow::route_violations [case drc_clean.rpt] [case route_no_count.log]
} -returnCodes error -match glob -result {no violation count*}

test route-6 {missing DRC report} -body {
    flow::route_violations [case nokit.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {missing report*}

test antenna-1 {last check after the repair} -body {
    flow::antenna_violations [case route_three.log]
} -result 2

test antenna-2 {no antenna check} -body {
    flow::antenna_violations [case route_no_count.log]
} -returnCodes error -match glob -result {no antenna check*}

# ------------------------------------------------------------------------------
# Slew, capacitance and fanout
# ------------------------------------------------------------------------------

test electrical-1 {known counts} -body {
    flow::electrical_violations [case finish.rpt]
} -result {slew 1 capacitance 2 fanout 0}

test electrical-2 {capacitance count missing} -body {
    flow::electrical_violations [case finish_no_cap.rpt]
} -returnCodes error -match glob -result {no single max cap*}

test electrical-3 {garbled fanout count} -body {
    flow::electrical_violations [case finish_garbled.rpt]
} -returnCodes error -match glob -result {unparsed max fanout*}

# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------

# Setup binds at slow and hold at fast, each listed in its own order.
test slack-1 {worst at each corner} -body {
    lindex [flow::corner_slacks [case corner_slack.rpt]] 0
} -result {slow 2.5 fast 0.1926}

# Hold binds at slow and is negative, setup at fast, corners listed fast first.
test slack-2 {orders swapped, negative hold} -body {
    lindex [flow::corner_slacks [case corner_slack_swapped.rpt]] 0
} -result {slow -0.04 fast 1.25}

test slack-3 {missing hold at fast} -body {
    flow::corner_slacks [case corner_slack_no_fast_hold.rpt]
} -returnCodes error -match glob -result {no fast hold slack*}

test slack-4 {unparsed slack} -body {
    flow::corner_slacks [case corner_slack_garbled.rpt]
} -returnCodes error -match glob -result {unparsed line*INF}

test slack-5 {untimed corner} -body {
    flow::corner_slacks [case corner_slack_untimed.rpt]
} -returnCodes error -match glob -result {*no path was timed}

test slack-6 {missing corner report} -body {
    flow::corner_slacks [case nokit.rpt]
} -returnCodes error -match glob -result {missing report*}

test metrics-1 {corners agree with the flow} -body {
    flow::check_against_metrics [lindex [flow::corner_slacks [case corner_slack.rpt]] 1] [case report.json]
} -result {}

test metrics-2 {best hold in place of worst} -body {
    flow::check_against_metrics [lindex [flow::corner_slacks [case corner_slack.rpt]] 1] [case report_best_hold.json]
} -returnCodes error -match glob -result {hold slack 0.1926 from the corners, 3.12501*}

test metrics-3 {hold metric missing} -body {
    flow::check_against_metrics [lindex [flow::corner_slacks [case corner_slack.rpt]] 1] [case report_no_hold.json]
} -returnCodes error -match glob -result {no finish__timing__hold__ws*}

test metrics-4 {garbled metrics} -body {
    flow::read_metrics [case report_garbled.json]
} -returnCodes error -match glob -result {unreadable metrics*}

# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------

test figures-1 {known figures} -body {
    set work [make_work route_three.log drc_three.rpt finish.rpt corner_slack.rpt report.json]
    flow::figures $work
} -result {drc 3 antenna 2 slew 1 capacitance 2 fanout 0 slack_slow 2.5 slack_fast 0.1926 cells 211}

test figures-2 {no GDS} -body {
    set work [make_work route_clean.log drc_clean.rpt finish.rpt corner_slack.rpt report.json]
    file delete [file join $work results ihp-sg13g2 sar_logic base 6_final.gds]
    flow::figures $work
} -returnCodes error -result {the flow left no 6_final.gds}

test figures-3 {no antenna report} -body {
    set work [make_work route_clean.log drc_clean.rpt finish.rpt corner_slack.rpt report.json]
    file delete [file join $work reports ihp-sg13g2 sar_logic base drt_antennas.log]
    flow::figures $work
} -returnCodes error -match glob -result {missing report*drt_antennas.log}

# ------------------------------------------------------------------------------
# Sequencer power
# ------------------------------------------------------------------------------
# power.log is the log that flow/power.tcl wrote at 3.84 MHz in a run of
# tclsh flow/flow.tcl. The other power_*.log cases are copies of it with one
# part removed or changed.

# Total, not internal power, in uW: 1.3668e-05 W in the report
test power-1 {known total} -body {
    flow::total_power [case power.log]
} -result 13.668

test power-2 {columns in their order} -body {
    flow::power_columns [case power.log]
} -result {internal 1.0634e-05 switching 2.9919e-06 leakage 4.2353e-08 total 1.3668e-05}

test power-3 {no total line} -body {
    flow::total_power [case power_no_total.log]
} -returnCodes error -match glob -result {no single total line*}

test power-4 {garbled total line} -body {
    flow::total_power [case power_garbled.log]
} -returnCodes error -match glob -result {unparsed total line*4.2353e-O8*}

test power-5 {internal and total swapped} -body {
    flow::total_power [case power_swapped.log]
} -returnCodes error -match glob -result {*do not add up*}

test power-6 {no pin annotated} -body {
    flow::total_power [case power_unannotated.log]
} -returnCodes error -match glob -result {the activity file annotated no pin*}

test power-7 {some pins without activity} -body {
    flow::total_power [case power_partial.log]
} -returnCodes error -match glob -result {12 pins without activity*}

test power-8 {activity file at another clock period} -body {
    flow::total_power [case power_period.log]
} -returnCodes error -match glob -result {*STA-1452*}

test power-9 {missing log} -body {
    flow::total_power [case nokit.log]
} -returnCodes error -match glob -result {missing report*}

test power-10 {missing activity file} -body {
    flow::report_power $root [case nokit] [makeDirectory flow_power] fast 260417 [case nokit.vcd]
} -returnCodes error -match glob -result {missing activity file*nokit.vcd}

test power-11 {empty activity file} -body {
    set folder [makeDirectory flow_power]
    close [open [file join $folder empty.vcd] w]
    flow::report_power $root [case nokit] $folder fast 260417 [file join $folder empty.vcd]
} -returnCodes error -match glob -result {missing activity file*empty.vcd}

test activity-1 {counts of the burst} -body {
    flow::activity_summary "VCD info: dumpfile a.vcd opened for output.
activity_tb: 97 rising edges, 97 decisions, 7 done strobes, 0 unknown outputs"
} -result {edges 97 decisions 97 strobes 7 unknown 0}

test activity-2 {unknown outputs} -body {
    flow::activity_summary "activity_tb: 97 rising edges, 97 decisions, 7 done strobes, 3 unknown outputs"
} -returnCodes error -result {the activity simulation gave unknown 3, not 0}

test activity-3 {a conversion short} -body {
    flow::activity_summary "activity_tb: 85 rising edges, 85 decisions, 6 done strobes, 0 unknown outputs"
} -returnCodes error -result {the activity simulation gave edges 85, not 97}

test activity-4 {no counts} -body {
    flow::activity_summary "FATAL: activity_tb: no +period_ps=N"
} -returnCodes error -result {the activity simulation printed no counts}

# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------

test work-1 {folder given} -body {
    flow::work_folder /tmp/flow_given
} -result /tmp/flow_given

test work-2 {SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /tmp/flow_signoff
} -body {
    flow::work_folder {}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result /tmp/flow_signoff

test work-3 {inside FLOW_HOME} -setup {
    set saved [array get ::env FLOW_HOME]
    set home [makeDirectory flow_home]
    close [open [file join $home Makefile] w]
    set ::env(FLOW_HOME) $home
} -body {
    flow::run $root [file join $home work]
} -cleanup {
    unset ::env(FLOW_HOME)
    array set ::env $saved
} -returnCodes error -match glob -result {*is inside FLOW_HOME}

cleanupTests

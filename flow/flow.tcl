# ==============================================================================
# flow.tcl  sar_logic through the stock OpenROAD flow
# ==============================================================================
# Run from the project root as: tclsh flow/flow.tcl ?work_folder?

package require json

namespace eval flow {
    variable design   sar_logic
    variable platform ihp-sg13g2
    variable corners  {slow fast}
    variable number   {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
# The detailed router writes one entry per remaining marker, and its log gives
# the count after the last iteration. Both are read and must agree.

proc flow::route_violations {report log} {
    set text [read_text $report]
    set markers [regexp -all -line {^\s*violation type:} $text]
    set boxes [regexp -all -line {^\s*bbox = \(.*\) on Layer \S+\s*$} $text]
    if {$markers != $boxes} {
        error "garbled DRC report $report: $markers markers, $boxes boxes"
    }
    if {$markers == 0 && [string trim $text] ne ""} {
        error "garbled DRC report $report: text without markers"
    }

    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read_text $log]]
    if {[llength $counts] == 0} {
        error "no violation count in $log"
    }
    set last [lindex $counts end]
    if {$last != $markers} {
        error "$log ends with $last violations, $report lists $markers"
    }
    return $markers
}

# Antenna check after detailed route, the last one in the route log
proc flow::antenna_violations {log} {
    set nets [regexp -all -inline -line {ANT-0002\]\s+Found (\d+) net violations} [read_text $log]]
    if {[llength $nets] == 0} {
        error "no antenna check in $log"
    }
    return [lindex $nets end]
}

# ------------------------------------------------------------------------------
# Slew, capacitance and fanout
# ------------------------------------------------------------------------------

proc flow::electrical_violations {report} {
    set text [read_text $report]
    set found [dict create]
    foreach {name label} {slew "max slew" capacitance "max cap" fanout "max fanout"} {
        set counts [regexp -all -inline -line "^$label violation count (\\S+)\\s*\$" $text]
        if {[llength $counts] != 2} {
            error "no single $label violation count in $report"
        }
        set count [lindex $counts 1]
        if {![string is digit -strict $count]} {
            error "unparsed $label violation count '$count' in $report"
        }
        dict set found $name $count
    }
    return $found
}

# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------
# Each corner must give exactly one setup and one hold figure. The worst of
# the two is the corner's slack.

proc flow::corner_slacks {report} {
    variable corners
    variable number
    set slacks [dict create]
    foreach line [split [read_text $report] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^corner\\s+(\\S+)\\s+(setup|hold)\\s+worst slack\\s+($number)\\s*\$" \
                $line -> corner check value]} {
            error "unparsed line in $report: $line"
        }
        if {[dict exists $slacks $corner $check]} {
            error "$corner $check given twice in $report"
        }
        if {abs($value) > 1e6} {
            error "$corner $check slack $value in $report: no path was timed"
        }
        dict set slacks $corner $check $value
    }

    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $corner $check slack in $report"
            }
        }
        dict set worst $corner [expr {min([dict get $slacks $corner setup], [dict get $slacks $corner hold])}]
    }
    return [list $worst $slacks]
}

# The flow's own worst slack over every corner must match the corner report.
proc flow::check_against_metrics {slacks metrics_path} {
    variable corners
    set metrics [read_metrics $metrics_path]
    foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
        set values {}
        foreach corner $corners {
            lappend values [dict get $slacks $corner $check]
        }
        set worst [tcl::mathfunc::min {*}$values]
        set flow_value [metric $metrics $key]
        if {abs($worst - $flow_value) > 1e-3} {
            error "$check slack $worst from the corners, $flow_value in $metrics_path"
        }
    }
}

proc flow::read_metrics {path} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "unreadable metrics $path: $metrics"
    }
    return $metrics
}

proc flow::metric {metrics key} {
    variable number
    if {![dict exists $metrics $key]} {
        error "no $key in the flow's metrics"
    }
    set value [dict get $metrics $key]
    if {![regexp "^$number\$" $value]} {
        error "unparsed $key '$value' in the flow's metrics"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Figures from a finished run
# ------------------------------------------------------------------------------

proc flow::figures {work} {
    variable design
    variable platform
    set tail [file join $platform $design base]
    set reports [file join $work reports $tail]
    set logs    [file join $work logs $tail]
    set results [file join $work results $tail]

    foreach result {6_final.odb 6_final.gds} {
        if {![file isfile [file join $results $result]]} {
            error "the flow left no $result"
        }
    }

    set route_log [file join $logs 5_2_route.log]
    set drc [route_violations [file join $reports 5_route_drc.rpt] $route_log]
    read_text [file join $reports drt_antennas.log]
    set antenna [antenna_violations $route_log]
    set electrical [electrical_violations [file join $reports 6_finish.rpt]]

    lassign [corner_slacks [file join $reports 6_corner_slack.rpt]] worst slacks
    set metrics_path [file join $logs 6_report.json]
    check_against_metrics $slacks $metrics_path
    set cells [metric [read_metrics $metrics_path] finish__design__instance__count__stdcell]

    return [dict create \
        drc         $drc \
        antenna     $antenna \
        slew        [dict get $electrical slew] \
        capacitance [dict get $electrical capacitance] \
        fanout      [dict get $electrical fanout] \
        slack_slow  [dict get $worst slow] \
        slack_fast  [dict get $worst fast] \
        cells       $cells]
}

# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

proc flow::work_folder {argv} {
    if {[llength $argv] > 1} {
        error "usage: tclsh flow/flow.tcl ?work_folder?"
    }
    if {[llength $argv] == 1} {
        set work [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join build flow]
    }
    return [file normalize $work]
}

proc flow::run {root work} {
    variable design
    variable platform

    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the flow's Makefile"
    }
    set flow_home [file normalize $::env(FLOW_HOME)]
    if {$work eq $flow_home || [string first $flow_home/ $work/] == 0} {
        error "the work folder $work is inside FLOW_HOME"
    }

    # Stale reports from an earlier run must never be read as this run's.
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder $platform $design]
    }

    # Yosys's abc hangs on a long TMPDIR.
    set ::env(TMPDIR) /tmp
    set log [file join $work flow.log]

    # One core, because signoff counts the flow as one job of its -j.
    set start [clock milliseconds]
    set failed [catch {
        exec -ignorestderr make -C $work -f [file join $flow_home Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1 >& $log
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        error "the flow failed after $seconds s (see $log)"
    }
    return $seconds
}

proc flow::main {argv} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [work_folder $argv]
    set seconds [run $root $work]
    set figures [figures $work]

    # Routing markers left after detailed route, nets that break the antenna
    # rule, and max slew, max capacitance and max fanout violators at finish
    set violations 0
    foreach name {drc antenna slew capacitance fanout} {
        incr violations [dict get $figures $name]
    }
    puts [format "sar_logic: %d cells, flow %.0f s, DRC %d, antenna %d, slew %d, capacitance %d, fanout %d" \
        [dict get $figures cells] $seconds {*}[lmap name {drc antenna slew capacitance fanout} {dict get $figures $name}]]
    puts "violations = $violations"
    puts [format "slack_slow_ns = %.4f" [dict get $figures slack_slow]]
    puts [format "slack_fast_ns = %.4f" [dict get $figures slack_fast]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}

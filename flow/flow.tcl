# ==============================================================================
# flow.tcl  sar_logic through the stock OpenROAD flow, and its power
# ==============================================================================
# Run from the project root as: tclsh flow/flow.tcl ?work_folder?
# After the flow, the routed netlist runs a burst in Icarus at each bit clock
# rate, and OpenROAD reports its power from that activity.

package require json

namespace eval flow {
    variable design   sar_logic
    variable platform ihp-sg13g2
    variable corners  {slow fast}
    variable number   {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}

    # Bit clock of each rate: its name in the figures, its frequency in
    # words, and its period in ps
    variable rates {
        fast {3.84 MHz} 260417
        slow {480 kHz}  2083333
    }

    # What flow/activity_tb.sv counts over its burst of 8 conversions: 97
    # rising edges, a decision when PD falls and at each of the 96 falling
    # edges, and 7 DONE strobes, the eighth falling after the window
    variable burst {edges 97 decisions 97 strobes 7 unknown 0}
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
# Sequencer power
# ------------------------------------------------------------------------------
# The routed netlist runs a burst of conversions in Icarus at each rate, with
# the kit's cell models, and OpenROAD reports its power at the typical corner
# from the activity that the burst leaves.

proc flow::kit_file {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell {*}$args]
    if {![file isfile $path]} {
        error "the kit has no $path"
    }
    return $path
}

proc flow::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name not found"
    }
    return $path
}

# The kit's models give some edge-sensitive paths an ifnone, which Icarus
# cannot time. The burst needs only the logic, so the specify blocks are left
# out, and that message is the only one allowed.
proc flow::compile_activity {root results folder} {
    set netlist [file join $results 6_final.v]
    if {![file isfile $netlist]} {
        error "the flow left no 6_final.v"
    }
    set image [file join $folder activity.vvp]
    set command [list {*}[tool iverilog] -g2012 -gno-specify -o $image \
        [file join $root flow activity_tb.sv] $netlist \
        [kit_file verilog sg13g2_stdcell.v] [kit_file verilog sg13g2_udp.v]]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "iverilog failed on the routed netlist: $output"
    }
    foreach line [split $output \n] {
        if {$line ne "" && ![regexp {sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$} $line]} {
            error "iverilog: $line"
        }
    }
    return $image
}

# The closing line of flow/activity_tb.sv must give the burst's counts.
proc flow::activity_summary {output} {
    variable burst
    if {![regexp -line {^activity_tb: (\d+) rising edges, (\d+) decisions, (\d+) done strobes, (\d+) unknown outputs$} \
            $output -> edges decisions strobes unknown]} {
        error "the activity simulation printed no counts"
    }
    foreach name {edges decisions strobes unknown} {
        set expected [dict get $burst $name]
        if {[set $name] != $expected} {
            error "the activity simulation gave $name [set $name], not $expected"
        }
    }
    return [list edges $edges decisions $decisions strobes $strobes unknown $unknown]
}

proc flow::simulate_activity {image vcd period_ps} {
    file delete $vcd
    if {[catch {exec {*}[tool vvp] -n $image +period_ps=$period_ps +vcd=$vcd 2>@1} output]} {
        error "the activity simulation failed: $output"
    }
    activity_summary $output
    if {![file isfile $vcd] || [file size $vcd] == 0} {
        error "the activity simulation wrote no $vcd"
    }
}

# Runs flow/power.tcl on one activity file and returns the path of its log
proc flow::report_power {root results folder rate period_ps vcd} {
    if {![file isfile $vcd] || [file size $vcd] == 0} {
        error "missing activity file $vcd"
    }
    set log [file join $folder power_$rate.log]
    set inputs [dict create \
        POWER_RESULTS   $results \
        POWER_LIBERTY   [kit_file lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        POWER_PERIOD_NS [expr {$period_ps / 1000.0}] \
        POWER_VCD       $vcd]
    set saved [array get ::env POWER_*]
    array set ::env $inputs
    set failed [catch {
        exec {*}[tool openroad] -no_init -no_splash -exit -threads 1 \
            [file join $root flow power.tcl] >& $log
    } message]
    foreach name [dict keys $inputs] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$failed} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-9 end]
        error "the power report at $rate failed ($message), the end of $log:\n[join $tail \n]"
    }
    return $log
}

# Internal, switching, leakage and total power in W from the log of
# flow/power.tcl. Every pin must have its activity from the file, and any
# warning or error fails, which takes in a clock period that differs from the
# activity file's.
proc flow::power_columns {log} {
    variable number
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp {^\[(ERROR|WARNING) } $line] || [regexp {^Error} $line]} {
            error "$log: $line"
        }
    }

    set annotated [regexp -all -inline -line {^Annotated (\d+) pin activities\.$} $text]
    if {[llength $annotated] != 2} {
        error "no single activity annotation in $log"
    }
    if {[lindex $annotated 1] == 0} {
        error "the activity file annotated no pin in $log"
    }
    if {![regexp -line {^unannotated\s+(\d+)\s*$} $text -> unannotated]} {
        error "no count of unannotated pins in $log"
    }
    if {$unannotated != 0} {
        error "$unannotated pins without activity in $log"
    }

    if {![regexp -line {^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $text]} {
        error "no power report in Watts in $log"
    }
    set totals [regexp -all -inline -line {^Total\M.*$} $text]
    if {[llength $totals] != 1} {
        error "no single total line in $log"
    }
    set line [lindex $totals 0]
    if {![regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*\$" \
            $line -> internal switching leakage total]} {
        error "unparsed total line in $log: $line"
    }
    if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
        error "the columns of the total line in $log do not add up: $line"
    }
    return [dict create internal $internal switching $switching leakage $leakage total $total]
}

# Total power in uW, from a log or from its columns
proc flow::total_power {log} {
    return [total_microwatts [power_columns $log]]
}

proc flow::total_microwatts {columns} {
    return [format %.6g [expr {[dict get $columns total] * 1e6}]]
}

# The power log of each rate, from a finished flow run
proc flow::sequencer_power {root work} {
    variable design
    variable platform
    variable rates
    set results [file join $work results $platform $design base]
    set folder [file join $work power]
    file delete -force $folder
    file mkdir $folder

    set image [compile_activity $root $results $folder]
    set logs [dict create]
    foreach {rate words period_ps} $rates {
        set vcd [file join $folder activity_$rate.vcd]
        simulate_activity $image $vcd $period_ps
        dict set logs $rate [report_power $root $results $folder $rate $period_ps $vcd]
    }
    return $logs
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

    # VDDD power of the routed sequencer at the typical corner over a burst
    # at each rate
    variable rates
    set start [clock milliseconds]
    set logs [sequencer_power $root $work]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set words {}
    foreach {rate frequency period_ps} $rates {
        dict set columns $rate [power_columns [dict get $logs $rate]]
        lappend words [format "%.4g uW at %s with %.4g uW leakage" \
            [expr {[dict get $columns $rate total] * 1e6}] $frequency \
            [expr {[dict get $columns $rate leakage] * 1e6}]]
    }
    puts [format "sar_logic power at the typical corner: %s, %.1f s" [join $words ", "] $seconds]
    foreach {rate frequency period_ps} $rates {
        puts "sequencer_power_${rate}_uw = [total_microwatts [dict get $columns $rate]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}

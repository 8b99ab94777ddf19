# ==============================================================================
# settling.tcl  Preamplifier settling figures from a run folder
# ==============================================================================

namespace eval settling {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable cases  {positive negative}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc settling::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc settling::read_schedule {path} {
    variable number
    set schedule [dict create]
    foreach line [split [read_text $path schedule] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*(step|lsb)\\s+($number)\\s*\$" $line -> key value]} {
            error "unparsed schedule line '$line'"
        }
        dict set schedule $key $value
    }
    foreach key {step lsb} {
        if {![dict exists $schedule $key]} {
            error "schedule $path has no $key"
        }
    }
    if {[dict get $schedule lsb] <= 0} {
        error "schedule $path: lsb must be positive"
    }
    return $schedule
}

# Rows of time and the two differential outputs, as wrdata writes them with
# wr_singlescale
proc settling::read_samples {path} {
    variable number
    variable cases
    set columns [expr {[llength $cases] + 1}]
    set rows {}
    foreach line [split [read_text $path samples] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "samples $path: a row of [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                error "samples $path: unparsed value '$field'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 10} {
        error "samples $path holds [llength $rows] rows"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Settling of one case
# ------------------------------------------------------------------------------
# Returns the time after step at which the output last leaves the band of
# half-width band about its final value, interpolated between samples. The
# final value is the record's last sample, so the band must be entered well
# before the end for that to be the settled value.

proc settling::settle_time {rows column step band} {
    set final [lindex $rows end $column]
    set end [lindex $rows end 0]
    set last -1
    set index 0
    foreach row $rows {
        if {[lindex $row 0] >= $step && abs([lindex $row $column] - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "no step seen after [expr {$step * 1e9}] ns in column $column"
    }
    if {$last == [llength $rows] - 1} {
        error "column $column outside its band at the end of the record"
    }
    lassign [lindex $rows $last] t0
    set e0 [expr {abs([lindex $rows $last $column] - $final)}]
    set next [lindex $rows [expr {$last + 1}]]
    lassign $next t1
    set e1 [expr {abs([lindex $next $column] - $final)}]
    set crossing [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
    set settle [expr {$crossing - $step}]
    if {$settle > ($end - $step) / 2.0} {
        error "column $column settles [expr {$settle * 1e9}] ns after the step, too late in the record to judge"
    }
    return $settle
}

# ------------------------------------------------------------------------------
# Figures of one mode
# ------------------------------------------------------------------------------
# The positive case ends at -lsb/2 and the negative case at +lsb/2, so their
# final outputs give the gain over one LSB. The band is 0.1 LSB referred to
# the input through that gain.

proc settling::figures {schedule rows} {
    set lsb  [dict get $schedule lsb]
    set step [dict get $schedule step]
    set gain [expr {([lindex $rows end 2] - [lindex $rows end 1]) / $lsb}]
    if {$gain <= 0} {
        error "gain $gain over one LSB is not positive"
    }
    set band [expr {0.1 * $lsb * $gain}]
    set result [dict create gain $gain]
    set worst 0
    foreach name {positive negative} column {1 2} {
        set settle [expr {[settle_time $rows $column $step $band] * 1e9}]
        dict set result settle_${name}_ns $settle
        set worst [expr {max($worst, $settle)}]
    }
    dict set result settle_ns $worst
    return $result
}

proc settling::main {folder} {
    set schedule [read_schedule [file join $folder schedule.txt]]
    set rows [read_samples [file join $folder settling.dat]]
    set result [figures $schedule $rows]
    foreach name [lsort [dict keys $result]] {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [pwd]
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {[catch {settling::main $folder} message]} {
        puts stderr "settling: $message"
        exit 1
    }
}

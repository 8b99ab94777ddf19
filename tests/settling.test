# ==============================================================================
# settling.test  Preamplifier settling measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settling.tcl]

set lsb [expr {1.8 / 1024.0}]
set gain 6.0
set schedule [dict create step 1e-6 lsb $lsb]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Exponential approach of both cases to their final values after the step,
# sampled every 0.1 ns over 4 us. Before the step each output is saturated
# at its start. taus holds the positive and negative case's time constants
# in ns.
proc record {taus {case_gain ""}} {
    global schedule lsb gain
    if {$case_gain eq ""} {
        set case_gain $gain
    }
    set swing 0.3
    set finals [list [expr {-$case_gain * $lsb / 2}] [expr {$case_gain * $lsb / 2}]]
    set starts [list $swing [expr {-$swing}]]
    set step [dict get $schedule step]
    set rows {}
    for {set k 0} {$k <= 40000} {incr k} {
        set t [expr {$k * 1e-10}]
        set row [list $t]
        foreach tau $taus final $finals start $starts {
            if {$t < $step} {
                lappend row $start
            } else {
                lappend row [expr {$final + ($start - $final) * exp(-($t - $step) / ($tau * 1e-9))}]
            }
        }
        lappend rows $row
    }
    return $rows
}

# The band is 0.1 LSB times the gain, so the answer is tau ln(swing / band)
proc expected {tau} {
    global lsb gain
    set final [expr {$gain * $lsb / 2}]
    expr {$tau * log((0.3 + $final) / (0.1 * $lsb * $gain))}
}

proc write_folder {rows {schedule_text ""}} {
    global schedule
    set folder [makeDirectory settling_run]
    set channel [open [file join $folder settling.dat] w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    if {$schedule_text eq ""} {
        set schedule_text "step [dict get $schedule step]\nlsb [dict get $schedule lsb]\n"
    }
    set channel [open [file join $folder schedule.txt] w]
    puts -nonewline $channel $schedule_text
    close $channel
    return $folder
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test settling-1 {a known time constant} -body {
    set figures [settling::figures $schedule [record {5 5}]]
    near [dict get $figures settle_ns] [expected 5] 0.05
} -result 1

test settling-2 {a slow-mode time constant} -body {
    set figures [settling::figures $schedule [record {50 50}]]
    near [dict get $figures settle_ns] [expected 50] 0.05
} -result 1

test settling-3 {the gain over one LSB is read back} -body {
    set figures [settling::figures $schedule [record {5 5}]]
    near [dict get $figures gain] $gain 1e-6
} -result 1

# A factor of two in the time constant doubles the answer
test settling-4 {twice the time constant, twice the time} -body {
    set figures [settling::figures $schedule [record {10 10}]]
    near [dict get $figures settle_ns] [expr {2 * [expected 5]}] 0.05
} -result 1

# ------------------------------------------------------------------------------
# Worst of both signs, in both orders
# ------------------------------------------------------------------------------

test settling-5 {the slower positive case is the worst} -body {
    set figures [settling::figures $schedule [record {8 4}]]
    list [near [dict get $figures settle_ns] [expected 8] 0.05] \
         [near [dict get $figures settle_negative_ns] [expected 4] 0.05]
} -result {1 1}

test settling-6 {the slower negative case is the worst} -body {
    set figures [settling::figures $schedule [record {4 8}]]
    list [near [dict get $figures settle_ns] [expected 8] 0.05] \
         [near [dict get $figures settle_positive_ns] [expected 4] 0.05]
} -result {1 1}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

# Outputs swapped in the deck give a negative gain
test settling-7 {a swapped sign fails} -body {
    settling::figures $schedule [record {5 5} -6.0]
} -returnCodes error -match glob -result {*not positive*}

test settling-8 {an output still moving late in the record fails} -body {
    settling::figures $schedule [record {300 300}]
} -returnCodes error -match glob -result {*too late*}

test settling-9 {a missing record fails} -body {
    set folder [write_folder [record {5 5}]]
    file delete [file join $folder settling.dat]
    settling::main $folder
} -returnCodes error -match glob -result {no samples*}

test settling-10 {a garbled value fails} -body {
    set rows [record {5 5}]
    set folder [write_folder [lreplace $rows 100 100 {1e-8 0.3 nan}]]
    settling::main $folder
} -returnCodes error -match glob -result {*unparsed value*}

test settling-11 {a schedule without the LSB fails} -body {
    set folder [write_folder [record {5 5}] "step 1e-6\n"]
    settling::main $folder
} -returnCodes error -match glob -result {*has no lsb}

test settling-12 {a short row fails} -body {
    set rows [record {5 5}]
    set folder [write_folder [lreplace $rows 10 10 {1e-9 0.3}]]
    settling::main $folder
} -returnCodes error -match glob -result {*a row of 2 fields*}

test settling-13 {a record without a step fails} -body {
    set flat {}
    foreach row [record {5 5}] {
        lappend flat [list [lindex $row 0] -0.005 0.005]
    }
    settling::figures $schedule $flat
} -returnCodes error -match glob -result {no step seen*}

cleanupTests

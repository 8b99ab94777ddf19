# ==============================================================================
# logic.test  Logic bench, reset test and their figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model logic.tcl]
set work [file join $root build tests logic]

# Copy of the RTL with a planted fault from tests/faults
proc faulty_rtl {name} {
    global root work
    file mkdir $work
    set copy [file join $work sar_logic_$name.sv]
    exec patch -s -o $copy [file join $root rtl sar_logic.sv] \
        < [file join $root tests faults $name.patch]
    return $copy
}

# ------------------------------------------------------------------------------
# Reading the figures
# ------------------------------------------------------------------------------

test logic-1.1 {a figure is read} -body {
    logic::count "checks = 12\nfailures    = 3\n" failures
} -result 3

test logic-1.2 {a missing figure fails} -body {
    logic::count "checks = 12\n" failures
} -returnCodes error -match glob -result {failures: 0 lines*}

test logic-1.3 {a repeated figure fails} -body {
    logic::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {failures: 2 lines*}

test logic-1.4 {a garbled figure fails} -body {
    logic::count "failures = x\n" failures
} -returnCodes error -match glob -result {*unreadable*}

test logic-1.5 {a negative figure fails} -body {
    logic::count "failures = -1\n" failures
} -returnCodes error -match glob -result {*unreadable*}

# ------------------------------------------------------------------------------
# Benches on the RTL
# ------------------------------------------------------------------------------

test logic-2.1 {the logic bench passes on the RTL with 49 results} -body {
    set result [logic::model_bench [file join $work good]]
    list [dict get $result failures] [dict get $result conversions]
} -result {0 49}

test logic-2.2 {the reset test finds no unknown output} -body {
    dict get [logic::reset_test [file join $work good]] unknown_outputs
} -result 0

# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

test logic-3.1 {a valid flag outside the reset raises DONE after a wake} -body {
    set result [logic::model_bench [file join $work valid] [faulty_rtl valid_not_cleared]]
    set output [dict get $result output]
    list [expr {[dict get $result failures] > 0}] \
        [regexp {DONE after rising edge 1 of a burst} $output]
} -result {1 1}

test logic-3.2 {D outside the reset is unknown after PD} -body {
    file mkdir $work
    set copy [file join $work sar_logic_d_unreset.sv]
    set channel [open [file join $root rtl sar_logic.sv] r]
    set text [read $channel]
    close $channel
    set changed [string map [list "            D     <= '0;\n" ""] $text]
    if {$changed eq $text} {
        error "the reset of D is not in the RTL"
    }
    set channel [open $copy w]
    puts $channel "// Deliberate test bug: D is left out of the PD reset"
    puts -nonewline $channel $changed
    close $channel
    expr {[dict get [logic::reset_test [file join $work d_unreset] $copy] unknown_outputs] > 0}
} -result 1

cleanupTests

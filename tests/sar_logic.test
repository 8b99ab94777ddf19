# ==============================================================================
# sar_logic.test  Icarus testbench of the SAR sequencer
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sar_logic_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable work  [file join $root build tests]
    variable rtl   [file join $root rtl sar_logic.sv]
    variable bench [file join $root tests sar_logic_tb.sv]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::sar_logic_test::find_tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name not found"
    }
    return $path
}

# Compiles the bench around one RTL file and returns what vvp printed
proc ::sar_logic_test::run_bench {rtl_path image_name} {
    variable bench
    variable work
    file mkdir $work
    set image [file join $work $image_name.vvp]
    file delete $image
    exec {*}[find_tool iverilog] -g2012 -o $image $rtl_path $bench 2>@1
    return [exec {*}[find_tool vvp] -n $image 2>@1]
}

# Returns the verdict, deliveries, failures and unknown outputs
proc ::sar_logic_test::bench_result {output} {
    if {![regexp -line {^sar_logic_tb (PASS|FAIL)$} $output -> verdict]} {
        error "testbench printed no verdict"
    }
    set result [list $verdict]
    foreach name {deliveries failures unknown_outputs} {
        if {![regexp -line "^$name\\s+= (\\d+)$" $output -> value]} {
            error "testbench printed no $name"
        }
        lappend result $value
    }
    return $result
}

# Writes a copy of the RTL with one deliberate bug and returns its path
proc ::sar_logic_test::planted_bug {name description mapping} {
    variable rtl
    variable work
    file mkdir $work
    set channel [open $rtl r]
    set text [read $channel]
    close $channel
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "bug $name does not apply to the RTL"
    }
    set path [file join $work sar_logic_$name.sv]
    set channel [open $path w]
    puts $channel "// Deliberate test bug: $description"
    puts -nonewline $channel $changed
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Testbench on the RTL
# ------------------------------------------------------------------------------
# 35 conversions are delivered: bursts of 8, 6, 1 and 20, the last of each by
# one more cycle 0 and 1. A burst cut after cycle 11 and a burst aborted by PD
# deliver none.

test sar_logic-1.1 {testbench passes on the RTL} -body {
    sar_logic_test::bench_result [sar_logic_test::run_bench $sar_logic_test::rtl sar_logic_tb]
} -result {PASS 35 0 0}

# ------------------------------------------------------------------------------
# Testbench against planted bugs
# ------------------------------------------------------------------------------

test sar_logic-2.1 {inverted comparator bit fails} -body {
    set path [sar_logic_test::planted_bug sign "the comparator bit is inverted" {
        {assign decision = OUTP;} {assign decision = !OUTP;}
    }]
    lindex [sar_logic_test::bench_result [sar_logic_test::run_bench $path sar_logic_sign]] 0
} -result FAIL

test sar_logic-2.2 {DONE on the rising edge fails} -body {
    set path [sar_logic_test::planted_bug done_edge "DONE is clocked on the rising edge" {
        {@(negedge CLK or posedge reset)} {@(posedge CLK or posedge reset)}
    }]
    lindex [sar_logic_test::bench_result [sar_logic_test::run_bench $path sar_logic_done_edge]] 0
} -result FAIL

test sar_logic-2.3 {DONE without the valid flag fails} -body {
    set path [sar_logic_test::planted_bug no_valid "DONE ignores the valid flag" {
        {DONE <= valid && cycle == 4'd0;} {DONE <= cycle == 4'd0;}
    }]
    lindex [sar_logic_test::bench_result [sar_logic_test::run_bench $path sar_logic_no_valid]] 0
} -result FAIL

test sar_logic-2.4 {TRK falling one cycle late fails} -body {
    set path [sar_logic_test::planted_bug late_hold "TRK falls at the start of cycle 3" {
        {else if (cycle == 4'd1)} {else if (cycle == 4'd2)}
    }]
    lindex [sar_logic_test::bench_result [sar_logic_test::run_bench $path sar_logic_late_hold]] 0
} -result FAIL

test sar_logic-2.5 {flops reset by the PD edge alone fail at power-up} -body {
    set path [sar_logic_test::planted_bug edge_reset "the flops miss a PD that is high at time zero" {
        {posedge reset} {posedge PD} {if (reset)} {if (PD)}
    }]
    set output [sar_logic_test::run_bench $path sar_logic_edge_reset]
    lassign [sar_logic_test::bench_result $output] verdict deliveries failures unknown
    list $verdict [expr {$unknown > 0}]
} -result {FAIL 1}

# ------------------------------------------------------------------------------
# Missing tools and garbled output
# ------------------------------------------------------------------------------

test sar_logic-3.1 {a missing simulator is an error} -body {
    sar_logic_test::find_tool iverilog-missing
} -returnCodes error -result {iverilog-missing not found}

test sar_logic-3.2 {no output is an error} -body {
    sar_logic_test::bench_result ""
} -returnCodes error -result {testbench printed no verdict}

test sar_logic-3.3 {a verdict without its counts is an error} -body {
    sar_logic_test::bench_result "checks          = 10\nsar_logic_tb PASS"
} -returnCodes error -result {testbench printed no deliveries}

test sar_logic-3.4 {counts are read by name} -body {
    sar_logic_test::bench_result "deliveries      = 2\nunknown_outputs = 1\nfailures        = 3\nsar_logic_tb FAIL"
} -result {FAIL 2 3 1}

cleanupTests

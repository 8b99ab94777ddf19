# ==============================================================================
# logic.tcl  Logic bench and reset test in Icarus
# ==============================================================================

package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
# Running a testbench
# ------------------------------------------------------------------------------

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name not found"
    }
    return $path
}

# Compiles the sources into folder/image.vvp and returns what vvp printed
proc logic::simulate {folder image sources args} {
    file mkdir $folder
    set vvp [file join $folder $image.vvp]
    file delete $vvp
    exec {*}[tool iverilog] -g2012 -o $vvp {*}$sources 2>@1
    return [exec {*}[tool vvp] -n $vvp {*}$args 2>@1]
}

# Reads `name = integer` from a testbench's output. A missing, repeated or
# garbled line is an error, so a crashed run never reads as zero.
proc logic::count {output name} {
    set lines [regexp -all -inline -line "^${name}\\s*=.*$" $output]
    if {[llength $lines] != 1} {
        error "$name: [llength $lines] lines in the testbench output"
    }
    if {![regexp "^${name}\\s*=\\s*(\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "$name: unreadable line '[lindex $lines 0]'"
    }
    return $value
}

# ------------------------------------------------------------------------------
# The two benches
# ------------------------------------------------------------------------------

proc logic::reset_test {folder {rtl ""}} {
    variable root
    if {$rtl eq ""} {
        set rtl [file join $root rtl sar_logic.sv]
    }
    set output [simulate $folder reset_tb [list $rtl [file join $root model reset_tb.sv]]]
    return [dict create output $output unknown_outputs [count $output unknown_outputs]]
}

proc logic::model_bench {folder {rtl ""}} {
    variable root
    if {$rtl eq ""} {
        set rtl [file join $root rtl sar_logic.sv]
    }
    set sources [list $rtl [file join $root model radel_model.sv] [file join $root model logic_tb.sv]]
    set output [simulate $folder logic_tb $sources +params=[file join $root model nominal.params] +seed=1]
    return [dict create output $output failures [count $output failures] \
        conversions [count $output conversions]]
}

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

proc logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }

    # The testbench logs stay in the folder, so only the figures are printed
    set bench [model_bench $folder]
    set reset [reset_test $folder]
    foreach {name result} [list logic_tb $bench reset_tb $reset] {
        set channel [open [file join $folder $name.log] w]
        puts -nonewline $channel [dict get $result output]
        close $channel
    }

    # A bench that delivered nothing has checked nothing
    if {[dict get $bench conversions] == 0} {
        error "logic bench delivered no conversion"
    }
    puts "failures = [dict get $bench failures]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}

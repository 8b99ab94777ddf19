# ==============================================================================
# agreement.tcl  Model against the transistor fast staircase
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_parameters.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts conversions.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval agreement {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
# Transistor half
# ------------------------------------------------------------------------------

# The fast staircase deck is rewritten with the run's corner and cells, the
# project root in place of $ROOT, and the Icarus image linked into its own
# folder, as d_cosim takes its path from the working folder.
proc agreement::staircase_deck {settings folder} {
    variable root
    set image [file join $root build sar_logic.vvp]
    if {![file readable $image]} {
        error "agreement: $image is missing, run make logic"
    }
    file delete [file join $folder sar_logic.vvp]
    file link -symbolic [file join $folder sar_logic.vvp] $image

    set channel [open [file join $root netlist sar_logic_cosim.spice] r]
    set cosim [read $channel]
    close $channel
    set cosim [string map [list {$ROOT/build/sar_logic.vvp} ./sar_logic.vvp] $cosim]
    set channel [open [file join $folder sar_logic_cosim.spice] w]
    puts -nonewline $channel $cosim
    close $channel

    set channel [open [file join $root benches staircase_fast.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        {$ROOT/netlist/sar_logic_cosim.spice} [file join $folder sar_logic_cosim.spice] \
        {$ROOT} $root] $text]
    set deck [file join $folder staircase_source.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return $deck
}

proc agreement::transistor_codes {settings} {
    set folder [file join [dict get $settings dir] transistor]
    file mkdir $folder
    model_parameters::spiceinit $folder
    set local [dict replace $settings dir $folder]

    model_parameters::wrap [staircase_deck $settings $folder] $local staircase {}
    model_parameters::simulate $local staircase

    lassign [conversions::run_codes $folder] schedule codes bad
    set count [dict get $schedule conversions]
    set levels [dict get $schedule levels]
    if {$bad > 0 || [llength $levels] != $count} {
        error "agreement: $bad conversions without exactly one DONE"
    }

    set path [file join [dict get $settings dir] transistor_codes.txt]
    set channel [open $path w]
    foreach level $levels code $codes {
        puts $channel "$level $code"
    }
    close $channel
    return [list $levels $codes]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Root mean square and largest code difference of two equal-length lists
proc agreement::difference {model transistor} {
    set count [llength $model]
    if {$count == 0 || $count != [llength $transistor]} {
        error "agreement: $count model codes against [llength $transistor] transistor codes"
    }
    set sum 0.0
    set largest 0
    foreach a $model b $transistor {
        if {![string is integer -strict $a] || ![string is integer -strict $b]} {
            error "agreement: code '$a' or '$b' is not an integer"
        }
        set sum [expr {$sum + ($a - $b) ** 2}]
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return [list [expr {sqrt($sum / $count)}] $largest]
}

# The transistor staircase and the model at the same corner, sample and
# levels. The model's parameters come from this run's block simulations.
proc agreement::main {} {
    set settings [model_parameters::environment]
    lassign [transistor_codes $settings] levels codes

    model_parameters::run $settings
    set folder [file join [dict get $settings dir] model]
    file mkdir $folder
    set image [model::compile $folder]
    set modelled [model::dc_codes $image [file join [dict get $settings dir] model.params] \
        $folder staircase_fast fast 5 $levels]

    set channel [open [file join [dict get $settings dir] agreement.txt] w]
    foreach level $levels code $codes other $modelled {
        puts $channel "$level $code $other"
    }
    close $channel

    lassign [difference $modelled $codes] rms largest
    puts "transistor_codes = [llength $codes]"
    puts [format "rms_lsb = %.6g" $rms]
    puts "largest_lsb = $largest"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "agreement: $message"
        exit 1
    }
}

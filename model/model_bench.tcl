# ==============================================================================
# model_bench.tcl  Block simulations, then the model in Icarus
# ==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here model_parameters.tcl]
source [file join $here model.tcl]

namespace eval model_bench {}

# Every parameter comes from this run's own block simulations at the run's
# corner and mismatch sample, written to model.params in the run folder.
proc model_bench::main {} {
    set settings [model_parameters::environment]
    set params [model_parameters::run $settings]
    dict for {name value} [model_parameters::figures $params] {
        puts [format "%s = %.6g" $name $value]
    }
    set folder [dict get $settings dir]
    model::main [file join $folder model.params] [file join $folder model]
}

if {[catch {model_bench::main} message]} {
    puts stderr "model_bench: $message"
    exit 1
}

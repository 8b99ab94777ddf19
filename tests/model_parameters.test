# ==============================================================================
# model_parameters.test  Parsers and arithmetic of the model parameter run
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model_parameters.tcl]
source [file join $root model model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

test log-1 {a run stopped by the solver fails} -body {
    model_parameters::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-6\nsimulation aborted" droop
} -returnCodes error -match glob -result {*Timestep too small*}

test log-2 {a deck's own failed checks fail} -body {
    model_parameters::check_log "threshold: 2 failed checks" threshold_fast
} -returnCodes error -match glob -result {*failed checks*}

test log-3 {a clean log passes} -body {
    model_parameters::check_log "droop low 0.15 0.4\nngspice-45 done" droop
} -result {}

# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

proc dac_log {} {
    set text ""
    foreach side {p n} {
        foreach case {0 1 2 3 4 5 6 70 71 80 81 dummy} value {
            1e-14 2e-14 4e-14 8e-14 16e-14 32e-14 64e-14 64e-14 64e-14 128e-14 128e-14 1e-14} {
            append text "cap $side $case $value\n"
        }
    }
    return $text
}

test dac-1 {capacitors by name} -body {
    set params [model_parameters::parse_dac [dac_log]]
    list [dict get $params cap_n_8_dn_f] [dict get $params cap_p_7_up_f] \
         [dict get $params cap_p_dummy_f] [dict exists $params parasitic_p_f]
} -result {1.28e-12 6.4e-13 1e-14 0}

test dac-3 {a missing capacitor fails} -body {
    model_parameters::parse_dac [regsub {cap n 71 \S+\n} [dac_log] ""]
} -returnCodes error -match glob -result {*no capacitance for n 71*}

# Cp/Ct of 160 fF over 6.4 pF on P and 200 fF over 6.4 pF on N from the core,
# applied to the 5.12 pF array of the log. The comparator's decide-state
# charge into INP is slope * vd, and input_cap_f takes out cap / 2 of it.
proc core_params {slope cap} {
    set params [model_parameters::parse_dac [dac_log]]
    for {set index 0} {$index <= 8} {incr index} {
        set input [expr {-0.9 + 0.225 * $index}]
        dict set params charge_${index}_in_v $input
        dict set params charge_decide_${index}_c [expr {$slope * $input}]
    }
    dict set params input_cap_f $cap
    return $params
}

proc core_figures {} {
    dict create cp_p_ff 160.0 ct_p_pf 6.4 cp_n_ff 200.0 ct_n_pf 6.4 vref 0.9 \
        sum_p 0.98 sum_n 0.98 vd_0_2 0.9 vd_0_11 0.0 vd_1_2 -0.9 vd_1_11 0.0
}

test dac-2 {Cp follows the core's ratio to Ct, side by side} -body {
    set params [model_parameters::parasitics [core_params 0.0 0.0] [core_figures]]
    list [near [dict get $params parasitic_p_f] 128e-15 1e-20] \
         [near [dict get $params parasitic_n_f] 160e-15 1e-20]
} -result {1 1}

# 20 fF/V over 0.9 V each way is 36 fC, 40.82 fF over 0.98 * 0.9 V, taken out
# of both sides, then scaled by 5.12 / 6.4
test dac-5 {the comparator's charge beyond its linear part leaves Cp} -body {
    set params [model_parameters::parasitics [core_params 20e-15 0.0] [core_figures]]
    list [near [dict get $params parasitic_p_f] [expr {0.8 * (160e-15 - 36e-15 / 0.882)}] 1e-20] \
         [near [dict get $params parasitic_n_f] [expr {0.8 * (200e-15 - 36e-15 / 0.882)}] 1e-20]
} -result {1 1}

test dac-6 {a linear comparator charge that input_cap_f holds leaves Cp as it is} -body {
    set params [model_parameters::parasitics [core_params 20e-15 40e-15] [core_figures]]
    list [near [dict get $params parasitic_p_f] 128e-15 1e-20] \
         [near [dict get $params parasitic_n_f] 160e-15 1e-20]
} -result {1 1}

test dac-7 {equal swings in both conversions take nothing out} -body {
    set figures [dict replace [core_figures] vd_1_2 0.9 vd_1_11 0.0]
    set params [model_parameters::parasitics [core_params 20e-15 0.0] $figures]
    list [near [dict get $params parasitic_p_f] 128e-15 1e-20] \
         [near [dict get $params parasitic_n_f] 160e-15 1e-20]
} -result {1 1}

test dac-4 {a core figure that is not positive fails} -body {
    model_parameters::parasitics [core_params 0.0 0.0] [dict replace [core_figures] cp_p_ff 0]
} -returnCodes error -result {core: Cp or Ct of p is not positive}

# ------------------------------------------------------------------------------
# Droop
# ------------------------------------------------------------------------------

test droop-1 {levels sorted, rates kept with their level} -body {
    set params [model_parameters::parse_droop "droop high 1.05 -2.5\ndroop low 0.15 0.4\ndroop mid 0.6 -0.3\n"]
    list [dict get $params droop_level_0_v] [dict get $params droop_rate_0_v_per_s] \
         [dict get $params droop_rate_2_v_per_s]
} -result {0.15 0.4 -2.5}

test droop-2 {a failed measure leaves its marker and fails} -body {
    model_parameters::parse_droop "droop low -1 0.4\ndroop mid 0.6 -0.3\ndroop high 1.05 -2.5\n"
} -returnCodes error -match glob -result {*outside the input range*}

test droop-3 {a missing level fails} -body {
    model_parameters::parse_droop "droop low 0.15 0.4\ndroop high 1.05 -2.5\n"
} -returnCodes error -match glob -result {*2 levels*}

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

test plan-1 {inputs straddle each threshold, signs alternate} -body {
    set plan [model_parameters::decision_plan {0.60 -2e-4 0.72 1e-4}]
    set first [lindex $plan 1]
    set second [lindex $plan 2]
    set high [lindex $plan 17]
    list [llength $plan] [lindex $plan 0 1] \
         [near [lindex $first 3] [expr {-2e-4 + 31.6e-6}] 1e-12] [lindex $first 1] \
         [near [lindex $second 3] [expr {-2e-4 - 31.6e-6}] 1e-12] \
         [lindex $high 0] [near [lindex $high 3] [expr {1e-4 + 31.6e-6}] 1e-12]
} -result {33 -1 1 1 1 0.72 1}

test thresholds-1 {a missing common-mode end fails} -body {
    model_parameters::parse_thresholds "threshold 0.6 -0.0002\n"
} -returnCodes error -match glob -result {*0.72*}

test decisions-1 {a wrong or late decision counts as the half period} -body {
    set plan {{0.6 -1 0.02 -0.02} {0.6 1 1e-3 1e-3} {0.6 -1 1e-3 -1e-3} {0.6 1 2e-3 2e-3}}
    set text "decision 0 low -1\ndecision 1 high 7e-10\ndecision 2 high -1\ndecision 3 high 2e-7\nwindow 2.6e-10\n"
    lassign [model_parameters::parse_decisions $text $plan 1.3e-7] rows window
    list $rows $window
} -result {{{0.6 1 1e-3 7e-10} {0.6 -1 1e-3 1.3e-7} {0.6 1 2e-3 1.3e-7}} 2.6e-10}

test decisions-2 {a missing decision fails} -body {
    set plan {{0.6 -1 0.02 -0.02} {0.6 1 1e-3 1e-3}}
    model_parameters::parse_decisions "decision 0 low -1\nwindow 2.6e-10\n" $plan 1.3e-7
} -returnCodes error -match glob -result {*decision 1*}

test decisions-3 {a missing latch window fails} -body {
    set plan {{0.6 -1 0.02 -0.02} {0.6 1 1e-3 1e-3}}
    model_parameters::parse_decisions "decision 0 low -1\ndecision 1 high 7e-10\n" $plan 1.3e-7
} -returnCodes error -match glob -result {*window*}

test delays-1 {worst of unequal delays, larger first} -body {
    model_parameters::delay_table {{0.6 1 1e-3 9e-10} {0.6 -1 1e-3 7e-10} {0.72 1 1e-4 5e-10}
                                   {0.72 -1 1e-3 8e-10} {0.6 1 1e-4 6e-10}}
} -result {{0.0001 6e-10} {0.001 9e-10}}

test delays-2 {worst of unequal delays, larger last} -body {
    model_parameters::delay_table {{0.72 -1 1e-3 8e-10} {0.6 -1 1e-3 7e-10} {0.6 1 1e-4 6e-10}
                                   {0.72 1 1e-4 5e-10} {0.6 1 1e-3 9e-10}}
} -result {{0.0001 6e-10} {0.001 9e-10}}

test plan-sources-1 {each level starts 2 ns after its CLKC fall} -body {
    set lines [model_parameters::plan_sources {{0.6 -1 0.02 -0.02} {0.6 1 1e-3 1e-3}} 100e-9 600e-9]
    set fields [regexp -all -inline {[0-9][-+0-9.e]*} [lindex $lines 0]]
    lrange $fields 1 end
} -result {0.000000e+00 0.590000000 9.020000e-07 0.590000000 9.030000e-07 0.600500000}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

test noise-1 {larger total of the two ends, larger first} -body {
    set params [model_parameters::parse_noise \
        "noise 0 0.6 6.1 3e-4 4e-4\nnoise 0 0.72 5.9 1e-4 1e-4\nnoise 1 0.6 6.8 1e-4 0\nnoise 1 0.72 6.6 2e-4 0\n"]
    list [near [dict get $params noise_fast_v] 5e-4 1e-12] [near [dict get $params noise_slow_v] 2e-4 1e-12]
} -result {1 1}

test noise-2 {a preamplifier without gain fails} -body {
    model_parameters::parse_noise "noise 0 0.6 4.2 1e-4 1e-5\nnoise 0 0.72 5.9 1e-4 1e-5\n"
} -returnCodes error -match glob -result {*gain*}

# ------------------------------------------------------------------------------
# Input charge
# ------------------------------------------------------------------------------

# Track charge C v plus a sign-dependent step q sgn(v); decide charge from a
# known current of 2 nA over a 1 us ramp per volt.
proc charge_log {capacitance step} {
    set text ""
    foreach input {-0.9 -0.675 -0.45 -0.225 0 0.225 0.45 0.675 0.9} {
        set sign [expr {$input > 0 ? 1 : ($input < 0 ? -1 : 0)}]
        set track [expr {$capacitance * $input + $step * $sign}]
        set decide [expr {2e-9 * 1e-6 * $input + 5e-15}]
        append text "charge $input $track $decide\n"
    }
    return $text
}

test charge-1 {charges relative to decide at 0 V} -body {
    set params [model_parameters::parse_charge [charge_log 40e-15 0]]
    list [near [dict get $params charge_decide_4_c] 0 1e-24] \
         [near [dict get $params charge_decide_8_c] 1.8e-15 1e-24] \
         [near [dict get $params charge_track_0_c] [expr {-36e-15 - 5e-15}] 1e-24]
} -result {1 1 1}

test charge-2 {a linear input capacitance moves no sign-dependent charge} -body {
    near [model_parameters::input_charge [model_parameters::parse_charge [charge_log 40e-15 0]]] 0 1e-22
} -result 1

test charge-3 {a sign-dependent step shows with its sign} -body {
    set params [model_parameters::parse_charge [charge_log 40e-15 2e-15]]
    near [model_parameters::input_charge $params] -2e-15 1e-22
} -result 1

test charge-4 {a missing point fails} -body {
    model_parameters::parse_charge [regsub {charge 0.9 [^\n]*\n} [charge_log 40e-15 0] ""]
} -returnCodes error -match glob -result {*8 points*}

test charge-5 {an unmeasured marker fails} -body {
    model_parameters::parse_charge [regsub {charge 0.45 \S+} [charge_log 40e-15 0] "charge 0.45 1"]
} -returnCodes error -match glob -result {*not a measured charge*}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

test params-1 {written and read back} -body {
    set path [file join [temporaryDirectory] model.params]
    model_parameters::write_params $path [dict create temp_c -20 cap_p_0_f 1.2208e-14 offset_fast_v -1.953125e-4]
    set back [model::read_params $path]
    file delete $path
    list [expr {double([dict get $back temp_c])}] [expr {double([dict get $back cap_p_0_f])}] \
        [expr {double([dict get $back offset_fast_v])}]
} -result {-20.0 1.2208e-14 -0.0001953125}

test params-2 {a garbled line fails} -body {
    set path [file join [temporaryDirectory] model.params]
    set channel [open $path w]
    puts $channel "# header\ntemp_c 27\nvref_v nine tenths"
    close $channel
    set status [catch {model::read_params $path} message]
    file delete $path
    list $status $message
} -match glob -result {1 *line 3*}

test params-3 {a value without a number is not written} -body {
    set path [file join [temporaryDirectory] bad.params]
    set status [catch {model_parameters::write_params $path [dict create temp_c {}]} message]
    file delete $path
    list $status $message
} -match glob -result {1 *temp_c*}

test names-1 {every name of the interface} -body {
    set names [model_parameters::names]
    list [llength $names] [lsearch $names cap_n_8_dn_f] [lsearch $names charge_decide_8_c] \
        [lsearch $names input_cap_f]
} -result {98 25 96 97}

# ------------------------------------------------------------------------------
# Comparator input capacitance
# ------------------------------------------------------------------------------

test input_cap-1 {a measured capacitance is read} -body {
    model_parameters::parse_input_cap "bias 0.41\ninput_cap 1.37614E-13\n"
} -result {input_cap_f 1.37614e-13}

test input_cap-2 {a missing value fails} -body {
    model_parameters::parse_input_cap "bias 0.41\n"
} -returnCodes error -match glob -result {*0 values*}

test input_cap-3 {a value of a measure that failed fails} -body {
    model_parameters::parse_input_cap "input_cap 0\n"
} -returnCodes error -match glob -result {*not a comparator input capacitance*}

test input_cap-4 {a capacitance off by a factor of a thousand fails} -body {
    model_parameters::parse_input_cap "input_cap 1.37614E-10\n"
} -returnCodes error -match glob -result {*not a comparator input capacitance*}

cleanupTests

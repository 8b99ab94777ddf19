# ==============================================================================
# core.test  Core bench arithmetic: steps, full scale, Cp and Ct
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts core.tcl]

set unit 12e-15
set vref 0.9

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Synthetic core
# ------------------------------------------------------------------------------
# Ideal charge sharing on two floating top plates with a linear Cp each. The
# held steps give the charge that a source holding the top plate delivers,
# and the conversions the top-plate voltages, as the deck prints them.

proc capacitors {{scales {}}} {
    global unit
    set caps [dict create 8u 128 8d 128 7u 64 7d 64 6 64 5 32 4 16 3 8 2 4 1 2 0 1 dummy 1]
    dict for {name units} $caps {
        set scale [expr {[dict exists $scales $name] ? [dict get $scales $name] : 1.0}]
        dict set caps $name [expr {$units * $unit * $scale}]
    }
    return $caps
}

proc total {caps cp} {
    set sum $cp
    dict for {name value} $caps {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# Bottom-plate levels at the start of a conversion: VREF halves on VREF
proc start_levels {} {
    global vref
    set levels [dict create]
    foreach name {8u 8d 7u 7d 6 5 4 3 2 1 0 dummy} {
        dict set levels $name [expr {$name in {8d 7d} ? $vref : 0.0}]
    }
    return $levels
}

proc top {caps cp charge levels} {
    set sum $charge
    dict for {name value} $caps {
        set sum [expr {$sum + $value * [dict get $levels $name]}]
    }
    return [expr {$sum / [total $caps $cp]}]
}

# Charge that a source holding the plate gives when the bottoms move
proc held_charge {caps before after} {
    set charge 0.0
    dict for {name value} $caps {
        set charge [expr {$charge - $value * ([dict get $after $name] - [dict get $before $name])}]
    }
    return $charge
}

proc raised {levels names} {
    global vref
    foreach name $names {
        dict set levels $name $vref
    }
    return $levels
}

proc lowered {levels names} {
    foreach name $names {
        dict set levels $name 0.0
    }
    return $levels
}

proc synthetic {caps_p cp_p caps_n cp_n} {
    global vref
    set lines {}
    set ups {8u 7u 6 5 4 3 2 1 0}

    # held steps: UPN up and down, then UPP
    set rest [start_levels]
    set up_n [raised $rest $ups]
    set down_p [lowered $rest {8d 7d}]
    lappend lines [format "held 0 %.9e %.9e %g" [held_charge $caps_p $rest $down_p] \
        [held_charge $caps_n $rest $up_n] $vref]
    lappend lines [format "held 1 %.9e %.9e %g" [held_charge $caps_p $down_p $rest] \
        [held_charge $caps_n $up_n $rest] $vref]
    lappend lines [format "held 2 %.9e %.9e %g" [held_charge $caps_p $rest $up_n] \
        [held_charge $caps_n $rest $down_p] $vref]
    lappend lines [format "held 3 %.9e %.9e %g" [held_charge $caps_p $up_n $rest] \
        [held_charge $caps_n $down_p $rest] $vref]

    # conversion 0 raises N, conversion 1 raises P
    foreach conversion {0 1} input_p {1.05 0.15} input_n {0.15 1.05} {
        set levels_p [start_levels]
        set levels_n [start_levels]
        set charge_p [expr {[total $caps_p $cp_p] * $input_p - [top $caps_p $cp_p 0.0 $levels_p] * [total $caps_p $cp_p]}]
        set charge_n [expr {[total $caps_n $cp_n] * $input_n - [top $caps_n $cp_n 0.0 $levels_n] * [total $caps_n $cp_n]}]
        for {set cycle 2} {$cycle <= 11} {incr cycle} {
            if {$cycle > 2} {
                set bit [expr {11 - $cycle}]
                set rising [expr {$bit >= 7 ? "${bit}u" : $bit}]
                if {$conversion == 0} {
                    set levels_n [raised $levels_n $rising]
                    if {$bit >= 7} {
                        set levels_p [lowered $levels_p ${bit}d]
                    }
                } else {
                    set levels_p [raised $levels_p $rising]
                    if {$bit >= 7} {
                        set levels_n [lowered $levels_n ${bit}d]
                    }
                }
            }
            lappend lines [format "sample %d %d %.9f %.9f %g" $conversion $cycle \
                [top $caps_p $cp_p $charge_p $levels_p] [top $caps_n $cp_n $charge_n $levels_n] $vref]
        }
    }
    return [join $lines \n]
}

# Expected step error of a capacitor in LSB of that sign's full scale
proc expected_error {caps_p cp_p caps_n cp_n conversion bit} {
    global vref
    set total_p [total $caps_p $cp_p]
    set total_n [total $caps_n $cp_n]
    set full 0.0
    foreach index {8 7 6 5 4 3 2 1 0} {
        if {$conversion == 0} {
            set lower [expr {$index >= 7 ? [dict get $caps_n ${index}u] : [dict get $caps_n $index]}]
            set upper [expr {$index >= 7 ? [dict get $caps_p ${index}d] : 0.0}]
            set step($index) [expr {$vref * ($lower / $total_n + $upper / $total_p)}]
        } else {
            set lower [expr {$index >= 7 ? [dict get $caps_p ${index}u] : [dict get $caps_p $index]}]
            set upper [expr {$index >= 7 ? [dict get $caps_n ${index}d] : 0.0}]
            set step($index) [expr {$vref * ($lower / $total_p + $upper / $total_n)}]
        }
        set full [expr {$full + $step($index)}]
    }
    return [expr {$step($bit) / ($full / 511.0) - (1 << $bit)}]
}

proc figures_of {text} {
    core::figures [lindex [dict values [core::parse $text]] 0]
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ------------------------------------------------------------------------------
# Known Cp and Ct
# ------------------------------------------------------------------------------

test core-known-1 {Cp and Ct of each side come back} -body {
    set figures [figures_of [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    list [near [dict get $figures cp_p_ff] 150.0 0.01] \
         [near [dict get $figures cp_n_ff] 190.0 0.01] \
         [near [dict get $figures ct_p_pf] 6.144 1e-4] \
         [near [dict get $figures ct_n_pf] 6.144 1e-4] \
         [near [dict get $figures held_misfit_pct] 0.0 1e-6]
} -result {1 1 1 1 1}

test core-known-2 {full-scale shortfall is Cp / (Ct + Cp), the worse side counts} -body {
    set figures [figures_of [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    set expected_p [expr {100.0 * 150e-15 / (6.144e-12 + 150e-15)}]
    set expected_n [expr {100.0 * 190e-15 / (6.144e-12 + 190e-15)}]
    list [near [dict get $figures full_scale_p_pct] $expected_p 1e-5] \
         [near [dict get $figures full_scale_n_pct] $expected_n 1e-5] \
         [near [dict get $figures full_scale_pct] $expected_n 1e-5]
} -result {1 1 1}

test core-known-3 {worse side picked with P worse} -body {
    set figures [figures_of [synthetic [capacitors] 190e-15 [capacitors] 150e-15]]
    set expected [expr {100.0 * 190e-15 / (6.144e-12 + 190e-15)}]
    list [near [dict get $figures full_scale_p_pct] $expected 1e-5] \
         [near [dict get $figures full_scale_pct] $expected 1e-5]
} -result {1 1}

test core-known-4 {a larger array scales Ct and Cp together} -body {
    set large [capacitors [dict create 8u 1.1 8d 1.1 7u 1.1 7d 1.1 6 1.1 5 1.1 4 1.1 3 1.1 2 1.1 1 1.1 0 1.1 dummy 1.1]]
    set figures [figures_of [synthetic $large 200e-15 [capacitors] 200e-15]]
    list [near [dict get $figures ct_p_pf] [expr {1.1 * 6.144}] 1e-4] \
         [near [dict get $figures ct_n_pf] 6.144 1e-4] \
         [near [dict get $figures cp_p_ff] 200.0 0.01]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Step errors
# ------------------------------------------------------------------------------

test core-steps-1 {ideal arrays with equal Cp give no step error} -body {
    set figures [figures_of [synthetic [capacitors] 170e-15 [capacitors] 170e-15]]
    list [near [dict get $figures weight_err_lsb] 0.0 1e-4] \
         [near [dict get $figures pn_err_lsb] 0.0 1e-4]
} -result {1 1}

test core-steps-2 {a large capacitor 5 on P shows in the P-driven sign only} -body {
    set caps_p [capacitors [dict create 5 1.01]]
    set figures [figures_of [synthetic $caps_p 170e-15 [capacitors] 170e-15]]
    set expected [expected_error $caps_p 170e-15 [capacitors] 170e-15 1 5]
    set other [expected_error $caps_p 170e-15 [capacitors] 170e-15 0 5]
    list [near [dict get $figures weight_err_c5_neg] $expected 1e-3] \
         [near [dict get $figures weight_err_c5_pos] $other 1e-3] \
         [near [dict get $figures weight_err_lsb] $expected 1e-3] \
         [expr {[dict get $figures pn_err_c5] > 0.25}] \
         [expr {$expected > 0.25}]
} -result {1 1 1 1 1}

test core-steps-3 {the same on N shows in the other sign} -body {
    set caps_n [capacitors [dict create 5 1.01]]
    set figures [figures_of [synthetic [capacitors] 170e-15 $caps_n 170e-15]]
    set expected [expected_error [capacitors] 170e-15 $caps_n 170e-15 0 5]
    set other [expected_error [capacitors] 170e-15 $caps_n 170e-15 1 5]
    list [near [dict get $figures weight_err_c5_pos] $expected 1e-3] \
         [near [dict get $figures weight_err_c5_neg] $other 1e-3] \
         [near [dict get $figures weight_err_lsb] $expected 1e-3] \
         [expr {[dict get $figures pn_err_c5] < -0.25}]
} -result {1 1 1 1}

test core-steps-4 {a small VREF half of capacitor 8 shows in both signs} -body {
    set caps_p [capacitors [dict create 8d 0.995]]
    set figures [figures_of [synthetic $caps_p 170e-15 [capacitors] 170e-15]]
    set pos [expected_error $caps_p 170e-15 [capacitors] 170e-15 0 8]
    set neg [expected_error $caps_p 170e-15 [capacitors] 170e-15 1 8]
    list [near [dict get $figures weight_err_c8_pos] $pos 1e-3] \
         [near [dict get $figures weight_err_c8_neg] $neg 1e-3] \
         [expr {$pos < -0.2}]
} -result {1 1 1}

test core-steps-5 {unequal Cp makes the steps of 6 to 0 sign-dependent} -body {
    set figures [figures_of [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    set expected [expected_error [capacitors] 150e-15 [capacitors] 190e-15 0 6]
    list [near [dict get $figures weight_err_c6_pos] $expected 1e-3] \
         [expr {abs($expected) > 0.05}] \
         [expr {[dict get $figures pn_err_c6] > 0.05}]
} -result {1 1 1}

test core-swings-1 {swings for the model: sampled inputs and full-scale sums} -body {
    set data [lindex [dict values [core::parse [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]] 0]
    set swings [core::swings $data]
    set sum_p [expr {511 * 12e-15 / (6.144e-12 + 150e-15)}]
    set sum_n [expr {511 * 12e-15 / (6.144e-12 + 190e-15)}]
    list [near [dict get $swings vd_0_2] 0.9 1e-6] [near [dict get $swings vd_1_2] -0.9 1e-6] \
         [expr {abs([dict get $swings vd_0_11]) < 0.05}] \
         [near [dict get $swings sum_p] $sum_p 1e-6] [near [dict get $swings sum_n] $sum_n 1e-6] \
         [near [dict get $swings vref] 0.9 1e-9]
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Swapped sides and signs
# ------------------------------------------------------------------------------

test core-swap-1 {top-plate columns exchanged} -body {
    set text [synthetic [capacitors] 150e-15 [capacitors] 190e-15]
    set swapped {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "sample"} {
            lassign $line key conversion cycle p n v
            set line "sample $conversion $cycle $n $p $v"
        }
        lappend swapped $line
    }
    error_of {figures_of [join $swapped \n]}
} -result {core: conversion 0, capacitor 8: the N plate did not rise}

test core-swap-2 {conversions exchanged} -body {
    set text [string map {"sample 0 " "sample x " "sample 1 " "sample 0 "} \
        [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    set text [string map {"sample x " "sample 1 "} $text]
    error_of {figures_of $text}
} -result {core: conversion 0, capacitor 8: the N plate did not rise}

test core-swap-3 {held charges of the wrong sign} -body {
    set text {}
    foreach line [split [synthetic [capacitors] 150e-15 [capacitors] 190e-15] \n] {
        if {[lindex $line 0] eq "held"} {
            lassign $line key step p n v
            set line [format "held %s %.9e %.9e %s" $step [expr {-$p}] [expr {-$n}] $v]
        }
        lappend text $line
    }
    error_of {figures_of [join $text \n]}
} -result {core: held step 0: the P input charge has the wrong sign}

test core-swap-4 {held columns exchanged} -body {
    set text {}
    foreach line [split [synthetic [capacitors [dict create 8u 1.05 8d 1.05]] 150e-15 [capacitors] 190e-15] \n] {
        if {[lindex $line 0] eq "held" && [lindex $line 1] in {0 1}} {
            lassign $line key step p n v
            set line "held $step $n $p $v"
        }
        lappend text $line
    }
    error_of {figures_of [join $text \n]}
} -result {core: held step 0: the P input charge has the wrong sign}

# ------------------------------------------------------------------------------
# Known capacitor check
# ------------------------------------------------------------------------------

test core-check-1 {50 fF on P is found on P} -body {
    set text "case bare 0\n[synthetic [capacitors] 150e-15 [capacitors] 150e-15]\n"
    append text "case known 50e-15\n[synthetic [capacitors] 200e-15 [capacitors] 150e-15]\n"
    set figures [core::check [core::parse $text]]
    list [near [dict get $figures cp_added_p_ff] 50.0 0.01] \
         [near [dict get $figures cp_added_n_ff] 0.0 0.01] \
         [near [dict get $figures cp_added_err_pct] 0.0 0.02] \
         [near [dict get $figures check_err_pct] 0.0 0.02]
} -result {1 1 1 1}

test core-check-2 {50 fF found on N reads as missing on P} -body {
    set text "case bare 0\n[synthetic [capacitors] 150e-15 [capacitors] 150e-15]\n"
    append text "case known 50e-15\n[synthetic [capacitors] 150e-15 [capacitors] 200e-15]\n"
    set figures [core::check [core::parse $text]]
    list [near [dict get $figures cp_added_err_pct] -100.0 0.05] \
         [near [dict get $figures cp_added_n_pct] 100.0 0.05] \
         [near [dict get $figures check_err_pct] 100.0 0.05]
} -result {1 1 1}

test core-check-4 {the larger of the two check errors counts, N larger} -body {
    set text "case bare 0\n[synthetic [capacitors] 150e-15 [capacitors] 150e-15]\n"
    append text "case known 50e-15\n[synthetic [capacitors] 199e-15 [capacitors] 152e-15]\n"
    set figures [core::check [core::parse $text]]
    list [near [dict get $figures cp_added_err_pct] -2.0 0.05] \
         [near [dict get $figures check_err_pct] 4.0 0.05]
} -result {1 1}

test core-check-5 {the larger of the two check errors counts, P larger} -body {
    set text "case bare 0\n[synthetic [capacitors] 150e-15 [capacitors] 150e-15]\n"
    append text "case known 50e-15\n[synthetic [capacitors] 196e-15 [capacitors] 151e-15]\n"
    set figures [core::check [core::parse $text]]
    list [near [dict get $figures cp_added_n_pct] 2.0 0.05] \
         [near [dict get $figures check_err_pct] 8.0 0.05]
} -result {1 1}

test core-check-3 {a check without its bare case fails} -body {
    set text "case known 50e-15\n[synthetic [capacitors] 150e-15 [capacitors] 150e-15]\n"
    error_of {core::check [core::parse $text]}
} -result {core: the check needs a case named bare}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test core-input-1 {no log} -body {
    error_of {core::read_text [file join [temporaryDirectory] no_such_run.log]}
} -match glob -result {core: no log *}

test core-input-2 {empty log} -body {
    error_of {core::parse ""}
} -result {core: no samples in the log}

test core-input-3 {a missing sample} -body {
    set text [synthetic [capacitors] 150e-15 [capacitors] 190e-15]
    set text [join [lsearch -all -inline -not -glob [split $text \n] "sample 1 7 *"] \n]
    error_of {core::parse $text}
} -result {core: case core has no sample 1 7}

test core-input-4 {a missing held step} -body {
    set text [synthetic [capacitors] 150e-15 [capacitors] 190e-15]
    set text [join [lsearch -all -inline -not -glob [split $text \n] "held 2 *"] \n]
    error_of {core::parse $text}
} -result {core: case core has no held step 2}

test core-input-5 {a garbled value} -body {
    set text [string map {"sample 0 5 " "sample 0 5 0.7x"} [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    error_of {core::parse $text}
} -match glob -result {core: sample '0.7x*' is not a number}

test core-input-6 {a short line} -body {
    set text "[synthetic [capacitors] 150e-15 [capacitors] 190e-15]\nsample 0 3 0.5"
    error_of {core::parse $text}
} -result {core: unparsed line 'sample 0 3 0.5'}

test core-input-7 {a repeated sample} -body {
    set text "[synthetic [capacitors] 150e-15 [capacitors] 190e-15]\nsample 0 3 0.5 0.5 0.9"
    error_of {core::parse $text}
} -result {core: sample 0 3 appears twice}

test core-input-8 {ngspice's own measure lines are passed over} -body {
    set text "sample              =  1.0\n[synthetic [capacitors] 150e-15 [capacitors] 190e-15]"
    set figures [figures_of $text]
    near [dict get $figures cp_p_ff] 150.0 0.01
} -result 1

test core-input-9 {the script fails on a garbled log} -body {
    set path [makeFile "held 0 1 2\n" core_garbled.log]
    list [catch {exec [info nameofexecutable] [file join $::root scripts core.tcl] $path} message] \
         [string match "*unparsed line*" $message]
} -result {1 1}

cleanupTests

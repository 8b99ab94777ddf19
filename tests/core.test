# ==============================================================================
# core.test  Core bench arithmetic: weights, full scale, Cp and Ct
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
# Ideal charge sharing on two floating top plates with a Cp each. The held
# steps give the charge that a source holding the top plate delivers, and
# the four conversions the top-plate voltages, as the deck prints them.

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

# Top-plate voltage for a held charge. The plate may carry an extra
# capacitance above the knee, as the comparator's input does near the top of
# the range.
set knee 0.85

proc top {caps cp charge levels {extra 0.0}} {
    global knee
    set held $charge
    dict for {name value} $caps {
        set held [expr {$held + $value * [dict get $levels $name]}]
    }
    set linear [total $caps $cp]
    set voltage [expr {$held / $linear}]
    if {$voltage > $knee} {
        set voltage [expr {($held + $extra * $knee) / ($linear + $extra)}]
    }
    return $voltage
}

# Charge held by a plate at a voltage, the inverse of top
proc held {caps cp voltage levels {extra 0.0}} {
    global knee
    set charge [expr {[total $caps $cp] * $voltage + $extra * max(0.0, $voltage - $knee)}]
    dict for {name value} $caps {
        set charge [expr {$charge - $value * [dict get $levels $name]}]
    }
    return $charge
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

# Side whose UP line rises for each capacitor, per conversion
set drives {
    0 {8 n 7 n 6 n 5 n 4 n 3 n 2 n 1 n 0 n}
    1 {8 p 7 p 6 p 5 p 4 p 3 p 2 p 1 p 0 p}
    2 {8 n 7 p 6 p 5 p 4 p 3 p 2 p 1 p 0 p}
    3 {8 p 7 n 6 n 5 n 4 n 3 n 2 n 1 n 0 n}
}
set half [expr {0.9 / 2048}]
set inputs [list 0 {1.05 0.15} 1 {0.15 1.05} 2 [list [expr {0.6 + $half}] [expr {0.6 - $half}]] \
    3 [list [expr {0.6 - $half}] [expr {0.6 + $half}]]]

proc synthetic {caps_p cp_p caps_n cp_n {conversions {0 1 2 3}} {extra 0.0}} {
    global vref drives inputs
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

    # conversions as the drive runs them
    foreach conversion $conversions {
        lassign [dict get $inputs $conversion] input_p input_n
        set levels(p) [start_levels]
        set levels(n) [start_levels]
        set charge(p) [held $caps_p $cp_p $input_p $levels(p) $extra]
        set charge(n) [held $caps_n $cp_n $input_n $levels(n) $extra]
        for {set cycle 2} {$cycle <= 11} {incr cycle} {
            if {$cycle > 2} {
                set bit [expr {11 - $cycle}]
                set side [dict get $drives $conversion $bit]
                set other [expr {$side eq "p" ? "n" : "p"}]
                set levels($side) [raised $levels($side) [expr {$bit >= 7 ? "${bit}u" : $bit}]]
                if {$bit >= 7} {
                    set levels($other) [lowered $levels($other) ${bit}d]
                }
            }
            lappend lines [format "sample %d %d %.12f %.12f %g" $conversion $cycle \
                [top $caps_p $cp_p $charge(p) $levels(p) $extra] \
                [top $caps_n $cp_n $charge(n) $levels(n) $extra] $vref]
        }
    }
    return [join $lines \n]
}

# Magnitudes of a conversion's differential steps for linear plates, and
# their sum, as {steps full}
proc expected_steps {caps_p cp_p caps_n cp_n conversion} {
    global vref drives
    set caps(p) $caps_p
    set caps(n) $caps_n
    set totals(p) [total $caps_p $cp_p]
    set totals(n) [total $caps_n $cp_n]
    set steps [dict create]
    set full 0.0
    foreach index {8 7 6 5 4 3 2 1 0} {
        set side [dict get $drives $conversion $index]
        set other [expr {$side eq "p" ? "n" : "p"}]
        set rising [dict get $caps($side) [expr {$index >= 7 ? "${index}u" : $index}]]
        set falling [expr {$index >= 7 ? [dict get $caps($other) ${index}d] : 0.0}]
        set step [expr {$vref * ($rising / $totals($side) + $falling / $totals($other))}]
        dict set steps $index $step
        set full [expr {$full + $step}]
    }
    return [list $steps $full]
}

# Expected step error of a capacitor in LSB of that conversion's steps
proc expected_error {caps_p cp_p caps_n cp_n conversion bit} {
    lassign [expected_steps $caps_p $cp_p $caps_n $cp_n $conversion] steps full
    return [expr {[dict get $steps $bit] / ($full / 511.0) - (1 << $bit)}]
}

# Expected P-driven step less N-driven step of the near-zero conversions
proc expected_pn {caps_p cp_p caps_n cp_n bit} {
    lassign [expected_steps $caps_p $cp_p $caps_n $cp_n 2] steps_2 full_2
    lassign [expected_steps $caps_p $cp_p $caps_n $cp_n 3] steps_3 full_3
    set lsb [expr {($full_2 + $full_3) / (2.0 * 511)}]
    set difference [expr {([dict get $steps_2 $bit] - [dict get $steps_3 $bit]) / $lsb}]
    return [expr {$bit == 8 ? -$difference : $difference}]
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

test core-steps-2 {a large capacitor 5 on P shows in the sign that drives it} -body {
    set caps_p [capacitors [dict create 5 1.01]]
    set figures [figures_of [synthetic $caps_p 170e-15 [capacitors] 170e-15]]
    set expected [expected_error $caps_p 170e-15 [capacitors] 170e-15 2 5]
    set other [expected_error $caps_p 170e-15 [capacitors] 170e-15 3 5]
    list [near [dict get $figures weight_err_c5_pos] $expected 1e-3] \
         [near [dict get $figures weight_err_c5_neg] $other 1e-3] \
         [near [dict get $figures weight_err_lsb] $expected 1e-3] \
         [expr {[dict get $figures pn_err_c5] > 0.25}] \
         [expr {$expected > 0.25}]
} -result {1 1 1 1 1}

test core-steps-3 {the same on N shows in the other sign} -body {
    set caps_n [capacitors [dict create 5 1.01]]
    set figures [figures_of [synthetic [capacitors] 170e-15 $caps_n 170e-15]]
    set expected [expected_error [capacitors] 170e-15 $caps_n 170e-15 3 5]
    set other [expected_error [capacitors] 170e-15 $caps_n 170e-15 2 5]
    list [near [dict get $figures weight_err_c5_neg] $expected 1e-3] \
         [near [dict get $figures weight_err_c5_pos] $other 1e-3] \
         [near [dict get $figures weight_err_lsb] $expected 1e-3] \
         [expr {[dict get $figures pn_err_c5] < -0.25}]
} -result {1 1 1 1}

test core-steps-4 {a small VREF half of capacitor 8 on P shows where it falls} -body {
    set caps_p [capacitors [dict create 8d 0.995]]
    set figures [figures_of [synthetic $caps_p 170e-15 [capacitors] 170e-15]]
    set pos [expected_error $caps_p 170e-15 [capacitors] 170e-15 2 8]
    set neg [expected_error $caps_p 170e-15 [capacitors] 170e-15 3 8]
    list [near [dict get $figures weight_err_c8_pos] $pos 1e-3] \
         [near [dict get $figures weight_err_c8_neg] $neg 1e-3] \
         [expr {$pos < -0.2}] \
         [expr {abs($neg) < 0.05}]
} -result {1 1 1 1}

test core-steps-5 {unequal Cp makes the steps of 6 to 0 sign-dependent} -body {
    set figures [figures_of [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    set expected [expected_error [capacitors] 150e-15 [capacitors] 190e-15 2 6]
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
# Weights near zero
# ------------------------------------------------------------------------------

test core-near-1 {known weights come back in both signs, with P against N} -body {
    set caps_p [capacitors [dict create 7u 1.004 5 1.01 2 0.97]]
    set caps_n [capacitors [dict create 8u 0.998 6 1.006 1 1.05]]
    set figures [figures_of [synthetic $caps_p 150e-15 $caps_n 190e-15]]
    set misses {}
    foreach bit {8 7 6 5 4 3 2 1 0} {
        foreach conversion {2 3} sign {pos neg} {
            set expected [expected_error $caps_p 150e-15 $caps_n 190e-15 $conversion $bit]
            if {![near [dict get $figures weight_err_c${bit}_$sign] $expected 1e-4]} {
                lappend misses weight_err_c${bit}_$sign
            }
        }
        set expected [expected_pn $caps_p 150e-15 $caps_n 190e-15 $bit]
        if {![near [dict get $figures pn_err_c$bit] $expected 1e-4]} {
            lappend misses pn_err_c$bit
        }
    }
    set misses
} -result {}

test core-near-2 {capacitor 5 of P at half its size} -body {
    set caps_p [capacitors [dict create 5 0.5]]
    set figures [figures_of [synthetic $caps_p 170e-15 [capacitors] 170e-15]]
    set expected [expected_error $caps_p 170e-15 [capacitors] 170e-15 2 5]
    list [near $expected -15.5 0.25] \
         [near [dict get $figures weight_err_c5_pos] $expected 1e-3] \
         [near [dict get $figures weight_err_lsb] [expr {abs($expected)}] 1e-3] \
         [near [dict get $figures pn_err_c5] -15.5 0.25]
} -result {1 1 1 1}

test core-near-3 {capacitor 0 of N at twice its size} -body {
    set caps_n [capacitors [dict create 0 2.0]]
    set figures [figures_of [synthetic [capacitors] 170e-15 $caps_n 170e-15]]
    list [near [dict get $figures weight_err_c0_neg] [expr {2.0 * 511 / 512 - 1}] 0.01] \
         [near [dict get $figures weight_err_c0_pos] 0.0 0.01] \
         [near [dict get $figures weight_err_lsb] [dict get $figures weight_err_c0_neg] 1e-9] \
         [near [dict get $figures pn_err_c0] -1.0 0.01]
} -result {1 1 1 1}

test core-near-4 {worst weight picked with the N-driven sign worse} -body {
    set caps_p [capacitors [dict create 4 1.02]]
    set caps_n [capacitors [dict create 3 0.94]]
    set figures [figures_of [synthetic $caps_p 170e-15 $caps_n 170e-15]]
    set pos [dict get $figures weight_err_c4_pos]
    set neg [dict get $figures weight_err_c3_neg]
    list [expr {abs($neg) > abs($pos) + 0.1}] \
         [near [dict get $figures weight_err_lsb] [expr {abs($neg)}] 1e-9] \
         [near [dict get $figures pn_err_lsb] [expr {abs([dict get $figures pn_err_c3])}] 1e-9] \
         [expr {abs([dict get $figures pn_err_c3]) > abs([dict get $figures pn_err_c4]) + 0.1}]
} -result {1 1 1 1}

test core-near-5 {worst weight picked with the P-driven sign worse} -body {
    set caps_p [capacitors [dict create 4 1.03]]
    set caps_n [capacitors [dict create 3 0.98]]
    set figures [figures_of [synthetic $caps_p 170e-15 $caps_n 170e-15]]
    set pos [dict get $figures weight_err_c4_pos]
    set neg [dict get $figures weight_err_c3_neg]
    list [expr {abs($pos) > abs($neg) + 0.1}] \
         [near [dict get $figures weight_err_lsb] [expr {abs($pos)}] 1e-9] \
         [near [dict get $figures pn_err_lsb] [expr {abs([dict get $figures pn_err_c4])}] 1e-9] \
         [expr {abs([dict get $figures pn_err_c4]) > abs([dict get $figures pn_err_c3]) + 0.1}]
} -result {1 1 1 1}

test core-near-6 {plate capacitance above the knee bends full scale only} -body {
    set figures [figures_of [synthetic [capacitors] 150e-15 [capacitors] 150e-15 {0 1 2 3} 130e-15]]
    list [expr {[dict get $figures weight_err_full_scale_lsb] > 0.5}] \
         [near [dict get $figures weight_err_lsb] 0.0 1e-4] \
         [near [dict get $figures pn_err_lsb] 0.0 1e-4]
} -result {1 1 1}

test core-near-7 {a drive that the top plates contradict} -body {
    set saved $inputs
    dict set inputs 2 [list [expr {0.6 + 7 * $half}] [expr {0.6 - 7 * $half}]]
    set text [synthetic [capacitors] 170e-15 [capacitors] 170e-15]
    set inputs $saved
    error_of {figures_of $text}
} -result {core: conversion 2, capacitor 0: the drive raises UPP0, but the N plate is not higher}

test core-near-8 {near-zero conversions exchanged} -body {
    set text [string map {"sample 2 " "sample x " "sample 3 " "sample 2 "} \
        [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    set text [string map {"sample x " "sample 3 "} $text]
    error_of {figures_of $text}
} -result {core: conversion 2, capacitor 8: the drive raises UPN8, but the P plate is not higher}

test core-near-9 {near-zero top-plate columns exchanged} -body {
    set swapped {}
    foreach line [split [synthetic [capacitors] 150e-15 [capacitors] 190e-15] \n] {
        if {[lindex $line 0] eq "sample" && [lindex $line 1] in {2 3}} {
            lassign $line key conversion cycle p n v
            set line "sample $conversion $cycle $n $p $v"
        }
        lappend swapped $line
    }
    error_of {figures_of [join $swapped \n]}
} -result {core: conversion 2, capacitor 8: the drive raises UPN8, but the P plate is not higher}

test core-near-10 {an UPP line that moves the N array} -body {
    set saved $drives
    dict set drives 2 5 n
    set text [synthetic [capacitors] 150e-15 [capacitors] 190e-15]
    set drives $saved
    error_of {figures_of $text}
} -result {core: conversion 2, capacitor 5: the P plate did not rise}

test core-near-11 {a VREF half that does not fall, its capacitance kept as Cp} -body {
    set text [synthetic [capacitors [dict create 7d 0.0]] 918e-15 [capacitors] 150e-15]
    error_of {core::weights [lindex [dict values [core::parse $text]] 0]}
} -result {core: conversion 3, capacitor 7: the P plate did not fall}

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

test core-input-10 {a missing near-zero conversion} -body {
    set text [synthetic [capacitors] 150e-15 [capacitors] 190e-15 {0 1 2}]
    error_of {core::parse $text}
} -result {core: case core has no sample 3 2}

test core-input-11 {a garbled near-zero sample} -body {
    set text [string map {"sample 3 9 " "sample 3 9 0.6e"} [synthetic [capacitors] 150e-15 [capacitors] 190e-15]]
    error_of {core::parse $text}
} -match glob -result {core: sample '0.6e*' is not a number}

test core-input-12 {a conversion the deck does not run} -body {
    set text "[synthetic [capacitors] 150e-15 [capacitors] 190e-15]\nsample 4 3 0.5 0.5 0.9"
    error_of {core::parse $text}
} -result {core: unparsed line 'sample 4 3 0.5 0.5 0.9'}

test core-input-13 {the check log holds the full-scale pair alone} -body {
    set text "case bare 0\n[synthetic [capacitors] 150e-15 [capacitors] 150e-15 {0 1}]\n"
    append text "case known 50e-15\n[synthetic [capacitors] 200e-15 [capacitors] 150e-15 {0 1}]\n"
    set figures [core::check [core::parse $text {0 1}]]
    list [near [dict get $figures cp_added_p_ff] 50.0 0.01] \
         [error_of {core::parse $text}] \
         [error_of {core::parse "$text\nsample 2 2 0.6 0.6 0.9" {0 1}}]
} -result {1 {core: case bare has no sample 2 2} {core: unparsed line 'sample 2 2 0.6 0.6 0.9'}}

test core-input-14 {the script reads a whole bench log} -body {
    set path [makeFile [synthetic [capacitors] 150e-15 [capacitors] 190e-15] core_bench.log]
    set output [exec [info nameofexecutable] [file join $::root scripts core.tcl] $path]
    list [regexp -line {^weight_err_lsb = } $output] \
         [regexp -line {^weight_err_full_scale_lsb = } $output] \
         [regexp -line {^cp_p_ff = 150} $output]
} -result {1 1 1}

test core-input-9 {the script fails on a garbled log} -body {
    set path [makeFile "held 0 1 2\n" core_garbled.log]
    list [catch {exec [info nameofexecutable] [file join $::root scripts core.tcl] $path} message] \
         [string match "*unparsed line*" $message]
} -result {1 1}

cleanupTests

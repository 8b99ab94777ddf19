# ==============================================================================
# core.tcl  Capacitor steps, full scale, Cp and Ct from the core bench
# ==============================================================================

package require Tcl 8.6

namespace eval core {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable capacitors {8u 8d 7u 7d 6 5 4 3 2 1 0}
    variable units 511
    variable conversions {0 1 2 3}
}

# ------------------------------------------------------------------------------
# Method
# ------------------------------------------------------------------------------
# With the switch open a top plate keeps its charge, so a bottom plate that
# moves by dB moves it by C * dB / S, with S = Ct + Cp, and each step gives
# a = C / S. Across the two full-scale conversions every capacitor of a side
# moves once, so the sum of a side's a is its full-scale step over VREF. The
# dummy unit never moves and is taken equal to capacitor 0, as drawn. Then
# Cp / (Ct + Cp) = 1 - sum(a) - a0.
#
# Voltages fix only ratios. The farads come from the held steps before
# conversion 0, where the inputs hold the top plates through the closed
# switches and take exactly the switched capacitors' charge. VREF's charge
# can't serve, because each bottom plate's own capacitance draws from it too.
#
# The capacitor weights come from conversions 2 and 3, which start half an
# LSB either side of zero and take the path of the codes at midscale. At
# full scale a plate near 1.05 V carries more of the comparator's input
# capacitance than one near 0.15 V, which bends the transfer smoothly but
# moves no code threshold, so the full-scale step error is printed for
# reference only.

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

proc core::read_text {path} {
    if {![file isfile $path]} {
        error "core: no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc core::value {field what} {
    variable number
    if {![regexp "^$number\$" $field]} {
        error "core: $what '$field' is not a number"
    }
    return [expr {double($field)}]
}

# Lines "case NAME EXTRA", "held STEP P N VREF" and "sample CONVERSION CYCLE
# TOPP TOPN VREF". Returns a dictionary of cases, each with its extra
# capacitance, held charges and samples; a log with no case line is one case
# named core. Every cycle of every listed conversion must be present, and no
# other.
proc core::parse {text {conversions {}}} {
    if {$conversions eq ""} {
        set conversions $core::conversions
    }
    set cases [dict create]
    set name core
    set extra 0.0
    set started 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        if {$key ni {case held sample} || [lindex $fields 1] eq "="} {
            continue
        }
        if {$key eq "case"} {
            if {[llength $fields] != 3} {
                error "core: unparsed line '$line'"
            }
            set name [lindex $fields 1]
            set extra [value [lindex $fields 2] "extra capacitance"]
            if {[dict exists $cases $name]} {
                error "core: case $name appears twice"
            }
            dict set cases $name [dict create extra $extra held {} samples {}]
            continue
        }
        if {![dict exists $cases $name]} {
            dict set cases $name [dict create extra $extra held {} samples {}]
        }
        if {$key eq "held"} {
            if {[llength $fields] != 5 || [lindex $fields 1] ni {0 1 2 3}} {
                error "core: unparsed line '$line'"
            }
            set index [lindex $fields 1]
            set table held
            set first 2
        } else {
            if {[llength $fields] != 6 || [lindex $fields 1] ni $conversions
                || ![string is integer -strict [lindex $fields 2]]} {
                error "core: unparsed line '$line'"
            }
            set index [lindex $fields 1],[lindex $fields 2]
            set table samples
            set first 3
        }
        set values {}
        foreach field [lrange $fields $first end] {
            lappend values [value $field $key]
        }
        if {[dict exists $cases $name $table $index]} {
            error "core: $key [string map {, " "} $index] appears twice"
        }
        dict set cases $name $table $index $values
    }
    if {[dict size $cases] == 0} {
        error "core: no samples in the log"
    }
    dict for {name data} $cases {
        foreach step {0 1 2 3} {
            if {![dict exists $data held $step]} {
                error "core: case $name has no held step $step"
            }
        }
        foreach conversion $conversions {
            for {set cycle 2} {$cycle <= 11} {incr cycle} {
                if {![dict exists $data samples $conversion,$cycle]} {
                    error "core: case $name has no sample $conversion $cycle"
                }
            }
        }
        if {[dict size [dict get $data samples]] != 10 * [llength $conversions]} {
            error "core: case $name holds samples of other cycles"
        }
    }
    return $cases
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# The capacitor that moves in a cycle and the name of its half on each side:
# the half that rises on the lower side and the one that falls on the higher.
proc core::moving {cycle} {
    set bit [expr {11 - $cycle}]
    if {$bit >= 7} {
        return [list $bit ${bit}u ${bit}d]
    }
    return [list $bit $bit {}]
}

# Top-plate steps of every cycle: dict conversion,cycle -> {dP dN vref}
proc core::steps {data {conversions {0 1}}} {
    set steps [dict create]
    foreach conversion $conversions {
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            lassign [dict get $data samples $conversion,[expr {$cycle - 1}]] p0 n0 v0
            lassign [dict get $data samples $conversion,$cycle] p1 n1 v1
            if {$v0 <= 0 || $v1 <= 0} {
                error "core: VREF is not positive in conversion $conversion"
            }
            dict set steps $conversion,$cycle [list [expr {$p1 - $p0}] [expr {$n1 - $n0}] \
                [expr {($v0 + $v1) / 2.0}]]
        }
    }
    return $steps
}

# Ratios C / S of every capacitor of each side. Conversion 0 raises the N
# side's capacitors and lowers the P side's VREF halves; conversion 1 the
# reverse. A step against that direction means swapped sides or signs.
proc core::ratios {steps} {
    set ratios [dict create]
    foreach conversion {0 1} lower {n p} higher {p n} {
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            lassign [dict get $steps $conversion,$cycle] dp dn vref
            lassign [moving $cycle] bit rising falling
            set up [expr {$lower eq "n" ? $dn : $dp}]
            set down [expr {$lower eq "n" ? $dp : $dn}]
            if {$up <= 0} {
                error "core: conversion $conversion, capacitor $bit: the [string toupper $lower] plate did not rise"
            }
            dict set ratios $lower,$rising [expr {$up / $vref}]
            if {$falling ne ""} {
                if {$down >= 0} {
                    error "core: conversion $conversion, capacitor $bit: the [string toupper $higher] plate did not fall"
                }
                dict set ratios $higher,$falling [expr {-$down / $vref}]
            }
        }
    }
    return $ratios
}

# Sum of the ratios of a side; with the dummy when asked.
proc core::ratio_sum {ratios side {dummy 0}} {
    variable capacitors
    set sum 0.0
    foreach name $capacitors {
        set sum [expr {$sum + [dict get $ratios $side,$name]}]
    }
    if {$dummy} {
        set sum [expr {$sum + [dict get $ratios $side,0]}]
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Scale from the held steps
# ------------------------------------------------------------------------------

# Sum of each side's eleven switched capacitors in farads, from the charge
# that its input gives in the four held steps: step 0 raises the N side's
# UP capacitors and lowers the P side's VREF halves, step 2 the reverse, and
# steps 1 and 3 undo them. Returns {sum_p sum_n misfit_pct}, the misfit being
# the largest difference of a fall's charge from its rise's.
proc core::switched {data} {
    foreach step {0 1 2 3} {
        lassign [dict get $data held $step] charge_p charge_n vref
        if {$vref <= 0} {
            error "core: VREF is not positive in held step $step"
        }
        set p($step) $charge_p
        set n($step) $charge_n
        set v($step) $vref
    }
    foreach {step side wanted} {0 p 1 0 n -1 1 p -1 1 n 1 2 p -1 2 n 1 3 p 1 3 n -1} {
        set charge [set ${side}($step)]
        if {$charge * $wanted <= 0} {
            error "core: held step $step: the [string toupper $side] input charge has the wrong sign"
        }
    }
    set sum_p [expr {($p(0) / $v(0) - $p(1) / $v(1) - $p(2) / $v(2) + $p(3) / $v(3)) / 2.0}]
    set sum_n [expr {(-$n(0) / $v(0) + $n(1) / $v(1) + $n(2) / $v(2) - $n(3) / $v(3)) / 2.0}]
    set misfit 0.0
    foreach rise {0 2} fall {1 3} {
        foreach side {p n} {
            set up [set ${side}($rise)]
            set down [set ${side}($fall)]
            set misfit [expr {max($misfit, 100.0 * abs($up + $down) / abs($up))}]
        }
    }
    return [list $sum_p $sum_n $misfit]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Weights and full-scale figures of a bench log. The full-scale pair is
# checked first, so an error names the first conversion that fails.
proc core::figures {data} {
    set full_scale [full_scale $data]
    dict merge [weights $data] $full_scale
}

# Cp, Ct, the full-scale shortfall and the step error at full scale
proc core::full_scale {data} {
    variable units
    set steps [steps $data]
    set ratios [ratios $steps]
    lassign [switched $data] sum_p sum_n misfit
    set figures [dict create]

    # differential step against its binary share, for reference
    set worst 0.0
    foreach conversion {0 1} {
        set total 0.0
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            lassign [dict get $steps $conversion,$cycle] dp dn
            set total [expr {$total + $dp - $dn}]
        }
        if {($conversion == 0 && $total >= 0) || ($conversion == 1 && $total <= 0)} {
            error "core: conversion $conversion steps the wrong way"
        }
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            lassign [dict get $steps $conversion,$cycle] dp dn
            set bit [expr {11 - $cycle}]
            set error [expr {($dp - $dn) / ($total / $units) - (1 << $bit)}]
            set worst [expr {max($worst, abs($error))}]
        }
    }
    dict set figures weight_err_full_scale_lsb $worst

    # shortfall, Cp and Ct of each side
    set shortfall 0.0
    foreach side {p n} sum [list $sum_p $sum_n] {
        set ct_ratio [ratio_sum $ratios $side 1]
        set cp_ratio [expr {1.0 - $ct_ratio}]
        if {$cp_ratio <= 0} {
            error "core: the [string toupper $side] plate holds less than its capacitors"
        }
        set scale [expr {$sum / [ratio_sum $ratios $side]}]
        dict set figures full_scale_${side}_pct [expr {100.0 * $cp_ratio}]
        dict set figures cp_${side}_ff [expr {1e15 * $scale * $cp_ratio}]
        dict set figures ct_${side}_pf [expr {1e12 * $scale * $ct_ratio}]
        set shortfall [expr {max($shortfall, 100.0 * $cp_ratio)}]
    }
    dict set figures full_scale_pct $shortfall
    dict set figures held_misfit_pct $misfit
    return $figures
}

# The side whose UP line rises for capacitor bit in a near-zero conversion
proc core::driven {conversion bit} {
    switch -- $conversion {
        2 { return [expr {$bit == 8 ? "n" : "p"}] }
        3 { return [expr {$bit == 8 ? "p" : "n"}] }
    }
    error "core: no drive for conversion $conversion"
}

# Steps of the near-zero conversions. The drive must match the decision
# that the top plates give before each step, or the conversion is not the
# one the sequencer would make.
proc core::near_steps {data} {
    set steps [steps $data {2 3}]
    foreach conversion {2 3} {
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            set bit [expr {11 - $cycle}]
            set side [driven $conversion $bit]
            set other [expr {$side eq "p" ? "n" : "p"}]
            lassign [dict get $data samples $conversion,[expr {$cycle - 1}]] top_p top_n
            set higher [expr {$top_p > $top_n ? "p" : "n"}]
            if {$top_p == $top_n || $higher ne $other} {
                error "core: conversion $conversion, capacitor $bit: the drive raises\
                    UP[string toupper $side]$bit, but the [string toupper $other] plate is not higher"
            }
            lassign [dict get $steps $conversion,$cycle] dp dn
            set up [expr {$side eq "p" ? $dp : $dn}]
            set down [expr {$side eq "p" ? $dn : $dp}]
            if {$up <= 0} {
                error "core: conversion $conversion, capacitor $bit: the [string toupper $side] plate did not rise"
            }
            if {$bit >= 7 && $down >= 0} {
                error "core: conversion $conversion, capacitor $bit: the [string toupper $other] plate did not fall"
            }
        }
    }
    return $steps
}

# Capacitor weights from the conversions that start half an LSB either side
# of zero: each differential step against its binary share of the sum of the
# conversion's steps, and each capacitor's P-driven step against its N-driven
# step.
proc core::weights {data} {
    variable units
    set steps [near_steps $data]
    set figures [dict create]

    set worst 0.0
    foreach conversion {2 3} sign {pos neg} {
        set total 0.0
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            lassign [dict get $steps $conversion,$cycle] dp dn
            set total [expr {$total + abs($dp - $dn)}]
        }
        set full($conversion) $total
        for {set cycle 3} {$cycle <= 11} {incr cycle} {
            lassign [dict get $steps $conversion,$cycle] dp dn
            set bit [expr {11 - $cycle}]
            set step($conversion,$bit) [expr {abs($dp - $dn)}]
            set error [expr {$step($conversion,$bit) / ($total / $units) - (1 << $bit)}]
            dict set figures weight_err_c${bit}_$sign $error
            set worst [expr {max($worst, abs($error))}]
        }
    }

    set lsb [expr {($full(2) + $full(3)) / (2.0 * $units)}]
    set pn_worst 0.0
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set by_p [expr {[driven 2 $bit] eq "p" ? 2 : 3}]
        set by_n [expr {5 - $by_p}]
        set difference [expr {($step($by_p,$bit) - $step($by_n,$bit)) / $lsb}]
        dict set figures pn_err_c$bit $difference
        set pn_worst [expr {max($pn_worst, abs($difference))}]
    }
    dict set figures weight_err_lsb $worst
    dict set figures pn_err_lsb $pn_worst
    return $figures
}

# Differential input at the first and last decision of each conversion and
# each side's full-scale step over VREF, for a model that draws the
# comparator's charge apart from Cp.
proc core::swings {data} {
    set ratios [ratios [steps $data]]
    set swings [dict create sum_p [ratio_sum $ratios p] sum_n [ratio_sum $ratios n]]
    set levels {}
    foreach conversion {0 1} {
        foreach cycle {2 11} {
            lassign [dict get $data samples $conversion,$cycle] top_p top_n vref
            dict set swings vd_${conversion}_$cycle [expr {$top_p - $top_n}]
            lappend levels $vref
        }
    }
    dict set swings vref [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    return $swings
}

# Cp grown by a known capacitor on the P plate: the bare case against the
# case with the capacitor added. The N plate must not grow.
proc core::check {cases} {
    foreach name {bare known} {
        if {![dict exists $cases $name]} {
            error "core: the check needs a case named $name"
        }
    }
    set extra [dict get $cases known extra]
    if {$extra <= 0 || [dict get $cases bare extra] != 0} {
        error "core: the known case must add a capacitor and the bare case none"
    }
    set bare [full_scale [dict get $cases bare]]
    set known [full_scale [dict get $cases known]]
    set figures [dict create]
    foreach side {p n} {
        dict set figures cp_added_${side}_ff \
            [expr {[dict get $known cp_${side}_ff] - [dict get $bare cp_${side}_ff]}]
    }
    dict set figures extra_ff [expr {1e15 * $extra}]
    dict set figures cp_added_err_pct \
        [expr {100.0 * ([dict get $figures cp_added_p_ff] / (1e15 * $extra) - 1.0)}]
    dict set figures cp_added_n_pct \
        [expr {100.0 * [dict get $figures cp_added_n_ff] / (1e15 * $extra)}]
    dict set figures check_err_pct [expr {max(abs([dict get $figures cp_added_err_pct]),
                                              abs([dict get $figures cp_added_n_pct]))}]
    foreach name {cp_p_ff cp_n_ff ct_p_pf ct_n_pf full_scale_pct} {
        dict set figures bare_$name [dict get $bare $name]
    }
    return $figures
}

proc core::main {arguments} {
    global env
    set mode bench
    if {[lindex $arguments 0] eq "check"} {
        set mode check
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "usage: core.tcl ?check? ?run.log?"
    }

    # the check deck runs the full-scale pair alone
    if {$mode eq "check"} {
        set figures [check [parse [read_text $path] {0 1}]]
    } else {
        set cases [parse [read_text $path]]
        if {[dict size $cases] != 1} {
            error "core: [dict size $cases] cases in a bench log"
        }
        set figures [figures [lindex [dict values $cases] 0]]
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {core::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

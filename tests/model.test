# ==============================================================================
# model.test  Converter model runs and their figures
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]

namespace eval ::model_test {
    variable root   $::root
    variable work   [file join $root build tests model]
    variable ideal  [file join $root tests cases model_ideal.params]
    variable image  ""
    variable lsb    [expr {0.9 / 1.1 / 512}]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::model_test::image {} {
    variable image
    variable work
    if {$image eq ""} {
        set image [model::compile $work]
    }
    return $image
}

# Copy of the ideal parameters with some values changed; an empty value
# removes the line, and a name not in the file is an error.
proc ::model_test::case_params {name changes} {
    variable ideal
    variable work
    file mkdir $work
    set channel [open $ideal r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set found {}
    foreach line $lines {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $changes $key]} {
            lappend found $key
            set value [dict get $changes $key]
            if {$value eq ""} continue
            set line [format "%-22s %s" $key $value]
        }
        lappend result $line
    }
    foreach key [dict keys $changes] {
        if {$key ni $found} {
            error "case $name: no $key in the ideal parameters"
        }
    }
    set path [file join $work $name.params]
    set channel [open $path w]
    puts -nonewline $channel [join $result \n]
    close $channel
    return $path
}

proc ::model_test::sndr {params mode} {
    variable work
    set codes [model::sine_codes [image] $params $work $mode 7 512 251]
    return [dict get [model::sine_fit $codes 251] sndr_db]
}

# Ramp over span LSB either side of zero, with the codes it reaches in part
# left out. The default gives 64 conversions an LSB about mid-scale.
proc ::model_test::mid_dnl {params {span 20} {count 2560}} {
    variable work
    set codes [lsort -integer [model::ramp_codes [image] $params $work fast 11 $count -$span $span]]
    set first [expr {[lindex $codes 0] + 1}]
    set last [expr {[lindex $codes end] - 1}]
    return [dict get [model::linearity $codes $first $last] dnl_lsb]
}

# Differential levels at code centres of the ideal model, k LSB from zero
proc ::model_test::centres {offsets} {
    variable lsb
    set levels {}
    foreach offset $offsets {
        lappend levels [expr {$offset * $lsb}]
    }
    return $levels
}

proc ::model_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Coherent sine plus seeded Gaussian noise
proc ::model_test::synthetic {count cycles amplitude phase offset sigma} {
    expr {srand(12345)}
    set step [expr {2.0 * acos(-1.0) * $cycles / $count}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}]
        lappend samples [expr {$offset + $amplitude * sin($step * $index + $phase) + $sigma * $gauss}]
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------

test model-1.1 {ideal SNDR at -1 dBFS, fast} -body {
    set value [model_test::sndr $model_test::ideal fast]
    expr {$value > 60.3 && $value < 61.6 ? "ok" : $value}
} -result ok

test model-1.2 {ideal DNL} -body {
    set value [model_test::mid_dnl $model_test::ideal]
    expr {$value < 0.1 ? "ok" : $value}
} -result ok

test model-1.3 {codes at known levels, both signs} -body {
    model::dc_codes [model_test::image] $model_test::ideal $model_test::work levels fast 5 \
        [model_test::centres {-500.5 -100.5 -0.5 0.5 3.5 250.5 511.4}]
} -result {11 411 511 512 515 762 1023}

test model-1.4 {swapped inputs mirror the codes} -body {
    set levels [model_test::centres {-300.5 -20.5 -1.5 7.5 140.5 450.5}]
    set straight [model::dc_codes [model_test::image] $model_test::ideal $model_test::work \
        straight fast 5 $levels 0]
    set swapped [model::dc_codes [model_test::image] $model_test::ideal $model_test::work \
        swapped fast 5 $levels 1]
    set mirrored {}
    foreach code $swapped {
        lappend mirrored [expr {1023 - $code}]
    }
    list [expr {$straight eq $mirrored}] $straight
} -result {1 {211 491 510 519 652 962}}

test model-1.5 {positive offset raises the codes} -body {
    set params [model_test::case_params offset [dict create offset_fast_v [expr {3 * $model_test::lsb}]]]
    model::dc_codes [model_test::image] $params $model_test::work offset fast 5 \
        [model_test::centres {-0.5 0.5}]
} -result {514 515}

# ------------------------------------------------------------------------------
# Faults that must cost
# ------------------------------------------------------------------------------

test model-2.1 {bit 8 halves twice their size} -body {
    set params [model_test::case_params msb [dict create \
        cap_p_8_up_f 3584e-15 cap_p_8_dn_f 3584e-15 cap_n_8_up_f 3584e-15 cap_n_8_dn_f 3584e-15]]
    set value [model_test::sndr $params fast]
    set dnl [model_test::mid_dnl $params 516 5000]
    list [expr {$value < 50 ? "ok" : $value}] [expr {$dnl > 1 ? "ok" : $dnl}]
} -result {ok ok}

# 130 ns at about 2.6 mV, longer than CLKC stays high in fast mode, shorter
# than in slow mode
set slow_decisions [dict create]
foreach index {0 1 2 3 4 5 6 7} time {1.0e-6 800e-9 600e-9 400e-9 150e-9 60e-9 10e-9 2e-9} {
    dict set slow_decisions delay_fast_${index}_s $time
    dict set slow_decisions delay_slow_${index}_s $time
}

test model-2.2 {late decisions cost SNDR in fast mode only} -body {
    set params [model_test::case_params late $slow_decisions]
    set fast [model_test::sndr $params fast]
    set slow [model_test::sndr $params slow]
    list [expr {$fast < 57 ? "ok" : $fast}] [expr {$slow > 60.3 ? "ok" : $slow}]
} -result {ok ok}

# A track charge proportional to the input is given back to the top plates
# at sampling, so the differential gain rises by 2 k / C, here 1 %.
test model-2.3 {input charge raises the gain} -body {
    set k [expr {0.01 * 7884.8e-15 / 2}]
    set changes [dict create]
    foreach index {0 1 2 3 4 5 6 7 8} input {-0.9 -0.675 -0.45 -0.225 0 0.225 0.45 0.675 0.9} {
        dict set changes charge_track_${index}_c [expr {$k * $input}]
    }
    set params [model_test::case_params charge $changes]
    model::dc_codes [model_test::image] $params $model_test::work charge fast 5 \
        [model_test::centres {-400.5 400.5}]
} -result {107 916}

# A droop that grows with the held level spreads the two top plates apart
test model-2.4 {level-dependent droop raises the gain in slow mode} -body {
    set params [model_test::case_params droop [dict create \
        droop_rate_0_v_per_s -450 droop_rate_2_v_per_s 450]]
    lassign [model::dc_codes [model_test::image] $params $model_test::work droop slow 5 \
        [model_test::centres {-400.5 400.5}]] low high
    list [expr {$low < 111}] [expr {$high > 912}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

test model-3.1 {a missing parameter fails} -body {
    set params [model_test::case_params missing [dict create noise_slow_v ""]]
    model::dc_codes [model_test::image] $params $model_test::work missing fast 5 {0.001}
} -returnCodes error -match glob -result {*noise_slow_v missing*}

test model-3.2 {a garbled parameter fails} -body {
    set params [model_test::case_params garbled [dict create vref_v abc]]
    model::dc_codes [model_test::image] $params $model_test::work garbled fast 5 {0.001}
} -returnCodes error -match glob -result {*vref_v has no numeric value*}

test model-3.3 {a missing parameter file fails} -body {
    model::dc_codes [model_test::image] [file join $model_test::work none.params] \
        $model_test::work none fast 5 {0.001}
} -returnCodes error -match glob -result {*cannot read parameter file*}

test model-3.4 {a short codes file fails} -body {
    set path [file join $model_test::work short.codes]
    model::write_list $path {1 2 3}
    model::read_codes $path 4
} -returnCodes error -match glob -result {*holds 3 codes, expected 4}

test model-3.5 {a garbled codes file fails} -body {
    set path [file join $model_test::work garbled.codes]
    model::write_list $path {1 x 3}
    model::read_codes $path 3
} -returnCodes error -match glob -result {*line 2 is not a code}

test model-3.6 {the parameter reader names what is missing} -body {
    model::input_charge_lsb [model::read_params \
        [model_test::case_params reader [dict create charge_track_3_c ""]]]
} -returnCodes error -result {params: charge_track_3_c missing}

# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

test model-4.1 {fit of a known sine with known noise} -body {
    set fit [model::sine_fit [model_test::synthetic 4096 2039 400.0 0.3 511.5 2.0] 2039]
    list [model_test::near [dict get $fit amplitude] 400.0 0.2] \
        [model_test::near [dict get $fit phase] 0.3 0.002] \
        [model_test::near [dict get $fit offset] 511.5 0.1] \
        [model_test::near [dict get $fit sndr_db] [expr {20 * log10(400.0 / sqrt(2) / 2.0)}] 0.2]
} -result {1 1 1 1}

test model-4.2 {twice the noise reads 6 dB less} -body {
    set low [dict get [model::sine_fit [model_test::synthetic 4096 2039 400.0 0.3 511.5 2.0] 2039] sndr_db]
    set high [dict get [model::sine_fit [model_test::synthetic 4096 2039 400.0 0.3 511.5 4.0] 2039] sndr_db]
    model_test::near [expr {$low - $high}] 6.02 0.1
} -result 1

test model-4.3 {a swapped sign turns the phase by pi} -body {
    set plus [model::sine_fit [model_test::synthetic 1024 501 400.0 0.3 511.5 0.0] 501]
    set minus [model::sine_fit [model_test::synthetic 1024 501 -400.0 0.3 511.5 0.0] 501]
    set turn [expr {[dict get $minus phase] - [dict get $plus phase]}]
    list [model_test::near [expr {abs($turn)}] [expr {acos(-1.0)}] 1e-9] \
        [expr {[dict get $plus sndr_db] > 200}] [expr {[dict get $minus sndr_db] > 200}]
} -result {1 1 1}

test model-4.4 {a short record fails} -body {
    model::sine_fit {1 2 3 4 5 6 7 8} 3
} -returnCodes error -match glob -result {*too short}

test model-4.5 {a frequency beyond Nyquist fails} -body {
    model::sine_fit [lrepeat 64 1.0] 32
} -returnCodes error -match glob -result {*outside the first Nyquist zone*}

# ------------------------------------------------------------------------------
# Histogram
# ------------------------------------------------------------------------------

# Ten conversions a code, two codes changed
proc ::model_test::histogram {changes} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        set count [expr {[dict exists $changes $code] ? [dict get $changes $code] : 10}]
        for {set index 0} {$index < $count} {incr index} {
            lappend codes $code
        }
    }
    return $codes
}

test model-5.1 {known DNL and INL} -body {
    set result [model::linearity [model_test::histogram {300 15 700 5}]]
    list [model_test::near [dict get $result dnl_lsb] 0.5 1e-12] \
        [model_test::near [dict get $result inl_lsb] 0.5 1e-12] \
        [model_test::near [lindex [dict get $result dnl] 299] 0.5 1e-12] \
        [model_test::near [lindex [dict get $result dnl] 699] -0.5 1e-12]
} -result {1 1 1 1}

test model-5.2 {worst DNL, large negative one last} -body {
    set result [model::linearity [model_test::histogram {300 15 700 3}]]
    format %.4f [dict get $result dnl_lsb]
} -result 0.6999

test model-5.3 {worst DNL, large negative one first} -body {
    set result [model::linearity [model_test::histogram {300 3 700 15}]]
    format %.4f [dict get $result dnl_lsb]
} -result 0.6999

test model-5.4 {worst of unequal values in both orders} -body {
    list [model::worst {0.1 -0.7 0.3}] [model::worst {0.3 -0.7 0.1}] [model::worst {0.7 -0.1}]
} -result {0.7 0.7 0.7}

test model-5.5 {a ramp short of the end codes fails} -body {
    model::linearity [model_test::histogram {1023 0}]
} -returnCodes error -match glob -result {*does not pass beyond*}

test model-5.6 {a sparse ramp fails} -body {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend codes $code $code
    }
    model::linearity $codes
} -returnCodes error -match glob -result {*too few}

# ------------------------------------------------------------------------------
# Levels and input charge
# ------------------------------------------------------------------------------

test model-6.1 {staircase levels} -body {
    set levels [model::staircase_levels]
    list [llength $levels] [format %.6f [lindex $levels 0]] [format %.6f [lindex $levels end]]
} -result {8 -0.787061 0.787939}

test model-6.2 {input charge in LSB} -body {
    set params [model::read_params [model_test::case_params charge_figure \
        [dict create charge_track_8_c 1e-15]]]
    format %.4f [model::input_charge_lsb $params]
} -result 0.0794

cleanupTests

# ==============================================================================
# model.tcl  Runs of the converter model and their figures
# ==============================================================================

package require Tcl 8.6
package require math::fourier

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/sar_logic.sv model/radel_model.sv model/radel_model_tb.sv}

    # Record lengths. The ramp passes full scale by 16 LSB at each end,
    # because the comparator's input charge and the hold droop shrink the
    # range by a few LSB at ff_hot, and keeps 32 conversions a code.
    variable sine_count   4096
    variable sine_cycles  2039
    variable ramp_count   33792
    variable ramp_margin  16
}

# ------------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------------

proc model::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name not found"
    }
    return $path
}

# Compiles the model and its testbench into folder once, and returns the image
proc model::compile {folder} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder radel_model.vvp]
    set paths {}
    set newest 0
    foreach source $sources {
        set path [file join $root $source]
        lappend paths $path
        set newest [expr {max($newest, [file mtime $path])}]
    }
    if {[file exists $image] && [file mtime $image] >= $newest} {
        return $image
    }
    if {[catch {exec {*}[tool iverilog] -g2012 -o $image.part {*}$paths 2>@1} message]} {
        file delete $image.part
        error "iverilog failed: $message"
    }
    file rename -force $image.part $image
    return $image
}

# Runs one record and returns its codes. options holds the testbench's
# plusargs (mode, stimulus, seed and the stimulus's own).
proc model::run {image params codes_path options} {
    if {![file readable $params]} {
        error "cannot read parameter file $params"
    }
    file delete $codes_path
    set arguments [list +params=[file normalize $params] +codes=$codes_path]
    dict for {key value} $options {
        lappend arguments +$key=$value
    }
    set failed [catch {exec {*}[tool vvp] -n $image {*}$arguments 2>@1} output]
    if {$failed || [regexp -nocase {fatal|error} $output]} {
        error "vvp failed: [string trim $output]"
    }
    if {![regexp -line {^tb: (\d+) codes$} $output -> count]} {
        error "vvp ended before its record: [string trim $output]"
    }
    return [read_codes $codes_path $count]
}

proc model::read_codes {path count} {
    if {![file readable $path]} {
        error "codes: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set codes {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            error "codes: $path line $line_number is not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] != $count} {
        error "codes: $path holds [llength $codes] codes, expected $count"
    }
    return $codes
}

proc model::write_list {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

proc model::read_params {path} {
    if {![file readable $path]} {
        error "params: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq "" || [string match #* [lindex $fields 0]]} continue
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "params: $path line $line_number is not 'name value'"
        }
        dict set params {*}$fields
    }
    return $params
}

proc model::param {params name} {
    if {![dict exists $params $name]} {
        error "params: $name missing"
    }
    return [dict get $params $name]
}

# Worst differential shift, in LSB, that the comparator's input charge leaves
# once the top plates have converged: the track charge at the sampled input,
# less its mirror on the other side, over the whole top-plate capacitance.
proc model::input_charge_lsb {params} {
    foreach side {p n} {
        set array 0.0
        foreach name {dummy 8_up 8_dn 7_up 7_dn 0 1 2 3 4 5 6} {
            set array [expr {$array + [param $params cap_${side}_${name}_f]}]
        }
        set total($side) [expr {$array + [param $params parasitic_${side}_f]}]
        set gain($side) [expr {$array / $total($side)}]
    }
    set lsb [expr {[param $params vref_v] * ($gain(p) + $gain(n)) / 1024.0}]
    # The deciding comparator's own input capacitance is part of Cp
    set slope [expr {[param $params input_cap_f] / 2.0}]
    set inputs {}
    set charges {}
    for {set index 0} {$index <= 8} {incr index} {
        set input [param $params charge_${index}_in_v]
        lappend inputs $input
        lappend charges [expr {[param $params charge_track_${index}_c] - $slope * $input}]
    }
    set worst 0.0
    foreach input $inputs charge $charges mirror [lreverse $charges] {
        set shift [expr {abs($charge / $total(p) - $mirror / $total(n)) / $lsb}]
        if {$shift > $worst} {
            set worst $shift
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------

# Three-parameter least-squares fit at a known frequency of `cycles` periods
# in the record. Returns amplitude, phase (of a sine), offset, the residual
# rms and SNDR = fitted power over residual power.
proc model::sine_fit {samples cycles} {
    set n [llength $samples]
    if {$n < 16} {
        error "sine fit: record of $n samples is too short"
    }
    if {$cycles <= 0 || 2 * $cycles >= $n} {
        error "sine fit: $cycles cycles outside the first Nyquist zone of $n samples"
    }
    set step [expr {2.0 * acos(-1.0) * $cycles / $n}]

    # Normal equations on sin, cos and one
    foreach name {ss sc s1 cc c1 one ys yc y1} {
        set $name 0.0
    }
    set index 0
    foreach y $samples {
        set s [expr {sin($step * $index)}]
        set c [expr {cos($step * $index)}]
        set ss [expr {$ss + $s * $s}]
        set sc [expr {$sc + $s * $c}]
        set s1 [expr {$s1 + $s}]
        set cc [expr {$cc + $c * $c}]
        set c1 [expr {$c1 + $c}]
        set one [expr {$one + 1.0}]
        set ys [expr {$ys + $y * $s}]
        set yc [expr {$yc + $y * $c}]
        set y1 [expr {$y1 + $y}]
        incr index
    }
    lassign [solve3 [list [list $ss $sc $s1] [list $sc $cc $c1] [list $s1 $c1 $one]] \
        [list $ys $yc $y1]] a b offset

    set residual 0.0
    set index 0
    foreach y $samples {
        set fitted [expr {$a * sin($step * $index) + $b * cos($step * $index) + $offset}]
        set residual [expr {$residual + ($y - $fitted) ** 2}]
        incr index
    }
    set rms [expr {sqrt($residual / $n)}]
    set amplitude [expr {hypot($a, $b)}]
    if {$amplitude == 0.0} {
        error "sine fit: no signal at $cycles cycles"
    }
    # A noiseless record reads 300 dB rather than dividing by zero
    set floor [expr {max($rms, 1e-15 * $amplitude)}]
    return [dict create amplitude $amplitude phase [expr {atan2($b, $a)}] \
        offset $offset rms $rms \
        sndr_db [expr {20.0 * log10($amplitude / sqrt(2.0) / $floor)}]]
}

# Gaussian elimination with partial pivoting
proc model::solve3 {matrix vector} {
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row $value]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0.0} {
            error "sine fit: singular normal equations"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
            }
        }
    }
    set result {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row 3]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $rows $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# Power of each bin in dB against a full-scale sine (512 codes peak)
proc model::spectrum {codes} {
    set n [llength $codes]
    if {$n & ($n - 1)} {
        error "spectrum: $n samples is not a power of two"
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
    set data {}
    foreach code $codes {
        lappend data [list [expr {$code - $mean}] 0.0]
    }
    set full_scale [expr {(512.0 * $n / 2.0) ** 2}]
    set rows {}
    set bin 0
    foreach value [lrange [math::fourier::dft $data] 0 [expr {$n / 2}]] {
        lassign $value re im
        set power [expr {max($re * $re + $im * $im, 1e-30 * $full_scale)}]
        lappend rows [format "%d %.4f" $bin [expr {10.0 * log10($power / $full_scale)}]]
        incr bin
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Ramp histogram
# ------------------------------------------------------------------------------

# Code density of a ramp over codes first to last. The ramp must pass beyond
# both, since the codes just outside are partly hit and left out. DNL is each
# code's count over the mean less one, and INL is the running sum of DNL at
# each transition, which is zero at both ends.
proc model::linearity {codes {first 1} {last 1022}} {
    if {$first < 1 || $last > 1022 || $last <= $first} {
        error "linearity: bad code range $first to $last"
    }
    set counts [lrepeat 1024 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    if {[lindex $counts [expr {$first - 1}]] == 0 || [lindex $counts [expr {$last + 1}]] == 0} {
        error "linearity: the ramp does not pass beyond codes $first and $last"
    }
    set inner [lrange $counts $first $last]
    set mean [expr {[tcl::mathop::+ {*}$inner] / double([llength $inner])}]
    if {$mean < 4.0} {
        error "linearity: [format %.1f $mean] conversions a code is too few"
    }
    set dnl {}
    set inl {}
    set sum 0.0
    foreach count $inner {
        lappend inl $sum
        set step [expr {$count / $mean - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
    }
    return [dict create dnl $dnl inl $inl dnl_lsb [worst $dnl] inl_lsb [worst $inl]]
}

proc model::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result 0.0
    foreach value $values {
        if {abs($value) > $result} {
            set result [expr {abs($value)}]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

proc model::sine_codes {image params folder mode seed {count ""} {cycles ""}} {
    variable sine_count
    variable sine_cycles
    if {$count eq ""} {
        set count $sine_count
        set cycles $sine_cycles
    }
    return [run $image $params [file join $folder sine_$mode.codes] \
        [dict create mode $mode stimulus sine seed $seed count $count cycles $cycles]]
}

# The ramp runs from low to high, in model LSB from zero differential input.
# By default it passes full scale by a few LSB at both ends.
proc model::ramp_codes {image params folder mode seed {count ""} {low ""} {high ""}} {
    variable ramp_count
    variable ramp_margin
    if {$count eq ""} {
        set count $ramp_count
    }
    if {$low eq ""} {
        set low [expr {-512 - $ramp_margin}]
        set high [expr {512 + $ramp_margin}]
    }
    return [run $image $params [file join $folder ramp_$mode.codes] \
        [dict create mode $mode stimulus ramp seed $seed count $count low $low high $high]]
}

# One conversion at each differential level (volts)
proc model::dc_codes {image params folder name mode seed levels {swap 0}} {
    set path [file join $folder $name.levels]
    write_list $path $levels
    return [run $image $params [file join $folder $name.codes] \
        [dict create mode $mode stimulus levels seed $seed levels $path swap $swap]]
}

# The transistor staircase's eight levels: 7/8, 5/8, 3/8 and 1/8 of a 0.9 V
# full scale either side, a quarter LSB up
proc model::staircase_levels {} {
    set lsb [expr {1.8 / 1024}]
    set levels {}
    foreach eighths {-7 -5 -3 -1 1 3 5 7} {
        lappend levels [expr {$eighths / 8.0 * 0.9 + 0.25 * $lsb}]
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc model::print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc model::main {params folder} {
    variable sine_cycles
    file mkdir $folder
    set image [compile $folder]
    set figures [read_params $params]

    foreach mode {fast slow} seed {1 2} {
        set codes [sine_codes $image $params $folder $mode $seed]
        set fit [sine_fit $codes $sine_cycles]
        set sndr($mode) [dict get $fit sndr_db]
        write_list [file join $folder spectrum_$mode.dat] [spectrum $codes]
    }

    # Fast mode only, because DNL and INL are the array's, and a second mode
    # would double the longest record
    set result [linearity [ramp_codes $image $params $folder fast 3]]
    set rows {}
    set code 1
    foreach step [dict get $result dnl] sum [dict get $result inl] {
        lappend rows [format "%d %.4f %.4f" $code $step $sum]
        incr code
    }
    write_list [file join $folder linearity_fast.dat] $rows

    dc_codes $image $params $folder staircase_fast fast 5 [staircase_levels]

    print_figure sndr_fast_db $sndr(fast)
    print_figure sndr_slow_db $sndr(slow)
    print_figure dnl_lsb [dict get $result dnl_lsb]
    print_figure inl_lsb [dict get $result inl_lsb]
    print_figure input_charge_lsb [input_charge_lsb $figures]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh model.tcl PARAMS_FILE OUT_FOLDER"
        exit 2
    }
    if {[catch {model::main {*}$argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

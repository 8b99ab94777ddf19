# ==============================================================================
# conversions.tcl  Codes, staircase fit and SNDR from converter runs
# ==============================================================================

package require Tcl 8.6

namespace eval conversions {
    variable lsb_nominal [expr {1.8 / 1024.0}]
}

# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

# wrdata writes an x column before every vector, so a row of N vectors has 2N
# numbers; only the first x column is kept.
proc conversions::read_samples {path vectors} {
    if {![file readable $path]} {
        error "samples: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $vectors} {
            error "samples: $path line $line_number has [llength $fields] fields, expected [expr {2 * $vectors}]"
        }
        set row {}
        foreach {x y} $fields {
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                error "samples: $path line $line_number is not numeric"
            }
            if {$row eq ""} {
                lappend row $x
            }
            lappend row $y
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "samples: $path holds no waveform"
    }
    return $rows
}

# Schedule lines are "key value": vddd, period and first always, conversions or
# one "level k vin" line a conversion in order, cycles for a sine record, and
# "residue k volts" for a record that keeps its last top-plate difference.
proc conversions::read_schedule {path} {
    if {![file readable $path]} {
        error "schedule: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set schedule [dict create levels {} residues {}]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq ""} continue
        set key [lindex $fields 0]
        switch -- $key {
            vddd - period - first - conversions - cycles {
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
                    error "schedule: bad line '$line'"
                }
                dict set schedule $key [lindex $fields 1]
            }
            level {
                if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
                    error "schedule: bad line '$line'"
                }
                dict lappend schedule levels [lindex $fields 2]
            }
            residue {
                if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 2]]} {
                    error "schedule: bad line '$line'"
                }
                dict lappend schedule residues [lindex $fields 2]
            }
            default {
                error "schedule: unknown key '$key'"
            }
        }
    }
    foreach key {vddd period first} {
        if {![dict exists $schedule $key]} {
            error "schedule: $path has no $key"
        }
    }
    if {[dict get $schedule period] <= 0} {
        error "schedule: period must be positive"
    }
    if {![dict exists $schedule conversions]} {
        dict set schedule conversions [llength [dict get $schedule levels]]
    }
    if {[dict get $schedule conversions] < 1} {
        error "schedule: $path names no conversion"
    }
    return $schedule
}

# ------------------------------------------------------------------------------
# Codes at DONE
# ------------------------------------------------------------------------------

# Rows are {time done d9 ... d0}. The code is read at the first sample after
# DONE crosses half of VDDD upwards, since D is stable across the whole strobe.
proc conversions::strobes {rows vddd} {
    set threshold [expr {$vddd / 2.0}]
    set result {}
    set previous [lindex $rows 0 1]
    foreach row [lrange $rows 1 end] {
        set done [lindex $row 1]
        if {$previous < $threshold && $done >= $threshold} {
            set code 0
            foreach bit [lrange $row 2 end] {
                set code [expr {2 * $code + ($bit >= $threshold ? 1 : 0)}]
            }
            lappend result [list [lindex $row 0] $code]
        }
        set previous $done
    }
    return $result
}

# Conversion k (from 1) starts at first + (k - 1) * period and is delivered in
# the window of the next conversion. Returns the code of each window, or -1
# where the window holds no DONE, and the count of windows without exactly one
# DONE plus strobes outside every window.
proc conversions::by_window {strobes first period count} {
    set codes [lrepeat $count -1]
    set hits [lrepeat $count 0]
    set stray 0
    foreach strobe $strobes {
        lassign $strobe time code
        set window [expr {int(floor(($time - $first) / $period)) - 1}]
        if {$window < 0 || $window >= $count} {
            incr stray
            continue
        }
        lset hits $window [expr {[lindex $hits $window] + 1}]
        if {[lindex $hits $window] == 1} {
            lset codes $window $code
        }
    }
    set bad $stray
    foreach hit $hits {
        if {$hit != 1} {
            incr bad
        }
    }
    return [list $codes $bad]
}

# Codes of a converter bench's run folder (schedule.txt and samples.dat).
# Returns the schedule, the code of each conversion window and the count of
# windows without exactly one DONE.
proc conversions::run_codes {folder} {
    set schedule [read_schedule [file join $folder schedule.txt]]
    set rows [read_samples [file join $folder samples.dat] 11]
    set edges [strobes $rows [dict get $schedule vddd]]
    lassign [by_window $edges [dict get $schedule first] [dict get $schedule period] \
        [dict get $schedule conversions]] codes bad
    return [list $schedule $codes $bad]
}

# ------------------------------------------------------------------------------
# Staircase
# ------------------------------------------------------------------------------

proc conversions::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "fit: needs two or more points and equal lengths"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "fit: the inputs are all equal"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# Inputs in volts (differential), codes offset binary. The ideal code centre
# for input x is x / LSB + 511.5, so offset is the fitted code at x = 0 less
# 511.5 and gain is the fitted slope in codes per nominal LSB.
proc conversions::staircase {inputs codes} {
    variable lsb_nominal
    foreach code $codes {
        if {$code < 0} {
            error "staircase: a conversion has no code"
        }
    }
    set xs {}
    foreach input $inputs {
        lappend xs [expr {$input / $lsb_nominal}]
    }
    lassign [line_fit $xs $codes] gain intercept

    set worst 0.0
    foreach x $xs code $codes {
        set error [expr {abs($code - ($intercept + $gain * $x))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    set order 0
    foreach previous [lrange $codes 0 end-1] next [lrange $codes 1 end] {
        if {$next <= $previous} {
            incr order
        }
    }
    return [dict create err_lsb $worst order_errors $order \
        offset_lsb [expr {$intercept - 511.5}] gain $gain]
}

# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

# Coherent record of N samples holding exactly `cycles` periods: the signal is
# bin `cycles`, every other bin but DC is noise and distortion.
proc conversions::sndr {codes cycles} {
    set n [llength $codes]
    if {$n < 8} {
        error "sndr: record too short"
    }
    if {$cycles <= 0 || 2 * $cycles >= $n} {
        error "sndr: signal bin $cycles outside the first Nyquist zone"
    }
    set pi [expr {acos(-1.0)}]
    set energy 0.0
    foreach code $codes {
        set energy [expr {$energy + $code * $code}]
    }
    set floor [expr {1e-12 * $n * $energy}]
    set signal 0.0
    set rest 0.0
    for {set bin 1} {$bin <= $n / 2} {incr bin} {
        set re 0.0; set im 0.0
        set index 0
        foreach code $codes {
            set phase [expr {2.0 * $pi * $bin * $index / $n}]
            set re [expr {$re + $code * cos($phase)}]
            set im [expr {$im - $code * sin($phase)}]
            incr index
        }
        set power [expr {$re * $re + $im * $im}]
        # Nyquist bin counts once, the others twice
        if {2 * $bin != $n} {
            set power [expr {2.0 * $power}]
        }
        if {$bin == $cycles} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$signal <= $floor || $rest <= $floor} {
        error "sndr: no signal or no noise, the record is not a converter output"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# ------------------------------------------------------------------------------
# Multiplexed-channel crosstalk
# ------------------------------------------------------------------------------

# Visit k converts channel k of `channels` while channel k + 1 sits on the
# input during its hold, so `channels` is one longer than `codes`. A visit is
# compared with every other visit of its channel whose neighbour differs, the
# neighbour being the channel converted before it or the one held after it.
# With residues, each code is refined below one LSB first. Returns the largest
# difference, and fails where a channel never follows itself or the other.
proc conversions::crosstalk {channels codes args} {
    set count [llength $codes]
    if {$count < 2 || [llength $channels] != $count + 1} {
        error "crosstalk: $count codes need [expr {$count + 1}] channel visits, got [llength $channels]"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0} {
            error "crosstalk: a conversion has no code"
        }
    }
    set values $codes
    if {[llength $args] == 1} {
        set values [fine_codes $codes [lindex $args 0]]
    }

    set worst 0.0
    foreach side {before after} {
        set groups [dict create]
        for {set visit 0} {$visit < $count} {incr visit} {
            if {$side eq "before"} {
                if {$visit == 0} continue
                set neighbour [lindex $channels [expr {$visit - 1}]]
            } else {
                set neighbour [lindex $channels [expr {$visit + 1}]]
            }
            set channel [lindex $channels $visit]
            set same [expr {$neighbour == $channel ? "self" : "other"}]
            dict lappend groups $channel,$same [lindex $values $visit]
        }
        foreach channel [lsort -unique -real [lrange $channels 0 end-1]] {
            foreach same {self other} {
                if {![dict exists $groups $channel,$same]} {
                    error "crosstalk: channel $channel never has its $same as the neighbour $side it"
                }
            }
            foreach first [dict get $groups $channel,self] {
                foreach second [dict get $groups $channel,other] {
                    set difference [expr {abs($first - $second)}]
                    if {$difference > $worst} {
                        set worst $difference
                    }
                }
            }
        }
    }
    return [expr {double($worst)}]
}

# Code with sub-LSB resolution from the residue left after the last
# capacitor: the input sits at code - D0 - 511 + residue / LSB from mid-scale.
proc conversions::fine_codes {codes residues} {
    variable lsb_nominal
    if {[llength $residues] != [llength $codes]} {
        error "crosstalk: [llength $codes] codes but [llength $residues] residues"
    }
    set result {}
    foreach code $codes residue $residues {
        lappend result [expr {$code - ($code & 1) + 0.5 + $residue / $lsb_nominal}]
    }
    return $result
}

# ==============================================================================
# conversions.test  Codes, staircase fit and SNDR measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts conversions.tcl]

set lsb [expr {1.8 / 1024.0}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Eight inputs whose ideal code centres are these codes
set centres {64 192 320 448 576 704 832 960}
set inputs {}
foreach code $centres {
    lappend inputs [expr {($code - 511.5) * $lsb}]
}

# ------------------------------------------------------------------------------
# Line fit and staircase
# ------------------------------------------------------------------------------

test fit-1 {exact line} -body {
    lassign [conversions::line_fit {0 1 2 3} {1 3 5 7}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test fit-2 {equal inputs fail} -body {
    conversions::line_fit {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*all equal*}

test staircase-1 {ideal staircase} -body {
    set figures [conversions::staircase $inputs $centres]
    list [near [dict get $figures err_lsb] 0 1e-9] [dict get $figures order_errors] \
        [near [dict get $figures offset_lsb] 0 1e-9] [near [dict get $figures gain] 1 1e-12]
} -result {1 0 1 1}

test staircase-2 {positive offset reads positive} -body {
    set codes {}
    foreach code $centres { lappend codes [expr {$code + 3}] }
    set figures [conversions::staircase $inputs $codes]
    list [near [dict get $figures offset_lsb] 3 1e-9] [near [dict get $figures err_lsb] 0 1e-9]
} -result {1 1}

test staircase-3 {gain of one half} -body {
    set codes {}
    foreach code $centres { lappend codes [expr {511.5 + 0.5 * ($code - 511.5)}] }
    set figures [conversions::staircase $inputs $codes]
    near [dict get $figures gain] 0.5 1e-12
} -result 1

# The worst of two unequal errors, large one first and then last
test staircase-4 {worst error, large first} -body {
    set codes [lreplace $centres 1 1 [expr {[lindex $centres 1] + 3}]]
    set codes [lreplace $codes 6 6 [expr {[lindex $codes 6] + 1}]]
    set error [dict get [conversions::staircase $inputs $codes] err_lsb]
    expr {$error > 2.0 && $error < 3.0}
} -result 1

test staircase-5 {worst error, large last} -body {
    set codes [lreplace $centres 1 1 [expr {[lindex $centres 1] + 1}]]
    set codes [lreplace $codes 6 6 [expr {[lindex $codes 6] + 3}]]
    set error [dict get [conversions::staircase $inputs $codes] err_lsb]
    expr {$error > 2.0 && $error < 3.0}
} -result 1

test staircase-6 {a code that fails to rise} -body {
    set codes [lreplace $centres 3 3 [lindex $centres 2]]
    dict get [conversions::staircase $inputs $codes] order_errors
} -result 1

test staircase-7 {a missing conversion fails} -body {
    conversions::staircase $inputs [lreplace $centres 2 2 -1]
} -returnCodes error -match glob -result {*no code*}

# ------------------------------------------------------------------------------
# Strobes and windows
# ------------------------------------------------------------------------------

test strobes-1 {bit order, MSB first} -body {
    set rows {
        {0.0 0 1.2 0 0 0 0 0 0 0 0 0}
        {1.0 1.2 1.2 0 0 0 0 0 0 0 0 0}
        {2.0 0 0 0 0 0 0 0 0 0 0 1.2}
        {3.0 1.2 0 0 0 0 0 0 0 0 0 1.2}
    }
    conversions::strobes $rows 1.2
} -result {{1.0 512} {3.0 1}}

test strobes-2 {falling edge is no strobe} -body {
    set rows {
        {0.0 1.2 0 0 0 0 0 0 0 0 0 0}
        {1.0 0 0 0 0 0 0 0 0 0 0 0}
    }
    conversions::strobes $rows 1.2
} -result {}

test windows-1 {one strobe a window} -body {
    conversions::by_window {{2.5 10} {3.5 20}} 1.0 1.0 2
} -result {{10 20} 0}

test windows-2 {missing, doubled and stray strobes} -body {
    conversions::by_window {{1.5 7} {2.2 10} {2.6 11}} 1.0 1.0 2
} -result {{10 -1} 3}

# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

proc tones {count cycles amplitude second_bin second_amplitude offset} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        lappend codes [expr {$offset + $amplitude * sin(2 * $pi * $cycles * $index / $count + 0.3)
            + $second_amplitude * sin(2 * $pi * $second_bin * $index / $count + 1.1)}]
    }
    return $codes
}

test sndr-1 {a tone 40 dB below the signal} -body {
    near [conversions::sndr [tones 64 31 400 5 4 512] 31] 40.0 1e-6
} -result 1

test sndr-2 {twice the spur gives 6 dB less} -body {
    near [conversions::sndr [tones 64 31 400 5 8 512] 31] 33.9794 1e-3
} -result 1

test sndr-3 {the signal bin is the one named} -body {
    expr {[conversions::sndr [tones 64 31 400 5 4 512] 5] < -39.9}
} -result 1

test sndr-4 {ideal 10-bit quantisation at -1 dBFS} -body {
    set codes {}
    foreach value [tones 64 31 [expr {512 * pow(10, -1 / 20.0)}] 5 0 512] {
        lappend codes [expr {floor($value)}]
    }
    set sndr [conversions::sndr $codes 31]
    expr {$sndr > 57.0 && $sndr < 66.0}
} -result 1

test sndr-5 {a stuck converter fails} -body {
    conversions::sndr [lrepeat 64 512] 31
} -returnCodes error -match glob -result {*no signal*}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

set folder [makeDirectory figures-case]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test files-1 {missing samples fail} -body {
    conversions::read_samples [file join $folder none.dat] 11
} -returnCodes error -match glob -result {*cannot read*}

test files-2 {garbled samples fail} -body {
    write_file [file join $folder bad.dat] "0 0 0 x\n1 1 1 1\n"
    conversions::read_samples [file join $folder bad.dat] 2
} -returnCodes error -match glob -result {*not numeric*}

test files-3 {short rows fail} -body {
    write_file [file join $folder short.dat] "0 0 0\n1 1 1 1\n"
    conversions::read_samples [file join $folder short.dat] 2
} -returnCodes error -match glob -result {*fields*}

test files-4 {schedule without period fails} -body {
    write_file [file join $folder schedule.txt] "vddd 1.2\nfirst 1e-6\nlevel 1 0.1\n"
    conversions::read_schedule [file join $folder schedule.txt]
} -returnCodes error -match glob -result {*no period*}

# Writes a record of one strobe a conversion, conversion k delivered in the
# window of conversion k + 1, with 10-bit codes and optional input levels
proc write_record {folder codes {levels {}}} {
    set period 1e-6
    set first 1e-6
    set schedule "vddd 1.2\nperiod $period\nfirst $first\nconversions [llength $codes]\ncycles 0\n"
    set index 0
    foreach level $levels {
        incr index
        append schedule "level $index $level\n"
    }
    set samples ""
    set index 0
    foreach code $codes {
        incr index
        set start [expr {$first + $index * $period}]
        foreach offset {0.1e-6 0.5e-6 0.6e-6 0.9e-6} done {0 1.2 1.2 0} {
            set time [format "%.9e" [expr {$start + $offset}]]
            set line "$time $done"
            for {set bit 9} {$bit >= 0} {incr bit -1} {
                append line " $time [expr {($code >> $bit) & 1 ? 1.2 : 0}]"
            }
            append samples "$line\n"
        }
    }
    write_file [file join $folder schedule.txt] $schedule
    write_file [file join $folder samples.dat] $samples
}

# A whole staircase through figures.tcl: eight conversions
test files-5 {staircase figures end to end} -body {
    write_record $folder $centres $inputs
    exec [info nameofexecutable] [file join $root scripts figures.tcl] staircase $folder
} -match regexp -result {err_lsb = 0\s+order_errors = 0\s+offset_lsb = [-0-9.e]+\s+gain = 1}

test files-6 {a run folder without files fails} -body {
    exec [info nameofexecutable] [file join $root scripts figures.tcl] staircase [file join $folder nothing]
} -returnCodes error -match glob -result {*cannot read*}

# Wake: first code against the last, both signs
test files-7 {wake error, first code above} -body {
    write_record $folder {650 648 647}
    exec [info nameofexecutable] [file join $root scripts figures.tcl] wake $folder
} -match regexp -result {err_lsb = 3\s+first_code = 650\s+settled_code = 647}

test files-8 {wake error, first code below} -body {
    write_record $folder {644 646 647}
    exec [info nameofexecutable] [file join $root scripts figures.tcl] wake $folder
} -match regexp -result {err_lsb = 3\s+first_code = 644\s+settled_code = 647}

test files-9 {wake with a missing DONE fails} -body {
    write_record $folder {650 648 647}
    write_file [file join $folder schedule.txt] "vddd 1.2\nperiod 1e-6\nfirst 1e-6\nconversions 4\n"
    exec [info nameofexecutable] [file join $root scripts figures.tcl] wake $folder
} -returnCodes error -match glob -result {*without exactly one DONE*}

removeDirectory figures-case
cleanupTests

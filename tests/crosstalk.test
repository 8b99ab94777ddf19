# ==============================================================================
# crosstalk.test  Multiplexed-channel crosstalk measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts conversions.tcl]

set lsb [expr {1.8 / 1024.0}]
set a 0.72
set b -0.72

# Visits of the bench: A B B A A B A B B A A A, then B on the input only
set channels [list $a $b $b $a $a $b $a $b $b $a $a $a $b]
set quiet {928 95 95 928 928 95 928 95 95 928 928 928}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

test crosstalk-1 {equal codes give no crosstalk} -body {
    conversions::crosstalk $channels $quiet
} -result 0.0

# Visit 1 (A) holds B, visit 4 (A) holds A: 2 codes apart
test crosstalk-2 {a code moved by the next channel} -body {
    conversions::crosstalk $channels [lreplace $quiet 0 0 930]
} -result 2.0

# B after B at visit 3, against B after A at visits 2, 6 and 8
test crosstalk-3 {a code moved by the channel before} -body {
    conversions::crosstalk $channels [lreplace $quiet 2 2 92]
} -result 3.0

test crosstalk-4 {worst of two channels, larger on A} -body {
    set codes [lreplace $quiet 0 0 932]
    conversions::crosstalk $channels [lreplace $codes 5 5 96]
} -result 4.0

test crosstalk-5 {worst of two channels, larger on B} -body {
    set codes [lreplace $quiet 0 0 929]
    conversions::crosstalk $channels [lreplace $codes 5 5 99]
} -result 4.0

# Codes that differ between visits with the same neighbours are no crosstalk
test crosstalk-6 {a difference within one kind of visit} -body {
    conversions::crosstalk {1 1 1 1} {10 11 10}
} -returnCodes error -match glob -result {*never has its other*}

test crosstalk-7 {a missing conversion fails} -body {
    conversions::crosstalk $channels [lreplace $quiet 4 4 -1]
} -returnCodes error -match glob -result {*no code*}

test crosstalk-8 {one visit too few fails} -body {
    conversions::crosstalk [lrange $channels 0 end-1] $quiet
} -returnCodes error -match glob -result {*channel visits*}

test crosstalk-9 {an order that never repeats a channel fails} -body {
    conversions::crosstalk {1 2 1 2 1} {900 100 900 100}
} -returnCodes error -match glob -result {*never has its self*}

# ------------------------------------------------------------------------------
# Residues
# ------------------------------------------------------------------------------

# Code 928 with D0 low and a residue of +0.3 LSB reads 928.8
test fine-1 {fine code from the residue} -body {
    near [lindex [conversions::fine_codes {928 929} [list [expr {0.3 * $lsb}] [expr {-0.4 * $lsb}]]] 0] 928.8 1e-9
} -result 1

# Code 929 has D0 high, so its residue lies above zero and 928.5 + 0.1 = 928.6
test fine-2 {D0 is not counted twice} -body {
    near [lindex [conversions::fine_codes {929} [list [expr {0.1 * $lsb}]]] 0] 928.6 1e-9
} -result 1

test fine-3 {a residue too small for one code} -body {
    set residues [lrepeat 12 0.0]
    set residues [lreplace $residues 0 0 [expr {0.3 * $lsb}]]
    near [conversions::crosstalk $channels $quiet $residues] 0.3 1e-9
} -result 1

test fine-4 {residue sign, lower first} -body {
    set residues [lrepeat 12 0.0]
    set residues [lreplace $residues 3 3 [expr {-0.2 * $lsb}]]
    set residues [lreplace $residues 8 8 [expr {0.45 * $lsb}]]
    near [conversions::crosstalk $channels $quiet $residues] 0.45 1e-9
} -result 1

test fine-5 {residue count must match} -body {
    conversions::crosstalk $channels $quiet {0 0}
} -returnCodes error -match glob -result {*residues*}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

set folder [makeDirectory crosstalk-case]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One strobe a conversion in the window of the next, as record.spice writes it
proc write_record {folder codes channels residues} {
    set period 1e-6
    set first 1e-6
    set schedule "vddd 1.2\nperiod $period\nfirst $first\nconversions [llength $codes]\ncycles 0\n"
    set index 0
    foreach channel $channels {
        incr index
        append schedule "level $index $channel\n"
    }
    set index 0
    foreach residue $residues {
        incr index
        append schedule "residue $index $residue\n"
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

set figures [file join $root scripts figures.tcl]

test files-1 {crosstalk figures end to end} -body {
    set residues [lreplace [lrepeat 12 0.0] 6 6 [expr {0.25 * $lsb}]]
    write_record $folder [lreplace $quiet 6 6 926] $channels $residues
    exec [info nameofexecutable] $figures crosstalk $folder
} -match regexp -result {crosstalk_lsb = 2\s+crosstalk_fine_lsb = 1\.75\s+code_1 = 928}

test files-2 {a conversion without DONE fails} -body {
    write_record $folder [lrange $quiet 0 end-1] $channels [lrepeat 12 0.0]
    write_file [file join $folder schedule.txt] [string map {"conversions 11" "conversions 12"} \
        [read [set channel [open [file join $folder schedule.txt]]]][close $channel]]
    exec [info nameofexecutable] $figures crosstalk $folder
} -returnCodes error -match glob -result {*without exactly one DONE*}

test files-3 {a garbled residue fails} -body {
    write_record $folder $quiet $channels [lreplace [lrepeat 12 0.0] 2 2 0.1x]
    exec [info nameofexecutable] $figures crosstalk $folder
} -returnCodes error -match glob -result {*bad line*}

test files-4 {a record without residues fails} -body {
    write_record $folder $quiet $channels {}
    exec [info nameofexecutable] $figures crosstalk $folder
} -returnCodes error -match glob -result {*0 residues*}

removeDirectory crosstalk-case
cleanupTests

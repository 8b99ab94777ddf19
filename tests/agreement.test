# ==============================================================================
# agreement.test  Code difference between the model and the transistors
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model agreement.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test agreement-1.1 {equal codes agree} -body {
    agreement::difference {53 184 315 446} {53 184 315 446}
} -result {0.0 0}

test agreement-1.2 {one code off by two in four} -body {
    lassign [agreement::difference {53 184 317 446} {53 184 315 446}] rms largest
    list [near $rms 1.0 1e-12] $largest
} -result {1 2}

test agreement-1.3 {the sign of a difference does not matter} -body {
    set one [agreement::difference {51 184} {53 184}]
    set other [agreement::difference {53 184} {51 184}]
    expr {$one eq $other}
} -result 1

test agreement-1.4 {the largest difference is found in either order} -body {
    list [lindex [agreement::difference {10 20 33} {10 21 30}] 1] \
         [lindex [agreement::difference {13 21 30} {10 20 30}] 1]
} -result {3 3}

test agreement-1.5 {lists of unequal length fail} -body {
    agreement::difference {53 184 315} {53 184}
} -returnCodes error -match glob -result {*3 model codes against 2*}

test agreement-1.6 {an empty record fails} -body {
    agreement::difference {} {}
} -returnCodes error -match glob -result {*0 model codes*}

test agreement-1.7 {a garbled code fails} -body {
    agreement::difference {53 x} {53 184}
} -returnCodes error -match glob -result {*not an integer*}

cleanupTests

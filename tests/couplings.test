# ==============================================================================
# couplings.test  Top-plate coupling tables of the extracted core
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts couplings.tcl]
set netlist [file join $root tests cases couplings.spice]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

proc row_of {rows net} {
    foreach row $rows {
        if {[lindex $row 0] eq $net} {
            return $row
        }
    }
    return {}
}

# ------------------------------------------------------------------------------
# Values and sums
# ------------------------------------------------------------------------------

test couplings-units {every SPICE suffix and a bare value in farads} -body {
    lmap text {10f 250a 0.099p 1e-13 2.5F 3e-16} {couplings::femtofarads $text}
} -match glob -result {10.0 0.25 99.0 100.0* 2.5 0.3*}

test couplings-both-orders {capacitors naming a pair either way are summed} -body {
    set caps [couplings::read_netlist $netlist]
    near [dict get $caps {topp vss}] 12.5
} -result 1

test couplings-self {a capacitor from a net to itself is no coupling} -body {
    set caps [couplings::read_netlist $netlist]
    dict exists $caps {topn topn}
} -result 0

# ------------------------------------------------------------------------------
# Mirror names
# ------------------------------------------------------------------------------

test couplings-mirror {each half's net maps to the other half's} -body {
    lmap net {topp vinn upp8 upn0 xdacp_bot7d xswitchn_g xcomparator_amp_p vss a_1_2# outn} {
        couplings::mirror $net
    }
} -result {topn vinp upn8 upp0 xdacn_bot7d xswitchp_g xcomparator_amp_n vss {} outp}

# ------------------------------------------------------------------------------
# Side-by-side table
# ------------------------------------------------------------------------------

test couplings-pairs {TOPP's and TOPN's couplings paired by mirror net} -body {
    set rows [couplings::pairs [couplings::read_netlist $netlist]]
    set row [row_of $rows xdacp_bot8]
    list [lindex $row 2] [near [lindex $row 1] 100.0] [near [lindex $row 3] 99.0]
} -result {xdacn_bot8 1 1}

test couplings-order {rows run largest first by the larger side, whichever it is} -body {
    set rows [couplings::pairs [couplings::read_netlist $netlist]]
    lmap row [lrange $rows 0 2] {lindex $row 0}
} -result {xdacp_bot8 vss xcomparator_amp_p}

test couplings-larger-on-n {a row whose TOPN side is the larger keeps both values} -body {
    set row [row_of [couplings::pairs [couplings::read_netlist $netlist]] vss]
    list [near [lindex $row 1] 12.5] [near [lindex $row 3] 12.0]
} -result {1 1}

test couplings-count {at most count nets from each side} -body {
    set rows [couplings::pairs [couplings::read_netlist $netlist] 2]
    lsort [lmap row $rows {lindex $row 0}]
} -result {vss xdacp_bot8}

test couplings-unnamed {an unnamed node has no partner} -body {
    set row [row_of [couplings::pairs [couplings::read_netlist $netlist]] a_100_200#]
    list [lindex $row 2] [lindex $row 3]
} -result {{} 0.0}

# ------------------------------------------------------------------------------
# Input table
# ------------------------------------------------------------------------------

test couplings-inputs {each plate against its own input and the other} -body {
    set inputs [couplings::inputs [couplings::read_netlist $netlist]]
    lmap name {c_topp_vinp c_topp_vinn c_topn_vinn c_topn_vinp topp_imbalance topn_imbalance} {
        format %.4f [dict get $inputs $name]
    }
} -result {0.5000 0.2500 0.4000 0.3000 0.2500 0.1000}

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

test couplings-missing {a missing netlist fails} -body {
    couplings::read_netlist [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {no netlist *}

test couplings-garbled {an unreadable value fails} -setup {
    set path [makeFile "C0 topp vss 1.2.3f\n" garbled.spice]
} -body {
    couplings::read_netlist $path
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {unparsed capacitance*}

test couplings-empty {a netlist with no capacitor fails} -setup {
    set path [makeFile "* nothing\n.subckt radel_core A B\n.ends\n" empty.spice]
} -body {
    couplings::read_netlist $path
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {*holds no capacitor}

test couplings-no-plate {a netlist without the top plates fails} -setup {
    set path [makeFile "C0 a b 1f\n" plates.spice]
} -body {
    couplings::pairs [couplings::read_netlist $path]
} -cleanup {
    removeFile plates.spice
} -returnCodes error -result {no coupling to topp or topn}

cleanupTests

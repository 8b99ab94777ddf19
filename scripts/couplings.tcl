# ==============================================================================
# couplings.tcl  Top-plate couplings of the extracted analog core
# ==============================================================================

namespace eval couplings {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable scales {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12}
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# A capacitance as SPICE writes it, in fF
proc couplings::femtofarads {text} {
    variable number
    variable scales
    set text [string tolower $text]
    if {![regexp "^($number)(\[afpnum\]?)f?\$" $text -> value suffix]} {
        error "unparsed capacitance '$text'"
    }
    if {$suffix eq ""} {
        return [expr {$value * 1e15}]
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

# Sums every capacitor between two nets, whichever order it names them in.
# Returns a dict from the sorted pair of lower-case net names to fF.
proc couplings::read_netlist {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set caps [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![string match c* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] < 4} {
            error "netlist $path: short capacitor line '$line'"
        }
        lassign $fields - first second value
        if {$first eq $second} {
            continue
        }
        set pair [lsort [list $first $second]]
        set value [femtofarads $value]
        if {[dict exists $caps $pair]} {
            set value [expr {$value + [dict get $caps $pair]}]
        }
        dict set caps $pair $value
    }
    if {[dict size $caps] == 0} {
        error "netlist $path holds no capacitor"
    }
    return $caps
}

# Every net's coupling to one net, as a dict
proc couplings::of {caps net} {
    set result [dict create]
    dict for {pair value} $caps {
        lassign $pair first second
        if {$first eq $net} {
            dict set result $second $value
        } elseif {$second eq $net} {
            dict set result $first $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Mirror names
# ------------------------------------------------------------------------------
# The P half's net of the N half's net and back. Supplies and shared nets are
# their own mirror; an unnamed node has none and gives "".

proc couplings::mirror {net} {
    set swap {p n n p}
    foreach pattern {
        {^(top)([pn])()$}
        {^(vin)([pn])()$}
        {^(out)([pn])()$}
        {^(up)([pn])(\d)$}
        {^(xdac)([pn])(_.*)$}
        {^(xswitch)([pn])(_.*)$}
        {^(.*_)([pn])()$}
    } {
        if {[regexp $pattern $net -> head side tail]} {
            return $head[dict get $swap $side]$tail
        }
    }
    if {[string match a_* $net] || [string match *#* $net]} {
        return ""
    }
    return $net
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# The count largest couplings of TOPP and of TOPN, paired by mirror net:
# rows of TOPP's net, its fF, TOPN's net and its fF, largest first by the
# larger of the two. A coupling that has no partner reads 0.
proc couplings::pairs {caps {count 10}} {
    set p [of $caps topp]
    set n [of $caps topn]
    if {[dict size $p] == 0 || [dict size $n] == 0} {
        error "no coupling to topp or topn"
    }
    set nets [lmap {net value} [lrange [lsort -stride 2 -index 1 -real -decreasing $p] 0 [expr {2 * $count - 1}]] {set net}]
    foreach {net value} [lrange [lsort -stride 2 -index 1 -real -decreasing $n] 0 [expr {2 * $count - 1}]] {
        set partner [mirror $net]
        if {$partner eq ""} {
            set partner ?$net
        }
        if {$partner ni $nets} {
            lappend nets $partner
        }
    }
    set rows {}
    foreach net $nets {
        if {[string index $net 0] eq "?"} {
            set p_net ""
            set n_net [string range $net 1 end]
        } else {
            set p_net $net
            set n_net [mirror $net]
        }
        set p_value [expr {$p_net ne "" && [dict exists $p $p_net] ? [dict get $p $p_net] : 0.0}]
        set n_value [expr {$n_net ne "" && [dict exists $n $n_net] ? [dict get $n $n_net] : 0.0}]
        lappend rows [list $p_net $p_value $n_net $n_value]
    }
    return [lsort -real -decreasing -command {apply {{a b} {
        set left  [expr {max([lindex $a 1], [lindex $a 3])}]
        set right [expr {max([lindex $b 1], [lindex $b 3])}]
        expr {$left < $right ? -1 : $left > $right ? 1 : 0}
    }}} $rows]
}

# Each top plate's coupling to its own input and to the other input, in fF
proc couplings::inputs {caps} {
    set result [dict create]
    foreach plate {topp topn} {
        foreach input {vinp vinn} {
            set pair [lsort [list $plate $input]]
            dict set result c_${plate}_${input} \
                [expr {[dict exists $caps $pair] ? [dict get $caps $pair] : 0.0}]
        }
    }
    dict set result topp_imbalance [expr {[dict get $result c_topp_vinp] - [dict get $result c_topp_vinn]}]
    dict set result topn_imbalance [expr {[dict get $result c_topn_vinn] - [dict get $result c_topn_vinp]}]
    return $result
}

proc couplings::main {path} {
    set caps [read_netlist $path]
    puts "Largest couplings of the top plates (fF)"
    puts [format "  %-28s %9s   %-28s %9s %9s" TOPP fF TOPN fF difference]
    foreach row [pairs $caps] {
        lassign $row p_net p_value n_net n_value
        puts [format "  %-28s %9.3f   %-28s %9.3f %9.3f" \
            [expr {$p_net eq "" ? "-" : $p_net}] $p_value \
            [expr {$n_net eq "" ? "-" : $n_net}] $n_value [expr {$p_value - $n_value}]]
    }
    puts ""
    puts "Input couplings (fF)"
    set inputs [inputs $caps]
    foreach name {c_topp_vinp c_topp_vinn c_topn_vinn c_topn_vinp topp_imbalance topn_imbalance} {
        puts [format "%s = %.4f" $name [dict get $inputs $name]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set path build/extracted/radel_core.spice
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    }
    if {[catch {couplings::main $path} message]} {
        puts stderr "couplings: $message"
        exit 1
    }
}

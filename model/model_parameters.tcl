# ==============================================================================
# model_parameters.tcl  Block simulations that set the model's parameters
# ==============================================================================

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts core.tcl]

namespace eval model_parameters {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb [expr {1.8 / 1024.0}]
    variable periods {fast 260.4e-9 slow 2083.3e-9}
    variable levels {31.6e-6 100e-6 316e-6 1e-3 3.16e-3 10e-3 31.6e-3 100e-3}
    variable commons {0.6 0.72}
}

# ------------------------------------------------------------------------------
# Environment and run folder
# ------------------------------------------------------------------------------

proc model_parameters::environment {} {
    global env
    set settings [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                        vdd SIGNOFF_VDD vddd SIGNOFF_VDDD vref SIGNOFF_VREF temp SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "environment: $name is not set"
        }
        dict set settings $key $env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $settings $key]]} {
            error "environment: cannot read [dict get $settings $key]"
        }
    }
    foreach key {vdd vddd vref temp} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "environment: $key is not a number"
        }
    }
    return $settings
}

proc model_parameters::pdk_root {} {
    global env
    return [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
}

# The kit's start-up file names its OSDI models through $PDK_ROOT and $PDK,
# which ngspice does not expand there, so the lines are copied with the paths
# written out.
proc model_parameters::spiceinit {folder} {
    set kit [file join [pdk_root] ihp-sg13g2]
    set channel [open [file join $kit libs.tech ngspice .spiceinit] r]
    set text [read $channel]
    close $channel

    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    foreach line [split $text \n] {
        if {[regexp {^\s*osdi\s+'?([^']+)'?\s*$} $line -> path]} {
            set path [string map [list {$PDK_ROOT} [pdk_root] {$PDK} ihp-sg13g2] $path]
            lappend lines "osdi $path"
        }
    }
    if {[llength $lines] < 4} {
        error "spiceinit: no osdi line in the kit's start-up file"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

proc model_parameters::stdcells {} {
    return [file join [pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# The deck's title line stays first, then the corner, the cells and the lines
# that the caller adds, then the rest of the deck, with $ROOT written out.
proc model_parameters::wrap {deck settings name extra} {
    variable root
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set lines [split [string map [list {$ROOT} $root] $text] \n]

    set wrapped [list [lindex $lines 0] \
        ".include [dict get $settings header]" \
        ".include [dict get $settings netlist]" \
        ".include [stdcells]"]
    lappend wrapped {*}$extra {*}[lrange $lines 1 end]
    set path [file join [dict get $settings dir] $name.sp]
    set channel [open $path w]
    puts -nonewline $channel [join $wrapped \n]
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

proc model_parameters::check_log {text name} {
    foreach pattern {{Timestep too small} {simulation aborted} {failed checks}
                     {no such vector} {no such variable} {incomplete or empty netlist}
                     {unknown subckt} {could not find}} {
        if {[string first [string tolower $pattern] [string tolower $text]] >= 0} {
            error "$name: ngspice reports '$pattern'"
        }
    }
}

# One ngspice at a time, in the run folder, with its log beside the deck.
proc model_parameters::simulate {settings name} {
    set folder [dict get $settings dir]
    set log [file join $folder $name.log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && exec ngspice -b '$name.sp' > '$name.log' 2>&1"
    } message]
    set text ""
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status != 0} {
        error "$name: ngspice failed ([string trim $message]), see $log"
    }
    check_log $text $name
    return $text
}

# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------

proc model_parameters::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Lines "cap SIDE CASE farads"; cases 70 and 80 are the VSS halves of
# capacitors 7 and 8, 71 and 81 their VREF halves.
proc model_parameters::parse_dac {text} {
    set found [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "cap" || [llength $fields] != 4} continue
        lassign $fields - side case value
        dict set found $side,$case [number $value "dac: cap $side $case"]
    }

    set names {0 0 1 1 2 2 3 3 4 4 5 5 6 6 70 7_up 71 7_dn 80 8_up 81 8_dn dummy dummy}
    set params [dict create]
    foreach side {p n} {
        foreach {case name} $names {
            if {![dict exists $found $side,$case]} {
                error "dac: no capacitance for $side $case"
            }
            set value [dict get $found $side,$case]
            if {$value <= 0} {
                error "dac: capacitance of $side $case is not positive"
            }
            dict set params cap_${side}_${name}_f $value
        }
    }
    return $params
}

# The comparator's decide-state charge into INP less the linear part that
# Cp holds, as the model draws it: interpolated, flat beyond the sweep.
proc model_parameters::residual_charge {params vd} {
    set inputs {}
    set charges {}
    for {set index 0} {$index <= 8} {incr index} {
        lappend inputs [dict get $params charge_${index}_in_v]
        lappend charges [dict get $params charge_decide_${index}_c]
    }
    if {$vd <= [lindex $inputs 0]} {
        set raw [lindex $charges 0]
    } elseif {$vd >= [lindex $inputs end]} {
        set raw [lindex $charges end]
    } else {
        set index 0
        while {$vd > [lindex $inputs [expr {$index + 1}]]} {
            incr index
        }
        lassign [lrange $inputs $index [expr {$index + 1}]] x0 x1
        lassign [lrange $charges $index [expr {$index + 1}]] y0 y1
        set raw [expr {$y0 + ($y1 - $y0) * ($vd - $x0) / ($x1 - $x0)}]
    }
    return [expr {$raw - [dict get $params input_cap_f] / 2.0 * $vd}]
}

# Cp of each side from the core bench. The core's full-scale steps hold all
# the charge that the comparator's input draws, while the model draws the
# nonlinear rest of it (residual_charge) on top of Cp, so that rest, over the
# differential swing of the two conversions, is taken out of Cp:
#     S_model = S_core + (dR at the plate's fall - dR at its rise) / sum(a) VREF
# The result, as a ratio to the core's Ct, is applied to the array that the
# DAC deck measured, so the model's full scale is the core's whatever small
# difference the two Ct measurements have.
proc model_parameters::parasitics {params core} {
    set vref [dict get $core vref]
    foreach side {p n} sign {1 -1} {
        set ct [expr {1e-12 * [dict get $core ct_${side}_pf]}]
        set cp [expr {1e-15 * [dict get $core cp_${side}_ff]}]
        if {$ct <= 0 || $cp <= 0} {
            error "core: Cp or Ct of $side is not positive"
        }
        foreach conversion {0 1} {
            set start [expr {$sign * [dict get $core vd_${conversion}_2]}]
            set end [expr {$sign * [dict get $core vd_${conversion}_11]}]
            set drawn($conversion) [expr {[residual_charge $params $end] - [residual_charge $params $start]}]
        }
        # P falls in conversion 0 and rises in 1, N the reverse
        set falling [expr {$side eq "p" ? $drawn(0) : $drawn(1)}]
        set rising [expr {$side eq "p" ? $drawn(1) : $drawn(0)}]
        set cp [expr {$cp + ($falling - $rising) / ([dict get $core sum_$side] * $vref)}]
        if {$cp <= 0} {
            error "core: Cp of $side less the comparator's drawn charge is not positive"
        }
        set array 0.0
        foreach name {0 1 2 3 4 5 6 7_up 7_dn 8_up 8_dn dummy} {
            set array [expr {$array + [dict get $params cap_${side}_${name}_f]}]
        }
        dict set params parasitic_${side}_f [expr {$array * $cp / $ct}]
    }
    return $params
}

# Lines "droop CASE held_volts rate"; the three levels in rising order.
# The comparator's input capacitance at INP with INN held, in farads
proc model_parameters::parse_input_cap {text} {
    set values [regexp -all -inline -line {^input_cap\s+(\S+)\s*$} $text]
    if {[llength $values] != 2} {
        error "input_cap: [expr {[llength $values] / 2}] values, expected 1"
    }
    set value [number [lindex $values 1] "input_cap"]
    if {$value < 1e-15 || $value > 2e-12} {
        error "input_cap: $value F is not a comparator input capacitance"
    }
    return [dict create input_cap_f $value]
}

proc model_parameters::parse_droop {text} {
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "droop" || [llength $fields] != 4} continue
        lappend rows [list [number [lindex $fields 2] "droop: level"] \
                           [number [lindex $fields 3] "droop: rate"]]
    }
    if {[llength $rows] != 3} {
        error "droop: [llength $rows] levels, expected 3"
    }
    set params [dict create]
    set index 0
    foreach row [lsort -real -index 0 $rows] {
        lassign $row level rate
        if {$level < 0.05 || $level > 1.2} {
            error "droop: held level $level V is outside the input range"
        }
        dict set params droop_level_${index}_v $level
        dict set params droop_rate_${index}_v_per_s $rate
        incr index
    }
    return $params
}

# Lines "threshold COMMON volts", one a common-mode end.
proc model_parameters::parse_thresholds {text} {
    set thresholds [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "threshold" || [llength $fields] != 3} continue
        set common [format %.2f [number [lindex $fields 1] "threshold: common mode"]]
        dict set thresholds $common [number [lindex $fields 2] "threshold: $common"]
    }
    foreach common {0.60 0.72} {
        if {![dict exists $thresholds $common]} {
            error "threshold: none found at $common V"
        }
    }
    return $thresholds
}

# The decision plan: a primer below the 0.6 V threshold, then each level
# above and below the threshold of each common-mode end. A decision only
# moves the SR latch output when it differs from the one before, so the
# signs alternate. Returns {common sign level input} a decision.
proc model_parameters::decision_plan {thresholds} {
    variable levels
    variable commons
    set plan [list [list 0.6 -1 20e-3 [expr {[dict get $thresholds 0.60] - 20e-3}]]]
    foreach common $commons {
        set threshold [dict get $thresholds [format %.2f $common]]
        foreach level $levels {
            foreach sign {1 -1} {
                lappend plan [list $common $sign $level [expr {$threshold + $sign * $level}]]
            }
        }
    }
    return $plan
}

# PWL input sources for the plan: each level is set 2 ns after the CLKC fall
# that ends the decision before it, with a 1 ns edge.
proc model_parameters::plan_sources {plan period start} {
    set points_p {}
    set points_n {}
    set index 0
    foreach decision $plan {
        lassign $decision common sign level input
        set value_p [expr {$common + $input / 2.0}]
        set value_n [expr {$common - $input / 2.0}]
        if {$index == 0} {
            lappend points_p 0 $value_p
            lappend points_n 0 $value_n
        } else {
            set edge [expr {$start + ($index + 2) * $period + 2e-9}]
            lappend points_p $edge $previous_p [expr {$edge + 1e-9}] $value_p
            lappend points_n $edge $previous_n [expr {$edge + 1e-9}] $value_n
        }
        set previous_p $value_p
        set previous_n $value_n
        incr index
    }
    set lines {}
    foreach {name node points} [list vsrcp srcp $points_p vsrcn srcn $points_n] {
        set text "$name $node 0 pwl("
        foreach {time value} $points {
            append text [format "\n+ %.6e %.9f" $time $value]
        }
        lappend lines "$text)"
    }
    return $lines
}

# Lines "decision N high|low|none delay". Each planned decision must go the
# planned way; a delay that is missing or longer than the half period counts
# as the half period.
proc model_parameters::parse_decisions {text plan half} {
    set found [dict create]
    set window -1
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            decision {
                if {[llength $fields] != 4} continue
                lassign $fields - index outcome delay
                dict set found [expr {int([number $index decision])}] \
                    [list $outcome [number $delay "decision $index"]]
            }
            window {
                if {[llength $fields] != 2} continue
                set window [number [lindex $fields 1] window]
            }
        }
    }
    set rows {}
    set index 0
    foreach decision $plan {
        if {![dict exists $found $index]} {
            error "decision: no result for decision $index"
        }
        lassign [dict get $found $index] outcome delay
        lassign $decision common sign level input
        set wanted [expr {$sign > 0 ? "high" : "low"}]
        if {$outcome ne $wanted || $delay <= 0 || $delay > $half} {
            set delay $half
        }
        if {$index > 0} {
            lappend rows [list $common $sign $level $delay]
        }
        incr index
    }
    if {$window <= 0 || $window > 100e-9} {
        error "decision: latch window not found"
    }
    return [list $rows $window]
}

# Worst delay of each level over both signs and both common-mode ends,
# levels ascending.
proc model_parameters::delay_table {rows} {
    set worst [dict create]
    foreach row $rows {
        lassign $row common sign level delay
        set key [format %.6e $level]
        if {![dict exists $worst $key] || $delay > [dict get $worst $key]} {
            dict set worst $key $delay
        }
    }
    set table {}
    foreach key [lsort -real [dict keys $worst]] {
        lappend table [list [expr {double($key)}] [dict get $worst $key]]
    }
    return $table
}

# Lines "noise SLOW COMMON gain preamp latch"; the larger total of the two
# common-mode ends of each mode.
proc model_parameters::parse_noise {text} {
    set worst [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "noise" || [llength $fields] != 6} continue
        lassign $fields - slow common gain preamp latch
        set mode [expr {[number $slow "noise: mode"] > 0 ? "slow" : "fast"}]
        if {[number $gain "noise: gain"] < 5} {
            error "noise: preamplifier gain $gain below 5 in $mode mode at $common V"
        }
        set total [expr {hypot([number $preamp "noise: preamp"], [number $latch "noise: latch"])}]
        dict lappend worst $mode $total
    }
    set params [dict create]
    foreach mode {fast slow} {
        if {![dict exists $worst $mode] || [llength [dict get $worst $mode]] != 2} {
            error "noise: expected two common-mode ends in $mode mode"
        }
        dict set params noise_${mode}_v [tcl::mathfunc::max {*}[dict get $worst $mode]]
    }
    return $params
}

# Lines "charge INPUT track decide", charge into INP in coulombs on one
# running integral. Both columns are returned relative to decide at 0 V.
proc model_parameters::parse_charge {text} {
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "charge" || [llength $fields] != 4} continue
        lappend rows [list [number [lindex $fields 1] "charge: input"] \
            [number [lindex $fields 2] "charge: track"] [number [lindex $fields 3] "charge: decide"]]
    }
    if {[llength $rows] != 9} {
        error "charge: [llength $rows] points, expected 9"
    }
    set rows [lsort -real -index 0 $rows]
    if {abs([lindex $rows 4 0]) > 1e-9} {
        error "charge: the middle point is not at 0 V"
    }
    foreach low [lrange $rows 0 3] high [lreverse [lrange $rows 5 8]] {
        if {abs([lindex $low 0] + [lindex $high 0]) > 1e-6} {
            error "charge: inputs are not symmetric about 0 V"
        }
    }
    set reference [lindex $rows 4 2]
    set params [dict create]
    set index 0
    foreach row $rows {
        lassign $row input track decide
        if {abs($track) > 1e-9 || abs($decide) > 1e-9} {
            error "charge: $track C or $decide C at $input V is not a measured charge"
        }
        dict set params charge_${index}_in_v $input
        dict set params charge_track_${index}_c [expr {$track - $reference}]
        dict set params charge_decide_${index}_c [expr {$decide - $reference}]
        incr index
    }
    return $params
}

# Sign-dependent input charge: the charge that INP gives up between the track
# state at the sampled input and the decide state at 0 V, less INN's (INP's at
# the opposite input), at full scale, halved. The part that a linear input
# capacitance would move acts as part of Cp and is taken out, with the slope of
# the two outer track-state intervals, where the pair is wholly steered. What
# remains is the channel and Miller charge of the design review's R1.
proc model_parameters::input_charge {params} {
    set full [dict get $params charge_8_in_v]
    set outer [expr {$full - [dict get $params charge_7_in_v]}]
    set slope [expr {([dict get $params charge_track_8_c] - [dict get $params charge_track_7_c]
                      + [dict get $params charge_track_1_c] - [dict get $params charge_track_0_c])
                     / (2.0 * $outer)}]
    set moved [expr {[dict get $params charge_track_0_c] - [dict get $params charge_track_8_c]}]
    return [expr {($moved + 2.0 * $slope * $full) / 2.0}]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

proc model_parameters::write_params {path params} {
    set channel [open $path w]
    puts $channel "# RADEL model parameters, SI units"
    dict for {name value} $params {
        if {![string is double -strict $value]} {
            close $channel
            error "params: $name has no number"
        }
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

# Every name of the interface, in file order.
proc model_parameters::names {} {
    set names {temp_c vref_v}
    foreach side {p n} {
        foreach bit {0 1 2 3 4 5 6} {
            lappend names cap_${side}_${bit}_f
        }
        lappend names cap_${side}_7_up_f cap_${side}_7_dn_f cap_${side}_8_up_f \
            cap_${side}_8_dn_f cap_${side}_dummy_f parasitic_${side}_f
    }
    foreach index {0 1 2} {
        lappend names droop_level_${index}_v droop_rate_${index}_v_per_s
    }
    foreach mode {fast slow} {
        lappend names offset_${mode}_v noise_${mode}_v
        foreach index {0 1 2 3 4 5 6 7} {
            lappend names delay_${mode}_${index}_in_v delay_${mode}_${index}_s
        }
    }
    foreach index {0 1 2 3 4 5 6 7 8} {
        lappend names charge_${index}_in_v charge_track_${index}_c charge_decide_${index}_c
    }
    lappend names input_cap_f
    return $names
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc model_parameters::deck {name} {
    variable root
    return [file join $root benches model $name.sp]
}

proc model_parameters::run_comparator {settings mode} {
    variable periods
    set period [dict get $periods $mode]
    set mode_level [expr {$mode eq "slow" ? 1 : 0}]
    set start 600e-9

    wrap [deck threshold] $settings threshold_$mode \
        [list ".param mode = $mode_level" ".param period = $period"]
    set thresholds [parse_thresholds [simulate $settings threshold_$mode]]

    set plan [decision_plan $thresholds]
    set extra [list ".param mode = $mode_level" ".param period = $period" \
        ".param decisions = [llength $plan]" ".param window_decision = 1"]
    lappend extra {*}[plan_sources $plan $period $start]
    wrap [deck decision] $settings decision_$mode $extra
    lassign [parse_decisions [simulate $settings decision_$mode] $plan [expr {$period / 2.0}]] \
        rows window

    set params [dict create offset_${mode}_v [expr {-[dict get $thresholds 0.60]}]]
    set index 0
    foreach entry [delay_table $rows] {
        lassign $entry level delay
        dict set params delay_${mode}_${index}_in_v $level
        dict set params delay_${mode}_${index}_s $delay
        incr index
    }
    if {$index != 8} {
        error "decision: $index levels in $mode mode, expected 8"
    }
    return [list $params $window]
}

# The core bench on the run's netlist. The deck includes the core's
# schematic for configurations that list only the leaves; where the netlist
# holds the core itself, that include is left out.
proc model_parameters::run_core {settings} {
    variable root
    set channel [open [dict get $settings netlist] r]
    set netlist [read $channel]
    close $channel
    set channel [open [file join $root benches core.sp] r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*\.subckt\s+radel_core\s} $netlist]} {
        regsub -line {^\.include \$ROOT/netlist/radel_core\.spice\s*$} $text {} text
    }
    set source [file join [dict get $settings dir] core_source.sp]
    set channel [open $source w]
    puts -nonewline $channel $text
    close $channel

    wrap $source $settings core {}
    set data [lindex [dict values [core::parse [simulate $settings core]]] 0]
    return [dict merge [core::figures $data] [core::swings $data]]
}

proc model_parameters::run {settings} {
    set folder [dict get $settings dir]
    file mkdir $folder
    spiceinit $folder

    set params [dict create temp_c [dict get $settings temp] vref_v [dict get $settings vref]]

    wrap [deck dac] $settings dac {}
    set params [dict merge $params [parse_dac [simulate $settings dac]]]
    set core [run_core $settings]

    wrap [deck droop] $settings droop {}
    set params [dict merge $params [parse_droop [simulate $settings droop]]]

    set windows [dict create]
    foreach mode {fast slow} {
        lassign [run_comparator $settings $mode] found window
        set params [dict merge $params $found]
        dict set windows $mode $window
    }

    wrap [deck noise] $settings noise [list \
        ".param window_fast = [dict get $windows fast]" \
        ".param window_slow = [dict get $windows slow]"]
    set params [dict merge $params [parse_noise [simulate $settings noise]]]

    wrap [deck charge] $settings charge {}
    set params [dict merge $params [parse_charge [simulate $settings charge]]]

    wrap [deck input_cap] $settings input_cap {}
    set params [dict merge $params [parse_input_cap [simulate $settings input_cap]]]
    set params [parasitics $params $core]

    set ordered [dict create]
    foreach name [names] {
        if {![dict exists $params $name]} {
            error "params: $name was not measured"
        }
        dict set ordered $name [dict get $params $name]
    }
    write_params [file join $folder model.params] $ordered
    return $ordered
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc model_parameters::figures {params} {
    variable lsb
    set figures [dict create]
    dict set figures offset_fast_mv [expr {1e3 * [dict get $params offset_fast_v]}]
    dict set figures offset_slow_mv [expr {1e3 * [dict get $params offset_slow_v]}]
    dict set figures noise_fast_uv [expr {1e6 * [dict get $params noise_fast_v]}]
    dict set figures noise_slow_uv [expr {1e6 * [dict get $params noise_slow_v]}]
    dict set figures decision_1mv_ns [expr {1e9 * [dict get $params delay_fast_3_s]}]
    dict set figures decision_1mv_slow_ns [expr {1e9 * [dict get $params delay_slow_3_s]}]

    set worst 0.0
    foreach side {p n} {
        set total 0.0
        foreach name {0 1 2 3 4 5 6 7_up 7_dn 8_up 8_dn dummy} {
            set total [expr {$total + [dict get $params cap_${side}_${name}_f]}]
        }
        set ratio [expr {[dict get $params parasitic_${side}_f] / $total}]
        set worst [expr {max($worst, $ratio)}]
        dict set figures parasitic_${side}_ff [expr {1e15 * [dict get $params parasitic_${side}_f]}]
        dict set figures array_${side}_pf [expr {1e12 * $total}]
    }
    dict set figures cp_over_ct $worst

    set droop 0.0
    foreach index {0 1 2} {
        set droop [expr {max($droop, abs([dict get $params droop_rate_${index}_v_per_s]))}]
    }
    dict set figures droop_max_lsb_per_us [expr {$droop * 1e-6 / $lsb}]
    dict set figures input_charge_fc [expr {1e15 * [input_charge $params]}]
    return $figures
}

proc model_parameters::main {} {
    set params [run [environment]]
    dict for {name value} [figures $params] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model_parameters::main} message]} {
        puts stderr "model_parameters: $message"
        exit 1
    }
}

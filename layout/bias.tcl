# ==============================================================================
# bias.tcl  Bias generator layout in Magic
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Four rows between tap rails: the PMOS mirror, the PMOS switches, the NMOS
# beta-multiplier pair and the NMOS start-up and power-down devices. Gates
# leave each row upwards and sources and drains downwards into channels of
# Metal2 tracks. Metal3 columns at the left join the channels, and R1
# stands to the right of the rows.

layout::begin bias

set pitch     2.2
set row_start 9.0
set x 2.0
foreach net {PGATE NGATE IBIAS PD_B PD KICK} {
    set column($net) $x
    set x [expr {$x + 0.7}]
}

set pmos_unit {w 0.5 l 1 nf 1}
set nmos_unit {w 2   l 1 nf 1}
proc small {width} {
    return [list w $width l 0.13 nf 1]
}

# Returns a row of devices at a fixed pitch from row_start
proc spaced {device size order nets_name {prefix ""}} {
    upvar $nets_name nets
    set devices {}
    set x $::row_start
    set index 0
    foreach kind $order {
        lappend devices $prefix${kind}_[incr index] $device $x 0 $size $nets($kind)
        set x [expr {$x + $::pitch}]
    }
    return $devices
}

# ------------------------------------------------------------------------------
# PMOS mirror row with end dummies
# ------------------------------------------------------------------------------
# Output units sit at both ends and the core pair in the middle, so the
# mirror is symmetric about its centre.
set order {DUMMY M5 M5 M1 M2 M2 M1 M5 M5 DUMMY}
set nets(M1)    {D NGATE G PGATE S VDDA}
set nets(M2)    {D PGATE G PGATE S VDDA}
set nets(M5)    {D IBIAS G PGATE S VDDA}
set nets(DUMMY) {D VDDA  G VDDA  S VDDA}

layout::rail_here A
layout::channel_here G1 {PGATE}
set y [layout::row_here 0.5]
layout::channel_here SD1 {NGATE PGATE IBIAS}
layout::rail_here B
layout::row $y G1 A SD1 B [spaced sg13_lv_pmos $pmos_unit $order nets]
set pmos_end [expr {$row_start + [llength $order] * $pitch}]

# ------------------------------------------------------------------------------
# PMOS power-down switches and start-up pull-up
# ------------------------------------------------------------------------------
layout::channel_here G2 {PD PD_B}
set y [layout::row_here 1]
layout::channel_here SD2 {PD_B PGATE KICK}
layout::rail_here C
layout::row $y G2 B SD2 C [list \
    M8  sg13_lv_pmos 11.2 0 [small 0.5]         {D PD_B  G PD   S VDDA} \
    M10 sg13_lv_pmos 13.4 0 [small 0.5]         {D PGATE G PD_B S VDDA} \
    M12 sg13_lv_pmos 24.1 0 {w 0.15 l 16 nf 1}  {D KICK  G PD   S VDDA} \
]
layout::skip 2.0

# ------------------------------------------------------------------------------
# NMOS beta-multiplier row, K = 8, with end dummies
# ------------------------------------------------------------------------------
set order {DUMMY M4 M4 M4 M4 M3 M4 M4 M4 M4 M4 M4 M4 M4 M3 M4 M4 M4 M4 DUMMY}
set nets(M3)    {D NGATE G NGATE S VSS}
set nets(M4)    {D PGATE G NGATE S DEGEN}
set nets(DUMMY) {D VSS   G VSS   S VSS}

layout::rail_here D
layout::channel_here G3 {NGATE}
set y [layout::row_here 2]
layout::channel_here SD3 {PGATE DEGEN NGATE}
layout::rail_here E
layout::row $y G3 D SD3 E [spaced sg13_lv_nmos $nmos_unit $order nets N]
set nmos_end [expr {$row_start + [llength $order] * $pitch}]

# ------------------------------------------------------------------------------
# NMOS start-up, power-down and inverter row
# ------------------------------------------------------------------------------
layout::channel_here G4 {NGATE PD_B PD KICK}
set y [layout::row_here 2]
layout::channel_here SD4 {KICK FOOT PD_B NGATE PGATE VDDA IBIAS}
layout::rail_here F
set devices {}
set x $row_start
foreach {name size nets_of} [list \
    M13_1 $nmos_unit {D KICK  G NGATE S VSS} \
    M13_2 $nmos_unit {D KICK  G NGATE S VSS} \
    M13_3 $nmos_unit {D KICK  G NGATE S VSS} \
    M13_4 $nmos_unit {D KICK  G NGATE S VSS} \
    M16   [small 2]   {D FOOT  G PD_B  S VSS} \
    M9    [small 0.5] {D PD_B  G PD    S VSS} \
    M11   [small 0.5] {D NGATE G PD    S VSS} \
    M14   [small 1]   {D PGATE G KICK  S NGATE} \
    M15   [small 0.5] {D KICK  G PD    S VSS} \
    M17   [small 0.5] {D VDDA  G KICK  S IBIAS} \
] {
    lappend devices $name sg13_lv_nmos $x 0 $size $nets_of
    set x [expr {$x + $pitch}]
}
layout::row $y G4 E SD4 F $devices

# ------------------------------------------------------------------------------
# Degeneration resistor
# ------------------------------------------------------------------------------
# R1 is fourteen 45.5 um strips in series, which LVS merges back into the
# schematic's 637 um. The strips are joined alternately at the top and
# the bottom, so both ends sit at the bottom.
set strips      14
set strip_pitch 1.4
set rows_end    [expr {max($pmos_end, $nmos_end)}]
set strip_x0    [expr {$rows_end + 4.0}]
set strip_mid   [expr {($rail(A) + $rail(F)) / 2.0}]
for {set i 1} {$i <= $strips} {incr i} {
    set x [expr {$strip_x0 + ($i - 1) * $strip_pitch}]
    layout::device R1_$i rppd $x $strip_mid 0 {w 0.5 l 45.5}
}
for {set i 1} {$i < $strips} {incr i} {
    set end [expr {$i % 2 ? "R1" : "R2"}]
    layout::bridge R1_$i R1_[expr {$i + 1}] $end
}
layout::riser R1_1 R2 DEGEN SD3
layout::riser R1_$strips R2 FOOT SD4

# ------------------------------------------------------------------------------
# Rails, wells, straps and columns
# ------------------------------------------------------------------------------
set strap_vss [expr {$rows_end + 1.0}]
foreach name {A B C} {
    layout::rail ntap $rail($name) 0.0 $rows_end
}
foreach name {D E F} {
    layout::rail ptap $rail($name) 1.6 $strap_vss
}
layout::nwell -0.6 [expr {$rail(C) - 0.8}] [expr {$rows_end + 0.2}] [expr {$rail(A) + 0.8}]
layout::strap VDDA 0.0 $rail(F) $rail(A)
layout::strap VSS $strap_vss $rail(F) $rail(D)

set bottom [expr {$rail(F) - 1.5}]
foreach net [array names column] {
    if {$net in {IBIAS PD}} {
        layout::column $net $column($net) $bottom
    } else {
        layout::column $net $column($net)
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {IBIAS PD} {
    layout::port $net metal3
}
layout::port VDDA metal1
layout::port VSS  metal1

layout::finish

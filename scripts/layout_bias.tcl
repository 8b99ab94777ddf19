# ==============================================================================
# layout_bias.tcl  Bias generator layout in Magic
# ==============================================================================

source [file join [file dirname [info script]] layout_common.tcl]

layout::begin bias

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows of devices between tap rails. Gates leave each row upwards to the
# channel above it and sources and drains leave downwards, so every channel
# holds horizontal metal2 tracks crossed by metal1 stubs. Metal3 columns at
# the left join the channels.

set pitch      2.2
set row_start  9.0
set columns    {PGATE NGATE IBIAS FAST PD_B PD MODE KICK}
set column_x   2.0

set pmos_long  {w 0.5 l 1    nf 1}
set nmos_long  {w 2   l 1    nf 1}
set switch     {w 0.5 l 0.13 nf 1}

# rail, gate channel, row, source and drain channel, from the top
set y 0.0
set rail(A)  $y
set track(G1) [layout::tracks [expr {$y - 1.0}] PGATE]
set row(P1)  [expr {$y - 2.6}]
set track(SD1) [layout::tracks [expr {$row(P1) - 0.9}] {NGATE PGATE IBIAS FAST}]
set rail(B)  [expr {$row(P1) - 3.9}]
set track(G2) [layout::tracks [expr {$rail(B) - 1.0}] {MODE PD PD_B}]
set row(P2)  [expr {$rail(B) - 3.8}]
set track(SD2) [layout::tracks [expr {$row(P2) - 1.2}] {FAST PD_B PGATE KICK}]
set rail(C)  [expr {$row(P2) - 4.2}]
set rail(D)  [expr {$rail(C) - 3.0}]
set track(G3) [layout::tracks [expr {$rail(D) - 1.0}] NGATE]
set row(N1)  [expr {$rail(D) - 3.3}]
set track(SD3) [layout::tracks [expr {$row(N1) - 1.7}] {PGATE DEGEN NGATE}]
set rail(E)  [expr {$row(N1) - 4.1}]
set track(G4) [layout::tracks [expr {$rail(E) - 1.0}] {NGATE PD_B PD KICK}]
set row(N2)  [expr {$rail(E) - 4.9}]
set track(SD4) [layout::tracks [expr {$row(N2) - 1.7}] {KICK FOOT PD_B NGATE PGATE VDDA IBIAS}]
set rail(F)  [expr {$row(N2) - 6.5}]

# ------------------------------------------------------------------------------
# PMOS mirror row with end dummies
# ------------------------------------------------------------------------------
# Output units sit at both ends and the core pair in the middle, so the
# mirror is symmetric about its centre unit.
set order {DUMMY M5 M5 M5 M6 M6 M6 M1 M2 M6 M2 M1 M6 M6 M6 M5 M5 M5 DUMMY}
set nets(M1)    {D NGATE  G PGATE S VDDA}
set nets(M2)    {D PGATE  G PGATE S VDDA}
set nets(M5)    {D IBIAS  G PGATE S VDDA}
set nets(M6)    {D IBIAS  G PGATE S FAST}
set nets(DUMMY) {D VDDA   G VDDA  S VDDA}
set x $row_start
set count 0
foreach kind $order {
    set name ${kind}_[incr count]
    layout::device $name sg13_lv_pmos $x $row(P1) 0 $pmos_long
    foreach {pin net} $nets($kind) {
        if {$pin eq "G"} {
            layout::connect $name G $net G1 A
        } else {
            layout::connect $name $pin $net SD1 B
        }
    }
    set x [expr {$x + $pitch}]
}
set pmos_end $x

# ------------------------------------------------------------------------------
# PMOS switches and start-up pull-up
# ------------------------------------------------------------------------------
set x $row_start
foreach {name size nets_of} {
    M7  {w 1    l 0.13 nf 1} {D FAST  G MODE S VDDA}
    M8  {w 0.5  l 0.13 nf 1} {D PD_B  G PD   S VDDA}
    M10 {w 0.5  l 0.13 nf 1} {D PGATE G PD_B S VDDA}
} {
    layout::device $name sg13_lv_pmos $x $row(P2) 0 $size
    foreach {pin net} $nets_of {
        if {$pin eq "G"} {
            layout::connect $name G $net G2 B
        } else {
            layout::connect $name $pin $net SD2 C
        }
    }
    set x [expr {$x + $pitch}]
}
set x [expr {$x + 8.5}]
layout::device M12 sg13_lv_pmos $x $row(P2) 0 {w 0.15 l 16 nf 1}
layout::connect M12 G PD   G2 B
layout::connect M12 D KICK SD2 C
layout::connect M12 S VDDA SD2 C

# ------------------------------------------------------------------------------
# NMOS beta-multiplier row, K = 8, with end dummies
# ------------------------------------------------------------------------------
set order {DUMMY M4 M4 M4 M4 M3 M4 M4 M4 M4 M4 M4 M4 M4 M3 M4 M4 M4 M4 DUMMY}
set nets(M3)    {D NGATE G NGATE S VSS}
set nets(M4)    {D PGATE G NGATE S DEGEN}
set nets(DUMMY) {D VSS   G VSS   S VSS}
set x $row_start
set count 0
foreach kind $order {
    set name N${kind}_[incr count]
    layout::device $name sg13_lv_nmos $x $row(N1) 0 $nmos_long
    foreach {pin net} $nets($kind) {
        if {$pin eq "G"} {
            layout::connect $name G $net G3 D
        } else {
            layout::connect $name $pin $net SD3 E
        }
    }
    set x [expr {$x + $pitch}]
}
set nmos_end $x

# ------------------------------------------------------------------------------
# NMOS start-up, power-down and inverter row
# ------------------------------------------------------------------------------
set x $row_start
foreach {name size nets_of} {
    M13_1 {w 2   l 1    nf 1} {D KICK  G NGATE S VSS}
    M13_2 {w 2   l 1    nf 1} {D KICK  G NGATE S VSS}
    M13_3 {w 2   l 1    nf 1} {D KICK  G NGATE S VSS}
    M13_4 {w 2   l 1    nf 1} {D KICK  G NGATE S VSS}
    M16   {w 2   l 0.13 nf 1} {D FOOT  G PD_B  S VSS}
    M9    {w 0.5 l 0.13 nf 1} {D PD_B  G PD    S VSS}
    M11   {w 0.5 l 0.13 nf 1} {D NGATE G PD    S VSS}
    M14   {w 1   l 0.13 nf 1} {D PGATE G KICK  S NGATE}
    M15   {w 0.5 l 0.13 nf 1} {D KICK  G PD    S VSS}
    M17   {w 0.5 l 0.13 nf 1} {D VDDA  G KICK  S IBIAS}
} {
    layout::device $name sg13_lv_nmos $x $row(N2) 0 $size
    foreach {pin net} $nets_of {
        if {$pin eq "G"} {
            layout::connect $name G $net G4 E
        } else {
            layout::connect $name $pin $net SD4 F
        }
    }
    set x [expr {$x + $pitch}]
}

# ------------------------------------------------------------------------------
# Degeneration resistor
# ------------------------------------------------------------------------------
# R1 is fourteen 45.5 um strips in series, which LVS merges back into the
# schematic's 637 um. The strips are joined alternately at the top and
# the bottom, so both ends sit at the bottom.
set strips      14
set strip_pitch 1.4
set strip_x0    [expr {max($pmos_end, $nmos_end) + 4.0}]
set strip_mid   [expr {($rail(A) + $rail(F)) / 2.0}]
for {set i 1} {$i <= $strips} {incr i} {
    set x [expr {$strip_x0 + ($i - 1) * $strip_pitch}]
    layout::device R1_$i rppd $x $strip_mid 0 {w 0.5 l 45.5 bar 0}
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
set rails_end [expr {max($pmos_end, $nmos_end)}]
set strap_vss [expr {$rails_end + 1.0}]
foreach name {A B C} {
    layout::rail ntap $rail($name) 0.0 $rails_end
}
foreach name {D E F} {
    layout::rail ptap $rail($name) 1.6 $strap_vss
}
layout::nwell -0.6 [expr {$rail(C) - 0.8}] \
    [expr {$rails_end + 0.2}] [expr {$rail(A) + 0.8}]
layout::strap VDDA 0.0 $rail(F) $rail(A)
layout::strap VSS $strap_vss $rail(F) $rail(D)

set bottom [expr {$rail(F) - 1.5}]
foreach net $columns {
    if {$net in {IBIAS MODE PD}} {
        layout::column $net $column_x $bottom
    } else {
        layout::column $net $column_x
    }
    set column_x [expr {$column_x + 0.7}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
layout::port IBIAS metal3
layout::port MODE  metal3
layout::port PD    metal3
layout::port VDDA  metal1
layout::port VSS   metal1

layout::finish

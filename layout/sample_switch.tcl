# ==============================================================================
# sample_switch.tcl  Bootstrapped sampling switch layout in Magic
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The rows stand right of the VSS strap. From the top down: the hold clock
# chain and keeper drive (a PMOS row on VDDA over an NMOS row), the boost
# PMOS in their own N-well on CBT, the gate control NMOS, and the main
# switch with its dummy at the foot. The capacitors stand left of the
# strap, each plate reached by a stair of vias onto its track or rail.
# Each Metal3 column sits among the pins of its net, so that the boosted
# gate G, the boost capacitor top CBT and the kick node X stay short.

layout::begin sample_switch

set strap_vss  26.5
set strap_vdda 44.5
set rows_start [expr {$strap_vss + 1.6}]
set plate_edge 24.7
set stair_x    25.7

foreach {net x} {
    TRKBD 28.2  VIN  30.3  TRKB  30.3  TRKD 31.9  G    32.1  X   34.3
    TRKDS 35.2  VINX 36.7  TRKBS 37.0  KEEP 38.5  N1   40.1  XN  41.7
    TRK   43.3
} {
    set column($net) $x
}

proc small {width {length 0.13}} {
    return [list w $width l $length nf 1]
}

# Places a multi-finger device and joins each finger's gate and diffusion,
# listed as pin and net pairs (G0 G1 ..., D0 S1 D2 ...)
proc fingers {name device x y parameters nets gate_channel sd_channel rail} {
    layout::device $name $device $x $y 0 $parameters
    layout::finger_end $name [dict get $parameters nf]
    foreach {pin net} $nets {
        set channel [expr {[string index $pin 0] eq "G" ? $gate_channel : $sd_channel}]
        layout::connect $name $pin $net $channel $rail
    }
}

# ------------------------------------------------------------------------------
# Hold clock chain and keeper drive, PMOS
# ------------------------------------------------------------------------------
layout::rail_here P_TOP
layout::channel_here GP {TRK TRKB TRKD TRKDS KEEP}
set y [layout::row_here 2]
layout::channel_here SDP {TRKB TRKD TRKBD TRKBS KP KEEP N1 XN TRKDS}
layout::rail_here P_BOT
layout::row $y GP P_TOP SDP P_BOT [list \
    MPI1 sg13_lv_pmos 29.5 0 [small 0.6]     {D TRKB  G TRK   S VDDA} \
    MPI2 sg13_lv_pmos 31.1 0 [small 0.6]     {D TRKD  G TRKB  S VDDA} \
    MPI3 sg13_lv_pmos 32.7 0 [small 2]       {D TRKBD G TRKD  S VDDA} \
    MPI4 sg13_lv_pmos 34.3 0 [small 0.3 0.5] {D TRKDS G TRKB  S VDDA} \
    MPI5 sg13_lv_pmos 36.1 0 [small 1.2]     {D TRKBS G TRKDS S VDDA} \
    MPK1 sg13_lv_pmos 37.7 0 [small 0.6]     {D KP    G TRK   S VDDA} \
    MPK2 sg13_lv_pmos 39.3 0 [small 0.6]     {D KEEP  G TRKDS S KP} \
    MU   sg13_lv_pmos 40.9 0 [small 0.3]     {D N1    G KEEP  S VDDA} \
    MXNP sg13_lv_pmos 42.5 0 [small 0.3]     {D XN    G TRK   S VDDA} \
]
layout::skip 2.0

# ------------------------------------------------------------------------------
# Hold clock chain and keeper drive, NMOS
# ------------------------------------------------------------------------------
layout::rail_here N_TOP
layout::channel_here GN {TRK TRKB TRKD TRKDS KEEP}
set y [layout::row_here 0.6]
layout::channel_here SDN {TRKB TRKD TRKBS KEEP N1 TRKDS TRKBD}
layout::rail_here N_BOT
layout::row $y GN N_TOP SDN N_BOT [list \
    MNI1 sg13_lv_nmos 29.5 0 [small 0.3]      {D TRKB  G TRK   S VSS} \
    MNI2 sg13_lv_nmos 31.1 0 [small 0.3]      {D TRKD  G TRKB  S VSS} \
    MNI3 sg13_lv_nmos 32.7 0 [small 0.15 0.5] {D TRKBD G TRKD  S VSS} \
    MNI4 sg13_lv_nmos 34.3 0 [small 0.15 0.5] {D TRKDS G TRKB  S VSS} \
    MNI5 sg13_lv_nmos 36.1 0 [small 0.6]      {D TRKBS G TRKDS S VSS} \
    MNK1 sg13_lv_nmos 37.7 0 [small 0.3]      {D KEEP  G TRK   S VSS} \
    MNK2 sg13_lv_nmos 39.3 0 [small 0.3]      {D KEEP  G TRKDS S VSS} \
    MD   sg13_lv_nmos 40.9 0 [small 0.3]      {D N1    G KEEP  S VSS} \
]
layout::skip 2.0

# ------------------------------------------------------------------------------
# Boost PMOS in the CBT well
# ------------------------------------------------------------------------------
# The well has one tap rail, which is CBT itself. MPON's two fingers put G
# on the inner diffusion, so the boosted gate carries the smaller junction.
layout::rail_here B_TOP
layout::channel_here GB {X G}
set y [layout::row_here 2]
layout::channel_here SDB {G X VDDA}
layout::rail_here B_BOT
layout::row $y GB B_TOP SDB B_BOT [list \
    MXUP  sg13_lv_pmos 30.6 0 [small 1] {D X   G G S CBT} \
    MPCHG sg13_lv_pmos 34.4 0 [small 1] {D CBT G G S VDDA} \
]
fingers MPON sg13_lv_pmos 32.4 $y {w 2 l 0.13 nf 2} \
    {G0 X G1 X D0 CBT S1 G D2 CBT} GB SDB B_BOT
layout::reach SDB G 31.7
layout::skip 2.0

# ------------------------------------------------------------------------------
# Gate control NMOS
# ------------------------------------------------------------------------------
# MB, MNOFF and MC are folded into 2 um fingers to keep the row low. MB
# puts CBB on its outer diffusions and VIN inside, MNOFF and MC put G and
# CBB inside.
layout::rail_here C_TOP
layout::channel_here GC {G TRK X VDDA TRKBS}
set y [layout::row_here 2]
layout::channel_here SDC {CBB G VIN X XN N1}
layout::rail_here C_BOT
fingers MB sg13_lv_nmos 30.6 $y {w 2 l 0.13 nf 4} \
    {G0 G G1 G G2 G G3 G D0 CBB S1 VIN D2 CBB S3 VIN D4 CBB} GC SDC C_BOT
fingers MNOFF sg13_lv_nmos 33.2 $y {w 2 l 0.13 nf 2} \
    {G0 X G1 X D0 CBB S1 G D2 CBB} GC SDC C_BOT
fingers MC sg13_lv_nmos 41.6 $y {w 1.5 l 0.13 nf 2} \
    {G0 TRKBS G1 TRKBS D0 VSS S1 CBB D2 VSS} GC SDC C_BOT
layout::row $y GC C_TOP SDC C_BOT [list \
    MXDN2 sg13_lv_nmos 35.0 0 [small 0.3]     {D X  G G    S CBB} \
    MDC   sg13_lv_nmos 36.6 0 [small 0.3 0.5] {D G  G VDDA S N1} \
    MXC   sg13_lv_nmos 38.2 0 [small 1]       {D X  G VDDA S XN} \
    MXDN1 sg13_lv_nmos 39.8 0 [small 1]       {D XN G TRK  S CBB} \
]

# ------------------------------------------------------------------------------
# Main switch and cross-coupled dummy
# ------------------------------------------------------------------------------
# One eight-finger device: fingers 0 to 3 are MS (gate G, input VIN) and
# fingers 4 to 7 are MSX (gate VSS, input VINX). VOUT takes the even
# diffusions, so D4 is the shared one on the mirror axis, and VIN and VINX
# leave on one track height towards mirrored columns.
set axis 33.5
set column(VOUT) $axis

layout::channel_here GS {G}
set y [layout::row_here 2.75]
layout::channel_here SDS {VIN/VINX VOUT}
fingers MSW sg13_lv_nmos $axis $y {w 2.75 l 0.13 nf 8} {
    G0 G G1 G G2 G G3 G G4 VSS G5 VSS G6 VSS G7 VSS
    D0 VOUT S1 VIN D2 VOUT S3 VIN D4 VOUT S5 VINX D6 VOUT S7 VINX D8 VOUT
} GS SDS C_BOT
set bottom [expr {[layout::here] - 0.6}]

# The VINX column runs on as high as VIN's, which climbs to MB. Without it
# VIN coupled 0.026 fF more than VINX to VOUT.
layout::segment metal3 $column(VINX) [dict get $track(SDS) VINX] \
    $column(VINX) [expr {[dict get $track(SDC) VIN] + 0.15}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each top plate leaves on a TopMetal1 tab to a TopVia1 outside the MIM,
# each bottom plate on a Metal5 tab, and both step down towards the rows.
# The plates share one right edge, so the stairs line up.

proc plate_centre {width} {
    return [expr {$::plate_edge - $width / 2.0 - 0.6}]
}

proc top_tab {cap_x y lowest} {
    layout::paint_box metal6 [expr {$cap_x - 1.0}] [expr {$y - 0.82}] [expr {$::stair_x + 0.82}] [expr {$y + 0.82}]
    return [layout::descend $::stair_x $y 6 $lowest 0.6]
}

proc bottom_tab {y} {
    layout::segment metal5 [expr {$::plate_edge - 1.0}] $y [expr {$::stair_x + 0.15}] $y 0.6
    return [layout::descend $::stair_x $y 5 2 0.6]
}

# The VSS stair starts one step early, so its last via lands on the strap.
proc bottom_to_vss {y} {
    set start [expr {$::stair_x - 0.6}]
    layout::segment metal5 [expr {$::plate_edge - 1.0}] $y [expr {$start + 0.15}] $y 0.6
    layout::descend $start $y 5 1 0.6
}

# CD, delay capacitor from TRKDS to VSS
set y_top [dict get $track(SDP) TRKDS]
set cap_x [plate_centre 6]
set cd_y  [expr {$y_top + 1.5}]
layout::device CD cap_cmim $cap_x $cd_y 0 {w 6 l 6}
layout::reach SDP TRKDS [top_tab $cap_x $y_top 2]
bottom_to_vss [expr {$cd_y + 1.5}]

# CK, kick capacitor from X to TRKBD
set y_top [dict get $track(GB) X]
set y_bottom [dict get $track(SDN) TRKBD]
set cap_x [plate_centre 7]
set ck_y  [expr {($y_top + $y_bottom) / 2.0}]
layout::device CK cap_cmim $cap_x $ck_y 0 {w 7 l 7}
layout::reach GB X [top_tab $cap_x $y_top 2]
layout::reach SDN TRKBD [bottom_tab $y_bottom]

# CB, bootstrap capacitor from CBT to CBB. Its top stair ends on the CBT
# tap rail. The plate stands as low as its top tab allows, to clear CK.
set y_top $rail(B_BOT)
set y_bottom [dict get $track(SDC) CBB]
set cb_size 25
set cb_half [expr {$cb_size / 2.0}]
set cap_x [plate_centre $cb_size]
set cb_y  [expr {$y_top - $cb_half + 0.82 + 0.5}]
if {$cb_y + $cb_half + 1.6 > $ck_y - 4.1 || $y_bottom < $cb_y - $cb_half} {
    error "sample_switch: CB does not fit between CK and its CBB track"
}
layout::device CB cap_cmim $cap_x $cb_y 0 [list w $cb_size l $cb_size]
top_tab $cap_x $y_top 1
layout::reach SDC CBB [bottom_tab $y_bottom]

# CBS, from CBB to VSS, below CB. Its top plate lands through a TopVia1 on a
# Metal5 tongue of CB's bottom plate.
set cbs_x [plate_centre 8]
set cbs_y [expr {$cb_y - $cb_half - 0.6 - 1.0 - 4.6}]
layout::device CBS cap_cmim $cbs_x $cbs_y 0 {w 8 l 8}
set tongue_x [expr {$cbs_x - 4.6 - 1.4}]
layout::paint_box metal5 [expr {$tongue_x - 0.8}] [expr {$cbs_y - 0.6}] [expr {$tongue_x + 0.8}] [expr {$cb_y - $cb_half}]
layout::paint_box via5 [expr {$tongue_x - 0.31}] [expr {$cbs_y - 0.31}] [expr {$tongue_x + 0.31}] [expr {$cbs_y + 0.31}]
layout::paint_box metal6 [expr {$tongue_x - 0.82}] [expr {$cbs_y - 0.82}] [expr {$cbs_x - 1.0}] [expr {$cbs_y + 0.82}]
bottom_to_vss $cbs_y
set foot [expr {min($bottom, $cbs_y - 5.2)}]

# ------------------------------------------------------------------------------
# Rails, wells, straps and columns
# ------------------------------------------------------------------------------
foreach name {P_TOP P_BOT} {
    layout::rail ntap $rail($name) $rows_start $strap_vdda
}
layout::rail ntap $rail(B_BOT) [expr {$rows_start - 0.2}] 35.5
foreach name {N_TOP N_BOT C_TOP C_BOT} {
    layout::rail ptap $rail($name) $strap_vss [expr {$strap_vdda - 0.8}]
}
layout::nwell [expr {$rows_start - 0.5}] [expr {$rail(P_BOT) - 0.8}] \
    [expr {$strap_vdda + 1.4}] [expr {$rail(P_TOP) + 0.8}]
layout::nwell [expr {$rows_start - 0.5}] [expr {$rail(B_BOT) - 0.8}] \
    36.2 [expr {$rail(B_TOP) + 0.8}]

layout::strap VDDA $strap_vdda [dict get $track(GC) VDDA] $rail(P_TOP)
layout::strap VSS $strap_vss $foot $rail(P_TOP)

foreach net [array names column] {
    if {$net in {TRK VIN VINX VOUT}} {
        layout::column $net $column($net) $bottom
    } else {
        layout::column $net $column($net)
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {VIN VINX VOUT TRK} {
    layout::port $net metal3
}
layout::port VDDA metal1
layout::port VSS  metal1

layout::finish

# ==============================================================================
# sample_switch.tcl  Bootstrapped sampling switch layout in Magic
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# From the top down: the hold clock chain and keeper (a PMOS row on VDDA
# and an NMOS row), the boost PMOS in their own N-well on CBT, the gate
# control NMOS, and the main switch with its dummy at the foot. Metal3
# columns at the left join the channels. The capacitors stand right of the
# VSS strap, each plate reached by a stair of vias onto a Metal2 track.

layout::begin sample_switch

set x 2.0
foreach net {TRK TRKB TRKD TRKBD TRKDS TRKBS KEEP N1 XN X G} {
    set column($net) $x
    set x [expr {$x + 0.7}]
}

set rows_end  26.0
set strap_vss 27.0
set stair_x   31.0
set plate_x   32.0

proc small {width {length 0.13}} {
    return [list w $width l $length nf 1]
}

# ------------------------------------------------------------------------------
# Hold clock chain and keeper drive, PMOS
# ------------------------------------------------------------------------------
layout::rail_here P_TOP
layout::channel_here GP {TRK TRKB TRKD TRKDS KEEP}
set y [layout::row_here 2]
layout::channel_here SDP {TRKB TRKD TRKBD TRKDS TRKBS KP KEEP N1 XN}
layout::rail_here P_BOT
layout::row $y GP P_TOP SDP P_BOT [list \
    MPI1 sg13_lv_pmos 12.0 0 [small 0.6]     {D TRKB  G TRK   S VDDA} \
    MPI2 sg13_lv_pmos 13.6 0 [small 0.6]     {D TRKD  G TRKB  S VDDA} \
    MPI3 sg13_lv_pmos 15.2 0 [small 2]       {D TRKBD G TRKD  S VDDA} \
    MPI4 sg13_lv_pmos 16.8 0 [small 0.3 0.5] {D TRKDS G TRKB  S VDDA} \
    MPI5 sg13_lv_pmos 18.6 0 [small 1.2]     {D TRKBS G TRKDS S VDDA} \
    MPK1 sg13_lv_pmos 20.2 0 [small 0.6]     {D KP    G TRK   S VDDA} \
    MPK2 sg13_lv_pmos 21.8 0 [small 0.6]     {D KEEP  G TRKDS S KP} \
    MU   sg13_lv_pmos 23.4 0 [small 0.3]     {D N1    G KEEP  S VDDA} \
    MXNP sg13_lv_pmos 25.0 0 [small 0.3]     {D XN    G TRK   S VDDA} \
]
set nwell_clock [list $rail(P_TOP) $rail(P_BOT)]
layout::skip 2.0

# ------------------------------------------------------------------------------
# Hold clock chain and keeper drive, NMOS
# ------------------------------------------------------------------------------
layout::rail_here N_TOP
layout::channel_here GN {TRK TRKB TRKD TRKDS KEEP}
set y [layout::row_here 0.6]
layout::channel_here SDN {TRKB TRKD TRKBD TRKDS TRKBS KEEP N1 X}
layout::rail_here N_BOT
layout::row $y GN N_TOP SDN N_BOT [list \
    MNI1 sg13_lv_nmos 12.0 0 [small 0.3]      {D TRKB  G TRK   S VSS} \
    MNI2 sg13_lv_nmos 13.6 0 [small 0.3]      {D TRKD  G TRKB  S VSS} \
    MNI3 sg13_lv_nmos 15.2 0 [small 0.15 0.5] {D TRKBD G TRKD  S VSS} \
    MNI4 sg13_lv_nmos 16.8 0 [small 0.15 0.5] {D TRKDS G TRKB  S VSS} \
    MNI5 sg13_lv_nmos 18.6 0 [small 0.6]      {D TRKBS G TRKDS S VSS} \
    MNK1 sg13_lv_nmos 20.2 0 [small 0.3]      {D KEEP  G TRK   S VSS} \
    MNK2 sg13_lv_nmos 21.8 0 [small 0.3]      {D KEEP  G TRKDS S VSS} \
    MD   sg13_lv_nmos 23.4 0 [small 0.3]      {D N1    G KEEP  S VSS} \
]
layout::skip 2.0

# ------------------------------------------------------------------------------
# Boost PMOS in the CBT well
# ------------------------------------------------------------------------------
# MPON's two fingers put G on the inner diffusion, so the boosted gate
# carries the smaller junction.
layout::rail_here B_TOP
layout::channel_here GB {G X}
set y [layout::row_here 2]
layout::channel_here SDB {CBT G X VDDA}
layout::rail_here B_BOT
layout::row $y GB B_TOP SDB B_BOT [list \
    MPCHG sg13_lv_pmos 12.6 0 [small 1] {D CBT G G S VDDA} \
    MXUP  sg13_lv_pmos 16.8 0 [small 1] {D X   G G S CBT} \
]
layout::device MPON sg13_lv_pmos 14.6 $y 0 {w 2 l 0.13 nf 2}
layout::finger_end MPON 2
foreach {pin net channel} {G0 X GB G1 X GB D0 CBT SDB S1 G SDB D2 CBT SDB} {
    layout::connect MPON $pin $net $channel B_BOT
}
set nwell_boost [list $rail(B_TOP) $rail(B_BOT)]
layout::skip 2.0

# ------------------------------------------------------------------------------
# Gate control NMOS
# ------------------------------------------------------------------------------
layout::rail_here C_TOP
layout::channel_here GC {G X TRK VDDA TRKBS}
set y [layout::row_here 8]
layout::channel_here SDC {CBB VIN G X XN N1}
layout::rail_here C_BOT
layout::row $y GC C_TOP SDC C_BOT [list \
    MB    sg13_lv_nmos 12.6 0 [small 8]       {D VIN G G     S CBB} \
    MNOFF sg13_lv_nmos 14.4 0 [small 4]       {D G   G X     S CBB} \
    MXDN2 sg13_lv_nmos 16.0 0 [small 0.3]     {D X   G G     S CBB} \
    MXC   sg13_lv_nmos 17.6 0 [small 1]       {D X   G VDDA  S XN} \
    MXDN1 sg13_lv_nmos 19.2 0 [small 1]       {D XN  G TRK   S CBB} \
    MDC   sg13_lv_nmos 20.9 0 [small 0.3 0.5] {D G   G VDDA  S N1} \
    MC    sg13_lv_nmos 22.6 0 [small 3]       {D CBB G TRKBS S VSS} \
]

# ------------------------------------------------------------------------------
# Main switch and cross-coupled dummy
# ------------------------------------------------------------------------------
# One eight-finger device: fingers 0 to 3 are MS (gate G, input VIN) and
# fingers 4 to 7 are MSX (gate VSS, input VINX). VOUT takes the even
# diffusions, so D4 is the shared one on the mirror axis, and VIN and VINX
# leave on one track height towards mirrored columns.
set axis 15.0
set column(VIN)  [expr {$axis - 3.2}]
set column(VINX) [expr {$axis + 3.2}]
set column(VOUT) $axis

layout::channel_here GS {G/VSS}
set y [layout::row_here 2.75]
layout::channel_here SDS {VIN/VINX VOUT}
layout::device MSW sg13_lv_nmos $axis $y 0 {w 2.75 l 0.13 nf 8}
layout::finger_end MSW 8
for {set finger 0} {$finger < 8} {incr finger} {
    set gate [expr {$finger < 4 ? "G" : "VSS"}]
    layout::connect MSW G$finger $gate GS C_BOT
}
foreach {pin net} {D0 VOUT S1 VIN D2 VOUT S3 VIN D4 VOUT S5 VINX D6 VOUT S7 VINX D8 VOUT} {
    layout::connect MSW $pin $net SDS C_BOT
}
set bottom [expr {[layout::here] - 0.6}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each top plate leaves on a TopMetal1 tab to a TopVia1 outside the MIM,
# each bottom plate on a Metal5 tab, and both step down to their track.

# Cap centre x for a given width, from the common left plate edge
proc plate_centre {width} {
    return [expr {$::plate_x + $width / 2.0 + 0.6}]
}

proc top_tab {cap_x y net channel} {
    layout::paint_box metal6 [expr {$::stair_x - 0.82}] [expr {$y - 0.82}] [expr {$cap_x + 1.0}] [expr {$y + 0.82}]
    layout::reach $channel $net [layout::descend $::stair_x $y 6 2 -0.6]
}

proc bottom_tab {y net channel} {
    layout::segment metal5 [expr {$::stair_x - 0.15}] $y [expr {$::plate_x + 1.0}] $y 0.6
    layout::reach $channel $net [layout::descend $::stair_x $y 5 2 -0.6]
}

proc bottom_to_vss {y} {
    layout::segment metal5 [expr {$::stair_x - 0.15}] $y [expr {$::plate_x + 1.0}] $y 0.6
    set end [layout::descend $::stair_x $y 5 1 -0.6]
    layout::segment metal1 [expr {$::strap_vss + 0.4}] $y [expr {$end + 0.15}] $y 0.3
}

# CD, delay capacitor to VSS
set y_top [dict get $track(SDP) TRKDS]
set cap_x [plate_centre 6]
layout::device CD cap_cmim $cap_x [expr {$y_top - 1.0}] 0 {w 6 l 6}
top_tab $cap_x $y_top TRKDS SDP
bottom_to_vss [expr {$y_top - 3.0}]

# CK, kick capacitor from X to TRKBD
set y_top [dict get $track(SDN) X]
set y_bottom [dict get $track(SDN) TRKBD]
set cap_x [plate_centre 7]
layout::device CK cap_cmim $cap_x [expr {($y_top + $y_bottom) / 2.0}] 0 {w 7 l 7}
top_tab $cap_x $y_top X SDN
bottom_tab $y_bottom TRKBD SDN

# CB, bootstrap capacitor from CBT to CBB
set y_top [dict get $track(SDB) CBT]
set y_bottom [dict get $track(SDC) CBB]
set cb_x [plate_centre 22]
set cb_y [expr {($y_top + $y_bottom) / 2.0}]
if {$y_top - $cb_y > 11.0 - 1.0} {
    error "sample_switch: CBT and CBB tracks are too far apart for CB"
}
layout::device CB cap_cmim $cb_x $cb_y 0 {w 22 l 22}
top_tab $cb_x $y_top CBT SDB
bottom_tab $y_bottom CBB SDC

# CBS, from CBB to VSS, below CB. Its top plate lands through a TopVia1 on a
# Metal5 tongue of CB's bottom plate.
set cbs_x [plate_centre 8]
set cbs_y [expr {$cb_y - 11.6 - 1.0 - 4.6}]
layout::device CBS cap_cmim $cbs_x $cbs_y 0 {w 8 l 8}
set tongue_x [expr {$cbs_x + 4.6 + 1.4}]
layout::paint_box metal5 [expr {$tongue_x - 0.8}] [expr {$cbs_y - 0.6}] [expr {$tongue_x + 0.8}] [expr {$cb_y - 11.0}]
layout::paint_box via5 [expr {$tongue_x - 0.31}] [expr {$cbs_y - 0.31}] [expr {$tongue_x + 0.31}] [expr {$cbs_y + 0.31}]
layout::paint_box metal6 [expr {$cbs_x + 1.0}] [expr {$cbs_y - 0.82}] [expr {$tongue_x + 0.82}] [expr {$cbs_y + 0.82}]
bottom_to_vss $cbs_y
set foot [expr {min($bottom, $cbs_y - 5.2)}]

# ------------------------------------------------------------------------------
# Rails, wells, straps and columns
# ------------------------------------------------------------------------------
foreach name {P_TOP P_BOT} {
    layout::rail ntap $rail($name) 0.0 $rows_end
}
foreach name {B_TOP B_BOT} {
    layout::rail ntap $rail($name) 1.6 $rows_end
}
foreach name {N_TOP N_BOT C_TOP C_BOT} {
    layout::rail ptap $rail($name) 1.6 $strap_vss
}
foreach span [list $nwell_clock $nwell_boost] left {-0.6 1.0} {
    lassign $span top lowest
    layout::nwell $left [expr {$lowest - 0.8}] [expr {$rows_end + 0.2}] [expr {$top + 0.8}]
}

# The CBT well is tied by its own rails, which a short strap joins.
layout::strap CBT 18.4 $rail(B_BOT) $rail(B_TOP)
layout::strap VDDA 0.0 [dict get $track(GC) VDDA] $rail(P_TOP)
layout::strap VSS $strap_vss $foot $rail(P_TOP)

foreach net [array names column] {
    if {$net in {TRK VIN VINX VOUT}} {
        layout::column $net $column($net) $bottom
    } else {
        layout::column $net $column($net)
    }
}

# The VINX column runs on as high as VIN's, which climbs to MB. Without it
# VIN coupled 0.026 fF more than VINX to VOUT.
set vin_top [expr {[dict get $track(SDC) VIN] + 0.15}]
layout::segment metal3 $column(VINX) [dict get $track(SDS) VINX] $column(VINX) $vin_top

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {VIN VINX VOUT TRK} {
    layout::port $net metal3
}
layout::port VDDA metal1
layout::port VSS  metal1

layout::finish

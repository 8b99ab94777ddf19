# ==============================================================================
# comparator.tcl  Comparator layout in Magic
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Preamplifier sizes
# ------------------------------------------------------------------------------
# These follow cells/comparator.sch. Each input device is split into
# input_fingers units of equal width, four or a multiple of four for the
# common-centroid quad. Each load is a chain of equal rppd strips, a segment
# being segment_strips of them: the slow-mode segments (R3 to R8) from VDDA
# to MID, then the fast-mode segment (R1) to AMP.

set input_width    12
set input_length   1.0
set input_fingers  8
set strip_length   47.5
set segment_strips 4
set slow_segments  6
set fast_segments  1
set tail_unit      {w 1 l 2}
set tail_rows {
    {F F F F F F S F F F F F F}
    {F F F F S I F I S F F F F}
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The block is mirrored about x = 0, with the P side (AMP_P, LATCH_P, OUTP)
# on the left. Gates leave each row upwards and sources and drains
# downwards into channels of Metal2 tracks, and Metal3 columns join the
# channels. Mirrored nets have mirrored columns and share track heights.

layout::begin comparator

set pairs {AMP DRAIN LATCH BUFFER SET OUT MID}
set x 7.5
foreach pair $pairs {
    if {$pair eq "OUT"} {
        set column(OUTP) -$x
        set column(OUTN) $x
    } else {
        set column(${pair}_P) -$x
        set column(${pair}_N) $x
    }
    set x [expr {$x + 0.7}]
}

# Each input column stands between two VSS shields, the same on both sides,
# so INP and INN see equal neighbours and couple to no signal column. The
# wider gap keeps the shields' own load on the DAC top plate to a few fF.
set shield_pitch 2.6
set shields [list $x [expr {$x + 2 * $shield_pitch}]]
set column(INN) -[expr {$x + $shield_pitch}]
set column(INP)  [expr {$x + $shield_pitch}]
set x [expr {$x + 2 * $shield_pitch + 0.7}]

foreach left {TRK PD ENABLE TRK_HOLD TRK_SLOW} right {MODE IBIAS ENABLE_FAST {} {}} {
    set column($left) -$x
    if {$right ne ""} {
        set column($right) $x
    }
    set x [expr {$x + 0.7}]
}

# COMMON and the two tail nets stay inside the AMP columns, so their tracks
# cross neither AMP nor an input. COMMON shares x = 0 with CLKC, one above
# the other.
set column(CLKC)      0.0
set column(COMMON)    0.0
set column(TAIL_SLOW) -3.7
set column(TAIL_FAST)  3.7

# The enable logic stands outside every column, so that its tracks cross
# AMP and the inputs on both sides or on neither.
set logic_x [expr {$x + 1.0}]

# The widest of the tail row and the load strips sets the supply straps.
set chain_strips [expr {$segment_strips * ($slow_segments + $fast_segments)}]
set strips       [expr {2 * $chain_strips}]
set strip_pitch  1.4
set strip_x0     [expr {-($strips - 1) * $strip_pitch / 2.0}]
set tail_pitch   [expr {[dict get $tail_unit l] + 1.1}]
set widest 0
foreach order $tail_rows {
    set widest [expr {max($widest, [llength $order] + 2)}]
}
set strap_x [expr {max($x + 5.0, $widest * $tail_pitch / 2.0, 1.0 - $strip_x0) + 1.5}]
set half    [expr {$strap_x - 1.0}]

proc small {width} {
    return [list w $width l 0.13 nf 1]
}

# Distance from the axis of an enable logic device
proc logic {offset} {
    return [expr {$::logic_x + $offset}]
}

# ------------------------------------------------------------------------------
# Load resistors
# ------------------------------------------------------------------------------
# The two chains alternate strip by strip (N, P, N, P ...), so each is the
# mirror image of the other. Consecutive strips of a chain are bridged
# alternately at the top and the bottom, each chain on its own track. Both
# chains start at VDDA on the bottom channel and end there at AMP, so the AMP
# and MID columns stop below the strips.
#
# The N chain fills its half of the places from the left edge to the axis,
# jumps to the right edge and comes back, so it ends beside the axis. Its
# AMP track is then short, its fast-mode strips (R1) stand next to those of
# R2, and its MID bridge falls on the MID column. The jump and AMP get
# tracks of their own, and AMP lies beside VDDA, which spans the whole
# width, so both sides see the same neighbours.

set half_chain [expr {$chain_strips / 2}]

# Bridge k joins strips k and k+1 of a chain. Strips inside one segment are
# joined by nets with no label, which LVS merges in series.
foreach side {N P} {
    for {set k 1} {$k < $chain_strips} {incr k} {
        set segment [expr {$k / $segment_strips}]
        if {$k % $segment_strips} {
            set bridge($side,$k) LOAD_${side}$k
        } elseif {$segment == $slow_segments} {
            set bridge($side,$k) MID_$side
        } else {
            set bridge($side,$k) SLOW_${side}$segment
        }
    }
    set bridge($side,0) VDDA
    set bridge($side,$chain_strips) AMP_$side
}

proc strip_end {k} {
    return [expr {$k % 2 ? "top" : "bottom"}]
}

# Head pin (R1 on top, R2 below) and channel at the end of bridge k
proc head {k} {
    return [expr {[strip_end $k] eq "top" ? {R1 RT} : {R2 RB}}]
}

# Place of strip k of the N chain, counted from the left edge; the P chain
# takes the mirror place.
proc strip_place {k} {
    global half_chain chain_strips
    if {$k <= $half_chain} {
        return [expr {2 * ($k - 1)}]
    }
    return [expr {2 * ($chain_strips - 1) - 2 * ($k - $half_chain - 1)}]
}

foreach side {N P} {
    set nets($side,top) {}
    set nets($side,bottom) {}
    for {set k 1} {$k < $chain_strips} {incr k} {
        if {$k != $half_chain} {
            lappend nets($side,[strip_end $k]) $bridge($side,$k)
        }
    }
}
set jumps [list $bridge(N,$half_chain) $bridge(P,$half_chain)]
foreach end {top bottom} {
    set channel_nets($end) [list [join $nets(N,$end) /] [join $nets(P,$end) /]]
}
lappend channel_nets([strip_end $half_chain]) {*}$jumps
lappend channel_nets(bottom) VDDA AMP_P/AMP_N

layout::channel_here RT $channel_nets(top)
set strip_top [layout::here]
set strip_mid [expr {$strip_top - 0.6 - ($strip_length + 0.86) / 2.0}]
layout::skip [expr {$strip_length + 2.4}]
layout::channel_here RB $channel_nets(bottom)

foreach side {N P} {
    for {set k 1} {$k <= $chain_strips} {incr k} {
        set place [strip_place $k]
        if {$side eq "P"} {
            set place [expr {$strips - 1 - $place}]
        }
        set name R${side}_$k
        layout::device $name rppd [expr {$strip_x0 + $place * $strip_pitch}] $strip_mid 0 \
            [list w 0.5 l $strip_length]
        foreach end [list [expr {$k - 1}] $k] {
            lassign [head $end] pin channel
            layout::connect $name $pin $bridge($side,$end) $channel -
        }
    }
}

# ------------------------------------------------------------------------------
# Preamplifier PMOS: MODE switches, equalizer, enable logic
# ------------------------------------------------------------------------------
layout::rail_here PA
layout::channel_here GPA {MODE ENABLE TRK PD TRK_HOLD TRK_SLOW}
set y [layout::row_here 2]
layout::channel_here SDPA {MID_P/MID_N/COMMON ENABLE/ENABLE_FAST AMP_P/AMP_N ENABLE_MID/FAST_MID1 TRK_HOLD/FAST_MID2 TRK_SLOW}
layout::rail_here PB

# M7 and M8 stand outside the AMP columns, beside their MID columns. M53
# stands next to M9, so its COMMON track reaches the column at x = 0 without
# crossing AMP_P. One track that is empty in the middle keeps AMP away from
# COMMON, and the COMMON track runs on past M9's drain, so the two stubs of
# M9 cross it alike.
set mid_x [expr {-$column(MID_P) - 2.4}]
layout::row $y GPA PA SDPA PB [list \
    M9  sg13_lv_pmos  0.0  1 [small 0.5] {D AMP_N     G ENABLE S AMP_P} \
    M53 sg13_lv_pmos -1.6  1 [small 0.5] {D COMMON    G ENABLE S VDDA} \
    M8  sg13_lv_pmos -$mid_x 0 [small 2] {D MID_P     G MODE   S VDDA} \
    M7  sg13_lv_pmos  $mid_x 1 [small 2] {D MID_N     G MODE   S VDDA} \
    M10 sg13_lv_pmos -[logic 0.0] 0 [small 1] {D ENABLE_MID G TRK_HOLD S VDDA} \
    M11 sg13_lv_pmos -[logic 1.6] 0 [small 1] {D ENABLE    G PD     S ENABLE_MID} \
    M51 sg13_lv_pmos -[logic 3.2] 0 [small 1] {D TRK_HOLD  G TRK_SLOW S VDDA} \
    M49 sg13_lv_pmos -[logic 6.2] 0 {w 0.5 l 3 nf 1} {D TRK_SLOW G TRK S VDDA} \
    M16 sg13_lv_pmos  [logic 0.0] 1 [small 1] {D FAST_MID1 G TRK_HOLD S VDDA} \
    M17 sg13_lv_pmos  [logic 1.6] 1 [small 1] {D FAST_MID2 G PD     S FAST_MID1} \
    M18 sg13_lv_pmos  [logic 3.2] 1 [small 1] {D ENABLE_FAST G MODE S FAST_MID2} \
]
layout::reach SDPA COMMON [lindex [layout::pin M9 D] 0]
set nwell_preamp [list $rail(PA) $rail(PB)]
layout::skip 2.0

# ------------------------------------------------------------------------------
# Input quad
# ------------------------------------------------------------------------------
# ABBA over BAAB with a dummy at each end of both rows. A is M1 (INP to
# AMP_N) and B is M2 (INN to AMP_P).
set unit_width [expr {double($input_width) / $input_fingers}]
set quarter    [expr {$input_fingers / 4}]
set unit       [list w $unit_width l $input_length nf 1]
set unit_pitch [expr {$input_length + 1.4}]

# The quad rows keep the height of 2.25 um units, so every pin and column
# below them stays where the core's wiring meets it.
set quad_height [expr {max($unit_width, 2.25)}]

set nets(A)     {D AMP_N G INP S COMMON}
set nets(B)     {D AMP_P G INN S COMMON}
set nets(DUMMY) {D VSS   G VSS S VSS}
set first [lrepeat $quarter A]
set second [lrepeat $quarter B]
set quad_rows [list [concat DUMMY $first $second $second $first DUMMY] \
                    [concat DUMMY $second $first $first $second DUMMY]]

# The track order turns over in the second row, where the other letter is
# outside, so the long and the short track of each net take the same places.
set gate_order  {{INP INN} {INN INP}}
set drain_order {{AMP_N AMP_P COMMON} {AMP_P AMP_N COMMON}}
set row_count 0
set above Q1
layout::rail_here $above
foreach order $quad_rows gates $gate_order drains $drain_order {
    incr row_count
    layout::channel_here GQ$row_count $gates
    set y [layout::row_here $quad_height]
    layout::channel_here SDQ$row_count $drains
    set below [expr {$row_count == 1 ? "Q2" : "S"}]
    layout::rail_here $below
    set x [expr {-([llength $order] - 1) * $unit_pitch / 2.0}]
    set devices {}
    set index 0
    foreach kind $order {
        lappend devices Q${row_count}_[incr index]_$kind sg13_lv_nmos $x [expr {$x > 0}] $unit $nets($kind)
        set x [expr {$x + $unit_pitch}]
    }
    layout::row $y GQ$row_count $above SDQ$row_count $below $devices
    set above $below
}

# ------------------------------------------------------------------------------
# Tail switches and enable logic
# ------------------------------------------------------------------------------
layout::channel_here GS {ENABLE ENABLE_FAST TRK_HOLD PD MODE TRK TRK_SLOW}
set y [layout::row_here 1]
layout::channel_here SDS {COMMON TAIL_SLOW TAIL_FAST IBIAS ENABLE ENABLE_FAST TRK_SLOW TRK_HOLD}
layout::rail_here T1
layout::row $y GS S SDS T1 [list \
    M3   sg13_lv_nmos -0.8 0 [small 1]    {D COMMON      G ENABLE      S TAIL_SLOW} \
    M14  sg13_lv_nmos  0.8 1 [small 1]    {D COMMON      G ENABLE_FAST S TAIL_FAST} \
    M6   sg13_lv_nmos -[logic 0.0] 0 [small 0.5] {D IBIAS       G PD       S VSS} \
    M12  sg13_lv_nmos -[logic 1.6] 0 [small 0.5] {D ENABLE      G TRK_HOLD S VSS} \
    M13  sg13_lv_nmos -[logic 3.2] 0 [small 0.5] {D ENABLE      G PD       S VSS} \
    M50  sg13_lv_nmos -[logic 4.8] 0 [small 1]   {D TRK_SLOW    G TRK      S VSS} \
    M52  sg13_lv_nmos -[logic 6.4] 0 [small 0.5] {D TRK_HOLD    G TRK_SLOW S VSS} \
    M19  sg13_lv_nmos  [logic 0.0] 1 [small 0.5] {D ENABLE_FAST G TRK_HOLD S VSS} \
    M39  sg13_lv_nmos  [logic 1.6] 1 [small 0.5] {D ENABLE_FAST G PD       S VSS} \
    M40  sg13_lv_nmos  [logic 3.2] 1 [small 0.5] {D ENABLE_FAST G MODE     S VSS} \
]

# ------------------------------------------------------------------------------
# TRK delay capacitor
# ------------------------------------------------------------------------------
# C10 stands left of the first quad row. A TopMetal1 tab takes its top plate
# to a TopVia1 beside it, which steps down to the TRK_SLOW column on Metal3.
# A Metal5 tab takes the bottom plate down to the VSS rail between the quad
# rows. Every via keeps 0.81 um from the MIM edge.
set cap_x [expr {$column(TRK_SLOW) - 4.6}]
set cap_y [expr {$rail(Q2) + 5.5}]
layout::device C10 cap_cmim $cap_x $cap_y 0 {w 6 l 6}
set tab_x $column(TRK_SLOW)
layout::paint_box metal6 [expr {$cap_x + 2.5}] [expr {$cap_y - 0.82}] [expr {$tab_x + 0.82}] [expr {$cap_y + 0.82}]
layout::paint_box via5 [expr {$tab_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$tab_x + 0.31}] [expr {$cap_y + 0.31}]
layout::segment metal5 $tab_x $cap_y $tab_x [expr {$cap_y - 0.95}] 0.3
layout::via via4 $tab_x [expr {$cap_y - 0.8}]
layout::segment metal4 $tab_x [expr {$cap_y - 0.65}] $tab_x [expr {$cap_y - 1.75}] 0.3
layout::via via3 $tab_x [expr {$cap_y - 1.6}]

set foot $rail(Q2)
layout::segment metal5 $cap_x [expr {$cap_y - 3.6}] $cap_x [expr {$foot + 1.35}] 0.3
layout::via via4 $cap_x [expr {$foot + 1.5}]
layout::segment metal4 $cap_x [expr {$foot + 1.65}] $cap_x [expr {$foot + 0.85}] 0.3
layout::via via3 $cap_x [expr {$foot + 1.0}]
layout::segment metal3 $cap_x [expr {$foot + 1.15}] $cap_x [expr {$foot + 0.35}] 0.3
layout::via via2 $cap_x [expr {$foot + 0.5}]
layout::segment metal2 $cap_x [expr {$foot + 0.65}] $cap_x [expr {$foot - 0.15}] 0.3
layout::via via1 $cap_x $foot

# ------------------------------------------------------------------------------
# Tail mirrors
# ------------------------------------------------------------------------------
# Rows of equal units with a dummy at each end: F for M15 (fast tail), S for
# M4 (slow tail) and I for the IBIAS diode M5. Each diode drain rises on
# Metal3 to the gate track above, so no IBIAS track runs below the row to
# cross AMP_N and INP on its way to the IBIAS column.
set nets(F) {D TAIL_FAST G IBIAS S VSS}
set nets(S) {D TAIL_SLOW G IBIAS S VSS}
set nets(I) {G IBIAS S VSS}
set row_count 0
foreach order $tail_rows {
    incr row_count
    set order [concat DUMMY $order DUMMY]
    layout::channel_here GT$row_count {IBIAS}
    set y [layout::row_here [dict get $tail_unit w]]
    layout::channel_here SDT$row_count {TAIL_SLOW TAIL_FAST}
    layout::rail_here T[expr {$row_count + 1}]
    set x [expr {-([llength $order] - 1) * $tail_pitch / 2.0}]
    set devices {}
    set index 0
    foreach kind $order {
        lappend devices T${row_count}_[incr index]_$kind sg13_lv_nmos $x 0 \
            [dict merge {nf 1} $tail_unit] $nets($kind)
        set x [expr {$x + $tail_pitch}]
    }
    layout::row $y GT$row_count T$row_count SDT$row_count T[expr {$row_count + 1}] $devices
    foreach {name - - - - -} $devices {
        if {[string match *_I $name]} {
            layout::riser $name D IBIAS GT$row_count
        }
    }
}
set tail_rails [lsort [array names rail T*]]
layout::skip 2.5

# ------------------------------------------------------------------------------
# StrongARM latch and output stages
# ------------------------------------------------------------------------------
# Every pair below is mirrored about x = 0. The cross-coupled gates cross
# the axis on two tracks of equal length.

proc pair {left right device distance parameters left_nets right_nets} {
    return [list $left $device -$distance 0 $parameters $left_nets \
                 $right $device $distance 1 $parameters $right_nets]
}

layout::rail_here LA
# CLKC runs between the two cross-coupled tracks here and in the second
# gate channel below, so its edge kicks both latch nodes alike.
layout::channel_here GLA {LATCH_P CLKC LATCH_N}
set y [layout::row_here 1]
layout::channel_here SDLA {LATCH_P/LATCH_N DRAIN_P/DRAIN_N}
layout::rail_here LB
layout::row $y GLA LA SDLA LB [concat \
    [pair M25 M26 sg13_lv_pmos 0.9 [small 1]   {D LATCH_P G LATCH_N S VDDA} {D LATCH_N G LATCH_P S VDDA}] \
    [pair M27 M28 sg13_lv_pmos 2.5 [small 0.5] {D LATCH_P G CLKC S VDDA}    {D LATCH_N G CLKC S VDDA}] \
    [pair M29 M30 sg13_lv_pmos 4.1 [small 0.5] {D DRAIN_P G CLKC S VDDA}    {D DRAIN_N G CLKC S VDDA}] \
]

layout::channel_here GLB {LATCH_P/LATCH_N BUFFER_P/BUFFER_N SET_P/SET_N OUTP OUTN}
set y [layout::row_here 1]
layout::channel_here SDLB {BUFFER_P/BUFFER_N SET_P/SET_N OUTP/OUTN}
layout::rail_here LC
layout::row $y GLB LB SDLB LC [concat \
    [pair M32 M36 sg13_lv_pmos 0.9 [small 1]   {D OUTP G OUTN S VDDA}     {D OUTN G OUTP S VDDA}] \
    [pair M31 M35 sg13_lv_pmos 2.5 [small 1]   {D OUTP G SET_P S VDDA}    {D OUTN G SET_N S VDDA}] \
    [pair M43 M47 sg13_lv_pmos 4.1 [small 1]   {D SET_P G BUFFER_P S VDDA} {D SET_N G BUFFER_N S VDDA}] \
    [pair M41 M45 sg13_lv_pmos 5.7 [small 0.5] {D BUFFER_P G LATCH_P S VDDA} {D BUFFER_N G LATCH_N S VDDA}] \
]
set nwell_latch [list $rail(LA) $rail(LC)]
layout::skip 2.0

# The latch tail M20 (4u, two fingers) is split into two 2u halves, one on
# each side of the axis.
layout::rail_here LD
# Two empty track places keep AMP away from LATCH_P, which faces AMP_P over
# a longer length than AMP_N.
layout::channel_here GLD {LATCH_N CLKC LATCH_P {} {} AMP_P/AMP_N}
set y [layout::row_here 2]
layout::channel_here SDLD {LATCH_TAIL DRAIN_P/DRAIN_N LATCH_P/LATCH_N}
layout::rail_here LE
layout::row $y GLD LD SDLD LE [concat \
    [pair M20a M20b sg13_lv_nmos 0.9 [small 2]          {D LATCH_TAIL G CLKC S VSS}      {D LATCH_TAIL G CLKC S VSS}] \
    [pair M21a M22a sg13_lv_nmos 2.5 {w 2 l 0.2 nf 1}   {D DRAIN_P G AMP_P S LATCH_TAIL} {D DRAIN_N G AMP_N S LATCH_TAIL}] \
    [pair M21b M22b sg13_lv_nmos 4.1 {w 2 l 0.2 nf 1}   {D DRAIN_P G AMP_P S LATCH_TAIL} {D DRAIN_N G AMP_N S LATCH_TAIL}] \
    [pair M23 M24 sg13_lv_nmos 5.7 [small 2]            {D LATCH_P G LATCH_N S DRAIN_P}  {D LATCH_N G LATCH_P S DRAIN_N}] \
]

layout::channel_here GLE {LATCH_P/LATCH_N BUFFER_P/BUFFER_N SET_P/SET_N OUTN OUTP}
set y [layout::row_here 1]
layout::channel_here SDLE {BUFFER_P/BUFFER_N SET_P/SET_N OUTP/OUTN STACK_P/STACK_N}
layout::rail_here LF
layout::row $y GLE LE SDLE LF [concat \
    [pair M34 M38 sg13_lv_nmos 0.9 [small 1]   {D STACK_P G OUTN S VSS}     {D STACK_N G OUTP S VSS}] \
    [pair M33 M37 sg13_lv_nmos 2.5 [small 1]   {D OUTP G SET_P S STACK_P}   {D OUTN G SET_N S STACK_N}] \
    [pair M44 M48 sg13_lv_nmos 4.1 [small 0.5] {D SET_P G BUFFER_P S VSS}   {D SET_N G BUFFER_N S VSS}] \
    [pair M42 M46 sg13_lv_nmos 5.7 [small 0.5] {D BUFFER_P G LATCH_P S VSS} {D BUFFER_N G LATCH_N S VSS}] \
]

# ------------------------------------------------------------------------------
# Rails, wells, straps and columns
# ------------------------------------------------------------------------------
foreach name {PA PB LA LB LC} {
    layout::rail ntap $rail($name) -$strap_x $half
}
foreach name [concat Q1 Q2 S $tail_rails LD LE LF] {
    layout::rail ptap $rail($name) -$half $strap_x
}
foreach span [list $nwell_preamp $nwell_latch] {
    lassign $span top bottom
    layout::nwell [expr {-$strap_x - 0.6}] [expr {$bottom - 0.8}] [expr {$half + 0.5}] [expr {$top + 0.8}]
}
set bottom [expr {$rail(LF) - 1.5}]
layout::strap VDDA [expr {-$strap_x - 0.4}] $bottom [dict get $track(RB) VDDA]
layout::strap VSS [expr {$strap_x - 0.4}] $bottom $rail(Q1)

set ties {}
foreach name [concat Q1 Q2 S $tail_rails LD LE LF] {
    lappend ties $rail($name)
}
foreach offset $shields {
    foreach sign {-1 1} {
        layout::shield [expr {$sign * $offset}] [expr {$rail(Q1) + 0.15}] $bottom $ties
    }
}

foreach net [array names column] {
    if {$net in {INP INN CLKC TRK IBIAS MODE PD OUTP OUTN}} {
        layout::column $net $column($net) $bottom
    } else {
        layout::column $net $column($net)
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net {INP INN CLKC TRK IBIAS MODE PD OUTP OUTN} {
    layout::port $net metal3
}
layout::port VDDA metal1
layout::port VSS  metal1

layout::finish

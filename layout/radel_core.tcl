# ==============================================================================
# radel_core.tcl  Analog core: six blocks and their wiring
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The arrays stand side by side over the digital edge, the comparator on the
# axis above the gap between them, and each switch beside the comparator with
# its foot over its array's TOP exit. The P half stands right of the axis,
# on the side of the comparator's INP, and mirrors the N half. The bias
# fills the space above the P switch. N-side coordinates are written below,
# and the P side takes them with x negated.

layout::begin radel_core
foreach block {cdac comparator sample_switch bias} {
    layout::block $block
}

set gap       8.0
set array_x   [expr {$gap / 2.0 + 79.85}]
set array_y   54.2
set switch_x  91.5
set switch_y  208.28
set top_y     297.2
set width     [expr {2 * ($array_x + 79.85)}]

layout::place xdacn       cdac          -$array_x $array_y  0
layout::place xdacp       cdac           $array_x $array_y  1
layout::place xswitchn    sample_switch -$switch_x $switch_y 0
layout::place xswitchp    sample_switch  $switch_x $switch_y 1
layout::place xcomparator comparator     0.0 289.8 0
layout::place xbias       bias           50.6 251.71 0

# Channel heights
set top_track  133.3   ;# TopMetal1 TOP route, 2 um wide
set in_track   146.28  ;# VIN and VINX under the switch foot
set out_track  131.0   ;# OUTP and OUTN into the gap
set trk_track  292.0   ;# TRK to both switches
set own_track  293.5   ;# each side's input, over its own half
set far_track  296.5   ;# the other side's input, after the crossing
set cross_y    295.0
set vdda_strap 292.0
set vss_strap  295.8

# Vertical lanes, N side
set outer_x    -95.0   ;# VIN down the switch's outer side, Metal5
set corridor_x -43.6   ;# VINX between switch and comparator, Metal3
set riser_x    -15.0   ;# comparator input

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------
# TopMetal1 leaves the array's centre, runs under the switch foot and ends at
# the comparator input. The comparator's VSS shield columns beside its input
# are carried down past the route, so the input riser and OUTP stay apart.

foreach {side sign} {n 1 p -1} {
    set net TOP[string toupper $side]
    lassign [layout::at xdac$side 0 75.1] exit_x exit_y
    set riser [expr {$sign * $riser_x}]
    layout::paint_box metal6 [expr {$exit_x - 1.2}] $exit_y [expr {$exit_x + 1.2}] [expr {$top_track + 1.0}]
    layout::paint_box metal6 [expr {$exit_x - $sign * 1.2}] [expr {$top_track - 1.0}] \
        [expr {$riser + $sign * 0.82}] [expr {$top_track + 1.0}]
    set y [layout::stair $riser $top_track 6 3 0.6]
    lassign [layout::at xcomparator [expr {$sign * $riser_x}] -154.0] - pin_y
    layout::segment metal3 $riser [expr {$y - 0.15}] $riser [expr {$pin_y + 0.1}] 0.3

    lassign [layout::at xswitch$side 33.5 -60.25] vout_x vout_y
    set y [layout::stair $vout_x $top_track 6 3 0.6]
    layout::segment metal3 $vout_x [expr {$y - 0.15}] $vout_x [expr {$vout_y + 0.1}] 0.3

    foreach offset {-2.6 2.6} {
        set x [expr {$riser + $offset}]
        layout::segment metal3 $x [expr {$top_track - 1.5}] $x [expr {$pin_y + 0.1}]
    }
    set label_x [expr {($exit_x + $riser) / 2.0}]
    set layout::labels($net) [list metal6 [expr {$label_x - 0.5}] [expr {$top_track - 0.5}] \
        [expr {$label_x + 0.5}] [expr {$top_track + 0.5}]]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# VIN comes down the switch's outer side and VINX up the corridor beside the
# comparator. Both reach their feet on one Metal2 track, from opposite sides
# of the VOUT riser.

foreach {side sign own} {n 1 VINN p -1 VINP} {
    lassign [layout::at xswitch$side 30.3 -60.25] vin_x foot_y
    lassign [layout::at xswitch$side 36.7 -60.25] vinx_x
    set outer [expr {$sign * $outer_x}]
    set corridor [expr {$sign * $corridor_x}]
    foreach x [list $vin_x $vinx_x] {
        layout::via via2 $x $in_track
        layout::segment metal3 $x [expr {$in_track - 0.15}] $x [expr {$foot_y + 0.1}] 0.3
    }
    layout::segment metal2 [expr {$outer - $sign * 0.15}] $in_track [expr {$vin_x + $sign * 0.15}] $in_track 0.3
    layout::segment metal2 [expr {$vinx_x - $sign * 0.15}] $in_track [expr {$corridor + $sign * 0.15}] $in_track 0.3

    # own input: Metal5 lane from the top edge, a Metal4 track to the axis
    layout::stair $outer [expr {$in_track + 1.2}] 5 2 -0.6
    layout::segment metal5 $outer [expr {$in_track + 1.05}] $outer $top_y 0.6
    layout::via via4 $outer $own_track
    layout::segment metal4 [expr {$outer - $sign * 0.15}] $own_track [expr {-$sign * 0.85}] $own_track 0.3
    set layout::labels($own) [list metal5 [expr {$outer - 0.3}] [expr {$top_y - 0.6}] \
        [expr {$outer + 0.3}] $top_y]

    # other input: corridor column up to the far track
    layout::via via2 $corridor $in_track
    layout::segment metal3 $corridor [expr {$in_track - 0.15}] $corridor [expr {$far_track + 0.15}] 0.3
    layout::via via3 $corridor $far_track
    layout::segment metal4 [expr {$corridor - $sign * 0.15}] $far_track [expr {-$sign * 0.85}] $far_track 0.3
}

# Crossing at the axis: VINN steps on Metal3, VINP on Metal5, with a Metal4
# VSS plate between them, tied to the VSS strap on both sides.
layout::via via3 -1.0 $own_track
layout::via via3  1.0 $far_track
layout::segment metal3 -1.0 [expr {$own_track - 0.15}] -1.0 [expr {$cross_y + 0.15}] 0.3
layout::segment metal3 -1.15 $cross_y 1.15 $cross_y 0.3
layout::segment metal3  1.0 [expr {$cross_y - 0.15}] 1.0 [expr {$far_track + 0.15}] 0.3
layout::via via4  1.0 $own_track
layout::via via4 -1.0 $far_track
layout::segment metal5  1.0 [expr {$own_track - 0.15}] 1.0 [expr {$cross_y + 0.15}] 0.3
layout::segment metal5 -1.15 $cross_y 1.15 $cross_y 0.3
layout::segment metal5 -1.0 [expr {$cross_y - 0.15}] -1.0 [expr {$far_track + 0.15}] 0.3
layout::segment metal4 -8.15 $cross_y 8.15 $cross_y 0.4
foreach x {-8.0 8.0} {
    layout::via via4 $x $cross_y
    layout::segment metal5 $x [expr {$cross_y - 0.15}] $x [expr {$vss_strap + 0.15}] 0.62
    layout::stair $x $vss_strap 6 5 0
}

# ------------------------------------------------------------------------------
# Comparator outputs and clock
# ------------------------------------------------------------------------------

foreach {net x pin} {OUTP -1.2 -11.0 OUTN 1.2 11.0} {
    lassign [layout::at xcomparator $pin -154.0] pin_x pin_y
    layout::segment metal3 $pin_x [expr {$out_track - 0.15}] $pin_x [expr {$pin_y + 0.1}]
    layout::via via2 $pin_x $out_track
    layout::segment metal2 [expr {min($pin_x, $x) - 0.15}] $out_track [expr {max($pin_x, $x) + 0.15}] $out_track 0.3
    layout::via via2 $x $out_track
    layout::segment metal3 $x 0.0 $x [expr {$out_track + 0.15}]
    set bottom($net) $x
}
lassign [layout::at xcomparator 0.0 -154.0] - pin_y
layout::segment metal3 0.0 0.0 0.0 [expr {$pin_y + 0.1}]
set bottom(CLKC) 0.0

# ------------------------------------------------------------------------------
# Controls: Metal5 lanes up the gap and over the comparator
# ------------------------------------------------------------------------------
# TRK, PD and MODE reach the comparator at the top ends of its own columns,
# far from its inputs. TRK goes on to the axis above the comparator and
# splits there to both switches.

set lane_foot 10.1
foreach {net x} {PD -3.0 TRK -1.8 MODE 1.8} {
    set y [layout::stair $x $lane_foot 5 3 -0.6]
    layout::segment metal3 $x 0.0 $x [expr {$y + 0.15}]
    set bottom($net) $x
}

proc tap {lane y pin_x} {
    layout::via via4 $lane $y
    layout::segment metal4 [expr {min($lane, $pin_x) - 0.15}] $y [expr {max($lane, $pin_x) + 0.15}] $y 0.3
    layout::via via3 $pin_x $y
    layout::segment metal3 $pin_x [expr {$y - 0.3}] $pin_x [expr {$y + 0.3}] 0.3
}

lassign [layout::at xcomparator -18.3 -58.3] trk_x trk_y
lassign [layout::at xcomparator -19.0 -60.0] pd_x pd_y
lassign [layout::at xcomparator 18.3 -56.5] mode_x mode_y
layout::segment metal5 -3.0 [expr {$lane_foot - 0.15}] -3.0 [expr {$pd_y + 0.15}] 0.3
layout::segment metal5 1.8 [expr {$lane_foot - 0.15}] 1.8 [expr {$mode_y + 0.15}] 0.3
tap -1.8 $trk_y $trk_x
tap 1.8 $mode_y $mode_x

set split_y 290.8
layout::segment metal5 -1.8 [expr {$lane_foot - 0.15}] -1.8 $split_y 0.3
layout::segment metal5 -1.95 $split_y 0.15 $split_y 0.3
layout::stair 0.0 $split_y 5 2 0.6
foreach side {p n} {
    lassign [layout::at xswitch$side 43.3 -0.85] x y
    layout::via via2 $x $trk_track
    layout::segment metal3 $x [expr {$y - 0.1}] $x [expr {$trk_track + 0.15}]
}
layout::segment metal2 [expr {-$switch_x + 43.3 - 0.15}] $trk_track \
    [expr {$switch_x - 43.3 + 0.15}] $trk_track 0.3

# PD to the comparator's column and on to the bias, IBIAS from the top of
# the comparator's IBIAS column to the bias
lassign [layout::at xbias 4.8 -35.0] bias_pd_x bias_y
lassign [layout::at xbias 3.4 -35.0] bias_ibias_x
layout::via via4 -3.0 $pd_y
layout::segment metal4 [expr {$pd_x - 0.15}] $pd_y [expr {$bias_pd_x + 0.15}] $pd_y 0.3
layout::via via3 $pd_x $pd_y
layout::segment metal3 $pd_x [expr {$pd_y - 0.3}] $pd_x [expr {$pd_y + 0.3}] 0.3
layout::segment metal4 $bias_pd_x [expr {$bias_y - 0.15}] $bias_pd_x [expr {$pd_y + 0.15}] 0.3
layout::via via3 $bias_pd_x $bias_y
layout::segment metal3 $bias_pd_x [expr {$bias_y - 0.3}] $bias_pd_x [expr {$bias_y + 0.3}] 0.3

lassign [layout::at xcomparator 19.0 -96.4] ibias_x ibias_y
set ibias_track [expr {$pd_y - 2.0}]
layout::via via3 $ibias_x $ibias_y
layout::segment metal3 $ibias_x [expr {$ibias_y - 0.3}] $ibias_x [expr {$ibias_y + 0.15}] 0.3
layout::segment metal4 $ibias_x [expr {$ibias_y - 0.15}] $ibias_x [expr {$ibias_track + 0.15}] 0.3
layout::segment metal4 [expr {$ibias_x - 0.15}] $ibias_track [expr {$bias_ibias_x + 0.15}] $ibias_track 0.3
layout::segment metal4 $bias_ibias_x [expr {$bias_y - 0.15}] $bias_ibias_x [expr {$ibias_track + 0.15}] 0.3
layout::via via3 $bias_ibias_x $bias_y
layout::segment metal3 $bias_ibias_x [expr {$bias_y - 0.3}] $bias_ibias_x [expr {$bias_y + 0.3}] 0.3

# ------------------------------------------------------------------------------
# Array lines
# ------------------------------------------------------------------------------
# A Metal2 channel under the arrays puts the pins in order along the bottom
# edge and carries each array's DN[8:7] to the other side's UP[8:7]. Lines
# 0 to 6 of the two sides share a track height.

set up_x {UP8 57.65 UP7 48.45 UP6 -24.45 UP5 39.25 UP4 -15.25 UP3 30.05 UP2 -6.05
          UP1 20.85 UP0 4.6 DN8 -42.85 DN7 -33.65}
set heights {8 {7.0 6.4} 7 {5.8 5.2} 6 4.6 5 4.0 4 3.4 3 2.8 2 2.2 1 1.6 0 1.0}

foreach {side sign other} {n 1 p p -1 n} {
    foreach bit {8 7 6 5 4 3 2 1 0} {
        set net UP[string toupper $side]$bit
        set height [dict get $heights $bit]
        if {[llength $height] > 1} {
            set height [lindex $height [expr {$side eq "n"}]]
        }
        set pin_x [expr {-$sign * (4.8 + 1.2 * (8 - $bit))}]
        set xs [list $pin_x]
        lassign [layout::at xdac$side [dict get $up_x UP$bit] -46.0] x
        lappend xs $x
        if {$bit >= 7} {
            lassign [layout::at xdac$other [dict get $up_x DN$bit] -46.0] x
            lappend xs $x
        }
        foreach x [lrange $xs 1 end] {
            layout::via via2 $x $height
            layout::segment metal3 $x [expr {$height - 0.15}] $x [expr {$array_y - 46.1}] 0.3
        }
        layout::via via2 $pin_x $height
        layout::segment metal3 $pin_x 0.0 $pin_x [expr {$height + 0.15}] 0.3
        set xs [lsort -real $xs]
        layout::segment metal2 [expr {[lindex $xs 0] - 0.15}] $height \
            [expr {[lindex $xs end] + 0.15}] $height 0.3
        set bottom($net) $pin_x
    }
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
# VREF and VDDD are Metal4 straps across the arrays' driver rows, VDDA and
# VSS TopMetal1 straps across the top, each dropping on Metal5 to the
# blocks' own straps. The arrays' VSS is their dummy ring, reached at its
# outer top corner.

set left  [expr {-$width / 2.0}]
set right [expr {$width / 2.0}]
foreach {net local} {VREF -20.0 VDDD -41.7} {
    set y [expr {$array_y + $local}]
    layout::segment metal4 $left $y $right $y 2.0
    foreach side {p n} {
        lassign [layout::at xdac$side -47.1 $local] x
        layout::stair $x $y 4 1 -0.6
    }
    set layout::labels($net) [list metal4 $left [expr {$y - 1.0}] [expr {$left + 1.0}] [expr {$y + 1.0}]]
}

layout::segment metal6 $left $vdda_strap $right $vdda_strap 2.0
layout::segment metal6 $left $vss_strap $right $vss_strap 2.0
set layout::labels(VDDA) [list metal6 $left [expr {$vdda_strap - 1.0}] [expr {$left + 2.0}] [expr {$vdda_strap + 1.0}]]
set layout::labels(VSS)  [list metal6 $left [expr {$vss_strap - 1.0}] [expr {$left + 2.0}] [expr {$vss_strap + 1.0}]]

# Drop from a strap to a block's Metal1 strap, landing at x y (block's own)
proc drop {strap instance x y} {
    lassign [layout::at $instance $x [expr {$y + 1.8}]] drop_x drop_y
    layout::stair $drop_x $strap 6 5 0
    layout::segment metal5 $drop_x [expr {$drop_y - 0.15}] $drop_x [expr {$strap + 0.15}] 0.6
    layout::stair $drop_x $drop_y 5 1 -0.6
}

drop $vdda_strap xcomparator -41.0 -57.8
drop $vss_strap  xcomparator 41.0 -73.8
foreach side {p n} {
    drop $vdda_strap xswitch$side 44.9 -0.6
    drop $vss_strap  xswitch$side 26.9 -0.6
    lassign [layout::at xdac$side -78.5 74.5] x y
    layout::stair $x $vss_strap 6 5 0
    layout::segment metal5 $x $y $x [expr {$vss_strap + 0.15}] 0.6
}
drop $vdda_strap xbias 0.4 -2.3
drop $vss_strap  xbias 54.4 -17.5

# ------------------------------------------------------------------------------
# Ports and probes
# ------------------------------------------------------------------------------
# The converter decks probe the top plates and the switch gates by their flat
# names, so each is labelled on top-cell paint over its net.

foreach net [array names bottom] {
    set x $bottom($net)
    set layout::labels($net) [list metal3 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] 0.4]
}

# Ports are made here, outside the layout namespace, where Magic's own port
# command is not hidden by layout::port.
set index 0
foreach net {VINP VINN VREF MODE PD TRK CLKC
    UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
    UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0
    OUTP OUTN VDDA VDDD VSS} {
    lassign $layout::labels($net) layer x1 y1 x2 y2
    layout::paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make [incr index]
}
set layout::labels(order) {}

foreach side {p n} {
    set net TOP[string toupper $side]
    lassign $layout::labels($net) layer x1 y1 x2 y2
    layout::paint_box $layer $x1 $y1 $x2 $y2
    label $net c $layer
    lassign [layout::at xswitch$side 32.1 -40.0] x y
    layout::tag xswitch${side}_g metal3 $x $y
}

layout::finish 1

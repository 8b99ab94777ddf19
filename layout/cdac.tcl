# ==============================================================================
# cdac.tcl  DAC array layout in Magic
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Sixteen rows by thirty-two columns of 2.8 um cap_cmim units inside a ring of
# dummy units, with the drivers in rows at the foot. The centre columns are
# further apart, because the straps of capacitors 1 to 4 run down between
# them. Row 0 sits next to the foot and y = 0 is its centre line.

layout::begin cdac

set pitch      4.6
set plate      2.0
set top_half   1.2
set lane_gap   4.5
set drop      -3.6
set ring_space 2.0

# Capacitor of columns 0 to 14 from the left edge inwards, mirrored into
# columns 31 to 17, so each capacitor and each split half is centred.
set outer {BOT8D BOT7D BOT8 BOT6 BOT8D BOT7 BOT8 BOT5 BOT8D BOT7D BOT8 BOT6 BOT8D BOT7 BOT8}
for {set j 0} {$j < 15} {incr j} {
    set net($j) [lindex $outer $j]
    set net([expr {31 - $j}]) [lindex $outer $j]
}

proc column_x {j} {
    if {$j > 15} {
        return [expr {-[column_x [expr {31 - $j}]]}]
    }
    return [expr {-($::lane_gap / 2.0 + $::plate) - (15 - $j) * $::pitch}]
}

proc row_y {r} {
    return [expr {$r * $::pitch}]
}

set left_ring   [expr {[column_x 0] - $pitch}]
set right_ring  [expr {-$left_ring}]
set bottom_ring [expr {-$pitch - $ring_space}]
set top_ring    [row_y 16]
set top_row     [row_y 15]

# ------------------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------------------
# One generated cap_cmim is placed by its centre at every site.

box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_seed w 2.8 l 2.8
set unit_cell [instance list celldef unit_seed]
select cell unit_seed
delete

proc place_unit {name x y} {
    box position [layout::snap $x]um [layout::snap $y]um
    getcell $::unit_cell child 0 0
    identify $name
}

for {set j 0} {$j < 32} {incr j} {
    for {set r 0} {$r < 16} {incr r} {
        place_unit U_${j}_$r [column_x $j] [row_y $r]
    }
}

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------
# Both plates at VSS. The ring's TopMetal1 is open at the top centre, where
# TOP leaves, and one TopVia1 in the bottom centre gap ties it to Metal5.

for {set j 0} {$j < 32} {incr j} {
    place_unit R_${j}_bottom [column_x $j] $bottom_ring
    place_unit R_${j}_top    [column_x $j] $top_ring
}
set ring_rows [list $bottom_ring $top_ring]
for {set r 0} {$r < 16} {incr r} {
    lappend ring_rows [row_y $r]
}
foreach y $ring_rows {
    set tag [string map {. p - m} $y]
    place_unit R_left_$tag  $left_ring  $y
    place_unit R_right_$tag $right_ring $y
}

foreach {x1 y1 x2 y2} [list \
    $left_ring  $bottom_ring $right_ring $bottom_ring \
    $left_ring  $top_ring    $right_ring $top_ring \
    $left_ring  $bottom_ring $left_ring  $top_ring \
    $right_ring $bottom_ring $right_ring $top_ring \
] {
    layout::paint_box metal5 [expr {$x1 - $plate}] [expr {$y1 - $plate}] \
        [expr {$x2 + $plate}] [expr {$y2 + $plate}]
}
foreach {x1 y1 x2 y2} [list \
    $left_ring  $bottom_ring $right_ring $bottom_ring \
    $left_ring  $bottom_ring $left_ring  $top_ring \
    $right_ring $bottom_ring $right_ring $top_ring \
    $left_ring  $top_ring    [column_x 15] $top_ring \
    [column_x 16] $top_ring  $right_ring $top_ring \
] {
    layout::paint_box metal6 [expr {$x1 - $top_half}] [expr {$y1 - $top_half}] \
        [expr {$x2 + $top_half}] [expr {$y2 + $top_half}]
}
layout::paint_box via5 -0.31 [expr {$bottom_ring - 0.31}] 0.31 [expr {$bottom_ring + 0.31}]

# ------------------------------------------------------------------------------
# Top plate
# ------------------------------------------------------------------------------
# One TopMetal1 strip over each column's plates, joined over row 15 and led
# out upwards on the centre line. No strip crosses a gap that holds a strap.

for {set j 0} {$j < 32} {incr j} {
    set x [column_x $j]
    layout::paint_box metal6 [expr {$x - $top_half}] [expr {-$top_half}] \
        [expr {$x + $top_half}] [expr {$top_row + $top_half}]
}
layout::paint_box metal6 [expr {[column_x 0] - $top_half}] [expr {$top_row - $top_half}] \
    [expr {[column_x 31] + $top_half}] [expr {$top_row + $top_half}]
set top_edge [expr {$top_ring + $plate}]
layout::paint_box metal6 [expr {-$top_half}] $top_row $top_half $top_edge
set layout::labels(TOP) [list metal6 [expr {-$top_half}] [expr {$top_edge - 1.0}] $top_half $top_edge]

# ------------------------------------------------------------------------------
# Bottom-plate straps
# ------------------------------------------------------------------------------
# Every strap leaves the array on Metal5, steps down to Metal4 above the
# bottom ring and runs under it to its track in the BOT channel.

layout::skip [expr {[layout::here] - ($bottom_ring - $plate - 1.0)}]
set bot_nets {BOT8 BOT8D BOT7 BOT7D BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0}
layout::channel_here BOT $bot_nets

proc drop_to_metal4 {x width} {
    set y [expr {$::drop + 0.4}]
    if {$width > 0.5} {
        layout::via via4 [expr {$x - 0.3}] $y
        layout::via via4 [expr {$x + 0.3}] $y
    } else {
        layout::via via4 $x $y
    }
}

proc land {net x width} {
    set y [dict get $::track(BOT) $net]
    drop_to_metal4 $x $width
    layout::segment metal4 $x [expr {$::drop + 0.8}] $x [expr {$y + 0.3}] $width
    layout::via via3 $x [expr {$y + 0.5}]
    layout::segment metal3 $x [expr {$y + 0.65}] $x [expr {$y - 0.15}] 0.3
    layout::via via2 $x $y
    layout::reach BOT $net $x
}

# Outer columns: one Metal5 bar over the column's sixteen plates
for {set j 0} {$j < 32} {incr j} {
    if {$j == 15 || $j == 16} continue
    set x [column_x $j]
    layout::paint_box metal5 [expr {$x - $plate}] $drop [expr {$x + $plate}] [expr {$top_row + $plate}]
    land $net($j) $x 1.0
}

# Centre columns: capacitors 4 to 1 in both, 0 and the dummy in row 0. Each
# group runs into its own lane between the columns, and a lane that starts
# higher lies nearer the centre line, so no jog crosses a lane.
set centre_a [column_x 15]
set centre_b [column_x 16]
set inner_a  [expr {$centre_a + $plate}]
set inner_b  [expr {$centre_b - $plate}]
foreach {bit first last lane} {1 1 1 1.8  2 2 3 1.2  3 4 7 0.6  4 8 15 0.0} {
    foreach side {-1 1} centre [list $centre_a $centre_b] inner [list $inner_a $inner_b] {
        set x_lane [expr {$side * $lane}]
        set y_jog  [row_y $first]
        layout::paint_box metal5 [expr {$centre - $plate}] [expr {[row_y $first] - $plate}] \
            [expr {$centre + $plate}] [expr {[row_y $last] + $plate}]
        layout::paint_box metal5 $inner [expr {$y_jog - 0.3}] \
            [expr {$x_lane - $side * 0.15}] [expr {$y_jog + 0.3}]
        layout::paint_box metal5 [expr {$x_lane - 0.15}] $drop \
            [expr {$x_lane + 0.15}] [expr {$y_jog + 0.3}]
        if {$bit < 4 || $side < 0} {
            land BOT$bit $x_lane 0.3
        }
    }
}
layout::paint_box metal5 [expr {$centre_a - $plate}] $drop [expr {$centre_a + $plate}] $plate
land BOT0 $centre_a 1.0
layout::paint_box metal5 [expr {$centre_b - $plate}] [expr {$bottom_ring + $plate}] \
    [expr {$centre_b + $plate}] $plate

# ------------------------------------------------------------------------------
# Driver slices
# ------------------------------------------------------------------------------
# Each capacitor half has its own slice of inverter and driver devices, so
# every net below the BOT channel stays inside its slice and slices share
# track heights. A slice starts at an outer strap and keeps its columns in
# the free space right of it.

set slices {
    BOT8D -45.65  BOT7D -36.45  BOT6 -27.25  BOT4 -18.05  BOT2 -8.85  BOT0 1.8
    BOT1   18.05  BOT3   27.25  BOT5  36.45  BOT7  45.65  BOT8 54.85
}
set upper_gates {}
set lower_inputs {}
set lower_second {}
set lower_drains {}
set lower_third  {}
foreach {bot origin} $slices {
    regexp {BOT(\d)(D?)} $bot - bit vref_half
    if {$vref_half eq ""} {
        lappend upper_gates  UPB$bit
        lappend lower_inputs UP\[$bit\]
        lappend lower_drains UPB$bit
    } else {
        lappend upper_gates  DNBB$bit
        lappend lower_inputs DN\[$bit\]
        lappend lower_second DNB$bit
        lappend lower_drains DNB$bit
        lappend lower_third  DNBB$bit
    }
}

# Driver units: the schematic's fingers drawn as single-finger devices
proc finger_units {count width} {
    return [lrepeat $count [list w $width l 0.13 nf 1]]
}
set sizes(8) [list [finger_units 4 1] [finger_units 2 0.5] 0.6 0.3]
set sizes(7) [list [finger_units 2 1] [finger_units 1 0.5] 0.3 0.15]
set sizes(6) [list [finger_units 2 1] [finger_units 1 0.5] 0.3 0.15]
set sizes(5) [list [finger_units 2 0.5] [finger_units 1 0.25] 0.3 0.15]
set sizes(4) [list [finger_units 1 0.5] [finger_units 1 0.15] 0.3 0.15]
set sizes(3) [list [finger_units 1 0.25] [finger_units 1 0.15] 0.3 0.15]
foreach bit {2 1 0} {
    set sizes($bit) [list [finger_units 1 0.15] [finger_units 1 0.15] 0.3 0.15]
}

layout::skip 1.0
layout::rail_here A
layout::channel_here G1 [list [join $upper_gates /]]
set y_driver_p [layout::row_here 1.0]
layout::channel_here SD1 [list [join $bot_nets /]]
layout::rail_here B
layout::skip 2.0
layout::rail_here C
layout::channel_here G2 [list [join $upper_gates /]]
set y_driver_n [layout::row_here 0.5]
layout::channel_here SD2 [list [join $bot_nets /]]
layout::rail_here D
layout::channel_here G3 [list [join $lower_inputs /] [join $lower_second /]]
set y_inverter_n [layout::row_here 0.3]
layout::channel_here SD3 [list [join $lower_drains /] [join $lower_third /]]
layout::rail_here E
layout::skip 2.0
layout::rail_here F
layout::channel_here G4 [list [join $lower_inputs /] [join $lower_second /]]
set y_inverter_p [layout::row_here 0.6]
layout::channel_here SD4 [list [join $lower_drains /] [join $lower_third /]]
layout::rail_here G
set foot [expr {[layout::here] - 0.5}]

set driver_p {}
set driver_n {}
set inverter_n {}
set inverter_p {}
foreach {bot origin} $slices {
    regexp {BOT(\d)(D?)} $bot - bit vref_half
    lassign $sizes($bit) p_units n_units p_width n_width
    set x [expr {$origin + 2.0}]
    if {$vref_half eq ""} {
        set input UP\[$bit\]
        set gate  UPB$bit
    } else {
        set input DN\[$bit\]
        set gate  DNBB$bit
    }
    set index 0
    foreach size $p_units {
        lappend driver_p MP${bit}${vref_half}_[incr index] sg13_lv_pmos \
            [expr {$x + ($index - 1) * 1.8}] 0 $size [list D $bot G $gate S VREF]
    }
    set index 0
    foreach size $n_units {
        lappend driver_n MN${bit}${vref_half}_[incr index] sg13_lv_nmos \
            [expr {$x + ($index - 1) * 1.8}] 0 $size [list D $bot G $gate S VSS]
    }
    if {$vref_half eq ""} {
        lappend inverter_n MR$bit sg13_lv_nmos $x 0 [list w $n_width l 0.13 nf 1] \
            [list D UPB$bit G $input S VSS]
        lappend inverter_p MQ$bit sg13_lv_pmos $x 0 [list w $p_width l 0.13 nf 1] \
            [list D UPB$bit G $input S VDDD]
        layout::column UPB$bit [expr {$origin + 0.2}]
    } else {
        lappend inverter_n MR${bit}D sg13_lv_nmos $x 0 [list w $n_width l 0.13 nf 1] \
            [list D DNB$bit G $input S VSS]
        lappend inverter_n MT${bit}D sg13_lv_nmos [expr {$x + 1.8}] 0 [list w $n_width l 0.13 nf 1] \
            [list D DNBB$bit G DNB$bit S VSS]
        lappend inverter_p MQ${bit}D sg13_lv_pmos $x 0 [list w $p_width l 0.13 nf 1] \
            [list D DNB$bit G $input S VDDD]
        lappend inverter_p MS${bit}D sg13_lv_pmos [expr {$x + 1.8}] 0 [list w $p_width l 0.13 nf 1] \
            [list D DNBB$bit G DNB$bit S VDDD]
        layout::column DNBB$bit [expr {$origin + 0.2}]
        layout::column DNB$bit  [expr {$origin + 4.6}]
    }
    layout::column $bot   [expr {$origin + 0.9}]
    layout::column $input [expr {$origin + 2.8}] $foot
}
layout::row $y_driver_p   G1 A SD1 B $driver_p
layout::row $y_driver_n   G2 C SD2 D $driver_n
layout::row $y_inverter_n G3 D SD3 E $inverter_n
layout::row $y_inverter_p G4 F SD4 G $inverter_p

# ------------------------------------------------------------------------------
# Rails, wells and supply straps
# ------------------------------------------------------------------------------
# VREF and VDDD straps stand at the left end of the rows and VSS at the
# right, under the ring's right column, where a via stack ties the ring.

set rows_left  -47.5
set rows_right  65.0
foreach name {A B F G} {
    layout::rail ntap $rail($name) $rows_left $rows_right
}
foreach name {C D E} {
    layout::rail ptap $rail($name) [expr {$rows_left + 1.6}] [expr {$right_ring + 0.4}]
}
layout::nwell [expr {$rows_left - 0.6}] [expr {$rail(B) - 0.8}] [expr {$rows_right + 0.2}] [expr {$rail(A) + 0.8}]
layout::nwell [expr {$rows_left - 0.6}] [expr {$rail(G) - 0.8}] [expr {$rows_right + 0.2}] [expr {$rail(F) + 0.8}]
layout::strap VREF $rows_left $rail(B) $rail(A)
layout::strap VDDD $rows_left $rail(G) $rail(F)

set tie_y [expr {$bottom_ring - $plate - 1.0}]
layout::paint_box metal5 [expr {$right_ring - 0.5}] [expr {$tie_y - 0.3}] \
    [expr {$right_ring + 0.5}] [expr {$bottom_ring - $plate}]
layout::via via4 $right_ring $tie_y
layout::segment metal4 $right_ring [expr {$tie_y + 0.15}] $right_ring [expr {$tie_y - 0.75}] 0.3
layout::via via3 $right_ring [expr {$tie_y - 0.6}]
layout::segment metal3 $right_ring [expr {$tie_y - 0.45}] $right_ring [expr {$tie_y - 1.35}] 0.3
layout::via via2 $right_ring [expr {$tie_y - 1.2}]
layout::segment metal2 $right_ring [expr {$tie_y - 1.05}] $right_ring [expr {$tie_y - 1.95}] 0.3
layout::via via1 $right_ring [expr {$tie_y - 1.8}]
layout::strap VSS [expr {$right_ring - 0.4}] $rail(E) [expr {$tie_y - 1.8}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
lappend layout::labels(order) TOP
foreach bit {8 7 6 5 4 3 2 1 0} {
    layout::port UP\[$bit\] metal3
}
layout::port DN\[8\] metal3
layout::port DN\[7\] metal3
layout::port VREF metal1
layout::port VDDD metal1
layout::port VSS  metal1

layout::finish

# ==============================================================================
# common.tcl  Placement and wiring procedures for Magic layouts
# ==============================================================================

namespace eval layout {
    variable cell      ""
    variable folder    ""
    variable pins      ;# pin position by instance,pin
    variable spans     ;# x positions joined to a track, by channel,net
    variable columns   ;# metal3 column x and bottom, by net
    variable straps    ;# metal1 strap centre, by net
    variable labels    ;# port label box and layer, by net
    variable children  ;# bounding box and label text, by generated cell
    array set pins {}
    array set spans {}
    array set columns {}
    array set straps {}
    array set labels {}
    array set children {}

    variable track_pitch 0.6
    variable cursor 0.0
}

# Track heights by channel and rail heights by name live in the layout
# script's own arrays, track and rail.

# ------------------------------------------------------------------------------
# Set-up and output
# ------------------------------------------------------------------------------

# The GDS goes to build/layout beside layout/.
proc layout::begin {name} {
    variable cell $name
    variable folder
    set folder [file normalize [file join [file dirname [info script]] .. build layout]]
    # Generated cells are saved beside the GDS to read their labels back.
    file mkdir [file join $folder $name.cells]
    cd [file join $folder $name.cells]
    random seed 1
    drc off
    load $name -silent
    box 0 0 0 0
}

# With lef set, Magic's abstract view goes beside the GDS, pins on their
# metal and the rest of the cell as obstruction.
proc layout::finish {{lef 0}} {
    variable cell
    variable folder
    draw_tracks
    draw_labels
    select top cell

    # Magic's own rules first, as a quick screen before the kit's deck
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "layout: $cell Magic DRC count $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "layout:   $why ([llength $boxes]) [lrange $boxes 0 3]"
        }
    }
    drc off

    set bbox [box values]
    puts [format "layout: %s %.2f x %.2f um" $cell \
        [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    set gds [file join $folder $cell.gds]
    gds write $gds
    add_extblock $gds
    puts "layout: wrote $gds"
    if {$lef} {
        lef write [file join $folder $cell.lef] -hide
        puts "layout: wrote [file join $folder $cell.lef]"
    }
    quit -noprompt
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Places a kit device with its origin at x y, mirrored left to right when
# flip is 1, and records its pin positions from the generated cell's labels.
proc layout::device {name device x y flip parameters} {
    variable cell
    variable folder
    variable pins
    variable children
    switch -glob -- $device {
        sg13_*  { set defaults {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1} }
        rppd    { set defaults {guard 0 vias 0 bar 0} }
        default { set defaults {} }
    }
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}[dict merge $defaults $parameters]

    set child [instance list celldef $name]
    if {![info exists children($child)]} {
        load $child
        select top cell
        set inner [box values]
        save $child
        load $cell
        set channel [open $child.mag]
        set children($child) [list $inner [read $channel]]
        close $channel
    }
    lassign $children($child) inner text

    select cell $name
    if {$flip} {
        sideways
    }
    set outer [box values]
    if {$flip} {
        set origin_x [expr {[lindex $outer 0] + [lindex $inner 2]}]
    } else {
        set origin_x [expr {[lindex $outer 0] - [lindex $inner 0]}]
    }
    set origin_y [expr {[lindex $outer 1] - [lindex $inner 1]}]
    move e [expr {$x - $origin_x}]um
    move n [expr {$y - $origin_y}]um
    select clear

    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text - numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set sign [expr {$flip ? -1 : 1}]
    set pattern {rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)}
    foreach {- x1 y1 x2 y2 pin} [regexp -all -inline $pattern $text] {
        set pins($name,$pin) [list [snap [expr {$x + $sign * ($x1 + $x2) * $unit / 2}]] \
                                   [snap [expr {$y + ($y1 + $y2) * $unit / 2}]]]
    }
}

proc layout::pin {name pin} {
    variable pins
    return $pins($name,$pin)
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

proc layout::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc layout::paint_box {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Straight wire of the given width between two points on one axis
proc layout::segment {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        paint_box $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

proc layout::via {kind x y} {
    paint_box $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Vertical stacking
# ------------------------------------------------------------------------------
# A cursor walks down the block: a rail, the gate channel, a row of devices
# and its source and drain channel, then the next rail.

proc layout::rail_here {name} {
    variable cursor
    set ::rail($name) $cursor
    set cursor [expr {$cursor - 1.0}]
}

proc layout::channel_here {name nets} {
    variable cursor
    variable track_pitch
    set ::track($name) [tracks $cursor $nets]
    set cursor [expr {$cursor - $track_pitch * [llength $nets] - 0.3}]
}

# Returns the centre of a row whose widest device is width um, with the
# gate contacts above it
proc layout::row_here {width} {
    variable cursor
    set centre [expr {$cursor - $width / 2.0 - 0.6}]
    set cursor [expr {$centre - $width / 2.0 - 0.7}]
    return $centre
}

proc layout::skip {distance} {
    variable cursor
    set cursor [expr {$cursor - $distance}]
}

proc layout::here {} {
    variable cursor
    return $cursor
}

# Places devices on one row and joins gates to the gate channel (or its
# rail) and sources and drains to the channel below (or its rail). Each
# device is: name, kit device, x, flip, sizes, pins and nets.
proc layout::row {y gate_channel gate_rail sd_channel sd_rail devices} {
    foreach {name device x flip parameters nets} $devices {
        device $name $device $x $y $flip $parameters
        foreach {pin net} $nets {
            if {$pin eq "G"} {
                connect $name G $net $gate_channel $gate_rail
            } else {
                connect $name $pin $net $sd_channel $sd_rail
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Returns a list of net and y pairs for tracks spaced downwards from y. Nets
# written as LEFT/RIGHT share one track height on the two sides of the block.
proc layout::tracks {y nets} {
    variable track_pitch
    set result {}
    foreach entry $nets {
        foreach net [split $entry /] {
            lappend result $net $y
        }
        set y [expr {$y - $track_pitch}]
    }
    return $result
}

# Joins a pin to its net's track in a channel, or to the supply rail when the
# net has no track there. Stubs run 0.15 um past the via for its end cap.
proc layout::connect {name pin net channel rail} {
    variable spans
    lassign [pin $name $pin] x y
    set channel_tracks $::track($channel)
    if {[dict exists $channel_tracks $net]} {
        set target [dict get $channel_tracks $net]
        set beyond [expr {$target < $y ? $target - 0.15 : $target + 0.15}]
        segment metal1 $x $y $x $beyond 0.3
        via via1 $x $target
        lappend spans($channel,$net) $x
    } else {
        segment metal1 $x $y $x $::rail($rail) 0.3
    }
}

# Metal1 link between two resistor heads at the same height
proc layout::bridge {first second end} {
    lassign [pin $first $end] x1 y1
    lassign [pin $second $end] x2 y2
    segment metal1 $x1 $y1 $x2 $y2 0.3
}

# Metal3 riser from a resistor head to its net's track in a channel
proc layout::riser {name pin net channel} {
    variable spans
    lassign [pin $name $pin] x y
    set target [dict get $::track($channel) $net]
    set step [expr {$target > $y ? 0.6 : -0.6}]
    paint_box metal1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    via via1 $x $y
    segment metal2 $x [expr {$y - 0.15}] $x [expr {$y + $step + 0.15}]
    via via2 $x [expr {$y + $step}]
    segment metal3 $x [expr {$y + $step - 0.15}] $x [expr {$target + 0.15}]
    via via2 $x $target
    lappend spans($channel,$net) $x
}

# Metal3 column for a net through every channel that holds its track, down
# to bottom for a port
proc layout::column {net x {bottom ""}} {
    variable columns
    set columns($net) [list $x $bottom]
}

proc layout::draw_tracks {} {
    variable spans
    variable columns
    variable straps
    foreach key [lsort [array names spans]] {
        lassign [split $key ,] channel net
        set y [dict get $::track($channel) $net]
        set xs $spans($key)
        if {[info exists columns($net)]} {
            set x [lindex $columns($net) 0]
            lappend xs $x
            via via2 $x $y
            lappend column_ys($net) $y
        }
        if {[info exists straps($net)]} {
            lappend xs $straps($net)
            via via1 $straps($net) $y
        }
        set xs [lsort -real $xs]
        segment metal2 [expr {[lindex $xs 0] - 0.15}] $y [expr {[lindex $xs end] + 0.15}] $y
    }
    foreach net [array names column_ys] {
        lassign $columns($net) x bottom
        set top [expr {[tcl::mathfunc::max {*}$column_ys($net)] + 0.15}]
        if {$bottom eq ""} {
            set bottom [expr {[tcl::mathfunc::min {*}$column_ys($net)] - 0.15}]
        }
        segment metal3 $x $bottom $x $top
    }
}

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

# Tap rail: a contact strip on its diffusion under a 0.6 um metal1 rail
proc layout::rail {kind y x1 x2} {
    if {$kind eq "ntap"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    segment metal1 $x1 $y $x2 $y 0.6
    set x1 [expr {$x1 + 0.3}]
    set x2 [expr {$x2 - 0.3}]
    paint_box $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    paint_box $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc layout::nwell {x1 y1 x2 y2} {
    paint_box nwell $x1 $y1 $x2 $y2
}

# Vertical metal1 strap, 0.8 um wide, from its left edge x
proc layout::strap {net x y1 y2} {
    variable straps
    variable labels
    segment metal1 [expr {$x + 0.4}] [expr {$y1 - 0.3}] [expr {$x + 0.4}] [expr {$y2 + 0.3}] 0.8
    set straps($net) [expr {$x + 0.4}]
    set labels($net) [list metal1 $x [expr {$y1 - 0.3}] [expr {$x + 0.8}] [expr {$y1 + 0.3}]]
}

# Metal3 shield column from top to bottom, tied by a via stack to the
# Metal1 rail at each height in ties
proc layout::shield {x top bottom ties} {
    segment metal3 $x $bottom $x $top
    foreach y $ties {
        segment metal2 $x [expr {$y - 0.4}] $x [expr {$y + 0.4}]
        via via1 $x $y
        via via2 $x $y
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# A signal port is labelled at the foot of its metal3 column.
proc layout::port {net layer} {
    variable labels
    variable columns
    if {$layer eq "metal3"} {
        lassign $columns($net) x bottom
        set labels($net) [list metal3 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.4}]]
    }
    lappend labels(order) $net
}

proc layout::draw_labels {} {
    variable labels
    set index 0
    foreach net $labels(order) {
        lassign $labels($net) layer x1 y1 x2 y2
        paint_box $layer $x1 $y1 $x2 $y2
        label $net c $layer
        port make [incr index]
    }
}

# ------------------------------------------------------------------------------
# EXTBlock for poly resistors
# ------------------------------------------------------------------------------
# Magic writes rppd without its EXTBlock layer (111/0), which both the kit's
# DRC deck and the extraction need. Every pSD boundary (14/0) inside an rppd
# cell is copied onto 111/0, as the kit's own PCell draws it. The library and
# structure dates are cleared on the way, so that a rebuild gives the same
# file.

proc layout::add_extblock {gds} {
    set channel [open $gds rb]
    set data [read $channel]
    close $channel

    set out {}
    set structure ""
    set element {}
    set copies {}
    set offset 0
    set length [string length $data]
    while {$offset + 4 <= $length} {
        binary scan $data @${offset}Su size
        binary scan $data @[expr {$offset + 2}]cu kind
        set record [string range $data $offset [expr {$offset + $size - 1}]]
        incr offset $size
        if {$size < 4} {
            error "add_extblock: corrupt record in $gds"
        }
        switch -- $kind {
            1 - 5 {
                set record [string range $record 0 3][binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
            }
            6 {
                set structure [string trimright [string range $record 4 end] \0]
            }
            8 {
                set element [list $record]
                continue
            }
            13 - 14 - 16 {
                if {[llength $element]} {
                    lappend element $record
                    continue
                }
            }
            17 {
                if {[llength $element]} {
                    lappend element $record
                    append out [join $element ""]
                    if {[string match rppd* $structure]} {
                        lassign $element boundary layer datatype xy end
                        binary scan $layer @4S number
                        if {$number == 14} {
                            lappend copies [join [list $boundary \
                                [binary format SccS 6 13 2 111] \
                                [binary format SccS 6 14 2 0] $xy $end] ""]
                        }
                    }
                    set element {}
                    continue
                }
            }
            7 {
                append out [join $copies ""]
                set copies {}
            }
        }
        if {[llength $element]} {
            lappend element $record
        } else {
            append out $record
        }
    }

    set channel [open $gds wb]
    puts -nonewline $channel $out
    close $channel
}

# ------------------------------------------------------------------------------
# Multi-finger devices, track extensions and via stairs
# ------------------------------------------------------------------------------

# The kit's generator labels the diffusion left of each finger only, so the
# last diffusion of an nf-finger device is placed here one finger pitch
# beyond the one before it. Its name continues the D0, S1, D2 ... series.
proc layout::finger_end {name nf} {
    variable pins
    set kinds {D S}
    set before [lindex $kinds [expr {($nf - 1) % 2}]][expr {$nf - 1}]
    set first  [lindex $kinds [expr {($nf - 2) % 2}]][expr {$nf - 2}]
    lassign $pins($name,$before) x1 y
    lassign $pins($name,$first) x0
    set pins($name,[lindex $kinds [expr {$nf % 2}]]$nf) [list [snap [expr {2 * $x1 - $x0}]] $y]
}

# Carries a net's track in a channel on to x, for a wire that leaves the rows
proc layout::reach {channel net x} {
    variable spans
    lappend spans($channel,$net) $x
}

# Stair of vias from metal level upper down to level lower, starting under
# upper at x y and stepping dx and dy um at each level (level 6 is
# TopMetal1). Returns the position of the last via.
proc layout::via_stair {x y upper lower dx dy} {
    set sign_x [expr {$dx < 0 ? -1 : ($dx > 0 ? 1 : 0)}]
    set sign_y [expr {$dy < 0 ? -1 : ($dy > 0 ? 1 : 0)}]
    for {set level $upper} {$level > $lower} {incr level -1} {
        if {$level == 6} {
            paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            paint_box metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        } else {
            via via[expr {$level - 1}] $x $y
        }
        if {$level - 1 > $lower} {
            set next_x [expr {$x + $dx}]
            set next_y [expr {$y + $dy}]
            segment metal[expr {$level - 1}] [expr {$x - 0.15 * $sign_x}] [expr {$y - 0.15 * $sign_y}] \
                [expr {$next_x + 0.15 * $sign_x}] [expr {$next_y + 0.15 * $sign_y}] 0.3
            set x $next_x
            set y $next_y
        }
    }
    return [list $x $y]
}

# The same stair stepping in x alone; returns the x of the last via
proc layout::descend {x y upper lower step} {
    return [lindex [via_stair $x $y $upper $lower $step 0] 0]
}

# The same stair stepping in y alone; returns the y of the last via
proc layout::stair {x y upper lower step} {
    return [lindex [via_stair $x $y $upper $lower 0 $step] 1]
}

# ------------------------------------------------------------------------------
# Placed blocks
# ------------------------------------------------------------------------------
# The kit's generator gives equal names to different devices in different
# blocks, so each block's GDS is read from a copy whose inner cells carry the
# block's name in front. The copies are read-only, so every block goes out
# exactly as it was signed off.

proc layout::block {name} {
    variable cell
    variable folder
    rename_structures [file join $folder $name.gds] $name.gds $name
    gds readonly true
    gds read $name.gds
    load $cell
}

proc layout::rename_structures {source target prefix} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel

    set out {}
    set offset 0
    set length [string length $data]
    while {$offset + 4 <= $length} {
        binary scan $data @${offset}Su size
        binary scan $data @[expr {$offset + 2}]cu kind
        if {$size < 4} {
            error "rename_structures: corrupt record in $source"
        }
        set record [string range $data $offset [expr {$offset + $size - 1}]]
        incr offset $size
        if {$kind == 6 || $kind == 18} {
            set name [string trimright [string range $record 4 end] \0]
            if {$name ne $prefix} {
                set name ${prefix}_$name
                if {[string length $name] % 2} {
                    append name \0
                }
                set record [binary format Scc [expr {4 + [string length $name]}] $kind 6]$name
            }
        }
        append out $record
    }

    set channel [open $target wb]
    puts -nonewline $channel $out
    close $channel
}

# Places a block with its origin at x y, mirrored left to right when flip is 1
proc layout::place {instance name x y flip} {
    variable placed
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um [expr {$flip ? "h" : "0"}]
    identify $instance
    set placed($instance) [list $x $y $flip]
}

# A point of a placed block, from the block's own coordinates
proc layout::at {instance x y} {
    variable placed
    lassign $placed($instance) origin_x origin_y flip
    set sign [expr {$flip ? -1 : 1}]
    return [list [snap [expr {$origin_x + $sign * $x}]] [snap [expr {$origin_y + $y}]]]
}

# Text on a small box of paint in the top cell, without a port
proc layout::tag {net layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

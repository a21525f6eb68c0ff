# Every cut is painted as its own Magic via region, one cut plus the border
# that Magic's GDS output keeps, so the cuts sit exactly where they are
# drawn. Arrays use the large-array space (V1.b1, 0.29 um) at every size,
# which also meets the space of small arrays (V1.b, 0.22 um).

namespace eval kaktil {
    # metal order, Magic layer, least width rule and square pad of each metal
    variable metals [subst {
        metal1 {magic metal1 tag m1 width M1.a pad [rule kaktil.via_pad]}
        metal2 {magic metal2 tag m2 width M2.a pad [rule kaktil.via_pad]}
        metal3 {magic metal3 tag m3 width M3.a pad [rule kaktil.via_pad]}
        metal4 {magic metal4 tag m4 width M4.a pad [rule kaktil.via_pad]}
        metal5 {magic metal5 tag m5 width M5.a pad [rule kaktil.via_pad]}
        topmetal1 {magic metal6 tag tm1 width TM1.a pad [rule TM1.a]}
    }]
    # the via above each metal: Magic type, cut, space, enclosure by the
    # metal below and by the metal above, and the border around each cut
    # that Magic's GDS output keeps (from the kit's Magic technology)
    variable vias {}
    foreach {metal via cut space below above border} {
        metal1 via1 V1.a V1.b1 V1.c1 M2.c1 5
        metal2 via2 V2.a V2.b1 V2.c1 M3.c1 5
        metal3 via3 V3.a V3.b1 V3.c1 M4.c1 5
        metal4 via4 V4.a V4.b1 V4.c1 M5.c1 5
        metal5 via5 TV1.a TV1.b TV1.c TV1.d 100
    } {
        dict set vias $metal [dict create magic $via cut [rule $cut] space [rule $space] \
            border $border below [rule $below] above [rule $above]]
    }
    unset metal via cut space below above border
    variable via_max 16
}

# the metals from one layer to another, both included
proc kaktil::metal_span {cell from to} {
    variable metals
    set names [dict keys $metals]
    choice $cell from $from $names
    choice $cell to $to $names
    set lo [lsearch $names $from]
    set hi [lsearch $names $to]
    if {$hi <= $lo} {
        error "$cell: to = '$to' must lie above from = '$from'"
    }
    return [lrange $names $lo $hi]
}

proc kaktil::count {cell name value min max} {
    if {![string is integer -strict $value]} {
        error "$cell: $name = '$value' is not a whole number"
    }
    if {$value < $min} {
        error "$cell: $name = $value is below its minimum of $min"
    }
    if {$value > $max} {
        error "$cell: $name = $value is above its maximum of $max"
    }
    return $value
}

# extent of n cuts of one via kind
proc kaktil::cut_span {via n} {
    return [expr {$n * [dict get $via cut] + ($n - 1) * [dict get $via space]}]
}

# paints a rows x cols array of one via kind centred on the origin
proc kaktil::cut_array {via rows cols} {
    set cut [dict get $via cut]
    set pitch [expr {$cut + [dict get $via space]}]
    set border [dict get $via border]
    set x0 [expr {-[cut_span $via $cols] / 2}]
    set y0 [expr {-[cut_span $via $rows] / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$x0 + $c * $pitch}]
            set y [expr {$y0 + $r * $pitch}]
            rect [dict get $via magic] [expr {$x - $border}] [expr {$y - $border}] \
                [expr {$x + $cut + $border}] [expr {$y + $cut + $border}]
        }
    }
}

proc kaktil::via_name {from to rows cols} {
    variable metals
    return "kaktil_via_[dict get $metals $from tag]_[dict get $metals $to tag]_${rows}x${cols}"
}

# a via array between two metals, stacked through every metal between them
proc kaktil::via {from to rows cols} {
    variable metals
    variable vias
    variable via_max
    set cell via
    set span [metal_span $cell $from $to]
    count $cell rows $rows 1 $via_max
    count $cell cols $cols 1 $via_max
    set name [via_name $from $to $rows $cols]

    # half sizes of the pad that each metal needs, from the vias below and above it
    foreach metal $span {
        set half($metal) [list [expr {[dict get $metals $metal pad] / 2}] [expr {[dict get $metals $metal pad] / 2}]]
    }
    foreach lower [lrange $span 0 end-1] upper [lrange $span 1 end] {
        set via [dict get $vias $lower]
        set hx [expr {[cut_span $via $cols] / 2}]
        set hy [expr {[cut_span $via $rows] / 2}]
        foreach metal [list $lower $upper] side {below above} {
            lassign $half($metal) ax ay
            set enclosure [dict get $via $side]
            set half($metal) [list [expr {max($ax, $hx + $enclosure)}] [expr {max($ay, $hy + $enclosure)}]]
        }
    }

    start $name
    foreach metal $span {
        lassign $half($metal) hx hy
        rect [dict get $metals $metal magic] -$hx -$hy $hx $hy
    }
    foreach lower [lrange $span 0 end-1] {
        cut_array [dict get $vias $lower] $rows $cols
    }
    lassign $half($to) hx hy
    pin A [dict get $metals $to magic] -$hx -$hy $hx $hy 1

    # the box is the outline of the pads
    set bx 0
    set by 0
    foreach metal $span {
        lassign $half($metal) hx hy
        set bx [expr {max($bx, $hx)}]
        set by [expr {max($by, $hy)}]
    }
    abutment -$bx -$by $bx $by
    return $name
}

proc kaktil::strap_name {from to length rows} {
    variable metals
    return "kaktil_strap_[dict get $metals $from tag]_[dict get $metals $to tag]_l[size_tag $length]_r$rows"
}

# a bar on two adjacent metals, joined by rows of vias along its length
proc kaktil::strap {from to length {rows 1}} {
    variable metals
    variable vias
    variable grid
    set cell strap
    set span [metal_span $cell $from $to]
    if {[llength $span] != 2} {
        error "$cell: from = '$from' and to = '$to' must be adjacent metals"
    }
    set ln [length $cell length $length 2 100]
    count $cell rows $rows 1 4
    set name [strap_name $from $to $length $rows]

    set via [dict get $vias $from]
    set end [expr {max([dict get $via below], [dict get $via above])}]
    set pitch [expr {[dict get $via cut] + [dict get $via space]}]
    # a bar of an odd number of grid steps sits half a step off centre,
    # which the two grid steps taken from the room for vias absorb
    set cols [expr {($ln - 2 * $end - 2 * $grid + [dict get $via space]) / $pitch}]
    set hy [expr {[cut_span $via $rows] / 2}]
    set x1 [expr {-[half_down $ln]}]
    set x2 [expr {$x1 + $ln}]

    start $name
    foreach metal $span side {below above} {
        set width [expr {max([dict get $metals $metal pad] / 2, $hy + [dict get $via $side])}]
        if {$metal ne "topmetal1"} {
            # a bar needs only the least width of the metal, not the square pad
            set width [expr {max([half_up [rule [dict get $metals $metal width]]], $hy + [dict get $via $side])}]
        }
        set bar($metal) $width
        rect [dict get $metals $metal magic] $x1 -$width $x2 $width
    }
    cut_array $via $rows $cols
    pin A [dict get $metals $to magic] $x1 -$bar($to) $x2 $bar($to) 1

    # the box is the outline of the bars
    set by [expr {max($bar($from), $bar($to))}]
    abutment $x1 -$by $x2 $by
    return $name
}

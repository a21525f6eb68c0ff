# Placement of built cells and straight wires between their port labels.
# A cell is placed by the lower left corner of its abutment box, mirrored
# left to right within that box where asked. A wire is a straight segment
# of kaktil.route_width on one metal, and a line of cuts joins a port, or a
# track, to the metal above it: the first cut on the given x and the others
# stepping left or right along the port, with a pad on every metal between.
# Every painted shape carries its net, and route::clearance holds each
# shape to the layer's space from the shapes of other nets, the placed
# cells' own included.

namespace eval kaktil::route {
    variable metals {metal1 metal2 metal3 metal4}
    variable wire_layers {metal2 metal3 metal4}
    # enclosure of a cut across the line, by the metal below and above it
    variable across {via1 {V1.c M2.c} via2 {V2.c M3.c} via3 {V3.c M4.c}}
    variable spaces {metal1 M1.b metal2 M2.b metal3 M3.b metal4 M4.b}
    variable areas {metal1 M1.d metal2 M2.d metal3 M3.d metal4 M4.d}
    variable instances [dict create]
    variable shapes {}
    variable joined [dict create]
}

proc kaktil::route::reset {} {
    variable instances
    variable shapes
    variable joined
    set instances [dict create]
    set shapes {}
    set joined [dict create]
}

# a point of a placed cell's own coordinates in the cell being drawn
proc kaktil::route::to_parent {instance x y} {
    variable instances
    if {![dict exists $instances $instance]} {
        error "route: no placed instance '$instance'"
    }
    dict with instances $instance {
        lassign $box b1 c1 b2 c2
        if {$mirror} {
            return [list [expr {$ox + $b2 - $x}] [expr {$oy + $y - $c1}]]
        }
        return [list [expr {$ox + $x - $b1}] [expr {$oy + $y - $c1}]]
    }
}

proc kaktil::route::rect_to_parent {instance rect} {
    lassign $rect x1 y1 x2 y2
    lassign [to_parent $instance $x1 $y1] p1 q1
    lassign [to_parent $instance $x2 $y2] p2 q2
    return [list [expr {min($p1, $p2)}] [expr {min($q1, $q2)}] [expr {max($p1, $p2)}] [expr {max($q1, $q2)}]]
}

# places a built cell with its abutment box from x y, mirrored left to
# right with mirror 1; returns the box in the cell being drawn
proc kaktil::route::place {instance cell x y mirror dir} {
    variable instances
    if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![file exists [file join $dir $cell.mag]]} {
        error "route: cell = '$cell' is not built in $dir"
    }
    kaktil::flag route mirror $mirror
    if {[dict exists $instances $instance]} {
        error "route: instance '$instance' is placed twice"
    }
    set mag [file join $dir $cell.mag]
    set figures [kaktil::tiler::mag_figures $mag 3]
    set box [dict get $figures box]
    dict set instances $instance [dict create cell $cell box $box mirror $mirror ox $x oy $y]

    # ports and the cell's own Via1, Metal2 and Metal3 in the parent
    set labels {}
    foreach label [kaktil::tiler::port_labels $mag] {
        lassign $label text layer l1 m1 l2 m2
        lappend labels [list $text $layer {*}[rect_to_parent $instance [list $l1 $m1 $l2 $m2]]]
    }
    set owned {}
    foreach layer {metal2 metal3} {
        foreach rect [dict get $figures $layer] {
            lappend owned [list $layer {*}[rect_to_parent $instance $rect]]
        }
    }
    dict set instances $instance labels $labels
    dict set instances $instance owned $owned

    lassign $box b1 c1 b2 c2
    box 0 0 0 0
    if {$mirror} {
        getcell $cell h child 0 0 parent [kaktil::um [expr {$x + $b2}]] [kaktil::um [expr {$y - $c1}]]
    } else {
        getcell $cell child 0 0 parent [kaktil::um [expr {$x - $b1}]] [kaktil::um [expr {$y - $c1}]]
    }
    return [list $x $y [expr {$x + $b2 - $b1}] [expr {$y + $c2 - $c1}]]
}

# a port of a placed cell as {layer x1 y1 x2 y2} in the cell being drawn
proc kaktil::route::port {instance name} {
    variable instances
    if {![dict exists $instances $instance]} {
        error "route: no placed instance '$instance'"
    }
    set found [lsearch -all -inline -index 0 [dict get $instances $instance labels] $name]
    if {![llength $found]} {
        error "route: [dict get $instances $instance cell] has no port '$name'"
    }
    return [lrange [lindex $found 0] 1 end]
}

proc kaktil::route::record {net layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
    kaktil::rect $layer $x1 $y1 $x2 $y2
}

# a straight wire of kaktil.route_width from one point to another, its
# ends covered by half the width
proc kaktil::route::segment {net layer x1 y1 x2 y2} {
    variable wire_layers
    if {$layer ni $wire_layers} {
        error "route: layer = '$layer' is not one of [join $wire_layers {, }]"
    }
    if {$x1 != $x2 && $y1 != $y2} {
        error "route: the $net wire from $x1 $y1 to $x2 $y2 is not straight"
    }
    set half [expr {[kaktil::rule kaktil.route_width] / 2}]
    record $net $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# x of each cut of a line: the first on x and the others stepping by side
# (-1 left, 1 right), or with side 0 centred on x
proc kaktil::route::cut_centres {x count side via} {
    set pitch [expr {[dict get $via cut] + [dict get $via space]}]
    if {$side == 0} {
        set start [expr {$x - ($count - 1) * $pitch / 2}]
        set side 1
    } else {
        set start $x
    }
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$start + $side * $k * $pitch}]
    }
    return [lsort -integer $centres]
}

# a line of count cuts at height y from one metal up to another, with a pad
# on each metal: the endcap enclosure along the line, the least enclosure
# across it, and no less than the metal's least area. The pad on the upper
# metal keeps its least size where a wire on that metal covers it.
proc kaktil::route::cut_line {net x y from to count side {covered 0}} {
    variable metals
    variable across
    variable areas
    set lo [lsearch $metals $from]
    set hi [lsearch $metals $to]
    if {$lo < 0 || $hi < 0 || $hi <= $lo} {
        error "route: no cuts from '$from' up to '$to'"
    }
    kaktil::count route cuts $count 1 $kaktil::via_max
    kaktil::choice route side $side {-1 0 1}
    set span [lrange $metals $lo $hi]
    set cut [dict get $kaktil::vias metal1 cut]
    set centres [cut_centres $x $count $side [dict get $kaktil::vias $from]]
    set first [lindex $centres 0]
    set last [lindex $centres end]

    foreach metal $span {
        set along 0
        set wide 0
        set k [lsearch $metals $metal]
        if {$k > $lo} {
            set below [dict get $kaktil::vias [lindex $metals [expr {$k - 1}]]]
            set along [expr {max($along, [dict get $below above])}]
            set wide [expr {max($wide, [kaktil::rule [lindex [dict get $across [dict get $below magic]] 1]])}]
        }
        if {$k < $hi} {
            set above [dict get $kaktil::vias $metal]
            set along [expr {max($along, [dict get $above below])}]
            set wide [expr {max($wide, [kaktil::rule [lindex [dict get $across [dict get $above magic]] 0]])}]
        }
        set x1 [expr {$first - $cut / 2 - $along}]
        set x2 [expr {$last + $cut / 2 + $along}]
        set half [expr {$cut / 2 + $wide}]
        set least [kaktil::rule [dict get $areas $metal]]
        if {$covered && $metal eq $to} {
            set least 0
        }
        set short [expr {$least - ($x2 - $x1) * 2 * $half}]
        if {$short > 0} {
            set grow [expr {int(ceil($short / (4.0 * $half) / $kaktil::grid)) * $kaktil::grid}]
            set x1 [expr {$x1 - $grow}]
            set x2 [expr {$x2 + $grow}]
        }
        record $net $metal $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach metal [lrange $span 0 end-1] {
        set via [dict get $kaktil::vias $metal]
        set border [dict get $via border]
        set cut [dict get $via cut]
        foreach cx $centres {
            kaktil::rect [dict get $via magic] [expr {$cx - $cut / 2 - $border}] [expr {$y - $cut / 2 - $border}] \
                [expr {$cx + $cut / 2 + $border}] [expr {$y + $cut / 2 + $border}]
        }
    }
    return [list $first $last]
}

# joins a port to the metal above it with a line of cuts centred across the
# port: the first cut on x, which must lie on the port. A Metal1 port holds
# the whole line with its endcaps; a line on a higher port may run on past
# its end on the pads.
proc kaktil::route::tap {net instance name x to count side {covered 0}} {
    variable joined
    variable across
    lassign [port $instance $name] layer x1 y1 x2 y2
    set cut [dict get $kaktil::vias metal1 cut]
    set y [expr {($y1 + $y2) / 2}]
    if {($y1 + $y2) % 2} {
        error "route: port $name of $instance is off the grid across its centre"
    }
    if {$x < $x1 || $x > $x2} {
        error "route: x = $x lies off port $name of $instance ($x1 to $x2)"
    }
    set via [dict get $kaktil::vias $layer]
    set need [expr {$cut + 2 * [kaktil::rule [lindex [dict get $across [dict get $via magic]] 0]]}]
    if {$y2 - $y1 < $need} {
        error "route: port $name of $instance is [expr {$y2 - $y1}] nm high, less than the $need nm of a cut"
    }
    if {$layer eq "metal1"} {
        set centres [cut_centres $x $count $side $via]
        set end [dict get $via below]
        if {[lindex $centres 0] - $cut / 2 - $end < $x1 || [lindex $centres end] + $cut / 2 + $end > $x2} {
            error "route: $count cuts from x = $x do not fit on the Metal1 port $name of $instance"
        }
    }
    dict set joined [list $instance $name] $net
    cut_line $net $x $y $layer $to $count $side $covered
    return $y
}

# distance between two rectangles, 0 where they touch or overlap
proc kaktil::route::distance {a b} {
    lassign $a a1 b1 a2 b2
    lassign $b c1 d1 c2 d2
    set dx [expr {max(0, max($a1, $c1) - min($a2, $c2))}]
    set dy [expr {max(0, max($b1, $d1) - min($b2, $d2))}]
    return [expr {hypot($dx, $dy)}]
}

# the shapes closer than the layer's space to a shape of another net, each
# as a line of text; a placed cell's shape belongs to the net of a port that
# a cut line joined when it meets that port's label
proc kaktil::route::clearance {} {
    variable shapes
    variable spaces
    variable instances
    variable joined
    set found {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer
        set rect [lrange [lindex $shapes $i] 2 end]
        set space [kaktil::rule [dict get $spaces $layer]]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other kind
            if {$other eq $net || $kind ne $layer} {
                continue
            }
            if {[distance $rect [lrange [lindex $shapes $j] 2 end]] < $space} {
                lappend found "$layer of $net at $rect and of $other at [lrange [lindex $shapes $j] 2 end]"
            }
        }
        dict for {instance placed} $instances {
            foreach shape [dict get $placed owned] {
                if {[lindex $shape 0] ne $layer} {
                    continue
                }
                set owned [lrange $shape 1 end]
                if {[distance $rect $owned] >= $space} {
                    continue
                }
                set ours 0
                foreach label [dict get $placed labels] {
                    lassign $label text kind l1 m1 l2 m2
                    if {$kind eq $layer && [distance $owned [list $l1 $m1 $l2 $m2]] == 0 \
                        && [dict exists $joined [list $instance $text]] && [dict get $joined [list $instance $text]] eq $net} {
                        set ours 1
                        break
                    }
                }
                if {!$ours} {
                    lappend found "$layer of $net at $rect and of $instance at $owned"
                }
            }
        }
    }
    return $found
}

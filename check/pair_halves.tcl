source [file join [file dirname [file normalize [info script]]] ext_file.tcl]

namespace eval ::kaktil::pairs {
    variable tolerance 10
    variable gate_types {nmos pmos hvnmos hvpmos}
    variable metals {m1 m2 m3 m4 m5 m6 m7}
    # the port sets of a pair: separate halves, a shared source, a shared
    # source and gate
    variable port_sets {
        {DA GA SA DB GB SB}
        {DA GA DB GB S}
        {DA DB G S}
    }
}

# a length in nm as printed, without a trailing .0
proc ::kaktil::pairs::nm {value} {
    set text [format %.1f $value]
    regsub {\.0$} $text "" text
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::kaktil::pairs::point {x y} {
    return "([nm $x], [nm $y])"
}

# the net of every port of an extraction, as a dict; a port must be a label
# on metal
proc ::kaktil::pairs::port_nets {content} {
    variable metals
    set nets {}
    foreach port [dict get $content ports] {
        set name [dict get $port name]
        if {[dict get $port layer] ni $metals} {
            error "port $name is on [dict get $port layer], not on metal"
        }
        if {[dict exists $nets $name]} {
            error "port $name is drawn twice"
        }
        if {![dict exists $content aliases $name]} {
            error "port $name is on no node"
        }
        dict set nets $name [dict get $content aliases $name]
    }
    return $nets
}

# gate rectangles joined into regions: a list of {type rects}
proc ::kaktil::pairs::gate_regions {shapes} {
    variable gate_types
    set regions {}
    foreach type $gate_types {
        if {![dict exists $shapes $type]} {
            continue
        }
        set rects [dict get $shapes $type]
        set count [llength $rects]
        for {set i 0} {$i < $count} {incr i} {
            set owner($i) $i
        }
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $rects $j] bx1 by1 bx2 by2
                set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
                # joined along an edge, not at a corner point
                if {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0} {
                    set a [root owner $i]
                    set b [root owner $j]
                    set owner($a) $b
                }
            }
        }
        set groups {}
        for {set i 0} {$i < $count} {incr i} {
            dict lappend groups [root owner $i] [lindex $rects $i]
        }
        dict for {key group} $groups {
            lappend regions [list $type $group]
        }
        array unset owner
    }
    return $regions
}

proc ::kaktil::pairs::root {array index} {
    upvar 1 $array owner
    while {$owner($index) != $index} {
        set index $owner($index)
    }
    return $index
}

# The devices of an extraction, as {x y gate drain source} in nm, with the
# position the centre of the gate rectangle that holds the device's corner
# point in the drawn shapes (a dict of type to rectangles in nm). The .ext
# gives a device only by that corner point.
proc ::kaktil::pairs::devices {content shapes} {
    set unit [dict get $content unit]
    if {$unit eq ""} {
        error "the extraction has no scale line"
    }
    set aliases [dict get $content aliases]
    set regions [gate_regions $shapes]
    set used {}
    set devices {}
    foreach device [dict get $content devices] {
        set line [dict get $device line]
        if {[dict get $device class] ne "msubckt" || [llength [dict get $device terminals]] != 3} {
            error "a device that is no MOS transistor: $line"
        }
        set parameters [dict get $device parameters]
        if {![dict exists $parameters l] || ![dict exists $parameters w]
            || ![string is double -strict [dict get $parameters l]]
            || ![string is double -strict [dict get $parameters w]]} {
            error "a device without its l and w: $line"
        }
        set nets {}
        foreach terminal [dict get $device terminals] {
            set node [lindex $terminal 0]
            if {![dict exists $aliases $node]} {
                error "a device on the unknown node $node: $line"
            }
            lappend nets [dict get $aliases $node]
        }

        # the gate region that holds the unit square at the corner point
        set x [expr {[dict get $device x] * $unit}]
        set y [expr {[dict get $device y] * $unit}]
        set inner_x [expr {$x + $unit / 2.0}]
        set inner_y [expr {$y + $unit / 2.0}]
        set found {}
        set index 0
        foreach region $regions {
            foreach rect [lindex $region 1] {
                lassign $rect x1 y1 x2 y2
                if {$inner_x > $x1 && $inner_x < $x2 && $inner_y > $y1 && $inner_y < $y2} {
                    lappend found $index
                    break
                }
            }
            incr index
        }
        if {[llength $found] != 1} {
            error "[llength $found] gate regions under the device at [point $x $y]: $line"
        }
        if {$found in $used} {
            error "two devices on one gate region: $line"
        }
        lappend used $found
        lassign [lindex $regions $found] type rects
        set area 0
        lassign [lindex $rects 0] left bottom right top
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
            set left [expr {min($left, $x1)}]
            set bottom [expr {min($bottom, $y1)}]
            set right [expr {max($right, $x2)}]
            set top [expr {max($top, $y2)}]
        }
        set across [expr {$right - $left}]
        set along [expr {$top - $bottom}]
        if {$area != $across * $along} {
            error "the gate of the device at [point $x $y] is no rectangle: $line"
        }
        set length [expr {[dict get $parameters l] * $unit}]
        set width [expr {[dict get $parameters w] * $unit}]
        set dimensions [lsort -real [list $across $along]]
        if {abs([lindex $dimensions 0] - min($length, $width)) > 1e-6
            || abs([lindex $dimensions 1] - max($length, $width)) > 1e-6} {
            error "the gate at [point $x $y] is [nm $across] by [nm $along] nm, the device says l [nm $length] and w [nm $width] nm: $line"
        }
        lappend devices [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}] {*}$nets]
    }
    return $devices
}

# The half of each port set that a device can belong to: a dict of A and B
# to {gate drain}. ports is a dict of port name to net.
proc ::kaktil::pairs::halves {ports} {
    variable port_sets
    set names [lsort [lsearch -all -inline -not -exact [dict keys $ports] B]]
    set known 0
    foreach set $port_sets {
        if {$names eq [lsort $set]} {
            set known 1
        }
    }
    if {!$known} {
        error "the ports [join $names {, }] are not those of a pair (DA GA SA DB GB SB, with S for a shared source, and G for a shared gate)"
    }
    if {[dict exists $ports G]} {
        set gates [list [dict get $ports G] [dict get $ports G]]
    } else {
        set gates [list [dict get $ports GA] [dict get $ports GB]]
    }
    foreach {a b} {DA DB GA GB SA SB} {
        if {[dict exists $ports $a] && [dict get $ports $a] eq [dict get $ports $b]} {
            error "the ports $a and $b are on one net"
        }
    }
    return [dict create A [list [lindex $gates 0] [dict get $ports DA]] B [list [lindex $gates 1] [dict get $ports DB]]]
}

# Judges where the halves of a pair sit. devices is a list of {x y gate
# drain source} in nm, ports a dict of port name to net, arrangement cc
# (common centroid) or id (interdigitated by pitch nm). Returns the verdict
# or stops with the reason.
proc ::kaktil::pairs::judge {devices ports arrangement pitch} {
    variable tolerance
    if {$arrangement ni {cc id}} {
        error "arrangement '$arrangement' is not cc or id"
    }
    if {![string is double -strict $pitch] || $pitch < 0} {
        error "pitch '$pitch' is not a length in nm"
    }
    set halves [halves $ports]
    set names {}
    dict for {port net} $ports {
        dict lappend names $net $port
    }
    set members [dict create A {} B {}]
    foreach device $devices {
        lassign $device x y gate drain source
        if {$gate eq $drain && $gate eq $source} {
            continue
        }
        set found {}
        dict for {half nets} $halves {
            lassign $nets half_gate half_drain
            if {$gate eq $half_gate && $half_drain in [list $drain $source]} {
                lappend found $half
            }
        }
        if {[llength $found] != 1} {
            set described [lmap net [list $gate $drain $source] {
                expr {[dict exists $names $net] ? [join [dict get $names $net] /] : $net}
            }]
            set where [expr {[llength $found] ? "both halves" : "neither half"}]
            error "the device at [point $x $y] with gate [lindex $described 0] and diffusions [lindex $described 1] and [lindex $described 2] belongs to $where"
        }
        dict lappend members $found [list $x $y]
    }
    set empty {}
    foreach half {A B} {
        if {[llength [dict get $members $half]] == 0} {
            lappend empty $half
        }
    }
    if {[llength $empty]} {
        error "no devices of half [join $empty { or }]"
    }

    foreach half {A B} {
        set points [dict get $members $half]
        set sum_x 0.0
        set sum_y 0.0
        foreach point $points {
            set sum_x [expr {$sum_x + [lindex $point 0]}]
            set sum_y [expr {$sum_y + [lindex $point 1]}]
        }
        set centre($half) [list [expr {$sum_x / [llength $points]}] [expr {$sum_y / [llength $points]}]]
    }
    lassign $centre(A) ax ay
    lassign $centre(B) bx by
    set dx [expr {$bx - $ax}]
    set dy [expr {$by - $ay}]
    set verdict "A at [point $ax $ay], B at [point $bx $by], offset [point $dx $dy] nm"

    # a margin for the rounding of the means
    set limit [expr {$tolerance + 1e-6}]
    if {$arrangement eq "cc"} {
        set ok [expr {abs($dx) <= $limit && abs($dy) <= $limit}]
        set expected "(0, 0)"
    } else {
        set ok [expr {abs(abs($dx) - $pitch) <= $limit && abs($dy) <= $limit}]
        set expected "(+-[nm $pitch], 0)"
    }
    if {!$ok} {
        error "$verdict, centroids apart: expected $expected within $tolerance nm"
    }
    return $verdict
}

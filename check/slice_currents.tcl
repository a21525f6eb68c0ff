namespace eval ::kaktil::slice_currents {}

# the DCCURRENTDENSITY AVERAGE of each of layers in a technology LEF, as a
# dict of layer to figure (mA/um for a metal, mA/um2 for a cut); a missing
# file, layer or figure, or a figure that is no number, stops
proc ::kaktil::slice_currents::lef_figures {lef layers} {
    if {![file readable $lef]} {
        error "cannot read $lef"
    }
    set in [open $lef]
    set text [read $in]
    close $in
    set figures [dict create]
    set layer ""
    foreach line [split $text \n] {
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {[regexp {^LAYER\s+(\S+)$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^END\s+(\S+)$} $line -> name] && $name eq $layer} {
            set layer ""
        } elseif {$layer ne "" && [regexp {^DCCURRENTDENSITY\s+AVERAGE\s+(.*?)\s*;$} $line -> value]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "$lef: $layer has DCCURRENTDENSITY AVERAGE '$value'"
            }
            dict set figures $layer $value
        }
    }
    set found [dict create]
    foreach layer $layers {
        if {![dict exists $figures $layer]} {
            error "$lef: no DCCURRENTDENSITY AVERAGE for $layer"
        }
        dict set found $layer [dict get $figures $layer]
    }
    return $found
}

# the tiler's plan of a slice array: its rows, their drawn layout, the
# places of its Metal1 verticals and the Via1 groups of its tracks
proc ::kaktil::slice_currents::plan {type w l bits reference} {
    set rows [::kaktil::tiler::slice_net_rows $type $w $l $bits $reference]
    set options [dict create verticals [::kaktil::tiler::slice_verticals $bits]]
    set places [lindex [::kaktil::tiler::metal1_verticals plan $options [::kaktil::tiler::vertical_nets $rows] 0] 0]
    return [dict create rows $rows layout [::kaktil::tiler::net_layout $rows] places $places \
        joins [::kaktil::tiler::track_joins $rows $places]]
}

# The current of every wire of a plan at unit uA a finger, as a list of
# {what layer size current}: size is a width in nm for Metal1 and Metal2
# and a count of cuts for Via1. A column carries the fingers that share it
# and a row's first track above of a net its fingers' units; the other
# tracks carry none. Every track that carries current must join one
# vertical, the same for all of its net, and the tracks and verticals that
# carry none must hang from it by one Via1 group each, else the split of
# the current is not known and the plan stops.
proc ::kaktil::slice_currents::wires {plan unit} {
    set rows [dict get $plan rows]
    set figures [dict get [dict get $plan layout] rows]
    set joins [dict get $plan joins]
    set places [dict get $plan places]
    set wires {}

    foreach column [dict get [dict get $plan layout] columns] {
        lassign $column r x net count
        set current [expr {$count * $unit}]
        set cut [dict get [lindex $figures $r] finger cut]
        lappend wires [list "row $r column $net at $x" Via1 $count $current] \
            [list "row $r stub $net at $x" Metal1 $cut $current]
    }

    set main [dict create]
    set sums [dict create]
    set idle {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        if {[dict exists $row tap]} {
            continue
        }
        set units [dict create]
        foreach finger [dict get $row fingers] {
            lassign $finger gate source drain
            if {$gate ne "S"} {
                dict incr units $source
                dict incr units $drain
            }
        }
        foreach side {above below} {
            set index -1
            foreach net [dict get $row $side] heights [dict get [lindex $figures $r] $side] {
                incr index
                if {$net eq ""} {
                    continue
                }
                set key [list $r $side $index]
                set current 0.0
                if {$side eq "above" && $index == [lsearch -exact [dict get $row above] $net] && [dict exists $units $net]} {
                    set current [expr {[dict get $units $net] * $unit}]
                }
                lassign $heights y0 y1
                lappend wires [list "row $r track $side $index $net" Metal2 [expr {$y1 - $y0}] $current]
                set groups [expr {[dict exists $joins $key] ? [dict get $joins $key] : {}}]
                if {![dict exists $places $net]} {
                    continue
                }
                if {$current > 0} {
                    if {[llength $groups] != 1} {
                        error "row $r: the track of $net joins [llength $groups] verticals, so its current splits"
                    }
                    lassign [lindex $groups 0] cx width cuts
                    if {[dict exists $main $net] && [dict get $main $net] ne [list $cx $width]} {
                        error "row $r: the track of $net joins the vertical at $cx, others that at [lindex [dict get $main $net] 0]"
                    }
                    dict set main $net [list $cx $width]
                    dict set sums $net [expr {([dict exists $sums $net] ? [dict get $sums $net] : 0.0) + $current}]
                    lappend wires [list "row $r group $net at $cx" Via1 $cuts $current]
                } else {
                    lappend idle [list $net $key $groups]
                    foreach group $groups {
                        lassign $group cx width cuts
                        lappend wires [list "row $r group $side $index $net at $cx" Via1 $cuts 0.0]
                    }
                }
            }
        }
    }

    # the tracks and verticals that carry no current, in groups joined
    # through each other, each group joined to its net's main vertical once
    foreach net [dict keys $places] {
        if {![dict exists $main $net]} {
            continue
        }
        set parent [dict create]
        set links [dict create]
        foreach entry $idle {
            lassign $entry name key groups
            if {$name ne $net} {
                continue
            }
            set seen [list [list track $key]]
            foreach group $groups {
                lassign $group cx width
                if {[list $cx $width] eq [dict get $main $net]} {
                    dict lappend links $key 1
                } else {
                    lappend seen [list vertical $cx]
                }
            }
            foreach node $seen {
                if {![dict exists $parent $node]} {
                    dict set parent $node $node
                }
            }
            foreach node [lrange $seen 1 end] {
                set a [root $parent [lindex $seen 0]]
                set b [root $parent $node]
                dict set parent $a $b
            }
        }
        set counts [dict create]
        dict for {key list} $links {
            dict incr counts [root $parent [list track $key]] [llength $list]
        }
        dict for {top count} $counts {
            if {$count > 1} {
                error "$net: tracks and verticals that carry no current join its main vertical $count times, so they carry part of it"
            }
        }
    }

    dict for {net place} $places {
        foreach entry $place {
            lassign $entry cx width
            set current 0.0
            if {[dict exists $main $net] && [dict get $main $net] eq [list $cx $width]} {
                set current [dict get $sums $net]
            }
            lappend wires [list "vertical $net at $cx" Metal1 $width $current]
        }
    }
    return $wires
}

proc ::kaktil::slice_currents::root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# the wires whose current exceeds what the kit's figures let them carry
# (figures as lef_figures returns them, cut the side of a square Via1 cut
# in nm), as {what current capacity} in uA; a figure missing for a layer
# stops
proc ::kaktil::slice_currents::excess {wires figures cut} {
    set found {}
    foreach wire $wires {
        lassign $wire what layer size current
        if {![dict exists $figures $layer]} {
            error "no current figure for $layer ($what)"
        }
        set figure [dict get $figures $layer]
        if {[string match Via* $layer]} {
            set capacity [expr {$figure * 1000 * $size * ($cut / 1000.0) ** 2}]
        } else {
            set capacity [expr {$figure * $size}]
        }
        if {$current > $capacity} {
            lappend found [list $what $current $capacity]
        }
    }
    return $found
}

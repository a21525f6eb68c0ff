# A matched pair of transistors, halves A and B, drawn as rows of named
# nets (layout/tiler/net_rows.tcl). The tracks of the two halves take turns
# in order from row to row, the stubs of both halves to one terminal reach
# the farther of its two tracks, and the verticals of half A stand at the
# left end and those of half B at the right.

namespace eval kaktil::tiler {
    variable pair_fingers_most 16
    variable pair_multiplier_most 2
    variable pair_shares {none sn source ss gate sg}
}

proc kaktil::tiler::pair_name {type w l fingers multiplier arrangement share} {
    variable pair_shares
    set kind [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    return "kaktil_pair_${kind}_w[kaktil::size_tag $w]_l[kaktil::size_tag $l]_f${fingers}_m${multiplier}_${arrangement}_[dict get $pair_shares $share]"
}

proc kaktil::tiler::pair_check {type w l fingers multiplier arrangement share} {
    variable pair_fingers_most
    variable pair_multiplier_most
    variable pair_shares
    set cell pair
    kaktil::choice $cell type $type {sg13_lv_nmos sg13_lv_pmos}
    kaktil::length $cell W $w [kaktil::rule_um Act.a] 10
    kaktil::length $cell L $l [kaktil::rule_um Gat.a] 10
    kaktil::count $cell fingers $fingers 1 $pair_fingers_most
    kaktil::count $cell multiplier $multiplier 1 $pair_multiplier_most
    kaktil::choice $cell arrangement $arrangement {id cc}
    kaktil::choice $cell share $share [dict keys $pair_shares]
}

# the halves along each row: ABAB for an interdigitated pair, ABBA for a
# common-centroid pair with an even count, and AB over BA in two rows for
# an odd count, where each row holds the count of both halves
proc kaktil::tiler::pair_rows {fingers multiplier arrangement} {
    set rows {}
    for {set m 0} {$m < $multiplier} {incr m} {
        if {$arrangement eq "id"} {
            lappend rows [concat {*}[lrepeat $fingers {A B}]]
        } elseif {$fingers % 2 == 0} {
            lappend rows [concat {*}[lrepeat [expr {$fingers / 2}] {A B B A}]]
        } else {
            lappend rows [concat {*}[lrepeat $fingers {A B}]] [concat {*}[lrepeat $fingers {B A}]]
        }
    }
    return $rows
}

# the nets of a half: source, drain and gate
proc kaktil::tiler::pair_nets {half share} {
    return [list [expr {$share eq "none" ? "S$half" : "S"}] D$half [expr {$share eq "gate" ? "G" : "G$half"}]]
}

# the ports of a pair, a shared net once
proc kaktil::tiler::pair_ports {share} {
    return [lsort -unique -command {apply {{a b} {
        set order {DA GA SA DB GB SB G S}
        expr {[lsearch $order $a] - [lsearch $order $b]}
    }}} [concat [pair_nets A $share] [pair_nets B $share]]]
}

# the tracks of a row: drain and source nets above, gate nets below, the
# halves in turn first from row to row
proc kaktil::tiler::pair_tracks {share index} {
    set above [expr {$share eq "none" ? {DA DB SA SB} : {DA DB S}}]
    set below [expr {$share eq "gate" ? {G} : {GA GB}}]
    if {$index % 2} {
        set above [lmap net $above {string map {A B B A} $net}]
        set below [lmap net $below {string map {A B B A} $net}]
    }
    return [list $above $below]
}

# the fingers of one half
proc kaktil::tiler::pair_half_fingers {fingers multiplier arrangement} {
    return [expr {$fingers * $multiplier * ($arrangement eq "cc" && $fingers % 2 ? 2 : 1)}]
}

# the Via1 cuts a finger that carry current uA a half through the drain
# and source joins of a pair, from the rule table
proc kaktil::tiler::pair_cuts {fingers multiplier arrangement current} {
    return [kaktil::via1_cuts [expr {double($current) / [pair_half_fingers $fingers $multiplier $arrangement]}]]
}

# the rows of a pair for layout/tiler/net_rows.tcl, cuts Via1 cuts a
# finger on every drain and source column
proc kaktil::tiler::pair_net_rows {w l fingers multiplier arrangement share {cuts 1}} {
    set rows {}
    set r 0
    foreach row [pair_rows $fingers $multiplier $arrangement] {
        lassign [pair_tracks $share $r] above below
        set nets [lmap half $row {
            lassign [pair_nets $half $share] source drain gate
            list $gate $source $drain
        }]
        # the two halves' tracks of one terminal take stubs to the farther
        set reach [dict create]
        foreach tracks [list $above $below] {
            foreach net $tracks {
                set index [lsearch $tracks $net]
                foreach other $tracks {
                    if {[string index $other 0] eq [string index $net 0]} {
                        set index [expr {max($index, [lsearch $tracks $other])}]
                    }
                }
                dict set reach $net $index
            }
        }
        set row [dict create w $w l $l fingers $nets above $above below $below reach $reach]
        if {$cuts > 1} {
            dict set row cuts [dict create {*}[concat {*}[lmap net $above {list $net $cuts}]]]
        }
        lappend rows $row
        incr r
    }
    return $rows
}

# options may hold current, the rule table's name of the DC current of a
# half in uA, which sets the Via1 cuts of the drain and source joins
proc kaktil::tiler::pair {type w l fingers multiplier arrangement share dir {options {}}} {
    pair_check $type $w $l $fingers $multiplier $arrangement $share
    set name [pair_name $type $w $l $fingers $multiplier $arrangement $share]
    set cuts 1
    if {[dict exists $options current]} {
        set cuts [pair_cuts $fingers $multiplier $arrangement [kaktil::current [dict get $options current]]]
    }
    set rows [pair_net_rows $w $l $fingers $multiplier $arrangement $share $cuts]
    set ports [pair_ports $share]
    net_cell $name $type $rows $dir $ports [lsearch -all -inline -glob $ports *B]
    return $name
}

# The binary-weighted slices of one current source for both halves of a
# differential stage, as single fingers in rows of named nets
# (layout/tiler/net_rows.tcl). Bit k has 2^k fingers with their drains on
# DP and 2^k on DN, all on the gate line Gk and the source S. Each half of
# each bit fills point-symmetric pairs of slots about the array's centre,
# so its centroid lies on it; P0 and N0 take the two slots beside the
# centre as one such pair, and the diode-connected reference fingers (gate
# and drain on R) sit beside them in the centre row. The array uses Metal1
# and Metal2 only, so that it can lie under a capacitor array.

namespace eval kaktil::tiler {
    variable slice_bits_most 7
    variable slice_reference_most 16
}

proc kaktil::tiler::slice_name {type w l bits reference} {
    set kind [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    return "kaktil_slices_${kind}_w[kaktil::size_tag $w]_l[kaktil::size_tag $l]_b${bits}_r$reference"
}

proc kaktil::tiler::slice_ports {bits reference} {
    set ports {S DP DN}
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports G$k
    }
    if {$reference > 0} {
        lappend ports R
    }
    return $ports
}

proc kaktil::tiler::slice_check {type w l bits reference} {
    variable slice_bits_most
    variable slice_reference_most
    set cell slice_array
    kaktil::choice $cell type $type {sg13_lv_nmos sg13_lv_pmos}
    kaktil::length $cell W $w [kaktil::rule_um Act.a] 10
    kaktil::length $cell L $l [kaktil::rule_um Gat.a] 10
    kaktil::count $cell bits $bits 1 $slice_bits_most
    if {![string is integer -strict $reference] || $reference < 0 || $reference > $slice_reference_most || $reference % 2} {
        error "$cell: reference = '$reference' is not an even count from 0 to $slice_reference_most"
    }
}

# the nets {gate source drain} of a slot: Pk, Nk, R or "" for a dummy
proc kaktil::tiler::slice_finger {slot} {
    switch -regexp -matchvar match -- $slot {
        {^P(\d+)$} {
            return [list G[lindex $match 1] S DP]
        }
        {^N(\d+)$} {
            return [list G[lindex $match 1] S DN]
        }
        {^R$} {
            return {R S R}
        }
        {^$} {
            return {S S S}
        }
    }
    error "unknown slice slot '$slot'"
}

# the tracks of a row of slots: above DP, S, DN and S, then R and S where
# the row holds the reference; below the gates of its bits and R, largest
# bit first, with S between any two and S for the gates of dummies
proc kaktil::tiler::slice_tracks {slots} {
    set gates {}
    set dummy 0
    foreach slot $slots {
        if {$slot eq ""} {
            set dummy 1
        } else {
            lappend gates [lindex [slice_finger $slot] 0]
        }
    }
    set gates [lsort -unique -command {apply {{a b} {
        set rank [lmap net [list $a $b] {expr {$net eq "R" ? 100 : [string range $net 1 end]}}]
        expr {[lindex $rank 1] - [lindex $rank 0]}
    }}} $gates]
    set below {}
    foreach gate $gates {
        if {[llength $below]} {
            lappend below S
        }
        lappend below $gate
    }
    if {$dummy && "S" ni $below} {
        lappend below S
    }
    set above {DP S DN S}
    if {"R" in $slots} {
        lappend above R S
    }
    return [list $above $below]
}

# the count of rows and columns: an odd count of rows, so that the centre
# lies in the middle row between its two middle slots, an even count of
# columns that holds the reference and bit 0 in the middle row, no row
# pair that could be left out, and the sides nearest in length for a
# finger pitch and a row height in nm
proc kaktil::tiler::slice_shape {total reference pitch height} {
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows 2} {
        set columns [expr {(($total + $rows - 1) / $rows + 1) / 2 * 2}]
        set columns [expr {max($columns, $reference + 2)}]
        if {$rows > 1 && ($rows - 2) * $columns >= $total} {
            continue
        }
        set skew [expr {abs(log(double($columns * $pitch) / ($rows * $height)))}]
        if {$best eq "" || $skew < [lindex $best 0] - 1e-9} {
            set best [list $skew $rows $columns]
        }
    }
    return [lrange $best 1 2]
}

# the grid of slots, rows of columns: P0 and N0 beside the centre, the
# reference beside them, the slots left over at the start of the outer
# rows, and the other slots filled in point-symmetric pairs row by row
# from the outer rows inwards, the largest bit first and its halves
# taking turns, so that each row holds few bits
proc kaktil::tiler::slice_grid {bits reference rows columns} {
    set grid [lrepeat $rows [lrepeat $columns ""]]
    set middle [expr {($rows - 1) / 2}]
    set left [expr {$columns / 2 - 1}]
    set right [expr {$columns / 2}]
    lset grid $middle $left P0
    lset grid $middle $right N0
    for {set i 1} {$i <= $reference / 2} {incr i} {
        lset grid $middle [expr {$left - $i}] R
        lset grid $middle [expr {$right + $i}] R
    }

    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$columns - 1 - $c}]
            if {$r * $columns + $c < $mr * $columns + $mc && [lindex $grid $r $c] eq ""} {
                lappend pairs [list $r $c $mr $mc]
            }
        }
    }
    set need 0
    for {set k 1} {$k < $bits} {incr k} {
        incr need [expr {1 << $k}]
    }
    if {$need > [llength $pairs]} {
        error "slice_array: $rows rows of $columns columns hold [llength $pairs] pairs of slots for $need"
    }
    set pairs [lrange $pairs [expr {[llength $pairs] - $need}] end]
    for {set k [expr {$bits - 1}]} {$k >= 1} {incr k -1} {
        for {set i 0} {$i < (1 << $k)} {incr i} {
            lassign [lindex $pairs 0] r c mr mc
            set pairs [lrange $pairs 1 end]
            set half [expr {$i % 2 ? "N" : "P"}]
            lset grid $r $c $half$k
            lset grid $mr $mc $half$k
        }
    }
    return $grid
}

# the rows for layout/tiler/net_rows.tcl: each row of slots in islands of
# two fingers on a shared source, with places for more tracks above a row
# where the rows' distances would differ from those of their mirror images,
# so that the rows stay point-symmetric about the centre, and tap bands
# between rows placed symmetrically at most 30 um apart
proc kaktil::tiler::slice_net_rows {type w l bits reference} {
    set total [expr {2 * ((1 << $bits) - 1) + $reference}]
    set trial [dict create w $w l $l fingers [lrepeat 2 {G0 S DP}] above {DP S DN S} below {G1 S G2}]
    set figure [lindex [dict get [net_layout [list $trial]] rows] 0]
    set height [expr {[dict get $figure top] - [dict get $figure low]}]
    lassign [slice_shape $total $reference [dict get $figure pitch] $height] count columns
    set grid [slice_grid $bits $reference $count $columns]

    set rows {}
    foreach slots $grid {
        lassign [slice_tracks $slots] above below
        lappend rows [dict create w $w l $l fingers [lmap slot $slots {slice_finger $slot}] \
            islands [mirror_islands $columns] above $above below $below]
    }
    # the places between rows r and r + 1, matched to those between the
    # mirror images of the two
    set between {}
    for {set r 0} {$r + 1 < $count} {incr r} {
        lappend between [expr {[llength [dict get [lindex $rows $r] above]] + [llength [dict get [lindex $rows $r+1] below]]}]
    }
    for {set r 0} {$r + 1 < $count} {incr r} {
        set row [lindex $rows $r]
        set more [expr {max(0, [lindex $between end-$r] - [lindex $between $r])}]
        dict set row above_places [expr {[llength [dict get $row above]] + $more}]
        lset rows $r $row
    }

    set height 0
    foreach figure [dict get [net_layout $rows] rows] {
        set height [expr {max($height, [dict get $figure top] - [dict get $figure low])}]
    }
    set gaps [mirror_bands $count [expr {max(1, int(30000 / $height))}]]
    set kind [expr {$type eq "sg13_lv_nmos" ? "substrate" : "nwell"}]
    set banded {}
    set index 0
    foreach row $rows {
        if {$index in $gaps} {
            lappend banded [dict create tap $kind]
        }
        lappend banded $row
        incr index
    }
    return $banded
}

# the Metal1 verticals at the right end, from the rows outwards: every
# signal between two S verticals, the drains and the reference at the width
# that holds their cuts at the top code, and S last at the width that holds
# a row's cuts and carries the source current
proc kaktil::tiler::slice_verticals {bits} {
    set narrow [expr {[kaktil::rule V1.a] + 2 * [kaktil::rule V1.c1]}]
    set drain [kaktil::rule kaktil.slice_drain_vertical]
    set verticals [list [list DP $drain] [list S $narrow] [list DN $drain] [list S $narrow] [list R $drain] [list S $narrow]]
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        lappend verticals [list G$k $narrow] [list S $narrow]
    }
    lset verticals end 1 [kaktil::rule kaktil.slice_source_vertical]
    return $verticals
}

# the units of each row on S and on each drain and the reference, as a
# list of dicts; a dummy carries none
proc kaktil::tiler::slice_row_units {rows} {
    set counts {}
    foreach row $rows {
        if {[dict exists $row tap]} {
            continue
        }
        set units [dict create S 0]
        foreach finger [dict get $row fingers] {
            lassign $finger gate source drain
            if {$gate ne "S"} {
                dict incr units $source
                dict incr units $drain
            }
        }
        lappend counts $units
    }
    return $counts
}

# rows whose currents the rule table's widths and cuts do not carry stop
proc kaktil::tiler::slice_row_check {name rows} {
    set r 0
    foreach units [slice_row_units $rows] {
        dict for {net count} $units {
            set most [kaktil::rule [expr {$net eq "S" ? "kaktil.slice_row_units" : "kaktil.slice_drain_units"}]]
            if {$count > $most} {
                error "$name: row $r holds $count units on $net, more than the $most that its cuts carry"
            }
        }
        incr r
    }
}

proc kaktil::tiler::slice_array {type w l bits reference dir} {
    slice_check $type $w $l $bits $reference
    set name [slice_name $type $w $l $bits $reference]
    set rows [slice_net_rows $type $w $l $bits $reference]
    slice_row_check $name $rows
    net_cell $name $type $rows $dir [slice_ports $bits $reference] {} [dict create verticals [slice_verticals $bits]]
    return $name
}

# A cascoded current mirror with a reference group and binary-weighted
# output groups. Every unit is one or more mirror fingers from the gate line
# G to the source rail S, and as many cascode fingers from the unit's inner
# node to its group's output. The mirror fingers sit in a grid of rows in
# which every group is point-symmetric about the grid's centre, so each
# group's centroid lies on it; a group with an odd count of fingers takes
# the centre, and slots left over are dummies. The cascodes follow in rows
# of their own, in the order of the mirror fingers.

namespace eval kaktil::tiler {
    variable mirror_bits_most 7
    variable mirror_multiplier_most 16
    variable mirror_fingers_most 4
}

proc kaktil::tiler::mirror_name {type w l cw cl fingers multiplier bits} {
    set kind [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    return "kaktil_mirror_${kind}_w[kaktil::size_tag $w]_l[kaktil::size_tag $l]_cw[kaktil::size_tag $cw]_cl[kaktil::size_tag $cl]_f${fingers}_m${multiplier}_b$bits"
}

# the groups as {name units drain gate}: the reference R with its cascode
# gate CR, and bit k with 2^k units, output Dk and cascode gate Ck
proc kaktil::tiler::mirror_groups {multiplier bits} {
    set groups [list [list R $multiplier R CR]]
    for {set k 0} {$k < $bits} {incr k} {
        lappend groups [list B$k [expr {1 << $k}] D$k C$k]
    }
    return $groups
}

proc kaktil::tiler::mirror_ports {bits} {
    set ports {S G R CR}
    for {set k 0} {$k < $bits} {incr k} {
        lappend ports D$k C$k
    }
    return $ports
}

proc kaktil::tiler::mirror_check {type w l cw cl fingers multiplier bits} {
    variable mirror_bits_most
    variable mirror_multiplier_most
    variable mirror_fingers_most
    set cell mirror
    kaktil::choice $cell type $type {sg13_lv_nmos sg13_lv_pmos}
    kaktil::length $cell W $w [kaktil::rule_um Act.a] 10
    kaktil::length $cell L $l [kaktil::rule_um Gat.a] 10
    kaktil::length $cell CW $cw [kaktil::rule_um Act.a] 10
    kaktil::length $cell CL $cl [kaktil::rule_um Gat.a] 10
    kaktil::count $cell fingers $fingers 1 $mirror_fingers_most
    kaktil::count $cell multiplier $multiplier 1 $mirror_multiplier_most
    kaktil::count $cell bits $bits 1 $mirror_bits_most
    set odd 0
    foreach group [mirror_groups $multiplier $bits] {
        incr odd [expr {([lindex $group 1] * $fingers) % 2}]
    }
    if {$odd > 1} {
        error "$cell: fingers = $fingers gives the reference of $multiplier unit and the least bit an odd count each, and only one can take the centre; the count of fingers must be even"
    }
}

# the grid of mirror slots, rows of columns, each slot a group name or ""
# for a dummy: the least near-square grid with odd sides where a group takes
# the centre; slots are filled in point-symmetric pairs row by row from the
# outer rows inwards, the largest group first, so that each row holds few
# groups and so few tracks
proc kaktil::tiler::mirror_grid {fingers multiplier bits} {
    set groups [mirror_groups $multiplier $bits]
    set total 0
    set centre ""
    foreach group $groups {
        lassign $group name units
        set count [expr {$units * $fingers}]
        incr total $count
        if {$count % 2} {
            set centre $name
        }
    }
    set columns [expr {int(ceil(sqrt($total)))}]
    set rows [expr {int(ceil(double($total) / $columns))}]
    if {$centre ne ""} {
        set columns [expr {$columns | 1}]
        set rows [expr {int(ceil(double($total) / $columns)) | 1}]
    }

    # slot pairs, each slot with its mirror image, from the outer rows in
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$columns - 1 - $c}]
            if {$r * $columns + $c < $mr * $columns + $mc} {
                lappend slots [list $r $c $mr $mc]
            }
        }
    }

    set grid [lrepeat $rows [lrepeat $columns ""]]
    if {$centre ne ""} {
        lset grid [expr {($rows - 1) / 2}] [expr {($columns - 1) / 2}] $centre
    }
    set order [lsort -integer -decreasing -index 1 [lmap group $groups {lrange $group 0 1}]]
    foreach entry $order {
        lassign $entry name units
        for {set i 0} {$i < $units * $fingers / 2} {incr i} {
            lassign [lindex $slots 0] r c mr mc
            set slots [lrange $slots 1 end]
            lset grid $r $c $name
            lset grid $mr $mc $name
        }
    }
    return $grid
}

# the islands of a row of mirror slots: pairs of fingers on a shared
# source, paired from both ends towards the middle, with a lone finger in
# the middle of an odd row, so that every row is symmetric about its centre
proc kaktil::tiler::mirror_islands {count} {
    set half [lrepeat [expr {$count / 4}] 2]
    set middle [expr {$count - 4 * ($count / 4)}]
    set centre [expr {$middle == 0 ? {} : ($middle == 1 ? {1} : ($middle == 2 ? {2} : {1 1 1}))}]
    return [concat $half $centre $half]
}

# the gaps between pairs of rows that take a tap band: every group-th gap
# from both ends, mirrored, and the middle gaps where the middle run of
# pairs would be longer than group
proc kaktil::tiler::mirror_bands {pairs group} {
    set gaps {}
    for {set g $group} {2 * $g < $pairs} {incr g $group} {
        lappend gaps $g [expr {$pairs - $g}]
    }
    set inner [expr {[llength $gaps] ? [lindex [lsort -integer $gaps] [expr {[llength $gaps] / 2 - 1}]] : 0}]
    if {$pairs - 2 * $inner > $group} {
        if {$pairs % 2 == 0} {
            lappend gaps [expr {$pairs / 2}]
        } else {
            lappend gaps [expr {($pairs - 1) / 2}] [expr {($pairs + 1) / 2}]
        }
    }
    return [lsort -integer -unique $gaps]
}

# the rows for layout/tiler/net_rows.tcl: each row of mirror slots, a
# dummy on S, then its cascodes in the same order, every row of a kind
# with places for as many tracks as the fullest, and tap bands between
# pairs of rows at most 30 um apart, placed symmetrically, so that the
# grid stays point-symmetric and no device lies beyond the latch-up reach
# of a tie (20 um)
proc kaktil::tiler::mirror_net_rows {type w l cw cl fingers multiplier bits} {
    set outputs [dict create]
    foreach group [mirror_groups $multiplier $bits] {
        lassign $group name units drain gate
        dict set outputs $name [list $drain $gate]
    }
    set pairs {}
    set grid [mirror_grid $fingers $multiplier $bits]
    foreach slots $grid {
        set mirrors {}
        set cascodes {}
        set inner {}
        set drains {}
        set gates {}
        foreach slot $slots {
            if {$slot eq ""} {
                lappend mirrors {S S S}
                continue
            }
            lassign [dict get $outputs $slot] drain gate
            lappend mirrors [list G S X$slot]
            lappend cascodes [list $gate X$slot $drain]
            lappend inner X$slot
            lappend drains $drain
            lappend gates $gate
        }
        set inner [lsort -unique -dictionary $inner]
        lappend pairs [list [dict create w $w l $l fingers $mirrors islands [mirror_islands [llength $slots]] \
                above [concat S $inner] below {G S}] \
            [dict create w $cw l $cl fingers $cascodes \
                above [concat $inner [lsort -unique -dictionary $drains]] below [lsort -unique -dictionary $gates]]]
    }

    # one count of track places for each kind of row
    set places [dict create]
    foreach pair $pairs {
        foreach row $pair kind {mirror cascode} {
            foreach side {above below} {
                dict set places $kind $side [expr {max([dict exists $places $kind $side] ? [dict get $places $kind $side] : 0, [llength [dict get $row $side]])}]
            }
        }
    }
    set pairs [lmap pair $pairs {
        lmap row $pair kind {mirror cascode} {
            dict set row above_places [dict get $places $kind above]
            dict set row below_places [dict get $places $kind below]
        }
    }]

    set figures [dict get [net_layout [lindex $pairs 0]] rows]
    set height [expr {[dict get [lindex $figures end] top] - [dict get [lindex $figures 0] low]}]
    set group [expr {max(1, int(30000 / $height))}]
    set gaps [mirror_bands [llength $pairs] $group]
    set kind [expr {$type eq "sg13_lv_nmos" ? "substrate" : "nwell"}]
    set rows {}
    set index 0
    foreach pair $pairs {
        if {$index in $gaps} {
            lappend rows [dict create tap $kind]
        }
        lappend rows {*}$pair
        incr index
    }
    return $rows
}

proc kaktil::tiler::mirror {type w l cw cl fingers multiplier bits dir} {
    mirror_check $type $w $l $cw $cl $fingers $multiplier $bits
    set name [mirror_name $type $w $l $cw $cl $fingers $multiplier $bits]
    set rows [mirror_net_rows $type $w $l $cw $cl $fingers $multiplier $bits]
    set ports [mirror_ports $bits]
    net_cell $name $type $rows $dir $ports [lsearch -all -inline -regexp $ports {^[DC]\d}]
    return $name
}

# A matched pair of transistors, halves A and B, in rows of tap-0 fingers,
# all with their gates contacted below the diffusion. A contact column is
# shared by two neighbouring fingers where it carries one net for both;
# elsewhere the diffusion breaks by one column's diffusion and Act.b. Only
# the ends of each row carry a dummy, tied to the column beside it. Drains
# and sources reach Metal2 tracks above the row and gates Metal2 tracks
# below it, one track a net, through a Via1 on each column or gate; a
# column that serves two fingers gets two cuts, so each half has one cut a
# finger on every terminal. The order of the tracks of the two halves
# alternates from row to row, and rows are joined by Metal3 verticals.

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

# each finger of a row as {half left right shared}: the nets of its left
# and right columns and whether its left column is the previous finger's.
# A finger takes the previous right net where it can; after a break it
# turns so that its right net can go on to the next finger.
proc kaktil::tiler::pair_plan {row share} {
    set plan {}
    set previous ""
    set count [llength $row]
    for {set k 0} {$k < $count} {incr k} {
        set half [lindex $row $k]
        lassign [pair_nets $half $share] source drain
        if {$previous in [list $source $drain]} {
            set left $previous
            set shared 1
        } else {
            set shared 0
            set left $source
            if {$k + 1 < $count} {
                set next [lrange [pair_nets [lindex $row [expr {$k + 1}]] $share] 0 1]
                if {$source in $next && $drain ni $next} {
                    set left $drain
                }
            }
        }
        set right [expr {$left eq $source ? $drain : $source}]
        lappend plan [list $half $left $right $shared]
        set previous $right
    }
    return $plan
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

# the drawn plan of a pair in nanometres, rows from y = 0 up: fingers as
# {row x mirrored left_dummy right_dummy half left right}, with x the left
# edge of the finger's box; columns as {row x net fingers}; gates as
# {row x net}; and the figures of the tracks
proc kaktil::tiler::pair_layout {w l fingers multiplier arrangement share} {
    set wn [expr {round($w * 1000)}]
    set ln [expr {round($l * 1000)}]
    set finger [kaktil::mos_geometry $wn $ln 0 0]
    set pitch [dict get $finger pitch]
    set break [expr {[dict get $finger cut] + 2 * [dict get $finger enclosure] + [kaktil::rule Act.b]}]
    set track [expr {[kaktil::rule V1.a] + 2 * [kaktil::rule V1.c1]}]
    set space [kaktil::rule M2.b]

    set above_count [llength [lindex [pair_tracks $share 0] 0]]
    set below_count [llength [lindex [pair_tracks $share 0] 1]]
    set above {}
    for {set t 0} {$t < $above_count} {incr t} {
        set y0 [expr {[dict get $finger strap0] + $t * ($track + $space)}]
        lappend above [list $y0 [expr {$y0 + $track}]]
    }
    set below {}
    for {set t 0} {$t < $below_count} {incr t} {
        set y1 [expr {[dict get $finger gate_bar1] - $t * ($track + $space)}]
        lappend below [list [expr {$y1 - $track}] $y1]
    }
    set row_pitch [expr {[lindex $above end 1] - [lindex $below end 0] + $space}]

    set placed {}
    set columns {}
    set gates {}
    set width 0
    set r 0
    foreach row [pair_rows $fingers $multiplier $arrangement] {
        set plan [pair_plan $row $share]
        set count [llength $plan]
        set x 0
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $plan $k] half left right shared
            set first [expr {$k == 0}]
            set last [expr {$k == $count - 1}]
            if {$k > 0 && !$shared} {
                incr x $break
            }
            set span [expr {$pitch * (1 + $first + $last)}]
            lappend placed [list $r $x [string match D* $left] $first $last $half $left $right]
            set column [expr {$x + $first * $pitch}]
            if {$shared} {
                lset columns end 3 [expr {[lindex $columns end 3] + 1}]
            } else {
                lappend columns [list $r $column $left 1]
            }
            lappend columns [list $r [expr {$column + $pitch}] $right 1]
            lappend gates [list $r [expr {$column + $pitch / 2}] [lindex [pair_nets $half $share] 2]]
            incr x $span
        }
        set width [expr {max($width, $x)}]
        incr r
    }
    return [dict create pitch $pitch row_pitch $row_pitch rows $r width $width \
        fingers $placed columns $columns gates $gates above $above below $below track $track]
}

# a pad of n Via1 cuts side by side on Metal1, centred at x, over y0..y1
proc kaktil::tiler::via1_pad {x y0 y1 n} {
    set cut [kaktil::rule V1.a]
    set gap [kaktil::rule V1.b]
    set border [dict get $kaktil::vias metal1 border]
    set span [expr {$n * $cut + ($n - 1) * $gap}]
    set x0 [expr {$x - $span / 2}]
    kaktil::rect metal1 [expr {$x0 - [kaktil::rule V1.c]}] $y0 [expr {$x0 + $span + [kaktil::rule V1.c]}] $y1
    set cy [expr {($y0 + $y1) / 2}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x0 + $i * ($cut + $gap)}]
        kaktil::rect via1 [expr {$cx - $border}] [expr {$cy - $cut / 2 - $border}] [expr {$cx + $cut + $border}] [expr {$cy + $cut / 2 + $border}]
    }
    return [expr {$span / 2 + [kaktil::rule V1.c]}]
}

proc kaktil::tiler::pair {type w l fingers multiplier arrangement share dir} {
    pair_check $type $w $l $fingers $multiplier $arrangement $share
    set name [pair_name $type $w $l $fingers $multiplier $arrangement $share]
    set layout [pair_layout $w $l $fingers $multiplier $arrangement $share]
    dict with layout {}
    set finger [kaktil::mos_geometry [expr {round($w * 1000)}] [expr {round($l * 1000)}] 0 0]

    # the fingers that the folder lacks, each checked against the plan's box
    set boxes [dict create]
    foreach entry $fingers {
        lassign $entry r x mirrored first last
        lassign [expr {$mirrored ? [list $last $first] : [list $first $last]}] own_left own_right
        set cell [kaktil::mos_name $type $w $l 0 $own_left $own_right]
        if {[dict exists $boxes $cell]} {
            continue
        }
        if {![file exists [file join $dir $cell.mag]]} {
            kaktil::mos_finger $type $w $l 0 $own_left $own_right
            kaktil::finish $cell $dir
        }
        load [file join $dir $cell] -silent
        set box [abutment_box $cell]
        if {[lindex $box 2] - [lindex $box 0] != $pitch * (1 + $own_left + $own_right)} {
            error "$cell: its box $box does not span [expr {1 + $own_left + $own_right}] finger pitches"
        }
        dict set boxes $cell $box
    }

    kaktil::start $name
    addpath $dir
    foreach entry $fingers {
        lassign $entry r x mirrored first last
        lassign [expr {$mirrored ? [list $last $first] : [list $first $last]}] own_left own_right
        set cell [kaktil::mos_name $type $w $l 0 $own_left $own_right]
        lassign [dict get $boxes $cell] b0 y0 b1 y1
        set base [expr {$r * $row_pitch}]
        box 0 0 0 0
        if {$mirrored} {
            getcell $cell h child 0 0 parent [kaktil::um [expr {$x + $b1}]] [kaktil::um $base]
        } else {
            getcell $cell child 0 0 parent [kaktil::um [expr {$x - $b0}]] [kaktil::um $base]
        }
    }

    # columns up to their tracks, gates down to theirs
    set half_cut [expr {[dict get $finger cut] / 2}]
    set top [dict get $finger strap1]
    set reach 0
    foreach entry $columns {
        lassign $entry r x net count
        set base [expr {$r * $row_pitch}]
        lassign [pair_tracks $share $r] nets
        lassign [lindex $above [lsearch $nets $net]] y0 y1
        if {$y0 > $top} {
            kaktil::rect metal1 [expr {$x - $half_cut}] [expr {$base + $top}] [expr {$x + $half_cut}] [expr {$base + $y0}]
        }
        set reach [expr {max($reach, [via1_pad $x [expr {$base + $y0}] [expr {$base + $y1}] $count])}]
    }
    set bar [dict get $finger gate_bar0]
    foreach entry $gates {
        lassign $entry r x net
        set base [expr {$r * $row_pitch}]
        lassign [pair_tracks $share $r] - nets
        lassign [lindex $below [lsearch $nets $net]] y0 y1
        if {$y1 < $bar} {
            kaktil::rect metal1 [expr {$x - $half_cut}] [expr {$base + $y1}] [expr {$x + $half_cut}] [expr {$base + $bar}]
        }
        via1_pad $x [expr {$base + $y0}] [expr {$base + $y1}] 1
    }

    # the tracks, one length for every net, and the verticals that join rows
    set x0 [expr {$pitch - $reach}]
    set x1 [expr {$width - $pitch + $reach}]
    set vertical [expr {[kaktil::rule V2.a] + 2 * [kaktil::rule V2.c]}]
    set vertical_pitch [expr {$vertical + [kaktil::rule M3.b]}]
    set border [dict get $kaktil::vias metal2 border]
    set cut2 [kaktil::rule V2.a]
    set ports [pair_ports $share]
    set left_nets [lsearch -all -inline -not -glob $ports *B]
    set right_nets [lsearch -all -inline -glob $ports *B]
    set verticals [dict create]

    # a short row widens its tracks on both sides until the verticals fit
    if {$rows > 1} {
        set need [expr {([llength $left_nets] + [llength $right_nets]) * $vertical_pitch}]
        if {$x1 - $x0 < $need} {
            set grow [expr {(($need - ($x1 - $x0)) / 10 + 1) * 5}]
            set x0 [expr {$x0 - $grow}]
            set x1 [expr {$x1 + $grow}]
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$r * $row_pitch}]
        lassign [pair_tracks $share $r] above_nets below_nets
        foreach nets [list $above_nets $below_nets] heights [list $above $below] {
            foreach net $nets {
                lassign [lindex $heights [lsearch $nets $net]] y0 y1
                kaktil::rect metal2 $x0 [expr {$base + $y0}] $x1 [expr {$base + $y1}]
                if {$r == 0} {
                    kaktil::pin $net metal2 $x0 [expr {$base + $y0}] $x1 [expr {$base + $y1}] [expr {[lsearch $ports $net] + 1}]
                }
                if {$rows > 1} {
                    set i [lsearch $left_nets $net]
                    set cx [expr {$i >= 0 ? $x0 + $vertical / 2 + $i * $vertical_pitch : $x1 - $vertical / 2 - [lsearch $right_nets $net] * $vertical_pitch}]
                    set cy [expr {$base + ($y0 + $y1) / 2}]
                    kaktil::rect via2 [expr {$cx - $cut2 / 2 - $border}] [expr {$cy - $cut2 / 2 - $border}] [expr {$cx + $cut2 / 2 + $border}] [expr {$cy + $cut2 / 2 + $border}]
                    dict lappend verticals $net [list $cx $cy]
                }
            }
        }
    }
    if {$rows > 1} {
        set end [expr {$cut2 / 2 + [kaktil::rule M3.c1]}]
        dict for {net points} $verticals {
            set xs [lsort -unique [lmap point $points {lindex $point 0}]]
            set ys [lsort -integer [lmap point $points {lindex $point 1}]]
            kaktil::rect metal3 [expr {[lindex $xs 0] - $vertical / 2}] [expr {[lindex $ys 0] - $end}] \
                [expr {[lindex $xs 0] + $vertical / 2}] [expr {[lindex $ys end] + $end}]
        }
    }

    set low [lindex $below end 0]
    set high [expr {($rows - 1) * $row_pitch + [lindex $above end 1]}]
    kaktil::abutment $x0 $low $x1 $high
    return $name
}

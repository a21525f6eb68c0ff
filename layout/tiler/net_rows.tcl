# Rows of tap-0 fingers whose terminals are named nets, as pairs and
# mirrors are tiled. Every finger keeps its gate contacted below the
# diffusion. A contact column is shared by two neighbouring fingers where
# it carries one net for both; elsewhere the diffusion breaks by one
# column's diffusion and Act.b. Only the ends of each row carry a dummy,
# tied to the column beside it. Drains and sources reach Metal2 tracks
# above the row and gates Metal2 tracks below it, one track a net, through
# a Via1 on each column or gate; a column that serves two fingers gets two
# cuts. A row's cuts (a dict of net to Via1 cuts a finger) stack that many
# cuts along each column of the net, on a track tall enough for them.
# Every track spans the same length, and Metal3 verticals join the
# tracks of a net that runs in more than one row, or with the option
# verticals Metal1 verticals at the right end, the tap bands being joined
# on Metal1 at the left end.

# each finger {gate source drain} of a row as {left right shared}: the nets
# of its left and right columns and whether its left column is the previous
# finger's. A finger takes the previous right net where it can; after a
# break it turns so that its right net can go on to the next finger.
proc kaktil::tiler::net_plan {fingers} {
    set plan {}
    set previous ""
    set count [llength $fingers]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $fingers $k] gate source drain
        if {$previous in [list $source $drain]} {
            set left $previous
            set shared 1
        } else {
            set shared 0
            set left $source
            if {$k + 1 < $count} {
                set next [lrange [lindex $fingers [expr {$k + 1}]] 1 2]
                if {$source in $next && $drain ni $next} {
                    set left $drain
                }
            }
        }
        set right [expr {$left eq $source ? $drain : $source}]
        lappend plan [list $left $right $shared]
        set previous $right
    }
    return $plan
}

# the plan of a row cut into islands of given counts of fingers, each
# island planned alone, so that breaks fall where the caller puts them
proc kaktil::tiler::island_plan {fingers islands} {
    set plan {}
    set k 0
    foreach size $islands {
        set part [net_plan [lrange $fingers $k [expr {$k + $size - 1}]]]
        set shared [lmap entry $part {lindex $entry 2}]
        if {[lrange $shared 1 end] ne [lrepeat [expr {$size - 1}] 1]} {
            error "an island of $size fingers from finger $k cannot share its columns"
        }
        lappend plan {*}$part
        incr k $size
    }
    if {$k != [llength $fingers]} {
        error "islands of $k fingers for a row of [llength $fingers]"
    }
    return $plan
}

# the Via1 cuts a finger that a row stacks along the columns of net
proc kaktil::tiler::net_cuts {row net} {
    if {[dict exists $row cuts $net]} {
        set cuts [dict get $row cuts $net]
        if {![string is integer -strict $cuts] || $cuts < 1} {
            error "net_rows: cuts = '$cuts' of $net is not a count of cuts"
        }
        return $cuts
    }
    return 1
}

# the height of a track that holds a stack of cuts Via1 cuts
proc kaktil::tiler::track_height {cuts} {
    return [expr {max([kaktil::rule kaktil.net_track], $cuts * [kaktil::rule V1.a] + ($cuts - 1) * [kaktil::rule V1.b] + 2 * [kaktil::rule V1.c1])}]
}

# the drawn plan in nanometres. rows: dicts of w, l, fingers ({gate source
# drain} each), above and below (the nets of its tracks in order), cuts,
# and shares, a net whose last drain track is also the last gate track of
# the next row, so that the two rows meet on one track of it. Returns the fingers as {row x mirrored left_dummy right_dummy gate
# left right}, x the left edge of the finger's box; columns as {row x net
# fingers cuts}, cuts those a finger stacks; gates as {row x net}; and
# each row's base, tracks and width. A track taller than kaktil.net_track
# keeps the wide-line space M2.e to its neighbours.
proc kaktil::tiler::net_layout {rows} {
    set track [kaktil::rule kaktil.net_track]
    set space [kaktil::rule M2.b]
    set after $space
    set placed {}
    set columns {}
    set gates {}
    set figures {}
    set base 0
    set r 0
    set meeting ""
    unset -nocomplain top
    foreach row $rows {
        if {[dict exists $row tap]} {
            if {$meeting ne ""} {
                error "net_rows: a tap band follows row [expr {$r - 1}], which shares a track"
            }
            set gap [kaktil::tiler::ring_least [dict get $row tap]]
            set y0 [expr {$top + $gap}]
            set y1 [expr {$y0 + [kaktil::rule kaktil.ring_width]}]
            lappend figures [dict create tap [dict get $row tap] y0 $y0 y1 $y1]
            set top [expr {$y1 + $gap - $space}]
            set after $space
            incr r
            continue
        }
        set wn [expr {round([dict get $row w] * 1000)}]
        set ln [expr {round([dict get $row l] * 1000)}]
        set finger [kaktil::mos_geometry $wn $ln 0 0]
        set pitch [dict get $finger pitch]
        set break [expr {[dict get $finger cut] + 2 * [dict get $finger enclosure] + [kaktil::rule Act.b]}]

        # tracks of this row from its own y = 0, and its base above the
        # last; a row may hold places for more tracks than it uses, so that
        # rows of one kind keep one pitch
        set above {}
        set places [expr {[dict exists $row above_places] ? [dict get $row above_places] : [llength [dict get $row above]]}]
        set y0 [dict get $finger strap0]
        set wide 0
        for {set t 0} {$t < $places} {incr t} {
            set height [track_height [net_cuts $row [lindex [dict get $row above] $t]]]
            if {$t > 0} {
                incr y0 [expr {$wide || $height > $track ? [kaktil::rule M2.e] : $space}]
            }
            lappend above [list $y0 [expr {$y0 + $height}]]
            incr y0 $height
            set wide [expr {$height > $track}]
        }
        set below {}
        set places [expr {[dict exists $row below_places] ? [dict get $row below_places] : [llength [dict get $row below]]}]
        for {set t 0} {$t < $places} {incr t} {
            set y1 [expr {[dict get $finger gate_bar1] - $t * ($track + $space)}]
            lappend below [list [expr {$y1 - $track}] $y1]
        }
        set low [expr {min([dict get $finger gate_bar0], [lindex $below end 0])}]
        if {$meeting ne ""} {
            lassign $meeting net y0
            if {[lindex [dict get $row below] [expr {[llength $below] - 1}]] ne $net} {
                error "net_rows: row $r does not end its gate tracks in $net, which the row before shares"
            }
            set base [expr {$y0 - [lindex $below end 0]}]
        } elseif {[info exists top]} {
            set base [expr {$top + $after - $low}]
        }
        set top [expr {$base + max([dict get $finger pad1], [lindex $above end 1])}]
        set after [expr {$wide ? [kaktil::rule M2.e] : $space}]
        set meeting ""
        if {[dict exists $row shares]} {
            set net [dict get $row shares]
            if {[lindex [dict get $row above] [expr {[llength $above] - 1}]] ne $net || [net_cuts $row $net] > 1
                || [lindex $above end 1] < [dict get $finger pad1]} {
                error "net_rows: row $r shares $net, which is not its last plain drain track"
            }
            set meeting [list $net [expr {$base + [lindex $above end 0]}]]
        }

        set plan [net_plan [dict get $row fingers]]
        if {[dict exists $row islands]} {
            set plan [island_plan [dict get $row fingers] [dict get $row islands]]
        }
        set count [llength $plan]
        set x 0
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $plan $k] left right shared
            set gate [lindex [dict get $row fingers] $k 0]
            set first [expr {$k == 0}]
            set last [expr {$k == $count - 1}]
            if {$k > 0 && !$shared} {
                incr x $break
            }
            lappend placed [list $r $x [expr {$left ne [lindex [dict get $row fingers] $k 1]}] $first $last $gate $left $right]
            set column [expr {$x + $first * $pitch}]
            if {$shared} {
                lset columns end 3 [expr {[lindex $columns end 3] + 1}]
            } else {
                lappend columns [list $r $column $left 1 [net_cuts $row $left]]
            }
            lappend columns [list $r [expr {$column + $pitch}] $right 1 [net_cuts $row $right]]
            lappend gates [list $r [expr {$column + $pitch / 2}] $gate]
            incr x [expr {$pitch * (1 + $first + $last)}]
        }
        lappend figures [dict create base $base pitch $pitch width $x above $above below $below \
            low [expr {$base + $low}] top $top finger $finger]
        incr r
    }
    return [dict create fingers $placed columns $columns gates $gates rows $figures track $track]
}

# the track to which the stubs of a net reach: its own, or the farther
# one that the row's reach names for it, so that nets of matched halves
# get stubs of one length
proc kaktil::tiler::stub_reach {row net index} {
    if {[dict exists $row reach $net]} {
        return [expr {max($index, [dict get $row reach $net])}]
    }
    return $index
}

# the track of a net above or below row r, as {y0 y1 far}: its edges and
# the outer edge of the track to which its stubs reach
proc kaktil::tiler::track {name rows figures r side net} {
    set row [lindex $rows $r]
    set index [lsearch -exact [dict get $row $side] $net]
    if {$index < 0} {
        error "$name: row $r has no track $side for $net"
    }
    set heights [dict get [lindex $figures $r] $side]
    lassign [lindex $heights $index] y0 y1
    set far [lindex $heights [stub_reach $row $net $index] [expr {$side eq "above" ? 1 : 0}]]
    return [list $y0 $y1 $far]
}

# a pad of n Via1 cuts side by side on Metal1, high of them stacked,
# centred at x, over y0..y1; returns its half width
proc kaktil::tiler::via1_pad {x y0 y1 n {high 1}} {
    set cut [kaktil::rule V1.a]
    set gap [kaktil::rule V1.b]
    set border [dict get $kaktil::vias metal1 border]
    set span [expr {$n * $cut + ($n - 1) * $gap}]
    set stack [expr {$high * $cut + ($high - 1) * $gap}]
    set x0 [expr {$x - $span / 2}]
    kaktil::rect metal1 [expr {$x0 - [kaktil::rule V1.c]}] $y0 [expr {$x0 + $span + [kaktil::rule V1.c]}] $y1
    set c0 [expr {($y0 + $y1) / 2 - $stack / 2}]
    for {set j 0} {$j < $high} {incr j} {
        set cy [expr {$c0 + $j * ($cut + $gap)}]
        for {set i 0} {$i < $n} {incr i} {
            set cx [expr {$x0 + $i * ($cut + $gap)}]
            kaktil::rect via1 [expr {$cx - $border}] [expr {$cy - $border}] [expr {$cx + $cut + $border}] [expr {$cy + $cut + $border}]
        }
    }
    return [expr {$span / 2 + [kaktil::rule V1.c]}]
}

proc kaktil::tiler::via2_cut {x y} {
    set cut [kaktil::rule V2.a]
    set border [dict get $kaktil::vias metal2 border]
    kaktil::rect via2 [expr {$x - $cut / 2 - $border}] [expr {$y - $cut / 2 - $border}] [expr {$x + $cut / 2 + $border}] [expr {$y + $cut / 2 + $border}]
}

# draws the cell name of the rows: the fingers (built into dir where the
# folder lacks them), the columns and gates onto their tracks, the tracks,
# the verticals, and a port on the lowest track of each net of ports; nets
# of right go to verticals on the right end, the rest on the left. Returns
# the abutment box {x0 y0 x1 y1}. options may hold verticals, a list of
# {net width} from the rows outwards: the nets then join in Metal1
# verticals right of the tap bands in that order, each track joining those
# that track_joins names, a net's port goes on its widest vertical, and the bands join in a Metal1 vertical at their left
# end, so the cell uses no Metal3. Entries of nets that need no vertical
# are dropped, and a run of one net becomes its widest entry.
proc kaktil::tiler::net_cell {name type rows dir ports right {options {}}} {
    set metal1 [dict exists $options verticals]
    set layout [net_layout $rows]
    set figures [dict get $layout rows]

    # each finger cell that the plan needs, checked against the plan's box
    set boxes [dict create]
    set cells {}
    foreach entry [dict get $layout fingers] {
        lassign $entry r x mirrored first last
        lassign [expr {$mirrored ? [list $last $first] : [list $first $last]}] own_left own_right
        set row [lindex $rows $r]
        set cell [kaktil::mos_name $type [dict get $row w] [dict get $row l] 0 $own_left $own_right]
        lappend cells $cell
        if {[dict exists $boxes $cell]} {
            continue
        }
        if {![file exists [file join $dir $cell.mag]]} {
            kaktil::mos_finger $type [dict get $row w] [dict get $row l] 0 $own_left $own_right
            kaktil::finish $cell $dir
        }
        load [file join $dir $cell] -silent
        set box [abutment_box $cell]
        set pitch [dict get [lindex $figures $r] pitch]
        if {[lindex $box 2] - [lindex $box 0] != $pitch * (1 + $own_left + $own_right)} {
            error "$cell: its box $box does not span [expr {1 + $own_left + $own_right}] finger pitches"
        }
        dict set boxes $cell $box
    }

    # tap bands across the rows, from left of the diffusion, where a
    # vertical joins them, to right of it; their segments are saved first
    set rows_only [lmap figure $figures {expr {[dict exists $figure tap] ? [continue] : $figure}}]
    set finger [dict get [lindex $rows_only 0] finger]
    set edge [expr {[dict get $finger cut] / 2 + [dict get $finger enclosure]}]
    if {$metal1} {
        # the bands' vertical runs beside the rows' Metal1, which reaches
        # to the edge, a wide line's space from it
        set edge [expr {$edge + [kaktil::rule M1.e]}]
    }
    set band0 [expr {-$edge - [kaktil::rule kaktil.ring_width]}]
    set band1 [expr {[tcl::mathfunc::max {*}[lmap figure $rows_only {dict get $figure width}]] + $edge}]
    set band1 [expr {$band0 + (($band1 - $band0 + 4) / 5) * 5}]
    set bands {}
    foreach figure $figures {
        if {![dict exists $figure tap]} {
            continue
        }
        set kind [dict get $figure tap]
        set pieces {}
        foreach length [ring_pieces [expr {$band1 - $band0}]] {
            set um [format %.3f [expr {$length / 1000.0}]]
            set segment [kaktil::ring_name $kind straight $um]
            if {![file exists [file join $dir $segment.mag]]} {
                kaktil::finish [kaktil::ring_segment $kind straight $um] $dir
            }
            lappend pieces $segment $length
        }
        lappend bands [list [dict get $figure y0] [dict get $figure y1] $pieces]
    }

    kaktil::start $name
    addpath $dir
    foreach band $bands {
        lassign $band y0 y1 pieces
        set x $band0
        foreach {segment length} $pieces {
            box 0 0 0 0
            getcell $segment child 0 0 parent [kaktil::um $x] [kaktil::um $y0]
            incr x $length
        }
    }
    foreach entry [dict get $layout fingers] cell $cells {
        lassign $entry r x mirrored
        lassign [dict get $boxes $cell] b0 y0 b1 y1
        set base [dict get [lindex $figures $r] base]
        box 0 0 0 0
        if {$mirrored} {
            getcell $cell h child 0 0 parent [kaktil::um [expr {$x + $b1}]] [kaktil::um $base]
        } else {
            getcell $cell child 0 0 parent [kaktil::um [expr {$x - $b0}]] [kaktil::um $base]
        }
    }

    # columns up to their tracks, gates down to theirs
    set reach 0
    foreach entry [dict get $layout columns] {
        lassign $entry r x net count high
        set figure [lindex $figures $r]
        set base [dict get $figure base]
        set finger [dict get $figure finger]
        set half [expr {[dict get $finger cut] / 2}]
        set top [dict get $finger strap1]
        lassign [track $name $rows $figures $r above $net] y0 y1 far
        if {$far > $y1} {
            kaktil::rect metal1 [expr {$x - $half}] [expr {$base + $top}] [expr {$x + $half}] [expr {$base + $far}]
        } elseif {$y0 > $top} {
            kaktil::rect metal1 [expr {$x - $half}] [expr {$base + $top}] [expr {$x + $half}] [expr {$base + $y0}]
        }
        set reach [expr {max($reach, [via1_pad $x [expr {$base + $y0}] [expr {$base + $y1}] $count $high])}]
    }
    foreach entry [dict get $layout gates] {
        lassign $entry r x net
        set figure [lindex $figures $r]
        set base [dict get $figure base]
        set finger [dict get $figure finger]
        set half [expr {[dict get $finger cut] / 2}]
        set bar [dict get $finger gate_bar0]
        lassign [track $name $rows $figures $r below $net] y0 y1 far
        if {$far < $y0} {
            kaktil::rect metal1 [expr {$x - $half}] [expr {$base + $far}] [expr {$x + $half}] [expr {$base + $bar}]
        } elseif {$y1 < $bar} {
            kaktil::rect metal1 [expr {$x - $half}] [expr {$base + $y1}] [expr {$x + $half}] [expr {$base + $bar}]
        }
        via1_pad $x [expr {$base + $y0}] [expr {$base + $y1}] 1
    }

    # tracks of one length for every net; a net in more than one row gets
    # a vertical, those of right on the right end and the rest on the left
    set x0 [expr {[tcl::mathfunc::min {*}[lmap figure $rows_only {dict get $figure pitch}]] - $reach}]
    set x1 [expr {[tcl::mathfunc::max {*}[lmap figure $rows_only {expr {[dict get $figure width] - [dict get $figure pitch]}}]] + $reach}]
    set on_left {}
    set on_right {}
    foreach net [vertical_nets $rows] {
        lappend [expr {$net in $right ? "on_right" : "on_left"}] $net
    }
    if {$metal1} {
        lassign [metal1_verticals $name $options [concat $on_left $on_right] [expr {$band1 + [kaktil::rule M1.e]}] [track_spans $rows $figures]] places x1
        set joins [track_joins $rows $places]
        set on_left {}
        set on_right {}
    }
    set vertical [expr {[kaktil::rule V2.a] + 2 * [kaktil::rule V2.c]}]
    set vertical_pitch [expr {$vertical + [kaktil::rule M3.b]}]
    set need [expr {([llength $on_left] + [llength $on_right]) * $vertical_pitch}]
    if {!$metal1 && $x1 - $x0 < $need} {
        set grow [expr {(($need - ($x1 - $x0)) / 10 + 1) * 5}]
        set x0 [expr {$x0 - $grow}]
        set x1 [expr {$x1 + $grow}]
    }
    set ends [dict create]
    set pinned {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set figure [lindex $figures $r]
        if {[dict exists $figure tap]} {
            continue
        }
        set base [dict get $figure base]
        foreach side {above below} {
            set index -1
            foreach net [dict get [lindex $rows $r] $side] heights [dict get $figure $side] {
                incr index
                if {$net eq ""} {
                    continue
                }
                lassign $heights y0 y1
                kaktil::rect metal2 $x0 [expr {$base + $y0}] $x1 [expr {$base + $y1}]
                if {$metal1 && [dict exists $places $net]} {
                    foreach join [dict get $joins [list $r $side $index]] {
                        lassign $join cx width cuts
                        via1_pad $cx [expr {$base + $y0}] [expr {$base + $y1}] $cuts
                        dict lappend ends $net [list $cx [expr {$base + ($y0 + $y1) / 2}] $width]
                    }
                    continue
                }
                if {$net in $ports && $net ni $pinned} {
                    lappend pinned $net
                    kaktil::pin $net metal2 $x0 [expr {$base + $y0}] $x1 [expr {$base + $y1}] [expr {[lsearch $ports $net] + 1}]
                }
                set i [lsearch $on_left $net]
                set j [lsearch $on_right $net]
                if {$i >= 0 || $j >= 0} {
                    set cx [expr {$i >= 0 ? $x0 + $vertical / 2 + $i * $vertical_pitch : $x1 - $vertical / 2 - $j * $vertical_pitch}]
                    set cy [expr {$base + ($y0 + $y1) / 2}]
                    via2_cut $cx $cy
                    dict lappend ends $net [list $cx $cy]
                }
            }
        }
    }
    if {$metal1} {
        metal1_join $ends $ports
        set ends {}
    }
    set end [expr {[kaktil::rule V2.a] / 2 + [kaktil::rule M3.c1]}]
    dict for {net points} $ends {
        set cx [lindex $points 0 0]
        set ys [lsort -integer [lmap point $points {lindex $point 1}]]
        kaktil::rect metal3 [expr {$cx - $vertical / 2}] [expr {[lindex $ys 0] - $end}] [expr {$cx + $vertical / 2}] [expr {[lindex $ys end] + $end}]
    }

    # the bands on Metal1 in this cell too, joined by a Metal3 vertical at
    # their left end, or by a Metal1 one there with the option verticals,
    # and port B on the lowest
    if {[llength $bands] && $metal1} {
        set heights {}
        foreach band $bands {
            lassign $band y0 y1
            kaktil::rect metal1 $band0 $y0 $band1 $y1
            lappend heights $y0 $y1
        }
        set heights [lsort -integer $heights]
        kaktil::rect metal1 $band0 [lindex $heights 0] [expr {$band0 + [kaktil::rule kaktil.ring_width]}] [lindex $heights end]
        lassign [lindex $bands 0] y0 y1
        kaktil::pin B metal1 $band0 $y0 $band1 $y1 [expr {[llength $ports] + 1}]
        set x0 [expr {min($x0, $band0)}]
    } elseif {[llength $bands]} {
        set cx [expr {$band0 + [kaktil::rule kaktil.ring_width] / 2}]
        set pad [expr {[kaktil::rule kaktil.via_pad] / 2}]
        set heights {}
        foreach band $bands {
            lassign $band y0 y1
            kaktil::rect metal1 $band0 $y0 $band1 $y1
            set cy [expr {($y0 + $y1) / 2}]
            via1_pad $cx [expr {$cy - [kaktil::rule V1.a] / 2 - [kaktil::rule V1.c1]}] [expr {$cy + [kaktil::rule V1.a] / 2 + [kaktil::rule V1.c1]}] 1
            kaktil::rect metal2 [expr {$cx - $pad}] [expr {$cy - $pad}] [expr {$cx + $pad}] [expr {$cy + $pad}]
            via2_cut $cx $cy
            lappend heights $cy
        }
        set end [expr {$pad}]
        kaktil::rect metal3 [expr {$cx - $pad}] [expr {[lindex $heights 0] - $end}] [expr {$cx + $pad}] [expr {[lindex $heights end] + $end}]
        lassign [lindex $bands 0] y0 y1
        kaktil::pin B metal1 $band0 $y0 $band1 $y1 [expr {[llength $ports] + 1}]
        set x0 [expr {min($x0, $band0)}]
        set x1 [expr {max($x1, $band1)}]
    }

    set box [list $x0 [dict get [lindex $rows_only 0] low] $x1 [dict get [lindex $rows_only end] top]]
    kaktil::abutment {*}$box
    return $box
}

# the nets of rows that run on more than one track, in the order first
# met; a track that two rows share counts once
proc kaktil::tiler::vertical_nets {rows} {
    set tracks_of [dict create]
    set shared ""
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        if {[dict exists $row tap]} {
            continue
        }
        foreach net [concat [dict get $row above] [dict get $row below]] {
            if {$net ne ""} {
                dict lappend tracks_of $net $r
            }
        }
        if {$shared ne "" && [dict exists $tracks_of $shared]} {
            dict set tracks_of $shared [lrange [dict get $tracks_of $shared] 0 end-1]
        }
        set shared [expr {[dict exists $row shares] ? [dict get $row shares] : ""}]
    }
    set nets {}
    dict for {net list} $tracks_of {
        if {[llength $list] > 1} {
            lappend nets $net
        }
    }
    return $nets
}

# the Via1 groups between the tracks of rows and the Metal1 verticals of
# places (metal1_verticals): a dict of {row side index} to a list of
# {centre width cuts}, one a vertical that the track joins. A net with one
# vertical joins it from every track. For a net with more, the tracks
# that its columns reach join only its widest vertical, and every other
# track joins only the others, the first of them the widest as well, so
# that the narrow verticals and their tracks hang from one group and carry
# no current.
proc kaktil::tiler::track_joins {rows places} {
    set joins [dict create]
    set linked {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        if {[dict exists $row tap]} {
            continue
        }
        foreach side {above below} {
            set index -1
            foreach net [dict get $row $side] {
                incr index
                set key [list $r $side $index]
                dict set joins $key {}
                if {$net eq "" || ![dict exists $places $net]} {
                    continue
                }
                set list [dict get $places $net]
                set widest [lindex $list 0]
                foreach place $list {
                    if {[lindex $place 1] > [lindex $widest 1]} {
                        set widest $place
                    }
                }
                set chosen $list
                if {[llength $list] > 1} {
                    set carrier [expr {$side eq "above" && $index == [lsearch -exact [dict get $row above] $net]}]
                    set others [lsearch -all -inline -exact -not $list $widest]
                    if {$carrier} {
                        set chosen [list $widest]
                    } elseif {$net ni $linked} {
                        lappend linked $net
                        set chosen [concat $others [list $widest]]
                    } else {
                        set chosen $others
                    }
                }
                dict set joins $key [lmap place $chosen {
                    lassign $place cx width
                    list $cx $width [via1_count $width]
                }]
            }
        }
    }
    return $joins
}

# the count of Via1 cuts side by side across a Metal1 line of width nm
proc kaktil::tiler::via1_count {width} {
    return [expr {max(1, ($width - 2 * [kaktil::rule V1.c] + [kaktil::rule V1.b]) / ([kaktil::rule V1.a] + [kaktil::rule V1.b]))}]
}

# the span {y0 y1} of the tracks of each net of rows, from the figures of
# net_layout
proc kaktil::tiler::track_spans {rows figures} {
    set spans [dict create]
    foreach row $rows figure $figures {
        if {[dict exists $figure tap]} {
            continue
        }
        set base [dict get $figure base]
        foreach side {above below} {
            foreach net [dict get $row $side] heights [dict get $figure $side] {
                if {$net eq ""} {
                    continue
                }
                lassign $heights y0 y1
                set y0 [expr {$base + $y0}]
                set y1 [expr {$base + $y1}]
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] low high
                    set y0 [expr {min($low, $y0)}]
                    set y1 [expr {max($high, $y1)}]
                }
                dict set spans $net [list $y0 $y1]
            }
        }
    }
    return $spans
}

# the places of the Metal1 verticals of options, from x outwards, for the
# nets that need one: a dict of net to {centre width} each, and the right
# edge of the last. With the option stack, a net of one vertical takes the
# first place of its width whose verticals all end M1.e above or below its
# spans (track_spans), so that verticals of rows apart share a column.
proc kaktil::tiler::metal1_verticals {name options needed x {spans {}}} {
    set kept {}
    foreach entry [dict get $options verticals] {
        lassign $entry net width
        if {$net ni $needed} {
            continue
        }
        if {[llength $kept] && [lindex $kept end 0] eq $net} {
            lset kept end 1 [expr {max([lindex $kept end 1], $width)}]
        } else {
            lappend kept [list $net $width]
        }
    }
    set listed [lsort -unique [lmap entry $kept {lindex $entry 0}]]
    foreach net $needed {
        if {$net ni $listed} {
            error "$name: the net $net runs in more than one row and has no vertical"
        }
    }
    set stack [expr {[dict exists $options stack] && [dict get $options stack]}]
    set counts [dict create]
    foreach entry $kept {
        dict incr counts [lindex $entry 0]
    }
    set places [dict create]
    set columns {}
    set first 1
    foreach entry $kept {
        lassign $entry net width
        if {$stack && [dict get $counts $net] == 1} {
            if {![dict exists $spans $net]} {
                error "$name: the net $net has no tracks to span"
            }
            lassign [dict get $spans $net] y0 y1
            set found -1
            set k 0
            foreach column $columns {
                lassign $column centre size taken
                set free [expr {$size == $width}]
                foreach span $taken {
                    if {$y0 < [lindex $span 1] + [kaktil::rule M1.e] && [lindex $span 0] < $y1 + [kaktil::rule M1.e]} {
                        set free 0
                    }
                }
                if {$free} {
                    set found $k
                    break
                }
                incr k
            }
            if {$found >= 0} {
                lset columns $found 2 [concat [lindex $columns $found 2] [list [list $y0 $y1]]]
                dict lappend places $net [list [lindex $columns $found 0] $width]
                continue
            }
        }
        if {!$first} {
            incr x [kaktil::rule M1.e]
        }
        set first 0
        set centre [expr {$x + $width / 2}]
        dict lappend places $net [list $centre $width]
        if {$stack && [dict get $counts $net] == 1} {
            lappend columns [list $centre $width [list [dict get $spans $net]]]
        }
        incr x $width
    }
    return [list $places $x]
}

# the Metal1 verticals through the Via1 cuts of ends (a dict of net to
# {x y width} each), and the port of a net on its widest vertical
proc kaktil::tiler::metal1_join {ends ports} {
    set end [expr {[kaktil::rule V1.a] / 2 + [kaktil::rule V1.c1]}]
    dict for {net points} $ends {
        set columns [dict create]
        foreach point $points {
            lassign $point cx cy width
            dict lappend columns [list $cx $width] $cy
        }
        set widest {}
        dict for {column heights} $columns {
            lassign $column cx width
            set heights [lsort -integer $heights]
            set shape [list metal1 [expr {$cx - $width / 2}] [expr {[lindex $heights 0] - $end}] [expr {$cx + $width / 2}] [expr {[lindex $heights end] + $end}]]
            kaktil::rect {*}$shape
            if {$widest eq "" || $width > [lindex $widest 0]} {
                set widest [list $width $shape]
            }
        }
        if {$net in $ports} {
            kaktil::pin $net {*}[lindex $widest 1] [expr {[lsearch $ports $net] + 1}]
        }
    }
}

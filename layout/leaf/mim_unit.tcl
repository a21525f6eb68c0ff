# The optional dummy edge is a frame of four MIM strips on the same bottom
# plate, with their own top plate (DUM) so that the tiler can tie it off.
# TopMetal1 width and space (TM1.a, TM1.b) set the frame's gap.

proc kaktil::mim_name {w l edge} {
    set name "kaktil_mim_w[size_tag $w]_l[size_tag $l]"
    if {!$edge} {
        append name _noedge
    }
    return $name
}

# how far the top plate's TopMetal1 reaches past a MIM side of sn nm: the
# rest of TV1.d beyond MIM.d, or more up to the TopMetal1 minimum width
proc kaktil::mim_plate_ext {sn} {
    set tm1_enc [expr {[rule TV1.d] - [rule MIM.d]}]
    return [expr {max($tm1_enc, [half_up [expr {[rule TM1.a] - $sn}]])}]
}

proc kaktil::mim_unit {w l {edge 1}} {
    set cell mim_unit
    set wn [length $cell W $w [rule_um MIM.a] 30]
    set ln [length $cell L $l [rule_um MIM.a] 30]
    flag $cell edge $edge
    if {$wn * $ln < [rule MIM.f]} {
        error "$cell: W x L = [format %.4f [expr {$wn * $ln / 1e6}]] um2 is below the minimum MIM area of [expr {[rule MIM.f] / 1e6}] um2"
    }
    set name [mim_name $w $l $edge]

    set m5_enc [rule MIM.c]
    set tm1_space [rule TM1.b]
    set strip [rule kaktil.mim_strip]
    # Magic places the TopVia1 cuts MIM.d inside the MIM, so TopMetal1 must
    # overhang the MIM by the rest of TV1.d
    set tm1_enc [expr {[rule TV1.d] - [rule MIM.d]}]

    start $name

    # top plate grows to the TopMetal1 minimum width where the MIM is narrower
    set ext_x [mim_plate_ext $wn]
    set ext_y [mim_plate_ext $ln]
    rect mimcap 0 0 $wn $ln
    rect mimcc 0 0 $wn $ln
    set top [list [expr {-$ext_x}] [expr {-$ext_y}] [expr {$wn + $ext_x}] [expr {$ln + $ext_y}]]
    rect metal6 {*}$top

    set outer [list 0 0 $wn $ln]
    if {$edge} {
        set gap_x [expr {$tm1_space + $ext_x + $tm1_enc}]
        set gap_y [expr {$tm1_space + $ext_y + $tm1_enc}]
        set x0 [expr {-$gap_x - $strip}]
        set x1 [expr {-$gap_x}]
        set x2 [expr {$wn + $gap_x}]
        set x3 [expr {$x2 + $strip}]
        set y0 [expr {-$gap_y - $strip}]
        set y1 [expr {-$gap_y}]
        set y2 [expr {$ln + $gap_y}]
        set y3 [expr {$y2 + $strip}]

        # bottom and top strips run the full width, side strips sit between them
        set strips [list \
            [list $x0 $y0 $x3 $y1] [list $x0 $y2 $x3 $y3] \
            [list $x0 [expr {$y1 + $m5_enc}] $x1 [expr {$y2 - $m5_enc}]] \
            [list $x2 [expr {$y1 + $m5_enc}] $x3 [expr {$y2 - $m5_enc}]]]
        foreach s $strips {
            rect mimcap {*}$s
            rect mimcc {*}$s
            lassign $s a b c d
            rect metal6 [expr {$a - $tm1_enc}] [expr {$b - $tm1_enc}] [expr {$c + $tm1_enc}] [expr {$d + $tm1_enc}]
        }

        # the frame's top plate is one ring
        rect metal6 [expr {$x0 - $tm1_enc}] [expr {$y0 - $tm1_enc}] [expr {$x1 + $tm1_enc}] [expr {$y3 + $tm1_enc}]
        rect metal6 [expr {$x2 - $tm1_enc}] [expr {$y0 - $tm1_enc}] [expr {$x3 + $tm1_enc}] [expr {$y3 + $tm1_enc}]
        set outer [list $x0 $y0 $x3 $y3]
    }

    # the box is the outer MIM with half the unit-to-unit gap on each side,
    # widened where a narrow unit's top plate needs more for TM1.b
    set over_x [expr {$edge ? $tm1_enc : $ext_x}]
    set over_y [expr {$edge ? $tm1_enc : $ext_y}]
    set half_gap [half_up [rule kaktil.mim_gap]]
    set margin_x [expr {max($half_gap, $over_x + [half_up $tm1_space])}]
    set margin_y [expr {max($half_gap, $over_y + [half_up $tm1_space])}]

    lassign $outer a b c d
    set plate [list [expr {$a - $m5_enc}] [expr {$b - $m5_enc}] [expr {$c + $m5_enc}] [expr {$d + $m5_enc}]]
    rect metal5 {*}$plate

    pin TOP metal6 {*}$top 1
    pin BOT metal5 {*}$plate 2
    if {$edge} {
        pin DUM metal6 [expr {$x0 - $tm1_enc}] [expr {$y0 - $tm1_enc}] [expr {$x3 + $tm1_enc}] [expr {$y1 + $tm1_enc}] 3
    }

    abutment [expr {$a - $margin_x}] [expr {$b - $margin_y}] [expr {$c + $margin_x}] [expr {$d + $margin_y}]

    return $name
}

# Each dummy shares a diffusion with the outer contact and with the source
# or drain next to it, and its gate is tied to the same strap, so the dummy
# has all three terminals on one net and carries no current. A finger
# without a dummy on one side ends in its source or drain column there,
# which a row shares with the next finger.

namespace eval kaktil {
    variable mos {
        sg13_lv_nmos {diff ndiff cont ndc tap psd tapcont psc well {}}
        sg13_lv_pmos {diff pdiff cont pdc tap nsd tapcont nsc well nwell}
    }
}

proc kaktil::mos_name {type w l tap {left 1} {right 1}} {
    set kind [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    set name "kaktil_${kind}_w[size_tag $w]_l[size_tag $l]"
    if {!$tap} {
        append name _notap
    }
    if {!($left && $right)} {
        append name _d$left$right
    }
    return $name
}

proc kaktil::size_tag {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return [string map {. p} $text]
}

# positions of a finger in nanometres, all from the rule table. Along the
# row, a contact column and a gate alternate from the first column at the
# diffusion's enclosure; across it, y = 0 is the bottom of the channel.
proc kaktil::mos_geometry {wn ln {left 1} {right 1}} {
    set cut [rule Cnt.a]
    set enclosure [rule Cnt.c]
    set gap [rule kaktil.gate_space]
    set endcap [rule M1.c1]

    # a contact column needs Cnt.a plus two Cnt.c of diffusion, so a narrow device gets a dog-bone
    set hc [expr {max($wn, $cut + 2 * $enclosure)}]

    # columns and gates along the row
    set kinds [concat [expr {$left ? "dummy" : ""}] gate [expr {$right ? "dummy" : ""}]]
    set columns [list $enclosure]
    set gates {}
    foreach kind $kinds {
        set x [expr {[lindex $columns end] + $cut + $gap}]
        lappend gates $kind $x
        lappend columns [expr {$x + $ln + $gap}]
    }
    set right [expr {[lindex $columns end] + $cut + $enclosure}]

    # across the row: column metal, gate bar M1.b below it, body tie below
    # the gate bar, and the dummy gates' contacts above the diffusion
    set column_bottom [expr {$enclosure - $endcap}]
    set gate_bar1 [expr {$column_bottom - [rule M1.b]}]
    set gate_bar0 [expr {$gate_bar1 - $cut - 2 * $endcap}]
    set gate_pad0 [expr {$gate_bar0 + $endcap - [rule Cnt.d]}]
    set tap_metal1 [expr {$gate_bar0 - [rule kaktil.tap_space]}]
    set tap1 [expr {$tap_metal1 + $enclosure - $endcap}]
    set tap0 [expr {$tap1 - $cut - 2 * $enclosure}]
    set tap_metal0 [expr {$tap0 + $enclosure - $endcap}]
    set pad_cut [expr {$hc + [rule kaktil.pad_space]}]
    set pad0 [expr {$pad_cut - [rule Cnt.d]}]
    set pad1 [expr {$pad_cut + $cut + [rule Cnt.d]}]
    set strap0 [expr {$pad_cut - $endcap}]
    set strap1 [expr {$pad_cut + $cut + $endcap}]

    return [dict create cut $cut enclosure $enclosure endcap $endcap hc $hc \
        pitch [expr {$ln + [rule kaktil.finger_pitch]}] columns $columns gates $gates right $right \
        column_bottom $column_bottom gate_bar0 $gate_bar0 gate_bar1 $gate_bar1 gate_pad0 $gate_pad0 \
        tap0 $tap0 tap1 $tap1 tap_metal0 $tap_metal0 tap_metal1 $tap_metal1 \
        pad0 $pad0 pad1 $pad1 strap0 $strap0 strap1 $strap1]
}

proc kaktil::mos_finger {type w l {tap 1} {left 1} {right_dummy 1}} {
    variable mos
    set cell mos_finger
    choice $cell type $type [dict keys $mos]
    set wn [length $cell W $w [rule_um Act.a] 10]
    set ln [length $cell L $l [rule_um Gat.a] 10]
    flag $cell tap $tap
    flag $cell left $left
    flag $cell right $right_dummy
    set layers [dict get $mos $type]
    set name [mos_name $type $w $l $tap $left $right_dummy]
    set geometry [mos_geometry $wn $ln $left $right_dummy]
    dict with geometry {}
    set well_margin [rule NW.c]

    start $name

    # diffusion
    set diff [dict get $layers diff]
    rect $diff 0 0 $right $wn
    if {$wn < $hc} {
        foreach col $columns {
            rect $diff [expr {$col - $enclosure}] 0 [expr {$col + $cut + $enclosure}] $hc
        }
    }

    # the gate contacted below the diffusion, the dummies above it onto their straps
    foreach {kind x} $gates {
        if {$kind eq "gate"} {
            rect poly $x $gate_pad0 [expr {$x + $ln}] [expr {$wn + [rule Gat.c]}]
            poly_pad $x $ln $gate_pad0
        } else {
            rect poly $x -[rule Gat.c] [expr {$x + $ln}] $pad0
            poly_pad $x $ln $pad0
        }
    }
    # on a side without a dummy the gate bar stops half of M1.b short of the
    # outer column's centre, so that the gate of a finger abutted there
    # can be another net
    set half [expr {$cut / 2}]
    set bar0 [expr {$left ? 0 : [lindex $columns 0] + $half + [rule M1.b] / 2}]
    set bar1 [expr {$right_dummy ? $right : [lindex $columns end] + $half - [rule M1.b] / 2}]
    rect metal1 $bar0 $gate_bar0 $bar1 $gate_bar1

    # source and drain columns with their straps
    set cont [dict get $layers cont]
    foreach col $columns {
        rect $cont $col $enclosure [expr {$col + $cut}] [expr {$hc - $enclosure}]
        rect metal1 $col $column_bottom [expr {$col + $cut}] $strap1
    }
    set first [lindex $columns 0]
    set last [expr {[lindex $columns end] + $cut}]
    set source [list $first $strap0 [expr {[lindex $columns 1] + $cut}] $strap1]
    set drain [list [lindex $columns end-1] $strap0 $last $strap1]
    if {$left} {
        rect metal1 {*}$source
    } else {
        set source [list $first $strap0 [expr {$first + $cut}] $strap1]
    }
    if {$right_dummy} {
        rect metal1 {*}$drain
    } else {
        set drain [list [expr {$last - $cut}] $strap0 $last $strap1]
    }

    # body tie
    if {$tap} {
        rect [dict get $layers tap] 0 $tap0 $right $tap1
        rect [dict get $layers tapcont] $enclosure [expr {$tap0 + $enclosure}] [expr {$right - $enclosure}] [expr {$tap1 - $enclosure}]
        rect metal1 0 $tap_metal0 $right $tap_metal1
    }

    set bottom [expr {min($gate_pad0, -[rule Gat.c])}]
    set well [dict get $layers well]
    if {$well ne ""} {
        set base [expr {$tap ? $tap0 : 0}]
        rect $well -$well_margin [expr {$base - $well_margin}] [expr {$right + $well_margin}] [expr {$hc + $well_margin}]
        set bottom [expr {min($bottom, $base - $well_margin)}]
    } elseif {$tap} {
        set bottom [expr {min($bottom, $tap0)}]
    }

    pin D metal1 {*}$drain 1
    pin G metal1 $bar0 $gate_bar0 $bar1 $gate_bar1 2
    pin S metal1 {*}$source 3
    if {$tap} {
        pin B metal1 0 $tap_metal0 $right $tap_metal1 4
    }

    # the box runs through the centres of the outer columns, so that
    # abutted fingers can share a column, and over the drawn cell across the row
    abutment [expr {$first + $half}] $bottom [expr {[lindex $columns end] + $half}] $pad1
    return $name
}

# a contacted poly pad from y upwards, at least Cnt.a plus two Cnt.d wide,
# centred on a gate
proc kaktil::poly_pad {x l y} {
    set cut [rule Cnt.a]
    set enclosure [rule Cnt.d]
    set endcap [rule M1.c1]
    set width [expr {max($l, $cut + 2 * $enclosure)}]
    set x1 [expr {$x - [half_down [expr {$width - $l}]]}]
    set x2 [expr {$x1 + $width}]
    rect poly $x1 $y $x2 [expr {$y + $cut + 2 * $enclosure}]
    set cx [expr {$x1 + [half_down [expr {$width - $cut}]]}]
    set cy [expr {$y + $enclosure}]
    rect pc $cx $cy [expr {$cx + $cut}] [expr {$cy + $cut}]
    rect metal1 [expr {min($x1, $cx - $enclosure)}] [expr {$cy - $endcap}] [expr {max($x2, $cx + $cut + $enclosure)}] [expr {$cy + $cut + $endcap}]
}

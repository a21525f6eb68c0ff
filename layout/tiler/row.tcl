# A row of fingers on one diffusion. Finger i has its gate between the
# contact columns i + 1 and i + 2 at the finger pitch; odd fingers are
# mirrored, so each inner column is shared by two fingers, odd columns are
# sources and even columns drains. Only the two end fingers draw a dummy,
# tied to the column beside it. Sources join on a Metal1 bar above the row
# and drains on a Metal2 bar through a Via1 on each drain column, or a
# stack of them that carries the drain current, which crosses the source
# columns.

namespace eval kaktil::tiler {
    variable row_most 16
}

proc kaktil::tiler::row_name {type w l count} {
    set kind [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
    return "kaktil_row_${kind}_w[kaktil::size_tag $w]_l[kaktil::size_tag $l]_n$count"
}

# the abutment box of the cell being drawn, in nanometres
proc kaktil::tiler::abutment_box {name} {
    set box [property FIXED_BBOX]
    if {[llength $box] != 4} {
        error "$name has no abutment box"
    }
    return [lmap value $box {expr {round($value * 1000)}}]
}

# the contact columns of a row of count fingers as {column net fingers}:
# S on odd columns and D on even ones, the end columns of the dummies on
# the net beside them, and the fingers whose current each column carries
proc kaktil::tiler::row_columns {count} {
    set last [expr {$count + 2}]
    set columns {}
    for {set k 0} {$k <= $last} {incr k} {
        set j [expr {$k == 0 ? 1 : ($k == $last ? $last - 1 : $k)}]
        set fingers 0
        foreach i [list [expr {$k - 2}] [expr {$k - 1}]] {
            if {$k > 0 && $k < $last && $i >= 0 && $i < $count} {
                incr fingers
            }
        }
        lappend columns [list $k [expr {$j % 2 ? "S" : "D"}] $fingers]
    }
    return $columns
}

# the Via1 cuts stacked on each drain column that carry current uA through
# the row, from the rule table
proc kaktil::tiler::row_drain_cuts {count current} {
    set most 0
    foreach column [row_columns $count] {
        lassign $column k net fingers
        if {$net eq "D"} {
            set most [expr {max($most, $fingers)}]
        }
    }
    return [kaktil::via1_cuts [expr {double($current) * $most / $count}]]
}

# positions of a row's straps in nanometres, from the finger and the rules:
# the drain pads on the finger's strap level, tall enough for cuts Via1
# cuts stacked, the source bar M1.b above them
proc kaktil::tiler::row_geometry {wn ln {cuts 1}} {
    set finger [kaktil::mos_geometry $wn $ln 0 0]
    set via [kaktil::rule V1.a]
    set drain_bar0 [dict get $finger strap0]
    set drain_bar1 [expr {$drain_bar0 + $cuts * $via + ($cuts - 1) * [kaktil::rule V1.b] + 2 * [kaktil::rule V1.c1]}]
    set source_height [expr {[kaktil::rule Cnt.a] + 2 * [kaktil::rule M1.c1]}]
    set source_bar0 [expr {$drain_bar1 + [kaktil::rule M1.b]}]
    if {$cuts > 1} {
        # a drain bar of more than one cut is a wide line, so the Metal2
        # pad of a tap centred on the source bar keeps M2.e from it
        set pad [expr {$via / 2 + max([kaktil::rule M2.c], [kaktil::rule V2.c])}]
        set source_bar0 [expr {max($source_bar0, $drain_bar1 + [kaktil::rule M2.e] + $pad - $source_height / 2)}]
    }
    set source_bar1 [expr {$source_bar0 + $source_height}]
    return [dict create pitch [dict get $finger pitch] cut [dict get $finger cut] \
        column_top [dict get $finger strap1] gate_bar0 [dict get $finger gate_bar0] gate_bar1 [dict get $finger gate_bar1] \
        drain_bar0 $drain_bar0 drain_bar1 $drain_bar1 source_bar0 $source_bar0 source_bar1 $source_bar1 \
        via_pad_x [expr {$via / 2 + [kaktil::rule V1.c]}] via_half [expr {$via / 2 + [dict get $kaktil::vias metal1 border]}] \
        via_pitch [expr {$via + [kaktil::rule V1.b]}] cuts $cuts m2_area [kaktil::rule M2.d]]
}

# options may hold current, the rule table's name of the row's DC current
# in uA, which sets the Via1 cuts of the drain columns
proc kaktil::tiler::row {type w l count dir {options {}}} {
    variable row_most
    set cell row
    kaktil::choice $cell type $type {sg13_lv_nmos sg13_lv_pmos}
    set wn [kaktil::length $cell W $w [kaktil::rule_um Act.a] 10]
    set ln [kaktil::length $cell L $l [kaktil::rule_um Gat.a] 10]
    kaktil::count $cell count $count 1 $row_most
    set name [row_name $type $w $l $count]
    set cuts 1
    if {[dict exists $options current]} {
        set cuts [row_drain_cuts $count [kaktil::current [dict get $options current]]]
    }
    set geometry [row_geometry $wn $ln $cuts]
    dict with geometry {}
    # the fingers that the folder lacks are saved before the row is drawn;
    # a mirrored finger draws its dummy on its own other side
    set fingers {}
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$i == 0}]
        set right [expr {$i == $count - 1}]
        if {$i % 2} {
            lassign [list $right $left] left right
        }
        set finger [kaktil::mos_name $type $w $l 0 $left $right]
        if {![file exists [file join $dir $finger.mag]]} {
            kaktil::mos_finger $type $w $l 0 $left $right
            kaktil::finish $finger $dir
        }
        if {![dict exists $boxes $finger]} {
            load [file join $dir $finger] -silent
            dict set boxes $finger [abutment_box $finger]
        }
        lappend fingers $finger
    }

    # fingers abutted box to box from column 0 at x = 0
    kaktil::start $name
    addpath $dir
    set x 0
    set bottom 0
    set top 0
    for {set i 0} {$i < $count} {incr i} {
        set finger [lindex $fingers $i]
        lassign [dict get $boxes $finger] b0 y0 b1 y1
        box 0 0 0 0
        if {$i % 2} {
            getcell $finger h child 0 0 parent [kaktil::um [expr {$x + $b1}]] 0
        } else {
            getcell $finger child 0 0 parent [kaktil::um [expr {$x - $b0}]] 0
        }
        incr x [expr {$b1 - $b0}]
        set bottom [expr {min($bottom, $y0)}]
        set top [expr {max($top, $y1)}]
    }
    if {$x != ($count + 2) * $pitch} {
        error "$name: the fingers span $x nm, not [expr {$count + 2}] pitches of $pitch nm"
    }

    # source columns up to their bar, drain columns onto theirs; the end
    # columns of the dummies take the net of the column beside them
    set sources {}
    set drains {}
    foreach column [row_columns $count] {
        lassign $column k net
        lappend [expr {$net eq "S" ? "sources" : "drains"}] [expr {$k * $pitch}]
    }
    set half [expr {$cut / 2}]
    foreach c $sources {
        kaktil::rect metal1 [expr {$c - $half}] $column_top [expr {$c + $half}] $source_bar0
    }
    kaktil::rect metal1 [expr {[lindex $sources 0] - $half}] $source_bar0 [expr {[lindex $sources end] + $half}] $source_bar1
    set first [expr {($drain_bar0 + $drain_bar1) / 2 - ($cuts - 1) * $via_pitch / 2}]
    foreach c $drains {
        kaktil::rect metal1 [expr {$c - $via_pad_x}] $drain_bar0 [expr {$c + $via_pad_x}] $drain_bar1
        for {set i 0} {$i < $cuts} {incr i} {
            set cy [expr {$first + $i * $via_pitch}]
            kaktil::rect via1 [expr {$c - $via_half}] [expr {$cy - $via_half}] [expr {$c + $via_half}] [expr {$cy + $via_half}]
        }
    }
    # a lone drain column widens its bar to the least Metal2 area
    set d0 [expr {[lindex $drains 0] - $via_pad_x}]
    set d1 [expr {[lindex $drains end] + $via_pad_x}]
    set least [expr {int(ceil(double($m2_area) / ($drain_bar1 - $drain_bar0) / 10)) * 10}]
    if {$d1 - $d0 < $least} {
        set grow [expr {(($least - ($d1 - $d0)) / 10 + 1) * 5}]
        set d0 [expr {$d0 - $grow}]
        set d1 [expr {$d1 + $grow}]
    }
    kaktil::rect metal2 $d0 $drain_bar0 $d1 $drain_bar1

    # ports on the bars, the gate on a copy of the fingers' gate bar
    kaktil::pin S metal1 [expr {[lindex $sources 0] - $half}] $source_bar0 [expr {[lindex $sources end] + $half}] $source_bar1 1
    kaktil::pin D metal2 $d0 $drain_bar0 $d1 $drain_bar1 2
    kaktil::rect metal1 0 $gate_bar0 $x $gate_bar1
    kaktil::pin G metal1 0 $gate_bar0 $x $gate_bar1 3

    kaktil::abutment 0 $bottom $x [expr {max($top, $source_bar1)}]
    return $name
}

# A binary-weighted capacitor array of MIM units (edge 0) in a common
# centroid, inside a ring of dummy units.
#
# Sections: k = 0 .. bits-1 of multiplier x 2^k units, and a fixed base
# section F of base units where base > 0. With halves = 2 each section is
# a differential pair of sections, P and N, of that many units each. The
# units fill point-symmetric pairs of slots column by column (see
# cap_sequence), the least section first; in a pair both units belong to
# one section, and with halves = 2 one is P and the other N. A section of
# an odd count (halves = 1) takes the centre slot of an odd grid, so only
# one may be odd. Slots left over hold dummy units.
#
# Every slot is wired alike. A unit's top plate comes down a TopMetal1
# stub of the plate's width to a TopVia1, a Metal5 bar across the slot
# and a Via4 onto its track; its bottom plate reaches its track through a
# Metal5 bar along its lower edge and a Via4. Under each column run the
# Metal4 tracks of the nets that it holds and SH, each up to the top of
# the highest bottom plate of its net, so that every unit has its own
# top-plate track under its whole bottom plate. Only the x of the two
# Via4 cuts differs from slot to slot. A Metal3 strip under each column,
# tied to SH, shields the tracks and the bottom plates from what is
# routed under the array; TopMetal2 is left free. The tracks end on
# Metal3 buses below the array, one a net, which carry the port labels.
# Dummy units have both plates on SH.
#
# cap_bank holds several capacitors in one array, each with its own bits,
# multiplier and base and its ports prefixed C1_, C2_ and so on, inside
# one ring of dummies on one SH. The sections of the first capacitor fill
# the slots from the centre, then those of the next around them. They are
# not taken in turn by bit, because units side by side couple through
# their plates, and between two capacitors that is a path between their
# nodes, so two capacitors must meet along few units. A bank of one
# capacitor is the cap_array of its parameters, name and ports alike.

namespace eval kaktil::tiler {
    variable array_bits_most 5
    variable array_multiplier_most 16
    variable array_base_most 32
    variable array_side_most 10
    # units of all sections together, without the dummies: the extraction
    # of a few hundred MIM units takes minutes
    variable array_units_most 256
    variable array_capacitors_most 4
}

proc kaktil::tiler::cap_array_name {w l bits multiplier base halves} {
    return [cap_bank_name $w $l [list [list $bits $multiplier $base]] $halves]
}

proc kaktil::tiler::cap_bank_name {w l capacitors halves} {
    set name "kaktil_caparray_w[kaktil::size_tag $w]_l[kaktil::size_tag $l]"
    foreach capacitor $capacitors {
        lassign $capacitor bits multiplier base
        append name _b${bits}_m${multiplier}_f$base
    }
    return ${name}_h$halves
}

# the port prefix of capacitor i (from 0) of a bank of count
proc kaktil::tiler::cap_prefix {i count} {
    return [expr {$count > 1 ? "C[expr {$i + 1}]_" : ""}]
}

# the net of plate T or B of a section-half, the section's prefix first
proc kaktil::tiler::cap_net {plate name half} {
    if {[regexp {^(C[0-9]+_)(.+)$} $name -> prefix section]} {
        return $prefix$plate$section$half
    }
    return $plate$name$half
}

# the sections as {name units} in placing order: 0 .. bits-1, then F
proc kaktil::tiler::cap_sections {bits multiplier base} {
    set sections {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend sections [list $k [expr {$multiplier << $k}]]
    }
    if {$base > 0} {
        lappend sections [list F $base]
    }
    return $sections
}

# the sections of a bank as {name units} in placing order: those of the
# first capacitor in its own order, then those of the next
proc kaktil::tiler::cap_bank_sections {capacitors} {
    set count [llength $capacitors]
    set sections {}
    set i 0
    foreach capacitor $capacitors {
        foreach section [cap_sections {*}$capacitor] {
            lassign $section name units
            lappend sections [list [cap_prefix $i $count]$name $units]
        }
        incr i
    }
    return $sections
}

# the port names: T and B of each section (with P and N for halves = 2),
# then SH
proc kaktil::tiler::cap_ports {bits multiplier base halves} {
    return [cap_bank_ports [list [list $bits $multiplier $base]] $halves]
}

# the ports of a bank: capacitor by capacitor, each as cap_ports names
# them with its prefix, then SH
proc kaktil::tiler::cap_bank_ports {capacitors halves} {
    set ports {}
    set i 0
    foreach capacitor $capacitors {
        set prefix [cap_prefix $i [llength $capacitors]]
        foreach section [cap_sections {*}$capacitor] {
            set name [lindex $section 0]
            foreach half [expr {$halves == 2 ? {P N} : {{}}}] {
                lappend ports [cap_net T $prefix$name $half] [cap_net B $prefix$name $half]
            }
        }
        incr i
    }
    lappend ports SH
    return $ports
}

# the inner slots of a grid in the order that sections fill them, each
# {r c mr mc} with its point mirror: the middle column's lower half first,
# then the columns left of it from the centre outwards, each from the
# bottom up
proc kaktil::tiler::cap_sequence {columns rows} {
    set order {}
    if {$columns % 2} {
        set mid [expr {$columns / 2}]
        for {set r 0} {$r < $rows / 2} {incr r} {
            lappend order [list $r $mid [expr {$rows - 1 - $r}] $mid]
        }
    }
    for {set c [expr {$columns / 2 - 1}]} {$c >= 0} {incr c -1} {
        for {set r 0} {$r < $rows} {incr r} {
            lappend order [list $r $c [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
        }
    }
    return $order
}

# fills a grid of columns x rows: each section takes the next pairs of
# the sequence, a section of odd count the centre first; with halves = 2
# one slot of a pair is P and its mirror N, P on the left in even columns
# and on the right in odd ones. Returns the rows (row 0 at the bottom) of
# entries {} (dummy) or {section half}.
proc kaktil::tiler::cap_fill {sections halves columns rows} {
    set grid [lrepeat $rows [lrepeat $columns {}]]
    set sequence [cap_sequence $columns $rows]
    set next 0
    foreach section $sections {
        lassign $section name units
        if {$halves == 1 && $units % 2} {
            lset grid [expr {$rows / 2}] [expr {$columns / 2}] [list $name {}]
            incr units -1
        }
        set pairs [expr {$halves == 2 ? $units : $units / 2}]
        for {set i 0} {$i < $pairs} {incr i} {
            lassign [lindex $sequence $next] r c mr mc
            incr next
            set first {}
            set second {}
            if {$halves == 2} {
                lassign [expr {$c % 2 ? {N P} : {P N}}] first second
            }
            lset grid $r $c [list $name $first]
            lset grid $mr $mc [list $name $second]
        }
    }
    return $grid
}

# the nets that a column of a filled grid holds
proc kaktil::tiler::cap_column_nets {grid c} {
    set nets {}
    foreach row $grid {
        set entry [lindex $row $c]
        if {$entry ne ""} {
            lassign $entry name half
            lappend nets [cap_net T $name $half] [cap_net B $name $half]
        }
    }
    return [lsort -unique $nets]
}

# the inner grid for the sections: of the sizes that hold every unit,
# with both sides odd where a unit takes the centre (halves = 1 and an odd
# section) or an odd number of dummies leaves it free, the least area,
# then the fewest nets over all columns, then the squarest
proc kaktil::tiler::cap_grid {bits multiplier base halves px py} {
    return [cap_bank_grid [list [list $bits $multiplier $base]] $halves $px $py]
}

proc kaktil::tiler::cap_bank_grid {capacitors halves px py} {
    set sections [cap_bank_sections $capacitors]
    set odd {}
    set count 0
    foreach section $sections {
        lassign $section name units
        incr count [expr {$halves * $units}]
        if {$halves == 1 && $units % 2} {
            lappend odd $name
        }
    }
    if {[llength $odd] > 1} {
        error "cap_array: sections [join $odd { and }] have odd unit counts; with halves = 1 at most one section may be odd, as only one takes the centre"
    }
    set best {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        set spare [expr {$columns * $rows - $count}]
        if {[llength $odd] || $spare % 2} {
            if {$rows % 2 == 0} {
                continue
            }
            if {$columns % 2 == 0} {
                incr columns
            }
        }
        set grid [cap_fill $sections $halves $columns $rows]
        set area [expr {($columns + 2) * ($rows + 2) * double($px) * $py}]
        set nets 0
        for {set c 0} {$c < $columns} {incr c} {
            incr nets [llength [cap_column_nets $grid $c]]
        }
        set skew [expr {abs(log(($columns + 2) * double($px) / (($rows + 2) * double($py))))}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-3
            || (abs($area - [lindex $best 0]) <= 1e-3 && ($nets < [lindex $best 1]
                || ($nets == [lindex $best 1] && $skew < [lindex $best 2])))} {
            set best [list $area $nets $skew $grid]
        }
    }
    return [lindex $best 3]
}

# the tracks of each column of the whole grid (ring included), left to
# right: half of its bottom-plate nets, then SH, each top-plate net and SH
# in turn, then the other bottom-plate nets. Every top-plate track thus
# has SH on both sides, so its coupling to the bottom plates above it
# does not depend on which tracks a column holds, and the block of top
# tracks is centred under the plates. Each track is {net offset top},
# offset the x from the slot centre in nm and top the highest row that
# the net reaches in that column.
proc kaktil::tiler::cap_column_tracks {grid} {
    set pitch [expr {[kaktil::rule M4.a] + [kaktil::rule M4.b]}]
    set columns [llength [lindex $grid 0]]
    set last [expr {[llength $grid] - 1}]
    set result {}
    for {set c 0} {$c < $columns} {incr c} {
        set top [dict create]
        set tops {}
        set bottoms {}
        set r 0
        foreach row $grid {
            set entry [lindex $row $c]
            if {$entry ne ""} {
                lassign $entry name half
                set net [cap_net T $name $half]
                dict set top $net $r
                lappend tops $net
                set net [cap_net B $name $half]
                dict set top $net $r
                lappend bottoms $net
            }
            incr r
        }
        set tops [lsort -unique $tops]
        set bottoms [lsort -unique $bottoms]
        set left [lrange $bottoms 0 [expr {[llength $bottoms] / 2 - 1}]]
        set right [lrange $bottoms [expr {[llength $bottoms] / 2}] end]
        set nets [concat $left SH]
        foreach net $tops {
            lappend nets $net SH
        }
        set nets [concat $nets $right]
        dict set top SH $last
        set centre [expr {[llength $left] + [llength $tops]}]
        set tracks {}
        set i 0
        foreach net $nets {
            lappend tracks [list $net [expr {($i - $centre) * $pitch}] [dict get $top $net]]
            incr i
        }
        lappend result $tracks
    }
    return $result
}

# the inner grid inside a ring of dummies
proc kaktil::tiler::cap_ringed {inner} {
    set columns [expr {[llength [lindex $inner 0]] + 2}]
    set grid [list [lrepeat $columns {}]]
    foreach row $inner {
        lappend grid [concat [list {}] $row [list {}]]
    }
    lappend grid [lrepeat $columns {}]
    return $grid
}

# the order of the buses: the nets of the first group, SH, the nets of
# the second, so that T and B of one section-half never lie side by side.
# With halves the first group is T of P and B of N, and the second T of N
# and B of P: in a differential use, where a P section runs from the
# positive node to a switch onto the negative node and its N mirror the
# other way, the nets beside each other reach one node. A prefix C1_ and
# so on is passed over.
proc kaktil::tiler::cap_order {nets} {
    set first {}
    set second {}
    foreach net [lsort $nets] {
        if {$net eq "SH"} {
            continue
        }
        regsub {^C[0-9]+_} $net {} bare
        if {[regexp {^(T.*P|B.*N)$} $bare] || [regexp {^T[^PN]*$} $bare]} {
            lappend first $net
        } else {
            lappend second $net
        }
    }
    return [concat $first SH $second]
}

# the buses from the array down, each capacitor's in cap_order with an SH
# bus between two capacitors, so that no bus lies beside one of another
# capacitor; SH may thus come more than once
proc kaktil::tiler::cap_track_nets {ports} {
    set groups [dict create]
    foreach net $ports {
        if {$net eq "SH"} {
            continue
        }
        set prefix {}
        regexp {^(C[0-9]+_)} $net -> prefix
        dict lappend groups $prefix $net
    }
    set order {}
    foreach prefix [lsort -dictionary [dict keys $groups]] {
        if {[llength $order]} {
            lappend order SH
        }
        lappend order {*}[cap_order [dict get $groups $prefix]]
    }
    return $order
}

# the slot of a unit with sides wn x ln nm and n tracks, in nm, with the
# MIM's lower left corner at the origin: the pitches px and py, the slot's
# centre cx and sides sx0 and sx1, and the heights of the wiring below
# the MIM. The lower slot's top plate ends at -drop; the stub starts TM1.b
# above it, the TopVia1 TV1.d above that, and the bottom plate's Metal5
# the wide-metal space above the pad. unit_width is the leaf's box.
proc kaktil::tiler::cap_slot {wn ln n} {
    set grid_nm [kaktil::rule grid]
    set plate_x [kaktil::mim_plate_ext $wn]
    set plate_y [kaktil::mim_plate_ext $ln]
    set tm1_space [kaktil::rule TM1.b]
    set m5_space [kaktil::rule M5.f]
    set m5_enc [kaktil::rule MIM.c]
    set unit_width [expr {$wn + 2 * max([kaktil::half_up [kaktil::rule kaktil.mim_gap]], $plate_x + [kaktil::half_up $tm1_space])}]
    set pitch4 [expr {[kaktil::rule M4.a] + [kaktil::rule M4.b]}]
    # the Via4 of the outer tracks inside the Metal5 bars, which stop half
    # the wide-metal space short of the slot's sides
    set px [expr {max($unit_width, ($n - 1) * $pitch4 + [kaktil::rule M4.a] + $m5_space)}]
    set px [expr {(($px + 2 * $grid_nm - 1) / (2 * $grid_nm)) * 2 * $grid_nm}]
    set cx [expr {($wn / 2 / $grid_nm) * $grid_nm}]
    set tv0 [expr {$tm1_space + [kaktil::rule TV1.d]}]
    set pad0 [expr {$tv0 - [kaktil::rule TV1.c]}]
    set pad1 [expr {$tv0 + [kaktil::rule TV1.a] + [kaktil::rule TV1.c]}]
    set drop [expr {$pad1 + $m5_space + $m5_enc}]
    set plate_y0 [expr {-$m5_enc}]
    return [dict create unit_width $unit_width px $px py [expr {$drop + $ln + $plate_y}] \
        cx $cx sx0 [expr {$cx - $px / 2}] sx1 [expr {$cx + $px / 2}] plate_x $plate_x plate_y $plate_y \
        T_low [expr {-$drop}] stub_y0 [expr {$tm1_space - $drop}] tv_y0 [expr {$tv0 - $drop}] \
        pad_y0 [expr {$pad0 - $drop}] pad_y1 [expr {$pad1 - $drop}] plate_y0 $plate_y0 \
        bar_y1 [expr {$plate_y0 + [kaktil::rule V4.a] + 2 * [kaktil::rule V4.c1]}] \
        bar_x0 [expr {$cx - $px / 2 + $m5_space / 2}] bar_x1 [expr {$cx + $px / 2 - $m5_space / 2}]]
}

# checks the parameters and returns the unit's sides in nm; a bad one
# stops with its name and limit
proc kaktil::tiler::cap_params {w l bits multiplier base halves} {
    variable array_bits_most
    variable array_multiplier_most
    variable array_base_most
    variable array_side_most
    variable array_units_most
    set cell cap_array
    set wn [kaktil::length $cell W $w [kaktil::rule_um MIM.a] $array_side_most]
    set ln [kaktil::length $cell L $l [kaktil::rule_um MIM.a] $array_side_most]
    if {$wn * $ln < [kaktil::rule MIM.f]} {
        error "$cell: W x L = [format %.4f [expr {$wn * $ln / 1e6}]] um2 is below the minimum MIM area of [expr {[kaktil::rule MIM.f] / 1e6}] um2"
    }
    kaktil::count $cell bits $bits 1 $array_bits_most
    kaktil::count $cell multiplier $multiplier 1 $array_multiplier_most
    kaktil::count $cell base $base 0 $array_base_most
    kaktil::choice $cell halves $halves {1 2}
    set units [expr {$halves * ($multiplier * ((1 << $bits) - 1) + $base)}]
    if {$units > $array_units_most} {
        error "$cell: $units units are above the most of $array_units_most (halves x (multiplier x (2^bits - 1) + base) with bits = $bits, multiplier = $multiplier, base = $base and halves = $halves)"
    }
    return [list $wn $ln]
}

# the same for a bank; a bank of one capacitor is checked as its cap_array
proc kaktil::tiler::cap_bank_params {w l capacitors halves} {
    variable array_bits_most
    variable array_multiplier_most
    variable array_base_most
    variable array_side_most
    variable array_units_most
    variable array_capacitors_most
    set cell cap_bank
    if {[catch {llength $capacitors} count]} {
        error "$cell: capacitors = '$capacitors' is not a list"
    }
    kaktil::count $cell capacitors $count 1 $array_capacitors_most
    set i 0
    foreach capacitor $capacitors {
        incr i
        if {[catch {llength $capacitor} size] || $size != 3} {
            error "$cell: capacitor C$i = '$capacitor' is not {bits multiplier base}"
        }
    }
    if {$count == 1} {
        return [cap_params $w $l {*}[lindex $capacitors 0] $halves]
    }
    set wn [kaktil::length $cell W $w [kaktil::rule_um MIM.a] $array_side_most]
    set ln [kaktil::length $cell L $l [kaktil::rule_um MIM.a] $array_side_most]
    if {$wn * $ln < [kaktil::rule MIM.f]} {
        error "$cell: W x L = [format %.4f [expr {$wn * $ln / 1e6}]] um2 is below the minimum MIM area of [expr {[kaktil::rule MIM.f] / 1e6}] um2"
    }
    set units 0
    set named {}
    set i 0
    foreach capacitor $capacitors {
        incr i
        lassign $capacitor bits multiplier base
        kaktil::count $cell "C$i bits" $bits 1 $array_bits_most
        kaktil::count $cell "C$i multiplier" $multiplier 1 $array_multiplier_most
        kaktil::count $cell "C$i base" $base 0 $array_base_most
        incr units [expr {$multiplier * ((1 << $bits) - 1) + $base}]
        lappend named "C$i bits = $bits, multiplier = $multiplier, base = $base"
    }
    kaktil::choice $cell halves $halves {1 2}
    set units [expr {$halves * $units}]
    if {$units > $array_units_most} {
        error "$cell: $units units are above the most of $array_units_most (halves x the sum over the capacitors of multiplier x (2^bits - 1) + base with [join $named {, }] and halves = $halves)"
    }
    return [list $wn $ln]
}

proc kaktil::tiler::cap_array {w l bits multiplier base halves dir} {
    lassign [cap_params $w $l $bits $multiplier $base $halves] wn ln
    return [cap_draw $w $l $wn $ln [list [list $bits $multiplier $base]] $halves $dir]
}

proc kaktil::tiler::cap_bank {w l capacitors halves dir} {
    lassign [cap_bank_params $w $l $capacitors $halves] wn ln
    return [cap_draw $w $l $wn $ln $capacitors $halves $dir]
}

proc kaktil::tiler::cap_draw {w l wn ln capacitors halves dir} {
    set name [cap_bank_name $w $l $capacitors $halves]
    set ports [cap_bank_ports $capacitors $halves]
    set nets [cap_track_nets $ports]

    # the grid is chosen at the slot of every net's track, and the slot
    # then drawn for the fullest column
    set full [cap_slot $wn $ln [llength $ports]]
    set grid [cap_ringed [cap_bank_grid $capacitors $halves [dict get $full px] [dict get $full py]]]

    # the unit and its box, saved once the parameters are known good
    set unit [kaktil::mim_name $w $l 0]
    if {![file exists [file join $dir $unit.mag]]} {
        kaktil::mim_unit $w $l 0
        kaktil::finish $unit $dir
    }
    load [file join $dir $unit] -silent
    lassign [abutment_box $unit] b0 - b1 -
    set column_tracks [cap_column_tracks $grid]
    set reach 0
    foreach tracks $column_tracks {
        foreach track $tracks {
            set reach [expr {max($reach, abs([lindex $track 1]))}]
        }
    }
    # a slot as wide as for 2 reach / pitch + 1 tracks centred on it
    set geometry [cap_slot $wn $ln [expr {2 * $reach / ([kaktil::rule M4.a] + [kaktil::rule M4.b]) + 1}]]
    dict with geometry {}
    if {$b1 - $b0 != $unit_width} {
        error "$name: the unit $unit is [expr {$b1 - $b0}] nm wide, not the $unit_width nm of the slot's rule"
    }
    set grid_nm [kaktil::rule grid]
    set m5_space [kaktil::rule M5.f]
    set m5_enc [kaktil::rule MIM.c]
    set tm1_space [kaktil::rule TM1.b]
    set tv1 [kaktil::rule TV1.a]
    set v4 [kaktil::rule V4.a]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]

    kaktil::start $name
    addpath $dir
    set v4_border [dict get $kaktil::vias metal4 border]
    set tv1_border [dict get $kaktil::vias metal5 border]
    set half_v4 [expr {$v4 / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set entry [lindex $grid $r $c]
            # the first SH track of the column serves the dummies and lines
            set offsets [dict create]
            foreach track [lindex $column_tracks $c] {
                if {![dict exists $offsets [lindex $track 0]]} {
                    dict set offsets [lindex $track 0] [lindex $track 1]
                }
            }
            if {$entry eq ""} {
                set top SH
                set bottom SH
            } else {
                lassign $entry section half
                set top [cap_net T $section $half]
                set bottom [cap_net B $section $half]
            }
            set ox [expr {$c * $px}]
            set oy [expr {$r * $py}]
            box 0 0 0 0
            getcell $unit child 0 0 parent [kaktil::um $ox] [kaktil::um $oy]
            # top plate: stub, TopVia1, pad, Via4
            kaktil::rect metal6 [expr {$ox - $plate_x}] [expr {$oy + $stub_y0}] [expr {$ox + $wn + $plate_x}] [expr {$oy - $plate_y}]
            kaktil::rect metal5 [expr {$ox + $bar_x0}] [expr {$oy + $pad_y0}] [expr {$ox + $bar_x1}] [expr {$oy + $pad_y1}]
            set tvx [expr {$ox + $cx - $tv1 / 2}]
            kaktil::rect via5 [expr {$tvx - $tv1_border}] [expr {$oy + $tv_y0 - $tv1_border}] \
                [expr {$tvx + $tv1 + $tv1_border}] [expr {$oy + $tv_y0 + $tv1 + $tv1_border}]
            set x [expr {$ox + $cx + [dict get $offsets $top]}]
            set y [expr {$oy + ($pad_y0 + $pad_y1) / 2}]
            kaktil::rect via4 [expr {$x - $half_v4 - $v4_border}] [expr {$y - $half_v4 - $v4_border}] \
                [expr {$x + $half_v4 + $v4_border}] [expr {$y + $half_v4 + $v4_border}]
            # bottom plate: bar, Via4
            kaktil::rect metal5 [expr {$ox + $bar_x0}] [expr {$oy + $plate_y0}] [expr {$ox + $bar_x1}] [expr {$oy + $bar_y1}]
            set x [expr {$ox + $cx + [dict get $offsets $bottom]}]
            set y [expr {$oy + ($plate_y0 + $bar_y1) / 2}]
            kaktil::rect via4 [expr {$x - $half_v4 - $v4_border}] [expr {$y - $half_v4 - $v4_border}] \
                [expr {$x + $half_v4 + $v4_border}] [expr {$y + $half_v4 + $v4_border}]
            # a Metal5 line on SH between the bottom plate and the pad of
            # the slot above, so that no unit's bottom plate sees the top
            # plate of the unit above it
            if {$r < $rows - 1} {
                set y0 [expr {$oy + $ln + $m5_enc + $m5_space}]
                kaktil::rect metal5 [expr {$ox + $bar_x0}] $y0 [expr {$ox + $bar_x1}] [expr {$y0 + $v4 + 2 * $v4_border}]
                set x [expr {$ox + $cx + [dict get $offsets SH]}]
                kaktil::rect via4 [expr {$x - $half_v4 - $v4_border}] $y0 [expr {$x + $half_v4 + $v4_border}] [expr {$y0 + $v4 + 2 * $v4_border}]
            }
        }
    }

    # tracks from the header to the top slot's pad, shield strips, buses
    set m3_wide [kaktil::rule M3.f]
    set top_y [expr {($rows - 1) * $py + $ln + $m5_enc}]
    set array_y0 [expr {$T_low}]
    set v3 [kaktil::rule V3.a]
    set v3_border [dict get $kaktil::vias metal3 border]
    set v3_end [kaktil::rule V3.c1]
    set half_m4 [expr {[kaktil::rule M4.a] / 2}]
    set bus_pitch [expr {[kaktil::rule M3.a] + [kaktil::rule M3.b]}]
    set bus_top [expr {$array_y0 - $m3_wide}]
    set bus_y [dict create]
    set bus_x [dict create]
    set index 0
    foreach net $nets {
        dict lappend bus_y $net [expr {$bus_top - $half_m4 - $index * $bus_pitch}]
        incr index
    }
    set c 0
    foreach tracks $column_tracks {
        foreach track $tracks {
            lassign $track net offset top
            set x [expr {$c * $px + $cx + $offset}]
            set ys [dict get $bus_y $net]
            dict lappend bus_x $net $x
            set low [tcl::mathfunc::min {*}$ys]
            kaktil::rect metal4 [expr {$x - $half_m4}] [expr {$low - $v3 / 2 - $v3_end}] [expr {$x + $half_m4}] [expr {$top * $py + $ln + $m5_enc}]
            foreach yc $ys {
                kaktil::rect via3 [expr {$x - $v3 / 2 - $v3_border}] [expr {$yc - $v3 / 2 - $v3_border}] \
                    [expr {$x + $v3 / 2 + $v3_border}] [expr {$yc + $v3 / 2 + $v3_border}]
            }
            if {$net eq "SH"} {
                # the column's shield strip, tied to SH in the lowest slot
                set ox [expr {$c * $px}]
                kaktil::rect metal3 [expr {$ox + $sx0 + $m3_wide / 2}] $array_y0 [expr {$ox + $sx1 - $m3_wide / 2}] $top_y
                set y [expr {($pad_y1 + $plate_y0) / 2}]
                kaktil::rect via3 [expr {$x - $v3 / 2 - $v3_border}] [expr {$y - $v3 / 2 - $v3_border}] \
                    [expr {$x + $v3 / 2 + $v3_border}] [expr {$y + $v3 / 2 + $v3_border}]
            }
        }
        incr c
    }
    dict for {net ys} $bus_y {
        set xs [lsort -integer [dict get $bus_x $net]]
        # a bus of one track reaches the least Metal3 area
        set x0 [expr {[lindex $xs 0] - $v3 / 2 - $v3_end}]
        set x1 [expr {[lindex $xs end] + $v3 / 2 + $v3_end}]
        set least [kaktil::half_up [expr {[kaktil::rule M3.d] / [kaktil::rule M3.a] - ($x1 - $x0)}]]
        if {$least > 0} {
            incr x0 -$least
            incr x1 $least
        }
        foreach yc $ys {
            kaktil::rect metal3 $x0 [expr {$yc - $half_m4}] $x1 [expr {$yc + $half_m4}]
        }
    }
    set header_y0 [expr {$bus_top - [llength $nets] * $bus_pitch + [kaktil::rule M3.b]}]
    # ports on the buses at their left ends, in the order of the netlist
    set port_index 0
    foreach net $ports {
        set x [lindex [lsort -integer [dict get $bus_x $net]] 0]
        set yc [lindex [dict get $bus_y $net] 0]
        kaktil::pin $net metal3 [expr {$x - $v3 / 2 - $v3_end}] [expr {$yc - $half_m4}] [expr {$x + $v3 / 2 + $v3_end}] [expr {$yc + $half_m4}] [incr port_index]
    }

    kaktil::abutment [expr {$sx0}] [expr {$header_y0 - $m3_wide / 2}] \
        [expr {($columns - 1) * $px + $sx1}] [expr {max($top_y + $m5_space / 2, ($rows - 1) * $py + $ln + $plate_y + $tm1_space / 2)}]
    return $name
}

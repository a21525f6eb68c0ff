namespace eval kaktil {
    # the kit's rules in nanometres, the areas (pSD.k, Mn.d, MIM.f) in nm2
    variable rules {
        grid 5
        Act.a 150
        Act.b 210
        Gat.a 130
        Gat.c 180
        Gat.d 70
        NW.b1 1800
        NW.c 310
        NW.e 240
        NW.f 240
        pSD.c 180
        pSD.d 180
        pSD.d1 30
        pSD.k 250000
        Cnt.a 160
        Cnt.b 180
        Cnt.c 70
        Cnt.d 70
        Cnt.e 140
        Cnt.f 110
        M1.a 160
        M1.b 180
        M1.c1 50
        M1.d 90000
        M1.e 220
        M1.f 600
        M2.a 200
        M2.b 210
        M2.c 5
        M2.c1 50
        M2.d 144000
        M2.e 240
        M3.a 200
        M3.b 210
        M3.c 5
        M3.c1 50
        M3.d 144000
        M3.e 240
        M3.f 600
        M4.a 200
        M4.b 210
        M4.c 5
        M4.c1 50
        M4.d 144000
        M5.a 200
        M5.b 210
        M5.c1 50
        M5.d 144000
        M5.f 600
        V1.a 190
        V1.b1 290
        V1.b 220
        V1.c 10
        V1.c1 50
        V2.a 190
        V2.c 5
        V2.b1 290
        V2.c1 50
        V3.a 190
        V3.c 5
        V3.b1 290
        V3.c1 50
        V4.a 190
        V4.c 5
        V4.b1 290
        V4.c1 50
        TV1.a 420
        TV1.b 420
        TV1.c 100
        TV1.d 420
        TM1.a 1640
        TM1.b 1640
        MIM.a 1140
        MIM.b 600
        MIM.c 600
        MIM.d 360
        MIM.e 600
        MIM.f 1300000
        LU.a 20000
        LU.b 20000
    }
    variable areas {pSD.k M1.d M2.d M3.d M4.d M5.d MIM.f}

    # project choices, each drawn at or above the kit rules beside it
    variable choices {
        kaktil.gate_space {140 Cnt.f}
        kaktil.tap_space {250 M1.b}
        kaktil.pad_space {170 Cnt.e}
        kaktil.via_pad {400 {M1.d M2.d M3.d M4.d M5.d}}
        kaktil.mim_strip {1700 MIM.a}
        kaktil.busrow_gap {5000 NW.b1}
    }
    variable derived {}

    # the kit's DC current densities (DCCURRENTDENSITY AVERAGE of the
    # technology LEF of the standard cells), mA/um of width for a metal and
    # mA/um2 for a cut
    variable kit_currents {
        Metal1 1
        Metal2 2
        Via1 0.4
        Metal3 2
        Via2 0.4
    }

    # the slice arrays' currents in uA: the sizing's unit current of I0 and
    # IS at R = 1, and the unit that the wiring carries, twice that for IF
    # and twice again for the fast corner (1.5) and margin
    variable currents {
        kaktil.unit_typical 0.76
        kaktil.unit_most 3.04
        kaktil.route_branch 100
    }

    # the bus row's DC currents in uA a half at the top code (G = 127,
    # R = 1) and the sizing's unit current: M1 carries I0, a unit a slice,
    # and M2 IF less I0, twice a unit less one; the capacitor switches
    # carry none. kaktil.route_branch covers both.
    set top 127
    dict set currents kaktil.m1_branch [expr {$top * [dict get $currents kaktil.unit_typical]}]
    dict set currents kaktil.m2_branch [expr {$top * (2 - 1) * [dict get $currents kaktil.unit_typical]}]
    unset top
    dict set currents kaktil.switch_branch 0
}

proc kaktil::rule {name} {
    variable rules
    variable choices
    variable derived
    if {[dict exists $rules $name]} {
        return [dict get $rules $name]
    }
    if {[dict exists $choices $name]} {
        return [lindex [dict get $choices $name] 0]
    }
    if {[dict exists $derived $name]} {
        return [dict get $derived $name]
    }
    error "unknown design rule '$name'"
}

proc kaktil::current {name} {
    variable kit_currents
    variable currents
    foreach table [list $kit_currents $currents] {
        if {[dict exists $table $name]} {
            return [dict get $table $name]
        }
    }
    error "unknown current figure '$name'"
}

# the current of one square Via1 cut (V1.a) at the kit's density, in uA,
# and the count of such cuts that carry current uA
proc kaktil::via1_cut {} {
    return [expr {[current Via1] * 1000 * ([rule V1.a] / 1000.0) ** 2}]
}

proc kaktil::via1_cuts {current} {
    if {![string is double -strict $current] || $current < 0} {
        error "current = '$current' is not a current in uA"
    }
    return [expr {max(1, int(ceil($current / [via1_cut] - 1e-9)))}]
}

proc kaktil::rule_names {} {
    variable rules
    variable choices
    variable derived
    return [concat [dict keys $rules] [dict keys $choices] [dict keys $derived]]
}

# derived project values

namespace eval kaktil {
    # a finger row: gates at L plus this pitch, with one contact column and
    # its diffusion enclosure beyond the outer gates' columns
    dict set derived kaktil.finger_pitch [expr {[rule Cnt.a] + 2 * [rule kaktil.gate_space]}]
    dict set derived kaktil.finger_ends [expr {[rule Cnt.a] + 2 * [rule Cnt.c]}]

    # a finger beyond its contact diffusion: the gate strap sits M1.b below
    # the column metal, the body tie below it, and the dummy gates' poly pads
    # above it
    dict set derived kaktil.finger_below [expr {[rule M1.b] + 2 * [rule Cnt.a] + 4 * [rule M1.c1] + [rule kaktil.tap_space]}]
    dict set derived kaktil.finger_above [expr {[rule kaktil.pad_space] + [rule Cnt.a] + [rule Cnt.d]}]

    # units with bottom plates of their own: two Metal5 enclosures of the
    # MIM and the wide-plate Metal5 space
    dict set derived kaktil.mim_gap [expr {2 * [rule MIM.c] + [rule M5.f]}]

    # the least square tap whose pSD meets pSD.k alone
    dict set derived kaktil.ring_width [expr {int(ceil(sqrt([rule pSD.k]) / [rule grid])) * [rule grid]}]

    # slice arrays at the top code, kaktil.unit_most a unit: a row holds at
    # most row_units units and one drain or the reference at most
    # drain_units. The source's Via1 cuts between its track and its
    # vertical carry a row and those of a drain or the reference carry
    # drain_units (Via1 DCCURRENTDENSITY over a V1.a square), side by side
    # across the vertical (V1.a, V1.b, V1.c), which also carries its net's
    # whole current, 2 x 127 units and the reference for the source
    # (Metal1 DCCURRENTDENSITY). A track of net rows is a cut and its
    # Metal2 ends (V1.a, V1.c1) and carries a row (Metal2 DCCURRENTDENSITY)
    dict set derived kaktil.slice_row_units 32
    dict set derived kaktil.slice_drain_units 16
    set cut [expr {[current Via1] * 1000 * ([rule V1.a] / 1000.0) ** 2}]
    set unit [current kaktil.unit_most]
    foreach {name units} [list source [rule kaktil.slice_row_units] drain [rule kaktil.slice_drain_units]] {
        dict set derived kaktil.slice_${name}_cuts [expr {int(ceil($units * $unit / $cut))}]
    }
    foreach {name units} {source 270 drain 127} {
        set cuts [rule kaktil.slice_${name}_cuts]
        set width [expr {$cuts * [rule V1.a] + ($cuts - 1) * [rule V1.b] + 2 * [rule V1.c]}]
        set carried [expr {int(ceil($units * $unit / [current Metal1] / [rule grid])) * [rule grid]}]
        dict set derived kaktil.slice_${name}_vertical [expr {max($width, $carried)}]
    }
    dict set derived kaktil.net_track [expr {max([rule V1.a] + 2 * [rule V1.c1], \
        int(ceil([rule kaktil.slice_row_units] * $unit / [current Metal2] / [rule grid])) * [rule grid])}]
    unset cut unit name units cuts width carried
}

# routes between placed cells: a drain or source wire of M1, M2 or a switch
# carries kaktil.route_branch, a line of Via1 or Via2 cuts carries it at the
# kit's density over a V1.a square, and every wire is wide enough for a
# Via2 with its endcap on both sides and for the current (Metal2 and
# Metal3 DCCURRENTDENSITY)
namespace eval kaktil {
    set cut [expr {min([current Via1], [current Via2]) * 1000 * ([rule V1.a] / 1000.0) ** 2}]
    dict set derived kaktil.route_cuts [expr {int(ceil([current kaktil.route_branch] / $cut))}]
    set carried [expr {int(ceil([current kaktil.route_branch] / min([current Metal2], [current Metal3]) / [rule grid])) * [rule grid]}]
    dict set derived kaktil.route_width [expr {max([rule M2.a], [rule M3.a], [rule V2.a] + 2 * [rule V2.c1], [rule V2.a] + 2 * [rule M3.c1], $carried)}]
    dict set derived kaktil.route_space [expr {max([rule M2.b], [rule M3.b])}]
    unset cut carried
}

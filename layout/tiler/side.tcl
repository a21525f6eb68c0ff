# The devices of the biquad that no other tiled part holds, as rows of
# named nets (layout/tiler/net_rows.tcl) in cells of one type each: the
# code logic and its switches, the IREF bias units, and the loops of node
# A and of the common mode. Nets carry the biquad's names; the internal
# net of a gate carries its instance and net, as XRNAND_X. Every cell
# joins its nets in Metal1 verticals and uses no Metal3, so that it can
# lie under the capacitor array. The rows are ordered so that verticals of
# rows apart stack in one column, and a net that is the drain of one row
# and a gate of the next meets both on one track.

namespace eval kaktil::tiler {
    variable side_parts {code_nmos code_pmos bias_nmos loop_nmos loop_pmos}
    variable side_bits 7
    variable side_internal {XRNAND_X XRNOR_X AT CT}
}

proc kaktil::tiler::side_name {part} {
    variable side_parts
    kaktil::choice side part $part $side_parts
    return kaktil_side_$part
}

proc kaktil::tiler::side_type {part} {
    return [expr {[string match *_nmos $part] ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
}

# a row of fingers {gate source drain}: its tracks above are the source
# and drain nets and those below the gates, each in the order first met
proc kaktil::tiler::side_row {w l fingers {islands {}}} {
    set above {}
    set below {}
    foreach finger $fingers {
        lassign $finger gate source drain
        foreach net [list $source $drain] {
            if {$net ni $above} {
                lappend above $net
            }
        }
        if {$gate ni $below} {
            lappend below $gate
        }
    }
    set row [dict create w $w l $l fingers $fingers above $above below $below]
    if {[llength $islands]} {
        dict set row islands $islands
    }
    return $row
}

# rows with net moved to the last drain track of row r and the last gate
# track of the next row, so that the two rows meet on one track of it
proc kaktil::tiler::side_meet {rows r net} {
    set row [lindex $rows $r]
    set next [lindex $rows [expr {$r + 1}]]
    if {$net ni [dict get $row above] || $net ni [dict get $next below]} {
        error "side: rows $r and [expr {$r + 1}] do not both hold $net"
    }
    dict set row above [concat [lsearch -all -inline -exact -not [dict get $row above] $net] [list $net]]
    dict set row shares $net
    dict set next below [concat [lsearch -all -inline -exact -not [dict get $next below] $net] [list $net]]
    return [lreplace $rows $r [expr {$r + 1}] $row $next]
}

# the bit switches of bits first to last in one row of 1/0.13 fingers:
# the IF switches of two bits on a shared VBF, then the I0 and IS
# switches of both on shared VB0 and VSS columns
proc kaktil::tiler::side_bit_switches {first last} {
    set fingers {}
    for {set k $first} {$k <= $last} {incr k 2} {
        set bits [expr {$k < $last ? [list $k [expr {$k + 1}]] : [list $k]}]
        foreach b $bits {
            lappend fingers [list G$b LIF$b VBF]
        }
        lassign $bits a b
        lappend fingers [list GB$a VSS LIS$a] [list GB$a VSS LI0$a] [list G$a LI0$a VB0]
        if {$b ne ""} {
            lappend fingers [list G$b LI0$b VB0] [list GB$b VSS LI0$b] [list GB$b VSS LIS$b]
        }
    }
    return $fingers
}

# the IF and the off switches of the PMOS side with each bit's inverter,
# two bits an island on a shared VBF
proc kaktil::tiler::side_bit_switches_pmos {} {
    variable side_bits
    set fingers {}
    for {set k 0} {$k < $side_bits} {incr k 2} {
        lappend fingers [list G$k VDD GB$k] [list G$k VDD LIF$k] [list GB$k LIF$k VBF]
        set b [expr {$k + 1}]
        if {$b < $side_bits} {
            lappend fingers [list GB$b LIF$b VBF] [list G$b VDD LIF$b] [list G$b VDD GB$b]
        }
    }
    return $fingers
}

# the IREF bias units, 0.6/10 each, in a grid of 3 rows of 13 slots
# whose centre is the middle slot of the middle row: the diode M (10),
# the R groups A (3), B (3), C (6) and D (12), the PMOS bias unit P (1)
# at the centre, the VA unit S (1) above it and dummies x. M, C and D are
# point-symmetric about the centre. A is a triangle of one and two slots
# right of the centre in the outer rows and three left of it in the middle
# row, whose offsets along the row cancel with the island breaks counted,
# and B is its image, so that every group but S has its centroid on the
# centre.
proc kaktil::tiler::side_bias_grid {} {
    return {
        {x M D C B D x A M D M C D}
        {D M C A D M P M D B C M D}
        {D C M D M B S D A C D M x}
    }
}

# the nets {gate source drain} of a bias slot
proc kaktil::tiler::side_bias_finger {slot} {
    return [dict get {
        M {IREF VSS IREF}
        A {IREF VSS VBF}
        B {RGB VSS VBF}
        C {RGC VSS VBF}
        D {RGD VSS VBF}
        P {IREF VSS VBP}
        S {IREF VSS VA}
        x {VSS VSS VSS}
    } $slot]
}

# each row of the grid in islands of two units on a shared VSS with the
# centre alone, and every row with places for as many tracks as the
# fullest, so that the rows keep one pitch. IREF, the diode's drain above
# a row and its gate below the next, takes the last place of both and so
# one track between them.
proc kaktil::tiler::side_bias_rows {} {
    set grid [side_bias_grid]
    set rows {}
    foreach slots $grid {
        lappend rows [side_row 0.6 10 [lmap slot $slots {side_bias_finger $slot}] [mirror_islands [llength $slots]]]
    }
    set last [expr {[llength $rows] - 1}]
    foreach side {above below} {
        set most [tcl::mathfunc::max {*}[lmap row $rows {llength [dict get $row $side]}]]
        set r 0
        set rows [lmap row $rows {
            set nets [dict get $row $side]
            if {($side eq "above" && $r < $last) || ($side eq "below" && $r > 0)} {
                set nets [lsearch -all -inline -exact -not $nets IREF]
                while {[llength $nets] < $most - 1} {
                    lappend nets ""
                }
                lappend nets IREF
            }
            dict set row $side $nets
            dict set row ${side}_places $most
            if {$side eq "above" && $r < $last} {
                dict set row shares IREF
            }
            incr r
            set row
        }]
    }
    return $rows
}

proc kaktil::tiler::side_rows {part} {
    variable side_bits
    switch $part {
        code_nmos {
            set inverters {}
            for {set k 0} {$k < $side_bits} {incr k} {
                lappend inverters [list G$k VSS GB$k]
            }
            lappend inverters {C0 VSS CB0} {C1 VSS CB1} {R1 VSS SRC} {SRB VSS SRBB} {SRC VSS SRBC} \
                {SRD VSS SRBD} {R1 VSS SRD} {R0 VSS SRD}
            set range [concat [side_bit_switches 4 6] {
                {SRB RGB IREF} {SRBB VSS RGB} {SRBC VSS RGC} {SRC RGC IREF} {SRD RGD IREF} {SRBD VSS RGD}
                {R0 VSS XRNAND_X} {R1 XRNAND_X SRB}
            }]
            set wide {}
            for {set k 0} {$k < $side_bits} {incr k} {
                lappend wide [list G$k LIS$k VCM]
            }
            return [side_meet [list \
                [side_row 4 0.13 $wide] \
                [side_row 1 0.13 [side_bit_switches 0 3]] \
                [side_row 0.5 0.13 $inverters] \
                [side_row 1 0.13 $range]] 2 SRBB]
        }
        code_pmos {
            set gates {
                {C0 VDD CB0} {C1 VDD CB1} {R1 VDD SRC} {SRB VDD SRBB} {SRC VDD SRBC} {SRD VDD SRBD}
                {R1 VDD SRB} {R0 VDD SRB}
            }
            return [side_meet [list \
                [side_row 2 0.13 {{R1 VDD XRNOR_X} {R0 XRNOR_X SRD}}] \
                [side_row 1 0.13 $gates] \
                [side_row 1 0.13 [side_bit_switches_pmos]]] 0 SRD]
        }
        bias_nmos {
            return [side_bias_rows]
        }
        loop_nmos {
            return [side_meet [list \
                [side_row 0.55 4 {{VX VSS VX}}] \
                [side_row 10 1 [lrepeat 8 {VX VA VDD}]] \
                [side_row 1 2 {{AY VSS AY} {AY VSS VG2}}] \
                [side_row 2 6 {{CX VSS CX} {CX VSS VCM}}]] 0 VX]
        }
        loop_pmos {
            return [list \
                [side_row 5.45 2 [lrepeat 8 {VBF VDD VB0}]] \
                [side_row 8 4 {{VBP VDD VX} {VBP VDD VBP} {VBP VDD AT} {VBP VDD CT}}] \
                [side_row 2 1 {{INP AT VG2} {VA AT AY} {VA AT AY} {INN AT VG2}}] \
                [side_row 4 1 {{OUTP CT CX} {VA CT VCM} {VA CT VCM} {OUTN CT CX}}]]
        }
    }
    error "side: part = '$part' is not one of [join $kaktil::tiler::side_parts {, }]"
}

# the nets of the rows in the order first met
proc kaktil::tiler::side_nets {rows} {
    set nets {}
    foreach row $rows {
        foreach net [concat [dict get $row above] [dict get $row below]] {
            if {$net ne "" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# every net but those internal to the cell, in dictionary order
proc kaktil::tiler::side_ports {part} {
    variable side_internal
    set nets [side_nets [side_rows $part]]
    return [lsort -dictionary [lmap net $nets {expr {$net in $side_internal ? [continue] : $net}}]]
}

# a Metal1 vertical of the narrow width for every net that runs in more
# than one row or on both sides of one, the supply first
proc kaktil::tiler::side_verticals {rows} {
    set narrow [expr {[kaktil::rule V1.a] + 2 * [kaktil::rule V1.c1]}]
    set nets [vertical_nets $rows]
    set supply [lsearch -all -inline -regexp $nets {^(VSS|VDD)$}]
    set others [lsearch -all -inline -not -regexp $nets {^(VSS|VDD)$}]
    return [lmap net [concat $supply $others] {list $net $narrow}]
}

proc kaktil::tiler::side {part dir} {
    set name [side_name $part]
    set rows [side_rows $part]
    net_cell $name [side_type $part] $rows $dir [side_ports $part] {} [dict create verticals [side_verticals $rows] stack 1]
    return $name
}

# The bus row of the biquad: M1, M2 and the capacitor switches in one row
# under the capacitor array's bus header, wired by layout/tiler/route.tcl.
# M1 sits on the differential axis with the C1 switches W10 on its left and
# W11 on its right, the space beside W11 made up to the width of W10. The
# parts on node B (M2 and the C2 switches of each half, a row in an n-well
# ring each) stand left for BP and right for BN, mirrored about the axis,
# M2 nearest it. The parts' boxes stand kaktil.busrow_gap apart on one base.
#
# Drains, sources and wells reach Metal2 tracks in a channel above the
# parts, gates and the substrate rings Metal2 tracks in a channel below,
# each part's port through a Metal3 drop and a line of cuts. A drain or
# source line holds kaktil.route_cuts and runs along its port away from the
# drops that cross it. Node A (INP, INN) and the sections leave at the top
# edge, the gate lines and VSS at the sides. Where the ports or tracks of
# two mirror nets lie at different heights, the drops of both reach the
# farther of the two, so that both nets have one length.

namespace eval kaktil::tiler {
    variable busrow_ports {INP INN BP BN OUTP OUTN VG2 C0 C1 CB0 CB1 C1S0P C1S0N C1S1P C1S1N C2S0P C2S0N C2S1P C2S1N VSS}
    # the tracks that run on to the sides of the row
    variable busrow_sides {C0 left C1 right VG2 both CB0 both CB1 both VSS both}
}

# total channel width of the devices of a built pair half or row, in um
proc kaktil::tiler::busrow_width {cell} {
    if {[regexp {^kaktil_pair_[np]mos_w([0-9p]+)_l[0-9p]+_f(\d+)_m(\d+)_(id|cc)_[a-z]+_(?:sub|nw)ring1$} $cell -> w fingers multiplier arrangement]} {
        set count [pair_half_fingers $fingers $multiplier $arrangement]
    } elseif {[regexp {^kaktil_row_[np]mos_w([0-9p]+)_l[0-9p]+_n(\d+)_(?:sub|nw)ring1$} $cell -> w count]} {
    } else {
        error "busrow: cell = '$cell' is not a ringed pair or row"
    }
    return [expr {[string map {p .} $w] * $count}]
}

proc kaktil::tiler::busrow_name {m1 m2 w10 w11 w20 w21} {
    set tags {}
    foreach cell [list $m1 $m2 $w10 $w11 $w20 $w21] {
        lappend tags w[kaktil::size_tag [busrow_width $cell]]
    }
    return "kaktil_busrow_[join $tags _]"
}

# the parts as {instance cell place nets}: place is the pair's side of M1
# or the row's rank from the axis with 1 for the mirrored (BN) half, and
# nets maps each port of the cell to a net of the row
proc kaktil::tiler::busrow_parts {m1 m2 w10 w11 w20 w21} {
    return [list \
        [list m1 $m1 centre {DA BP GA BN SA INP DB BN GB BP SB INN B VSS}] \
        [list w10 $w10 left {DA C1S0P GA C0 SA INN DB C1S0N GB C0 SB INP B VSS}] \
        [list w11 $w11 right {DA C1S1P GA C1 SA INN DB C1S1N GB C1 SB INP B VSS}] \
        [list m2p $m2 {0 0} {D OUTP G VG2 S BP B BP}] \
        [list m2n $m2 {0 1} {D OUTN G VG2 S BN B BN}] \
        [list w20n $w20 {1 0} {D C2S0N G CB0 S BP B BP}] \
        [list w20p $w20 {1 1} {D C2S0P G CB0 S BN B BN}] \
        [list w21n $w21 {2 0} {D C2S1N G CB1 S BP B BP}] \
        [list w21p $w21 {2 1} {D C2S1P G CB1 S BN B BN}]]
}

# the abutment box of a built cell in nanometres
proc kaktil::tiler::busrow_box {cell dir} {
    return [dict get [mag_figures [file join $dir $cell.mag]] box]
}

# a drop of the plan: net, x, the taps {port cuts side} of one instance,
# the tracks it joins {track cuts side}, and reach: the ports {instance
# port} and tracks whose height it runs to besides its own
proc kaktil::tiler::busrow_drop {net instance x taps joins {reach {}} {exit 0}} {
    return [dict create net $net instance $instance x $x taps $taps joins $joins reach $reach exit $exit]
}

# the drops of the parts, each in its part's own coordinates with the
# sides as drawn unmirrored
proc kaktil::tiler::busrow_drops {parts dir} {
    set pitch [expr {[kaktil::rule kaktil.route_width] + [kaktil::rule kaktil.route_space]}]
    set cuts [kaktil::rule kaktil.route_cuts]
    set drops {}
    foreach part $parts {
        lassign $part instance cell place nets
        set labels [port_labels [file join $dir $cell.mag]]
        set b [lsearch -inline -index 0 $labels B]
        set c [expr {([lindex $b 2] + [lindex $b 4]) / 2}]
        set net [lindex [dict get $nets B] 0]
        if {$place in {centre left right}} {
            set p [expr {$pitch / 2}]
            set q [expr {3 * $pitch / 2}]
            lappend drops [busrow_drop VSS $instance $c {{B 1 0}} {{VSS 1 0}}]
        }
        switch -- $place {
            centre {
                lappend drops [busrow_drop BP $instance [expr {$c - $p}] [list {GB 1 0} [list DA $cuts -1]] [list [list BP $cuts -1]] {} 1]
                lappend drops [busrow_drop BN $instance [expr {$c + $p}] [list {GA 1 0} [list DB $cuts 1]] [list [list BN $cuts 1]] {{m1 GB}} 1]
                lappend drops [busrow_drop INP $instance [expr {$c - $q}] [list [list SA $cuts -1]] [list [list INP $cuts -1]]]
                lappend drops [busrow_drop INN $instance [expr {$c + $q}] [list [list SB $cuts 1]] [list [list INN $cuts 1]] {{m1 SA} INP}]
            }
            left - right {
                set gate [dict get $nets GA]
                lappend drops [busrow_drop $gate $instance [expr {$c - $pitch}] {{GA 1 0} {GB 1 0}} [list [list $gate 1 0]]]
                lappend drops [busrow_drop [dict get $nets DA] $instance [expr {$c - $p}] [list [list DA $cuts -1]] {} {} 1]
                lappend drops [busrow_drop [dict get $nets DB] $instance [expr {$c + $p}] [list [list DB $cuts 1]] {} [list [list $instance DA]] 1]
                set exit [expr {$place eq "left"}]
                lappend drops [busrow_drop INN $instance [expr {$c - $q}] [list [list SA $cuts -1]] [list [list INN $cuts -1]] {INP} [expr {!$exit}]]
                lappend drops [busrow_drop INP $instance [expr {$c + $q}] [list [list SB $cuts 1]] [list [list INP $cuts 1]] [list [list $instance SA]] $exit]
            }
            default {
                lappend drops [busrow_drop $net $instance $c [list {B 1 0} [list S $cuts -1]] [list [list $net $cuts -1]]]
                lappend drops [busrow_drop [dict get $nets D] $instance [expr {$c + $pitch}] [list [list D $cuts 1]] {} {} 1]
                set gate [dict get $nets G]
                lappend drops [busrow_drop $gate $instance [expr {$c - $pitch}] {{G 1 0}} [list [list $gate 1 0]]]
            }
        }
    }
    return $drops
}

proc kaktil::tiler::busrow {m1 m2 w10 w11 w20 w21 dir} {
    set busrow_gap [kaktil::rule kaktil.busrow_gap]
    variable busrow_ports
    variable busrow_sides
    set name [busrow_name $m1 $m2 $w10 $w11 $w20 $w21]
    set parts [busrow_parts $m1 $m2 $w10 $w11 $w20 $w21]
    set pitch [expr {[kaktil::rule kaktil.route_width] + [kaktil::rule kaktil.route_space]}]
    set cuts [kaktil::rule kaktil.route_cuts]
    set half [expr {[kaktil::rule kaktil.route_width] / 2}]

    # widths of the boxes and the distance from the axis to M2
    foreach part $parts {
        lassign $part instance cell
        if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![file exists [file join $dir $cell.mag]]} {
            error "busrow: cell = '$cell' is not built in $dir"
        }
        lassign [busrow_box $cell $dir] b1 c1 b2 c2
        set width($instance) [expr {$b2 - $b1}]
        set height($instance) [expr {$c2 - $c1}]
    }
    if {$width(m1) % (2 * $kaktil::grid)} {
        error "busrow: $m1 is [expr {$width(m1)}] nm wide, so its centre is off the grid"
    }
    set inner [expr {$width(m1) / 2 + $busrow_gap + max($width(w10), $width(w11)) + $busrow_gap}]
    set outward [list $width(m2p) $width(w20n) $width(w21n)]
    set axis [expr {$inner + [tcl::mathop::+ {*}$outward] + 2 * $busrow_gap}]
    set total [expr {2 * $axis}]

    # the channel below: C0 and C1, CB1, CB0, VG2 and VSS from the parts down
    set lower {{C0 C1} CB1 CB0 VG2 VSS}
    set base [expr {([llength $lower] + 1) * $pitch}]
    set track [dict create]
    set k 1
    foreach nets $lower {
        foreach net $nets {
            dict set track $net [expr {$base - $k * $pitch}]
        }
        incr k
    }

    kaktil::start $name
    addpath $dir
    kaktil::route::reset

    # the parts, the BN half mirrored
    set top 0
    foreach part $parts {
        lassign $part instance cell place
        switch -- $place {
            centre {
                set x [expr {$axis - $width(m1) / 2}]
                set mirror 0
            }
            left {
                set x [expr {$axis - $width(m1) / 2 - $busrow_gap - $width(w10)}]
                set mirror 0
            }
            right {
                set x [expr {$axis + $width(m1) / 2 + $busrow_gap}]
                set mirror 0
            }
            default {
                lassign $place rank mirror
                set from [expr {$inner + [tcl::mathop::+ 0 {*}[lrange $outward 0 $rank]] + $rank * $busrow_gap}]
                set x [expr {$mirror ? $axis + $from - $width($instance) : $axis - $from}]
            }
        }
        kaktil::route::place $instance $cell $x $base $mirror $dir
        set top [expr {max($top, $base + $height($instance))}]
    }

    # the channel above: INN, INP and node B from the parts up
    foreach net {INN INP {BP BN}} {
        incr top $pitch
        foreach each $net {
            dict set track $each $top
        }
    }
    set edge [expr {$top + $pitch}]

    set drops [busrow_drops $parts $dir]

    # each drop: its taps, its joins to the tracks and the Metal3 between
    set ends [dict create]
    foreach drop $drops {
        dict with drop {}
        set mirror [dict get $kaktil::route::instances $instance mirror]
        lassign [kaktil::route::to_parent $instance $x 0] px
        set sign [expr {$mirror ? -1 : 1}]
        set heights {}
        foreach entry $taps {
            lassign $entry port count side
            lappend heights [kaktil::route::tap $net $instance $port $px metal3 $count [expr {$sign * $side}] 1]
        }
        foreach entry $joins {
            lassign $entry on count side
            set y [dict get $track $on]
            lassign [kaktil::route::cut_line $net $px $y metal2 metal3 $count [expr {$sign * $side}] 1] first last
            lappend heights $y
            dict lappend ends $on $first $last
        }
        foreach entry $reach {
            if {[llength $entry] == 2} {
                lassign [kaktil::route::port {*}$entry] layer x1 y1 x2 y2
                lappend heights [expr {($y1 + $y2) / 2}]
            } else {
                lappend heights [dict get $track $entry]
            }
        }
        if {$exit} {
            lappend heights [expr {$edge - $half}]
            dict lappend exits $net [list metal3 [expr {$px - $half}] [expr {$edge - 2 * $half}] [expr {$px + $half}] $edge]
        }
        kaktil::route::segment $net metal3 $px [tcl::mathfunc::min {*}$heights] $px [tcl::mathfunc::max {*}$heights]
    }

    # the tracks between their outermost cuts; the gate lines and VSS run on
    # to the sides, C0 to the left and C1 to the right, every other to both
    dict for {net y} $track {
        if {![dict exists $ends $net]} {
            error "busrow: no drop joins the $net track"
        }
        set xs [dict get $ends $net]
        set side [expr {[dict exists $busrow_sides $net] ? [dict get $busrow_sides $net] : ""}]
        if {$side in {left both}} {
            lappend xs $half
            dict lappend exits $net [list metal2 0 [expr {$y - $half}] [expr {2 * $half}] [expr {$y + $half}]]
        }
        if {$side in {right both}} {
            lappend xs [expr {$total - $half}]
        }
        if {$side eq "right"} {
            dict lappend exits $net [list metal2 [expr {$total - 2 * $half}] [expr {$y - $half}] $total [expr {$y + $half}]]
        }
        kaktil::route::segment $net metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }

    set found [kaktil::route::clearance]
    if {[llength $found]} {
        error "busrow: [llength $found] shapes too close: [join [lrange $found 0 4] {; }]"
    }

    # one port a net, at its first exit
    set index 0
    foreach net $busrow_ports {
        if {![dict exists $exits $net]} {
            error "busrow: net $net does not leave the row"
        }
        kaktil::pin $net {*}[lindex [dict get $exits $net] 0] [incr index]
    }
    kaktil::abutment 0 0 $total $edge
    return $name
}

# The tap is 0.50 um wide, the least square whose pSD meets pSD.k
# (0.25 um2) alone. Contacts keep 0.17 um from every end, so segments and
# corners abut in any order with the contact space held across the joint.

namespace eval kaktil {
    variable ring {
        substrate {tap psd cont psc well {} tag sub}
        nwell {tap nsd cont nsc well nwell tag nwell}
    }
    variable ring_width [rule kaktil.ring_width]
}

proc kaktil::ring_name {kind shape length} {
    variable ring
    set name "kaktil_ring_[dict get $ring $kind tag]_$shape"
    if {$shape eq "straight"} {
        append name _l[size_tag $length]
    }
    return $name
}

proc kaktil::ring_segment {kind shape {length 0}} {
    variable ring
    variable ring_width
    set cell ring_segment
    choice $cell kind $kind [dict keys $ring]
    choice $cell shape $shape {straight corner}
    if {$shape eq "straight"} {
        set ln [length $cell length $length [expr {$ring_width / 1000.0}] 100]
    } else {
        set ln $ring_width
    }
    set layers [dict get $ring $kind]
    set name [ring_name $kind $shape $length]

    set cut [rule Cnt.a]
    set space [rule Cnt.b]
    # contacts centred across the tap keep the same margin from every end
    set margin [half_down [expr {$ring_width - $cut}]]

    start $name

    rect [dict get $layers tap] 0 0 $ln $ring_width
    rect metal1 0 0 $ln $ring_width

    # contacts at the contact pitch, centred along the segment
    set pitch [expr {$cut + $space}]
    set count [expr {($ln - 2 * $margin + $space) / $pitch}]
    set span [expr {$count * $pitch - $space}]
    set x [half_down [expr {$ln - $span}]]
    for {set i 0} {$i < $count} {incr i} {
        rect [dict get $layers cont] $x $margin [expr {$x + $cut}] [expr {$margin + $cut}]
        incr x $pitch
    }

    set well [dict get $layers well]
    if {$well ne ""} {
        set well_margin [rule NW.e]
        rect $well -$well_margin -$well_margin [expr {$ln + $well_margin}] [expr {$ring_width + $well_margin}]
    }

    pin B metal1 0 0 $ln $ring_width 1

    # the abutment box is the diffusion, which the n-well overhangs
    abutment 0 0 $ln $ring_width
    return $name
}

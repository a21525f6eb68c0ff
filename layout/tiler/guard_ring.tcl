# A closed ring of guard-ring segments around a built cell. Each side is
# one or more straights between four corners, all abutted on their
# diffusion. The spacing runs from the enclosed cell's box to the inner
# edge of the first loop's diffusion, and a second loop sits outside the
# first at the loop space. The box takes in the abutment box and the drawn
# shapes both, because a finger's drawing overhangs its abutment box.

namespace eval kaktil::tiler {
    variable ring_tags {substrate subring nwell nwring}
    variable straight_most 100000
}

proc kaktil::tiler::ring_width {} {
    return [kaktil::rule kaktil.ring_width]
}

# least spacing from the enclosed box to the ring's diffusion. Every tap
# keeps the diffusion space and the Metal1 space of a line wider than
# 0.30 um (M1.e), since the ring's Metal1 is 0.50 um wide. A substrate tap
# also keeps the space of an n-well at the box edge (NW.f) and the pSD
# space to N+ diffusion; an n-well tap shares the enclosed n-well, so only
# the pSD of P+ diffusion (pSD.c, then pSD.d1 to the tap) adds to it.
proc kaktil::tiler::ring_least {kind} {
    set rules [list [kaktil::rule Act.b] [kaktil::rule M1.b] [kaktil::rule M1.e]]
    if {$kind eq "substrate"} {
        lappend rules [kaktil::rule NW.f] [kaktil::rule pSD.d]
    } else {
        lappend rules [expr {[kaktil::rule pSD.c] + [kaktil::rule pSD.d1]}]
    }
    return [tcl::mathfunc::max {*}$rules]
}

# space between two loops: their diffusions and their wide Metal1
proc kaktil::tiler::loop_space {} {
    return [expr {max([kaktil::rule Act.b], [kaktil::rule M1.e])}]
}

# the largest spacing that keeps every point of the box within the latch-up
# reach of the ring (LU.b for a substrate tap, LU.a for an n-well tap): a
# point of the box lies at most half its smaller side from the box's edge
proc kaktil::tiler::ring_most {kind width height} {
    set reach [kaktil::rule [expr {$kind eq "substrate" ? "LU.b" : "LU.a"}]]
    set grid [kaktil::rule grid]
    return [expr {($reach - (min($width, $height) / 2 / $grid + 1) * $grid)}]
}

proc kaktil::tiler::ring_name {cell kind loops} {
    variable ring_tags
    return "${cell}_[dict get $ring_tags $kind]$loops"
}

# port labels of a built cell as {text layer x1 y1 x2 y2 index}, in nanometres
proc kaktil::tiler::port_labels {mag} {
    set in [open $mag]
    set lines [split [read $in] \n]
    close $in
    set unit 10
    set labels {}
    set last {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set unit [expr {10.0 * $a / $b}]
        } elseif {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ \S+ \S+ \S+ \S+ \S+ (.+)$} $line -> layer x1 y1 x2 y2 text]} {
            set last [list $text $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (.+)$} $line -> layer x1 y1 x2 y2 text]} {
            set last [list $text $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]]
        } elseif {[regexp {^port (\d+) } $line -> index] && $last ne ""} {
            lappend labels [list {*}$last $index]
            set last {}
        } else {
            set last {}
        }
    }
    return $labels
}

# pieces of a side on the 5 nm grid, none longer than the longest straight
proc kaktil::tiler::ring_pieces {length} {
    variable straight_most
    set count [expr {($length + $straight_most - 1) / $straight_most}]
    set piece [expr {($length / $count / $::kaktil::grid) * $::kaktil::grid}]
    set pieces [lrepeat [expr {$count - 1}] $piece]
    lappend pieces [expr {$length - ($count - 1) * $piece}]
    return $pieces
}

proc kaktil::tiler::guard_ring {kind cell spacing loops dir} {
    set name guard_ring
    kaktil::choice $name kind $kind {substrate nwell}
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        error "$name: cell = '$cell' is not a cell name"
    }
    set mag [file join $dir $cell.mag]
    if {![file exists $mag]} {
        error "$name: cell = '$cell' is not built in $dir"
    }
    kaktil::choice $name loops $loops {1 2}
    set ring [ring_name $cell $kind $loops]
    set width [ring_width]
    set loop_space [loop_space]
    set labels [port_labels $mag]
    set ties [lsearch -all -inline -index 0 $labels B]
    set labels [lsearch -all -inline -not -index 0 $labels B]

    # the enclosed box; the folder goes on the search path because a saved
    # segment is read back from its file when it is placed
    addpath $dir
    load [file join $dir $cell] -silent
    select top cell
    lassign [lmap value [box values] {expr {round($value * 1000)}}] x1 y1 x2 y2
    set fixed [property FIXED_BBOX]
    if {[llength $fixed] == 4} {
        lassign [lmap value $fixed {expr {round($value * 1000)}}] a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    # a cell with ties of its own (port B on Metal1 at its left edge) is
    # joined to the ring there and keeps its devices within their reach
    set left_edge [expr {[llength $fixed] == 4 ? round([lindex $fixed 0] * 1000) : $x1}]
    foreach own $ties {
        if {[lindex $own 1] ne "metal1" || [lindex $own 2] != $left_edge} {
            error "$name: cell = '$cell' has a port B that is not on Metal1 at the left edge of its box"
        }
    }
    set least [ring_least $kind]
    set most [expr {[llength $ties] ? [kaktil::rule [expr {$kind eq "substrate" ? "LU.b" : "LU.a"}]] : [ring_most $kind [expr {$x2 - $x1}] [expr {$y2 - $y1}]]}]
    set space [kaktil::length $name spacing $spacing [expr {$least / 1000.0}] [expr {$most / 1000.0}]]

    # inner edge of each loop's diffusion and the straights of its sides
    set sides {}
    for {set k 0} {$k < $loops} {incr k} {
        set out [expr {$space + $k * ($width + $loop_space)}]
        set inner [list [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]]
        lassign $inner a b c d
        if {$c - $a < 500 || $d - $b < 500} {
            error "$name: the ring around $cell has a side shorter than the shortest straight of 0.5 um"
        }
        lappend sides $inner [ring_pieces [expr {$c - $a}]] [ring_pieces [expr {$d - $b}]]
    }

    # each segment that the folder lacks is saved before the ring is drawn
    set corner [kaktil::ring_name $kind corner 0]
    set needed [list $corner {corner}]
    set straights {}
    foreach {inner across up} $sides {
        foreach length [concat $across $up] {
            set um [format %.3f [expr {$length / 1000.0}]]
            dict set straights $length [kaktil::ring_name $kind straight $um]
            lappend needed [dict get $straights $length] [list straight $um]
        }
    }
    foreach {segment words} $needed {
        if {![file exists [file join $dir $segment.mag]]} {
            kaktil::finish [kaktil::ring_segment $kind {*}$words] $dir
        }
    }

    kaktil::start $ring
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0

    foreach {inner across up} $sides {
        lassign $inner a b c d
        foreach {x y} [list [expr {$a - $width}] [expr {$b - $width}] $c [expr {$b - $width}] $c $d [expr {$a - $width}] $d] {
            box 0 0 0 0
            getcell $corner child 0 0 parent [kaktil::um $x] [kaktil::um $y]
        }
        set x $a
        foreach length $across {
            set segment [dict get $straights $length]
            getcell $segment child 0 0 parent [kaktil::um $x] [kaktil::um [expr {$b - $width}]]
            getcell $segment child 0 0 parent [kaktil::um $x] [kaktil::um $d]
            incr x $length
        }
        set y $b
        foreach length $up {
            set segment [dict get $straights $length]
            getcell $segment 90 child [kaktil::um $length] 0 parent [kaktil::um [expr {$a - $width}]] [kaktil::um $y]
            getcell $segment 90 child [kaktil::um $length] 0 parent [kaktil::um $c] [kaktil::um $y]
            incr y $length
        }
    }
    lassign [lindex $sides end-2] a b c d
    set outer [list [expr {$a - $width}] [expr {$b - $width}] [expr {$c + $width}] [expr {$d + $width}]]
    lassign $outer o1 p1 o2 p2

    # one n-well over the loops and the enclosed area, so the enclosed wells merge with it
    if {$kind eq "nwell"} {
        set over [kaktil::rule NW.e]
        kaktil::rect nwell [expr {$o1 - $over}] [expr {$p1 - $over}] [expr {$o2 + $over}] [expr {$p2 + $over}]
    }

    # the loops tied on Metal1 across the bottom sides, left of the middle,
    # and port B on the tie
    lassign [lindex $sides 0] a b c d
    set tie [expr {$a + (($c - $a - $width) / 10) * 5}]
    kaktil::rect metal1 $tie $p1 [expr {$tie + $width}] $b
    set index [expr {[tcl::mathfunc::max 0 {*}[lmap label $labels {lindex $label 6}]] + 1}]

    foreach own $ties {
        lassign $own text layer l1 m1 l2 m2
        lassign [lindex $sides 0] a
        kaktil::rect metal1 [expr {$a - $width}] $m1 $l2 $m2
    }

    # the enclosed cell's ports, labelled again in the top cell
    foreach label $labels {
        lassign $label text layer l1 m1 l2 m2 port
        kaktil::pin $text $layer $l1 $m1 $l2 $m2 $port
    }
    kaktil::pin B metal1 $tie $p1 [expr {$tie + $width}] $b $index

    kaktil::abutment {*}$outer
    return $ring
}

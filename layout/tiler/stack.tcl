# A capacitor array stacked over a slice array. The array's Metal3 shield
# strips on SH cover the slice array, whose wiring stays on Metal1 and
# Metal2, and SH is the slice array's S: a Via2 joins the lowest S track
# to the shield strip above it. The capacitor array is centred on the
# slice array.

proc kaktil::tiler::stack_name {cap slice} {
    return "kaktil_stack_[string range $cap 7 end]_on_[string range $slice 7 end]"
}

# the abutment box and the Via1, Metal2 and Metal3 rectangles of a built cell,
# in nanometres: its own paint and, with depth 1, that of the cells it
# places, through their transforms
proc kaktil::tiler::mag_figures {mag {depth 0}} {
    if {![file exists $mag]} {
        error "no layout $mag"
    }
    set in [open $mag]
    set lines [split [read $in] \n]
    close $in
    set unit 10.0
    set layer ""
    set figures [dict create via1 {} metal2 {} metal3 {}]
    set box {}
    set child ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set unit [expr {10.0 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^use (\S+) } $line -> child]} {
            set layer ""
        } elseif {$child ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> ta tb tc td te tf]} {
            if {$depth > 0} {
                set inner [mag_figures [file join [file dirname $mag] $child.mag] [expr {$depth - 1}]]
                foreach key {via1 metal2 metal3} {
                    foreach rect [dict get $inner $key] {
                        lassign $rect x1 y1 x2 y2
                        set points {}
                        foreach {x y} [list $x1 $y1 $x2 $y2] {
                            lappend points [expr {round($ta * $x + $tb * $y + $tc * $unit)}] [expr {round($td * $x + $te * $y + $tf * $unit)}]
                        }
                        lassign $points p1 q1 p2 q2
                        dict lappend figures $key [list [expr {min($p1, $p2)}] [expr {min($q1, $q2)}] [expr {max($p1, $p2)}] [expr {max($q1, $q2)}]]
                    }
                }
            }
            set child ""
        } elseif {$layer in {via1 metal2 metal3} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend figures $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set box [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]
        }
    }
    if {[llength $box] != 4} {
        error "$mag has no abutment box"
    }
    dict set figures box $box
    return $figures
}

proc kaktil::tiler::stack {cap slice dir} {
    set name stack
    foreach cell [list $cap $slice] {
        if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![file exists [file join $dir $cell.mag]]} {
            error "$name: cell = '$cell' is not built in $dir"
        }
    }
    set stack [stack_name $cap $slice]
    set cap_figures [mag_figures [file join $dir $cap.mag]]
    set slice_figures [mag_figures [file join $dir $slice.mag] 1]
    set cap_labels [lsort -integer -index 6 [port_labels [file join $dir $cap.mag]]]
    set slice_labels [lsort -integer -index 6 [port_labels [file join $dir $slice.mag]]]
    if {[lsearch -index 0 $cap_labels SH] < 0} {
        error "$name: $cap has no port SH"
    }
    set port [lsearch -inline -index 0 $slice_labels S]
    if {$port eq ""} {
        error "$name: $slice has no port S"
    }

    # the Metal2 tracks that the port's shape meets, each run of pieces
    # stacked edge to edge merged into one track
    lassign $port text layer l1 m1 l2 m2
    set pieces {}
    foreach rect [dict get $slice_figures metal2] {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= $l2 && $x2 >= $l1 && $y1 <= $m2 && $y2 >= $m1} {
            lappend pieces $rect
        }
    }
    set tracks {}
    foreach rect [lsort -integer -index 1 $pieces] {
        lassign $rect x1 y1 x2 y2
        if {[llength $tracks] && [lindex $tracks end 3] >= $y1} {
            lassign [lindex $tracks end] p1 q1 p2 q2
            lset tracks end [list [expr {min($p1, $x1)}] $q1 [expr {max($p2, $x2)}] [expr {max($q2, $y2)}]]
        } else {
            lappend tracks $rect
        }
    }
    # a track of S holds a Via1 onto the port's Metal1
    set joined {}
    foreach track $tracks {
        lassign $track x1 y1 x2 y2
        if {$x2 - $x1 <= 4 * ($y2 - $y1)} {
            continue
        }
        foreach cut [dict get $slice_figures via1] {
            lassign $cut c1 d1 c2 d2
            if {$c1 >= max($x1, $l1) && $c2 <= min($x2, $l2) && $d1 >= max($y1, $m1) && $d2 <= min($y2, $m2)} {
                lappend joined $track
                break
            }
        }
    }
    set tracks $joined
    if {![llength $tracks]} {
        error "$name: no Metal2 track of $slice meets its port S"
    }

    # the array centred on the slice array, on the grid
    lassign [dict get $cap_figures box] a1 b1 a2 b2
    lassign [dict get $slice_figures box] s1 t1 s2 t2
    set grid [expr {2 * $::kaktil::grid}]
    set dx [expr {round((($s1 + $s2) - ($a1 + $a2)) / 2.0 / $grid) * $grid}]
    set dy [expr {round((($t1 + $t2) - ($b1 + $b2)) / 2.0 / $grid) * $grid}]
    if {$a2 - $a1 < $s2 - $s1 || $b2 - $b1 < $t2 - $t1} {
        error "$name: $cap does not cover $slice"
    }

    # a shield strip over an S track: a Metal3 rectangle taller than wide that spans
    # the track's height and holds the cut with its enclosure
    set cut [kaktil::rule V2.a]
    set enclosure [kaktil::rule M3.c1]
    set via ""
    foreach track $tracks {
    lassign $track x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2}]
    foreach rect [dict get $cap_figures metal3] {
        lassign $rect r1 q1 r2 q2
        set r1 [expr {$r1 + $dx}]
        set r2 [expr {$r2 + $dx}]
        set q1 [expr {$q1 + $dy}]
        set q2 [expr {$q2 + $dy}]
        if {$q2 - $q1 <= $r2 - $r1 || $q1 > $y1 - $enclosure || $q2 < $y2 + $enclosure} {
            continue
        }
        set cx [expr {(($r1 + $r2) / 2 / $grid) * $grid}]
        if {$cx - $cut / 2 - $enclosure >= max($r1, $x1) && $cx + $cut / 2 + $enclosure <= min($r2, $x2)} {
            set via [list $cx $cy]
            break
        }
    }
    if {$via ne ""} {
        break
    }
    }
    if {$via eq ""} {
        error "$name: no shield strip of $cap lies over the S track of $slice"
    }

    kaktil::start $stack
    addpath $dir
    box 0 0 0 0
    getcell $slice child 0 0 parent 0 0
    box 0 0 0 0
    getcell $cap child [kaktil::um $a1] [kaktil::um $b1] parent [kaktil::um [expr {$a1 + $dx}]] [kaktil::um [expr {$b1 + $dy}]]
    via2_cut {*}$via

    # the ports of both cells, SH as the slice array's S
    set index 0
    foreach label $slice_labels {
        lassign $label text layer l1 m1 l2 m2
        kaktil::pin $text $layer $l1 $m1 $l2 $m2 [incr index]
    }
    foreach label $cap_labels {
        lassign $label text layer l1 m1 l2 m2
        if {$text eq "SH"} {
            continue
        }
        if {[lsearch -index 0 $slice_labels $text] >= 0} {
            error "$name: $cap and $slice share the port name $text"
        }
        kaktil::pin $text $layer [expr {$l1 + $dx}] [expr {$m1 + $dy}] [expr {$l2 + $dx}] [expr {$m2 + $dy}] [incr index]
    }
    kaktil::abutment [expr {min($s1, $a1 + $dx)}] [expr {min($t1, $b1 + $dy)}] [expr {max($s2, $a2 + $dx)}] [expr {max($t2, $b2 + $dy)}]
    return $stack
}

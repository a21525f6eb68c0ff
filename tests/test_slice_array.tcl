# the slice arrays' grids, tracks and layers, from the tiler's plan and
# the layouts that make builds into build/mag

set slice_variants {
    {sg13_lv_nmos 0.55 4 7 16}
    {sg13_lv_pmos 5.45 2 7 16}
    {sg13_lv_nmos 0.3 2 7 0}
    {sg13_lv_nmos 1 1 1 0}
    {sg13_lv_pmos 1 1 2 2}
}

# the Metal2 tracks of rows as {y0 y1 net}, bottom up, empty places left out
proc slice_track_list {rows} {
    set figures [dict get [kaktil::tiler::net_layout $rows] rows]
    set tracks {}
    foreach row $rows figure $figures {
        if {[dict exists $row tap]} {
            continue
        }
        set base [dict get $figure base]
        foreach side {above below} {
            foreach net [dict get $row $side] heights [dict get $figure $side] {
                if {$net ne ""} {
                    lassign $heights y0 y1
                    lappend tracks [list [expr {$base + $y0}] [expr {$base + $y1}] $net]
                }
            }
        }
    }
    return [lsort -integer -index 0 $tracks]
}

# pairs of tracks side by side at the Metal2 space whose nets are two
# signals, S being no signal
proc slice_neighbours {tracks} {
    set found {}
    foreach low [lrange $tracks 0 end-1] high [lrange $tracks 1 end] {
        lassign $low - top one
        lassign $high bottom - other
        if {$bottom - $top <= [kaktil::rule M2.b] && $one ne "S" && $other ne "S" && $one ne $other} {
            lappend found "$one below $other at [expr {$top / 1000.0}] um"
        }
    }
    return $found
}

foreach words $slice_variants {
    lassign $words type w l bits reference
    check "slice array $words: every half of every bit and the reference are point-symmetric, P0 and N0 beside the centre" {
        set rows [lsearch -all -inline -not [kaktil::tiler::slice_net_rows {*}$words] {tap *}]
        set count [llength $rows]
        set columns [llength [dict get [lindex $rows 0] fingers]]
        expect {$count % 2 == 1 && $columns % 2 == 0} "$count rows of $columns columns"
        set slots {}
        set r 0
        foreach row $rows {
            set c 0
            foreach finger [dict get $row fingers] {
                lassign $finger gate source drain
                dict set slots "$r $c" [list $gate $drain]
                incr c
            }
            incr r
        }
        set units [dict create]
        dict for {place nets} $slots {
            lassign $place r c
            set image [dict get $slots "[expr {$count - 1 - $r}] [expr {$columns - 1 - $c}]"]
            dict incr units $nets
            if {$nets ni {{G0 DP} {G0 DN}}} {
                expect {$image eq $nets} "slot $place holds $nets, its image $image"
            }
        }
        set middle [expr {($count - 1) / 2}]
        expect {[dict get $slots "$middle [expr {$columns / 2 - 1}]"] eq {G0 DP} && [dict get $slots "$middle [expr {$columns / 2}]"] eq {G0 DN}} "the middle slots: [dict get $slots "$middle [expr {$columns / 2 - 1}]"], [dict get $slots "$middle [expr {$columns / 2}]"]"
        for {set k 0} {$k < $bits} {incr k} {
            foreach drain {DP DN} {
                set found [expr {[dict exists $units [list G$k $drain]] ? [dict get $units [list G$k $drain]] : 0}]
                expect {$found == (1 << $k)} "G$k on $drain: $found units"
            }
        }
        set found [expr {[dict exists $units {R R}] ? [dict get $units {R R}] : 0}]
        expect {$found == $reference} "$found reference units"
        if {$reference} {
            set near {}
            for {set i 1} {$i <= $reference / 2} {incr i} {
                lappend near [dict get $slots "$middle [expr {$columns / 2 - 1 - $i}]"] [dict get $slots "$middle [expr {$columns / 2 + $i}]"]
            }
            expect {[lsort -unique $near] eq {{R R}}} "the slots beside bit 0: $near"
        }
    }

    check "slice array $words: no track of DP, DN, R or a gate lies beside a track of another" {
        set tracks [slice_track_list [kaktil::tiler::slice_net_rows {*}$words]]
        set found [slice_neighbours $tracks]
        expect {[llength $found] == 0} [join $found "; "]
        foreach row [lsearch -all -inline -not [kaktil::tiler::slice_net_rows {*}$words] {tap *}] {
            expect {[lrange [dict get $row above] 0 3] eq {DP S DN S}} "tracks above: [dict get $row above]"
        }
    }
}

check "slice array tracks: two gates side by side, and DN beside the next row's gate, are found" {
    set row [dict create w 1 l 1 fingers {{G6 S DP} {G5 S DN}} islands 2 above {DP S DN S} below {G6 G5}]
    set found [slice_neighbours [slice_track_list [list $row]]]
    expect {[llength $found] == 1 && [string match "G5 below G6 *" [lindex $found 0]]} $found
    set upper [dict create w 1 l 1 fingers {{G6 S DP} {G6 S DN}} islands 2 above {DP S DN S} below {G6}]
    set lower [dict create w 1 l 1 fingers {{G6 S DP} {G6 S DN}} islands 2 above {DP S DN} below {G6}]
    set found [slice_neighbours [slice_track_list [list $lower $upper]]]
    expect {[llength $found] == 1 && [string match "DN below G6 *" [lindex $found 0]]} $found
}

check "slice array parameters: an odd or too large reference, no bits or too many stop" {
    foreach {arguments words} {
        {sg13_lv_nmos 1 1 7 3} {reference = '3' is not an even count}
        {sg13_lv_nmos 1 1 7 18} {reference = '18' is not an even count}
        {sg13_lv_nmos 1 1 0 0} {bits}
        {sg13_lv_nmos 1 1 8 0} {bits}
        {sg13_lv_nmos 0.1 1 7 0} {W}
        {nokit_nmos 1 1 7 0} {type}
    } {
        expect {[catch {kaktil::tiler::slice_check {*}$arguments} message]} "$arguments passed"
        expect {[string first $words $message] >= 0} "$arguments: $message"
    }
}

# the built arrays and their rings: Metal1 and Metal2 only, since the
# capacitor array's Metal3 strips cover them, and the source's vertical
# and, where the drains run in more than one row, theirs at the widths of
# the rule table
foreach words $slice_variants {
    set cell [kaktil::tiler::slice_name {*}$words]
    check "slice array $cell: the layout and its ring draw nothing above Metal2" {
        foreach name [list $cell [kaktil::tiler::ring_name $cell [expr {[lindex $words 0] eq "sg13_lv_nmos" ? "substrate" : "nwell"}] 1]] {
            set mag [file join $root build mag $name.mag]
            expect {[file exists $mag]} "no layout $mag"
            set layers [regexp -all -inline -line {^<< (\S+) >>$} [slurp $mag]]
            set layers [lmap {line layer} $layers {set layer}]
            foreach layer $layers {
                expect {![regexp {^(via[2-4]|metal[3-5]|topmetal|mim|cap|via[tm])} $layer]} "$name draws $layer"
            }
        }
        set mag [file join $root build mag $cell.mag]
        expect {[regexp -line {^magscale (\d+) (\d+)$} [slurp $mag] -> a b]} "$cell has no magscale line"
        set rules kaktil.slice_source_vertical
        if {[lindex $words 3] > 1} {
            lappend rules kaktil.slice_drain_vertical
        }
        foreach rule $rules {
            set width [expr {[kaktil::rule $rule] * $b / (10 * $a)}]
            set found 0
            foreach rect [mag_rects $mag metal1] {
                lassign $rect x1 y1 x2 y2
                if {$x2 - $x1 == $width} {
                    incr found
                }
            }
            expect {$found >= 1} "no Metal1 vertical $width wide ($rule) in $cell"
        }
    }
}

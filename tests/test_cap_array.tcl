# the capacitor array's fill and slot, without Magic, and its box from the
# layout that make builds into build/mag

# units of each section-half in a filled grid, and the sum of their slot
# positions, from the grid's centre
proc fill_figures {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set counts [dict create]
    set sums [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set entry [lindex $grid $r $c]
            if {$entry eq ""} {
                continue
            }
            lassign $entry name half
            dict incr counts $name$half
            lassign [expr {[dict exists $sums $name] ? [dict get $sums $name] : {0 0}}] sx sy
            dict set sums $name [list [expr {$sx + 2 * $c - ($columns - 1)}] [expr {$sy + 2 * $r - ($rows - 1)}]]
        }
    }
    return [list $counts $sums]
}

foreach case {
    {1 1 0 1} {5 2 0 2} {1 16 32 1} {4 16 16 1} {1 1 2 1} {5 1 0 2} {2 7 14 2} {2 11 22 2} {3 4 8 2} {2 1 0 1}
} {
    check "cap array: bits, multiplier, base, halves $case fill every section at its weight about the centre" {
        lassign $case bits multiplier base halves
        set grid [kaktil::tiler::cap_grid $bits $multiplier $base $halves 10890 12925]
        lassign [fill_figures $grid] counts sums
        foreach section [kaktil::tiler::cap_sections $bits $multiplier $base] {
            lassign $section name units
            foreach half [expr {$halves == 2 ? {P N} : {{}}}] {
                set got [expr {[dict exists $counts $name$half] ? [dict get $counts $name$half] : 0}]
                expect {$got == $units} "section $name$half holds $got units, not $units"
            }
            expect {[dict get $sums $name] eq {0 0}} "section $name is off the centre by [dict get $sums $name] half-slots"
        }
        # with halves, the point mirror of a P unit is an N unit of its section
        set rows [llength $grid]
        set columns [llength [lindex $grid 0]]
        if {$halves == 2} {
            for {set r 0} {$r < $rows} {incr r} {
                for {set c 0} {$c < $columns} {incr c} {
                    set entry [lindex $grid $r $c]
                    if {$entry eq ""} {
                        continue
                    }
                    lassign $entry name half
                    set mirror [lindex $grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
                    expect {$mirror eq [list $name [expr {$half eq "P" ? "N" : "P"}]]} "the mirror of $name$half at $r $c is '$mirror'"
                }
            }
        }
    }
}

check "cap array: two odd sections with halves 1 stop, one does not" {
    expect {[catch {kaktil::tiler::cap_grid 1 1 1 1 10890 12925} message]} "two odd sections passed"
    expect {[string first "sections 0 and F have odd unit counts" $message] >= 0} "message: $message"
    expect {![catch {kaktil::tiler::cap_grid 1 1 2 1 10890 12925}]} "one odd section stopped"
}

check "cap array: the bus order keeps T and B of a section-half apart, SH between the groups" {
    set order [kaktil::tiler::cap_order {T0P B0P T0N B0N SH TFP BFP TFN BFN}]
    expect {$order eq {B0N BFN T0P TFP SH B0P BFP T0N TFN}} "order $order"
    set order [kaktil::tiler::cap_order {B1 T1 SH T0 B0}]
    expect {$order eq {T0 T1 SH B0 B1}} "order $order"
}

# by hand from the rule table: the slot of the 9.085 um unit is the unit's
# box (9.085 + 2 x 0.90 um, to the 10 nm above) wide and the unit, the
# TopMetal1 overhang and the way down (TM1.b + TV1.d + TV1.a + TV1.c +
# M5.f + MIM.c = 3.78 um) tall
check "cap array: every top-plate track of a column lies between two SH tracks" {
    set grid [kaktil::tiler::cap_ringed [kaktil::tiler::cap_grid 5 1 0 2 10890 12925]]
    foreach tracks [kaktil::tiler::cap_column_tracks $grid] {
        set nets [lmap track $tracks {lindex $track 0}]
        set i 0
        foreach net $nets {
            if {[string match T* $net]} {
                expect {[lindex $nets [expr {$i - 1}]] eq "SH" && [lindex $nets [expr {$i + 1}]] eq "SH"} "$net without SH on both sides in $nets"
            }
            incr i
        }
    }
}

check "cap array: the slot of the biquad's unit by hand" {
    set slot [kaktil::tiler::cap_slot 9085 9085 13]
    expect {[dict get $slot px] == 10890} "px [dict get $slot px]"
    expect {[dict get $slot py] == 9085 + 60 + 3780} "py [dict get $slot py]"
}

# the C1 array: 12 columns of 10.89 um, and 9 rows of 12.925 um with the
# header of 13 buses at 0.41 um below and the Metal5 edge above
namespace eval :: [list source [file join $root sizing tiled_areas.tcl]]

check "cap array: the C1 array's box by hand" {
    set cell kaktil_caparray_w9p085_l9p085_b2_m7_f14_h2
    lassign [kaktil::tiled::box build/mag/$cell.mag] x1 y1 x2 y2
    near [expr {$x2 - $x1}] [expr {12 * 10890}] 1 "width"
    set bottom [expr {-3780 - 600 - 13 * 410 + 210 - 300}]
    set top [expr {8 * 12925 + 9085 + 600 + 300}]
    near [expr {$y2 - $y1}] [expr {$top - $bottom}] 1 "height"
}

# 31 x 8 + 9 = 257 units with one half, 2 x (31 x 4 + 5) = 258 with two:
# the least counts past 256 that each number of halves makes
check "cap array: 257 and 258 units stop with bits, multiplier, base, halves, the count and the limit" {
    foreach {bits multiplier base halves units} {5 8 9 1 257 5 4 5 2 258} {
        expect {[catch {kaktil::tiler::cap_params 2 2 $bits $multiplier $base $halves} message]} "$units units passed"
        foreach words [list "$units units are above the most of 256" "bits = $bits," "multiplier = $multiplier," \
            "base = $base " "halves = $halves)" "halves x (multiplier x (2^bits - 1) + base)"] {
            expect {[string first $words $message] >= 0} "no '$words' in: $message"
        }
    }
}

check "cap array: 256 units build with one half and pass the parameter check with two" {
    expect {![catch {kaktil::tiler::cap_params 2 2 5 4 4 2} message]} "2 x (31 x 4 + 4) units stopped: $message"
    set dir [scratch cap_array_limit]
    lassign [build_cell {cap_array 2 2 5 8 8 1} $dir] code output
    expect {$code == 0} "31 x 8 + 8 units did not build: [string range $output end-600 end]"
    expect {[file exists [file join $dir kaktil_caparray_w2_l2_b5_m8_f8_h1.mag]]} "no kaktil_caparray_w2_l2_b5_m8_f8_h1.mag"
}

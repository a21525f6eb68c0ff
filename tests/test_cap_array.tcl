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

# every unit's point mirror about the grid's centre is the other half of
# its section
proc expect_mirrored {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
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
        if {$halves == 2} {
            expect_mirrored $grid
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

# banks of several capacitors: each section of each capacitor at its
# weight about the centre, and with halves the mirror of a P unit an N unit
# of its section
foreach {capacitors halves} {
    {{2 7 14} {2 11 22}} 2
    {{1 1 2} {2 1 2}} 2
    {{2 1 0} {1 1 2}} 2
    {{1 2 1} {2 2 0}} 1
    {{1 1 0} {1 1 0} {1 1 0}} 2
} {
    check "cap bank: capacitors $capacitors with halves $halves fill every section at its weight about the centre" {
        set grid [kaktil::tiler::cap_bank_grid $capacitors $halves 10890 12925]
        lassign [fill_figures $grid] counts sums
        set index 0
        foreach capacitor $capacitors {
            set prefix C[incr index]_
            foreach section [kaktil::tiler::cap_sections {*}$capacitor] {
                lassign $section name units
                foreach half [expr {$halves == 2 ? {P N} : {{}}}] {
                    set key $prefix$name$half
                    set got [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
                    expect {$got == $units} "section $key holds $got units, not $units"
                }
                expect {[dict get $sums $prefix$name] eq {0 0}} "section $prefix$name is off the centre by [dict get $sums $prefix$name] half-slots"
            }
        }
        if {$halves == 2} {
            expect_mirrored $grid
        }
    }
}

check "cap bank: the biquad's C1 and C2 take 12 x 15 slots, C1 at the centre and C2 around it" {
    set sections [kaktil::tiler::cap_bank_sections {{2 7 14} {2 11 22}}]
    expect {$sections eq {{C1_0 7} {C1_1 14} {C1_F 14} {C2_0 11} {C2_1 22} {C2_F 22}}} $sections
    set grid [kaktil::tiler::cap_bank_grid {{2 7 14} {2 11 22}} 2 10890 12925]
    expect {[llength [lindex $grid 0]] == 12 && [llength $grid] == 15} "[llength [lindex $grid 0]] x [llength $grid]"
    expect {[lindex $grid 0 5] eq {C1_0 N}} "centre column, lowest slot: [lindex $grid 0 5]"
    # C1's units lie in the middle columns 3 to 7 and C2's outside them
    # but for the columns beside C1 that both share
    set columns {}
    set c 0
    foreach column [lindex $grid 0] {
        foreach row $grid {
            if {[string match C1_* [lindex $row $c 0]]} {
                lappend columns $c
            }
        }
        incr c
    }
    set columns [lsort -integer -unique $columns]
    expect {$columns eq {3 4 5 6 7 8}} "C1 in columns $columns"
}

check "cap bank: one capacitor is the cap_array of its parameters" {
    foreach case {{1 1 0 1} {5 2 0 2} {4 16 16 1} {2 7 14 2} {2 11 22 2} {3 4 8 2}} {
        lassign $case bits multiplier base halves
        set capacitors [list [list $bits $multiplier $base]]
        expect {[kaktil::tiler::cap_bank_name 9.085 9.085 $capacitors $halves] eq [kaktil::tiler::cap_array_name 9.085 9.085 $bits $multiplier $base $halves]} "name of $case"
        expect {[kaktil::tiler::cap_bank_ports $capacitors $halves] eq [kaktil::tiler::cap_ports $bits $multiplier $base $halves]} "ports of $case"
        expect {[kaktil::tiler::cap_bank_grid $capacitors $halves 10890 12925] eq [kaktil::tiler::cap_grid $bits $multiplier $base $halves 10890 12925]} "grid of $case"
    }
    set ports [kaktil::tiler::cap_ports 2 7 14 2]
    expect {$ports eq {T0P B0P T0N B0N T1P B1P T1N B1N TFP BFP TFN BFN SH}} $ports
}

check "cap bank: the ports are prefixed C1_ and C2_, capacitor by capacitor, then SH" {
    set ports [kaktil::tiler::cap_bank_ports {{1 1 2} {2 1 0}} 2]
    expect {$ports eq {C1_T0P C1_B0P C1_T0N C1_B0N C1_TFP C1_BFP C1_TFN C1_BFN C2_T0P C2_B0P C2_T0N C2_B0N C2_T1P C2_B1P C2_T1N C2_B1N SH}} $ports
    set name [kaktil::tiler::cap_bank_name 9.085 9.085 {{2 7 14} {2 11 22}} 2]
    expect {$name eq "kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2"} $name
}

# review P5: a foreign track under a plate adds to the wrong net; the
# single arrays of C1 and of 5 bits are held to it as well
check "cap bank: a column carries the track of a net only where it holds a unit of that net" {
    foreach {capacitors halves} {{{2 7 14} {2 11 22}} 2 {{1 1 2} {2 1 2}} 2 {{1 2 1} {2 2 0}} 1 {{2 7 14}} 2 {{5 1 0}} 2} {
        set grid [kaktil::tiler::cap_ringed [kaktil::tiler::cap_bank_grid $capacitors $halves 10890 12925]]
        set c 0
        foreach tracks [kaktil::tiler::cap_column_tracks $grid] {
            set held [kaktil::tiler::cap_column_nets $grid $c]
            set nets [lsort -unique [lsearch -all -inline -not -exact [lmap track $tracks {lindex $track 0}] SH]]
            expect {$nets eq $held} "column $c of $capacitors: tracks $nets, units of $held"
            foreach track $tracks {
                lassign $track net offset top
                if {$net eq "SH"} {
                    continue
                }
                set highest -1
                set r 0
                foreach row $grid {
                    set entry [lindex $row $c]
                    if {$entry ne "" && $net in [list [kaktil::tiler::cap_net T {*}$entry] [kaktil::tiler::cap_net B {*}$entry]]} {
                        set highest $r
                    }
                    incr r
                }
                expect {$top == $highest} "column $c: $net reaches row $top, its highest unit is in row $highest"
            }
            incr c
        }
    }
}

check "cap bank: the buses keep each capacitor's apart with SH between them" {
    set order [kaktil::tiler::cap_track_nets [kaktil::tiler::cap_bank_ports {{1 1 2} {1 1 0}} 2]]
    expect {$order eq {C1_B0N C1_BFN C1_T0P C1_TFP SH C1_B0P C1_BFP C1_T0N C1_TFN SH C2_B0N C2_T0P SH C2_B0P C2_T0N}} $order
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        regexp {^(C\d+_)?} $a prefix_a
        regexp {^(C\d+_)?} $b prefix_b
        expect {$a eq "SH" || $b eq "SH" || $prefix_a eq $prefix_b} "$a beside $b"
    }
    set order [kaktil::tiler::cap_track_nets [kaktil::tiler::cap_ports 2 7 14 2]]
    expect {$order eq {B0N B1N BFN T0P T1P TFP SH B0P B1P BFP T0N T1N TFN}} $order
}

check "cap bank: two odd sections of two capacitors with halves 1 stop" {
    expect {[catch {kaktil::tiler::cap_bank_grid {{1 1 0} {1 1 0}} 1 10890 12925} message]} "two odd sections passed"
    expect {[string first "sections C1_0 and C2_0 have odd unit counts" $message] >= 0} "message: $message"
}

# 31 x 8 + (1 + 8) = 257 units with one half, 2 x (31 x 4 + (1 + 4)) = 258
# with two
check "cap bank: 257 and 258 units stop with each capacitor's bits, multiplier and base, the count and the limit" {
    foreach {capacitors halves units} {{{5 8 0} {1 1 8}} 1 257 {{5 4 0} {1 1 4}} 2 258} {
        expect {[catch {kaktil::tiler::cap_bank_params 2 2 $capacitors $halves} message]} "$units units passed"
        lassign $capacitors first second
        foreach words [list "cap_bank: $units units are above the most of 256" \
            "halves x the sum over the capacitors of multiplier x (2^bits - 1) + base" \
            "C1 bits = [lindex $first 0], multiplier = [lindex $first 1], base = [lindex $first 2]," \
            "C2 bits = [lindex $second 0], multiplier = [lindex $second 1], base = [lindex $second 2] and halves = $halves)"] {
            expect {[string first $words $message] >= 0} "no '$words' in: $message"
        }
    }
    expect {![catch {kaktil::tiler::cap_bank_params 2 2 {{5 8 0} {1 1 7}} 1} message]} "256 units stopped: $message"
    expect {![catch {kaktil::tiler::cap_bank_params 2 2 {{5 4 0} {1 1 3}} 2} message]} "2 x 128 units stopped: $message"
}

check "cap bank: no capacitor, five, a capacitor of two numbers and a bad one stop" {
    foreach {capacitors words} {
        {} {capacitors = 0 is below its minimum of 1}
        {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}} {capacitors = 5 is above its maximum of 4}
        {{1 1 0} {1 1}} {capacitor C2 = '1 1' is not {bits multiplier base}}
        {{1 1 0} {6 1 0}} {C2 bits = 6 is above its maximum of 5}
        {{1 17 0} {1 1 0}} {C1 multiplier = 17 is above its maximum of 16}
        {{1 1 0} {1 1 33}} {C2 base = 33 is above its maximum of 32}
    } {
        expect {[catch {kaktil::tiler::cap_bank_params 2 2 $capacitors 2} message]} "$capacitors passed"
        expect {[string first $words $message] >= 0} "no '$words' in: $message"
    }
    set garbled "{1 1 0} \{1"
    expect {[catch {kaktil::tiler::cap_bank_params 2 2 $garbled 2} message]} "$garbled passed"
    expect {$message eq "cap_bank: capacitors = '$garbled' is not a list"} $message
    expect {![catch {kaktil::tiler::cap_bank_params 2 2 {{1 1 0} {1 1 0} {1 1 0} {1 1 0}} 2} message]} "four capacitors stopped: $message"
}

# 14 columns of 10.89 um; 17 rows of 12.925 um, the header of 27 buses
# (24 nets and SH three times) at 0.41 um below and the Metal5 edge above
check "cap bank: the biquad's bank's box by hand" {
    set cell kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2
    lassign [kaktil::tiled::box build/mag/$cell.mag] x1 y1 x2 y2
    near [expr {$x2 - $x1}] [expr {14 * 10890}] 1 "width"
    set bottom [expr {-3780 - 600 - 27 * 410 + 210 - 300}]
    set top [expr {16 * 12925 + 9085 + 600 + 300}]
    near [expr {$y2 - $y1}] [expr {$top - $bottom}] 1 "height"
}

check "cap bank: 256 units of two capacitors build with one half" {
    set dir [scratch cap_bank_limit]
    lassign [build_cell {cap_bank 2 2 {{5 8 0} {1 2 6}} 1} $dir] code output
    expect {$code == 0} "31 x 8 + 2 + 6 units did not build: [string range $output end-600 end]"
    expect {[file exists [file join $dir kaktil_caparray_w2_l2_b5_m8_f0_b1_m2_f6_h1.mag]]} "no kaktil_caparray_w2_l2_b5_m8_f0_b1_m2_f6_h1.mag"
}

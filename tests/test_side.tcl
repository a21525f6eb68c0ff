# the side cells: their cover of the biquad's side devices, the matched
# groups of their plans, their layers and their abutment boxes

source [file join $root check side_cover.tcl]
source [file join $root check mirror_groups.tcl]

set side_cells [lmap part $kaktil::tiler::side_parts {
    kaktil::tiler::ring_name [kaktil::tiler::side_name $part] [expr {[kaktil::tiler::side_type $part] eq "sg13_lv_nmos" ? "substrate" : "nwell"}] 1
}]
set side_netlists [lmap cell $side_cells {file join $root netlist $cell.spice}]
set side_biquad [file join $root netlist kaktil_biquad.spice]

# the side netlists with the loop NMOS cell's replaced by a case
proc side_with {name} {
    variable root
    variable side_netlists
    return [lmap path $side_netlists {
        expr {[string match *kaktil_side_loop_nmos_* $path] ? [file join $root tests cases side $name.spice] : $path}
    }]
}

check "side cover: every side device of the biquad is in one side cell with its nets, type, sizes and fingers" {
    set verdict [kaktil::cover::judge $side_biquad $side_netlists]
    expect {[string match "132 devices in 158 fingers*" $verdict]} $verdict
}

check "side cover: a dropped device, a length 5 nm long, a device twice and a body on another net fail" {
    foreach {name words} {
        drop {1 finger(s) missing: sg13_lv_nmos 1.0/2.0 gate AY on VG2 and VSS body VSS}
        length {1 finger(s) that the biquad lacks: sg13_lv_nmos 0.55/4.005}
        twice {1 finger(s) that the biquad lacks: sg13_lv_nmos 2.0/6.0 gate CX on VCM and VSS}
        body {1 finger(s) missing: sg13_lv_nmos 1.0/2.0 gate AY on VG2 and VSS body VSS}
    } {
        expect {[catch {kaktil::cover::judge $side_biquad [side_with $name]} message]} "$name passed"
        expect {[string first $words $message] >= 0} "$name: $message"
    }
}

check "side cover: a garbled size, a missing netlist, no cell and a biquad without a side device fail" {
    expect {[catch {kaktil::cover::judge $side_biquad [side_with garbled]} message] && [string match "no l= in um on: XM9 *" $message]} "garbled: $message"
    expect {[catch {kaktil::cover::judge $side_biquad [side_with nokit_missing]} message] && [string match "no netlist *" $message]} "missing: $message"
    expect {[catch {kaktil::cover::judge $side_biquad {}} message] && $message eq "no side cell netlist"} "none: $message"
    set dir [scratch side_cover]
    set text [edited [slurp $side_biquad] [list "XAO VG2 AY VSS VSS" "* XAO VG2 AY VSS VSS"] kaktil_biquad.spice]
    set path [write_text [file join $dir biquad.spice] $text]
    expect {[catch {kaktil::cover::judge $path $side_netlists} message] && [string match "*lacks the side devices XAO" $message]} "no XAO: $message"
}

check "side cover: run alone on the committed netlists, it passes" {
    set output [exec tclsh [file join $root check side_cover.tcl]]
    expect {[string match "pass side cover: *" $output]} $output
}

check "side parts: an unknown part stops" {
    expect {[catch {kaktil::tiler::side_name nokit_part} message] && [string match "side: part = 'nokit_part' is not one of code_nmos*" $message]} $message
    expect {[catch {kaktil::tiler::side_rows nokit_part} message] && [string match "side: part = 'nokit_part'*" $message]} $message
}

# the centre of each gate of rows as {x y}, in finger order
proc side_gates {rows} {
    set layout [kaktil::tiler::net_layout $rows]
    set figures [dict get $layout rows]
    return [lmap gate [dict get $layout gates] {
        lassign $gate r x
        list $x [dict get [lindex $figures $r] base]
    }]
}

proc side_apart {a b} {
    return [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
}

check "side bias grid: M, A, B, C and D have their centroids on the centre, P on it and S one row above" {
    set grid [kaktil::tiler::side_bias_grid]
    set points [side_gates [kaktil::tiler::side_bias_rows]]
    set groups [dict create]
    foreach slot [concat {*}$grid] point $points {
        dict lappend groups $slot $point
    }
    set centre [::kaktil::mirrors::centroid $points]
    foreach {slot count} {M 10 A 3 B 3 C 6 D 12 P 1 S 1 x 3} {
        expect {[llength [dict get $groups $slot]] == $count} "$slot holds [llength [dict get $groups $slot]] units"
    }
    foreach slot {M A B C D P} {
        set apart [side_apart [::kaktil::mirrors::centroid [dict get $groups $slot]] $centre]
        expect {$apart <= 10} "$slot lies $apart nm from the centre"
    }
    lassign [::kaktil::mirrors::centroid [dict get $groups S]] sx sy
    lassign $centre cx cy
    set bases [lsort -integer -unique [lmap point $points {lindex $point 1}]]
    expect {abs($sx - $cx) <= 10 && abs($sy - [lindex $bases 2]) <= 10 && $cy == [lindex $bases 1]} "S at $sx $sy, centre $cx $cy"
    expect {[lindex $bases 2] - [lindex $bases 1] == [lindex $bases 1] - [lindex $bases 0]} "rows at $bases"
}

check "side bias grid: a triangle moved by one slot is found" {
    set grid [kaktil::tiler::side_bias_grid]
    lset grid 1 3 D
    lset grid 1 4 A
    set points [side_gates [kaktil::tiler::side_bias_rows]]
    set found {}
    foreach slot [concat {*}$grid] point $points {
        dict lappend found $slot $point
    }
    set apart [side_apart [::kaktil::mirrors::centroid [dict get $found A]] [::kaktil::mirrors::centroid $points]]
    expect {$apart > 10} "A lies $apart nm from the centre"
}

check "side loops: the sense quartets are common-centroid and each load pair shares its source" {
    set rows [kaktil::tiler::side_rows loop_pmos]
    foreach r {2 3} halves {{VG2 AY} {CX VCM}} {
        set row [lindex $rows $r]
        set points [side_gates [list $row]]
        set groups [dict create]
        foreach finger [dict get $row fingers] point $points {
            dict lappend groups [lindex $finger 2] $point
        }
        lassign $halves a b
        expect {[llength [dict get $groups $a]] == 2 && [llength [dict get $groups $b]] == 2} "row $r: $groups"
        set apart [side_apart [::kaktil::mirrors::centroid [dict get $groups $a]] [::kaktil::mirrors::centroid [dict get $groups $b]]]
        expect {$apart <= 10} "row $r: the halves lie $apart nm apart"
        set plan [kaktil::tiler::net_plan [dict get $row fingers]]
        expect {[lsearch -index 2 $plan 0] == 0 && [lsearch -start 1 -index 2 $plan 0] < 0} "row $r is not one island: $plan"
    }
    set rows [kaktil::tiler::side_rows loop_nmos]
    foreach r {2 3} {
        set plan [kaktil::tiler::net_plan [dict get [lindex $rows $r] fingers]]
        expect {[lindex $plan 0 1] eq "VSS" && [lindex $plan 1 0] eq "VSS" && [lindex $plan 1 2] == 1} "row $r: $plan"
    }
}

check "side cells: the layouts and their rings draw nothing above Metal2" {
    foreach cell $side_cells {
        foreach name [list [regsub {_(sub|nw)ring1$} $cell {}] $cell] {
            set mag [file join $root build mag $name.mag]
            expect {[file exists $mag]} "no layout $mag"
            foreach {line layer} [regexp -all -inline -line {^<< (\S+) >>$} [slurp $mag]] {
                expect {![regexp {^(via[2-4]|metal[3-5]|topmetal|mim|cap|via[tm])} $layer]} "$name draws $layer"
            }
        }
    }
}

check "side cells: abutment boxes, for the floorplan" {
    set total 0.0
    foreach cell $side_cells {
        lassign [cell_bbox [file join $root build mag $cell.mag] 1] x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        expect {$width > 0 && $height > 0} "$cell: box $x1 $y1 $x2 $y2"
        set area [expr {$width * $height}]
        set total [expr {$total + $area}]
        puts [format "  %-36s %7.2f x %6.2f um  %7.1f um2" $cell $width $height $area]
    }
    puts [format "  %-36s %27.1f um2 against the counted 3075 um2" total $total]
}

# two rows of 1/0.13 fingers: A is the drain of the first and the gate of
# the second, B the drain of the first only, C a gate of both
proc side_two_rows {share} {
    set rows [list [kaktil::tiler::side_row 1 0.13 {{C VSS B} {C VSS A}}] [kaktil::tiler::side_row 1 0.13 {{A VSS D} {C VSS D}}]]
    if {$share} {
        set rows [kaktil::tiler::side_meet $rows 0 A]
    }
    return $rows
}

check "shared track: two rows meet on one track of A, which then needs no vertical, and the rows close up by a track" {
    set apart [kaktil::tiler::net_layout [side_two_rows 0]]
    set close [kaktil::tiler::net_layout [side_two_rows 1]]
    set rows [side_two_rows 1]
    lassign [kaktil::tiler::track side $rows [dict get $close rows] 0 above A] a0
    lassign [kaktil::tiler::track side $rows [dict get $close rows] 1 below A] b0
    set base0 [dict get [lindex [dict get $close rows] 0] base]
    set base1 [dict get [lindex [dict get $close rows] 1] base]
    expect {$base0 + $a0 == $base1 + $b0} "A at [expr {$base0 + $a0}] and [expr {$base1 + $b0}]"
    expect {[kaktil::tiler::vertical_nets $rows] eq {VSS C}} "verticals [kaktil::tiler::vertical_nets $rows]"
    expect {"A" in [kaktil::tiler::vertical_nets [side_two_rows 0]]} "A without a shared track has no vertical"
    set saved [expr {[dict get [lindex [dict get $apart rows] 1] base] - $base1}]
    expect {$saved == [kaktil::rule kaktil.net_track] + [kaktil::rule M2.b]} "the rows closed up by $saved nm"
}

check "shared track: a net that is not last on both sides, held by one row only, or with stacked cuts stops" {
    set rows [side_two_rows 1]
    lset rows 0 [dict replace [lindex $rows 0] above {A B}]
    expect {[catch {kaktil::tiler::net_layout $rows} message] && [string match "*shares A, which is not its last*" $message]} $message
    set rows [side_two_rows 1]
    lset rows 1 [dict replace [lindex $rows 1] below {A C}]
    expect {[catch {kaktil::tiler::net_layout $rows} message] && [string match "*row 1 does not end its gate tracks in A*" $message]} $message
    expect {[catch {kaktil::tiler::side_meet [side_two_rows 0] 0 B} message] && [string match "*do not both hold B*" $message]} $message
    set rows [side_two_rows 1]
    lset rows 0 [dict replace [lindex $rows 0] cuts {A 2}]
    expect {[catch {kaktil::tiler::net_layout $rows} message] && [string match "*shares A*" $message]} $message
}

# spans of P and Q apart by M1.e share a column, 1 nm closer do not; R
# spans both and takes a column of its own; a net without a span stops
check "stacked verticals: nets of rows apart share a column, and one just too close does not" {
    set e [kaktil::rule M1.e]
    set options [dict create verticals {{P 290} {Q 290} {R 290}} stack 1]
    lassign [kaktil::tiler::metal1_verticals test $options {P Q R} 0 [dict create P {0 1000} Q [list [expr {1000 + $e}] 3000] R {0 3000}]] places x
    expect {[lindex [dict get $places P] 0 0] == [lindex [dict get $places Q] 0 0]} "P and Q: $places"
    expect {[lindex [dict get $places R] 0 0] != [lindex [dict get $places P] 0 0] && $x == 290 + $e + 290} "R: $places, right edge $x"
    lassign [kaktil::tiler::metal1_verticals test $options {P Q} 0 [dict create P {0 1000} Q [list [expr {1000 + $e - 1}] 3000]]] places x
    expect {[lindex [dict get $places P] 0 0] != [lindex [dict get $places Q] 0 0]} "P and Q 1 nm too close: $places"
    expect {[catch {kaktil::tiler::metal1_verticals test $options {P Q} 0 [dict create P {0 1000}]} message] && [string match "*Q has no tracks*" $message]} $message
}

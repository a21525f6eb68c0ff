source [file join $root check array_check.tcl]

set array_build [scratch array_check]

proc run_array_check {arrays mag} {
    variable root
    return [run_check array_check.tcl [dict create KAKTIL_ARRAYS $arrays KAKTIL_MAG $mag \
        KAKTIL_EXT [file join $root build tests array_check ext]]]
}

proc judged_array {procedure units ports} {
    if {[catch {kaktil::arrays::$procedure $units $ports} message]} {
        return [list fail $message]
    }
    return [list pass $message]
}

# Units of a picture, its rows from the top down: D a dummy on SH, a
# section's name (0 to 9 or F) a unit on T<s> and B<s>, a dot no unit. The
# slots are 1000 nm wide and 2000 nm high from (0, 0).
proc picture_units {picture} {
    set units {}
    set row [llength $picture]
    foreach line $picture {
        incr row -1
        set column 0
        foreach mark [split $line ""] {
            set x [expr {$column * 1000}]
            set y [expr {$row * 2000}]
            switch -- $mark {
                . {}
                D {lappend units [list $x $y SH SH]}
                default {lappend units [list $x $y T$mark B$mark]}
            }
            incr column
        }
    }
    return $units
}

# the ports of sections, each on a net of its own name, and SH
proc section_ports {args} {
    set ports {}
    foreach section $args {
        dict set ports T$section T$section
        dict set ports B$section B$section
    }
    dict set ports SH SH
    return $ports
}

# the units with the one at x y moved by dx dy
proc moved_unit {units x y dx dy} {
    lmap unit $units {
        if {[lindex $unit 0] == $x && [lindex $unit 1] == $y} {
            lset unit 0 [expr {$x + $dx}]
            lset unit 1 [expr {$y + $dy}]
        }
        set unit
    }
}

set ringed {
    DDDDD
    D010D
    DDDDD
}

check "array neighbours: a ringed unit passes, with the grid from the units" {
    set result [judged_array neighbours [picture_units $ringed] [section_ports 0 1]]
    expect {$result eq {pass {units 3, dummies 12, grid 5 x 3 at 1000 x 2000 nm, each unit ringed}}} $result
    set result [judged_array neighbours [picture_units {DDD D0D DDD}] [section_ports 0]]
    expect {$result eq {pass {units 1, dummies 8, grid 3 x 3 at 1000 x 2000 nm, each unit ringed}}} $result
}

check "array neighbours: the unit order does not matter" {
    set units [picture_units $ringed]
    foreach order [list [lsort -real -index 0 $units] [lsort -real -decreasing -index 0 $units] [lreverse $units]] {
        set result [judged_array neighbours $order [section_ports 0 1]]
        expect {[lindex $result 0] eq "pass"} $result
    }
}

# each of the eight neighbours of the unit at column 1 row 1 left out
foreach {direction picture} {
    left {DDD .0D DDD}
    right {DDD D0. DDD}
    below {DDD D0D D.D}
    above {D.D D0D DDD}
    {lower left} {DDD D0D .DD}
    {lower right} {DDD D0D DD.}
    {upper left} {.DD D0D DDD}
    {upper right} {DD. D0D DDD}
} {
    check "array neighbours: a unit without its neighbour $direction fails" {
        set result [judged_array neighbours [picture_units $picture] [section_ports 0]]
        expect {$result eq [list fail "missing neighbour: the unit T0 at column 1 row 1 (1000, 2000) has none $direction"]} $result
    }
}

check "array neighbours: every unit that lacks a neighbour is named, dummies are not judged" {
    set result [judged_array neighbours [picture_units {DDDD D00D D.DD}] [section_ports 0]]
    expect {$result eq {fail {missing neighbour: the unit T0 at column 1 row 1 (1000, 2000) has none below; the unit T0 at column 2 row 1 (2000, 2000) has none lower left}}} $result
    set result [judged_array neighbours [picture_units {DDDD.D D0DDDD DDDD..}] [section_ports 0]]
    expect {[lindex $result 0] eq "pass"} $result
}

check "array neighbours: more than four units lacking are counted" {
    set result [judged_array neighbours [picture_units {0000000}] [section_ports 0]]
    expect {[string match "fail {missing neighbour: the unit T0 at column 0 row 0 (0, 0) has none left, below, above, lower left, lower right, upper left, upper right; *; and 3 more}" $result]} $result
}

check "array neighbours: one row or one column has no neighbours across it" {
    set result [judged_array neighbours [picture_units {D0D}] [section_ports 0]]
    expect {$result eq {fail {missing neighbour: the unit T0 at column 1 row 0 (1000, 0) has none below, above, lower left, lower right, upper left, upper right}}} $result
    set result [judged_array neighbours [picture_units {D 0 D}] [section_ports 0]]
    expect {$result eq {fail {missing neighbour: the unit T0 at column 0 row 1 (0, 2000) has none left, right, lower left, lower right, upper left, upper right}}} $result
}

check "array neighbours: the pitch is the least gap, in either order" {
    expect {[kaktil::arrays::axis {0 1000 2000 3000} x] eq {0 1000 4}} [kaktil::arrays::axis {0 1000 2000 3000} x]
    expect {[kaktil::arrays::axis {3000 0 2000 1000 1000} x] eq {0 1000 4}} [kaktil::arrays::axis {3000 0 2000 1000 1000} x]
    expect {[kaktil::arrays::axis {500 500.5 1500} y] eq {500 1000 2}} [kaktil::arrays::axis {500 500.5 1500} y]
    expect {[kaktil::arrays::axis {700} x] eq {700 0 1}} [kaktil::arrays::axis {700} x]
}

check "array neighbours: unequal gaps in both orders are off the grid" {
    foreach {values wanted} {
        {0 1000 3000} {in x, 1000 and 3000 nm are 2000 nm apart, the pitch is 1000 nm}
        {0 2000 3000} {in x, 0 and 2000 nm are 2000 nm apart, the pitch is 1000 nm}
        {0 1000 2002} {in x, 1000 and 2002 nm are 1002 nm apart, the pitch is 1000 nm}
        {0 998 1998} {in x, 998 and 1998 nm are 1000 nm apart, the pitch is 998 nm}
    } {
        set code [catch {kaktil::arrays::axis $values x} message]
        expect {$code == 1} "$values passed: $message"
        expect {$message eq "the units are off a grid: $wanted"} $message
    }
    # a unit a grid step off its slot
    set units [moved_unit [picture_units $ringed] 1000 2000 5 0]
    set result [judged_array neighbours $units [section_ports 0 1]]
    expect {[string match "fail {the units are off a grid: in x, *}" $result]} $result
    set units [moved_unit [picture_units $ringed] 1000 2000 0 -5]
    set result [judged_array neighbours $units [section_ports 0 1]]
    expect {[string match "fail {the units are off a grid: in y, *}" $result]} $result
}

check "array neighbours: two units in one slot fail" {
    set units [concat [picture_units {DDD D0D DDD}] {{1000 2000 SH SH}}]
    set result [judged_array neighbours $units [section_ports 0]]
    expect {$result eq {fail {two units at column 1 row 1 (1000, 2000)}}} $result
}

check "array neighbours: no unit, dummies only or no SH port is no array" {
    set result [judged_array neighbours {} [section_ports 0]]
    expect {$result eq {fail {no array: no MIM unit}}} $result
    set result [judged_array neighbours [picture_units {DDD DDD}] [section_ports 0]]
    expect {$result eq {fail {no array: 6 MIM units, all dummies}}} $result
    set result [judged_array neighbours [picture_units $ringed] [dict remove [section_ports 0 1] SH]]
    expect {$result eq {fail {no array: no port SH among the ports B0, B1, T0, T1}}} $result
}

check "array neighbours: a unit with one plate on SH is judged" {
    set units [list {*}[picture_units {DD. DDD}] {2000 2000 SH B0}]
    set result [judged_array neighbours $units [section_ports 0]]
    expect {$result eq {fail {missing neighbour: the unit SH at column 2 row 1 (2000, 2000) has none right, above, lower right, upper left, upper right}}} $result
}

# the centroids, on the ringed picture: both sections sit on the centre
# (2000, 2000)
check "array centroids: sections on the centre pass" {
    set result [judged_array centroids [picture_units $ringed] [section_ports 0 1]]
    expect {$result eq {pass {sections 2 on the centre (2000, 2000) within 10 nm, the worst 0 at (0, 0) nm}}} $result
}

# section 1 is one unit, section 0 two, so moving a unit of 0 moves its
# centroid by half as much
foreach axis {x y} {
    check "array centroids: a section moved in $axis by 10 nm passes, just past it fails" {
        foreach {x y shift wanted} {
            2000 2000 10 pass 2000 2000 -10 pass 2000 2000 10.5 fail 2000 2000 -10.5 fail
            1000 2000 20 pass 3000 2000 -20 pass 1000 2000 21 fail 3000 2000 -21 fail
        } {
            set dx [expr {$axis eq "x" ? $shift : 0}]
            set dy [expr {$axis eq "y" ? $shift : 0}]
            set result [judged_array centroids [moved_unit [picture_units $ringed] $x $y $dx $dy] [section_ports 0 1]]
            expect {[lindex $result 0] eq $wanted} "unit at $x $y moved by $shift: $result"
            if {$wanted eq "fail"} {
                expect {[string match "section centroid apart: section * nm from the centre (2000, 2000), limit 10 nm" [lindex $result 1]]} $result
            }
        }
    }
}

check "array centroids: the centre is that of all units, dummies included" {
    # the right ring column moved out by 20 nm moves the centre by 10 nm
    set units [picture_units $ringed]
    foreach y {0 2000 4000} {
        set units [moved_unit $units 4000 $y 20 0]
    }
    set result [judged_array centroids $units [section_ports 0 1]]
    expect {$result eq {pass {sections 2 on the centre (2010, 2000) within 10 nm, the worst 0 at (-10, 0) nm}}} $result
    set units [moved_unit $units 0 0 0 -21]
    set result [judged_array centroids $units [section_ports 0 1]]
    expect {$result eq {fail {section centroid apart: section 0 at (-10, 10.5), section 1 at (-10, 10.5) nm from the centre (2010, 1989.5), limit 10 nm}}} $result
}

check "array centroids: the worst section is named in either order" {
    set units [moved_unit [moved_unit [picture_units $ringed] 1000 2000 8 0] 2000 2000 0 -7]
    set result [judged_array centroids $units [section_ports 0 1]]
    expect {$result eq {pass {sections 2 on the centre (2000, 2000) within 10 nm, the worst 1 at (0, -7) nm}}} $result
    set units [moved_unit [moved_unit [picture_units $ringed] 1000 2000 16 0] 2000 2000 0 -7]
    set result [judged_array centroids $units [section_ports 0 1]]
    expect {$result eq {pass {sections 2 on the centre (2000, 2000) within 10 nm, the worst 0 at (8, 0) nm}}} $result
}

check "array centroids: every section apart is named" {
    set units [moved_unit [moved_unit [picture_units $ringed] 1000 2000 0 2000] 2000 2000 0 -2000]
    set result [judged_array centroids $units [section_ports 0 1]]
    expect {$result eq {fail {section centroid apart: section 0 at (0, 1000), section 1 at (0, -2000) nm from the centre (2000, 2000), limit 10 nm}}} $result
}

check "array centroids: both halves of a section count together" {
    # the halves of section 0 lie 3000 nm apart, the section on the centre
    set units [picture_units {DDDDDD D....D DDDDDD}]
    lappend units {1000 2000 T0P B0P} {2000 2000 T1P B1P} {3000 2000 T1N B1N} {4000 2000 T0N B0N}
    set ports [dict create T0P T0P B0P B0P T0N T0N B0N B0N T1P T1P B1P B1P T1N T1N B1N B1N SH SH]
    set result [judged_array centroids $units $ports]
    expect {$result eq {pass {sections 2 on the centre (2500, 2000) within 10 nm, the worst 0 at (0, 0) nm}}} $result
    set units [lreplace $units end end {4000 2000 T1N B0N}]
    set result [judged_array centroids $units $ports]
    expect {$result eq {fail {section centroid apart: section 0 at (-1500, 0), section 1 at (500, 0) nm from the centre (2500, 2000), limit 10 nm}}} $result
}

check "array centroids: the base section F is judged" {
    set units [picture_units {DDDDD DF0FD DDDDD}]
    set result [judged_array centroids $units [section_ports 0 F]]
    expect {$result eq {pass {sections 2 on the centre (2000, 2000) within 10 nm, the worst 0 at (0, 0) nm}}} $result
    set units [picture_units {DDDDD DFF0D DDDDD}]
    set result [judged_array centroids $units [section_ports 0 F]]
    expect {$result eq {fail {section centroid apart: section 0 at (1000, 0), section F at (-500, 0) nm from the centre (2000, 2000), limit 10 nm}}} $result
}

check "array centroids: a unit of no section, a section without units and shared ports fail" {
    set units [list {*}[picture_units $ringed] {2000 6000 T7 B7}]
    set result [judged_array centroids $units [section_ports 0 1]]
    expect {$result eq {fail {the unit at (2000, 6000) with its top plate on T7 belongs to no section}}} $result
    set result [judged_array centroids [picture_units $ringed] [section_ports 0 1 2]]
    expect {$result eq {fail {section 2 has no units}}} $result
    set result [judged_array centroids [picture_units $ringed] [dict replace [section_ports 0 1] T1 T0]]
    expect {$result eq {fail {the ports T0 and T1 of two sections are on one net}}} $result
    set result [judged_array centroids [picture_units $ringed] {SH SH B0 B0 TOP TOP}]
    expect {$result eq {fail {no array: no port T<s> of a section among the ports B0, SH, TOP}}} $result
    set result [judged_array centroids [picture_units $ringed] {T0 T0 T1 T1}]
    expect {$result eq {fail {no array: no port SH among the ports T0, T1}}} $result
    set result [judged_array centroids {} [section_ports 0]]
    expect {$result eq {fail {no array: no MIM unit}}} $result
    set result [judged_array centroids [picture_units $ringed] {SH}]
    expect {$result eq {fail {the ports 'SH' are not a list of names and nets}}} $result
}

# an array of two capacitors: section 0 of C1 and of C2 are two sections
check "array centroids: the sections of two capacitors are judged apart" {
    set ports [dict create C1_T0 C1_T0 C1_B0 C1_B0 C2_T0 C2_T0 C2_B0 C2_B0 SH SH]
    set units [picture_units {DDDDDD D....D DDDDDD}]
    lappend units {1000 2000 C1_T0 C1_B0} {2000 2000 C2_T0 C2_B0} {3000 2000 C2_T0 C2_B0} {4000 2000 C1_T0 C1_B0}
    set result [judged_array centroids $units $ports]
    expect {$result eq {pass {sections 2 on the centre (2500, 2000) within 10 nm, the worst C1_0 at (0, 0) nm}}} $result
    set units [lreplace $units end-1 end {3000 2000 C1_T0 C1_B0} {4000 2000 C2_T0 C2_B0}]
    set result [judged_array centroids $units $ports]
    expect {$result eq {fail {section centroid apart: section C1_0 at (-500, 0), section C2_0 at (500, 0) nm from the centre (2500, 2000), limit 10 nm}}} $result
    set result [judged_array centroids $units [dict replace $ports C2_T0 C1_T0]]
    expect {$result eq {fail {the ports C1_T0 and C2_T0 of two sections are on one net}}} $result
}

# the reader, on extractions written as dicts in the reader's form, in
# units of 5 nm: a MIM of 100 x 100 units is 500 nm square
proc mim_device {x y top bottom {w 100} {l 100} {model cap_cmim}} {
    set line "device csubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] w=$w l=$l \"None\" \"$top\" 400 0 \"$bottom\" 0 0"
    return [dict create class csubckt model $model x $x y $y parameters [dict create w $w l $l] \
        substrate None terminals [list [list $top 400] [list $bottom 0]] line $line]
}

proc extraction {devices} {
    set aliases [dict create T0 T0 B0 B0 SH SH sub.TOP T0]
    return [dict create unit 5.0 ports {} nodes {T0 B0 SH} substrates {} aliases $aliases devices $devices]
}

check "array units: MIM devices read at the centres of their drawn regions" {
    set content [extraction [list [mim_device 0 0 sub.TOP B0] [mim_device 200 0 SH SH]]]
    set shapes [dict create mimcapcontact {{0 0 500 250} {0 250 500 500}} mimcap {{1000 0 1500 500}}]
    set units [kaktil::arrays::units $content $shapes]
    expect {$units eq {{250.0 250.0 T0 B0} {1250.0 250.0 SH SH}}} $units
}

check "array units: no MIM, another device, an unknown node or a region that does not match fail" {
    set square [dict create mimcapcontact {{0 0 500 500} {1000 0 1500 500}}]
    foreach {devices shapes wanted} [list \
        {} $square {no array: no MIM unit} \
        [list [mim_device 0 0 T0 B0 100 100 sg13_lv_nmos]] $square {no array: no MIM unit but another device: device csubckt sg13_lv_nmos *} \
        [list [mim_device 0 0 T0 B0] [mim_device 200 0 T0 B0 100 100 rppd]] $square {a device that is no MIM unit: *} \
        [list [mim_device 0 0 T9 B0]] $square {a MIM unit on the unknown node T9: *} \
        [list [mim_device 0 0 T0 B0] [mim_device 50 50 T0 B0]] $square {two MIM units on one region: *} \
        [list [mim_device 600 0 T0 B0]] $square {0 MIM regions under the unit at (3000, 0): *} \
        [list [mim_device 0 0 T0 B0 100 90]] $square {the MIM at (0, 0) is 500 by 500 nm, the device says w 500 and l 450 nm: *} \
        [list [mim_device 0 0 T0 B0]] [dict create mimcap {{0 0 500 250} {0 250 250 500}}] {the MIM of the unit at (0, 0) is no rectangle: *} \
        [list [mim_device 0 0 T0 B0] [mim_device 200 0 T0 B0 120 100]] [dict create mimcap {{0 0 500 500} {1000 0 1600 500}}] \
            {units of two sizes: 500 by 500 nm and 600 by 500 nm at (1000, 0)} \
    ] {
        set code [catch {kaktil::arrays::units [extraction $devices] $shapes} message]
        expect {$code == 1} "read: $message"
        expect {[string match $wanted $message]} "wanted '$wanted': $message"
    }
    set content [dict replace [extraction [list [mim_device 0 0 T0 B0]]] unit ""]
    set code [catch {kaktil::arrays::units $content $square} message]
    expect {$code == 1 && $message eq "the extraction has no scale line"} $message
}

# the check in Magic on the capacitor arrays of CI, built here, and on
# edited copies of the bits 5 array
namespace eval variants [list source [file join $root layout variants.tcl]]
set array_variants [lsearch -all -inline -index 0 -regexp $variants::variants(ci) {^cap_(array|bank)$}]
foreach words [concat $array_variants {{mos_finger sg13_lv_nmos 1 1}}] {
    lassign [build_cell $words $array_build] code output
    if {$code} {
        error "could not build $words: $output"
    }
}
set array_one [variant_name {cap_array 1.14 1.145 1 1 0 1}]
set array_five [variant_name {cap_array 9.085 9.085 5 1 0 2}]
set array_finger [variant_name {mos_finger sg13_lv_nmos 1 1}]
set array_leaf [::kaktil::mim_name 9.085 9.085 0]
set array_bank [variant_name {cap_bank 1.14 1.145 {{1 1 2} {2 1 2}} 2}]
set array_biquad [variant_name {cap_bank 9.085 9.085 {{2 7 14} {2 11 22}} 2}]

# the units and sections of a cap_array or cap_bank call
proc array_counts {words} {
    if {[lindex $words 0] eq "cap_array"} {
        lassign $words - w l bits multiplier base halves
        set capacitors [list [list $bits $multiplier $base]]
    } else {
        lassign $words - w l capacitors halves
    }
    set units 0
    set sections 0
    foreach capacitor $capacitors {
        lassign $capacitor bits multiplier base
        incr units [expr {$halves * ($multiplier * ((1 << $bits) - 1) + $base)}]
        incr sections [expr {$bits + ($base > 0)}]
    }
    return [list $units $sections]
}

proc mag_lines {path} {
    return [split [slurp $path] \n]
}

proc write_mag {path lines} {
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
}

# the instances of a .mag as {line x y}, their translations in internal
# units
proc mag_uses {lines} {
    set uses {}
    set index 0
    foreach line $lines {
        if {[string match "use *" $line]} {
            set transform [lindex $lines [expr {$index + 2}]]
            if {![regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $transform -> x y]} {
                error "no plain transform after line $index: $transform"
            }
            lappend uses [list $index $x $y]
        }
        incr index
    }
    return $uses
}

# the lines without the instance placed at x y
proc without_use {lines x y} {
    foreach use [mag_uses $lines] {
        lassign $use index ux uy
        if {$ux == $x && $uy == $y} {
            return [lreplace $lines $index [expr {$index + 3}]]
        }
    }
    error "no instance at $x $y"
}

# the slot positions of a .mag: the sorted distinct x and y of its instances
proc slot_positions {lines} {
    set uses [mag_uses $lines]
    return [list [lsort -integer -unique [lmap use $uses {lindex $use 1}]] \
        [lsort -integer -unique [lmap use $uses {lindex $use 2}]]]
}

# the centre of the unit placed at x y in nm, as the check prints it
proc unit_point {leaf x y} {
    lassign [lindex [mag_rects $leaf mimcapcontact] 0] x1 y1 x2 y2
    return [kaktil::pairs::point [expr {($x + ($x1 + $x2) / 2.0) * 5}] [expr {($y + ($y1 + $y2) / 2.0) * 5}]]
}

# the grid of the tiler's plan for an array, ring included, which picks the
# units to swap
proc bank_plan {w l capacitors halves} {
    set ports [::kaktil::tiler::cap_bank_ports $capacitors $halves]
    set full [::kaktil::tiler::cap_slot [expr {round($w * 1000)}] [expr {round($l * 1000)}] [llength $ports]]
    return [::kaktil::tiler::cap_ringed [::kaktil::tiler::cap_bank_grid $capacitors $halves \
        [dict get $full px] [dict get $full py]]]
}

proc array_plan {w l bits multiplier base halves} {
    set ports [::kaktil::tiler::cap_ports $bits $multiplier $base $halves]
    set full [::kaktil::tiler::cap_slot [expr {round($w * 1000)}] [expr {round($l * 1000)}] \
        [llength [::kaktil::tiler::cap_track_nets $ports]]]
    set grid [::kaktil::tiler::cap_ringed [::kaktil::tiler::cap_grid $bits $multiplier $base $halves \
        [dict get $full px] [dict get $full py]]]
    return $grid
}

# Two units of different sections, one above the other, swapped by their
# Via4 cuts: the units themselves are identical instances wired by the
# parent, so their transforms say nothing of their sections. Magic saves a
# cut in place of the Metal4 under it, so each cut moved leaves Metal4 to
# fill its place, and the track of the lower unit's nets, which ends in its
# slot, is drawn one slot higher. Returns the lines and the two sections.
proc swapped_units {lines leaf grid} {
    lassign [slot_positions $lines] xs ys
    set found {}
    for {set c 1} {$c < [llength $xs] - 1 && $found eq ""} {incr c} {
        for {set r 1} {$r < [llength $ys] - 2} {incr r} {
            set lower [lindex $grid $r $c]
            set upper [lindex $grid [expr {$r + 1}] $c]
            if {$lower ne "" && $upper ne "" && [lindex $lower 0] ne [lindex $upper 0]} {
                set found [list $c $r [lindex $lower 0] [lindex $upper 0]]
                break
            }
        }
    }
    if {$found eq ""} {
        error "no two units of different sections above each other"
    }
    lassign $found c r lower upper

    lassign [lindex [mag_rects $leaf mimcapcontact] 0] x1 y1 x2 y2
    set centre [expr {[lindex $xs $c] + ($x1 + $x2) / 2.0}]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set cuts {}
    set tracks {}
    set section ""
    set index 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b d e]
            && abs(($a + $d) / 2.0 - $centre) < $pitch / 2.0} {
            if {$section eq "via4"} {
                lappend cuts [list $index [expr {($b + $e) / 2.0}]]
            } elseif {$section eq "metal4"} {
                lappend tracks $index
            }
        }
        incr index
    }
    # the two cuts nearest below a unit's MIM are its plates', the top
    # plate's the lower
    set plates {}
    foreach row [list $r [expr {$r + 1}]] {
        set bottom [expr {[lindex $ys $row] + $y1}]
        set below {}
        foreach cut $cuts {
            if {[lindex $cut 1] < $bottom} {
                lappend below $cut
            }
        }
        set below [lsort -real -decreasing -index 1 $below]
        if {[llength $below] < 2} {
            error "[llength $below] Via4 cuts below the unit at column $c row $row"
        }
        lappend plates [lreverse [lrange $below 0 1]]
    }
    set rise [expr {[lindex $ys 1] - [lindex $ys 0]}]
    set filled {}
    foreach k {0 1} {
        lassign [lindex $plates 0 $k] i
        lassign [lindex $plates 1 $k] j upper_y
        lassign [lindex $lines $i] - ia ib id ie
        lassign [lindex $lines $j] - ja jb jd je
        set x [expr {($ia + $id) / 2.0}]
        set top {}
        foreach t $tracks {
            lassign [lindex $lines $t] - ta tb td te
            if {$ta < $x && $x < $td && $te < $upper_y && ($top eq "" || $te > [lindex $top 1])} {
                set top [list $t $te]
            }
        }
        if {$top eq ""} {
            error "no Metal4 track under the cut at x $x in column $c"
        }
        lassign $top t
        lassign [lindex $lines $t] - ta tb td te
        lset lines $t "rect $ta $tb $td [expr {$te + $rise}]"
        lset lines $i "rect $ja $ib $jd $ie"
        lset lines $j "rect $ia $jb $id $je"
        lappend filled "rect $ia $ib $id $ie" "rect $ja $jb $jd $je"
    }
    set at [lsearch -exact $lines "<< metal4 >>"]
    return [list [linsert $lines [expr {$at + 1}] {*}$filled] $lower $upper]
}

set five_lines [mag_lines [file join $array_build $array_five.mag]]
set five_leaf [file join $array_build $array_leaf.mag]
lassign [slot_positions $five_lines] five_xs five_ys
write_mag [file join $array_build array_side.mag] [without_use $five_lines [lindex $five_xs 1] [lindex $five_ys 0]]
write_mag [file join $array_build array_corner.mag] [without_use $five_lines [lindex $five_xs 0] [lindex $five_ys 0]]
lassign [swapped_units $five_lines $five_leaf [array_plan 9.085 9.085 5 1 0 2]] swapped swapped_lower swapped_upper
write_mag [file join $array_build array_swap.mag] $swapped
set bank_lines [mag_lines [file join $array_build $array_bank.mag]]
set bank_leaf [file join $array_build [::kaktil::mim_name 1.14 1.145 0].mag]
lassign [swapped_units $bank_lines $bank_leaf [bank_plan 1.14 1.145 {{1 1 2} {2 1 2}} 2]] bank_swapped bank_lower bank_upper
write_mag [file join $array_build array_bank_swap.mag] $bank_swapped
set garbled_at [lsearch -exact $five_lines "<< end >>"]
write_mag [file join $array_build array_garbled.mag] [linsert $five_lines $garbled_at "rect 0 0 wide 100"]

check "array check: every cap_array variant of CI passes, every slot filled" {
    expect {[llength $array_variants] >= 9} "only [llength $array_variants] cap_array and cap_bank variants in CI"
    set cells [lmap words $array_variants {variant_name $words}]
    foreach cell [list $array_one $array_five $array_bank $array_biquad] {
        expect {$cell in $cells} "$cell is not in CI: $cells"
    }
    lassign [run_array_check $cells $array_build] code output
    set failures {}
    foreach words $array_variants cell $cells {
        lassign [array_counts $words] units sections
        set result [cell_verdict $output $cell]
        if {![regexp {^pass \{units (\d+), dummies (\d+), grid (\d+) x (\d+) at [0-9.]+ x [0-9.]+ nm, each unit ringed; sections (\d+) on the centre \([-0-9.]+, [-0-9.]+\) within 10 nm, the worst \S+ at \([-0-9.]+, [-0-9.]+\) nm\}$} \
            $result -> found dummies columns rows found_sections]
            || $found != $units || $found + $dummies != $columns * $rows || $found_sections != $sections} {
            lappend failures "$cell ($units units, $sections sections): $result"
        }
    }
    expect {[llength $failures] == 0} [join $failures "\n"]
    expect {$code == 0} "exit code $code: $output"
}

# the pitch is that of the instances, 5 nm an internal unit
check "array check: the bits 1 and bits 5 arrays by their instances" {
    lassign [run_array_check [list $array_one $array_five] $array_build] code output
    expect {$code == 0} "exit code $code: $output"
    lassign [slot_positions [mag_lines [file join $array_build $array_one.mag]]] xs ys
    set pitch_x [expr {([lindex $xs 1] - [lindex $xs 0]) * 5}]
    set pitch_y [expr {([lindex $ys 1] - [lindex $ys 0]) * 5}]
    set result [cell_verdict $output $array_one]
    expect {[string match "pass {units 1, dummies 8, grid 3 x 3 at $pitch_x x $pitch_y nm, each unit ringed; sections 1 on the centre (*) within 10 nm, the worst 0 at (0, 0) nm}" $result]} $result
    set pitch_x [expr {([lindex $five_xs 1] - [lindex $five_xs 0]) * 5}]
    set pitch_y [expr {([lindex $five_ys 1] - [lindex $five_ys 0]) * 5}]
    set slots [expr {[llength $five_xs] * [llength $five_ys]}]
    set result [cell_verdict $output $array_five]
    expect {[string match "pass {units 62, dummies [expr {$slots - 62}], grid [llength $five_xs] x [llength $five_ys] at $pitch_x x $pitch_y nm, each unit ringed; sections 5 on the centre (*) within 10 nm, the worst * nm}" $result]} $result
}

check "array check: two units of two capacitors of the small bank swapped fail on both sections" {
    lassign [run_array_check [list array_bank_swap $array_bank] $array_build] code output
    expect {$code == 1} "exit code $code: $output"
    expect {[regexp {^C[12]_[0-9F]$} $bank_lower] && [regexp {^C[12]_[0-9F]$} $bank_upper]} "swapped $bank_lower and $bank_upper"
    set result [cell_verdict $output array_bank_swap]
    foreach section [list $bank_lower $bank_upper] {
        expect {[string match "fail {section centroid apart: *section $section at *}" $result]} $result
    }
    set result [cell_verdict $output $array_bank]
    expect {[string match "pass {units 16, dummies 20, grid 6 x 6 at * nm, each unit ringed; sections 5 on the centre (*) within 10 nm, the worst * nm}" $result]} $result
}

check "array check: edited copies, a missing or garbled cell and cells that are no array fail" {
    lassign [run_array_check [list array_side array_corner array_swap array_garbled array_absent \
        $array_finger $array_leaf $array_five] $array_build] code output
    expect {$code == 1} "exit code $code: $output"
    set side [list [unit_point $five_leaf [lindex $five_xs 1] [lindex $five_ys 1]] [unit_point $five_leaf [lindex $five_xs 2] [lindex $five_ys 1]]]
    set corner [unit_point $five_leaf [lindex $five_xs 1] [lindex $five_ys 1]]
    # the lower section moves up by a pitch over its count of units, the
    # upper one down; section k has 2 x 2^k units
    set rise [expr {([lindex $five_ys 1] - [lindex $five_ys 0]) * 5.0}]
    set swap_shifts {}
    foreach section [lsort -integer [list $swapped_lower $swapped_upper]] {
        set sign [expr {$section == $swapped_lower ? 1 : -1}]
        lappend swap_shifts "section $section at [kaktil::pairs::point 0 [expr {$sign * $rise / (2 << $section)}]]"
    }
    foreach {cell pattern} [list \
        array_side "fail {missing neighbour: the unit * at column 1 row 1 [lindex $side 0] has none below; the unit * at column 2 row 1 [lindex $side 1] has none lower left}" \
        array_corner "fail {missing neighbour: the unit * at column 1 row 1 $corner has none lower left}" \
        array_swap "fail {section centroid apart: [join $swap_shifts {, }] nm from the centre (*), limit 10 nm}" \
        array_garbled "fail {array_garbled: unparsed line [expr {$garbled_at + 1}]: rect 0 0 wide 100}" \
        array_absent "fail {no layout *array_absent.mag}" \
        $array_finger "fail {no array: no port SH among the ports *}" \
        $array_leaf "fail {no array: no port SH among the ports BOT, TOP}" \
        $array_five "pass *" \
    ] {
        set result [cell_verdict $output $cell]
        expect {[string match $pattern $result]} "$cell: $result"
    }

}

foreach {case arrays words} {
    {no cell named} {} {fail: no cell named}
    {a garbled cell name} {array/side} {fail: KAKTIL_ARRAYS names 'array/side', which is not a cell name}
} {
    check "array check: $case in the cell list fails" {
        lassign [run_array_check $arrays $array_build] code output
        expect {$code != 0} "accepted: $output"
        expect {[string first $words $output] >= 0} "output: $output"
    }
}

source [file join $root check slice_groups.tcl]

set slice_build [scratch slice_check]

proc run_slice_check {slices mag} {
    variable root
    return [run_check centroid.tcl [dict create KAKTIL_SLICES $slices KAKTIL_MAG $mag \
        KAKTIL_EXT [file join $root build tests slice_check ext]]]
}

proc judged_slices {devices ports bits reference} {
    if {[catch {kaktil::slices::judge $devices $ports $bits $reference} message]} {
        return [list fail $message]
    }
    return [list pass $message]
}

# the ports of a slice array, each on a net of its own name
proc slice_ports {bits reference} {
    set ports {}
    foreach name [kaktil::slices::port_names $bits $reference] {
        dict set ports $name $name
    }
    return $ports
}

# Devices of a slice array as {x y gate diffusion diffusion}: rows of
# columns pitch_x and pitch_y apart from (0, 0), an odd count of rows and
# an even count of columns, P0 and N0 in the two middle slots of the middle
# row, the reference beside them, and every other bit in point-symmetric
# pairs of slots from the last slot backwards, its halves taking turns.
# Every other device is turned, slots left over are dummies on S, and each
# row ends in a dummy on S.
proc slice_devices {bits reference rows columns pitch_x pitch_y} {
    set slots [expr {$rows * $columns}]
    set grid [lrepeat $slots ""]
    set centre [expr {$slots / 2}]
    lset grid [expr {$centre - 1}] P0
    lset grid $centre N0
    for {set i 1} {$i <= $reference / 2} {incr i} {
        lset grid [expr {$centre - 1 - $i}] R
        lset grid [expr {$centre + $i}] R
    }
    set next [expr {$centre - 2 - $reference / 2}]
    for {set k 1} {$k < $bits} {incr k} {
        for {set i 0} {$i < (1 << $k)} {incr i} {
            set half [expr {$i % 2 ? "N" : "P"}]
            lset grid $next $half$k
            lset grid [expr {$slots - 1 - $next}] $half$k
            incr next -1
        }
    }
    if {$next < -1} {
        error "$rows rows of $columns columns are too few"
    }
    set devices {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        lappend devices [list -$pitch_x $y S S S]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $pitch_x}]
            set group [lindex $grid [expr {$r * $columns + $c}]]
            switch -glob -- $group {
                "" {
                    set nets {S S S}
                }
                R {
                    set nets {R S R}
                }
                P* {
                    set nets [list G[string range $group 1 end] S DP]
                }
                N* {
                    set nets [list G[string range $group 1 end] S DN]
                }
            }
            lassign $nets gate source drain
            if {$c % 2} {
                lappend devices [list $x $y $gate $drain $source]
            } else {
                lappend devices [list $x $y $gate $source $drain]
            }
        }
        lappend devices [list [expr {$columns * $pitch_x}] $y S S S]
    }
    return $devices
}

# the devices of one group moved
proc slices_moved {devices group dx dy} {
    lmap device $devices {
        if {[slice_group $device] eq $group} {
            lset device 0 [expr {[lindex $device 0] + $dx}]
            lset device 1 [expr {[lindex $device 1] + $dy}]
        }
        set device
    }
}

proc slice_group {device} {
    lassign $device x y gate one other
    if {$gate eq "R" && "S" in [list $one $other]} {
        return R
    }
    if {[regexp {^G(\d+)$} $gate -> k]} {
        foreach {drain half} {DP P DN N} {
            if {$drain in [list $one $other] && "S" in [list $one $other]} {
                return $half$k
            }
        }
    }
    return ""
}

# the cells of a sign-off configuration that match pattern
proc listed_slices {config pattern} {
    lsearch -all -inline -glob [listed_cells $config] $pattern
}

set large [slice_devices 7 16 15 18 4440 6000]
set plain [slice_devices 7 0 13 20 2440 4000]
set least [slice_devices 1 0 1 2 1440 3000]
set small [slice_devices 2 2 1 8 1440 3000]

check "slice judge: clean arrays of bits 7, 2 and 1, with and without a reference, pass" {
    set result [judged_slices $large [slice_ports 7 16] 7 16]
    expect {$result eq {pass {array centre (37740, 42000), worst group P1 at (0, 0) nm, P0 and N0 about (0, 0) nm, reference at (0, 0) nm}}} $result
    set result [judged_slices $plain [slice_ports 7 0] 7 0]
    expect {[string match "pass {array centre (*, 24000), worst group P1 at (0, 0) nm, P0 and N0 about (0, 0) nm}" $result]} $result
    set result [judged_slices $least [slice_ports 1 0] 1 0]
    expect {$result eq {pass {array centre (720, 0), P0 and N0 about (0, 0) nm}}} $result
    set result [judged_slices $small [slice_ports 2 2] 2 2]
    expect {$result eq {pass {array centre (5040, 0), worst group P1 at (0, 0) nm, P0 and N0 about (0, 0) nm, reference at (0, 0) nm}}} $result
    set result [judged_slices $large [dict replace [slice_ports 7 16] B B] 7 16]
    expect {[lindex $result 0] eq "pass"} "with the ring port: $result"
}

# a group of n of the 270 devices moved by s lies s (1 - n/270) from the
# centre that moves with it
foreach {group count} {P1 2 N1 2 P6 64 N6 64} {
    foreach axis {x y} {
        check "slice judge: $group 10 nm from the centre in $axis passes, 10.1 and 15 nm fail" {
            foreach distance {10 -10 10.1 -10.1 15 -15} {
                set shift [expr {$distance / (1 - $count / 270.0)}]
                set dx [expr {$axis eq "x" ? $shift : 0}]
                set dy [expr {$axis eq "y" ? $shift : 0}]
                set result [judged_slices [slices_moved $large $group $dx $dy] [slice_ports 7 16] 7 16]
                set wanted [expr {abs($distance) <= 10 ? "pass" : "fail"}]
                expect {[lindex $result 0] eq $wanted} "[format %.2f $distance] nm from the centre: $result"
                if {$wanted eq "fail"} {
                    expect {[string match "*worst group $group at *group centroid apart*" [lindex $result 1]]} $result
                }
            }
        }
    }
}

# P0 and N0 moved together by s: their midpoint lies s (1 - 2/270) from
# the centre
foreach axis {x y} {
    check "slice judge: P0 and N0 with their midpoint 10 nm off the centre in $axis pass, 10.1 nm fail" {
        foreach distance {10 -10 10.1 -10.1} {
            set shift [expr {$distance / (1 - 2 / 270.0)}]
            set dx [expr {$axis eq "x" ? $shift : 0}]
            set dy [expr {$axis eq "y" ? $shift : 0}]
            set devices [slices_moved [slices_moved $large P0 $dx $dy] N0 $dx $dy]
            set result [judged_slices $devices [slice_ports 7 16] 7 16]
            set wanted [expr {abs($distance) <= 10 ? "pass" : "fail"}]
            expect {[lindex $result 0] eq $wanted} "[format %.2f $distance] nm: $result"
            if {$wanted eq "fail"} {
                expect {[string match "*P0 and N0 not point-symmetric*" [lindex $result 1]]} $result
                expect {![string match "*group centroid apart*" [lindex $result 1]]} $result
            }
        }
    }
}

check "slice judge: P0 and N0 moved apart about the centre pass" {
    set devices [slices_moved [slices_moved $large P0 -2000 300] N0 2000 -300]
    set result [judged_slices $devices [slice_ports 7 16] 7 16]
    expect {[string match "pass {*P0 and N0 about (0, 0) nm*}" $result]} $result
}

# the reference (16 devices) moved by s lies s (1 - 16/270) from the
# centre, and every other group s 16/270 the other way
foreach axis {x y} {
    check "slice judge: the reference 10 nm from the centre in $axis passes, 10.1 nm fails" {
        foreach distance {10 -10 10.1 -10.1} {
            set shift [expr {$distance / (1 - 16 / 270.0)}]
            set dx [expr {$axis eq "x" ? $shift : 0}]
            set dy [expr {$axis eq "y" ? $shift : 0}]
            set result [judged_slices [slices_moved $large R $dx $dy] [slice_ports 7 16] 7 16]
            set wanted [expr {abs($distance) <= 10 ? "pass" : "fail"}]
            expect {[lindex $result 0] eq $wanted} "[format %.2f $distance] nm: $result"
            if {$wanted eq "fail"} {
                expect {[string match "*reference off the centre*" [lindex $result 1]]} $result
                expect {![string match "*group centroid apart*" [lindex $result 1]]} $result
            }
        }
    }
}

check "slice judge: the worst of the P and N halves of a bit, in either order and on either axis" {
    foreach {first second wanted} {
        {P2 3 0} {N2 5 0} N2
        {P2 5 0} {N2 3 0} P2
        {P4 0 4} {N4 -6 0} N4
        {P4 0 -6} {N4 4 0} P4
    } {
        lassign $first a ax ay
        lassign $second b bx by
        set devices [slices_moved [slices_moved $large $a $ax $ay] $b $bx $by]
        set result [judged_slices $devices [slice_ports 7 16] 7 16]
        expect {[string match "pass {array centre *, worst group $wanted at *}" $result]} "$first, $second: $result"
    }
}

# one unit of P3 and one of N3 exchange their drains: the counts hold and
# both centroids leave the centre
check "slice judge: a unit of P3 and one of N3 swapped fail, in either order" {
    set p [lsearch -all [lmap device $large {slice_group $device}] P3]
    set n [lsearch -all [lmap device $large {slice_group $device}] N3]
    foreach {from to} [list [lindex $p 0] [lindex $n end] [lindex $n 0] [lindex $p end]] {
        set devices $large
        foreach index [list $from $to] {
            lset devices $index [string map {DP DN DN DP} [lindex $devices $index]]
        }
        set result [judged_slices $devices [slice_ports 7 16] 7 16]
        expect {[string match "fail {*worst group ?3 at *group centroid apart*}" $result]} $result
    }
}

check "slice judge: DP and DN exchanged in the ports pass, since each half is symmetric" {
    set ports [dict replace [slice_ports 7 16] DP DN DN DP]
    set result [judged_slices $large $ports 7 16]
    expect {[lindex $result 0] eq "pass"} $result
}

check "slice judge: dummies are ignored wherever they sit" {
    set dummies {{-5000 0 S S S} {90000 700 DP DP DP} {4000 -9000 G6 G6 G6} {100 100 floating floating floating}}
    set result [judged_slices [concat $large $dummies] [slice_ports 7 16] 7 16]
    expect {[string match "pass {array centre (37740, 42000), *}" $result]} $result
}

check "slice judge: a group short of a device or with one too many fails" {
    set index [lsearch [lmap device $large {slice_group $device}] P3]
    set result [judged_slices [lreplace $large $index $index] [slice_ports 7 16] 7 16]
    expect {$result eq {fail {groups of the wrong size: P3 with 7 devices of 8}}} $result
    set result [judged_slices [concat $large {{500 500 G0 S DN}}] [slice_ports 7 16] 7 16]
    expect {$result eq {fail {groups of the wrong size: N0 with 2 devices of 1}}} $result
    set result [judged_slices {} [slice_ports 1 0] 1 0]
    expect {$result eq {fail {groups of the wrong size: P0 with 0 devices of 1, N0 with 0 devices of 1}}} $result
    set without [lsearch -all -inline -not -regexp $large {^\S+ \S+ R }]
    set result [judged_slices $without [slice_ports 7 16] 7 16]
    expect {$result eq {fail {groups of the wrong size: R with 0 devices of 16}}} $result
}

check "slice judge: a device in no group fails" {
    foreach {device words} {
        {500 500 G3 S lost} {the device at (500, 500) with gate G3 and diffusions S and lost belongs to no group}
        {500 500 G3 DP DN} {the device at (500, 500) with gate G3 and diffusions DP and DN belongs to no group: neither diffusion is on S}
        {500 500 R S DP} {the device at (500, 500) with gate R and diffusions S and DP belongs to no group}
        {500 500 S DP S} {the device at (500, 500) with gate S and diffusions DP and S belongs to no group}
        {500 500 G3 R S} {the device at (500, 500) with gate G3 and diffusions R and S belongs to no group}
    } {
        set result [judged_slices [concat $large [list $device]] [slice_ports 7 16] 7 16]
        expect {$result eq [list fail $words]} $result
    }
}

check "slice judge: ports that are not those of the bits and reference given fail" {
    foreach {ports bits reference} [list [slice_ports 7 16] 6 16 [slice_ports 7 16] 7 0 [slice_ports 7 0] 7 16 \
        [dict remove [slice_ports 1 0] S] 1 0 [dict replace [slice_ports 1 0] X X] 1 0 {DA DA GA GA SA SA DB DB GB GB SB SB} 1 0] {
        set result [judged_slices $least $ports $bits $reference]
        expect {[string match "fail {the ports * are not those of a slice array with bits = $bits and reference = $reference *}" $result]} $result
    }
}

check "slice judge: two ports on one net fail" {
    set result [judged_slices $least [dict replace [slice_ports 1 0] DN DP] 1 0]
    expect {$result eq {fail {the ports DP and DN are on one net}}} $result
    set result [judged_slices $least [dict replace [slice_ports 1 0] G0 S] 1 0]
    expect {$result eq {fail {the ports S and G0 are on one net}}} $result
}

check "slice judge: garbled devices, ports, bits or reference fail" {
    foreach device {{500 500 G0 S} {500 500 G0 S DP DP} {wide 500 G0 S DP} {500 {} G0 S DP}} {
        set result [judged_slices [concat $least [list $device]] [slice_ports 1 0] 1 0]
        expect {[string match "fail {a device that is not x y gate diffusion diffusion: *}" $result]} $result
    }
    set result [judged_slices $least {S S G0} 1 0]
    expect {[string match "fail {the ports * are not a list of names and nets}" $result]} $result
    foreach bits {0 -1 seven 1.5 {}} {
        set result [judged_slices $least [slice_ports 1 0] $bits 0]
        expect {[string match "fail {bits '*' is not a count of bits}" $result]} "bits $bits: $result"
    }
    foreach reference {-2 3 two 1.5 {}} {
        set result [judged_slices $least [slice_ports 1 0] 1 $reference]
        expect {[string match "fail {reference '*' is not an even count}" $result]} "reference $reference: $result"
    }
}

check "slice names: the bits and the reference are read from the name, with or without the ring" {
    foreach {name counts} {
        kaktil_slices_nmos_w0p55_l4_b7_r16 {7 16}
        kaktil_slices_nmos_w0p55_l4_b7_r16_subring1 {7 16}
        kaktil_slices_pmos_w1_l1_b2_r2_nwring1 {2 2}
        kaktil_slices_nmos_w0p3_l2_b7_r0_subring2 {7 0}
    } {
        expect {[kaktil::slices::name_counts $name] eq $counts} "$name: [kaktil::slices::name_counts $name]"
    }
    foreach name {kaktil_mirror_nmos_w1_l1_cw1_cl0p5_f2_m1_b7 kaktil_slices_nmos_w1_l1_b7 kaktil_slices_nmos_w1_l1_b0_r0 kaktil_slices_nmos_w1_l1_b7_r16_ring1 {}} {
        expect {[catch {kaktil::slices::name_counts $name}]} "read counts from '$name'"
    }
}

check "slice names: the tiler's names carry their bits and reference" {
    foreach {bits reference} {1 0 2 2 7 16} {
        set name [kaktil::tiler::slice_name sg13_lv_nmos 1 1 $bits $reference]
        expect {[kaktil::slices::name_counts $name] eq [list $bits $reference]} $name
        expect {[kaktil::slices::name_counts [kaktil::tiler::ring_name $name substrate 1]] eq [list $bits $reference]} $name
    }
}

# the check in Magic on built slice arrays and their rings
set nmos1 kaktil_slices_nmos_w1_l1_b1_r0
set pmos2 kaktil_slices_pmos_w1_l1_b2_r2
foreach words [list {slice_array sg13_lv_nmos 1 1 1 0} "guard_ring substrate $nmos1 0.24 1" \
    {slice_array sg13_lv_pmos 1 1 2 2} "guard_ring nwell $pmos2 0.22 1"] {
    lassign [build_cell $words $slice_build] code output
    if {$code} {
        error "could not build $words: $output"
    }
}

# a copy of the bits 2 array with a line that Magic would pass over
set text [slurp [file join $slice_build $pmos2.mag]]
set at [string first "<< end >>" $text]
set out [open [file join $slice_build kaktil_slices_pmos_garbled_b2_r2.mag] w]
puts -nonewline $out "[string range $text 0 [expr {$at - 1}]]rect 0 0 wide 100\n[string range $text $at end]"
close $out

check "slice check: the small arrays and their rings pass" {
    lassign [run_slice_check [list $nmos1 ${nmos1}_subring1 $pmos2 ${pmos2}_nwring1] $slice_build] code output
    expect {$code == 0} "exit code $code: $output"
    foreach cell [list $nmos1 ${nmos1}_subring1] {
        set result [cell_verdict $output $cell]
        expect {[string match "pass {array centre (*, *), P0 and N0 about (0, 0) nm}" $result]} "$cell: $result"
    }
    foreach cell [list $pmos2 ${pmos2}_nwring1] {
        set result [cell_verdict $output $cell]
        expect {[string match "pass {array centre (*, *), worst group * at (0, 0) nm, P0 and N0 about (0, 0) nm, reference at (0, 0) nm}" $result]} "$cell: $result"
    }
}

check "slice check: a missing cell and a garbled layout fail" {
    set garbled kaktil_slices_pmos_garbled_b2_r2
    lassign [run_slice_check [list $pmos2 kaktil_slices_nmos_absent_b1_r0 $garbled] $slice_build] code output
    expect {$code != 0} "passed: $output"
    expect {[lindex [cell_verdict $output $pmos2] 0] eq "pass"} $output
    expect {[string match "fail {no layout *kaktil_slices_nmos_absent_b1_r0.mag}" [cell_verdict $output kaktil_slices_nmos_absent_b1_r0]]} $output
    expect {[string match "fail {$garbled: unparsed line *: rect 0 0 wide 100}" [cell_verdict $output $garbled]]} $output
}

foreach {case slices words} {
    {no cell named} {} {fail: no cell named}
    {a name that is no slice array} {kaktil_mirror_nmos_w1_l1_cw1_cl0p5_f2_m1_b7} {fail: KAKTIL_SLICES: kaktil_mirror_}
    {a garbled cell name} {kaktil_slices_nmos/w1_b1_r0} {fail: KAKTIL_SLICES: }
} {
    check "slice check: $case in the cell list fails" {
        lassign [run_slice_check $slices $slice_build] code output
        expect {$code != 0} "accepted: $output"
        expect {[string first $words $output] >= 0} "output: $output"
    }
}

# every slice ring of CI, as built by make into build/mag
check "slice check: every slice ring variant of primitives.toml" {
    namespace eval variants [list source [file join $root layout variants.tcl]]
    set rings [lsearch -all -inline -glob $variants::variants(ci) {guard_ring * kaktil_slices_*}]
    expect {[llength $rings] >= 5} "only [llength $rings] slice rings in CI"
    set slices [listed_slices [file join $root signoff primitives.toml] kaktil_slices_*ring1]
    expect {[llength $slices] >= [llength $rings]} "[llength $slices] slice rings listed in primitives.toml, [llength $rings] in the CI variants"
    lassign [run_slice_check $slices [file join $root build mag]] code output
    set failures {}
    foreach cell $slices {
        set result [cell_verdict $output $cell]
        if {[lindex $result 0] ne "pass"} {
            lappend failures "$cell: $result"
        }
    }
    expect {[llength $failures] == 0} [join $failures "\n"]
    expect {$code == 0} "the centroid check failed: $output"
}

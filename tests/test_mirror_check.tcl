source [file join $root check mirror_groups.tcl]

set mirror_build [scratch mirror_check]

proc run_mirror_check {mirrors mag} {
    variable root
    return [run_check centroid.tcl [dict create KAKTIL_MIRRORS $mirrors KAKTIL_MAG $mag \
        KAKTIL_EXT [file join $root build tests mirror_check ext]]]
}


proc judged_mirror {devices ports bits} {
    if {[catch {kaktil::mirrors::judge $devices $ports $bits} message]} {
        return [list fail $message]
    }
    return [list pass $message]
}

# the ports of a mirror of bits, each on a net of its own name
proc mirror_ports {bits} {
    set ports {}
    foreach name [kaktil::mirrors::port_names $bits] {
        dict set ports $name $name
    }
    return $ports
}

# Devices of a mirror as {x y gate diffusion diffusion}: the least near-square
# grid of odd sides, columns pitch_x and rows pitch_y apart from (0, 0),
# filled in point-symmetric pairs of slots in row order, the group with an
# odd count at the centre, the least bit first. Each mirror device on XR or
# XBk has its cascode half a row above it, every other device turned, and
# each row ends in a dummy on its outer column's net; left-over slots are
# dummies on S.
proc mirror_devices {multiplier fingers bits pitch_x pitch_y} {
    set counts {}
    for {set k 0} {$k < $bits} {incr k} {
        dict set counts B$k [expr {(1 << $k) * $fingers}]
    }
    dict set counts R [expr {$multiplier * $fingers}]
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set columns [expr {int(ceil(sqrt($total))) | 1}]
    set rows [expr {int(ceil(double($total) / $columns)) | 1}]
    set slots [expr {$rows * $columns}]
    set grid [lrepeat $slots ""]
    set next 0
    dict for {group count} $counts {
        if {$count % 2} {
            lset grid [expr {$slots / 2}] $group
        }
        for {set i 0} {$i < $count / 2} {incr i} {
            lset grid $next $group
            lset grid [expr {$slots - 1 - $next}] $group
            incr next
        }
    }
    set devices {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        set above [expr {$y + $pitch_y / 2}]
        lappend devices [list -$pitch_x $y S S S]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c * $pitch_x}]
            set group [lindex $grid [expr {$r * $columns + $c}]]
            if {$group eq ""} {
                lappend devices [list $x $y S S S]
                continue
            }
            set drain [expr {$group eq "R" ? "R" : "D[string range $group 1 end]"}]
            set gate [expr {$group eq "R" ? "CR" : "C[string range $group 1 end]"}]
            if {$c % 2} {
                lappend devices [list $x $y G X$group S] [list $x $above $gate $drain X$group]
            } else {
                lappend devices [list $x $y G S X$group] [list $x $above $gate X$group $drain]
            }
        }
        set end [expr {$group eq "" ? "S" : "X$group"}]
        lappend devices [list [expr {$columns * $pitch_x}] $above $end $end $end]
    }
    return $devices
}

# the mirror devices of one group (by their inner node) moved
proc mirror_moved {devices group dx dy} {
    lmap device $devices {
        lassign $device x y gate one other
        if {$gate eq "G" && "X$group" in [list $one $other]} {
            lset device 0 [expr {$x + $dx}]
            lset device 1 [expr {$y + $dy}]
        }
        set device
    }
}

proc mirror_count {devices group} {
    set count 0
    foreach device $devices {
        lassign $device x y gate one other
        if {$gate eq "G" && "X$group" in [list $one $other]} {
            incr count
        }
    }
    return $count
}

# the cells of a sign-off configuration that match pattern, each followed
# by its bits, as KAKTIL_MIRRORS takes them
proc listed_mirrors {config pattern} {
    set mirrors {}
    foreach name [listed_cells $config] {
        if {[string match $pattern $name]} {
            lappend mirrors $name [kaktil::mirrors::name_bits $name]
        }
    }
    return $mirrors
}

set small [mirror_devices 4 1 1 1000 3000]
set large [mirror_devices 16 1 7 1000 3000]
set even [mirror_devices 1 2 7 1000 3000]

check "mirror judge: clean point-symmetric grids of bits 1 and 7 pass" {
    set result [judged_mirror $small [mirror_ports 1] 1]
    expect {$result eq {pass {array centre (1000, 3000), worst group R at (0, 0) nm}}} $result
    set result [judged_mirror $large [mirror_ports 7] 7]
    expect {$result eq {pass {array centre (6000, 15000), worst group R at (0, 0) nm}}} $result
    set result [judged_mirror $even [mirror_ports 7] 7]
    expect {$result eq {pass {array centre (8000, 24000), worst group R at (0, 0) nm}}} $result
    set result [judged_mirror $large [dict replace [mirror_ports 7] B B] 7]
    expect {[lindex $result 0] eq "pass"} "with the ring port: $result"
}

check "mirror grids: the least bit takes the centre slot" {
    foreach {devices bits x y} [list $small 1 1000 3000 $large 7 6000 15000] {
        set centre [lsearch -all -inline -regexp $devices "^$x $y G "]
        expect {[llength $centre] == 1 && "XB0" in [lindex $centre 0]} "centre slot of bits $bits: $centre"
    }
}

# moved literally by 10 and 15 nm: a low group holds few of the devices,
# so its distance from the array centre is nearly the move
foreach {case devices bits group} [list {bits 7} $large 7 B0 {bits 7} $large 7 B1 {bits 1} $small 1 B0] {
    foreach axis {x y} {
        check "mirror judge: $case with $group moved in $axis by 10 nm passes, by 15 nm fails" {
            foreach shift {10 -10 15 -15} {
                set dx [expr {$axis eq "x" ? $shift : 0}]
                set dy [expr {$axis eq "y" ? $shift : 0}]
                set result [judged_mirror [mirror_moved $devices $group $dx $dy] [mirror_ports $bits] $bits]
                set wanted [expr {abs($shift) <= 10 ? "pass" : "fail"}]
                expect {[lindex $result 0] eq $wanted} "moved by $shift: $result"
                if {$wanted eq "fail"} {
                    expect {[string match "*worst group $group at *group centroid apart*" [lindex $result 1]]} $result
                }
            }
        }
    }
}

# A high group pulls the array centre with it: B6 holds 64 of the 143
# devices of the bits 7 grid, so a move of d / (1 - 64/143) leaves it d
# from the centre; 10 nm from it passes, 10.1 and 15 nm fail.
foreach axis {x y} {
    check "mirror judge: bits 7 with B6 10 nm from the centre in $axis passes, 10.1 and 15 nm fail" {
        set share [expr {[mirror_count $large B6] / 143.0}]
        near $share [expr {64 / 143.0}] 0 "share of B6"
        foreach distance {10 -10 10.1 -10.1 15 -15} {
            set shift [expr {$distance / (1 - $share)}]
            set dx [expr {$axis eq "x" ? $shift : 0}]
            set dy [expr {$axis eq "y" ? $shift : 0}]
            set result [judged_mirror [mirror_moved $large B6 $dx $dy] [mirror_ports 7] 7]
            set wanted [expr {abs($distance) <= 10 ? "pass" : "fail"}]
            expect {[lindex $result 0] eq $wanted} "[format %.2f $distance] nm from the centre: $result"
            if {$wanted eq "fail"} {
                expect {[string match "*worst group B6 at *group centroid apart*" [lindex $result 1]]} $result
            }
        }
    }
}

# The reference and the outputs part while every group stays within 10 nm
# of the centre: R (16 devices) moved by a and every output (127) by
# -16a/127, so the centre stays put and the two are a (1 + 16/127) apart.
foreach axis {x y} {
    check "mirror judge: the reference 9.9 nm from the outputs in $axis passes, 10.1 nm fails" {
        foreach {move wanted} {8.8 pass -8.8 pass 9 fail -9 fail} {
            set devices $large
            set back [expr {-16.0 * $move / 127}]
            foreach group {R B0 B1 B2 B3 B4 B5 B6} {
                set shift [expr {$group eq "R" ? $move : $back}]
                set devices [mirror_moved $devices $group [expr {$axis eq "x" ? $shift : 0}] [expr {$axis eq "y" ? $shift : 0}]]
            }
            set result [judged_mirror $devices [mirror_ports 7] 7]
            expect {[lindex $result 0] eq $wanted} "R moved by $move: $result"
            if {$wanted eq "fail"} {
                expect {[string match "*reference and outputs apart*" [lindex $result 1]]} $result
                expect {![string match "*group centroid apart*" [lindex $result 1]]} $result
            }
        }
    }
}

check "mirror judge: the worst group is the farthest, in either order and on either axis" {
    foreach {first second wanted} {
        {B1 3 0} {B2 5 0} B2
        {B1 5 0} {B2 3 0} B1
        {B3 4 0} {B4 0 -6} B4
        {B3 0 -6} {B4 4 0} B3
    } {
        lassign $first a ax ay
        lassign $second b bx by
        set devices [mirror_moved [mirror_moved $large $a $ax $ay] $b $bx $by]
        set result [judged_mirror $devices [mirror_ports 7] 7]
        expect {[string match "pass {array centre *, worst group $wanted at *}" $result]} "$first, $second: $result"
    }
}

check "mirror judge: dummies are ignored wherever they sit" {
    set dummies {{-5000 0 S S S} {90000 700 XB0 XB0 XB0} {4000 -9000 D6 D6 D6} {100 100 floating floating floating}}
    set result [judged_mirror [concat $large $dummies] [mirror_ports 7] 7]
    expect {$result eq {pass {array centre (6000, 15000), worst group R at (0, 0) nm}}} $result
}

check "mirror judge: a mirror device on no cascode fails" {
    set result [judged_mirror [concat $large {{500 500 G S Xlost}}] [mirror_ports 7] 7]
    expect {$result eq {fail {the mirror device at (500, 500) belongs to no group: no cascode on its inner node Xlost}}} $result
    set result [judged_mirror [concat $large {{500 500 G Xlost S}}] [mirror_ports 7] 7]
    expect {$result eq {fail {the mirror device at (500, 500) belongs to no group: no cascode on its inner node Xlost}}} $result
}

check "mirror judge: a mirror device with cascodes of two groups fails" {
    set result [judged_mirror [concat $large {{500 2000 C3 XB2 D3}}] [mirror_ports 7] 7]
    expect {[string match "fail {the mirror device at * belongs to 2 groups: cascodes of B2 and B3 on its inner node XB2}" $result]} $result
    set result [judged_mirror [concat {{500 2000 CR XB2 R}} $large] [mirror_ports 7] 7]
    expect {[string match "fail {the mirror device at * belongs to 2 groups: cascodes of R and B2 on its inner node XB2}" $result]} $result
}

check "mirror judge: a cascode whose other diffusion is no output fails" {
    set result [judged_mirror [concat $large {{500 2000 C0 XB0 S}}] [mirror_ports 7] 7]
    expect {[string match "fail {the mirror device at * belongs to no group: the cascode at (500, 2000) on its inner node XB0 has its other diffusion on S, no group output}" $result]} $result
}

check "mirror judge: a mirror device without a diffusion on S fails" {
    set result [judged_mirror [concat $large {{500 500 G D0 XB0}}] [mirror_ports 7] 7]
    expect {$result eq {fail {the mirror device at (500, 500) belongs to no group: neither diffusion (D0, XB0) is on S}}} $result
}

check "mirror judge: a cell without the reference or an output group fails" {
    set without [lsearch -all -inline -not -regexp $large {^\S+ \S+ G (S XR|XR S)$}]
    set result [judged_mirror $without [mirror_ports 7] 7]
    expect {$result eq {fail {no mirror devices of group R}}} $result
    set without [lsearch -all -inline -not -regexp $large {^\S+ \S+ G (S XB6|XB6 S)$}]
    set result [judged_mirror $without [mirror_ports 7] 7]
    expect {$result eq {fail {no mirror devices of group B6}}} $result
    set result [judged_mirror {} [mirror_ports 1] 1]
    expect {$result eq {fail {no mirror devices of group R, B0}}} $result
    set result [judged_mirror {{0 0 S S S}} [mirror_ports 1] 1]
    expect {$result eq {fail {no mirror devices of group R, B0}}} $result
}

check "mirror judge: ports that are not those of the bits given fail" {
    foreach {ports bits} [list [mirror_ports 7] 6 [mirror_ports 6] 7 [dict remove [mirror_ports 1] G] 1 \
        [dict remove [mirror_ports 1] C0] 1 [dict replace [mirror_ports 1] X X] 1 {DA DA GA GA SA SA DB DB GB GB SB SB} 1] {
        set result [judged_mirror $small $ports $bits]
        expect {[string match "fail {the ports * are not those of a mirror with bits = $bits *}" $result]} $result
    }
}

check "mirror judge: two ports on one net fail" {
    set result [judged_mirror $small [dict replace [mirror_ports 1] D0 R] 1]
    expect {$result eq {fail {the ports R and D0 are on one net}}} $result
    set result [judged_mirror $small [dict replace [mirror_ports 1] G S] 1]
    expect {$result eq {fail {the ports S and G are on one net}}} $result
}

check "mirror judge: garbled devices, ports or bits fail" {
    foreach device {{500 500 G S} {500 500 G S XB0 XB0} {wide 500 G S XB0} {500 {} G S XB0}} {
        set result [judged_mirror [concat $small [list $device]] [mirror_ports 1] 1]
        expect {[string match "fail {a device that is not x y gate diffusion diffusion: *}" $result]} $result
    }
    set result [judged_mirror $small {S S G} 1]
    expect {[string match "fail {the ports * are not a list of names and nets}" $result]} $result
    foreach bits {0 -1 seven 1.5 {}} {
        set result [judged_mirror $small [mirror_ports 1] $bits]
        expect {[string match "fail {bits '*' is not a count of output groups}" $result]} "bits $bits: $result"
    }
}

check "mirror names: the bits are read from the name, with or without the ring" {
    foreach {name bits} {
        kaktil_mirror_nmos_w1_l1_cw1_cl0p5_f2_m1_b7 7
        kaktil_mirror_nmos_w1_l1_cw1_cl0p5_f2_m1_b7_subring1 7
        kaktil_mirror_pmos_w1_l1_cw1_cl0p5_f2_m1_b1_nwring1 1
        kaktil_mirror_nmos_w0p3_l2_cw0p3_cl0p5_f1_m16_b1_subring2 1
    } {
        expect {[kaktil::mirrors::name_bits $name] == $bits} "$name: [kaktil::mirrors::name_bits $name]"
    }
    foreach name {kaktil_pair_nmos_w1_l1_f4_m2_id_sg_subring1 kaktil_mirror_nmos_w1_l1 kaktil_mirror_nmos_w1_b0 kaktil_mirror_nmos_w1_b7_ring1 {}} {
        expect {[catch {kaktil::mirrors::name_bits $name}]} "read bits from '$name'"
    }
}

check "mirror names: the tiler's names carry their bits" {
    foreach bits {1 4 7} {
        set name [kaktil::tiler::mirror_name sg13_lv_nmos 1 1 1 0.5 2 1 $bits]
        expect {[kaktil::mirrors::name_bits $name] == $bits} $name
        expect {[kaktil::mirrors::name_bits [kaktil::tiler::ring_name $name substrate 1]] == $bits} $name
    }
}

# the check in Magic on built mirrors and their rings
set nmos7 kaktil_mirror_nmos_w1_l1_cw1_cl0p5_f2_m1_b7
set pmos1 kaktil_mirror_pmos_w1_l1_cw1_cl0p5_f2_m1_b1
foreach words [list {mirror sg13_lv_nmos 1 1 1 0.5 2 1 7} "guard_ring substrate $nmos7 0.24 1" \
    {mirror sg13_lv_pmos 1 1 1 0.5 2 1 1} "guard_ring nwell $pmos1 0.22 1"] {
    lassign [build_cell $words $mirror_build] code output
    if {$code} {
        error "could not build $words: $output"
    }
}

# a copy of the bits 1 mirror with a line that Magic would pass over
set text [slurp [file join $mirror_build $pmos1.mag]]
set at [string first "<< end >>" $text]
set out [open [file join $mirror_build mirror_garbled.mag] w]
puts -nonewline $out "[string range $text 0 [expr {$at - 1}]]rect 0 0 wide 100\n[string range $text $at end]"
close $out

check "mirror check: the bits 7 NMOS mirror and its ring pass" {
    lassign [run_mirror_check "$nmos7 7 ${nmos7}_subring1 7" $mirror_build] code output
    set failures {}
    foreach cell [list $nmos7 ${nmos7}_subring1] {
        set result [cell_verdict $output $cell]
        if {![string match "pass {array centre (*, *), worst group * at (*, *) nm}" $result]} {
            lappend failures "$cell: $result"
        }
    }
    expect {[llength $failures] == 0} [join $failures "\n"]
    expect {$code == 0} "exit code $code: $output"
}

check "mirror check: the bits 1 PMOS mirror and its ring pass" {
    lassign [run_mirror_check "$pmos1 1 ${pmos1}_nwring1 1" $mirror_build] code output
    expect {$code == 0} "exit code $code: $output"
    foreach cell [list $pmos1 ${pmos1}_nwring1] {
        set result [cell_verdict $output $cell]
        expect {[string match "pass {array centre (*, *), worst group * at (*, *) nm}" $result]} "$cell: $result"
    }
}

check "mirror check: a mirror judged with other bits, and a pair judged as a mirror, fail" {
    lassign [build_cell {pair sg13_lv_nmos 1 1 2 1 cc source} $mirror_build] code output
    expect {$code == 0} "could not build the pair: $output"
    set pair kaktil_pair_nmos_w1_l1_f2_m1_cc_ss
    lassign [run_mirror_check "$pmos1 2 $pair 1" $mirror_build] code output
    expect {$code != 0} "passed: $output"
    expect {[string match "fail {the ports * are not those of a mirror with bits = 2 *}" [cell_verdict $output $pmos1]]} $output
    expect {[string match "fail {the ports * are not those of a mirror with bits = 1 *}" [cell_verdict $output $pair]]} $output
}

check "mirror check: a missing cell and a garbled layout fail" {
    lassign [run_mirror_check "$pmos1 1 mirror_absent 1 mirror_garbled 1" $mirror_build] code output
    expect {$code != 0} "passed: $output"
    expect {[lindex [cell_verdict $output $pmos1] 0] eq "pass"} $output
    expect {[string match "fail {no layout *mirror_absent.mag}" [cell_verdict $output mirror_absent]]} $output
    expect {[string match "fail {mirror_garbled: unparsed line *: rect 0 0 wide 100}" [cell_verdict $output mirror_garbled]]} $output
}

foreach {case mirrors words} {
    {no cell named} {} {fail: no cell named}
    {a list not of pairs} {mirror_garbled} {fail: KAKTIL_MIRRORS = }
    {bits that are no count} {mirror_garbled seven} {fail: KAKTIL_MIRRORS pair}
    {no bits} {mirror_garbled 0} {fail: KAKTIL_MIRRORS pair}
    {a garbled cell name} {mirror/garbled 1} {fail: KAKTIL_MIRRORS pair}
} {
    check "mirror check: $case in the cell list fails" {
        lassign [run_mirror_check $mirrors $mirror_build] code output
        expect {$code != 0} "accepted: $output"
        expect {[string first $words $output] >= 0} "output: $output"
    }
}

# every mirror ring of CI, as built by make into build/mag
check "mirror check: every mirror ring variant of primitives.toml" {
    namespace eval variants [list source [file join $root layout variants.tcl]]
    set rings [lsearch -all -inline -glob $variants::variants(ci) {guard_ring * kaktil_mirror_*}]
    expect {[llength $rings] >= 5} "only [llength $rings] mirror rings in CI"
    set mirrors [listed_mirrors [file join $root signoff primitives.toml] kaktil_mirror_*ring1]
    expect {[llength $mirrors] / 2 >= [llength $rings]} "[expr {[llength $mirrors] / 2}] mirror rings listed in primitives.toml, [llength $rings] in the CI variants"
    lassign [run_mirror_check $mirrors [file join $root build mag]] code output
    set failures {}
    foreach {cell bits} $mirrors {
        set result [cell_verdict $output $cell]
        if {[lindex $result 0] ne "pass"} {
            lappend failures "$cell: $result"
        }
    }
    expect {[llength $failures] == 0} [join $failures "\n"]
    expect {$code == 0} "the centroid check failed: $output"
}

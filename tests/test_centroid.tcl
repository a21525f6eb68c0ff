source [file join $root check pair_halves.tcl]

set centroid_cases [file join $root tests cases centroid]
set centroid_build [scratch centroid]

proc run_centroid_check {pairs mag} {
    variable root
    return [run_check centroid.tcl [dict create KAKTIL_PAIRS $pairs KAKTIL_MAG $mag \
        KAKTIL_EXT [file join $root build tests centroid ext]]]
}


proc judged_pair {devices ports arrangement pitch} {
    if {[catch {kaktil::pairs::judge $devices $ports $arrangement $pitch} message]} {
        return [list fail $message]
    }
    return [list pass $message]
}

# ports on nets of their own names
proc own_nets {args} {
    set ports {}
    foreach name $args {
        dict set ports $name $name
    }
    return $ports
}

# devices of a row pattern such as ABBA, a pitch apart from x = 0, at y;
# the halves' nets are those of separate ports
proc row_devices {pattern pitch y} {
    set devices {}
    set x 0
    foreach half [split $pattern ""] {
        switch -- $half {
            A {lappend devices [list $x $y GA DA SA]}
            B {lappend devices [list $x $y GB SB DB]}
        }
        incr x $pitch
    }
    return $devices
}

# the devices with those of one half moved by dx and dy
proc moved {devices half dx dy} {
    lmap device $devices {
        lassign $device x y gate
        if {$gate eq "G$half"} {
            lset device 0 [expr {$x + $dx}]
            lset device 1 [expr {$y + $dy}]
        }
        set device
    }
}

set separate [own_nets DA GA SA DB GB SB]
set abab [row_devices ABAB 570 0]
set abba [row_devices ABBA 570 0]
set two_rows [concat [row_devices ABABAB 570 0] [row_devices BABABA 570 2000]]

check "centroid judge: a clean ABAB row at its pitch passes" {
    set result [judged_pair $abab $separate id 570]
    expect {$result eq {pass {A at (570, 0), B at (1140, 0), offset (570, 0) nm}}} $result
    # B first gives the offset the other sign
    set result [judged_pair [row_devices BABA 570 0] $separate id 570]
    expect {$result eq {pass {A at (1140, 0), B at (570, 0), offset (-570, 0) nm}}} $result
}

check "centroid judge: a clean ABBA row passes as a common centroid" {
    set result [judged_pair $abba $separate cc 0]
    expect {$result eq {pass {A at (855, 0), B at (855, 0), offset (0, 0) nm}}} $result
}

check "centroid judge: an odd count in two rows, AB over BA, passes" {
    set result [judged_pair $two_rows $separate cc 0]
    expect {$result eq {pass {A at (1425, 1000), B at (1425, 1000), offset (0, 0) nm}}} $result
}

check "centroid judge: ABAB is not a common centroid, ABBA is not interdigitated" {
    set result [judged_pair $abab $separate cc 0]
    expect {$result eq {fail {A at (570, 0), B at (1140, 0), offset (570, 0) nm, centroids apart: expected (0, 0) within 10 nm}}} $result
    set result [judged_pair $abba $separate id 570]
    expect {$result eq {fail {A at (855, 0), B at (855, 0), offset (0, 0) nm, centroids apart: expected (+-570, 0) within 10 nm}}} $result
}

# each half moved on each axis, both ways, by the tolerance and past it
foreach {case devices arrangement pitch} [list ABBA $abba cc 0 {AB over BA} $two_rows cc 0 ABAB $abab id 570] {
    foreach half {A B} {
        foreach axis {x y} {
            check "centroid judge: $case with half $half moved in $axis by 10 nm passes, by 15 nm fails" {
                foreach shift {10 -10 15 -15} {
                    set dx [expr {$axis eq "x" ? $shift : 0}]
                    set dy [expr {$axis eq "y" ? $shift : 0}]
                    set result [judged_pair [moved $devices $half $dx $dy] $separate $arrangement $pitch]
                    set wanted [expr {abs($shift) <= 10 ? "pass" : "fail"}]
                    expect {[lindex $result 0] eq $wanted} "moved by $shift: $result"
                    if {$wanted eq "fail"} {
                        expect {[string match "*centroids apart*" [lindex $result 1]]} $result
                    }
                }
            }
        }
    }
}

check "centroid judge: the interdigitated offset is held to the pitch given" {
    expect {[lindex [judged_pair $abab $separate id 580] 0] eq "pass"} "580 nm"
    expect {[lindex [judged_pair $abab $separate id 560] 0] eq "pass"} "560 nm"
    expect {[lindex [judged_pair $abab $separate id 585] 0] eq "fail"} "585 nm"
    expect {[lindex [judged_pair $abab $separate id 555] 0] eq "fail"} "555 nm"
}

check "centroid judge: a cell with devices of one half only fails" {
    set result [judged_pair [row_devices AAAA 570 0] $separate cc 0]
    expect {$result eq {fail {no devices of half B}}} $result
    set result [judged_pair [row_devices BB 570 0] $separate cc 0]
    expect {$result eq {fail {no devices of half A}}} $result
    set result [judged_pair {} $separate cc 0]
    expect {$result eq {fail {no devices of half A or B}}} $result
}

check "centroid judge: dummies are ignored wherever they sit" {
    set dummies {{-570 0 SA SA SA} {5000 0 DB DB DB} {9000 700 floating floating floating}}
    set result [judged_pair [concat $abba $dummies] $separate cc 0]
    expect {$result eq {pass {A at (855, 0), B at (855, 0), offset (0, 0) nm}}} $result
    set result [judged_pair $dummies $separate cc 0]
    expect {$result eq {fail {no devices of half A or B}}} $result
}

check "centroid judge: a device on neither half fails" {
    foreach device {{2280 0 GA DB SB} {2280 0 GB DA SA} {2280 0 SA DA DA} {2280 0 GA SA SA}} {
        set result [judged_pair [concat $abba [list $device]] $separate cc 0]
        expect {[string match "fail {the device at (2280, 0) with gate * belongs to neither half}" $result]} $result
    }
}

check "centroid judge: a device of both halves fails" {
    set ports [own_nets DA DB G S]
    set devices {{0 0 G DA S} {570 0 G DB S} {1140 0 G DA DB}}
    set result [judged_pair $devices $ports cc 0]
    expect {$result eq {fail {the device at (1140, 0) with gate G and diffusions DA and DB belongs to both halves}}} $result
}

check "centroid judge: shared source and shared gate and source, with the ring port" {
    set devices {{0 0 GA DA S} {570 0 GB S DB} {1140 0 GB DB S} {1710 0 GA S DA}}
    set result [judged_pair $devices [own_nets DA GA DB GB S B] cc 0]
    expect {$result eq {pass {A at (855, 0), B at (855, 0), offset (0, 0) nm}}} $result
    set devices {{0 0 G DA S} {570 0 G S DB} {1140 0 G DB S} {1710 0 G S DA}}
    set result [judged_pair $devices [own_nets DA DB G S B] cc 0]
    expect {$result eq {pass {A at (855, 0), B at (855, 0), offset (0, 0) nm}}} $result
}

check "centroid judge: ports that are not those of a pair fail" {
    foreach ports [list [own_nets D G S] [own_nets DA GA SA DB GB] [own_nets DA DB G SA SB] \
        [own_nets DA GA SA DB GB SB G] [own_nets DA GA SA DB GB SB X]] {
        set result [judged_pair $abba $ports cc 0]
        expect {[string match "fail {the ports * are not those of a pair *}" $result]} $result
    }
}

check "centroid judge: two ports of the halves on one net fail" {
    set ports [dict replace $separate DB DA]
    set result [judged_pair $abba $ports cc 0]
    expect {$result eq {fail {the ports DA and DB are on one net}}} $result
    set ports [dict replace $separate GB GA]
    set result [judged_pair $abba $ports cc 0]
    expect {$result eq {fail {the ports GA and GB are on one net}}} $result
}

check "centroid judge: an unknown arrangement or a garbled pitch fails" {
    expect {[lindex [judged_pair $abba $separate ab 0] 0] eq "fail"} "arrangement ab"
    expect {[lindex [judged_pair $abab $separate id wide] 0] eq "fail"} "pitch wide"
    expect {[lindex [judged_pair $abab $separate id -570] 0] eq "fail"} "pitch -570"
}

# the .ext reader, on hand-written parser inputs in tests/cases/centroid in
# the form of Magic's extraction of a row cell; two_fingers.ext holds one
# finger of each half, in units of 5 nm
check "ext reader: a hand-written extraction reads" {
    set content [kaktil::ext::read_file [file join $centroid_cases two_fingers.ext]]
    near [dict get $content unit] 5 1e-9 "unit"
    expect {[lsort [dict keys [kaktil::pairs::port_nets $content]]] eq {DA DB GA GB S}} [kaktil::pairs::port_nets $content]
    expect {[dict get $content aliases finger_1.D] eq "DB"} "alias finger_1.D"
    set devices [dict get $content devices]
    expect {[llength $devices] == 2} "[llength $devices] devices"
    expect {[dict get [lindex $devices 1] x] == 114 && [dict get [lindex $devices 1] parameters l] == 26} [lindex $devices 1]
    expect {[dict get [lindex $devices 1] terminals] eq {{GB 400} {S 200} {finger_1.D 200}}} [lindex $devices 1]
}

foreach {case words} {
    absent.ext {no extraction file}
    garbled_device.ext {unparsed device line}
    garbled_node.ext {unparsed node line}
    unknown_line.ext {unparsed line in}
    split_net.ext {node DA named twice}
} {
    check "ext reader: $case fails" {
        set code [catch {kaktil::ext::read_file [file join $centroid_cases $case]} message]
        expect {$code == 1} "read"
        expect {[string first $words $message] >= 0} "message: $message"
    }
}

# the gate rectangles of two_fingers.ext in nm
proc two_gates {} {
    set length 130
    set pitch [expr {[::kaktil::rule kaktil.finger_pitch] + $length}]
    return [dict create nmos [list [list 0 0 $length 1000] [list $pitch 0 [expr {$pitch + $length}] 1000]]]
}

foreach {case words} {
    unknown_node.ext {a device on the unknown node DC}
    resistor.ext {a device that is no MOS transistor}
    no_scale.ext {no scale line}
} {
    check "centroid devices: $case fails" {
        set content [kaktil::ext::read_file [file join $centroid_cases $case]]
        set code [catch {kaktil::pairs::devices $content [two_gates]} message]
        expect {$code == 1} "read: $message"
        expect {[string first $words $message] >= 0} "message: $message"
    }
}

check "centroid ports: a port that is not on metal fails" {
    set content [kaktil::ext::read_file [file join $centroid_cases port_on_poly.ext]]
    expect {[catch {kaktil::pairs::port_nets $content} message]} "read"
    expect {$message eq "port GB is on poly, not on metal"} $message
}

check "centroid devices: a device without its gate in the drawing, or of another size, fails" {
    set content [kaktil::ext::read_file [file join $centroid_cases two_fingers.ext]]
    set gates [dict create nmos [lrange [dict get [two_gates] nmos] 0 0]]
    expect {[catch {kaktil::pairs::devices $content $gates} message]} "read"
    expect {[string match "0 gate regions under the device at (570, 0)*" $message]} $message
    set gates [dict create nmos {{0 0 130 1000} {570 0 705 1000}}]
    expect {[catch {kaktil::pairs::devices $content $gates} message]} "read"
    expect {[string match "the gate at (570, 0) is 135 by 1000 nm, the device says l 130 and w 1000 nm*" $message]} $message
}

check "centroid devices: a gate drawn in two rectangles is one region" {
    set content [kaktil::ext::read_file [file join $centroid_cases two_fingers.ext]]
    set gates [dict create nmos {{0 0 130 400} {0 400 130 1000} {570 0 700 1000}}]
    set devices [kaktil::pairs::devices $content $gates]
    expect {$devices eq {{65.0 500.0 GA DA S} {635.0 500.0 GB S DB}}} $devices
}

# hand figure: the two fingers' gates are L = 130 nm long and 1 um wide,
# the second a finger pitch of 0.44 um (Cnt.a + 2 gate spaces) plus L
# from the first, so A sits at (65, 500) and B at (635, 500) nm, 570 nm on
check "centroid figure: two fingers a pitch apart, by hand" {
    near [::kaktil::rule kaktil.finger_pitch] [expr {[::kaktil::rule Cnt.a] + 2 * [::kaktil::rule kaktil.gate_space]}] 0 "finger pitch"
    near [::kaktil::rule kaktil.finger_pitch] 440 0 "finger pitch"
    set content [kaktil::ext::read_file [file join $centroid_cases two_fingers.ext]]
    set devices [kaktil::pairs::devices $content [two_gates]]
    set verdict [kaktil::pairs::judge $devices [kaktil::pairs::port_nets $content] id 570]
    expect {$verdict eq "A at (65, 500), B at (635, 500), offset (570, 0) nm"} $verdict
}

# the check in Magic: a row built by the tiler, and hand-drawn pair cells
# (tests/cases/centroid/pair_fixture.tcl) of 0.5 um fingers 3 um apart
lassign [build_cell {row sg13_lv_nmos 1 1 2} $centroid_build] code output
if {$code} {
    error "could not build the row: $output"
}
set ::env(KAKTIL_OUT) $centroid_build
set ::env(KAKTIL_FIXTURES) {
    pair_abba ABBA source pair_abab ABAB none pair_rows AB/BA gate
    pair_aabb AABB source pair_dummies DABBAD none pair_half_a AA source
}
set code [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $centroid_cases pair_fixture.tcl] </dev/null 2>@1} output]
unset ::env(KAKTIL_OUT) ::env(KAKTIL_FIXTURES)
if {$code} {
    error "could not draw the pair cells: $output"
}

check "centroid check: a row is no pair and fails" {
    lassign [run_centroid_check {kaktil_row_nmos_w1_l1_n2 cc 0} $centroid_build] code output
    expect {$code != 0} "a row passed: $output"
    set result [cell_verdict $output kaktil_row_nmos_w1_l1_n2]
    expect {[string match "fail {the ports D, G, S are not those of a pair *}" $result]} $result
}

check "centroid check: hand-drawn pairs give their verdicts" {
    lassign [run_centroid_check {
        pair_abba cc 0 pair_abab id 3000 pair_rows cc 0 pair_aabb cc 0 pair_dummies cc 0 pair_half_a cc 0
    } $centroid_build] code output
    expect {$code == 1} "exit code $code: $output"
    foreach {cell wanted} {
        pair_abba {pass {A at (4750, 500), B at (4750, 500), offset (0, 0) nm}}
        pair_abab {pass {A at (3250, 500), B at (6250, 500), offset (3000, 0) nm}}
        pair_rows {pass {A at (1750, 5500), B at (1750, 5500), offset (0, 0) nm}}
        pair_aabb {fail {A at (1750, 500), B at (7750, 500), offset (6000, 0) nm, centroids apart: expected (0, 0) within 10 nm}}
        pair_dummies {pass {A at (7750, 500), B at (7750, 500), offset (0, 0) nm}}
        pair_half_a {fail {no devices of half B}}
    } {
        set result [cell_verdict $output $cell]
        expect {$result eq $wanted} "$cell: $result"
    }
}

check "centroid check: clean pairs alone exit 0" {
    lassign [run_centroid_check {pair_abba cc 0 pair_abab id 3000} $centroid_build] code output
    expect {$code == 0} "exit code $code: $output"
}

check "centroid check: the wrong pitch fails an interdigitated pair" {
    lassign [run_centroid_check {pair_abab id 2985} $centroid_build] code output
    expect {$code != 0} "passed: $output"
    expect {[lindex [cell_verdict $output pair_abab] 0] eq "fail"} $output
}

check "centroid check: a missing cell fails" {
    lassign [run_centroid_check {pair_abba cc 0 pair_absent cc 0} $centroid_build] code output
    expect {$code != 0} "a missing cell passed: $output"
    expect {[lindex [cell_verdict $output pair_absent] 0] eq "fail"} $output
    expect {[lindex [cell_verdict $output pair_abba] 0] eq "pass"} $output
}

foreach {case pairs words} {
    {no cell named} {} {fail: no cell named}
    {a list not of triples} {pair_abba cc} {fail: KAKTIL_PAIRS}
    {an unknown arrangement} {pair_abba ab 0} {fail: KAKTIL_PAIRS triple}
    {a common centroid with a pitch} {pair_abba cc 570} {fail: KAKTIL_PAIRS triple}
    {an interdigitated pair without a pitch} {pair_abab id 0} {fail: KAKTIL_PAIRS triple}
    {a pitch that is no number} {pair_abab id wide} {fail: KAKTIL_PAIRS triple}
    {a garbled cell name} {pair/abba cc 0} {fail: KAKTIL_PAIRS triple}
} {
    check "centroid check: $case in the cell list fails" {
        lassign [run_centroid_check $pairs $centroid_build] code output
        expect {$code != 0} "accepted: $output"
        expect {[string first $words $output] >= 0} "output: $output"
    }
}

# the offset of an interdigitated pair from the rule table: the finger
# pitch L + 0.44 um, and where the halves share no terminal the break of
# one column's diffusion and Act.b between every two fingers
proc pair_pitch {name} {
    if {![regexp {_w([0-9p]+)_l([0-9p]+)_f\d+_m\d+_(id|cc)_(s[nsg])} $name -> w l arrangement share]} {
        error "$name is no pair"
    }
    if {$arrangement eq "cc"} {
        return 0
    }
    set pitch [expr {round([string map {p .} $l] * 1000) + [kaktil::rule kaktil.finger_pitch]}]
    if {$share eq "sn"} {
        incr pitch [expr {[kaktil::rule Cnt.a] + 2 * [kaktil::rule Cnt.c] + [kaktil::rule Act.b]}]
    }
    return $pitch
}

check "centroid check: every pair variant of primitives.toml and primitives_sweep.toml" {
    set pairs {}
    foreach config {primitives.toml primitives_sweep.toml} {
        foreach name [listed_cells [file join $root signoff $config]] {
            if {[regexp {^kaktil_pair_.*_(id|cc)_s[nsg]_(sub|nw)ring\d$} $name -> arrangement]} {
                lappend pairs $name $arrangement [pair_pitch $name]
            }
        }
    }
    expect {[llength $pairs] >= 27} "only [expr {[llength $pairs] / 3}] pair variants listed"
    lassign [run_centroid_check $pairs [file join $root build mag]] code output
    expect {$code == 0} "the centroid check failed: $output"
    foreach {cell arrangement pitch} $pairs {
        expect {[lindex [cell_verdict $output $cell] 0] eq "pass"} "$cell: [cell_verdict $output $cell]"
    }
}

# the ABBA pair of two fingers a half with a shared source is one diffusion:
# a dummy column at x = 0 and the gates at 1.5, 2.5, 3.5 and 4.5 pitches of
# 0.57 um, so both centroids lie at 3 pitches, x = 1.71 um, and at half the
# 1 um width across the row
check "centroid check: both centroids of the ABBA pair by hand from the rule table" {
    set pitch [expr {130 + [kaktil::rule kaktil.finger_pitch]}]
    near $pitch 570 0 "pitch"
    set cell kaktil_pair_nmos_w1_l0p13_f2_m1_cc_ss
    lassign [run_centroid_check "$cell cc 0" [file join $root build mag]] code output
    expect {$code == 0} "the centroid check failed: $output"
    set text [lindex [cell_verdict $output $cell] 1]
    expect {[regexp {A at \(([-0-9.]+), ([-0-9.]+)\), B at \(([-0-9.]+), ([-0-9.]+)\)} $text -> ax ay bx by]} "no centroids in: $text"
    foreach value [list $ax $bx] {
        near $value [expr {3 * $pitch}] 1 "centroid x"
    }
    foreach value [list $ay $by] {
        near $value 500 1 "centroid y"
    }
}

# the tiler's plan: shared columns where the nets allow
check "net plan: ABBA with a shared source is one diffusion, ABAB without is four" {
    set a {GA S DA}
    set b {GB S DB}
    set plan [kaktil::tiler::net_plan [list $a $b $b $a]]
    expect {[lmap f $plan {lindex $f 2}] eq {0 1 1 1}} "ABBA shares $plan"
    set plan [kaktil::tiler::net_plan [list {GA SA DA} {GB SB DB} {GA SA DA} {GB SB DB}]]
    expect {[lmap f $plan {lindex $f 2}] eq {0 0 0 0}} "ABAB shares $plan"
    set plan [kaktil::tiler::net_plan [list $a $b $a $b]]
    expect {[lmap f $plan {lindex $f 2}] eq {0 1 0 1}} "ABAB with a shared source shares $plan"
}

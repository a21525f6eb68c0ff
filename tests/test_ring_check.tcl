source [file join $root check ring_loops.tcl]

set ring_cases [file join $root tests cases ring_check]
set ring_build [scratch ring_check]

proc run_ring_check {rings mag} {
    variable root
    return [run_check ring_check.tcl [dict create KAKTIL_RINGS $rings KAKTIL_MAG $mag \
        KAKTIL_FLAT [file join $root build tests ring_check flat]]]
}


# a square ring of four rectangles, width w, as the leaf draws its taps
proc square_ring {x1 y1 x2 y2 w} {
    return [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]] \
        [list [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]]]
}

proc judged {taps devices expected} {
    if {[catch {kaktil::rings::judge $taps $devices $expected} message]} {
        return [list fail $message]
    }
    return [list pass $message]
}

# the cells under test
foreach words {
    {mos_finger sg13_lv_nmos 1 1 0}
    {mos_finger sg13_lv_pmos 1 1 0}
    {guard_ring substrate kaktil_nmos_w1_l1_notap 0.24 1}
    {guard_ring substrate kaktil_nmos_w1_l1_notap 0.24 2}
    {guard_ring nwell kaktil_pmos_w1_l1_notap 0.22 1}
    {guard_ring nwell kaktil_pmos_w1_l1_notap 0.22 2}
} {
    lassign [build_cell $words $ring_build] code output
    if {$code} {
        error "could not build $words: $output"
    }
}

check "ring check: clean rings of both kinds with one and two loops pass" {
    set cells {
        kaktil_nmos_w1_l1_notap_subring1 1 kaktil_nmos_w1_l1_notap_subring2 2
        kaktil_pmos_w1_l1_notap_nwring1 1 kaktil_pmos_w1_l1_notap_nwring2 2
    }
    lassign [run_ring_check $cells $ring_build] code output
    expect {$code == 0} "the ring check failed: $output"
    foreach {cell loops} $cells {
        lassign [cell_verdict $output $cell] word text
        expect {$word eq "pass"} "$cell: $text"
        expect {[string match "$loops of $loops loops closed around 3 device shapes" $text]} "$cell: $text"
    }
}

check "ring check: the expected loop count is held in both directions" {
    lassign [run_ring_check {kaktil_nmos_w1_l1_notap_subring2 1 kaktil_pmos_w1_l1_notap_nwring1 2} $ring_build] code output
    expect {$code != 0} "a wrong count passed: $output"
    expect {[cell_verdict $output kaktil_nmos_w1_l1_notap_subring2] eq {fail {2 of 1 loops closed, too many}}} $output
    expect {[cell_verdict $output kaktil_pmos_w1_l1_notap_nwring1] eq {fail {no ring: 1 of 2 loops drawn}}} $output
}

check "ring check: a cell with no ring fails" {
    lassign [run_ring_check {kaktil_nmos_w1_l1_notap 1} $ring_build] code output
    expect {$code != 0} "a bare finger passed: $output"
    expect {[lindex [cell_verdict $output kaktil_nmos_w1_l1_notap] 1] eq "no ring: no tap diffusion, loops expected 1"} $output
}

check "ring check: a missing cell fails" {
    lassign [run_ring_check {kaktil_nmos_w1_l1_notap_subring1 1 kaktil_nmos_w1_l1_absent_subring1 1} $ring_build] code output
    expect {$code != 0} "a missing cell passed: $output"
    expect {[lindex [cell_verdict $output kaktil_nmos_w1_l1_absent_subring1] 0] eq "fail"} $output
    expect {[lindex [cell_verdict $output kaktil_nmos_w1_l1_notap_subring1] 0] eq "pass"} $output
}

foreach {case rings words} {
    {no cell named} {} {fail: no cell named}
    {an odd list} {kaktil_nmos_w1_l1_notap_subring1} {fail: KAKTIL_RINGS}
    {a count that is no number} {kaktil_nmos_w1_l1_notap_subring1 one} {fail: KAKTIL_RINGS pair}
    {a count of zero} {kaktil_nmos_w1_l1_notap_subring1 0} {fail: KAKTIL_RINGS pair}
    {a garbled cell name} {kaktil_nmos/w1 1} {fail: KAKTIL_RINGS pair}
} {
    check "ring check: $case in the cell list fails" {
        lassign [run_ring_check $rings $ring_build] code output
        expect {$code != 0} "accepted: $output"
        expect {[string first $words $output] >= 0} "output: $output"
    }
}

# hand-drawn flat cells, in 5 nm units: a 5 um square ring 0.5 um wide
foreach {cell loops word words} {
    closed_sub 1 pass {1 of 1 loops closed around 1 device shapes}
    gap_sub 1 fail {ring not closed: 0 of 1 loops closed}
    corner_sub 1 fail {ring not closed: 0 of 1 loops closed}
    two_loops_closed 2 pass {2 of 2 loops closed}
    two_loops_open 2 fail {ring not closed: 1 of 2 loops closed}
    beside_sub 1 fail {1 of 1 loops do not enclose the devices}
    garbled 1 fail {unparsed line 9: rect 0 900 l000 1000}
    unknown_line 1 fail {unparsed line 12: polygon psubdiff}
    no_end 1 fail {has no end line}
} {
    check "ring check: case $cell gives $word" {
        lassign [run_ring_check [list $cell $loops] $ring_cases] code output
        lassign [cell_verdict $output $cell] got text
        expect {$got eq $word} "$cell: $got $text"
        expect {[string first $words $text] >= 0} "$cell: $text"
        expect {$code == ($word eq "pass" ? 0 : 1)} "exit code $code: $output"
    }
}

# the judgement alone, in nm
set device {{2000 2000 3000 3000}}

check "ring judge: rectangles that abut close a ring, a 5 nm gap opens it" {
    set abutted [list {0 0 2000 500} {2000 0 5000 500} {*}[lrange [square_ring 0 0 5000 5000 500] 1 end]]
    set gapped [list {0 0 2000 500} {2005 0 5000 500} {*}[lrange [square_ring 0 0 5000 5000 500] 1 end]]
    expect {[lindex [judged [dict create p $abutted] $device 1] 0] eq "pass"} [judged [dict create p $abutted] $device 1]
    set result [judged [dict create p $gapped] $device 1]
    expect {[string match "fail {ring not closed: *}" $result]} $result
}

check "ring judge: a ring that meets itself only at a corner point is open" {
    set rects {{0 0 4500 500} {4500 0 5000 4500} {0 500 500 5000} {500 4500 4500 5000}}
    set result [judged [dict create p $rects] $device 1]
    expect {[string match "fail {ring not closed: *}" $result]} $result
    # the same ring with its corner drawn is closed
    lappend rects {4500 4500 5000 5000}
    expect {[lindex [judged [dict create p $rects] $device 1] 0] eq "pass"} [judged [dict create p $rects] $device 1]
}

check "ring judge: p and n taps that meet make no loop together" {
    set ring [square_ring 0 0 5000 5000 500]
    set result [judged [dict create p [lrange $ring 0 1] n [lrange $ring 2 3]] $device 1]
    expect {[string match "fail {ring not closed: *}" $result]} $result
}

check "ring judge: a tap piece inside a closed ring is not a loop" {
    set taps [dict create p [concat [square_ring 0 0 5000 5000 500] {{1000 1000 1500 1500}}]]
    expect {[judged $taps $device 1] eq {pass {1 of 1 loops closed around 1 device shapes}}} [judged $taps $device 1]
}

check "ring judge: the inner of two loops must enclose the devices too" {
    set taps [dict create n [concat [square_ring 0 0 5000 5000 500] [square_ring -1000 -1000 11500 6000 500]]]
    set result [judged $taps {{7000 2000 8000 3000}} 2]
    expect {$result eq {fail {1 of 2 loops do not enclose the devices}}} $result
}

check "ring judge: no tap and no device fail" {
    expect {[judged {p {} n {}} $device 1] eq {fail {no ring: no tap diffusion, loops expected 1}}} [judged {p {} n {}} $device 1]
    set result [judged [dict create p [square_ring 0 0 5000 5000 500]] {} 1]
    expect {$result eq {fail {no device inside the rings}}} $result
}

check "ring reader: a missing file fails" {
    expect {[catch {kaktil::rings::read_mag [file join $ring_cases absent.mag]} message]} "read"
    expect {[string match "no layout file *" $message]} $message
}

# hand figure: the n-well ring around the PMOS finger at 0.22 um reaches
# 0.22 + 0.50 + 0.24 (NW.e) = 0.96 um beyond the finger's drawn box on
# every side, (-0.31, -0.44) to (4.93, 1.40), so (-1.27, -1.40) to (5.89, 2.36)
check "ring box: the n-well ring's box from the rule table" {
    set finger [cell_bbox [file join $ring_build kaktil_pmos_w1_l1_notap.mag]]
    set ring [cell_bbox [file join $ring_build kaktil_pmos_w1_l1_notap_nwring1.mag]]
    set reach [expr {(220 + [::kaktil::rule kaktil.ring_width] + [::kaktil::rule NW.e]) / 1000.0}]
    near $reach 0.96 1e-9 "reach"
    foreach value $ring edge $finger sign {-1 -1 1 1} corner {x1 y1 x2 y2} {
        near $value [expr {$edge + $sign * $reach}] 1e-6 "ring $corner"
    }
}

# the ring procedure's limits; the 1 um finger's box is 1.84 um high, so
# the largest spacing is 20 um of LU.b less 0.925 um, half of it rounded up
# to the next grid step
set limits_dir [scratch ring_check_limits]
foreach finger {{mos_finger sg13_lv_nmos 1 1 0} {mos_finger sg13_lv_pmos 1 1 0}} {
    build_cell $finger $limits_dir
}
foreach {case words message} {
    {spacing below the substrate least} {guard_ring substrate kaktil_nmos_w1_l1_notap 0.235 1} {spacing = 0.235 um is below its minimum of 0.24 um}
    {spacing below the n-well least} {guard_ring nwell kaktil_pmos_w1_l1_notap 0.215 1} {spacing = 0.215 um is below its minimum of 0.22 um}
    {spacing above the latch-up reach} {guard_ring substrate kaktil_nmos_w1_l1_notap 19.08 1} {spacing = 19.08 um is above its maximum of 19.075 um}
    {spacing off the grid} {guard_ring substrate kaktil_nmos_w1_l1_notap 0.2425 1} {spacing = 0.2425 um is off the 0.005 um grid}
    {spacing that is no number} {guard_ring substrate kaktil_nmos_w1_l1_notap wide 1} {spacing = 'wide' is not a number}
    {three loops} {guard_ring substrate kaktil_nmos_w1_l1_notap 0.24 3} {loops = '3' is not one of 1, 2}
    {an unknown kind} {guard_ring pwell kaktil_nmos_w1_l1_notap 0.24 1} {kind = 'pwell' is not one of substrate, nwell}
    {a cell not built} {guard_ring substrate kaktil_nmos_w9_l9_notap 0.24 1} {cell = 'kaktil_nmos_w9_l9_notap' is not built}
} {
    check "guard ring: $case stops the build" {
        set dir $limits_dir
        set before [lsort [glob -nocomplain -tails -directory $dir *.mag]]
        lassign [build_cell $words $dir] code output
        expect {$code != 0} "built: $output"
        expect {[string first $message $output] >= 0} "message: $output"
        set after [lsort [glob -nocomplain -tails -directory $dir *.mag]]
        expect {$after eq $before} "files now: $after"
    }
}

check "guard ring: the least spacings build" {
    foreach file {kaktil_nmos_w1_l1_notap_subring1.mag kaktil_pmos_w1_l1_notap_nwring1.mag} {
        expect {[file exists [file join $ring_build $file]]} "no $file"
    }
}

# every ring variant that make builds, with its loop count from its name
check "ring check: every ring variant of primitives.toml and primitives_sweep.toml is closed" {
    set cells {}
    foreach config {primitives.toml primitives_sweep.toml} {
        foreach name [listed_cells [file join $root signoff $config]] {
            if {[regexp {_(?:sub|nw)ring([12])$} $name -> loops]} {
                lappend cells $name $loops
            }
        }
    }
    expect {[llength $cells] >= 24} "only [expr {[llength $cells] / 2}] ring variants listed"
    lassign [run_ring_check $cells [file join $root build mag]] code output
    expect {$code == 0} "the ring check failed: $output"
    foreach {cell loops} $cells {
        expect {[lindex [cell_verdict $output $cell] 0] eq "pass"} "$cell: [cell_verdict $output $cell]"
    }
}

# the sizing's floorplan: packing, counted devices and the tiled parts

namespace eval :: [list source [file join $root sizing size.tcl]]
set floorplan_cases [file join $root tests cases floorplan]

# one finger of W by L by hand: 2 (L + 0.44) + 0.3 long, W + 1.35 high,
# twice over; XB0 at m = 2 is 2 x 8.178, the inverter 8.178 + 14.606
check "floorplan: counted devices by hand" {
    lassign [kaktil::sizing::counted_area $floorplan_cases/netlist.spice {XM1 XCG2}] area count
    near $area [expr {2 * 8.178 + 8.178 + 14.606}] 0.001 "counted area"
    expect {$count == 4} "counted $count devices"
}

check "floorplan: an untiled MIM device, a device without w and a missing subcircuit fail" {
    set dir [scratch floorplan_count]
    set text [slurp $floorplan_cases/netlist.spice]
    set refused [catch {kaktil::sizing::counted_area $floorplan_cases/netlist.spice {XM1}} message]
    expect {$refused && [string match "*MIM device XCG2*" $message]} "an untiled MIM passed: $message"
    set out [open $dir/now.spice w]
    puts $out [string map {"w=1u l=1u ng=1 m=2" "l=1u ng=1 m=2"} $text]
    close $out
    set refused [catch {kaktil::sizing::counted_area $dir/now.spice {XM1 XCG2}} message]
    expect {$refused && [string match "*no w or l*" $message]} "no w passed: $message"
    set out [open $dir/top.spice w]
    puts $out [string map {kaktil_biquad other} $text]
    close $out
    set refused [catch {kaktil::sizing::counted_area $dir/top.spice {XM1 XCG2}} message]
    expect {$refused && [string match "*no subcircuit kaktil_biquad*" $message]} "a missing top passed: $message"
    expect {[catch {kaktil::sizing::counted_area $dir/absent.spice {XM1}}]} "a missing file passed"
}

# columns 100 um high with 10 um channels: a and b stack to 90 um, c
# starts a column at 30 + 10 um, and d, 120 um high, turns on its side
# under c, so that the second column is 120 um wide
check "floorplan: columns by hand" {
    lassign [kaktil::sizing::columns {{a 30 40} {b 20 40} {c 25 40} {d 20 120}} 100 10] width places
    expect {$places eq {{a 0.0 0.0 30 40} {b 0.0 50.0 20 40} {c 40.0 0.0 25 40} {d 40.0 50.0 120 20}}} "places $places"
    expect {$width == 160.0} "width $width"
}

check "floorplan: a box too tall on both sides fails" {
    set refused [catch {kaktil::sizing::columns {{a 110 120}} 100 10} message]
    expect {$refused && [string match "*taller than*" $message]} "passed: $message"
}

# shelves under a 100 by 60 um array, the taller first in both orders
check "floorplan: shelves by hand, in both orders" {
    set first [kaktil::sizing::shelves {{a 50 20} {b 40 30} {c 60 10}} 100 60 10]
    set second [kaktil::sizing::shelves {{c 60 10} {a 50 20} {b 40 30}} 100 60 10]
    expect {$first eq {{b 0.0 0.0 40 30} {a 50.0 0.0 50 20} {c 0.0 40.0 60 10}}} "places $first"
    expect {$first eq $second} "order matters: $second"
}

# c takes a shelf of its own across the array, and b does not fit beside
# it on either side, so 20 um fits and 20.5 um does not, turned or not
check "floorplan: shelves just past the array fail" {
    expect {![catch {kaktil::sizing::shelves {{a 50 20} {b 40 30} {c 100 20}} 100 60 10}]} "c 20 um high failed"
    set refused [catch {kaktil::sizing::shelves {{a 50 20} {b 40 30} {c 100 20.5}} 100 60 10} message]
    expect {$refused && [string match "*do not fit*" $message]} "c 20.5 um high passed: $message"
    expect {[catch {kaktil::sizing::shelves {{a 60 100}} 100 60 10}] == 0} "a box that fits turned failed"
    expect {[catch {kaktil::sizing::shelves {{a 100.5 60.5}} 100 60 10}]} "a box too large on both sides passed"
}

# lowest places in a 100 by 60 um box beside a part of 50 by 20 um with
# 10 um channels: 40 um fits right of it, 50 um only above it, and a part
# 1 um too tall for the space above fits nowhere
check "floorplan: lowest places by hand" {
    set placed {{a 0.0 0.0 50 20}}
    expect {[kaktil::sizing::lowest_place $placed 40 30 100 60 10] eq {60.0 0.0}} "40 by 30: [kaktil::sizing::lowest_place $placed 40 30 100 60 10]"
    expect {[kaktil::sizing::lowest_place $placed 50 30 100 60 10] eq {0.0 30.0}} "50 by 30: [kaktil::sizing::lowest_place $placed 50 30 100 60 10]"
    expect {[kaktil::sizing::lowest_place $placed 50 31 100 60 10] eq ""} "50 by 31 found a place"
}

# two parts of 60 by 40 um under an 85 um wide array stack to 90 um with
# a 10 um channel and fit side by side in no turning, so both lie under
# it at 90.01 um and the smaller goes beside it at 89.9 um, whichever
# comes first; no trials place nothing
check "floorplan: parts under the array or beside it, just past the height, in both orders" {
    foreach boxes {{{a 60 40} {b 60 40.01}} {{b 60 40.01} {a 60 40}}} {
        lassign [kaktil::sizing::under_pack $boxes 85 90.01 10 1000] places beside
        expect {[llength $places] == 2 && $beside eq ""} "at 90.01 um: $places, beside $beside"
        lassign [kaktil::sizing::under_pack $boxes 85 89.9 10 1000] places beside
        expect {[lsort -index 0 $places] eq {{b 0.0 0.0 60 40.01}} && $beside eq {{a 60 40}}} "at 89.9 um: $places, beside $beside"
    }
    lassign [kaktil::sizing::under_pack {{a 60 40}} 100 90 10 0] places beside
    expect {$places eq "" && $beside eq {{a 60 40}}} "no trials: $places, beside $beside"
}

# a part of 35 by 40 um fits under a 100 by 35 um array beside one of 50
# by 35 um only turned; one trial is too few
check "floorplan: a part turned where only that fits" {
    set trials 1000
    set places [kaktil::sizing::fit_boxes {{a 50 35} {b 35 40}} 100 35 10 trials]
    expect {$places eq {{a 0.0 0.0 50 35} {b 60.0 0.0 40 35}}} "places $places"
    set trials 1
    expect {[kaktil::sizing::fit_boxes {{a 50 35} {b 35 40}} 100 35 10 trials] eq ""} "one trial placed both"
}

# a table of the twelve parts, the array 100 by 80 um
proc floorplan_table {dir lines} {
    set out [open $dir/tiled_areas.csv w]
    puts $out "part,cell,count,units,width_um,height_um,area_um2"
    foreach line $lines {
        puts $out $line
    }
    close $out
}

proc floorplan_parts {} {
    set lines {}
    foreach {part count w h} {C 1 100 80 I0 1 40 30 IF 1 40 30 IS 1 20 20 BUS 1 110 10 CODEN 1 10 10 CODEP 1 10 10 BIAS 1 120 5 LOOPN 1 10 10 LOOPP 1 10 10 CC 2 20 20 CG2 1 30 30} {
        lappend lines "$part,cell_$part,$count,1,$w,$h,[expr {$w * $h}]"
    }
    return $lines
}

check "floorplan: a garbled or short table stops the floorplan" {
    set dir [scratch floorplan_table]
    set kept $kaktil::sizing::folder
    set kaktil::sizing::folder $dir
    floorplan_table $dir [lreplace [floorplan_parts] 2 2 "IF,cell,1,1,forty,30,1200"]
    set garbled [catch {kaktil::sizing::tiled_parts} message]
    floorplan_table $dir [lreplace [floorplan_parts] 2 2]
    set short [catch {kaktil::sizing::tiled_parts} short_message]
    floorplan_table $dir [lreplace [floorplan_parts] 2 2 "IF,cell,0,1,40,30,1200"]
    set none [catch {kaktil::sizing::tiled_parts}]
    set kaktil::sizing::folder $kept
    expect {$garbled && [string match "*garbled*" $message]} "a garbled table passed: $message"
    expect {$short && [string match "*no area for IF*" $short_message]} "a short table passed: $short_message"
    expect {$none} "a count of 0 passed"
}

# by hand: the bus row, 110 um wide, sets the block at 130 um with a
# 10 um channel on each side; the slice arrays and four side cells lie
# under the 100 by 80 um array above the bus row and its 5 um channel;
# BIAS, 120 um wide, goes beside it, not into the 40 um that the MIM row
# of CC, CC and CG2 (20 + 10 + 20 + 10 + 30 = 90 um) leaves, but into a
# row below it, so the block is 5 + 10 + 30 + 10 + 80 + 10 = 145 um high
check "floorplan: the bounding box of the parts by hand" {
    set dir [scratch floorplan_box]
    file mkdir $dir/sizing $dir/netlist
    file copy -force [file join $root tests cases floorplan netlist.spice] $dir/netlist/kaktil_biquad.spice
    set kept $kaktil::sizing::folder
    set kaktil::sizing::folder $dir/sizing
    floorplan_table $dir/sizing [floorplan_parts]
    set refused [catch {kaktil::sizing::floorplan {} {} {}} area]
    set kaktil::sizing::folder $kept
    expect {!$refused} "floorplan failed: $area"
    near [dict get $area width] 130 1e-9 "width"
    near [dict get $area height] 145 1e-9 "height"
    near [dict get $area total] 18850 1e-6 "total"
    expect {[lsort [dict get $area under]] eq [lsort {I0 IF IS CODEN CODEP LOOPN LOOPP}]} "under: [dict get $area under]"
    expect {[dict get $area beside] eq "BIAS"} "beside: [dict get $area beside]"
    expect {[lindex [lsearch -inline -index 0 [dict get $area table] BIAS] end] eq "below"} "BIAS: [lsearch -inline -index 0 [dict get $area table] BIAS]"
    near [dict get $area bus_over] 10 1e-9 "bus row past the array"
}

# a bus row as tall as the array leaves nothing under it
check "floorplan: a bus row that fills the array stops the floorplan" {
    set dir [scratch floorplan_bus]
    file mkdir $dir/sizing $dir/netlist
    file copy -force [file join $root tests cases floorplan netlist.spice] $dir/netlist/kaktil_biquad.spice
    set kept $kaktil::sizing::folder
    set kaktil::sizing::folder $dir/sizing
    floorplan_table $dir/sizing [lmap line [floorplan_parts] {expr {[string match BUS,* $line] ? "BUS,cell_BUS,1,1,110,75,8250" : $line}}]
    set refused [catch {kaktil::sizing::floorplan {} {} {}} message]
    set kaktil::sizing::folder $kept
    expect {$refused && [string match "*leaves no room*" $message]} "passed: $message"
}

# DP: 3.0 + 1.5 + 0.25 + 0.5 = 5.25 fF in all, 0.25 fF of it to DN
check "floorplan: wiring of a net by hand" {
    lassign [kaktil::sizing::net_wiring $floorplan_cases/wiring.spice DP DN] ground across
    near [expr {$ground * 1e15}] 5.25 1e-9 "DP in all"
    near [expr {$across * 1e15}] 0.25 1e-9 "DP to DN"
}

check "floorplan: a garbled capacitor, a net without one and a missing file fail" {
    set dir [scratch floorplan_wiring]
    set out [open $dir/garbled.spice w]
    puts $out [string map {"C2 DP DN 0.25e-15" "C2 DP DN quarter"} [slurp $floorplan_cases/wiring.spice]]
    close $out
    set refused [catch {kaktil::sizing::net_wiring $dir/garbled.spice DP DN} message]
    expect {$refused && [string match "*garbled*" $message]} "a garbled capacitor passed: $message"
    set refused [catch {kaktil::sizing::net_wiring $floorplan_cases/wiring.spice DQ DN} message]
    expect {$refused && [string match "*no capacitor on DQ*" $message]} "a net without capacitors passed: $message"
    expect {[catch {kaktil::sizing::net_wiring $dir/absent.spice DP DN}]} "a missing file passed"
}

# by hand with a plane of 0.625 fF over a 6.25 um track (0.1 fF/um), node A
# of 100 fF with 10 fF to DN over 2 tracks of 50 um, node B of 50 fF with
# 5 fF across over 1 track of 50 um, n1 = 10, n2 = 20 units of 100 fF:
# per side A gains 100 + 10 + 10 = 120 fF and B 50 + 5 + 5 = 60 fF; at C
# code 0, C1 = 2 pF and C2 = 4 pF per side, 6% and 1.5%, and the cutoff
# moves by 1.05 / sqrt(1.06 x 1.015) - 1 = +1.23%
check "floorplan: the extraction shift by hand" {
    set kept $kaktil::sizing::design
    dict set kaktil::sizing::design plane_drain 0.625e-15
    dict set kaktil::sizing::design plane_track 6.25
    dict set kaktil::sizing::design slice_drains {
        I0 {ground 100e-15 across 10e-15 tracks 2 length 50}
        IF {ground 50e-15 across 5e-15 tracks 1 length 50}
    }
    set refused [catch {kaktil::sizing::extraction_shifts {n1 10 n2 20 unit 100e-15}} shifts]
    set kaktil::sizing::design $kept
    expect {!$refused} "failed: $shifts"
    near [expr {[dict get $shifts side_a] * 1e15}] 120 1e-6 "node A"
    near [expr {[dict get $shifts side_b] * 1e15}] 60 1e-6 "node B"
    lassign [lindex [dict get $shifts rows] 0] code c1 c2 d1 d2 shift
    near [expr {$c1 * 1e12}] 2.0 1e-9 "C1"
    near $d1 0.06 1e-9 "added to C1"
    near $d2 0.015 1e-9 "added to C2"
    near $shift [expr {1.05 / sqrt(1.06 * 1.015) - 1}] 1e-9 "shift"
    near $shift 0.0123 0.0001 "shift by hand"
}

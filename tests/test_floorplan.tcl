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
    set failed [catch {kaktil::sizing::counted_area $floorplan_cases/netlist.spice {XM1}} message]
    expect {$failed && [string match "*MIM device XCG2*" $message]} "an untiled MIM passed: $message"
    set out [open $dir/now.spice w]
    puts $out [string map {"w=1u l=1u ng=1 m=2" "l=1u ng=1 m=2"} $text]
    close $out
    set failed [catch {kaktil::sizing::counted_area $dir/now.spice {XM1 XCG2}} message]
    expect {$failed && [string match "*no w or l*" $message]} "no w passed: $message"
    set out [open $dir/top.spice w]
    puts $out [string map {kaktil_biquad other} $text]
    close $out
    set failed [catch {kaktil::sizing::counted_area $dir/top.spice {XM1 XCG2}} message]
    expect {$failed && [string match "*no subcircuit kaktil_biquad*" $message]} "a missing top passed: $message"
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
    set failed [catch {kaktil::sizing::columns {{a 110 120}} 100 10} message]
    expect {$failed && [string match "*taller than*" $message]} "passed: $message"
}

# shelves under a 100 by 60 um array, the taller first in both orders
check "floorplan: shelves by hand, in both orders" {
    set first [kaktil::sizing::shelves {{a 50 20} {b 40 30} {c 60 10}} 100 60 10]
    set second [kaktil::sizing::shelves {{c 60 10} {a 50 20} {b 40 30}} 100 60 10]
    expect {$first eq {{b 0.0 0.0 40 30} {a 50.0 0.0 50 20} {c 0.0 40.0 60 10}}} "places $first"
    expect {$first eq $second} "order matters: $second"
}

check "floorplan: shelves just past the array fail" {
    expect {![catch {kaktil::sizing::shelves {{a 50 20} {b 40 30} {c 60 20}} 100 60 10}]} "60 um high failed"
    set failed [catch {kaktil::sizing::shelves {{a 50 20} {b 40 30} {c 60 20.5}} 100 60 10} message]
    expect {$failed && [string match "*does not fit*" $message]} "60.5 um high passed: $message"
    expect {[catch {kaktil::sizing::shelves {{a 100.5 20}} 100 60 10}]} "100.5 um wide passed"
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
    foreach {part count w h} {C 1 100 80 I0 1 40 30 IF 1 40 30 IS 1 20 20 M1 1 10 10 M2 2 10 20 W10 1 10 10 W11 1 10 10 W20 2 10 10 W21 2 10 10 CC 2 20 20 CG2 1 30 30} {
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

# by hand: the block is 100 um high (80 + 2 x 10 um of channel), and the
# parts beside the array fill columns of that height
check "floorplan: the bounding box of the parts by hand" {
    set dir [scratch floorplan_box]
    file mkdir $dir/sizing $dir/netlist
    file copy -force [file join $root tests cases floorplan netlist.spice] $dir/netlist/kaktil_biquad.spice
    set kept $kaktil::sizing::folder
    set kaktil::sizing::folder $dir/sizing
    floorplan_table $dir/sizing [floorplan_parts]
    set failed [catch {kaktil::sizing::floorplan {} {} {}} area]
    set kaktil::sizing::folder $kept
    expect {!$failed} "floorplan failed: $area"
    set height 100.0
    # right: M1 (10), M2/1 (20), M2/2 (20), W10 (10) = 60 + 30 channels = 90;
    # W11 starts column 2: W11, W20/1, W20/2, W21/1, W21/2 = 50 + 40 = 90;
    # CC/1 starts column 3 (20 wide): CC/1, CC/2 = 40 + 10
    set right [expr {10 + 10 + 10 + 10 + 20}]
    # left: CG2 30 by 30, then the counted devices, 39.14 um2 in a column
    # 100 um high and 0.39 um wide, which opens a second column
    set counted [expr {8.178 + 14.606 + 2 * 8.178}]
    set left [expr {30 + 10 + $counted / $height}]
    set width [expr {$left + 10 + 100 + 10 + $right}]
    near [dict get $area width] $width 0.001 "width"
    near [dict get $area total] [expr {$width * $height}] 0.01 "total"
    expect {[dict get $area under] eq {I0 IF IS}} "under: [dict get $area under]"
}

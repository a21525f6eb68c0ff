# the areas a unit of the tiled current-source mirrors, from the layouts
# that make builds into build/mag

check "tiled areas: sizing/tiled_areas.tcl gives the committed figures" {
    set dir [scratch tiled]
    exec tclsh sizing/tiled_areas.tcl build/mag $dir/tiled_areas.csv 2>@1
    expect {[slurp $dir/tiled_areas.csv] eq [slurp sizing/tiled_areas.csv]} "sizing/tiled_areas.csv differs from the layouts"
}

check "tiled areas: a missing layout fails" {
    set dir [scratch tiled_missing]
    expect {[catch {exec tclsh sizing/tiled_areas.tcl $dir $dir/out.csv 2>@1}]} "no layouts passed"
    expect {![file exists $dir/out.csv]} "a file was written"
}

# the I0 mirror: its ring's abutment box over its 16 + 127 units, by hand
# from the box that the layout holds
check "tiled areas: the I0 figure is the ring's box over 143 units" {
    set cell kaktil_mirror_nmos_w0p55_l4_cw0p55_cl0p5_f1_m16_b7_subring1
    lassign [cell_bbox build/mag/$cell.mag] x1 y1 x2 y2
    set line [lsearch -inline [split [slurp sizing/tiled_areas.csv] \n] I0,*]
    set figure [lindex [split $line ,] 4]
    near $figure [expr {($x2 - $x1) * ($y2 - $y1) / 143.0}] 0.5 "I0 area a unit"
}

namespace eval :: [list source [file join $root sizing size.tcl]]

check "tiled areas: a garbled or short table stops the sizing's floorplan" {
    set dir [scratch tiled_garbled]
    set kept $kaktil::sizing::folder
    set kaktil::sizing::folder $dir
    set out [open $dir/tiled_areas.csv w]
    puts $out "source,cell,units,area_um2,area_per_unit_um2\nI0,cell,143,8777.1,sixty\nIF,cell,143,1.0,1.0\nIS,cell,143,1.0,1.0"
    close $out
    set garbled [catch {kaktil::sizing::tiled_areas} message]
    set out [open $dir/tiled_areas.csv w]
    puts $out "source,cell,units,area_um2,area_per_unit_um2\nI0,cell,143,1.0,1.0"
    close $out
    set short [catch {kaktil::sizing::tiled_areas} short_message]
    set kaktil::sizing::folder $kept
    expect {$garbled && [string match "*garbled*" $message]} "a garbled table passed: $message"
    expect {$short && [string match "*no area for IF*" $short_message]} "a short table passed: $short_message"
}

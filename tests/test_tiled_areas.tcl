# the areas a unit of the tiled current-source slice arrays, from the
# layouts that make builds into build/mag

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

# the slice arrays: each ring's abutment box over its 2 x 127 units and
# its reference, by hand from the box that the layout holds
foreach {source cell units} {
    I0 kaktil_slices_nmos_w0p55_l4_b7_r16_subring1 270
    IF kaktil_slices_pmos_w5p45_l2_b7_r16_nwring1 270
    IS kaktil_slices_nmos_w0p3_l2_b7_r0_subring1 254
} {
    check "tiled areas: the $source figure is the ring's box over $units units" {
        lassign [cell_bbox build/mag/$cell.mag] x1 y1 x2 y2
        set line [lsearch -inline [split [slurp sizing/tiled_areas.csv] \n] $source,*]
        lassign [split $line ,] - listed count area figure
        expect {$listed eq $cell && $count == $units} "the $source row: $line"
        near $figure [expr {($x2 - $x1) * ($y2 - $y1) / $units}] 0.5 "$source area a unit"
    }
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

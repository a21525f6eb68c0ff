# the areas of the floorplan's tiled parts, from the layouts that make
# builds into build/mag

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

# every part: its cell's abutment box as Magic reads it, times its count
foreach {part cell count units} {
    I0 kaktil_slices_nmos_w0p55_l4_b7_r16_subring1 1 270
    IF kaktil_slices_pmos_w5p45_l2_b7_r16_nwring1 1 270
    IS kaktil_slices_nmos_w0p3_l2_b7_r0_subring1 1 254
    C kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2 1 180
    BUS kaktil_busrow_w6p65_w97p5_w112p8_w37_w156p8_w106p15 1 9
    BIAS kaktil_side_bias_nmos_subring1 1 39
    CG2 kaktil_mim_w25p81_l25p81 2 1
} {
    check "tiled areas: the $part row is $count of the box of $cell" {
        lassign [cell_bbox build/mag/$cell.mag 1] x1 y1 x2 y2
        set line [lsearch -inline [split [slurp sizing/tiled_areas.csv] \n] $part,*]
        lassign [split $line ,] - listed listed_count listed_units width height area
        expect {$listed eq $cell && $listed_count == $count && $listed_units == $units} "the $part row: $line"
        near $width [expr {$x2 - $x1}] 0.001 "$part width"
        near $height [expr {$y2 - $y1}] 0.001 "$part height"
        near $area [expr {$count * ($x2 - $x1) * ($y2 - $y1)}] 0.1 "$part area"
    }
}

# the bus row and the MIM parts take the netlist's sizes: XW10P of 112.8
# um in 12 fingers is a pair of 9.4 um fingers without shared terminals,
# and XCG2A and XCG2B of 25.81 um square are two MIM units of that side
namespace eval :: [list source [file join $root sizing tiled_areas.tcl]]
check "tiled areas: the netlist's devices give the part cells" {
    set text [slurp netlist/kaktil_biquad.spice]
    set rows [kaktil::tiled::part_rows $text]
    expect {[lindex [kaktil::tiled::bus_cells $text] 2] eq "kaktil_pair_nmos_w9p4_l0p13_f12_m1_cc_sn_subring1"} "W10: [lindex [kaktil::tiled::bus_cells $text] 2]"
    expect {[lsearch -inline -index 0 $rows BUS] eq {BUS kaktil_busrow_w6p65_w97p5_w112p8_w37_w156p8_w106p15 1 9}} "BUS: [lsearch -inline -index 0 $rows BUS]"
    expect {[lsearch -inline -index 0 $rows CODEN] eq {CODEN kaktil_side_code_nmos_subring1 1 58}} "CODEN: [lsearch -inline -index 0 $rows CODEN]"
    expect {[lsearch -inline -index 0 $rows CG2] eq {CG2 kaktil_mim_w25p81_l25p81 2 1}} "CG2: [lsearch -inline -index 0 $rows CG2]"
}

check "tiled areas: a netlist without a part's device or its width fails" {
    set text [slurp netlist/kaktil_biquad.spice]
    set refused [catch {kaktil::tiled::part_rows [regsub -line {^XW21P .*$} $text ""]} message]
    expect {$refused && [string match "*no XW21P*" $message]} "a missing device passed: $message"
    set refused [catch {kaktil::tiled::part_rows [regsub -line {^(XM2P .*) w=97.5u} $text {\1}]} message]
    expect {$refused && [string match "*no w or l*" $message]} "a device without w passed: $message"
}

namespace eval :: [list source [file join $root sizing size.tcl]]

check "tiled areas: the committed table holds every part of the floorplan" {
    set parts [kaktil::sizing::tiled_parts]
    expect {[lsort [dict keys $parts]] eq [lsort [dict keys $kaktil::sizing::floorplan_parts]]} "parts: [dict keys $parts]"
}

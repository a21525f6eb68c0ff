# rows of tap-0 fingers, as make builds them into build/mag

# along the row, count + 2 contact columns at the finger pitch L + 0.44 um
# (one contact of 0.16 and two gate spaces of 0.14) run between the centres
# of the outer columns, and the diffusion reaches half a contact plus its
# 0.07 enclosure past each: 18 x 4.44 + 0.30 = 80.22 um for 16 fingers of L 4
check "row of 16 nmos fingers L 4: width by hand from the rule table" {
    set pitch [expr {(4000 + [kaktil::rule kaktil.finger_pitch]) / 1000.0}]
    near $pitch 4.44 1e-9 "pitch"
    set end [expr {([kaktil::rule Cnt.a] / 2 + [kaktil::rule Cnt.c]) / 1000.0}]
    lassign [cell_bbox build/mag/kaktil_row_nmos_w0p55_l4_n16.mag] x1 y1 x2 y2
    near [expr {$x2 - $x1}] [expr {18 * $pitch + 2 * $end}] 1e-6 width
    near [expr {$x2 - $x1}] 80.22 1e-6 "width against the hand figure"
}

# a pmos finger's n-well overhangs its diffusion by NW.c = 0.31 um
check "row of one pmos finger L 2: width by hand from the rule table" {
    lassign [cell_bbox build/mag/kaktil_row_pmos_w5p45_l2_n1.mag] x1 y1 x2 y2
    near [expr {$x2 - $x1}] [expr {3 * 2.44 + 0.30 + 2 * 0.31}] 1e-6 width
}

check "a row builds its fingers and the row, and names them" {
    set dir [scratch row]
    lassign [build_cell {row sg13_lv_nmos 0.55 4 3} $dir] status output
    expect {$status == 0} "exit status $status: $output"
    set built [lsort [glob -nocomplain -tails -directory $dir *.mag]]
    set expected [lsort {kaktil_nmos_w0p55_l4_notap_d10.mag kaktil_nmos_w0p55_l4_notap_d00.mag kaktil_nmos_w0p55_l4_notap_d01.mag kaktil_row_nmos_w0p55_l4_n3.mag}]
    expect {$built eq $expected} "built $built"
}

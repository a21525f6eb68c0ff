# DC gain of one half in differential mode, from the small-signal values of
# an operating point. M1 (source A, drain B, gate on the other half's B)
# and M2 (source and well B, drain on the 0 V load) hold node A at
#   vA / vB = (gB + g2 - gm1 + gds1) / (g1 + gds1)
# where g1 = gm1 + gmb1, g2 = gm2 + gds2, gA the conductance at A (the I0
# slices and half the driver shunt) and gB that at B (the IF slices). The
# input current is gA vA + (gB + g2) vB and the output current g2 vB.
proc dc_gain_hand {values} {
    dict with values {}
    set g1 [expr {$gm1 + $gmb1}]
    set g2 [expr {$gm2 + $gds2}]
    set ratio [expr {($gb + $g2 - $gm1 + $gds1) / ($g1 + $gds1)}]
    return [expr {$g2 / ($ga * $ratio + $gb + $g2)}]
}

check "dc gain by hand: ideal devices give one, and each conductance lowers it" {
    set ideal {gm1 500e-6 gmb1 0 gds1 0 gm2 500e-6 gds2 0 ga 0 gb 0}
    near [dc_gain_hand $ideal] 1.0 1e-12 "the ideal core"
    near [dc_gain_hand [dict replace $ideal gb 5e-6]] [expr {500.0 / 505}] 1e-12 "gB of 1% of g2"
    expect {[dc_gain_hand [dict replace $ideal ga 10e-6 gm2 600e-6]] < 1} "gA with g2 above gm1 left the gain at one"
    near [dc_gain_hand [dict replace $ideal ga 10e-6]] 1.0 1e-12 "gA with node A held at zero"
}

# the op of the netlist at the 10 MHz table code at tt against the DC gain
# that the table bench prints there
check "dc gain: the table bench's gain_dc_10 at tt against the hand figure from the operating point, the loss within a factor of 1.2" {
    variable root
    set dir [scratch dc_gain/netlist]
    set cells [biquad_cells $dir]
    set header ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n.include [file tail $cells]"

    set template [slurp [file join $root bench table.sp]]
    # the last entry of the table's vectors alone
    set edits [list "let n = 0\nforeach name 0p7 1p5 2p5 5 10" "let n = 4\nforeach name 10" \
        "compose table_g values 38 74 72 75 50" "compose table_g values 38 74 72 75 50"]
    set lines [split [edited $template $edits bench/table.sp] \n]
    foreach path [glob [file join $root bench *.inc]] {
        file copy -force $path $dir
    }
    set log [ngspice [write_text [file join $dir table.cir] [join [concat [lrange $lines 0 0] [list $header] [lrange $lines 1 end]] \n]] $dir]
    set bench [printed $log gain_dc_10]

    set prints {}
    for {set k 0} {$k < 7} {incr k} {
        lappend prints "print @n.xdut.xi0p$k.nsg13_lv_nmos\[gds\] @n.xdut.xifp$k.nsg13_lv_pmos\[gds\]"
    }
    lappend prints "print @n.xdut.xm1p.nsg13_lv_nmos\[gm\] @n.xdut.xm1p.nsg13_lv_nmos\[gmb\] @n.xdut.xm1p.nsg13_lv_nmos\[gds\]"
    lappend prints "print @n.xdut.xm2p.nsg13_lv_pmos\[gm\] @n.xdut.xm2p.nsg13_lv_pmos\[gds\]"
    set deck [write_text [file join $dir operating.cir] [join [list \
        "dc gain operating point at the 10 MHz table code" $header \
        "Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad" \
        "Vdd vdd 0 1.2" "Iref vdd iref 10u" "Rs inp inn 2e6" "Vout outp outn 0" \
        {*}[code_sources {0 0 50}] \
        ".control" "set num_threads=1" "op" {*}$prints ".endc" ".end"] \n]]
    set op [device_values [ngspice $deck $dir] 16]

    # half the 2 MOhm shunt between INP and INN lies on each side
    set ga [expr {1 / 1e6}]
    set gb 0.0
    for {set k 0} {$k < 7} {incr k} {
        set ga [expr {$ga + [dict get $op xi0p$k gds]}]
        set gb [expr {$gb + [dict get $op xifp$k gds]}]
    }
    set values [dict create gm1 [dict get $op xm1p gm] gmb1 [dict get $op xm1p gmb] gds1 [dict get $op xm1p gds] \
        gm2 [dict get $op xm2p gm] gds2 [dict get $op xm2p gds] ga $ga gb $gb]
    set hand [dc_gain_hand $values]
    set ratio [expr {(1 - $bench) / (1 - $hand)}]
    puts [format "      gain_dc_10 %.5f, by hand %.5f (gA %.2f uS, gB %.2f uS, g1 %.1f uS, g2 %.1f uS); loss ratio %.3f" \
        $bench $hand [expr {1e6 * $ga}] [expr {1e6 * $gb}] [expr {1e6 * ([dict get $values gm1] + [dict get $values gmb1])}] \
        [expr {1e6 * ([dict get $values gm2] + [dict get $values gds2])}] $ratio]
    set within {x {expr {$x >= 1 / 1.2 && $x <= 1.2}}}
    expect {[apply $within $ratio]} "the loss of gain_dc_10 = $bench lies a factor $ratio from the hand loss of $hand"
    expect {![apply $within [expr {2 * $ratio}]] && ![apply $within [expr {$ratio / 2}]]} "a factor of 2 passes the comparison"
}

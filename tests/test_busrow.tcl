# the router of layout/tiler/route.tcl on probe cells, and the bus row that
# make builds into build/mag: the symmetry of its wiring, its devices
# against the biquad's and its area against its parts' and the floorplan's

namespace eval variants [list source [file join $root layout variants.tcl]]
set busrow_words [lsearch -inline -index 0 $variants::variants(ci) busrow]
set busrow_cell [variant_name $busrow_words]
set busrow_mag [file join $root build mag $busrow_cell.mag]

# runs body in Magic with the leaf cells, the tiler and the router loaded
# and dir on the path, as {exit-code output}; the body's error is printed
# after 'error:'
proc busrow_probe {dir body} {
    variable root
    variable magicrc
    set script [file join $dir probe.tcl]
    set text "set root [list $root]\nset dir [list $dir]\n"
    append text {
        foreach part {common mos_finger mim_unit guard_ring via} {
            source [file join $root layout leaf $part.tcl]
        }
        foreach part {guard_ring row net_rows pair mirror cap_array slice_array stack route busrow} {
            source [file join $root layout tiler $part.tcl]
        }
        addpath $dir
    }
    append text "if {\[catch {$body} message\]} {puts \"error: \$message\"; quit -noprompt}\nquit -noprompt\n"
    write_text $script $text
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} output]
    return [list $code $output]
}

# the paint of a cell's own top level by layer, and its labels, in nm
proc busrow_paint {mag} {
    set text [slurp $mag]
    set unit 10
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> a b]} {
        set unit [expr {10 * $a / $b}]
    }
    set paint [dict create]
    set labels {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend paint $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        } elseif {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> kind x1 y1 x2 y2 name]} {
            lappend labels [list $name $kind {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
        } elseif {[string match "use *" $line]} {
            set layer ""
        }
    }
    return [list $paint $labels]
}

proc busrow_find {name i} {
    upvar $name parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# the top-level wiring of each labelled net as {layer rect} pieces: the
# shapes joined by touching on one metal or through a via, named by the
# label they hold
proc busrow_nets {mag} {
    lassign [busrow_paint $mag] paint labels
    set joins {metal1 {metal1 via1} via1 {metal1 metal2} metal2 {metal2 via1 via2} via2 {metal2 metal3} metal3 {metal3 via2}}
    set pieces {}
    foreach layer [dict keys $joins] {
        if {[dict exists $paint $layer]} {
            foreach rect [dict get $paint $layer] {
                lappend pieces [list $layer $rect]
            }
        }
    }
    # pieces in order of their left edge, each joined to the later pieces
    # that begin before it ends
    set pieces [lsort -integer -index {1 0} $pieces]
    set count [llength $pieces]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pieces $i] layer a
        lassign $a a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $pieces $j] other c
            lassign $c c1 d1 c2 d2
            if {$c1 > $a2} {
                break
            }
            if {$other ni [dict get $joins $layer]} {
                continue
            }
            # overlap or a shared edge, not a corner alone
            set dx [expr {min($a2, $c2) - max($a1, $c1)}]
            set dy [expr {min($b2, $d2) - max($b1, $d1)}]
            if {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)} {
                set parent([busrow_find parent $i]) [busrow_find parent $j]
            }
        }
    }
    set named [dict create]
    foreach label $labels {
        lassign $label name kind l1 m1 l2 m2
        set x [expr {($l1 + $l2) / 2.0}]
        set y [expr {($m1 + $m2) / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $pieces $i] layer rect
            lassign $rect a1 b1 a2 b2
            if {$layer eq $kind && $a1 <= $x && $a2 >= $x && $b1 <= $y && $b2 >= $y} {
                dict set named [busrow_find parent $i] $name
                break
            }
        }
    }
    set nets [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set group [busrow_find parent $i]
        if {[dict exists $named $group]} {
            dict lappend nets [dict get $named $group] [lindex $pieces $i]
        }
    }
    return $nets
}

# the drawn area of pieces, whole or left or right of x
proc busrow_area {pieces {side all} {x 0}} {
    set area 0
    foreach piece $pieces {
        lassign [lindex $piece 1] x1 y1 x2 y2
        if {$side eq "left"} {
            set x2 [expr {min($x2, $x)}]
        } elseif {$side eq "right"} {
            set x1 [expr {max($x1, $x)}]
        }
        if {$x2 > $x1} {
            set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    return $area
}

# router probes

set probe_dir [scratch busrow_probe]
set probe_pair kaktil_pair_nmos_w6p65_l0p5_f1_m1_id_sn_subring1
# the probe's track height, 4 um above the pair
lassign [dict get [kaktil::tiler::mag_figures [file join $root build mag $probe_pair.mag]] box] probe_x1 probe_y1 probe_x2 probe_y2
set probe_track [expr {$probe_y2 - $probe_y1 + 4000}]
foreach file [glob -directory [file join $root build mag] *.mag] {
    file copy -force $file $probe_dir
}

check "router: a wire between two labels lies on its layers at the rule width, with its cuts" {
    lassign [busrow_probe $probe_dir "
        kaktil::start probe_wire
        kaktil::route::reset
        kaktil::route::place a $probe_pair 0 0 0 \$dir
        kaktil::route::place b $probe_pair 20000 0 1 \$dir
        lassign \[kaktil::route::port a DA\] layer x1 y1 x2 y2
        set xa \[expr {(\$x1 + \$x2) / 2}\]
        lassign \[kaktil::route::port b DA\] layer x1 y1 x2 y2
        set xb \[expr {(\$x1 + \$x2) / 2}\]
        set ya \[kaktil::route::tap N a DA \$xa metal3 3 1 1\]
        set yb \[kaktil::route::tap N b DA \$xb metal3 3 -1 1\]
        kaktil::route::cut_line N \$xa $probe_track metal2 metal3 3 1 1
        kaktil::route::cut_line N \$xb $probe_track metal2 metal3 3 -1 1
        kaktil::route::segment N metal3 \$xa \$ya \$xa $probe_track
        kaktil::route::segment N metal3 \$xb \$yb \$xb $probe_track
        kaktil::route::segment N metal2 \$xa $probe_track \$xb $probe_track
        set found \[kaktil::route::clearance\]
        if {\[llength \$found\]} {error \$found}
        kaktil::finish probe_wire \$dir
        puts \"X \$xa \$xb \$ya \$yb\"
    "] code output
    expect {![regexp -line {^error: (.*)$} $output -> problem]} "the probe stopped: [expr {[info exists problem] ? $problem : ""}]"
    expect {[regexp -line {^X (\S+) (\S+) (\S+) (\S+)$} $output -> xa xb ya yb]} "no positions: $output"
    lassign [busrow_paint [file join $probe_dir probe_wire.mag]] paint
    set width [kaktil::rule kaktil.route_width]
    set half [expr {$width / 2}]
    foreach x [list $xa $xb] {
        set found 0
        foreach rect [dict get $paint metal3] {
            lassign $rect x1 y1 x2 y2
            if {$x1 == $x - $half && $x2 == $x + $half && $y2 == $probe_track + $half} {
                incr found
            }
        }
        expect {$found == 1} "no Metal3 drop of $width nm at x = $x up to the track"
    }
    # the cuts split the track's paint, so its edges are looked for apart
    foreach edge [list [expr {$probe_track - $half}] [expr {$probe_track + $half}]] {
        set found 0
        foreach rect [dict get $paint metal2] {
            lassign $rect x1 y1 x2 y2
            if {($y1 == $edge || $y2 == $edge) && $y1 >= $probe_track - $half && $y2 <= $probe_track + $half && $x1 <= $xa && $x2 >= $xb} {
                incr found
            }
        }
        expect {$found == 1} "no Metal2 track edge at y = $edge from x = $xa to $xb"
    }
    expect {[llength [dict get $paint via2]] == 12} "[llength [dict get $paint via2]] Via2 cuts, not 4 lines of 3"
    expect {![dict exists $paint via1]} "a Via1 on a Metal2 port"
    expect {![dict exists $paint metal4]} "Metal4 drawn"
}

check "router: a Metal1 port gets a Via1 and a Via2 on each cut, and a mirrored cell's port lies mirrored in its box" {
    lassign [busrow_probe $probe_dir "
        kaktil::start probe_stack
        kaktil::route::reset
        set box \[kaktil::route::place a $probe_pair 1000 2000 1 \$dir\]
        lassign \[kaktil::route::port a B\] layer x1 y1 x2 y2
        set x \[expr {(\$x1 + \$x2) / 2}\]
        kaktil::route::tap N a B \$x metal3 1 0
        kaktil::finish probe_stack \$dir
        puts \"B \$layer \$x1 \$x2 \$box\"
    "] code output
    expect {[regexp -line {^B metal1 (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $output -> x1 x2 b1 c1 b2 c2]} "no port: $output"
    set own [lsearch -inline -index 0 [kaktil::tiler::port_labels [file join $root build mag $probe_pair.mag]] B]
    set fixed [dict get [kaktil::tiler::mag_figures [file join $root build mag $probe_pair.mag]] box]
    near [expr {$x2 - $b1}] [expr {[lindex $fixed 2] - [lindex $own 2]}] 0 "the mirrored port from the box's left edge"
    near [expr {$b2 - $b1}] [expr {[lindex $fixed 2] - [lindex $fixed 0]}] 0 "the mirrored box's width"
    lassign [busrow_paint [file join $probe_dir probe_stack.mag]] paint
    expect {[llength [dict get $paint via1]] == 1 && [llength [dict get $paint via2]] == 1} "cuts: $paint"
}

foreach {case body words} {
    {a missing label} {kaktil::route::tap N a XX 0 metal3 1 0} {has no port 'XX'}
    {an unknown layer} {kaktil::route::segment N metal9 0 0 0 1000} {layer = 'metal9' is not one of}
    {a bent wire} {kaktil::route::segment N metal2 0 0 1000 1000} {is not straight}
    {a cut off its port} {kaktil::route::tap N a DA -50000 metal3 1 0} {lies off port DA}
    {no cut up to a lower metal} {kaktil::route::cut_line N 0 0 metal3 metal2 1 0} {no cuts from 'metal3' up to 'metal2'}
    {an instance not placed} {kaktil::route::port z DA} {no placed instance 'z'}
    {a cell not built} {kaktil::route::place c kaktil_pair_absent 0 0 0 $dir} {is not built}
} {
    check "router: $case fails" {
        lassign [busrow_probe $probe_dir "
            kaktil::start probe_bad
            kaktil::route::reset
            kaktil::route::place a $probe_pair 0 0 0 \$dir
            $body
            puts DRAWN
        "] code output
        expect {![string match *DRAWN* $output]} "drawn: $output"
        expect {[string first $words $output] >= 0} "output: $output"
    }
}

check "router: two nets closer than the space, and a pad on another port's track, are found" {
    lassign [busrow_probe $probe_dir "
        kaktil::start probe_close
        kaktil::route::reset
        kaktil::route::place a $probe_pair 0 0 0 \$dir
        kaktil::route::segment N metal3 0 20000 0 30000
        kaktil::route::segment M metal3 495 20000 495 30000
        puts \"WIDE \[llength \[kaktil::route::clearance\]\]\"
        kaktil::route::segment M metal3 500 20000 500 30000
        puts \"NEAR \[llength \[kaktil::route::clearance\]\]\"
        kaktil::route::reset
        kaktil::route::place a $probe_pair 0 0 0 \$dir
        lassign \[kaktil::route::port a DB\] layer x1 y1 x2 y2
        kaktil::route::cut_line N \[expr {(\$x1 + \$x2) / 2}\] \[expr {(\$y1 + \$y2) / 2 - 300}\] metal2 metal3 1 0
        puts \"TRACK \[llength \[kaktil::route::clearance\]\]\"
    "] code output
    expect {[regexp -line {^WIDE (\d+)$} $output -> wide] && $wide == 1} "a space of 0.205 um: $output"
    expect {[regexp -line {^NEAR (\d+)$} $output -> near] && $near == 1} "the space of 0.21 um: $output"
    expect {[regexp -line {^TRACK (\d+)$} $output -> track] && $track >= 1} "a pad over DA and DB: $output"
}

# the built row

check "bus row $busrow_cell: the wiring of each mirror pair of nets has one length, and that of each gate line one length either side of the axis" {
    expect {[file exists $busrow_mag]} "no layout $busrow_mag"
    set nets [busrow_nets $busrow_mag]
    set width [kaktil::rule kaktil.route_width]
    set step [expr {$width * [kaktil::rule grid]}]
    set box [dict get [kaktil::tiler::mag_figures $busrow_mag] box]
    set axis [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
    foreach {p n} {BP BN INP INN OUTP OUTN C1S0P C1S0N C1S1P C1S1N C2S0P C2S0N C2S1P C2S1N} {
        foreach net [list $p $n] {
            expect {[dict exists $nets $net]} "no wiring of $net"
        }
        set a [busrow_area [dict get $nets $p]]
        set b [busrow_area [dict get $nets $n]]
        expect {$a > 0 && abs($a - $b) <= $step} "$p [expr {$a / 1e6}] um2 and $n [expr {$b / 1e6}] um2 of wiring differ by more than one grid step of length"
    }
    foreach net {VG2 CB0 CB1} {
        set a [busrow_area [dict get $nets $net] left $axis]
        set b [busrow_area [dict get $nets $net] right $axis]
        expect {$a > 0 && abs($a - $b) <= $step} "$net: [expr {$a / 1e6}] um2 left of the axis, [expr {$b / 1e6}] um2 right of it"
    }
}

check "bus row: the symmetry measure finds a longer drop and a net without wiring" {
    set pieces [list [list metal3 {0 0 290 10000}] [list metal2 {0 0 5000 290}]]
    set longer [list [list metal3 {0 0 290 10005}] [list metal2 {0 0 5000 290}]]
    set step [expr {290 * 5}]
    near [expr {[busrow_area $longer] - [busrow_area $pieces]}] $step 0 "one grid step"
    set longer [list [list metal3 {0 0 290 10010}] [list metal2 {0 0 5000 290}]]
    expect {[busrow_area $longer] - [busrow_area $pieces] > $step} "two grid steps pass"
    near [busrow_area $pieces left 145] [expr {145 * 10000 + 145 * 290}] 0 "the part left of x"
    set dir [scratch busrow_nets]
    write_text [file join $dir empty.mag] "magic\ntech ihp-sg13g2\n<< metal3 >>\nrect 0 0 29 1000\n"
    expect {[dict size [busrow_nets [file join $dir empty.mag]]] == 0} "an unlabelled shape got a net"
}

check "bus row $busrow_cell: every net of the row is a port on metal at the top or a side" {
    lassign [busrow_paint $busrow_mag] paint labels
    set box [dict get [kaktil::tiler::mag_figures $busrow_mag] box]
    lassign $box b1 c1 b2 c2
    set names [lmap label $labels {lindex $label 0}]
    expect {[lsort $names] eq [lsort $kaktil::tiler::busrow_ports]} "ports: $names"
    foreach label $labels {
        lassign $label name kind x1 y1 x2 y2
        expect {$kind in {metal2 metal3}} "$name on $kind"
        expect {$y2 == $c2 || $x1 == $b1 || $x2 == $b2} "$name at $x1 $y1 $x2 $y2 lies on no top or side edge of $box"
        expect {$y1 > $c1} "$name on the bottom edge"
    }
}

# device lines as {model l gate bulk {drain source}} -> total width in um,
# parallel devices merged and devices with every terminal on one net
# dropped
proc busrow_devices {lines} {
    set merged [dict create]
    foreach line $lines {
        lassign [split $line " "] name d g s b model
        if {$d eq $g && $g eq $s} {
            continue
        }
        set w [expr {[spice_value $line w] * 1e6}]
        set l [format %.3f [expr {[spice_value $line l] * 1e6}]]
        set key [list $model $l $g $b [lsort [list $d $s]]]
        dict set merged $key [expr {([dict exists $merged $key] ? [dict get $merged $key] : 0) + $w}]
    }
    return $merged
}

check "bus row $busrow_cell: its netlist holds the biquad's M1, M2 and capacitor switches" {
    set row [lsearch -all -inline -regexp [split [slurp [file join $root netlist $busrow_cell.spice]] \n] {^X}]
    set biquad [lsearch -all -inline -regexp [split [slurp [file join $root netlist kaktil_biquad.spice]] \n] {^X(M1|M2|W10|W11|W20|W21)[PN] }]
    expect {[llength $biquad] == 12} "[llength $biquad] lines of the biquad"
    set drawn [busrow_devices $row]
    set wanted [busrow_devices $biquad]
    expect {[lsort [dict keys $drawn]] eq [lsort [dict keys $wanted]]} "devices: [dict keys $drawn] against [dict keys $wanted]"
    dict for {key w} $wanted {
        near [dict get $drawn $key] $w 1e-6 "the width of $key"
    }
}

check "bus row: the device comparison finds a missing finger and a swapped gate" {
    set lines {
        {XA D G S B sg13_lv_nmos w=1u l=0.13u ng=1}
        {XB S G D B sg13_lv_nmos w=1u l=0.13u ng=1}
        {XD D D D B sg13_lv_nmos w=1u l=0.13u ng=1}
    }
    set merged [busrow_devices $lines]
    expect {[dict size $merged] == 1} "merged: $merged"
    near [lindex [dict values $merged] 0] 2.0 1e-9 "the merged width"
    expect {[busrow_devices [lrange $lines 0 0]] ne $merged} "a missing finger passed"
    expect {[busrow_devices {{XA D S G B sg13_lv_nmos w=2u l=0.13u ng=1}}] ne $merged} "a swapped gate passed"
}

# the row's parts as built, side by side 5 um apart, against the built
# row, and the floorplan's part BUS (sizing/tiled_areas.csv) as the row
check "bus row $busrow_cell: its area beside its parts in a row and in the floorplan" {
    namespace eval :: [list source [file join $root sizing tiled_areas.tcl]]
    set widths 0
    set tallest 0
    set sum 0
    set pieces 0
    foreach part [kaktil::tiler::busrow_parts {*}[kaktil::tiled::bus_cells [slurp [file join $root netlist kaktil_biquad.spice]]]] {
        lassign [dict get [kaktil::tiler::mag_figures [file join $root build mag [lindex $part 1].mag]] box] x1 y1 x2 y2
        set width [expr {($x2 - $x1) / 1000.0}]
        set height [expr {($y2 - $y1) / 1000.0}]
        set widths [expr {$widths + $width}]
        set tallest [expr {max($tallest, $height)}]
        set sum [expr {$sum + $width * $height}]
        incr pieces
    }
    expect {$pieces == 9} "$pieces parts"
    set floorplan_width [expr {$widths + ($pieces - 1) * 5.0}]
    lassign [dict get [kaktil::tiler::mag_figures $busrow_mag] box] b1 c1 b2 c2
    set width [expr {($b2 - $b1) / 1000.0}]
    set height [expr {($c2 - $c1) / 1000.0}]
    puts [format "      bus row %.2f x %.2f um = %.0f um2; parts %.0f um2, in a row 5 um apart %.2f x %.2f um = %.0f um2 (x%.2f)" \
        $width $height [expr {$width * $height}] $sum $floorplan_width $tallest [expr {$floorplan_width * $tallest}] \
        [expr {$width * $height / ($floorplan_width * $tallest)}]]
    expect {$width * $height >= $sum} "the row is smaller than its parts"
    expect {$width * $height <= 3 * $floorplan_width * $tallest} "the row is more than three times its parts in a row"
    set line [lsearch -inline [split [slurp [file join $root sizing tiled_areas.csv]] \n] BUS,*]
    lassign [split $line ,] part cell count units listed_width listed_height
    expect {$cell eq $busrow_cell && abs($listed_width - $width) < 0.001 && abs($listed_height - $height) < 0.001} "the floorplan's BUS: $line"
}

# by hand from the kit's technology LEF: a Via1 or Via2 cut of 0.19 um
# carries 0.4 mA/um2 x 0.0361 um2 = 14.44 uA, so 100 uA takes 7 cuts (6
# carry 86.6 uA); a 0.29 um wire carries 580 uA on Metal2 or Metal3
check "route rules: the cuts and the width of a 100 uA wire by hand" {
    set cut [expr {0.4 * 0.19 * 0.19 * 1000}]
    near $cut 14.44 1e-9 "the current of a cut"
    expect {7 * $cut >= [kaktil::current kaktil.route_branch] && 6 * $cut < [kaktil::current kaktil.route_branch]} "7 cuts at $cut uA"
    near [kaktil::rule kaktil.route_cuts] 7 0 "kaktil.route_cuts"
    near [kaktil::rule kaktil.route_width] 290 0 "kaktil.route_width"
    expect {[kaktil::rule kaktil.route_width] / 1000.0 * 2 * 1000 >= [kaktil::current kaktil.route_branch]} "the width carries the branch"
    expect {[catch {kaktil::current Metal9}]} "an unknown metal has a current"
}

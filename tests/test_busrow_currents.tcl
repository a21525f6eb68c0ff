source [file join $root check slice_currents.tcl]
source [file join $root check busrow_currents.tcl]

set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set busrow_layers {Metal1 Metal2 Metal3 Via1 Via2}

namespace eval variants [list source [file join $root layout variants.tcl]]
set busrow_words [lsearch -inline -index 0 $variants::variants(ci) busrow]
set busrow_parts [kaktil::tiler::busrow_parts {*}[lrange $busrow_words 1 end]]
set busrow_dir [file join $root build mag]

# the bus row's M1 pair and M2 row as their variants build them
foreach words $variants::variants(ci) {
    if {[lindex $words 0] eq "pair" && [lrange $words 1 2] eq {sg13_lv_nmos 6.65}} {
        set m1_words $words
    }
    if {[lindex $words 0] eq "row" && [lrange $words 1 2] eq {sg13_lv_pmos 9.75}} {
        set m2_words $words
    }
}

proc busrow_figures {} {
    variable tech_lef
    variable busrow_layers
    return [kaktil::slice_currents::lef_figures $tech_lef $busrow_layers]
}

proc m1_rows {cuts} {
    variable m1_words
    lassign $m1_words procedure type w l fingers multiplier arrangement share
    return [kaktil::tiler::pair_net_rows $w $l $fingers $multiplier $arrangement $share $cuts]
}

proc m1_cuts {current} {
    variable m1_words
    lassign $m1_words procedure type w l fingers multiplier arrangement share
    return [kaktil::tiler::pair_cuts $fingers $multiplier $arrangement $current]
}

proc half_currents {a b} {
    return [dict create DA $a SA $a DB $b SB $b GA 0 GB 0]
}

proc busrow_excess {wires} {
    return [kaktil::slice_currents::excess $wires [busrow_figures] [kaktil::rule V1.a]]
}

check "bus row currents: the rule table's branches from the sizing's unit at the top code, the router's branch covers them, the kit's figures for Metal3 and Via2" {
    set unit [kaktil::current kaktil.unit_typical]
    near [kaktil::current kaktil.m1_branch] [expr {127 * $unit}] 1e-9 "M1's branch"
    near [kaktil::current kaktil.m2_branch] [expr {127 * (2 * $unit - $unit)}] 1e-9 "M2's branch"
    expect {[kaktil::current kaktil.switch_branch] == 0} "the switches carry [kaktil::current kaktil.switch_branch]"
    foreach name {kaktil.m1_branch kaktil.m2_branch} {
        expect {[kaktil::current kaktil.route_branch] >= [kaktil::current $name]} "route_branch under $name"
    }
    set figures [busrow_figures]
    foreach layer {Metal3 Via2} {
        expect {[dict get $figures $layer] == [kaktil::current $layer]} "$layer: LEF [dict get $figures $layer], table [kaktil::current $layer]"
    }
    expect {[llength $m1_words] == 9 && [dict get [lindex $m1_words end] current] eq "kaktil.m1_branch"} "M1's variant: $m1_words"
    expect {[llength $m2_words] == 6 && [dict get [lindex $m2_words end] current] eq "kaktil.m2_branch"} "M2's variant: $m2_words"
}

# by hand: a Via1 cut of 0.19 um carries 0.4 mA/um2 x 0.0361 um2 =
# 14.44 uA, so M1's 96.52 uA takes 7 cuts (6 carry 86.64 uA) on a track of
# 7 x 0.19 + 6 x 0.22 + 2 x 0.05 = 2.75 um, and a drain column of M2 takes
# two of its ten fingers, 19.30 uA, on 2 cuts
check "bus row currents: the cuts and the track of M1 and the cuts of M2 by hand" {
    near [kaktil::via1_cut] 14.44 1e-9 "a cut"
    expect {[m1_cuts [kaktil::current kaktil.m1_branch]] == 7} "M1: [m1_cuts [kaktil::current kaktil.m1_branch]] cuts"
    set layout [kaktil::tiler::net_layout [m1_rows 7]]
    foreach heights [dict get [lindex [dict get $layout rows] 0] above] {
        lassign $heights y0 y1
        expect {$y1 - $y0 == 2750} "a track of M1 is [expr {$y1 - $y0}] nm high"
    }
    foreach column [dict get $layout columns] {
        lassign $column r x net count high
        expect {$count * $high == 7} "the $net column holds [expr {$count * $high}] cuts"
    }
    expect {[kaktil::tiler::row_drain_cuts 10 [kaktil::current kaktil.m2_branch]] == 2} "M2: [kaktil::tiler::row_drain_cuts 10 [kaktil::current kaktil.m2_branch]] cuts"
    near [expr {2 * [kaktil::current kaktil.m2_branch] / 10}] 19.304 1e-9 "a drain column of M2"
}

check "bus row currents: every wire of M1 and M2 carries the top code" {
    set branch [kaktil::current kaktil.m1_branch]
    set wires [kaktil::busrow_currents::pair_wires [m1_rows [m1_cuts $branch]] [half_currents $branch $branch]]
    set found [busrow_excess $wires]
    expect {[llength $found] == 0} [join $found "; "]
    foreach kind {column stub track} {
        expect {[llength [lsearch -all -index 0 -glob $wires "row 0 $kind *"]] > 0} "no $kind among the wires of M1"
    }
    lassign [lrange $m2_words 1 4] type w l count
    set cuts [kaktil::tiler::row_drain_cuts $count [kaktil::current kaktil.m2_branch]]
    set current [kaktil::current kaktil.m2_branch]
    set found [busrow_excess [kaktil::busrow_currents::row_wires $w $l $count $cuts [dict create D $current S $current]]]
    expect {[llength $found] == 0} [join $found "; "]
}

check "bus row currents: one cut a column, as before, fails M1 and M2" {
    set branch [kaktil::current kaktil.m1_branch]
    set found [busrow_excess [kaktil::busrow_currents::pair_wires [m1_rows 1] [half_currents $branch $branch]]]
    expect {[llength [lsearch -all -index 0 -glob $found "row 0 column *"]] == 4} $found
    lassign [lrange $m2_words 1 4] type w l count
    set current [kaktil::current kaktil.m2_branch]
    set found [busrow_excess [kaktil::busrow_currents::row_wires $w $l $count 1 [dict create D $current S $current]]]
    expect {[llength $found] == 5 && [lindex $found 0 0] eq "column D at 2"} $found
}

check "bus row currents: a current just past seven cuts takes eight and fails seven, just under passes" {
    set most [expr {7 * [kaktil::via1_cut]}]
    expect {[m1_cuts $most] == 7 && [m1_cuts [expr {$most * 1.001}]] == 8} "[m1_cuts $most] and [m1_cuts [expr {$most * 1.001}]] cuts"
    set rows [m1_rows 7]
    set found [busrow_excess [kaktil::busrow_currents::pair_wires $rows [half_currents [expr {$most * 1.001}] 0]]]
    expect {[lsort [lmap item $found {lindex $item 0}]] eq [lsort {{row 0 column DA at 1880} {row 0 column SA at 940}}]} $found
    set found [busrow_excess [kaktil::busrow_currents::pair_wires $rows [half_currents [expr {$most * 0.999}] 0]]]
    expect {[llength $found] == 0} $found
}

check "bus row currents: a source bar just past its width fails, just under passes" {
    lassign [lrange $m2_words 1 4] type w l count
    set geometry [kaktil::tiler::row_geometry [expr {round($w * 1000)}] [expr {round($l * 1000)}] 9]
    set most [expr {([dict get $geometry source_bar1] - [dict get $geometry source_bar0]) * [kaktil::current Metal1]}]
    near $most 260 1e-9 "the source bar's figure"
    set found [busrow_excess [kaktil::busrow_currents::row_wires $w $l $count 9 [dict create D 0 S [expr {$most * 1.001}]]]]
    expect {[llength $found] == 1 && [lindex $found 0 0] eq "source bar"} $found
    set found [busrow_excess [kaktil::busrow_currents::row_wires $w $l $count 9 [dict create D 0 S [expr {$most * 0.999}]]]]
    expect {[llength $found] == 0} $found
}

check "bus row currents: of two unequal halves the heavier fails, whichever is A" {
    set most [expr {7 * [kaktil::via1_cut]}]
    set rows [m1_rows 7]
    foreach {a b heavy} [list [expr {$most * 1.01}] [expr {$most * 0.99}] DA [expr {$most * 0.99}] [expr {$most * 1.01}] DB] {
        set found [busrow_excess [kaktil::busrow_currents::pair_wires $rows [half_currents $a $b]]]
        set columns [lsearch -all -inline -index 0 -glob $found "row 0 column D*"]
        expect {[llength $columns] == 1 && [string match "row 0 column $heavy *" [lindex $columns 0 0]]} "$a and $b: $found"
    }
}

check "bus row currents: the drops, joins and tracks of the built row carry the top code" {
    set drops [kaktil::tiler::busrow_drops $busrow_parts $busrow_dir]
    set layers [kaktil::busrow_currents::port_layers $busrow_parts $busrow_dir]
    set currents [kaktil::busrow_currents::port_currents $busrow_parts]
    set wires [kaktil::busrow_currents::busrow_wires $drops $layers $currents $kaktil::tiler::busrow_sides]
    set found [busrow_excess $wires]
    expect {[llength $found] == 0} [join $found "; "]
    set branch [kaktil::current kaktil.m1_branch]
    set bp [lsearch -all -inline -index 0 -glob $wires "drop BP *"]
    set most [tcl::mathfunc::max {*}[lmap wire $bp {lindex $wire 3}]]
    near $most [expr {$branch + [kaktil::current kaktil.m2_branch]}] 1e-6 "the BP drop of M1"
    foreach name {{tap m1 DA Via2} {tap m1 SB Via2} {tap m2p S Via1} {tap m2n S Via2} {tap m2p D Via2}} {
        set lines [lsearch -all -inline -index 0 -glob $wires "$name"]
        expect {[llength $lines] > 0} "no $name line"
        foreach line $lines {
            expect {[lindex $line 2] == [kaktil::rule kaktil.route_cuts] && abs([lindex $line 3] - $branch) < 1e-6} $line
        }
    }
    set joins [lmap line [lsearch -all -inline -index 0 -glob $wires "join BP *"] {expr {[lindex $line 3] > 0 ? $line : [continue]}}]
    expect {[llength $joins] == 2 && [lsort -unique [lmap line $joins {expr {round([lindex $line 3] * 100)}}]] eq [list [expr {round([kaktil::current kaktil.m2_branch] * 100)}]]} $joins
}

check "bus row currents: of a drain and a source line on one drop the heavier fails, whichever it is" {
    set drops [kaktil::tiler::busrow_drops $busrow_parts $busrow_dir]
    set layers [kaktil::busrow_currents::port_layers $busrow_parts $busrow_dir]
    set most [expr {[kaktil::rule kaktil.route_cuts] * [kaktil::via1_cut]}]
    foreach {da s heavy} [list [expr {$most * 1.01}] [expr {$most * 0.99}] "tap m1 DA Via2" [expr {$most * 0.99}] [expr {$most * 1.01}] "join BP track at drop *"] {
        set currents [kaktil::busrow_currents::port_currents $busrow_parts]
        dict set currents {m1 DA} $da
        dict set currents {m2p S} $s
        set found [busrow_excess [kaktil::busrow_currents::busrow_wires $drops $layers $currents $kaktil::tiler::busrow_sides]]
        set names [lmap item $found {lindex $item 0}]
        expect {[llength [lsearch -all -glob $names $heavy]] >= 1 && [llength [lsearch -all -glob $names {tap m1 DA*}]] == ($heavy eq "tap m1 DA Via2")} "$da and $s: $found"
    }
}

check "bus row currents: a missing or garbled current, a missing port, a loop or a row without an exit fails" {
    set rows [m1_rows 7]
    expect {[catch {kaktil::busrow_currents::pair_wires $rows [dict remove [half_currents 1 1] DB]} message]} "a pair without DB passed"
    expect {[string match "no current for DB" $message]} $message
    expect {[catch {kaktil::busrow_currents::pair_wires $rows [dict replace [half_currents 1 1] SA 9x]} message]} "a garbled SA passed"
    expect {[string match "*'9x'*" $message]} $message
    expect {[catch {kaktil::via1_cuts abc} message]} "via1_cuts of abc passed"
    lassign [lrange $m2_words 1 4] type w l count
    expect {[catch {kaktil::busrow_currents::row_wires $w $l $count 2 {D 1}} message]} "a row without S passed"
    expect {[catch {kaktil::busrow_currents::row_wires $w $l $count 2 {D -1 S 1}} message]} "a negative D passed"

    set drops [kaktil::tiler::busrow_drops $busrow_parts $busrow_dir]
    set layers [kaktil::busrow_currents::port_layers $busrow_parts $busrow_dir]
    set currents [kaktil::busrow_currents::port_currents $busrow_parts]
    set sides $kaktil::tiler::busrow_sides
    expect {[catch {kaktil::busrow_currents::busrow_wires $drops $layers [dict remove $currents {m1 DA}] $sides} message]} "a row without M1's DA passed"
    expect {[string match "no current for m1 DA" $message]} $message
    expect {[catch {kaktil::busrow_currents::busrow_wires $drops [dict remove $layers {m2p S}] $currents $sides} message]} "a row without M2's S passed"
    expect {[string match "*no port S on m2p" $message]} $message
    set loop [concat $drops [list [kaktil::tiler::busrow_drop BP m2p 0 {} {{BP 7 0}} {} 0]]]
    lappend loop [kaktil::tiler::busrow_drop BP m2p 0 {} {{BP 7 0}} {} 1]
    expect {[catch {kaktil::busrow_currents::busrow_wires [lrange $loop 0 end-1] $layers $currents $sides} message] == 0} "one more drop on BP failed: $message"
    set twice [concat $drops [list [kaktil::tiler::busrow_drop BP m1 0 {{DA 7 -1}} {{BP 7 -1}} {} 0]]]
    expect {[catch {kaktil::busrow_currents::busrow_wires $twice $layers $currents $sides} message]} "a loop on BP passed"
    expect {[string match "BP: *loop*" $message]} $message
    set closed [lmap drop $drops {expr {[dict get $drop net] eq "OUTP" ? [dict replace $drop exit 0] : $drop}}]
    expect {[catch {kaktil::busrow_currents::busrow_wires $closed $layers $currents $sides} message]} "OUTP without an exit passed"
    expect {[string match "OUTP: no drop*" $message]} $message
    expect {[catch {kaktil::busrow_currents::port_layers $busrow_parts [file join $root tests cases nokit_mag]} message]} "a missing folder passed"
}

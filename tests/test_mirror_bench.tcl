# bench/mirror.sp at tt on the schematic netlist that netlist/generate.tcl
# writes for the cell that the deck names

proc mirror_cell {deck} {
    set text [slurp $deck]
    if {![regexp -line {^Xdut\s.*\s(kaktil_mirror_\S+)\s*$} $text -> cell]} {
        error "no mirror instance in $deck"
    }
    if {![regexp -line {^\.param units=(\d+)\s*$} $text -> units]} {
        error "no units parameter in $deck"
    }
    set pattern {_w([0-9p]+)_l([0-9p]+)_cw([0-9p]+)_cl([0-9p]+)_f(\d+)_m(\d+)_b(\d+)_subring1$}
    if {![regexp $pattern $cell -> w l cw cl fingers multiplier bits]} {
        error "cannot read the sizes of $cell"
    }
    set sizes [dict create cell $cell units $units fingers $fingers multiplier $multiplier bits $bits]
    foreach key {w l cw cl} {
        dict set sizes $key [string map {p .} [set $key]]
    }
    return $sizes
}

# the deck with the tt models, the supply and the cell's netlist from folder
proc mirror_bench_tt {deck folder dir} {
    set cell [dict get [mirror_cell $deck] cell]
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {
        error "no schematic netlist $netlist"
    }
    set lines [split [slurp $deck] \n]
    set text [join [concat [lrange $lines 0 0] \
        [list ".lib cornerMOSlv.lib mos_tt" ".temp 27" ".param vdd=1.2" ".include [file normalize $netlist]"] \
        [lrange $lines 1 end]] \n]
    set path [file join $dir mirror_tt.sp]
    set out [open $path w]
    puts $out $text
    close $out
    return [ngspice $path $dir]
}

# one mirror finger and one cascode finger of an output unit, the gate line
# at the reference drain and the drain at the output: the branch's output
# resistance is gm_c ro_c ro_m, and the drain lies vout - vref above the
# reference's, so the error is (vout - vref) gds_m gds_c / (gm_c Iu)
proc mirror_hand {sizes vcas vref vout iref dir} {
    dict with sizes {}
    set unit [expr {$iref / ($units * $fingers)}]
    set text [join [list \
        "one finger of a mirror unit and its cascode at the bench's bias" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        "Vg g 0 $vref" \
        "Vcas cas 0 $vcas" \
        "Vout d 0 $vout" \
        "XM1 x g 0 0 sg13_lv_nmos w=${w}u l=${l}u ng=1" \
        "XM2 d cas x 0 sg13_lv_nmos w=${cw}u l=${cl}u ng=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "echo \"gds_m = \$&@n.xm1.nsg13_lv_nmos\[gds\]\"" \
        "echo \"gds_c = \$&@n.xm2.nsg13_lv_nmos\[gds\]\"" \
        "echo \"gm_c = \$&@n.xm2.nsg13_lv_nmos\[gm\]\"" \
        ".endc" \
        ".end"] \n]
    set path [file join $dir mirror_hand.sp]
    set out [open $path w]
    puts $out $text
    close $out
    set log [ngspice $path $dir]
    set gds_m [printed $log gds_m]
    set gds_c [printed $log gds_c]
    set gm_c [printed $log gm_c]
    return [expr {100 * ($vout - $vref) * $gds_m * $gds_c / ($gm_c * $unit)}]
}

# of one sign and within a factor of 1.3, so a factor of 2 or a flipped
# sign fails
proc mirror_agree {hand bench} {
    if {$hand * $bench <= 0 || max($hand / $bench, $bench / $hand) > 1.3} {
        error "hand figure $hand % against the bench's $bench %"
    }
}

check "mirror bench: ratio error at tt against the hand figure from the output conductance" {
    set dir [scratch mirror_bench]
    set folder [file join $dir netlist]
    file mkdir $folder
    exec tclsh [file join $root netlist generate.tcl] $folder 2>@1
    set deck [file join $root bench mirror.sp]
    set sizes [mirror_cell $deck]
    expect {[dict get $sizes units] == [dict get $sizes multiplier]} \
        "the deck's units [dict get $sizes units] differ from the reference of [dict get $sizes cell]"
    expect {[dict get $sizes bits] == 7} "the deck ties seven outputs, [dict get $sizes cell] has [dict get $sizes bits]"

    set log [mirror_bench_tt $deck $folder $dir]
    set bench [printed $log err_pct]
    set vcas [printed $log vcas]
    set vref [printed $log vref]
    set vout [printed $log vout]
    expect {$vout > [printed $log vout_min] && $vout < [printed $log vout_max]} "output at $vout V is out of its window"
    set hand [mirror_hand $sizes $vcas $vref $vout 10e-6 $dir]
    puts [format "      %s: bench %.3f %%, hand %.3f %%" [dict get $sizes cell] $bench $hand]
    mirror_agree $hand $bench
}

check "mirror bench: the comparison refuses a factor of 2 and a flipped sign, in both orders" {
    foreach {hand bench} {0.42 0.84  0.84 0.42  0.42 -0.42  -0.42 0.42  0.42 0.0  0.0 0.42  0.42 0.55  0.55 0.42} {
        expect {[catch {mirror_agree $hand $bench}]} "$hand % against $bench % passed"
    }
    mirror_agree 0.42 0.54
    mirror_agree 0.54 0.42
}

check "mirror bench: a deck that names a cell without a netlist fails" {
    set dir [scratch mirror_bench_missing]
    set deck [file join $dir mirror.sp]
    set out [open $deck w]
    puts $out [string map {_m16_b7_ _m16_b6_} [slurp [file join $root bench mirror.sp]]]
    close $out
    expect {[catch {mirror_bench_tt $deck $dir $dir}]} "a missing netlist passed"
}

check "mirror bench: a deck without its mirror instance fails" {
    set dir [scratch mirror_bench_garbled]
    set deck [file join $dir mirror.sp]
    set out [open $deck w]
    puts $out [regsub -line {^Xdut .*$} [slurp [file join $root bench mirror.sp]] "* no instance"]
    close $out
    expect {[catch {mirror_cell $deck}]} "a deck without Xdut passed"
}

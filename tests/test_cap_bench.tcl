# bench/caparray.sp on stand-ins of ideal capacitors from tests/cases, and on
# the extracted arrays at tt against a hand figure

# the arrays that the deck instantiates, each as {cell words}: cap_array
# for one group of bits, multiplier and base in the name, cap_bank for more
proc cap_cells {deck} {
    set found {}
    set text [regsub -all {\n\+} [slurp $deck] " "]
    foreach {line cell} [regexp -all -inline -line {^X\S+\s.*\s(kaktil_caparray_\S+)\s*$} $text] {
        if {![regexp {^kaktil_caparray_w([0-9p]+)_l([0-9p]+)((?:_b\d+_m\d+_f\d+)+)_h(\d+)$} $cell -> w l groups halves]} {
            error "cannot read the sizes of $cell"
        }
        set w [string map {p .} $w]
        set l [string map {p .} $l]
        set capacitors [lmap {- bits multiplier base} [regexp -all -inline {_b(\d+)_m(\d+)_f(\d+)} $groups] {
            list $bits $multiplier $base
        }]
        if {[llength $capacitors] == 1} {
            lappend found [list $cell [list cap_array $w $l {*}[lindex $capacitors 0] $halves]]
        } else {
            lappend found [list $cell [list cap_bank $w $l $capacitors $halves]]
        }
    }
    if {[llength $found] != 3} {
        error "[llength $found] capacitor arrays in $deck, expected 3"
    }
    return $found
}

# the deck with the supply and the stand-ins of tests/cases/caparray_NAME.spice
proc cap_run {cases dir name} {
    variable root
    set lines [split [slurp [file join $root bench caparray.sp]] \n]
    set head [list ".param vdd=1.2"]
    foreach case $cases {
        lappend head ".include [file join $root tests cases caparray_$case.spice]"
    }
    set path [file join $dir $name.sp]
    set out [open $path w]
    puts $out [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    close $out
    return [ngspice $path $dir]
}

# the bounds of the cap_ratio row
proc cap_limits {} {
    variable root
    foreach block [lrange [split [string map {{[[spec]]} \x01} [slurp [file join $root signoff primitives.limits.toml]]] \x01] 1 end] {
        if {[regexp -line {^name = "cap_ratio"$} $block]} {
            if {![regexp -line {^min = (\S+)$} $block -> min] || ![regexp -line {^max = (\S+)$} $block -> max]} {
                error "the cap_ratio row has no min or max"
            }
            return [list $min $max]
        }
    }
    error "no cap_ratio row in signoff/primitives.limits.toml"
}

proc cap_met {err} {
    lassign [cap_limits] min max
    return [expr {$err >= $min && $err <= $max}]
}

# stand-ins of the 5-bit array, of C1 and of the bank of C1 and C2, and
# the figures that they must give
set cap_runs {
    nominal nominal nominal 0 0 0 0 0
    high_low nominal nominal -0.7 -0.7 0 0 0
    low_high nominal nominal -0.7 -0.7 0 0 0
    nominal high_low nominal 0.65 0 0.65 0 0
    nominal low_high nominal 0.65 0 0.65 0 0
    high_low high_low nominal -0.7 -0.7 0.65 0 0
    inside high_low nominal 0.65 0.49 0.65 0 0
    inside nominal nominal 0.49 0.49 0 0 0
    past nominal nominal 0.51 0.51 0 0 0
    nominal past nominal -0.51 0 -0.51 0 0
    nominal nominal c1_past 0.51 0 0 0.51 0
    nominal nominal c2_past -0.51 0 0 0 -0.51
    nominal nominal high_low -0.7 0 0 -0.7 0.65
    nominal nominal low_high -0.7 0 0 0.65 -0.7
    inside high_low c2_past 0.65 0.49 0.65 0 -0.51
    inside nominal c1_past 0.51 0.49 0 0.51 0
}

foreach {b5 c1 bq err err_b5 err_c1 err_bq_c1 err_bq_c2} $cap_runs {
    check "cap bench: stand-ins b5 $b5, c1 $c1 and bq $bq give $err %" {
        set dir [scratch cap_bench_$b5\_$c1\_$bq]
        set log [cap_run [list b5_$b5 c1_$c1 bq_$bq] $dir caparray]
        near [printed $log err_pct] $err 1e-3 err_pct
        near [printed $log err_pct_b5] $err_b5 1e-3 err_pct_b5
        near [printed $log err_pct_c1] $err_c1 1e-3 err_pct_c1
        near [printed $log err_pct_bq_c1] $err_bq_c1 1e-3 err_pct_bq_c1
        near [printed $log err_pct_bq_c2] $err_bq_c2 1e-3 err_pct_bq_c2
    }
}

# 3N of the 5-bit stand-in at -0.7 % alone lowers its fitted unit to
# 1 - 8 * 0.007 / 62 of 130 fF, so 3N stands at 0.993 / 0.999097 - 1 =
# -0.61023 % and the other halves at +0.09040 %
check "cap bench: each array's unit is fitted to its own sections" {
    set log [cap_run {b5_uneven c1_scaled bq_nominal} [scratch cap_bench_fit] caparray]
    near [printed $log unit_ff_b5] [expr {130 * (1 - 8 * 0.007 / 62)}] 1e-3 unit_ff_b5
    near [printed $log unit_ff_c1] 123 1e-3 unit_ff_c1
    near [printed $log unit_ff_bq_c1] 120 1e-3 unit_ff_bq_c1
    near [printed $log unit_ff_bq_c2] 120 1e-3 unit_ff_bq_c2
    near [printed $log err_pct_b5] -0.61023 1e-4 err_pct_b5
    near [printed $log err_pct_c1] 0 1e-4 err_pct_c1
    near [printed $log err_pct] -0.61023 1e-4 err_pct
}

check "cap bench: the least section is 0P of the 5-bit array" {
    set log [cap_run {b5_inside c1_nominal bq_nominal} [scratch cap_bench_least] caparray]
    near [printed $log c_least_ff] 130 1e-3 c_least_ff
}

check "cap bench: the cap_ratio row holds just inside 0.5 % and fails just past it on both sides" {
    set dir [scratch cap_bench_limit]
    expect {[cap_met [printed [cap_run {b5_inside c1_nominal bq_nominal} $dir inside] err_pct]]} "0.49 % missed the row"
    expect {![cap_met [printed [cap_run {b5_past c1_nominal bq_nominal} $dir past_b5] err_pct]]} "0.51 % met the row"
    expect {![cap_met [printed [cap_run {b5_nominal c1_past bq_nominal} $dir past_c1] err_pct]]} "-0.51 % met the row"
    expect {![cap_met [printed [cap_run {b5_nominal c1_nominal bq_c1_past} $dir past_bq_c1] err_pct]]} "0.51 % of the bank's C1 met the row"
    expect {![cap_met [printed [cap_run {b5_nominal c1_nominal bq_c2_past} $dir past_bq_c2] err_pct]]} "-0.51 % of the bank's C2 met the row"
}

foreach {what cases} {
    "a missing C1 array" {b5_nominal bq_nominal}
    "a missing 5-bit array" {c1_nominal bq_nominal}
    "a missing bank of C1 and C2" {b5_nominal c1_nominal}
    "a garbled 5-bit stand-in" {b5_garbled c1_nominal bq_nominal}
    "a garbled C1 stand-in" {b5_nominal c1_garbled bq_nominal}
    "a garbled stand-in of the bank" {b5_nominal c1_nominal bq_garbled}
} {
    check "cap bench: $what fails without a figure" {
        set dir [scratch cap_bench_broken]
        expect {[catch {cap_run $cases $dir caparray}]} "the deck ran"
        set log [slurp [file join $dir caparray.out]]
        expect {![regexp -line {^\s*err_pct\S*\s*=} $log]} "a figure was printed: $log"
    }
}

# within 5 %, so a factor of 2 fails; the wiring adds a few per cent
proc cap_agree {hand bench} {
    if {abs($bench / $hand - 1) > 0.05} {
        error "hand figure $hand fF against the bench's $bench fF"
    }
}

# cap_cmim in models/capacitors_mod.lib under libs.tech/ngspice: the model
# cmim_core has CJ = cap_carea, 1.5e-15 F per um2 in the cap_typ section of
# cornerCAP.lib, and CJSW = 40e-18 F per um, with w and l in um. One unit of
# 9.085 um gives 1.5 * 82.537 + 0.04 * 36.34 = 123.81 + 1.45 = 125.26 fF.
check "cap bench: least section of the extracted 5-bit array at tt against the hand figure" {
    set dir [scratch cap_bench_tt]
    set mag [file join $dir mag]
    file mkdir $mag
    set cells [cap_cells [file join $root bench caparray.sp]]
    foreach item $cells {
        lassign $item cell words
        lassign [build_cell $words $mag] code output
        expect {$code == 0} "building $cell failed: $output"
    }
    set relative [string range $mag [string length $root/] end]
    set config [file join $dir capbench.toml]
    set out [open $config w]
    puts $out "include = \"signoff/primitives.limits.toml\""
    puts $out "name = \"kaktil-cap-bench-test\""
    puts $out "\n\[library\]"
    puts $out "cells = \[[join [lmap item $cells {format {"%s"} [lindex $item 0]}] {, }]\]"
    puts $out "layout = \"$relative/{cell}.mag\""
    puts $out "mag_path = \[\"$relative\"\]"
    puts $out "schematic = \"netlist/{cell}.spice\""
    puts $out "\n\[\[bench\]\]\nname = \"caparray\"\ndeck = \"bench/caparray.sp\""
    close $out

    # a missed row exits 1 as well, so the run is judged by its printed line
    catch {exec signoff sim $config caparray --corner tt 2>@1} output
    if {![regexp -line {^caparray tt: (.*)$} $output -> line] || [regexp -nocase {error} $line]
        || ![regexp {c_least_ff=([-+0-9.eE]+)} $line -> bench]} {
        error "signoff sim gave no c_least_ff: $output"
    }
    lassign [lindex $cells 0 1] procedure w l
    set hand [expr {1e15 * (1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l))}]
    puts [format "      %s: bench %.2f fF, hand %.2f fF" [lindex $cells 0 0] $bench $hand]
    cap_agree $hand $bench
}

check "cap bench: the comparison refuses a factor of 2 and a 6 % error, in both orders" {
    foreach {hand bench} {125 250  250 125  125 62.5  62.5 125  125 132.5  132.5 125} {
        expect {[catch {cap_agree $hand $bench}]} "$hand fF against $bench fF passed"
    }
    cap_agree 125.26 127.13
    cap_agree 127.13 125.26
}

check "cap bench: a deck without one of its three arrays fails" {
    set dir [scratch cap_bench_one]
    set deck [file join $dir caparray.sp]
    set out [open $deck w]
    puts $out [regsub -line {^Xc1 .*$} [slurp [file join $root bench caparray.sp]] "* no instance"]
    close $out
    expect {[catch {cap_cells $deck}]} "a deck with two arrays passed"
}

check "cap bench: the deck's arrays are read as cap_array and cap_bank calls" {
    set cells [cap_cells [file join $root bench caparray.sp]]
    expect {[lindex $cells 2] eq {kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2 {cap_bank 9.085 9.085 {{2 7 14} {2 11 22}} 2}}} [lindex $cells 2]
    expect {[lindex $cells 1] eq {kaktil_caparray_w9p085_l9p085_b2_m7_f14_h2 {cap_array 9.085 9.085 2 7 14 2}}} [lindex $cells 1]
}

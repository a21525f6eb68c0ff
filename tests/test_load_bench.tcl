# readers of the biquad benches' and the cmfb bench's tests
foreach {name file} {deck_vector test_biquad_benches printed_code test_biquad_benches cmfb_parameters test_cmfb_bench} {
    if {[info procs $name] eq ""} {
        set text [slurp [file join $root tests $file.tcl]]
        if {![regexp "\nproc $name \{.*?\n\}\n" $text body]} {
            error "no procedure $name in tests/$file.tcl"
        }
        eval $body
    }
}

variable load_names {0p7 10}
variable load_figures {(shift|overshoot)_\w+_pct|load_(shift|overshoot)_pct}

# bench/load.sp (or another bench) on the cmfb stand-in in the scratch
# folder load_bench/FOLDER. options: parameters (changed .params of the
# stand-in), edits (old and new text of the deck), garble (old and new text
# of the stand-in), cell 0 (no stand-in). Returns the log.
proc load_run {folder {options {}} {bench load}} {
    variable root
    set dir [scratch load_bench/$folder]
    set standin [standin_copy $dir cmfb_standin [option $options parameters {}] [option $options garble {}]]
    set text [edited [slurp [file join $root bench $bench.sp]] [option $options edits {}] bench/$bench.sp]
    return [standin_bench $dir $bench $text $standin [option $options cell 1]]
}

variable load_logs [dict create]
proc load_log {folder {options {}} {bench load}} {
    variable load_logs
    if {![dict exists $load_logs $folder]} {
        dict set load_logs $folder [load_run $folder $options $bench]
    }
    return [dict get $load_logs $folder]
}

# a run that must fail with the message and print none of the figures
proc load_fails {folder options message} {
    variable root
    variable load_figures
    expect {[catch {load_run $folder $options}]} "bench/load.sp in $folder passed"
    set log [slurp [file join $root build tests load_bench $folder load.out]]
    expect {[string first $message $log] >= 0} "bench/load.sp in $folder failed without '$message': [string range $log end-600 end]"
    expect {![regexp -line "^\\s*(?:$load_figures)\\s*=" $log]} "bench/load.sp in $folder failed but printed a figure"
}

# The shift (%) of the -3 dB frequency fc of a low-pass at Q = 0.707,
# |H|^2 = 1 / (1 + x^4) with x = f / fc, when the current reaches rload
# through the differential output admittance G + j w c_each / 2 of the
# block. The current in the load is 1 / (1 + rload (G + j w c_each / 2))
# of the short-circuit current, a real pole at fp = 1 / (pi rload c_each)
# for constant G, so the new f3db = fc x solves
# (1 + x^4) ((1 + rload g_cut)^2 + (x fc / fp)^2) = 2 (1 + rload g_dc)^2,
# with g_dc the conductance at the first point of the sweep and g_cut that
# near fc. For small fc / fp and equal conductances the shift is
# -50 (fc / fp)^2 %.
proc load_hand {fc rload c_each g_dc g_cut} {
    set pole [expr {1 / (acos(-1) * $rload * $c_each)}]
    set low 0.5
    set high 1.0
    for {set n 0} {$n < 60} {incr n} {
        set x [expr {($low + $high) / 2}]
        set loss [expr {((1 + $rload * $g_cut) ** 2 + ($x * $fc / $pole) ** 2) / (1 + $rload * $g_dc) ** 2}]
        if {(1 + $x ** 4) * $loss > 2} {
            set high $x
        } else {
            set low $x
        }
    }
    return [expr {100 * (($low + $high) / 2 - 1)}]
}

check "load bench: the deck holds the 0.7 MHz and 10 MHz targets and table codes of tune.sp, the load in series with vout, and the picks after the measurements" {
    variable root
    variable load_names
    set text [slurp [file join $root bench load.sp]]
    set tune [slurp [file join $root bench tune.sp]]
    expect {[regexp -line {^\s*foreach\s+name\s+(.*?)\s*$} $tune -> tune_names]} "tune.sp has no foreach over the names"
    foreach vector {targets table_c table_r table_g} {
        set values [lmap name $load_names {lindex [deck_vector $tune $vector] [lsearch -exact $tune_names $name]}]
        expect {[deck_vector $text $vector] eq [join $values]} "load.sp composes $vector as '[deck_vector $text $vector]', tune.sp's entries are '$values'"
    }
    expect {[regexp -line {^\s*foreach\s+name\s+(.*?)\s*$} $text -> names]} "load.sp has no foreach over the names"
    expect {$names eq [join $load_names]} "load.sp names the cutoffs '$names'"
    expect {[regexp -line {^Vout outp (\w+) 0$} $text -> middle] && [regexp -line "^Rload $middle outn 1e-3$" $text]} "vout is not in series with rload of 1 mOhm"
    expect {[regexp -line {^Rs inp inn 2e6$} $text] && [regexp -line {^Cloadp outp 0 1p$} $text] && [regexp -line {^Cloadn outn 0 1p$} $text]} "no driver shunt or 1 pF loads"
    set places {}
    foreach line {"option reltol=1e-3 trtol=7" "alter rload = 1e-3" ".include biquad_search.inc" ".include biquad_ac.inc"
        "alter rload = 1e3" "compose cmfb_caps values 1e-12" "let cmfb_half = 0" ".include cmfb_code.inc"
        "if abs(shift) > abs(shift_most)" "if code_worst > overshoot_most"} {
        lappend places [string first $line $text]
    }
    expect {[lsearch $places -1] < 0 && $places eq [lsort -integer $places]} "the steps of the deck are not in order: $places"
}

# the -3 dB frequency that bench/filter_measure.inc reads on the sweep of
# bench/biquad_ac.inc for a low-pass at f0 and q whose current reaches
# rload through the differential output admittance g + j w c (first
# point 0 dB, the first point below -3.01 dB, dB linear in log f between
# it and the point before). Between points 5.9% apart that reading moves
# a small shift by up to 6%, which the pure formula leaves out.
proc load_sweep_f3db {f0 q rload g c} {
    variable root
    set text [slurp [file join $root bench biquad_ac.inc]]
    expect {[regexp -line {^ac dec (\d+) (\S+) (\S+)$} $text -> count start stop]} "biquad_ac.inc runs no ac dec sweep"
    set start [spice_value "f=$start" f]
    set stop [spice_value "f=$stop" f]
    set level [expr {-10 * log10(2)}]
    for {set k 0} {$start * 10 ** ($k / double($count)) <= $stop * 1.000001} {incr k} {
        set f [expr {$start * 10 ** ($k / double($count))}]
        set x [expr {$f / $f0}]
        set w [expr {2 * acos(-1) * $f}]
        set db [expr {-10 * log10((((1 - $x * $x) ** 2 + ($x / $q) ** 2) * ((1 + $rload * $g) ** 2 + ($w * $rload * $c) ** 2)))}]
        if {$k == 0} {
            set first $db
        }
        set db [expr {$db - $first}]
        if {$db < $level} {
            set part [expr {($level - $before_db) / ($db - $before_db)}]
            return [expr {$before_f * ($f / $before_f) ** $part}]
        }
        set before_f $f
        set before_db $db
    }
    error "the sweep does not fall 3 dB"
}

# The stand-in's filter has f0 = gunit x G x 2^-R / (2 pi cint s<C>) and
# Q = 1 / gint = 0.707, and each output rout to the common mode and cout.
check "load bench: on the stand-in, the codes of tune.sp and each shift against the current division read on the bench's sweep within 2%" {
    variable load_names
    set parameters [cmfb_parameters [file join $root tests cases cmfb_standin.spice]]
    dict with parameters {}
    set log [load_log standin]
    set tune [load_log tune {} tune]
    set shifts {}
    foreach name $load_names {
        lassign [printed_code $log $name] c r g
        expect {[list $c $r $g] eq [printed_code $tune $name]} "$name: load ran $c $r $g, tune selected [printed_code $tune $name]"
        set f0 [expr {$cmfb_gunit * $g * 2.0 ** -$r / (2 * acos(-1) * $cmfb_cint * [set cmfb_s$c])}]
        set q [expr {1 / sqrt(2)}]
        set conductance [expr {1 / (2 * $cmfb_rout)}]
        set capacitance [expr {($cmfb_cout + 1e-12) / 2}]
        set short [load_sweep_f3db $f0 $q 1e-3 $conductance $capacitance]
        set hand [expr {100 * ([load_sweep_f3db $f0 $q 1e3 $conductance $capacitance] / $short - 1)}]
        set formula [load_hand [expr {1e6 * [printed $log cutoff_short_$name]}] 1e3 [expr {2 * $capacitance}] $conductance $conductance]
        set shift [printed $log shift_${name}_pct]
        puts [format "      %s: cutoff %.5g MHz (hand %.5g MHz), shift %.5f %% against %.5f %% on the sweep and %.5f %% by the formula" \
            $name [printed $log cutoff_short_$name] [expr {$short / 1e6}] $shift $hand $formula]
        near [expr {1e6 * [printed $log cutoff_short_$name] / $short - 1}] 0 1e-3 "cutoff_short_$name over the hand f3db, less one"
        near [expr {$shift / $hand - 1}] 0 0.02 "shift_${name}_pct over the hand shift, less one"
        near [printed $log cutoff_load_$name] [expr {[printed $log cutoff_short_$name] * (1 + $shift / 100)}] 1e-5 cutoff_load_$name
        lappend shifts $shift
    }
    near [printed $log load_shift_pct] [lindex $shifts end] 1e-12 load_shift_pct
}

# the measured shift and the overshoot of each code replaced after the
# measurement by given values. compose would read "0.2 -0.3" as one
# difference, so the values are set one by one.
proc load_given_edits {shifts overshoots} {
    set lines [list "let n = 0" "let shift_given = vector([llength $shifts])" "let overshoot_given = vector([llength $overshoots])"]
    set index 0
    foreach shift $shifts overshoot $overshoots {
        lappend lines "let shift_given\[$index\] = $shift" "let overshoot_given\[$index\] = $overshoot"
        incr index
    }
    return [list \
        "let n = 0\n" "[join $lines \n]\n" \
        "  let shift = 100 * (cutoff_load / cutoff_short - 1)\n" "  let shift = 100 * (cutoff_load / cutoff_short - 1)\n  let shift = shift_given\[n\]\n" \
        "  .include cmfb_code.inc\n" "  .include cmfb_code.inc\n  let code_worst = overshoot_given\[n\]\n"]
}

check "load bench: load_shift_pct is the shift of larger magnitude with its sign, load_overshoot_pct the larger overshoot, each first and last" {
    foreach {folder shifts overshoots shift overshoot} {
        negative_first {-0.3 0.2} {12 5} -0.3 12
        negative_last {0.2 -0.3} {5 12} -0.3 12
        positive_first {0.3 -0.2} {12 5} 0.3 12
        positive_last {-0.2 0.3} {5 12} 0.3 12
    } {
        set log [load_log $folder [list edits [load_given_edits $shifts $overshoots]]]
        foreach name {0p7 10} value $shifts count $overshoots {
            near [printed $log shift_${name}_pct] $value 1e-12 "shift_${name}_pct in $folder"
            near [printed $log overshoot_${name}_pct] $count 1e-12 "overshoot_${name}_pct in $folder"
        }
        near [printed $log load_shift_pct] $shift 1e-12 "load_shift_pct in $folder"
        near [printed $log load_overshoot_pct] $overshoot 1e-12 "load_overshoot_pct in $folder"
    }
}

check "load bench: a code without an overshoot, a failed measurement with the resistor, a missing include and no cell fail and print no figure" {
    load_fails no_overshoot {edits {"  .include cmfb_code.inc\n" ""}} "error: load: no overshoot at the 0p7 code"
    load_fails no_current {edits {"  alter rload = 1e3\n" "  alter rload = 1e3\n  alter iin ac = 0\n"}} "filter_measure: no gain at the first point"
    load_fails no_include {edits {".include cmfb_code.inc" ".include cmfb_code_missing.inc"}} "cmfb_code_missing.inc"
    load_fails no_cell {cell 0} "kaktil_biquad"
}

# the biquad's netlist with its arrays, and a header of the tt corner
proc load_netlist {dir} {
    set cells [biquad_cells $dir]
    return [write_text $cells ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.temp 27\n[slurp $cells]"]
}

# the operating point of the netlist at the code with 1 pF on each output
# and the outputs free, and the differential output admittance at 10 kHz
# (the first point of the bench's sweep) and at the cutoff; returns the
# values of the slices, M2P and XCA as a dict by device and part, and
# g_dc, g_cut and c_cut (the admittance's real part and its imaginary part
# over w)
proc load_operating {dir cells code cutoff} {
    set prints {}
    for {set k 0} {$k < 7} {incr k} {
        lappend prints "print [join [lmap part {cgg cdd cjd cgdol} {format @n.xdut.xisp%d.nsg13_lv_nmos\[%s\] $k $part}]]"
        lappend prints "print @n.xdut.xisn$k.nsg13_lv_nmos\[cgg\]"
    }
    lappend prints "print [join [lmap part {cdd cjd cgdol} {format @n.xdut.xm2p.nsg13_lv_pmos\[%s\] $part}]]"
    lappend prints "print @n.xdut.xca.nsg13_lv_pmos\[cgg\]"
    set deck [write_text [file join $dir operating.cir] [join [list \
        "load operating point and output admittance" \
        ".param vdd=1.2" ".include [file tail $cells]" \
        "Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad" \
        "Vdd vdd 0 1.2" "Iref vdd iref 10u" "Rs inp inn 2e6" "Itest outn outp dc 0 ac 1" \
        "Cloadp outp 0 1p" "Cloadn outn 0 1p" {*}[code_sources $code] \
        ".control" "set num_threads=1" "op" {*}$prints \
        "ac lin 1 10k 10k" "let g_dc = real(1 / (v(outp) - v(outn)))" {echo "g_dc = $&g_dc"} \
        [format "ac lin 1 %.6g %.6g" $cutoff $cutoff] "let admittance = 1 / (v(outp) - v(outn))" \
        "let g_cut = real(admittance)" "let c_cut = imag(admittance) / (2 * pi * real(frequency))" \
        {echo "g_cut = $&g_cut"} {echo "c_cut = $&c_cut"} ".endc" ".end"] \n]]
    set log [ngspice $deck $dir]
    set values [device_values $log 16]
    foreach name {g_dc g_cut c_cut} {
        dict set values $name [printed $log $name]
    }
    return $values
}

# By hand from the operating point: alpha = 2 Cc / (2 Cc + C_line) with
# C_line the cgg of the active slices of both outputs, and the output's own
# capacitance from the drains on OUTP (cdd, cjd and cgdol of every slice
# and of M2P) and the cgg of the sense device XCA. For the differential
# signal VCM stays at AC ground, so each output sees the whole Cc and not
# the Cc (1 - alpha) of the common mode: C_each = Cc + 1 pF + own. The AC
# run gives the output conductance, which rises from 10 kHz to the cutoff
# through the cascode M2 and adds about a quarter of the shift. The bench
# reads about 20% more than the hand figure, from the slope of the
# netlist's response at its cutoff (Q about 0.69 against 0.707) and the
# 3% of C_each that the operating point misses. The kit's cap_cmim has
# 1.5 fF/um2 and 0.04 fF/um of perimeter at cap_typ.
check "load bench: at tt and the 10 MHz code of the biquad's netlist, the shift against the hand figure from the operating point and the output conductance within a factor of 1.4" {
    variable root
    set dir [scratch load_bench/netlist]
    set cells [load_netlist $dir]
    set text [slurp [file join $root bench load.sp]]
    set edits [list "foreach name 0p7 10" "foreach name 10" ".include cmfb_code.inc" "let code_worst = 0"]
    foreach vector {targets table_c table_r table_g} {
        set values [deck_vector $text $vector]
        lappend edits "compose $vector values $values" "compose $vector values [join [lreverse $values]]"
    }
    set log [standin_bench $dir load [edited $text $edits bench/load.sp] $cells 1]
    set code [printed_code $log 10]
    set fc [expr {1e6 * [printed $log cutoff_short_10]}]
    set shift [printed $log shift_10_pct]

    set values [load_operating $dir $cells $code $fc]
    set line [device $cells {^XCCP\s}]
    set w [expr {1e6 * [spice_value $line w]}]
    set l [expr {1e6 * [spice_value $line l]}]
    set cc [expr {1.5e-15 * $w * $l + 0.04e-15 * 2 * ($w + $l)}]
    set line_c 0.0
    set own 0.0
    for {set k 0} {$k < 7} {incr k} {
        set slice [dict get $values xisp$k]
        if {([lindex $code 2] >> $k) & 1} {
            set line_c [expr {$line_c + [dict get $slice cgg] + [dict get $values xisn$k cgg]}]
        }
        set own [expr {$own + [dict get $slice cdd] + [dict get $slice cjd] + [dict get $slice cgdol]}]
    }
    set cascode [dict get $values xm2p]
    set own [expr {$own + [dict get $cascode cdd] + [dict get $cascode cjd] + [dict get $cascode cgdol] + [dict get $values xca cgg]}]
    set alpha [expr {2 * $cc / (2 * $cc + $line_c)}]
    set each [expr {$cc + 1e-12 + $own}]
    set common [expr {$cc * (1 - $alpha) + 1e-12 + $own}]
    dict with values {}
    set capacitive [load_hand $fc 1e3 $each $g_dc $g_dc]
    set reduced [load_hand $fc 1e3 $common $g_dc $g_dc]
    set hand [load_hand $fc 1e3 $each $g_dc $g_cut]
    set ratio [expr {$shift / $hand}]
    puts [format "      code %s: Cc %.1f fF, C_line %.1f fF, alpha %.4f, own %.1f fF, C_each %.1f fF (AC %.1f fF), pole %.4g MHz" \
        $code [expr {1e15 * $cc}] [expr {1e15 * $line_c}] $alpha [expr {1e15 * $own}] [expr {1e15 * $each}] \
        [expr {2e15 * $c_cut}] [expr {1e-6 / (acos(-1) * 1e3 * $each)}]]
    puts [format "      output conductance %.3f uS at 10 kHz and %.3f uS at %.4g MHz (differential)" \
        [expr {1e6 * $g_dc}] [expr {1e6 * $g_cut}] [expr {$fc / 1e6}]]
    puts [format "      shift %.4f %% against %.4f %% by hand (ratio %.3f); C_each alone %.4f %%, with Cc (1 - alpha) %.4f %%" \
        $shift $hand $ratio $capacitive $reduced]
    near [expr {2 * $c_cut / $each - 1}] 0 0.05 "the AC capacitance of each output over C_each, less one"
    expect {$ratio >= 1 / 1.4 && $ratio <= 1.4} "shift_10_pct = $shift % lies a factor $ratio from the hand $hand %"
    expect {2 * $ratio > 1.4 && $ratio / 2 < 1 / 1.4} "a factor of 2 passes the comparison"
}

# procedures of the biquad bench tests
foreach {name file} {
    standin_parameters test_biquad_benches.tcl
    standin_figures test_biquad_benches.tcl
    standin_f3db test_biquad_benches.tcl
    code_table test_biquad_benches.tcl
    same_numbers test_biquad_benches.tcl
    pasted_deck test_biquad_benches.tcl
    filter_measure_included test_filter_measure.tcl
    filter_ratio test_filter_measure.tcl
    filter_peak test_filter_measure.tcl
} {
    if {[info procs $name] eq ""} {
        set text [slurp [file join $root tests $file]]
        if {![regexp "\nproc $name \{.*?\n\}\n" $text body]} {
            error "no procedure $name in tests/$file"
        }
        eval $body
    }
}

namespace eval :: [list source [file join $root bench mc_report.tcl]]

# the stand-in's transfer by hand at C 0 and code r g, with the shunt rs
# across the inputs, its g scaled by detune and its output by trim: per
# half H = trim g^2 / (C_A C_B s^2 + C_B g_A s + g^2), g_A = g + 2 / rs
proc standin_transfer {parameters r g rs detune trim frequency} {
    dict with parameters {}
    set pi [expr {acos(-1)}]
    expect {!$standin_damp && $standin_offset == 0} "the hand transfer holds for damp 0 and offset 0 only"
    set mean [expr {$standin_gunit / (2 * $pi * $standin_k)}]
    set ca [expr {$mean * $standin_q * $standin_s0 * $standin_qstep0}]
    set cb [expr {$mean / $standin_q * $standin_s0 / $standin_qstep0}]
    set gm [expr {$standin_gunit * $detune * $g / 2.0 ** $r}]
    set ga [expr {$gm + 2.0 / $rs}]
    set w [expr {2 * $pi * $frequency}]
    set real [expr {$gm ** 2 - $ca * $cb * $w ** 2}]
    set imaginary [expr {$w * $cb * $ga}]
    return [expr {$trim * $gm ** 2 / hypot($real, $imaginary)}]
}

# the -3 dB frequency of the hand transfer, by bisection on a log scale
proc standin_cutoff {parameters r g rs} {
    set low 1e5
    set high 1e9
    set dc [standin_transfer $parameters $r $g $rs 1 1 1]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[standin_transfer $parameters $r $g $rs 1 1 $middle] > $dc / sqrt(2)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# the code of one row of the code table, as {C R G}
proc table_code {text cutoff} {
    set row [lsearch -inline -exact -real -index 0 [code_table $text] $cutoff]
    expect {$row ne ""} "the code table has no $cutoff MHz row"
    return [lrange $row 1 3]
}

proc ten_code {text} {
    return [table_code $text 10]
}

# the values that a deck lets each code, in order, as {C R G} for each
# row; it must let code_c, code_r and code_g equally often
proc deck_codes {text} {
    set values {}
    foreach name {code_c code_r code_g} {
        set found [regexp -all -inline -line "^\\s*let\\s+$name\\s*=\\s*(\\S+)\\s*$" $text]
        lappend values [lmap {line value} $found {set value}]
    }
    lassign $values cs rs gs
    expect {[llength $cs] == [llength $rs] && [llength $rs] == [llength $gs]} "the deck lets code_c, code_r and code_g [llength $cs], [llength $rs] and [llength $gs] times"
    return [lmap c $cs r $rs g $gs {list $c $r $g}]
}

# the decks must let the 10 MHz and then the 0.7 MHz code of the table
proc decks_hold_rows {table decks} {
    set rows [list 10 [table_code $table 10] 0.7 [table_code $table 0.7]]
    dict for {bench text} $decks {
        set codes [deck_codes $text]
        expect {[llength $codes] == 2} "bench/$bench.sp lets [llength $codes] codes, not 2"
        foreach code $codes {cutoff expected} $rows {
            same_numbers $code $expected "$bench code of the $cutoff MHz row"
        }
    }
}

proc bench_deck {name} {
    variable root
    return [slurp [file join $root bench $name.sp]]
}

check "mc bench: mc.sp and iq.sp hold the codes of the 10 MHz and the 0.7 MHz rows of sizing/code_table.csv" {
    set table [slurp [file join $root sizing code_table.csv]]
    decks_hold_rows $table [dict create mc [bench_deck mc] iq [bench_deck iq]]
}

check "mc bench: a deck one code off, a third or a missing code, the rows swapped, and a table with other rows or a garbled cell fail" {
    set table [slurp [file join $root sizing code_table.csv]]
    set decks [dict create mc [bench_deck mc] iq [bench_deck iq]]
    foreach {bench old new} {
        mc "let code_g = 50" "let code_g = 51"
        mc "let code_g = 38" "let code_g = 37"
        iq "let code_r = 0" "let code_r = 1"
        iq "let code_c = 3" "let code_c = 2"
        iq "let code_c = 0" "let code_c = 0\nlet code_c = 1"
        mc "let code_r = 3" "let code_rr = 3"
    } {
        set text [dict get $decks $bench]
        expect {[string first $old $text] >= 0} "no '$old' in bench/$bench.sp"
        set changed [dict replace $decks $bench [string map [list $old $new] $text]]
        expect {[catch {decks_hold_rows $table $changed}]} "bench/$bench.sp with '$new' passed"
    }
    foreach bench {mc iq} {
        set text [dict get $decks $bench]
        set swapped [string map {"let code_c = 0" "let code_c = 3" "let code_c = 3" "let code_c = 0"
            "let code_r = 0" "let code_r = 3" "let code_r = 3" "let code_r = 0"
            "let code_g = 50" "let code_g = 38" "let code_g = 38" "let code_g = 50"} $text]
        expect {$swapped ne $text} "bench/$bench.sp holds none of the codes"
        expect {[catch {decks_hold_rows $table [dict replace $decks $bench $swapped]}]} "bench/$bench.sp with the rows swapped passed"
    }
    foreach {old new} {10,0,0,50 10,0,0,49 10,0,0,50 10.5,0,0,50 10,0,0,50 10,0,0,5x 0.7,3,3,38 0.7,3,3,39 0.7,3,3,38 0.75,3,3,38} {
        expect {[string first $old $table] >= 0} "no '$old' in the code table"
        expect {[catch {decks_hold_rows [string map [list $old $new] $table] $decks}]} "a table with '$new' passed"
    }
}

check "mc bench: mc.sp and iq.sp take the cutoff from filter_measure.inc by the include rule" {
    set dir [scratch mc_bench/include]
    file copy [file join $root bench filter_measure.inc] $dir
    foreach bench {mc iq} {
        set deck [file join $dir $bench.sp]
        set out [open $deck w]
        puts $out [pasted_deck [bench_deck $bench]]
        close $out
        filter_measure_included $deck
    }
}

# the stand-in's VA at code G, and the level of its outputs, in V
proc standin_va {g} {
    return [expr {0.25 + 1e-3 * $g}]
}

variable standin_common 0.3125

# iq.sp keeps the sweep of biquad_ac.inc by an alias of destroy and reads
# it by the name in ac_plot
check "mc bench: biquad_ac.inc names its sweep's plot in ac_plot and destroys it last, as iq.sp takes it" {
    set lines [lmap line [split [string trim [slurp [file join $root bench biquad_ac.inc]]] \n] {string trim $line}]
    expect {[lsearch -all -regexp $lines {^set\s+ac_plot\s*=\s*\$curplot$}] ne ""} "biquad_ac.inc does not set ac_plot to the sweep's plot"
    set destroys [lsearch -all -regexp $lines {^destroy\M}]
    expect {$destroys eq [expr {[llength $lines] - 1}] && [lindex $lines end] eq {destroy $ac_plot}} "biquad_ac.inc destroys other than \$ac_plot on its last line"
    set text [bench_deck iq]
    expect {[regexp -all -line {^alias destroy echo$} $text] == 2 && [regexp -all -line {^unalias destroy$} $text] == 2} "iq.sp does not alias destroy around each sweep"
}

# a bench deck on the stand-in in a scratch folder with the control-line
# files beside it. options: instances (instance name and its added
# parameters), standin (a stand-in of tests/cases other than
# biquad_standin, unchanged), garble (further old and new text of
# biquad_standin), cell 0 (no stand-in).
# biquad_standin takes standin_detune (scales g) and standin_trim (scales
# the output) as parameters of each instance; its outputs sit at
# standin_common and its node VA at standin_va of the code. Returns the log.
proc mc_run {bench folder {options {}}} {
    variable standin_common
    set dir [scratch mc_bench/$folder]
    set name [option $options standin biquad_standin]
    if {$name eq "biquad_standin"} {
        set standin [standin_copy $dir biquad_standin {} [concat {
            "C0 C1 VDD VSS\n" "C0 C1 VDD VSS params: standin_detune=1 standin_trim=1\n"
            "Bgm gm VSS V = {standin_gunit_us} *" "Bgm gm VSS V = {standin_gunit_us} * {standin_detune} *"
            "Bout OUTN OUTP I = {standin_loop} *" "Bout OUTN OUTP I = {standin_trim} * {standin_loop} *"
            "Routp OUTP VSS" "Routp OUTP common"
            "Routn OUTN VSS" "Routn OUTN common"
        } [list "Rref IREF VSS 10k\n" "Rref IREF VSS 10k\nVcommon common VSS $standin_common\nBva VA VSS V = [standin_va 0] + 1e-3 * V(code_g,VSS)\n"] \
            [option $options garble {}]]]
    } else {
        set standin [standin_copy $dir $name {} {}]
    }
    set text [bench_deck $bench]
    dict for {instance parameters} [option $options instances {}] {
        expect {[regexp -line "^$instance .* kaktil_biquad$" $text line]} "bench/$bench.sp has no instance $instance"
        set text [string map [list $line "$line $parameters"] $text]
    }
    return [standin_bench $dir $bench $text $standin [option $options cell 1]]
}

# the offset by hand is the outputs' level less VA at G 50, 12.5 mV; the
# operating point of the 0.7 MHz code (G 38) would give 24.5 mV
check "mc bench: mc.sp on the stand-in gives the hand cutoffs of the 10 MHz and the 0.7 MHz code with the shunt within 0.3 % and the hand offset at the 10 MHz code" {
    variable standin_common
    set parameters [standin_parameters]
    set table [slurp [file join $root sizing code_table.csv]]
    lassign [ten_code $table] c r g
    expect {$c == 0} "the hand transfer holds for C 0 only"
    set hand [expr {[standin_cutoff $parameters $r $g 2e6] / 1e6}]
    lassign [table_code $table 0.7] c_low r_low g_low
    set hand_low [expr {[standin_f3db $parameters $c_low $r_low $g_low] / 1e6}]
    set hand_offset [expr {1e3 * ($standin_common - [standin_va $g])}]
    set log [mc_run mc mc]
    set fc [printed $log fc_mhz]
    set fc_low [printed $log fc0p7_mhz]
    set offset [printed $log offset_mv]
    puts [format "      fc_mhz %.4f, hand %.4f; fc0p7_mhz %.5f, hand %.5f; offset_mv %.6f, hand %.6f" $fc $hand $fc_low $hand_low $offset $hand_offset]
    near [expr {$fc / $hand - 1}] 0 0.003 "fc_mhz over the hand cutoff, less one"
    near [expr {$fc_low / $hand_low - 1}] 0 0.003 "fc0p7_mhz over the hand cutoff, less one"
    near $offset $hand_offset 1e-6 offset_mv
}

# ngspice goes on after the failed let, so the run fails by its error line
check "mc bench: mc.sp on a stand-in without the node VA fails and prints no number as the offset" {
    expect {[catch {mc_run mc no_va {garble {"Bva VA VSS" "Bva VB VSS"}}} problem]} "mc.sp without VA passed"
    expect {[string match "*xdut.va*" $problem]} "mc.sp without VA failed for another reason: $problem"
    set log [slurp [file join $root build tests mc_bench no_va mc.out]]
    expect {![regexp -line {^\s*offset_mv[ \t]*=[ \t]*\S} $log]} "mc.sp without VA printed an offset"
}

# the gain of each stand-in at 1 MHz by hand in dB, as {I Q}
proc iq_hand {i q} {
    variable root
    set parameters [standin_parameters]
    lassign [ten_code [slurp [file join $root sizing code_table.csv]]] c r g
    expect {$c == 0} "the hand transfer holds for C 0 only"
    set gains {}
    foreach case [list $i $q] {
        set detune [expr {[dict exists $case standin_detune] ? [dict get $case standin_detune] : 1}]
        set trim [expr {[dict exists $case standin_trim] ? [dict get $case standin_trim] : 1}]
        lappend gains [expr {20 * log10([standin_transfer $parameters $r $g 2e6 $detune $trim 1e6])}]
    }
    return $gains
}

# iq.sp with the given instance parameters against the hand gains; returns
# mismatch_db
proc iq_agrees {folder i q} {
    set instances {}
    foreach instance {Xi Xq} case [list $i $q] {
        if {[llength $case]} {
            dict set instances $instance [join [lmap {name value} $case {string cat $name = $value}]]
        }
    }
    set log [mc_run iq $folder [list instances $instances]]
    lassign [iq_hand $i $q] gain_i gain_q
    set mismatch [printed $log mismatch_db]
    puts [format "      %s: gain_i_db %.6f (hand %.6f), gain_q_db %.6f (hand %.6f), mismatch_db %.6f (hand %.6f)" \
        $folder [printed $log gain_i_db] $gain_i [printed $log gain_q_db] $gain_q $mismatch [expr {$gain_i - $gain_q}]]
    near [printed $log gain_i_db] $gain_i 1e-4 gain_i_db
    near [printed $log gain_q_db] $gain_q 1e-4 gain_q_db
    near $mismatch [expr {$gain_i - $gain_q}] 1e-5 mismatch_db
    return $mismatch
}

check "mc bench: iq.sp on two identical stand-ins gives 0 dB and the hand gain of each" {
    set mismatch [iq_agrees iq_same {} {}]
    near $mismatch 0 1e-6 mismatch_db
}

# g halved moves the cutoff to about 5 MHz, which lowers the gain at 1 MHz
# by some hundredths of a dB; a trim of 1.012 on the output is 0.104 dB,
# just past the row's 0.1 dB
check "mc bench: iq.sp with one stand-in detuned gives the hand difference of its sign, the I and the Q biquad the larger" {
    set signs {}
    foreach {folder i q limit} {
        iq_detune_i {standin_detune 0.5} {} 0
        iq_detune_q {} {standin_detune 0.5} 0
        iq_trim_i {standin_trim 1.012} {} 0.1
        iq_trim_q {} {standin_trim 1.012} 0.1
    } {
        set mismatch [iq_agrees $folder $i $q]
        set sign [expr {[llength $i] ? -1 : 1}]
        if {[dict exists [concat $i $q] standin_trim]} {
            set sign [expr {-$sign}]
        }
        expect {$sign * $mismatch > $limit && abs($mismatch) > 0.005} "mismatch_db = $mismatch in $folder, expected the sign $sign beyond $limit"
        lappend signs $sign
    }
    expect {1 in $signs && -1 in $signs} "the cases gave only the signs $signs"
}

# For two Butterworth low-passes with cutoffs f and r f and a gain ratio t
# (in dB), D(x) = G_I - G_Q = -t + 10 log10((1 + x^4 / r^4) / (1 + x^4))
# at x = frequency / f, which is monotonic in x, so the largest |D| over 0.1
# to 1 times the cutoff lies at an end of the band. At x = 1 and t = 0 it is
# |10 log10((1 + r^-4) / 2)|, 0.085568 dB for r = 1.01 and 0.087287 dB for
# r = 1 / 1.01. top is the upper end of the band over f, 1 unless the
# band's cutoff is a measured one. Returns the largest |D| in dB.
proc butterworth_band {ratio {trim_db 0} {top 1}} {
    set largest 0.0
    foreach x [list [expr {0.1 * $top}] $top] {
        set d [expr {-$trim_db + 10 * log10((1 + $x ** 4 / $ratio ** 4) / (1 + $x ** 4))}]
        set largest [expr {max($largest, abs($d))}]
    }
    return $largest
}

check "mc bench: the closed form of the band gives 0.085568 dB and 0.087287 dB for cutoffs 1 % apart" {
    near [expr {10 * log10(2 / (1 + 1.01 ** -4))}] 0.085568 1e-6 "10 log10(2 / (1 + 1.01^-4))"
    near [expr {10 * log10((1 + 1.01 ** 4) / 2)}] 0.087287 1e-6 "10 log10((1 + 1.01^4) / 2)"
    near [butterworth_band 1.01] 0.085568 1e-6 "the band of r = 1.01"
    near [butterworth_band [expr {1 / 1.01}]] 0.087287 1e-6 "the band of r = 1 / 1.01"
}

# iq.sp on Butterworth stand-ins (tests/cases/iq_butterworth.spice) of
# cutoff 3 MHz; each case is the I and the Q instance's parameters: the
# cutoff ratio at 10 MHz and at 0.7 MHz and the Q gain. The band is taken
# over the I cutoff, so a 1 % higher I cutoff gives 0.087287 dB where a 1 %
# higher Q cutoff gives 0.085568 dB; a band that ran to 3 times the cutoff
# would read 0.17 dB for the latter. The closed form is taken once at the
# true cutoff, within the 3e-4 dB that the deck's cutoff measure moves the
# band's end, and once at the cutoff that the deck printed, within 1e-5 dB.
check "mc bench: iq.sp on Butterworth stand-ins gives the closed-form band at each code, the larger of the two either way round, and a largest difference at either end of the band" {
    set trim_db 0.1
    set trim [expr {10 ** ($trim_db / 20)}]
    set low [expr {1 / 1.01}]
    foreach {folder i q} [list \
        iq_band_q_low {} {ratio_ten 1.01 ratio_low 1.02} \
        iq_band_q_ten {} {ratio_ten 1.02 ratio_low 1.01} \
        iq_band_i {ratio_ten 1.01} {} \
        iq_band_start {} [list ratio_ten $low trim $trim]] {
        set instances {}
        foreach instance {Xi Xq} case [list $i $q] {
            if {[llength $case]} {
                dict set instances $instance [join [lmap {name value} $case {string cat $name = $value}]]
            }
        }
        set log [mc_run iq $folder [list standin iq_butterworth instances $instances]]
        set band [printed $log band_db]
        set figures {}
        foreach {code figure cutoff} {ten band_10_db fc_i_mhz low band_0p7_db fc0p7_i_mhz} {
            set ratio_i [expr {[dict exists $i ratio_$code] ? [dict get $i ratio_$code] : 1}]
            set ratio_q [expr {[dict exists $q ratio_$code] ? [dict get $q ratio_$code] : 1}]
            set gain [expr {[dict exists $q trim] ? 20 * log10([dict get $q trim]) : 0}]
            set ratio [expr {$ratio_q / $ratio_i}]
            set top [expr {[printed $log $cutoff] / (3 * $ratio_i)}]
            set value [printed $log $figure]
            set hand [butterworth_band $ratio $gain]
            set measured [butterworth_band $ratio $gain $top]
            puts [format "      %s: %s %.6f, hand %.6f, at the printed cutoff %.6f" $folder $figure $value $hand $measured]
            near $value $hand 3e-4 $figure
            near $value $measured 1e-5 "$figure at the printed cutoff"
            lappend figures $value
        }
        near $band [tcl::mathfunc::max {*}$figures] 1e-9 band_db
    }
}

# the gain in dB of a second-order low-pass of quality factor q at x times
# its natural frequency, and the largest |G_I - G_Q| over x from 0.1 top
# to top on 20001 points a decade apart by 1/20000, for a Butterworth I
# (natural frequency 1, which is also its cutoff) and a Q of natural
# frequency ratio and quality factor q
proc lowpass_db {x q} {
    return [expr {-10 * log10((1 - $x ** 2) ** 2 + ($x / $q) ** 2)}]
}

proc dense_band {ratio q {top 1}} {
    set largest 0.0
    for {set k 0} {$k <= 20000} {incr k} {
        set x [expr {0.1 * $top * 10 ** ($k / 20000.0)}]
        set d [expr {[lowpass_db $x [expr {sqrt(0.5)}]] - [lowpass_db [expr {$x / $ratio}] $q]}]
        set largest [expr {max($largest, abs($d))}]
    }
    return $largest
}

# Q 0.75 at 0.97 times the I cutoff: |D| peaks at 0.3147 dB near 0.77
# times the cutoff and is 0.2379 dB at the cutoff, so only the points
# inside the band find it; 40 points a decade read it up to 1e-3 dB low.
# At the 0.7 MHz code the Q biquad keeps Q 0.75 at the I cutoff, where |D|
# is largest, 0.5115 dB.
check "mc bench: iq.sp finds a largest difference inside the band within the loss of its sampling" {
    set damping [expr {1 / 0.75}]
    set log [mc_run iq iq_band_inside [list standin iq_butterworth instances [list Xq "ratio_ten=0.97 damping=$damping"]]]
    set ten_top [expr {[printed $log fc_i_mhz] / 3}]
    set low_top [expr {[printed $log fc0p7_i_mhz] / 3}]
    set ten_hand [dense_band 0.97 0.75 $ten_top]
    set low_hand [dense_band 1 0.75 $low_top]
    set edge [expr {abs([lowpass_db $ten_top [expr {sqrt(0.5)}]] - [lowpass_db [expr {$ten_top / 0.97}] 0.75])}]
    set ten [printed $log band_10_db]
    set low [printed $log band_0p7_db]
    puts [format "      band_10_db %.6f, hand %.6f, at the cutoff %.6f; band_0p7_db %.6f, hand %.6f" $ten $ten_hand $edge $low $low_hand]
    near $ten_hand 0.3147 2e-4 "the hand band at 10 MHz"
    expect {$ten <= $ten_hand + 1e-5 && $ten >= $ten_hand - 1e-3} "band_10_db = $ten, expected $ten_hand less at most 1e-3 dB"
    expect {$ten > $edge + 0.05} "band_10_db = $ten lies near the difference at the cutoff, $edge"
    near $low $low_hand 1e-5 band_0p7_db
    near [printed $log band_db] $low 1e-9 band_db
}

check "mc bench: each deck without the cell fails and prints no figure" {
    foreach {bench figures} {mc fc_mhz|offset_mv|fc0p7_mhz iq {mismatch_db|gain_i_db|gain_q_db|fc_i_mhz|band_\w+|fc0p7_i_mhz}} {
        expect {[catch {mc_run $bench no_cell_$bench {cell 0}}]} "bench/$bench.sp without the cell passed"
        set log [slurp [file join $root build tests mc_bench no_cell_$bench $bench.out]]
        expect {![regexp -line "^\\s*(?:$figures)\\s*=" $log]} "bench/$bench.sp failed but printed a figure"
    }
}

check "mc bench: the spread of a small list is the hand mean, sigma and sigma/mean" {
    # by hand: mean 10.05, deviations -0.05 0.15 -0.15 0.05, sigma
    # sqrt(0.05 / 3) = 0.1290994, sigma/mean 0.01284571
    set figures [::kaktil::mc_report::spread {10.0 10.2 9.9 10.1}]
    near [dict get $figures mean] 10.05 1e-12 mean
    near [dict get $figures sigma] 0.1290994 1e-7 sigma
    near [dict get $figures ratio] 0.01284571 1e-8 sigma/mean
}

check "mc bench: the least and the greatest of unequal values are found in both orders" {
    foreach values {{10.0 10.2 9.9 10.1} {10.1 9.9 10.2 10.0} {9.9 10.0 10.1 10.2} {10.2 10.1 10.0 9.9}} {
        set figures [::kaktil::mc_report::spread $values]
        expect {[lindex $values [dict get $figures least]] == 9.9} "the least of $values is not 9.9"
        expect {[lindex $values [dict get $figures greatest]] == 10.2} "the greatest of $values is not 10.2"
        near [dict get $figures ratio] 0.01284571 1e-8 "sigma/mean of $values"
    }
}

check "mc bench: a spread of one value, a garbled value or equal values fails" {
    foreach {values reason} {
        {10.1} "needs 2 or more values, not 1"
        {} "needs 2 or more values, not 0"
        {10.0 1O.2 9.9} "'1O.2' is not a number"
        {10.0 {} 9.9} "'' is not a number"
        {10.1 10.1 10.1} "all 3 values are equal"
    } {
        expect {[catch {::kaktil::mc_report::spread $values} problem]} "the spread of '$values' passed"
        expect {[string first $reason $problem] >= 0} "the spread of '$values' failed for another reason: $problem"
    }
}

check "mc bench: the largest magnitude of unequal values is found in both orders and either sign" {
    foreach {values expected} {
        {2.0 -3.5 1.0 3.0 0.5} -3.5
        {0.5 3.0 1.0 -3.5 2.0} -3.5
        {-2.0 3.5 -1.0 -3.0 -0.5} 3.5
        {-0.5 -3.0 -1.0 3.5 -2.0} 3.5
    } {
        set index [::kaktil::mc_report::largest $values [::kaktil::mc_report::spread $values]]
        expect {[lindex $values $index] == $expected} "the largest magnitude of $values is [lindex $values $index], not $expected"
    }
}

check "mc bench: the report takes the rows of a configuration and of its includes, and no bench names" {
    set rows [::kaktil::mc_report::config_rows [file join $root signoff biquad.toml]]
    foreach row {cutoff_spread iq_mismatch att3x_min} {
        expect {$row in $rows} "signoff/biquad.toml has no row $row by the report"
    }
    foreach name {mc iq tune} {
        expect {$name ni $rows} "the report takes the bench $name for a row"
    }
    expect {[catch {::kaktil::mc_report::config_rows [file join $root signoff missing.toml]}]} "a missing configuration passed"
}

# a folder as signoff sim leaves it: spec/mc/tt_sample_N with run.sp,
# run.log and cells.spice, and spec/values.csv with the rows' figures
# (none leaves a row out; the 0.7 MHz row holds the hand figure by default).
# Each sample is {seed fc_mhz fc0p7_mhz offset_mv}; changes are {seed file
# old new} edits of one sample's file.
proc sample_folder {name samples ratio {changes {}} {ratio_low default}} {
    set dir [scratch mc_bench/$name]
    if {$ratio_low eq "default"} {
        set ratio_low [format %.17g [sample_ratio 2]]
    }
    foreach sample $samples {
        lassign $sample seed value low offset
        set run [file join $dir spec mc tt_sample_$seed]
        file mkdir $run
        set files [dict create \
            run.sp "* run at tt sample $seed\n.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=$seed \nlet code_c = 0\nlet code_r = 0\nlet code_g = 50\nlet code_c = 3\nlet code_r = 3\nlet code_g = 38\n" \
            run.log "Doing analysis at TEMP = 27.000000\nfc_mhz = $value\noffset_mv = $offset\nfc0p7_mhz = $low\n" \
            cells.spice "* The cells of bench mc\n"]
        foreach {at file old new} $changes {
            if {$at == $seed} {
                expect {[string first $old [dict get $files $file]] >= 0} "the sample's $file has no '$old'"
                dict set files $file [string map [list $old $new] [dict get $files $file]]
            }
        }
        dict for {file text} $files {
            set out [open [file join $run $file] w]
            puts -nonewline $out $text
            close $out
        }
    }
    set out [open [file join $dir spec values.csv] w]
    puts $out "row,where,value,unit,netlist"
    foreach row {cutoff_spread cutoff_spread_0p7} value [list $ratio $ratio_low] {
        if {$value ne "none"} {
            puts $out "$row,\"tt, sigma/mean of [llength $samples] samples\",$value,,schematic"
        }
    }
    close $out
    return $dir
}

# a configuration that includes the specification and the mc bench alone
proc plain_config {dir} {
    return [write_text [file join $dir plain.toml] [join {
        {include = "signoff/biquad.limits.toml"}
        ""
        {[[bench]]}
        {name = "mc"}
        {deck = "bench/mc.sp"}
    } \n]]
}

# a configuration that includes the specification and adds the row
# cutoff_spread_0p7
proc low_config {dir} {
    return [write_text [file join $dir low.toml] [join {
        {include = "signoff/biquad.limits.toml"}
        ""
        {[[bench]]}
        {name = "mc"}
        {deck = "bench/mc.sp"}
        ""
        {[[spec]]}
        {name = "cutoff_spread_0p7"}
        {figure = "mc.fc0p7_mhz"}
        {samples = 40}
        {statistic = "sigma/mean"}
        {max = 0.02}
    } \n]]
}

# the report script as make runs it, as {exit-code output}
proc report_run {folder count output {config ""}} {
    variable root
    if {$config eq ""} {
        set config [file join $root signoff biquad.toml]
    }
    set code [catch {exec tclsh [file join $root bench mc_report.tcl] \
        $config $folder $count $output 2>@1} text]
    return [list $code $text]
}

# by hand: the offsets 2.0 -3.5 1.0 3.0 0.5 mV have a mean of 0.6 mV,
# deviations 1.4 -4.1 0.4 2.4 -0.1, sigma sqrt(24.7 / 4) = 2.48495 mV and
# the largest magnitude -3.5 mV (seed 2); the 0.7 MHz cutoffs have a mean
# of 0.725 MHz and sigma/mean sqrt(5e-4 / 4) / 0.725 = 0.0154211
variable sample_list {{1 10.0 0.72 2.0} {2 10.2 0.73 -3.5} {3 9.9 0.71 1.0} {4 10.1 0.74 3.0} {5 10.05 0.725 0.5}}

proc sample_ratio {{index 1}} {
    variable sample_list
    set values [lmap sample $sample_list {lindex $sample $index}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1)) / $mean}]
}

# the value of a figure in the report's table
proc report_value {report name} {
    set pattern "\\* - [string map {( \\( ) \\) . \\.} $name]\\n     - (\[^\\n\]+)\\n"
    if {![regexp $pattern $report -> value]} {
        error "the report has no '$name'"
    }
    return $value
}

check "mc bench: the report of a whole sample folder gives the hand sigma/mean, offset and 0.7 MHz spread and the least, greatest and largest seeds" {
    variable sample_list
    set dir [sample_folder report_whole $sample_list [format %.17g [sample_ratio]]]
    set output [file join $dir report.rst]
    lassign [report_run $dir 5 $output] code text
    expect {$code == 0} "the report failed: $text"
    set report [slurp $output]
    near [report_value $report sigma/mean] [sample_ratio] 1e-5 "sigma/mean of the report"
    near [report_value $report "sigma/mean at 0.7 MHz"] 0.0154211 1e-5 "sigma/mean at 0.7 MHz of the report"
    near [report_value $report "mean of the 0.7 MHz cutoff (MHz)"] 0.725 1e-9 "the mean of the 0.7 MHz cutoff"
    near [report_value $report "mean of the offset (mV)"] 0.6 1e-9 "the mean of the offset"
    near [report_value $report "sigma of the offset (mV)"] 2.485 1e-9 "sigma of the offset"
    expect {[report_value $report "largest offset (mV)"] eq "-3.500 (seed 2)"} "the report names another largest offset"
    near [report_value $report "sigma/mean at 0.7 MHz by signoff"] 0.0154211 1e-5 "signoff's sigma/mean at 0.7 MHz in the report"
    expect {[string match "*9.9000 (seed 3)*" $report] && [string match "*10.2000 (seed 2)*" $report]} "the report names other extremes"
    expect {[string match "*samples\n     - 5 at tt*" $report]} "the report does not give 5 samples at tt"
    expect {![file exists $output.part]} "the report left its part file"
}

check "mc bench: the report of a configuration with the 0.7 MHz row gives signoff's figure of it, and one without it says so" {
    variable sample_list
    set dir [sample_folder report_low $sample_list [format %.17g [sample_ratio]] {} [format %.17g [sample_ratio 2]]]
    set output [file join $dir report.rst]
    lassign [report_run $dir 5 $output [low_config $dir]] code text
    expect {$code == 0} "the report failed: $text"
    near [report_value [slurp $output] "sigma/mean at 0.7 MHz by signoff"] 0.0154211 1e-5 "signoff's sigma/mean at 0.7 MHz in the report"
    set dir [sample_folder report_plain $sample_list [format %.17g [sample_ratio]] {} none]
    set output [file join $dir report.rst]
    lassign [report_run $dir 5 $output [plain_config $dir]] code text
    expect {$code == 0} "the report without the row failed: $text"
    expect {[string match "no row cutoff_spread_0p7 in *plain.toml" [report_value [slurp $output] "sigma/mean at 0.7 MHz by signoff"]]} "the report gives a figure of signoff for a row that is not in its configuration"
}

check "mc bench: the report of a short, garbled or mixed sample folder fails and leaves the old report" {
    variable sample_list
    set ratio [format %.17g [sample_ratio]]
    set ratio_low [format %.17g [sample_ratio 2]]
    foreach {name samples count changes csv_ratio reason} [list \
        short [lrange $sample_list 0 3] 5 {} $ratio "holds 4 samples, not 5" \
        many $sample_list 4 {} $ratio "holds 5 samples, not 4" \
        garbled $sample_list 5 {3 run.log "fc_mhz = 9.9" "fc_mhz = 9.9x"} $ratio "printed fc_mhz = '9.9x'" \
        nan $sample_list 5 {3 run.log "fc_mhz = 9.9" "fc_mhz = nan"} $ratio "printed fc_mhz = 'nan'" \
        lost $sample_list 5 {3 run.log "fc_mhz = 9.9" "error: the measure found nothing"} $ratio "printed fc_mhz 0 times" \
        twice $sample_list 5 {3 run.log "fc_mhz = 9.9" "fc_mhz = 9.9\nfc_mhz = 9.8"} $ratio "printed fc_mhz 2 times" \
        low_lost $sample_list 5 {4 run.log "fc0p7_mhz = 0.74" ""} $ratio "printed fc0p7_mhz 0 times" \
        low_negative $sample_list 5 {4 run.log "fc0p7_mhz = 0.74" "fc0p7_mhz = -0.74"} $ratio "printed fc0p7_mhz = '-0.74'" \
        offset_garbled $sample_list 5 {2 run.log "offset_mv = -3.5" "offset_mv = -3.5.1"} $ratio "printed offset_mv = '-3.5.1'" \
        offset_empty $sample_list 5 {2 run.log "offset_mv = -3.5" "offset_mv = "} $ratio "printed offset_mv = ''" \
        offset_nan $sample_list 5 {2 run.log "offset_mv = -3.5" "offset_mv = nan"} $ratio "printed offset_mv = 'nan'" \
        offset_lost $sample_list 5 {2 run.log "offset_mv = -3.5\n" ""} $ratio "printed offset_mv 0 times" \
        one_code $sample_list 5 {1 run.sp "let code_c = 3\n" ""} $ratio "sets code_c 1 times, not twice" \
        typical $sample_list 5 {2 run.sp mos_tt_mismatch mos_tt} $ratio "without the kit's mismatch models" \
        seedless $sample_list 5 {2 run.sp ".option seed=2 " ".option reltol=1e-4 "} $ratio "has no seed" \
        recoded $sample_list 5 {4 run.sp "code_g = 50" "code_g = 49"} $ratio "differ in code" \
        recoded_low $sample_list 5 {4 run.sp "code_g = 38" "code_g = 39"} $ratio "differ in code" \
        other_cells $sample_list 5 {4 cells.spice "bench mc" "bench iq"} $ratio "differ in cells" \
        twin $sample_list 5 {3 run.sp ".option seed=3 " ".option seed=2 "} $ratio "share a seed" \
        disagrees $sample_list 5 {} [expr {1.01 * $ratio}] "differs from" \
        empty_row $sample_list 5 {} "" "as '', not as one number" \
        no_row $sample_list 5 {} none "holds no row cutoff_spread"] {
        set dir [sample_folder report_$name $samples $csv_ratio $changes]
        set output [file join $dir report.rst]
        set out [open $output w]
        puts -nonewline $out "old report"
        close $out
        lassign [report_run $dir $count $output] code text
        set text [lindex [split $text \n] 0]
        expect {$code != 0} "the report of the $name folder passed: $text"
        expect {[string first $reason $text] >= 0} "the report of the $name folder failed for another reason: $text"
        expect {[slurp $output] eq "old report"} "the report of the $name folder changed the old report"
        puts "      $name: $text"
    }

    # the 0.7 MHz row of a configuration that has it, and one without
    foreach {name csv_low config reason} [list \
        low_disagrees [expr {1.01 * $ratio_low}] low "of the row cutoff_spread_0p7 differs from" \
        low_no_row none low "holds no row cutoff_spread_0p7" \
        low_empty "" low "holds the row cutoff_spread_0p7 as ''" \
        no_config $ratio_low missing "no configuration"] {
        set dir [sample_folder report_$name $sample_list $ratio {} $csv_low]
        set output [file join $dir report.rst]
        set out [open $output w]
        puts -nonewline $out "old report"
        close $out
        set path [expr {$config eq "low" ? [low_config $dir] : [file join $dir missing.toml]}]
        lassign [report_run $dir 5 $output $path] code text
        set text [lindex [split $text \n] 0]
        expect {$code != 0} "the report of the $name folder passed: $text"
        expect {[string first $reason $text] >= 0} "the report of the $name folder failed for another reason: $text"
        expect {[slurp $output] eq "old report"} "the report of the $name folder changed the old report"
        puts "      $name: $text"
    }
}

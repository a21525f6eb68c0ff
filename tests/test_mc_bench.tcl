# procedures of the biquad bench tests
foreach {name file} {
    standin_parameters test_biquad_benches.tcl
    code_table test_biquad_benches.tcl
    same_numbers test_biquad_benches.tcl
    pasted_deck test_biquad_benches.tcl
    filter_measure_included test_filter_measure.tcl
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

# the code of the 10 MHz row of the code table, as {C R G}
proc ten_code {text} {
    set row [lsearch -inline -exact -real -index 0 [code_table $text] 10]
    expect {$row ne ""} "the code table has no 10 MHz row"
    return [lrange $row 1 3]
}

# the value that a deck lets each code, which it must let once
proc deck_code {text} {
    set code {}
    foreach name {code_c code_r code_g} {
        set pattern "^\\s*let\\s+$name\\s*=\\s*(\\S+)\\s*$"
        expect {[regexp -all -line $pattern $text] == 1} "the deck lets $name other than once"
        regexp -line $pattern $text -> value
        lappend code $value
    }
    return $code
}

proc decks_hold_ten {table decks} {
    set code [ten_code $table]
    dict for {bench text} $decks {
        same_numbers [deck_code $text] $code "$bench code"
    }
}

proc bench_deck {name} {
    variable root
    return [slurp [file join $root bench $name.sp]]
}

check "mc bench: mc.sp and iq.sp hold the code of the 10 MHz row of sizing/code_table.csv" {
    set table [slurp [file join $root sizing code_table.csv]]
    decks_hold_ten $table [dict create mc [bench_deck mc] iq [bench_deck iq]]
}

check "mc bench: a deck one code off, a table with another 10 MHz row and a garbled cell fail" {
    set table [slurp [file join $root sizing code_table.csv]]
    set decks [dict create mc [bench_deck mc] iq [bench_deck iq]]
    foreach {bench old new} {
        mc "let code_g = 50" "let code_g = 51"
        iq "let code_r = 0" "let code_r = 1"
        iq "let code_c = 0" "let code_c = 0\nlet code_c = 1"
    } {
        set text [dict get $decks $bench]
        expect {[string first $old $text] >= 0} "no '$old' in bench/$bench.sp"
        set changed [dict replace $decks $bench [string map [list $old $new] $text]]
        expect {[catch {decks_hold_ten $table $changed}]} "bench/$bench.sp with '$new' passed"
    }
    foreach {old new} {10,0,0,50 10,0,0,49 10,0,0,50 10.5,0,0,50 10,0,0,50 10,0,0,5x} {
        expect {[string first $old $table] >= 0} "no '$old' in the code table"
        expect {[catch {decks_hold_ten [string map [list $old $new] $table] $decks}]} "a table with '$new' passed"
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

# a bench deck on the stand-in in a scratch folder with the control-line
# files beside it. options: instances (instance name and its added
# parameters), cell 0 (no stand-in).
# The stand-in takes standin_detune (scales g) and standin_trim (scales the
# output) as parameters of each instance. Returns the log.
proc mc_run {bench folder {options {}}} {
    set dir [scratch mc_bench/$folder]
    set standin [standin_copy $dir biquad_standin {} {
        "C0 C1 VDD VSS\n" "C0 C1 VDD VSS params: standin_detune=1 standin_trim=1\n"
        "Bgm gm VSS V = {standin_gunit_us} *" "Bgm gm VSS V = {standin_gunit_us} * {standin_detune} *"
        "Bout OUTN OUTP I = {standin_loop} *" "Bout OUTN OUTP I = {standin_trim} * {standin_loop} *"
    }]
    set text [bench_deck $bench]
    dict for {instance parameters} [option $options instances {}] {
        expect {[regexp -line "^$instance .* kaktil_biquad$" $text line]} "bench/$bench.sp has no instance $instance"
        set text [string map [list $line "$line $parameters"] $text]
    }
    return [standin_bench $dir $bench $text $standin [option $options cell 1]]
}

check "mc bench: mc.sp on the stand-in gives the hand cutoff of the 10 MHz code with the shunt within 0.3 %" {
    set parameters [standin_parameters]
    lassign [ten_code [slurp [file join $root sizing code_table.csv]]] c r g
    expect {$c == 0} "the hand transfer holds for C 0 only"
    set hand [expr {[standin_cutoff $parameters $r $g 2e6] / 1e6}]
    set fc [printed [mc_run mc mc] fc_mhz]
    puts [format "      fc_mhz %.4f, hand %.4f" $fc $hand]
    near [expr {$fc / $hand - 1}] 0 0.003 "fc_mhz over the hand cutoff, less one"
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

check "mc bench: each deck without the cell fails and prints no figure" {
    foreach {bench figures} {mc fc_mhz iq {mismatch_db|gain_i_db|gain_q_db|fc_i_mhz}} {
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

# a folder as signoff sim leaves it: spec/mc/tt_sample_N with run.sp,
# run.log and cells.spice, and spec/values.csv with the row's figure
# (none leaves the row out).
# Each sample is {seed fc_mhz}; changes are {seed file old new} edits of
# one sample's file.
proc sample_folder {name samples ratio {changes {}}} {
    set dir [scratch mc_bench/$name]
    foreach sample $samples {
        lassign $sample seed value
        set run [file join $dir spec mc tt_sample_$seed]
        file mkdir $run
        set files [dict create \
            run.sp "* run at tt sample $seed\n.lib /pdk/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=$seed \nlet code_c = 0\nlet code_r = 0\nlet code_g = 50\n" \
            run.log "Doing analysis at TEMP = 27.000000\nfc_mhz = $value\n" \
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
    if {$ratio ne "none"} {
        puts $out "cutoff_spread,\"tt, sigma/mean of [llength $samples] samples\",$ratio,,schematic"
    }
    close $out
    return $dir
}

# the report script as make runs it, as {exit-code output}
proc report_run {folder count output} {
    variable root
    set code [catch {exec tclsh [file join $root bench mc_report.tcl] \
        [file join $root signoff biquad.toml] $folder $count $output 2>@1} text]
    return [list $code $text]
}

variable sample_list {{1 10.0} {2 10.2} {3 9.9} {4 10.1} {5 10.05}}

proc sample_ratio {} {
    variable sample_list
    set values [lmap sample $sample_list {lindex $sample 1}]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1)) / $mean}]
}

check "mc bench: the report of a whole sample folder gives the hand sigma/mean and the least and greatest seeds" {
    variable sample_list
    set dir [sample_folder report_whole $sample_list [format %.17g [sample_ratio]]]
    set output [file join $dir report.rst]
    lassign [report_run $dir 5 $output] code text
    expect {$code == 0} "the report failed: $text"
    set report [slurp $output]
    expect {[regexp {\* - sigma/mean\n     - (\S+)\n} $report -> ratio]} "the report has no sigma/mean"
    near $ratio [sample_ratio] 1e-5 "sigma/mean of the report"
    expect {[string match "*9.9000 (seed 3)*" $report] && [string match "*10.2000 (seed 2)*" $report]} "the report names other extremes"
    expect {[string match "*samples\n     - 5 at tt*" $report]} "the report does not give 5 samples at tt"
    expect {![file exists $output.part]} "the report left its part file"
}

check "mc bench: the report of a short, garbled or mixed sample folder fails and leaves the old report" {
    variable sample_list
    set ratio [format %.17g [sample_ratio]]
    foreach {name samples count changes csv_ratio reason} [list \
        short [lrange $sample_list 0 3] 5 {} $ratio "holds 4 samples, not 5" \
        many $sample_list 4 {} $ratio "holds 5 samples, not 4" \
        garbled $sample_list 5 {3 run.log "fc_mhz = 9.9" "fc_mhz = 9.9x"} $ratio "printed fc_mhz = '9.9x'" \
        nan $sample_list 5 {3 run.log "fc_mhz = 9.9" "fc_mhz = nan"} $ratio "printed fc_mhz = 'nan'" \
        lost $sample_list 5 {3 run.log "fc_mhz = 9.9" "error: the measure found nothing"} $ratio "printed fc_mhz 0 times" \
        twice $sample_list 5 {3 run.log "fc_mhz = 9.9" "fc_mhz = 9.9\nfc_mhz = 9.8"} $ratio "printed fc_mhz 2 times" \
        typical $sample_list 5 {2 run.sp mos_tt_mismatch mos_tt} $ratio "without the kit's mismatch models" \
        seedless $sample_list 5 {2 run.sp ".option seed=2 " ".option reltol=1e-4 "} $ratio "has no seed" \
        recoded $sample_list 5 {4 run.sp "code_g = 50" "code_g = 49"} $ratio "differ in code" \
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
}

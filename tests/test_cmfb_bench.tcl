# the code table's readers of the biquad benches' tests
foreach name {code_table deck_vector same_numbers printed_code} {
    if {[info procs $name] eq ""} {
        set text [slurp [file join $root tests test_biquad_benches.tcl]]
        if {![regexp "\nproc $name \{.*?\n\}\n" $text body]} {
            error "no procedure $name in tests/test_biquad_benches.tcl"
        }
        eval $body
    }
}

# the numeric .param values of a case file, with its expressions left out
proc cmfb_parameters {path {changes {}}} {
    set parameters [dict create]
    foreach line [split [slurp $path] \n] {
        if {![string match .param* $line]} {
            continue
        }
        foreach {item name value} [regexp -all -inline {(\w+)=([-+0-9.]\S*)} $line] {
            dict set parameters $name [spice_value $item $name]
        }
    }
    dict for {name value} $changes {
        expect {[dict exists $parameters $name]} "$path has no parameter $name"
        dict set parameters $name $value
    }
    return $parameters
}

proc cmfb_formula {zeta} {
    if {$zeta >= 1} {
        return 0.0
    }
    return [expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}]
}

# a loop of two poles: the output node rn || cn, the gate line a time
# constant tau2, a DC loop gain gain; its response to a current step i at
# t = 0 as {final sigma omega a b}, v(t) = final + exp(-sigma t) (a cos
# omega t + b sin omega t), underdamped only
proc cmfb_loop {i rn cn tau2 gain} {
    set tau1 [expr {$rn * $cn}]
    set sigma [expr {($tau1 + $tau2) / (2 * $tau1 * $tau2)}]
    set square [expr {(1 + $gain) / ($tau1 * $tau2) - $sigma ** 2}]
    expect {$square > 0} "the loop is not underdamped"
    set omega [expr {sqrt($square)}]
    set final [expr {$i * $rn / (1 + $gain)}]
    set a [expr {-$final}]
    set b [expr {($i / $cn + $sigma * $a) / $omega}]
    return [list $final $sigma $omega $a $b]
}

# the first peak of that response against its final value, from the first
# zero of its slope
proc cmfb_first_peak {i rn cn tau2 gain} {
    lassign [cmfb_loop $i $rn $cn $tau2 $gain] final sigma omega a b
    set t [expr {atan2($omega * $b - $sigma * $a, $sigma * $b + $omega * $a) / $omega}]
    return [expr {abs(exp(-$sigma * $t) * ($a * cos($omega * $t) + $b * sin($omega * $t)))}]
}

proc cmfb_zeta {rn cn tau2 gain} {
    set tau1 [expr {$rn * $cn}]
    return [expr {($tau1 + $tau2) / (2 * sqrt($tau1 * $tau2 * (1 + $gain)))}]
}

# the figure of a sampled error against the final value, by the definition:
# the first turn after t = 0, then the farthest point past zero after it;
# returns {figure d1}
proc cmfb_figure {errors} {
    set count [llength $errors]
    for {set k 1} {$k < $count - 1} {incr k} {
        set before [expr {[lindex $errors $k] - [lindex $errors $k-1]}]
        set after [expr {[lindex $errors $k+1] - [lindex $errors $k]}]
        if {($before > 0 && $after <= 0) || ($before < 0 && $after >= 0)} {
            break
        }
    }
    expect {$k < $count - 1} "no peak in the hand response"
    set peak [lindex $errors $k]
    set side [expr {$peak >= 0 ? 1 : -1}]
    set far 0.0
    foreach value [lrange $errors $k+1 end] {
        set far [expr {max($far, -$side * $value)}]
    }
    return [list [expr {100 * $far / abs($peak)}] [expr {abs($peak)}]]
}

# the slow-tail case by hand: the loop's half on OUTP and a tail of itail
# rtail (1 - exp(-t / (rtail ctail))) drawn from OUTN, sampled every 0.1 ns
# from the middle of the edge to stop; returns {figure end_figure d1 end_pct}
# where end_figure takes the final value at the stop time
proc cmfb_tail_hand {parameters stop} {
    dict with parameters {}
    set bterm [expr {4 * $zeta ** 2 * (1 + $aloop) - 2}]
    set kpole [expr {($bterm + sqrt($bterm ** 2 - 4)) / 2}]
    lassign [cmfb_loop $istep $rout $cout [expr {$kpole * $rout * $cout}] $aloop] final sigma omega a b
    set tail [expr {$itail * $rtail}]
    set slow [expr {$rtail * $ctail}]
    set span [expr {$stop - 100.5e-9}]
    set errors {}
    for {set n 0} {$n * 0.1e-9 <= $span} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set ring [expr {exp(-$sigma * $t) * ($a * cos($omega * $t) + $b * sin($omega * $t))}]
        lappend errors [expr {($ring + $tail * exp(-$t / $slow)) / 2}]
    }
    lassign [cmfb_figure $errors] figure d1
    set end [lindex $errors end]
    lassign [cmfb_figure [lmap value $errors {expr {$value - $end}}]] end_figure
    return [list $figure $end_figure $d1 [expr {100 * abs($end) / $d1}]]
}

# a case deck with each key of edits replaced by its value, in its own
# scratch folder with the block beside it
proc cmfb_case {name folder {edits {}}} {
    return [case_deck cmfb_bench $folder cmfb_$name cmfb_measure.inc $edits]
}

proc cmfb_case_run {name folder {edits {}}} {
    set deck [cmfb_case $name $folder $edits]
    return [ngspice $deck [file dirname $deck]]
}

# a run that must fail with the message and print no figure
proc cmfb_case_fails {name folder edits message} {
    case_fails [cmfb_case $name $folder $edits] $message cm_overshoot
}

# the figures printed after each line "key = value", by value
proc cmfb_groups {log key} {
    set groups [dict create]
    set current ""
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $log] {
        if {$name eq $key} {
            set current $value
        } elseif {$current ne ""} {
            dict set groups $current $name $value
        }
    }
    return $groups
}

variable cmfb_case_logs [dict create]
proc cmfb_case_log {name} {
    variable cmfb_case_logs
    if {![dict exists $cmfb_case_logs $name]} {
        dict set cmfb_case_logs $name [cmfb_case_run $name $name]
    }
    return [dict get $cmfb_case_logs $name]
}

check "cmfb measure: loops at zeta 0.3, 0.5 and 0.7 give exp(-pi zeta / sqrt(1 - zeta^2)) within 0.05 points" {
    set groups [cmfb_groups [cmfb_case_log second_order] zeta_set]
    foreach zeta {0.3 0.5 0.7} {
        set figure [dict get $groups $zeta cm_overshoot]
        puts [format "      zeta %s: %.4f %%, formula %.4f %%" $zeta $figure [cmfb_formula $zeta]]
        near $figure [cmfb_formula $zeta] 0.05 "cm_overshoot at zeta $zeta"
        expect {[dict get $groups $zeta cm_end] < 0.01} "the loop at zeta $zeta ends [dict get $groups $zeta cm_end] % of d1 away"
    }
}

# the peak by hand: 0.43 uA into 1 pF and 100 kOhm, loop gain 100
check "cmfb measure: d1 of the loops against the hand peak within 0.1%" {
    set parameters [cmfb_parameters [file join $root tests cases cmfb_second_order.cir]]
    dict with parameters {}
    set groups [cmfb_groups [cmfb_case_log second_order] zeta_set]
    foreach zeta {0.3 0.5 0.7} {
        set bterm [expr {4 * $zeta ** 2 * (1 + $aloop) - 2}]
        set kpole [expr {($bterm + sqrt($bterm ** 2 - 4)) / 2}]
        set d1 [cmfb_first_peak $istep $rout $cout [expr {$kpole * $rout * $cout}] $aloop]
        near [expr {[dict get $groups $zeta cm_d1] / $d1 - 1}] 0 1e-3 "cm_d1 at zeta $zeta over the hand d1, less one"
    }
}

check "cmfb measure: an overdamped loop (zeta 1.5) does not cross its final value and gives 0" {
    set figures [dict get [cmfb_groups [cmfb_case_log second_order] zeta_set] 1.5]
    expect {[dict get $figures cm_overshoot] == 0} "cm_overshoot = [dict get $figures cm_overshoot]"
    expect {[dict get $figures cm_d2] == 0} "cm_d2 = [dict get $figures cm_d2]"
    expect {[dict get $figures cm_d1] > 0.01} "cm_d1 = [dict get $figures cm_d1]"
}

# a turn counts as the first peak once the response has moved 1% of its
# range from its value at the step
check "cmfb measure: a dip of 0.64% of the range before the peak is skipped, one of 1.69% is the first peak" {
    set log [cmfb_case_log early_dip]
    near [printed $log cm_overshoot] [cmfb_formula 0.5] 0.05 "cm_overshoot past a small dip"
    set log [cmfb_case_run early_dip early_dip_large {itail=0.4u itail=0.7u}]
    expect {[printed $log cm_d1] < 1e-3} "the larger dip was not taken as the first peak: cm_d1 = [printed $log cm_d1]"
    expect {[printed $log cm_overshoot] > 1000} "cm_overshoot = [printed $log cm_overshoot] from the larger dip"
}

proc cmfb_tail_stop {} {
    variable root
    set text [slurp [file join $root tests cases cmfb_slow_tail.cir]]
    if {![regexp -line {^let stop = (\S+)$} $text -> stop]} {
        error "cmfb_slow_tail.cir does not let stop"
    }
    return [list "let stop = $stop" [spice_value "stop=$stop" stop]]
}

# the tail stands 0.83% of d1 from the DC value at the stop time, so a final
# value read there moves the figure by about 1 point
check "cmfb measure: a slow tail, the figure from the DC value and not from the end of the transient" {
    variable root
    set parameters [cmfb_parameters [file join $root tests cases cmfb_slow_tail.cir]]
    lassign [cmfb_tail_stop] line stop
    lassign [cmfb_tail_hand $parameters $stop] figure end_figure d1 end_pct
    set log [cmfb_case_log slow_tail]
    set printed [printed $log cm_overshoot]
    puts [format "      %.4f %%, hand %.4f %% from the DC value, %.4f %% from the end (%.3f %% of d1)" \
        $printed $figure $end_figure $end_pct]
    expect {abs($end_figure - $figure) > 0.6} "the hand figures from the DC value and the end lie only [expr {abs($end_figure - $figure)}] apart"
    near $printed $figure 0.1 cm_overshoot
    near [printed $log cm_end] $end_pct 0.02 cm_end
    near [expr {[printed $log cm_d1] / $d1 - 1}] 0 1e-3 "cm_d1 over the hand d1, less one"
}

proc cmfb_tail_at {parameters percent} {
    lassign [cmfb_tail_stop] line stop
    dict with parameters {}
    lassign [cmfb_tail_hand $parameters $stop] figure end_figure d1
    set amount [expr {$itail * $rtail / 2}]
    return [expr {100.5e-9 + $rtail * $ctail * log($amount / ($percent / 100 * $d1))}]
}

check "cmfb measure: an end 0.9% of d1 from the DC value passes, 1.1% fails" {
    variable root
    set parameters [cmfb_parameters [file join $root tests cases cmfb_slow_tail.cir]]
    lassign [cmfb_tail_stop] line
    set inside [cmfb_tail_at $parameters 0.9]
    set log [cmfb_case_run slow_tail tail_inside [list $line [format "let stop = %.6g" $inside]]]
    near [printed $log cm_end] 0.9 0.02 "cm_end at [format %.4g $inside] s"
    set past [cmfb_tail_at $parameters 1.1]
    cmfb_case_fails slow_tail tail_past [list $line [format "let stop = %.6g" $past]] \
        "the common mode at the stop time lies"
}

check "cmfb measure: a deck without cm, cm_dc or cm_stopped, a garbled cm, a transient that ends before the step and a flat response fail" {
    foreach {folder edits message} {
        no_cm {"let cm = (v(outp) + v(outn)) / 2" ""} "no cm, cm_dc, cm_t0 or cm_stopped"
        no_dc {"let cm_dc = {$op_plot}.cm_here" ""} "no cm, cm_dc, cm_t0 or cm_stopped"
        no_stopped {"let cm_stopped = 0" ""} "no cm, cm_dc, cm_t0 or cm_stopped"
        garbled {"let cm = (v(outp) + v(outn)) / 2" "let cm = (v(outp) + v(outn) / 2"} "no cm, cm_dc, cm_t0 or cm_stopped"
        before_step {"let stop = 7.3u" "let stop = 90n"} "fewer than 3 points after the step"
        flat {"istep=0.43u" "istep=0" "itail=2.3u" "itail=0"} "no response to the step"
    } {
        cmfb_case_fails slow_tail $folder $edits $message
    }
}

# bench/cmfb.sp and tune.sp on the stand-in, in a scratch folder with the
# control-line files beside them. options: parameters (changed .params of
# the stand-in), edits (old and new text of the deck), garble (old and new
# text of the stand-in), cell 0 (no stand-in). Returns the log.
proc cmfb_bench_run {bench folder {options {}}} {
    variable root
    set dir [scratch cmfb_bench/$folder]
    set standin [standin_copy $dir cmfb_standin [option $options parameters {}] [option $options garble {}]]
    set text [edited [slurp [file join $root bench $bench.sp]] [option $options edits {}] bench/$bench.sp]
    return [standin_bench $dir $bench $text $standin [option $options cell 1]]
}

variable cmfb_bench_logs [dict create]
proc cmfb_bench_log {bench folder {options {}}} {
    variable cmfb_bench_logs
    if {![dict exists $cmfb_bench_logs $folder]} {
        dict set cmfb_bench_logs $folder [cmfb_bench_run $bench $folder $options]
    }
    return [dict get $cmfb_bench_logs $folder]
}

# the stand-in's overshoot (%) and first peak (mV) by hand at code r g with
# the load (F) on each output, for the step into (in) or out of (out) both
# outputs
proc cmfb_standin_hand {parameters r g load way} {
    dict with parameters {}
    set slope [expr {$cmfb_gsink * $g / 2.0 ** $r * ($way eq "in" ? 1 + $cmfb_asym : 1 - $cmfb_asym)}]
    set gain [expr {$cmfb_gsense * $cmfb_rgate * $slope * $cmfb_rout}]
    set loop [list [expr {$cmfb_rout / 2}] [expr {2 * ($cmfb_cout + $load)}] [expr {$cmfb_rgate * $cmfb_cgate}] $gain]
    set step [expr {2 * $g * 0.75e-6 / 2.0 ** $r / 10}]
    set zeta [cmfb_zeta {*}$loop]
    set peak [expr {$zeta < 1 ? 1e3 * [cmfb_first_peak $step {*}$loop] : ""}]
    return [list [cmfb_formula $zeta] $peak]
}

proc cmfb_standin_parameters {{changes {}}} {
    variable root
    return [cmfb_parameters [file join $root tests cases cmfb_standin.spice] $changes]
}

variable cmfb_names {0p7 1p5 2p5 5 10}
variable cmfb_runs {{in noload 0} {out noload 0} {in load 1e-12} {out load 1e-12}}

# each printed figure against the hand value within tolerance (points) and
# each peak within spread (a fraction), and each worst against the largest
# of the printed figures that it covers; returns for each worst the place of
# the figure that sets it
proc cmfb_bench_agrees {log parameters names {tolerance 0.1} {spread 0.005}} {
    variable cmfb_runs
    set places [dict create]
    set summary [dict create noload {} load {} code {}]
    foreach name $names {
        lassign [printed_code $log $name] c r g
        near [printed $log step_ua_$name] [expr {$g * 0.75 / 2.0 ** $r / 10}] 1e-6 step_ua_$name
        set code {}
        foreach load {noload load} {
            set ways {}
            foreach run $cmfb_runs {
                lassign $run way kind cap
                if {$kind ne $load} {
                    continue
                }
                set figure [printed $log overshoot_${way}_${load}_$name]
                lassign [cmfb_standin_hand $parameters $r $g $cap $way] hand peak
                near $figure $hand $tolerance "overshoot_${way}_${load}_$name (C $c R $r G $g)"
                if {$peak ne ""} {
                    near [expr {[printed $log peak_mv_${way}_${load}_$name] / $peak - 1}] 0 $spread \
                        "peak_mv_${way}_${load}_$name over the hand d1 of the step into both outputs, less one"
                }
                lappend ways $figure
            }
            set worst [printed $log overshoot_${load}_$name]
            near $worst [tcl::mathfunc::max {*}$ways] 1e-9 overshoot_${load}_$name
            dict lappend places direction [lsearch -exact -real $ways [tcl::mathfunc::max {*}$ways]]
            lappend code $worst
            dict lappend summary $load $worst
        }
        near [printed $log overshoot_$name] [tcl::mathfunc::max {*}$code] 1e-9 overshoot_$name
        dict lappend places load [lsearch -exact -real $code [tcl::mathfunc::max {*}$code]]
        dict lappend summary code [printed $log overshoot_$name]
        puts [format "      %s: C %d R %d G %d, no load %.3f %%, load %.3f %%" $name $c $r $g {*}$code]
    }
    foreach {figure key} {overshoot_noload_pct noload overshoot_load_pct load overshoot_pct code} {
        set values [dict get $summary $key]
        near [printed $log $figure] [tcl::mathfunc::max {*}$values] 1e-9 $figure
        set index [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
        dict lappend places code [expr {$index == 0 ? "first" : $index == [llength $values] - 1 ? "last" : "inner"}]
    }
    return $places
}

# a deck's targets, start codes and names replaced, each case {name tgt C R G}
proc cmfb_code_edits {cases} {
    variable root
    variable cmfb_names
    set text [slurp [file join $root bench cmfb.sp]]
    set edits [list "foreach name [join $cmfb_names]" "foreach name [join [lmap item $cases {lindex $item 0}]]"]
    foreach vector {targets table_c table_r table_g} index {1 2 3 4} {
        lappend edits "compose $vector values [deck_vector $text $vector]" \
            "compose $vector values [join [lmap item $cases {format %.9g [lindex $item $index]}]]"
    }
    return $edits
}

proc cmfb_table_cases {} {
    variable root
    variable cmfb_names
    set cases {}
    foreach row [code_table [slurp [file join $root sizing code_table.csv]]] name $cmfb_names {
        lassign $row cutoff c r g
        lappend cases [list $name [expr {1e6 * $cutoff}] $c $r $g]
    }
    return $cases
}

check "cmfb bench: the deck holds the targets and codes of sizing/code_table.csv and of tune.sp" {
    variable root
    variable cmfb_names
    set rows [code_table [slurp [file join $root sizing code_table.csv]]]
    set text [slurp [file join $root bench cmfb.sp]]
    set tune [slurp [file join $root bench tune.sp]]
    same_numbers [deck_vector $text targets] [lmap row $rows {expr {1e6 * [lindex $row 0]}}] "cmfb targets"
    foreach vector {table_c table_r table_g} index {1 2 3} {
        same_numbers [deck_vector $text $vector] [lmap row $rows {lindex $row $index}] "cmfb $vector"
        expect {[deck_vector $text $vector] eq [deck_vector $tune $vector]} "cmfb.sp and tune.sp differ in $vector"
    }
    expect {[regexp -line {^\s*foreach\s+name\s+(.*?)\s*$} $text -> names]} "cmfb.sp has no foreach over the names"
    expect {$names eq [join $cmfb_names]} "cmfb.sp names the cutoffs '$names'"
}

check "cmfb bench: transients at reltol 1e-5 after a search at the default tolerances, to one fixed stop time" {
    variable root
    set text [slurp [file join $root bench cmfb.sp]]
    set search [string first ".include biquad_search.inc" $text]
    set loose [string first "option reltol=1e-3" $text]
    set tight [string first "option reltol=1e-5" $text]
    set tran [string first "tran " $text]
    expect {$loose >= 0 && $loose < $search && $search < $tight && $tight < $tran} "the tolerances are not set around the search and the transients"
    expect {[regexp -all -line {^\s*tran\s+\S+\s+[0-9.]+[a-z]*\s*$} $text] == 1} "the deck does not run one transient to a fixed stop time"
}

check "cmfb bench: on the stand-in, the codes of tune.sp and each figure against the loop's zeta by hand" {
    variable cmfb_names
    set parameters [cmfb_standin_parameters]
    set log [cmfb_bench_log cmfb standin]
    set tune [cmfb_bench_log tune tune]
    foreach name $cmfb_names {
        set code [printed_code $log $name]
        expect {$code eq [printed_code $tune $name]} "$name: cmfb ran $code, tune selected [printed_code $tune $name]"
    }
    cmfb_bench_agrees $log $parameters $cmfb_names
    expect {[printed $log halfstep_pts] < 0.05} "halfstep_pts = [printed $log halfstep_pts] on a linear loop"
}

# asym 0.3 makes the sink 1.3 times as steep above its rest as below it, so
# a step into the outputs rings more; -0.3 the other way
check "cmfb bench: the worse of the two directions, in both orders" {
    variable cmfb_names
    set places {}
    foreach asym {0.3 -0.3} {
        set changes [list cmfb_asym $asym]
        set log [cmfb_bench_log cmfb asym$asym [list parameters $changes]]
        set found [cmfb_bench_agrees $log [cmfb_standin_parameters $changes] $cmfb_names]
        lappend places {*}[dict get $found direction]
    }
    expect {0 in $places && 1 in $places} "the worse direction stood at the places '$places'"
}

# cgate 2 pF puts the gate line's pole below the output's, so the load
# lowers the damping; 10 fF puts it above, and the load raises it. The
# loop then rings in 33 ns, where the bench's time steps read up to 0.25
# points high (0.2 ns steps agree within 0.01), and the 1 ns edge lowers
# the first peak by up to 1% against the hand value of an ideal step.
check "cmfb bench: the worse of no load and 1 pF, in both orders" {
    variable cmfb_names
    set places {}
    foreach {folder changes tolerance spread} {load_worse {} 0.1 0.005 noload_worse {cmfb_cgate 1e-14} 0.3 0.015} {
        set log [cmfb_bench_log cmfb $folder [list parameters $changes]]
        set found [cmfb_bench_agrees $log [cmfb_standin_parameters $changes] $cmfb_names $tolerance $spread]
        lappend places {*}[dict get $found load]
    }
    expect {0 in $places && 1 in $places} "the worse load stood at the places '$places'"
}

# the largest current gives the least damping; with the targets reversed it
# comes first
check "cmfb bench: the worst over the codes, first and last" {
    set places {}
    set cases [cmfb_table_cases]
    foreach folder {codes_forward codes_reverse} {
        set names [lmap item $cases {lindex $item 0}]
        set options [list edits [cmfb_code_edits $cases]]
        if {$folder eq "codes_forward"} {
            set log [cmfb_bench_log cmfb standin]
        } else {
            set log [cmfb_bench_log cmfb $folder $options]
        }
        lappend places {*}[dict get [cmfb_bench_agrees $log [cmfb_standin_parameters] $names] code]
        set cases [lreverse $cases]
    }
    expect {"first" in $places && "last" in $places} "the worst code stood at the places '$places'"
}

# vsat 0.05 V softens the sink against the gate's offset of 37.5 mV, so
# the half step rings differently
# the half step runs at the 10 MHz code alone; the other codes print a
# shift of 0 and no half-step figure
check "cmfb bench: halfstep is the largest change of a figure at half the step, over the runs of the 10 MHz code" {
    variable cmfb_names
    variable cmfb_runs
    set log [cmfb_bench_log cmfb soft [list parameters {cmfb_vsat 0.05}]]
    set shifts {}
    foreach name $cmfb_names {
        if {$name ne "10"} {
            expect {![regexp -line "^\\s*overshoot_half_\\w+_$name\\s*=" $log]} "a half step ran at the $name code"
            near [printed $log halfstep_$name] 0 1e-12 halfstep_$name
            lappend shifts 0
            continue
        }
        set changes {}
        foreach run $cmfb_runs {
            lassign $run way load
            lappend changes [expr {abs([printed $log overshoot_half_${way}_${load}_$name] - [printed $log overshoot_${way}_${load}_$name])}]
        }
        near [printed $log halfstep_$name] [tcl::mathfunc::max {*}$changes] 1e-3 halfstep_$name
        lappend shifts [printed $log halfstep_$name]
    }
    puts "      halfstep [join $shifts {, }]"
    near [printed $log halfstep_pts] [tcl::mathfunc::max {*}$shifts] 1e-9 halfstep_pts
    expect {[printed $log halfstep_pts] > 1} "the softened sink moved the figure by [printed $log halfstep_pts] only"
}

variable cmfb_figures {(code|step_ua|overshoot|overshoot_half|peak_mv|halfstep)_\w+}

check "cmfb bench: without the cell, or with a garbled stand-in, the bench fails and prints no figure" {
    variable root
    variable cmfb_figures
    foreach {folder options} [list \
        no_cell {cell 0} \
        paren [list garble [list "* pow(2, -V(code_r,VSS))\n" "* pow(2, -V(code_r,VSS)\n"]] \
        port [list garble [list "C0 C1 VDD VSS\n" "C0 C1 VDD\n"]]] {
        expect {[catch {cmfb_bench_run cmfb $folder $options}]} "bench/cmfb.sp in $folder passed"
        set log [slurp [file join $root build tests cmfb_bench $folder cmfb.out]]
        expect {![regexp -line "^\\s*(?:$cmfb_figures)\\s*=" $log]} "bench/cmfb.sp in $folder failed but printed a figure"
    }
}

# the stand-in's runs take at most 709 steps and ring past 53%: a limit of
# 700 stops the largest after its first swing, and one of 80 stops a run
# before that swing; a sense of 300 uS makes the loop ring past 2000 steps
check "cmfb bench: a run stopped at its step limit is read on its record, and fails if it never crossed its final value" {
    variable root
    set full [printed [cmfb_bench_log cmfb standin] overshoot_pct]
    set log [cmfb_bench_run cmfb limit_700 {edits {{let step_limit = 2000} {let step_limit = 700}}}]
    expect {[string first "the run stopped at its step count" $log] >= 0} "the run at a limit of 700 printed no note"
    near [printed $log overshoot_pct] $full 0.1 "overshoot_pct at a limit of 700"
    set log [cmfb_bench_run cmfb ringing {parameters {cmfb_gsense 300u}}]
    expect {[string first "the run stopped at its step count" $log] >= 0} "the ringing loop printed no note"
    expect {[printed $log overshoot_pct] > 80} "the ringing loop read [printed $log overshoot_pct] %"
    expect {[catch {cmfb_bench_run cmfb limit_80 {edits {{let step_limit = 2000} {let step_limit = 80}}}}]} "bench/cmfb.sp at a limit of 80 passed"
    set log [slurp [file join $root build tests cmfb_bench limit_80 cmfb.out]]
    expect {[string first "stopped at its step count before it crossed" $log] >= 0} "the run at a limit of 80 failed otherwise: [string range $log end-300 end]"
    expect {![regexp -line {^\s*overshoot_(no)?(load_)?pct\s*=} $log]} "the run at a limit of 80 printed a worst overshoot"
}

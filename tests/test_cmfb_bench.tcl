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

# the stand-in's VOCM: a node VA that lies a + b x G x 2^-R mV below the
# level ocm that its loop holds, so that the outputs sit that far above VA
proc cmfb_va_edit {offset} {
    lassign $offset a b
    return [list "Vocm ocm VSS 0.27\n" \
        "Vocm ocm VSS 0.27\nBva VA VSS V = 0.27 - 1e-3 * ($a + $b * V(current,VSS))\n"]
}

# bench/cmfb.sp, tune.sp and cmfloor.sp on the stand-in, in a scratch
# folder with the control-line files beside them. options: parameters
# (changed .params of the stand-in), offset ({a b} of VA, -3 0.1 unless
# given), edits (old and new text of the deck), inline (a dict of include
# files of the deck, each pasted in with its old and new text), garble (old
# and new text of the stand-in), cell 0 (no stand-in). Returns the log.
proc cmfb_bench_run {bench folder {options {}}} {
    variable root
    set dir [scratch cmfb_bench/$folder]
    set garble [concat [cmfb_va_edit [option $options offset {-3 0.1}]] [option $options garble {}]]
    set standin [standin_copy $dir cmfb_standin [option $options parameters {}] $garble]
    set text [edited [slurp [file join $root bench $bench.sp]] [option $options edits {}] bench/$bench.sp]
    dict for {name edits} [option $options inline {}] {
        set block [edited [slurp [file join $root bench $name]] $edits bench/$name]
        set text [edited $text [list ".include $name" [string trimright $block]] bench/$bench.sp]
    }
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
    set steps [string first ".include cmfb_code.inc" $text]
    expect {$loose >= 0 && $loose < $search && $search < $steps} "the loose tolerances are not set before the search, or the transients do not follow it"
    expect {[regexp -all -line {^\s*(tran|option)\s} $text] == 1} "cmfb.sp runs its own transient or sets other tolerances"
    set block [slurp [file join $root bench cmfb_code.inc]]
    set tight [string first "option reltol=1e-5" $block]
    set tran [string first "tran " $block]
    expect {$tight >= 0 && $tight < $tran} "cmfb_code.inc does not set the tight tolerances before the transients"
    expect {[regexp -all -line {^\s*tran\s+\S+\s+[0-9.]+[a-z]*\s*$} $block] == 1} "cmfb_code.inc does not run one transient to a fixed stop time"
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

variable cmfb_figures {(code|step_ua|overshoot|overshoot_half|peak_mv|halfstep|offset_mv)_\w+|offset_most_mv}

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
    set log [cmfb_bench_run cmfb limit_700 {inline {cmfb_code.inc {{let code_limit = 2000} {let code_limit = 700}}}}]
    expect {[string first "the run stopped at its step count" $log] >= 0} "the run at a limit of 700 printed no note"
    near [printed $log overshoot_pct] $full 0.1 "overshoot_pct at a limit of 700"
    set log [cmfb_bench_run cmfb ringing {parameters {cmfb_gsense 300u}}]
    expect {[string first "the run stopped at its step count" $log] >= 0} "the ringing loop printed no note"
    expect {[printed $log overshoot_pct] > 80} "the ringing loop read [printed $log overshoot_pct] %"
    expect {[catch {cmfb_bench_run cmfb limit_80 {inline {cmfb_code.inc {{let code_limit = 2000} {let code_limit = 80}}}}}]} "bench/cmfb.sp at a limit of 80 passed"
    set log [slurp [file join $root build tests cmfb_bench limit_80 cmfb.out]]
    expect {[string first "stopped at its step count before it crossed" $log] >= 0} "the run at a limit of 80 failed otherwise: [string range $log end-300 end]"
    expect {![regexp -line {^\s*overshoot_(no)?(load_)?pct\s*=} $log]} "the run at a limit of 80 printed a worst overshoot"
}

# the stand-in holds its outputs at ocm, and VA lies a + b x G x 2^-R mV
# below it: a of -3 puts the offset of largest magnitude at the first code
# (-2.5 mV, where the greatest is +1.8 mV at the last) and a of -1 at the
# last (+3.8 mV, where the least is -0.5 mV at the first)
check "cmfb bench: offset_mv of each code is the output common mode less VA, and offset_most_mv the signed one of largest magnitude, first and last" {
    variable cmfb_names
    set places {}
    set signs {}
    set cases [cmfb_table_cases]
    foreach {folder offset} {standin {-3 0.1} codes_reverse {-3 0.1} offset_positive {-1 0.1}} {
        lassign $offset a b
        set names [lmap item $cases {lindex $item 0}]
        if {$folder eq "codes_reverse"} {
            set names [lreverse $names]
            set log [cmfb_bench_log cmfb $folder [list edits [cmfb_code_edits [lreverse $cases]]]]
        } else {
            set log [cmfb_bench_log cmfb $folder [list offset $offset]]
        }
        set values {}
        foreach name $names {
            lassign [printed_code $log $name] c r g
            set hand [expr {$a + $b * $g * 2.0 ** (-$r)}]
            near [printed $log offset_mv_$name] $hand 1e-3 "offset_mv_$name in $folder"
            lappend values $hand
        }
        set magnitudes [lmap value $values {expr {abs($value)}}]
        set index [lsearch -exact -real $magnitudes [tcl::mathfunc::max {*}$magnitudes]]
        puts [format "      %s: %s mV, offset_most_mv %s" $folder [join [lmap value $values {format %.3f $value}] {, }] [printed $log offset_most_mv]]
        near [printed $log offset_most_mv] [lindex $values $index] 1e-3 "offset_most_mv in $folder"
        lappend places [expr {$index == 0 ? "first" : $index == [llength $values] - 1 ? "last" : "inner"}]
        lappend signs [expr {[lindex $values $index] < 0 ? "negative" : "positive"}]
    }
    expect {"first" in $places && "last" in $places} "the largest offset stood at the places '$places'"
    expect {"negative" in $signs && "positive" in $signs} "the largest offsets were '$signs'"
}

namespace eval :: [list source [file join $root bench cm_floor_report.tcl]]

proc cmfb_floor_table {} {
    variable root
    return [::kaktil::cm_floor_report::table [slurp [file join $root bench cm_floor.inc]]]
}

check "cm floor: the floor table holds a G of 1 to 127 and the code table's C for each R code, C 0 at R code 1" {
    variable root
    set table [cmfb_floor_table]
    set rows [code_table [slurp [file join $root sizing code_table.csv]]]
    foreach r {0 1 2 3} c [dict get $table floor_c] g [dict get $table floor_g] {
        set used [lsort -unique [lmap row $rows {if {[lindex $row 2] == $r} {lindex $row 1} else continue}]]
        if {![llength $used]} {
            set used 0
        }
        expect {$c in $used} "the floor table gives C $c at R code $r, the code table $used"
        puts "      R code $r: G $g, C $c"
    }
}

# the least G over floor_g(R) of tune's codes, with the table's targets
# forward and reversed
check "tune bench: floor_ratio_least is the least G / floor_g(R) over the printed codes, first and last" {
    set table [cmfb_floor_table]
    set places {}
    set cases [cmfb_table_cases]
    foreach folder {tune tune_reverse} {
        set names [lmap item $cases {lindex $item 0}]
        set log [cmfb_bench_log tune $folder [list edits [cmfb_code_edits $cases]]]
        set ratios {}
        foreach name $names {
            lassign [printed_code $log $name] c r g
            lappend ratios [expr {double($g) / [lindex [dict get $table floor_g] $r]}]
        }
        set index [lsearch -exact -real $ratios [tcl::mathfunc::min {*}$ratios]]
        puts [format "      %s: %s, floor_ratio_least %s" $folder [join [lmap ratio $ratios {format %.3f $ratio}] {, }] [printed $log floor_ratio_least]]
        near [printed $log floor_ratio_least] [lindex $ratios $index] [expr {1e-5 * [lindex $ratios $index]}] "floor_ratio_least in $folder"
        expect {[printed $log units_least] > 0} "tune in $folder printed no units_least"
        lappend places [expr {$index == 0 ? "first" : $index == [llength $ratios] - 1 ? "last" : "inner"}]
        set cases [lreverse $cases]
    }
    expect {"first" in $places && "last" in $places} "floor_ratio_least stood at the places '$places'"
}

check "cm floor: every committed table code lies at or above the floor of its R, and a code below it is found in the first row and in the last" {
    variable root
    set table [cmfb_floor_table]
    set text [slurp [file join $root sizing code_table.csv]]
    lassign [::kaktil::cm_floor_report::table_ratio $text $table] ratio cutoff
    puts [format "      least G / floor over the code table %.3f (%s MHz)" $ratio $cutoff]
    expect {$ratio >= 1} "the table code of $cutoff MHz lies below the floor of its R ($ratio)"
    set rows [lmap line [split [string trim $text] \n] {expr {[string match #* $line] ? [continue] : $line}}]
    foreach {which index} {first 1 last end} {
        set row [split [lindex $rows $index] ,]
        set r [lindex $row 2]
        set floor [lindex [dict get $table floor_g] $r]
        set low [join [lreplace $row 3 3 [expr {$floor - 1}]] ,]
        set changed [string map [list [lindex $rows $index] $low] $text]
        lassign [::kaktil::cm_floor_report::table_ratio $changed $table] low_ratio low_cutoff
        near $low_ratio [expr {($floor - 1.0) / $floor}] 1e-9 "the $which row at G = floor - 1"
        expect {$low_cutoff eq [lindex $row 0]} "the $which row's cutoff [lindex $row 0] gave $low_cutoff"
    }
    foreach {folder changed message} [list \
        garbled [string map {0.7,3,3,38 0.7,3,x,38} $text] "no R code of 0 to 3" \
        no_column [string map {cutoff_MHz,C,R,G cutoff_MHz,C,Q,G} $text] "no column R" \
        empty "# nothing\n" "holds no row" \
    ] {
        expect {[catch {::kaktil::cm_floor_report::table_ratio $changed $table} problem]} "$folder passed"
        expect {[string first $message $problem] >= 0} "$folder failed with '$problem'"
    }
}

# the stand-in's sink at 20 uS a unit makes its loop ring at the floor
# codes, and its unit of 12.566 uS puts their cutoffs above the 100 kHz
# that the sweep of biquad_ac.inc needs; each R code runs as a deck of its
# own
proc cmfb_floor_run {folder r {options {}}} {
    set edits [list ".csparam code_r=\{code_r\}" ".param code_r=$r\n.csparam code_r=\{code_r\}"]
    dict set options edits [concat $edits [option $options edits {}]]
    if {![dict exists $options parameters]} {
        dict set options parameters {cmfb_gsink 20e-6 cmfb_gunit 12.566e-6}
    }
    return [cmfb_bench_run cmfloor $folder $options]
}

# each figure of one code (floor or below) of cmfloor.sp against the hand
# values; returns the worst by hand
proc cmfb_floor_agrees {log parameters tag c r g} {
    variable cmfb_runs
    expect {[printed_code $log $tag] eq [list $c $r $g]} "cmfloor ran code_$tag [printed_code $log $tag], not $c $r $g"
    near [printed $log g_$tag] $g 1e-9 g_$tag
    set figures {}
    foreach run $cmfb_runs {
        lassign $run way load cap
        lassign [cmfb_standin_hand $parameters $r $g $cap $way] hand peak
        near [printed $log overshoot_${way}_${load}_$tag] $hand 0.1 "overshoot_${way}_${load}_$tag (R $r G $g)"
        lappend figures $hand
    }
    near [printed $log overshoot_${tag}_pct] [tcl::mathfunc::max {*}$figures] 0.1 overshoot_${tag}_pct
    return [tcl::mathfunc::max {*}$figures]
}

check "cmfloor bench: on the stand-in, at each R code the floor of bench/cm_floor.inc and the G below it, each figure against the loop's zeta by hand" {
    set table [cmfb_floor_table]
    set parameters [cmfb_standin_parameters {cmfb_gsink 20e-6 cmfb_gunit 12.566e-6}]
    foreach r {0 1 2 3} {
        set g [lindex [dict get $table floor_g] $r]
        set c [lindex [dict get $table floor_c] $r]
        set log [cmfb_floor_run floor_r$r $r]
        set floor [cmfb_floor_agrees $log $parameters floor $c $r $g]
        if {$g > 1} {
            set below [cmfb_floor_agrees $log $parameters below $c $r [expr {$g - 1}]]
            puts [format "      R code %d: G %d %.3f %%, G %d %.3f %%" $r $g $floor [expr {$g - 1}] $below]
        } else {
            expect {![regexp -line {^\s*\w*below\w*\s*=} $log]} "cmfloor at a floor of G = 1 printed a figure of the code below"
            puts [format "      R code %d: G %d %.3f %%, no code below" $r $g $floor]
        }
    }
}

# the loads are named by their capacitance and not by their place
check "cmfloor bench: with 1 pF alone, the floor figure is that of the load, and no run without load is printed" {
    set parameters [cmfb_standin_parameters {cmfb_gsink 20e-6 cmfb_gunit 12.566e-6}]
    set table [cmfb_floor_table]
    set g [lindex [dict get $table floor_g] 2]
    set log [cmfb_floor_run floor_load_only 2 {edits {{compose cmfb_caps values 0 1e-12} {compose cmfb_caps values 1e-12}}}]
    set figures {}
    foreach way {in out} {
        lassign [cmfb_standin_hand $parameters 2 $g 1e-12 $way] hand
        near [printed $log overshoot_${way}_load_floor] $hand 0.1 overshoot_${way}_load_floor
        lappend figures [printed $log overshoot_${way}_load_floor]
    }
    near [printed $log overshoot_load_floor] [tcl::mathfunc::max {*}$figures] 1e-9 overshoot_load_floor
    near [printed $log overshoot_floor_pct] [tcl::mathfunc::max {*}$figures] 1e-9 overshoot_floor_pct
    expect {![regexp -line {^\s*\w*noload\w*\s*=} $log]} "cmfloor with 1 pF alone printed a run without load"
}

check "cmfloor bench: a floor of G = 1 runs no code below and prints no figure for it" {
    set parameters [cmfb_standin_parameters {cmfb_gsink 20e-6 cmfb_gunit 12.566e-6}]
    set table [cmfb_floor_table]
    set line "compose floor_g values [join [dict get $table floor_g]]"
    set ones "compose floor_g values 1 1 1 1"
    set log [cmfb_floor_run floor_one 2 [list inline [list cm_floor.inc [list $line $ones]]]]
    set c [lindex [dict get $table floor_c] 2]
    cmfb_floor_agrees $log $parameters floor $c 2 1
    expect {![regexp -line {^\s*\w*below\w*\s*=} $log]} "cmfloor at a floor of G = 1 printed a figure of the code below"
    expect {[string first "cmfb run: cutoff below" $log] < 0} "cmfloor at a floor of G = 1 ran the code below"
}

check "cmfloor bench: an R code outside 0 to 3 or between codes, or no cell, fails and prints no figure" {
    variable root
    foreach {folder r options} {r_four 4 {} r_half 1.5 {} r_negative -1 {} no_cell 2 {cell 0}} {
        expect {[catch {cmfb_floor_run floor_$folder $r $options}]} "cmfloor at code_r $r in $folder passed"
        set log [slurp [file join $root build tests cmfb_bench floor_$folder cmfloor.out]]
        if {$folder ne "no_cell"} {
            expect {[string first "is not an R code of 0 to 3" $log] >= 0} "cmfloor at code_r $r failed otherwise: [string range $log end-300 end]"
        }
        expect {![regexp -line {^\s*(code_\w+|g_\w+|overshoot_\w+|peak_mv_\w+)\s*=} $log]} "cmfloor at code_r $r in $folder printed a figure"
    }
}

check "cmfloor bench: without step_a, cmfb_caps, cmfb_half or the name, cmfb_code.inc fails and prints no figure" {
    variable root
    foreach {folder old message} {
        no_step {let step_a = code_g * 0.75e-6 * 2 ^ (-code_r) / 10
echo "code_floor} "no cmfb_caps, step_a or cmfb_half"
        no_caps {compose cmfb_caps values 0 1e-12} "no cmfb_caps, step_a or cmfb_half"
        no_half {let cmfb_half = 0} "no cmfb_caps, step_a or cmfb_half"
        no_name {set name = floor} "no shell variable name"
    } {
        set new [expr {$folder eq "no_step" ? "echo \"code_floor" : ""}]
        expect {[catch {cmfb_floor_run floor_$folder 2 [list edits [list $old $new]]}]} "cmfloor in $folder passed"
        set log [slurp [file join $root build tests cmfb_bench floor_$folder cmfloor.out]]
        expect {[string first $message $log] >= 0} "cmfloor in $folder failed otherwise: [string range $log end-300 end]"
        expect {![regexp -line {^\s*(overshoot_\w+|peak_mv_\w+)\s*=} $log]} "cmfloor in $folder printed a figure"
    }
}

# the reader of bench/cm_floor_report.tcl on tests/cases/cmfloor_printed.txt,
# a printed output of signoff sim for the floor table of
# tests/cases/cmfloor_table.inc (floors G 1, 5, 7 and 12), with edits;
# returns the problems, or raises the error
proc cmfb_report {folder {edits {}}} {
    variable root
    set dir [scratch cmfb_report/$folder]
    set text [edited [slurp [file join $root tests cases cmfloor_printed.txt]] $edits cmfloor_printed.txt]
    set printed [write_text [file join $dir printed.txt] $text]
    return [::kaktil::cm_floor_report::write build/h1.toml $printed [file join $dir report.rst] \
        [file join $root tests cases cmfloor_table.inc]]
}

proc cmfb_report_fails {folder edits message} {
    expect {[catch {cmfb_report $folder $edits} problem]} "the report of $folder passed"
    expect {[string first $message $problem] >= 0} "the report of $folder failed with '$problem', not '$message'"
    expect {![file exists [file join $::kaktil::test::root build tests cmfb_report $folder report.rst]]} "the report of $folder was written"
}

# the case's floors reach 19.99 (R code 1 at fast) and 19.995 (R code 2 at
# tt, the first corner); its codes below reach the limit only at fast (R
# code 1, 20) and only at tt (R code 2, 20.001); the crossings ss_cold and
# ff_hot (the last) stay under both
check "cm floor report: the case passes, and each figure stands with the run that sets it, first and last" {
    variable root
    set problems [cmfb_report passing]
    expect {![llength $problems]} "the case failed: $problems"
    set text [slurp [file join $root build tests cmfb_report passing report.rst]]
    foreach piece {
        "Generated by bench/cm_floor_report.tcl (make cmfloor)" "The report passes."
        "- 12 (in, noload)" "- 19.99 (out, load)" "- 19.995 (out, load)" "- 20.001 (in, noload)"
        "``signoff sim build/h1.toml cmfloor --corner tt --at temp=27 --at vdd=1.2 --at code_r=0,1,2,3``"
        "``signoff sim build/h1.toml cmfloor --corner fast --at temp=85 --at vdd=1.08 --at code_r=0,1,2,3``"
    } {
        expect {[string first $piece $text] >= 0} "the report lacks '$piece'"
    }
    expect {[regexp {\* - 0\s+- none} $text]} "the report does not say that R code 0 has no code below"
}

check "cm floor report: a floor of 20% fails at fast, at the first corner and at the last" {
    foreach {folder old new where} {
        floor_crossing {overshoot_out_load_floor=12.0111, peak_mv_out_load_floor=5.25, overshoot_load_floor=12.0111, overshoot_floor_pct=12.0111}
            {overshoot_out_load_floor=20, peak_mv_out_load_floor=5.25, overshoot_load_floor=20, overshoot_floor_pct=20} "R code 1, G 5 overshoots 20 % at ff_hot (out, load)"
        floor_last {overshoot_out_load_floor=19.99, peak_mv_out_load_floor=5.25, overshoot_load_floor=19.99, overshoot_floor_pct=19.99}
            {overshoot_out_load_floor=20, peak_mv_out_load_floor=5.25, overshoot_load_floor=20, overshoot_floor_pct=20} "R code 1, G 5 overshoots 20 % at fast (out, load)"
        floor_first {overshoot_out_load_floor=19.995, peak_mv_out_load_floor=5.75, overshoot_load_floor=19.995, overshoot_floor_pct=19.995}
            {overshoot_out_load_floor=20, peak_mv_out_load_floor=5.75, overshoot_load_floor=20, overshoot_floor_pct=20} "R code 2, G 7 overshoots 20 % at tt (out, load)"
    } {
        set problems [cmfb_report $folder [list $old $new]]
        expect {[llength $problems] == 1 && [string first $where [lindex $problems 0]] >= 0} "$folder: '$problems'"
        set text [slurp [file join $::kaktil::test::root build tests cmfb_report $folder report.rst]]
        expect {[string first "The report fails: $where" $text] >= 0} "$folder: the report does not record the failure"
    }
}

check "cm floor report: a code below that stays under 20% at every corner fails, where it reached 20% at the last corner or at the first" {
    foreach {folder edits where} {
        below_last {
            {overshoot_out_load_below=20, peak_mv_out_load_below=5.25, overshoot_load_below=20, overshoot_below_pct=20}
            {overshoot_out_load_below=19.999, peak_mv_out_load_below=5.25, overshoot_load_below=19.999, overshoot_below_pct=19.999}
        } "R code 1, G 4 below the floor overshoots at most 19.999 %"
        below_first {
            {overshoot_in_noload_below=20.001, peak_mv_in_noload_below=5, overshoot_out_noload_below=8, peak_mv_out_noload_below=5.25, overshoot_noload_below=20.001}
            {overshoot_in_noload_below=19.999, peak_mv_in_noload_below=5, overshoot_out_noload_below=8, peak_mv_out_noload_below=5.25, overshoot_noload_below=19.999}
            overshoot_below_pct=20.001 overshoot_below_pct=19.999
        } "R code 2, G 6 below the floor overshoots at most 19.999 %"
    } {
        set problems [cmfb_report $folder $edits]
        expect {[llength $problems] == 1 && [string first $where [lindex $problems 0]] >= 0} "$folder: '$problems'"
    }
}

check "cm floor report: a missing line, figure or file, and garbled output fail and write no report" {
    variable root
    set printed [slurp [file join $root tests cases cmfloor_printed.txt]]
    regexp -line {^cmfloor slow code_r=3\.0 temp=85\.0 vdd=1\.08: .*$} $printed line
    foreach {folder edits message} [list \
        no_line [list "$line\n" ""] "printed no line of cmfloor at slow, code_r 3" \
        no_g [list "code_floor=2, g_floor=7, " "code_floor=2, "] "printed no g_floor" \
        no_run [list "overshoot_in_load_floor=5.25, " ""] "printed no overshoot_in_load_floor" \
        more [list "overshoot_floor_pct=15.5, " "overshoot_floor_pct=15.5 and 12 more, "] "not a figure" \
        none [list "overshoot_floor_pct=15.5, " "overshoot_floor_pct=none, "] "printed overshoot_floor_pct = 'none'" \
        failed [list "$line\n" "cmfloor slow code_r=3.0 temp=85.0 vdd=1.08: ngspice exited with 1; see build/signoff/biquad.sim.cmfloor/spec/cmfloor/slow_code_r_3.0/run.log\n"] "not a figure" \
        worst [list "overshoot_floor_pct=15.5, " "overshoot_floor_pct=15.2, "] "but its worst run gave 15.5" \
        table_g [list "code_floor=2, g_floor=7, " "code_floor=2, g_floor=8, "] "ran g_floor 8, where the floor table gives 7" \
        table_c [list "code_floor=2, g_floor=7, " "code_floor=0, g_floor=7, "] "ran code_floor 0, where the floor table gives 2" \
        below_g [list "code_below=3, g_below=11, overshoot_in_noload_below=7.5, " "code_below=3, g_below=10, overshoot_in_noload_below=7.5, "] "ran g_below 10, not 11" \
        below_one [list "overshoot_floor_pct=10.5\n" "overshoot_floor_pct=10.5, overshoot_below_pct=30\n"] "a floor of G = 1 has no code below" \
        code_four [list "cmfloor tt code_r=3.0 temp" "cmfloor tt code_r=4.0 temp"] "not an R code of 0 to 3" \
        corner [list "cmfloor tt code_r=3.0 temp=27.0" "cmfloor hot code_r=3.0 temp=27.0"] "at the corner hot" \
        crossing [list "cmfloor tt code_r=3.0 temp=27.0" "cmfloor tt code_r=3.0 temp=85.0"] "at the corner tt temp=85.0 vdd=1.2" \
        no_vdd [list "cmfloor tt code_r=3.0 temp=27.0 vdd=1.2:" "cmfloor tt code_r=3.0 temp=27.0:"] "at the corner tt temp=27.0" \
        twice [list "cmfloor tt code_r=3.0 temp=27.0 vdd=1.2:" "cmfloor slow code_r=3.0 temp=85.0 vdd=1.08:"] "signoff printed two lines" \
        unnamed [list "cmfloor tt code_r=3.0 temp=27.0 vdd=1.2:" "cmfloor tt:"] "does not name its corner and code_r" \
    ] {
        cmfb_report_fails $folder $edits $message
    }
    foreach {folder call message} {
        no_printed {::kaktil::cm_floor_report::write build/h1.toml build/tests/cmfb_report/none.txt build/tests/cmfb_report/none.rst tests/cases/cmfloor_table.inc} "no file build/tests/cmfb_report/none.txt"
        no_table {::kaktil::cm_floor_report::write build/h1.toml tests/cases/cmfloor_printed.txt build/tests/cmfb_report/none.rst tests/cases/none.inc} "no file tests/cases/none.inc"
        short_table {::kaktil::cm_floor_report::table "compose floor_g values 1 5 7\ncompose floor_c values 0 0 2 3"} "3 values of floor_g, not 4"
        zero_table {::kaktil::cm_floor_report::table "compose floor_g values 0 5 7 12\ncompose floor_c values 0 0 2 3"} "floor_g '0'"
        no_c {::kaktil::cm_floor_report::table "compose floor_g values 1 5 7 12"} "sets floor_c 0 times"
    } {
        expect {[catch $call problem]} "$folder passed"
        expect {[string first $message $problem] >= 0} "$folder failed with '$problem', not '$message'"
    }
}

check "cm floor report: the script exits 0 on the case, 1 on a failing figure or unreadable output, 2 without its arguments" {
    variable root
    set dir [scratch cmfb_report/script]
    set script [file join $root bench cm_floor_report.tcl]
    set case [file join $root tests cases cmfloor_printed.txt]
    set table [file join $root tests cases cmfloor_table.inc]
    set failing [write_text [file join $dir failing.txt] [edited [slurp $case] {
        {overshoot_out_load_floor=19.99, peak_mv_out_load_floor=5.25, overshoot_load_floor=19.99, overshoot_floor_pct=19.99}
        {overshoot_out_load_floor=20, peak_mv_out_load_floor=5.25, overshoot_load_floor=20, overshoot_floor_pct=20}
    } cmfloor_printed.txt]]
    foreach {name arguments status} [list \
        pass [list build/h1.toml $case [file join $dir pass.rst] $table] 0 \
        fail [list build/h1.toml $failing [file join $dir fail.rst] $table] 1 \
        missing [list build/h1.toml [file join $dir none.txt] [file join $dir missing.rst] $table] 1 \
        usage [list build/h1.toml $case] 2 \
    ] {
        set code [catch {exec tclsh $script {*}$arguments 2>@1} output options]
        set got [expr {$code ? [lindex [dict get $options -errorcode] end] : 0}]
        expect {$got == $status} "the script's $name exited $got, not $status: $output"
    }
}

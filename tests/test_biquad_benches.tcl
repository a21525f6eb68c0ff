# bench/table.sp, tune.sp, capstep.sp and supply.sp with the control lines
# that they include, on the ideal stand-in of tests/cases/biquad_standin.spice
# and against the stand-in's own formula

# the ideal second-order figures and the include rule of the filter measure
foreach name {filter_ratio filter_peak filter_measure_included} {
    if {[info procs $name] eq ""} {
        set text [slurp [file join $root tests test_filter_measure.tcl]]
        if {![regexp "\nproc $name \{.*?\n\}\n" $text body]} {
            error "no procedure $name in tests/test_filter_measure.tcl"
        }
        eval $body
    }
}

# the stand-in's parameters as its .param lines set them, with changes
proc standin_parameters {{changes {}}} {
    variable root
    set parameters [dict create]
    foreach line [split [slurp [file join $root tests cases biquad_standin.spice]] \n] {
        if {![string match .param* $line]} {
            continue
        }
        foreach {item name value} [regexp -all -inline {(\w+)=([-+0-9.]\S*)} $line] {
            dict set parameters $name [spice_value $item $name]
        }
    }
    dict for {name value} $changes {
        expect {[dict exists $parameters $name]} "the stand-in has no parameter $name"
        dict set parameters $name $value
    }
    return $parameters
}

# the stand-in's response by hand at code c r g with the shunt rs (Ohm)
# across the inputs: f3db in Hz, q, peak_db and att3x_db. Per half, node A
# holds C_A, the conductance g_A and the loop current g vB, node B holds
# C_B, g_B and g vA, so D(s) = C_A C_B s^2 + (C_A g_B + C_B g_A) s +
# g_A g_B + g^2, and the shunt adds 2 / rs to g_A.
proc standin_figures {parameters c r g rs} {
    dict with parameters {}
    set pi [expr {acos(-1)}]
    if {$standin_damp} {
        set damp_a -0.8
        set damp_b 1.0
        set tilt [expr {(sqrt(0.2 + 3.2 * $standin_q ** 2) - sqrt(0.2)) / (1.6 * $standin_q)}]
    } else {
        set damp_a 1.0
        set damp_b 0.0
        set tilt [expr {1 / $standin_q}]
    }
    set mean [expr {$standin_gunit * sqrt(1 + $damp_a * $damp_b) / (2 * $pi * $standin_k)}]
    set scale [set standin_s$c]
    set step [set standin_qstep$c]
    set ca [expr {$mean / $tilt * $scale * $step}]
    set cb [expr {$mean * $tilt * $scale / $step}]
    set gm [expr {$standin_gunit * ($g + $standin_offset) / 2.0 ** $r}]
    set ga [expr {$damp_a * $gm + 2.0 / $rs}]
    set gb [expr {$damp_b * $gm}]
    set loop [expr {$ga * $gb + $gm ** 2}]
    set q [expr {sqrt($ca * $cb * $loop) / ($ca * $gb + $cb * $ga)}]
    set ratio [filter_ratio $q]
    set x [expr {3 * $ratio}]
    return [dict create \
        f3db [expr {sqrt($loop / ($ca * $cb)) / (2 * $pi) * $ratio}] \
        q $q \
        peak_db [filter_peak $q] \
        att3x_db [expr {10 * log10((1 - $x ** 2) ** 2 + ($x / $q) ** 2)}]]
}

proc standin_f3db {parameters c r g {rs 2e6}} {
    return [dict get [standin_figures $parameters $c $r $g $rs] f3db]
}

# a bench deck on the stand-in in a scratch folder with the control-line
# files beside it. options: parameters (changed .params of the stand-in),
# edits (old and new text of the deck), garble (old and new text of the
# stand-in), cell 0 (no stand-in). Returns the log.
proc biquad_run {bench folder {options {}}} {
    variable root
    set dir [scratch biquad_benches/$folder]
    set standin [standin_copy $dir biquad_standin [option $options parameters {}] [option $options garble {}]]
    set text [edited [slurp [file join $root bench $bench.sp]] [option $options edits {}] bench/$bench.sp]
    return [standin_bench $dir $bench $text $standin [option $options cell 1]]
}

# a run that must fail and print none of the figures
proc biquad_fails {bench folder options figures} {
    variable root
    expect {[catch {biquad_run $bench $folder $options}]} "bench/$bench.sp in $folder passed"
    set log [slurp [file join $root build tests biquad_benches $folder $bench.out]]
    foreach name $figures {
        expect {![regexp -line "^\\s*(?:$name)\\s*=" $log]} "bench/$bench.sp in $folder failed but printed $name"
    }
}

# the code printed as "code_NAME = C R G"
proc printed_code {log name} {
    set found [regexp -all -inline -line "^\\s*code_$name\\s*=\\s*(\\d+)\\s+(\\d+)\\s+(\\d+)\\s*$" $log]
    if {[llength $found] != 4} {
        error "the bench printed code_$name [expr {[llength $found] / 4}] times"
    }
    return [lrange $found 1 3]
}

# the G nearest tgt at C and R by the formula with the driver shunt, and how
# much farther the next nearest lies, in % of the target
proc standin_nearest {parameters tgt c r} {
    set errors {}
    for {set g 1} {$g <= 127} {incr g} {
        lappend errors [list $g [expr {100 * abs([standin_f3db $parameters $c $r $g] / $tgt - 1)}]]
    }
    set errors [lsort -real -index 1 $errors]
    lassign [lindex $errors 0] g least
    return [list $g [expr {[lindex $errors 1 1] - $least}]]
}

# the search rule by hand: the nearest G at the start C, C raised by one
# step while that G lies below 46; returns {C R G margin passes}
proc standin_search {parameters tgt c r} {
    set passes 1
    while 1 {
        lassign [standin_nearest $parameters $tgt $c $r] g margin
        if {$g >= 46 || $c >= 3} {
            return [list $c $r $g $margin $passes]
        }
        incr c
        incr passes
    }
}

# the rows of sizing/code_table.csv, or of the text of such a file, as
# {cutoff_MHz C R G}
proc code_table {text} {
    set rows {}
    set header {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set cells [split $line ,]
        if {$header eq ""} {
            set header $cells
            foreach key {cutoff_MHz C R G} {
                set column($key) [lsearch -exact $header $key]
                expect {$column($key) >= 0} "the code table has no column $key"
            }
            continue
        }
        set row {}
        foreach key {cutoff_MHz C R G} {
            set value [lindex $cells $column($key)]
            expect {[string is double -strict $value]} "the code table holds '$value' for $key in '$line'"
            lappend row $value
        }
        lappend rows $row
    }
    expect {[llength $rows]} "the code table has no rows"
    return $rows
}

# the vector that a deck composes from values, and the value that it lets
proc deck_vector {text name} {
    if {[regexp -all -line "^\\s*compose\\s+$name\\s+values\\s" $text] != 1} {
        error "the deck composes $name other than once"
    }
    regexp -line "^\\s*compose\\s+$name\\s+values\\s+(.*?)\\s*$" $text -> values
    return $values
}

proc deck_let {text name} {
    if {![regexp -line "^\\s*let\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "the deck does not let $name"
    }
    return $value
}

proc same_numbers {listed expected what} {
    expect {[llength $listed] == [llength $expected]} "$what: [llength $listed] values against [llength $expected] in the code table"
    foreach a $listed b $expected {
        expect {[string is double -strict $a] && abs($a - $b) <= 1e-9 * abs($b)} "$what: $listed against $expected in the code table"
    }
}

# the codes of tune.sp, table.sp, supply.sp and capstep.sp against the table
proc decks_hold_table {rows tune table supply capstep} {
    foreach {bench text} [list tune $tune table $table] {
        same_numbers [deck_vector $text targets] [lmap row $rows {expr {1e6 * [lindex $row 0]}}] "$bench targets"
        foreach name {table_c table_r table_g} index {1 2 3} {
            same_numbers [deck_vector $text $name] [lmap row $rows {lindex $row $index}] "$bench $name"
        }
        expect {[regexp -line {^\s*foreach\s+name\s+(.*?)\s*$} $text -> names]} "$bench has no foreach over the names"
        set expected [lmap row $rows {string map {. p} [expr {[lindex $row 0] + 0}]}]
        expect {$names eq $expected} "$bench names the cutoffs $names, the table $expected"
    }
    set ten [lsearch -inline -exact -real -index 0 $rows 10]
    set low [lsearch -inline -exact -real -index 0 $rows 0.7]
    expect {$ten ne "" && $low ne ""} "the code table has no 10 MHz or 0.7 MHz row"
    same_numbers [list [deck_let $supply tgt] [deck_let $supply code_c] [deck_let $supply code_r] [deck_let $supply code_g]] \
        [list 10e6 {*}[lrange $ten 1 3]] "supply start"
    same_numbers [list [deck_let $capstep code_r] [deck_let $capstep code_g]] [lrange $low 2 3] "capstep G and R"
}

proc bench_text {name} {
    variable root
    return [slurp [file join $root bench $name.sp]]
}

check "biquad benches: the decks hold the codes of sizing/code_table.csv" {
    set rows [code_table [slurp [file join $root sizing code_table.csv]]]
    decks_hold_table $rows [bench_text tune] [bench_text table] [bench_text supply] [bench_text capstep]
}

check "biquad benches: a deck or table that drifts by one code, a missing column and a garbled cell fail" {
    set csv [slurp [file join $root sizing code_table.csv]]
    set rows [code_table $csv]
    set decks [lmap name {tune table supply capstep} {bench_text $name}]
    foreach {index old new} {
        0 "table_g values 38 74 72 75 50" "table_g values 38 74 72 75 51"
        1 "targets values 0.7e6 1.5e6 2.5e6 5e6 10e6" "targets values 0.7e6 1.5e6 2.5e6 5e6 11e6"
        1 "table_c values 3 2 2 0 0" "table_c values 3 2 2 0 0 0"
        2 "let code_g = 50" "let code_g = 49"
        3 "let code_r = 3" "let code_r = 2"
    } {
        set text [lindex $decks $index]
        expect {[string first $old $text] >= 0} "no '$old' in the deck"
        set changed [lreplace $decks $index $index [string map [list $old $new] $text]]
        expect {[catch {decks_hold_table $rows {*}$changed}]} "'$new' passed"
    }
    expect {[catch {decks_hold_table [lrange $rows 0 end-1] {*}$decks}]} "a table without its last row passed"
    expect {[catch {code_table [string map {,G, ,Gm,} $csv]}]} "a table without a G column passed"
    expect {[catch {code_table [string map {0.7,3,3,38 0.7,3,3,x8} $csv]}]} "a garbled G passed"
}

proc larger_magnitude {a b} {
    return [expr {abs($b) > abs($a) ? $b : $a}]
}

# the bench's err_NAME against the hand f3db within 0.5 %; each figure is
# the worse of the shunt (rs 2 MOhm) and the open inputs (rs 1e15 Ohm)
variable table_names {0p7 1p5 2p5 5 10}
check "biquad benches: table.sp on the stand-in gives the hand cutoff error at each table code within 0.5 %" {
    variable table_names
    set parameters [standin_parameters]
    set log [biquad_run table table]
    foreach row [code_table [slurp [file join $root sizing code_table.csv]]] name $table_names {
        lassign $row cutoff c r g
        set tgt [expr {1e6 * $cutoff}]
        set errors {}
        foreach rs {2e6 1e15} {
            lappend errors [expr {100 * ([standin_f3db $parameters $c $r $g $rs] / $tgt - 1)}]
        }
        set hand [larger_magnitude {*}$errors]
        set err [printed $log err_$name]
        set f [expr {$tgt * (1 + $err / 100)}]
        set f_hand [expr {$tgt * (1 + $hand / 100)}]
        puts [format "      %s: C %d R %d G %d, err %.3f %%, hand %.3f %%" $name $c $r $g $err $hand]
        near [expr {$f / $f_hand - 1}] 0 0.005 "f3db at $name over the hand f3db, less one"
    }
}

variable biquad_logs [dict create]
proc biquad_log {bench folder {options {}}} {
    variable biquad_logs
    if {![dict exists $biquad_logs $folder]} {
        dict set biquad_logs $folder [biquad_run $bench $folder $options]
    }
    return [dict get $biquad_logs $folder]
}

# a deck's targets, start codes and names replaced, each case {name tgt C R G}
proc code_edits {bench cases} {
    variable table_names
    set text [bench_text $bench]
    set edits [list \
        "foreach name [join $table_names]" "foreach name [join [lmap item $cases {lindex $item 0}]]"]
    foreach vector {targets table_c table_r table_g} index {1 2 3 4} {
        lappend edits "compose $vector values [deck_vector $text $vector]" \
            "compose $vector values [join [lmap item $cases {format %.9g [lindex $item $index]}]]"
    }
    return $edits
}

# each code of a tune log against the search rule by hand, and the count of
# runs against 6 ratio steps and 2 neighbours for each C searched
proc tune_agrees {log parameters cases} {
    set bound 0
    foreach item $cases {
        lassign $item name tgt c r g
        lassign [printed_code $log $name] code_c code_r code_g
        expect {$code_c >= $c && $code_r == $r} "$name: C and R went from $c and $r to $code_c and $code_r"
        lassign [standin_search $parameters $tgt $c $r] hand_c hand_r hand_g margin
        expect {$code_c == $hand_c} "$name: C $code_c, by hand $hand_c"
        if {$margin >= 0.2} {
            expect {$code_g == $hand_g} "$name: G $code_g, by hand $hand_g"
        } else {
            expect {abs($code_g - $hand_g) <= 1} "$name: G $code_g, by hand $hand_g within $margin % of its neighbour"
        }
        set errors {}
        foreach rs {2e6 1e15} {
            lappend errors [expr {100 * ([standin_f3db $parameters $code_c $code_r $code_g $rs] / $tgt - 1)}]
        }
        set hand [larger_magnitude {*}$errors]
        set err [printed $log err_$name]
        puts [format "      %s: %.4g MHz from C %d R %d G %d to C %d G %d, err %.3f %%, hand %.3f %%" \
            $name [expr {$tgt / 1e6}] $c $r $g $code_c $code_g $err $hand]
        near $err $hand [expr {0.15 * (1 + $hand / 100)}] "err_$name"
        incr bound [expr {8 * ($code_c - $c + 1)}]
    }
    set runs [printed $log runs]
    puts "      runs $runs, bound $bound"
    expect {$runs <= $bound && $runs >= 3 * [llength $cases]} "$runs runs against at most $bound"
}

check "biquad benches: tune.sp ends each target of the table on the nearest code by hand, in at most 8 runs a C step" {
    variable table_names
    set cases {}
    foreach row [code_table [slurp [file join $root sizing code_table.csv]]] name $table_names {
        lassign $row cutoff c r g
        lappend cases [list $name [expr {1e6 * $cutoff}] $c $r $g]
    }
    tune_agrees [biquad_log tune tune] [standin_parameters] $cases
}

# targets a fraction of the way from G to G + 1 at C and R, on a log scale
proc tune_between {parameters c r g part} {
    set low [standin_f3db $parameters $c $r $g]
    return [expr {$low * ([standin_f3db $parameters $c $r [expr {$g + 1}]] / $low) ** $part}]
}

check "biquad benches: the search raises C at G 45 and not at 46, picks the nearer neighbour both ways, and never lowers C" {
    set parameters [standin_parameters]
    set cases [list \
        [list at45 [tune_between $parameters 0 0 45 0.2] 0 0 50] \
        [list at46 [tune_between $parameters 0 0 45 0.8] 0 0 50] \
        [list lower [tune_between $parameters 0 0 60 0.3] 0 0 50] \
        [list upper [tune_between $parameters 0 0 60 0.7] 0 0 50] \
        [list twice 0.6e6 1 2 50] \
        [list keep 9e6 3 0 100]]
    # as planned: the nearest G at the given C, with a clear margin
    foreach {name c plan} {
        at45 0 {$g == 45} at46 0 {$g == 46} lower 0 {$g == 60} upper 0 {$g == 61}
        twice 1 {$g < 46} twice 2 {$g < 46} keep 3 {$g >= 46 && $g < 127} keep 0 {$g >= 46}
    } {
        lassign [lsearch -inline -index 0 $cases $name] name tgt start r
        lassign [standin_nearest $parameters $tgt $c $r] g margin
        expect $plan "the case $name is not as planned at C $c: G $g"
        expect {$margin >= 0.2} "the case $name at C $c lies $margin % from a tie"
    }
    set log [biquad_log tune tune_rule [list edits [code_edits tune $cases]]]
    tune_agrees $log $parameters $cases
    foreach {name code} {at45 {1 0} at46 {0 0 46} lower {0 0 60} upper {0 0 61} twice {3 2} keep {3 0}} {
        set printed [printed_code $log $name]
        expect {[lrange $printed 0 [llength $code]-1] eq $code} "$name ended on $printed, not $code"
    }
}

# the ratio steps of the search alone, as the deck takes them: G times
# the target over the cutoff, rounded, at most 6 runs; returns the best G
proc ratio_steps {parameters tgt c r g} {
    set best $g
    set least inf
    for {set run 1} {$run <= 6} {incr run} {
        set f [standin_f3db $parameters $c $r $g]
        if {abs($f / $tgt - 1) < $least} {
            set least [expr {abs($f / $tgt - 1)}]
            set best $g
        }
        set next [expr {min(127, max(1, int(floor($g * $tgt / $f + 0.5))))}]
        if {$next == $g} {
            break
        }
        set g $next
    }
    return $best
}

# with g offset by 30 codes the cutoff is not proportional to G, so the
# ratio steps stop one code short of the nearest, from below and from above
check "biquad benches: the search measures both neighbours and keeps the nearer where the ratio steps stop one code off" {
    set changes {standin_offset 30}
    set parameters [standin_parameters $changes]
    set cases [list \
        [list from_below [tune_between $parameters 0 0 60 0.7] 0 0 50] \
        [list from_above [tune_between $parameters 0 0 60 0.3] 0 0 100]]
    foreach item $cases nearest {61 60} stop {60 61} {
        lassign $item name tgt c r g
        lassign [standin_nearest $parameters $tgt $c $r] hand margin
        expect {$hand == $nearest && $margin >= 0.2} "the case $name is not as planned: G $hand, margin $margin %"
        set stopped [ratio_steps $parameters $tgt $c $r $g]
        expect {$stopped == $stop} "the case $name is not as planned: the ratio steps stop at $stopped"
    }
    set log [biquad_log tune tune_offset [list parameters $changes edits [code_edits tune $cases]]]
    tune_agrees $log $parameters $cases
}

# biquad_both.inc by hand: each figure of the shunt run (first) and of the
# open run (second), as {printed-name tolerance first second picked}
proc both_hand {parameters tgt c r g name} {
    set first [standin_figures $parameters $c $r $g 2e6]
    set second [standin_figures $parameters $c $r $g 1e15]
    foreach run {first second} {
        dict set $run err [expr {100 * ([dict get [set $run] f3db] / $tgt - 1)}]
        dict set $run distance [expr {abs([dict get [set $run] q] - 0.7071)}]
    }
    set rows {}
    foreach {figure printed tolerance rule} {
        err err 0.15 {abs($b) > abs($a)}
        peak_db peak 0.01 {$b > $a}
        att3x_db att3x_lo 0.03 {$b < $a}
        att3x_db att3x_hi 0.03 {$b > $a}
        q q 0.003 {$distance_b > $distance_a}
    } {
        set a [dict get $first $figure]
        set b [dict get $second $figure]
        set distance_a [dict get $first distance]
        set distance_b [dict get $second distance]
        lappend rows [list ${printed}_$name $tolerance $a $b [expr "($rule) ? {second} : {first}"]]
    }
    return $rows
}

# each figure of a table log against the hand pick, err within 0.15 % of
# f3db; returns the run that each figure took where the two runs differ by
# more than twice its tolerance
proc both_agrees {log parameters cases} {
    set taken [dict create]
    foreach item $cases {
        lassign $item name tgt c r g
        foreach row [both_hand $parameters $tgt $c $r $g $name] {
            lassign $row printed tolerance first second picked
            set hand [set $picked]
            if {[string match err_* $printed]} {
                set tolerance [expr {$tolerance * (1 + $hand / 100)}]
            }
            near [printed $log $printed] $hand $tolerance "$printed (shunt $first, open $second)"
            if {abs($first - $second) > 2 * $tolerance} {
                dict lappend taken [regsub {_[^_]*$} $printed ""] $picked
            }
        }
    }
    return $taken
}

# a target at part of the way from the shunt's f3db to the open one's, or
# at a factor of the lower or the higher of the two
proc both_target {parameters c r g how value} {
    set shunt [standin_f3db $parameters $c $r $g 2e6]
    set open [standin_f3db $parameters $c $r $g 1e15]
    switch $how {
        part {return [expr {$shunt + $value * ($open - $shunt)}]}
        below {return [expr {$value * min($shunt, $open)}]}
        above {return [expr {$value * max($shunt, $open)}]}
    }
}

# damp 0 with Q 0.75: the shunt lowers f3db, Q, the peak and the
# attenuation; damp 1 with Q 0.68: the shunt raises them. At G 7 and 12
# (damp 0) and at G 6 and 16 (damp 1) the two Qs lie on either side of
# 0.7071, once with the shunt's the farther and once the open one's.
check "biquad benches: biquad_both.inc takes the worse of the shunt and the open inputs, for each figure in both orders" {
    set taken [dict create]
    foreach {folder changes low high} {
        both_lower {standin_damp 0 standin_q 0.75} 7 12
        both_higher {standin_damp 1 standin_q 0.68} 6 16
    } {
        set parameters [standin_parameters $changes]
        set cases {}
        foreach {name g how value} [list \
            under$low $low below 0.8 over$low $low above 1.2 \
            nearopen$high $high part 0.7 nearshunt$high $high part 0.3] {
            lappend cases [list $name [both_target $parameters 0 3 $g $how $value] 0 3 $g]
        }
        lappend cases {table0p7 0.7e6 3 3 38}
        set log [biquad_run table $folder [list parameters $changes edits [code_edits table $cases]]]
        dict for {figure runs} [both_agrees $log $parameters $cases] {
            dict lappend taken $figure {*}$runs
        }
    }
    foreach figure {err peak att3x_lo att3x_hi q} {
        set runs [expr {[dict exists $taken $figure] ? [dict get $taken $figure] : {}}]
        expect {"first" in $runs && "second" in $runs} "$figure was taken from the runs '$runs', not from each"
    }
}

# tune's figures over its targets by hand at the codes that it printed, each
# as {printed hand position gap}: the position of the target that sets it
# (first, last or inner) and how far the next target's value lies
proc tune_summary {log parameters cases} {
    set figures [dict create att3x_least {} att3x_most {} shunt_pct {}]
    foreach item $cases {
        lassign $item name tgt
        lassign [printed_code $log $name] c r g
        foreach row [both_hand $parameters $tgt $c $r $g $name] {
            lassign $row printed tolerance first second picked
            set value($printed) [set $picked]
        }
        dict lappend figures att3x_least $value(att3x_lo_$name)
        dict lappend figures att3x_most $value(att3x_hi_$name)
        set shunt [standin_f3db $parameters $c $r $g 2e6]
        set open [standin_f3db $parameters $c $r $g 1e15]
        dict lappend figures shunt_pct [expr {100 * abs($shunt - $open) / $tgt}]
    }
    set summary {}
    dict for {figure values} $figures {
        set order [lsort -real -indices [expr {$figure eq "att3x_least" ? "-increasing" : "-decreasing"}] $values]
        set index [lindex $order 0]
        set hand [lindex $values $index]
        set position [expr {$index == 0 ? "first" : $index == [llength $values] - 1 ? "last" : "inner"}]
        set gap [expr {abs($hand - [lindex $values [lindex $order 1]])}]
        lappend summary [list $figure [printed $log $figure] $hand $position $gap]
    }
    return $summary
}

variable summary_tolerance {att3x_least 0.03 att3x_most 0.03 shunt_pct 0.15}

# each figure against the hand value; returns the positions that set a
# figure where the next target lies more than twice the tolerance away,
# and the figures that missed
proc summary_agrees {log parameters cases} {
    variable summary_tolerance
    set positions {}
    set misfits {}
    foreach row [tune_summary $log $parameters $cases] {
        lassign $row figure value hand position gap
        set tolerance [dict get $summary_tolerance $figure]
        puts [format "      %-12s %8.4f, hand %8.4f from the %s target, %.3f from the next" $figure $value $hand $position $gap]
        if {[catch {near $value $hand $tolerance $figure} problem]} {
            lappend misfits $problem
        }
        if {$gap > 2 * $tolerance} {
            lappend positions $figure $position
        }
    }
    return [list $positions $misfits]
}

proc table_cases {} {
    variable root
    variable table_names
    set cases {}
    foreach row [code_table [slurp [file join $root sizing code_table.csv]]] name $table_names {
        lassign $row cutoff c r g
        lappend cases [list $name [expr {1e6 * $cutoff}] $c $r $g]
    }
    return $cases
}

check "biquad benches: shunt_pct of tune.sp is the change of the cutoff between the shunt and the open inputs by hand" {
    lassign [summary_agrees [biquad_log tune tune] [standin_parameters] [table_cases]] positions misfits
    expect {![llength $misfits]} [join $misfits "; "]
}

# targets of the checks of tune's least and greatest figures, each
# {name tgt C R G}
variable tune_order_cases {
    {atc3 9e6 3 0 100}
    {atc0 10e6 0 0 50}
    {atc2 2.5e6 2 2 72}
    {atr3 1.5e6 2 3 74}
    {least 1e6 1 3 60}
}

# with Q raised by 5 % at C 3, the target that ends at C 3 sets
# att3x_most, and the one of the least g (G 61 at R 3) att3x_least and
# shunt_pct; the targets run in both orders
check "biquad benches: tune.sp takes the least and the greatest attenuation and the largest shunt change over its targets, first and last" {
    set changes {standin_qstep3 1.05}
    set parameters [standin_parameters $changes]
    variable tune_order_cases
    set cases $tune_order_cases
    set seen [dict create]
    set misfits {}
    foreach folder {tune_forward tune_reverse} {
        set log [biquad_log tune $folder [list parameters $changes edits [code_edits tune $cases]]]
        tune_agrees $log $parameters $cases
        lassign [summary_agrees $log $parameters $cases] positions problems
        foreach {figure position} $positions {
            dict lappend seen $figure $position
        }
        lappend misfits {*}[lmap problem $problems {string cat "$folder: " $problem}]
        set cases [lreverse $cases]
    }
    expect {![llength $misfits]} [join $misfits "; "]
    foreach figure {att3x_least att3x_most shunt_pct} {
        set positions [expr {[dict exists $seen $figure] ? [dict get $seen $figure] : {}}]
        expect {"first" in $positions && "last" in $positions} "$figure was set by the targets '$positions', not by the first and the last"
    }
}

# units_least is the least G x 2^-R over the printed codes; the target
# "least" (G 60 at R 3) sets it, last and then first
check "biquad benches: units_least of tune.sp is the least G x 2^-R over its codes, first and last" {
    set changes {standin_qstep3 1.05}
    variable tune_order_cases
    set cases $tune_order_cases
    set positions {}
    foreach folder {tune_forward tune_reverse} {
        set log [biquad_log tune $folder [list parameters $changes edits [code_edits tune $cases]]]
        set values {}
        foreach item $cases {
            lassign [printed_code $log [lindex $item 0]] c r g
            lappend values [expr {$g * 2.0 ** (-$r)}]
        }
        set index [lindex [lsort -real -increasing -indices $values] 0]
        near [printed $log units_least] [lindex $values $index] 1e-9 "units_least in $folder"
        lappend positions [expr {$index == 0 ? "first" : $index == [llength $values] - 1 ? "last" : "inner"}]
        set cases [lreverse $cases]
    }
    expect {"first" in $positions && "last" in $positions} "units_least was set by the targets '$positions'"
}

# capstep.sp by hand at the G and R of its deck with the shunt: each step's
# cutoff ratio against 1 / (1 + 0.5 C), and the attenuation against C 0
proc capstep_hand {parameters} {
    set text [bench_text capstep]
    set r [deck_let $text code_r]
    set g [deck_let $text code_g]
    set zero [standin_figures $parameters 0 $r $g 2e6]
    set dev 0
    set att_dev 0
    set steps {}
    foreach c {1 2 3} {
        set figures [standin_figures $parameters $c $r $g 2e6]
        set step [expr {100 * ([dict get $figures f3db] / [dict get $zero f3db] * (1 + 0.5 * $c) - 1)}]
        set att_step [expr {[dict get $figures att3x_db] - [dict get $zero att3x_db]}]
        lappend steps $step
        set dev [larger_magnitude $dev $step]
        set att_dev [larger_magnitude $att_dev $att_step]
    }
    return [list $dev $att_dev $steps]
}

proc capstep_agrees {folder changes} {
    set parameters [standin_parameters $changes]
    set log [biquad_run capstep $folder [list parameters $changes]]
    lassign [capstep_hand $parameters] dev att_dev steps
    puts [format "      %s: dev_pct %.3f, hand %.3f, att_dev_db %.3f, hand %.3f" $folder \
        [printed $log dev_pct] $dev [printed $log att_dev_db] $att_dev]
    foreach c {1 2 3} step $steps {
        near [printed $log step_$c] $step 0.15 step_$c
    }
    near [printed $log dev_pct] $dev 0.15 dev_pct
    near [printed $log att_dev_db] $att_dev 0.03 att_dev_db
    return [list [printed $log dev_pct] [printed $log att_dev_db]]
}

check "biquad benches: capstep.sp on the healthy stand-in gives dev_pct and att_dev_db near 0" {
    lassign [capstep_agrees capstep {}] dev att_dev
    near $dev 0 0.15 dev_pct
    near $att_dev 0 0.03 att_dev_db
}

# the C scale of one code set so that its cutoff lies 8 % above or below
# 1 / (1 + 0.5 C); two codes off by 9 % and 5 % of opposite signs, the
# larger first and last
check "biquad benches: a cutoff step 8 % off at one C code gives dev_pct of that sign and size, the larger of two in both orders" {
    foreach {folder changes dev} {
        capstep_up {standin_s2 [expr {2 / 1.08}]} 8
        capstep_down {standin_s1 [expr {1.5 / 0.92}]} -8
        capstep_first {standin_s1 [expr {1.5 / 0.91}] standin_s3 [expr {2.5 / 1.05}]} -9
        capstep_last {standin_s1 [expr {1.5 / 1.05}] standin_s3 [expr {2.5 / 0.91}]} -9
    } {
        lassign [capstep_agrees $folder [subst $changes]] printed
        near $printed $dev 0.15 "dev_pct of $folder"
    }
}

# Q 10 % up at C 2 raises the attenuation by about 1.2 dB; 10 % down at one
# code and 5 % up at another give the negative change, the larger first and
# last
check "biquad benches: Q moved at one C code gives att_dev_db of its sign, the larger of two in both orders" {
    foreach {folder changes sign} {
        capstep_q_up {standin_qstep2 1.1} 1
        capstep_q_first {standin_qstep1 0.9 standin_qstep3 1.05} -1
        capstep_q_last {standin_qstep1 1.05 standin_qstep3 0.9} -1
    } {
        lassign [capstep_agrees $folder $changes] dev att_dev
        expect {$att_dev * $sign > 0.5} "att_dev_db = $att_dev in $folder, expected the sign $sign and at least 0.5 dB"
    }
}

# the VDD current is the reference's 10 uA, standin_idd and standin_iunit x G
# x 2^-R at the code that the search ends on
check "biquad benches: supply.sp gives the stand-in's VDD current at the searched 10 MHz code" {
    set parameters [standin_parameters]
    set log [biquad_run supply supply]
    lassign [standin_search $parameters 10e6 0 0] c r g margin
    expect {$margin >= 0.2} "the 10 MHz code lies $margin % from a tie"
    set code [printed_code $log 10]
    expect {$code eq [list $c $r $g]} "the search ended on $code, by hand $c $r $g"
    set hand [expr {1e6 * (10e-6 + [dict get $parameters standin_idd] + [dict get $parameters standin_iunit] * $g / 2.0 ** $r)}]
    puts [format "      code %s, idd_ua %s, hand %.3f" $code [printed $log idd_ua] $hand]
    near [printed $log idd_ua] $hand 0.01 idd_ua
}

# the figures that each bench prints, as patterns of their names
variable bench_figures {
    table {(err|peak|att3x_lo|att3x_hi|q)_\w+}
    tune {(code|err|peak|att3x_lo|att3x_hi|q)_\w+|att3x_least|att3x_most|shunt_pct|units_least|runs}
    supply {code_10|idd_ua}
    capstep {step_\d|dev_pct|att_dev_db}
}

check "biquad benches: each bench without the cell fails and prints no figure" {
    variable bench_figures
    dict for {bench figures} $bench_figures {
        biquad_fails $bench no_cell_$bench {cell 0} [list $figures]
    }
}

check "biquad benches: each bench on a stand-in with an unclosed expression or a lost port fails and prints no figure" {
    variable bench_figures
    set garbles [list \
        paren [list "pow(2, -V(code_r,VSS))\nBscale" "pow(2, -V(code_r,VSS)\nBscale"] \
        port [list "C0 C1 VDD VSS\n" "C0 C1 VDD\n"]]
    foreach {fault garble} $garbles {
        dict for {bench figures} $bench_figures {
            biquad_fails $bench garbled_${fault}_$bench [list garble $garble] [list $figures]
        }
    }
}

# above the range the search stops at G 127 and prints the error there;
# below it the cutoff falls under the sweep's 0.1 x f3db at 10 kHz, so
# filter_measure.inc stops the run
check "biquad benches: a target above the stand-in's range reports the far error at G 127" {
    set parameters [standin_parameters]
    set cases {{beyond 40e6 0 0 50} {ten 10e6 0 0 50}}
    set log [biquad_run tune beyond [list edits [code_edits tune $cases]]]
    expect {[printed_code $log beyond] eq {0 0 127}} "the search ended on [printed_code $log beyond]"
    set hand [expr {100 * ([standin_f3db $parameters 0 0 127] / 40e6 - 1)}]
    set err [printed $log err_beyond]
    puts [format "      err_beyond %.3f %%, hand %.3f %%" $err $hand]
    expect {$err < -30} "err_beyond = $err"
    near $err $hand [expr {0.15 * (1 + $hand / 100)}] err_beyond
}

check "biquad benches: a target below the stand-in's range fails the run, first without any figure, last without its own and the summary" {
    variable bench_figures
    set below {below 50e3 3 3 38}
    set ten {ten 10e6 0 0 50}
    biquad_fails tune below_first [list edits [code_edits tune [list $below $ten]]] [list [dict get $bench_figures tune]]
    biquad_fails tune below_last [list edits [code_edits tune [list $ten $below]]] \
        {(code|err|peak|att3x_lo|att3x_hi|q)_below att3x_least att3x_most shunt_pct units_least runs}
    foreach folder {below_first below_last} {
        set log [slurp [file join $root build tests biquad_benches $folder tune.out]]
        expect {[string first "the sweep starts above 0.1 x f3db" $log] >= 0} "$folder failed for another reason: [string range $log end-600 end]"
    }
}

# the benches with their control-line files pasted in, so that the include
# rule of the filter measure sees one deck
proc pasted_deck {text} {
    variable root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+(biquad_\w+\.inc)\s*$} $line -> name]} {
            lappend lines [pasted_deck [slurp [file join $root bench $name]]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

check "biquad benches: the benches take their figures from filter_measure.inc by the include rule" {
    set dir [scratch biquad_benches/include]
    file copy [file join $root bench filter_measure.inc] $dir
    foreach bench {table tune supply capstep} {
        set deck [file join $dir $bench.sp]
        set out [open $deck w]
        puts $out [pasted_deck [bench_text $bench]]
        close $out
        filter_measure_included $deck
    }
}

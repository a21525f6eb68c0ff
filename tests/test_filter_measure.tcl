# each case deck includes the block by its bare name, so the block is copied
# beside the deck in the scratch folder, as bench/ holds it beside tune.sp

# ngspice 45 and signoff both read a .include inside .control, so tune and
# table include the block and hold no copy of it. This passes a deck that
# includes the same text after it sets h, and nothing else sets the block's
# vectors.
proc filter_measure_included {deck} {
    variable root
    set block [slurp [file join $root bench filter_measure.inc]]
    set control 0
    set response 0
    set included 0
    foreach line [split [slurp $deck] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control\M} $line]} {
            set control 1
            set response 0
        } elseif {[regexp -nocase {^\.endc\M} $line]} {
            set control 0
        } elseif {[regexp -nocase {^\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[file tail $name] ne "filter_measure.inc"} {
                continue
            }
            expect {$control} "$deck includes $name outside .control"
            expect {$response} "$deck includes $name before it sets h"
            set path [file join [file dirname $deck] $name]
            expect {[file exists $path]} "$deck includes $name, which does not exist"
            expect {[slurp $path] eq $block} "$path differs from bench/filter_measure.inc"
            incr included
            set response 0
        } elseif {$control && [regexp -nocase {^let\s+h\s*=} $line]} {
            set response 1
        } elseif {[regexp -nocase {^\.?(let|meas\w*\s+\w+)\s+(filter_\w+|f3db|peak_db|att3x_db|q_fit)(\s|=)} $line -> verb name]} {
            error "$deck sets $name itself: '$line'"
        }
    }
    expect {$included} "$deck does not include filter_measure.inc"
}

# a case deck with each key of edits replaced by its value, run in its own
# scratch folder; returns the scratch deck, whose log is the .out beside it
proc filter_deck {name folder {edits {}}} {
    return [case_deck filter_measure $folder filter_$name filter_measure.inc $edits]
}

proc filter_run {name folder {edits {}}} {
    set deck [filter_deck $name $folder $edits]
    return [ngspice $deck [file dirname $deck]]
}

# a run that must stop with the block's message and print no figure
proc filter_fails {name folder edits message} {
    case_fails [filter_deck $name $folder $edits] $message {f3db|att3x_db|q_fit}
}

# the figures printed after each line "key = value", by value
proc filter_groups {log key} {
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

variable filter_logs [dict create]
proc filter_log {name} {
    variable filter_logs
    if {![dict exists $filter_logs $name]} {
        dict set filter_logs $name [filter_run $name $name]
    }
    return [dict get $filter_logs $name]
}

# ideal second-order low-pass: f3db / f0, and the peak in dB
proc filter_ratio {q} {
    set shape [expr {1 - 1 / (2 * $q * $q)}]
    return [expr {sqrt($shape + sqrt($shape * $shape + 1))}]
}

proc filter_peak {q} {
    if {$q <= sqrt(0.5)} {
        return 0.0
    }
    return [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q * $q)))}]
}

check "filter measure: Q = 0.7071 at 1 MHz, f3db 1.000 MHz, no peak, att3x 19.14 dB, q 0.707" {
    set figures [dict get [filter_groups [filter_log second_order] q_set] 0.7071]
    dict with figures {}
    near $f3db 1e6 2e3 "f3db"
    near $peak_db 0 1e-9 "peak_db"
    near $att3x_db 19.14 0.05 "att3x_db"
    near $q_fit 0.707 0.005 "q_fit"
    near $q_fit 0.7071 0.001 "q_fit on the 0.001 grid"
}

check "filter measure: Q = 0.62 and 0.78 give att3x 16.97 and 20.52 dB and their q" {
    set groups [filter_groups [filter_log second_order] q_set]
    foreach {q att} {0.62 16.97 0.78 20.52} {
        set figures [dict get $groups $q]
        near [dict get $figures att3x_db] $att 0.05 "att3x_db at Q = $q"
        near [dict get $figures q_fit] $q 0.005 "q_fit at Q = $q"
        near [dict get $figures f3db] [expr {1e6 * [filter_ratio $q]}] [expr {2e3 * [filter_ratio $q]}] "f3db at Q = $q"
    }
}

# 20 log10(Q / sqrt(1 - 1 / 4Q^2)): 0.140 dB at 0.78 and 0.482 dB at 0.86
check "filter measure: the peak at Q = 0.62, 0.78 and 0.86 against the hand value" {
    set groups [filter_groups [filter_log second_order] q_set]
    foreach q {0.62 0.78 0.86} {
        near [dict get $groups $q peak_db] [filter_peak $q] 0.005 "peak_db at Q = $q"
    }
    expect {[dict size $groups] == 4} "the deck printed [dict size $groups] sets of figures, not 4"
}

# the ideal response evaluated in numpy with a pole at 10 MHz: f3db 0.99506
# MHz and att3x 19.424 dB, 0.286 dB above the 19.138 dB without the pole;
# the reading at -90 degrees gives 0.749, 5.9% above 0.7071
check "filter measure: a pole at 10 x the cutoff, q within 0.02 where the phase reads 5.9% high" {
    set log [filter_log extra_pole]
    near [printed $log q_fit] 0.707 0.02 "q_fit"
    near [printed $log q_phase] 0.749 0.005 "q at -90 degrees"
    near [printed $log att3x_db] 19.424 0.05 "att3x_db"
    near [printed $log f3db] 0.99506e6 2e3 "f3db"
    near [printed $log peak_db] 0 1e-9 "peak_db"
}

# numpy on a grid of 100000 points a decade: with Q = 4 at 1 MHz and 2 at
# 10 MHz the bumps are 6.893 and 0.269 dB, with the Qs swapped 2.515 and
# 6.087 dB
check "filter measure: the larger of two bumps is the peak, in both orders" {
    set groups [filter_groups [filter_log two_bumps] q_first]
    near [dict get $groups 4 peak_db] 6.893 0.02 "peak_db, larger bump first"
    near [dict get $groups 2 peak_db] 6.087 0.02 "peak_db, larger bump second"
}

check "filter measure: a sweep that stops below 3 x f3db fails, one just past it passes" {
    filter_fails short_sweep short_sweep {} "the sweep stops below 3 x f3db"
    set log [filter_run short_sweep past_sweep {2.98meg 3.05meg}]
    near [printed $log att3x_db] 19.14 0.05 "att3x_db swept to 3.05 MHz"
}

check "filter measure: a gain that never falls 3 dB fails" {
    filter_fails shelf shelf {} "the gain does not fall 3 dB within the sweep"
}

# with the first point at s the DC gain reads low, and f3db reads
# fc sqrt(1 + 2 (s / fc)^2), 16.07 kHz from 15.5 kHz and 16.09 kHz from 16.5 kHz
check "filter measure: a sweep that starts above 0.1 x f3db fails, one just below it passes" {
    filter_fails first_order late_start {"dec 100 10 " "dec 100 16.5k "} "the sweep starts above 0.1 x f3db"
    set log [filter_run first_order early_start {"dec 100 10 " "dec 100 15.5k "}]
    set corner [expr {1 / (2 * acos(-1) * 1e3 * 1e-9)}]
    set hand [expr {$corner * sqrt(1 + 2 * (15.5e3 / $corner) ** 2)}]
    near [printed $log f3db] $hand [expr {1e-3 * $hand}] "f3db swept from 15.5 kHz"
}

check "filter measure: a response without gain and a deck without h fail" {
    filter_fails first_order no_gain {"a 0 1m" "a 0 0"} "no gain at the first point of the sweep"
    filter_fails first_order no_response {"let h = i(vout)" ""} {RHS "mag(h)" invalid}
}

# 0.1% is a twentieth of a sweep step, so a factor of 2 or the wrong point
# of the pair fails; att3x is 10 log10(1 + 9)
check "filter measure: first-order RC, f3db against 1 / (2 pi R C) and att3x 10 dB" {
    set log [filter_log first_order]
    set hand [expr {1 / (2 * acos(-1) * 1e3 * 1e-9)}]
    near [printed $log f3db] $hand [expr {1e-3 * $hand}] "f3db"
    near [printed $log att3x_db] 10.0 0.01 "att3x_db"
    near [printed $log peak_db] 0 1e-9 "peak_db"
}

check "filter measure: the include rule passes the case decks" {
    foreach name {second_order extra_pole two_bumps first_order} {
        filter_measure_included [filter_deck $name include_$name]
    }
}

check "filter measure: the include rule refuses a pasted copy, a stale copy, a misplaced include and own figures" {
    variable root
    set block [slurp [file join $root bench filter_measure.inc]]
    set faults [list \
        pasted [list ".include filter_measure.inc" $block] \
        outside [list ".control" ".include filter_measure.inc\n.control"] \
        before [list "let h = i(vout)\n.include filter_measure.inc" ".include filter_measure.inc\nlet h = i(vout)"] \
        absent [list ".include filter_measure.inc" ""] \
        own [list "echo \"f3db" "meas ac f3db when vm(p)=0.707 fall=1\necho \"f3db"]]
    foreach {fault edits} $faults {
        set deck [filter_deck first_order include_$fault $edits]
        expect {[catch {filter_measure_included $deck}]} "a deck with the fault '$fault' passed"
    }
    set deck [filter_deck first_order include_stale]
    set out [open [file join [file dirname $deck] filter_measure.inc] a]
    puts $out "let q_fit = 0.707"
    close $out
    expect {[catch {filter_measure_included $deck} problem] && [string match "*differs*" $problem]} "a stale copy passed"
}

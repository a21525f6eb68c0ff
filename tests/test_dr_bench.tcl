# bench/dr.sp and bench/twotone.sp with their post scripts: the posts on
# synthetic waveforms against figures by hand, and dr.sp on the netlist at
# tt against the closed form and the sizing's 1% THD point

# a waveform as ngspice's wrdata writes it after linearize: from 1 us to
# 5 us on a 0.5 ns step, with lines given as {frequency peak}
proc dr_wave {path lines} {
    set out [open $path w]
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {1e-6 + $i * 0.5e-9}]
        set value 0.0
        foreach {frequency peak} $lines {
            set value [expr {$value + $peak * sin(2 * $pi * $frequency * $t)}]
        }
        puts $out [format " %.8e %.8e " $t $value]
    }
    close $out
    return $path
}

# tests/cases/dr_run.txt with its tone lines set to the given amplitudes
proc dr_log {folder amplitudes} {
    variable root
    set log [slurp [file join $root tests cases dr_run.txt]]
    foreach amplitude $amplitudes tone {1 2 3} {
        expect {[regsub -line "^tone_$tone = \\S+$" $log "tone_$tone = $amplitude" log] == 1} "no tone_$tone in dr_run.txt"
    }
    set out [open [file join $folder run.log] w]
    puts -nonewline $out $log
    close $out
}

# a folder as the deck leaves it: tones of {amplitude thd}, each with an
# output fundamental of 0.98 times its amplitude and the THD as a third
# harmonic
proc dr_folder {name tones} {
    set folder [scratch dr_bench/$name]
    set amplitudes {}
    foreach tone $tones index {1 2 3} {
        lassign $tone amplitude thd
        set fundamental [expr {0.98 * $amplitude}]
        dr_wave [file join $folder dr_tone_$index.txt] [list 2e6 $fundamental 6e6 [expr {$thd * $fundamental}]]
        lappend amplitudes $amplitude
    }
    dr_log $folder $amplitudes
    return $folder
}

proc post_run {script folder} {
    variable root
    set code [catch {exec tclsh [file join $root bench $script] $folder 2>@1} log]
    if {$code} {
        error "$script failed: $log"
    }
    return $log
}

# the post must stop with its own message and print no figure
proc post_fails {script folder figure} {
    variable root
    set code [catch {exec tclsh [file join $root bench $script] $folder 2>@1} log]
    set prefix [file rootname $script]
    return [expr {$code && [string match "$prefix: *" $log] && ![regexp -line "^$figure = " $log]}]
}

# dr_run.txt: bias 36 uA per half, noise 28.0578 nA rms
check "dr post: a tone with a known third harmonic gives its THD by hand" {
    set folder [dr_folder hand {{15e-6 0.008} {17e-6 0.0102756} {20e-6 0.0142222}}]
    set log [post_run dr_post.tcl $folder]
    near [printed $log thd_pct_1] 0.8 1e-4 "thd_pct_1"
    near [printed $log thd_pct_2] 1.02756 1e-4 "thd_pct_2"
    near [printed $log thd_pct_3] 1.42222 1e-4 "thd_pct_3"

    # on a square law 1% lies at 15 uA x sqrt(1 / 0.8) = 16.7705 uA, and
    # the output there is 0.98 of it
    set peak [expr {0.98 * 16.7705e-6}]
    near [expr {[printed $log input_a] / 16.7705e-6}] 1.0 1e-4 "input_a over hand"
    near [expr {[printed $log peak_a] / $peak}] 1.0 1e-4 "peak_a over hand"
    near [printed $log peak_fraction] [expr {$peak / 36e-6}] 1e-4 "peak_fraction"
    near [printed $log dr_db] [expr {20 * log10(2 * $peak / sqrt(2) / 2.80578e-8)}] 0.01 "dr_db"
}

# 15 uA at 0.8% and 17 uA at 1.2% lie nearest 1%; a far tone of 12 uA at
# 0.2% lies off their power law, and joined with either it would move the
# 1% point by 2 to 3%
check "dr post: the 1% THD point from two tones of unequal THD, in both orders" {
    set low {15e-6 0.008}
    set high {17e-6 0.012}
    set far {12e-6 0.002}
    set slope [expr {log(1.5) / log(17.0 / 15)}]
    set input [expr {15e-6 * pow(1.25, 1 / $slope)}]
    set orders [list [list $low $high $far] [list $high $low $far] [list $far $high $low] [list $high $far $low]]
    foreach tones $orders name {low_high high_low far_first far_middle} {
        set log [post_run dr_post.tcl [dr_folder $name $tones]]
        near [expr {[printed $log input_a] / $input}] 1.0 1e-4 "input_a with the order $name"
        near [expr {[printed $log peak_a] / (0.98 * $input)}] 1.0 1e-4 "peak_a with the order $name"
    }
}

check "dr post: a missing, short or garbled waveform fails" {
    set tones {{15e-6 0.008} {17e-6 0.0102756} {20e-6 0.0142222}}
    set folder [dr_folder missing $tones]
    file delete [file join $folder dr_tone_2.txt]
    expect {[post_fails dr_post.tcl $folder dr_db]} "a missing waveform passed"

    set folder [dr_folder short $tones]
    file copy -force [file join $root tests cases dr_short.txt] [file join $folder dr_tone_3.txt]
    expect {[post_fails dr_post.tcl $folder dr_db]} "four samples passed"

    foreach {name garble} {columns "1.0e-6 2.0e-6 7" word "1.0e-6 x"} {
        set folder [dr_folder garbled_$name $tones]
        set path [file join $folder dr_tone_1.txt]
        set lines [split [string trim [slurp $path]] \n]
        lset lines 4000 $garble
        set out [open $path w]
        puts $out [join $lines \n]
        close $out
        expect {[post_fails dr_post.tcl $folder dr_db]} "a line '$garble' passed"
    }
}

check "dr post: a voided run, a missing noise figure and a missing folder fail" {
    set tones {{15e-6 0.008} {17e-6 0.0102756} {20e-6 0.0142222}}
    set folder [dr_folder voided $tones]
    file copy -force [file join $root tests cases dr_run_voided.txt] [file join $folder run.log]
    expect {[post_fails dr_post.tcl $folder dr_db]} "a run voided before its third tone passed"

    set folder [dr_folder no_noise $tones]
    set log [regsub -line {^noise_rms = .*$} [slurp [file join $folder run.log]] ""]
    set out [open [file join $folder run.log] w]
    puts $out $log
    close $out
    expect {[post_fails dr_post.tcl $folder dr_db]} "a log without noise_rms passed"

    expect {[post_fails dr_post.tcl [file join $root build tests dr_bench nowhere] dr_db]} "a missing folder passed"
}

# two tones at 4.75 and 5.25 MHz of 3.5 uA (3.6 uA in, level_1 of
# dr_twotone_run.txt) with unequal products at 4.25 and 5.75 MHz, and eight
# times the products at twice the level
proc twotone_folder {name lower upper} {
    variable root
    set folder [scratch dr_bench/$name]
    foreach level {1 2} scale {1 8} tone {3.5e-6 7e-6} {
        dr_wave [file join $folder twotone_$level.txt] [list \
            4.25e6 [expr {$scale * $lower}] 4.75e6 $tone 5.25e6 $tone 5.75e6 [expr {$scale * $upper}]]
    }
    file copy -force [file join $root tests cases dr_twotone_run.txt] [file join $folder run.log]
    return $folder
}

# by hand the intercept is 2 x 3.6 uA x sqrt(3.5 uA / 5 nA) = 190.49 uA,
# from the larger product in either order, and -30.40 dBm in 50 Ohm
check "twotone post: the intercept and slope of known products, by hand" {
    foreach {name lower upper} {lower_larger 5e-9 3e-9 upper_larger 3e-9 5e-9} {
        set log [post_run twotone_post.tcl [twotone_folder $name $lower $upper]]
        near [expr {[printed $log iip3_a] / 190.494e-6}] 1.0 1e-4 "iip3_a with the $name"
        near [printed $log iip3_dbm] [expr {10 * log10(190.494e-6 ** 2 * 25 / 1e-3)}] 0.01 "iip3_dbm with the $name"
        near [printed $log im3_slope] 3.0 1e-3 "im3_slope with the $name"
        near [printed $log im3_dbc_1] [expr {20 * log10(5e-9 / 3.5e-6)}] 0.01 "im3_dbc_1 with the $name"
    }
}

check "twotone post: thd.py refuses a line outside the spectrum and a garbled order" {
    set folder [twotone_folder lines 5e-9 3e-9]
    set wave [file join $folder twotone_1.txt]
    set thd [file join $root bench thd.py]
    set log [exec python3 $thd $wave 0.25e6 1 --lines 17 23 2>@1]
    near [expr {[printed $log line_17] / 5e-9}] 1.0 1e-3 "line_17"
    foreach orders {{0} {4000} {x} {}} {
        set code [catch {exec python3 $thd $wave 0.25e6 1 --lines {*}$orders 2>@1} log]
        expect {$code && ![string match "*Traceback*" $log]} "--lines $orders gave: $log"
    }
}

check "twotone post: a missing or short waveform fails" {
    set folder [twotone_folder missing 5e-9 3e-9]
    file delete [file join $folder twotone_2.txt]
    expect {[post_fails twotone_post.tcl $folder iip3_dbm]} "a missing waveform passed"
    set folder [twotone_folder short 5e-9 3e-9]
    file copy -force [file join $root tests cases dr_short.txt] [file join $folder twotone_1.txt]
    expect {[post_fails twotone_post.tcl $folder iip3_dbm]} "four samples passed"
}

# bench/dr.sp on the netlist at tt, cut to its first tone so that the file
# runs in about a minute; the signoff run holds all three
proc dr_deck_tt {dir} {
    variable root
    foreach path [glob [file join $root bench *.inc]] {
        file copy -force $path $dir
    }
    set text [slurp [file join $root bench dr.sp]]
    expect {[string first "foreach dr_k 1 2 3\n" $text] >= 0} "bench/dr.sp has no loop over three tones"
    set text [string map [list "foreach dr_k 1 2 3\n" "foreach dr_k 1\n"] $text]
    set head [list ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".temp 27" ".param vdd=1.2"]
    foreach cell {kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2 kaktil_biquad} {
        lappend head ".include [file join $root netlist $cell.spice]"
    }
    set lines [split $text \n]
    set path [file join $dir dr.sp]
    set out [open $path w]
    puts $out [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    close $out
    return [ngspice $path $dir]
}

namespace eval :: [list source [file join $root sizing size.tcl]]

# the closed form at the deck's code takes each device's noise factor and
# flicker corner from the study bench at that code, as the sizing does
check "dr bench: noise and the 1% THD point of the netlist at tt against the sizing" {
    set dir [scratch dr_bench/netlist]
    set log [dr_deck_tt $dir]
    expect {[regexp -line {^code_10 = (\d+) (\d+) (\d+)$} $log -> code_c code_r code_g]} "no code_10 in the log"
    set noise [expr {[printed $log noise_rms] ** 2}]
    set bias [printed $log bias_a]

    set sizes [kaktil::sizing::size_devices]
    set caps [dict get [kaktil::sizing::capacitors $sizes] caps]
    set p [kaktil::sizing::bench_params $sizes tt $code_g $code_r $code_c $caps]
    set study [kaktil::core_bench::run $p [file join $dir study]]
    set core [kaktil::sizing::core $sizes tt $code_g $code_r $code_c $caps]
    set closed [kaktil::closed_form::integrated_noise [dict merge $core [dict filter $study key gamma_* corner_*]]]
    puts "      code $code_c $code_r $code_g: noise $noise A2, closed form $closed A2, ratio [expr {$noise / $closed}]"
    expect {[kaktil::closed_form::noise_agrees $noise $closed]} "noise power $noise A2 against the closed form's $closed A2"

    # the 1% point by the square law from the first tone, as the deck
    # chooses its second; doc/sizing.rst (Dynamic range) finds 0.43 of the
    # bias current per half at tt
    set result [exec python3 [file join $root bench thd.py] [file join $dir dr_tone_1.txt] 2e6 8 2>@1]
    set thd [printed $result thd]
    set fraction [expr {[printed $result fundamental] * sqrt(0.01 / $thd) / $bias}]
    puts "      first tone: THD [format %.3f [expr {100 * $thd}]]%, 1% THD peak [format %.3f $fraction] of the bias current"
    near [expr {$fraction / 0.43}] 1.0 0.1 "1% THD peak as a fraction of the bias current, over 0.43"
}

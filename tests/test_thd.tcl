# a tone sampled every 0.5 ns over ten periods of 2 MHz, with harmonics
# given as {order peak}
proc tone_file {path harmonics {step 0.5e-9} {count 10000}} {
    set out [open $path w]
    set pi [expr {acos(-1)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set value 0.0
        foreach {order peak} $harmonics {
            set value [expr {$value + $peak * sin(2 * $pi * $order * 2e6 * $t)}]
        }
        puts $out [format "%.6e %.9e" $t $value]
    }
    close $out
    return $path
}

proc thd_of {path} {
    variable root
    set code [catch {exec python3 [file join $root bench thd.py] $path 2e6 8 2>@1} log]
    if {$code} {
        error "thd.py failed: $log"
    }
    return [list [printed $log thd] [printed $log fundamental]]
}

# the script must stop with its own message, not with a crash
proc thd_fails {path} {
    variable root
    set code [catch {exec python3 [file join $root bench thd.py] $path 2e6 8 2>@1} log]
    return [expr {$code && [string match "thd.py: *" $log] && ![string match "*Traceback*" $log]}]
}

# 10 uA with 0.2 uA of third and 0.05 uA of fifth harmonic:
# sqrt(0.2^2 + 0.05^2) / 10 = 0.020616
check "thd: a tone with a known third and fifth harmonic, by hand" {
    set dir [scratch thd]
    lassign [thd_of [tone_file $dir/tone.txt {1 10e-6 3 0.2e-6 5 0.05e-6}]] thd fundamental
    near $thd 0.020616 1e-5 "thd"
    near $fundamental 10e-6 1e-10 "fundamental"
}
check "thd: a second harmonic counts as well as a third" {
    set dir [scratch thd]
    lassign [thd_of [tone_file $dir/even.txt {1 10e-6 2 0.1e-6}]] thd
    near $thd 0.01 1e-6 "thd"
}
check "thd: a missing waveform fails" {
    expect {[thd_fails [file join $root tests cases thd missing.txt]]} "a missing file passed"
}
check "thd: a short waveform fails" {
    expect {[thd_fails [file join $root tests cases thd short.txt]]} "four samples passed"
}
check "thd: fewer than eight periods fail" {
    set dir [scratch thd]
    expect {[thd_fails [tone_file $dir/seven.txt {1 10e-6} 0.5e-9 7000]]} "seven periods passed"
}
check "thd: a line of three columns fails" {
    expect {[thd_fails [file join $root tests cases thd garbled.txt]]} "a garbled line passed"
}
check "thd: a value that is not a number fails" {
    expect {[thd_fails [file join $root tests cases thd not_a_number.txt]]} "a word passed"
}
check "thd: a step that is not uniform fails" {
    set dir [scratch thd]
    set path [tone_file $dir/uneven.txt {1 10e-6}]
    set lines [split [string trim [slurp $path]] \n]
    lset lines 5000 "[format %.6e [expr {5000 * 0.5e-9 + 0.2e-9}]] 0.0"
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    expect {[thd_fails $path]} "an uneven step passed"
}

# two tones of unequal THD on a square law, 0.4% at 1 and 1.6% at 2:
# 1% lies at sqrt(0.01 / 0.004) = 1.5811; a far third point is not used
check "thd: the 1% point from two tones of unequal THD, in both orders" {
    set low {1.0 0.004 0.99}
    set high {2.0 0.016 1.98}
    set far {0.25 0.00025 0.2475}
    foreach points [list [list $low $high] [list $high $low] [list $far $high $low] [list $high $far $low]] {
        lassign [kaktil::core_bench::at_thd $points 0.01] amplitude fundamental
        near $amplitude 1.58114 1e-5 "amplitude from $points"
        near $fundamental [expr {0.99 * 1.58114}] 1e-4 "fundamental from $points"
    }
}
check "thd: the 1% point refuses one point, a garbled point and two equal points" {
    expect {[catch {kaktil::core_bench::at_thd {{1.0 0.004 0.99}} 0.01}]} "one point passed"
    expect {[catch {kaktil::core_bench::at_thd {{1.0 0.004 0.99} {2.0 x 1.98}} 0.01}]} "a garbled point passed"
    expect {[catch {kaktil::core_bench::at_thd {{1.0 0.004 0.99} {1.0 0.004 0.99}} 0.01}]} "two equal points passed"
    expect {[catch {kaktil::core_bench::at_thd {{1.0 0.004 0.99} {2.0 0.016}} 0.01}]} "a short point passed"
}

# the study bench at tt and the committed 10 MHz code, from the committed sizes
namespace eval :: [list source [file join $root sizing size.tcl]]

proc committed_bench {} {
    variable root
    set widths [dict create]
    foreach line [split [slurp [file join $root sizing sizes.csv]] \n] {
        if {[regexp {^switch_(\w+),([0-9.]+),} $line -> key value]} {
            dict set widths $key $value
        }
    }
    set code_g ""
    foreach line [split [slurp [file join $root sizing code_table.csv]] \n] {
        if {[regexp {^10,(\d+),(\d+),(\d+),} $line -> code_c code_r code_g]} {
            break
        }
    }
    expect {[dict size $widths] == 4 && $code_g ne ""} "no switch widths or 10 MHz code in the committed sizing"
    set sizes [kaktil::sizing::size_devices]
    set caps [dict get [kaktil::sizing::capacitors $sizes] caps]
    return [kaktil::sizing::bench_params $sizes tt $code_g $code_r $code_c $caps $widths]
}

# a second computation of the same transient: ngspice's own fourier, over
# the last period on its own grid
check "thd: bench/thd.py against ngspice's fourier on one tone of the study bench" {
    set dir [scratch thd_bench]
    set p [committed_bench]
    set operating [kaktil::core_bench::gates $p $dir]
    set amplitude [expr {0.43 * [dict get $p code_g] * [dict get $p unit]}]
    lassign [kaktil::core_bench::tone $p $operating $dir $amplitude] thd fundamental
    set log [slurp [lindex [glob $dir/tone_*.out] 0]]
    expect {[regexp {THD: ([0-9.eE+-]+) %} $log -> fourier]} "no fourier THD in the log"
    near [expr {$thd / ($fourier / 100)}] 1.0 0.02 "thd.py over fourier"
    expect {$thd > 0.002 && $thd < 0.05} "a THD of $thd at 0.43 of the bias current"
}

# by hand, a current 1% larger in one half gives 0.01 / 2 of differential
# over common-mode output; the narrow IS unit keeps the simulation within 15%
check "thd: gate-line leak through a 1% mismatch against the hand figure" {
    set dir [scratch thd_leak]
    set p [committed_bench]
    set operating [kaktil::core_bench::gates $p $dir]
    near [expr {[kaktil::core_bench::gate_leak $p $operating $dir vbs 0.01] / 0.005}] 1.0 0.15 "IS leak over hand"
    near [kaktil::core_bench::gate_leak $p $operating $dir vbs 0.0] 0.0 1e-6 "IS leak with matched halves"
}

package require sha256
package require csv

namespace eval kaktil::mc_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc kaktil::mc_report::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the one value printed as "name = number"
proc kaktil::mc_report::printed {log name where} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)" $log]
    if {[llength $found] != 2} {
        error "$where printed $name [expr {[llength $found] / 2}] times"
    }
    set number [lindex $found 1]
    if {![string is double -strict $number] || ![expr {$number > 0 && $number < 1e300}]} {
        error "$where printed $name = '$number'"
    }
    return $number
}

# the samples of the mc bench in a folder of signoff sim, as a list of
# dicts: seed, corner, fc_mhz, and the code and cells that each ran
proc kaktil::mc_report::samples {folder} {
    set runs [glob -nocomplain -types d [file join $folder spec mc *_sample_*]]
    if {![llength $runs]} {
        error "$folder holds no mismatch sample of the bench mc"
    }
    set found {}
    foreach run $runs {
        foreach name {run.sp run.log cells.spice} {
            if {![file exists [file join $run $name]]} {
                error "the sample [file tail $run] has no $name"
            }
        }
        set deck [slurp [file join $run run.sp]]

        # a run is a sample only with the kit's mismatch models and a seed
        if {![regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_\w+_mismatch\s*$} $deck]} {
            error "the sample [file tail $run] ran without the kit's mismatch models"
        }
        if {![regexp -line {^\.option seed=(\d+)\M} $deck -> seed]} {
            error "the sample [file tail $run] has no seed"
        }
        set code {}
        foreach name {code_c code_r code_g} {
            if {[regexp -all -line "^\\s*let\\s+$name\\s*=\\s*(\\d+)\\s*$" $deck] != 1} {
                error "the sample [file tail $run] sets $name other than once"
            }
            regexp -line "^\\s*let\\s+$name\\s*=\\s*(\\d+)\\s*$" $deck -> value
            lappend code $value
        }
        lappend found [dict create \
            seed $seed \
            corner [regsub {_sample_\d+$} [file tail $run] ""] \
            fc_mhz [printed [slurp [file join $run run.log]] fc_mhz "the sample [file tail $run]"] \
            code $code \
            cells [sha2::sha256 -hex -filename [file join $run cells.spice]]]
    }
    set found [lsort -command [list apply {{a b} {
        expr {[dict get $a seed] - [dict get $b seed]}
    }}] $found]

    # one corner, code and netlist for all, and a seed a sample
    foreach key {corner code cells} {
        set values [lsort -unique [lmap sample $found {dict get $sample $key}]]
        if {[llength $values] != 1} {
            error "the samples differ in $key: [join $values {, }]"
        }
    }
    set seeds [lmap sample $found {dict get $sample seed}]
    if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "two samples share a seed"
    }
    return $found
}

# mean, sigma (n - 1, as signoff takes it) and sigma/mean of the values,
# and the index of the least and the greatest
proc kaktil::mc_report::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs 2 or more values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    set least 0
    set greatest 0
    set index 0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
        if {$value < [lindex $values $least]} {
            set least $index
        }
        if {$value > [lindex $values $greatest]} {
            set greatest $index
        }
        incr index
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    if {$sigma == 0} {
        error "all $count values are equal, so mismatch did not act"
    }
    return [dict create mean $mean sigma $sigma ratio [expr {$sigma / abs($mean)}] \
        least $least greatest $greatest]
}

# sigma/mean of the row cutoff_spread as signoff wrote it in values.csv
proc kaktil::mc_report::signoff_ratio {folder} {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {
        error "$folder has no spec/values.csv"
    }
    set found {}
    foreach line [split [slurp $path] \n] {
        set cells [csv::split $line]
        if {[lindex $cells 0] eq "cutoff_spread"} {
            lappend found [lindex $cells 2]
        }
    }
    if {![llength $found]} {
        error "spec/values.csv holds no row cutoff_spread"
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "spec/values.csv holds the row cutoff_spread as '[join $found ,]', not as one number"
    }
    return [lindex $found 0]
}

proc kaktil::mc_report::tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "'$args' failed: $output"
    }
    return [string trim $output]
}

proc kaktil::mc_report::text {config folder samples figures checked} {
    variable root
    set first [lindex $samples 0]
    lassign [dict get $first code] c r g
    set count [llength $samples]
    set least [lindex $samples [dict get $figures least]]
    set greatest [lindex $samples [dict get $figures greatest]]
    set seeds [lmap sample $samples {dict get $sample seed}]
    set rows [list \
        "samples" "$count at [dict get $first corner]" \
        "mean of the cutoff (MHz)" [format %.4f [dict get $figures mean]] \
        "sigma (MHz)" [format %.4f [dict get $figures sigma]] \
        "sigma/mean" [format %.4g [dict get $figures ratio]] \
        "sigma/mean by signoff" [format %.4g $checked] \
        "least cutoff (MHz)" [format "%.4f (seed %d)" [dict get $least fc_mhz] [dict get $least seed]] \
        "greatest cutoff (MHz)" [format "%.4f (seed %d)" [dict get $greatest fc_mhz] [dict get $greatest seed]]]
    set run [list \
        "command" "``signoff sim $config mc --samples $count``" \
        "sign-off tool" [tool signoff --version] \
        "output folder" $folder \
        "seeds" "[tcl::mathfunc::min {*}$seeds] to [tcl::mathfunc::max {*}$seeds]" \
        "commit" [tool git -C $root rev-parse --short HEAD] \
        "cells as simulated (SHA-256)" [dict get $first cells] \
        "deck bench/mc.sp (SHA-256)" [sha2::sha256 -hex -filename [file join $root bench mc.sp]]]

    set lines [list .. "   Generated by bench/mc_report.tcl (make mc); do not edit." "" \
        "Cutoff spread" "=============" "" \
        "The cutoff spread is the mismatch spread of the -3 dB frequency of one biquad at the 10 MHz table code (C $c, R $r, G $g), with the 2 MOhm driver shunt and the bias block fed 10 uA from VDD. Each sample is one run of the mc bench with the kit's mismatch models at its own seed, and the specification's row cutoff_spread holds sigma over the mean. The figures come from the run given below, and the report is written only when signoff's figure of the row agrees with the one computed here." ""]
    foreach {title pairs} [list "" $rows Run $run] {
        if {$title ne ""} {
            lappend lines $title [string repeat - [string length $title]] ""
        }
        lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - [expr {$title eq {} ? {figure} : {item}}]" "     - value"
        foreach {name value} $pairs {
            lappend lines "   * - $name" "     - $value"
        }
        lappend lines ""
    }
    return [join $lines \n]
}

# the report of a finished signoff sim folder, written only when every
# sample of the count has its figure and signoff's sigma/mean agrees
proc kaktil::mc_report::write {config folder count output} {
    if {![string is integer -strict $count] || $count < 2} {
        error "the count of samples must be a whole number of 2 or more, not '$count'"
    }
    if {![file exists $config]} {
        error "no configuration $config"
    }
    set samples [samples $folder]
    if {[llength $samples] != $count} {
        error "$folder holds [llength $samples] samples, not $count"
    }
    set figures [spread [lmap sample $samples {dict get $sample fc_mhz}]]
    set checked [signoff_ratio $folder]
    if {abs($checked / [dict get $figures ratio] - 1) > 1e-6} {
        error "signoff's sigma/mean $checked differs from [dict get $figures ratio]"
    }
    set text [text $config $folder $samples $figures $checked]
    set out [open $output.part w]
    puts -nonewline $out $text
    close $out
    file rename -force $output.part $output
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh bench/mc_report.tcl CONFIG FOLDER SAMPLES OUTPUT"
        exit 2
    }
    if {[catch {kaktil::mc_report::write {*}$argv} figures]} {
        puts stderr "mc report: $figures"
        exit 1
    }
    dict with figures {}
    puts [format "mc report: mean %.4f MHz, sigma %.4f MHz, sigma/mean %.5f; wrote %s" $mean $sigma $ratio [lindex $argv 3]]
}

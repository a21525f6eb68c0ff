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

# the one value printed as "name = number", a positive one unless signed
proc kaktil::mc_report::printed {log name where {signed 0}} {
    set found [regexp -all -inline -line "^\[ \t\]*$name\[ \t\]*=\[ \t\]*(\\S*)" $log]
    if {[llength $found] != 2} {
        error "$where printed $name [expr {[llength $found] / 2}] times"
    }
    set number [lindex $found 1]
    if {![string is double -strict $number] || [catch {expr {abs($number) < 1e300 && ($signed || $number > 0)}} fits] || !$fits} {
        error "$where printed $name = '$number'"
    }
    return $number
}

# the samples of the mc bench in a folder of signoff sim, as a list of
# dicts: seed, corner, fc_mhz, fc0p7_mhz, offset_mv, and the codes (10 MHz
# and 0.7 MHz, each {C R G}) and cells that each ran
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
        set values {}
        foreach name {code_c code_r code_g} {
            set lets [regexp -all -inline -line "^\\s*let\\s+$name\\s*=\\s*(\\S+)\\s*$" $deck]
            if {[llength $lets] != 4} {
                error "the sample [file tail $run] sets $name [expr {[llength $lets] / 2}] times, not twice"
            }
            lappend values [lmap {line value} $lets {set value}]
        }
        lassign $values cs rs gs
        set code [lmap c $cs r $rs g $gs {list $c $r $g}]
        set log [slurp [file join $run run.log]]
        set where "the sample [file tail $run]"
        lappend found [dict create \
            seed $seed \
            corner [regsub {_sample_\d+$} [file tail $run] ""] \
            fc_mhz [printed $log fc_mhz $where] \
            fc0p7_mhz [printed $log fc0p7_mhz $where] \
            offset_mv [printed $log offset_mv $where 1] \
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

# the largest magnitude of a spread's values, as its index
proc kaktil::mc_report::largest {values figures} {
    set least [dict get $figures least]
    set greatest [dict get $figures greatest]
    if {abs([lindex $values $least]) > abs([lindex $values $greatest])} {
        return $least
    }
    return $greatest
}

# the names of the [[spec]] rows of a configuration and of the files that
# it includes, which are named from the project's root
proc kaktil::mc_report::config_rows {config} {
    variable root
    if {![file exists $config]} {
        error "no configuration $config"
    }
    set rows {}
    set table ""
    foreach line [split [slurp $config] \n] {
        if {[regexp {^\s*\[\[?\s*([\w.]+)\s*\]} $line -> table]} {
            continue
        }
        if {$table eq "" && [regexp {^\s*include\s*=(.*)$} $line -> paths]} {
            foreach {quoted path} [regexp -all -inline {"([^"]*)"} $paths] {
                lappend rows {*}[config_rows [file join $root $path]]
            }
        } elseif {$table eq "spec" && [regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
            lappend rows $name
        }
    }
    return $rows
}

# sigma/mean of a row as signoff wrote it in values.csv
proc kaktil::mc_report::signoff_ratio {folder {row cutoff_spread}} {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {
        error "$folder has no spec/values.csv"
    }
    set found {}
    foreach line [split [slurp $path] \n] {
        set cells [csv::split $line]
        if {[lindex $cells 0] eq $row} {
            lappend found [lindex $cells 2]
        }
    }
    if {![llength $found]} {
        error "spec/values.csv holds no row $row"
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "spec/values.csv holds the row $row as '[join $found ,]', not as one number"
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
    lassign [dict get $first code] ten low
    lassign $ten c r g
    lassign $low c_low r_low g_low
    set count [llength $samples]
    set cutoff [dict get $figures cutoff]
    set spread_low [dict get $figures low]
    set offset [dict get $figures offset]
    set least [lindex $samples [dict get $cutoff least]]
    set greatest [lindex $samples [dict get $cutoff greatest]]
    set largest [lindex $samples [dict get $offset largest]]
    set seeds [lmap sample $samples {dict get $sample seed}]
    set checked_low [dict get $checked low]
    if {$checked_low eq ""} {
        set checked_low "no row cutoff_spread_0p7 in $config"
    } else {
        set checked_low [format %.4g $checked_low]
    }
    set rows [list \
        "samples" "$count at [dict get $first corner]" \
        "mean of the cutoff (MHz)" [format %.4f [dict get $cutoff mean]] \
        "sigma (MHz)" [format %.4f [dict get $cutoff sigma]] \
        "sigma/mean" [format %.4g [dict get $cutoff ratio]] \
        "sigma/mean by signoff" [format %.4g [dict get $checked cutoff]] \
        "least cutoff (MHz)" [format "%.4f (seed %d)" [dict get $least fc_mhz] [dict get $least seed]] \
        "greatest cutoff (MHz)" [format "%.4f (seed %d)" [dict get $greatest fc_mhz] [dict get $greatest seed]] \
        "mean of the 0.7 MHz cutoff (MHz)" [format %.5f [dict get $spread_low mean]] \
        "sigma/mean at 0.7 MHz" [format %.4g [dict get $spread_low ratio]] \
        "sigma/mean at 0.7 MHz by signoff" $checked_low \
        "mean of the offset (mV)" [format %.3f [dict get $offset mean]] \
        "sigma of the offset (mV)" [format %.3f [dict get $offset sigma]] \
        "largest offset (mV)" [format "%+.3f (seed %d)" [dict get $largest offset_mv] [dict get $largest seed]]]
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
        "The cutoff spread is the mismatch spread of the -3 dB frequency of one biquad at the 10 MHz table code (C $c, R $r, G $g), with the 2 MOhm driver shunt and the bias block fed 10 uA from VDD. The same run measures the cutoff of the 0.7 MHz table code (C $c_low, R $r_low, G $g_low) and, at the operating point of the 10 MHz code, the offset of the output common mode against VOCM (node VA), with the 0 V load between the outputs. Each sample is one run of the mc bench with the kit's mismatch models at its own seed, and the specification's row cutoff_spread holds sigma over the mean of the 10 MHz cutoff. The figures come from the run given below, and the report is written only when signoff's figure of each spread row in the configuration agrees with the one computed here. The largest offset is the one of the largest magnitude." ""]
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
# sample of the count has its figures and signoff's sigma/mean agrees for
# cutoff_spread and for cutoff_spread_0p7 where the configuration has it.
# Returns the spreads of the cutoff, the 0.7 MHz cutoff and the offset.
proc kaktil::mc_report::write {config folder count output} {
    if {![string is integer -strict $count] || $count < 2} {
        error "the count of samples must be a whole number of 2 or more, not '$count'"
    }
    set rows [config_rows $config]
    set samples [samples $folder]
    if {[llength $samples] != $count} {
        error "$folder holds [llength $samples] samples, not $count"
    }
    set figures [dict create]
    foreach {key name} {cutoff fc_mhz low fc0p7_mhz offset offset_mv} {
        dict set figures $key [spread [lmap sample $samples {dict get $sample $name}]]
    }
    set offsets [lmap sample $samples {dict get $sample offset_mv}]
    dict set figures offset largest [largest $offsets [dict get $figures offset]]
    set checked [dict create cutoff [signoff_ratio $folder] low ""]
    if {"cutoff_spread_0p7" in $rows} {
        dict set checked low [signoff_ratio $folder cutoff_spread_0p7]
    }
    foreach {key row} {cutoff cutoff_spread low cutoff_spread_0p7} {
        set ratio [dict get $figures $key ratio]
        set value [dict get $checked $key]
        if {$value ne "" && abs($value / $ratio - 1) > 1e-6} {
            error "signoff's sigma/mean $value of the row $row differs from $ratio"
        }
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
    set cutoff [dict get $figures cutoff]
    set offset [dict get $figures offset]
    puts [format "mc report: mean %.4f MHz, sigma %.4f MHz, sigma/mean %.5f; at 0.7 MHz sigma/mean %.5f; offset mean %.3f mV, sigma %.3f mV; wrote %s" \
        [dict get $cutoff mean] [dict get $cutoff sigma] [dict get $cutoff ratio] [dict get $figures low ratio] \
        [dict get $offset mean] [dict get $offset sigma] [lindex $argv 3]]
}

source [file join [file dirname [file normalize [info script]]] .. sizing core_bench.tcl]

namespace eval kaktil::cm_loop {
    variable bench [file dirname [file normalize [info script]]]
    variable loads {noload load}
}

proc kaktil::cm_loop::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the netlist with the kaktil_biquad subcircuit broken at the IS drains:
# each XISP<k> on OUTP drains into the new port OUTPX, each XISN<k> on OUTN
# into OUTNX, both added at the end of the port list
proc kaktil::cm_loop::broken {text} {
    set lines [split $text \n]
    set found 0
    set inside 0
    set header -1
    set count [dict create P 0 N 0]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.subckt\s+kaktil_biquad(\s|$)} $line]} {
            incr found
            set inside 1
            set header $index
            continue
        }
        if {!$inside} {
            continue
        }
        if {$header == $index - 1 && [regexp {^\s*\+} $line]} {
            set header $index
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
            continue
        }
        if {[regexp -nocase {\mOUT[PN]X\M} $line]} {
            error "kaktil_biquad already has a node OUTPX or OUTNX: $line"
        }
        if {[regexp -nocase {^(\s*XIS([PN])\d+\s+)(\S+)(.*)$} $line -> head side drain rest]} {
            set side [string toupper $side]
            if {[string equal -nocase $drain OUT$side]} {
                lset lines $index "${head}OUT${side}X$rest"
                dict incr count $side
            }
        }
    }
    if {$found == 0} {
        error "the netlist has no subcircuit kaktil_biquad"
    }
    if {$found > 1} {
        error "the netlist defines kaktil_biquad $found times"
    }
    if {$inside} {
        error "the subcircuit kaktil_biquad has no .ends"
    }
    foreach side {P N} {
        if {[dict get $count $side] == 0} {
            error "kaktil_biquad has no IS slice (XIS$side<k>) with its drain on OUT$side"
        }
    }
    if {[dict get $count P] != [dict get $count N]} {
        error "kaktil_biquad has [dict get $count P] IS slices on OUTP and [dict get $count N] on OUTN"
    }

    # the new ports go before any parameters of the header
    set line [lindex $lines $header]
    if {[regexp -nocase -indices {\s(params:|\w+\s*=)} $line place]} {
        set cut [lindex $place 0]
        set line "[string range $line 0 $cut-1] OUTPX OUTNX[string range $line $cut end]"
    } else {
        set line "[string trimright $line] OUTPX OUTNX"
    }
    lset lines $header $line
    return [join $lines \n]
}

# the points {frequency re im} of a file that wrdata wrote with one scale
# and the names of its vectors
proc kaktil::cm_loop::points {path} {
    if {![file isfile $path]} {
        error "no loop data [file tail $path]"
    }
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0 0] ne "frequency" || [llength [lindex $lines 0]] != 3} {
        error "[file tail $path] does not start with the names frequency, t_re and t_im"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} {
            error "[file tail $path] has a line of [llength $line] fields: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "[file tail $path] has '$value' where a number belongs"
            }
        }
        lappend points $line
    }
    return $points
}

# an angle in degrees brought into (-180, 180]
proc kaktil::cm_loop::wrap {degrees} {
    set turned [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
    return [expr {$turned == -180.0 ? 180.0 : $turned}]
}

# dc (dB), fu (Hz), pm (degrees), lag (the greatest phase lag from DC
# where |T| > 1) and at (its frequency) of the return ratio T, and gm (the
# least |T| in dB where the phase passes an odd multiple of 180 degrees) if
# the sweep has one. The phase is unwrapped from the first point, which
# must lie within 10 degrees of 0, the DC phase of a positive T.
proc kaktil::cm_loop::figures {points} {
    set pi [expr {acos(-1)}]
    set count [llength $points]
    if {$count < 3} {
        error "the sweep has $count points"
    }
    set frequencies {}
    set levels {}
    set phases {}
    foreach point $points {
        lassign $point frequency re im
        set size [expr {hypot($re, $im)}]
        if {!($frequency > 0) || !($size > 0) || $size > 1e300} {
            error "T = $re + j $im at $frequency Hz"
        }
        set angle [expr {atan2($im, $re) * 180 / $pi}]
        if {[llength $phases]} {
            if {$frequency <= [lindex $frequencies end]} {
                error "the frequency does not rise at $frequency Hz"
            }
            set angle [expr {[lindex $phases end] + [wrap [expr {$angle - [lindex $phases end]}]]}]
        }
        lappend frequencies $frequency
        lappend levels [expr {20 * log10($size)}]
        lappend phases $angle
    }
    set dc [lindex $levels 0]
    if {abs([lindex $phases 0]) > 10} {
        error [format "the phase of T is %.1f degrees at %g Hz: the loop gain at DC is not positive, or the sweep starts above the first pole" [lindex $phases 0] [lindex $frequencies 0]]
    }
    if {$dc <= 0} {
        error [format "no 0 dB crossing: |T| is %.2f dB at %g Hz" $dc [lindex $frequencies 0]]
    }
    if {[lindex $levels end] >= 0} {
        error [format "no 0 dB crossing: |T| is still %.2f dB at %g Hz" [lindex $levels end] [lindex $frequencies end]]
    }

    # pm at each crossing of 0 dB downwards, in log f: the phase wrapped into
    # (-180, 180] against DC; a lag of 180 degrees or more where |T| > 1
    # marks a conditionally stable loop, and pm is then 180 less that lag
    set margins {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set above [lindex $levels $k]
        set below [lindex $levels $k+1]
        if {$above >= 0 && $below < 0} {
            set x [expr {$above / ($above - $below)}]
            set low [lindex $frequencies $k]
            set fu [expr {$low * pow([lindex $frequencies $k+1] / $low, $x)}]
            set phase [expr {[lindex $phases $k] + $x * ([lindex $phases $k+1] - [lindex $phases $k])}]
            lappend margins [expr {180 + [wrap $phase]}]
        }
    }
    set pm [tcl::mathfunc::min {*}$margins]

    set lag -1e9
    set at 0
    foreach frequency $frequencies level $levels phase $phases {
        if {$level > 0 && -$phase > $lag} {
            set lag [expr {-$phase}]
            set at $frequency
        }
    }
    if {$lag >= 180} {
        set pm [expr {min($pm, 180 - $lag)}]
    }
    set result [dict create dc $dc fu $fu pm $pm lag $lag at $at]

    # gain margin
    set gains {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set from [expr {([lindex $phases $k] - 180) / 360}]
        set to [expr {([lindex $phases $k+1] - 180) / 360}]
        if {floor($from) != floor($to)} {
            set turn [expr {max(floor($from), floor($to))}]
            set x [expr {($turn - $from) / ($to - $from)}]
            lappend gains [expr {abs([lindex $levels $k] + $x * ([lindex $levels $k+1] - [lindex $levels $k]))}]
        }
    }
    if {[llength $gains]} {
        dict set result gm [tcl::mathfunc::min {*}$gains]
    }
    return $result
}

# the names of the cutoffs that the deck's foreach runs
proc kaktil::cm_loop::names {deck} {
    if {![regexp -line {^\s*foreach\s+name\s+(.*?)\s*$} $deck -> names]} {
        error "the deck has no foreach over the names"
    }
    return $names
}

# the lines to print from the run folder: codes, the figures of each code
# and load, notes, and the least over codes and loads
proc kaktil::cm_loop::report {dir log names} {
    variable loads
    set lines {}
    set notes {}
    set margins {}
    set crossings {}
    set gains {}
    foreach name $names {
        set codes [regexp -all -inline -line "^\\s*code_$name\\s*=\\s*(\\d+) (\\d+) (\\d+)\\s*$" $log]
        if {[llength $codes] != 4} {
            error "the run printed code_$name [expr {[llength $codes] / 4}] times"
        }
        lappend lines "code_$name = [join [lrange $codes 1 3]]"
        foreach load $loads {
            set path [file join $dir cm_loop_${name}_$load.dat]
            if {[catch {figures [points $path]} result]} {
                error "$name, $load: $result"
            }
            dict with result {}
            lappend lines [format "dc_%s_%s = %.3f" $load $name $dc]
            lappend lines [format "fu_%s_%s = %.5e" $load $name $fu]
            lappend lines [format "pm_%s_%s = %.3f" $load $name $pm]
            if {[dict exists $result gm]} {
                lappend lines [format "gm_%s_%s = %.3f" $load $name $gm]
                lappend gains $gm
            }
            if {$lag >= 180} {
                lappend notes [format "cm_loop: conditionally stable at %s, %s: the phase lags %.1f degrees from DC at %.4g Hz, where |T| > 1" $name $load $lag $at]
            }
            lappend margins $pm
            lappend crossings $fu
        }
    }
    lappend lines {*}$notes
    lappend lines [format "pm_least = %.3f" [tcl::mathfunc::min {*}$margins]]
    lappend lines [format "fu_least = %.5e" [tcl::mathfunc::min {*}$crossings]]
    # a loop whose phase never passes 180 degrees has no gain margin to print
    if {[llength $gains]} {
        lappend lines [format "gm_least = %.3f" [tcl::mathfunc::min {*}$gains]]
    } else {
        lappend lines "cm_loop: the phase passes 180 degrees at no code and load, so gm_least is not printed"
    }
    return $lines
}

# the deck in the run folder: the template's title, the header and the
# broken netlist, then the template; returns the ngspice log
proc kaktil::cm_loop::run {template netlist header dir} {
    variable bench
    foreach path [list $template $netlist $header] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    set cells [broken [slurp $netlist]]
    set out [open [file join $dir cm_loop_cells.spice] w]
    puts $out $cells
    close $out
    foreach part {biquad_search.inc biquad_ac.inc filter_measure.inc} {
        file copy -force [file join $bench $part] $dir
    }
    file delete {*}[glob -nocomplain -directory $dir cm_loop_*.dat]

    # ngspice reads a .spiceinit from SPICE_USERINIT_DIR where signoff sets
    # it, and the kit's beside the deck otherwise
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        kaktil::core_bench::spiceinit $dir
    }
    set lines [split [slurp $template] \n]
    set head [list [lindex $lines 0] ".include \"[file normalize $header]\"" ".include cm_loop_cells.spice"]
    set log [kaktil::core_bench::run_deck $dir cm_loop [join [concat $head [lrange $lines 1 end]] \n]]
    foreach pattern {{no such vector} {unable to open} {not a valid} {aborted} {undefined parameter} {fatal}} {
        if {[regexp -nocase -line "^.*$pattern.*$" $log line]} {
            error "ngspice printed: $line"
        }
    }
    return $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set template [file join $kaktil::cm_loop::bench cm_loop.sp]
    if {[llength $argv] == 1} {
        set template [lindex $argv 0]
    } elseif {[llength $argv] > 1} {
        puts stderr "cm_loop: usage: tclsh bench/cm_loop.tcl ?TEMPLATE?"
        exit 1
    }
    if {[catch {
        foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set log [kaktil::cm_loop::run $template $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER) $env(SIGNOFF_DIR)]
        set lines [kaktil::cm_loop::report $env(SIGNOFF_DIR) $log [kaktil::cm_loop::names [kaktil::cm_loop::slurp $template]]]
    } problem]} {
        puts stderr "cm_loop: $problem"
        exit 1
    }
    puts [join $lines \n]
}

source [file join [file dirname [file normalize [info script]]] .. sizing core_bench.tcl]

namespace eval kaktil::cm_loop {
    variable bench [file dirname [file normalize [info script]]]
    variable loads {noload load}
}

# the statements of lines first to last, continuations joined and comments
# left out, as {tokens places}: each place is {line left right}, the line
# of a token and its columns, so that a token can be replaced where it
# stands
proc kaktil::cm_loop::statements {lines first last} {
    set statements {}
    set tokens {}
    set places {}
    for {set index $first} {$index <= $last} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[regexp {^\s*\+} $line]} {
            set from [expr {[string first + $line] + 1}]
        } else {
            if {[llength $tokens]} {
                lappend statements [list $tokens $places]
            }
            set tokens {}
            set places {}
            set from 0
        }
        foreach span [regexp -all -inline -indices -start $from {\S+} $line] {
            lassign $span left right
            lappend tokens [string range $line $left $right]
            lappend places [list $index $left $right]
        }
    }
    if {[llength $tokens]} {
        lappend statements [list $tokens $places]
    }
    return $statements
}

# the nodes and the model of an element line: the tokens after its name up
# to the first parameter, the last of them the model
proc kaktil::cm_loop::terminals {tokens} {
    set nodes {}
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0 || [string equal -nocase $token params:]} {
            break
        }
        lappend nodes [string tolower $token]
    }
    return [list [lrange $nodes 0 end-1] [string tolower [lindex $nodes end]]]
}

# the netlist with the kaktil_biquad subcircuit broken at the IS drains:
# the drain of each IS slice on OUTP moves to the new port OUTPX, and on
# OUTN to OUTNX, both added at the end of the port list. The slices are
# found by their nets, because an extracted netlist renumbers devices:
# VCM is the net that one cap_cmim couples to OUTP and another to OUTN
# (Cc), the IS gate lines are the nets that the channel of an
# sg13_lv_nmos joins to VCM (the switches), and an IS slice is an
# sg13_lv_nmos with its gate on a gate line and its drain on an output.
# Drain and source are taken in either order, as extraction may swap them.
proc kaktil::cm_loop::broken {text} {
    set lines [split $text \n]
    set found 0
    set header -1
    set first -1
    set last -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*\.subckt\s+kaktil_biquad(\s|$)} $line]} {
            incr found
            set header $index
            set first -1
            set last -1
            while {[regexp {^\s*\+} [lindex $lines $index+1]]} {
                incr index
            }
            set first [expr {$index + 1}]
            continue
        }
        if {$first >= 0 && $last < 0 && [regexp -nocase {^\s*\.ends\M} $line]} {
            set last [expr {$index - 1}]
        }
    }
    if {$found == 0} {
        error "the netlist has no subcircuit kaktil_biquad"
    }
    if {$found > 1} {
        error "the netlist defines kaktil_biquad $found times"
    }
    if {$last < 0} {
        error "the subcircuit kaktil_biquad has no .ends"
    }

    # ports
    set ports {}
    set words [lindex [statements $lines $header [expr {$first - 1}]] 0 0]
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports [string tolower $word]
    }
    foreach port {outp outn} {
        if {$port ni $ports} {
            error "kaktil_biquad has no port [string toupper $port]"
        }
    }

    # elements
    set devices {}
    foreach statement [statements $lines $first $last] {
        lassign $statement tokens places
        foreach token $tokens {
            if {[regexp -nocase {^OUT[PN]X$} $token]} {
                error "kaktil_biquad already has a node OUTPX or OUTNX: [join $tokens]"
            }
        }
        lappend devices [list [lindex $tokens 0] {*}[terminals $tokens] $places]
    }

    # VCM
    set coupled [dict create outp {} outn {}]
    foreach device $devices {
        lassign $device name nodes model
        if {$model eq "cap_cmim" && [llength $nodes] >= 2} {
            foreach {output other} [list {*}[lrange $nodes 0 1] {*}[lreverse [lrange $nodes 0 1]]] {
                if {[dict exists $coupled $output] && $other ni $ports} {
                    dict lappend coupled $output $other
                }
            }
        }
    }
    set middles {}
    foreach net [dict get $coupled outp] {
        if {$net in [dict get $coupled outn] && $net ni $middles} {
            lappend middles $net
        }
    }
    if {[llength $middles] == 0} {
        error "kaktil_biquad has no net that one cap_cmim couples to OUTP and another to OUTN (VCM)"
    }
    if {[llength $middles] > 1} {
        error "kaktil_biquad has [llength $middles] nets that cap_cmim couple to OUTP and OUTN: [join $middles {, }]"
    }
    set middle [lindex $middles 0]

    # gate lines
    set gates {}
    foreach device $devices {
        lassign $device name nodes model
        if {$model eq "sg13_lv_nmos" && [llength $nodes] == 4} {
            lassign $nodes drain gate source
            foreach {near far} [list $drain $source $source $drain] {
                if {$near eq $middle && $far ne $middle && $far ni $ports && $far ni $gates} {
                    lappend gates $far
                }
            }
        }
    }
    if {![llength $gates]} {
        error "no sg13_lv_nmos of kaktil_biquad joins VCM ($middle) to a gate line"
    }

    # slices
    set count [dict create P 0 N 0]
    foreach device $devices {
        lassign $device name nodes model places
        if {$model ne "sg13_lv_nmos" || [llength $nodes] != 4 || [lindex $nodes 1] ni $gates} {
            continue
        }
        set moved 0
        foreach position {0 2} {
            set node [lindex $nodes $position]
            if {$node ni {outp outn}} {
                continue
            }
            if {$moved} {
                error "the IS slice $name has its drain and source on the outputs"
            }
            set side [string toupper [string index $node end]]
            lassign [lindex $places $position+1] index left right
            lset lines $index [string replace [lindex $lines $index] $left $right OUT${side}X]
            dict incr count $side
            incr moved
        }
    }
    foreach side {P N} {
        if {[dict get $count $side] == 0} {
            error "kaktil_biquad has no IS slice, an sg13_lv_nmos with its gate on a gate line ([join [lsort $gates] {, }]) and its drain on OUT$side"
        }
    }
    if {[dict get $count P] != [dict get $count N]} {
        error "kaktil_biquad has [dict get $count P] IS slices on OUTP and [dict get $count N] on OUTN"
    }

    # the new ports go before any parameters of the header
    set index [expr {$first - 1}]
    set line [lindex $lines $index]
    if {[regexp -nocase -indices {\s(params:|\w+\s*=)} $line place]} {
        set cut [lindex $place 0]
        set line "[string range $line 0 $cut-1] OUTPX OUTNX[string range $line $cut end]"
    } else {
        set line "[string trimright $line] OUTPX OUTNX"
    }
    lset lines $index $line
    return [join $lines \n]
}

# the points {frequency re im} of a file that wrdata wrote with one scale
# and the names of its vectors
proc kaktil::cm_loop::points {path} {
    if {![file isfile $path]} {
        error "no loop data [file tail $path]"
    }
    set lines [split [string trim [kaktil::core_bench::slurp $path]] \n]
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
    set cells [broken [kaktil::core_bench::slurp $netlist]]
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
    set lines [split [kaktil::core_bench::slurp $template] \n]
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
        set lines [kaktil::cm_loop::report $env(SIGNOFF_DIR) $log [kaktil::cm_loop::names [kaktil::core_bench::slurp $template]]]
    } problem]} {
        puts stderr "cm_loop: $problem"
        exit 1
    }
    puts [join $lines \n]
}

package require sha256

namespace eval kaktil::cm_floor_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the specification's corners and two crossings, each a corner of the
    # configuration with its temperature and supply given to signoff sim,
    # which then adds no other at-values of the configuration's rows
    variable corners {tt slow fast ss_cold ff_hot}
    variable settings {
        tt {tt 27 1.2} slow {slow 85 1.08} fast {fast -40 1.32}
        ss_cold {slow -40 1.08} ff_hot {fast 85 1.08}
    }
    variable codes {0 1 2 3}
    variable limit 20.0
    variable runs {{in noload} {out noload} {in load} {out load}}
}

proc kaktil::cm_floor_report::slurp {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the vectors floor_g and floor_c of bench/cm_floor.inc, each one entry a
# code_r of 0 to 3, as a dict
proc kaktil::cm_floor_report::table {text} {
    set found [dict create]
    foreach {name low high} {floor_g 1 127 floor_c 0 3} {
        set lines [regexp -all -inline -line "^\\s*compose\\s+$name\\s+values\\s+(.*?)\\s*$" $text]
        if {[llength $lines] != 2} {
            error "the floor table sets $name [expr {[llength $lines] / 2}] times"
        }
        set values [lindex $lines 1]
        if {[llength $values] != 4} {
            error "the floor table holds [llength $values] values of $name, not 4"
        }
        foreach value $values {
            if {![string is integer -strict $value] || $value < $low || $value > $high} {
                error "the floor table holds $name '$value', not a whole number of $low to $high"
            }
        }
        dict set found $name $values
    }
    return $found
}

# the least ratio of G to the floor of its R over the rows of the committed
# code table (sizing/code_table.csv), and the cutoff of that row
proc kaktil::cm_floor_report::table_ratio {text table} {
    set least ""
    set header {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set cells [split $line ,]
        if {$header eq ""} {
            set header $cells
            foreach key {cutoff_MHz R G} {
                set column($key) [lsearch -exact $header $key]
                if {$column($key) < 0} {
                    error "the code table has no column $key"
                }
            }
            continue
        }
        set cutoff [lindex $cells $column(cutoff_MHz)]
        set r [lindex $cells $column(R)]
        set g [lindex $cells $column(G)]
        if {![string is integer -strict $r] || $r < 0 || $r > 3 || ![string is integer -strict $g] || $g < 1 || $g > 127} {
            error "the code table's row '$line' holds no R code of 0 to 3 and G of 1 to 127"
        }
        set ratio [expr {double($g) / [lindex [dict get $table floor_g] $r]}]
        if {$least eq "" || $ratio < [lindex $least 0]} {
            set least [list $ratio $cutoff]
        }
    }
    if {$least eq ""} {
        error "the code table holds no row"
    }
    return $least
}

# the figures of one line of signoff sim, "name=number, ..."
proc kaktil::cm_floor_report::figures {body where} {
    set found [dict create]
    foreach word [split $body ,] {
        set word [string trim $word]
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            error "$where: signoff printed '$word', not a figure, in: $body"
        }
        if {![string is double -strict $value] || ![expr {abs($value) < 1e300}]} {
            error "$where: signoff printed $name = '$value'"
        }
        if {[dict exists $found $name]} {
            error "$where: signoff printed $name twice"
        }
        dict set found $name $value
    }
    return $found
}

proc kaktil::cm_floor_report::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where printed no $name"
    }
    return [dict get $figures $name]
}

# the worst of the runs of one code (floor or below): its figure, and the
# direction and load of the run that sets it; the figure must be the
# largest of the runs' figures at the precision of the print
proc kaktil::cm_floor_report::code_figures {figures tag where} {
    variable runs
    set worst [figure $figures overshoot_${tag}_pct $where]
    set largest -1e300
    set place ""
    foreach run $runs {
        lassign $run way load
        set value [figure $figures overshoot_${way}_${load}_$tag $where]
        if {$value > $largest} {
            set largest $value
            set place "$way, $load"
        }
    }
    if {abs($worst - $largest) > 1e-4 * max(abs($largest), 1e-3)} {
        error "$where printed overshoot_${tag}_pct = $worst, but its worst run gave $largest"
    }
    return [list $worst $place]
}

# the runs of the bench cmfloor as signoff sim printed them, one line a
# corner and code_r: a dict corner -> code_r -> {floor {figure place}
# below {figure place}}, below empty at a floor of G = 1
proc kaktil::cm_floor_report::runs {text table} {
    variable corners
    variable codes
    variable settings
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match "cmfloor *" $line]} {
            continue
        }
        if {![regexp {^cmfloor (\w+) code_r=([-+0-9.eE]+)((?: \w+=[-+0-9.eE]+)*): (.*)$} $line -> base r extra body]} {
            error "signoff printed a line of cmfloor that does not name its corner and code_r: $line"
        }
        set extra [string trim $extra]
        set given [dict create]
        foreach word $extra {
            lassign [split $word =] key value
            dict set given $key $value
        }
        set corner ""
        dict for {label setting} $settings {
            lassign $setting setting_base temp vdd
            if {$setting_base eq $base && [dict size $given] == 2 && [dict exists $given temp] && [dict exists $given vdd]
                    && [string is double -strict [dict get $given temp]] && [dict get $given temp] == $temp
                    && [string is double -strict [dict get $given vdd]] && [dict get $given vdd] == $vdd} {
                set corner $label
            }
        }
        if {$corner eq ""} {
            error "signoff printed cmfloor at the corner [string trim "$base $extra"], which the report does not cover"
        }
        if {![string is double -strict $r] || $r != round($r) || round($r) ni $codes} {
            error "signoff printed cmfloor at code_r = $r, not an R code of 0 to 3"
        }
        set r [expr {int(round($r))}]
        set where "cmfloor at $corner, code_r $r"
        if {[dict exists $found $corner $r]} {
            error "$where: signoff printed two lines"
        }
        set values [figures $body $where]
        set g [lindex [dict get $table floor_g] $r]
        set c [lindex [dict get $table floor_c] $r]
        foreach {name want} [list code_floor $c g_floor $g] {
            if {[figure $values $name $where] != $want} {
                error "$where ran $name [dict get $values $name], where the floor table gives $want"
            }
        }
        set run [dict create floor [code_figures $values floor $where] below {}]
        if {$g > 1} {
            foreach {name want} [list code_below $c g_below [expr {$g - 1}]] {
                if {[figure $values $name $where] != $want} {
                    error "$where ran $name [dict get $values $name], not $want"
                }
            }
            dict set run below [code_figures $values below $where]
        } else {
            foreach name [dict keys $values] {
                if {[string match *below* $name]} {
                    error "$where printed $name, but a floor of G = 1 has no code below"
                }
            }
        }
        dict set found $corner $r $run
    }
    foreach corner $corners {
        foreach r $codes {
            if {![dict exists $found $corner $r]} {
                error "signoff printed no line of cmfloor at $corner, code_r $r"
            }
        }
    }
    return $found
}

# the problems of the runs: a floor figure of the limit or more at any
# corner, and a code below that stays under the limit at every corner
proc kaktil::cm_floor_report::problems {runs table} {
    variable corners
    variable codes
    variable limit
    set found {}
    foreach r $codes {
        set g [lindex [dict get $table floor_g] $r]
        set below {}
        foreach corner $corners {
            lassign [dict get $runs $corner $r floor] figure place
            if {!($figure < $limit)} {
                lappend found "R code $r, G $g overshoots $figure % at $corner ($place), not under [format %g $limit] %"
            }
            if {$g > 1} {
                lappend below [lindex [dict get $runs $corner $r below] 0]
            }
        }
        if {$g > 1 && !([tcl::mathfunc::max {*}$below] >= $limit)} {
            lappend found "R code $r, G [expr {$g - 1}] below the floor overshoots at most [tcl::mathfunc::max {*}$below] % over the corners, under [format %g $limit] %"
        }
    }
    return $found
}

proc kaktil::cm_floor_report::tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "'$args' failed: $output"
    }
    return [string trim $output]
}

proc kaktil::cm_floor_report::list_table {title header rows} {
    set lines [list [string trimright ".. list-table:: $title"] "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc kaktil::cm_floor_report::text {config printed floor runs table problems least} {
    variable root
    variable settings
    variable corners
    variable codes
    variable limit
    set floors {}
    set belows {}
    foreach r $codes {
        set g [lindex [dict get $table floor_g] $r]
        set c [lindex [dict get $table floor_c] $r]
        set row [list $r [expr {$r ? "1/[expr {2 ** $r}]" : 1}] $c $g [format %.4g [expr {$g * 2.0 ** (-$r)}]]]
        set below [list $r]
        foreach corner $corners {
            lassign [dict get $runs $corner $r floor] figure place
            lappend row [format "%.5g (%s)" $figure $place]
            if {$g > 1} {
                lassign [dict get $runs $corner $r below] figure place
                lappend below [format "%.5g (%s)" $figure $place]
            }
        }
        lappend floors $row
        if {$g > 1} {
            lappend belows [linsert $below 1 [expr {$g - 1}]]
        } else {
            lappend belows [list $r none - - -]
        }
    }
    set verdict [expr {[llength $problems] ? "fails: [join $problems {; }]" : "passes"}]
    set names {bench/cmfloor.sp bench/cmfb_code.inc bench/cmfb_measure.inc bench/biquad_ac.inc netlist/kaktil_biquad.spice}
    set floor [file normalize $floor]
    set inside [string range $floor [string length $root/] end]
    lappend names [expr {[string first $root/ $floor] == 0 ? $inside : $floor}]
    set files {}
    foreach name $names {
        lappend files "$name (SHA-256)" [sha2::sha256 -hex -filename [file join $root $name]]
    }
    set commit [tool git -C $root rev-parse --short HEAD]
    set changed [tool git -C $root status --porcelain -- {*}$names]
    if {$changed ne ""} {
        append commit ", with the files below changed or added in the working tree"
    }
    set run [concat [list \
        "commands" [join [lmap {label setting} $settings {
            format "``signoff sim %s cmfloor --corner %s --at temp=%s --at vdd=%s --at code_r=%s``" $config {*}$setting [join $codes ,]
        }] ", "] \
        "sign-off tool" [tool signoff --version] \
        "printed output" $printed \
        "commit" $commit] $files]
    set lines [list .. "   Generated by bench/cm_floor_report.tcl (make cmfloor) from the output of the run given below; do not edit." "" \
        "Common-mode code floor" "======================" "" \
        "The output common-mode loop holds only above a floor of sink current, so each R code has a least G, given in the floor table of the cmfloor bench. At each R code, at the corners of the specification and at two crossings (ss_cold, ss at -40 C and 1.08 V with the slow corner's MIM, and ff_hot, ff at 85 C and 1.08 V with the fast corner's MIM), the cmfloor bench applies that G with the C code of the code table for that R (C 0 at R = 1/2, which the code table does not use), steps the common-mode current at the outputs by G x 0.75 uA x 2^-R / 10 per output into and out of the outputs, with no load and with 1 pF from each output to VSS, and prints the worst overshoot of the output common mode. It then does the same at the G below the floor. Every floor figure must lie under [format %g $limit] %, and the code below must reach [format %g $limit] % at one corner at least, so that the floor is the least G that holds. An R code whose floor is G = 1 has no code below. Each figure is given with the direction and load of the run that sets it." "" \
        "The report $verdict." "" \
        [format "The committed code table lies at or above the floors, and its least G over the floor of its R is %.3f (%s MHz). The row cm_code_floor holds the same ratio on the codes that the tune search selects at each corner." {*}$least] ""]
    lappend lines {*}[list_table "Floor codes, worst overshoot (%)" \
        [list "R code" R C "G floor" "units (G x 2^-R)" {*}$corners] $floors]
    lappend lines {*}[list_table "Codes below the floor, worst overshoot (%)" \
        [list "R code" G {*}$corners] $belows]
    lappend lines Run --- ""
    set pairs {}
    foreach {name value} $run {
        lappend pairs [list $name $value]
    }
    lappend lines {*}[list_table "" {item value} $pairs]
    return [join $lines \n]
}

# the report of a printed output of signoff sim; returns its problems, and
# writes the report once every run has been read
proc kaktil::cm_floor_report::write {config printed output {floor ""}} {
    variable root
    if {$floor eq ""} {
        set floor [file join $root bench cm_floor.inc]
    }
    set table [table [slurp $floor]]
    set runs [runs [slurp $printed] $table]
    set problems [problems $runs $table]
    set least [table_ratio [slurp [file join $root sizing code_table.csv]] $table]
    lassign $least ratio cutoff
    if {$ratio < 1} {
        lappend problems "the code table's $cutoff MHz code lies below the floor of its R (G / floor [format %.3f $ratio])"
    }
    set text [text $config $printed $floor $runs $table $problems $least]
    set out [open $output.part w]
    puts -nonewline $out $text
    close $out
    file rename -force $output.part $output
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh bench/cm_floor_report.tcl CONFIG PRINTED OUTPUT \[FLOOR_TABLE\]"
        exit 2
    }
    if {[catch {kaktil::cm_floor_report::write {*}$argv} problems]} {
        puts stderr "cm floor report: $problems"
        exit 1
    }
    if {[llength $problems]} {
        puts stderr "cm floor report: [join $problems "\ncm floor report: "]"
        puts stderr "cm floor report: wrote [lindex $argv 2], which records the failure"
        exit 1
    }
    puts "cm floor report: every floor holds under [format %g $kaktil::cm_floor_report::limit] % and every code below reaches it; wrote [lindex $argv 2]"
}

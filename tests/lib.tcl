namespace eval kaktil::test {
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

proc kaktil::test::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc kaktil::test::record {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable misses
    if {$ok} {
        incr passed
        puts "ok    $name"
    } elseif {$name in $misses} {
        incr missed
        puts "miss  $name: $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# a check passes when its body returns without an error
proc kaktil::test::check {name body} {
    if {[catch {uplevel 1 $body} problem]} {
        record $name 0 $problem
    } else {
        record $name 1 ""
    }
}

proc kaktil::test::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc kaktil::test::near {value target tolerance what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    if {abs($value - $target) > $tolerance} {
        error "$what = $value, expected $target within $tolerance"
    }
}

# runs the leaf cell driver in Magic; returns {exit-code output}
proc kaktil::test::build_cell {words dir} {
    variable root
    variable magicrc
    set ::env(KAKTIL_CELL) $words
    set ::env(KAKTIL_OUT) $dir
    set code [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout make_cell.tcl] </dev/null 2>@1
    } output options]
    unset ::env(KAKTIL_CELL) ::env(KAKTIL_OUT)
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {
            set status 1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc kaktil::test::scratch {name} {
    variable root
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# the value of key=value on a SPICE line, in SI units
proc kaktil::test::spice_value {line key} {
    if {![regexp -nocase "\\m$key=(\[-+0-9.eE\]+)(\[a-zA-Z\]*)" $line -> number suffix]} {
        error "no $key= in '$line'"
    }
    set scale [dict create {} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "unknown suffix '$suffix' in '$line'"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# bounding box of a built cell in micrometres, as Magic reports it
# the bounding box of a built cell, or with fixed = 1 its abutment box,
# in um as Magic reads it
proc kaktil::test::cell_bbox {mag {fixed 0}} {
    variable magicrc
    set script [file join [scratch bbox] bbox.tcl]
    set out [open $script w]
    puts $out "load [file rootname [file normalize $mag]]"
    if {$fixed} {
        puts $out "units microns"
        puts $out "puts \"BBOX \[property FIXED_BBOX\]\""
    } else {
        puts $out "select top cell"
        puts $out "findbox"
        puts $out "puts \"BBOX \[box values\]\""
    }
    puts $out "quit -noprompt"
    close $out
    set output [exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1]
    if {![regexp {BBOX (\S+) (\S+) (\S+) (\S+)} $output -> x1 y1 x2 y2]} {
        error "no bounding box for $mag: $output"
    }
    return [list $x1 $y1 $x2 $y2]
}

# the extracted netlist that sign-off characterises
proc kaktil::test::extract {cell} {
    variable root
    exec signoff extract [file join $root signoff primitives.toml] $cell 2>@1
    set path [file join $root build extracted $cell.spice]
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# a device line of a netlist, picked by its terminals and model
proc kaktil::test::device {netlist pattern} {
    set found {}
    foreach line [split [slurp $netlist] \n] {
        if {[regexp -nocase $pattern $line]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines match '$pattern' in $netlist"
    }
    return [lindex $found 0]
}

# decks run and figures read by the benches' own procedures
namespace eval :: [list source [file join $kaktil::test::root sizing core_bench.tcl]]

proc kaktil::test::printed {log name} {
    kaktil::core_bench::value $log $name
}

proc kaktil::test::ngspice {deck dir} {
    kaktil::core_bench::spiceinit $dir
    kaktil::core_bench::run_deck $dir [file rootname [file tail $deck]] [slurp $deck]
}

# the leaf cell procedures, for their naming rules
foreach part {common mos_finger mim_unit guard_ring via} {
    namespace eval :: [list source [file join $kaktil::test::root layout leaf $part.tcl]]
}

foreach part {row guard_ring net_rows pair mirror cap_array slice_array stack side route busrow} {
    namespace eval :: [list source [file join $kaktil::test::root layout tiler $part.tcl]]
}

proc kaktil::test::variant_name {words} {
    set arguments [lrange $words 1 end]
    switch [lindex $words 0] {
        row {
            return [::kaktil::tiler::row_name {*}[lrange $arguments 0 3]]
        }
        pair {
            return [::kaktil::tiler::pair_name {*}[lrange $arguments 0 6]]
        }
        mirror {
            return [::kaktil::tiler::mirror_name {*}$arguments]
        }
        cap_array {
            return [::kaktil::tiler::cap_array_name {*}$arguments]
        }
        slice_array {
            return [::kaktil::tiler::slice_name {*}$arguments]
        }
        cap_bank {
            return [::kaktil::tiler::cap_bank_name {*}$arguments]
        }
        stack {
            return [::kaktil::tiler::stack_name {*}$arguments]
        }
        side {
            return [::kaktil::tiler::side_name {*}$arguments]
        }
        busrow {
            return [::kaktil::tiler::busrow_name {*}$arguments]
        }
        guard_ring {
            lassign $arguments kind cell spacing loops
            return [::kaktil::tiler::ring_name $cell $kind $loops]
        }
        mos_finger {
            lassign $arguments type w l tap
            return [::kaktil::mos_name $type $w $l [expr {$tap eq "" ? 1 : $tap}]]
        }
        mim_unit {
            lassign $arguments w l edge
            return [::kaktil::mim_name $w $l [expr {$edge eq "" ? 1 : $edge}]]
        }
        ring_segment {
            lassign $arguments kind shape length
            return [::kaktil::ring_name $kind $shape $length]
        }
        via {
            return [::kaktil::via_name {*}$arguments]
        }
        strap {
            lassign $arguments from to length rows
            return [::kaktil::strap_name $from $to $length [expr {$rows eq "" ? 1 : $rows}]]
        }
    }
    error "unknown leaf cell in $words"
}

# a row, a pair, a mirror, a slice array, a side cell and a finger without
# a body tie leave their body to a ring, so they are signed off only inside one
proc kaktil::test::signed_off {words} {
    lassign $words procedure type w l tap
    return [expr {$procedure ni {row pair mirror slice_array side} && !($procedure eq "mos_finger" && $tap ne "" && !$tap)}]
}

proc kaktil::test::listed_cells {config} {
    set text [slurp $config]
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "no cells list in $config"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} [string map {\" " "} $body]]
}


# rectangles of one Magic type in a .mag file
proc kaktil::test::mag_rects {mag type} {
    set rects {}
    set inside 0
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set inside [expr {$section eq $type}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

# a layout check run in Magic with its environment, as {exit-code output}
proc kaktil::test::run_check {script environment} {
    variable magicrc
    variable root
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root check $script] </dev/null 2>@1} output]
    foreach name [dict keys $environment] {
        unset ::env($name)
    }
    return [list $code $output]
}

# the line of one cell in a layout check's output, as {pass|fail text}
proc kaktil::test::cell_verdict {output cell} {
    if {![regexp -line "^(pass|fail) $cell: (.*)$" $output -> word text]} {
        error "no verdict for $cell: $output"
    }
    return [list $word $text]
}

# text with each key of edits replaced by its value; a key that the text
# lacks fails the check, which names what
proc kaktil::test::edited {text edits what} {
    foreach {old new} $edits {
        expect {[string first $old $text] >= 0} "$what has no '$old'"
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc kaktil::test::write_text {path text} {
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

# the case deck tests/cases/NAME.cir with its edits, in the scratch folder
# area/folder with the control-line file bench/BLOCK beside it
proc kaktil::test::case_deck {area folder name block edits} {
    variable root
    set dir [scratch $area/$folder]
    file copy [file join $root bench $block] $dir
    set text [edited [slurp [file join $root tests cases $name.cir]] $edits $name.cir]
    return [write_text [file join $dir $name.cir] $text]
}

# a case deck that must fail with the message and print none of the
# figures that the pattern matches at the start of a line
proc kaktil::test::case_fails {deck message figures} {
    set name [file tail $deck]
    set folder [file tail [file dirname $deck]]
    expect {[catch {ngspice $deck [file dirname $deck]}]} "$name in $folder passed"
    set log [slurp [file rootname $deck].out]
    expect {[string first $message $log] >= 0} "$name in $folder failed without '$message': [string range $log end-600 end]"
    expect {![regexp -line "^\\s*(?:$figures) = " $log]} "$name in $folder printed a figure"
}

# a bench deck's text run on a stand-in netlist in dir, with bench/*.inc
# beside it, vdd set and the stand-in included after the title line
# unless cell is 0; returns the log
proc kaktil::test::standin_bench {dir bench text standin cell} {
    variable root
    foreach path [glob [file join $root bench *.inc]] {
        file copy -force $path $dir
    }
    set head [list ".param vdd=1.2"]
    if {$cell} {
        lappend head ".include $standin"
    }
    set lines [split $text \n]
    set deck [write_text [file join $dir $bench.sp] [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]]
    return [ngspice $deck $dir]
}

# the stand-in of tests/cases/NAME.spice with changed .params and garbled
# text, written into dir; returns its path
proc kaktil::test::standin_copy {dir name parameters garble} {
    variable root
    set standin [slurp [file join $root tests cases $name.spice]]
    dict for {param value} $parameters {
        set count [regsub -line "^(\\.param .*\\m$param)=\\S+" $standin "\\1=$value" standin]
        expect {$count == 1} "the stand-in sets $param $count times"
    }
    set standin [edited $standin $garble "the stand-in"]
    return [write_text [file join $dir $name.spice] $standin]
}

# a value of an options dict, or its default
proc kaktil::test::option {options key default} {
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
}

# the biquad's netlist with the capacitor arrays that it instantiates, as
# cells.spice in dir; returns its path
proc kaktil::test::biquad_cells {dir} {
    variable root
    set text [slurp [file join $root netlist kaktil_biquad.spice]]
    set parts [list $text]
    foreach name [lsort -unique [regexp -all -inline {kaktil_caparray_\w+} $text]] {
        lappend parts [slurp [file join $root netlist $name.spice]]
    }
    return [write_text [file join $dir cells.spice] [join $parts \n]]
}

# the sources of the code inputs for the code {C R G} at 1.2 V
proc kaktil::test::code_sources {code} {
    lassign $code c r g
    set sources {}
    for {set k 0} {$k < 7} {incr k} {
        lappend sources "Vg$k g$k 0 [expr {($g >> $k) & 1 ? 1.2 : 0}]"
    }
    foreach {name value bit} [list r $r 0 r $r 1 c $c 0 c $c 1] {
        lappend sources "V$name$bit $name$bit 0 [expr {($value >> $bit) & 1 ? 1.2 : 0}]"
    }
    return $sources
}

# the device values that an op of the biquad printed as
# @n.xdut.DEVICE.nsg13_lv_Xmos[PART], as a dict by device and part; fails
# unless count devices printed
proc kaktil::test::device_values {log count} {
    set values [dict create]
    foreach {line device part value} [regexp -all -inline -line {^@n\.xdut\.(\w+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)$} $log] {
        expect {[string is double -strict $value]} "$device $part = '$value'"
        dict set values $device $part $value
    }
    expect {[dict size $values] == $count} "the op printed [dict size $values] devices, not $count"
    return $values
}

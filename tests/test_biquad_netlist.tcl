# netlist/kaktil_biquad.spice: kit devices only, and its 10 MHz table code
# at tt against the closed form and the sizing's supply figure

variable biquad_netlist [file join $root netlist kaktil_biquad.spice]
variable biquad_arrays {kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2}

# the instance lines of a netlist's subcircuits as {subcircuit line}
proc instance_lines {text} {
    set lines {}
    set inside ""
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set inside $name
        } elseif {[regexp {^\.ends} $line]} {
            set inside ""
        } elseif {$inside ne "" && ![regexp {^\s*(\*|$)} $line]} {
            lappend lines [list $inside $line]
        }
    }
    return $lines
}

# the element kinds that are not kit devices or own subcircuits
proc ideal_elements {text} {
    set found {}
    foreach entry [instance_lines $text] {
        lassign $entry subckt line
        # the model is the word before the first name=value
        set words [regexp -inline -all {\S+} $line]
        set first [lsearch -glob $words *=*]
        set model [lindex $words [expr {$first < 0 ? "end" : $first - 1}]]
        if {![string match -nocase x* $line]} {
            lappend found "$subckt: $line"
        } elseif {$model ni {sg13_lv_nmos sg13_lv_pmos cap_cmim} && ![string match kaktil_* $model]} {
            lappend found "$subckt: $line"
        }
    }
    return $found
}

# the lines that put m= on a subcircuit of the project's own
proc own_multipliers {text} {
    set found {}
    foreach entry [instance_lines $text] {
        set line [lindex $entry 1]
        if {[regexp {\mkaktil_\S+} $line] && [regexp -nocase {\mm\s*=} $line]} {
            lappend found $line
        }
    }
    return $found
}

check "biquad netlist: only kit devices and the project's own subcircuits" {
    set text [slurp $biquad_netlist]
    set found [ideal_elements $text]
    expect {[llength $found] == 0} "not a kit device: [join $found {; }]"
    expect {[llength [instance_lines $text]] > 200} "only [llength [instance_lines $text]] instance lines read"
    expect {[llength [own_multipliers $text]] == 0} "m= on an own subcircuit: [own_multipliers $text]"
}

check "biquad netlist: the check finds an ideal element and an m= on an own subcircuit" {
    set text ".subckt kaktil_biquad A B\nR1 A B 1k\nXM1 A B B B sg13_lv_nmos w=1u l=1u\nXI1 A B kaktil_inv m=2\n.ends"
    expect {[llength [ideal_elements $text]] == 1} "found [ideal_elements $text]"
    expect {[llength [own_multipliers $text]] == 1} "found [own_multipliers $text]"
    set text ".subckt kaktil_biquad A B\nXM1 A B B B nokit_nmos w=1u l=1u\n.ends"
    expect {[llength [ideal_elements $text]] == 1} "an unknown model passed"
}

check "biquad netlist: the ports are those of the biquad description" {
    expect {[regexp -line {^\.subckt kaktil_biquad (.*)$} [slurp $biquad_netlist] -> ports]} "no .subckt kaktil_biquad"
    expect {$ports eq "INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS"} "ports: $ports"
}

# the 10 MHz table code at tt: the cutoff, node A and the supply current
proc biquad_ten_tt {dir} {
    variable biquad_netlist
    variable biquad_arrays
    set include {}
    foreach cell $biquad_arrays {
        lappend include ".include [file normalize [file join [file dirname $biquad_netlist] $cell.spice]]"
    }
    file copy -force [file join $::kaktil::test::root bench filter_measure.inc] $dir
    set deck [join [list "biquad at the 10 MHz table code, tt" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".temp 27" {*}$include \
        ".include [file normalize $biquad_netlist]" \
        "Vdd vdd 0 1.2" "Iref vdd iref 10u" "Iin inn inp dc 0 ac 1" "Rs inp inn 2e6" "Vout outp outn 0" \
        "Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad" \
        "Vg0 g0 0 0" "Vg1 g1 0 1.2" "Vg2 g2 0 0" "Vg3 g3 0 0" "Vg4 g4 0 1.2" "Vg5 g5 0 1.2" "Vg6 g6 0 0" \
        "Vr0 r0 0 0" "Vr1 r1 0 0" "Vc0 c0 0 0" "Vc1 c1 0 0" \
        ".control" "set num_threads=1" "op" "let idd = -1e6 * i(vdd)" "let node_a = v(inp)" \
        {echo "idd_ua = $&idd"} {echo "node_a = $&node_a"} \
        "ac dec 40 10k 300meg" "let h = i(vout)" ".include filter_measure.inc" {echo "f3db = $&f3db"} \
        ".endc" ".end"] \n]
    set path [file join $dir ten.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    return [ngspice $path $dir]
}

namespace eval :: [list source [file join $root sizing size.tcl]]

check "biquad netlist: the 10 MHz code at tt against the closed form, node A and the sizing's supply" {
    set dir [scratch biquad_ten]
    set log [biquad_ten_tt $dir]
    set f3db [printed $log f3db]
    set idd [printed $log idd_ua]
    set node_a [printed $log node_a]
    # the closed form at the same code with the sizing's capacitances: the
    # bases of 28 and 44 floating units, twice per side
    set unit [expr {125.26e-15}]
    set caps [list [expr {2 * 28 * $unit}] [expr {2 * 44 * $unit}]]
    set closed [kaktil::sizing::cutoff [kaktil::sizing::size_devices] tt 50 0 0 $caps]
    set ratio [expr {$f3db / $closed}]
    puts "      netlist $f3db Hz, closed form $closed Hz, ratio $ratio; node A $node_a V; supply $idd uA"
    expect {$ratio > 1 / 1.4 && $ratio < 1.4} "cutoff $f3db Hz against the closed form's $closed Hz"
    # doc/sizing.rst (Dynamic range): 222 uA at tt, C0, G 50, with 70 uA
    # budgeted for bias, reference and common-mode feedback
    expect {abs($idd / 222.0 - 1) < 0.15} "supply $idd uA against the sizing's 222 uA"
    expect {abs($node_a - 0.30) < 0.05} "node A at $node_a V"
}

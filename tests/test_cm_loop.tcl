# readers of the biquad benches' and the cmfb bench's tests
foreach {name file} {deck_vector test_biquad_benches printed_code test_biquad_benches cmfb_parameters test_cmfb_bench} {
    if {[info procs $name] eq ""} {
        set text [slurp [file join $root tests $file.tcl]]
        if {![regexp "\nproc $name \{.*?\n\}\n" $text body]} {
            error "no procedure $name in tests/$file.tcl"
        }
        eval $body
    }
}

namespace eval :: [list source [file join $root bench cm_loop.tcl]]

variable cm_loop_names {0p7 1p5 2p5 5 10}

# the stand-in's slices as the bench finds them: ideal sg13_lv_nmos and
# cap_cmim of its own, the slices' gates on a gate line that a switch of
# 1 Ohm joins to VCM, and VCM coupled to each output by 1e-21 F, which
# leave the hand figures as they are
variable cm_loop_structure {
    ".subckt cm_loop_sink D G S gm=1u\nGsink D S G S {gm}\n.ends"
    ".subckt sg13_lv_nmos D G S B gm=0 r=1e15\nGsink D S G S {gm}\nRchannel D S {r}\n.ends\n.subckt cap_cmim A B w=1u l=1u\nCplate A B 1e-21\n.ends"
    "VSS cm_loop_sink gm=" "VSS VSS sg13_lv_nmos gm="
    "XISN1 OUTN line VSS VSS sg13_lv_nmos gm={cm_gsink}\n.ends"
    "XISN1 OUTN line VSS VSS sg13_lv_nmos gm={cm_gsink}\nXSIS0 VCM VDD line VSS sg13_lv_nmos r=1\nXCCP OUTP VCM cap_cmim\nXCCN OUTN VCM cap_cmim\n.ends"
}

# the stand-in netlist in dir: cmfb_standin.spice as cm_loop_core with its
# own loop off, then cm_loop_standin.spice in that structure with changed
# .params and edits
proc cm_loop_netlist {dir {parameters {}} {garble {}}} {
    variable cm_loop_structure
    set core [standin_copy $dir cmfb_standin {cmfb_gsense 0} {".subckt kaktil_biquad " ".subckt cm_loop_core "}]
    set loop [standin_copy $dir cm_loop_standin $parameters [concat $cm_loop_structure $garble]]
    return [write_text [file join $dir cells.spice] "[slurp $core]\n[slurp $loop]"]
}

# bench/cm_loop.tcl as signoff runs it, with the netlist and header given
# and dir as its run folder, on the template text where one is given;
# returns {exit-code stdout stderr}
proc cm_loop_run {dir netlist header {template ""}} {
    variable root
    set arguments {}
    if {$template ne ""} {
        lappend arguments [write_text [file join $dir template.sp] $template]
    }
    array set ::env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_DIR $dir]
    set code [catch {exec tclsh [file join $root bench cm_loop.tcl] {*}$arguments 2> [file join $dir stderr.txt]} output]
    unset ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_DIR)
    return [list $code $output [slurp [file join $dir stderr.txt]]]
}

# the bench on the stand-in in the scratch folder cm_loop/FOLDER. options:
# parameters (changed .params of cm_loop_standin.spice), garble (its old
# and new text), edits (old and new text of bench/cm_loop.sp)
proc cm_loop_standin_run {folder {options {}}} {
    variable root
    set dir [scratch cm_loop/$folder]
    set netlist [cm_loop_netlist $dir [option $options parameters {}] [option $options garble {}]]
    set header [write_text [file join $dir header.spice] ".param vdd=1.2"]
    set template ""
    if {[dict exists $options edits]} {
        set template [edited [slurp [file join $root bench cm_loop.sp]] [dict get $options edits] bench/cm_loop.sp]
    }
    return [cm_loop_run $dir $netlist $header $template]
}

proc cm_loop_passed {result} {
    lassign $result code output problem
    expect {$code == 0} "the bench failed: $problem"
    return $output
}

# a run that must fail with the message and print no figure
proc cm_loop_failed {result message} {
    lassign $result code output problem
    expect {$code != 0} "the bench passed"
    expect {[string first $message $problem] >= 0} "the bench failed without '$message': $problem"
    expect {![regexp -line {^\s*(pm|fu|dc|gm)_\w+\s*=} $output]} "the bench failed but printed a figure"
}

variable cm_loop_logs [dict create]
proc cm_loop_log {folder {options {}}} {
    variable cm_loop_logs
    if {![dict exists $cm_loop_logs $folder]} {
        dict set cm_loop_logs $folder [cm_loop_passed [cm_loop_standin_run $folder $options]]
    }
    return [dict get $cm_loop_logs $folder]
}

# the parameters of both stand-in files, with changes
proc cm_loop_parameters {{changes {}}} {
    variable root
    set parameters [dict merge [cmfb_parameters [file join $root tests cases cmfb_standin.spice]] \
        [cmfb_parameters [file join $root tests cases cm_loop_standin.spice]]]
    dict for {name value} $changes {
        expect {[dict exists $parameters $name]} "the stand-in has no parameter $name"
        dict set parameters $name $value
    }
    return $parameters
}

# the stand-in's return ratio by hand at C code c with cload (F) on each
# output, T0 / ((1 + s / w1) (1 + s / w2)) with w2 the line pole, as
# {dc_db fu pm}
proc cm_loop_hand {parameters c cload} {
    dict with parameters {}
    set pi [expr {acos(-1)}]
    set t0 [expr {2 * $cm_gsink * $cm_gsense * $cm_rline * $cmfb_rout}]
    set w1 [expr {1 / ($cmfb_rout * ($cmfb_cout + $cload))}]
    set line [expr {$cm_cline * [set cm_line$c]}]
    if {$line == 0} {
        set w [expr {$w1 * sqrt($t0 ** 2 - 1)}]
        set lag [expr {atan($w / $w1)}]
    } else {
        # |T| = 1 where x^2 / (w1 w2)^2 + x (1 / w1^2 + 1 / w2^2) = T0^2 - 1, x = w^2
        set w2 [expr {1 / ($cm_rline * $line)}]
        set a [expr {1 / ($w1 * $w2) ** 2}]
        set b [expr {1 / $w1 ** 2 + 1 / $w2 ** 2}]
        set w [expr {sqrt(2 * ($t0 ** 2 - 1) / ($b + sqrt($b ** 2 + 4 * $a * ($t0 ** 2 - 1))))}]
        set lag [expr {atan($w / $w1) + atan($w / $w2)}]
    }
    return [list [expr {20 * log10($t0)}] [expr {$w / (2 * $pi)}] [expr {180 - $lag * 180 / $pi}]]
}

# each printed figure against the hand value, the gain and fu within 1%
# and pm within tolerance (degrees), and the least figures against the
# printed ones; returns the pm of each name and load in order
proc cm_loop_agrees {log parameters names {tolerance 2}} {
    set margins {}
    set crossings {}
    foreach name $names {
        lassign [printed_code $log $name] c r g
        set line {}
        foreach load {noload load} cload {0 1e-12} {
            lassign [cm_loop_hand $parameters $c $cload] dc fu pm
            near [expr {10 ** (([printed $log dc_${load}_$name] - $dc) / 20) - 1}] 0 0.01 "dc_${load}_$name as a gain over the hand T0, less one"
            near [expr {[printed $log fu_${load}_$name] / $fu - 1}] 0 0.01 "fu_${load}_$name over the hand fu, less one"
            near [printed $log pm_${load}_$name] $pm $tolerance "pm_${load}_$name (C $c R $r G $g)"
            lappend margins [printed $log pm_${load}_$name]
            lappend crossings [printed $log fu_${load}_$name]
            lappend line [format "%s %.4g MHz %.3f deg (hand %.4g MHz %.3f deg)" $load \
                [expr {[printed $log fu_${load}_$name] / 1e6}] [printed $log pm_${load}_$name] [expr {$fu / 1e6}] $pm]
        }
        puts "      $name: C $c R $r G $g, [join $line {, }]"
    }
    near [printed $log pm_least] [tcl::mathfunc::min {*}$margins] 1e-9 pm_least
    near [printed $log fu_least] [tcl::mathfunc::min {*}$crossings] 1e-6 fu_least
    return $margins
}

check "cm loop bench: the template runs the search of cmfb.sp on its targets and table codes, then the loop" {
    variable root
    set text [slurp [file join $root bench cm_loop.sp]]
    set cmfb [slurp [file join $root bench cmfb.sp]]
    foreach vector {targets table_c table_r table_g} {
        expect {[deck_vector $text $vector] eq [deck_vector $cmfb $vector]} "cm_loop.sp and cmfb.sp differ in $vector"
    }
    expect {[kaktil::cm_loop::names $text] eq [kaktil::cm_loop::names $cmfb]} "cm_loop.sp and cmfb.sp run other names"
    set places {}
    foreach line {"option reltol=1e-3 trtol=7" ".include biquad_search.inc" ".include biquad_ac.inc"} {
        expect {[string first $line $cmfb] >= 0} "cmfb.sp has no '$line'"
        lappend places [string first $line $text]
    }
    lappend places [string first "ac dec 40 1 10g" $text]
    expect {[lsearch $places -1] < 0 && $places eq [lsort -integer $places]} "the search, the code set again and the loop runs are not in that order"
}

check "cm loop bench: the break moves the 7 IS slices of each output of the biquad's netlist onto OUTPX and OUTNX" {
    variable root
    set text [slurp [file join $root netlist kaktil_biquad.spice]]
    set broken [kaktil::cm_loop::broken $text]
    set before [split $text \n]
    set after [split $broken \n]
    expect {[llength $before] == [llength $after]} "the break changed the count of lines"
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $new 0]
        }
    }
    set expected [list .subckt {*}[lmap k {0 1 2 3 4 5 6} {list XISP$k XISN$k}]]
    expect {[lsort $changed] eq [lsort [concat {*}$expected]]} "changed lines: $changed"
    expect {[regexp -line {^\.subckt kaktil_biquad .* VDD VSS OUTPX OUTNX$} $broken]} "the ports OUTPX OUTNX are not at the end"
    expect {[regexp -all -line {^XISP\d+ OUTPX } $broken] == 7 && [regexp -all -line {^XISN\d+ OUTNX } $broken] == 7} "not 7 slices a side"
}

check "cm loop bench: the new ports go after a continued port list and before params, and a continued slice breaks in place" {
    set text [join {
        ".subckt kaktil_biquad INP INN"
        "+ OUTP OUTN VSS params: unit=1"
        "XA outp g VSS VSS sg13_lv_nmos w=1u"
        "XB VSS"
        "* between the lines"
        "+ g OUTN VSS SG13_LV_NMOS"
        "XC m G0 g VSS sg13_lv_nmos"
        "XD OUTP m cap_cmim w=1u l=1u"
        "XE m OUTN cap_cmim w=1u l=1u"
        ".ends"} \n]
    set broken [split [kaktil::cm_loop::broken $text] \n]
    expect {[lindex $broken 1] eq "+ OUTP OUTN VSS OUTPX OUTNX params: unit=1"} "header: [lindex $broken 1]"
    expect {[lindex $broken 2] eq "XA OUTPX g VSS VSS sg13_lv_nmos w=1u"} "slice: [lindex $broken 2]"
    expect {[lindex $broken 5] eq "+ g OUTNX VSS SG13_LV_NMOS"} "continued slice: [lindex $broken 5]"
    expect {[lrange $broken 6 end] eq [lrange [split $text \n] 6 end]} "the switch or the capacitors changed"
}

# the kaktil_biquad of a netlist as an extraction may write it: the body
# without comments and in reverse order, the elements named X0, X1 and so
# on, every net that is no port renamed by nets (a dict), and drain and
# source swapped on the MOS devices at places 0 and 1 modulo 4 of the
# reversed body
proc cm_loop_renumbered {text nets} {
    set lines [split $text \n]
    set header [lsearch -regexp $lines {^\.subckt kaktil_biquad }]
    set end [expr {$header + [lsearch -exact [lrange $lines $header end] .ends]}]
    set body [lreverse [lsearch -all -inline -not -regexp [lrange $lines $header+1 $end-1] {^\*}]]
    set count 0
    for {set index 0} {$index < [llength $body]} {incr index} {
        set line [lindex $body $index]
        if {![regexp {^X} $line]} {
            continue
        }
        set words [lrange $line 1 end]
        set cut [lsearch -regexp $words =]
        set nodes [lrange $words 0 [expr {$cut < 0 ? "end-1" : $cut - 2}]]
        set rest [lrange $words [llength $nodes] end]
        set nodes [lmap node $nodes {expr {[dict exists $nets $node] ? [dict get $nets $node] : $node}}]
        if {[lindex $rest 0] in {sg13_lv_nmos sg13_lv_pmos} && $index % 4 < 2} {
            set nodes [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
        }
        lset body $index [join [list X$count {*}$nodes {*}$rest]]
        incr count
    }
    return [join [concat [lrange $lines 0 $header] $body [lrange $lines $end end]] \n]
}

# the nets of kaktil_biquad that are no port, each as n<k>
proc cm_loop_nets {text} {
    set lines [split $text \n]
    set header [lsearch -inline -regexp $lines {^\.subckt kaktil_biquad }]
    set ports [lrange $header 2 end]
    set nets [dict create]
    set inside 0
    foreach line $lines {
        if {$line eq $header} {
            set inside 1
        } elseif {$line eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^X} $line]} {
            set words [lrange $line 1 end]
            set cut [lsearch -regexp $words =]
            foreach node [lrange $words 0 [expr {$cut < 0 ? "end-1" : $cut - 2}]] {
                if {$node ni $ports && ![dict exists $nets $node]} {
                    dict set nets $node n[dict size $nets]
                }
            }
        }
    }
    return $nets
}

check "cm loop bench: the biquad's netlist renumbered, its nets renamed and its drains and sources swapped breaks as the netlist does" {
    variable root
    set text [slurp [file join $root netlist kaktil_biquad.spice]]
    set nets [cm_loop_nets $text]
    foreach net {VCM LIS0 LIS6} {
        expect {[dict exists $nets $net]} "$net is not among the nets renamed"
    }
    set copy [cm_loop_renumbered $text $nets]
    expect {![regexp {\m(XIS[PN]\d|XSIS\d|XCC[PN]|LIS\d|VCM)\M} $copy]} "the copy still has the names of the slices, switches, capacitors or lines"
    set lines [split $copy \n]
    foreach pattern {{^X\d+ OUTP n\d+ VSS VSS sg13_lv_nmos } {^X\d+ VSS n\d+ OUTP VSS sg13_lv_nmos }
        {^X\d+ OUTN n\d+ VSS VSS sg13_lv_nmos } {^X\d+ VSS n\d+ OUTN VSS sg13_lv_nmos }} {
        expect {[llength [lsearch -all -regexp $lines $pattern]] >= 3} "fewer than 3 lines of '$pattern' in the copy"
    }
    set broken [kaktil::cm_loop::broken $copy]
    set expected [cm_loop_renumbered [kaktil::cm_loop::broken $text] $nets]
    set differing {}
    foreach got [split $broken \n] want [split $expected \n] {
        if {$got ne $want} {
            lappend differing "'$got' for '$want'"
        }
    }
    expect {![llength $differing]} "the copy broke otherwise: [join $differing {; }]"
    expect {[regexp -all -line {^X\d+ (OUTPX \S+ VSS|VSS \S+ OUTPX) VSS sg13_lv_nmos } $broken] == 7} "not 7 slices on OUTPX"
    expect {[regexp -all -line {^X\d+ (OUTNX \S+ VSS|VSS \S+ OUTNX) VSS sg13_lv_nmos } $broken] == 7} "not 7 slices on OUTNX"
}

check "cm loop bench: the renumbered netlist without its slices, switches or one capacitor Cc fails with the part that it lacks" {
    variable root
    set text [slurp [file join $root netlist kaktil_biquad.spice]]
    set nets [cm_loop_nets $text]
    foreach {pattern message} {
        {^XIS[PN]\d } "kaktil_biquad has no IS slice, an sg13_lv_nmos with its gate on a gate line (n"
        {^XISP\d } "and its drain on OUTP"
        {^XSIS\d } "no sg13_lv_nmos of kaktil_biquad joins VCM (n"
        {^XCCN } "no net that one cap_cmim couples to OUTP and another to OUTN (VCM)"
    } {
        set lines [lsearch -all -inline -not -regexp [split $text \n] $pattern]
        set copy [cm_loop_renumbered [join $lines \n] $nets]
        expect {[catch {kaktil::cm_loop::broken $copy} problem]} "the copy without $pattern broke"
        expect {[string first $message $problem] >= 0} "the copy without $pattern failed without '$message': $problem"
    }
}

check "cm loop bench: a single-pole loop on the stand-in gives T0, fu and PM by hand within 1% and 2 degrees, and the codes of tune.sp" {
    variable root
    variable cm_loop_names
    set log [cm_loop_log single]
    cm_loop_agrees $log [cm_loop_parameters] $cm_loop_names
    set dir [scratch cm_loop/tune]
    set tune [standin_bench $dir tune [slurp [file join $root bench tune.sp]] [cm_loop_netlist $dir] 1]
    foreach name $cm_loop_names {
        expect {[printed_code $log $name] eq [printed_code $tune $name]} "$name: cm_loop ran [printed_code $log $name], tune selected [printed_code $tune $name]"
    }
}

check "cm loop bench: a two-pole loop designed for 45 degrees gives T0, fu and PM by hand within 1% and 2 degrees" {
    variable cm_loop_names
    set changes {cm_cline 0.738445e-15}
    set parameters [cm_loop_parameters $changes]
    near [lindex [cm_loop_hand $parameters 0 0] 2] 45 0.01 "the hand PM of the design"
    cm_loop_agrees [cm_loop_log two_pole [list parameters $changes]] $parameters $cm_loop_names
}

# the line step of the C code that puts the hand PM without load at target
proc cm_loop_step_for {parameters c target} {
    set low 1e-4
    set high 1e2
    for {set n 0} {$n < 100} {incr n} {
        set step [expr {sqrt($low * $high)}]
        dict set parameters cm_line$c $step
        if {[lindex [cm_loop_hand $parameters $c 0] 2] > $target} {
            set low $step
        } else {
            set high $step
        }
    }
    return $step
}

# two cutoffs whose C codes differ: the first at 59.5 degrees without load,
# the second at 60.5, each run first and last; the load raises the PM of
# both, so the least is the first cutoff's in both orders
check "cm loop bench: pm_least takes 59.5 degrees over 60.5 at two codes, in both orders" {
    variable root
    variable cm_loop_names
    set single [cm_loop_log single]
    set first [lindex $cm_loop_names 0]
    set cfirst [lindex [printed_code $single $first] 0]
    set second ""
    foreach name [lrange $cm_loop_names 1 end] {
        if {[lindex [printed_code $single $name] 0] != $cfirst} {
            set second $name
            set csecond [lindex [printed_code $single $name] 0]
            break
        }
    }
    expect {$second ne ""} "every cutoff ends on C $cfirst"
    set changes [list cm_cline 0.738445e-15]
    set parameters [cm_loop_parameters $changes]
    dict set changes cm_line$cfirst [cm_loop_step_for $parameters $cfirst 59.5]
    dict set changes cm_line$csecond [cm_loop_step_for $parameters $csecond 60.5]
    set parameters [cm_loop_parameters $changes]

    set text [slurp [file join $root bench cm_loop.sp]]
    set cases {}
    foreach name [list $first $second] {
        set index [lsearch -exact $cm_loop_names $name]
        lappend cases [list $name {*}[lmap vector {targets table_c table_r table_g} {lindex [deck_vector $text $vector] $index}]]
    }
    set places {}
    foreach folder {threshold_forward threshold_reverse} {
        set edits [list "foreach name [join $cm_loop_names]" "foreach name [join [lmap item $cases {lindex $item 0}]]"]
        foreach vector {targets table_c table_r table_g} index {1 2 3 4} {
            lappend edits "compose $vector values [deck_vector $text $vector]" \
                "compose $vector values [join [lmap item $cases {lindex $item $index}]]"
        }
        set log [cm_loop_log $folder [list parameters $changes edits $edits]]
        set margins [cm_loop_agrees $log $parameters [lmap item $cases {lindex $item 0}] 0.05]
        near [printed $log pm_least] 59.5 0.05 "pm_least in $folder"
        near [printed $log pm_noload_$second] 60.5 0.05 "pm_noload_$second in $folder"
        lappend places [lsearch -exact -real $margins [tcl::mathfunc::min {*}$margins]]
        set cases [lreverse $cases]
    }
    expect {$places eq {0 2}} "the least stood at the places '$places' of the runs"
}

check "cm loop bench: a missing netlist, no kaktil_biquad, no IS slice, unequal sides and a garbled stand-in fail and print no figure" {
    set dir [scratch cm_loop/missing]
    write_text [file join $dir header.spice] ".param vdd=1.2"
    cm_loop_failed [cm_loop_run $dir [file join $dir none.spice] [file join $dir header.spice]] "no file"
    foreach {folder garble message} [list \
        no_subcircuit {".subckt kaktil_biquad " ".subckt kaktil_filter "} "no subcircuit kaktil_biquad" \
        no_slices {"XISP0 OUTP" "XISP0 INP" "XISP1 OUTP" "XISP1 INP"} "no IS slice, an sg13_lv_nmos with its gate on a gate line (line) and its drain on OUTP" \
        unequal {"XISN1 OUTN line VSS VSS sg13_lv_nmos gm=\{cm_gsink\}\n" ""} "2 IS slices on OUTP and 1 on OUTN" \
        garbled {"((V(OUTP,VSS) + V(OUTN,VSS)) / 2" "((V(OUTP,VSS) + V(OUTN,VSS) / 2"} "ngspice failed"] {
        cm_loop_failed [cm_loop_standin_run $folder [list garble $garble]] $message
    }
}

# the run folder of the single-pole loop, copied, with one output garbled
check "cm loop bench: a garbled, cut, headless or missing loop file and a missing code line fail the report" {
    variable root
    variable cm_loop_names
    set log [cm_loop_log single]
    set source [file join $root build tests cm_loop single]
    foreach {folder file old new message} {
        number cm_loop_5_load.dat "e+" "x+" "where a number belongs"
        cut cm_loop_0p7_noload.dat "" "" "the sweep has 0 points"
        headless cm_loop_2p5_load.dat "frequency" "f" "does not start with the names"
        missing cm_loop_10_noload.dat "" "" "no loop data"
        log "" "code_1p5 = " "code_1p5 is " "printed code_1p5 0 times"
    } {
        set dir [scratch cm_loop/report_$folder]
        foreach path [glob [file join $source cm_loop_*.dat]] {
            file copy $path $dir
        }
        set text $log
        if {$file eq ""} {
            set text [edited $log [list $old $new] "the log"]
        } elseif {$folder eq "missing"} {
            file delete [file join $dir $file]
        } elseif {$folder eq "cut"} {
            set path [file join $dir $file]
            write_text $path [lindex [split [slurp $path] \n] 0]
        } else {
            set path [file join $dir $file]
            write_text $path [edited [slurp $path] [list $old $new] $file]
        }
        expect {[catch {kaktil::cm_loop::report $dir $text $cm_loop_names} problem]} "the report in $folder passed"
        expect {[string first $message $problem] >= 0} "the report in $folder failed without '$message': $problem"
    }
}

# a return ratio sampled as the bench samples it, 40 points a decade from
# 1 Hz to 10 GHz: k times the product of the zeros' factors over the
# product of the poles', a number p for 1 + s / p and a pair {w zeta} for
# 1 + 2 zeta s / w + (s / w)^2, in rad/s; a negative p or zeta lies in the
# right half-plane
proc cm_loop_sampled {k zeros poles} {
    set points {}
    for {set n 0} {$n <= 400} {incr n} {
        set f [expr {10 ** ($n / 40.0)}]
        lassign [cm_loop_value $k $zeros $poles [expr {2 * acos(-1) * $f}]] re im
        lappend points [list $f $re $im]
    }
    return $points
}

proc cm_loop_value {k zeros poles w} {
    set re [expr {double($k)}]
    set im 0.0
    foreach roots [list $zeros $poles] power {1 -1} {
        foreach root $roots {
            if {[llength $root] == 2} {
                lassign $root w0 zeta
                set fr [expr {1 - ($w / $w0) ** 2}]
                set fi [expr {2 * $zeta * $w / $w0}]
            } else {
                set fr 1.0
                set fi [expr {$w / $root}]
            }
            if {$power > 0} {
                lassign [list [expr {$re * $fr - $im * $fi}] [expr {$re * $fi + $im * $fr}]] re im
            } else {
                set size [expr {$fr ** 2 + $fi ** 2}]
                lassign [list [expr {($re * $fr + $im * $fi) / $size}] [expr {($im * $fr - $re * $fi) / $size}]] re im
            }
        }
    }
    return [list $re $im]
}

# two poles in the right half-plane and a zero, as the output loop of the
# biquad breaks at the IS drains: the phase leads from DC to 268 degrees at
# the crossing, which is 92 degrees from -180, and passes 180 where |T| > 1
check "cm loop figures: a phase that leads past 180 degrees is wrapped against the DC phase at the crossing" {
    set pi [expr {acos(-1)}]
    set w0 [expr {2 * $pi * 30e3}]
    set z [expr {2 * $pi * 100e3}]
    set p [expr {2 * $pi * 1e9}]
    set figures [kaktil::cm_loop::figures [cm_loop_sampled 1000 [list $z] [list [list $w0 -0.5] $p]]]

    # crossing and phase turn by hand, by bisection in log w, with the phase
    # of the pair continuous from DC
    set phase {apply {{w0 z p w} {expr {(atan($w / $z) - atan2(-$w / $w0, 1 - ($w / $w0) ** 2) - atan($w / $p)) * 180 / acos(-1)}}}}
    set size {apply {{w0 z p w} {expr {1000 * hypot(1, $w / $z) / (hypot(1 - ($w / $w0) ** 2, $w / $w0) * hypot(1, $w / $p))}}}}
    foreach {what low high} {crossing 1e6 1e10 turn 1e4 1e6} {
        for {set n 0} {$n < 100} {incr n} {
            set w [expr {sqrt($low * $high)}]
            if {$what eq "crossing" ? [{*}$size $w0 $z $p $w] > 1 : [{*}$phase $w0 $z $p $w] < 180} {
                set low $w
            } else {
                set high $w
            }
        }
        set bisected($what) $w
    }
    set lead [{*}$phase $w0 $z $p $bisected(crossing)]
    set pm [expr {180 + $lead - 360}]
    set gm [expr {20 * log10([{*}$size $w0 $z $p $bisected(turn)])}]
    puts [format "      lead %.2f deg at %.4g MHz: pm %.3f (hand %.3f), gm %.3f dB (hand %.3f)" \
        $lead [expr {$bisected(crossing) / 2 / $pi / 1e6}] [dict get $figures pm] $pm [dict get $figures gm] $gm]
    expect {$lead > 180} "the hand phase at the crossing leads only $lead degrees"
    near [dict get $figures pm] $pm 0.05 pm
    near [expr {[dict get $figures fu] / ($bisected(crossing) / 2 / $pi) - 1}] 0 1e-3 "fu over the hand crossing, less one"
    near [dict get $figures dc] 60 1e-6 dc
    near [dict get $figures gm] $gm 0.05 gm
    expect {[dict get $figures lag] < 180} "the lead was taken for a lag of [dict get $figures lag] degrees"
}

# three poles and two zeros: the phase lags most at u = sqrt(r (3 r - 2) /
# (2 r - 3)) times the pole, r the ratio of zero to pole, where |T| is far
# above 1; the ratio is set for a lag of 179.5 and of 180.5 degrees
proc cm_loop_most_lag {ratio} {
    set u [expr {sqrt($ratio * (3 * $ratio - 2) / (2 * $ratio - 3))}]
    return [expr {(3 * atan($u) - 2 * atan($u / $ratio)) * 180 / acos(-1)}]
}

check "cm loop figures: a lag of 180.5 degrees where |T| > 1 is conditionally stable with pm -0.5, one of 179.5 is not" {
    set pi [expr {acos(-1)}]
    set pole [expr {2 * $pi * 1e3}]
    foreach target {179.5 180.5} {
        set low 1.6
        set high 100.0
        for {set n 0} {$n < 100} {incr n} {
            set ratio [expr {($low + $high) / 2}]
            if {[cm_loop_most_lag $ratio] < $target} {
                set low $ratio
            } else {
                set high $ratio
            }
        }
        set zero [expr {$ratio * $pole}]
        set figures [kaktil::cm_loop::figures [cm_loop_sampled 1e6 [list $zero $zero] [list $pole $pole $pole]]]
        puts [format "      zero at %.4f poles: lag %.3f deg (hand %.3f), pm %.3f" $ratio [dict get $figures lag] $target [dict get $figures pm]]
        near [dict get $figures lag] $target 0.05 "the greatest lag"
        if {$target < 180} {
            expect {[dict get $figures pm] > 80} "pm = [dict get $figures pm] without a lag of 180 degrees"
            continue
        }
        near [dict get $figures pm] [expr {180 - $target}] 0.05 "pm of the conditionally stable loop"

        # the report of a run folder with this loop at both loads
        set dir [scratch cm_loop/conditional]
        set rows [lmap point [cm_loop_sampled 1e6 [list $zero $zero] [list $pole $pole $pole]] {join $point}]
        foreach load {noload load} {
            write_text [file join $dir cm_loop_x_$load.dat] [join [list "frequency t_re t_im" {*}$rows] \n]
        }
        set lines [kaktil::cm_loop::report $dir "code_x = 0 0 1" x]
        expect {[lsearch -glob $lines "cm_loop: conditionally stable at x, noload: *"] >= 0} "no note in: [join $lines {; }]"
        near [printed [join $lines \n] pm_least] [dict get $figures pm] 1e-3 pm_least
    }
}

check "cm loop figures: no crossing, a loop still above 0 dB at 10 GHz, a negative DC gain and a garbled point fail" {
    set pi [expr {acos(-1)}]
    foreach {k poles message} [list \
        0.5 [list [expr {2 * $pi * 1e3}]] "no 0 dB crossing: |T| is -6.02 dB" \
        1e11 [list [expr {2 * $pi * 10}]] "no 0 dB crossing: |T| is still" \
        -100 [list [expr {2 * $pi * 1e3}]] "the loop gain at DC is not positive"] {
        expect {[catch {kaktil::cm_loop::figures [cm_loop_sampled $k {} $poles]} problem]} "T0 $k passed"
        expect {[string first $message $problem] >= 0} "T0 $k failed without '$message': $problem"
    }
    set points [cm_loop_sampled 100 {} [list [expr {2 * $pi * 1e3}]]]
    expect {[catch {kaktil::cm_loop::figures [lreplace $points 200 200 {1e5 nan 0}]}]} "a point of nan passed"
    expect {[catch {kaktil::cm_loop::figures [lreplace $points 200 200 [lindex $points 199]]}]} "a repeated frequency passed"
}

# the op of the biquad's netlist at the code, with 1 pF on each output; the
# values of the slices, M2P and the sense device XCA as a dict by device
proc cm_loop_operating {dir header cells code} {
    set prints {}
    for {set k 0} {$k < 7} {incr k} {
        lappend prints "print [join [lmap part {gm gds cgg cdd cjd cgdol} {format @n.xdut.xisp%d.nsg13_lv_nmos\[%s\] $k $part}]]"
        lappend prints "print @n.xdut.xisn$k.nsg13_lv_nmos\[cgg\]"
    }
    lappend prints "print [join [lmap part {gds cdd cjd cgdol} {format @n.xdut.xm2p.nsg13_lv_pmos\[%s\] $part}]]"
    lappend prints "print @n.xdut.xca.nsg13_lv_pmos\[cgg\]"
    set deck [write_text [file join $dir operating.cir] [join [list \
        "cm loop operating point with 1 pF on each output" \
        [slurp $header] ".include [file tail $cells]" \
        "Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad" \
        "Vdd vdd 0 1.2" "Iref vdd iref 10u" "Rs inp inn 2e6" "Vout outp outn 0" \
        "Cloadp outp 0 1p" "Cloadn outn 0 1p" {*}[code_sources $code] \
        ".control" "set num_threads=1" "option reltol=1e-5" "op" {*}$prints ".endc" ".end"] \n]]
    return [device_values [ngspice $deck $dir] 16]
}

proc cm_loop_within {ratio} {
    return [expr {$ratio >= 1 / 1.4 && $ratio <= 1.4}]
}

# fu by hand: gm_IS alpha / (2 pi C_out), alpha = 2 Cc / (2 Cc + C_line)
# with C_line the cgg of the active slices of both outputs, and C_out =
# 1 pF + Cc (1 - alpha) + the drain capacitances on OUTP (cdd, cjd and
# cgdol of every slice and of M2P) and the cgg of the sense device XCA. The
# kit's cap_cmim has 1.5 fF/um2 and 0.04 fF/um of perimeter at cap_typ.
check "cm loop bench: fu at tt, the 0.7 MHz code and 1 pF on the biquad's netlist against its operating point within a factor of 1.4" {
    variable root
    variable cm_loop_names
    set dir [scratch cm_loop/netlist]
    set cells [biquad_cells $dir]
    set header [write_text [file join $dir header.spice] ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2"]

    # the bench at the first cutoff alone, which takes the first entry of
    # each vector
    set template [slurp [file join $root bench cm_loop.sp]]
    set edits [list "foreach name [join $cm_loop_names]" "foreach name [lindex $cm_loop_names 0]"]
    set log [cm_loop_passed [cm_loop_run $dir $cells $header [edited $template $edits bench/cm_loop.sp]]]
    set name [lindex $cm_loop_names 0]
    set code [printed_code $log $name]
    set fu [printed $log fu_load_$name]

    set values [cm_loop_operating $dir $header $cells $code]
    set line [device $cells {^XCCP\s}]
    set w [expr {1e6 * [spice_value $line w]}]
    set l [expr {1e6 * [spice_value $line l]}]
    set cc [expr {1.5e-15 * $w * $l + 0.04e-15 * 2 * ($w + $l)}]
    set gm 0.0
    set gds 0.0
    set line_c 0.0
    set drain 0.0
    for {set k 0} {$k < 7} {incr k} {
        set slice [dict get $values xisp$k]
        if {([lindex $code 2] >> $k) & 1} {
            set gm [expr {$gm + [dict get $slice gm]}]
            set line_c [expr {$line_c + [dict get $slice cgg] + [dict get $values xisn$k cgg]}]
        }
        set gds [expr {$gds + [dict get $slice gds]}]
        set drain [expr {$drain + [dict get $slice cdd] + [dict get $slice cjd] + [dict get $slice cgdol]}]
    }
    set cascode [dict get $values xm2p]
    set drain [expr {$drain + [dict get $cascode cdd] + [dict get $cascode cjd] + [dict get $cascode cgdol] + [dict get $values xca cgg]}]
    set gds [expr {$gds + [dict get $cascode gds]}]
    set alpha [expr {2 * $cc / (2 * $cc + $line_c)}]
    set out [expr {1e-12 + $cc * (1 - $alpha) + $drain}]
    set pi [expr {acos(-1)}]
    set hand [expr {$gm * $alpha / (2 * $pi * $out)}]
    set pole [expr {$gds / (2 * $pi * $out)}]
    set ratio [expr {$fu / $hand}]
    puts [format "      code %s: gm_IS %.2f uS, Cc %.1f fF, C_line %.1f fF, alpha %.4f, drains %.1f fF, C_out %.1f fF" \
        $code [expr {1e6 * $gm}] [expr {1e15 * $cc}] [expr {1e15 * $line_c}] $alpha [expr {1e15 * $drain}] [expr {1e15 * $out}]]
    puts [format "      fu %.4g MHz against %.4g MHz by hand (ratio %.3f); R_out %.4g kOhm, output pole %.4g kHz" \
        [expr {$fu / 1e6}] [expr {$hand / 1e6}] $ratio [expr {1e-3 / $gds}] [expr {$pole / 1e3}]]
    expect {[cm_loop_within $ratio]} "fu_load_$name = $fu Hz lies a factor $ratio from the hand $hand Hz"
    expect {![cm_loop_within [expr {2 * $ratio}]] && ![cm_loop_within [expr {$ratio / 2}]]} "a factor of 2 passes the comparison"
    expect {$pole < $fu / 10} "the output pole $pole Hz lies within a decade of fu"
}

# two poles in the right half-plane and a zero, as at the biquad's low
# codes, where |T| lies above 1 as the phase passes 180 degrees: T scaled
# by 0.8 at one code and 0.9 at another lowers that margin by 20 log10 of
# the scale; the lesser scale gives gm_least, at the first code and then at
# the last
check "cm loop bench: gm_least takes the least gain margin over codes and loads, in both orders" {
    variable cm_loop_names
    set pi [expr {acos(-1)}]
    set base [cm_loop_sampled 1000 [list [expr {2 * $pi * 100e3}]] [list [list [expr {2 * $pi * 30e3}] -0.5] [expr {2 * $pi * 1e9}]]]
    set gm [dict get [kaktil::cm_loop::figures $base] gm]
    foreach {folder first last} {forward 0.8 0.9 reverse 0.9 0.8} {
        set dir [scratch cm_loop/gm_$folder]
        set log {}
        foreach name $cm_loop_names {
            append log "code_$name = 0 0 50\n"
            foreach load {noload load} {
                set scale 1.0
                if {$name eq [lindex $cm_loop_names 0] && $load eq "load"} {
                    set scale $first
                }
                if {$name eq [lindex $cm_loop_names end] && $load eq "noload"} {
                    set scale $last
                }
                set lines [list "frequency t_re t_im"]
                foreach point $base {
                    lassign $point f re im
                    lappend lines [format "%.10e %.10e %.10e" $f [expr {$scale * $re}] [expr {$scale * $im}]]
                }
                write_text [file join $dir cm_loop_${name}_$load.dat] [join $lines \n]
            }
        }
        set printed [join [kaktil::cm_loop::report $dir $log $cm_loop_names] \n]
        set hand [expr {$gm + 20 * log10(0.8)}]
        near [printed $printed gm_least] $hand 0.01 "gm_least in $folder"
        near [printed $printed gm_[expr {$folder eq "forward" ? "noload_[lindex $cm_loop_names end]" : "load_[lindex $cm_loop_names 0]"}]] [expr {$gm + 20 * log10(0.9)}] 0.01 "the margin scaled by 0.9 in $folder"
    }
}

check "cm loop bench: without a phase past 180 degrees at any code, gm_least is not printed" {
    variable cm_loop_names
    set dir [scratch cm_loop/gm_none]
    set base [cm_loop_sampled 1000 {} [list [expr {2 * acos(-1) * 1e3}]]]
    set log {}
    foreach name $cm_loop_names {
        append log "code_$name = 0 0 50\n"
        foreach load {noload load} {
            set lines [list "frequency t_re t_im"]
            foreach point $base {
                lappend lines [format "%.10e %.10e %.10e" {*}$point]
            }
            write_text [file join $dir cm_loop_${name}_$load.dat] [join $lines \n]
        }
    }
    set printed [join [kaktil::cm_loop::report $dir $log $cm_loop_names] \n]
    expect {![regexp -line {^gm_least\s*=} $printed]} "gm_least was printed for a loop without a phase past 180 degrees"
    expect {[string first "gm_least is not printed" $printed] >= 0} "no note of the missing gain margin"
}

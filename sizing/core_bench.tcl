# Bias and common-mode control here are ideal, which a study bench may have
# and a signed-off block may not. The output common mode is held by a 1 MH
# inductor to VOCM, which is open at every frequency of the AC and noise runs.

namespace eval kaktil::core_bench {
    variable thd_script [file join [file dirname [file dirname [file normalize [info script]]]] bench thd.py]
}

proc kaktil::core_bench::spiceinit {dir} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
}

proc kaktil::core_bench::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc kaktil::core_bench::run_deck {dir name text} {
    set deck [file join $dir $name.cir]
    set out [open $deck w]
    puts $out $text
    close $out
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $name.cir 2>@1} log]
    cd $here
    set file [open [file join $dir $name.out] w]
    puts $file $log
    close $file
    if {$code || [regexp -nocase -line {^\s*error} $log]} {
        error "ngspice failed on $name: [string range $log end-1500 end]"
    }
    return $log
}

# the one value printed as "name = number"
proc kaktil::core_bench::value {log name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $log]
    if {[llength $found] != 2} {
        error "the bench printed $name [expr {[llength $found] / 2}] times"
    }
    set number [lindex $found 1]
    if {![string is double -strict $number]} {
        error "the bench printed $name = '$number'"
    }
    return $number
}

# the kit's models hold a finger to at most 10 um, so a wider device is
# drawn as fingers (ng) and each current source as one finger a unit
proc kaktil::core_bench::fingers {width} {
    return [expr {max(1, int(ceil($width / 10e-6 - 1e-9)))}]
}

proc kaktil::core_bench::header {p} {
    dict with p {}
    if {![info exists w1n]} {
        set w1n $w1
    }
    return [subst {.lib cornerMOSlv.lib mos_$process
.temp $temp
.param vdd=$vdd i0=[expr {$code_g * $code_r * $unit}] w1=$w1 w1n=$w1n l1=$l1 w2=$w2 l2=$l2
.param w0=[expr {$code_g * $w0}] l0=$l0 wf=[expr {$code_g * $wf}] lf=$lf ws=[expr {$code_g * $ws}] ls=$ls
.param c1f=$c1f c2f=$c2f vocm=$vocm va=$va
Vdd vdd 0 {vdd}
XM1p bp bn ap 0 sg13_lv_nmos w={w1} l={l1} ng=[fingers $w1]
XM1n bn bp an 0 sg13_lv_nmos w={w1n} l={l1} ng=[fingers $w1n]
XM2p op vg2 bp bp sg13_lv_pmos w={w2} l={l2} ng=[fingers $w2]
XM2n on vg2 bn bn sg13_lv_pmos w={w2} l={l2} ng=[fingers $w2]
Vout op on 0
Lcm op cm 1e6
Vcm cm 0 {vocm}
}]
}

# step 1 alone: the M2 gate that puts node A at VA with ideal current
# sources, and the voltage of nodes A and B there
proc kaktil::core_bench::bias {p dir} {
    file mkdir $dir
    spiceinit $dir
    set head [header $p]
    set va [dict get $p va]
    set i0 [expr {[dict get $p code_g] * [dict get $p code_r] * [dict get $p unit]}]
    set i_f [expr {2 * $i0}]

    # step 1: node A at VA through the M2 gate
    set log [run_deck $dir bias [subst -nocommands {core bias with ideal sources
$head
I0p ap 0 {i0}
I0n an 0 {i0}
IFp vdd bp {2*i0}
IFn vdd bn {2*i0}
ISp op 0 {i0}
ISn on 0 {i0}
Vg2 vg2 0 0.3
.control
set num_threads=1
dc vg2 -0.4 0.9 0.002
meas dc vg2_a find v(vg2) when v(ap)=$va cross=1
set gate2 = \$&vg2_a
alter vg2 dc = \$&vg2_a
op
print v(ap) v(bp) v(op)
let va_out = v(ap)
let vb_out = v(bp)
echo "node_a = \$&va_out"
echo "node_b = \$&vb_out"
echo "gate_2 = \$gate2"
.endc
.end}]]
    set vg2 [value $log gate_2]
    set node_a [value $log node_a]
    set node_b [value $log node_b]
    return [dict create vg2 $vg2 node_a $node_a node_b $node_b]
}

# step 2: gate of each current source at its own drain voltage; returns the
# step 1 figures with the three gate lines
proc kaktil::core_bench::gates {p dir} {
    set head [header $p]
    set i0 [expr {[dict get $p code_g] * [dict get $p code_r] * [dict get $p unit]}]
    set i_f [expr {2 * $i0}]
    set operating [bias $p $dir]
    dict with operating {}
    set units [dict get $p code_g]
    set vocm [dict get $p vocm]
    set log [run_deck $dir gates [subst -nocommands {gates of the current sources
$head
XI0 d0 g0 0 0 sg13_lv_nmos w={w0} l={l0} ng=$units
Vd0 d0 0 $node_a
Vg0 g0 0 0.3
XIF df gf vdd vdd sg13_lv_pmos w={wf} l={lf} ng=$units
Vdf df 0 $node_b
Vgf gf 0 0.6
XIS ds gs 0 0 sg13_lv_nmos w={ws} l={ls} ng=$units
Vds ds 0 $vocm
Vgs gs 0 0.3
Vg2 vg2 0 0
.control
set num_threads=1
dc vg0 0 1.2 0.0005
let i_0 = -i(vd0)
meas dc m_gate0 find v(g0) when i_0=$i0 cross=1
set gate0 = \$&m_gate0
dc vgf 1.2 0 -0.0005
let i_f = i(vdf)
meas dc m_gatef find v(gf) when i_f=$i_f cross=1
set gatef = \$&m_gatef
dc vgs 0 1.2 0.0005
let i_s = -i(vds)
meas dc m_gates find v(gs) when i_s=$i0 cross=1
set gates = \$&m_gates
echo "gate_0 = \$gate0"
echo "gate_f = \$gatef"
echo "gate_s = \$gates"
.endc
.end}]]
    foreach name {gate_0 gate_f gate_s} {
        dict set operating $name [value $log $name]
    }
    return $operating
}

# the core with real current sources on ideal gate lines, and its capacitors
proc kaktil::core_bench::core_lines {p operating} {
    dict with operating {}
    set units [dict get $p code_g]
    set capacitors "C1 ap an {c1f}\nC2 bp bn {c2f}"
    if {[dict exists $p capacitors]} {
        set capacitors [dict get $p capacitors]
    }
    return [subst -nocommands {Vg2 vg2 0 $vg2
Vb0 vb0 0 $gate_0
Vbf vbf 0 $gate_f
Vbs vbs 0 $gate_s
XI0p ap vb0 0 0 sg13_lv_nmos w={w0} l={l0} ng=$units
XI0n an vb0 0 0 sg13_lv_nmos w={w0} l={l0} ng=$units
XIFp bp vbf vdd vdd sg13_lv_pmos w={wf} l={lf} ng=$units
XIFn bn vbf vdd vdd sg13_lv_pmos w={wf} l={lf} ng=$units
XISp op vbs 0 0 sg13_lv_nmos w={ws} l={ls} ng=$units
XISn on vbs 0 0 sg13_lv_nmos w={ws} l={ls} ng=$units
$capacitors}]
}

# p: dict of process temp vdd code_g code_r unit w1 l1 w2 l2 w0 l0 wf lf ws ls
# c1f c2f vocm va, and w1n for an M1 of the negative half that differs and
# capacitors for the capacitor arrays as netlist lines in place of C1 and C2;
# returns a dict of the operating point, f3db and, unless noise is 0, the
# noise with each device's noise factor and flicker corner
proc kaktil::core_bench::run {p dir {noise 1}} {
    set head [header $p]
    set operating [gates $p $dir]
    dict with operating {}
    set units [dict get $p code_g]
    set vocm [dict get $p vocm]
    set noise_lines ""
    if {$noise} {
        set noise_lines "noise v(nout) iin dec 100 10k 10meg\nsetplot noise2\nlet noise_power = onoise_total^2\necho \"noise_power = \$&noise_power\""
    }

    # step 3: the core with real current sources
    set core [core_lines $p $operating]
    set log [run_deck $dir core [subst -nocommands {folded core, real current sources on ideal gate lines
$head
$core
Iin ap an dc 0 ac 1
Hn nout 0 Vout 1
.control
set num_threads=1
op
let va_out = v(ap)
let vb_out = v(bp)
let i1 = @n.xm1p.nsg13_lv_nmos[ids]
let i2 = @n.xm2p.nsg13_lv_pmos[ids]
let ilcm = i(vcm)
echo "node_a = \$&va_out"
echo "node_b = \$&vb_out"
echo "current_1 = \$&i1"
echo "current_2 = \$&i2"
echo "current_cm = \$&ilcm"
ac dec 100 10k 200meg
let h = mag(i(vout))
let h_dc = h[0]
echo "gain_dc = \$&h_dc"
let h_3db = 0.70711 * h_dc
meas ac m_f3db when h=h_3db fall=1
meas ac m_peak max h
let f3x = 3 * m_f3db
meas ac m_h3 find h at=\$&f3x
let att = 20 * log10(h_dc / m_h3)
echo "att3x = \$&att"
set f3 = \$&m_f3db
set hp = \$&m_peak
echo "f3db = \$f3"
echo "h_peak = \$hp"
$noise_lines
.endc
.end}]]
    set result [dict create vg2 $vg2 gate_0 $gate_0 gate_f $gate_f gate_s $gate_s]
    foreach name {node_a node_b current_1 current_2 current_cm gain_dc f3db h_peak att3x} {
        dict set result $name [value $log $name]
    }
    if {!$noise} {
        return $result
    }
    dict set result noise_power [value $log noise_power]

    # step 4: drain-current noise of each device alone at its bias, at
    # 10 kHz and 10 MHz, for the white level and the flicker corner
    # one noise analysis per device; each leaves its spectrum in plot noiseN
    set analyses {}
    set plot 1
    foreach {device output} {M1 o1 M2 o2 I0 o0 IF of IS os} {
        append analyses "noise v($output) vg2 lin 2 10k 10meg\n"
        append analyses "let s_low = noise$plot.onoise_spectrum\[0\]^2\n"
        append analyses "let s_high = noise$plot.onoise_spectrum\[1\]^2\n"
        append analyses "echo \"low_$device = \$&s_low\"\n"
        append analyses "echo \"high_$device = \$&s_high\"\n"
        incr plot 2
    }
    set ng1 [fingers [dict get $p w1]]
    set ng2 [fingers [dict get $p w2]]
    set noise_log [run_deck $dir noise [subst -nocommands {drain noise of the core devices
$head
Vg2 vg2 0 dc $vg2 ac 1
Vna na 0 $node_a
Vnb nb 0 $node_b
Vno no 0 $vocm
Vb0 vb0 0 $gate_0
Vbf vbf 0 $gate_f
Vbs vbs 0 $gate_s
XN1 d1 nb na 0 sg13_lv_nmos w={w1} l={l1} ng=$ng1
V1 nb d1 0
H1 o1 0 V1 1
XN2 d2 vg2 nb nb sg13_lv_pmos w={w2} l={l2} ng=$ng2
V2 d2 no 0
H2 o2 0 V2 1
XN0 d0 vb0 0 0 sg13_lv_nmos w={w0} l={l0} ng=$units
V0 na d0 0
H0 o0 0 V0 1
XNF df vbf vdd vdd sg13_lv_pmos w={wf} l={lf} ng=$units
VF df nb 0
HF of 0 VF 1
XNS ds vbs 0 0 sg13_lv_nmos w={ws} l={ls} ng=$units
VS no ds 0
HS os 0 VS 1
.control
set num_threads=1
op
let gm1 = @n.xn1.nsg13_lv_nmos[gm]
let gm2 = @n.xn2.nsg13_lv_pmos[gm]
let gm0 = @n.xn0.nsg13_lv_nmos[gm]
let gmf = @n.xnf.nsg13_lv_pmos[gm]
let gms = @n.xns.nsg13_lv_nmos[gm]
echo "gm_M1 = \$&gm1"
echo "gm_M2 = \$&gm2"
echo "gm_I0 = \$&gm0"
echo "gm_IF = \$&gmf"
echo "gm_IS = \$&gms"


$analyses
.endc
.end}]]
    set kt [expr {1.380649e-23 * ([dict get $p temp] + 273.15)}]
    foreach device {M1 M2 I0 IF IS} {
        set gm [value $noise_log gm_$device]
        set low [value $noise_log low_$device]
        set high [value $noise_log high_$device]
        # S(f) = white (1 + corner / f), fitted at 10 kHz and 10 MHz
        set flicker [expr {($low - $high) / (1 / 1e4 - 1 / 1e7)}]
        set white [expr {$high - $flicker / 1e7}]
        dict set result gamma_$device [expr {$white / (4 * $kt * abs($gm))}]
        dict set result corner_$device [expr {$flicker / $white}]
    }
    return $result
}

# step 5: a tone of a peak amplitude per half into the inputs, on a fixed
# step; the output current after two settling periods goes to
# bench/thd.py for eight periods; returns {thd fundamental}, the fundamental
# as the peak output per half
proc kaktil::core_bench::tone {p operating dir amplitude {frequency 2e6} {step 0.5n}} {
    set head [header $p]
    set period [expr {1.0 / $frequency}]
    set start [expr {2 * $period}]
    set stop [expr {10 * $period}]
    set name tone_[format %.4e $amplitude]
    set core [core_lines $p $operating]
    run_deck $dir $name [subst -nocommands {folded core with a tone
$head
$core
Iin ap an dc 0 sin(0 $amplitude $frequency)
.control
set num_threads=1
tran $step $stop $start $step
linearize
let iout = i(vout)
wrdata $name.txt iout
fourier $frequency iout
.endc
.end}]
    variable thd_script
    set log [exec python3 $thd_script [file join $dir $name.txt] $frequency 8 2>@1]
    return [list [value $log thd] [value $log fundamental]]
}

# the amplitude at a THD from points {amplitude thd fundamental}: the two
# points nearest the THD in log, joined by a power law; returns
# {amplitude fundamental}
proc kaktil::core_bench::at_thd {points limit} {
    if {[llength $points] < 2} {
        error "[llength $points] points, two are needed"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "a point is not {amplitude thd fundamental}: '$point'"
        }
        foreach number $point {
            if {![string is double -strict $number] || $number <= 0} {
                error "a point holds '$number', not a positive number"
            }
        }
    }
    set sorted [lsort -real -command [list apply {{limit a b} {
        set da [expr {abs(log([lindex $a 1] / $limit))}]
        set db [expr {abs(log([lindex $b 1] / $limit))}]
        expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}
    }} $limit] $points]
    lassign [lindex $sorted 0] a1 t1 f1
    lassign [lindex $sorted 1] a2 t2 f2
    if {$a1 == $a2 || $t1 == $t2} {
        error "two points at one amplitude or one THD"
    }
    set exponent [expr {log($t2 / $t1) / log($a2 / $a1)}]
    set amplitude [expr {$a1 * pow($limit / $t1, 1.0 / $exponent)}]
    set fraction [expr {log($amplitude / $a1) / log($a2 / $a1)}]
    set fundamental [expr {$f1 * pow($f2 / $f1, $fraction)}]
    return [list $amplitude $fundamental]
}

# the 1% THD point from at most three transients: the guess, then the
# square law from it, then the power law through the two
proc kaktil::core_bench::thd_point {p operating dir guess {limit 0.01}} {
    set points {}
    set amplitude $guess
    for {set run 1} {$run <= 3} {incr run} {
        lassign [tone $p $operating $dir $amplitude] distortion fundamental
        lappend points [list $amplitude $distortion $fundamental]
        if {$run == 1} {
            set amplitude [expr {$amplitude * sqrt($limit / $distortion)}]
        } else {
            set amplitude [lindex [at_thd $points $limit] 0]
        }
    }
    lassign [at_thd $points $limit] amplitude fundamental
    return [dict create amplitude $amplitude peak $fundamental points $points]
}

# a gate-line voltage into both halves of the core, with the line's devices
# in the positive half wider by a fraction; each output is held at VOCM by
# its own source, so the difference of the two is what the mismatch lets
# through. returns the differential over the common-mode output current
proc kaktil::core_bench::gate_leak {p operating dir line mismatch {frequency 1e6}} {
    set head [header $p]
    set head [regsub -line {^Vout op on 0$} $head "Vop op cm 0\nVon on cm 0"]
    set head [regsub -line {^Lcm op cm 1e6\n} $head ""]
    set core [core_lines $p $operating]
    set device [dict get {vb0 XI0p vbf XIFp vbs XISp} $line]
    set pattern [format {^(%s .* w=)\{(\w+)\}} $device]
    set core [regsub -line $pattern $core [format {\1{\2*%s}} [expr {1 + $mismatch}]]]
    set core [regsub -line "^(V[string range $line 1 end] $line 0) (\\S+)$" $core "\\1 dc \\2 ac 1"]
    set log [run_deck $dir leak_$line [subst -nocommands {gate-line leak through mismatch
$head
$core
.control
set num_threads=1
ac lin 1 $frequency $frequency
let differential = mag(i(vop) - i(von)) / 2
let common = mag(i(vop) + i(von)) / 2
echo "differential = \$&differential"
echo "common = \$&common"
.endc
.end}]]
    return [expr {[value $log differential] / [value $log common]}]
}

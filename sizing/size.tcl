set here [file dirname [file normalize [info script]]]
source [file join $here gmid_table.tcl]
source [file join $here closed_form.tcl]
source [file join $here core_bench.tcl]
source [file join $here .. layout rules.tcl]

namespace eval kaktil::sizing {
    variable folder [file dirname [file normalize [info script]]]
    variable charge 1.602176634e-19

    # the specification's corners, with the MIM density of each
    variable corners {
        tt {process tt temp 27 vdd 1.2 cap 1.0}
        slow {process ss temp 85 vdd 1.08 cap 1.1}
        fast {process ff temp -40 vdd 1.32 cap 0.9}
    }
    # corners at which the capacitor switches are sized as well
    variable switch_corners {
        ss_cold {process ss temp -40 vdd 1.08 cap 1.1}
        sf_cold {process sf temp -40 vdd 1.08 cap 1.0}
        sf_room {process sf temp 27 vdd 1.08 cap 1.0}
        sf_hot {process sf temp 85 vdd 1.08 cap 1.0}
        fs_cold {process fs temp -40 vdd 1.08 cap 1.0}
        fs_room {process fs temp 27 vdd 1.08 cap 1.0}
        fs_hot {process fs temp 85 vdd 1.08 cap 1.0}
    }

    variable targets {0.7e6 1.5e6 2.5e6 5e6 10e6}
    variable c_codes {0 1.0 1 1.5 2 2.0 3 2.5}
    variable r_codes {0 1.0 1 0.5 2 0.25 3 0.125}
    variable g_max 127

    # design inputs
    variable design {
        unit 0.76e-6
        budget_g 44
        va 0.30
        vocm 0.27
        vds 0.3
        extraction 1.05
        gamma 0.6667
        l1 0.5 gmid1 13
        l2 0.5 gmid2 20
        l0 4 gmid0 10
        lf 2 gmidf 14
        ls 2 gmids 10
        switch_l 0.13
        unit_cap_max 0.35e-12
        mim_area 1.5e-3
        mim_perimeter 0.04e-3
        coupling_side 26
        step_max 0.05
        slow_top_code 110
        slow_code_most 120
        ron_limit 0.05
        code_margin 1.15
        replica_error 0.05
        gate2_least 0.15
        driver_shunt 1e6
        attenuation_low 17.0
        attenuation_high 20.5
        attenuation_margin 0.3
        driver_product 49
        code_least 46
        code_band 0.8
        tone 2e6
        thd_limit 0.01
        thd_guess 0.43
        dr_least 57
        dr_spec 55
        dr_stretch 60
        leak_mismatch 0.01
        bias_current 70e-6
        offset_low -1.22e-3
        offset_high 3.28e-3
        offset_sigma 1.549e-3
        offset_sigma_bound 1.073
        floorplan_channel 10
        floorplan_under_channel 5
        floorplan_tiled {XM1 XM2 XI0 XIF XIS XRF XR0 XCAP XW1 XW2 XCCP XCCN XCG2}
        floorplan_most 54000
        floorplan_trials 200000
        plane_drain 0.51273e-15
        plane_track 7.89
        slice_drains {
            I0 {ground 540.54e-15 across 16.94e-15 tracks 15 length 104.13}
            IF {ground 407.36e-15 across 74.55e-15 tracks 9 length 96.43}
        }
        shift_most 0.025
    }

    # the tiled parts of the floorplan with their place: the centre, the
    # bus header, under the array where the packer finds room for them, or
    # the MIM row
    variable floorplan_parts {
        C {centre "C1 and C2, one capacitor array with one ring of dummy units"}
        BUS {bus "M1, M2 and the capacitor switches in one wired row, each part in its guard ring"}
        I0 {under "slices of I0 with their reference, in a substrate ring"}
        IF {under "slices of IF with their reference, in an n-well ring"}
        IS {under "slices of IS, in a substrate ring"}
        CODEN {under "code logic, bit switches and R switches of NMOS, in a substrate ring"}
        CODEP {under "code logic and IF switches of PMOS, in an n-well ring"}
        BIAS {under "the IREF bias units on one centroid, in a substrate ring"}
        LOOPN {under "NMOS of the loop of node A and of the common-mode amplifier, in a substrate ring"}
        LOOPP {under "PMOS of the loop of node A and of the common-mode amplifier, in an n-well ring"}
        CC {row "the two capacitors Cc of the common-mode loop"}
        CG2 {row "the capacitor on the gate line of M2, as two squares of its area"}
    }

    variable tables [dict create]
    variable work build/sizing
}

proc kaktil::sizing::param {name} {
    variable design
    return [dict get $design $name]
}

# a corner of the specification or of the switch sizing, by name
proc kaktil::sizing::corner {name} {
    variable corners
    variable switch_corners
    return [dict get [dict merge $corners $switch_corners] $name]
}

proc kaktil::sizing::table {type process temp} {
    variable tables
    set key "$type $process $temp"
    if {![dict exists $tables $key]} {
        dict set tables $key [kaktil::gmid::load [kaktil::gmid::table_path $type $process $temp]]
    }
    return [dict get $tables $key]
}

# current density (A/m) at which gm/ID takes a value, by bisection in log ID/W
proc kaktil::sizing::density_for {table length vds gmid} {
    set rows [kaktil::gmid::curve $table $length $vds]
    set low [expr {log([lindex $rows 0 3] * 1.0001)}]
    set high [expr {log([lindex $rows end 3] * 0.9999)}]
    if {[kaktil::gmid::figure $table gm/ID $length $vds [expr {exp($high)}]] > $gmid
        || [kaktil::gmid::figure $table gm/ID $length $vds [expr {exp($low)}]] < $gmid} {
        error "gm/ID = $gmid /V is out of reach at L = $length um in [dict get $table path]"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[kaktil::gmid::figure $table gm/ID $length $vds [expr {exp($middle)}]] > $gmid} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

proc kaktil::sizing::round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# a wider device than the kit's models hold in one finger is split into
# equal fingers on the 0.05 um step, and its width is their sum
proc kaktil::sizing::fingers {width} {
    return [kaktil::core_bench::fingers [expr {$width * 1e-6}]]
}

proc kaktil::sizing::fingered {width} {
    set count [fingers $width]
    return [expr {$count * [round_up [expr {$width / $count}] 0.05]}]
}

# figures of one device type at a current, its width in um and length in um
proc kaktil::sizing::device {type corner current width length} {
    set process [dict get [corner $corner] process]
    set temp [dict get [corner $corner] temp]
    set density [expr {$current / ($width * 1e-6)}]
    return [kaktil::gmid::at_density [table $type $process $temp] $length [param vds] $density]
}

# device sizes from the design inputs at tt and the budget code
proc kaktil::sizing::size_devices {} {
    set current [expr {[param budget_g] * [param unit]}]
    set nmos [table nmos tt 27]
    set pmos [table pmos tt 27]
    set vds [param vds]
    set sizes [dict create]

    # a width in um for a current at a gm/ID, on a 0.05 um step
    foreach {name type amps} [list 1 $nmos $current 2 $pmos $current] {
        set density [density_for $type [param l$name] $vds [param gmid$name]]
        dict set sizes w$name [fingered [expr {$amps / $density * 1e6}]]
    }
    foreach {name type amps} [list 0 $nmos [param unit] f $pmos [expr {2 * [param unit]}] s $nmos [param unit]] {
        set density [density_for $type [param l$name] $vds [param gmid$name]]
        dict set sizes w$name [expr {max(0.15, [round_up [expr {$amps / $density * 1e6}] 0.05])}]
    }
    foreach name {1 2 0 f s} {
        dict set sizes l$name [param l$name]
    }
    return $sizes
}

# the closed-form core at a code and a corner; caps are the per-side drawn
# values of the C code, before the extraction allowance and the corner
proc kaktil::sizing::core {sizes corner code_g code_r code_c caps} {
    variable c_codes
    variable r_codes
    set c [corner $corner]
    set current [expr {$code_g * [dict get $r_codes $code_r] * [param unit]}]
    dict with sizes {}

    set m1 [device nmos $corner $current $w1 $l1]
    set m2 [device pmos $corner $current $w2 $l2]
    set i0 [device nmos $corner [expr {$current / $code_g}] $w0 $l0]
    set if [device pmos $corner [expr {2 * $current / $code_g}] $wf $lf]
    set is [device nmos $corner [expr {$current / $code_g}] $ws $ls]

    set gm1 [expr {$current * [dict get $m1 gm/ID]}]
    set b1 [expr {$gm1 * [dict get $m1 gmb/gm]}]
    # M2 sits in its own n-well at its source, so it has no body term
    set g2 [expr {$current * [dict get $m2 gm/ID]}]
    set scale [expr {[dict get $c_codes $code_c] * [dict get $c cap] * [param extraction]}]
    lassign $caps c1 c2

    # output conductance of I0 at node A, and of IF and M2 at node B
    set ga [expr {$current * [dict get $i0 gds/ID]}]
    set gb [expr {2 * $current * [dict get $if gds/ID] + $current * [dict get $m2 gds/ID]}]
    return [dict create \
        g1 [expr {$gm1 + $b1}] g2 $g2 b1 $b1 ga $ga gb $gb \
        C1 [expr {$c1 * $scale}] C2 [expr {$c2 * $scale}] \
        gm_I0 [expr {$current * [dict get $i0 gm/ID]}] \
        gm_IF [expr {2 * $current * [dict get $if gm/ID]}] \
        gm_IS [expr {$current * [dict get $is gm/ID]}] \
        gamma [param gamma] temperature [expr {[dict get $c temp] + 273.15}] \
        current $current vgs1 [dict get $m1 Vgs] vgs2 [dict get $m2 Vgs] \
        vdsat2 [saturation $m2 $corner] vdsat0 [saturation $i0 $corner] \
        vdsatf [saturation $if $corner] vdsats [saturation $is $corner]]
}

# saturation voltage: 2 ID/gm in strong inversion, at least 4 kT/q in weak
proc kaktil::sizing::saturation {figures corner} {
    variable charge
    set temp [dict get [corner $corner] temp]
    set thermal [expr {$::kaktil::closed_form::boltzmann * ($temp + 273.15) / $charge}]
    return [expr {max([dict get $figures 2ID/gm], 4 * $thermal)}]
}

proc kaktil::sizing::cutoff {sizes corner code_g code_r code_c caps} {
    return [kaktil::closed_form::cutoff [core $sizes $corner $code_g $code_r $code_c $caps]]
}

# the code nearest a target: given the cutoffs of G and G + 1 around it,
# the one with the smaller relative error; ties go to the lower code
proc kaktil::sizing::nearest {target code_low f_low f_high} {
    set e_low [expr {abs($f_low / $target - 1)}]
    set e_high [expr {abs($f_high / $target - 1)}]
    return [expr {$e_high < $e_low ? $code_low + 1 : $code_low}]
}

# the G code nearest a target at fixed C and R, by bisection on the rising
# cutoff; returns {code error step} or {} if the target lies outside 1..127
proc kaktil::sizing::search_g {sizes corner code_r code_c caps target} {
    variable g_max
    # the smallest codes can fall below the tables' weakest inversion
    set low 1
    while {[catch {cutoff $sizes $corner $low $code_r $code_c $caps} f_low]} {
        set low [expr {2 * $low}]
        if {$low > $g_max} {
            error "no code lies inside the gm/ID tables at $corner: $f_low"
        }
    }
    set high $g_max
    set f_high [cutoff $sizes $corner $high $code_r $code_c $caps]
    if {$target < $f_low * (1 - 0.06) || $target > $f_high * (1 + 0.06)} {
        return {}
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set f [cutoff $sizes $corner $middle $code_r $code_c $caps]
        if {$f < $target} {
            set low $middle
            set f_low $f
        } else {
            set high $middle
            set f_high $f
        }
    }
    set code [nearest $target $low $f_low $f_high]
    set f [expr {$code == $low ? $f_low : $f_high}]
    return [list $code [expr {$f / $target - 1}] [step $sizes $corner $code $code_r $code_c $caps]]
}

# the larger relative step to the neighbouring codes
proc kaktil::sizing::step {sizes corner code code_r code_c caps} {
    variable g_max
    set f [cutoff $sizes $corner $code $code_r $code_c $caps]
    set worst 0.0
    if {$code > 1} {
        set below [cutoff $sizes $corner [expr {$code - 1}] $code_r $code_c $caps]
        set worst [expr {max($worst, $f / $below - 1)}]
    }
    if {$code < $g_max} {
        set above [cutoff $sizes $corner [expr {$code + 1}] $code_r $code_c $caps]
        set worst [expr {max($worst, $above / $f - 1)}]
    }
    return $worst
}

proc kaktil::sizing::step_ok {step} {
    return [expr {$step <= [param step_max]}]
}

# capacitor design: base counts of units for C1 and C2 (floating, multiples
# of four so that the sections of 0.5 and 1.0 times the base come in pairs)
proc kaktil::sizing::capacitors {sizes} {
    set code_g [param budget_g]

    # ratio C1/C2 for Q = 0.7071 at the budget code, by bisection
    set probe [core $sizes tt $code_g 0 0 {1e-12 2e-12}]
    set low 0.3
    set high 1.2
    for {set i 0} {$i < 60} {incr i} {
        set ratio [expr {($low + $high) / 2}]
        dict set probe C1 [expr {$ratio * [dict get $probe C2]}]
        if {[kaktil::closed_form::quality $probe] < 0.70711} {
            set low $ratio
        } else {
            set high $ratio
        }
    }

    # per-side C_eq (with the extraction allowance) for 10 MHz at the budget code
    set c_eq [expr {sqrt([dict get $probe C1] * [dict get $probe C2])}]
    set f [kaktil::closed_form::cutoff $probe]
    set c_eq [expr {$c_eq * $f / 10e6}]
    set drawn [expr {$c_eq / [param extraction]}]

    # fewest units whose ratio lies within 2% (Q within 1%) and whose unit
    # is at most the limit
    set best {}
    for {set total 8} {$total <= 400 && $best eq ""} {incr total 4} {
        for {set n1 4} {$n1 < $total} {incr n1 4} {
            set n2 [expr {$total - $n1}]
            if {abs(double($n1) / $n2 / $ratio - 1) > 0.02} {
                continue
            }
            # per side: C = 2 x floating, floating = n x unit
            set unit [expr {$drawn / (2 * sqrt($n1 * $n2))}]
            if {$unit <= [param unit_cap_max]} {
                set best [list $n1 $n2 $unit]
                break
            }
        }
    }
    if {$best eq ""} {
        error "no unit count meets the ratio $ratio within 2%"
    }
    lassign $best n1 n2 unit

    # square unit on the 5 nm grid: C = area x W^2 + perimeter x 4 W (pF, um)
    set a [param mim_area]
    set p [expr {4 * [param mim_perimeter]}]
    set target_pf [expr {$unit * 1e12}]
    set side [expr {(-$p + sqrt($p * $p + 4 * $a * $target_pf)) / (2 * $a)}]
    set side [expr {round($side / 0.005) * 0.005}]
    set unit_pf [expr {$a * $side * $side + $p * $side}]
    set unit [expr {$unit_pf * 1e-12}]
    return [dict create ratio $ratio c_eq $c_eq n1 $n1 n2 $n2 side $side unit $unit \
        caps [list [expr {2 * $n1 * $unit}] [expr {2 * $n2 * $unit}]]]
}

# C and R codes for each target, searched at every corner: a pair is usable
# when every corner finds its G with a step of at most 5% (and the slow corner
# its 10 MHz code at or below the top code of the plan); of the usable pairs
# the one with the largest least G is kept, for the finest steps
proc kaktil::sizing::code_plan {sizes caps} {
    variable targets
    variable corners
    variable c_codes
    variable r_codes
    set plan [dict create]
    foreach target $targets {
        set best {}
        set best_least -1
        foreach code_c [dict keys $c_codes] {
            foreach code_r [dict keys $r_codes] {
                set usable 1
                set least 1000
                set at [dict create]
                foreach corner [dict keys $corners] {
                    set hit [search_g $sizes $corner $code_r $code_c $caps $target]
                    if {$hit eq ""} {
                        set usable 0
                        break
                    }
                    lassign $hit code error step
                    if {abs($error) > 0.025 || ![step_ok $step]} {
                        set usable 0
                        break
                    }
                    if {$corner eq "slow" && $code > ($target >= 10e6 ? [param slow_top_code] : [param slow_code_most])} {
                        set usable 0
                        break
                    }
                    dict set at $corner $hit
                    set least [expr {min($least, $code)}]
                }
                if {$usable && $least > $best_least} {
                    set best_least $least
                    set best [list $code_c $code_r $at]
                }
            }
        }
        if {$best eq ""} {
            error "no C and R code reaches [expr {$target / 1e6}] MHz at every corner"
        }
        dict set plan $target $best
    }
    return $plan
}

# switch on-resistance of a 1 um wide device at L = switch_l, at a node
# voltage, from one ngspice operating point
proc kaktil::sizing::ron {type corner node dir} {
    set process [dict get [corner $corner] process]
    set temp [dict get [corner $corner] temp]
    set vdd [dict get [corner $corner] vdd]
    set l [param switch_l]
    file mkdir $dir
    kaktil::core_bench::spiceinit $dir
    if {$type eq "nmos"} {
        set device "XS d vdd s 0 sg13_lv_nmos w=1u l=${l}u"
        set drain [expr {$node + 0.01}]
    } else {
        # the n-well of a C2 switch is tied to its node-B terminal, which
        # keeps Ron free of the body effect and of VDD
        set device "XS d 0 s s sg13_lv_pmos w=1u l=${l}u"
        set drain [expr {$node - 0.01}]
    }
    set log [kaktil::core_bench::run_deck $dir ron_${type}_$corner [subst {switch on-resistance
.lib cornerMOSlv.lib mos_$process
.temp $temp
Vdd vdd 0 $vdd
Vs s 0 $node
Vd d 0 $drain
$device
.control
set num_threads=1
op
let r = 0.01 / abs(i(vd))
echo "ron = \$&r"
.endc
.end}]]
    return [kaktil::core_bench::value $log ron]
}

# the capacitor arrays of the bench: the base of C1 and C2 as floating
# capacitors, and each section as two branches of half its value behind a
# switch, NMOS at node A and PMOS with its n-well at its node-B terminal
proc kaktil::sizing::capacitor_lines {c1 c2 code_c widths} {
    set l [param switch_l]
    set lines [list "C1 ap an $c1" "C2 bp bn $c2"]
    foreach bit {0 1} weight {0.5 1.0} {
        set on [expr {($code_c & (1 << $bit)) != 0}]
        set wn [dict get $widths nmos$bit]
        set wp [dict get $widths pmos$bit]
        set gate_n [expr {$on ? "vdd" : "0"}]
        set gate_p [expr {$on ? "0" : "vdd"}]
        foreach {side node other} {p ap an n an ap} {
            lappend lines "CA$bit$side $node xa$bit$side [expr {$weight * $c1 / 2}]"
            lappend lines "XSA$bit$side xa$bit$side $gate_n $other 0 sg13_lv_nmos w=${wn}u l=${l}u ng=[fingers $wn]"
        }
        foreach {side node other} {p bp bn n bn bp} {
            lappend lines "CB$bit$side $node xb$bit$side [expr {$weight * $c2 / 2}]"
            lappend lines "XSB$bit$side xb$bit$side $gate_p $other $other sg13_lv_pmos w=${wp}u l=${l}u ng=[fingers $wp]"
        }
    }
    return [join $lines \n]
}

proc kaktil::sizing::bench_params {sizes corner code_g code_r code_c caps {widths {}}} {
    variable c_codes
    variable r_codes
    set c [corner $corner]
    set scale [expr {[dict get $c_codes $code_c] * [dict get $c cap] * [param extraction]}]
    lassign $caps c1 c2
    dict with sizes {}
    return [dict create process [dict get $c process] temp [dict get $c temp] vdd [dict get $c vdd] \
        code_g $code_g code_r [dict get $r_codes $code_r] unit [param unit] \
        w1 ${w1}e-6 l1 ${l1}e-6 w2 ${w2}e-6 l2 ${l2}e-6 w0 ${w0}e-6 l0 ${l0}e-6 \
        wf ${wf}e-6 lf ${lf}e-6 ws ${ws}e-6 ls ${ls}e-6 \
        c1f [expr {$c1 * $scale / 2}] c2f [expr {$c2 * $scale / 2}] vocm [param vocm] va [param va] \
        {*}[expr {[llength $widths] ? [list capacitors [capacitor_lines \
            [expr {$c1 * [dict get $c cap] * [param extraction] / 2}] \
            [expr {$c2 * [dict get $c cap] * [param extraction] / 2}] $code_c $widths]] : {}}]]
}

# node voltages of the real core at a code: M2 gate for VA, and node B
proc kaktil::sizing::nodes {sizes corner code_g code_r code_c caps {shift 0.0}} {
    variable work
    set p [bench_params $sizes $corner $code_g $code_r $code_c $caps]
    dict set p va [expr {[dict get $p va] + $shift}]
    return [kaktil::core_bench::bias $p [file join $work bias_${corner}_${code_g}_${code_r}_$shift]]
}

# the tune search starts at the plan's C and R and raises C, never lowers
# it, while the G code that it finds on the circuit lies below code_least.
# The closed form's codes run some 10% below the circuit's, so a setting
# whose closed-form code lies from code_band x code_least up to code_least
# is analysed both at its C and one step up, and one below is analysed one
# step up alone; returns a list of {code_c code error step}
proc kaktil::sizing::settings {sizes caps corner code_c code_r target hit} {
    variable c_codes
    set top [lindex [dict keys $c_codes] end]
    set found [list [list $code_c {*}$hit]]
    while {[lindex $hit 0] < [param code_least] && $code_c < $top} {
        set next [search_g $sizes $corner $code_r [expr {$code_c + 1}] $caps $target]
        if {$next eq ""} {
            break
        }
        set sure [expr {[lindex $hit 0] < [param code_band] * [param code_least]}]
        incr code_c
        set hit $next
        set found [expr {$sure ? {} : $found}]
        lappend found [list $code_c {*}$hit]
    }
    return $found
}

# the settings that the tune search may select at a corner, one or two per
# target, each {target code_c code_r code error step}
proc kaktil::sizing::selected {sizes caps plan corner} {
    set found {}
    dict for {target entry} $plan {
        lassign $entry code_c code_r at
        if {[dict exists $at $corner]} {
            set hit [dict get $at $corner]
        } else {
            set hit [search_g $sizes $corner $code_r $code_c $caps $target]
            if {$hit eq ""} {
                error "[expr {$target / 1e6}] MHz is out of reach at $corner with C code $code_c and R code $code_r"
            }
        }
        foreach setting [settings $sizes $caps $corner $code_c $code_r $target $hit] {
            lassign $setting code_c code error step
            lappend found [list $target $code_c $code_r $code $error $step]
        }
    }
    return $found
}

# analysis of the plan at every corner: codes, steps, nodes, switches, window
proc kaktil::sizing::analyse {sizes cap plan} {
    variable corners
    variable switch_corners
    variable c_codes
    variable r_codes
    set caps [dict get $cap caps]
    set rows {}
    set switch_rows {}
    foreach corner [concat [dict keys $corners] [dict keys $switch_corners]] {
        set vdd [dict get [corner $corner] vdd]
        foreach entry [selected $sizes $caps $plan $corner] {
            lassign $entry target code_c code_r code_g error step
            set c [core $sizes $corner $code_g $code_r $code_c $caps]
            set n [nodes $sizes $corner $code_g $code_r $code_c $caps]
            set g [expr {sqrt([dict get $c g1] * [dict get $c g2])}]
            set row [dict create corner $corner target $target code_c $code_c code_r $code_r code_g $code_g \
                error $error step $step q [kaktil::closed_form::quality $c] \
                peaking [kaktil::closed_form::peaking $c] g $g \
                node_b [dict get $n node_b] vg2 [dict get $n vg2] \
                window_low [dict get $c vdsats] \
                window_high [expr {[dict get $n node_b] - [dict get $c vdsat2]}] \
                fold_room [expr {$vdd - [dict get $n node_b] - [dict get $c vdsatf]}] \
                sink_room [expr {[param va] - [param replica_error] - [dict get $c vdsat0]}]]
            lappend rows $row

            # switches of the sections that conduct at this C code
            foreach bit {0 1} {
                if {!($code_c & (1 << $bit))} {
                    continue
                }
                set ron_a [ron nmos $corner [expr {[param va] + [param replica_error]}] [file join [set ::kaktil::sizing::work] ron]]
                set ron_b [ron pmos $corner [expr {[dict get $n node_b] - [param replica_error]}] [file join [set ::kaktil::sizing::work] ron]]
                lappend switch_rows [dict create corner $corner target $target code_c $code_c \
                    code_g $code_g bit $bit g $g ron_a $ron_a ron_b $ron_b]
            }
        }
    }
    return [list $rows $switch_rows]
}

# switch widths (um) for g Ron at the limit, for each section bit: NMOS at
# node A for C1 and PMOS at node B for C2
proc kaktil::sizing::switch_widths {switch_rows} {
    set widths [dict create nmos0 0.15 nmos1 0.15 pmos0 0.15 pmos1 0.15]
    foreach row $switch_rows {
        dict with row {}
        # the bench's codes lie up to 10% above the closed form's
        set g_high [expr {$g * [param code_margin]}]
        dict set widths nmos$bit [expr {max([dict get $widths nmos$bit], $g_high * $ron_a / [param ron_limit])}]
        dict set widths pmos$bit [expr {max([dict get $widths pmos$bit], $g_high * $ron_b / [param ron_limit])}]
    }
    dict for {key value} $widths {
        dict set widths $key [fingered $value]
    }
    return $widths
}

proc kaktil::sizing::switch_products {switch_rows widths} {
    set products {}
    foreach row $switch_rows {
        dict with row {}
        set g_high [expr {$g * [param code_margin]}]
        lappend products [dict merge $row [dict create \
            product_a [expr {$g_high * $ron_a / [dict get $widths nmos$bit]}] \
            product_b [expr {$g_high * $ron_b / [dict get $widths pmos$bit]}]]]
    }
    return $products
}

# the core of a row with its capacitor sections as capacitance in series
# with the switch resistance, per side: a section of floating value F is two
# branches of F/2, which give 2F per side behind a quarter of a switch's Ron
proc kaktil::sizing::switched_core {sizes corner code_g code_r code_c caps widths ron_a ron_b shunt} {
    set c [core $sizes $corner $code_g $code_r $code_c $caps]
    set scale [expr {[dict get [corner $corner] cap] * [param extraction]}]
    lassign $caps c1 c2
    dict set c C1 [expr {$c1 * $scale}]
    dict set c C2 [expr {$c2 * $scale}]
    set sections_a {}
    set sections_b {}
    foreach bit {0 1} weight {0.5 1.0} {
        if {$code_c & (1 << $bit)} {
            lappend sections_a [expr {$weight * $c1 * $scale}] [expr {$ron_a / [dict get $widths nmos$bit] / 4}]
            lappend sections_b [expr {$weight * $c2 * $scale}] [expr {$ron_b / [dict get $widths pmos$bit] / 4}]
        }
    }
    dict set c sections_a $sections_a
    dict set c sections_b $sections_b
    if {$shunt > 0} {
        dict set c ga [expr {[dict get $c ga] + 1.0 / $shunt}]
    }
    return $c
}

# attenuation at three times the cutoff at every row, with the switches and
# with the driver shunt or the input open; rows gain att_low and att_high
proc kaktil::sizing::attenuations {sizes caps widths rows switch_rows} {
    set ron [dict create]
    foreach row $switch_rows {
        dict set ron "[dict get $row corner] [dict get $row target] [dict get $row code_c]" [list [dict get $row ron_a] [dict get $row ron_b]]
    }
    set result {}
    foreach row $rows {
        dict with row {}
        lassign {1 1} ron_a ron_b
        if {[dict exists $ron "$corner $target $code_c"]} {
            lassign [dict get $ron "$corner $target $code_c"] ron_a ron_b
        }
        set values {}
        foreach shunt [list [param driver_shunt] 0] {
            set c [switched_core $sizes $corner $code_g $code_r $code_c $caps $widths $ron_a $ron_b $shunt]
            lappend values [kaktil::closed_form::attenuation $c]
        }
        dict set row att_low [tcl::mathfunc::min {*}$values]
        dict set row att_high [tcl::mathfunc::max {*}$values]
        lappend result $row
    }
    return $result
}

# the tiled parts of the floorplan from sizing/tiled_areas.csv, as a dict
# of part to {cell count width height} in um, one cell's figures
proc kaktil::sizing::tiled_parts {} {
    variable folder
    variable floorplan_parts
    set path [file join $folder tiled_areas.csv]
    set parts [dict create]
    foreach line [split [string trim [kaktil::core_bench::slurp $path]] \n] {
        if {[string match #* $line] || [string match part,* $line]} {
            continue
        }
        set fields [split $line ,]
        lassign $fields part cell count units width height area
        if {[llength $fields] != 7 || ![string is integer -strict $count] || $count < 1
            || ![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
            error "$path: a garbled line: $line"
        }
        dict set parts $part [list $cell $count $width $height]
    }
    foreach part [dict keys $floorplan_parts] {
        if {![dict exists $parts $part]} {
            error "$path has no area for $part"
        }
    }
    return $parts
}

# the area of the devices that no tiled part holds (bias, the loop of
# node A, the common-mode amplifier, the code logic), counted from the
# netlist: each finger at its pitch and height, twice over for routing
proc kaktil::sizing::counted_area {path tiled_prefixes} {
    set text [kaktil::core_bench::slurp $path]
    set pitch [expr {[::kaktil::rule kaktil.finger_pitch] / 1000.0}]
    set height [expr {([::kaktil::rule kaktil.finger_below] + [::kaktil::rule kaktil.finger_above]) / 1000.0}]
    set ends [expr {[::kaktil::rule kaktil.finger_ends] / 1000.0}]

    # devices of each subcircuit, a logic gate counted by its own devices
    set devices [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set devices $current {}
            continue
        }
        if {[string match -nocase .ends* $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![regexp {^(X\S+)\s} $line -> instance]} {
            continue
        }
        dict lappend devices $current [list $instance $line]
    }
    if {![dict exists $devices kaktil_biquad]} {
        error "$path holds no subcircuit kaktil_biquad"
    }

    set area 0.0
    set count 0
    set queue [lmap entry [dict get $devices kaktil_biquad] {linsert $entry 0 top}]
    while {[llength $queue]} {
        set queue [lassign $queue entry]
        lassign $entry level instance line
        if {$level eq "top"} {
            set skip 0
            foreach prefix $tiled_prefixes {
                if {[string match $prefix* $instance]} {
                    set skip 1
                }
            }
            if {$skip} {
                continue
            }
        }
        if {[regexp {\s(sg13_lv_[np]mos)\s} $line -> model]} {
            if {![regexp {\sw=([0-9.]+)u} $line -> w] || ![regexp {\sl=([0-9.]+)u} $line -> l]} {
                error "$path: no w or l in: $line"
            }
            set ng 1
            regexp {\sng=(\d+)} $line -> ng
            set m 1
            regexp {\sm=(\d+)} $line -> m
            set area [expr {$area + 2.0 * $m * ($ng * ($l + $pitch) + $ends) * ($w / $ng + $height)}]
            incr count $m
        } elseif {[regexp {\scap_cmim\s} $line]} {
            error "$path: the MIM device $instance is not a tiled part of the floorplan"
        } else {
            set model [lindex $line end]
            if {![dict exists $devices $model]} {
                error "$path: $instance is neither a kit device nor a subcircuit of the file"
            }
            foreach child [dict get $devices $model] {
                lappend queue [linsert $child 0 child]
            }
        }
    }
    return [list $area $count]
}

# packs boxes {name width height} into columns of the given height, the
# channel between boxes and between columns; returns {width places} with
# each place {name x y width height} from the left of the first column
proc kaktil::sizing::columns {boxes height channel} {
    set places {}
    set x 0.0
    set y 0.0
    set column 0.0
    foreach box $boxes {
        lassign $box name w h
        if {$h > $height && $w <= $height} {
            lassign [list $h $w] w h
        }
        if {$h > $height} {
            error "$name ($w by $h um) is taller than the floorplan's $height um"
        }
        if {$y > 0 && $y + $h > $height} {
            set x [expr {$x + $column + $channel}]
            set y 0.0
            set column 0.0
        }
        lappend places [list $name $x $y $w $h]
        set y [expr {$y + $h + $channel}]
        set column [expr {max($column, $w)}]
    }
    return [list [expr {[llength $places] ? $x + $column : 0.0}] $places]
}

# packs boxes into a box of the given width and height in shelves, the
# tallest first, each into the lowest shelf that holds it, the channel
# between them; returns the places or "" where they do not fit
proc kaktil::sizing::shelf_pack {boxes width height channel} {
    set places {}
    set shelves {}
    set top 0.0
    foreach box [lsort -real -decreasing -index 2 $boxes] {
        lassign $box name w h
        set placed 0
        set k 0
        foreach shelf $shelves {
            lassign $shelf y tall used
            if {$h <= $tall && $used + $channel + $w <= $width} {
                lappend places [list $name [expr {double($used + $channel)}] $y $w $h]
                lset shelves $k 2 [expr {$used + $channel + $w}]
                set placed 1
                break
            }
            incr k
        }
        if {$placed} {
            continue
        }
        set y [expr {[llength $shelves] ? $top + $channel : 0.0}]
        if {$w > $width || $y + $h > $height} {
            return ""
        }
        lappend places [list $name 0.0 $y $w $h]
        lappend shelves [list $y $h $w]
        set top [expr {$y + $h}]
    }
    return $places
}

# packs boxes under a box of the given width and height in shelves, each
# box on its side or not, the fewest turned that fit; fails where no
# turning fits
proc kaktil::sizing::shelves {boxes width height channel} {
    set count [llength $boxes]
    set turnings {}
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set turned 0
        for {set k 0} {$k < $count} {incr k} {
            incr turned [expr {($mask >> $k) & 1}]
        }
        lappend turnings [list $turned $mask]
    }
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $turnings]] {
        set mask [lindex $entry 1]
        set turned {}
        set k 0
        foreach box $boxes {
            lassign $box name w h
            lappend turned [expr {($mask >> $k) & 1 ? [list $name $h $w] : $box}]
            incr k
        }
        set places [shelf_pack $turned $width $height $channel]
        if {$places ne ""} {
            return $places
        }
    }
    error "[join [lmap box $boxes {lindex $box 0}] {, }] do not fit under the $width by $height um array"
}

# packs boxes in a row no wider than width, the channel between them;
# returns {height places}
proc kaktil::sizing::row_pack {boxes width channel} {
    set places {}
    set x 0.0
    set height 0.0
    foreach box $boxes {
        lassign $box name w h
        lappend places [list $name $x 0.0 $w $h]
        set x [expr {$x + $w + $channel}]
        set height [expr {max($height, $h)}]
    }
    if {[llength $places] && $x - $channel > $width} {
        error "[join [lmap box $boxes {lindex $box 0}] {, }] take [expr {$x - $channel}] um in a row of $width um"
    }
    return [list $height $places]
}

# the wiring capacitance of a net in an extracted netlist, as {ground
# across}: the sum of its capacitors to every other net, and the part of
# that sum to the net named across
proc kaktil::sizing::net_wiring {path net across} {
    if {![file exists $path]} {
        error "no extracted netlist $path"
    }
    set ground 0.0
    set other 0.0
    set found 0
    foreach line [split [kaktil::core_bench::slurp $path] \n] {
        if {![string match -nocase C* $line]} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$} $line -> a b value] || ![string is double -strict $value]} {
            error "$path: a garbled capacitor: $line"
        }
        if {$net ni [list $a $b]} {
            continue
        }
        set found 1
        set ground [expr {$ground + $value}]
        if {$across in [list $a $b]} {
            set other [expr {$other + $value}]
        }
    }
    if {!$found} {
        error "$path has no capacitor on $net"
    }
    return [list $ground $other]
}

# the capacitance that extraction adds to C1 and C2 and the cutoff shift
# that the allowance leaves at each C code: the drain nets of the I0 and
# IF slice arrays (node A and node B) from their extraction, with what the
# capacitor array's plane adds over their tracks, from the stacked test
# cell; a floating capacitance between the halves counts twice per side
proc kaktil::sizing::extraction_shifts {cap} {
    variable c_codes
    set plane [expr {[param plane_drain] / [param plane_track]}]
    set added {}
    foreach source {I0 IF} {
        set wiring [dict get [param slice_drains] $source]
        dict with wiring {}
        set plane_c [expr {$plane * $tracks * $length}]
        lappend added [expr {$ground - $across + $plane_c + 2 * $across}] $plane_c
    }
    lassign $added side_a plane_a side_b plane_b
    set rows {}
    dict for {code scale} $c_codes {
        set c1 [expr {2 * [dict get $cap n1] * [dict get $cap unit] * $scale}]
        set c2 [expr {2 * [dict get $cap n2] * [dict get $cap unit] * $scale}]
        set d1 [expr {$side_a / $c1}]
        set d2 [expr {$side_b / $c2}]
        set shift [expr {[param extraction] / sqrt((1 + $d1) * (1 + $d2)) - 1}]
        lappend rows [list $code $c1 $c2 $d1 $d2 $shift]
    }
    return [dict create side_a $side_a side_b $side_b plane_a $plane_a plane_b $plane_b rows $rows]
}

# the lowest place, then the leftmost, for a box of w by h among the
# places {name x y width height} in a box of the given width and height,
# the channel between boxes; "" where there is none. The corners tried are
# the lower left and every x right of a place with every y above one.
proc kaktil::sizing::lowest_place {places w h width height channel} {
    set xs {0.0}
    set ys {0.0}
    foreach place $places {
        lassign $place name x y pw ph
        lappend xs [expr {$x + $pw + $channel}]
        lappend ys [expr {$y + $ph + $channel}]
    }
    foreach y [lsort -real -unique $ys] {
        if {$y + $h > $height + 1e-9} {
            break
        }
        foreach x [lsort -real -unique $xs] {
            if {$x + $w > $width + 1e-9} {
                break
            }
            set free 1
            foreach place $places {
                lassign $place name px py pw ph
                if {$x < $px + $pw + $channel - 1e-9 && $px < $x + $w + $channel - 1e-9
                    && $y < $py + $ph + $channel - 1e-9 && $py < $y + $h + $channel - 1e-9} {
                    set free 0
                    break
                }
            }
            if {$free} {
                return [list $x $y]
            }
        }
    }
    return ""
}

# a search for places of all boxes in a box of the given width and height:
# the boxes in every order, each turned or not, each at its lowest place;
# returns the places, or "" where the search finds none within its trials
proc kaktil::sizing::fit_boxes {boxes width height channel trials {places {}}} {
    upvar 1 $trials left
    if {[llength $boxes] == 0} {
        return $places
    }
    set k 0
    foreach box $boxes {
        lassign $box name w h
        set rest [lreplace $boxes $k $k]
        incr k
        foreach turn [expr {$w == $h ? {0} : {0 1}}] {
            if {[incr left -1] < 0} {
                return ""
            }
            lassign [expr {$turn ? [list $h $w] : [list $w $h]}] bw bh
            set spot [lowest_place $places $bw $bh $width $height $channel]
            if {$spot eq ""} {
                continue
            }
            set found [fit_boxes $rest $width $height $channel left [concat $places [list [list $name {*}$spot $bw $bh]]]]
            if {$found ne ""} {
                return $found
            }
            if {$left < 0} {
                return ""
            }
        }
    }
    return ""
}

# packs boxes under a box of the given width and height, the largest
# first: a box joins those under it where the search (fit_boxes) places
# them all within the trials, and goes beside it otherwise; returns
# {places beside}
proc kaktil::sizing::under_pack {boxes width height channel trials} {
    set sorted [lsort -real -decreasing -index 3 [lmap box [lsort -index 0 $boxes] {
        lassign $box name w h
        list $name $w $h [expr {$w * $h}]
    }]]
    set chosen {}
    set places {}
    set beside {}
    foreach entry $sorted {
        set box [lrange $entry 0 2]
        set left $trials
        set found [fit_boxes [concat $chosen [list $box]] $width $height $channel left]
        if {$found eq ""} {
            lappend beside $box
        } else {
            lappend chosen $box
            set places $found
        }
    }
    return [list $places $beside]
}

# floorplan area estimate in um2: the capacitor array in the centre with
# the bus row under its header, the other parts under it where they fit,
# a channel around the array and its bus row, and the MIM parts in a row
# beyond the channel on the header's side; parts that do not fit under
# the array take the MIM row's leftover width, and then further rows below
# it or a column beside the array, whichever gives the smaller block. The
# block is the bounding box.
proc kaktil::sizing::floorplan {sizes cap widths} {
    variable folder
    variable floorplan_parts
    set channel [param floorplan_channel]
    set inner [param floorplan_under_channel]
    set parts [tiled_parts]
    lassign [counted_area [file join $folder .. netlist kaktil_biquad.spice] [param floorplan_tiled]] counted devices

    lassign [dict get $parts C] cell count array_w array_h
    lassign [dict get $parts BUS] cell count bus_w bus_h
    set sides [dict create under {} row {}]
    set areas [dict create]
    dict for {part entry} $floorplan_parts {
        lassign $entry place what
        lassign [dict get $parts $part] cell count w h
        if {$place ni {centre bus}} {
            for {set k 1} {$k <= $count} {incr k} {
                dict lappend sides $place [list [expr {$count > 1 ? "$part/$k" : $part}] $w $h]
            }
        }
        dict set areas $part [expr {$count * $w * $h}]
    }
    set side_area 0.0
    foreach part {CODEN CODEP BIAS LOOPN LOOPP} {
        set side_area [expr {$side_area + [dict get $areas $part]}]
    }

    # the bus row along the header, the rest under the array above it
    set base [expr {$bus_h + $inner}]
    if {$base >= $array_h} {
        error "the bus row ($bus_h um high) leaves no room under the $array_h um array"
    }
    lassign [under_pack [dict get $sides under] $array_w [expr {$array_h - $base}] $inner [param floorplan_trials]] under beside
    set inside [expr {max($array_w, $bus_w)}]
    set width [expr {$inside + 2 * $channel}]

    # the MIM row, then the parts beside the array in its leftover width
    lassign [row_pack [dict get $sides row] $width $channel] row_h row
    set used [expr {[lindex $row end 1] + [lindex $row end 3]}]
    set rest {}
    foreach box [lsort -real -decreasing -index 2 [lmap box $beside {lassign $box name w h; list $name $w $h [expr {$w * $h}]}]] {
        lassign $box name w h
        set fits 0
        foreach turn {0 1} {
            lassign [expr {$turn ? [list $h $w] : [list $w $h]}] bw bh
            if {!$fits && $used + $channel + $bw <= $width + 1e-9 && $bh <= $row_h + 1e-9} {
                lappend row [list $name [expr {$used + $channel}] 0.0 $bw $bh]
                set used [expr {$used + $channel + $bw}]
                set fits 1
            }
        }
        if {!$fits} {
            lappend rest [list $name $w $h]
        }
    }

    # the rest in rows below the MIM row, each laid flat, or in a column
    # beside the array
    set below_h 0.0
    set below {}
    set column_w 0.0
    set column {}
    if {[llength $rest]} {
        set flat [lmap box $rest {
            lassign $box name w h
            expr {$h > $w && $h <= $width ? [list $name $h $w] : $box}
        }]
        set below [shelf_pack $flat $width 1e9 $channel]
        if {$below eq ""} {
            error "[join [lmap box $rest {lindex $box 0}] {, }] are wider than the $width um block"
        }
        foreach place $below {
            set below_h [expr {max($below_h, [lindex $place 2] + [lindex $place 4])}]
        }
        set upright [lmap box $rest {
            lassign $box name w h
            expr {$w > $h && $w <= $array_h ? [list $name $h $w] : $box}
        }]
        lassign [columns $upright $array_h $channel] column_w column
        set by_rows [expr {$width * ($below_h + $channel + $row_h + 2 * $channel + $array_h)}]
        set by_column [expr {($width + $column_w + $channel) * ($row_h + 2 * $channel + $array_h)}]
        if {$by_column < $by_rows} {
            set below {}
            set below_h 0.0
        } else {
            set column {}
            set column_w 0.0
        }
    }

    # places from the lower left corner of the block: the rows below, the
    # MIM row, the channel and the array with its header down, the bus row
    # centred under it and the parts under it above the bus row
    set row_y [expr {[llength $below] ? $below_h + $channel : 0.0}]
    set array_y [expr {$row_y + $row_h + $channel}]
    set array_x [expr {$channel + ($inside - $array_w) / 2}]
    set places [list [list C $array_x $array_y $array_w $array_h] [list BUS [expr {$channel + ($inside - $bus_w) / 2}] $array_y $bus_w $bus_h]]
    foreach place $under {
        lassign $place name x y w h
        lappend places [list $name [expr {$array_x + $x}] [expr {$array_y + $base + $y}] $w $h]
    }
    foreach place $row {
        lassign $place name x y w h
        lappend places [list $name $x [expr {$row_y + $y}] $w $h]
    }
    foreach place $below {
        lappend places $place
    }
    foreach place $column {
        lassign $place name x y w h
        lappend places [list $name [expr {$width + $x}] [expr {$array_y + $y}] $w $h]
    }
    set width [expr {$width + ($column_w > 0 ? $column_w + $channel : 0.0)}]
    set height [expr {$array_y + $array_h + $channel}]
    set total [expr {$width * $height}]

    # each part with the place that it took
    set under_names [lmap place $under {lindex $place 0}]
    set row_names [lmap place $row {lindex $place 0}]
    set table {}
    set parts_area 0.0
    dict for {part entry} $floorplan_parts {
        lassign $entry place what
        lassign [dict get $parts $part] cell count
        if {$place eq "under"} {
            set place [expr {$part in $under_names ? "under" : ($part in $row_names ? "row" : ([llength $column] ? "column" : "below"))}]
        }
        if {$place ni {bus under}} {
            set parts_area [expr {$parts_area + [dict get $areas $part]}]
        }
        lappend table [list $part $what $cell $count [dict get $areas $part] $place]
    }
    return [dict create total $total width $width height $height table $table places $places under $under_names \
        beside [lmap box $beside {lindex $box 0}] parts $parts_area channels [expr {$total - $parts_area}] \
        counted $counted devices $devices side_area $side_area bus_over [expr {max(0.0, $bus_w - $array_w)}]]
}

# a sketch of the placement in characters, about the given columns wide
proc kaktil::sizing::sketch {places width height columns} {
    set scale [expr {$columns / $width}]
    set rows [expr {int(round($height * $scale / 2))}]
    set grid [lrepeat [expr {$rows + 1}] [lrepeat [expr {$columns + 1}] " "]]
    foreach place $places {
        lassign $place name x y w h
        set c0 [expr {int(round($x * $scale))}]
        set c1 [expr {int(round(($x + $w) * $scale))}]
        set r0 [expr {$rows - int(round(($y + $h) * $scale / 2))}]
        set r1 [expr {$rows - int(round($y * $scale / 2))}]
        for {set c $c0} {$c <= $c1} {incr c} {
            lset grid $r0 $c -
            lset grid $r1 $c -
        }
        for {set r $r0} {$r <= $r1} {incr r} {
            lset grid $r $c0 |
            lset grid $r $c1 |
        }
        foreach corner [list [list $r0 $c0] [list $r0 $c1] [list $r1 $c0] [list $r1 $c1]] {
            lset grid {*}$corner +
        }
        set label [string range $name 0 [expr {max(0, $c1 - $c0 - 2)}]]
        set r [expr {$name eq "C" ? $r0 + 1 : ($r0 + $r1) / 2}]
        set c [expr {$c0 + 1}]
        foreach char [split $label ""] {
            if {$c < $c1} {
                lset grid $r $c $char
            }
            incr c
        }
    }
    return [join [lmap row $grid {string trimright [join $row ""]}] \n]
}

proc kaktil::sizing::mhz {f} {
    return [format %.3g [expr {$f / 1e6}]]
}

proc kaktil::sizing::pct {x} {
    return [format %+.2f [expr {100 * $x}]]
}

# the fields of a CSV line, with double quotes around a field that holds commas
proc kaktil::sizing::csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[regexp {^"([^"]*)"(?:,|$)(.*)$} $line -> field line]
            || [regexp {^([^,"]*)(?:,|$)(.*)$} $line -> field line]} {
            lappend fields $field
        } else {
            error "a garbled CSV line: $line"
        }
    }
    return $fields
}

proc kaktil::sizing::table_rst {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

# a G code rebased on the study bench at a corner: starting from the closed
# form's code, step until the bench's cutoffs bracket the target and keep
# the nearer code; returns {code error}
proc kaktil::sizing::bench_code {sizes caps widths corner code_c code_r code_g target} {
    variable work
    variable g_max
    set cache [dict create]
    set measure [list apply {{sizes caps widths corner code_c code_r code dir cache_name} {
        upvar 1 $cache_name cache
        if {![dict exists $cache $code]} {
            set p [kaktil::sizing::bench_params $sizes $corner $code $code_r $code_c $caps $widths]
            dict set cache $code [dict get [kaktil::core_bench::run $p [file join $dir g$code] 0] f3db]
        }
        return [dict get $cache $code]
    }}]
    set dir [file join $work tune_${corner}_${code_c}_$code_r]
    set code $code_g
    set f [{*}$measure $sizes $caps $widths $corner $code_c $code_r $code $dir cache]
    set direction [expr {$f < $target ? 1 : -1}]
    for {set i 0} {$i < 40} {incr i} {
        set next [expr {$code + $direction}]
        if {$next < 1 || $next > $g_max} {
            break
        }
        set f_next [{*}$measure $sizes $caps $widths $corner $code_c $code_r $next $dir cache]
        if {($f_next - $target) * ($f - $target) <= 0} {
            if {abs($f_next / $target - 1) < abs($f / $target - 1)} {
                set code $next
                set f $f_next
            }
            return [list $code [expr {double($f) / $target - 1}]]
        }
        set code $next
        set f $f_next
    }
    error "the bench does not bracket [mhz $target] MHz near G = $code_g at $corner"
}

# the 10 MHz setting at a corner on the study bench: G tuned at the C and R
# that the tune search selects there, the noise, the 1% THD point from at
# most three transients, the dynamic range and the closed form beside them
proc kaktil::sizing::second {sizes caps widths corner code_c code_r code_g} {
    variable work
    variable r_codes
    lassign [bench_code $sizes $caps $widths $corner $code_c $code_r $code_g 10e6] g error
    set p [bench_params $sizes $corner $g $code_r $code_c $caps $widths]
    set dir [file join $work bench_$corner]
    set bench [kaktil::core_bench::run $p $dir]
    set current [expr {$g * [dict get $r_codes $code_r] * [param unit]}]
    set point [kaktil::core_bench::thd_point $p $bench $dir [expr {[param thd_guess] * $current}] [param thd_limit]]
    set peak [dict get $point peak]

    # the bench's 0 V load carries (i_outp - i_outn) / 2, a quarter of the power
    set bench_noise [expr {4 * [dict get $bench noise_power]}]
    set bench_dr [expr {20 * log10(2 * $peak / sqrt(2) / sqrt($bench_noise))}]

    # the closed form at the same code, with each device's noise factor and
    # flicker corner from its own noise run
    set c [core $sizes $corner $g $code_r $code_c $caps]
    set closed_f3db [kaktil::closed_form::cutoff $c]
    set thermal_noise [kaktil::closed_form::integrated_noise $c]
    set devices [dict filter $bench key gamma_* corner_*]
    set c [dict merge $c $devices]
    set closed_noise [kaktil::closed_form::integrated_noise $c]
    set shares {}
    foreach device {I0 IF IS M1 M2} {
        lappend shares $device [expr {[kaktil::closed_form::integrated_noise $c 1e4 1e7 $device] / $closed_noise}]
    }
    set switched [switched_core $sizes $corner $g $code_r $code_c $caps $widths 1 1 0]
    return [dict create code_c $code_c code_r $code_r code_g $g bench_error $error current $current \
        closed_f3db $closed_f3db closed_noise $closed_noise \
        closed_att [kaktil::closed_form::attenuation $switched] \
        closed_dr [kaktil::closed_form::dynamic_range $c $peak] thermal_noise $thermal_noise \
        bench $bench bench_noise $bench_noise bench_dr $bench_dr shares $shares peak $peak \
        amplitude [dict get $point amplitude] points [dict get $point points] devices $devices \
        supply [expr {2 * 2 * $current + [param bias_current]}] \
        closed_gain [kaktil::closed_form::magnitude $c 0.0] closed_q [kaktil::closed_form::quality $c]]
}

proc kaktil::sizing::run {} {
    variable work
    variable corners
    variable switch_corners
    variable targets
    variable c_codes
    variable r_codes
    file mkdir $work

    set sizes [size_devices]
    set cap [capacitors $sizes]
    set caps [dict get $cap caps]
    set plan [code_plan $sizes $caps]
    lassign [analyse $sizes $cap $plan] rows switch_rows
    set widths [switch_widths $switch_rows]
    set products [switch_products $switch_rows $widths]
    set rows [attenuations $sizes $caps $widths $rows $switch_rows]
    set area [floorplan $sizes $cap $widths]
    set shifts [extraction_shifts $cap]

    # the code table rebased on the study bench at tt
    set result_table [dict create]
    dict for {target entry} $plan {
        lassign $entry code_c code_r at
        dict set result_table $target [bench_code $sizes $caps $widths tt $code_c $code_r [lindex [dict get $at tt] 0] $target]
    }

    # the 10 MHz setting at every corner on the study bench: the tune
    # search's own code at the table's C decides whether C is raised, and
    # every setting that the sizing analysed there is simulated
    lassign [dict get $plan 10e6] table_c table_r
    set code_g [lindex [dict get $result_table 10e6] 0]
    set second [dict create]
    set decisions [dict create]
    foreach corner [concat [dict keys $corners] [dict keys $switch_corners]] {
        set analysed {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner && [dict get $row target] == 10e6} {
                lappend analysed $row
            }
        }
        set start [search_g $sizes $corner $table_r $table_c $caps 10e6]
        set first [lindex [bench_code $sizes $caps $widths $corner $table_c $table_r [lindex $start 0] 10e6] 0]
        set chosen [expr {$first < [param code_least] ? $table_c + 1 : $table_c}]
        if {$chosen ni [lmap row $analysed {dict get $row code_c}]} {
            error "at $corner the tune search finds G = $first at C = $table_c and selects C = $chosen, which the sizing did not analyse"
        }
        dict set decisions $corner [list $first $chosen]
        foreach row $analysed {
            set c [dict get $row code_c]
            set start [expr {$corner eq "tt" && $c == $table_c ? $code_g : [dict get $row code_g]}]
            set entry [second $sizes $caps $widths $corner $c $table_r $start]
            dict set entry selected [expr {$c == $chosen}]
            dict set second "$corner C$c" $entry
        }
    }
    dict with second "tt C$table_c" {}

    # supply at each corner's 10 MHz code: both fold sources, the plan's
    # bias and feedback currents and the reference; the worst corner counts
    set supply 0.0
    dict for {corner entry} $second {
        if {[dict get $entry supply] > $supply} {
            set supply [dict get $entry supply]
            set supply_corner $corner
        }
    }
    set slow_g [dict get $second "slow C[lindex [dict get $decisions slow] 1]" code_g]

    # gate-line noise is common mode at the output and reaches the
    # differential output only through the mismatch of the two halves
    set leak [dict create]
    set p [bench_params $sizes tt $code_g $code_r $code_c $caps $widths]
    set operating [kaktil::core_bench::gates $p [file join $work leak]]
    foreach line {vb0 vbf vbs} {
        dict set leak $line [kaktil::core_bench::gate_leak $p $operating [file join $work leak] $line [param leak_mismatch]]
    }

    # the least g of every selected code against the driver rule
    set least_g 1.0
    foreach row $rows {
        set least_g [expr {min($least_g, [dict get $row g])}]
    }

    # fold source at the top code, with node A raised by the error of its loop,
    # at the slow corner and at ss, -40 C, where node B is highest
    set top_room 1.0
    foreach corner {slow ss_cold} {
        set top [core $sizes $corner 127 0 0 $caps]
        set top_nodes [nodes $sizes $corner 127 0 0 $caps [param replica_error]]
        set room [expr {[dict get [corner $corner] vdd] - [dict get $top_nodes node_b] - [dict get $top vdsatf]}]
        if {$room < $top_room} {
            set top_room $room
            set top_corner $corner
            set top_node_b [dict get $top_nodes node_b]
            set top_vdsatf [dict get $top vdsatf]
        }
    }

    # planted fault: one M1 at a quarter of its width, at the 10 MHz table code
    set faulty [bench_params $sizes tt $code_g $code_r $code_c $caps $widths]
    dict set faulty w1n [expr {[dict get $faulty w1] / 4}]
    set fault [kaktil::core_bench::run $faulty [file join $work fault]]
    set fault_shift [expr {double([dict get $fault f3db]) / [dict get $bench f3db] - 1}]

    return [dict create sizes $sizes cap $cap plan $plan rows $rows widths $widths products $products \
        top_room $top_room top_node_b $top_node_b top_vdsatf $top_vdsatf top_corner $top_corner \
        fault_shift $fault_shift table $result_table second $second \
        area $area shifts $shifts code_g $code_g closed_f3db $closed_f3db closed_noise $closed_noise closed_dr $closed_dr \
        thermal_noise $thermal_noise devices $devices \
        bench $bench bench_noise $bench_noise bench_dr $bench_dr shares $shares peak $peak \
        supply $supply supply_corner $supply_corner slow_g $slow_g least_g $least_g leak $leak decisions $decisions \
        closed_gain $closed_gain]
}

proc kaktil::sizing::write_file {path text} {
    file mkdir [file dirname $path]
    set out [open $path.partial w]
    puts -nonewline $out $text
    close $out
    file rename -force $path.partial $path
}

proc kaktil::sizing::code_table_csv {result} {
    variable c_codes
    variable r_codes
    set text "# generated by sizing/size.tcl: C and R from the closed form at every corner, G from the study bench of the folded core at tt, with 5% of capacitance added for extraction; do not edit\n"
    append text "cutoff_MHz,C,R,G,C_times,R_fraction,bench_error_pct,closed_form_G\n"
    dict for {target entry} [dict get $result plan] {
        lassign $entry code_c code_r at
        lassign [dict get $result table $target] code_g error
        append text [format "%s,%d,%d,%d,%s,%s,%.2f,%d\n" [mhz $target] $code_c $code_r $code_g \
            [dict get $c_codes $code_c] [dict get $r_codes $code_r] [expr {100 * $error}] [lindex [dict get $at tt] 0]]
    }
    return $text
}

proc kaktil::sizing::sizes_csv {result} {
    set sizes [dict get $result sizes]
    set cap [dict get $result cap]
    set widths [dict get $result widths]
    set text "# generated by sizing/size.tcl; do not edit\nname,value,unit,what\n"
    foreach {name what} {
        w1 "M1 width" l1 "M1 length" w2 "M2 width" l2 "M2 length"
        w0 "I0 unit width" l0 "I0 unit length" wf "IF unit width" lf "IF unit length"
        ws "IS unit width" ls "IS unit length"
    } {
        append text [format "%s,%.3f,um,%s\n" $name [dict get $sizes $name] $what]
    }
    append text [format "unit_current,%.3f,uA,I0 and IS unit current per half at R = 1 (IF carries twice)\n" [expr {[param unit] * 1e6}]]
    append text [format "mim_side,%.3f,um,side of the square MIM unit\n" [dict get $cap side]]
    append text [format "mim_unit,%.2f,fF,MIM unit capacitance\n" [expr {[dict get $cap unit] * 1e15}]]
    append text [format "c1_units,%d,,units of the C1 base (floating)\n" [dict get $cap n1]]
    append text [format "c2_units,%d,,units of the C2 base (floating)\n" [dict get $cap n2]]
    foreach {key what} {nmos0 "C1 switch of the 0.5x section" nmos1 "C1 switch of the 1x section" pmos0 "C2 switch of the 0.5x section" pmos1 "C2 switch of the 1x section"} {
        append text [format "switch_%s,%.2f,um,%s (L = %s um)\n" $key [dict get $widths $key] $what [param switch_l]]
    }
    append text [format "va,%.2f,V,node A held by the loop of node A\n" [param va]]
    append text [format "vocm,%.2f,V,output common mode\n" [param vocm]]
    return $text
}

# the output common mode lies at VOCM plus the loop's offset: the
# systematic offset over the corners and selected codes, and three sigma of
# the random offset at the 95% upper bound of a sigma from 300 samples
proc kaktil::sizing::offset_random {} {
    expr {3 * [param offset_sigma_bound] * [param offset_sigma]}
}

proc kaktil::sizing::offset_least {} {
    expr {[param offset_low] - [offset_random]}
}

proc kaktil::sizing::offset_most {} {
    expr {[param offset_high] + [offset_random]}
}

# the checks that the sizing must pass, each {name value limit ok}
proc kaktil::sizing::checks {result} {
    set checks {}
    set worst_step 0.0
    set window_margin 1.0
    set worst_fold 1.0
    set least_vg2 1.0
    set least_sink 1.0
    set least_att 100.0
    set most_att 0.0
    foreach row [dict get $result rows] {
        dict with row {}
        set least_sink [expr {min($least_sink, $sink_room)}]
        set least_att [expr {min($least_att, $att_low)}]
        set most_att [expr {max($most_att, $att_high)}]
        set worst_step [expr {max($worst_step, $step)}]
        set window_margin [expr {min($window_margin, [param vocm] + [offset_least] - $window_low, $window_high - [param vocm] - [offset_most])}]
        set worst_fold [expr {min($worst_fold, $fold_room)}]
        set least_vg2 [expr {min($least_vg2, $vg2)}]
    }
    set worst_product 0.0
    foreach row [dict get $result products] {
        set worst_product [expr {max($worst_product, [dict get $row product_a], [dict get $row product_b])}]
    }
    set slow_code [dict get $result slow_g]
    set worst_f 1.0
    set worst_n 1.0
    set noise_ok 1
    set least_dr 1000.0
    set least_bench_dr 1000.0
    dict for {corner entry} [dict get $result second] {
        set f_ratio [expr {double([dict get $entry bench f3db]) / [dict get $entry closed_f3db]}]
        set n_ratio [expr {[dict get $entry bench_noise] / [dict get $entry closed_noise]}]
        if {abs(log($f_ratio)) > abs(log($worst_f))} {
            set worst_f $f_ratio
        }
        if {abs(log($n_ratio)) > abs(log($worst_n))} {
            set worst_n $n_ratio
        }
        set noise_ok [expr {$noise_ok && [kaktil::closed_form::noise_agrees [dict get $entry bench_noise] [dict get $entry closed_noise]]}]
        set least_dr [expr {min($least_dr, [dict get $entry closed_dr])}]
        if {[dict get $entry bench_dr] < $least_bench_dr} {
            set least_bench_dr [dict get $entry bench_dr]
            set least_corner $corner
        }
    }
    lappend checks [list "slow corner code for 10 MHz" $slow_code "<= [param slow_top_code]" [expr {$slow_code <= [param slow_top_code]}]]
    lappend checks [list "largest code step near a target" [pct $worst_step]% "<= 5%" [step_ok $worst_step]]
    lappend checks [list "largest g Ron of a conducting switch, g 15% high" [format %.4f $worst_product] "<= [param ron_limit]" [expr {$worst_product <= [param ron_limit] + 1e-9}]]
    lappend checks [list "fold source room at the top code, node A 50 mV high" "[format %.3f [dict get $result top_room]] V" ">= 0" [expr {[dict get $result top_room] >= 0}]]
    lappend checks [list "fold source room at the selected codes" "[format %.3f $worst_fold] V" ">= 0" [expr {$worst_fold >= 0}]]
    set band_low [expr {[param attenuation_low] + [param attenuation_margin]}]
    set band_high [expr {[param attenuation_high] - [param attenuation_margin]}]
    lappend checks [list "attenuation at three times the cutoff, every selected code" "[format %.2f $least_att] to [format %.2f $most_att] dB" "$band_low to $band_high dB" [expr {$least_att >= $band_low && $most_att <= $band_high}]]
    lappend checks [list "I0 room at node A, node A 50 mV low" "[format %.3f $least_sink] V" ">= 0" [expr {$least_sink >= 0}]]
    lappend checks [list "VOCM margin inside the output window, the loop's offset included" "[format %.4f $window_margin] V" ">= 0.03 V" [expr {$window_margin >= 0.03}]]
    lappend checks [list "least g times the driver shunt" [format %.1f [expr {[dict get $result least_g] * [param driver_shunt]}]] ">= [param driver_product]" [expr {[dict get $result least_g] * [param driver_shunt] >= [param driver_product]}]]
    lappend checks [list "supply current at the 10 MHz code, worst corner" "[format %.0f [expr {[dict get $result supply] * 1e6}]] uA" "<= 400 uA" [expr {[dict get $result supply] <= 400e-6}]]
    set worst_shift 0.0
    foreach row [dict get $result shifts rows] {
        set shift [lindex $row 5]
        if {abs($shift) > abs($worst_shift)} {
            set worst_shift $shift
        }
    }
    lappend checks [list "cutoff shift that the extraction allowance leaves, worst C code" "[pct $worst_shift]%" "within [format %.1f [expr {100 * [param shift_most]}]]% either way" [expr {abs($worst_shift) <= [param shift_most]}]]
    lappend checks [list "floorplan area estimate" "[format %.0f [dict get $result area total]] um2" "<= [param floorplan_most] um2" [expr {[dict get $result area total] <= [param floorplan_most]}]]
    lappend checks [list "bench cutoff over closed form, worst corner" [format %.3f $worst_f] "1/1.4 to 1.4" [expr {$worst_f <= 1.4 && $worst_f >= 1 / 1.4}]]
    lappend checks [list "bench noise power over closed form, worst corner" [format %.3f $worst_n] "1/1.4 to 1.4" $noise_ok]
    lappend checks [list "cutoff shift of one M1 at a quarter of its width" [pct [dict get $result fault_shift]]% "at least 12% in size" [expr {abs([dict get $result fault_shift]) >= 0.12}]]
    lappend checks [list "least dynamic range over the corners, closed form" "[format %.1f $least_dr] dB" ">= [param dr_spec] dB" [expr {$least_dr >= [param dr_spec]}]]
    lappend checks [list "least dynamic range over the corners, bench" "[format %.1f $least_bench_dr] dB at $least_corner" ">= [param dr_least] dB" [expr {$least_bench_dr >= [param dr_least]}]]
    lappend checks [list "dynamic range, stretch goal" "[format %.1f $least_bench_dr] dB" ">= [param dr_stretch] dB (not gated)" [expr {$least_bench_dr >= [param dr_stretch]}]]
    lappend checks [list "least M2 gate voltage, room for the output device of the loop of node A" "[format %.3f $least_vg2] V" ">= [param gate2_least] V" [expr {$least_vg2 >= [param gate2_least]}]]
    return $checks
}

proc kaktil::sizing::report {result} {
    variable c_codes
    variable r_codes
    set sizes [dict get $result sizes]
    set cap [dict get $result cap]
    set widths [dict get $result widths]
    set area [dict get $result area]
    set bench [dict get $result bench]
    dict with sizes {}

    set text "..\n   Generated by sizing/size.tcl (make sizing); do not edit.\n\nSizing\n======\n\n"
    append text "The biquad is sized from the gm/ID tables of the kit's PSP models (sizing/gmid, written by sizing/gmid.tcl), the closed form of the folded core (sizing/closed_form.tcl) and short ngspice runs that the sizing script makes itself: the node voltages of the core with ideal current sources, the on-resistance of the capacitor switches, and a schematic study bench of the folded core. Every figure on this page comes from the run of ``make sizing`` that wrote it. The capacitances include 5% for extraction, and the MIM density follows the corner (typical at tt, wcs +10% at slow, bcs -10% at fast).\n\n"

    append text "Changes to the plan\n-------------------\n\n"
    append text "The sizing departs from the plan's budget where the kit's models or the corners call for it:\n\n"
    append text "* The unit current is [format %.2f [expr {[param unit] * 1e6}]] uA and not 0.57 uA, with C_eq scaled to keep the 10 MHz code near G = 44. At 0.57 uA the dynamic range at the fast corner came out below 55 dB, because the fast 10 MHz code is some 35% lower than at tt.\n"
    append text "* M2 sits in an n-well of its own tied to node B, which removes its body effect and keeps its gate above ground at every corner.\n"
    append text "* A C2 switch has its n-well tied to its node-B terminal. With the n-well at VDD its on-resistance rose with VDD and needed widths of several hundred micrometres at fs and ss at -40 C.\n"
    append text "* Every finger is at most 10 um, the largest that the kit's models hold.\n"
    append text "* The G codes of the code table come from the study bench of the folded core at tt, because the closed form leaves out the device and switch capacitances and puts the 10 MHz code about 10% low.\n"
    append text "* The closed form includes the output conductances of I0 at node A and of IF and M2 at node B, which lower Q by about 2%, and C1/C2 is sized with them.\n"
    append text "* The tune search starts at the C and R codes of the table and raises C by one step, never lowers it, while the G code that it finds on the circuit lies below [param code_least]. Where the G code for 10 MHz falls below it (*Dynamic range*), the setting runs at 1.5x with a correspondingly larger current, which lifts its dynamic range. The closed form's codes run some 10% below the circuit's, so the sizing analyses a setting whose closed-form code lies from [expr {round(100 * [param code_band])}]% of [param code_least] up to [param code_least] at both C codes, and sizes the switches and checks every figure for either choice.\n\n"
    append text "Design inputs\n-------------\n\n"
    append text "The transconductance g of M1 and M2 is the source transconductance (gm plus gmb for M1). M2 sits in an n-well of its own tied to its source at node B, so it has no body term and its gate can stay above ground. The unit current of a G slice is [format %.2f [expr {[param unit] * 1e6}]] uA per half for I0 and IS at R = 1, and IF carries twice that, so M1 and M2 each carry G x R x [format %.2f [expr {[param unit] * 1e6}]] uA. Node A is held at VA by the loop of node A (*Biquad*, Common-mode feedback and bias), whose error the sizing takes as 50 mV either way.\n\n"
    set rows {}
    foreach {name what unit} {
        va "node A" V vocm "output common mode" V gmid1 "gm/ID of M1 at the budget code (G = 44, R = 1)" 1/V
        gmid2 "gm/ID of M2 at the budget code" 1/V gmid0 "gm/ID of an I0 unit at R = 1" 1/V
        gmidf "gm/ID of an IF unit at R = 1" 1/V gmids "gm/ID of an IS unit at R = 1" 1/V
        gamma "noise factor of the thermal-only closed form" {} extraction "capacitance added for extraction" x
        code_least "least G code of the tune search before it raises C" {}
        code_band "fraction of that code from which the sizing analyses both C codes" {}
        thd_guess "amplitude of the first tone as a fraction of the bias current" {}
        offset_low "least systematic offset of the output common mode against VOCM" V
        offset_high "largest systematic offset of the output common mode against VOCM" V
        offset_sigma "sigma of the random offset of the output common mode, 300 samples at tt (make mc)" V
        offset_sigma_bound "95% upper bound of a sigma from 300 samples, as a multiple of it" x
    } {
        lappend rows [list $what [param $name] $unit]
    }
    append text [table_rst {input value unit} $rows] \n
    append text [format "The output common mode lies at VOCM plus the offset of the common-mode loop. The systematic offset comes from the cmfb bench at every selected code at tt, slow and fast and from its run at ff, 85 C and 1.08 V, and the random offset from the mc bench at the 10 MHz table code over 300 samples at tt (``make mc``, *Biquad*, Netlist and benches). The window check takes the output common mode from %+.2f mV to %+.2f mV about VOCM, the systematic range widened by three times the upper bound of sigma (%.2f mV).\n\n" [expr {1e3 * [offset_least]}] [expr {1e3 * [offset_most]}] [expr {1e3 * [offset_random]}]]
    append text "The output at 1% THD is measured at every corner on the study bench (*Dynamic range*), so the plan's fraction of the bias current serves only as the amplitude of the first tone.\n\n"

    append text "Devices\n-------\n\n"
    set rows {}
    foreach {device w l kind} [list M1 $w1 $l1 sg13_lv_nmos M2 $w2 $l2 sg13_lv_pmos "I0 unit" $w0 $l0 sg13_lv_nmos "IF unit" $wf $lf sg13_lv_pmos "IS unit" $ws $ls sg13_lv_nmos] {
        lappend rows [list $device $kind [format %.2f $w] [format %.2f $l] [fingers $w]]
    }
    foreach {key what kind} {nmos0 "C1 switch, 0.5x section" sg13_lv_nmos nmos1 "C1 switch, 1x section" sg13_lv_nmos pmos0 "C2 switch, 0.5x section" sg13_lv_pmos pmos1 "C2 switch, 1x section" sg13_lv_pmos} {
        set w [dict get $widths $key]
        lappend rows [list $what $kind [format %.2f $w] [param switch_l] [fingers $w]]
    }
    append text [table_rst {device type {W (um)} {L (um)} fingers} $rows] \n
    append text "The kit's models hold a finger to at most 10 um, so a wider device is split into equal fingers (a single 73 um finger of M2 carried a thousandth of the current of eight fingers in one probe), and every bench gives its devices the same finger count.\n\n"
    append text "The G code switches binary-weighted groups of 1 to 64 units of I0, IF and IS in each half. The R code scales the unit current to 1, 1/2, 1/4 or 1/8 in the bias block. A C1 switch is an NMOS at node A with its gate at VDD, and a C2 switch is a PMOS at node B with its gate at ground and its n-well tied to its node-B terminal.\n\n"

    append text "Capacitors\n----------\n\n"
    append text [format "The ratio C1/C2 that gives Q = 0.7071 at the budget code with the body effect of M1 is %.4f. The per-side C_eq that puts the 10 MHz cutoff at G = 44 is %.2f pF with the extraction allowance, %.2f pF drawn. The base of C1 is %d MIM units and the base of C2 %d units (floating), a ratio of %.4f, and the sections of 0.5 and 1 times the base come in pairs of units, one for each direction. The unit is a %.3f um square of %.1f fF (1.5 fF/um2 and 0.04 fF/um of perimeter).\n\n" \
        [dict get $cap ratio] [expr {[dict get $cap c_eq] * 1e12}] [expr {[dict get $cap c_eq] / [param extraction] * 1e12}] \
        [dict get $cap n1] [dict get $cap n2] [expr {double([dict get $cap n1]) / [dict get $cap n2]}] [dict get $cap side] [expr {[dict get $cap unit] * 1e15}]]
    set rows {}
    lassign [dict get $cap caps] c1 c2
    dict for {code times} $c_codes {
        lappend rows [list $code ${times}x [format %.2f [expr {$c1 * $times * 1e12}]] [format %.2f [expr {$c2 * $times * 1e12}]] [expr {int(round($times * ([dict get $cap n1] + [dict get $cap n2])))}]]
    }
    append text [table_rst {{C code} scale {C1 per side, drawn (pF)} {C2 per side, drawn (pF)} {MIM units}} $rows] \n

    append text "Code table\n----------\n\n"
    append text "The C and R codes of each target are the ones that the closed form finds usable at every corner, and the tune search varies G alone at them. The committed G codes (sizing/code_table.csv) come from the study bench of the folded core at tt, which holds the device capacitances and output conductances that the closed form leaves out. The closed form's code and its error are given beside them.\n\n"
    set rows {}
    dict for {target entry} [dict get $result plan] {
        lassign $entry code_c code_r at
        lassign [dict get $at tt] code_g error step
        lassign [dict get $result table $target] bench_g bench_error
        lappend rows [list [mhz $target] "$code_c ([dict get $c_codes $code_c]x)" "$code_r ([dict get $r_codes $code_r])" $bench_g [pct $bench_error] $code_g [pct $error] [pct $step]]
    }
    append text [table_rst {{cutoff (MHz)} C R {G, bench} {bench error (%)} {G, closed form} {closed-form error (%)} {step (%)}} $rows] \n

    append text "Corners\n-------\n\n"
    append text "At each corner the search finds the G code nearest each target. The step is the larger relative change of the cutoff to a neighbouring code, and node B, the M2 gate, the output window and the room of the fold source come from the node voltages of the core at that code. The window runs from the saturation of IS to node B less the saturation of M2, where a saturation voltage is 2 ID/gm and at least 4 kT/q. The crossing corners (ss at -40 C, sf and fs at -40, 27 and 85 C, all at 1.08 V) are included because the capacitor switches are sized there. A target whose code lies where the tune search may raise C has a row for each C code (C column).\n\n"
    set rows {}
    foreach row [dict get $result rows] {
        dict with row {}
        lappend rows [list $corner [mhz $target] $code_g [pct $error] [pct $step] [format %.3f $q] "[format %.2f $att_low] to [format %.2f $att_high]" [format %.3f $node_b] [format %.3f $vg2] "[format %.3f $window_low] to [format %.3f $window_high]" [format %.3f $fold_room]]
    }
    append text [table_rst {corner {MHz} G {error (%)} {step (%)} Q {att3x (dB)} {node B (V)} {M2 gate (V)} {window (V)} {fold room (V)}} $rows] \n
    append text "Q is the closed form's, with the body effect and the output conductances. att3x is the attenuation at three times the -3 dB frequency from the magnitude of H alone, with each conducting section behind the on-resistance of its switch and with the 1 MOhm driver shunt of *Biquad* or with the input open. The range covers both. The project's rows hold it between [param attenuation_low] and [param attenuation_high] dB, and the sizing keeps [param attenuation_margin] dB inside both edges.\n\n"
    append text [format "At the top code (G = 127, R = 1), with node A 50 mV above its value for the error of its loop, the fold source has least room at %s: node B is %.3f V and the fold source needs %.3f V, which leaves %.3f V at VDD = 1.08 V.\n\n" [dict get $result top_corner] [dict get $result top_node_b] [dict get $result top_vdsatf] [dict get $result top_room]]

    append text "Switches\n--------\n\n"
    append text "Each switch is sized so that g Ron is at most [param ron_limit] at every code where its section conducts, at every corner of the table above, with g taken 15% high because the committed codes lie up to 10% above the closed form's. Ron comes from an ngspice operating point of the switch with 10 mV across it, at node A raised by 50 mV and node B lowered by 50 mV for the error of the loop of node A. A C2 switch has its n-well tied to its node-B terminal, so its Ron has no body effect and does not depend on VDD. The table gives the largest g Ron of each switch at each corner.\n\n"
    set worst [dict create]
    foreach row [dict get $result products] {
        dict with row {}
        foreach {type value} [list nmos$bit $product_a pmos$bit $product_b] {
            set key "$corner $type"
            if {![dict exists $worst $key] || [dict get $worst $key] < $value} {
                dict set worst $key $value
            }
        }
    }
    set rows {}
    foreach corner [lsort -unique [lmap row [dict get $result products] {dict get $row corner}]] {
        set line [list $corner]
        foreach type {nmos0 nmos1 pmos0 pmos1} {
            lappend line [expr {[dict exists $worst "$corner $type"] ? [format %.4f [dict get $worst "$corner $type"]] : "-"}]
        }
        lappend rows $line
    }
    append text [table_rst {corner {C1, 0.5x} {C1, 1x} {C2, 0.5x} {C2, 1x}} $rows] \n

    append text "Noise and dynamic range\n-----------------------\n\n"
    append text "The closed form takes each device's drain-current noise as 4 kT gamma gm (1 + fc/f), with gamma and the flicker corner fc fitted at 10 kHz and 10 MHz to an ngspice noise run of that device alone at its operating point at tt and the 10 MHz table code:\n\n"
    set rows {}
    foreach device {I0 IF IS M1 M2} {
        lappend rows [list $device [format %.3f [dict get $result devices gamma_$device]] [format %.0f [expr {[dict get $result devices corner_$device] / 1e3}]]]
    }
    append text [table_rst {device gamma {fc (kHz)}} $rows] \n
    append text [format "With these the output noise power of i_outp - i_outn from 10 kHz to 10 MHz is %.3g A2 (%.2f nA rms), against %.3g A2 with gamma = 2/3 and no flicker noise. With a 1%% THD peak of %.2f uA per half the dynamic range is %.1f dB. The shares of the noise power are:\n\n" \
        [dict get $result closed_noise] [expr {sqrt([dict get $result closed_noise]) * 1e9}] [dict get $result thermal_noise] [expr {[dict get $result peak] * 1e6}] [dict get $result closed_dr]]
    set rows {}
    foreach {device share} [dict get $result shares] {
        lappend rows [list $device [format %.1f [expr {100 * $share}]]]
    }
    append text [table_rst {device {share (%)}} $rows] \n
    append text "The fold source carries most of the noise, because its gm/ID is held at [param gmidf] for its room at the slow corner's top code and its gamma is the highest of the five.\n\n"

    append text "Second simulation\n-----------------\n\n"
    append text "The study bench (sizing/core_bench.tcl) simulates the folded core with the sized transistors at the 10 MHz setting of each corner, with ideal gate lines for the current sources, an ideal loop that puts node A at VA, an ideal common-mode hold at the output and ideal capacitors, with each capacitor section behind its sized switches, on or off as the C code sets them. At tt it runs at the committed table code, and at the other corners at the G code that it tunes to itself, at the C code of the tune search. The n-wells of M2 and of the C2 switches carry no well capacitance in the kit's models, so the bench leaves it out. Its load is a 0 V source between the outputs, which carries (i_outp - i_outn)/2, so its noise power is multiplied by four to compare with the closed form. Noise is compared as power, and the device noise is fitted at each corner.\n\n"
    set rows {}
    dict for {corner entry} [dict get $result second] {
        dict with entry {}
        lappend rows [list $corner $code_g \
            [format %.3f [expr {$closed_f3db / 1e6}]] [format %.3f [expr {[dict get $bench f3db] / 1e6}]] \
            [format %.3g $closed_noise] [format %.3g $bench_noise] \
            [format %.3f [expr {$bench_noise / $closed_noise}]] [format %.2f [dict get $bench att3x]] [format %.2f $closed_att]]
    }
    append text [table_rst {{corner, C} G {cutoff, closed form (MHz)} {cutoff, bench (MHz)} {noise, closed form (A2)} {noise, bench (A2)} {noise ratio} {att3x, bench (dB)} {att3x, closed form (dB)}} $rows] \n
    append text "The attenuation at three times the cutoff is taken with the input open, and the bench holds the device capacitances that the closed form leaves out.\n\n"
    append text [format "At tt the bench's DC gain is %.4f against %.4f from the closed form with the output conductances of I0 at node A and of IF and M2 at node B, and its largest gain is %.4f. With one M1 at a quarter of its width the bench's cutoff moves by %s%%, which is the prediction for the planted fault of that kind.\n\n" [dict get $bench gain_dc] [dict get $result closed_gain] [dict get $bench h_peak] [pct [dict get $result fault_shift]]]

    append text "Dynamic range\n-------------\n\n"
    append text [format "The output at 1%% THD is found on the study bench with a tone of %s MHz into the inputs. Each transient runs on a fixed step of 0.5 ns, and bench/thd.py takes the FFT of the output current over the last eight of ten periods with the harmonics up to the ninth. The first tone has [param thd_guess] of the bias current per half, the second follows from the square law of the third harmonic, and the third from the power law through the first two. The 1%% point is interpolated on the power law through the two tones nearest it. The dynamic range is the output at 1%% THD over the integrated output noise from 10 kHz to 10 MHz, both differential and in rms. The supply current counts both fold sources, 40 uA of bias and the loop of node A, 20 uA of common-mode feedback and the 10 uA reference.\n\n" [mhz [param tone]]]
    set rows {}
    dict for {corner entry} [dict get $result second] {
        dict with entry {}
        set thds [join [lmap point $points {format %.3f [expr {100 * [lindex $point 1]}]}] ", "]
        lappend rows [list $corner [expr {$selected ? "yes" : "no"}] $code_g [format %.2f [expr {$current * 1e6}]] $thds \
            [format %.2f [expr {$peak * 1e6}]] [format %.3f [expr {$peak / $current}]] \
            [format %.3g $bench_noise] [format %.1f $bench_dr] [format %.1f $closed_dr] [format %.0f [expr {$supply * 1e6}]]]
    }
    append text [table_rst {{corner, C} selected G {bias current per half (uA)} {THD of the three tones (%)} {1% THD peak per half (uA)} {fraction of the bias current} {noise (A2)} {DR, bench (dB)} {DR, closed form (dB)} {supply (uA)}} $rows] \n
    append text "A setting is selected where the study bench's own search at the table's C code finds G below [param code_least] and the search raises C, or finds it at or above [param code_least] and keeps C. A setting that is not selected lies in the band of the closed form and is simulated for the case in which extraction or modelling error moves the circuit's code across [param code_least]. The closed form's dynamic range takes the measured 1% THD peak over its own noise.\n\n"

    append text "Levers\n~~~~~~\n\n"
    set rows {}
    foreach line [lrange [split [string trim [kaktil::core_bench::slurp sizing/levers.csv]] \n] 2 end] {
        set fields [kaktil::sizing::csv_fields $line]
        if {[llength $fields] != 8} {
            error "sizing/levers.csv: a row of [llength $fields] fields: $line"
        }
        lassign $fields lever what lever_dr lever_corner lever_supply lever_area lever_room missed
        lappend rows [list $what "$lever_dr at $lever_corner" $lever_supply $lever_area $lever_room $missed]
        if {$lever eq "none"} {
            append text "Without the raise of C the least dynamic range of the corners is $lever_dr dB at $lever_corner. Raising C there costs no area in the capacitor array, which holds 2.5x for the low cutoffs, and only wider switches of the 0.5x sections. Two other levers were run as the sizing with one design input changed (sizing/levers.csv, written by sizing/levers.tcl with the sizing of this page):\n\n"
        }
    }
    set missed_here {}
    foreach check [checks $result] {
        lassign $check check_name value limit ok
        if {!$ok && ![string match "*not gated*" $limit]} {
            lappend missed_here "$check_name ($value)"
        }
    }
    lappend rows [list "C raised below G = [param code_least] (chosen)" [lindex [lsearch -inline -index 0 [checks $result] "least dynamic range over the corners, bench"] 1] \
        [format %.0f [expr {[dict get $result supply] * 1e6}]] [format %.0f [dict get $result area total]] [format %.3f [dict get $result top_room]] \
        [expr {[llength $missed_here] ? [join $missed_here {; }] : "none"}]]
    append text [table_rst {lever {least DR, bench (dB)} {supply (uA)} {area (um2)} {fold room at the top code (V)} {checks not met}} $rows] \n

    append text "Bias and common-mode noise\n~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n"
    append text [format "The sizing keeps [expr {[param dr_least] - [param dr_spec]}] dB of dynamic range above the specification's [param dr_spec] dB. The bias block and the common-mode loop may take at most half of it, 1 dB, which is 26%% of the core's output noise power, and the layout and extraction the other half. Their noise arrives on the gate lines of I0, IF and IS, which both halves share, so it is common mode at the output and reaches the differential output only through the mismatch of the two halves. An AC run at tt and the 10 MHz table code drives each gate line with the line's devices in one half %.0f%% wider and each output held at VOCM by its own source:\n\n" [expr {100 * [param leak_mismatch]}]]
    set rows {}
    foreach {line what} {vb0 I0 vbf IF vbs IS} {
        set ratio [dict get $result leak $line]
        lappend rows [list $what [format %.5f $ratio] [format %.1f [expr {20 * log10($ratio)}]]]
    }
    append text [table_rst {{gate line} {differential over common-mode output} {(dB)}} $rows] \n
    set worst [tcl::mathfunc::max {*}[dict values [dict get $result leak]]]
    append text [format "A current that differs by %.0f%% between the halves gives by hand a ratio of %.4f, half the mismatch. With the worst line the common-mode output noise power of the bias and of the loop may reach %.0f times the core's differential noise power before it costs 1 dB, and at a mismatch m that figure scales as (%.0f%% / m)^2.\n\n" [expr {100 * [param leak_mismatch]}] [expr {[param leak_mismatch] / 2}] [expr {(pow(10, 0.1) - 1) / ($worst * $worst)}] [expr {100 * [param leak_mismatch]}]]

    append text "Floorplan estimate\n------------------\n\n"
    append text [format "The floorplan places the parts that the layout will tile, each at the abutment box of its built cell (sizing/tiled_areas.csv, written by sizing/tiled_areas.tcl from the layouts that make builds). The one capacitor array of C1 and C2 sits in the centre with its bus header down, and the bus row (M1, M2 and the capacitor switches, wired) lies under the header. The slice arrays and the side cells (the code logic, the bias units and the loops of node A and of the common mode) lie under the array above the bus row, %g um apart, where they fit. They are taken largest first, and a part stays under the array where a search of every order and turning of the parts there, each at its lowest place, finds places for all of them within %d trials. A channel of %g um runs around the array and the bus row and carries the supply rails and the ports, so the block is as wide as the wider of the two plus the channels. The MIM parts stand in a row beyond the channel on the header's side, next to M2 and the outputs. A part that does not fit under the array takes the MIM row's leftover width, or else a row below the MIM row or a column beside the array, whichever gives the smaller block. The estimate is the bounding box without pads, %.1f um by %.1f um, and must be at most %.0f um2, the specification's 60,000 um2 less 10%%.\n\n" [param floorplan_under_channel] [param floorplan_trials] [param floorplan_channel] [dict get $area width] [dict get $area height] [param floorplan_most]]
    set rows {}
    foreach entry [dict get $area table] {
        lassign $entry part what cell count part_area place
        lappend rows [list $part $what "``$cell``" $count [format %.0f $part_area] $place]
    }
    lappend rows [list channels "the channels and the space left beside the parts" "" "" [format %.0f [dict get $area channels]] ""]
    lappend rows [list total "bounding box" "" "" [format %.0f [dict get $area total]] ""]
    append text [table_rst {part what cell count {area (um2)} place} $rows] \n
    append text [format "The parts under the array and the bus row do not add to the total. The bus row is %.2f um wider than the array and widens the block by as much. The side cells take %.0f um2, where the %d devices that they hold, counted from netlist/kaktil_biquad.spice at each finger's pitch and height and twice over for routing and rings, come to %.0f um2. The placement, with the array in the centre and the parts under it drawn inside it:\n\n::\n\n" [dict get $area bus_over] [dict get $area side_area] [dict get $area devices] [dict get $area counted]]
    foreach line [split [string trim [sketch [dict get $area places] [dict get $area width] [dict get $area height] 72] \n] \n] {
        append text "    $line\n"
    }
    append text \n

    append text "Extraction allowance\n--------------------\n\n"
    set shifts [dict get $result shifts]
    append text [format "The sizing draws C1 and C2 [expr {round(100 * ([param extraction] - 1))}]%% below the capacitance that the cutoff needs, for the wiring that extraction adds. The capacitor array's own wiring is not part of it, and no bench on the schematic includes it. What the layout adds is the wiring of the drain nets of the slice arrays on node A (I0) and node B (IF): the extraction of the ringed slice arrays in ``signoff run signoff/primitives.toml`` gives the capacitance of DP to every other net and to DN, and the stacked test cell gives what the capacitor array's plane adds over a drain track, %.3f fF over the %.2f um track of the one-bit cell. The stacked test cell also shows that a unit's bottom plate over a slice array gains no capacitance against the array alone (row stack_added), so the bottom plates add nothing to the allowance. A capacitance between DP and DN counts twice on each side. Per side, node A gains %.0f fF (%.0f fF of it from the plane) and node B %.0f fF (%.0f fF). The wiring of M1, M2 and the switches is not counted here, and the extraction of the layout measures it.\n\n" [expr {[param plane_drain] * 1e15}] [param plane_track] [expr {[dict get $shifts side_a] * 1e15}] [expr {[dict get $shifts plane_a] * 1e15}] [expr {[dict get $shifts side_b] * 1e15}] [expr {[dict get $shifts plane_b] * 1e15}]]
    set rows {}
    foreach row [dict get $shifts rows] {
        lassign $row code c1 c2 d1 d2 shift
        lappend rows [list $code [format %.2f [expr {$c1 * 1e12}]] [format %.2f [expr {$c2 * 1e12}]] [format %.2f [expr {100 * $d1}]] [format %.2f [expr {100 * $d2}]] [pct $shift]]
    }
    append text [table_rst {{C code} {C1 per side, drawn (pF)} {C2 per side, drawn (pF)} {added to C1 (%)} {added to C2 (%)} {cutoff shift left by the allowance (%)}} $rows] \n
    append text [format "One allowance cannot match every C code, because the wiring is fixed and C grows with the code. The check holds the shift that it leaves within %.1f%% either way: the table rows' 6%% less three times the cutoff spread at 0.7 MHz (0.90%% over 40 samples) and the largest table error of the schematic at tt (0.56%%), both from *Biquad* (Netlist and benches), rounded down.\n\n" [expr {100 * [param shift_most]}]]

    append text "Checks\n------\n\n"
    append text [format "The supply current is the largest of the corners (*Dynamic range*), %.0f uA at %s.\n\n" [expr {[dict get $result supply] * 1e6}] [dict get $result supply_corner]]
    set rows {}
    foreach check [checks $result] {
        lassign $check name value limit ok
        lappend rows [list $name $value $limit [expr {$ok ? "met" : "not met"}]]
    }
    append text [table_rst {check value limit result} $rows] \n
    return $text
}

proc kaktil::sizing::main {arguments} {
    variable work
    set doc doc/sizing.rst
    set table sizing/code_table.csv
    set sizes sizing/sizes.csv
    foreach {option value} $arguments {
        switch -- $option {
            --doc {set doc $value}
            --table {set table $value}
            --sizes {set sizes $value}
            --work {set work $value}
            default {error "unknown option $option (--doc, --table, --sizes, --work)"}
        }
    }
    set result [run]
    write_file $table [code_table_csv $result]
    write_file $sizes [sizes_csv $result]
    write_file $doc [report $result]
    set failed 0
    foreach check [checks $result] {
        lassign $check name value limit ok
        puts [format "%-8s %s = %s (%s)" [expr {$ok ? "met" : "not met"}] $name $value $limit]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kaktil::sizing::main $argv} problem]} {
        puts stderr "error: $problem"
        exit 1
    }
}

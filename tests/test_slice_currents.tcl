source [file join $root check slice_currents.tcl]

set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set current_layers {Metal1 Metal2 Via1}

# the biquad's arrays: I0, IF and IS
set biquad_slices {
    {sg13_lv_nmos 0.55 4 7 16}
    {sg13_lv_pmos 5.45 2 7 16}
    {sg13_lv_nmos 0.3 2 7 0}
}

proc sizes_value {name} {
    variable root
    foreach line [split [slurp [file join $root sizing sizes.csv]] \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $name} {
            return [lindex $fields 1]
        }
    }
    error "sizing/sizes.csv has no $name"
}

proc figures_of {lef} {
    variable current_layers
    return [kaktil::slice_currents::lef_figures $lef $current_layers]
}

check "slice currents: the rule table's figures equal the kit's LEF, the unit covers IF at 1.5 times the sizing's unit, the verticals hold the table's cuts" {
    set figures [figures_of $tech_lef]
    foreach layer $current_layers {
        expect {[dict get $figures $layer] == [kaktil::current $layer]} "$layer: LEF [dict get $figures $layer], table [kaktil::current $layer]"
    }
    set typical [sizes_value unit_current]
    expect {abs([kaktil::current kaktil.unit_typical] - $typical) < 1e-9} "unit_typical [kaktil::current kaktil.unit_typical], sizing $typical"
    expect {[kaktil::current kaktil.unit_most] >= 1.5 * 2 * $typical} "unit_most [kaktil::current kaktil.unit_most] under 1.5 x IF's [expr {2 * $typical}]"
    foreach name {source drain} {
        set cuts [kaktil::tiler::via1_count [kaktil::rule kaktil.slice_${name}_vertical]]
        expect {$cuts == [kaktil::rule kaktil.slice_${name}_cuts]} "the $name vertical holds $cuts cuts, the table [kaktil::rule kaktil.slice_${name}_cuts]"
    }
}

foreach words $biquad_slices {
    check "slice currents $words: every column, stub, track, Via1 group and vertical carries the top code" {
        set wires [kaktil::slice_currents::wires [kaktil::slice_currents::plan {*}$words] [kaktil::current kaktil.unit_most]]
        set found [kaktil::slice_currents::excess $wires [figures_of $tech_lef] [kaktil::rule V1.a]]
        expect {[llength $found] == 0} [join [lrange $found 0 4] "; "]
        set kinds [lsort -unique [lmap wire $wires {lindex [lindex $wire 0] 2}]]
        foreach kind {column stub track group} {
            expect {$kind in $kinds} "no $kind among the wires: $kinds"
        }
        set sources [lsearch -all -inline -index 0 -glob $wires {vertical S *}]
        set carried [lmap wire $sources {lindex $wire 3}]
        set total [expr {(2 * 127 + [lindex $words 4]) * [kaktil::current kaktil.unit_most]}]
        expect {abs([tcl::mathfunc::max {*}$carried] - $total) < 1e-6} "the source verticals carry $carried, the array $total"
    }
}

# the IF array at the unit that just fills its most loaded wire, and a
# hair above it
check "slice currents: a unit just past the most loaded wire's figure fails, just under it passes" {
    set plan [kaktil::slice_currents::plan {*}[lindex $biquad_slices 1]]
    set figures [figures_of $tech_lef]
    set least {}
    foreach wire [kaktil::slice_currents::wires $plan 1.0] {
        lassign $wire what layer size current
        if {$current <= 0} {
            continue
        }
        set figure [dict get $figures $layer]
        set capacity [expr {[string match Via* $layer] ? $figure * 1000 * $size * ([kaktil::rule V1.a] / 1000.0) ** 2 : $figure * $size}]
        set unit [expr {$capacity / $current}]
        if {$least eq "" || $unit < [lindex $least 0]} {
            set least [list $unit $what]
        }
    }
    lassign $least unit what
    set found [kaktil::slice_currents::excess [kaktil::slice_currents::wires $plan [expr {$unit * 1.001}]] $figures [kaktil::rule V1.a]]
    expect {[llength $found] >= 1 && [lsearch -index 0 $found $what] >= 0} "at [expr {$unit * 1.001}] uA: $found"
    set found [kaktil::slice_currents::excess [kaktil::slice_currents::wires $plan [expr {$unit * 0.999}]] $figures [kaktil::rule V1.a]]
    expect {[llength $found] == 0} "at [expr {$unit * 0.999}] uA: $found"
}

check "slice currents: a wire over its figure is found whichever of two wires comes first" {
    set figures [dict create Metal1 1 Metal2 2 Via1 0.4]
    set low {{"vertical DP" Metal1 290 290.0}}
    set high {{"vertical DN" Metal1 290 290.5}}
    foreach wires [list [concat $low $high] [concat $high $low]] {
        set found [kaktil::slice_currents::excess $wires $figures 190]
        expect {[llength $found] == 1 && [lindex $found 0 0] eq "vertical DN"} $found
    }
    set found [kaktil::slice_currents::excess {{"group S" Via1 3 43.4}} $figures 190]
    expect {[llength $found] == 1} "three cuts at 43.4 uA: $found"
    set found [kaktil::slice_currents::excess {{"group S" Via1 3 43.3}} $figures 190]
    expect {[llength $found] == 0} "three cuts at 43.3 uA: $found"
}

check "slice currents: a missing figure, a commented one, a garbled one or no LEF fails" {
    set wires {{"vertical S" Metal1 2670 800.0} {"group S" Via1 7 90.0}}
    expect {[catch {kaktil::slice_currents::excess $wires [dict create Metal1 1] 190} message]} "a table without Via1 passed"
    expect {[string match "*Via1*" $message]} $message
    foreach {name words} {
        slice_currents_no_via1.lef {no DCCURRENTDENSITY AVERAGE for Via1}
        slice_currents_garbled.lef {DCCURRENTDENSITY AVERAGE '2.x'}
    } {
        expect {[catch {figures_of [file join $root tests cases $name]} message]} "$name passed"
        expect {[string first $words $message] >= 0} "$name: $message"
    }
    expect {[catch {figures_of [file join $root tests cases nokit_tech.lef]} message]} "a missing LEF passed"
    expect {[string match "cannot read*" $message]} $message
}

check "slice currents: a carrying track on two verticals, or idle tracks joining the source twice, stop" {
    set plan [kaktil::slice_currents::plan {*}[lindex $biquad_slices 0]]
    set joins [dict get $plan joins]
    set places [dict get [dict get $plan places] S]
    set widest [lindex $places end]
    set narrow [lindex $places 0]
    set split [dict replace $plan joins [dict replace $joins {0 above 1} [list [concat $narrow 1] [concat $widest 7]]]]
    expect {[catch {kaktil::slice_currents::wires $split 1.0} message]} "a split current passed"
    expect {[string match "*joins 2 verticals*" $message]} $message
    set loop [dict replace $plan joins [dict replace $joins {1 above 3} [list [concat $narrow 1] [concat $widest 7]]]]
    expect {[catch {kaktil::slice_currents::wires $loop 1.0} message]} "a second link to the source passed"
    expect {[string match "*main vertical 2 times*" $message]} $message
}

package require json

variable drc_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
variable kit_json [file join $drc_dir rule_decks sg13g2_tech_default.json]
variable kit_deck [file join $drc_dir rule_decks sg13g2_maximal.drc]
variable rule_cells [expr {[info exists ::env(KAKTIL_RULES_MAG)] ? $::env(KAKTIL_RULES_MAG) : "build/mag"}]

# the key of a rule in the kit's JSON: Metal2 to Metal5, Via2 to Via4 and
# the MIM share one entry under Mn, Vn and Mim
proc json_key {name} {
    regsub {^M[2-5]\.} $name {Mn.} name
    regsub {^V[2-4]\.} $name {Vn.} name
    regsub {^MIM\.} $name {Mim.} name
    return [string map {. _} $name]
}

# the value of a rule from the rule text of the kit's deck, for the few
# rules that the JSON does not hold
proc deck_value {deck name} {
    set pattern "output\\(\"[string map {. \\.} $name]\", \"\[^\"\]*= (\[0-9.\]+)\""
    if {![regexp $pattern [slurp $deck] -> value]} {
        error "rule $name is neither in the JSON nor in $deck"
    }
    return $value
}

# every kit rule of the table against the kit; returns the differences and
# stops on a file that cannot be read
proc rules_against_kit {json deck} {
    if {![file readable $json]} {
        error "cannot read $json"
    }
    if {[catch {json::json2dict [slurp $json]} kit]} {
        error "$json is not JSON: $kit"
    }
    if {![dict exists $kit drc_rules]} {
        error "$json has no drc_rules"
    }
    set kit [dict get $kit drc_rules]
    set differences {}
    dict for {name value} $::kaktil::rules {
        set key [json_key $name]
        set kit_value [expr {[dict exists $kit $key] ? [dict get $kit $key] : [deck_value $deck $name]}]
        if {![string is double -strict $kit_value]} {
            error "$name: the kit's value '$kit_value' is not a number"
        }
        set scale [expr {$name in $::kaktil::areas ? 1e6 : 1e3}]
        set nm [expr {$kit_value * $scale}]
        if {abs($nm - round($nm)) > 1e-6 || $value != round($nm)} {
            lappend differences "$name: table $value, kit $kit_value um"
        }
    }
    return $differences
}

# the FIXED_BBOX of a built cell in nanometres; file units are 10 nm,
# divided by a magscale line where one is present
proc fixed_box {mag} {
    set text [slurp $mag]
    set unit 10.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {10.0 * $numerator / $denominator}]
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x1 y1 x2 y2]} {
        error "no FIXED_BBOX in $mag"
    }
    return [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]
}

check "rules: every kit rule of the table equals the kit's value" {
    set differences [rules_against_kit $kit_json $kit_deck]
    expect {[llength $differences] == 0} [join $differences {; }]
    expect {[dict size $::kaktil::rules] >= 50} "only [dict size $::kaktil::rules] rules"
}

check "rules: every kit rule name is written as in the kit" {
    set text [slurp $kit_deck]
    foreach doc [glob [file join $drc_dir docs *.md]] {
        append text [slurp $doc]
    }
    set unnamed {}
    foreach name [dict keys $::kaktil::rules] {
        if {$name ne "grid" && ![regexp "\[|\"\]\\s*[string map {. \\.} $name]\[\\s\"\]" $text]} {
            lappend unnamed $name
        }
    }
    expect {[llength $unnamed] == 0} "not named so by the kit: $unnamed"
}

check "rules: one value off in the kit's JSON is found" {
    set dir [scratch rules]
    set text [slurp $kit_json]
    expect {[regsub {"Cnt_a": 0.16,} $text {"Cnt_a": 0.165,} text] == 1} "no Cnt_a entry to change"
    set path [file join $dir off.json]
    set out [open $path w]
    puts $out $text
    close $out
    set differences [rules_against_kit $path $kit_deck]
    expect {[llength $differences] == 1 && [string match "Cnt.a: *" [lindex $differences 0]]} "found: $differences"
}

# TV1.d has no rule text in the kit's maximal deck to fall back on
check "rules: a rule missing from the JSON and the deck fails" {
    set dir [scratch rules]
    set text [slurp $kit_json]
    expect {[regsub {"TV1_d": 0.42,} $text {} text] == 1} "no TV1_d entry to drop"
    set json [file join $dir dropped.json]
    set out [open $json w]
    puts $out $text
    close $out
    expect {[catch {rules_against_kit $json $kit_deck} problem]} "a missing rule passed"
    expect {[string match "rule TV1.d is neither*" $problem]} "unexpected message: $problem"
}

foreach {case message} {
    missing.json "cannot read"
    garbled.json "is not JSON"
    no_rules.json "has no drc_rules"
    not_a_number.json "is not a number"
} {
    check "rules: the comparison stops on $case" {
        set path [file join $root tests cases rules $case]
        expect {[catch {rules_against_kit $path $kit_deck} problem]} "$case passed"
        expect {[string first $message $problem] >= 0} "message '$message' missing from: $problem"
    }
}

check "rules: an unknown rule name fails" {
    expect {[catch {::kaktil::rule Cnt.z} problem]} "Cnt.z returned a value"
    expect {$problem eq "unknown design rule 'Cnt.z'"} "unexpected message: $problem"
    expect {[catch {::kaktil::rule cnt.a}]} "the name was matched without its case"
}

check "rules: every name of the table answers" {
    foreach name [::kaktil::rule_names] {
        expect {[string is integer -strict [::kaktil::rule $name]]} "$name = '[::kaktil::rule $name]'"
    }
}

check "rules: each project choice meets its kit rules" {
    dict for {name entry} $::kaktil::choices {
        lassign $entry value rules
        foreach rule $rules {
            set least [::kaktil::rule $rule]
            set drawn [expr {$rule in $::kaktil::areas ? $value * $value : $value}]
            expect {$drawn >= $least} "$name = $value does not meet $rule = $least"
        }
    }
}

# derived values by hand (nm): 2 x 600 (MIM.c) + 600 (M5.f); 500 x 500 =
# 0.25 um2 (pSD.k), where 495 x 495 falls short
check "rules: derived values by hand" {
    expect {[::kaktil::rule kaktil.mim_gap] == 1800} "mim_gap [::kaktil::rule kaktil.mim_gap]"
    expect {[::kaktil::rule kaktil.ring_width] == 500} "ring_width [::kaktil::rule kaktil.ring_width]"
    expect {495 * 495 < [::kaktil::rule pSD.k]} "pSD.k [::kaktil::rule pSD.k]"
    expect {[::kaktil::rule kaktil.finger_pitch] == 440} "finger_pitch [::kaktil::rule kaktil.finger_pitch]"
    expect {[::kaktil::rule kaktil.finger_below] + [::kaktil::rule kaktil.finger_above] == 1350} "finger height"
}

# finger W 10 L 0.13, by hand (um): the box runs from the centre of the
# first contact column to the centre of the last, three steps of L plus a
# contact (0.16, Cnt.a) and two contact-to-gate gaps (0.14 each), so
# 3 x (0.13 + 0.44) = 1.71; across, from the body tie 0.95 below the
# channel to the dummy pads 0.40 above the 10 um diffusion
check "rules: finger W 10 L 0.13: box along the row from the rule table" {
    lassign [fixed_box [file join $rule_cells kaktil_nmos_w10_l0p13.mag]] x1 y1 x2 y2
    expect {$x2 - $x1 == 1710} "box width [expr {$x2 - $x1}] nm"
    set pitch [expr {130 + [::kaktil::rule Cnt.a] + 2 * [::kaktil::rule kaktil.gate_space]}]
    expect {$x2 - $x1 == 3 * $pitch} "box width [expr {$x2 - $x1}] nm against the table's [expr {3 * $pitch}] nm"
    expect {$x1 == [::kaktil::rule Cnt.c] + [::kaktil::rule Cnt.a] / 2} "box starts at $x1 nm"
    expect {$y1 == -950 && $y2 == 10400} "box across $y1 to $y2 nm"
    expect {$y2 - $y1 == 10000 + [::kaktil::rule kaktil.finger_below] + [::kaktil::rule kaktil.finger_above]} "height against the sizing's figure"
}

# pmos finger W 1 L 1 without a scale line in its file (nm): the n-well
# (NW.c, 310) under the body tie sets the bottom at -1260
check "rules: pmos finger W 1 L 1: box" {
    lassign [fixed_box [file join $rule_cells kaktil_pmos_w1_l1.mag]] x1 y1 x2 y2
    expect {[list $x1 $y1 $x2 $y2] eq {150 -1260 4470 1400}} "box $x1 $y1 $x2 $y2"
}

# mim units by hand (nm): half the 1800 gap beyond the MIM of a 30 um
# unit; a 1.14 um unit's top plate overhangs by 250, and 250 + 1640 / 2 =
# 1070 beyond it keeps TM1.b to the next unit's plate
check "rules: mim unit boxes" {
    expect {[fixed_box [file join $rule_cells kaktil_mim_w30_l30_noedge.mag]] eq {-900 -900 30900 30900}} "30 um unit"
    expect {[fixed_box [file join $rule_cells kaktil_mim_w1p14_l1p145_noedge.mag]] eq {-1070 -1070 2210 2215}} "1.14 um unit"
}

check "rules: via and strap boxes are their pads" {
    expect {[fixed_box [file join $rule_cells kaktil_via_m1_tm1_1x1.mag]] eq {-820 -820 820 820}} "stacked via"
    expect {[fixed_box [file join $rule_cells kaktil_via_m1_m2_16x16.mag]] eq {-3745 -3745 3745 3745}} "via1 16 x 16"
    expect {[fixed_box [file join $rule_cells kaktil_strap_m1_m2_l100_r4.mag]] eq {-50000 -865 50000 865}} "strap"
}

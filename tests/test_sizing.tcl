namespace eval :: [list source [file join $root sizing size.tcl]]

# the code nearest a target, with unequal errors in both orders
check "sizing: nearest code takes the lower code when it is nearer" {
    expect {[kaktil::sizing::nearest 10e6 40 9.9e6 10.3e6] == 40} "picked the farther code"
}
check "sizing: nearest code takes the upper code when it is nearer" {
    expect {[kaktil::sizing::nearest 10e6 40 9.7e6 10.1e6] == 41} "picked the farther code"
}
check "sizing: a step just past 5% fails and one just inside passes" {
    expect {![kaktil::sizing::step_ok 0.0501]} "a 5.01% step passed"
    expect {[kaktil::sizing::step_ok 0.0499]} "a 4.99% step failed"
}

# a square unit of side s has 1.5 fF/um2 of area and 0.04 fF/um of edge:
# s = 10 um gives 150 + 1.6 = 151.6 fF
check "sizing: MIM unit capacitance by hand" {
    set a [kaktil::sizing::param mim_area]
    set p [kaktil::sizing::param mim_perimeter]
    near [expr {($a * 100 + 4 * $p * 10) * 1e3}] 151.6 1e-9 "fF"
}

# the whole sizing, re-run into build/, must give the committed code
# table, sizes and report; each gated check is a test of its own
set sizing_dir [scratch sizing]
set sizing_code [catch {exec tclsh sizing/size.tcl --doc $sizing_dir/sizing.rst --table $sizing_dir/code_table.csv \
    --sizes $sizing_dir/sizes.csv --work $sizing_dir/work 2>@1} sizing_output]
check "sizing: make sizing gives the committed code table, sizes and report" {
    expect {$sizing_code == 0} "the sizing failed: $sizing_output"
    foreach {built committed} [list $sizing_dir/code_table.csv sizing/code_table.csv $sizing_dir/sizes.csv sizing/sizes.csv $sizing_dir/sizing.rst doc/sizing.rst] {
        expect {[slurp $built] eq [slurp $committed]} "$committed differs from the rebuilt $built"
    }
}
set sizing_checks [regexp -all -inline -line {^(?:met|not met) .*$} $sizing_output]
check "sizing: every check is printed" {
    expect {[llength $sizing_checks] >= 14} "only [llength $sizing_checks] checks printed: $sizing_output"
}
foreach line $sizing_checks {
    if {[string match "*not gated*" $line] || ![regexp {^(?:met|not met)\s+(.*?) = } $line -> name]} {
        continue
    }
    check "sizing check met: $name" {
        expect {[string match "met *" $line]} "not met: $line"
    }
}

# the extraction figures that the sizing's allowance takes, against the
# sign-off run of signoff/primitives.toml that test_signoff.tcl makes

namespace eval :: [list source [file join $root sizing size.tcl]]
set stack_run [file join $root build signoff primitives]

proc stack_figure {log name} {
    if {![file exists $log]} {
        error "no bench log $log"
    }
    if {![regexp -line "^$name = (\\S+)$" [slurp $log] -> value] || ![string is double -strict $value]} {
        error "$log has no figure $name"
    }
    return $value
}

check "stack: the sizing's drain wiring is that of the extracted slice arrays" {
    foreach {source cell} {I0 kaktil_slices_nmos_w0p55_l4_b7_r16_subring1 IF kaktil_slices_pmos_w5p45_l2_b7_r16_nwring1} {
        lassign [kaktil::sizing::net_wiring [file join $stack_run netlists $cell.spice] DP DN] ground across
        set committed [dict get [kaktil::sizing::param slice_drains] $source]
        near [expr {[dict get $committed ground] / $ground}] 1.0 0.01 "$source DP in all"
        near [expr {[dict get $committed across] / $across}] 1.0 0.01 "$source DP to DN"
    }
}

check "stack: the sizing's plane figure is that of the stacked test cell" {
    set added [stack_figure [file join $stack_run spec stack tt run.log] drain_added_ff]
    near [expr {[kaktil::sizing::param plane_drain] * 1e15 / $added}] 1.0 0.01 "the plane over the drain"
}

# by hand from the kit's extraction table: a 0.29 um Metal2 track under
# Metal3 couples 67.225 aF/um2 over its width and 36.907 aF/um from each
# edge, half of which its neighbours at the least space take, so about
# 19.5 + 36.9 = 56.4 aF/um, over the stacked cell's track
check "stack: the plane over a drain track against the kit's table" {
    set added [stack_figure [file join $stack_run spec stack tt run.log] drain_added_ff]
    set hand [expr {(0.29 * 67.225 + 36.907) * [kaktil::sizing::param plane_track] / 1000}]
    set ratio [expr {$added / $hand}]
    expect {$ratio >= 1 / 1.4 && $ratio <= 1.4} "extracted $added fF against $hand fF by hand"
}

check "stack: a missing or garbled bench log fails" {
    set dir [scratch stack_log]
    set out [open $dir/run.log w]
    puts $out "drain_added_ff = lots"
    close $out
    expect {[catch {stack_figure $dir/run.log drain_added_ff}]} "a garbled figure passed"
    expect {[catch {stack_figure $dir/absent.log drain_added_ff}]} "a missing log passed"
}

# by hand from the kit's extraction table, the bottom plate of the one unit
# to SH: its Metal5 plate of 9.085 + 2 x 0.6 um over the Metal3 strip,
# 23.122 aF/um2 and 36.971 aF/um of fringe, 53.129 aF.um over 0.6 + 0.021 um
# to the four dummy plates beside it, and its Metal4 track of 28.06 um (read
# off the layout) 0.21 um from an SH track, 49.526 aF.um over 0.214 um
check "stack: the bottom plate to SH against the kit's table" {
    set bottom [stack_figure [file join $stack_run spec stack tt run.log] bottom_ff]
    set plate [expr {9.085 + 2 * 0.6}]
    set hand [expr {($plate * $plate * 23.122 + 4 * $plate * 36.971 + 4 * $plate * 53.129 / 0.621 + 28.06 * 49.526 / 0.214) / 1000}]
    set ratio [expr {$bottom / $hand}]
    expect {$ratio >= 1 / 1.4 && $ratio <= 1.4} "extracted $bottom fF against $hand fF by hand"
}

set post_name twotone_post
source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# the run folder of bench/twotone.sp
set folder [post_folder]

if {[catch {
    set log [post_log $folder]

    # lines at multiples of 0.25 MHz: the tones at 19 and 21, the
    # third-order products at 17 and 23
    set levels {}
    foreach level {1 2} {
        set amplitude [kaktil::core_bench::value $log level_$level]
        set wave [file join $folder twotone_$level.txt]
        set result [exec python3 $kaktil::core_bench::thd_script $wave 0.25e6 1 --lines 17 19 21 23 2>@1]
        foreach order {17 19 21 23} {
            set line$order [kaktil::core_bench::value $result line_$order]
        }
        set tone [expr {($line19 + $line21) / 2}]
        set product [expr {max($line17, $line23)}]
        if {$amplitude <= 0 || $tone <= 0 || $product <= 0} {
            error "level $level: tone amplitude $amplitude, output tones $line19 and $line21, products $line17 and $line23"
        }
        lappend levels [list $amplitude $tone $product]
    }
} problem]} {
    fail $problem
}

# IIP3 as the thesis gives it for its current-mode biquad: the zero-to-peak
# amplitude of one tone of the input current, here of i_inp - i_inn, twice
# that of each source of the deck. It is taken at the lower level. The dBm
# figure is the power of that current in 50 Ohm, for comparison only.
lassign [lindex $levels 0] amplitude tone product
set intercept [expr {2 * $amplitude * sqrt($tone / $product)}]
lassign [lindex $levels 1] amplitude2 tone2 product2
set slope [expr {log($product2 / $product) / log($amplitude2 / $amplitude)}]

foreach level {1 2} entry $levels {
    puts [format "im3_dbc_%d = %.2f" $level [expr {20 * log10([lindex $entry 2] / [lindex $entry 1])}]]
}
puts [format "im3_slope = %.3f" $slope]
puts [format "iip3_a = %.4e" $intercept]
puts [format "iip3_dbm = %.2f" [expr {10 * log10($intercept * $intercept * 50 / 2 / 1e-3)}]]

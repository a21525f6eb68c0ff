set post_name dr_post
source [file join [file dirname [file normalize [info script]]] post_common.tcl]

# the run folder of bench/dr.sp
set folder [post_folder]

if {[catch {
    set log [post_log $folder]
    set noise [kaktil::core_bench::value $log noise_rms]
    set bias [kaktil::core_bench::value $log bias_a]
    if {$noise <= 0 || $bias <= 0} {
        error "noise_rms = $noise and bias_a = $bias, both must be positive"
    }

    # THD by bench/thd.py, and the 1% point by the study bench's power law
    set points {}
    foreach tone {1 2 3} {
        set amplitude [kaktil::core_bench::value $log tone_$tone]
        set wave [file join $folder dr_tone_$tone.txt]
        set result [exec python3 $kaktil::core_bench::thd_script $wave 2e6 8 2>@1]
        lappend points [list $amplitude [kaktil::core_bench::value $result thd] [kaktil::core_bench::value $result fundamental]]
    }
    lassign [kaktil::core_bench::at_thd $points 0.01] amplitude peak
} problem]} {
    fail $problem
}

# the output at 1% THD and the noise, both differential and in rms
set dr [expr {20 * log10(2 * $peak / sqrt(2) / $noise)}]

foreach tone {1 2 3} point $points {
    puts [format "thd_pct_%d = %.4f" $tone [expr {100 * [lindex $point 1]}]]
}
puts [format "input_a = %.4e" $amplitude]
puts [format "peak_a = %.4e" $peak]
puts [format "peak_fraction = %.4f" [expr {$peak / $bias}]]
puts [format "dr_db = %.2f" $dr]

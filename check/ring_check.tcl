source [file join [file dirname [file normalize [info script]]] ring_loops.tcl]
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

# each cell is flattened into a copy, saved and read back, so the judgement
# sees the drawn taps whatever the hierarchy
set failed 0
set code [catch {
    set dir $env(KAKTIL_MAG)
    set flat [file normalize $env(KAKTIL_FLAT)]
    file mkdir $flat
    set rings $env(KAKTIL_RINGS)
    if {[llength $rings] == 0} {
        error "no cell named"
    }
    kaktil::check::cell_counts KAKTIL_RINGS $rings loops
    addpath $dir
    set index 0
    foreach {cell expected} $rings {
        set mag [file join $dir $cell.mag]
        set copy ${cell}_ringflat[incr index]
        set saved [file join $flat $copy.mag]
        incr failed [kaktil::check::verdict $cell $mag {
            file delete -force $saved
            kaktil::rings::read_hierarchy $cell $dir
            load [file join $dir $cell] -silent
            flatten $copy
            load $copy -silent
            save $saved
            set content [kaktil::rings::read_mag $saved]
            if {[llength [dict get $content uses]]} {
                error "the flat copy still holds subcells"
            }
            lassign [kaktil::rings::split_shapes [dict get $content shapes]] taps devices
            kaktil::rings::judge $taps $devices $expected
        }]
    }
} message]
if {$code} {
    puts "fail: $message"
    exit 1
}
exit [expr {$failed ? 1 : 0}]

set here [file dirname [file normalize [info script]]]
source [file join $here ring_loops.tcl]
source [file join $here pair_halves.tcl]

# each pair cell is flattened into a copy, saved, extracted and read back,
# so that the devices of its finger subcells sit in one .ext
set failed 0
set code [catch {
    set dir $env(KAKTIL_MAG)
    set scratch [file normalize $env(KAKTIL_EXT)]
    file mkdir $scratch
    set pairs $env(KAKTIL_PAIRS)
    if {[llength $pairs] == 0} {
        error "no cell named"
    }
    if {[llength $pairs] % 3} {
        error "KAKTIL_PAIRS = '$pairs' is not triples of cell, arrangement and pitch"
    }
    foreach {cell arrangement pitch} $pairs {
        if {![regexp {^[A-Za-z0-9_]+$} $cell] || !(
            ($arrangement eq "cc" && $pitch eq "0")
            || ($arrangement eq "id" && [regexp {^[1-9][0-9]*$} $pitch]))} {
            error "KAKTIL_PAIRS triple '$cell $arrangement $pitch' is not a cell name with cc 0 or id and a pitch in nm"
        }
    }
    addpath $dir
    extract path $scratch
    extract no all
    set index 0
    foreach {cell arrangement pitch} $pairs {
        set mag [file join $dir $cell.mag]
        if {![file exists $mag]} {
            puts "fail $cell: no layout $mag"
            incr failed
            continue
        }
        set copy ${cell}_pairflat[incr index]
        set saved [file join $scratch $copy.mag]
        set ext [file join $scratch $copy.ext]
        file delete -force $saved $ext
        if {[catch {
            kaktil::rings::read_hierarchy $cell $dir
            load [file join $dir $cell] -silent
            flatten $copy
            load $copy -silent
            # Magic writes the .ext of a saved cell beside the working
            # folder, not on the extract path, so it extracts first
            extract all
            save $saved
            set shapes [kaktil::rings::read_mag $saved]
            if {[llength [dict get $shapes uses]]} {
                error "the flat copy still holds subcells"
            }
            set content [kaktil::ext::read_file $ext]
            set devices [kaktil::pairs::devices $content [dict get $shapes shapes]]
            kaktil::pairs::judge $devices [kaktil::pairs::port_nets $content] $arrangement $pitch
        } verdict]} {
            puts "fail $cell: $verdict"
            incr failed
        } else {
            puts "pass $cell: $verdict"
        }
    }
} message]
if {$code} {
    puts "fail: $message"
    exit 1
}
exit [expr {$failed ? 1 : 0}]

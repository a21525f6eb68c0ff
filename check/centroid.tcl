set here [file dirname [file normalize [info script]]]
source [file join $here ring_loops.tcl]
source [file join $here pair_halves.tcl]
source [file join $here mirror_groups.tcl]
source [file join $here slice_groups.tcl]
source [file join $here verdict.tcl]

# each cell is flattened into a copy, saved, extracted and read back, so
# that the devices of its finger subcells sit in one .ext; returns the
# devices and the port nets
proc flat_devices {cell dir scratch copy} {
    set saved [file join $scratch $copy.mag]
    set ext [file join $scratch $copy.ext]
    file delete -force $saved $ext
    kaktil::rings::read_hierarchy $cell $dir
    load [file join $dir $cell] -silent
    flatten $copy
    load $copy -silent
    # Magic writes the .ext of a saved cell beside the working folder, not
    # on the extract path, so it extracts first
    extract all
    save $saved
    set shapes [kaktil::rings::read_mag $saved]
    if {[llength [dict get $shapes uses]]} {
        error "the flat copy still holds subcells"
    }
    set content [kaktil::ext::read_file $ext]
    set devices [kaktil::pairs::devices $content [dict get $shapes shapes]]
    return [list $devices [kaktil::pairs::port_nets $content]]
}

# KAKTIL_PAIRS holds triples of cell, arrangement and pitch, KAKTIL_MIRRORS
# pairs of cell and bits, KAKTIL_SLICES slice arrays, whose bits and
# reference are read from their names
set failed 0
set code [catch {
    set dir $env(KAKTIL_MAG)
    set scratch [file normalize $env(KAKTIL_EXT)]
    file mkdir $scratch
    set pairs [expr {[info exists env(KAKTIL_PAIRS)] ? $env(KAKTIL_PAIRS) : ""}]
    set mirrors [expr {[info exists env(KAKTIL_MIRRORS)] ? $env(KAKTIL_MIRRORS) : ""}]
    set slices [expr {[info exists env(KAKTIL_SLICES)] ? $env(KAKTIL_SLICES) : ""}]
    if {[llength $pairs] + [llength $mirrors] + [llength $slices] == 0} {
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
    kaktil::check::cell_counts KAKTIL_MIRRORS $mirrors bits
    set counts {}
    foreach cell $slices {
        if {[catch {kaktil::slices::name_counts $cell} problem]} {
            error "KAKTIL_SLICES: $problem"
        }
        lappend counts [kaktil::slices::name_counts $cell]
    }
    addpath $dir
    extract path $scratch
    extract no all

    # each cell with the judgement that its kind takes
    set jobs {}
    foreach {cell arrangement pitch} $pairs {
        lappend jobs $cell pairflat [list apply {{arrangement pitch devices ports} {
            kaktil::pairs::judge $devices $ports $arrangement $pitch
        }} $arrangement $pitch]
    }
    foreach {cell bits} $mirrors {
        lappend jobs $cell mirrorflat [list apply {{bits devices ports} {
            kaktil::mirrors::judge $devices $ports $bits
        }} $bits]
    }
    foreach cell $slices words $counts {
        lappend jobs $cell sliceflat [list apply {{bits reference devices ports} {
            kaktil::slices::judge $devices $ports $bits $reference
        }} {*}$words]
    }
    set index 0
    foreach {cell tag judgement} $jobs {
        set mag [file join $dir $cell.mag]
        incr failed [kaktil::check::verdict $cell $mag {
            lassign [flat_devices $cell $dir $scratch ${cell}_$tag[incr index]] devices ports
            {*}$judgement $devices $ports
        }]
    }
} message]
if {$code} {
    puts "fail: $message"
    exit 1
}
exit [expr {$failed ? 1 : 0}]

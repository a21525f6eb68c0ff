# KAKTIL_CELL holds the words of one procedure call, such as
# "mos_finger sg13_lv_nmos 0.15 0.13"; without it every variant of the
# sets in KAKTIL_SET is built

set here [file dirname [file normalize [info script]]]
foreach part {common mos_finger mim_unit guard_ring via} {
    source [file join $here leaf $part.tcl]
}
source [file join $here variants.tcl]
source [file join $here tiler guard_ring.tcl]
source [file join $here tiler row.tcl]
source [file join $here tiler net_rows.tcl]
source [file join $here tiler pair.tcl]
source [file join $here tiler mirror.tcl]
source [file join $here tiler cap_array.tcl]
source [file join $here tiler slice_array.tcl]
source [file join $here tiler stack.tcl]
source [file join $here tiler side.tcl]
source [file join $here tiler route.tcl]
source [file join $here tiler busrow.tcl]

# a tiler call may end in one more word, the options that its procedure
# takes after the folder
proc build_one {words dir} {
    set procedure [lindex $words 0]
    if {$procedure in {guard_ring row pair mirror cap_array slice_array cap_bank stack side busrow}} {
        set arguments [list {*}[lrange $words 1 end] $dir]
        set parameters [info args kaktil::tiler::$procedure]
        if {[lindex $parameters end] eq "options" && [llength $arguments] == [llength $parameters]} {
            set arguments [concat [lrange $arguments 0 end-2] [lrange $arguments end end] [lrange $arguments end-1 end-1]]
        }
        set name [kaktil::tiler::$procedure {*}$arguments]
        kaktil::finish $name $dir
        puts "built $name"
        return
    }
    if {$procedure ni {mos_finger mim_unit ring_segment via strap}} {
        error "unknown leaf cell '$procedure'"
    }
    set name [kaktil::$procedure {*}[lrange $words 1 end]]
    kaktil::finish $name $dir
    puts "built $name"
}

set code [catch {
    set dir $env(KAKTIL_OUT)
    if {[info exists env(KAKTIL_CELL)]} {
        build_one $env(KAKTIL_CELL) $dir
    } else {
        foreach set $env(KAKTIL_SET) {
            foreach words $variants($set) {
                build_one $words $dir
            }
        }
    }
} message]
if {$code} {
    puts stderr "error: $message"
    exit 1
}
exit 0

# signoff's lvs refuses a schematic that holds no device, so this check
# stands in for it on wire cells: all the cell's conductors must form one
# net, and that net must carry the cell's one port.

source [file join [file dirname [file normalize [info script]]] ext_file.tcl]

namespace eval kaktil::wires {}

# returns {ports nets} of an .ext file, or raises an error on anything unread
proc kaktil::wires::read_ext {path} {
    set content [::kaktil::ext::read_file $path]
    set devices [dict get $content devices]
    if {[llength $devices]} {
        error "$path holds a device, so it is no wire cell: [dict get [lindex $devices 0] line]"
    }
    set ports [lmap port [dict get $content ports] {dict get $port name}]
    set nets [dict get $content nodes]
    # the substrate is a net of the cell only where a tap joins it to a port
    foreach name [dict get $content substrates] {
        if {$name ni {sub! sub}} {
            lappend nets $name
        }
    }
    return [list $ports $nets]
}

# a wire cell passes with one port and one net of the same name
proc kaktil::wires::judge {path} {
    lassign [read_ext $path] ports nets
    if {[llength $ports] != 1} {
        error "[llength $ports] ports ([join $ports {, }]), one expected"
    }
    if {[llength $nets] != 1} {
        error "[llength $nets] nets ([join $nets {, }]), one expected"
    }
    if {[lindex $nets 0] ne [lindex $ports 0]} {
        error "the net [lindex $nets 0] does not carry the port [lindex $ports 0]"
    }
    return "one net on port [lindex $ports 0]"
}

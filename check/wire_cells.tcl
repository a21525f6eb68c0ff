source [file join [file dirname [file normalize [info script]]] wire_nets.tcl]
source [file join [file dirname [file normalize [info script]]] verdict.tcl]

set failed 0
set code [catch {
    set dir [file normalize $env(KAKTIL_EXT)]
    file mkdir $dir
    if {[llength $env(KAKTIL_WIRES)] == 0} {
        error "no wire cell named"
    }
    foreach cell $env(KAKTIL_WIRES) {
        set mag [file join $env(KAKTIL_MAG) $cell.mag]
        incr failed [kaktil::check::verdict $cell $mag {
            file delete -force [file join $dir $cell.ext]
            load [file rootname [file normalize $mag]]
            extract path $dir
            extract no all
            extract all
            kaktil::wires::judge [file join $dir $cell.ext]
        }]
    }
} message]
if {$code} {
    puts "fail: $message"
    exit 1
}
exit [expr {$failed ? 1 : 0}]

# The side cells must hold the biquad's side devices, each once: every
# device is expanded into its fingers (ng times m, each of w/ng) as
# {type w l gate {diffusions} body}, with its diffusions in either order,
# and the fingers of the biquad's side devices must equal those of all
# side cells together. A side cell's port B is the VSS of a substrate ring
# and the VDD of an n-well ring; its other nets carry the biquad's names,
# and a net inside a gate carries its instance and net (XRNAND_X). A
# finger with gate and both diffusions on one net is a dummy and is left
# out, as LVS drops it.

namespace eval ::kaktil::cover {
    variable bits 7
}

# the instances of the biquad that no other tiled part holds
proc ::kaktil::cover::side_devices {} {
    variable bits
    set names {XCI0 XCI1 XRINV XRIB XRIC XRID XRNAND XRNOR XRSB XROB XRSC XROC XRSD XROD
        XMP0 XVS XPB0 XPVA XAT XCT0 XVX XVY XAA XAC XAB XAD XAL XAO XCA XCC XCB XCD XCL XCO}
    for {set k 0} {$k < $bits} {incr k} {
        lappend names XGI$k XSI0$k XOI0$k XSIFN$k XSIFP$k XOIF$k XSIS$k XOIS$k
    }
    foreach {prefix count} {XMB 10 XMRA 3 XMRB 3 XMRC 6 XMRD 12 XFI 8} {
        for {set i 0} {$i < $count} {incr i} {
            lappend names $prefix$i
        }
    }
    return $names
}

proc ::kaktil::cover::slurp {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# a size of a SPICE line in nm, from key=VALUEu
proc ::kaktil::cover::size {line key} {
    if {![regexp -nocase "\\s$key=(\[0-9.\]+)u(?:\\s|\$)" $line -> value] || ![string is double -strict $value]} {
        error "no $key= in um on: $line"
    }
    return [expr {round($value * 1000)}]
}

proc ::kaktil::cover::count {line key} {
    if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
        return 1
    }
    if {![string is integer -strict $value] || $value < 1} {
        error "$key = '$value' is not a count on: $line"
    }
    return $value
}

# the subcircuits of a netlist as a dict of name to {ports lines}, with
# continuation lines joined and comments dropped
proc ::kaktil::cover::subcircuits {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set circuits [dict create]
    set current ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set current $name
            dict set circuits $name [list $ports {}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [string match -nocase x* $line]} {
            set entry [dict get $circuits $current]
            lset entry 1 [concat [lindex $entry 1] [list $line]]
            dict set circuits $current $entry
        } elseif {$current ne "" && ![string match .* $line]} {
            error "$path: an unread line in $current: $line"
        }
    }
    return $circuits
}

# the fingers of one device line with its nets mapped, as a list of keys
proc ::kaktil::cover::fingers {line nets} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 8 || [lindex $words 5] ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "not a MOS device line: $line"
    }
    lassign [lmap net [lrange $words 1 4] {expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}}] drain gate source body
    set w [size $line w]
    set l [size $line l]
    set ng [count $line ng]
    set m [count $line m]
    if {$w % $ng} {
        error "w is no multiple of ng on: $line"
    }
    set key [list [lindex $words 5] [expr {$w / $ng}] $l $gate [lsort [list $drain $source]] $body]
    return [lrepeat [expr {$ng * $m}] $key]
}

# the fingers of the named instances of the biquad's top subcircuit, the
# gates of the netlist's own subcircuits flattened with their inner nets
# named instance_net; fails on a name that the netlist lacks
proc ::kaktil::cover::biquad_fingers {path names} {
    set circuits [subcircuits $path]
    if {![dict exists $circuits kaktil_biquad]} {
        error "$path holds no subcircuit kaktil_biquad"
    }
    set found [dict create]
    foreach line [lindex [dict get $circuits kaktil_biquad] 1] {
        set instance [lindex $line 0]
        if {$instance in $names} {
            dict set found $instance $line
        }
    }
    set missing [lmap name $names {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        error "$path lacks the side devices [join $missing {, }]"
    }
    set keys {}
    dict for {instance line} $found {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex [lsearch -all -inline -not -regexp $words {=}] end]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend keys {*}[fingers $line {}]
            continue
        }
        if {![dict exists $circuits $model]} {
            error "$path: $instance is of $model, which it does not define"
        }
        lassign [dict get $circuits $model] ports lines
        set actual [lrange $words 1 end-1]
        if {[llength $actual] != [llength $ports]} {
            error "$path: $instance gives [llength $actual] nets to the [llength $ports] ports of $model"
        }
        set nets [dict create]
        foreach port $ports net $actual {
            dict set nets $port $net
        }
        foreach inner $lines {
            foreach net [lrange [regexp -all -inline {\S+} $inner] 1 4] {
                if {![dict exists $nets $net]} {
                    dict set nets $net ${instance}_$net
                }
            }
            lappend keys {*}[fingers $inner $nets]
        }
    }
    return $keys
}

# the fingers of a side cell's netlist, dummies left out; the body port B
# is the ring's supply
proc ::kaktil::cover::cell_fingers {path} {
    set circuits [subcircuits $path]
    if {[dict size $circuits] != 1} {
        error "$path holds [dict size $circuits] subcircuits, one expected"
    }
    set name [lindex [dict keys $circuits] 0]
    if {[regexp {_subring[12]$} $name]} {
        set supply VSS
    } elseif {[regexp {_nwring[12]$} $name]} {
        set supply VDD
    } else {
        error "$path: $name is no side cell in a ring"
    }
    lassign [dict get $circuits $name] ports lines
    if {"B" ni $ports} {
        error "$path: $name has no port B"
    }
    if {[llength $lines] == 0} {
        error "$path: $name holds no device"
    }
    set keys {}
    foreach line $lines {
        foreach key [fingers $line [dict create B $supply]] {
            lassign $key type w l gate diffusions
            if {[llength [lsort -unique [concat $gate $diffusions]]] == 1} {
                continue
            }
            lappend keys $key
        }
    }
    return $keys
}

proc ::kaktil::cover::tally {keys} {
    set counts [dict create]
    foreach key $keys {
        dict incr counts $key
    }
    return $counts
}

proc ::kaktil::cover::describe {key} {
    lassign $key type w l gate diffusions body
    return "$type [expr {$w / 1000.0}]/[expr {$l / 1000.0}] gate $gate on [join $diffusions { and }] body $body"
}

# the verdict on the biquad's netlist and the side cells' netlists, or an
# error that names each finger too few or too many
proc ::kaktil::cover::judge {biquad cells} {
    if {[llength $cells] == 0} {
        error "no side cell netlist"
    }
    set wanted [tally [biquad_fingers $biquad [side_devices]]]
    set held [tally [concat {*}[lmap path $cells {cell_fingers $path}]]]
    set problems {}
    dict for {key count} $wanted {
        set have [expr {[dict exists $held $key] ? [dict get $held $key] : 0}]
        if {$have < $count} {
            lappend problems "[expr {$count - $have}] finger(s) missing: [describe $key]"
        }
    }
    dict for {key count} $held {
        set need [expr {[dict exists $wanted $key] ? [dict get $wanted $key] : 0}]
        if {$count > $need} {
            lappend problems "[expr {$count - $need}] finger(s) that the biquad lacks: [describe $key]"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    set total 0
    dict for {key count} $wanted {
        incr total $count
    }
    return "[llength [side_devices]] devices in $total fingers, each in one side cell"
}

# run alone: the biquad's netlist and then the side netlists, by default
# those under netlist/
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set biquad [file join $root netlist kaktil_biquad.spice]
    set cells [lsort [glob -nocomplain [file join $root netlist kaktil_side_*.spice]]]
    if {[llength $argv]} {
        set cells [lassign $argv biquad]
    }
    if {[catch {::kaktil::cover::judge $biquad $cells} verdict]} {
        puts "fail side cover: $verdict"
        exit 1
    }
    puts "pass side cover: $verdict"
    exit 0
}

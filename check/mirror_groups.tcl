source [file join [file dirname [file normalize [info script]]] pair_halves.tcl]

namespace eval ::kaktil::mirrors {
    variable tolerance 10
}

# the bits of a mirror cell from its name, kaktil_mirror_..._b<bits> with or
# without its ring
proc ::kaktil::mirrors::name_bits {name} {
    if {![regexp {^kaktil_mirror_(?:nmos|pmos)_\w*_b([1-9][0-9]*)(?:_(?:sub|nw)ring[12])?$} $name -> bits]} {
        error "$name is not the name of a mirror cell"
    }
    return $bits
}

proc ::kaktil::mirrors::port_names {bits} {
    set names {S G R CR}
    for {set k 0} {$k < $bits} {incr k} {
        lappend names D$k C$k
    }
    return $names
}

# the groups in order, R and then B0 to B<bits-1>, each with its output
# port
proc ::kaktil::mirrors::groups {bits} {
    set groups {R R}
    for {set k 0} {$k < $bits} {incr k} {
        lappend groups B$k D$k
    }
    return $groups
}

proc ::kaktil::mirrors::centroid {points} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set count [llength $points]
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Judges where the groups of a cascoded mirror sit. devices is a list of
# {x y gate diffusion diffusion} in nm, the diffusions in either order;
# ports a dict of port name to net; bits the count of output groups. A
# mirror device has its gate on G, one diffusion on S and the other on an
# inner node, and takes the group of the cascodes on that node: R where
# their other diffusion is on R, Bk where it is on Dk. Devices with gate
# and both diffusions on one net are dummies. Returns the verdict or stops
# with the reason.
proc ::kaktil::mirrors::judge {devices ports bits} {
    variable tolerance
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bits '$bits' is not a count of output groups"
    }
    if {[catch {dict size $ports}]} {
        error "the ports '$ports' are not a list of names and nets"
    }
    set described [port_nets $ports [port_names $bits] "a mirror with bits = $bits"]
    set gate [dict get $ports G]
    set source [dict get $ports S]
    set outputs {}
    foreach {group port} [groups $bits] {
        dict set outputs [dict get $ports $port] $group
    }

    # mirror devices, and the other diffusion of every other device on
    # each diffusion net
    set mirrors {}
    set beside {}
    foreach device $devices {
        if {[dummy $device]} {
            continue
        }
        lassign $device x y device_gate one other
        if {$device_gate eq $gate} {
            lappend mirrors $device
            continue
        }
        dict lappend beside $one [list $other $x $y]
        if {$other ne $one} {
            dict lappend beside $other [list $one $x $y]
        }
    }

    set members {}
    foreach device $mirrors {
        lassign $device x y - one other
        set where "the mirror device at [point $x $y]"
        if {$one eq $source} {
            set inner $other
        } elseif {$other eq $source} {
            set inner $one
        } else {
            error "$where belongs to no group: neither diffusion ([describe $described $one], [describe $described $other]) is on S"
        }
        set node [describe $described $inner]
        if {![dict exists $beside $inner]} {
            error "$where belongs to no group: no cascode on its inner node $node"
        }
        set found {}
        foreach cascode [dict get $beside $inner] {
            lassign $cascode drain cx cy
            if {![dict exists $outputs $drain]} {
                error "$where belongs to no group: the cascode at [point $cx $cy] on its inner node $node has its other diffusion on [describe $described $drain], no group output"
            }
            set group [dict get $outputs $drain]
            if {$group ni $found} {
                lappend found $group
            }
        }
        if {[llength $found] > 1} {
            error "$where belongs to [llength $found] groups: cascodes of [join $found { and }] on its inner node $node"
        }
        dict lappend members [lindex $found 0] [list $x $y]
    }
    set empty {}
    foreach {group port} [groups $bits] {
        if {![dict exists $members $group]} {
            lappend empty $group
        }
    }
    if {[llength $empty]} {
        error "no mirror devices of group [join $empty {, }]"
    }

    # every group against the array centre, the reference against the
    # output groups together
    set all {}
    set outward {}
    dict for {group points} $members {
        lappend all {*}$points
        if {$group ne "R"} {
            lappend outward {*}$points
        }
    }
    lassign [centroid $all] cx cy
    set worst ""
    set most -1
    foreach {group port} [groups $bits] {
        lassign [centroid [dict get $members $group]] gx gy
        set dx [expr {$gx - $cx}]
        set dy [expr {$gy - $cy}]
        set far [expr {max(abs($dx), abs($dy))}]
        # unequal only past the rounding of the means
        if {$far > $most + 1e-6} {
            set most $far
            set worst [list $group $dx $dy]
        }
    }
    lassign $worst group dx dy
    set verdict "array centre [point $cx $cy], worst group $group at [point $dx $dy] nm"

    lassign [centroid [dict get $members R]] rx ry
    lassign [centroid $outward] ox oy
    set apart_x [expr {$rx - $ox}]
    set apart_y [expr {$ry - $oy}]

    # a margin for the rounding of the means
    set limit [expr {$tolerance + 1e-6}]
    set faults {}
    if {$most > $limit} {
        lappend faults "group centroid apart: expected every group within $tolerance nm of the centre"
    }
    if {abs($apart_x) > $limit || abs($apart_y) > $limit} {
        lappend faults "reference at [point $apart_x $apart_y] nm from the outputs, reference and outputs apart: expected (0, 0) within $tolerance nm"
    }
    if {[llength $faults]} {
        error "$verdict, [join $faults {; }]"
    }
    return $verdict
}

# whether a device {x y gate diffusion diffusion} is a dummy, with its gate
# and both diffusions on one net; a garbled entry stops
proc ::kaktil::mirrors::dummy {device} {
    if {[llength $device] != 5 || ![string is double -strict [lindex $device 0]]
        || ![string is double -strict [lindex $device 1]]} {
        error "a device that is not x y gate diffusion diffusion: $device"
    }
    lassign $device x y gate one other
    return [expr {$gate eq $one && $gate eq $other}]
}

# the ports other than B, which must be wanted and each on a net of its
# own, as a dict of net to port name; cell names the cell in the message
proc ::kaktil::mirrors::port_nets {ports wanted cell} {
    set names [lsort [lsearch -all -inline -not -exact [dict keys $ports] B]]
    if {$names ne [lsort $wanted]} {
        error "the ports [join $names {, }] are not those of $cell ([join $wanted { }])"
    }
    set described {}
    foreach name $wanted {
        set net [dict get $ports $name]
        if {[dict exists $described $net]} {
            error "the ports [dict get $described $net] and $name are on one net"
        }
        dict set described $net $name
    }
    return $described
}

proc ::kaktil::mirrors::point {x y} {
    ::kaktil::pairs::point $x $y
}

# a net by its port name where it has one
proc ::kaktil::mirrors::describe {described net} {
    if {[dict exists $described $net]} {
        return [dict get $described $net]
    }
    return $net
}

source [file join [file dirname [file normalize [info script]]] mirror_groups.tcl]

# the centroid, point and describe of the mirror check serve here too
namespace eval ::kaktil::slices {
    variable tolerance 10
    namespace path ::kaktil::mirrors
}

# the bits and the reference of a slice array from its name,
# kaktil_slices_..._b<bits>_r<reference> with or without its ring
proc ::kaktil::slices::name_counts {name} {
    if {![regexp {^kaktil_slices_(?:nmos|pmos)_\w*_b([1-9][0-9]*)_r(0|[1-9][0-9]*)(?:_(?:sub|nw)ring[12])?$} $name -> bits reference]} {
        error "$name is not the name of a slice array"
    }
    return [list $bits $reference]
}

proc ::kaktil::slices::port_names {bits reference} {
    set names {S DP DN}
    for {set k 0} {$k < $bits} {incr k} {
        lappend names G$k
    }
    if {$reference > 0} {
        lappend names R
    }
    return $names
}

# the groups in order, each half of each bit and then the reference
proc ::kaktil::slices::groups {bits reference} {
    set groups {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend groups P$k N$k
    }
    if {$reference > 0} {
        lappend groups R
    }
    return $groups
}

# Judges where the slices of a slice array sit. devices is a list of {x y
# gate diffusion diffusion} in nm, the diffusions in either order; ports a
# dict of port name to net. A device with its gate on Gk, one diffusion on
# S and the other on DP or DN belongs to Pk or Nk; one with its gate and
# one diffusion on R and the other on S to the reference; one with gate
# and both diffusions on one net is a dummy. Every group must hold 2^k
# devices (the reference its count), every group but P0 and N0 must have
# its centroid on the centre of all groups, the midpoint of P0 and N0 must
# lie on it, and so must the reference. Returns the verdict or stops with
# the reason.
proc ::kaktil::slices::judge {devices ports bits reference} {
    variable tolerance
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bits '$bits' is not a count of bits"
    }
    if {![string is integer -strict $reference] || $reference < 0 || $reference % 2} {
        error "reference '$reference' is not an even count"
    }
    if {[catch {dict size $ports}]} {
        error "the ports '$ports' are not a list of names and nets"
    }
    set described [port_nets $ports [port_names $bits $reference] "a slice array with bits = $bits and reference = $reference"]
    set source [dict get $ports S]
    set halves [dict create [dict get $ports DP] P [dict get $ports DN] N]

    set members {}
    foreach device $devices {
        if {[dummy $device]} {
            continue
        }
        lassign $device x y gate one other
        set nets [lmap net [list $gate $one $other] {describe $described $net}]
        set where "the device at [point $x $y] with gate [lindex $nets 0] and diffusions [lindex $nets 1] and [lindex $nets 2]"
        if {$one eq $source} {
            set drain $other
        } elseif {$other eq $source} {
            set drain $one
        } else {
            error "$where belongs to no group: neither diffusion is on S"
        }
        set name [describe $described $gate]
        if {$name eq "R" && $drain eq $gate} {
            set group R
        } elseif {[regexp {^G(\d+)$} $name -> k] && [dict exists $halves $drain]} {
            set group [dict get $halves $drain]$k
        } else {
            error "$where belongs to no group"
        }
        dict lappend members $group [list $x $y]
    }
    set missing {}
    foreach group [groups $bits $reference] {
        set count [expr {$group eq "R" ? $reference : 1 << [string range $group 1 end]}]
        set found [expr {[dict exists $members $group] ? [llength [dict get $members $group]] : 0}]
        if {$found != $count} {
            lappend missing "$group with $found devices of $count"
        }
    }
    if {[llength $missing]} {
        error "groups of the wrong size: [join $missing {, }]"
    }

    # every group against the array centre, P0 and N0 by their midpoint
    set all {}
    dict for {group points} $members {
        lappend all {*}$points
    }
    lassign [centroid $all] cx cy
    set worst ""
    set most -1
    foreach group [groups $bits $reference] {
        if {$group in {P0 N0 R}} {
            continue
        }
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
    lassign [centroid [concat [dict get $members P0] [dict get $members N0]]] mx my
    set mx [expr {$mx - $cx}]
    set my [expr {$my - $cy}]
    set verdict "array centre [point $cx $cy]"
    if {$worst ne ""} {
        lassign $worst group dx dy
        append verdict ", worst group $group at [point $dx $dy] nm"
    }
    append verdict ", P0 and N0 about [point $mx $my] nm"
    if {$reference > 0} {
        lassign [centroid [dict get $members R]] rx ry
        set rx [expr {$rx - $cx}]
        set ry [expr {$ry - $cy}]
        append verdict ", reference at [point $rx $ry] nm"
    }

    # a margin for the rounding of the means
    set limit [expr {$tolerance + 1e-6}]
    set faults {}
    if {$most > $limit} {
        lappend faults "group centroid apart: expected every group within $tolerance nm of the centre"
    }
    if {abs($mx) > $limit || abs($my) > $limit} {
        lappend faults "P0 and N0 not point-symmetric: expected their midpoint within $tolerance nm of the centre"
    }
    if {$reference > 0 && (abs($rx) > $limit || abs($ry) > $limit)} {
        lappend faults "reference off the centre: expected it within $tolerance nm of the centre"
    }
    if {[llength $faults]} {
        error "$verdict, [join $faults {; }]"
    }
    return $verdict
}

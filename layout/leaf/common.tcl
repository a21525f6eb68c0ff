source [file join [file dirname [file dirname [file normalize [info script]]]] rules.tcl]

namespace eval kaktil {
    variable grid [rule grid]
}

# parameter checks

proc kaktil::number {cell name value} {
    if {![string is double -strict $value]} {
        error "$cell: $name = '$value' is not a number"
    }
    return $value
}

# a length in micrometres, checked against the grid and its range, returned in nanometres
proc kaktil::length {cell name value min max} {
    variable grid
    kaktil::number $cell $name $value
    set nm [expr {$value * 1000.0}]
    set steps [expr {round($nm / $grid)}]
    if {abs($nm - $steps * $grid) > 1e-6} {
        error "$cell: $name = $value um is off the [expr {$grid / 1000.0}] um grid"
    }
    if {$value < $min - 1e-9} {
        error "$cell: $name = $value um is below its minimum of $min um"
    }
    if {$value > $max + 1e-9} {
        error "$cell: $name = $value um is above its maximum of $max um"
    }
    return [expr {$steps * $grid}]
}

proc kaktil::choice {cell name value allowed} {
    if {$value ni $allowed} {
        error "$cell: $name = '$value' is not one of [join $allowed {, }]"
    }
    return $value
}

proc kaktil::flag {cell name value} {
    if {$value ni {0 1}} {
        error "$cell: $name = '$value' must be 0 or 1"
    }
    return $value
}

# a kit rule in micrometres, for a parameter limit
proc kaktil::rule_um {name} {
    return [expr {[rule $name] / 1000.0}]
}

# half a length in nanometres, down or up to the grid
proc kaktil::half_down {nm} {
    variable grid
    return [expr {($nm / (2 * $grid)) * $grid}]
}

proc kaktil::half_up {nm} {
    variable grid
    return [expr {(($nm + 2 * $grid - 1) / (2 * $grid)) * $grid}]
}

# painting, coordinates in nanometres

proc kaktil::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc kaktil::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a port label on metal, drawn over the whole rectangle
proc kaktil::pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
    port use signal
    port class inout
}

# the abutment box that the tiler places by; Magic reads the property in
# the units in force, so it is written in internal units
proc kaktil::abutment {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    units internal
    property FIXED_BBOX [box values]
    units microns
}

# a fresh cell in memory, saved only once it is complete
proc kaktil::start {name} {
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}

proc kaktil::finish {name dir} {
    select top cell
    file mkdir $dir
    set partial [file join $dir .$name.partial]
    file delete -force $partial
    file mkdir $partial
    save [file join $partial $name.mag]
    file rename -force [file join $partial $name.mag] [file join $dir $name.mag]
    file delete -force $partial
}

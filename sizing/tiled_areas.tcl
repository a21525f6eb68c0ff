# writes sizing/tiled_areas.csv from the built layouts of build/mag: each
# part of the biquad's floorplan as the cell that tiles it, the count of
# that cell, its units, and the width, height and area of its abutment
# box. The slice arrays hold both halves and the reference's units; the
# one capacitor array holds C1 and C2 at the unit and base counts of
# sizing/sizes.csv; the bus row and the MIM parts take the sizes of
# netlist/kaktil_biquad.spice, the bus row's units being its nine ringed
# parts; a side cell's units are its fingers.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout leaf common.tcl]
source [file join $root layout leaf mos_finger.tcl]
source [file join $root layout leaf mim_unit.tcl]
source [file join $root layout tiler row.tcl]
source [file join $root layout tiler net_rows.tcl]
source [file join $root layout tiler pair.tcl]
source [file join $root layout tiler slice_array.tcl]
source [file join $root layout tiler guard_ring.tcl]
source [file join $root layout tiler cap_array.tcl]
source [file join $root layout tiler stack.tcl]
source [file join $root layout tiler mirror.tcl]
source [file join $root layout tiler side.tcl]
source [file join $root layout tiler route.tcl]
source [file join $root layout tiler busrow.tcl]

namespace eval kaktil::tiled {
    # the slice array that tiles each source, and its ring
    variable sources {
        I0 {sg13_lv_nmos 0.55 4 7 16 substrate}
        IF {sg13_lv_pmos 5.45 2 7 16 nwell}
        IS {sg13_lv_nmos 0.3 2 7 0 substrate}
    }
    # the part of each side cell
    variable side_parts {CODEN code_nmos CODEP code_pmos BIAS bias_nmos LOOPN loop_nmos LOOPP loop_pmos}
}

# the abutment box of a .mag file in nanometres
proc kaktil::tiled::box {path} {
    return [dict get [kaktil::tiler::mag_figures $path] box]
}

# a row of the table for count cells of a built cell
proc kaktil::tiled::row {folder part cell count units} {
    lassign [box [file join $folder $cell.mag]] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 1000.0}]
    set height [expr {($y2 - $y1) / 1000.0}]
    return [list $part $cell $count $units $width $height [expr {$count * $width * $height}]]
}

proc kaktil::tiled::rows {folder} {
    global root
    variable sources
    set rows {}
    dict for {source words} $sources {
        lassign $words type w l bits reference kind
        set cell [kaktil::tiler::ring_name [kaktil::tiler::slice_name $type $w $l $bits $reference] $kind 1]
        lappend rows [row $folder $source $cell 1 [expr {2 * ((1 << $bits) - 1) + $reference}]]
    }
    set units [expr {5 * ([sizes_value c1_units] + [sizes_value c2_units]) / 2}]
    lappend rows [row $folder C [bank_cell] 1 $units]
    foreach entry [part_rows [read_text [file join $root netlist kaktil_biquad.spice]]] {
        lappend rows [row $folder {*}$entry]
    }
    return $rows
}

proc kaktil::tiled::read_text {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# a device line of the biquad's netlist by instance name, as a dict of
# its model and its w, l and ng in um
proc kaktil::tiled::device {text instance} {
    if {![regexp -line "^$instance\\s+(.*)$" $text -> rest]} {
        error "netlist/kaktil_biquad.spice has no $instance"
    }
    set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
    set model [lsearch -inline -regexp $words {^(sg13_lv_[np]mos|cap_cmim)$}]
    if {$model eq ""} {
        error "$instance is no kit device: $rest"
    }
    set device [dict create model $model ng 1]
    foreach word $words {
        if {[regexp {^(w|l)=([0-9.]+)u$} $word -> key value]} {
            dict set device $key $value
        } elseif {[regexp {^ng=(\d+)$} $word -> value]} {
            dict set device ng $value
        }
    }
    if {![dict exists $device w] || ![dict exists $device l]} {
        error "$instance has no w or l: $rest"
    }
    return $device
}

# the cells of the bus row's parts M1, M2, W10, W11, W20 and W21: the
# tiler's pair for M1 and the C1 switches, whose halves share a bulk but
# no terminal, and a row a half in an n-well ring of its own for M2 and
# the C2 switches, whose halves have bulks of their own
proc kaktil::tiled::bus_cells {text} {
    set cells {}
    foreach {instance kind} {XM1P pair XM2P row XW10P pair XW11P pair XW20P row XW21P row} {
        set device [device $text $instance]
        dict with device {}
        set finger [format %g [expr {round(double($w) / $ng * 1000) / 1000.0}]]
        if {$kind eq "pair"} {
            set arrangement [expr {$ng == 1 ? "id" : "cc"}]
            lappend cells [kaktil::tiler::ring_name [kaktil::tiler::pair_name $model $finger $l $ng 1 $arrangement none] substrate 1]
        } else {
            lappend cells [kaktil::tiler::ring_name [kaktil::tiler::row_name $model $finger $l $ng] nwell 1]
        }
    }
    return $cells
}

# the parts beside the slice arrays, each as {part cell count units}: the
# bus row, the side cells, and MIM units for the capacitors, one wider
# than the leaf's most taken as equal squares of one area
proc kaktil::tiled::part_rows {text} {
    variable side_parts
    set rows [list [list BUS [kaktil::tiler::busrow_name {*}[bus_cells $text]] 1 9]]
    dict for {part side} $side_parts {
        set kind [expr {[kaktil::tiler::side_type $side] eq "sg13_lv_nmos" ? "substrate" : "nwell"}]
        set fingers 0
        foreach row [kaktil::tiler::side_rows $side] {
            incr fingers [llength [dict get $row fingers]]
        }
        lappend rows [list $part [kaktil::tiler::ring_name [kaktil::tiler::side_name $side] $kind 1] 1 $fingers]
    }
    foreach {part instance count} {CC XCCP 2 CG2 XCG2A 2} {
        set device [device $text $instance]
        set area [expr {[dict get $device w] * [dict get $device l]}]
        set units [expr {int(ceil($area / 900.0))}]
        set side [format %g [expr {ceil(sqrt($area / $units) * 100) / 100.0}]]
        lappend rows [list $part [kaktil::mim_name $side $side 1] [expr {$count * $units}] 1]
    }
    return $rows
}

proc kaktil::tiled::sizes_value {name} {
    global root
    set path [file join $root sizing sizes.csv]
    set in [open $path]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq $name} {
            return [lindex $fields 1]
        }
    }
    error "$path has no $name"
}

# the one array of C1 and C2, each of n floating base units: a base of
# n/2 units in each half and sections of 0.5 and 1 times the base, so n/4
# units per half in the least
proc kaktil::tiled::bank_cell {} {
    set side [format %g [sizes_value mim_side]]
    set capacitors {}
    foreach key {c1_units c2_units} {
        set units [sizes_value $key]
        if {$units % 4} {
            error "$key = $units is not a multiple of 4, so its sections cannot be split into halves"
        }
        lappend capacitors [list 2 [expr {$units / 4}] [expr {$units / 2}]]
    }
    return [kaktil::tiler::cap_bank_name $side $side $capacitors 2]
}

proc kaktil::tiled::main {arguments} {
    global root
    set folder [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root build mag]}]
    set out [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root sizing tiled_areas.csv]}]
    set text "# generated by sizing/tiled_areas.tcl from the layouts that make builds; do not edit\n"
    append text "part,cell,count,units,width_um,height_um,area_um2\n"
    foreach row [rows $folder] {
        lassign $row part cell count units width height area
        append text [format "%s,%s,%d,%d,%.3f,%.3f,%.1f\n" $part $cell $count $units $width $height $area]
    }
    set stream [open $out w]
    puts -nonewline $stream $text
    close $stream
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kaktil::tiled::main $argv} problem]} {
        puts stderr "error: $problem"
        exit 1
    }
}

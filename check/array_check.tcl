set here [file dirname [file normalize [info script]]]
source [file join $here ring_loops.tcl]
source [file join $here pair_halves.tcl]
source [file join $here verdict.tcl]
source [file join $here mirror_groups.tcl]

namespace eval ::kaktil::arrays {
    variable tolerance 10
    # coordinates within 1 nm are one; unit centres lie on a 2.5 nm grid
    variable snap 1
    variable mim_types {mimcap mimcapcontact}
    variable directions {
        left -1 0 right 1 0 below 0 -1 above 0 1
        {lower left} -1 -1 {lower right} 1 -1 {upper left} -1 1 {upper right} 1 1
    }
}

# rectangles that touch along an edge joined into regions, each a list of
# rectangles
proc ::kaktil::arrays::regions {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set owner($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$overlap_x >= 0 && $overlap_y >= 0 && $overlap_x + $overlap_y > 0} {
                set owner([::kaktil::pairs::root owner $i]) [::kaktil::pairs::root owner $j]
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [::kaktil::pairs::root owner $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

# The MIM units of an extraction as {x y top bottom}: the centre in nm of
# the drawn MIM region that holds the device's corner point, and the nets
# of its top and bottom plates. shapes is a dict of type to rectangles in
# nm. A cell without MIM units is no array; any other device stops it.
proc ::kaktil::arrays::units {content shapes} {
    variable mim_types
    set unit [dict get $content unit]
    if {$unit eq ""} {
        error "the extraction has no scale line"
    }
    set aliases [dict get $content aliases]
    set mims {}
    set others {}
    foreach device [dict get $content devices] {
        if {[dict get $device model] eq "cap_cmim"} {
            lappend mims $device
        } else {
            lappend others $device
        }
    }
    if {[llength $mims] == 0} {
        set text "no array: no MIM unit"
        if {[llength $others]} {
            append text " but another device: [dict get [lindex $others 0] line]"
        }
        error $text
    }
    if {[llength $others]} {
        error "a device that is no MIM unit: [dict get [lindex $others 0] line]"
    }
    set rects {}
    foreach type $mim_types {
        if {[dict exists $shapes $type]} {
            lappend rects {*}[dict get $shapes $type]
        }
    }
    set regions [regions $rects]

    set units {}
    set used {}
    set size {}
    foreach device $mims {
        set line [dict get $device line]
        set parameters [dict get $device parameters]
        if {[dict get $device class] ne "csubckt" || [llength [dict get $device terminals]] != 2
            || ![dict exists $parameters w] || ![dict exists $parameters l]
            || ![string is double -strict [dict get $parameters w]]
            || ![string is double -strict [dict get $parameters l]]} {
            error "a MIM device without two plates, w and l: $line"
        }
        set nets {}
        foreach terminal [dict get $device terminals] {
            set node [lindex $terminal 0]
            if {![dict exists $aliases $node]} {
                error "a MIM unit on the unknown node $node: $line"
            }
            lappend nets [dict get $aliases $node]
        }
        set x [expr {[dict get $device x] * $unit}]
        set y [expr {[dict get $device y] * $unit}]
        set inner_x [expr {$x + $unit / 2.0}]
        set inner_y [expr {$y + $unit / 2.0}]
        set found {}
        set index 0
        foreach region $regions {
            foreach rect $region {
                lassign $rect x1 y1 x2 y2
                if {$inner_x > $x1 && $inner_x < $x2 && $inner_y > $y1 && $inner_y < $y2} {
                    lappend found $index
                    break
                }
            }
            incr index
        }
        if {[llength $found] != 1} {
            error "[llength $found] MIM regions under the unit at [::kaktil::pairs::point $x $y]: $line"
        }
        if {$found in $used} {
            error "two MIM units on one region: $line"
        }
        lappend used $found
        set region [lindex $regions $found]
        lassign [lindex $region 0] left bottom right top
        set area 0
        foreach rect $region {
            lassign $rect x1 y1 x2 y2
            set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
            set left [expr {min($left, $x1)}]
            set bottom [expr {min($bottom, $y1)}]
            set right [expr {max($right, $x2)}]
            set top [expr {max($top, $y2)}]
        }
        set width [expr {$right - $left}]
        set height [expr {$top - $bottom}]
        if {$area != $width * $height} {
            error "the MIM of the unit at [::kaktil::pairs::point $x $y] is no rectangle: $line"
        }
        if {abs($width - [dict get $parameters w] * $unit) > 1e-6 || abs($height - [dict get $parameters l] * $unit) > 1e-6} {
            error "the MIM at [::kaktil::pairs::point $x $y] is [::kaktil::pairs::nm $width] by [::kaktil::pairs::nm $height] nm, the device says w [::kaktil::pairs::nm [expr {[dict get $parameters w] * $unit}]] and l [::kaktil::pairs::nm [expr {[dict get $parameters l] * $unit}]] nm: $line"
        }
        if {$size eq ""} {
            set size [list $width $height]
        } elseif {$size ne [list $width $height]} {
            error "units of two sizes: [::kaktil::pairs::nm [lindex $size 0]] by [::kaktil::pairs::nm [lindex $size 1]] nm and [::kaktil::pairs::nm $width] by [::kaktil::pairs::nm $height] nm at [::kaktil::pairs::point $x $y]"
        }
        lappend units [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}] {*}$nets]
    }
    return $units
}

# The grid of one axis from the units' coordinates: {origin pitch count},
# the pitch the least gap between distinct coordinates, which every gap
# must equal; one coordinate gives a pitch of 0.
proc ::kaktil::arrays::axis {values name} {
    variable snap
    set distinct {}
    foreach value [lsort -real $values] {
        if {[llength $distinct] == 0 || $value - [lindex $distinct end] > $snap} {
            lappend distinct $value
        }
    }
    if {[llength $distinct] < 2} {
        return [list [lindex $distinct 0] 0 [llength $distinct]]
    }
    set gaps {}
    foreach a [lrange $distinct 0 end-1] b [lrange $distinct 1 end] {
        lappend gaps [expr {$b - $a}]
    }
    set pitch [tcl::mathfunc::min {*}$gaps]
    foreach gap $gaps a [lrange $distinct 0 end-1] b [lrange $distinct 1 end] {
        if {$gap - $pitch > $snap} {
            error "the units are off a grid: in $name, [::kaktil::pairs::nm $a] and [::kaktil::pairs::nm $b] nm are [::kaktil::pairs::nm $gap] nm apart, the pitch is [::kaktil::pairs::nm $pitch] nm"
        }
    }
    return [list [lindex $distinct 0] $pitch [llength $distinct]]
}

# the index of a coordinate on an axis {origin pitch count}
proc ::kaktil::arrays::index {value axis} {
    lassign $axis origin pitch
    if {$pitch == 0} {
        return 0
    }
    return [expr {round(($value - $origin) / $pitch)}]
}

# the name of a unit by its top plate's ports, or its net
proc ::kaktil::arrays::described {net names} {
    if {[dict exists $names $net]} {
        return [join [dict get $names $net] /]
    }
    return $net
}

proc ::kaktil::arrays::shield {ports} {
    if {[catch {dict size $ports}]} {
        error "the ports '$ports' are not a list of names and nets"
    }
    if {![dict exists $ports SH]} {
        error "no array: no port SH among the ports [join [lsort [dict keys $ports]] {, }]"
    }
    return [dict get $ports SH]
}

# Judges that every unit that is not a dummy (both plates on SH) has a
# unit at each of its four sides and four corners on the grid that the
# units span. units is a list of {x y top bottom} in nm, ports a dict of
# port name to net. Returns the verdict or stops with the reason.
proc ::kaktil::arrays::neighbours {units ports} {
    variable directions
    set shield [shield $ports]
    if {[llength $units] == 0} {
        error "no array: no MIM unit"
    }
    set names {}
    dict for {port net} $ports {
        dict lappend names $net $port
    }
    set columns [axis [lmap unit $units {lindex $unit 0}] x]
    set rows [axis [lmap unit $units {lindex $unit 1}] y]
    set taken {}
    foreach unit $units {
        lassign $unit x y
        set key [list [index $x $columns] [index $y $rows]]
        if {[dict exists $taken $key]} {
            error "two units at column [lindex $key 0] row [lindex $key 1] [::kaktil::pairs::point $x $y]"
        }
        dict set taken $key $unit
    }

    set dummies 0
    set lacking {}
    foreach unit $units {
        lassign $unit x y top bottom
        if {$top eq $shield && $bottom eq $shield} {
            incr dummies
            continue
        }
        set column [index $x $columns]
        set row [index $y $rows]
        set missing {}
        foreach {direction dx dy} $directions {
            if {![dict exists $taken [list [expr {$column + $dx}] [expr {$row + $dy}]]]} {
                lappend missing $direction
            }
        }
        if {[llength $missing]} {
            lappend lacking [list $row $column "the unit [described $top $names] at column $column row $row [::kaktil::pairs::point $x $y] has none [join $missing {, }]"]
        }
    }
    set count [expr {[llength $units] - $dummies}]
    if {$count == 0} {
        error "no array: [llength $units] MIM units, all dummies"
    }
    if {[llength $lacking]} {
        # row by row from the bottom, each from the left
        set lacking [lsort -integer -index 0 [lsort -integer -index 1 $lacking]]
        set shown [lmap entry [lrange $lacking 0 3] {lindex $entry 2}]
        if {[llength $lacking] > 4} {
            lappend shown "and [expr {[llength $lacking] - 4}] more"
        }
        error "missing neighbour: [join $shown {; }]"
    }
    return "units $count, dummies $dummies, grid [lindex $columns 2] x [lindex $rows 2] at [::kaktil::pairs::nm [lindex $columns 1]] x [::kaktil::pairs::nm [lindex $rows 1]] nm, each unit ringed"
}

# the sections of an array's ports: a dict of top-plate net to section,
# from the ports T<s>, T<s>P and T<s>N, each with a prefix C<n>_ in an
# array of several capacitors, whose sections are then C<n>_<s>
proc ::kaktil::arrays::sections {ports} {
    set sections {}
    set owners {}
    foreach port [lsort -dictionary [dict keys $ports]] {
        if {![regexp {^(C[0-9]+_)?T([0-9]+|F)([PN]?)$} $port -> prefix section]} {
            continue
        }
        set section $prefix$section
        set net [dict get $ports $port]
        if {[dict exists $sections $net] && [dict get $sections $net] ne $section} {
            error "the ports [dict get $owners $net] and $port of two sections are on one net"
        }
        dict set sections $net $section
        dict set owners $net $port
    }
    if {[dict size $sections] == 0} {
        error "no array: no port T<s> of a section among the ports [join [lsort [dict keys $ports]] {, }]"
    }
    return $sections
}

# Judges that the centroid of every section lies on the centre of the
# bounding box of all units within the tolerance in both axes. units is a
# list of {x y top bottom} in nm, ports a dict of port name to net. A unit
# that is neither a dummy nor of a section stops it. Returns the verdict
# with the worst section or stops with the reason.
proc ::kaktil::arrays::centroids {units ports} {
    variable tolerance
    set shield [shield $ports]
    set sections [sections $ports]
    if {[llength $units] == 0} {
        error "no array: no MIM unit"
    }
    set xs [lmap unit $units {lindex $unit 0}]
    set ys [lmap unit $units {lindex $unit 1}]
    set centre_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set centre_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]

    set members {}
    foreach section [lsort -unique -dictionary [dict values $sections]] {
        dict set members $section {}
    }
    foreach unit $units {
        lassign $unit x y top bottom
        if {$top eq $shield && $bottom eq $shield} {
            continue
        }
        if {![dict exists $sections $top]} {
            error "the unit at [::kaktil::pairs::point $x $y] with its top plate on $top belongs to no section"
        }
        dict lappend members [dict get $sections $top] [list $x $y]
    }

    # a margin for the rounding of the means
    set limit [expr {$tolerance + 1e-6}]
    set apart {}
    set worst {}
    dict for {section points} $members {
        if {[llength $points] == 0} {
            error "section $section has no units"
        }
        lassign [::kaktil::mirrors::centroid $points] x y
        set dx [expr {$x - $centre_x}]
        set dy [expr {$y - $centre_y}]
        set distance [expr {max(abs($dx), abs($dy))}]
        if {$worst eq "" || $distance > [lindex $worst 1]} {
            set worst [list $section $distance $dx $dy]
        }
        if {$distance > $limit} {
            lappend apart "section $section at [::kaktil::pairs::point $dx $dy]"
        }
    }
    set centre [::kaktil::pairs::point $centre_x $centre_y]
    if {[llength $apart]} {
        error "section centroid apart: [join $apart {, }] nm from the centre $centre, limit $tolerance nm"
    }
    lassign $worst section distance dx dy
    return "sections [dict size $members] on the centre $centre within $tolerance nm, the worst $section at [::kaktil::pairs::point $dx $dy] nm"
}

proc ::kaktil::arrays::judge {units ports} {
    set grid [neighbours $units $ports]
    set centre [centroids $units $ports]
    return "$grid; $centre"
}

# Each cell is flattened into a copy, saved, extracted and read back, so
# that the units of its MIM leaf sit in one .ext; returns the units and the
# port nets.
proc ::kaktil::arrays::flat_units {cell dir scratch copy} {
    set saved [file join $scratch $copy.mag]
    set ext [file join $scratch $copy.ext]
    file delete -force $saved $ext
    ::kaktil::rings::read_hierarchy $cell $dir
    load [file join $dir $cell] -silent
    flatten $copy
    load $copy -silent
    # Magic writes the .ext of a saved cell beside the working folder, not
    # on the extract path, so it extracts first
    extract all
    save $saved
    set shapes [::kaktil::rings::read_mag $saved]
    if {[llength [dict get $shapes uses]]} {
        error "the flat copy still holds subcells"
    }
    set content [::kaktil::ext::read_file $ext]
    set ports [::kaktil::pairs::port_nets $content]
    shield $ports
    return [list [units $content [dict get $shapes shapes]] $ports]
}

# the procedures alone where the file is read outside Magic, as the tests do
if {![namespace exists ::magic]} {
    return
}

set failed 0
set code [catch {
    set dir $env(KAKTIL_MAG)
    set scratch [file normalize $env(KAKTIL_EXT)]
    file mkdir $scratch
    set arrays $env(KAKTIL_ARRAYS)
    if {[llength $arrays] == 0} {
        error "no cell named"
    }
    foreach cell $arrays {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            error "KAKTIL_ARRAYS names '$cell', which is not a cell name"
        }
    }
    addpath $dir
    extract path $scratch
    extract no all
    set index 0
    foreach cell $arrays {
        set mag [file join $dir $cell.mag]
        incr failed [kaktil::check::verdict $cell $mag {
            lassign [kaktil::arrays::flat_units $cell $dir $scratch ${cell}_arrayflat[incr index]] units ports
            kaktil::arrays::judge $units $ports
        }]
    }
} message]
if {$code} {
    puts "fail: $message"
    exit 1
}
exit [expr {$failed ? 1 : 0}]

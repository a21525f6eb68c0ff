namespace eval ::kaktil::busrow_currents {}

# a current in uA of a dict of currents, which must be a number of at least 0
proc ::kaktil::busrow_currents::value {currents key} {
    if {![dict exists $currents $key]} {
        error "no current for $key"
    }
    set value [dict get $currents $key]
    if {![string is double -strict $value] || $value < 0} {
        error "the current of $key is '$value', not a current in uA"
    }
    return $value
}

# The current of every wire of a pair's rows (layout/tiler/pair.tcl) when
# each net of currents carries its figure in uA, spread evenly over the
# fingers whose source or drain it is, as {what layer size current}: size
# is a width in nm for a metal and a count of cuts for a via. A column
# carries its fingers and its stack of cuts, a row's track of a net the
# fingers of that row, and where a net runs in more than one row its Metal3
# vertical carries the whole net and one Via2 joins each track to it.
proc ::kaktil::busrow_currents::pair_wires {rows currents} {
    set layout [::kaktil::tiler::net_layout $rows]
    set figures [dict get $layout rows]
    set fingers [dict create]
    foreach row $rows {
        foreach finger [dict get $row fingers] {
            lassign $finger gate source drain
            dict incr fingers $source
            dict incr fingers $drain
        }
    }
    set share [dict create]
    dict for {net count} $fingers {
        dict set share $net [expr {[value $currents $net] / $count}]
    }

    set wires {}
    foreach column [dict get $layout columns] {
        lassign $column r x net count high
        set current [expr {$count * [dict get $share $net]}]
        set cut [dict get [lindex $figures $r] finger cut]
        lappend wires [list "row $r column $net at $x" Via1 [expr {$count * $high}] $current] \
            [list "row $r stub $net at $x" Metal1 $cut $current]
    }

    set multiple [::kaktil::tiler::vertical_nets $rows]
    set sums [dict create]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set units [dict create]
        foreach finger [dict get $row fingers] {
            lassign $finger gate source drain
            dict incr units $source
            dict incr units $drain
        }
        set index -1
        foreach net [dict get $row above] heights [dict get [lindex $figures $r] above] {
            incr index
            if {$net eq ""} {
                continue
            }
            lassign $heights y0 y1
            set current 0.0
            if {[dict exists $units $net]} {
                set current [expr {[dict get $units $net] * [dict get $share $net]}]
            }
            lappend wires [list "row $r track $net" Metal2 [expr {$y1 - $y0}] $current]
            if {$net in $multiple} {
                lappend wires [list "row $r vertical join $net" Via2 1 $current]
                dict set sums $net [expr {([dict exists $sums $net] ? [dict get $sums $net] : 0.0) + $current}]
            }
        }
    }
    set vertical [expr {[::kaktil::rule V2.a] + 2 * [::kaktil::rule V2.c]}]
    dict for {net current} $sums {
        lappend wires [list "vertical $net" Metal3 $vertical $current]
    }
    return $wires
}

# The current of every wire of a row of count fingers (layout/tiler/row.tcl)
# drawn with cuts Via1 cuts on each drain column, when D and S of currents
# carry their figures in uA spread evenly over the fingers: each column and
# its cuts carry its fingers, and the source bar and the drain bar are
# taken to carry their whole net.
proc ::kaktil::busrow_currents::row_wires {w l count cuts currents} {
    set geometry [::kaktil::tiler::row_geometry [expr {round($w * 1000)}] [expr {round($l * 1000)}] $cuts]
    set unit [dict create D [expr {[value $currents D] / $count}] S [expr {[value $currents S] / $count}]]
    set wires {}
    foreach column [::kaktil::tiler::row_columns $count] {
        lassign $column k net fingers
        set current [expr {$fingers * [dict get $unit $net]}]
        lappend wires [list "column $net at $k" Metal1 [dict get $geometry cut] $current]
        if {$net eq "D"} {
            lappend wires [list "column $net at $k" Via1 $cuts $current]
        }
    }
    lappend wires [list "source bar" Metal1 [expr {[dict get $geometry source_bar1] - [dict get $geometry source_bar0]}] [value $currents S]] \
        [list "drain bar" Metal2 [expr {[dict get $geometry drain_bar1] - [dict get $geometry drain_bar0]}] [value $currents D]]
    return $wires
}

# the DC currents in uA of the ports of the bus row's parts
# (kaktil::tiler::busrow_parts), from the rule table: the drains and
# sources of M1 and M2 carry their branch, every other port none
proc ::kaktil::busrow_currents::port_currents {parts} {
    set currents [dict create]
    foreach part $parts {
        lassign $part instance cell place nets
        set branch [switch -glob -- $instance {
            m1 {::kaktil::current kaktil.m1_branch}
            m2? {::kaktil::current kaktil.m2_branch}
            default {::kaktil::current kaktil.switch_branch}
        }]
        dict for {port net} $nets {
            dict set currents [list $instance $port] [expr {[regexp {^[DS][AB]?$} $port] ? $branch : 0.0}]
        }
    }
    return $currents
}

# the layer of every port of the parts' built cells, {instance port} to layer
proc ::kaktil::busrow_currents::port_layers {parts dir} {
    set layers [dict create]
    foreach part $parts {
        lassign $part instance cell
        foreach label [::kaktil::tiler::port_labels [file join $dir $cell.mag]] {
            dict set layers [list $instance [lindex $label 0]] [lindex $label 1]
        }
    }
    return $layers
}

# The current of every wire and line of cuts of the bus row's drops
# (kaktil::tiler::busrow_drops), as {what layer size current}. The drops,
# their tracks and the port of each net (its first exit: a drop's, or a
# track's where no drop of the net exits, sides naming the nets whose
# tracks run to the sides) make a tree for each net, and the current of
# each line is the sum of the port currents beyond it, every port taken to
# draw its current from the net's port. A drop or a track carries at most
# half the sum of its lines' currents, the most that can pass one point of
# it. A net whose drops and tracks close a loop stops, because its split
# is not known.
proc ::kaktil::busrow_currents::busrow_wires {drops layers currents sides} {
    set width [::kaktil::rule kaktil.route_width]
    set edges [dict create]
    set pins [dict create]
    set index -1
    foreach drop $drops {
        incr index
        set net [dict get $drop net]
        set node [list drop $index]
        foreach tap [dict get $drop taps] {
            lassign $tap port count
            set key [list [dict get $drop instance] $port]
            if {![dict exists $layers $key]} {
                error "drop $index of $net: no port $port on [dict get $drop instance]"
            }
            dict lappend edges $net [list $node [list port $key] tap $count [dict get $layers $key] [value $currents $key]]
        }
        foreach join [dict get $drop joins] {
            lassign $join track count
            dict lappend edges $net [list $node [list track $track] join $count metal2 0.0]
        }
        if {[dict get $drop exit] && ![dict exists $pins $net]} {
            dict set pins $net $node
        }
    }
    dict for {net list} $edges {
        if {![dict exists $pins $net]} {
            set tracks [lsort -unique [lmap edge $list {expr {[lindex $edge 2] eq "join" ? [lindex $edge 1] : [continue]}}]]
            foreach track $tracks {
                if {[dict exists $sides [lindex $track 1]]} {
                    dict set pins $net $track
                    break
                }
            }
        }
        if {![dict exists $pins $net]} {
            error "$net: no drop or track leaves the row"
        }
    }

    set wires {}
    dict for {net list} $edges {
        set nodes [lsort -unique [concat {*}[lmap edge $list {lrange $edge 0 1}]]]
        if {[llength $list] != [llength $nodes] - 1} {
            error "$net: its drops and tracks close a loop, so the split of its current is not known"
        }
        set flows [flow $list [dict get $pins $net]]
        set through [dict create]
        foreach edge $list current $flows {
            lassign $edge from to kind count layer
            set what [expr {$kind eq "tap" ? "tap [join [lindex $to 1]]" : "join $net track at $from"}]
            if {$kind eq "tap" && $layer eq "metal1"} {
                lappend wires [list "$what Via1" Via1 $count $current]
            }
            if {$layer in {metal1 metal2}} {
                lappend wires [list "$what Via2" Via2 $count $current]
            }
            foreach node [list $from $to] {
                if {[lindex $node 0] in {drop track}} {
                    dict set through $node [expr {([dict exists $through $node] ? [dict get $through $node] : 0.0) + $current}]
                }
            }
        }
        set pin [dict get $pins $net]
        dict set through $pin [expr {([dict exists $through $pin] ? [dict get $through $pin] : 0.0) + [tcl::mathop::+ 0.0 {*}[lmap edge $list current $flows {expr {[lindex $edge 2] eq "tap" ? $current : 0.0}}]]}]
        dict for {node sum} $through {
            lassign $node kind which
            set layer [expr {$kind eq "drop" ? "Metal3" : "Metal2"}]
            lappend wires [list "$kind $net $which" $layer $width [expr {$sum / 2}]]
        }
    }
    return $wires
}

# the current of each edge of a tree, in order, with its root: the sum of
# the port currents beyond it
proc ::kaktil::busrow_currents::flow {edges root} {
    set next [dict create]
    set k 0
    foreach edge $edges {
        lassign $edge from to
        dict lappend next $from [list $k $to]
        dict lappend next $to [list $k $from]
        incr k
    }
    set flows [lrepeat [llength $edges] 0.0]
    set seen [dict create $root 1]
    set order [list [list $root -1]]
    set stack [list [list $root -1]]
    while {[llength $stack]} {
        lassign [lindex $stack end] node via
        set stack [lrange $stack 0 end-1]
        foreach link [expr {[dict exists $next $node] ? [dict get $next $node] : {}}] {
            lassign $link k other
            if {$k == $via || [dict exists $seen $other]} {
                continue
            }
            dict set seen $other 1
            lappend order [list $other $k]
            lappend stack [list $other $k]
        }
    }
    if {[dict size $seen] != [dict size $next]} {
        error "part of the net is not joined to its port"
    }
    set below [dict create]
    for {set i [expr {[llength $order] - 1}]} {$i > 0} {incr i -1} {
        lassign [lindex $order $i] node k
        set sum [expr {[dict exists $below $node] ? [dict get $below $node] : 0.0}]
        if {[lindex $node 0] eq "port"} {
            set sum [lindex $edges $k 5]
        }
        lset flows $k $sum
        set edge [lindex $edges $k]
        set parent [expr {[lindex $edge 0] eq $node ? [lindex $edge 1] : [lindex $edge 0]}]
        dict set below $parent [expr {([dict exists $below $parent] ? [dict get $below $parent] : 0.0) + $sum}]
    }
    return $flows
}

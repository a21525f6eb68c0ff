namespace eval kaktil::rings {
    variable taps {
        p {psubdiff psubdiffcont ptapdiff ptapdiffcont hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont}
        n {nsubdiff nsubdiffcont ntapdiff ntapdiffcont hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont}
    }
    variable devices {
        nmos pmos hvnmos hvpmos hvnmosesd hvpmosesd varactor pvaractor
        npolyres ppolyres xpolyres pdiode ndiode schottky mimcap
    }
}

# a .mag file read line by line, as a dict of shapes (type to {x1 y1 x2 y2}
# in nm) and uses (subcell and the folder named for it)
proc kaktil::rings::read_mag {path} {
    if {![file exists $path]} {
        error "no layout file $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout"
    }
    set unit 10
    set type ""
    set ended 0
    set shapes {}
    set uses {}
    set number 0
    foreach line $lines {
        incr number
        if {$ended && $line ne ""} {
            error "unparsed line $number after the end: $line"
        }
        if {$line eq "" || $line eq "magic"} {
            continue
        }
        if {[regexp {^<< end >>$} $line]} {
            set ended 1
        } elseif {[regexp {^<< ([a-z0-9_]+) >>$} $line -> type]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$type eq "" || $x2 <= $x1 || $y2 <= $y1} {
                error "unparsed line $number: $line"
            }
            dict lappend shapes $type [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $unit)}}]
        } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set unit [expr {10.0 * $a / $b}]
        } elseif {[regexp {^use ([A-Za-z0-9_]+) +[A-Za-z0-9_\[\]]+(?: (\S+))?$} $line -> cell folder]} {
            lappend uses [list $cell $folder]
        } elseif {[regexp {^(transform|box)( -?\d+)+$} $line]} {
        } elseif {[regexp {^(tech|timestamp|string|flabel|rlabel|port) } $line]} {
        } else {
            error "unparsed line $number: $line"
        }
    }
    if {!$ended} {
        error "$path has no end line"
    }
    return [dict create shapes $shapes uses $uses]
}

# every file of a cell's hierarchy must read cleanly before Magic reads it,
# because Magic passes over a line that it cannot read
proc kaktil::rings::read_hierarchy {cell dir} {
    set files {}
    set queue [list [list $cell ""]]
    while {[llength $queue]} {
        lassign [lindex $queue 0] name folder
        set queue [lrange $queue 1 end]
        set path [file join [expr {$folder eq "" ? $dir : $folder}] $name.mag]
        if {$path in $files} {
            continue
        }
        lappend files $path
        if {[catch {read_mag $path} content]} {
            error "$name: $content"
        }
        lappend queue {*}[dict get $content uses]
    }
    return [llength $files]
}

# the tap rectangles of each polarity and the device rectangles of a shape dict
proc kaktil::rings::split_shapes {shapes} {
    variable taps
    variable devices
    set tap {}
    foreach {polarity types} $taps {
        set rects {}
        foreach type $types {
            if {[dict exists $shapes $type]} {
                lappend rects {*}[dict get $shapes $type]
            }
        }
        dict set tap $polarity $rects
    }
    set found {}
    foreach type $devices {
        if {[dict exists $shapes $type]} {
            lappend found {*}[dict get $shapes $type]
        }
    }
    return [list $tap $found]
}

# Judges the rings of one cell from its tap rectangles (a dict of polarity
# to rectangles) and its device rectangles. A loop is a piece of tap, joined
# edge to edge, that encloses space; space counts as joined across a corner
# point, so a ring that touches itself only at a point encloses nothing.
# Returns the verdict or stops with the reason.
# rectangles that share a whole edge merged, first along x and then along
# y, so that a tap cut into pieces at every contact keeps few edges
proc kaktil::rings::merged {rects} {
    foreach axis {x y} {
        # the last sort is the first key: rows by bottom and top, then left
        # to right; columns by left and right, then bottom to top
        if {$axis eq "x"} {
            set order [lsort -integer -index 1 [lsort -integer -index 3 [lsort -integer -index 0 $rects]]]
        } else {
            set order [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $rects]]]
        }
        set out {}
        foreach rect $order {
            lassign $rect x1 y1 x2 y2
            if {[llength $out]} {
                lassign [lindex $out end] a1 b1 a2 b2
                if {$axis eq "x" && $b1 == $y1 && $b2 == $y2 && $x1 <= $a2} {
                    lset out end [list $a1 $b1 [expr {max($a2, $x2)}] $b2]
                    continue
                }
                if {$axis eq "y" && $a1 == $x1 && $a2 == $x2 && $y1 <= $b2} {
                    lset out end [list $a1 $b1 $a2 [expr {max($b2, $y2)}]]
                    continue
                }
            }
            lappend out $rect
        }
        set rects $out
    }
    return $rects
}

proc kaktil::rings::judge {taps devices expected} {
    dict for {polarity rects} $taps {
        dict set taps $polarity [merged $rects]
    }
    set all {}
    dict for {polarity rects} $taps {
        lappend all {*}$rects
    }
    if {[llength $all] == 0} {
        error "no ring: no tap diffusion, loops expected $expected"
    }

    # the devices stand in by their bounding box, which keeps the grid small
    # for cells of many devices; a loop that encloses the box encloses them
    if {[llength $devices]} {
        set count [llength $devices]
        lassign [lindex $devices 0] bx1 by1 bx2 by2
        foreach rect $devices {
            lassign $rect x1 y1 x2 y2
            set bx1 [expr {min($bx1, $x1)}]
            set by1 [expr {min($by1, $y1)}]
            set bx2 [expr {max($bx2, $x2)}]
            set by2 [expr {max($by2, $y2)}]
        }
        set devices [list [list $bx1 $by1 $bx2 $by2]]
    } else {
        set count 0
    }

    # a grid of the rectangles' edges with one empty cell round the outside
    set xs {}
    set ys {}
    foreach rect [concat $all $devices] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    set inside {}
    foreach rect $devices {
        foreach cell [cells $rect $xs $ys] {
            dict set inside $cell 1
        }
    }

    set closed 0
    set open 0
    set short 0
    dict for {polarity rects} $taps {
        array unset fill
        foreach rect $rects {
            foreach cell [cells $rect $xs $ys] {
                set fill($cell) 1
            }
        }
        foreach piece [pieces fill] {
            set enclosed [enclosed $piece $nx $ny]
            if {[dict size $enclosed] == 0} {
                incr open
                continue
            }
            incr closed
            foreach cell [dict keys $inside] {
                if {![dict exists $enclosed $cell]} {
                    incr short
                    break
                }
            }
        }
    }

    if {$closed < $expected && $open} {
        error "ring not closed: $closed of $expected loops closed, open tap pieces $open"
    }
    if {$closed == 0} {
        error "no ring: no closed loop, loops expected $expected"
    }
    if {$closed < $expected} {
        error "no ring: $closed of $expected loops drawn"
    }
    if {$closed > $expected} {
        error "$closed of $expected loops closed, too many"
    }
    if {[dict size $inside] == 0} {
        error "no device inside the rings"
    }
    if {$short} {
        error "$short of $closed loops do not enclose the devices"
    }
    return "$closed of $expected loops closed around $count device shapes"
}

# grid cells {i j} covered by a rectangle
proc kaktil::rings::cells {rect xs ys} {
    lassign $rect x1 y1 x2 y2
    set i1 [lsearch -sorted -integer $xs $x1]
    set i2 [lsearch -sorted -integer $xs $x2]
    set j1 [lsearch -sorted -integer $ys $y1]
    set j2 [lsearch -sorted -integer $ys $y2]
    set found {}
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            lappend found "$i $j"
        }
    }
    return $found
}

# pieces of filled cells joined edge to edge
proc kaktil::rings::pieces {filled} {
    upvar 1 $filled fill
    array set seen {}
    set found {}
    foreach start [array names fill] {
        if {[info exists seen($start)]} {
            continue
        }
        set piece [dict create $start 1]
        set seen($start) 1
        set stack [list $start]
        while {[llength $stack]} {
            lassign [lindex $stack end] i j
            set stack [lreplace $stack[set stack {}] end end]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set next "[expr {$i + $di}] [expr {$j + $dj}]"
                if {[info exists fill($next)] && ![info exists seen($next)]} {
                    set seen($next) 1
                    dict set piece $next 1
                    lappend stack $next
                }
            }
        }
        lappend found $piece
    }
    return $found
}

# the cells that a piece encloses: those that space joined across corners
# cannot reach from the outside
proc kaktil::rings::enclosed {piece nx ny} {
    array set reached {}
    set reached(0\ 0) 1
    set stack [list {0 0}]
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lreplace $stack[set stack {}] end end]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            set next "$a $b"
            if {![info exists reached($next)] && ![dict exists $piece $next]} {
                set reached($next) 1
                lappend stack $next
            }
        }
    }
    set inside {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![info exists reached($i\ $j)] && ![dict exists $piece "$i $j"]} {
                dict set inside "$i $j" 1
            }
        }
    }
    return $inside
}

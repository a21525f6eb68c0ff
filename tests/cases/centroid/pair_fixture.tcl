# Hand-drawn pair cells for the centroid check, run in Magic. Each word
# triple of KAKTIL_FIXTURES is a cell name, its devices row by row (A, B,
# or D for a dummy, rows split by /, the first row at the bottom) and what
# the halves share (none, source or gate). Every device is one instance of
# a 0.5 um by 1 um NMOS cell, 3 um apart along a row and 10 um between
# rows; drains go up on Metal1 to Metal2 tracks above the row, gates down
# to tracks below it, and each net's tracks join on a Metal1 vertical left
# of the rows. The cells are not DRC clean.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root layout leaf common.tcl]

proc device_cell {dir} {
    kaktil::start centroid_fixture_device
    kaktil::rect nmos 0 0 500 1000
    kaktil::rect ndiff -600 0 0 1000
    kaktil::rect ndiff 500 0 1100 1000
    kaktil::rect ndiffc -450 350 -150 650
    kaktil::rect ndiffc 650 350 950 650
    kaktil::rect metal1 -500 300 -100 700
    kaktil::rect metal1 600 300 1000 700
    kaktil::rect poly 0 -700 500 0
    kaktil::rect poly 0 1000 500 1200
    kaktil::rect polycont 100 -650 400 -350
    kaktil::rect metal1 50 -700 450 -300
    kaktil::finish centroid_fixture_device $dir
}

proc fixture {name rows share dir} {
    switch -- $share {
        none {set gates {GA GB}; set diffusions {DA DB SA SB}}
        source {set gates {GA GB}; set diffusions {DA DB S}}
        gate {set gates {G}; set diffusions {DA DB S}}
        default {error "share '$share' is not none, source or gate"}
    }
    set nets [concat $gates $diffusions]
    # track of each net: below the row for gates, above it for diffusions
    set track {}
    set slot 0
    foreach net $gates {
        dict set track $net [expr {-1500 - 600 * $slot}]
        incr slot
    }
    set slot 0
    foreach net $diffusions {
        dict set track $net [expr {1500 + 600 * $slot}]
        incr slot
    }
    set source [lindex $diffusions end-[expr {$share eq "none" ? 1 : 0}]]

    kaktil::start $name
    addpath $dir
    set rows [split $rows /]
    set count [llength $rows]
    set longest 0
    foreach row $rows {
        set longest [expr {max($longest, [string length $row])}]
    }
    set left [expr {-2000 - 600 * [llength $nets]}]
    set right [expr {3000 * $longest}]
    set index 0
    foreach row $rows {
        set base [expr {10000 * $index}]
        foreach net $nets {
            set y [expr {$base + [dict get $track $net]}]
            kaktil::rect metal2 $left $y $right [expr {$y + 300}]
        }
        set column 0
        foreach half [split $row ""] {
            set x [expr {3000 * $column}]
            box 0 0 0 0
            getcell centroid_fixture_device child 0 0 parent [kaktil::um $x] [kaktil::um $base]
            if {$half eq "D"} {
                # a dummy: gate and both diffusions on the source
                kaktil::rect metal1 [expr {$x - 400}] [expr {$base - 1000}] [expr {$x - 200}] [expr {$base + 300}]
                kaktil::rect metal1 [expr {$x - 400}] [expr {$base - 1000}] [expr {$x + 900}] [expr {$base - 650}]
                set drain_net ""
                set gate_net ""
                set source_net $source
                set source_from [expr {$base - 1000}]
            } else {
                set suffix [expr {$share eq "gate" ? "" : $half}]
                set gate_net G$suffix
                set drain_net D$half
                set source_net [expr {$share eq "none" ? "S$half" : "S"}]
                set source_from [expr {$base + 700}]
            }
            if {$gate_net ne ""} {
                set y [expr {$base + [dict get $track $gate_net]}]
                kaktil::rect metal1 [expr {$x + 150}] $y [expr {$x + 350}] [expr {$base - 700}]
                kaktil::rect via1 [expr {$x + 150}] [expr {$y + 50}] [expr {$x + 350}] [expr {$y + 250}]
            }
            if {$drain_net ne ""} {
                set y [expr {$base + [dict get $track $drain_net]}]
                kaktil::rect metal1 [expr {$x - 400}] [expr {$base + 700}] [expr {$x - 200}] [expr {$y + 300}]
                kaktil::rect via1 [expr {$x - 400}] [expr {$y + 50}] [expr {$x - 200}] [expr {$y + 250}]
            }
            set y [expr {$base + [dict get $track $source_net]}]
            kaktil::rect metal1 [expr {$x + 700}] $source_from [expr {$x + 900}] [expr {$y + 300}]
            kaktil::rect via1 [expr {$x + 700}] [expr {$y + 50}] [expr {$x + 900}] [expr {$y + 250}]
            incr column
        }
        incr index
    }

    # rows joined net by net
    if {$count > 1} {
        set slot 0
        foreach net $nets {
            set x [expr {-2000 - 600 * $slot}]
            set y0 [dict get $track $net]
            set y1 [expr {10000 * ($count - 1) + $y0 + 300}]
            kaktil::rect metal1 $x $y0 [expr {$x + 200}] $y1
            for {set index 0} {$index < $count} {incr index} {
                set y [expr {10000 * $index + $y0}]
                kaktil::rect via1 $x [expr {$y + 50}] [expr {$x + 200}] [expr {$y + 250}]
            }
            incr slot
        }
    }

    set index 0
    foreach net $nets {
        set y [dict get $track $net]
        kaktil::pin $net metal2 $left $y $right [expr {$y + 300}] [incr index]
    }
    kaktil::finish $name $dir
}

set code [catch {
    set dir [file normalize $env(KAKTIL_OUT)]
    device_cell $dir
    foreach {name rows share} $env(KAKTIL_FIXTURES) {
        fixture $name $rows $share $dir
        puts "built $name"
    }
} message]
if {$code} {
    puts stderr "error: $message"
    exit 1
}
exit 0

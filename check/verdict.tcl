namespace eval kaktil::check {}

# one cell's line of a layout check: fail when its layout is missing or
# the body stops, pass with what the body returns; returns 1 on a fail
proc kaktil::check::verdict {cell mag body} {
    if {![file exists $mag]} {
        puts "fail $cell: no layout $mag"
        return 1
    }
    if {[catch {uplevel 1 $body} result]} {
        puts "fail $cell: $result"
        return 1
    }
    puts "pass $cell: $result"
    return 0
}

# a list of cells each with a count, as an environment variable gives it
proc kaktil::check::cell_counts {variable list what} {
    if {[llength $list] % 2} {
        error "$variable = '$list' is not pairs of cell and $what"
    }
    foreach {cell count} $list {
        if {![regexp {^[A-Za-z0-9_]+$} $cell] || ![regexp {^[1-9][0-9]*$} $count]} {
            error "$variable pair '$cell $count' is not a cell name with a count of $what"
        }
    }
}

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

namespace eval ::kaktil::ext {}

# Reads a Magic .ext file into a dict: unit (nm per unit of the file, empty
# without a scale line), ports (name, box and layer), nodes, substrates,
# aliases (every name of a node to its node name) and devices (class, model,
# x and y of its lower-left point, parameters, substrate node, terminals as
# node and length, and the line). Any line that is not read stops it.
proc ::kaktil::ext::read_file {path} {
    if {![file exists $path]} {
        error "no extraction file $path"
    }
    if {[catch {
        set in [open $path]
        set text [read $in]
        close $in
    } problem]} {
        error "cannot read $path: $problem"
    }
    set unit ""
    set ports {}
    set nodes {}
    set aliases {}
    set substrates {}
    set devices {}
    set equivs {}
    set header 0
    set number {-?[0-9]+}
    set real {-?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {lindex $line 0} word]} {
            error "unparsed line in $path: $line"
        }
        switch -- $word {
            timestamp - tech - style - resistclasses - parameters - version {
                incr header
            }
            scale {
                if {![regexp "^scale ($real) ($real) ($real)\$" $line -> resistance capacitance length]} {
                    error "unparsed scale line in $path: $line"
                }
                # the length scale is in centimicrons
                set unit [expr {$length * 10.0}]
                incr header
            }
            port {
                if {![regexp "^port \"(\[^\"\]+)\" \\d+ ($number) ($number) ($number) ($number) (\\S+)\$" $line -> name x1 y1 x2 y2 layer]} {
                    error "unparsed port line in $path: $line"
                }
                lappend ports [dict create name $name box [list $x1 $y1 $x2 $y2] layer $layer]
            }
            node - substrate {
                if {![regexp "^$word \"(\[^\"\]+)\" $real $real $number $number \\S+( $number)*\$" $line -> name]} {
                    error "unparsed $word line in $path: $line"
                }
                # Magic names two nodes alike where one label is drawn on
                # both, so a split net stops the reader
                if {[dict exists $aliases $name]} {
                    error "node $name named twice in $path"
                }
                dict set aliases $name $name
                if {$word eq "node"} {
                    lappend nodes $name
                } else {
                    lappend substrates $name
                }
            }
            equiv {
                if {![regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> name other]} {
                    error "unparsed equiv line in $path: $line"
                }
                lappend equivs $name $other
            }
            cap {
                if {![regexp "^cap \"\[^\"\]+\" \"\[^\"\]+\" $real\$" $line]} {
                    error "unparsed cap line in $path: $line"
                }
            }
            device {
                lappend devices [read_device $path $line]
            }
            default {
                error "unparsed line in $path: $line"
            }
        }
    }
    if {$header < 3} {
        error "$path has no extraction header"
    }

    # an equiv gives a node a second name
    foreach {name other} $equivs {
        if {![dict exists $aliases $name]} {
            error "equiv names the unknown node $name in $path"
        }
        set node [dict get $aliases $name]
        if {[dict exists $aliases $other] && [dict get $aliases $other] ne $node} {
            error "equiv joins the nodes $node and [dict get $aliases $other] in $path"
        }
        dict set aliases $other $node
    }
    return [dict create unit $unit ports $ports nodes $nodes substrates $substrates \
        aliases $aliases devices $devices]
}

# device CLASS MODEL x y x+1 y+1 name=value... "substrate" "node" length attributes...
proc ::kaktil::ext::read_device {path line} {
    set pattern {^device (\S+) (\S+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)((?: [A-Za-z_][A-Za-z0-9_]*=\S+)*) "([^"]+)"((?: "[^"]+" [0-9]+ \S+)+)$}
    if {![regexp $pattern $line -> class model x1 y1 x2 y2 assigned substrate rest]} {
        error "unparsed device line in $path: $line"
    }
    set parameters {}
    foreach pair $assigned {
        regexp {^([^=]+)=(.*)$} $pair -> key value
        dict set parameters $key $value
    }
    set terminals {}
    foreach {-> node length} [regexp -all -inline {"([^"]+)" ([0-9]+) \S+} $rest] {
        lappend terminals [list $node $length]
    }
    return [dict create class $class model $model x $x1 y $y1 parameters $parameters \
        substrate $substrate terminals $terminals line $line]
}

source [file join $root layout variants.tcl]

foreach {set config} {ci primitives.toml sweep primitives_sweep.toml} {
    check "signoff/$config lists the $set variants" {
        set built [lsort [lmap words $variants($set) {expr {[signed_off $words] ? [variant_name $words] : [continue]}}]]
        set listed [lsort [listed_cells [file join $root signoff $config]]]
        expect {$built eq $listed} "variants: $built; listed: $listed"
    }
}

check "every variant has a netlist with its own subcircuit" {
    foreach words [concat $variants(ci) $variants(sweep)] {
        if {![signed_off $words]} {
            continue
        }
        set name [variant_name $words]
        set path [file join $root netlist $name.spice]
        expect {[file exists $path]} "no netlist for $name"
        expect {[regexp -line "^\\.subckt $name " [slurp $path]]} "$path has no .subckt $name"
    }
}

check "netlist/generate.tcl gives the committed netlists of the ring variants" {
    set dir [scratch netlists]
    exec tclsh [file join $root netlist generate.tcl] $dir 2>@1
    set made [glob -nocomplain -tails -directory $dir *.spice]
    expect {[llength $made] > 0} "no netlist generated"
    foreach name $made {
        expect {[slurp [file join $dir $name]] eq [slurp [file join $root netlist $name]]} "netlist/$name differs from the generated one"
    }
}

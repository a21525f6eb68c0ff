source [file join $root check wire_nets.tcl]
source [file join $root layout variants.tcl]

proc wire_cells {set} {
    set names {}
    foreach name [listed_cells [file join $::kaktil::test::root signoff $set]] {
        if {[regexp {^kaktil_(via|strap|ring)_} $name]} {
            lappend names $name
        }
    }
    return $names
}

proc run_wire_check {cells mag} {
    return [run_check wire_cells.tcl [dict create KAKTIL_WIRES $cells KAKTIL_MAG $mag KAKTIL_EXT [scratch wires]]]
}

check "wire cells of primitives.toml form one net on their port" {
    set cells [wire_cells primitives.toml]
    expect {[llength $cells] >= 50} "only [llength $cells] wire cells listed"
    lassign [run_wire_check $cells build/mag] code output
    expect {$code == 0} "the wire check failed: [join [lsearch -all -inline [split $output \n] fail*] {; }]"
    expect {[llength [regexp -all -inline -line {^pass } $output]] == [llength $cells]} "not every cell passed: $output"
}

check "wire check: a via without its cut fails" {
    lassign [run_wire_check kaktil_via_open tests/cases/wires] code output
    expect {$code != 0} "an open via passed: $output"
    expect {[regexp {fail kaktil_via_open: 2 nets} $output]} "unexpected verdict: $output"
}

check "wire check: a cell that does not exist fails" {
    lassign [run_wire_check kaktil_via_nokit tests/cases/wires] code output
    expect {$code != 0} "a missing cell passed: $output"
}

check "wire check: no cell named fails" {
    lassign [run_wire_check {} tests/cases/wires] code output
    expect {$code != 0} "an empty list passed: $output"
}

check "wire nets: a fresh extraction of a clean via passes" {
    lassign [run_wire_check kaktil_via_m1_tm1_1x1 build/mag] code output
    expect {$code == 0} "the wire check failed: $output"
    set verdict [kaktil::wires::judge [file join $root build tests wires kaktil_via_m1_tm1_1x1.ext]]
    expect {$verdict eq "one net on port A"} "clean via judged: $verdict"
}

foreach {case words} {
    two_nets.ext {2 nets}
    garbled.ext {unparsed node line}
    unknown_line.ext {unparsed line}
    device.ext {holds a device}
    two_ports.ext {2 ports}
    missing.ext {no extraction file}
} {
    check "wire nets: $case fails" {
        set code [catch {kaktil::wires::judge tests/cases/wires/$case} message]
        expect {$code == 1} "accepted"
        expect {[string first $words $message] >= 0} "message: $message"
    }
}

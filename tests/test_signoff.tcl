check "signoff lock" {
    set code [catch {exec signoff lock 2>@1} output]
    expect {$code == 0} "signoff lock failed: $output"
    expect {[lindex [split [string trim $output] \n] end] eq "LOCK PASS"} "last line: $output"
}

check "signoff run signoff/primitives.toml" {
    set code [catch {exec signoff run signoff/primitives.toml 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    expect {$code == 0} "exit status non-zero: $last"
    expect {[regexp {^SIGNOFF (PASS|OPEN) } $last]} "last line: $last"
}

check "signoff run signoff/biquad.toml" {
    set code [catch {exec signoff run signoff/biquad.toml 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    expect {$code == 0} "exit status non-zero: $last"
    expect {[regexp {^SIGNOFF (PASS|OPEN) } $last]} "last line: $last"
}

# twotone gates no row, so signoff run skips it; signoff sim prints its
# in-band IIP3 at tt for comparison with the reference design
check "signoff sim signoff/biquad.toml twotone at tt prints the IIP3" {
    set code [catch {exec signoff sim signoff/biquad.toml twotone --corner tt 2>@1} output]
    puts [join [lsearch -all -inline -regexp [split $output \n] {iip3|im3}] \n]
    expect {$code == 0} "signoff sim failed: [string range $output end-500 end]"
    expect {[regexp {iip3_dbm\s*=\s*(-?[0-9.eE+-]+)} $output -> dbm] && [string is double -strict $dbm]} "no iip3_dbm in: [string range $output end-500 end]"
}

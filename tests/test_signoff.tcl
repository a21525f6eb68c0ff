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

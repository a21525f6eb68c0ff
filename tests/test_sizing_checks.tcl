namespace eval :: [list source [file join $root sizing size.tcl]]

# a sizing result that meets every gated check, built by hand
proc sizing_result {args} {
    set row {step 0.03 error 0.01 window_low 0.20 window_high 0.50 fold_room 0.10 vg2 0.30 sink_room 0.05 att_low 19.0 att_high 19.2}
    set corner {bench {f3db 10e6} closed_f3db 10e6 bench_noise 1e-16 closed_noise 1e-16 closed_dr 57.0 bench_dr 57.0}
    set result [dict create rows [list $row $row] products [list {product_a 0.03 product_b 0.04}] \
        slow_g 100 top_room 0.02 least_g 60e-6 supply 300e-6 area {total 50000} fault_shift -0.2 \
        shifts {rows {{0 1 1 0 0 0.01} {3 1 1 0 0 -0.01}}} \
        second [dict create tt $corner slow $corner fast $corner]]
    return [dict merge $result $args]
}

proc verdict {result prefix} {
    foreach check [kaktil::sizing::checks $result] {
        lassign $check name value limit ok
        if {[string match "$prefix*" $name]} {
            return $ok
        }
    }
    error "no check named $prefix"
}

proc with_row {key value} {
    set row {step 0.03 error 0.01 window_low 0.20 window_high 0.50 fold_room 0.10 vg2 0.30 sink_room 0.05 att_low 19.0 att_high 19.2}
    dict set row $key $value
    return $row
}

proc with_corner {key value} {
    set corner {bench {f3db 10e6} closed_f3db 10e6 bench_noise 1e-16 closed_noise 1e-16 closed_dr 57.0 bench_dr 57.0}
    dict set corner {*}$key $value
    return $corner
}

check "sizing checks: a result within every limit meets every gated check" {
    foreach check [kaktil::sizing::checks [sizing_result]] {
        lassign $check name value limit ok
        if {![string match "*not gated*" $limit]} {
            expect {$ok} "$name = $value ($limit) not met"
        }
    }
}

# just past and just inside each limit
foreach {prefix key inside outside} {
    "slow corner code" slow_g 110 111
    "fold source room at the top" top_room 0.0 -0.001
    "supply current" supply 400e-6 401e-6
    "cutoff shift of one M1" fault_shift -0.12 -0.119
} {
    check "sizing checks: $prefix just inside and just past its limit" {
        expect {[verdict [sizing_result $key $inside] $prefix]} "$key = $inside failed"
        expect {![verdict [sizing_result $key $outside] $prefix]} "$key = $outside passed"
    }
}
check "sizing checks: area just inside and just past its limit" {
    expect {[verdict [sizing_result area {total 54000}] "floorplan"]} "54000 failed"
    expect {![verdict [sizing_result area {total 54001}] "floorplan"]} "54001 passed"
}
# the C code whose shift is largest in size decides, in both orders and signs
check "sizing checks: extraction shift, worst C code in both orders and signs" {
    set prefix "cutoff shift that the extraction allowance leaves"
    foreach {inside outside} {0.025 0.0251 -0.025 -0.0251} {
        set fine [list 0 1 1 0 0 0.001]
        expect {[verdict [sizing_result shifts [dict create rows [list $fine [list 3 1 1 0 0 $inside]]]] $prefix]} "$inside last failed"
        expect {![verdict [sizing_result shifts [dict create rows [list $fine [list 3 1 1 0 0 $outside]]]] $prefix]} "$outside last passed"
        expect {![verdict [sizing_result shifts [dict create rows [list [list 3 1 1 0 0 $outside] $fine]]] $prefix]} "$outside first passed"
    }
}
check "sizing checks: driver product just inside and just past its limit" {
    expect {[verdict [sizing_result least_g 49e-6] "least g"]} "49 failed"
    expect {![verdict [sizing_result least_g 48.9e-6] "least g"]} "48.9 passed"
}
check "sizing checks: g Ron just inside and just past its limit" {
    expect {[verdict [sizing_result products {{product_a 0.05 product_b 0.01}}] "largest g Ron"]} "0.05 failed"
    expect {![verdict [sizing_result products {{product_a 0.01 product_b 0.0501}}] "largest g Ron"]} "0.0501 passed"
}

# the worst row decides, whichever order the rows come in; the window's
# low edge may reach VOCM (0.27 V) less the worst offset (-6.21 mV) and the
# 30 mV margin, 0.23379 V
foreach {prefix key inside outside} {
    "largest code step" step 0.05 0.0501
    "fold source room at the selected" fold_room 0.0 -0.001
    "I0 room" sink_room 0.0 -0.001
    "VOCM margin" window_low 0.2337 0.2338
    "least M2 gate" vg2 0.15 0.149
    "attenuation at three times" att_low 17.3 17.29
    "attenuation at three times" att_high 20.2 20.21
} {
    check "sizing checks: $prefix, worst row in both orders" {
        set good [with_row $key $inside]
        set bad [with_row $key $outside]
        set plain [with_row step 0.03]
        expect {[verdict [sizing_result rows [list $plain $good]] $prefix]} "$key = $inside failed"
        expect {![verdict [sizing_result rows [list $plain $bad]] $prefix]} "$key = $outside passed, bad row last"
        expect {![verdict [sizing_result rows [list $bad $plain]] $prefix]} "$key = $outside passed, bad row first"
    }
}

# the worst corner decides, in both orders
check "sizing checks: dynamic range, worst corner in both orders" {
    set low [with_corner closed_dr 54.9]
    set fine [with_corner closed_dr 55.0]
    set good [with_corner closed_dr 57.0]
    expect {[verdict [sizing_result second [dict create tt $good slow $fine fast $good]] "least dynamic range over the corners, closed"]} "55.0 failed"
    expect {![verdict [sizing_result second [dict create tt $good slow $good fast $low]] "least dynamic range over the corners, closed"]} "54.9 last passed"
    expect {![verdict [sizing_result second [dict create tt $low slow $good fast $good]] "least dynamic range over the corners, closed"]} "54.9 first passed"
}
check "sizing checks: bench dynamic range just past 57 dB, worst corner in both orders" {
    set low [with_corner bench_dr 56.99]
    set fine [with_corner bench_dr 57.0]
    set good [with_corner bench_dr 59.0]
    set prefix "least dynamic range over the corners, bench"
    expect {[verdict [sizing_result second [dict create tt $good slow $fine fast $good]] $prefix]} "57.0 failed"
    expect {![verdict [sizing_result second [dict create tt $good slow $good fast $low]] $prefix]} "56.99 last passed"
    expect {![verdict [sizing_result second [dict create tt $low slow $good fast $good]] $prefix]} "56.99 first passed"
}
check "sizing checks: the bench dynamic range names its worst corner, in both orders" {
    set prefix "least dynamic range over the corners, bench"
    foreach order {{tt fs_cold} {fs_cold tt}} {
        set second [dict create]
        foreach corner $order {
            dict set second $corner [with_corner bench_dr [expr {$corner eq "fs_cold" ? 57.5 : 58.5}]]
        }
        set found [lsearch -inline -index 0 [kaktil::sizing::checks [sizing_result second $second]] "$prefix*"]
        expect {[lindex $found 1] eq "57.5 dB at fs_cold"} "worst corner reported as '[lindex $found 1]'"
    }
}
check "sizing checks: a result without corners fails" {
    expect {[catch {kaktil::sizing::checks [sizing_result second {}]}]} "no corners passed"
}
check "sizing checks: bench noise just past 1.4 at one corner, in both orders" {
    set high [with_corner bench_noise 1.41e-16]
    set low [with_corner bench_noise [expr {1e-16 / 1.41}]]
    set good [with_corner bench_noise 1.39e-16]
    expect {[verdict [sizing_result second [dict create tt $good slow $good fast $good]] "bench noise"]} "1.39 failed"
    expect {![verdict [sizing_result second [dict create tt $good slow $good fast $high]] "bench noise"]} "1.41 passed"
    expect {![verdict [sizing_result second [dict create tt $low slow $good fast $good]] "bench noise"]} "1/1.41 passed"
}
check "sizing checks: bench cutoff just past 1.4 at one corner" {
    set high [with_corner {bench f3db} 14.1e6]
    set good [with_corner {bench f3db} 13.9e6]
    expect {[verdict [sizing_result second [dict create tt $good slow $good fast $good]] "bench cutoff"]} "1.39 failed"
    expect {![verdict [sizing_result second [dict create tt $good slow $high fast $good]] "bench cutoff"]} "1.41 passed"
}

# a result with a figure missing or garbled stops
check "sizing checks: a row without its node figures fails" {
    expect {[catch {kaktil::sizing::checks [sizing_result rows [list {step 0.03}]]}]} "a short row was accepted"
}
check "sizing checks: a garbled figure fails" {
    expect {[catch {kaktil::sizing::checks [sizing_result rows [list [with_row step 0.03x]]]}]} "a garbled step was accepted"
}

# the bound of a sigma from n samples by the Wilson-Hilferty form of the
# chi-square quantile: 1.232 for 40 samples, 1.0725 for 300
check "sizing: the 95% upper bound of the offset's sigma against the chi-square quantile" {
    set z -1.6448536
    set k 299.0
    set quantile [expr {$k * pow(1 - 2 / (9 * $k) + $z * sqrt(2 / (9 * $k)), 3)}]
    near [kaktil::sizing::param offset_sigma_bound] [expr {sqrt($k / $quantile)}] 0.001 "offset_sigma_bound"
}

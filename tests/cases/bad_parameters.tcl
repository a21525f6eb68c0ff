# leaf cell calls that must stop, with the words that the message must hold
set bad_parameters {
    {{mos_finger sg13_lv_nmos 0.145 0.13} {W = 0.145 um is below its minimum of 0.15 um}}
    {{mos_finger sg13_lv_pmos 10.005 0.13} {W = 10.005 um is above its maximum of 10 um}}
    {{mos_finger sg13_lv_nmos 1 0.125} {L = 0.125 um is below its minimum of 0.13 um}}
    {{mos_finger sg13_lv_pmos 1 10.005} {L = 10.005 um is above its maximum of 10 um}}
    {{mos_finger sg13_lv_nmos 1 0.132} {L = 0.132 um is off the 0.005 um grid}}
    {{mos_finger nokit_nmos 1 1} {type = 'nokit_nmos' is not one of sg13_lv_nmos, sg13_lv_pmos}}
    {{mos_finger sg13_lv_nmos 1.2x 1} {W = '1.2x' is not a number}}
    {{mos_finger sg13_lv_nmos 1 {}} {L = '' is not a number}}
    {{mos_finger sg13_lv_pmos 1 1 2} {tap = '2' must be 0 or 1}}
    {{mos_finger sg13_lv_nmos 1 1 0 2 1} {left = '2' must be 0 or 1}}
    {{mos_finger sg13_lv_nmos 1 1 0 1 x} {right = 'x' must be 0 or 1}}
    {{row sg13_lv_nmos 1 1 0} {count = 0 is below its minimum of 1}}
    {{row sg13_lv_nmos 1 1 17} {count = 17 is above its maximum of 16}}
    {{row sg13_lv_pmos 1 1 2.5} {count = '2.5' is not a whole number}}
    {{row nokit_nmos 1 1 2} {type = 'nokit_nmos' is not one of sg13_lv_nmos, sg13_lv_pmos}}
    {{row sg13_lv_nmos 0.145 1 2} {W = 0.145 um is below its minimum of 0.15 um}}
    {{row sg13_lv_pmos 1 10.005 2} {L = 10.005 um is above its maximum of 10 um}}
    {{pair sg13_lv_nmos 1 1 0 1 cc none} {fingers = 0 is below its minimum of 1}}
    {{pair sg13_lv_nmos 1 1 17 1 cc none} {fingers = 17 is above its maximum of 16}}
    {{pair sg13_lv_nmos 1 1 2 0 cc none} {multiplier = 0 is below its minimum of 1}}
    {{pair sg13_lv_nmos 1 1 2 3 cc none} {multiplier = 3 is above its maximum of 2}}
    {{pair sg13_lv_nmos 1 1 2 1 ab none} {arrangement = 'ab' is not one of id, cc}}
    {{pair sg13_lv_nmos 1 1 2 1 cc drain} {share = 'drain' is not one of none, source, gate}}
    {{pair nokit_pmos 1 1 2 1 cc none} {type = 'nokit_pmos' is not one of sg13_lv_nmos, sg13_lv_pmos}}
    {{pair sg13_lv_pmos 1 0.125 2 1 cc none} {L = 0.125 um is below its minimum of 0.13 um}}
    {{pair sg13_lv_pmos 1.0001 1 2 1 cc none} {W = 1.0001 um is off the 0.005 um grid}}
    {{mirror sg13_lv_nmos 1 1 1 0.5 2 1 8} {bits = 8 is above its maximum of 7}}
    {{mirror sg13_lv_nmos 1 1 1 0.5 2 1 0} {bits = 0 is below its minimum of 1}}
    {{mirror sg13_lv_nmos 1 1 1 0.5 2 17 1} {multiplier = 17 is above its maximum of 16}}
    {{mirror sg13_lv_nmos 1 1 1 0.5 5 1 1} {fingers = 5 is above its maximum of 4}}
    {{mirror sg13_lv_nmos 1 1 1 0.5 1 1 3} {the count of fingers must be even}}
    {{mirror sg13_lv_pmos 1 1 0.145 0.5 2 1 1} {CW = 0.145 um is below its minimum of 0.15 um}}
    {{mirror sg13_lv_pmos 1 1 1 10.005 2 1 1} {CL = 10.005 um is above its maximum of 10 um}}
    {{mirror nokit_nmos 1 1 1 0.5 2 1 1} {type = 'nokit_nmos' is not one of sg13_lv_nmos, sg13_lv_pmos}}
    {{mim_unit 1.135 10} {W = 1.135 um is below its minimum of 1.14 um}}
    {{mim_unit 30.005 10} {W = 30.005 um is above its maximum of 30 um}}
    {{mim_unit 10 1.135} {L = 1.135 um is below its minimum of 1.14 um}}
    {{mim_unit 10 30.005} {L = 30.005 um is above its maximum of 30 um}}
    {{mim_unit 1.14 1.14} {W x L = 1.2996 um2 is below the minimum MIM area of 1.3 um2}}
    {{mim_unit 5.0001 5} {W = 5.0001 um is off the 0.005 um grid}}
    {{mim_unit 5 abc} {L = 'abc' is not a number}}
    {{mim_unit 5 5 yes} {edge = 'yes' must be 0 or 1}}
    {{nokit_cell 1 1} {unknown leaf cell 'nokit_cell'}}
    {{ring_segment substrate straight 0.495} {length = 0.495 um is below its minimum of 0.5 um}}
    {{ring_segment nwell straight 100.005} {length = 100.005 um is above its maximum of 100 um}}
    {{ring_segment substrate straight 1.0001} {length = 1.0001 um is off the 0.005 um grid}}
    {{ring_segment nwell straight 1.2x} {length = '1.2x' is not a number}}
    {{ring_segment nokit straight 1} {kind = 'nokit' is not one of substrate, nwell}}
    {{ring_segment substrate bent 1} {shape = 'bent' is not one of straight, corner}}
    {{via metal1 nokit_metal 1 1} {to = 'nokit_metal' is not one of metal1, metal2, metal3, metal4, metal5, topmetal1}}
    {{via nokit_metal metal2 1 1} {from = 'nokit_metal' is not one of metal1, metal2, metal3, metal4, metal5, topmetal1}}
    {{via metal2 metal1 1 1} {to = 'metal1' must lie above from = 'metal2'}}
    {{via metal3 metal3 1 1} {to = 'metal3' must lie above from = 'metal3'}}
    {{via metal1 metal2 0 1} {rows = 0 is below its minimum of 1}}
    {{via metal4 metal5 1 17} {cols = 17 is above its maximum of 16}}
    {{via metal1 topmetal1 1.5 1} {rows = '1.5' is not a whole number}}
    {{strap metal1 metal3 10 1} {from = 'metal1' and to = 'metal3' must be adjacent metals}}
    {{strap metal1 metal2 1.995 1} {length = 1.995 um is below its minimum of 2 um}}
    {{strap metal5 topmetal1 100.005 1} {length = 100.005 um is above its maximum of 100 um}}
    {{strap metal2 metal3 10 0} {rows = 0 is below its minimum of 1}}
    {{strap metal2 metal3 10 5} {rows = 5 is above its maximum of 4}}
    {{strap nokit_metal metal2 10 1} {from = 'nokit_metal' is not one of metal1, metal2, metal3, metal4, metal5, topmetal1}}
    {{cap_array 1.135 1.145 1 1 0 1} {W = 1.135 um is below its minimum of 1.14 um}}
    {{cap_array 1.14 10.005 1 1 0 1} {L = 10.005 um is above its maximum of 10 um}}
    {{cap_array 1.14 1.14 1 1 0 1} {is below the minimum MIM area of 1.3 um2}}
    {{cap_array 2 2 0 1 0 1} {bits = 0 is below its minimum of 1}}
    {{cap_array 2 2 6 1 0 1} {bits = 6 is above its maximum of 5}}
    {{cap_array 2 2 1 0 0 1} {multiplier = 0 is below its minimum of 1}}
    {{cap_array 2 2 1 17 0 1} {multiplier = 17 is above its maximum of 16}}
    {{cap_array 2 2 1 1 -1 1} {base = -1 is below its minimum of 0}}
    {{cap_array 2 2 1 1 33 1} {base = 33 is above its maximum of 32}}
    {{cap_array 2 2 1 1 0 3} {halves = '3' is not one of 1, 2}}
    {{cap_array 2 2 5 8 9 1} {257 units are above the most of 256}}
    {{cap_array 2 2 1 1 1 1} {sections 0 and F have odd unit counts}}
    {{cap_bank 1.135 1.145 {{1 1 0} {1 1 0}} 2} {W = 1.135 um is below its minimum of 1.14 um}}
    {{cap_bank 2 2 {} 2} {capacitors = 0 is below its minimum of 1}}
    {{cap_bank 2 2 {{1 1 0} {6 1 0}} 2} {C2 bits = 6 is above its maximum of 5}}
    {{cap_bank 2 2 {{1 1 0} {1 1 0}} 3} {halves = '3' is not one of 1, 2}}
    {{cap_bank 2 2 {{5 8 0} {1 1 8}} 1} {257 units are above the most of 256}}
    {{cap_bank 2 2 {{1 1 0} {1 1 0}} 1} {sections C1_0 and C2_0 have odd unit counts}}
}

# calls just inside every limit, which must build
set good_parameters {
    {mos_finger sg13_lv_nmos 0.15 0.13}
    {mos_finger sg13_lv_nmos 10 10}
    {mos_finger sg13_lv_pmos 0.15 10}
    {mos_finger sg13_lv_pmos 10 0.13}
    {mos_finger sg13_lv_nmos 0.15 0.13 0}
    {mos_finger sg13_lv_nmos 1 1 0 0 0}
    {mos_finger sg13_lv_pmos 1 1 0 1 0}
    {mim_unit 1.14 1.145}
    {mim_unit 1.145 1.14 0}
    {mim_unit 30 30}
    {ring_segment substrate straight 0.5}
    {ring_segment nwell straight 100}
    {ring_segment substrate corner}
    {via metal1 metal2 1 1}
    {via metal4 metal5 16 16}
    {via metal1 topmetal1 1 16}
    {strap metal1 metal2 2 1}
    {strap metal5 topmetal1 100 4}
}

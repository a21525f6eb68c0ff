# the ends of every parameter range, signed off in CI
set variants(ci) {
    {mos_finger sg13_lv_nmos 0.15 0.13}
    {mos_finger sg13_lv_nmos 0.15 10}
    {mos_finger sg13_lv_nmos 10 0.13}
    {mos_finger sg13_lv_nmos 10 10}
    {mos_finger sg13_lv_pmos 0.15 0.13}
    {mos_finger sg13_lv_pmos 0.15 10}
    {mos_finger sg13_lv_pmos 10 0.13}
    {mos_finger sg13_lv_pmos 10 10}
    {mim_unit 1.14 1.145}
    {mim_unit 30 30}
    {ring_segment substrate straight 0.5}
    {ring_segment substrate straight 100}
    {ring_segment substrate corner}
    {ring_segment nwell straight 0.5}
    {ring_segment nwell straight 100}
    {ring_segment nwell corner}
    {via metal1 metal2 1 1}
    {via metal1 metal2 1 16}
    {via metal1 metal2 16 1}
    {via metal1 metal2 16 16}
    {via metal2 metal3 1 1}
    {via metal2 metal3 1 16}
    {via metal2 metal3 16 1}
    {via metal2 metal3 16 16}
    {via metal3 metal4 1 1}
    {via metal3 metal4 1 16}
    {via metal3 metal4 16 1}
    {via metal3 metal4 16 16}
    {via metal4 metal5 1 1}
    {via metal4 metal5 1 16}
    {via metal4 metal5 16 1}
    {via metal4 metal5 16 16}
    {via metal5 topmetal1 1 1}
    {via metal5 topmetal1 1 16}
    {via metal5 topmetal1 16 1}
    {via metal5 topmetal1 16 16}
    {via metal1 topmetal1 1 1}
    {via metal1 topmetal1 1 16}
    {via metal1 topmetal1 16 1}
    {via metal1 topmetal1 16 16}
    {strap metal1 metal2 2 1}
    {strap metal1 metal2 2 4}
    {strap metal1 metal2 100 1}
    {strap metal1 metal2 100 4}
    {strap metal2 metal3 2 1}
    {strap metal2 metal3 2 4}
    {strap metal2 metal3 100 1}
    {strap metal2 metal3 100 4}
    {strap metal3 metal4 2 1}
    {strap metal3 metal4 2 4}
    {strap metal3 metal4 100 1}
    {strap metal3 metal4 100 4}
    {strap metal4 metal5 2 1}
    {strap metal4 metal5 2 4}
    {strap metal4 metal5 100 1}
    {strap metal4 metal5 100 4}
    {strap metal5 topmetal1 2 1}
    {strap metal5 topmetal1 2 4}
    {strap metal5 topmetal1 100 1}
    {strap metal5 topmetal1 100 4}
    {mos_finger sg13_lv_nmos 1 1 0}
    {mos_finger sg13_lv_pmos 1 1 0}
    {guard_ring substrate kaktil_nmos_w1_l1_notap 0.24 1}
    {guard_ring nwell kaktil_pmos_w1_l1_notap 0.22 1}
    {row sg13_lv_nmos 0.55 4 1}
    {row sg13_lv_nmos 0.55 4 16}
    {row sg13_lv_pmos 5.45 2 1}
    {row sg13_lv_pmos 5.45 2 16}
    {guard_ring substrate kaktil_row_nmos_w0p55_l4_n1 0.24 1}
    {guard_ring substrate kaktil_row_nmos_w0p55_l4_n1 0.24 2}
    {guard_ring substrate kaktil_row_nmos_w0p55_l4_n16 0.24 1}
    {guard_ring substrate kaktil_row_nmos_w0p55_l4_n16 0.24 2}
    {guard_ring nwell kaktil_row_pmos_w5p45_l2_n1 0.22 1}
    {guard_ring nwell kaktil_row_pmos_w5p45_l2_n1 0.22 2}
    {guard_ring nwell kaktil_row_pmos_w5p45_l2_n16 0.22 1}
    {guard_ring nwell kaktil_row_pmos_w5p45_l2_n16 0.22 2}
    {pair sg13_lv_nmos 6.65 0.5 1 1 id none {current kaktil.m1_branch}}
    {pair sg13_lv_pmos 9.75 0.5 10 1 cc none}
    {pair sg13_lv_nmos 1 0.13 2 1 cc source}
    {pair sg13_lv_pmos 2 0.5 3 1 cc gate}
    {pair sg13_lv_nmos 1 1 4 2 id gate}
    {pair sg13_lv_pmos 9.8 0.13 16 2 cc none}
    {pair sg13_lv_nmos 0.15 0.13 1 2 id source}
    {guard_ring substrate kaktil_pair_nmos_w6p65_l0p5_f1_m1_id_sn 0.24 1}
    {guard_ring nwell kaktil_pair_pmos_w9p75_l0p5_f10_m1_cc_sn 0.22 1}
    {guard_ring substrate kaktil_pair_nmos_w1_l0p13_f2_m1_cc_ss 0.24 1}
    {guard_ring nwell kaktil_pair_pmos_w2_l0p5_f3_m1_cc_sg 0.22 1}
    {guard_ring substrate kaktil_pair_nmos_w1_l1_f4_m2_id_sg 0.24 1}
    {guard_ring nwell kaktil_pair_pmos_w9p8_l0p13_f16_m2_cc_sn 0.22 1}
    {guard_ring substrate kaktil_pair_nmos_w0p15_l0p13_f1_m2_id_ss 0.24 1}
    {mirror sg13_lv_nmos 0.55 4 0.55 0.5 1 16 7}
    {mirror sg13_lv_pmos 5.45 2 5.45 0.5 1 16 7}
    {mirror sg13_lv_nmos 0.3 2 0.3 0.5 1 16 1}
    {mirror sg13_lv_nmos 0.3 2 0.3 0.5 1 16 7}
    {mirror sg13_lv_pmos 1 1 1 0.5 2 1 1}
    {mirror sg13_lv_nmos 1 1 1 0.5 2 1 7}
    {guard_ring substrate kaktil_mirror_nmos_w0p55_l4_cw0p55_cl0p5_f1_m16_b7 0.24 1}
    {guard_ring nwell kaktil_mirror_pmos_w5p45_l2_cw5p45_cl0p5_f1_m16_b7 0.22 1}
    {guard_ring substrate kaktil_mirror_nmos_w0p3_l2_cw0p3_cl0p5_f1_m16_b1 0.24 1}
    {guard_ring substrate kaktil_mirror_nmos_w0p3_l2_cw0p3_cl0p5_f1_m16_b7 0.24 1}
    {guard_ring nwell kaktil_mirror_pmos_w1_l1_cw1_cl0p5_f2_m1_b1 0.22 1}
    {guard_ring substrate kaktil_mirror_nmos_w1_l1_cw1_cl0p5_f2_m1_b7 0.24 1}
    {mim_unit 1.14 1.145 0}
    {cap_array 1.14 1.145 1 1 0 1}
    {cap_array 1.14 1.145 5 2 0 2}
    {cap_array 1.14 1.145 1 16 32 1}
    {cap_array 1.14 1.145 4 16 16 1}
    {cap_array 10 10 1 1 2 1}
    {cap_array 9.085 9.085 5 1 0 2}
    {cap_array 9.085 9.085 2 7 14 2}
    {slice_array sg13_lv_nmos 0.55 4 7 16}
    {slice_array sg13_lv_pmos 5.45 2 7 16}
    {slice_array sg13_lv_nmos 0.3 2 7 0}
    {slice_array sg13_lv_nmos 1 1 1 0}
    {slice_array sg13_lv_pmos 1 1 2 2}
    {guard_ring substrate kaktil_slices_nmos_w0p55_l4_b7_r16 0.24 1}
    {guard_ring nwell kaktil_slices_pmos_w5p45_l2_b7_r16 0.22 1}
    {guard_ring substrate kaktil_slices_nmos_w0p3_l2_b7_r0 0.24 1}
    {guard_ring substrate kaktil_slices_nmos_w1_l1_b1_r0 0.24 1}
    {guard_ring nwell kaktil_slices_pmos_w1_l1_b2_r2 0.22 1}
    {cap_bank 1.14 1.145 {{1 1 2} {2 1 2}} 2}
    {cap_bank 9.085 9.085 {{2 7 14} {2 11 22}} 2}
    {cap_array 9.085 9.085 1 1 0 1}
    {stack kaktil_caparray_w9p085_l9p085_b1_m1_f0_h1 kaktil_slices_nmos_w1_l1_b1_r0_subring1}
    {side code_nmos}
    {side code_pmos}
    {side bias_nmos}
    {side loop_nmos}
    {side loop_pmos}
    {guard_ring substrate kaktil_side_code_nmos 0.24 1}
    {guard_ring nwell kaktil_side_code_pmos 0.22 1}
    {guard_ring substrate kaktil_side_bias_nmos 0.24 1}
    {guard_ring substrate kaktil_side_loop_nmos 0.24 1}
    {guard_ring nwell kaktil_side_loop_pmos 0.22 1}
    {row sg13_lv_pmos 9.75 0.5 10 {current kaktil.m2_branch}}
    {guard_ring nwell kaktil_row_pmos_w9p75_l0p5_n10 0.22 1}
    {row sg13_lv_pmos 9.8 0.13 16}
    {guard_ring nwell kaktil_row_pmos_w9p8_l0p13_n16 0.22 1}
    {row sg13_lv_pmos 9.65 0.13 11}
    {guard_ring nwell kaktil_row_pmos_w9p65_l0p13_n11 0.22 1}
    {pair sg13_lv_nmos 9.4 0.13 12 1 cc none}
    {guard_ring substrate kaktil_pair_nmos_w9p4_l0p13_f12_m1_cc_sn 0.24 1}
    {pair sg13_lv_nmos 9.25 0.13 4 1 cc none}
    {guard_ring substrate kaktil_pair_nmos_w9p25_l0p13_f4_m1_cc_sn 0.24 1}
    {busrow kaktil_pair_nmos_w6p65_l0p5_f1_m1_id_sn_subring1 kaktil_row_pmos_w9p75_l0p5_n10_nwring1 kaktil_pair_nmos_w9p4_l0p13_f12_m1_cc_sn_subring1 kaktil_pair_nmos_w9p25_l0p13_f4_m1_cc_sn_subring1 kaktil_row_pmos_w9p8_l0p13_n16_nwring1 kaktil_row_pmos_w9p65_l0p13_n11_nwring1}
}

# middle values of the grid, signed off by make sweep
set variants(sweep) {
    {mos_finger sg13_lv_nmos 0.15 1}
    {mos_finger sg13_lv_nmos 1 0.13}
    {mos_finger sg13_lv_nmos 1 1}
    {mos_finger sg13_lv_nmos 1 10}
    {mos_finger sg13_lv_nmos 10 1}
    {mos_finger sg13_lv_pmos 0.15 1}
    {mos_finger sg13_lv_pmos 1 0.13}
    {mos_finger sg13_lv_pmos 1 1}
    {mos_finger sg13_lv_pmos 1 10}
    {mos_finger sg13_lv_pmos 10 1}
    {mim_unit 15 15}
    {mim_unit 15 15 0}
    {mim_unit 30 30 0}
    {ring_segment substrate straight 10}
    {ring_segment nwell straight 10}
    {via metal1 metal2 4 4}
    {via metal2 metal3 4 4}
    {via metal3 metal4 4 4}
    {via metal4 metal5 4 4}
    {via metal5 topmetal1 4 4}
    {via metal1 topmetal1 4 4}
    {strap metal1 metal2 10 2}
    {strap metal2 metal3 10 2}
    {strap metal3 metal4 10 2}
    {strap metal4 metal5 10 2}
    {strap metal5 topmetal1 10 2}
    {row sg13_lv_nmos 0.55 4 4}
    {row sg13_lv_pmos 5.45 2 4}
    {guard_ring substrate kaktil_row_nmos_w0p55_l4_n4 0.24 1}
    {guard_ring nwell kaktil_row_pmos_w5p45_l2_n4 0.22 1}
    {pair sg13_lv_nmos 1 0.5 4 1 cc none}
    {pair sg13_lv_pmos 1 0.5 8 1 id source}
    {guard_ring substrate kaktil_pair_nmos_w1_l0p5_f4_m1_cc_sn 0.24 1}
    {guard_ring nwell kaktil_pair_pmos_w1_l0p5_f8_m1_id_ss 0.22 1}
    {mirror sg13_lv_nmos 0.3 2 0.3 0.5 1 4 4}
    {guard_ring substrate kaktil_mirror_nmos_w0p3_l2_cw0p3_cl0p5_f1_m4_b4 0.24 1}
    {cap_array 9.085 9.085 2 11 22 2}
    {cap_array 5 5 3 4 8 2}
    {cap_array 3 3 2 1 0 1}
    {pair sg13_lv_nmos 9.4 0.13 12 1 cc gate}
    {guard_ring substrate kaktil_pair_nmos_w9p4_l0p13_f12_m1_cc_sg 0.24 1}
    {pair sg13_lv_nmos 9.25 0.13 4 1 cc gate}
    {guard_ring substrate kaktil_pair_nmos_w9p25_l0p13_f4_m1_cc_sg 0.24 1}
    {mim_unit 26 26}
    {mim_unit 25.81 25.81}
}

* kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2 of ideal capacitors, 120 fF a unit: C1 1P at -0.7 % and C2 1P at +0.65 %
* FP and FN of each at half the opposite deviation keep each fitted unit at 120 fF
.subckt kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2 C1_T0P C1_B0P C1_T0N C1_B0N C1_T1P C1_B1P C1_T1N C1_B1N C1_TFP C1_BFP C1_TFN C1_BFN C2_T0P C2_B0P C2_T0N C2_B0N C2_T1P C2_B1P C2_T1N C2_B1N C2_TFP C2_BFP C2_TFN C2_BFN SH
CC1_0P C1_T0P C1_B0P 8.4e-13
CC1_0N C1_T0N C1_B0N 8.4e-13
CC1_1P C1_T1P C1_B1P 1.66824e-12
CC1_1N C1_T1N C1_B1N 1.68e-12
CC1_FP C1_TFP C1_BFP 1.68588e-12
CC1_FN C1_TFN C1_BFN 1.68588e-12
CC2_0P C2_T0P C2_B0P 1.32e-12
CC2_0N C2_T0N C2_B0N 1.32e-12
CC2_1P C2_T1P C2_B1P 2.65716e-12
CC2_1N C2_T1N C2_B1N 2.64e-12
CC2_FP C2_TFP C2_BFP 2.63142e-12
CC2_FN C2_TFN C2_BFN 2.63142e-12
CC1_T0PSH C1_T0P SH 7e-14
CC1_B0PSH C1_B0P SH 1.4e-13
CC1_T0NSH C1_T0N SH 7e-14
CC1_B0NSH C1_B0N SH 1.4e-13
CC1_T1PSH C1_T1P SH 1.4e-13
CC1_B1PSH C1_B1P SH 2.8e-13
CC1_T1NSH C1_T1N SH 1.4e-13
CC1_B1NSH C1_B1N SH 2.8e-13
CC1_TFPSH C1_TFP SH 1.4e-13
CC1_BFPSH C1_BFP SH 2.8e-13
CC1_TFNSH C1_TFN SH 1.4e-13
CC1_BFNSH C1_BFN SH 2.8e-13
CC2_T0PSH C2_T0P SH 1.1e-13
CC2_B0PSH C2_B0P SH 2.2e-13
CC2_T0NSH C2_T0N SH 1.1e-13
CC2_B0NSH C2_B0N SH 2.2e-13
CC2_T1PSH C2_T1P SH 2.2e-13
CC2_B1PSH C2_B1P SH 4.4e-13
CC2_T1NSH C2_T1N SH 2.2e-13
CC2_B1NSH C2_B1N SH 4.4e-13
CC2_TFPSH C2_TFP SH 2.2e-13
CC2_BFPSH C2_BFP SH 4.4e-13
CC2_TFNSH C2_TFN SH 2.2e-13
CC2_BFNSH C2_BFN SH 4.4e-13
CC1_TFPC2_B0N C1_TFP C2_B0N 4e-15
.ends

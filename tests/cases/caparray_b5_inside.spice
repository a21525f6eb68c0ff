* kaktil_caparray_w9p085_l9p085_b5_m1_f0_h2 of ideal capacitors, 130 fF a unit: 0N at +0.49 %
* 4P and 4N at -0.0153125 % keep the fitted unit at 130 fF
.subckt kaktil_caparray_w9p085_l9p085_b5_m1_f0_h2 T0P B0P T0N B0N T1P B1P T1N B1N T2P B2P T2N B2N T3P B3P T3N B3N T4P B4P T4N B4N SH
C0P T0P B0P 1.3e-13
C0N T0N B0N 1.30637e-13
C1P T1P B1P 2.6e-13
C1N T1N B1N 2.6e-13
C2P T2P B2P 5.2e-13
C2N T2N B2N 5.2e-13
C3P T3P B3P 1.04e-12
C3N T3N B3N 1.04e-12
C4P T4P B4P 2.0796815e-12
C4N T4N B4N 2.0796815e-12
CT0P T0P SH 1e-14
CB0P B0P SH 2e-14
CT0N T0N SH 1e-14
CB0N B0N SH 2e-14
CT1P T1P SH 2e-14
CB1P B1P SH 4e-14
CT1N T1N SH 2e-14
CB1N B1N SH 4e-14
CT2P T2P SH 4e-14
CB2P B2P SH 8e-14
CT2N T2N SH 4e-14
CB2N B2N SH 8e-14
CT3P T3P SH 8e-14
CB3P B3P SH 1.6e-13
CT3N T3N SH 8e-14
CB3N B3N SH 1.6e-13
CT4P T4P SH 1.6e-13
CB4P B4P SH 3.2e-13
CT4N T4N SH 1.6e-13
CB4N B4N SH 3.2e-13
CT0PB1P T0P B1P 5e-15
CT1NB0N T1N B0N 3e-15
.ends

* kaktil_caparray_w9p085_l9p085_b2_m7_f14_h2 of ideal capacitors, 120 fF a unit: every half at its weight
.subckt kaktil_caparray_w9p085_l9p085_b2_m7_f14_h2 T0P B0P T0N B0N T1P B1P T1N B1N TFP BFP TFN BFN SH
C0P T0P B0P 8.4e-13
C0N T0N B0N 8.4e-13
C1P T1P B1P 1.68e-12
C1N T1N B1N 1.68e-12
CFP TFP BFP 1.68e-12
CFN TFN BFN 1.68e-12
CT0P T0P SH 7e-14
CB0P B0P SH 1.4e-13
CT0N T0N SH 7e-14
CB0N B0N SH 1.4e-13
CT1P T1P SH 1.4e-13
CB1P B1P SH 2.8e-13
CT1N T1N SH 1.4e-13
CB1N B1N SH 2.8e-13
CTFP TFP SH 1.4e-13
CBFP BFP SH 2.8e-13
CTFN TFN SH 1.4e-13
CBFN BFN SH 2.8e-13
CT0PBFP T0P BFP 5e-15
CT1NB0N T1N B0N 3e-15
.ends

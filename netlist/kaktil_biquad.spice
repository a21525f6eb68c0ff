* KAKTIL biquad: fully differential current-mode Gm-C low-pass for 1.2 V
* (doc/biquad.rst). Node A is INP and INN, node B is BP and BN, and the
* outputs are the drains of the folded cascodes M2.

* CMOS logic for the code inputs
.subckt kaktil_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt kaktil_nand2 A B Y VDD VSS
XMN1 Y A X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 X B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt kaktil_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 X A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP2 Y B X VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.subckt kaktil_biquad INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS

* core: M1 with its gate on node B of the other half; M2 in an n-well of
* its own on node B
XM1P BP BN INP VSS sg13_lv_nmos w=6.65u l=0.5u ng=1
XM1N BN BP INN VSS sg13_lv_nmos w=6.65u l=0.5u ng=1
XM2P OUTP VG2 BP BP sg13_lv_pmos w=97.5u l=0.5u ng=10
XM2N OUTN VG2 BN BN sg13_lv_pmos w=97.5u l=0.5u ng=10

* slices: bit k of each source is 2^k units on the bit's own gate line
XI0P0 INP LI00 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=1
XI0N0 INN LI00 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=1
XIFP0 BP LIF0 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=1
XIFN0 BN LIF0 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=1
XISP0 OUTP LIS0 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XISN0 OUTN LIS0 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XI0P1 INP LI01 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=2
XI0N1 INN LI01 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=2
XIFP1 BP LIF1 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=2
XIFN1 BN LIF1 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=2
XISP1 OUTP LIS1 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=2
XISN1 OUTN LIS1 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=2
XI0P2 INP LI02 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=4
XI0N2 INN LI02 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=4
XIFP2 BP LIF2 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=4
XIFN2 BN LIF2 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=4
XISP2 OUTP LIS2 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=4
XISN2 OUTN LIS2 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=4
XI0P3 INP LI03 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=8
XI0N3 INN LI03 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=8
XIFP3 BP LIF3 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=8
XIFN3 BN LIF3 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=8
XISP3 OUTP LIS3 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=8
XISN3 OUTN LIS3 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=8
XI0P4 INP LI04 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=16
XI0N4 INN LI04 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=16
XIFP4 BP LIF4 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=16
XIFN4 BN LIF4 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=16
XISP4 OUTP LIS4 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=16
XISN4 OUTN LIS4 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=16
XI0P5 INP LI05 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=32
XI0N5 INN LI05 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=32
XIFP5 BP LIF5 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=32
XIFN5 BN LIF5 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=32
XISP5 OUTP LIS5 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=32
XISN5 OUTN LIS5 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=32
XI0P6 INP LI06 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=64
XI0N6 INN LI06 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1 m=64
XIFP6 BP LIF6 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=64
XIFN6 BN LIF6 VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1 m=64
XISP6 OUTP LIS6 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=64
XISN6 OUTN LIS6 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=64

* bit lines: with G[k] at 1 each joins its source's gate line, with G[k]
* at 0 it sits at the rail that turns its slices off
XGI0 G0 GB0 VDD VSS kaktil_inv
XSI00 VB0 G0 LI00 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI00 LI00 GB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN0 VBF G0 LIF0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP0 VBF GB0 LIF0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF0 LIF0 G0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS0 VCM G0 LIS0 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS0 LIS0 GB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGI1 G1 GB1 VDD VSS kaktil_inv
XSI01 VB0 G1 LI01 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI01 LI01 GB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN1 VBF G1 LIF1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP1 VBF GB1 LIF1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF1 LIF1 G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS1 VCM G1 LIS1 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS1 LIS1 GB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGI2 G2 GB2 VDD VSS kaktil_inv
XSI02 VB0 G2 LI02 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI02 LI02 GB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN2 VBF G2 LIF2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP2 VBF GB2 LIF2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF2 LIF2 G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS2 VCM G2 LIS2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS2 LIS2 GB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGI3 G3 GB3 VDD VSS kaktil_inv
XSI03 VB0 G3 LI03 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI03 LI03 GB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN3 VBF G3 LIF3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP3 VBF GB3 LIF3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF3 LIF3 G3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS3 VCM G3 LIS3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS3 LIS3 GB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGI4 G4 GB4 VDD VSS kaktil_inv
XSI04 VB0 G4 LI04 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI04 LI04 GB4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN4 VBF G4 LIF4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP4 VBF GB4 LIF4 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF4 LIF4 G4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS4 VCM G4 LIS4 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS4 LIS4 GB4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGI5 G5 GB5 VDD VSS kaktil_inv
XSI05 VB0 G5 LI05 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI05 LI05 GB5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN5 VBF G5 LIF5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP5 VBF GB5 LIF5 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF5 LIF5 G5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS5 VCM G5 LIS5 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS5 LIS5 GB5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGI6 G6 GB6 VDD VSS kaktil_inv
XSI06 VB0 G6 LI06 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOI06 LI06 GB6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFN6 VBF G6 LIF6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSIFP6 VBF GB6 LIF6 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIF6 LIF6 G6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSIS6 VCM G6 LIS6 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XOIS6 LIS6 GB6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* C1 between A+ and A-, C2 between B+ and B-, in one capacitor array with
* one ring of dummy units: the P half of each section
* runs from the positive node to a switch onto the negative node, the N
* half the other way; the base F has no switch. The C2 switches have
* their n-wells on their node-B terminals.
XCAP INP C1S0P INN C1S0N INP C1S1P INN C1S1N INP INN INN INP BP C2S0P BN C2S0N BP C2S1P BN C2S1N BP BN BN BP VSS kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2
XW10P C1S0P C0 INN VSS sg13_lv_nmos w=112.8u l=0.13u ng=12
XW10N C1S0N C0 INP VSS sg13_lv_nmos w=112.8u l=0.13u ng=12
XW11P C1S1P C1 INN VSS sg13_lv_nmos w=37u l=0.13u ng=4
XW11N C1S1N C1 INP VSS sg13_lv_nmos w=37u l=0.13u ng=4
XCI0 C0 CB0 VDD VSS kaktil_inv
XCI1 C1 CB1 VDD VSS kaktil_inv
XW20P C2S0P CB0 BN BN sg13_lv_pmos w=156.8u l=0.13u ng=16
XW20N C2S0N CB0 BP BP sg13_lv_pmos w=156.8u l=0.13u ng=16
XW21P C2S1P CB1 BN BN sg13_lv_pmos w=106.15u l=0.13u ng=11
XW21N C2S1N CB1 BP BP sg13_lv_pmos w=106.15u l=0.13u ng=11

* bias: IREF into 10 bias units (0.6 um by 10 um, in moderate inversion so
* that their drain voltage moves the copies little); 24 bias units on that
* gate draw the IF
* reference, in groups of 3, 3, 6 and 12 whose gates R switches
XMB0 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB1 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB2 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB3 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB4 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB5 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB6 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB7 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB8 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMB9 IREF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRA0 VBF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRA1 VBF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRA2 VBF IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRB0 VBF RGB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRB1 VBF RGB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRB2 VBF RGB VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRC0 VBF RGC VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRC1 VBF RGC VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRC2 VBF RGC VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRC3 VBF RGC VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRC4 VBF RGC VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRC5 VBF RGC VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD0 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD1 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD2 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD3 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD4 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD5 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD6 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD7 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD8 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD9 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD10 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XMRD11 VBF RGD VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XRNAND R1 R0 SRB VDD VSS kaktil_nand2
XRINV R1 SRC VDD VSS kaktil_inv
XRNOR R1 R0 SRD VDD VSS kaktil_nor2
XRIB SRB SRBB VDD VSS kaktil_inv
XRSB IREF SRB RGB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XROB RGB SRBB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRIC SRC SRBC VDD VSS kaktil_inv
XRSC IREF SRC RGC VSS sg13_lv_nmos w=1u l=0.13u ng=1
XROC RGC SRBC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRID SRD SRBD VDD VSS kaktil_inv
XRSD IREF SRD RGD VSS sg13_lv_nmos w=1u l=0.13u ng=1
XROD RGD SRBD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* IF reference: 16 IF units, diode-connected
XRF0 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF1 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF2 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF3 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF4 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF5 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF6 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF7 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF8 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF9 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF10 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF11 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF12 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF13 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF14 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XRF15 VBF VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
* I0 reference: 16 I0 units fed by 8 IF units on the IF line
XFI0 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI1 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI2 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI3 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI4 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI5 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI6 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XFI7 VB0 VBF VDD VDD sg13_lv_pmos w=5.45u l=2u ng=1
XR00 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR01 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR02 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR03 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR04 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR05 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR06 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR07 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR08 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR09 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR010 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR011 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR012 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR013 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR014 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XR015 VB0 VB0 VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
* PMOS bias line VBP for the sources that R does not scale: one bias unit
* into one PMOS bias unit
XMP0 VBP IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1
XPB0 VBP VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=1
* VA (and VOCM): an I0 unit fed 1 uA less a wide source follower at 1 uA
XPVA VX VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XVX VX VX VSS VSS sg13_lv_nmos w=0.55u l=4u ng=1
XVY VDD VX VA VSS sg13_lv_nmos w=80u l=1u ng=8
XVS VA IREF VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1

* loop of node A: the common mode of A+ and A- against VA on four PMOS
* devices on one tail; AX is the output, the gate line of M2
XAT AT VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XAA VG2 INP AT VDD sg13_lv_pmos w=2u l=1u ng=1
XAC VG2 INN AT VDD sg13_lv_pmos w=2u l=1u ng=1
XAB AY VA AT VDD sg13_lv_pmos w=2u l=1u ng=1
XAD AY VA AT VDD sg13_lv_pmos w=2u l=1u ng=1
XAL AY AY VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XAO VG2 AY VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* the gate-line capacitor as two squares, as the MIM row holds it
XCG2A VG2 VSS cap_cmim w=25.81u l=25.81u
XCG2B VG2 VSS cap_cmim w=25.81u l=25.81u

* common-mode feedback: OUTP and OUTN against VOCM (VA) on four PMOS
* devices on one tail of one bias unit, driving the IS gate line VCM;
* XCCP and XCCN couple the outputs onto VCM, which makes the output node
* the loop's pole above the amplifier's zero
XCT0 CT VBP VDD VDD sg13_lv_pmos w=8u l=4u ng=1
XCA CX OUTP CT VDD sg13_lv_pmos w=4u l=1u ng=1
XCC CX OUTN CT VDD sg13_lv_pmos w=4u l=1u ng=1
XCB VCM VA CT VDD sg13_lv_pmos w=4u l=1u ng=1
XCD VCM VA CT VDD sg13_lv_pmos w=4u l=1u ng=1
XCL CX CX VSS VSS sg13_lv_nmos w=2u l=6u ng=1
XCO VCM CX VSS VSS sg13_lv_nmos w=2u l=6u ng=1
XCCP OUTP VCM cap_cmim w=26u l=26u
XCCN OUTN VCM cap_cmim w=26u l=26u
.ends

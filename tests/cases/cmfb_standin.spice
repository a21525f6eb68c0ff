* kaktil_biquad of ideal elements for the cmfb bench: a second-order low-pass of the differential current, f0 = gunit x G x 2^-R / (2 pi cint s<C>), and a common-mode loop of two poles whose sink scales with G x 2^-R
.param cmfb_gunit=1.2566u cmfb_cint=1p
.param cmfb_s0=1 cmfb_s1=1.5 cmfb_s2=2 cmfb_s3=2.5
.param cmfb_rout=100k cmfb_cout=0.5p cmfb_rgate=1meg cmfb_cgate=2p
.param cmfb_gsense=10u cmfb_gsink=2u cmfb_asym=0 cmfb_vsat=1e6

* per output rout to 0.27 V and cout; the sense drives the gate line
* (rgate, cgate), and the gate line sinks gsink x G x 2^-R from each
* output, (1 + asym) as much above its rest as below it. vsat softens the
* sink, so that the overshoot depends on the step.
.param cmfb_up={1 + cmfb_asym} cmfb_down={1 - cmfb_asym}
.param cmfb_gsink_us={1e6 * cmfb_gsink} cmfb_gunit_us={1e6 * cmfb_gunit}
.param cmfb_gint={sqrt(2)}

.subckt kaktil_biquad INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS

* codes, a pin above VDD/2 is 1
Bhalf half VSS V = V(VDD,VSS) / 2
Bcode_g code_g VSS V = u(V(G0,half)) + 2 * u(V(G1,half)) + 4 * u(V(G2,half)) + 8 * u(V(G3,half))
+ + 16 * u(V(G4,half)) + 32 * u(V(G5,half)) + 64 * u(V(G6,half))
Bcode_r code_r VSS V = u(V(R0,half)) + 2 * u(V(R1,half))
Bcode_c code_c VSS V = u(V(C0,half)) + 2 * u(V(C1,half))
Bscale scale VSS V = V(code_c,VSS) < 0.5 ? {cmfb_s0} : V(code_c,VSS) < 1.5 ? {cmfb_s1}
+ : V(code_c,VSS) < 2.5 ? {cmfb_s2} : {cmfb_s3}
Bcurrent current VSS V = V(code_g,VSS) * pow(2, -V(code_r,VSS))

* differential path: the inputs sit at 0.3 V, and their current drives two
* integrators of gm = gunit x G x 2^-R / s<C> in uS
Vlevel level VSS 0.3
Vsensep INP level 0
Vsensen INN level 0
Bdrive drive VSS V = 1e6 * (i(Vsensep) - i(Vsensen)) / 2
Bgm gm VSS V = {cmfb_gunit_us} * V(current,VSS) / V(scale,VSS)
Bfirst VSS first I = 1e-6 * V(gm,VSS) * (V(drive,VSS) - V(second,VSS) - {cmfb_gint} * V(first,VSS))
Cfirst first VSS {cmfb_cint}
Rfirst first VSS 1e15
Bsecond VSS second I = 1e-6 * V(gm,VSS) * V(first,VSS)
Csecond second VSS {cmfb_cint}
Rsecond second VSS 1e15
Bout OUTN OUTP I = 1e-6 * V(second,VSS)

* common-mode loop
Vocm ocm VSS 0.27
Routp OUTP ocm {cmfb_rout}
Routn OUTN ocm {cmfb_rout}
Coutp OUTP VSS {cmfb_cout}
Coutn OUTN VSS {cmfb_cout}
Bsense VSS gate I = {cmfb_gsense} * ((V(OUTP,VSS) + V(OUTN,VSS)) / 2 - V(ocm,VSS))
Rgate gate VSS {cmfb_rgate}
Cgate gate VSS {cmfb_cgate}
Bslope slope VSS V = 1e-6 * {cmfb_gsink_us} * V(current,VSS) * (V(gate,VSS) > 0 ? {cmfb_up} : {cmfb_down})
Bsinkp OUTP VSS I = V(slope,VSS) * V(gate,VSS) / (1 + abs(V(gate,VSS)) / {cmfb_vsat})
Bsinkn OUTN VSS I = V(slope,VSS) * V(gate,VSS) / (1 + abs(V(gate,VSS)) / {cmfb_vsat})

* reference and supply
Rref IREF VSS 10k
Rsupply VDD VSS 10k

.ends

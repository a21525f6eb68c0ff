* kaktil_biquad of ideal elements: per half two integrators in a loop, node A (the input pin) and node B, g = gunit x G x 2^-R
.param standin_k=206e3 standin_q=0.68 standin_damp=0 standin_gunit=7.5u
.param standin_s0=1 standin_s1=1.5 standin_s2=2 standin_s3=2.5
.param standin_qstep0=1 standin_qstep1=1 standin_qstep2=1 standin_qstep3=1
.param standin_idd=50u standin_iunit=4u standin_offset=0

* f0 = k x (G + offset) x 2^-R / s<C> and Q = standin_q with the inputs
* open. With damp 0 node A carries the conductance g and the driver shunt
* lowers Q; with damp 1 node A carries -0.8 g and node B carries g, and the
* shunt raises Q. qstep<C> moves Q at that C code (damp 0) and leaves f0.
.param standin_damp_a={standin_damp ? -0.8 : 1} standin_damp_b={standin_damp ? 1 : 0}
.param standin_loop={1 + standin_damp_a * standin_damp_b} standin_root={sqrt(standin_loop)}
.param standin_tilt={standin_damp ? (sqrt(0.2 + 3.2 * standin_q * standin_q) - sqrt(0.2)) / (1.6 * standin_q) : 1 / standin_q}
.param standin_cmean={standin_gunit * standin_root / (6.283185307179586 * standin_k)}
.param standin_ca={standin_cmean / standin_tilt} standin_cb={standin_cmean * standin_tilt}
.param standin_gunit_us={1e6 * standin_gunit}

.subckt kaktil_biquad INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS

* a B line takes each parameter alone in braces, because ngspice 45
* misreads an expression such as {a - b} there

* codes, a pin above VDD/2 is 1
Bhalf half VSS V = V(VDD,VSS) / 2
Bcode_g code_g VSS V = u(V(G0,half)) + 2 * u(V(G1,half)) + 4 * u(V(G2,half)) + 8 * u(V(G3,half))
+ + 16 * u(V(G4,half)) + 32 * u(V(G5,half)) + 64 * u(V(G6,half))
Bcode_r code_r VSS V = u(V(R0,half)) + 2 * u(V(R1,half))
Bcode_c code_c VSS V = u(V(C0,half)) + 2 * u(V(C1,half))

* g in uS, offset by standin_offset codes, and the C scale and Q step of
* the C code
Bgm gm VSS V = {standin_gunit_us} * (V(code_g,VSS) + {standin_offset}) * pow(2, -V(code_r,VSS))
Bscale scale VSS V = V(code_c,VSS) < 0.5 ? {standin_s0} : V(code_c,VSS) < 1.5 ? {standin_s1}
+ : V(code_c,VSS) < 2.5 ? {standin_s2} : {standin_s3}
Bqstep qstep VSS V = V(code_c,VSS) < 0.5 ? {standin_qstep0} : V(code_c,VSS) < 1.5 ? {standin_qstep1}
+ : V(code_c,VSS) < 2.5 ? {standin_qstep2} : {standin_qstep3}

* node A sits at 0.3 V; its capacitor hangs on a copy of the node, and
* the current is scaled by the C code
Vlevel level VSS 0.3
Rleakp INP level 1e12
Rleakn INN level 1e12
Ecopyp copyp VSS INP level 1
Vsensep copyp capp 0
Cap capp VSS {standin_ca}
Bcap INP level I = V(scale,VSS) * V(qstep,VSS) * i(Vsensep)
Bdampap INP level I = {standin_damp_a} * 1e-6 * V(gm,VSS) * V(INP,level)
Bloopap INP level I = 1e-6 * V(gm,VSS) * V(bp,VSS)
Ecopyn copyn VSS INN level 1
Vsensen copyn capn 0
Can capn VSS {standin_ca}
Bcan INN level I = V(scale,VSS) * V(qstep,VSS) * i(Vsensen)
Bdampan INN level I = {standin_damp_a} * 1e-6 * V(gm,VSS) * V(INN,level)
Bloopan INN level I = 1e-6 * V(gm,VSS) * V(bn,VSS)

* node B is inside the cell, so its currents are scaled instead
Cbp bp VSS {standin_cb}
Rbp bp VSS 1e15
Bloopbp VSS bp I = 1e-6 * V(gm,VSS) * (V(INP,level) - {standin_damp_b} * V(bp,VSS)) * V(qstep,VSS) / V(scale,VSS)
Cbn bn VSS {standin_cb}
Rbn bn VSS 1e15
Bloopbn VSS bn I = 1e-6 * V(gm,VSS) * (V(INN,level) - {standin_damp_b} * V(bn,VSS)) * V(qstep,VSS) / V(scale,VSS)

* differential output current, out of OUTP and into OUTN, one at DC
Bout OUTN OUTP I = {standin_loop} * 1e-6 * V(gm,VSS) * (V(bp,VSS) - V(bn,VSS)) / 2
Routp OUTP VSS 1e9
Routn OUTN VSS 1e9

* reference and supply
Rref IREF VSS 10k
Bsupply VDD VSS I = {standin_idd} + {standin_iunit} * V(code_g,VSS) * pow(2, -V(code_r,VSS))

.ends

* kaktil_biquad of ideal elements for the cm_loop bench: the filter and output nodes of cmfb_standin.spice as the subcircuit cm_loop_core, with its own loop off (cmfb_gsense 0), and a common-mode loop through two IS slices a side
.param cm_gsense=10u cm_rline=1meg cm_gsink=50u cm_level=0.27
.param cm_cline=0 cm_line0=1 cm_line1=1 cm_line2=1 cm_line3=1

* the sense drives the line (rline, and cline x line<C> at the C code) from
* the output common mode, and each slice sinks gsink x V(line). With rout
* 100 kOhm and cout 0.5 pF of cmfb_standin.spice on each output and cload
* added, the return ratio at the IS drains is
*   T(s) = 2 gsink gsense rline rout / ((1 + s rline cline line<C>) (1 + s rout (cout + cload)))
*   T0 = 2 x 50 uS x 10 uS x 1 MOhm x 100 kOhm = 100 (40 dB)
* One pole (cline 0): the output pole 1 / (2 pi rout cout) is 3.1831 MHz
* without load and 1.0610 MHz with 1 pF, so fu = pole x sqrt(T0^2 - 1) is
* 318.29 MHz and 106.10 MHz, and PM = 180 - atan(sqrt(T0^2 - 1)) is 90.573
* degrees at both.
* Two poles (cline 0.738445 fF): the line pole 1 / (2 pi rline cline) is
* 215.53 MHz. Without load, |T| = 1 at 221.80 MHz, where the two poles lag
* 89.18 and 45.82 degrees: PM 45.00 degrees. With 1 pF, |T| = 1 at 96.786
* MHz, where they lag 89.37 and 24.18 degrees: PM 66.44 degrees.

.subckt cm_loop_sink D G S gm=1u
Gsink D S G S {gm}
.ends

.subckt kaktil_biquad INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS
Xcore INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS cm_loop_core

* the C code, a pin above VDD/2 is 1, and its line step
Bhalf half VSS V = V(VDD,VSS) / 2
Bcode_c code_c VSS V = u(V(C0,half)) + 2 * u(V(C1,half))
Bstep step VSS V = V(code_c,VSS) < 0.5 ? {cm_line0} : V(code_c,VSS) < 1.5 ? {cm_line1}
+ : V(code_c,VSS) < 2.5 ? {cm_line2} : {cm_line3}

* sense and line; the line capacitor hangs on a copy of the line, and its
* current is scaled by the step
Vlevel level VSS {cm_level}
Bsense VSS line I = {cm_gsense} * ((V(OUTP,VSS) + V(OUTN,VSS)) / 2 - V(level,VSS))
Rline line VSS {cm_rline}
Ecopy copy VSS line VSS 1
Vcopy copy capline 0
Cline capline VSS {cm_cline}
Bline line VSS I = V(step,VSS) * i(Vcopy)

* IS slices
XISP0 OUTP line VSS cm_loop_sink gm={cm_gsink}
XISP1 OUTP line VSS cm_loop_sink gm={cm_gsink}
XISN0 OUTN line VSS cm_loop_sink gm={cm_gsink}
XISN1 OUTN line VSS cm_loop_sink gm={cm_gsink}
.ends

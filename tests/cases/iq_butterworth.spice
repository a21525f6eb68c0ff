* kaktil_biquad of ideal elements: a second-order low-pass from the input
* voltage to the output current, with a DC gain of one when the 2 MOhm
* driver shunt carries the whole input current, times trim. Its natural
* frequency is butterworth_f0 times ratio_ten at C 0 and times ratio_low at
* C 3, so no code other than C moves it, and its Q is 1 / damping, a
* Butterworth response (Q 0.7071) unless damping is given.
.param butterworth_f0=3e6 butterworth_shunt=2e6 butterworth_c=1e-9

.subckt kaktil_biquad INP INN OUTP OUTN IREF G0 G1 G2 G3 G4 G5 G6 R0 R1 C0 C1 VDD VSS params: ratio_ten=1 ratio_low=1 trim=1 damping=1.4142135623730951

* a B line takes each parameter alone in braces, because ngspice 45
* misreads an expression such as {a - b} there

* the inputs draw no current; INN holds the common mode
Rleak INN VSS 1e12

* the integrator conductance g = 2 pi f0 C in S, with the ratio of the C code
Bratio ratio VSS V = V(C0,VSS) > V(VDD,VSS) / 2 ? {ratio_low} : {ratio_ten}
Bgm gm VSS V = {butterworth_f0} * 6.283185307179586 * {butterworth_c} * V(ratio,VSS)

* two integrators in a loop with 1 / Q on the first
Cfirst first VSS {butterworth_c}
Rfirst first VSS 1e15
Bfirst VSS first I = V(gm,VSS) * (V(INP,INN) - V(second,VSS) - {damping} * V(first,VSS))
Csecond second VSS {butterworth_c}
Rsecond second VSS 1e15
Bsecond VSS second I = V(gm,VSS) * V(first,VSS)

* differential output current, out of OUTP and into OUTN
Bout OUTN OUTP I = {trim} * V(second,VSS) / {butterworth_shunt}
Routp OUTP VSS 1e9
Routn OUTN VSS 1e9

Rref IREF VSS 10k

.ends

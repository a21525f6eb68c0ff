biquad supply: the VDD current, reference included, at the code that reaches 10 MHz at this corner
Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad
Vdd vdd 0 {vdd}
* the 10 uA reference from VDD, the differential input current across the
* 2 MOhm driver shunt, and a 0 V load between the outputs
Iref vdd iref 10u
Iin inn inp dc 0 ac 1
Rs inp inn 2e6
Vout outp outn 0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
Vr0 r0 0 0
Vr1 r1 0 0
Vc0 c0 0 0
Vc1 c1 0 0
.csparam vdd={vdd}

.control
set num_threads=1
setplot const
* the search for 10 MHz of tune.sp, from the code of sizing/code_table.csv
let tgt = 10e6
let code_c = 0
let code_r = 0
let code_g = 50
.include biquad_search.inc
* the search ends on the last code that it measured, so the code that it
* found is set again before the operating point
.include biquad_ac.inc
op
let idd_ua = -1e6 * i(vdd)
echo "code_10 = $&const.code_c $&const.code_r $&const.code_g"
echo "idd_ua = $&idd_ua"
.endc
.end

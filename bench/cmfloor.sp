biquad cmfloor: at this corner and the R code code_r, the overshoot of the output common mode after a common-mode current step at the least G that the common-mode loop holds and at the G below it, with no load and with 1 pF from each output to VSS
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
* the common-mode step into each output: vstep at its dc value 1 gives the
* operating point with the step applied, and its edge gives the transient;
* the gain of gstepp and gstepn is the step in A
Vstep ctl 0 dc 0 pulse(0 1 10n 1n 1n 1 1)
Gstepp 0 outp ctl 0 1e-6
Gstepn 0 outn ctl 0 1e-6
Cloadp outp 0 1p
Cloadn outn 0 1p
.csparam vdd={vdd}
.csparam code_r={code_r}

.control
set num_threads=1
setplot const
.include cm_floor.inc
if (code_r < 0) or (code_r > 3) or (code_r ne floor(code_r))
  echo "error: cmfloor: code_r = $&code_r is not an R code of 0 to 3"
  quit 1
end
compose cmfb_caps values 0 1e-12
let cmfb_half = 0

* the floor code, at the C code of the table for this R
let code_c = floor_c[code_r]
let code_g = floor_g[code_r]
.include biquad_ac.inc
* 10% of the nominal IS current, G x 0.75 uA x 2^-R / 10 per output
let step_a = code_g * 0.75e-6 * 2 ^ (-code_r) / 10
echo "code_floor = $&code_c $&code_r $&code_g"
echo "g_floor = $&code_g"
set name = floor
.include cmfb_code.inc
echo "overshoot_floor_pct = $&code_worst"

* the code below the floor; a floor of G = 1 has none, and the deck then
* prints no figure for it
setplot const
if floor_g[code_r] > 1
  let code_g = floor_g[code_r] - 1
  .include biquad_ac.inc
  let step_a = code_g * 0.75e-6 * 2 ^ (-code_r) / 10
  echo "code_below = $&code_c $&code_r $&code_g"
  echo "g_below = $&code_g"
  set name = below
  .include cmfb_code.inc
  echo "overshoot_below_pct = $&code_worst"
end
.endc
.end

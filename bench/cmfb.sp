biquad cmfb: at this corner, the overshoot of the output common mode after a common-mode current step at each code that tune selects, with no load and with 1 pF from each output to VSS, and the offset of the output common mode from VOCM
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

.control
set num_threads=1
setplot const
* the search of tune.sp from the codes of sizing/code_table.csv
compose targets values 0.7e6 1.5e6 2.5e6 5e6 10e6
compose table_c values 3 2 2 0 0
compose table_r values 3 3 2 2 0
compose table_g values 38 74 72 75 50
let n = 0
let worst = -1
let worst_noload = -1
let worst_load = -1
let shift_most = 0
let offset_most = 0
compose cmfb_caps values 0 1e-12
foreach name 0p7 1p5 2p5 5 10
  setplot const
  let tgt = targets[n]
  let code_c = table_c[n]
  let code_r = table_r[n]
  let code_g = table_g[n]
  * the search runs at the default tolerances of tune.sp, so that both
  * select the same code
  option reltol=1e-3 trtol=7
  .include biquad_search.inc
  * the search ends on the last code that it measured, so the code that it
  * found is set again
  .include biquad_ac.inc
  * 10% of the nominal IS current, G x 0.75 uA x 2^-R / 10 per output
  let step_a = code_g * 0.75e-6 * 2 ^ (-code_r) / 10
  let step_ua = 1e6 * step_a
  echo "code_$name = $&code_c $&code_r $&code_g"
  echo "step_ua_$name = $&step_ua"
  * the half step runs at the 10 MHz code (the last) alone, to show that
  * halving the step leaves the figure in place
  setplot const
  let cmfb_half = n eq 4
  .include cmfb_code.inc
  * the output common mode against VOCM without the step, at the tolerances
  * of the transients
  alter vstep dc = 0
  op
  let offset_here = 1000 * ((v(outp) + v(outn)) / 2 - v(xdut.va))
  set op_plot = $curplot
  setplot const
  let offset_mv = {$op_plot}.offset_here
  destroy $op_plot
  echo "offset_mv_$name = $&offset_mv"
  if abs(offset_mv) > abs(offset_most)
    let offset_most = offset_mv
  end
  if code_worst_noload > worst_noload
    let worst_noload = code_worst_noload
  end
  if code_worst_load > worst_load
    let worst_load = code_worst_load
  end
  echo "overshoot_$name = $&code_worst"
  echo "halfstep_$name = $&code_shift"
  if code_worst > worst
    let worst = code_worst
  end
  if code_shift > shift_most
    let shift_most = code_shift
  end
  let n = n + 1
end
echo "overshoot_noload_pct = $&worst_noload"
echo "overshoot_load_pct = $&worst_load"
echo "overshoot_pct = $&worst"
echo "halfstep_pts = $&shift_most"
echo "offset_most_mv = $&offset_most"
.endc
.end

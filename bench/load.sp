biquad load: at this corner, for the 0.7 MHz and 10 MHz targets, the code that tune selects, then its cutoff and the overshoot of the output common mode with 1 kOhm between the outputs and 1 pF from each output to VSS
Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad
Vdd vdd 0 {vdd}
* the 10 uA reference from VDD, the differential input current across the
* 2 MOhm driver shunt, and the load between the outputs: vout in series
* with rload, 1 mOhm for the 0 V load of tune and 1 kOhm for the resistor,
* so that i(vout) is the current in the load either way
Iref vdd iref 10u
Iin inn inp dc 0 ac 1
Rs inp inn 2e6
Vout outp sense 0
Rload sense outn 1e-3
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
* the common-mode step of cmfb.sp into each output, and 1 pF from each
* output to VSS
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
compose targets values 0.7e6 10e6
compose table_c values 3 0
compose table_r values 3 0
compose table_g values 38 50
let n = 0
let shift_most = 0
let overshoot_most = -1
foreach name 0p7 10
  setplot const
  let tgt = targets[n]
  let code_c = table_c[n]
  let code_r = table_r[n]
  let code_g = table_g[n]

  * the search at the 0 V load and the tolerances of tune.sp, so that both
  * select the same code
  option reltol=1e-3 trtol=7
  alter vstep dc = 0
  alter cloadp = 1e-12
  alter cloadn = 1e-12
  alter rload = 1e-3
  .include biquad_search.inc
  echo "code_$name = $&code_c $&code_r $&code_g"

  * the cutoff at the 0 V load, then with the resistor
  .include biquad_ac.inc
  let cutoff_short = ac_f
  alter rload = 1e3
  .include biquad_ac.inc
  let cutoff_load = ac_f
  let shift = 100 * (cutoff_load / cutoff_short - 1)
  let cutoff_short_mhz = cutoff_short / 1e6
  let cutoff_load_mhz = cutoff_load / 1e6
  echo "cutoff_short_$name = $&cutoff_short_mhz"
  echo "cutoff_load_$name = $&cutoff_load_mhz"

  * the overshoot with the resistor in place; code_worst stays at -1 if
  * the include leaves no figure
  setplot const
  let step_a = code_g * 0.75e-6 * 2 ^ (-code_r) / 10
  compose cmfb_caps values 1e-12
  let cmfb_half = 0
  let code_worst = -1
  .include cmfb_code.inc
  setplot const
  if code_worst < 0
    echo "error: load: no overshoot at the $name code"
    quit 1
  end
  echo "shift_{$name}_pct = $&shift"
  echo "overshoot_{$name}_pct = $&code_worst"

  * the shift of largest magnitude with its sign, and the larger overshoot
  if abs(shift) > abs(shift_most)
    let shift_most = shift
  end
  if code_worst > overshoot_most
    let overshoot_most = code_worst
  end
  let n = n + 1
end
echo "load_shift_pct = $&shift_most"
echo "load_overshoot_pct = $&overshoot_most"
.endc
.end

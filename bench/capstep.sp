biquad capacitor steps: C stepped at the G and R of the 0.7 MHz table code, each cutoff against the ratio of the C scales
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
* the C scales of the codes 0 to 3 are 1, 1.5, 2 and 2.5 (doc/sizing.rst), so
* at fixed G and R the cutoff of code c over that of code 0 is 1 / scale;
* dev_pct is the signed deviation of largest magnitude of each step's
* cutoff ratio from that ideal ratio. C1 and C2 scale together, so Q and
* the attenuation at three times the cutoff stay; att_dev_db is the signed
* change of largest magnitude of that attenuation from code 0.
let tgt = 1
let code_r = 3
let code_g = 38
let code_c = 0
.include biquad_ac.inc
let f_zero = ac_f
let att_zero = ac_att
let dev = 0
let att_dev = 0
let c = 1
while c < 4
  setplot const
  let code_c = c
  .include biquad_ac.inc
  let step = 100 * (ac_f / f_zero * (1 + 0.5 * c) - 1)
  echo "step_$&c = $&step"
  if abs(step) > abs(dev)
    let dev = step
  end
  let att_step = ac_att - att_zero
  if abs(att_step) > abs(att_dev)
    let att_dev = att_step
  end
  let c = c + 1
end
echo "dev_pct = $&dev"
echo "att_dev_db = $&att_dev"
.endc
.end

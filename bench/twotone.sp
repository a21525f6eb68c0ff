biquad twotone: in-band IIP3 of tones at 4.75 and 5.25 MHz, at the code that reaches 10 MHz at this corner
Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad
Vdd vdd 0 {vdd}
* the 10 uA reference from VDD, the differential input current of both
* tones across the 2 MOhm driver shunt, and a 0 V load between the outputs
Iref vdd iref 10u
Iin inn inp dc 0 ac 1 sin(0 1u 4.75meg)
Iin2 inn inp dc 0 sin(0 1u 5.25meg)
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
* found is set again before the transients
.include biquad_ac.inc
echo "code_10 = $&const.code_c $&const.code_r $&const.code_g"

* bias current per half from the codes: G units of 0.75 uA scaled by R
let two_bias = code_g * 0.75e-6 / (2 ^ code_r)
echo "bias_a = $&two_bias"

* both tones at 0.1 and at 0.2 of the bias current per half, on a fixed
* step of 0.5 ns; the last 4 us hold whole periods of both tones and of
* the products at 4.25 and 5.75 MHz. Each run is written to the run's
* folder as twotone_K.txt for bench/twotone_post.tcl.
save i(vout)
foreach two_k 1 2
  setplot const
  let two_amp = 0.1 * $two_k * two_bias
  alter @iin[sin] = [ 0 $&two_amp 4.75e6 ]
  alter @iin2[sin] = [ 0 $&two_amp 5.25e6 ]
  echo "level_$two_k = $&two_amp"
  tran 0.5n 5u 1u 0.5n
  linearize
  let iout = i(vout)
  set two_wave = "twotone_$two_k"
  wrdata {$two_wave}.txt iout
end
.endc
.end

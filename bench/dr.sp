biquad dr: output noise from 10 kHz to 10 MHz and the output at 1% THD of a 2 MHz tone, at the code that reaches 10 MHz at this corner
Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad
Vdd vdd 0 {vdd}
* the 10 uA reference from VDD, the differential input current across the
* 2 MOhm driver shunt, and a 0 V load between the outputs
Iref vdd iref 10u
Iin inn inp dc 0 ac 1 sin(0 1u 2meg)
Rs inp inn 2e6
Vout outp outn 0
* the load current as a voltage for the noise analysis, 1 V per A
Hload nout 0 Vout 1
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
* found is set again before the analyses
.include biquad_ac.inc
echo "code_10 = $&const.code_c $&const.code_r $&const.code_g"

* bias current per half from the codes: G units of 0.75 uA scaled by R
let dr_bias = code_g * 0.75e-6 / (2 ^ code_r)
echo "bias_a = $&dr_bias"

* output noise: vout carries (i_outp - i_outn) / 2, so the rms of the
* differential output current is twice that of v(nout)
noise v(nout) iin dec 100 10k 10meg
setplot const
let dr_noise = 2 * noise2.onoise_total
echo "noise_rms = $&dr_noise"

* three tones of 2 MHz on a fixed 0.5 ns step, written to the run's folder
* for bench/dr_post.tcl, which takes every figure from its own FFT. The THD
* of fourier only sets the next amplitude: the square law from the first
* tone, then the power law through two, its exponent held from 1 to 4 so
* that a THD near the noise floor or past clipping cannot throw it far off.
save i(vout)
let dr_amp = 0.43 * dr_bias
foreach dr_k 1 2 3
  setplot const
  alter @iin[sin] = [ 0 $&dr_amp 2e6 ]
  echo "tone_$dr_k = $&dr_amp"
  tran 0.5n 5u 1u 0.5n
  linearize
  let iout = i(vout)
  set dr_wave = "dr_tone_$dr_k"
  wrdata {$dr_wave}.txt iout
  fourier 2e6 iout
  set dr_name = "thd$dr_k"
  let dr_thd = {$dr_name}1 / 100
  set dr_plot = $curplot
  setplot const
  let dr_thd$dr_k = {$dr_plot}.dr_thd
  let dr_amp$dr_k = dr_amp
  if $dr_k = 1
    let dr_amp = dr_amp1 * sqrt(0.01 / dr_thd1)
  end
  if $dr_k = 2
    let dr_slope = ln(dr_thd2 / dr_thd1) / ln(dr_amp2 / dr_amp1)
    if dr_slope < 1
      let dr_slope = 1
    end
    if dr_slope > 4
      let dr_slope = 4
    end
    let dr_amp = dr_amp2 * (0.01 / dr_thd2) ^ (1 / dr_slope)
  end
end
.endc
.end

* control lines: the code in code_g, code_r and code_c measured with the
* driver shunt (rs = 2 MOhm) and with the inputs open (rs = 1e15 Ohm),
* leaving in const the worse of the two against tgt: both_err (signed
* cutoff error in %, the larger in magnitude, with both_err1 and both_err2
* those of the shunt and the open inputs), both_peak (the larger),
* both_att_lo and both_att_hi (the lesser and the greater attenuation at
* three times the cutoff), both_q (the Q fit farther from 0.7071) and
* both_dc (the gain at 10 kHz with the shunt)
alter rs = 2e6
.include biquad_ac.inc
let both_err = 100 * (ac_f / tgt - 1)
let both_err1 = both_err
let both_peak = ac_peak
let both_att_lo = ac_att
let both_att_hi = ac_att
let both_q = ac_q
let both_dc = ac_dc
alter rs = 1e15
.include biquad_ac.inc
let both_err2 = 100 * (ac_f / tgt - 1)
if abs(both_err2) > abs(both_err)
  let both_err = both_err2
end
if ac_peak > both_peak
  let both_peak = ac_peak
end
if ac_att < both_att_lo
  let both_att_lo = ac_att
end
if ac_att > both_att_hi
  let both_att_hi = ac_att
end
if abs(ac_q - 0.7071) > abs(both_q - 0.7071)
  let both_q = ac_q
end
alter rs = 2e6

* control lines for the biquad benches: sets the code sources from code_g,
* code_r and code_c (vectors of the const plot), runs one AC sweep with the
* input driver as it stands (rs), measures it with filter_measure.inc and
* leaves f3db, peak_db, att3x_db, q_fit and the gain at the first point
* of that sweep in const as ac_f, ac_peak, ac_att, ac_q and ac_dc; the
* sweep's plot is destroyed. The deck holds
* the sources vg0 to vg6, vr0, vr1, vc0 and vc1, vin and vout, and vdd in
* const (.csparam).
setplot const
let ac_b = code_g
let ac_v0 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_b = floor(ac_b / 2)
let ac_v1 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_b = floor(ac_b / 2)
let ac_v2 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_b = floor(ac_b / 2)
let ac_v3 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_b = floor(ac_b / 2)
let ac_v4 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_b = floor(ac_b / 2)
let ac_v5 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_b = floor(ac_b / 2)
let ac_v6 = vdd * (ac_b - 2 * floor(ac_b / 2))
let ac_r0 = vdd * (code_r - 2 * floor(code_r / 2))
let ac_r1 = vdd * floor(code_r / 2)
let ac_c0 = vdd * (code_c - 2 * floor(code_c / 2))
let ac_c1 = vdd * floor(code_c / 2)
alter vg0 dc = $&ac_v0
alter vg1 dc = $&ac_v1
alter vg2 dc = $&ac_v2
alter vg3 dc = $&ac_v3
alter vg4 dc = $&ac_v4
alter vg5 dc = $&ac_v5
alter vg6 dc = $&ac_v6
alter vr0 dc = $&ac_r0
alter vr1 dc = $&ac_r1
alter vc0 dc = $&ac_c0
alter vc1 dc = $&ac_c1
ac dec 40 10k 300meg
let h = i(vout)
.include filter_measure.inc
set ac_plot = $curplot
setplot const
let ac_f = {$ac_plot}.f3db
let ac_peak = {$ac_plot}.peak_db
let ac_att = {$ac_plot}.att3x_db
let ac_q = {$ac_plot}.q_fit
let ac_dc = {$ac_plot}.filter_dc
destroy $ac_plot

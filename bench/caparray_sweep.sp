capacitor arrays of the sweep: every section half against its binary weight, wiring included
Xc2 c2_t0p c2_b0p c2_t0n c2_b0n c2_t1p c2_b1p c2_t1n c2_b1n c2_tfp c2_bfp c2_tfn c2_bfn c2_sh kaktil_caparray_w9p085_l9p085_b2_m11_f22_h2
Xb3 b3_t0p b3_b0p b3_t0n b3_b0n b3_t1p b3_b1p b3_t1n b3_b1n b3_t2p b3_b2p b3_t2n b3_b2n b3_tfp b3_bfp b3_tfn b3_bfn b3_sh kaktil_caparray_w5_l5_b3_m4_f8_h2
Xb2 b2_t0 b2_b0 b2_t1 b2_b1 b2_sh kaktil_caparray_w3_l3_b2_m1_f0_h1

* every port at ac ground, one top plate at a time driven through alter.
* the top plates sit at mid-supply only because signoff refuses a deck that
* leaves vdd unused; the kit's cap_cmim is linear, so no figure moves
.param vtop={vdd / 2}
Vc2_t0p c2_t0p 0 dc {vtop} ac 0
Vc2_b0p c2_b0p 0 dc 0 ac 0
Vc2_t0n c2_t0n 0 dc {vtop} ac 0
Vc2_b0n c2_b0n 0 dc 0 ac 0
Vc2_t1p c2_t1p 0 dc {vtop} ac 0
Vc2_b1p c2_b1p 0 dc 0 ac 0
Vc2_t1n c2_t1n 0 dc {vtop} ac 0
Vc2_b1n c2_b1n 0 dc 0 ac 0
Vc2_tfp c2_tfp 0 dc {vtop} ac 0
Vc2_bfp c2_bfp 0 dc 0 ac 0
Vc2_tfn c2_tfn 0 dc {vtop} ac 0
Vc2_bfn c2_bfn 0 dc 0 ac 0
Vc2_sh c2_sh 0 dc 0 ac 0
Vb3_t0p b3_t0p 0 dc {vtop} ac 0
Vb3_b0p b3_b0p 0 dc 0 ac 0
Vb3_t0n b3_t0n 0 dc {vtop} ac 0
Vb3_b0n b3_b0n 0 dc 0 ac 0
Vb3_t1p b3_t1p 0 dc {vtop} ac 0
Vb3_b1p b3_b1p 0 dc 0 ac 0
Vb3_t1n b3_t1n 0 dc {vtop} ac 0
Vb3_b1n b3_b1n 0 dc 0 ac 0
Vb3_t2p b3_t2p 0 dc {vtop} ac 0
Vb3_b2p b3_b2p 0 dc 0 ac 0
Vb3_t2n b3_t2n 0 dc {vtop} ac 0
Vb3_b2n b3_b2n 0 dc 0 ac 0
Vb3_tfp b3_tfp 0 dc {vtop} ac 0
Vb3_bfp b3_bfp 0 dc 0 ac 0
Vb3_tfn b3_tfn 0 dc {vtop} ac 0
Vb3_bfn b3_bfn 0 dc 0 ac 0
Vb3_sh b3_sh 0 dc 0 ac 0
Vb2_t0 b2_t0 0 dc {vtop} ac 0
Vb2_b0 b2_b0 0 dc 0 ac 0
Vb2_t1 b2_t1 0 dc {vtop} ac 0
Vb2_b1 b2_b1 0 dc 0 ac 0
Vb2_sh b2_sh 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6

* C2: sections 0 and 1 of 11 and 22 units a half, base F of 22
compose units_c2 values 11 11 22 22 22 22
let caps_c2 = 0 * units_c2
let k = 0
foreach half 0p 0n 1p 1n fp fn
  alter vc2_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vc2_b$half)) / omega
  * each ac run makes a new plot, so the value is copied into const
  set run = $curplot
  setplot const
  let caps_c2[k] = {$run}.cap
  let k = k + 1
  alter vc2_t$half acmag=0
end
let unit_c2 = mean(caps_c2) / mean(units_c2)
let dev_c2 = 100 * (caps_c2 / (units_c2 * unit_c2) - 1)
if vecmax(dev_c2) >= -vecmin(dev_c2)
  let err_c2 = vecmax(dev_c2)
else
  let err_c2 = vecmin(dev_c2)
end

* 3-bit array of 5 um units: sections of 4, 8 and 16 units a half, base F of 8
compose units_b3 values 4 4 8 8 16 16 8 8
let caps_b3 = 0 * units_b3
let k = 0
foreach half 0p 0n 1p 1n 2p 2n fp fn
  alter vb3_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vb3_b$half)) / omega
  * each ac run makes a new plot, so the value is copied into const
  set run = $curplot
  setplot const
  let caps_b3[k] = {$run}.cap
  let k = k + 1
  alter vb3_t$half acmag=0
end
let unit_b3 = mean(caps_b3) / mean(units_b3)
let dev_b3 = 100 * (caps_b3 / (units_b3 * unit_b3) - 1)
if vecmax(dev_b3) >= -vecmin(dev_b3)
  let err_b3 = vecmax(dev_b3)
else
  let err_b3 = vecmin(dev_b3)
end

* 2-bit array of 3 um units, halves 1: sections of 1 and 2 units
compose units_b2 values 1 2
let caps_b2 = 0 * units_b2
let k = 0
foreach half 0 1
  alter vb2_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vb2_b$half)) / omega
  * each ac run makes a new plot, so the value is copied into const
  set run = $curplot
  setplot const
  let caps_b2[k] = {$run}.cap
  let k = k + 1
  alter vb2_t$half acmag=0
end
let unit_b2 = mean(caps_b2) / mean(units_b2)
let dev_b2 = 100 * (caps_b2 / (units_b2 * unit_b2) - 1)
if vecmax(dev_b2) >= -vecmin(dev_b2)
  let err_b2 = vecmax(dev_b2)
else
  let err_b2 = vecmin(dev_b2)
end

* the deviation of largest magnitude over the arrays, with its sign
let err = err_c2
if abs(err_b3) > abs(err)
  let err = err_b3
end
if abs(err_b2) > abs(err)
  let err = err_b2
end
print dev_c2
print dev_b3
print dev_b2
echo "err_pct_c2 = $&err_c2"
echo "err_pct_b3 = $&err_b3"
echo "err_pct_b2 = $&err_b2"
echo "err_pct = $&err"
.endc
.end

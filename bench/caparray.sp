capacitor arrays: every section half against its binary weight, wiring included
Xb5 b5_t0p b5_b0p b5_t0n b5_b0n b5_t1p b5_b1p b5_t1n b5_b1n b5_t2p b5_b2p b5_t2n b5_b2n
+ b5_t3p b5_b3p b5_t3n b5_b3n b5_t4p b5_b4p b5_t4n b5_b4n b5_sh kaktil_caparray_w9p085_l9p085_b5_m1_f0_h2
Xc1 c1_t0p c1_b0p c1_t0n c1_b0n c1_t1p c1_b1p c1_t1n c1_b1n c1_tfp c1_bfp c1_tfn c1_bfn
+ c1_sh kaktil_caparray_w9p085_l9p085_b2_m7_f14_h2
Xbq bq_c1_t0p bq_c1_b0p bq_c1_t0n bq_c1_b0n bq_c1_t1p bq_c1_b1p bq_c1_t1n bq_c1_b1n
+ bq_c1_tfp bq_c1_bfp bq_c1_tfn bq_c1_bfn bq_c2_t0p bq_c2_b0p bq_c2_t0n bq_c2_b0n
+ bq_c2_t1p bq_c2_b1p bq_c2_t1n bq_c2_b1n bq_c2_tfp bq_c2_bfp bq_c2_tfn bq_c2_bfn
+ bq_sh kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2

* every port at ac ground, one top plate at a time driven through alter.
* the top plates sit at mid-supply only because signoff refuses a deck that
* leaves vdd unused; the kit's cap_cmim is linear, so no figure moves
.param vtop={vdd / 2}
Vb5_t0p b5_t0p 0 dc {vtop} ac 0
Vb5_b0p b5_b0p 0 dc 0 ac 0
Vb5_t0n b5_t0n 0 dc {vtop} ac 0
Vb5_b0n b5_b0n 0 dc 0 ac 0
Vb5_t1p b5_t1p 0 dc {vtop} ac 0
Vb5_b1p b5_b1p 0 dc 0 ac 0
Vb5_t1n b5_t1n 0 dc {vtop} ac 0
Vb5_b1n b5_b1n 0 dc 0 ac 0
Vb5_t2p b5_t2p 0 dc {vtop} ac 0
Vb5_b2p b5_b2p 0 dc 0 ac 0
Vb5_t2n b5_t2n 0 dc {vtop} ac 0
Vb5_b2n b5_b2n 0 dc 0 ac 0
Vb5_t3p b5_t3p 0 dc {vtop} ac 0
Vb5_b3p b5_b3p 0 dc 0 ac 0
Vb5_t3n b5_t3n 0 dc {vtop} ac 0
Vb5_b3n b5_b3n 0 dc 0 ac 0
Vb5_t4p b5_t4p 0 dc {vtop} ac 0
Vb5_b4p b5_b4p 0 dc 0 ac 0
Vb5_t4n b5_t4n 0 dc {vtop} ac 0
Vb5_b4n b5_b4n 0 dc 0 ac 0
Vb5_sh b5_sh 0 dc 0 ac 0
Vc1_t0p c1_t0p 0 dc {vtop} ac 0
Vc1_b0p c1_b0p 0 dc 0 ac 0
Vc1_t0n c1_t0n 0 dc {vtop} ac 0
Vc1_b0n c1_b0n 0 dc 0 ac 0
Vc1_t1p c1_t1p 0 dc {vtop} ac 0
Vc1_b1p c1_b1p 0 dc 0 ac 0
Vc1_t1n c1_t1n 0 dc {vtop} ac 0
Vc1_b1n c1_b1n 0 dc 0 ac 0
Vc1_tfp c1_tfp 0 dc {vtop} ac 0
Vc1_bfp c1_bfp 0 dc 0 ac 0
Vc1_tfn c1_tfn 0 dc {vtop} ac 0
Vc1_bfn c1_bfn 0 dc 0 ac 0
Vc1_sh c1_sh 0 dc 0 ac 0
Vbq_c1_t0p bq_c1_t0p 0 dc {vtop} ac 0
Vbq_c1_b0p bq_c1_b0p 0 dc 0 ac 0
Vbq_c1_t0n bq_c1_t0n 0 dc {vtop} ac 0
Vbq_c1_b0n bq_c1_b0n 0 dc 0 ac 0
Vbq_c1_t1p bq_c1_t1p 0 dc {vtop} ac 0
Vbq_c1_b1p bq_c1_b1p 0 dc 0 ac 0
Vbq_c1_t1n bq_c1_t1n 0 dc {vtop} ac 0
Vbq_c1_b1n bq_c1_b1n 0 dc 0 ac 0
Vbq_c1_tfp bq_c1_tfp 0 dc {vtop} ac 0
Vbq_c1_bfp bq_c1_bfp 0 dc 0 ac 0
Vbq_c1_tfn bq_c1_tfn 0 dc {vtop} ac 0
Vbq_c1_bfn bq_c1_bfn 0 dc 0 ac 0
Vbq_c2_t0p bq_c2_t0p 0 dc {vtop} ac 0
Vbq_c2_b0p bq_c2_b0p 0 dc 0 ac 0
Vbq_c2_t0n bq_c2_t0n 0 dc {vtop} ac 0
Vbq_c2_b0n bq_c2_b0n 0 dc 0 ac 0
Vbq_c2_t1p bq_c2_t1p 0 dc {vtop} ac 0
Vbq_c2_b1p bq_c2_b1p 0 dc 0 ac 0
Vbq_c2_t1n bq_c2_t1n 0 dc {vtop} ac 0
Vbq_c2_b1n bq_c2_b1n 0 dc 0 ac 0
Vbq_c2_tfp bq_c2_tfp 0 dc {vtop} ac 0
Vbq_c2_bfp bq_c2_bfp 0 dc 0 ac 0
Vbq_c2_tfn bq_c2_tfn 0 dc {vtop} ac 0
Vbq_c2_bfn bq_c2_bfn 0 dc 0 ac 0
Vbq_sh bq_sh 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2 * pi * 1e6

* 5-bit array: 2^k units a half
compose units_b5 values 1 1 2 2 4 4 8 8 16 16
let caps_b5 = 0 * units_b5
let k = 0
foreach half 0p 0n 1p 1n 2p 2n 3p 3n 4p 4n
  alter vb5_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vb5_b$half)) / omega
  * each ac run makes a new plot, so the value is copied into const
  set run = $curplot
  setplot const
  let caps_b5[k] = {$run}.cap
  let k = k + 1
  alter vb5_t$half acmag=0
end

* C1: sections 0 and 1 of 7 and 14 units a half, base F of 14
compose units_c1 values 7 7 14 14 14 14
let caps_c1 = 0 * units_c1
let k = 0
foreach half 0p 0n 1p 1n fp fn
  alter vc1_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vc1_b$half)) / omega
  set run = $curplot
  setplot const
  let caps_c1[k] = {$run}.cap
  let k = k + 1
  alter vc1_t$half acmag=0
end

* the merged array of C1 and C2, each capacitor's sections as in C1
compose units_bq_c1 values 7 7 14 14 14 14
let caps_bq_c1 = 0 * units_bq_c1
let k = 0
foreach half 0p 0n 1p 1n fp fn
  alter vbq_c1_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vbq_c1_b$half)) / omega
  set run = $curplot
  setplot const
  let caps_bq_c1[k] = {$run}.cap
  let k = k + 1
  alter vbq_c1_t$half acmag=0
end

compose units_bq_c2 values 11 11 22 22 22 22
let caps_bq_c2 = 0 * units_bq_c2
let k = 0
foreach half 0p 0n 1p 1n fp fn
  alter vbq_c2_t$half acmag=1
  ac lin 1 1e6 1e6
  let cap = imag(i(vbq_c2_b$half)) / omega
  set run = $curplot
  setplot const
  let caps_bq_c2[k] = {$run}.cap
  let k = k + 1
  alter vbq_c2_t$half acmag=0
end

* unit fitted to each array, deviation of largest magnitude with its sign
let unit_b5 = mean(caps_b5) / mean(units_b5)
let dev_b5 = 100 * (caps_b5 / (units_b5 * unit_b5) - 1)
if vecmax(dev_b5) >= -vecmin(dev_b5)
  let err_b5 = vecmax(dev_b5)
else
  let err_b5 = vecmin(dev_b5)
end
let unit_c1 = mean(caps_c1) / mean(units_c1)
let dev_c1 = 100 * (caps_c1 / (units_c1 * unit_c1) - 1)
if vecmax(dev_c1) >= -vecmin(dev_c1)
  let err_c1 = vecmax(dev_c1)
else
  let err_c1 = vecmin(dev_c1)
end
let unit_bq_c1 = mean(caps_bq_c1) / mean(units_bq_c1)
let dev_bq_c1 = 100 * (caps_bq_c1 / (units_bq_c1 * unit_bq_c1) - 1)
if vecmax(dev_bq_c1) >= -vecmin(dev_bq_c1)
  let err_bq_c1 = vecmax(dev_bq_c1)
else
  let err_bq_c1 = vecmin(dev_bq_c1)
end
let unit_bq_c2 = mean(caps_bq_c2) / mean(units_bq_c2)
let dev_bq_c2 = 100 * (caps_bq_c2 / (units_bq_c2 * unit_bq_c2) - 1)
if vecmax(dev_bq_c2) >= -vecmin(dev_bq_c2)
  let err_bq_c2 = vecmax(dev_bq_c2)
else
  let err_bq_c2 = vecmin(dev_bq_c2)
end
let err = err_b5
if abs(err_c1) > abs(err)
  let err = err_c1
end
if abs(err_bq_c1) > abs(err)
  let err = err_bq_c1
end
if abs(err_bq_c2) > abs(err)
  let err = err_bq_c2
end

let unit_ff_b5 = 1e15 * unit_b5
let unit_ff_c1 = 1e15 * unit_c1
let unit_ff_bq_c1 = 1e15 * unit_bq_c1
let unit_ff_bq_c2 = 1e15 * unit_bq_c2
let c_least_ff = 1e15 * caps_b5[0]
print dev_b5
print dev_c1
print dev_bq_c1
print dev_bq_c2
echo "unit_ff_b5 = $&unit_ff_b5"
echo "unit_ff_c1 = $&unit_ff_c1"
echo "unit_ff_bq_c1 = $&unit_ff_bq_c1"
echo "unit_ff_bq_c2 = $&unit_ff_bq_c2"
echo "c_least_ff = $&c_least_ff"
echo "err_pct_b5 = $&err_b5"
echo "err_pct_c1 = $&err_c1"
echo "err_pct_bq_c1 = $&err_bq_c1"
echo "err_pct_bq_c2 = $&err_bq_c2"
echo "err_pct = $&err"
.endc
.end

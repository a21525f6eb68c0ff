capacitor array over a slice array: what the stacking adds to the plates and to the drain tracks
* the stacked cell: a unit of 9.085 um in its ring of dummies over a
* one-bit NMOS slice array, SH joined to the slices' S
Xs s dp dn g0 b t0 b0 kaktil_stack_caparray_w9p085_l9p085_b1_m1_f0_h1_on_slices_nmos_w1_l1_b1_r0_subring1
* the same array and the same slice array alone
Xa t0a b0a sha kaktil_caparray_w9p085_l9p085_b1_m1_f0_h1
Xl sl dpl dnl g0l bl kaktil_slices_nmos_w1_l1_b1_r0_subring1

* every port at ac ground, one plate at a time driven through alter; the
* plates sit at mid-supply only because signoff refuses a deck that leaves
* vdd unused, and the kit's cap_cmim is linear
.param vtop={vdd / 2}
Vs s 0 dc 0 ac 0
Vdp dp 0 dc 0 ac 0
Vdn dn 0 dc 0 ac 0
Vg0 g0 0 dc 0 ac 0
Vb b 0 dc 0 ac 0
Vt0 t0 0 dc {vtop} ac 0
Vb0 b0 0 dc 0 ac 0
Vt0a t0a 0 dc {vtop} ac 0
Vb0a b0a 0 dc 0 ac 0
Vsha sha 0 dc 0 ac 0
Vsl sl 0 dc 0 ac 0
Vdpl dpl 0 dc 0 ac 0
Vdnl dnl 0 dc 0 ac 0
Vg0l g0l 0 dc 0 ac 0
Vbl bl 0 dc 0 ac 0

.control
let w = 2 * pi * 1e6

* the bottom plate driven: its capacitance to S and to the slices' nets
alter vb0 ac = 1
alter vb0a ac = 1
ac lin 1 1meg 1meg
let bottom_ff = 1e15 * abs(imag(i(vs))) / w
let bottom_alone_ff = 1e15 * abs(imag(i(vsha))) / w
let bottom_slices_ff = 1e15 * (abs(imag(i(vdp))) + abs(imag(i(vdn))) + abs(imag(i(vg0)))) / w
echo "bottom_ff = $&bottom_ff"
echo "bottom_alone_ff = $&bottom_alone_ff"
echo "bottom_slices_ff = $&bottom_slices_ff"
let bottom_added_ff = bottom_ff - bottom_alone_ff
echo "bottom_added_ff = $&bottom_added_ff"
alter vb0 ac = 0
alter vb0a ac = 0

* the top plate driven: its capacitance to the slices' nets
alter vt0 ac = 1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let top_slices_ff = 1e15 * (abs(imag(i(vdp))) + abs(imag(i(vdn))) + abs(imag(i(vg0)))) / w
echo "top_slices_ff = $&top_slices_ff"
let shield_ff = ac1.bottom_slices_ff + top_slices_ff
echo "shield_ff = $&shield_ff"
alter vt0 ac = 0

* a drain track driven, under the array and alone: what the plane adds
alter vdp ac = 1
alter vdpl ac = 1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let drain_ff = 1e15 * abs(imag(i(vdp))) / w
let drain_alone_ff = 1e15 * abs(imag(i(vdpl))) / w
let drain_added_ff = drain_ff - drain_alone_ff
echo "drain_ff = $&drain_ff"
echo "drain_alone_ff = $&drain_alone_ff"
echo "drain_added_ff = $&drain_added_ff"
.endc
.end

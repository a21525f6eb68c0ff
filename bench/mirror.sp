cascoded current mirror: all outputs against the drawn ratio, 10 uA in, outputs at mid-window
* reference units, the m of the cell name
.param units=16
Xdut 0 r r cas d cas d cas d cas d cas d cas d cas d cas 0 kaktil_mirror_nmos_w0p55_l4_cw0p55_cl0p5_f1_m16_b7_subring1

* wide-swing bias from one mirror finger at its unit current: VGS + Vdsat
* is 0.375 + 0.18 = 0.555 V at tt and 0.41 + 0.21 = 0.62 V at the slow
* corner; 0.6 V keeps the slow mirror in saturation and the fast reference
* cascode near it
.param vcas=0.6

* window: the foot is the inner node (vcas less the cascode's VGS of 0.355 V)
* plus the cascode's Vdsat of 0.125 V; the top leaves 0.2 V under the supply
* for a pmos source on the output
.param vgsc=0.355 vdsatc=0.125 vroom=0.2
.param vmin={vcas - vgsc + vdsatc} vmax={vdd - vroom} vmid={(vmin + vmax) / 2}
.param iref=10u ratio={127 / units}
.csparam vcas={vcas} vmin={vmin} vmax={vmax} iref={iref} ratio={ratio}

Vdd vdd 0 {vdd}
Iref vdd r {iref}
Vcas cas 0 {vcas}
Vout d 0 {vmid}

.control
set num_threads=1
op
let err_pct = 100 * (-i(vout) / (ratio * iref) - 1)
echo "vcas = $&vcas"
echo "vout_min = $&vmin"
echo "vout_max = $&vmax"
echo "vout = $&v(d)"
echo "vref = $&v(r)"
echo "err_pct = $&err_pct"
.endc
.end

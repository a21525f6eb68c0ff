biquad cm_loop: at this corner, the return ratio of the output common-mode loop broken at the IS drains, at each code that tune selects, with no load and with 1 pF from each output to VSS
Xdut inp inn outp outn iref g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 outpx outnx kaktil_biquad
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
* probes at the break: vprobe in series from each output to its IS drains,
* iprobe into each output. At 0 V and 0 A in the search the block works as
* if it were not broken.
Vprobep outp outpx dc 0 ac 0
Vproben outn outnx dc 0 ac 0
Iprobep 0 outp dc 0 ac 0
Iproben 0 outn dc 0 ac 0
Cloadp outp 0 1p
Cloadn outn 0 1p
.csparam vdd={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
* the search of tune.sp from the codes of sizing/code_table.csv
compose targets values 0.7e6 1.5e6 2.5e6 5e6 10e6
compose table_c values 3 2 2 0 0
compose table_r values 3 3 2 2 0
compose table_g values 38 74 72 75 50
let n = 0
foreach name 0p7 1p5 2p5 5 10
  setplot const
  let tgt = targets[n]
  let code_c = table_c[n]
  let code_r = table_r[n]
  let code_g = table_g[n]
  * the search runs at the default tolerances of tune.sp, so that both
  * select the same code
  option reltol=1e-3 trtol=7
  alter iin acmag = 1
  .include biquad_search.inc
  * the search ends on the last code that it measured, so the code that it
  * found is set again
  .include biquad_ac.inc
  echo "code_$name = $&code_c $&code_r $&code_g"
  option reltol=1e-5
  alter iin acmag = 0
  let load_index = 0
  foreach load noload load
    setplot const
    echo "cm_loop run: cutoff $name, {$load}"
    let load_cap = 1e-12 * load_index
    alter cloadp = $&load_cap
    alter cloadn = $&load_cap

    * voltage injection, both halves in common mode
    alter vprobep acmag = 1
    alter vproben acmag = 1
    ac dec 40 1 10g
    let loop_vf = v(outp)
    let loop_vr = v(outpx)
    set tv_plot = $curplot

    * current injection into both outputs
    alter vprobep acmag = 0
    alter vproben acmag = 0
    alter iprobep acmag = 1
    alter iproben acmag = 1
    ac dec 40 1 10g
    * T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vr / vf and Ti = ir / if,
    * multiplied out, because vf is 0 where the drains are ideal sources
    let loop_ir = i(vprobep)
    let loop_if = 1 - loop_ir
    let loop_vf = {$tv_plot}.loop_vf
    let loop_vr = {$tv_plot}.loop_vr
    let loop_t = -(loop_vr * loop_ir + loop_vf * loop_if) / (loop_vf * loop_ir - loop_vr * loop_if + 2 * loop_vf * loop_if)
    let t_re = real(loop_t)
    let t_im = imag(loop_t)
    wrdata cm_loop_{$name}_{$load}.dat t_re t_im
    set ti_plot = $curplot
    setplot const
    destroy $tv_plot
    destroy $ti_plot
    alter iprobep acmag = 0
    alter iproben acmag = 0
    let load_index = load_index + 1
  end
  let n = n + 1
end
.endc
.end

biquad code table: the committed codes of sizing/code_table.csv at tt, with the driver shunt and with the inputs open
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
* C, R and G of each cutoff, as sizing/code_table.csv holds them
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
  .include biquad_both.inc
  echo "err_$name = $&both_err"
  echo "peak_$name = $&both_peak"
  echo "att3x_lo_$name = $&both_att_lo"
  echo "att3x_hi_$name = $&both_att_hi"
  echo "q_$name = $&both_q"
  echo "gain_dc_$name = $&both_dc"
  let n = n + 1
end
.endc
.end

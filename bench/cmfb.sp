biquad cmfb: at this corner, the overshoot of the output common mode after a common-mode current step at each code that tune selects, with no load and with 1 pF from each output to VSS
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
* the common-mode step into each output: vstep at its dc value 1 gives the
* operating point with the step applied, and its edge gives the transient;
* the gain of gstepp and gstepn is the step in A
Vstep ctl 0 dc 0 pulse(0 1 10n 1n 1n 1 1)
Gstepp 0 outp ctl 0 1e-6
Gstepn 0 outn ctl 0 1e-6
Cloadp outp 0 1p
Cloadn outn 0 1p
.csparam vdd={vdd}

.control
set num_threads=1
setplot const
* the search of tune.sp from the codes of sizing/code_table.csv
compose targets values 0.7e6 1.5e6 2.5e6 5e6 10e6
compose table_c values 3 2 2 0 0
compose table_r values 3 3 2 2 0
compose table_g values 38 74 72 75 50
let n = 0
let worst = -1
let worst_noload = -1
let worst_load = -1
let shift_most = 0
let step_limit = 2000
foreach name 0p7 1p5 2p5 5 10
  setplot const
  let tgt = targets[n]
  let code_c = table_c[n]
  let code_r = table_r[n]
  let code_g = table_g[n]
  * the search runs at the default tolerances of tune.sp, so that both
  * select the same code
  option reltol=1e-3 trtol=7
  .include biquad_search.inc
  * the search ends on the last code that it measured, so the code that it
  * found is set again
  .include biquad_ac.inc
  * 10% of the nominal IS current, G x 0.75 uA x 2^-R / 10 per output
  let step_a = code_g * 0.75e-6 * 2 ^ (-code_r) / 10
  let step_ua = 1e6 * step_a
  echo "code_$name = $&code_c $&code_r $&code_g"
  echo "step_ua_$name = $&step_ua"
  * trtol 0.1 holds the figure within 0.05 points of a run in 0.1 ns steps,
  * where the default of 7 reads it 0.3 points high
  option reltol=1e-5 trtol=0.1
  let code_worst = -1
  let code_shift = 0
  let load_index = 0
  foreach load noload load
    setplot const
    let load_cap = 1e-12 * load_index
    alter cloadp = $&load_cap
    alter cloadn = $&load_cap
    let load_worst = -1
    let way_index = 0
    foreach way in out
      let part_index = 0
      foreach part full half
        * the half step runs at the 10 MHz code (the last) alone, to show
        * that halving the step leaves the figure in place
        setplot const
        let run_part = 1
        if part_index = 1
          if n < 4
            let run_part = 0
          end
        end
        if run_part = 1
          setplot const
          echo "cmfb run: cutoff $name, step {$way}, {$load}, {$part} step"
          let amount = (1 - 2 * way_index) * step_a / (1 + part_index)
          alter gstepp gain = $&amount
          alter gstepn gain = $&amount
          alter vstep dc = 1
          op
          let cm_here = (v(outp) + v(outn)) / 2
          set op_plot = $curplot
          setplot const
          let cm_dc = {$op_plot}.cm_here
          let cm_t0 = 10n
          destroy $op_plot
          alter vstep dc = 0
          * a ringing loop needs more steps than a settling one (about 480),
          * so the run ends after a count of steps
          delete all
          stop after $&step_limit
          tran 50n 20u
          delete all
          let cm_stopped = time[length(time) - 1] lt 19.999u
          let cm = (v(outp) + v(outn)) / 2
          .include cmfb_measure.inc
          set tran_plot = $curplot
          setplot const
          let figure = {$tran_plot}.cm_overshoot
          let peak_mv = 1000 * {$tran_plot}.cm_d1
          destroy $tran_plot
          if part_index = 0
            let full = figure
            echo "overshoot_{$way}_{$load}_$name = $&figure"
            echo "peak_mv_{$way}_{$load}_$name = $&peak_mv"
          else
            echo "overshoot_half_{$way}_{$load}_$name = $&figure"
            let shift = abs(figure - full)
            if shift > code_shift
              let code_shift = shift
            end
          end
        end
        let part_index = part_index + 1
      end
      if full > load_worst
        let load_worst = full
      end
      let way_index = way_index + 1
    end
    echo "overshoot_{$load}_$name = $&load_worst"
    if load_worst > code_worst
      let code_worst = load_worst
    end
    if load_index = 0
      if load_worst > worst_noload
        let worst_noload = load_worst
      end
    else
      if load_worst > worst_load
        let worst_load = load_worst
      end
    end
    let load_index = load_index + 1
  end
  echo "overshoot_$name = $&code_worst"
  echo "halfstep_$name = $&code_shift"
  if code_worst > worst
    let worst = code_worst
  end
  if code_shift > shift_most
    let shift_most = code_shift
  end
  let n = n + 1
end
echo "overshoot_noload_pct = $&worst_noload"
echo "overshoot_load_pct = $&worst_load"
echo "overshoot_pct = $&worst"
echo "halfstep_pts = $&shift_most"
.endc
.end

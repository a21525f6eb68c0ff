* control lines for the cmfb and cmfloor benches: the common-mode step
* transients at the code that biquad_ac.inc applied last. It reads in const
* step_a (the step per output, A), cmfb_caps (the load capacitance on each
* output for each run, F; a run without capacitance is named noload, the
* others load) and cmfb_half (1 to run half the step as well), and the shell
* variable name, which tags the printed figures. The deck holds cloadp and
* cloadn from the outputs to 0, the step source vstep and its gains gstepp
* and gstepn. Leaves in const code_worst (the worst overshoot over loads
* and directions, %), code_worst_noload and code_worst_load (-1 where that
* load did not run) and code_shift (the largest change of a figure at half
* the step, points).
setplot const
* a missing input leaves code_inputs at 0, because ngspice goes on past a
* bad line
let code_inputs = 0
let code_inputs = length(cmfb_caps) * (length(step_a) = 1) * (length(cmfb_half) = 1)
if code_inputs lt 1
  echo "error: cmfb_code: no cmfb_caps, step_a or cmfb_half"
  quit 1
end
if $?name eq 0
  echo "error: cmfb_code: no shell variable name"
  quit 1
end
* trtol 0.1 holds the figure within 0.05 points of a run in 0.1 ns steps,
* where the default of 7 reads it 0.3 points high
option reltol=1e-5 trtol=0.1
* a ringing loop needs more steps than a settling one (about 480), so each
* run ends after a count of steps
let code_limit = 2000
let code_worst = -1
let code_worst_noload = -1
let code_worst_load = -1
let code_shift = 0
let code_load_index = 0
while code_load_index < length(cmfb_caps)
  setplot const
  * ngspice does not index a vector of one value
  if length(cmfb_caps) = 1
    let code_cap = cmfb_caps
  else
    let code_cap = cmfb_caps[code_load_index]
  end
  set load = load
  if code_cap = 0
    set load = noload
  end
  alter cloadp = $&code_cap
  alter cloadn = $&code_cap
  let code_load_worst = -1
  let code_way_index = 0
  foreach way in out
    let code_part_index = 0
    foreach part full half
      setplot const
      let code_run_part = 1
      if code_part_index = 1
        if cmfb_half = 0
          let code_run_part = 0
        end
      end
      if code_run_part = 1
        setplot const
        echo "cmfb run: cutoff $name, step {$way}, {$load}, {$part} step"
        let code_amount = (1 - 2 * code_way_index) * step_a / (1 + code_part_index)
        alter gstepp gain = $&code_amount
        alter gstepn gain = $&code_amount
        alter vstep dc = 1
        op
        let cm_here = (v(outp) + v(outn)) / 2
        set op_plot = $curplot
        setplot const
        let cm_dc = {$op_plot}.cm_here
        let cm_t0 = 10n
        destroy $op_plot
        alter vstep dc = 0
        delete all
        stop after $&code_limit
        tran 50n 20u
        delete all
        let cm_stopped = time[length(time) - 1] lt 19.999u
        let cm = (v(outp) + v(outn)) / 2
        .include cmfb_measure.inc
        set tran_plot = $curplot
        setplot const
        let code_figure = {$tran_plot}.cm_overshoot
        let code_peak_mv = 1000 * {$tran_plot}.cm_d1
        destroy $tran_plot
        if code_part_index = 0
          let code_full = code_figure
          echo "overshoot_{$way}_{$load}_$name = $&code_figure"
          echo "peak_mv_{$way}_{$load}_$name = $&code_peak_mv"
        else
          echo "overshoot_half_{$way}_{$load}_$name = $&code_figure"
          let code_change = abs(code_figure - code_full)
          if code_change > code_shift
            let code_shift = code_change
          end
        end
      end
      let code_part_index = code_part_index + 1
    end
    if code_full > code_load_worst
      let code_load_worst = code_full
    end
    let code_way_index = code_way_index + 1
  end
  echo "overshoot_{$load}_$name = $&code_load_worst"
  if code_load_worst > code_worst
    let code_worst = code_load_worst
  end
  if code_cap = 0
    if code_load_worst > code_worst_noload
      let code_worst_noload = code_load_worst
    end
  else
    if code_load_worst > code_worst_load
      let code_worst_load = code_load_worst
    end
  end
  let code_load_index = code_load_index + 1
end
setplot const

* control lines for the cmfb bench. It reads cm (the output common mode) in
* the transient plot, and cm_dc (the DC final value with the step applied)
* and cm_t0 (the start of the step) in const, and cm_stopped (1 for a run
* that ended at its step count before its stop time), and leaves
* cm_overshoot (%), cm_d1 and cm_d2 (V) and cm_end (% of d1) in the
* transient plot. A run without a peak, a complete run whose end lies more
* than 1% of d1 from cm_dc, or a stopped run that never crossed cm_dc
* after its peak stops ngspice with an error line and exit code 1.

* a missing input leaves cmfb_n at 0, because ngspice goes on past a bad line
let cmfb_n = 0
let cmfb_n = length(cm) * (length(cm_dc) = 1) * (length(cm_t0) = 1) * (length(cm_stopped) = 1)
if cmfb_n lt 4
  echo "error: cmfb_measure: no cm, cm_dc, cm_t0 or cm_stopped, or fewer than 4 points"
  quit 1
end
let cmfb_e = cm - cm_dc
let cmfb_t = time
let cmfb_idx = vector(cmfb_n)
let cmfb_after = cmfb_t gt cm_t0
if mean(cmfb_after) * cmfb_n lt 3
  echo "error: cmfb_measure: fewer than 3 points after the step"
  quit 1
end

* range of the response after the step, and its value at the step
let cmfb_high = vecmax(cmfb_after * cmfb_e - (1 - cmfb_after) * 1e30)
let cmfb_low = vecmin(cmfb_after * cmfb_e + (1 - cmfb_after) * 1e30)
let cmfb_range = cmfb_high - cmfb_low
let cmfb_start = cmfb_e[cmfb_n - mean(cmfb_after) * cmfb_n - 1]
* a response within ten times ngspice's vntol is noise
if cmfb_range lt 1e-5
  echo "error: cmfb_measure: no response to the step"
  quit 1
end

* first peak: the first turn of the slope after the step, once the response
* has moved 1% of its range from its value at the step. The threshold skips
* a turn of numerical drift at the edge.
let cmfb_last = cmfb_n - 1
let cmfb_rise = cmfb_e[1,cmfb_last] - cmfb_e[0,cmfb_last - 1]
let cmfb_before = cmfb_rise[0,cmfb_last - 2]
let cmfb_beyond = cmfb_rise[1,cmfb_last - 1]
let cmfb_turn = ((cmfb_before gt 0) and (cmfb_beyond le 0)) or ((cmfb_before lt 0) and (cmfb_beyond ge 0))
let cmfb_inner = cmfb_idx[1,cmfb_last - 1]
let cmfb_moved = abs(cmfb_e[1,cmfb_last - 1] - cmfb_start) ge 0.01 * cmfb_range
let cmfb_pick = cmfb_turn and cmfb_moved and cmfb_after[1,cmfb_last - 1]
let cmfb_k = vecmin(cmfb_pick * cmfb_inner + (1 - cmfb_pick) * 1e30)
if cmfb_k gt cmfb_n
  echo "error: cmfb_measure: no peak after the step"
  quit 1
end
let cmfb_side = 2 * (cmfb_e[cmfb_k] ge 0) - 1

* d2: the farthest point past the final value on the other side after the peak
let cmfb_later = cmfb_idx gt cmfb_k
let cmfb_past = cmfb_later * (-cmfb_side * cmfb_e) - (1 - cmfb_later) * 1e30
let cmfb_far = vecmax(cmfb_past)
let cmfb_j = vecmin((cmfb_past eq cmfb_far) * cmfb_idx + (cmfb_past ne cmfb_far) * 1e30)

* each extreme from the parabola through its sample and the two beside it
let cmfb_found = vector(2)
let cmfb_found[0] = cmfb_side * cmfb_e[cmfb_k]
let cmfb_found[1] = cmfb_far
let cmfb_at = vector(2)
let cmfb_at[0] = cmfb_k
let cmfb_at[1] = cmfb_j
let cmfb_which = 0
while cmfb_which lt 2
  let cmfb_i = cmfb_at[cmfb_which]
  if (cmfb_i gt 0) and (cmfb_i lt cmfb_last) and (cmfb_found[cmfb_which] gt 0)
    let cmfb_ta = cmfb_t[cmfb_i - 1]
    let cmfb_tb = cmfb_t[cmfb_i]
    let cmfb_tc = cmfb_t[cmfb_i + 1]
    let cmfb_ea = cmfb_e[cmfb_i - 1]
    let cmfb_eb = cmfb_e[cmfb_i]
    let cmfb_ec = cmfb_e[cmfb_i + 1]
    let cmfb_sab = (cmfb_eb - cmfb_ea) / (cmfb_tb - cmfb_ta)
    let cmfb_sbc = (cmfb_ec - cmfb_eb) / (cmfb_tc - cmfb_tb)
    let cmfb_a = (cmfb_sbc - cmfb_sab) / (cmfb_tc - cmfb_ta)
    if cmfb_a ne 0
      let cmfb_tv = (cmfb_ta + cmfb_tb) / 2 - cmfb_sab / (2 * cmfb_a)
      if (cmfb_tv ge cmfb_ta) and (cmfb_tv le cmfb_tc)
        let cmfb_ev = cmfb_ea + cmfb_sab * (cmfb_tv - cmfb_ta) + cmfb_a * (cmfb_tv - cmfb_ta) * (cmfb_tv - cmfb_tb)
        let cmfb_sign = 1 - 2 * cmfb_which
        if cmfb_sign * cmfb_side * cmfb_ev gt cmfb_found[cmfb_which]
          let cmfb_found[cmfb_which] = cmfb_sign * cmfb_side * cmfb_ev
        end
      end
    end
  end
  let cmfb_which = cmfb_which + 1
end

let cm_d1 = cmfb_found[0]
let cm_d2 = cmfb_found[1]
if cm_d2 lt 0
  let cm_d2 = 0
end
if cm_d1 le 0
  echo "error: cmfb_measure: the first peak lies on the final value"
  quit 1
end
let cm_overshoot = 100 * cm_d2 / cm_d1

* the end of the transient against the final value. A stopped run is read
* on its record, which must hold a swing past the final value: in a
* decaying ring the first such swing is the largest.
let cm_end = 100 * abs(cmfb_e[cmfb_last]) / cm_d1
if cm_stopped = 0
  if cm_end gt 1
    echo "error: cmfb_measure: the common mode at the stop time lies $&cm_end % of d1 from the DC value"
    quit 1
  end
else
  if cm_d2 le 0
    echo "error: cmfb_measure: the run stopped at its step count before it crossed the DC value"
    quit 1
  end
  echo "note: cmfb_measure: the run stopped at its step count, and its overshoot is read on its record"
end

* control lines for tune and supply: the search for the code nearest tgt.
* It starts at code_c, code_r and code_g (the table's codes) and measures
* with the driver shunt. G follows the cutoff's ratio to the target, at
* most 6 steps, then the neighbours G - 1 and G + 1 are measured and the
* nearest of all is kept. While that G lies below 46 and C below 3, C is
* raised by one step (never lowered) and the search repeats from G scaled
* by the ratio of the C scales. Leaves the code in code_c, code_r and
* code_g, with srch_runs the count of AC runs. The cutoff rises with G.
setplot const
let srch_runs = 0
let srch_again = 1
while srch_again > 0
  let srch_again = 0
  let srch_best_g = -1
  let srch_best_e = 1e9
  let srch_step = 0
  let srch_move = 1
  while srch_move > 0
    .include biquad_ac.inc
    let srch_runs = srch_runs + 1
    let srch_e = abs(ac_f / tgt - 1)
    if srch_e < srch_best_e
      let srch_best_e = srch_e
      let srch_best_g = code_g
    end
    let srch_next = floor(code_g * tgt / ac_f + 0.5)
    if srch_next > 127
      let srch_next = 127
    end
    if srch_next < 1
      let srch_next = 1
    end
    let srch_step = srch_step + 1
    if srch_next = code_g
      let srch_move = 0
    end
    if srch_step >= 6
      let srch_move = 0
    end
    let code_g = srch_next
  end
  * the neighbours of the best code
  let srch_centre = srch_best_g
  let srch_side = -1
  while srch_side < 2
    let code_g = srch_centre + srch_side
    if code_g >= 1
      if code_g <= 127
        .include biquad_ac.inc
        let srch_runs = srch_runs + 1
        let srch_e = abs(ac_f / tgt - 1)
        if srch_e < srch_best_e
          let srch_best_e = srch_e
          let srch_best_g = code_g
        end
      end
    end
    let srch_side = srch_side + 2
  end
  let code_g = srch_best_g
  if code_g < 46
    if code_c < 3
      let srch_scale = (1 + 0.5 * (code_c + 1)) / (1 + 0.5 * code_c)
      let code_c = code_c + 1
      let code_g = floor(code_g * srch_scale + 0.5)
      if code_g > 127
        let code_g = 127
      end
      let srch_again = 1
    end
  end
end

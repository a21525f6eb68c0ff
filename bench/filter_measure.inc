* control lines for a deck's .control section: reads h, the complex transfer
* of the current AC plot, and sets f3db (Hz), peak_db, att3x_db and q_fit
* there. The DC gain is the gain at the first point, so the sweep must start
* far below the cutoff. A sweep that does not cover 0.1 to 3 times f3db stops
* ngspice with an error line and exit code 1.

let filter_gain = mag(h)
let filter_freq = real(frequency)
let filter_count = length(filter_gain)
let filter_dc = filter_gain[0]
if filter_dc le 0
  echo "error: filter_measure: no gain at the first point of the sweep"
  quit 1
end
let filter_db = db(filter_gain / filter_dc)
let peak_db = vecmax(filter_db)

* first point 3 dB down
let filter_level = -10 * log10(2)
let filter_found = 0
let filter_index = 1
while filter_index lt filter_count
  if filter_db[filter_index] lt filter_level
    let filter_found = 1
    break
  end
  let filter_index = filter_index + 1
end
if filter_found eq 0
  echo "error: filter_measure: the gain does not fall 3 dB within the sweep"
  quit 1
end

* dB against log frequency, linear between the two points
let filter_below = filter_index - 1
let filter_part = (filter_level - filter_db[filter_below]) / (filter_db[filter_index] - filter_db[filter_below])
let f3db = filter_freq[filter_below] * (filter_freq[filter_index] / filter_freq[filter_below]) ^ filter_part

* sweep limits
let filter_top = 3 * f3db
if filter_freq[0] gt 0.1 * f3db
  echo "error: filter_measure: the sweep starts above 0.1 x f3db"
  quit 1
end
if filter_freq[filter_count - 1] lt filter_top
  echo "error: filter_measure: the sweep stops below 3 x f3db"
  quit 1
end

* attenuation at 3 x f3db
while filter_freq[filter_index] lt filter_top
  let filter_index = filter_index + 1
end
let filter_below = filter_index - 1
let filter_part = log10(filter_top / filter_freq[filter_below]) / log10(filter_freq[filter_index] / filter_freq[filter_below])
let att3x_db = -(filter_db[filter_below] + filter_part * (filter_db[filter_index] - filter_db[filter_below]))

* q fit: f0 from f3db by the ideal ratio, least squares on dB from 0.1 to
* 3 x f3db, over Q from 0.3 to 1.5 in 0.01 steps, then 0.001 steps around
* the best
let filter_window = (filter_freq ge 0.1 * f3db) and (filter_freq le filter_top)
if mean(filter_window) * filter_count lt 10
  echo "error: filter_measure: fewer than 10 points from 0.1 to 3 x f3db"
  quit 1
end
let filter_best = 1e99
let q_fit = 0
let filter_centre = 0.9
let filter_steps = 60
let filter_grain = 0.01
foreach filter_pass coarse fine
  let filter_trial = -filter_steps
  while filter_trial le filter_steps
    let filter_q = filter_centre + filter_trial * filter_grain
    if (filter_q gt 0.2999) and (filter_q lt 1.5001)
      let filter_shape = 1 - 1 / (2 * filter_q ^ 2)
      let filter_x = filter_freq * sqrt(filter_shape + sqrt(filter_shape ^ 2 + 1)) / f3db
      let filter_model = -10 * log10((1 - filter_x ^ 2) ^ 2 + (filter_x / filter_q) ^ 2)
      let filter_error = filter_window * (filter_model - filter_db)
      let filter_residual = mean(filter_error * filter_error)
      if filter_residual lt filter_best
        let filter_best = filter_residual
        let q_fit = filter_q
      end
    end
    let filter_trial = filter_trial + 1
  end
  let filter_centre = q_fit
  let filter_steps = 10
  let filter_grain = 0.001
end

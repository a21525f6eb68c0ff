* control lines for the iq bench: in the plot ac_plot of a sweep of both
* biquads, the largest gain difference of i(vout) and i(voutq) over 0.1 to
* 1 times the I cutoff const.ac_f, from the sweep's points, 40 a decade,
* and both ends, interpolated in dB against log frequency; leaves band_most
* (dB) in that plot, which stays the current plot. Over 40 samples at tt
* the figures lie within 6e-5 dB of a 400-point-a-decade sweep of the
* band; a difference that peaks inside the band reads about 0.2% low (7e-4
* dB of 0.315 dB on the test stand-in).
setplot $ac_plot
let band_f = real(frequency)
let band_d = db(i(vout)) - db(i(voutq))
let band_count = length(band_f)
let band_low = 0.1 * const.ac_f
let band_high = const.ac_f
let band_inside = (band_f ge band_low) and (band_f le band_high)
let band_most = vecmax(band_inside * abs(band_d))
foreach band_end band_low band_high
  let band_j = floor(mean(band_f le $band_end) * band_count + 0.5) - 1
  let band_part = log10($band_end / band_f[band_j]) / log10(band_f[band_j + 1] / band_f[band_j])
  let band_edge = abs(band_d[band_j] + band_part * (band_d[band_j + 1] - band_d[band_j]))
  if band_edge gt band_most
    let band_most = band_edge
  end
end

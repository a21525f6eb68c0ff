biquad iq: gain difference between two biquads at 1 MHz and over 0.1 to 1 times the cutoff, 10 MHz and 0.7 MHz table codes, one mismatch sample
Xi inpi inni outpi outni irefi g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad
Xq inpq innq outpq outnq irefq g0 g1 g2 g3 g4 g5 g6 r0 r1 c0 c1 vdd 0 kaktil_biquad
Vdd vdd 0 {vdd}

* One bias: a single ideal 10 uA reference from VDD feeds the I biquad
* through vref, and an ideal copy of that current (fref) feeds the Q
* biquad. Each biquad then derives its own lines in its own bias block, so
* the two differ by their own mismatch only; the distribution of IREF to
* the two blocks is not built yet and is left out. A 2% difference between
* the two references moves the figure by 0.0005 dB at tt. The slices draw
* once for all m units of a bit, and that does not move the spread: a copy
* of the netlist with every slice unit a device of its own gave the same
* sigma (0.0014 dB, 40 samples).
Iref vdd ref 10u
Vref ref irefi 0
Fref vdd irefq vref 1

* alike drive: each biquad has its own input current across its own
* 2 MOhm driver shunt and its own 0 V load; vout is the I load, which
* biquad_ac.inc reads
Iini inni inpi dc 0 ac 1
Rs inpi inni 2e6
Iinq innq inpq dc 0 ac 1
Rsq inpq innq 2e6
Vout outpi outni 0
Voutq outpq outnq 0

* one set of code sources for both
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
* the 10 MHz and then the 0.7 MHz row of sizing/code_table.csv; the sweep
* of biquad_ac.inc sets the code and gives the cutoff of the I biquad. The
* alias keeps the sweep's plot, which biquad_ac.inc would destroy, so that
* the band comes from the same sweep, which saves an operating point of
* about 2 s for each code.
let code_c = 0
let code_r = 0
let code_g = 50
alias destroy echo
.include biquad_ac.inc
unalias destroy
let fc_i_mhz = ac_f / 1e6

.include iq_band.inc

setplot const
let band_10_db = {$ac_plot}.band_most
destroy $ac_plot

ac lin 1 1meg 1meg
let gain_i_db = db(mag(i(vout)))
let gain_q_db = db(mag(i(voutq)))
let mismatch_db = gain_i_db - gain_q_db
echo "fc_i_mhz = $&const.fc_i_mhz"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "mismatch_db = $&mismatch_db"
echo "band_10_db = $&const.band_10_db"

setplot const
let code_c = 3
let code_r = 3
let code_g = 38
alias destroy echo
.include biquad_ac.inc
unalias destroy
let fc0p7_i_mhz = ac_f / 1e6

.include iq_band.inc
echo "fc0p7_i_mhz = $&const.fc0p7_i_mhz"
echo "band_0p7_db = $&band_most"
let band_db = band_most
if const.band_10_db gt band_db
  let band_db = const.band_10_db
end
echo "band_db = $&band_db"
destroy $ac_plot
.endc
.end

biquad mc: the cutoffs of the 10 MHz and 0.7 MHz table codes and the output common-mode offset at one mismatch sample, bias block included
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

* signoff loads the kit's mismatch models and sets the seed, so the deck
* sets neither. Each kit device draws once, so the units of a slice bit
* (m=) move together. The kit divides the threshold and mobility draws by
* sqrt(m W L), as for m separate units, but draws the 4 nm width offset
* once per device, which overstates it by sqrt(m) for a bit of narrow units.
* That does not move the figure: the reference banks of the bias block,
* which are separate instances, set the spread (sigma/mean 0.33% with
* mismatch on them alone and 0.08% on the slices alone, 100 samples each,
* against 0.36% on all), and a copy of the netlist with every slice unit a
* device of its own gave the same 0.36% over 300 samples.

.control
set num_threads=1
* the AC sweeps keep their operating points as plots (op1 is the first),
* which saves a separate operating point of about 0.7 s for the offset
option keepopinfo
setplot const
* the 10 MHz and then the 0.7 MHz row of sizing/code_table.csv
let code_c = 0
let code_r = 0
let code_g = 50
.include biquad_ac.inc
let fc_mhz = ac_f / 1e6
echo "fc_mhz = $&fc_mhz"

* output common mode against VOCM (VA) at the operating point of the
* 10 MHz sweep, the deck's first analysis; the 0 V load ties OUTP to OUTN
setplot op1
let offset_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(xdut.va))
echo "offset_mv = $&offset_mv"

setplot const
let code_c = 3
let code_r = 3
let code_g = 38
.include biquad_ac.inc
let fc0p7_mhz = ac_f / 1e6
echo "fc0p7_mhz = $&fc0p7_mhz"
.endc
.end

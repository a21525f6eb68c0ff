Design review
=============

The design under review is the plan of the tunable current-mode biquad in *KAKTIL architecture*, a fully differential common-gate Gm-C filter from 1.2 V with Q = 0.707 and a cutoff of 0.7, 1.5, 2.5, 5 or 10 MHz set by the codes G, R and C. The plan was read against the specification before design work began, in three separate passes that each looked for one kind of failure across the whole design (ordinary operation, limits and mode changes, and budgets). The passes worked by calculation from the plan and its probe data and simulated no circuit. Each finding was checked against the plan and the probe data, findings made by two passes are merged, and the plan was changed as the table states. Only the leaf cells and the sizing code are built so far. ``signoff run signoff/primitives.toml`` checks the leaf cells, and the sizing test checks *Sizing* (Review of the sizing). A test that does not exist yet is named together with the pending row that holds it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - R1
     - The probe reached only 7.9 MHz at the budget point G = 64, and g grows more slowly than G because gm/ID falls as the current rises. At the slow corner 10 MHz would need a G of 107 to 154, beyond the top code of 127, and at the fast corner one code step near 0.7 MHz was 9 to 10%.
     - serious
     - M1 and M2 are sized so that tt reaches 10 MHz near G = 44, and the range code R divides the unit current by 1, 2, 4 or 8 for the low cutoffs. The code table is rebased on simulation. Sizing must show, from the corner gm/ID tables with 5% of capacitance added, a slow-corner 10 MHz code of at most 110 and a code step of at most 5% near each target at each corner.
     - The sizing test requires both. *Sizing* gives a slow-corner 10 MHz code of 65 against 110 and a largest code step near a target of 3.7% against 5% (Checks), and both are met. The reach rows of the tune bench at slow and fast after extraction are not built yet and are held by ``biquad:*``.
   * - R2
     - CI may run on a machine with two cores, where the 40 minutes planned for eight cores become 100 to 130 minutes against the 60-minute limit.
     - serious
     - CI is budgeted and timed on two cores (``taskset -c 0,1``) with a target of 45 minutes. The dynamic-range search uses at most three transients. CI sweeps the minimum and maximum of each primitive parameter, and the middle values and the long Monte Carlo run in make targets.
     - The timing of ``.ci/run`` on two cores, which the closing note of each issue that changes CI gives. The timing of this issue is in its closing note. The make target of the long Monte Carlo is not written yet and is held by ``kaktil:mc_long``.
   * - R3
     - A single 10 nm centroid rule fails any clean interdigitated (ABAB) pair, whose halves are one finger pitch (at least 0.51 um) apart, and any one-row common-centroid pair with an odd count per half. The layout check and its fault entry would then fail a clean build.
     - serious
     - The rule depends on the arrangement. Common-centroid pairs and mirrors coincide within 10 nm in both axes, and the halves of an interdigitated pair are offset by one pitch along the row (within 10 nm) and not across it. The tiler refuses an odd count per half in one row and tiles it in two rows. The column-offset fault is aimed at a common-centroid pair that the biquad uses.
     - Unit tests of the layout check (clean ABAB, clean ABBA, an odd count in two rows, an offset just past 10 nm) and the pair-offset fault entry. None exists yet. The tests are held by ``kaktil:layout_check`` and the fault entry by ``biquad:*``.
   * - R4
     - The phase margin of the common-mode loop cannot be measured on the extracted block. All nodes of the loop except the outputs are inside the cell, a bench cannot insert a source into an inner net, and ngspice has no stability analysis.
     - serious
     - The row is replaced by a figure measured at the ports, the overshoot of the output common mode after a common-mode current step at the outputs, at most 20% (a two-pole loop at 45 degrees of phase margin overshoots by about 23%). Case 3 of the second review below defines the overshoot.
     - The cmfb bench on the extracted block at all three corners. It does not exist yet and is held by ``biquad:*``.
   * - R5
     - The common-mode sense used two rppd resistors, but no leaf cell draws a resistor and kit cells are excluded, so the top cell could not be completed or pass LVS.
     - serious
     - The common mode is sensed with MOS devices only, by a difference-difference amplifier of two PMOS pairs that compares OUTP and OUTN with VOCM. It adds no resistor noise to the output.
     - LVS of the biquad and the cmfb bench. Neither exists yet. Both are held by ``biquad:*``.
   * - R6
     - The planned fault (one M1 or M2 at twice its width) moves the cutoff by only 4.4 to 6% and leaves Q unchanged, because Q is first-order insensitive to g1/g2 near C1/C2 = 0.5. It can pass the table rows. A patch to the layout alone fails LVS before any row is simulated, and a patch to the netlist alone does not reach the extracted benches.
     - serious
     - The fault sets one M1 to a quarter of its width in both the netlist and the layout source, so LVS still matches, and the patch records the sizing code's prediction of the shift (at least 12%). Q is measured and reported, not claimed to move. The capacitor-section fault is planted in both views in the same way.
     - The sizing predicts a cutoff shift of -19.6% for one M1 at a quarter of its width (*Sizing*, Second simulation and Checks). The fault entries, which name the table rows they must fail and carry that prediction, are not built yet and are held by ``biquad:*``.
   * - R7
     - With M2 fixed and its current following G, node B sits 33 to 82 mV lower at the 0.7 to 2.5 MHz codes, where the PMOS switches of C2 must conduct. A nearly open C2 switch removes C2 but not C1 and raises Q (0.8 to 1.8 dB of peaking at 0.7 MHz), which contradicts the plan's claim that Ron cannot cause peaking. The sf and fs corners had not been run.
     - moderate
     - The switches are sized at the lowest G code where they conduct, at ss, -40 C and 1.08 V and at sf and fs. The claim is withdrawn. The sf and fs corners at the 0.7 MHz code join the crossings, and the fold source is sized at the slow corner's top code. Since finding S2 of the review of the sizing, the n-well of each C2 switch is tied to its node-B terminal, so the C2 switches have no body effect.
     - The sizing test requires g Ron <= 0.05 for each conducting switch at ss, -40 C and at sf and fs at -40, 27 and 85 C, all at 1.08 V, with g taken 15% high, and the largest value is 0.0499 (*Sizing*, Switches). The crossing runs at sf and fs and the peaking rows are not built yet and are held by ``kaktil:crossings`` and ``biquad:*``.
   * - R8
     - M2 needs 0.10 to 0.15 V to saturate, not 0.05 V. With VB = 0.55 V the top of the output window is then 0.40 to 0.42 V, level with the highest VOCM of 0.40 V and below it at the low codes.
     - moderate
     - VOCM is 0.25 to 0.30 V, and the output window is derived from the gm/ID tables at each corner.
     - *Sizing* gives the output window at every corner and selected code (Corners), and the VOCM margin inside it is 37 mV against the 30 mV that the sizing test requires (Checks). The THD at 1% in the dr bench is not built yet and is held by ``biquad:*``.
   * - R9
     - The two poles of the common-mode loop move in opposite directions with G, because the gate-line capacitance grows while the output resistance falls. The worst margin therefore lies at interior codes near the 0.7 MHz setting and not at the end codes.
     - moderate
     - A fixed compensation capacitance on the IS gate line dominates the gate capacitance of all 127 slices. The cmfb bench takes the worst overshoot over all codes that the table or the search selects at that corner.
     - The cmfb bench over the selected codes. It does not exist yet and is held by ``biquad:*``.
   * - R10
     - The MIM array needs the kit's 1.8 um gap between units with separate bottom plates, and its dummy ring nearly doubles the drawn area. The array takes 31,500 to 38,900 um2 and the block 55,500 to 62,900 um2, against 60,000 um2.
     - moderate
     - The range code R lets the capacitor range shrink from 4x to 2.5x. Units are 0.35 pF or smaller with 1.8 um gaps, top plates are joined on TopMetal2 and bottom plates run on Metal4 beneath. A floorplan estimate with the guard rings comes before the biquad layout.
     - The floorplan estimate gives 57,232 um2 against 60,000 um2 (*Sizing*, Floorplan estimate), which the sizing test requires. The area row and the section weights of the extracted array with its wiring are not built yet and are held by ``biquad:*`` and ``primitives:spec:cap_ratio``.
   * - R11
     - A check of the closed-form noise within a factor of 1.4 in rms misses a 2x error in noise power (2kT for 4kT, or per-half for differential current), which is only 1.41x in rms.
     - moderate
     - Noise is compared as power within a factor of 1.4 (1.2 in rms).
     - The closed-form tests plant the 2kT error and the per-half error in a copy of the closed form, and both fail the comparison as they must. The study bench agrees with the closed form within a factor of 1.024 in noise power at all three corners, against the limit of 1.4 (*Sizing*, Second simulation and Checks).

The passes found the following sound: the supply current, the noise transfers and the arithmetic of the 59 dB probe, the MIM density and its +-10% corners, the absence of peaking from a g1/g2 mismatch at C1/C2 = 0.5, and the capacitor-section fault.

Second review
-------------

A second reading of the plan raised four cases. Each was tested with the shortest ngspice study deck that shows it, built from ideal elements and kept in bench/study (*Study decks*), outside the signed-off blocks. The filter decks model the plan's H(s) at the 0.7 MHz setting (g = 65.6 uS, C1 = 10.5 pF and C2 = 21 pF per side), and the loop decks model a two-pole common-mode loop of known damping. The rules that the cases add are stated in *Biquad*, and only the checks of the sizing code among them are built so far. The review of the changed plan (below) changed the fixes of all four cases, and the rows give them as they now stand.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - case
     - failing case
     - severity
     - fix taken
     - status and covering row
   * - 1
     - A driver shunt Rs per side at node A adds 1/Rs to g in the s term of the denominator, so omega0 stays and Q falls in the ratio g Rs / (1 + g Rs). No port limit or bench includes it. At 15 kOhm (1/g at this setting) Q falls from 0.707 to 0.351 and the -3 dB frequency from 0.703 to 0.280 MHz (driver_rs.cir), as the case states. Re-tuning g to 117 uS brings the cutoff back but leaves Q at 0.451, and at 2 kOhm Q is 0.082 (driver_rs.cir).
     - serious
     - The Ports of *Biquad* limit the driver's admittance per side from 0.1 to 3 times each cutoff to a real part of 1 uS (1 MOhm) and a capacitance of 50 fF (case C5). The limit is derived from the plan's g at the lowest setting so that Q and the cutoff move by less than 2% (1.5% at tt, driver_rs.cir), and a sizing test holds g Rs >= 49 at the codes that the G-only search selects (case C2). All filter benches and the sizing code include the 2 MOhm shunt, and tune and table also run with the inputs open (case C6). A passive mixer does not drive the inputs directly, and the next release places a baseband current buffer between mixer and filter (case C1).
     - Still open (case C1). The least g times 1 MOhm is 87.5 against the 49 that the sizing test requires (*Sizing*, Checks). The sizing's closed form includes the shunt. The bench rule is not built yet and is held by ``biquad:spec:driver_rs``, and the mixer and buffer by ``mixer:*`` and ``rx:*``.
   * - 2
     - Only peaking is limited, from above, so a filter with a low Q passes all rows after the search trims its -3 dB frequency. With C1/C2 = 0.25 the search raises g by 9.9%, peaking stays at 0 dB, and Q is 0.500 with 13.5 dB of attenuation at three times the cutoff instead of 19.1 dB (low_q.cir), as the case states. An open 1x section of C1 at the 2.5x setting gives C1/C2 = 0.3, Q = 0.548 and 14.9 dB.
     - serious
     - Project rows hold the attenuation at three times the -3 dB frequency of each code that the search or the table selects between 17.0 dB (Q = 0.62) and 20.5 dB (Q = 0.78), from magnitude only (cases C3 and C4). The tune and table benches print it, together with the Q of a magnitude fit that is reported and not gated. The open 1x section of C1 is a planted fault that only these rows catch (case C8). The specification's peaking rows stay.
     - Not built yet. The rows are held by ``biquad:spec:att3x_min`` and ``biquad:spec:att3x_max``, and the fault by ``biquad:faults:c1_section_open``.
   * - 3
     - The overshoot row states no reference. A current step at the outputs leaves the final common mode close to where it started, so the overshoot against the change of the final value is 3915% on a loop of damping 0.3 (cm_overshoot.cir). A figure against VOCM scales with the step and is 6.1% on the same loop, which passes the 20% row although the loop overshoots by 37%.
     - moderate
     - The overshoot is the largest swing past the final value on the side opposite the first peak, divided by the first peak's distance from the final value. It gave 37.2% for a reference step and for a current step alike, equal to the second-order formula (cm_overshoot.cir). The step is 10% of the nominal IS of the selected code, G x 0.76 uA x R / 10 with the unit current of *Sizing*, once into the outputs and once out of them (case C9). The final value comes from a DC operating point with the stepped current applied, at a fixed stop time (case C7).
     - Not built yet. The cmfb bench is held by ``biquad:spec:cm_settling``.
   * - 4
     - The benchmark load is a 0 V source between the outputs, which has no common-mode capacitance, and the ports set no limit, so the common-mode loop is checked unloaded. A load that lowers the output pole 10x raised the overshoot of a loop compensated for no load from 9.5% to 52.4% (cm_load.cir).
     - moderate
     - The Ports of *Biquad* allow at most 1 pF from each output to VSS, a provisional limit until the extracted input of the biquad gives the derived one (case C9). The cmfb bench runs each selected code with no load capacitance and with 1 pF on each output, and the compensation must hold both. In the study loop a 6.9x larger gate-line capacitance gave 0% and 16.3% (cm_load.cir). The compensation capacitance enters the floorplan estimate (case C9), and a compensation cut to 1/6.9 is a planted fault that must fail the loaded run only (case C8).
     - Not built yet. The cmfb bench is held by ``biquad:spec:cm_settling`` and the fault by ``biquad:faults:compensation_cut``. The floorplan estimate of *Sizing* holds the compensation capacitance at five times the gate capacitance of the IS units, an estimate that the cmfb bench must confirm.

Review of the changed plan
--------------------------

The plan as the second review changed it, in *Biquad*, was read again against the specification. The review used only the specification and *Biquad*, worked by hand calculation, evaluated the magnitude of the ideal second-order H(s) of case C4 in numpy, and simulated no circuit. It raised nine cases. The rules that fix them are stated in *Biquad*, and only the checks of the sizing code among them are built so far.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - case
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - C1
     - A passive mixer cannot meet the 1 MOhm rule. It is bilateral and presents at baseband its switch resistance plus the RF-side impedance translated down (*Design of a Baseband Section for LTE-Advanced Mobile Communication*, section 4.2.2, equation 4.10). An RF node of about 100 fF is 1.6 kOhm at 1 GHz, and even an ideal transconductance LNA leaves kilohms. At 2 kOhm per side Q is 0.082, and holding Q = 0.64 would need g = 4.8 mS at 0.7 MHz (73 times the plan's g) and about 1 nF.
     - serious
     - The passive mixer is removed from the direct drivers in the Ports of *Biquad*. The next release places a baseband current buffer between mixer and filter, with a common-gate or regulated-cascode input of an impedance well below the mixer's baseband resistance, an output that meets the driver rule, and its current and noise budgeted. The mixer's capacitor array then sits at the buffer input and does not add to C1, so the plan no longer sizes that array and the filter's code table together.
     - The mixer benches and the co-simulation of mixer, buffer and filter. Still open, not built yet.
     - ``mixer:*``, ``rx:*``
   * - C2
     - The 1 MOhm figure assumed the 2.5x capacitor code at 0.7 MHz. A search at the fast corner that picks C = 1x there runs at g = 22 uS, where 1 MOhm costs 4.3% of Q, and with the rest of the budget Q is 0.623.
     - moderate
     - The tune search varies G only, at the C and R codes that the table gives for each target. The sizing code shows that each target is reached at each corner in that way, and a sizing test holds min(g) x Rs >= 49 over all selected codes.
     - The least g over the selected codes times 1 MOhm is 87.5 against the 49 that the sizing test requires (*Sizing*, Checks). The tune bench is not built yet.
     - ``biquad:*``
   * - C3
     - The Q band had no margin, because 0.64 is -9.5% and the budget added up to -9.3%. The budget left out the output conductance at node B (127 fold-source slices at about 4 uS, -0.5%) and the parasitic difference between nodes A and B. Its switch term came from equation 4.8 of *Design of a Baseband Section for LTE-Advanced Mobile Communication* (section 4.1.3), which describes another circuit. In this topology one switch per section at g Ron = 0.05 gives -2.5%, 80% of it from the C2 switches, and an Ron taken as the equivalent of the whole array gives -13.4%.
     - moderate
     - The sizing code derives each term from the closed form of this circuit, with Ron defined per section switch and the node-B conductance added. The band keeps at least 2% margin, and its lower edge moves to Q = 0.62.
     - Fixed. The closed form takes the output conductances of I0 at node A and of IF and M2 at node B, each conducting section behind its switch's on-resistance, and the driver shunt or the open input, and the sizing test keeps the attenuation at three times the cutoff 0.3 dB inside the band at every selected code and corner (18.83 to 19.69 dB, *Sizing*, Corners and Checks).
     - none
   * - C4
     - Q read at the -90 degree phase point reads high with any extra pole, by +3.2% for a pole at 20 times the cutoff and by +5.9% at 10 times. A true Q of 0.62 can then read 0.64.
     - moderate
     - The project rows bound the attenuation at three times the selected -3 dB frequency, from magnitude only, between 17.0 dB (Q = 0.62) and 20.5 dB (Q = 0.78). The magnitude of an ideal second-order H(s), evaluated in numpy, gives 16.97 dB at Q = 0.62, 17.52 dB at 0.64, 19.14 dB at 0.7071 and 20.52 dB at 0.78. Tune and table also print Q from a magnitude-only second-order fit, which is reported and not gated. The keys ``biquad:spec:att3x_min`` and ``biquad:spec:att3x_max`` replace ``biquad:spec:q_min`` and ``biquad:spec:q_max``.
     - The attenuation rows of tune and table, and a self-test of the bench on an ideal biquad with an extra pole at 10 times the cutoff. Not built yet.
     - ``biquad:spec:att3x_min``, ``biquad:spec:att3x_max``, ``biquad:*``
   * - C5
     - The rule was a resistance, but AC coupling was an allowed driver. 20 pF in series with 10 kOhm has no DC shunt, yet at 0.7 MHz the real part of its admittance is 44 uS (two thirds of g) and it adds 11 pF beside C1.
     - moderate
     - The rule is stated on the driver's admittance per side from 0.1 to 3 times each cutoff, with a real part of at most 1 uS and a capacitance of at most 50 fF.
     - The benches that drive the inputs, not built yet. The closed form of the sizing code includes the shunt.
     - ``biquad:spec:driver_rs``
   * - C6
     - Only one end of the allowed driver range was run. With the inputs open the cutoff rises by 1.5% at tt and by 4.7% at a code with C = 1x.
     - minor
     - Tune and table run with the 2 MOhm shunt and with the inputs open, and report the worse of the two.
     - The tune and table benches. Not built yet.
     - ``biquad:spec:driver_rs``
   * - C7
     - The final value of the overshoot depended on when the transient ended. An error of 3% of d1 in it turns 20% into 23.7% or 16.5%, and a second bump on the same side as the first peak scores 0%.
     - moderate
     - The final value comes from a DC operating point with the stepped current applied, and the stop time is fixed in advance. The bench fails if the end of the transient lies more than 1% of d1 from that DC value.
     - Self-tests of cmfb on ideal loops, one of them with a slow tail. Not built yet.
     - ``biquad:spec:cm_settling``
   * - C8
     - No planted fault is caught only by the new rows, so the faults do not show that the attenuation rows and the loaded cmfb run can fail.
     - moderate
     - Two faults are added. The 1x section of C1 left open, in the layout source and the netlist alike, must fail the attenuation rows (Q = 0.548), while the tt table codes at 0.7 and 1.5 MHz move by only -5.6%. Finding S9 of the review of the sizing supersedes that figure with -0.8% at 0.7 MHz and -3.1% at 1.5 MHz. The gate-line compensation capacitance cut to 1/6.9 must fail the loaded cmfb run and no other.
     - The two fault entries. Not built yet.
     - ``biquad:faults:c1_section_open``, ``biquad:faults:compensation_cut``
   * - C9
     - The 1 pF load limit and the step size were not derived. The natural load is the input of a second biquad (127 sink drains, the M1 sources and the bottom plates of C1), which may come near 1 pF, and the larger compensation capacitance was not in the area budget. IS is an inner net, so the step cannot be taken from its measured current. With d1 of a few mV, d2 at the limit is under 1 mV, against the default tolerance of ngspice.
     - minor
     - The load limit is derived from the extracted input of the biquad plus wiring once it exists, and 1 pF stands as a provisional limit until then. The step is the nominal G x 0.76 uA x R / 10, with the unit current of *Sizing*. The cmfb bench runs with reltol = 1e-5 and shows that halving the step moves the figure by less than one point. The compensation capacitance enters the floorplan estimate.
     - The floorplan estimate holds the compensation capacitance at five times the gate capacitance of the 254 IS units, which takes 4,064 um2 (*Sizing*, Floorplan estimate). The factor is an estimate and not derived. The cmfb bench and the extraction of the biquad input are not built yet.
     - ``biquad:spec:cm_settling``, ``biquad:*``

The review found the following sound:

- the shunt algebra, with omega0 unchanged and a DC gain error of only -0.3% with the body effect of M1
- the figures 65.6 uS, 59 uS and 0.83 MOhm, and the shifts of 1.5% and 1.7% at 1 MOhm
- the driver_rs and low_q tables, and Q = 0.86 at 0.5 dB of peaking
- the -3 dB frequency moving with Q
- d2 / d1 = exp(-pi zeta / sqrt(1 - zeta^2)) for any two-pole loop (37.2% at zeta = 0.3), and the rejection of the final-value and VOCM references
- the step currents of 0.43 and 2.5 uA (0.36 and 3.72 uA with the unit current and codes of *Sizing*) and their change of 5% and 10% in transconductance
- cmfb runs unloaded and at 1 pF, which suffice for a two-pole loop
- the measurement of every figure at the ports (with the 0 V load source, V(OUTP) is the common mode)

Review of the sizing
--------------------

The sizing and its report *Sizing* were reviewed against the specification and the plan alone, by reading, by hand calculation and with small ngspice decks. The review raised nine findings, S1 to S9, and the sizing was changed as the table states. A figure in the failing case belongs to the sizing that was reviewed, and a figure in the fix belongs to *Sizing* as it now stands. The sizing test re-runs the sizing in CI and requires every gated check of *Sizing* to be met, so a fix that it covers is met in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - S1
     - The dynamic-range row of 55 dB must hold at all three corners, but the sizing estimated the dynamic range at tt only. At the fast corner the 10 MHz code fell from G = 44 to 29, and with it the bias current that sets the 1% THD peak, so the estimate there came to about 54.3 dB.
     - serious
     - The sizing computes the dynamic range at every corner of the sizing, with the closed form and with the study bench. The unit current is raised from 0.57 to 0.76 uA with C_eq scaled, the fold source is held at gm/ID 14, and I0 and IS at 10. The 1% THD point is measured on the study bench by transient and FFT, and the tune search raises C at low G codes (review of the raised C code below). The least dynamic range is 57.9 dB on the bench against the 57 dB that the sizing test requires (*Sizing*, Dynamic range and Checks).
     - The sizing test. Fixed in the sizing. The dr bench on the biquad is not built yet.
     - ``biquad:*``
   * - S2
     - With their n-wells at VDD the C2 switches had an on-resistance that rose with VDD. At fs and -40 C, with node B at 0.594 V, Ron went from 483 Ohm at 1.08 V to 908 Ohm at 1.32 V. Ron was also checked at the codes of the closed form, which lie 3 to 9% below the committed codes, where g is larger.
     - moderate
     - The n-well of each C2 switch is tied to its node-B terminal, which removes the body effect and the dependence on VDD. The switch sizing takes g 15% high. The largest g Ron of a conducting switch is 0.0499 against 0.05 (*Sizing*, Switches and Checks).
     - The sizing test. Fixed.
     - none
   * - S3
     - The room of the fold source at the slow corner's top code was 0.049 V with node A as designed and -0.001 V with node A 50 mV high, which is the tolerance of the replica. The ss corner at -40 C was not checked.
     - moderate
     - The room of the fold source is computed at slow and at ss, -40 C, with node A 50 mV high, and the room of I0 with node A 50 mV low is added. Both are met with little margin, at 14 mV and 10 mV (*Sizing*, Checks).
     - The sizing test. Fixed.
     - none
   * - S4
     - The output conductance of I0 at node A (gds/ID of 0.25 to 0.31 /V) acts like a driver shunt and lowers Q by 1.7 to 2.3%. Neither the closed form nor the Q budget held it.
     - moderate
     - The closed form takes the output conductance ga at node A (I0) and gb at node B (IF and M2), with two new tests against hand calculations, and C1/C2 is sized with them. *Sizing* gives the DC gain of the closed form beside that of the bench.
     - The closed-form tests and the sizing test. Fixed, with the Q budget as a whole (case C3).
     - none
   * - S5
     - The study bench has ideal capacitors and no switches or wells. It leaves out the off-state capacitance of the switches (about 170 fF per side at node B, plus the n-well of M2) and 57 fF at node A. At the 10 and 5 MHz codes these move the cutoff by about -1.7% and Q by about -0.6%.
     - minor
     - The study bench now holds every capacitor section behind its sized switches, on or off as the C code sets them, and the committed G codes come from it (*Sizing*, Code table). The n-wells carry no capacitance in the kit's models, so the bench leaves them out, and the table bench on the extracted biquad covers them.
     - The sizing test for the switches. The table bench on the extracted biquad, not built yet.
     - ``biquad:*``
   * - S6
     - The plan states that a C2 switch that fails to close shows as peaking, which fails at 0.7 MHz. An open 0.5x section of C2 gives 0.12 dB of peaking and 20.41 dB of attenuation at three times the cutoff, which pass the peaking row and the attenuation rows, and an open 1x section gives 0.495 dB of peaking. At slow and fast the search trims the cutoff error away.
     - moderate
     - The claim is withdrawn (*Biquad*, Capacitor switches). A bench that steps C at fixed G and R and checks each ratio of the cutoffs, and a planted fault with the 0.5x section of C2 open, come with the biquad.
     - The C-step bench and the fault entry. Not built yet.
     - ``biquad:*``
   * - S7
     - The second simulation ran at the closed form's 10 MHz code (G = 44) and not at the committed code, and its DC gain of 0.987 was not explained.
     - minor
     - The study bench runs at the committed 10 MHz code at tt and at the closed form's codes at slow and fast. The closed form with the output conductances gives the DC gain, 0.9692 at tt against 0.9908 on the bench (*Sizing*, Second simulation).
     - The sizing test. Fixed.
     - none
   * - S8
     - The cutoff spread is not estimated. The mismatch of the core gives about 0.1%, but the bias block dominates. M2 carries IF - I0 and so doubles any error of the IF gate line, and a reference of one unit gives about 0.9%.
     - minor
     - Each reference of the bias block is at least 16 units (*Biquad*, Common-mode feedback and bias).
     - The mc bench with the bias block. Not built yet.
     - ``biquad:*``
   * - S9
     - Several figures were loose. The M2 gate limit of 0.05 V was tied to nothing, and the compensation capacitance of five times the gate capacitance of the IS units was not derived. Node A read 0.33 V in the sizing against 0.30 V in *Biquad*. The planted-fault figures of the documents were stale. For the sizing that was reviewed, an open 1x section of C1 moves the tt code by only -0.8% at 0.7 MHz and -3.1% at 1.5 MHz, and the MSB section tiled as an LSB gives +12 to +16% by hand calculation, not +22 to +50%.
     - minor
     - The M2 gate limit is the room of the replica's sink, 0.15 V, and the least M2 gate is 0.232 V. Node A is 0.30 V again. The sizing predicts the fault of one M1 at a quarter of its width at the committed code, -19.6% (*Sizing*, Second simulation and Checks). The compensation capacitance of five times the gate capacitance stays an estimate. The other fault figures must be predicted by the sizing code when the faults are planted. The figures of +22 to +50% in *KAKTIL architecture* (Verification, Planted faults) and -5.6% in case C8 above are superseded, and *Biquad* (Planted faults) gives the figures of this row.
     - The sizing test for the M2 gate, node A and the M1 fault, which are fixed. The other fault predictions are not built yet.
     - ``biquad:*``, ``biquad:faults:c1_section_open``

The review found sound the supply current (about 218 to 232 uA at the sizing that was reviewed, and 347 uA at the worst 10 MHz setting in *Sizing*), the capacitor arithmetic and the area estimate, the code steps, the VOCM margin, the driver product g Rs, the n-well of M2 at node B (no junction is forward biased, node B is low impedance in common mode and substrate noise is common to both halves), the mismatch of the core and the tt code table.

Review of the raised C code
---------------------------

The sizing measured the 1% THD point on the study bench at every corner and found the least dynamic range at 56.3 dB at the fast corner, where the 10 MHz setting ran at G = 32 (*Sizing*, Levers). The plan was changed so that the tune search raises the C code by one step, and never lowers it, while the G code that it finds lies below a threshold. Raising the unit current passed 57 dB but broke the area and the VOCM margin, and a lower gm/ID of the fold source gained 0.4 dB and broke its room at the top code (*Sizing*, Levers). The changed plan was read against the specification alone, by hand calculation, with small ngspice decks of the switches and with numpy on H(s). The review did not read the sizing code or its report. It raised four findings, V1 to V4.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - V1
     - The threshold was stated on the closed form's codes (42), but the tune bench searches the circuit, whose codes run about 10% higher, and extraction moves them up by about three more. A corner whose code lies near the threshold (ss at -40 C at 39 in the closed form, 43 on the bench) can then be raised in the sizing and kept at 1.0x by the bench, or the reverse, and the switch, window and noise checks would cover a setting that the bench does not select.
     - moderate
     - The threshold is stated on the tune search's own codes, 46. The sizing analyses every setting whose closed-form code lies from 80% of 46 up to 46 at both C codes, so the switches, the window, the rooms and the dynamic range hold for either choice. The study bench makes the decision with its own code at each corner, and the sizing stops if the bench selects a setting that it did not analyse (*Sizing*, Dynamic range).
     - The sizing test. Fixed in the sizing. The tune bench, which applies the rule on the schematic and the extracted netlist, is not built yet.
     - ``biquad:*``
   * - V2
     - The change claimed that the 0.7 to 5 MHz settings are not affected. A 5 MHz setting at the 1.0x code with a G below the threshold would be raised as well, and its settling, window and attenuation would go unchecked.
     - moderate
     - The rule is applied to every target in the sizing, not to 10 MHz alone, and every raised setting enters the rows of *Sizing* (Corners). In this sizing the 5 MHz setting uses R = 1/4 at a closed-form G of 44 at the fast corner and of at least 51 at the other corners, so it lies in the band at fast alone and is analysed there at both C codes.
     - The sizing test. Fixed. The cmfb bench over the selected codes is not built yet.
     - ``biquad:spec:cm_settling``
   * - V3
     - The wider 0.5x switches add off-state capacitance at every code: 19 to 128 fF per side at node A and 108 to 253 fF at node B (junctions and overlaps at tt), which moves the cutoff of the 1.0x codes by about -1.7% and can move the best table code by one.
     - minor
     - The study bench holds every section behind its sized switches, so the committed table codes include this capacitance (the 10 MHz code moved from 49 to 50). The closed form still leaves it out and its codes stay about 10% low, which the band of V1 absorbs. The sizing takes Ron from a 1 um finger and scales it by the width, while the switches are drawn in fingers of up to 10 um, whose Ron per width is lower (the review found 29.9 Ohm for the 112.8 um C1 switch at ss, -40 C, against about 43 Ohm at 1 um fingers). The switches are therefore wider than g Ron <= 0.05 needs, which is left as a margin, and the added capacitance is in the bench.
     - The sizing test (table codes from the bench). Fixed for the table. The n-well capacitance of the C2 switches is not in the kit's models and waits for the table bench on the extracted biquad.
     - ``biquad:*``
   * - V4
     - *Biquad* still stated that the tune search varies G only at the table's codes.
     - minor
     - *Biquad* (Input driver and Status) states the rule, and notes that C is only raised, so g only rises and min(g) x Rs >= 49 is kept.
     - The sizing test of min(g) x Rs over the selected codes. Fixed.
     - none

The review found sound the on-resistance of the C1 switch at the raised codes (29.9 Ohm at ss, -40 C, 1.08 V against a limit of 55 to 73 Ohm), the C2 switch at the fast corner, Q and peaking at the raised codes, the code steps there, the termination of the search (one raise reaches a G of at least 58), the supply current, the dynamic range estimate, the area, the planted faults (the MSB-as-LSB and open-1x-section faults are still caught, an open 0.5x section of C2 is caught by the bench that steps C), the monotonicity and the mismatch benches, which run at the 1.0x table code at tt. It left open the C2 switch at fs and -40 C, which depends on node B, and the room of the fold source at the raised code at ss and -40 C. The sizing computes both at every analysed setting (*Sizing*, Switches and Checks).

Tiled current sources
---------------------

The cascoded mirror of the tiler was drawn for the three current sources at seven bits with a 16-unit reference, and its area a unit was set against the floorplan estimate of *Sizing*. The finding comes from the built layouts and the sizing's floorplan (sizing/tiled_areas.csv and *Sizing*, Floorplan estimate), not from a separate review.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - T1
     - The estimate gave a unit of the current sources 6 to 25 um2 (a finger at its pitch and height, half again for routing). The tiled mirror takes 35 to 70 um2 a unit with its cascode row, the Metal2 tracks of every group in every row, the tap bands, the reference and the ring, and the floorplan rises to 90,742 um2 against the specification's 60,000 um2 (*Sizing*, Checks). The I0 slices also cannot take a cascode at all: node A at 0.30 V leaves the I0 unit 10 mV of room in *Sizing* (Checks) without one.
     - serious
     - Open. The floorplan now counts the larger of the two figures, and its check is not met. The slices must be tiled again, with the cascode in series on the mirror finger's diffusion and fewer tracks a row, and I0 switched at its mirror gate without a cascode, or the plan's 127 units a source must change. A fresh review of that change comes before the biquad layout.
     - The sizing check of the floorplan estimate, a listed miss (tests/cases/known_misses).
     - ``biquad:*``

Capacitor array
---------------

The capacitor array of the tiler was drawn for the biquad's C1 and C2 and for a 5-bit array, and its extracted coupling capacitances were read from ``signoff run`` (pex) and the capacitor bench on the built variants. The findings come from those runs and the built layouts, not from a separate review.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - A1
     - With a Metal4 track of every net under every column, over the whole height, the extracted C1 array had 350 fF between the bottom plates of the P and N halves of the least section and 400 fF from one of them to SH, against 877 fF in a section-half. Tracks side by side over the whole array dominate, and they do not scale with a section's units.
     - serious
     - The units fill the grid column by column, so a column holds few sections, and a column carries only the tracks of the nets that it holds. In C1 the largest coupling between nets of two section-halves is now 13.5 fF (T of the P and N halves of section 1 and of F), and each section-half's top plate couples 2.24 fF a unit to its own bottom plate.
     - ``signoff run signoff/primitives.toml`` (pex) and the capacitor bench. Fixed.
     - none
   * - A2
     - Buses of the two halves side by side in the header coupled T of P to T of N by 30 fF in the base of C1.
     - moderate
     - Buses are ordered T of P and B of N, then SH, then T of N and B of P, so that in the biquad's use (a P section from A+ to a switch onto A-, and its N mirror) neighbours reach one node.
     - The same extraction. Fixed.
     - none
   * - A3
     - The least sections of the 5-bit array came out 0.64% light at tt and 0.70% at fast: a unit's top-plate track ended below its own bottom plate where it was the highest unit of its net in the column, the pad of the unit above coupled to a bottom plate only where that unit was of the same section, and a top-plate track between two other tracks coupled less to the plate above it than one at the edge of a column. A one-unit section has none of these neighbours.
     - serious
     - Each track runs to the top of the highest bottom plate of its net, a Metal5 line on SH lies between each bottom plate and the pad above it, and every top-plate track lies between two SH tracks. The bench now gives -0.074% at tt and -0.082% at fast (5-bit array) and within 0.001% for C1.
     - The capacitor bench (row cap_ratio, CI and sweep). Fixed.
     - none
   * - A4
     - In the biquad's use the couplings between the P and N halves of a section (13.5 fF between the top plates, 12.5 fF between the bottom plates of sections 1 and F of C1) add a floating capacitance between A+ and A- of about 0.4 to 0.8% of a section, which does not follow the section's weight exactly, and each top plate carries 134 to 161 fF to SH.
     - minor
     - Left as drawn. The cap_ratio row holds each section-half between its own plates; the filter's cutoff and Q are held on the extracted biquad by tune and table, which trim the cutoff.
     - The tune and table benches on the extracted biquad, not built yet.
     - ``biquad:*``
   * - A5
     - The tiled C1 and C2 arrays take 16,098 and 22,854 um2, 38,952 um2 together against the estimate of 28,436 um2: each slot is 2.04 um taller for the top plate's way down to its track, and the buses and the shield add a header.
     - moderate
     - The floorplan counts the tiled figure (*Sizing*, Floorplan estimate). Its check was already not met (T1).
     - The sizing check of the floorplan estimate, a listed miss.
     - ``biquad:*``

Review of the biquad's bias
---------------------------

The netlist of the biquad changed the plan: a unit current of 0.75 uA from whole mirror ratios of IREF, R switching groups of the bias units, single-device slices switched at their gates, a loop that holds node A in place of the replica, and a reference for VA and VOCM. A fresh reviewer read the specification and the changed *Biquad* (Common-mode feedback and bias) before the netlist was written, with short ngspice probes of the kit's models and numpy. Its findings and the fixes follow; the figures of the fixes come from operating points and benches of netlist/kaktil_biquad.spice (*Biquad*, Netlist and benches).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - B1
     - VA as the gate-source voltage of I0 units at a quarter of the unit current falls with temperature while the room that I0 needs grows: -5 mV of room for I0 at fs and 85 C, and VA 68 mV above 0.30 V at ss and -40 C, where the C1 switches reach g Ron = 0.058 against 0.05.
     - serious
     - VA is now an I0 unit's gate-source voltage less that of a wide source follower, which follows the saturation voltage of an I0 unit: 73 to 108 mV above it at every corner in a probe. The netlist gives 0.299, 0.351 and 0.240 V at tt, slow and fast. Open: the sizing still assumes 0.30 +-50 mV and has not been re-run with VA per corner, and node A at fast sits 60 mV low.
     - The tune and table benches at the three corners on the schematic (met); the crossing corners are not run.
     - ``kaktil:crossings``
   * - B2
     - VOCM from its own diode bank left the IS sink 24 mV short of saturation at fs and 85 C.
     - moderate
     - VOCM is VA, which follows the room of an IS unit within 6 mV as it does that of an I0 unit.
     - The same runs. The crossing corners are not run.
     - ``kaktil:crossings``
   * - B3
     - Bias units of 4 um by 4 um in weak inversion copied 21% more current into the IF reference, whose drain sits 0.5 V above the master's; the mirror chain raises the cutoff by several per cent.
     - moderate
     - Bias units of 0.6 um by 10 um in moderate inversion: the core current at tt and G = 50 is 2.7% above its nominal. The table errors on the schematic are +2.9 to +5.9% at tt, which also lack the 5% of capacitance that the sizing adds for extraction.
     - The table bench at tt (met, 0.1% from the limit at 2.5 MHz on the schematic).
     - ``biquad:spec:table_2p5`` (layout)
   * - B4
     - A switch in series with a group of bias units costs 1.5 to 9% of its current.
     - moderate
     - R switches the gates of the groups between the master's gate and VSS; no switch is in series with a mirror device.
     - The capstep and tune benches at R = 1/8 to 1 (met).
     - none
   * - B5
     - The master of 10 bias units and the R groups of 3 units are references of fewer than 16 units; with small bias units the bias chain alone spreads the cutoff by 0.8% (1 sigma).
     - moderate
     - The bias units are 6 um2. The mc bench gives a sigma/mean of the 10 MHz cutoff of 0.31% over 40 samples at tt (0.36% over 300), against the specification's 2%, with the bias references setting it.
     - The mc bench (met on the schematic).
     - ``biquad:spec:cutoff_spread`` (layout)
   * - B6
     - The loop of node A has no bench and no rule for its compensation; its other poles are the common-mode poles of nodes A and B, lowest at the least-current code.
     - moderate
     - A 2 pF MIM capacitance on the gate line of M2 sets the dominant pole. A transient probe of the netlist with a 20 nA common-mode step into INP and INN at G = 36, R = 1/8, C = 3 settled without crossing its final value at fast and at slow. Open: no committed bench steps the common mode of node A.
     - None; the probe is not committed.
     - none
   * - B7
     - The bias budget of 40 uA held 36 uA of references with little left for the other sources.
     - minor
     - One bias unit feeds the PMOS bias line, VA takes 2 uA and the loop of node A 1 uA: 40 uA besides IREF, and 8 uA for the common-mode amplifier. The supply bench gives 207 uA at tt.
     - The supply bench (met).
     - none
   * - B8
     - The bit switches of the IS gate line sit inside the output common-mode loop.
     - minor
     - The IS switches are 4 um wide. Codes are static, so no break-before-make is drawn.
     - The cmfb bench, not written yet.
     - ``biquad:spec:cm_settling``
   * - B9
     - A lone NMOS or PMOS switch on the IF gate line is marginal at one corner or the other.
     - minor
     - Transmission gates.
     - The tune bench at the three corners (met).
     - none
   * - B10
     - Figures went stale: 0.76 uA in the cmfb step, the replica in *Sizing*.
     - minor
     - *Biquad* uses 0.75 uA. A re-run of the sizing with 0.75 uA (not committed) chose the same C, R and G codes for every cutoff, gave a least dynamic range of 58.0 dB on its study bench, and shrank the MIM unit from 9.085 to 9.035 um and M2 from 97.5 to 96.5 um. The sizing keeps 0.76 uA, so that the drawn arrays stay; the netlist's 0.75 uA lowers the cutoff at a fixed code by about 1.3%, which tune trims. The sizing's text still names the replica for node A.
     - The table and tune benches (met on the schematic).
     - none
   * - B11
     - The area row cannot be met: the parts other than the slices already take 59,282 um2.
     - serious
     - Open, as T1 and A5.
     - The sizing check of the floorplan estimate, a listed miss.
     - ``biquad:spec:area``
   * - B12
     - 127 IF units leak 7.2 nA per half at ff and 85 C, 0.5% of the IF reference at R = 1/8.
     - minor
     - None needed.
     - none
     - none

The cmfb bench, written after the review, found a further fault of the netlist (B13). It comes from the bench's runs and an AC analysis of the loop broken at the IS gate line, not from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
     - pending row
   * - B13
     - The output common-mode loop rings: after a step of 10% of the IS current, the overshoot is 82 to 95% with 1 pF on each output and 39 to 73% without, at every selected code and corner, against the specification's 20%; the worst is the 0.7 MHz code at fast. The loop has two low poles: the IS gate line with its 6 pF (about 30 kHz at tt) and the output node, whose resistance is that of the IS slices and the cascode M2 (150 to 200 kHz with 1 pF at the 0.7 MHz code, about 1 MHz without), so the phase margin is 1 to 6 degrees with 1 pF and 9 to 22 without. The d1 of the step response is 7.5 to 174 mV, and halving the step moves the figure by up to 4.7 points. The compensation cut to 1/6.9 makes the loop oscillate with and without load.
     - serious
     - Fixed by a change of structure: Cc from each output to the IS gate line and a tail of one bias unit (Review of the common-mode loop). Before it, three runs of the loop did not fix it: a gate-line capacitance of 6.9 times the area (40.9 pF) gave 5 to 32 degrees with 1 pF; longer sense devices on one tail unit with that capacitance gave 13.7 to 40.3% on the bench; 1 to 5 nF, which no area holds, would give 35 to 88 degrees.
     - The cmfb bench and the row cm_phase_margin (met on the schematic, Review of the common-mode loop).
     - ``biquad:spec:cm_settling`` and ``biquad:spec:cm_phase_margin`` (layout)

The reviewer found sound the whole mirror ratios, the effect of 0.75 against 0.76 uA (about -1.1% of the cutoff at a fixed code), the input range of the PMOS sense devices at 0.3 V, the differential swing at node A, the interaction of the two common-mode loops, the noise of the bias and of the loop of node A, the fold source's room and the supply current.

Review of the common-mode loop
------------------------------

Three structures for the output common-mode loop were compared by an AC analysis of the loop broken at the drains of the IS slices, at the 0.7 MHz code at fast (*Biquad*, Common-mode loop): the amplifier's current into a diode of IS units, a trim group of IS units on a gate line of its own, and capacitors Cc from the outputs to the IS gate line. The last was chosen and netlisted, and a fresh reviewer then read the specification and the changed *Biquad* with the netlist change, with its own ngspice decks (double injection at VCM, transients, operating points, noise and resistive loads). Its findings, L1 to L9, and the fixes follow. L1 was also found by the AC bench of the loop (bench/cm_loop.tcl).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
   * - L1
     - The plan's loop gain left out the local loop from the outputs through the amplifier, VCM and Cc back to the outputs, which is positive feedback. At every R = 1/8 code T has two poles in the right half-plane and its phase rises from 0 to about +260 degrees; the least gain margin below the crossing is 19.4 dB at the 0.7 MHz code at fast with 1 pF. The phase margin alone does not show stability.
     - moderate
     - The formula of T and of the closed loop replaced in *Biquad* (Common-mode loop), with the condition 2 gm_IS > Gm. The AC bench reads the margin as the distance of T from -1 at the crossing, flags a phase lag of 180 degrees where abs(T) > 1, and prints the gain margin of each code and the least of them.
     - cmloop: rows cm_phase_margin (at least 60 degrees) and cm_gain_margin (at least 10 dB; 14.0 dB at fast), and the cmfb transients settle at every selected code.
   * - L2
     - Low codes are unstable: G of 3 or less at R = 1/8 at tt, slow and fast, G of 2 or less at R = 1/4 at slow; G = 2 at R = 1/8 at tt cycles between 0.17 and 0.43 V at 0.45 MHz; G = 6 at R = 1/8 with 1 pF overshoots by 36%. The least selected code, G = 24 at R = 1/8, lies above.
     - moderate
     - A floor of G x 2^-R >= 1.25 (G of at least 10 at R = 1/8), stated in *Biquad* and gated on the codes that tune selects.
     - Row cm_code_floor on tune.units_least (3.0 at fast); the test of tune's least pick in both orders.
   * - L3
     - The amplifier budget of 20 uA admits an unstable loop: the former tail of 8 units with the new Cc overshoots by 40.4% at the 0.7 MHz code at fast, 22.7% at tt.
     - moderate
     - *Biquad* states that Gm must stay below a third of Gs at the least code; the tail is one unit.
     - cmfb and cmloop at every corner.
   * - L4
     - Cc adds about 1 pF from each output to AC ground for the differential signal, and the rule of Ports gave no number for the load's impedance. Into 5 kOhm between the outputs the 10 MHz cutoff falls by 2.2% at tt (0.47% with the former loop, AC runs of the netlist; the reviewer's decks gave 5.8% and 2.1%).
     - moderate
     - Ports limits the load to 1 kOhm between the outputs up to three times the cutoff, where the shift is 0.16% at tt (0.09% before).
     - The AC runs of the netlist named in Ports; no bench drives a resistive load.
   * - L5
     - The systematic offset of the output common mode against VOCM grew to +4.7, +6.3 and +3.1 mV at the 10 MHz codes (tt, slow, fast), because the tail of 1 uA dropped the mirror node CX to 0.25 V against VCM at up to 0.44 V. The window margin of 37 mV falls to 30.7 mV against the 30 mV rule before the random offset.
     - moderate
     - Mirror devices of 2 um by 6 um in place of 2 um by 2 um: +2.2, +2.9 and +1.5 mV, with the phase margin unchanged (operating points and loop probes).
     - Operating points of the netlist. The sizing's window check does not include the loop's offset (open, see Misses of the closing note).
   * - L6
     - Planted faults, Status and the cmfb table of *Biquad* still described the former loop.
     - moderate
     - Rewritten with the new figures. The planted fault shrinks both Cc to 5 um by 5 um. One Cc open gives only 6.4% overshoot and is not caught by cm_settling.
     - Fault compensation_cut, caught by cm_settling.
   * - L7
     - Statements slightly off: the capacitor path dominates above the zero (about 1.3 MHz), not above a few hundred kilohertz; the least margin also lies at slow, 10 MHz code, without load; the saved area counts seven tail devices too; the DC gain is 60.5 to 63.5 dB.
     - minor
     - Corrected in *Biquad*.
     - None needed.
   * - L8
     - The netlist comment still named a tail of 8 units, and the plan did not say which plate of Cc faces VCM.
     - minor
     - Comment corrected; the bottom plate faces the output, where its parasitic adds to the load and not to C_line.
     - Extraction of the layout (issue of the layout).
   * - L9
     - A code change moves the output common mode by up to +130 mV and -351 mV (off to the 10 MHz code at slow) and settles in 1 to 1.7 us.
     - minor
     - *Biquad* states that the codes are set before operation, with these settling times.
     - The reviewer's transients; no bench.

The reviewer found sound, on the netlist that it reviewed (mirror devices of 2 um by 2 um), cm_settling at every selected code, corner and load (at most 0.099%, d1 of 3.3 to 15.2 mV, and halving the step moves the figure by less than 1e-4 points), the phase margin of at least 72.6 degrees, the zero and unity-gain formulas, the differential path with the 0 V load, the noise and dynamic range (58.14, 59.74 and 59.17 dB), the supply (7.1 uA less), VCM at G = 0, start-up with VDD and IREF ramps of 1 and 10 us, and common-mode steps of 50 and 100% of the IS current. It did not run mc and iq.


Review of the legal codes, offset, load and I/Q band
----------------------------------------------------

A second simulation of the netlist found that the floor of 1.25 units does not hold at R = 1/4, that the common-mode offset exceeded its statement, that no bench drove the 1 kOhm load and that the I/Q figure covers 1 MHz only. The plan was changed without a change of the circuit: the legal codes are stated per R code, the offset enters the sizing's window check, a load bench and its rows are added, and the I/Q band and the 0.7 MHz cutoff spread get rows. A fresh reviewer then read the specification, the plan's common-mode loop and ports, the netlist of the loop and the change, and worked by hand calculation without circuit simulation. Its findings, F1 to F12, and the fixes follow. A tail that scales with R was rejected, because it changes the loop at every selected code and slows the settling of VCM after a code change by up to 8 times at R = 1/8, and so was logic that clamps G, because it changes the cutoff of a code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
   * - F1
     - The floors were to be measured at tt, slow and fast only. Fast is the only cold corner there, and the reviewer's estimate put sf at -40 C about 6% lower in the ratio of sink to amplifier transconductance, enough to fail R = 1/4 at G = 6.
     - serious
     - The floors were measured at the crossings as well. The crossing ff at 85 C and 1.08 V with the fast corner's MIM sets every floor, and the floors rose from 3, 5, 7 and 12 (tt, slow and fast) to 4, 6, 10 and 16. ss at -40 C holds them with more margin, and sf, fs and tt at -40 and 85 C at 1.08 and 1.32 V with typical MIM reach at most 18.9% at the G below the floors.
     - make cmfloor at the three corners and at ss, -40 C and ff, 85 C (*Common-mode code floor*); rows cm_floor, cm_floor_hot and cm_floor_below in CI at R = 1/8. The sf and fs runs are decks outside signoff, which cannot set a process apart from a corner.
   * - F2
     - A loop that latches or runs away without overshoot would read near 0% and pass.
     - serious
     - None needed: the cmfb measurement fails a run whose common mode ends more than 1% of d1 from the DC operating point, and a stopped run that never crossed its final value. The floor probe failed G = 1 at R = 1 at slow this way.
     - The cmfb measurement tests (end 0.9% and 1.1% of d1 from the DC value, a stopped run that never crossed).
   * - F3
     - Overshoot need not rise monotonically as G falls, so a failing code below the floor says nothing of the codes above it, and the check is undefined for a floor of G = 1.
     - moderate
     - The probe ran every G from the former floors to four above them and a spread up to 127 at tt, slow and fast; at ff at 85 C each G from the former floor up to 28, 20, 12 and 8 falls with G. No floor is G = 1; the bench prints no figure below a floor of 1.
     - The probe table of the closing note; make cmfloor.
   * - F4
     - A code may sit at the floor with 1.6 points of margin; mismatch and extraction can take that.
     - moderate
     - Not fixed. The floor is the legal limit, and the selected codes lie at 1.5 times their floor or more (G = 24 at R = 1/8 at fast). The floors are measured again on the extracted netlist.
     - Open: no mismatch run at the floors; the extracted runs belong to the layout.
   * - F5
     - cm_code_floor covers only the codes that the search selects, so a committed table code below its floor would pass.
     - moderate
     - The committed table's codes are checked against the floors (least 2.375 times, 0.7 MHz).
     - tests/test_cmfb_bench.tcl (a table code at floor - 1 in the first and in the last row fails) and make cmfloor.
   * - F6
     - Nothing keeps the search from visiting codes below the floor, and recovery from a latched loop is never tested.
     - moderate
     - The benches' search runs AC analyses only, which a latch does not reach. *Biquad* states that the system must not apply a code below its floor, not even during a search.
     - Open: no recovery transient.
   * - F7
     - The stated reason for the R dependence was judged to contradict the data.
     - moderate
     - Not a fault: at equal units a higher R code spreads the sink current over more slices at a lower density and a higher gm/ID, so the floor in units falls as the R code rises (4, 3, 2.5 and 2 units), as stated. CI runs the R code with the least margin.
     - make cmfloor.
   * - F8
     - The floor bench did not state its C code.
     - minor
     - It takes the C of the code table for its R (C 0 at R = 1/2). C moves the figure by at most 0.10 points (C 0 against 3 at fast, R = 1/8 and 1/4).
     - bench/cm_floor.inc; the probe.
   * - F9
     - The shift bound was not chosen, the overshoot row with the resistor adds nothing because a resistor between the outputs carries no common-mode current, and the output levels at full signal into 1 kOhm are not checked.
     - moderate
     - load_shift within 1% (the schematic gives 0.36 to 0.40%; 1% leaves 5 of the 6 points of the cutoff window and room for the output capacitance to grow by about 58% after extraction). load_settling is kept at 20% and equals cmfb's figure with 1 pF, as expected. At 1% THD the output current of 23.2 uA peak per half (slow) moves each output by 11.6 mV in 1 kOhm, inside the window margin of 30 mV (hand calculation).
     - load bench at tt, slow and fast; tests/test_load_bench.tcl (the shift by hand within a factor of 1.4 at tt).
   * - F10
     - Three sigma from 40 samples understates the random offset: the 95% upper bound of sigma is 1.23 times the estimate.
     - minor
     - The window check takes three times the 95% upper bound of sigma, and the systematic range over every selected code at tt, slow, fast and ff at 85 C and 1.08 V (-1.22 to +3.28 mV). Sigma comes from the 300 samples of ``make mc`` (bound 1.073), because two draws of 40 samples (1.48 and 1.62 mV, before and after the netlist took the one capacitor array) moved the margin by 1 mV at the bound of 1.23.
     - The sizing check of the VOCM margin.
   * - F11
     - The statistic of iq_band was not defined, and the cutoff spread rows allow far more band mismatch than 0.1 dB.
     - minor
     - iq_band is the largest difference over the 40 samples and a stretch row. It reads 0.338 dB at the 0.7 MHz code (0.082 dB at 10 MHz), which the cutoff spread of 0.90% at 0.7 MHz explains.
     - iq; the stretch row is printed and unmet.
   * - F12
     - A coarse grid that stops short of the cutoff reads the band low; the 0.7 MHz spread ran at tt only.
     - minor
     - The band uses the sweep's 40 points a decade with both ends at 0.1 and 1 times the measured cutoff interpolated; it lies within 6e-5 dB of a sweep at 400 points a decade over the 40 samples. Signoff runs mismatch samples at the typical corner, as for the locked cutoff_spread row.
     - tests/test_mc_bench.tcl (two Butterworth responses 1% apart against the closed form).

The reviewer found sound the rejection of a tail that scales with R and of a clamp on G, one floor per R code tested in both directions with and without load, the ratio figure of cm_code_floor, the 1 kOhm limit, the DC gain figures and their cause, and the locked iq_mismatch row, which at 1 MHz and the 10 MHz code measures mostly the match of the DC gains.

Review of the floorplan
-----------------------

The floorplan of *Biquad* (Floorplan) stacks one capacitor array for C1 and C2 over three slice arrays of single devices, so that the layout can meet the area row. A fresh reviewer read the specification, the plan's floorplan, the netlist's slices and capacitor sections and the kit's layout rules that the plan names, and worked by hand calculation from the kit's capacitance table without circuit simulation. Its findings, P1 to P7, and the fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
   * - P1
     - DP and DN tracks of a slice array on neighbouring Metal2 tracks couple 100 to 273 fF between INP and INN (I0 array), which adds to C1 and moves the cutoffs by -1.9 to -5.3%.
     - serious
     - Drains and sources reach tracks in the order DP, S, DN with an S track above, so that DP and DN never lie side by side.
     - The slice arrays' pex in ``signoff run signoff/primitives.toml``; the coupling on the biquad's layout is read in its extraction.
   * - P2
     - The wiring of the IS gate line VCM to VSS adds about 0.3 pF to the common-mode loop's pole and raises the overshoot at ff, 85 C, 1.08 V by 2.1 points, past the floor's margin.
     - serious
     - Gate tracks only under the rows that hold their bit, with an S track between any two gate tracks, and short gate nets. The floors are measured again with the IS gate line's extracted capacitance.
     - Open: make cmfloor on the extracted netlist, which belongs to the layout.
   * - P3
     - The merged array's buses were counted at about 30,300 um2, while its tracks and shields as the single arrays tile them come to 33,600 to 34,700 um2, which puts the total at 52,700 to 53,800 um2.
     - moderate
     - The sizing's floorplan estimate takes the merged array's tiled area, not the plan's figure.
     - The floorplan estimate's check in the sizing test.
   * - P4
     - A reference bank outside its slice array sees another gradient than the slices, and the mirror ratio moves with it.
     - moderate
     - The 16-unit reference banks of I0 and IF sit at the centre of their slice arrays.
     - The slice arrays' centroid check.
   * - P5
     - A Metal4 track of another section under a unit's bottom plate adds about 1.16 fF (0.93% of a unit) to the wrong net.
     - moderate
     - Each net's Metal4 track runs only under the columns that hold its units, and cap_ratio is measured on the extracted merged array.
     - cap_ratio and the dummy-neighbour check on the merged array in ``signoff run signoff/primitives.toml``.
   * - P6
     - The slices at the ends of a row lack a neighbour, and the S join carries the top code's current with an IR drop that differs between the halves.
     - minor
     - Every row ends in a dummy finger, and the S vertical is sized for the top code's current.
     - The slice arrays' drc and lvs; the S width in the design-rule table.
   * - P7
     - Metal3 strips wider than 10 um fall under the kit's wide-metal spacing rule.
     - minor
     - None needed in the plan: the spacing of the strips follows the kit's wide-metal rule where they are wider than 10 um, and drc checks it.
     - drc of the capacitor arrays in ``signoff run signoff/primitives.toml``.

The reviewer found sound the sum of the parts (49,409 um2), the centroids of bit 0, the absence of a rule against MIM over devices in the kit's deck, the choice of no Metal4 plane, the fit of the slice arrays under the capacitor array (about 18,000 um2 against 28,500 um2), the Metal1 and Metal2 routing of the slice arrays, and the latch-up reach.

Review of the changed floorplan
-------------------------------

With the tiled cells, the floorplan above came to 59,000 to 74,000 um2, over its 54,000 um2, because the parts beside the capacitor array needed columns of the array's full height. The plan was changed: the pairs, the switches and the side blocks moved under the array with the slice arrays, 5 um apart, and the MIM parts into a row beside it. A fresh reviewer read the specification, the changed plan, the netlist, the tiled cells with their boxes, the estimate's placement and the extracted wiring of the I0 slice array's drain net, and worked by hand calculation without circuit simulation. Its findings, S1 to S11, and the fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix taken
     - covering test or run, and status
   * - S1
     - The drain tracks of the I0 slice array put 0.51 pF on each node A, 7.3% of C1 per side at the 1x code, and the plane adds more. If the 5% allowance had to cover the plates as well, the tt table code at 10 MHz would move to about -7.3% and fail table_10.
     - serious
     - The allowance leaves out the array's own wiring (S12), and the stacked test cell shows that the slices under it add nothing to a unit's plates, so the allowance covers the wiring outside the array. The sizing now takes the drain wiring of the extracted I0 and IF slice arrays and what the plane adds over a track (stacked test cell), and gives the cutoff shift that the 5% leaves at each C code, -2.0% at C code 0 to +2.1% at C code 3 (*Sizing*, Extraction allowance). A per-node allowance and wider spacing of the drain tracks were not taken. They are settled against the extracted layout.
     - The sizing check of the extraction shift (within 2.5%); tests/test_stack.tcl holds the sizing's figures to the sign-off's extraction. Open: the table rows on the extracted layout.
   * - S2
     - The switches sat up to 220 um from the bus header, and 11 Ohm of route on a switch of 43 Ohm takes g Ron from 0.0499 to about 0.063.
     - serious
     - M1, M2 and the switches stand in one row under the bus header, so each section net reaches its bus in a few micrometres. The route resistance counts in the g Ron check once the layout is extracted.
     - The floorplan estimate's placement (tests/test_floorplan.tcl). Open: the g Ron check with the extracted routes.
   * - S3
     - About 17 nets had to leave the top shelf through 5 um gaps.
     - moderate
     - The row under the header holds the parts that the header's buses reach, and the slice arrays and side blocks lie above it, so node A, node B and the section nets stay short. A track count a channel is left to the layout.
     - Open: the layout's routing.
   * - S4
     - The area margin is 4.8 um a side. A supply ring of 5 um a side or a 15 um channel gives 54,199 um2, over the target and within the specification's 60,000 um2.
     - moderate
     - The 10 um channel carries the supply rails and the ports, and the estimate is stated without pads.
     - The floorplan estimate's check (at most 54,000 um2).
   * - S5
     - Under the bus header the Metal3 buses of node A, node B and the sections lie directly over the parts, so the strips are no shield there.
     - moderate
     - Only the pairs and switches, whose nets those buses are, sit under the header, and *Biquad* (Floorplan) names the exception.
     - The floorplan estimate's placement.
   * - S6
     - A slice array turned on its side runs tracks parallel to the gaps between strips, a few fF to the plates above.
     - minor
     - None yet: the stacked test cell holds the array unturned.
     - The rows stack_shield and stack_added on the stacked test cell. Open: the extraction of the biquad's layout.
   * - S7
     - VCM and VG2 run the full height of the block, up to 60 fF of VCM beside one output, 6% of one Cc.
     - moderate
     - The MIM row stands on the header's side, next to M2 and the outputs, and the side blocks under the array beside the slice arrays. Running VCM between OUTP and OUTN or between VSS shields is left to the layout.
     - Open: the layout's extraction.
   * - S8
     - XCG2 is one device of 36.5 um in the netlist against two squares of 25.81 um in the row, whose perimeter differs by 41%, so lvs fails. The Cc pins put the top plate on the outputs.
     - minor
     - The netlist holds the one capacitor array of C1 and C2 (XCAP) and the gate-line capacitor as two squares of 25.81 um (XCG2A, XCG2B). Cc keeps its top plate on the outputs. The dummy edge of each MIM cell joins its bottom plate at the top level, so that LVS drops the dummies as shorted.
     - Open: lvs of the biquad's layout.
   * - S9
     - The n-wells of node B are not extracted by the kit's Magic file, about 0.1 pF (an assumed order of magnitude).
     - minor
     - None yet.
     - Open: the extraction of the biquad's layout.
   * - S10
     - No supply grid or IR budget: about 3 mV of drop is 20% of the fold source's 14 mV of room.
     - minor
     - None yet. The slice arrays' S carries the top code within the kit's current density.
     - Open: the layout's supply grid.
   * - S11
     - The 8 IF units that feed the I0 reference and the I0 unit that sets VA lie in the side block, away from the arrays that they must match.
     - minor
     - None yet.
     - Open: the layout places them with their arrays.
   * - S12
     - Found after this review: with the drawn capacitor array in place of its schematic, the committed 5 and 10 MHz codes fail ±6% at tt; with every drawn part, the 1.5 and 2.5 MHz codes as well.
     - serious
     - None: circuit and code table unchanged.
     - Open: table_1p5, table_2p5, table_5 and table_10 on pending.

The reviewer found sound the 5 um spacing against the kit's n-well rules, the latch-up reach, the bias of the node-B n-wells, the heat, the packing and its arithmetic, the split of the gate-line capacitor, the reach of the MIM row and the static code logic.

Review of the floorplan from tiled parts
----------------------------------------

The estimate came to 57,419 um2 once it counted the five side cells and the wired bus row in place of the counted side devices and the separate bus parts, against its own target of 54,000 um2 (*Sizing*, Floorplan estimate). A fresh reviewer read the specification, the Ports and Floorplan sections of *Biquad*, the estimate with its table and sketch, and the tiled boxes, and worked by hand calculation and a packing search of its own, without the netlist, the cells or the sizing code. Its findings, G1 to G10, and the dispositions follow. None changes the estimate yet, and every fix belongs to the biquad's layout.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - severity
     - fix
     - covering test
   * - G1
     - With the bus header taken as 47.2 um high (from a square slot pitch), the parts above the bus row sit partly under the header's Metal3 buses, and with the floor raised over the header the block comes to 63,219 um2, over the specification's 60,000 um2.
     - serious as found, not confirmed
     - The slot pitch is 10.89 um by 12.925 um, and the array's box by hand puts the 27 buses in 15.54 um below the slots (tests/test_cap_array.tcl), so the bus row of 25.92 um is the taller and the parts above it do not reach under the header. The bus row itself reaches about 10.4 um under the lowest slots, whose Metal3 strips on VSS its Metal3 wires would short, as they would the header's buses (G7).
     - Open: a check that no part other than the bus row overlaps the header, and a bus row with no Metal3 inside the array's outline.
   * - G2
     - The eight IF units that feed the I0 reference lie in the loop's PMOS cell, away from the IF array, so a threshold gradient of 0.5 mV at gm/ID = 15 /V moves the I0 to IF ratio by about 0.75% and Q with it, a systematic error that cutoff_spread does not hold.
     - moderate
     - Place the feeders at the centre of the IF array with its reference (review S11).
     - Open: the layout's placement.
   * - G3
     - The R switches sit in the code cell under the array and the bias units in the bias row below the MIM row, so the master gate line and the three group gate lines run about 250 um through the side channel beside VCM, the M2 gate line and the outputs.
     - moderate
     - Draw the R switches at the ends of the bias rows, so that only R[1:0] and the IF reference leave the bias cell.
     - Open: the side cells.
   * - G4
     - A 5 um gap holds about 9 Metal2 tracks, and at least 16 bit and gate lines must cross from the code cell to the I0 and IF arrays, besides the drains of node A and node B, with shields about 15.5 um.
     - moderate
     - Count the nets and shields of each channel and size the gaps from the count, or take the drains of node A and node B out through the side channels (review S3).
     - Open: the layout's routing.
   * - G5
     - The n-well that M2 and the C2 switches of a half share on node B adds about 122 fF for an assumed well of 1,000 um2, 4.4% of C2 at the least C code, a cutoff shift of about -2.2% that differs between C codes, and its junction is nonlinear on a swinging node.
     - moderate
     - Add the wells of node B to the extraction allowance and to the bench netlist, each well no larger than its devices need (review S9).
     - Open: the extraction of the biquad's layout.
   * - G6
     - Seven parts have 645,120 orders and turnings, above the search's 200,000 trials, so its answer that a part does not fit is not proven and can send a part beside the array when a placement exists.
     - moderate
     - Search exactly over bottom-left stable places with repeated states dropped, or report whether the search was exhaustive and fail the estimate on a truncated answer.
     - Open: the estimate's packing.
   * - G7
     - The bus row is 5.5 um wider than the header on each side, and the M2 drains (OUTP, OUTN) run under the buses of node A and node B.
     - minor
     - Fold the bus row to the array's width, with the node-A buses over M1 and the C1 switches and the node-B buses over M2 and the C2 switches, and take the M2 drains out at the lower edge.
     - Open: the bus row.
   * - G8
     - Both Cc stand at one end of the MIM row, so one output runs about 80 um further to its Cc than the other.
     - minor
     - Place each half's Cc below its own M2, with the two CG2 squares between them.
     - Open: the layout's placement.
   * - G9
     - A Metal2 S track of 0.2 um and 100 um carries 48.6 uA spread over a row of 16 units, about 1.25 mV at the far end, 1.9% between the near and far units at gm/ID = 15 /V.
     - minor
     - Set the S track's width for a drop of at most 0.3 mV (about 0.8 um) or feed S from both ends (review S10).
     - Open: the slice arrays.
   * - G10
     - The text rounds the block to 183.6 by 312.8 um, the table mixes parts that add to the total with parts that lie within it, and the side cells' units (161) differ from the devices counted (151) without a word on the dummies.
     - minor
     - None yet.
     - None.

The reviewer found sound the estimate's arithmetic, the placement of the seven parts at the estimate's own floor, the need for the bias row (IF, I0, IS and the bias cell have no placement together under the array), the local mirror ratios, one centroid for the bias units, the latch-up reach and the well spacing, the current density of the slice arrays' S, the side channels' room for VCM, the M2 gate line and the bias lines, and the shielding by the VSS strips. Its levers by hand, on the estimate as it stands: the bus row folded to the array's width gives 53,950 um2, and with 5 um instead of 10 um between the MIM and bias rows 53,087 um2. Cc and CG2 built from 32 of the 58 dummy slots of the array's ring remove the MIM row and give 49,211 um2, but need the dummy-neighbour check to accept units of other nets beside the capacitors.

Biquad
======

The biquad is a fully differential current-mode Gm-C low-pass filter for 1.2 V with Q = 0.707 and a cutoff of 0.7, 1.5, 2.5, 5 or 10 MHz, set by the codes G, R and C. It is the common-gate biquad of *Design of a Baseband Section for LTE-Advanced Mobile Communication* (section 3.3.2) with a folded cascode, as *KAKTIL architecture* describes it (Circuit). The input current enters the source nodes A+ and A- of M1, and the output current leaves the drains of the folded cascodes M2. This description gives the ports of the block and the rules that its drivers, its loads and its benches must meet. The netlist and the benches tune, table, supply and capstep exist and run on the schematic (Netlist and benches); the layout does not exist yet. A rule that the sizing code checks is met in *Sizing*, and the status of every rule is in Status. A figure that names a deck comes from the study decks in bench/study (*Study decks*), which model the plan with ideal elements, and a figure that names *Sizing* comes from the sizing report. A figure marked as a hand calculation comes from the review of the changed plan (*Design review*, Review of the changed plan), and a figure that names the review of the sizing comes from *Design review* (Review of the sizing).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - port
     - direction
     - description
   * - INP, INN
     - in
     - Differential input current into the nodes A+ and A-, which sit at about 0.30 V DC. The driver must be DC-free (AC coupling, for example). From 0.1 to 3 times each cutoff, its admittance per side must have a real part of at most 1 uS and a capacitance of at most 50 fF (Input driver). A passive mixer cannot drive these inputs directly.
   * - OUTP, OUTN
     - out
     - Differential output current. The load must present at most 1 kOhm between OUTP and OUTN from DC to three times the cutoff, must leave the common mode free and must present at most 1 pF from each output to VSS. With 1 kOhm between the outputs and 1 pF on each, the 10 MHz cutoff falls by 0.36 to 0.40% and the 0.7 MHz cutoff by 0.01% (Common-mode load). The 1 pF limit is provisional.
   * - IREF
     - in
     - 10 uA bias reference current. IREF is constant over temperature in every bench. A code holds its cutoff only near the temperature at which it was found. A code found at 27 C fails ±6% at -40 C and at 85 C, so the codes must be found again as the temperature moves.
   * - G[6:0]
     - in
     - Transconductance code, CMOS levels. The legal codes are G >= 4, 6, 10 and 16 at R[1:0] = 0, 1, 2 and 3, below which the common-mode loop rings or is unstable (Legal codes).
   * - R[1:0]
     - in
     - Range code of the unit current, CMOS levels.
   * - C[1:0]
     - in
     - Capacitance code, CMOS levels.
   * - VDD, VSS
     - supply
     - 1.2 V +-10%.

The output current follows the input current at DC with a gain slightly below one (Input driver). The benchmark load is a 0 V source between OUTP and OUTN, which measures the differential current and leaves the common mode to the block. The benchmark driver is a current source with a 2 MOhm resistor between INP and INN, which is the admittance limit of 1 uS per side. Every bench that drives the inputs (tune, table, dr, twotone, mc and iq) includes that resistor, and tune and table also run with the inputs open (Input driver). The resistor draws no DC current, because both inputs sit at the same DC level. The closed-form equations of the sizing code must include the same shunt.

Input driver
------------

A driver shunt Rs per side at node A takes part of the signal current that the source of M1 would carry. With g1 = g2 = g and b1 = 0 the denominator of H(s) becomes

.. code-block:: text

   D(s) = C1 C2 s^2 + C2 (g + 1/Rs) s + g^2

so omega0 = g / sqrt(C1 C2) does not move and Q falls to sqrt(C1 / C2) g Rs / (1 + g Rs). Near omega0 the input impedance of node A is about 1/g (*Design of a Baseband Section for LTE-Advanced Mobile Communication*, section 3.3.2 C, equation 3.24), so the shunt matters unless it is large against 1/g. Near Q = 0.707 the -3 dB frequency falls by the same fraction as Q, to first order.

The DC gain lies below one by the output conductances of the sources. With gA the conductance at node A (the I0 slices and half the driver shunt), gB that at node B (the IF slices), g1 = gm1 + gmb1 and g2 = gm2 + gds2, one half in differential mode gives

.. code-block:: text

   vA / vB = (gB + g2 - gm1 + gds1) / (g1 + gds1)
   H(0)    = g2 / (gA vA / vB + gB + g2)

Node A carries signal at DC because M2 is stronger than M1 at the same current (g2 = 759 uS against gm1 = 470 uS at the 10 MHz code at tt), so gA costs gain as well as gB. The loss is largest at the high-current codes, where the slices' output conductances are largest.

.. list-table:: DC gain at the 10 MHz code, hand figure from the operating point of the netlist against the AC gain at 10 kHz
   :header-rows: 1

   * - corner (code C R G)
     - gA, gB (uS)
     - hand figure
     - AC
   * - tt (0 0 50)
     - 11.3, 4.7
     - 0.9854
     - 0.9854
   * - slow (0 0 71)
     - 13.2, 14.8
     - 0.9722
     - 0.9722
   * - fast (1 0 53)
     - 14.7, 4.3
     - 0.9868
     - 0.9868

tests/test_dc_gain.tcl repeats the tt row on the committed netlist against gain_dc_10 of the table bench and requires the two losses to agree within a factor of 1.2. The slow and fast rows come from the same operating-point deck run at those corners outside CI.

The smallest g is that of the 0.7 MHz setting, 375 uS x 0.07 x 2.5 = 65.6 uS at tt (*KAKTIL architecture*, Sizing budget at the 10 MHz setting). With the MIM capacitance 10% low at the fast corner it is about 59 uS. Q loses the fraction 1 / (1 + g Rs), so a loss below 2% needs g Rs >= 49, which is Rs >= 0.83 MOhm at 59 uS. The limit of 1 MOhm per side moves Q and the -3 dB frequency by 1.5% at tt (driver_rs.cir) and by 1.7% at 59 uS.

The rule is stated on the admittance of the driver per side, and not on its resistance, because a driver without a DC shunt can still load node A in the band. From 0.1 to 3 times each cutoff the real part must be at most 1 uS and the capacitance at most 50 fF. For example, 20 pF in series with 10 kOhm has no DC shunt, but at 0.7 MHz the real part of its admittance is 44 uS, two thirds of g, and it adds 11 pF beside C1 (hand calculation).

The margin of g Rs >= 49 assumes the 2.5x capacitor code at 0.7 MHz. A search at the fast corner that picked C = 1x for 0.7 MHz would run at g = 22 uS, where 1 MOhm costs 4.3% of Q, and with the rest of the Q budget Q would fall to 0.623 (hand calculation). The tune search therefore starts at the C and R codes that the table gives for each target and never lowers C. It raises C by one step while the G code that it finds lies below 46 (*Sizing*, Changes to the plan), which only raises g. The sizing code shows that each target is reached at each corner in that way (*Sizing*, Corners), and the sizing test holds min(g) x Rs >= 49 over all selected codes. The least g over the selected codes is 87.5 uS, so g Rs is 87.5 at 1 MOhm (*Sizing*, Checks).

Tune and table run each code with the 2 MOhm shunt and with the inputs open, and each figure is the worse of the two. The open input raises the cutoff by 1.5% at tt and by 4.7% at a code with C = 1x (hand calculation).

The study deck driver_rs.cir gives the following at the 0.7 MHz setting (C1 = 10.5 pF and C2 = 21 pF per side).

.. list-table::
   :header-rows: 1

   * - Rs per side
     - g (uS)
     - Q
     - -3 dB frequency (MHz)
   * - none
     - 65.6
     - 0.707
     - 0.703
   * - 1 MOhm
     - 65.6
     - 0.696
     - 0.692
   * - 15 kOhm
     - 65.6
     - 0.351
     - 0.280
   * - 2 kOhm
     - 65.6
     - 0.082
     - 0.058
   * - 15 kOhm
     - 117.3, re-tuned
     - 0.451
     - 0.700

The cutoff search does not repair a low shunt. At 15 kOhm it raises g by 79% to bring the -3 dB frequency back to 0.70 MHz, and Q reaches only 0.451, far below the band of the attenuation rows (Quality factor).

A passive mixer cannot meet the rule. Because it is bilateral, it presents at baseband the resistance of its switches plus the impedance of its RF side translated down (*Design of a Baseband Section for LTE-Advanced Mobile Communication*, section 4.2.2, equation 4.10). An RF node of about 100 fF is 1.6 kOhm at 1 GHz, and even an LNA with an ideal transconductance output therefore leaves kilohms at baseband. At 2 kOhm per side Q is 0.082 (driver_rs.cir). Holding Q at 0.64 would need g = 4.8 mS at the 0.7 MHz setting, 73 times the plan's g, and about 1 nF of capacitance (hand calculation). A baseband current buffer is therefore placed between the mixer and the filter (Next release). The specification is not changed.

Quality factor
--------------

The specification limits peaking from above only (0.5 dB, which a Q of about 0.86 reaches), and the cutoff search trims the -3 dB frequency to its target. A filter whose Q is low therefore passes all rows of the specification. The project adds the rows ``biquad:spec:att3x_min`` and ``biquad:spec:att3x_max``, which hold the attenuation at three times the -3 dB frequency of each selected code between 17.0 dB and 20.5 dB. These are the values of an ideal second-order low-pass at Q = 0.62 and Q = 0.78. The tune bench prints att3x_0p7, att3x_1p5, att3x_2p5, att3x_5 and att3x_10 at the codes it selects at each corner, and the table bench prints the same figures for the committed codes at tt. The peaking rows of the specification stay as they are.

The attenuation is the DC gain over the gain at three times the measured -3 dB frequency, in dB, and uses magnitudes only. Q is not read at the frequency where the phase is -90 degrees, because any extra pole makes that reading high. A pole at 20 times the cutoff reads +3.2% and one at 10 times +5.9% (hand calculation), and a true Q of 0.62 can then read 0.64. Tune and table also print q_0p7, q_1p5, q_2p5, q_5 and q_10, the Q of a second-order fit to the magnitude, which is reported and not gated. A self-test of the bench on an ideal biquad with an extra pole at 10 times the cutoff covers the measurement.

The magnitude of an ideal second-order H(s), evaluated in numpy, gives the following attenuation at three times the -3 dB frequency.

.. list-table::
   :header-rows: 1

   * - Q
     - attenuation at 3x (dB)
   * - 0.62
     - 16.97
   * - 0.64
     - 17.52
   * - 0.7071
     - 19.14
   * - 0.78
     - 20.52

The band of Q is 0.62 to 0.78, which is -12.3% and +10.3% from 0.707. The known errors of the plan that move Q are listed below with the estimates of the hand calculation. The sizing code derives the result from the closed form of this circuit (*KAKTIL architecture*, Circuit) with each conducting capacitor section behind the on-resistance of its switch, the output conductances at nodes A and B, and the driver shunt or the open input, and it keeps the attenuation at three times the cutoff at least 0.3 dB inside the band at every selected code and corner. It finds 18.83 to 19.69 dB, and the study bench, which adds the device capacitances, reads about 0.5 dB lower at the 10 MHz setting (*Sizing*, Corners and Second simulation).

.. list-table::
   :header-rows: 1

   * - source
     - change of Q
   * - body effect of M1, 5 to 10%, with the capacitor ratio sized once to restore it
     - up to +-2.5%
   * - switches of the capacitor array, one per section, each at the limit g Ron = 0.05
     - -2.5%, 80% of it from the C2 switches
   * - driver at the admittance limit, g Rs >= 49
     - up to -2.0%
   * - output conductances of I0 at node A and of IF and M2 at node B
     - about -2%, held in the closed form, and C1/C2 is sized with them (*Sizing*, Changes to the plan)
   * - parasitic capacitance that differs between nodes A and B
     - derived by the sizing code
   * - section weights within 0.5% (the primitives specification's cap_ratio row)
     - up to +-0.5%

The other listed estimates add up to -7.5% and +3.0% before the difference between nodes A and B. Ron is the on-resistance of one section switch, and g Ron <= 0.05 holds for each switch that conducts. Equation 4.8 of *Design of a Baseband Section for LTE-Advanced Mobile Communication* (section 4.1.3) describes another circuit and is not used for this term. Note that the same limit applied to the equivalent Ron of the whole array would lower Q by 13.4%.

The study deck low_q.cir re-tunes g at each capacitor ratio until the -3 dB frequency is 0.70 MHz and gives the following. The ratio 0.25 is the failing case of a low C1, and 0.3 is the ratio left when the 1x section of C1 is open at the 2.5x setting (Planted faults). Both pass the peaking rows and fail the attenuation rows.

.. list-table::
   :header-rows: 1

   * - C1/C2
     - Q
     - g re-tuned (uS)
     - peaking (dB)
     - attenuation at 3x the cutoff (dB)
   * - 0.5
     - 0.707
     - 65.3
     - 0.00
     - 19.1
   * - 0.25
     - 0.500
     - 71.8
     - 0.00
     - 13.5
   * - 0.3
     - 0.548
     - 69.2
     - 0.00
     - 14.9
   * - 0.4096
     - 0.640
     - 66.0
     - 0.00
     - 17.5
   * - 0.6084
     - 0.780
     - 65.9
     - 0.14
     - 20.5

Capacitor switches
------------------

A C1 switch is an NMOS at node A with its gate at VDD, and a C2 switch is a PMOS at node B with its gate at ground. The n-well of each C2 switch is tied to its node-B terminal, so its on-resistance has no body effect and does not depend on VDD. With the n-well at VDD, Ron at fs and -40 C with node B at 0.594 V rose from 483 Ohm at 1.08 V to 908 Ohm at 1.32 V (review of the sizing). Each switch is sized so that g Ron <= 0.05 at every code where its section conducts, at every corner of the sizing including ss at -40 C and sf and fs at -40, 27 and 85 C, with g taken 15% high. The largest g Ron of a conducting switch is 0.0499 (*Sizing*, Switches).

The statement of the plan that a C2 switch that fails to close shows as peaking (*KAKTIL architecture*, Circuit) is withdrawn. At 0.7 MHz an open 0.5x section of C2 gives 0.12 dB of peaking and 20.41 dB of attenuation at three times the cutoff, which pass the peaking row and the attenuation rows, and an open 1x section gives 0.495 dB of peaking. At slow and fast the search trims the cutoff error away (review of the sizing). An open section is found instead by a bench that steps C at fixed G and R and checks each ratio of the cutoffs, and the 0.5x section of C2 left open is a planted fault that this bench must catch (Planted faults).

Common-mode feedback and bias
-----------------------------

The output common mode is sensed with MOS devices only, by a difference-difference amplifier that compares OUTP and OUTN with VOCM (below). The amplifier drives the common gate line VCM of the active IS slices, and two MIM capacitors Cc of 26 um by 26 um (about 1.0 pF each) couple OUTP and OUTN to VCM. VOCM is about 0.23 to 0.35 V over the corners. The output window runs from the saturation of the sink to node B less the saturation voltage of M2. The sizing derives it from the gm/ID tables at every corner and selected code (*Sizing*, Corners), and an output common mode of 0.27 V lies at least 37 mV inside it, and at least 30.4 mV with the offset of the common-mode loop (*Sizing*, Checks).

A bias block turns the reference current IREF (10 uA into the block) into the gate lines of the I0, IF and IS slices, scaled by the range code R, and into the gate bias of M2. IREF enters a diode-connected NMOS bank of 10 bias units (4 um by 4 um each), whose gate sets 24 bias units that draw the IF reference current from a diode-connected bank of 16 IF units (the IF gate line). Eight IF units on that line feed the I0 reference, a diode-connected bank of 16 I0 units (the I0 gate line), so the I0 line follows the IF line at half its unit current. The unit current is therefore 0.75 uA at R = 1 (24 uA over 16 IF units, which carry twice the unit), set by whole ratios of units. The R code switches the gates of the 24 bias units in groups of 12, 6, 3 and 3 between the master's gate and VSS, so that the IF reference carries 24, 12, 6 or 3 uA for R = 1, 1/2, 1/4 and 1/8 (R[1:0] = 0 to 3); no switch is in series with a mirror device. One more bias unit feeds a diode-connected PMOS bias unit whose gate (VBP) sets the sources that do not scale with R.

The slices of I0, IF and IS are single devices of the sized unit without a cascode: node A leaves an I0 unit no room for one, the fold source has 14 mV of room at the top code at the slow corner, and the output window is the room of the IS sink (*Sizing*, Checks). The output conductances of the slices are in the closed form and the study bench. Each bit k has its own gate line for each source, shared by both halves: a switch joins it to the source's gate line when G[k] is 1 (a transmission gate for IF), and a second switch holds it at the off rail (VSS for I0 and IS, VDD for IF) when G[k] is 0. No switch is in the signal path.

Node A is held at VA by a loop and not by a replica. A replica of scaled copies of I0, M1, IF and M2 at one current density cannot follow the gate-source voltages of M1 and M2, which change with the code. The loop senses the common mode of A+ and A- on the gates of two PMOS devices, compares it with VA on two more that share their tail (a difference-difference input), and drives the gate line of M2, which carries a capacitance for the loop's dominant pole. VA follows the room that an I0 unit needs: it is the gate-source voltage of a diode-connected I0 unit fed 1 uA, less that of a wide NMOS source follower (80 um by 1 um) at 1 uA. An operating point of the netlist gives VA = 0.299 V at tt, 0.351 V at slow and 0.240 V at fast, and probes of the two devices alone give 0.24 to 0.35 V over the crossing corners, 73 to 108 mV above the saturation voltage of an I0 unit at every corner. The sizing's band of 0.30 +-50 mV for node A therefore holds at tt and slow and not at fast, where node A sits 60 mV low (*Design review*, Review of the biquad's bias, B1). The gate of M2 must leave the output device of the loop's amplifier 0.15 V. The bias block and the loop of node A together draw at most 40 uA. The bench feeds IREF from VDD, so the reference current is counted in the supply current.

VOCM is VA: the room that an IS unit needs lies within 6 mV of that of an I0 unit at every corner, so one reference serves both loops. The common-mode amplifier is a difference-difference input of four PMOS devices on one tail, which compares OUTP and OUTN with VOCM and draws at most 20 uA (1 uA in the netlist).

Common-mode loop
~~~~~~~~~~~~~~~~

The IS slices and the capacitors Cc form the second stage of a two-stage loop, with the amplifier as the first. Above the amplifier's zero (about 1.3 MHz) the capacitors carry the output common mode onto VCM with the ratio alpha = 2 Cc / (2 Cc + C_line), where C_line is the gate capacitance of the active slices, so the slices act as a diode of transconductance alpha gm_IS at the outputs and the output node is the only pole of the loop there. Below the zero, the output resistance of the amplifier is the DC path of VCM. With both halves counted together, Gs = 2 gm_IS, C = 2 Cc, Go and Co the conductance and capacitance of the output nodes (load included), gX and Cl those of VCM, and Gm the transconductance of the amplifier, the loop gain at the drains of the IS slices is

.. code-block:: text

   T(s) = Gs (Gm + s C) / [ (Go + s (Co + C)) (gX + s (Cl + C)) - s C (Gm + s C) ]

The last term is a local loop from the outputs through the amplifier, VCM and Cc back to the outputs. It is positive feedback, so at the codes of least current T has two poles in the right half-plane, its phase rises from 0 to about +260 degrees, and the loop is stable only while |T| stays above 1 where that phase passes 180 degrees. The closed loop is

.. code-block:: text

   s^2 [Co Cl + C (Co + Cl)] + s [(Gs - Gm) C + Go (Cl + C) + gX (Co + C)] + Go gX + Gs Gm = 0

which is stable while Gs > Gm, about 2 gm_IS > Gm. The DC loop gain is the amplifier's gain times the intrinsic gain of the slices, 65.1 to 67.5 dB, and the unity-gain frequency is alpha gm_IS / (2 pi (C_out + Cc (1 - alpha))) with C_out the capacitance of one output. The margin grows with gm_IS, so the least margins lie at the codes of least sink current.

The amplifier's tail is one VBP bias unit (1 uA), which puts the zero at about 1.3 MHz, the four input devices are 4 um by 1 um, and the mirror devices are 2 um by 6 um. With the former tail of 8 units and the same Cc the overshoot is 40% at the 0.7 MHz code at fast, so Gm must stay below a third of Gs at the least code. The long mirror devices hold the systematic offset of the output common mode against VOCM small (6.3 mV with 2 um devices), because the drain voltages of the mirror (CX, 0.25 to 0.29 V) and of its output (VCM, up to 0.44 V) differ. The loop is stable only above a least sink current, which differs between the R codes (Legal codes). The codes are set before operation: a change from the 0.7 MHz to the 10 MHz table code moves the output common mode by up to +130 mV, and it settles within 1 mV in 1 us at tt and 1.7 us at slow. No capacitor lies between VCM and VSS; with all G bits at 0 the amplifier holds VCM at 0 V. Each Cc has its bottom plate (Metal5) on the output, where its parasitic adds to the load, and not on VCM, where it would lower alpha.

An AC analysis of the loop broken at the drains of the IS slices (double injection, both halves in common) gives the figures below at the 0.7 MHz code at fast (ff, 1.32 V, -40 C). The candidates ran in probe decks from 1 kHz to 1 GHz with 2 um mirror devices, and the chosen loop's row comes from the cmloop bench of the sign-off.

.. list-table:: Candidate loops at the 0.7 MHz code at fast (G = 24, R = 1/8)
   :header-rows: 1

   * - loop
     - phase margin, 1 pF and no load (degrees)
     - unity-gain frequency, 1 pF (MHz)
     - DC loop gain (dB)
   * - the former loop, 6 pF from VCM to VSS, tail of 8 units
     - 1.9 and 11.3
     - 3.8
     - 61.6
   * - the amplifier's output current into a diode of 16 IS units at VCM, fed 16 units from the IF line
     - 57.8 and 4.5
     - 11.6
     - 36.6
   * - the same with a diode of 32 units
     - 78.7 and 26.0
     - 6.5
     - 30.8
   * - a trim group of 8 IS units a half on VCM, the 7-bit slices on a fixed line (a diode of 24 IS units fed 8 IF units)
     - 5.5 and unstable
     - 19.6
     - 51.4
   * - the same with 16 units a half
     - 2.0 and unstable
     - 17.5
     - 52.5
   * - the chosen loop, Cc from each output to VCM, tail of one unit, mirror devices 2 um by 6 um (cmloop)
     - 73.4 and 85.0
     - 6.4
     - 67.5

The diode keeps VCM at low impedance, but the gain from the amplifier to the slices must then stay low at every code, which costs 25 to 30 dB of DC loop gain, and the diode's pole on the gate line falls below the unity-gain frequency without load. A trim group leaves the amplifier's high output resistance driving the trim line, so its pole and the output pole remain a pair of low poles. The chosen loop keeps the DC gain of the former loop, saves 7 uA and about 2,800 um2 (the 6 pF capacitor and seven tail devices), and adds Cc (1 - alpha) to each output node. For a differential signal the currents of the two capacitors cancel at VCM, so each output sees Cc to an AC ground. This matters only through the load's differential resistance (Ports).

Legal codes
~~~~~~~~~~~

The sink's transconductance must exceed the amplifier's with margin (Common-mode loop). At the same sink current in units a code of higher R code spreads it over more slices at a lower current density, whose gm/ID is higher, so the least stable current in units falls as R falls, and each R code has its own least G. The cmfloor bench applies the least G of an R code (bench/cm_floor.inc) and the G below it, steps the common-mode current as cmfb does (below) into and out of the outputs with no load and with 1 pF, and prints the worse overshoot of each code. The floor of every R code is set by the crossing ff at 85 C and 1.08 V with the fast corner's MIM, where the sink's gm/ID is least against the amplifier's.

.. list-table:: Least legal G of each R code, worst overshoot (%), from make cmfloor (*Common-mode code floor*)
   :header-rows: 1

   * - R[1:0]
     - least G
     - units (G x 2^-R)
     - at the floor, tt / slow / fast
     - at the floor, ss at -40 C / ff at 85 C
     - G below, at ff at 85 C
   * - 0
     - 4
     - 4.0
     - 5.2 / 4.0 / 7.4
     - 4.1 / 11.2
     - 24.5
   * - 1
     - 6
     - 3.0
     - 6.0 / 4.8 / 8.3
     - 4.7 / 15.2
     - 24.9
   * - 2
     - 10
     - 2.5
     - 5.3 / 4.2 / 7.2
     - 3.7 / 16.1
     - 21.6
   * - 3
     - 16
     - 2.0
     - 6.4 / 5.4 / 8.0
     - 4.1 / 16.7
     - 20.04

Every G from the former floors (3, 5, 7 and 12) to four above them and a spread of larger G up to 127, the table's codes included, stay under 20% at tt, slow and fast (probe runs of the same transients). At ff at 85 C and 1.08 V the overshoot falls as G rises from the former floor to 28 at R[1:0] = 3, to 20 at 2, to 12 at 1 and to 8 at 0. With typical MIM, the floors, and the G below them at R[1:0] = 2 and 3, reach at most 18.9% at sf, fs and tt at -40 and 85 C and at ff at 85 C, each at 1.08 and 1.32 V (R[1:0] = 2, G = 9, ff at 85 C and 1.08 V), in copies of the signoff decks run outside signoff. The former rule of 1.25 units passed codes that ring: G = 2 at R[1:0] = 0 overshoots by 32 to 35% and G = 10 at R[1:0] = 3 by 22.5 to 23.8% at tt, slow and fast.

The row cm_code_floor holds the least G / floor over the codes that the tune search selects at each corner at 1 or more (1.5 at fast, G = 24 at R[1:0] = 3), and the code table's codes lie at 2.4 times their floors or more. CI runs R[1:0] = 3, whose floor has the least margin, at tt, slow, fast and the hot crossing (rows cm_floor and cm_floor_hot) and its code below at the crossing (row cm_floor_below, which shows that the floor is the least legal code); ``make cmfloor`` runs every R code at the three corners and the crossings ss at -40 C and ff at 85 C, both at 1.08 V. Nothing in the block holds a code above its floor: a code below it is outside the legal range, and the system that sets the codes must not apply it, not even during a search.

Common-mode settling
~~~~~~~~~~~~~~~~~~~~

The specification's cm_settling row allows at most 20% overshoot of the output common mode after a common-mode current step at the outputs, worst over the codes selected at that corner. The cmfb bench measures it at each such code as follows.

The step is 10% of the nominal IS current of the selected code, G x 0.75 uA x R / 10 with the unit current of the bias block (Common-mode feedback and bias), applied to both outputs at once with a 1 ns edge, once into the outputs and once out of them. It is computed from the codes because IS is an inner net that a bench cannot measure. At the 0.7 MHz table code (G = 38, R = 1/8) this is 0.36 uA per output, and at the 10 MHz table code (G = 50, R = 1) 3.75 uA (*Sizing*, Code table). A change of 10% in the sink current changes its transconductance by 5% in strong inversion and by 10% in weak inversion, so the loop stays close to its small-signal damping. The two directions show any asymmetry of the sink or the amplifier, and the figure is the larger of the two.

The output common mode is (V(OUTP) + V(OUTN)) / 2. Let d1 be the distance of the first peak from the final value, and d2 the largest distance past the final value on the opposite side after that peak. The overshoot is d2 / d1, and it is zero for a response that does not cross its final value after the first peak.

The final value is the output common mode of a DC operating point with the stepped current applied. The stop time of the transient is fixed in the deck and does not depend on the response, and the bench fails if the common mode at the stop time lies more than 1% of d1 from the DC value. A final value read at the end of the transient is not used. An error of 3% of d1 in it turns an overshoot of 20% into 23.7% or 16.5%, and a second bump on the same side as the first peak then scores 0% (hand calculation). Self-tests of the bench on ideal loops, one of them with a slow tail, cover the measurement.

With d1 of a few millivolts, d2 at the limit is below 1 mV, which the default tolerance of ngspice does not resolve well. The cmfb bench therefore runs with reltol = 1e-5 and, at the 10 MHz code, also with half the step, to show that halving the step moves the figure by less than one percentage point.

Each transient ends after 2,000 steps, and a settling run takes about 480, so that a ringing loop costs no more time than a settling one. A run that stops there is read on the record that it has: the overshoot is then d2 / d1 up to the last step, and the run fails unless the response has crossed its final value after its first peak, because in a decaying ring the first swing past the final value is the largest.

This figure needs no reference level. For a second-order loop it equals the classic overshoot exp(-pi zeta / sqrt(1 - zeta^2)) for a reference step and for a current step alike. The study deck cm_overshoot.cir gives 37.2% for both at zeta = 0.3, the value of the formula. The change of the final value cannot serve as the reference, because the loop returns the common mode close to where it started. On the same loop it gave 3915%, and a figure taken against VOCM gave 6.1%, which would pass a loop that overshoots by 37%.

Common-mode load
~~~~~~~~~~~~~~~~

The load may present at most 1 pF from each output to VSS (Ports). The cmfb bench runs each selected code twice, with no load capacitance and with 1 pF from each output to VSS, and reports the worse of the two. The capacitors Cc are sized so that both loads leave at least 60 degrees of phase margin at every selected code and corner (Common-mode loop).

Load capacitance lowers the unity-gain frequency of the loop towards its zero, so the margin falls with load: at the 0.7 MHz code at fast, from 85.0 degrees without load to 73.4 degrees with 1 pF (Common-mode loop).

A resistive load R_L between the outputs adds a pole to the differential path. For the differential signal the currents of the two Cc cancel at VCM, so each output sees all of Cc to an AC ground, besides its own capacitance and the load's 1 pF. With C_each that sum, the current divides between R_L and the capacitances with a pole at 1 / (pi R_L C_each), about 150 MHz at 1 kOhm, and the output conductance of the active slices and M2 takes a small part as well. The load bench drives 1 kOhm between the outputs with 1 pF from each output to VSS at the 0.7 and 10 MHz codes that the search selects, and prints the cutoff against the 0 V load and the common-mode overshoot with the load in place.

.. list-table:: The load bench, 1 kOhm between the outputs and 1 pF on each
   :header-rows: 1

   * - corner
     - cutoff shift at 0.7 MHz and at 10 MHz (%)
     - overshoot at 0.7 MHz and at 10 MHz (%)
   * - tt
     - -0.008, -0.363
     - 0.0002, 0.0000
   * - slow
     - -0.010, -0.389
     - 0.0001, 0.0000
   * - fast
     - -0.006, -0.404
     - 1.19, 0.0001

The row load_shift holds the shift within 1%, which leaves 5 of the 6 points of the cutoff window to the rest, and load_settling holds the overshoot at the specification's 20% of cm_settling. The resistor carries no common-mode current, so the overshoot equals that of cmfb with 1 pF. By hand at the 10 MHz code at tt (Cc = 1018 fF, C_each = 2128 fF, the rise of the output conductance from 5.6 to 6.4 uS through M2 included), a second-order low-pass at Q = 0.707 with that pole moves by -0.30%, against -0.36% on the bench; tests/test_load_bench.tcl holds the two within a factor of 1.4. At 1% THD the output current of 23.2 uA peak per half (slow) moves each output by 11.6 mV about its common mode in 1 kOhm.

The limit of 1 pF is provisional. The natural load is the input of a second biquad, which contains the drains of 127 sink slices, the sources of M1 and the bottom plates of the C1 sections and may come near 1 pF. The limit is derived from the extracted input of the biquad plus its wiring once that exists, and a larger limit needs a new cmfb run and loop analysis and may need larger capacitors Cc in the floorplan estimate.

Floorplan
---------

The layout stacks the capacitors over the current sources. Every part is a tiler primitive, and the sizing's floorplan estimate counts the tiled area of each (*Sizing*, Floorplan estimate).

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - place
   * - C1 and C2, 180 MIM units of 9.085 um in their sections, P and N halves
     - one capacitor array with one ring of dummy units
     - the centre
   * - the slices of I0 (NMOS 0.55/4), IF (PMOS 5.45/2) and IS (NMOS 0.3/2), 254 units each
     - three slice arrays, each in its guard ring and with tap bands within the latch-up reach
     - under the capacitor array
   * - M1, M2 and the capacitor switches
     - one wired bus row: M1 and the C1 switches a pair each in a substrate ring, M2 and the C2 switches a row a half, each in an n-well ring of its own (BP and BN)
     - under the array's bus header, 11.09 um wider than the array, so that the block is as wide as the bus row and its channels
   * - the code logic and its switches, the loop of node A and the common-mode amplifier
     - four side cells of rows of named nets, NMOS and PMOS apart, each in its guard ring
     - under the array, beside the slice arrays
   * - the IREF bias units, on one centroid in three rows of 13 slots
     - one side cell in a substrate ring, 164.72 um long
     - beyond the MIM row, because it is longer than the array is wide
   * - the two capacitors Cc and the capacitor on the gate line of M2
     - MIM units (the gate-line capacitor as two squares of its area, because a unit is at most 30 um on a side)
     - in a row beyond the channel on the side of the bus header, next to M2 and the outputs
   * - routing, the supply rails and the ports
     - a channel of 10 um around the array and the bus row and between the parts beside it, 5 um between the parts under it
     - around and under the array

A slice array holds the slices of one source for both halves. Bit k has 2^k units in each half, and a unit is one finger of the netlist's width and length, so the array holds 2 x 127 fingers in rows. Every finger's source is on S, its drain on DP or DN (its half) and its gate on Gk (its bit). Each bit of each half is placed in point-symmetric pairs of slots about the array's centre, so its centroid lies on the centre, except bit 0: its P and N units take the two slots beside the centre as one point-symmetric pair, so the centroids of P0 and N0 lie half a pitch either side of it, and so do the centroids of all P and all N slots within 1/254 of a pitch. Drains and sources reach Metal2 tracks above each row in the order DP, S, DN, and gates Metal2 tracks below it, only the gates of the bits that the row holds, with an S track between the row's drains and the gate tracks of the next row, so that no track of DP, DN or a gate line runs beside a track of another of them (review P1, P2). The tracks of a net join in Metal1 verticals at one end of the rows, and the tap bands join at the other end. Each row ends in a dummy finger. The verticals and the Via1 groups onto them carry the top code at 3.04 uA a unit, twice the IF unit's current at tt, within the current densities of the kit's technology LEF (1 mA/um on Metal1, 0.4 mA/um2 in Via1), and only the track that a row's columns reach joins the wide S vertical, so that the current of S takes one path. The slice array uses Metal1 and Metal2 only. The diode-connected reference bank of a source (16 units of I0 and of IF, *Common-mode feedback and bias*) sits at the centre of its slice array, so that the slices and their reference see one gradient (review P4).

In the one capacitor array, the sections of C1 fill the slots from the centre outwards and those of C2 the slots around them, so that every section is point-symmetric about the centre and the two capacitors meet along few units, and each net's Metal4 track runs only under the columns that hold its units (review P5); the cap_ratio row and the dummy-neighbour check hold on it. The capacitor array keeps its stack: the top plates on TopMetal1, the MIM, the bottom plates on Metal5, the tracks of the sections on Metal4 under each column, and a Metal3 strip under each column on SH. In the biquad SH is VSS, so the strips are the plane between the capacitors and the slices. A Metal4 plane was not taken, because the array's tracks run on Metal4, and a plane wider than 30 um needs slits in the kit's rules (Slt.c.M4), which the strips of one column (under 11 um) do not. The kit's rule deck names no rule against MIM, Metal5 or Metal1 to Metal4 over Activ or GatPoly (the MIM, Metal and slit rules of the maximal deck that signoff runs were read; the layout rules document is a PDF that could not be read as text here). A stacked test cell, a capacitor array over a slice array with SH on the slice array's S, must pass drc, lvs and pex, and its extraction gives the bottom-plate capacitance to the plane a unit, which sets the sizing's extraction allowance.

Every part under the array keeps its wiring on Metal1 and Metal2. Under the MIM units the array's Metal3 strips on VSS lie between the parts and the capacitors. Under the bus header the Metal3 buses of node A, node B and the sections lie directly above the parts, so only the pairs and switches, whose nets those buses are, sit there (review S5). The switches therefore reach their section buses in a few micrometres, and the route resistance of each section net, once the layout is extracted, counts in the g Ron check of the switches (review S2). The parts beside the array are the MIM devices, which cannot lie under the array's MIM, and the bias cell, which is longer than the array is wide. *Sizing* (Floorplan estimate) places the tiled cells of these parts and gives the area without pads, which must be at most 54,000 um2 (the specification's 60,000 um2 less 10%), and *Sizing* (Extraction allowance) gives what the drain tracks of the slice arrays add to node A and node B.

Planted faults
--------------

The following faults are added to those of *KAKTIL architecture* (Verification, Planted faults). Each is caught only by a rule of this description.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - fault
     - must fail
     - pending row
   * - the 1x section of C1 left open, in the layout source and the netlist alike
     - the attenuation rows of the cutoffs that use it (0.7 and 1.5 MHz, Q = 0.548 at the 2.5x code in low_q.cir), while the tt table codes there move only -0.8% at 0.7 MHz and -3.1% at 1.5 MHz and pass the table rows
     - netlist: caught by att3x_min; layout source: waits for the layout
   * - the 0.5x section of C2 left open, in the layout source and the netlist alike
     - the bench that steps C at fixed G and R (Capacitor switches), while the peaking and attenuation rows pass at 0.7 MHz
     - netlist: caught by capstep; layout source: waits for the layout
   * - both capacitors Cc of the common-mode loop shrunk to 5 um by 5 um
     - cm_settling, with and without load at every corner
     - netlist: caught by cm_settling

The shifts of the tt table codes for the open 1x section of C1 are those that the review of the sizing found for the sizing that it reviewed, and they supersede the -5.6% of *Design review* (Review of the changed plan, case C8). For the MSB capacitor section tiled as an LSB, the same review gave +12 to +16% by hand calculation, which superseded the +22 to +50% of *KAKTIL architecture* (Verification, Planted faults); on the netlist the MSB section of C1 alone moves the 1.5 MHz code by +1.9%, because Q falls with C1 (Netlist and benches), so neither hand figure holds for that fault. The sizing code must predict the shifts of each capacitor fault when the fault is planted, as it predicts -19.7% for one M1 at a quarter of its width (*Sizing*, Second simulation).

Netlist and benches
-------------------

netlist/kaktil_biquad.spice holds the biquad in kit devices only, with the tiler's one capacitor array of C1 and C2 (kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2) as a subcircuit, the gate-line capacitor as two squares of 25.81 um as the MIM row holds it, and no m= on a subcircuit of the project's own. The figures below come from ``signoff run signoff/biquad.toml`` on the schematic (the capacitor array as its schematic, as every other part), which has no wiring capacitance: the sizing added 5% of capacitance for extraction, so the schematic's cutoffs at the table's codes lie about 5% high.

.. list-table:: Codes selected by tune (C, R, G) and their cutoff errors (%), worse of shunt and open
   :header-rows: 1

   * - corner
     - 0.7 MHz
     - 1.5 MHz
     - 2.5 MHz
     - 5 MHz
     - 10 MHz
   * - tt
     - 3 3 36: +0.46
     - 2 3 69: -0.56
     - 2 2 67: +0.39
     - 0 2 71: -0.10
     - 0 0 48: +0.24
   * - slow
     - 3 3 50: +0.50
     - 2 3 98: +0.23
     - 2 2 97: +0.57
     - 0 2 102: -0.23
     - 0 0 71: -0.25
   * - fast
     - 3 3 24: +0.81
     - 2 3 46: +1.28
     - 3 2 57: +0.30
     - 0 2 46: +0.22
     - 1 0 53: -0.29

.. list-table:: Other figures of the schematic
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - row
   * - peaking at the selected codes (dB)
     - 0
     - 0
     - 0
     - at most 0.5
   * - attenuation at three times the cutoff, least to greatest (dB)
     - 18.32 to 18.95
     - 18.21 to 18.81
     - 18.45 to 19.10
     - 17.0 to 20.5
   * - Q fit, least to greatest
     - 0.672 to 0.693
     - 0.667 to 0.687
     - 0.677 to 0.699
     - reported
   * - largest change of the cutoff between shunt and open inputs (%)
     - 0.76
     - 0.69
     - 0.82
     - at most 2
   * - search runs for the five cutoffs
     - 23
     - 30
     - 39
     - bounded
   * - supply at the 10 MHz code (uA)
     - 200
     - 261
     - 222
     - at most 400
   * - capstep, largest deviation of a cutoff ratio (%)
     - +6.2
     - +5.9
     - +6.9
     - -10 to +10
   * - capstep, largest change of the attenuation (dB)
     - +0.31
     - +0.30
     - +0.33
     - -1 to +1
   * - dynamic range at the 10 MHz code (dB)
     - 58.14
     - 59.74
     - 59.17
     - at least 55 (stretch 60)
   * - integrated output noise, 10 kHz to 10 MHz (nA rms)
     - 28.06
     - 33.76
     - 29.03
     - 
   * - 1% THD peak per half (uA), and its fraction of the bias current per half
     - 16.03, 0.445
     - 23.18, 0.435
     - 18.66, 0.470
     - 
   * - in-band IIP3 (tones at 4.75 and 5.25 MHz), zero-to-peak input current of one tone (uA)
     - 197
     - 290
     - 228
     - printed only

The dynamic range is the output at 1% THD (rms) over the integrated output noise (rms); at tt it matches the sizing's study bench (58.1 dB), and the netlist's noise power at tt is 1.024 times the closed form's. The reference design's IIP3 of 13 dBm belongs to its voltage-mode filter in another node; twotone prints the current-mode figure above and, only to set it beside that number, its power in 50 Ohm (-30.2 dBm at tt). Over 40 mismatch samples at tt (mc), the cutoff of the 10 MHz table code has a mean of 10.282 MHz and a sigma/mean of 0.36% against the specification's 2%; the bias block's references set it (0.33% with mismatch on the bias references alone, 0.08% on the slices alone, in side runs of 100 samples). Two biquads (iq) differ by at most 0.0033 dB at 1 MHz over the same samples, against the stretch row's 0.1 dB. At 1 MHz, a tenth of the 10 MHz cutoff, that row measures mostly the match of the DC gains. Over 0.1 to 1 times the cutoff the two differ by up to 0.103 dB at the 10 MHz table code (sample 13, the only one above 0.1 dB there) and 0.255 dB at the 0.7 MHz table code (sample 29; 13 of 40 samples exceed 0.1 dB), because the spread of the cutoff moves the gain near the band edge: the 0.7 MHz cutoff spreads by 0.85% (sigma/mean over the same samples, row cutoff_spread_0p7, at most 2%), and two Butterworth responses 1% apart differ by 0.086 dB at the cutoff. The project's stretch row iq_band (0.1 dB, the largest over the samples and both codes) is missed on the schematic. The output common mode lies +1.74 mV from VOCM on average, with a sigma of 1.62 mV and at most +6.48 mV over the samples (mc), and +2.10 mV with a sigma of 1.55 mV over the 300 samples of ``make mc``. Its systematic offset over the selected codes (cmfb, without mismatch) runs from -0.53 to +2.16 mV at tt, -0.33 to +2.85 mV at slow and -0.73 to +1.47 mV at fast, and from -1.22 to +3.28 mV at ff, 85 C and 1.08 V (``signoff sim signoff/biquad.toml cmfb --corner fast --at temp=85 --at vdd=1.08``), largest at the 10 MHz code. Both benches read VA as v(xdut.va), so the layout must label VA in the top cell; the sizing's window check takes -1.22 to +3.28 mV plus three times 1.073 times the sigma of the 300 samples, its 95% upper bound (*Sizing*, Design inputs). A second draw of 40 samples alone would not do: the one before this netlist gave a sigma of 1.48 mV, this one 1.62 mV, and with its bound of 1.23 the second leaves a margin of about 29.9 mV. ``make mc`` runs the 300 samples (doc/mc_report.rst).

The table's codes at tt give +5.21, +5.60, +5.89, +4.18 and +2.92% for 0.7, 1.5, 2.5, 5 and 10 MHz against the limit of 6%. The margin at 2.5 MHz is 0.1% on the schematic; with the drawn capacitor array in place of its schematic, the 5 and 10 MHz codes fail the ±6% at tt, and with every drawn part in place of its schematic, before any routing between them, the 1.5 and 2.5 MHz codes fail it as well.

.. list-table:: Planted faults on the netlist
   :header-rows: 1

   * - fault
     - row that fails
     - figure with the fault (without it)
   * - the N half of C1's 1x section never switched in, so the MSB carries the LSB's 14 units
     - table_1p5 and capstep_att
     - +7.47% (+5.61%); -1.76 dB at tt (+0.31 dB)
   * - one M1 at a quarter of its width
     - table_10
     - -17.50% (+2.92%), a shift of -19.8% against the sizing's -19.7%
   * - C1's 1x section open
     - att3x_min
     - 14.14 to 14.34 dB (18.21 to 18.45 dB)
   * - C2's 0.5x section open
     - capstep
     - +40.1 to +43.6% (+5.9 to +6.9%), by hand +44% at C = 1 (+22% from the capacitance and Q rising to 0.87)
   * - both capacitors Cc shrunk to 5 um by 5 um
     - cm_settling
     - 40.0 to 67.1% without load and 91.5 to 2186% with 1 pF (slow, tt, fast; 0.00 and up to 1.19%); the runs that ring past 2,000 steps are read on their record

.. list-table:: Overshoot of the output common mode (cmfb), worse direction, no load and 1 pF on each output (%)
   :header-rows: 1

   * - corner
     - 0.7 MHz
     - 1.5 MHz
     - 2.5 MHz
     - 5 MHz
     - 10 MHz
   * - tt
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
   * - slow
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
   * - fast
     - 0.00 and 1.19
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00
     - 0.00 and 0.00

The common-mode loop meets the specification's 20% at every code and corner. The first peaks d1 are 3.4 to 15.4 mV, and halving the step at the 10 MHz code moves the figure by at most 3.1e-5 points. After its first peak the common mode returns to its final value without crossing it, except at the 0.7 MHz code at fast with 1 pF. The least phase margin of the loop (cmloop) is 81.0 degrees at tt, 72.5 degrees at slow (10 MHz code, no load) and 73.4 degrees at fast (0.7 MHz code, 1 pF), with unity-gain frequencies of 6.4 to 197 MHz, DC loop gains of 65.1 to 67.5 dB and gain margins where the phase passes 180 degrees of 14.0 to 30.1 dB (row cm_gain_margin, at least 10 dB). At the 0.7 MHz code at tt with 1 pF, the unity-gain frequency by hand from the operating point, alpha gm_IS / (2 pi C_out), lies within a factor of 1.4 of the AC figure, which tests/test_cm_loop.tcl checks (8.38 MHz by hand against 7.30 MHz on the committed netlist).

The MSB fault of C1 alone moves the 1.5 MHz code by only +1.9%, because Q falls with C1 and lowers the -3 dB frequency against f0; it fails the table row on the schematic only because that row already stands at +5.6%. The row capstep_att holds the attenuation over the C steps within 1 dB, which this fault moves by 1.8 dB.

Next release
------------

This section changes the next release of *KAKTIL architecture* (Next release). A baseband current buffer is placed between the passive mixer and INP and INN. Its input is a common-gate or regulated-cascode stage with an impedance well below the baseband resistance of the mixer, and its output meets the driver rule of Ports. Its current and noise are budgeted with the mixer. The capacitor array of the mixer sits at the buffer input and does not add to C1. The statement of the plan that the mixer's array and the filter's code table are sized together therefore no longer holds.

Status
------

.. list-table::
   :header-rows: 1
   :widths: 35 30 15 20

   * - rule
     - where it is checked
     - status
     - pending row
   * - driver admittance per side at INP and INN from 0.1 to 3 times each cutoff, real part at most 1 uS and capacitance at most 50 fF
     - the benches that drive the inputs (2 MOhm shunt), and the closed form of the sizing code
     - tune and table drive it on the schematic; the row driver_rs holds the change of the cutoff between shunt and open inputs within 2% (met on the schematic)
     - ``biquad:spec:driver_rs`` (layout)
   * - tune and table run with the 2 MOhm shunt and with the inputs open, and report the worse
     - tune (each corner) and table (tt)
     - met on the schematic
     - ``biquad:spec:driver_rs`` (layout)
   * - tune search from the C and R codes of the table, C raised by one step while G lies below 46 and never lowered, each target reached at each corner
     - the sizing test and tune
     - met in the sizing and by tune on the schematic
     - none
   * - min(g) x Rs >= 49 over all selected codes
     - the sizing test
     - met (87.5)
     - none
   * - no passive mixer at INP and INN, a baseband current buffer between mixer and filter
     - the mixer benches and the co-simulation of mixer, buffer and filter
     - open, not built yet
     - ``mixer:*``, ``rx:*``
   * - attenuation at three times the -3 dB frequency between 17.0 dB and 20.5 dB at each selected code, from magnitude only
     - project rows att3x_min and att3x_max on tune (each corner); table prints the same figures at tt
     - met on the schematic
     - ``biquad:spec:att3x_min``, ``biquad:spec:att3x_max`` (layout)
   * - Q from a magnitude fit reported and not gated, measurement covered by a self-test with a pole at 10 times the cutoff
     - tune and table, and the tests of bench/filter_measure.inc
     - built
     - none
   * - Q budget derived from the closed form, Ron per section switch, output conductances at nodes A and B included, at least 2% inside the band
     - the sizing code and the sizing test
     - met in the sizing (attenuation at three times the cutoff 18.83 to 19.69 dB against 17.3 to 20.2 dB)
     - none
   * - n-well of each C2 switch tied to its node-B terminal, g Ron <= 0.05 with g 15% high at every corner of the sizing
     - the sizing test
     - met (0.0499)
     - none
   * - an open capacitor section found by stepping C at fixed G and R, and not by peaking
     - capstep, rows capstep and capstep_att
     - met on the schematic
     - ``biquad:spec:capstep`` (layout)
   * - output window at every corner and selected code, VOCM at least 30 mV inside it with the loop's offset
     - the sizing test
     - met (30.9 mV)
     - none
   * - M2 gate leaves the output device of the amplifier of node A at least 0.15 V
     - the sizing test (with node A at 0.30 +-50 mV, not with VA per corner, *Design review*, B1)
     - met (0.232 V)
     - none
   * - each reference of the bias block at least 16 units
     - the netlist (16 units in each gate-line reference; the master of 10 and R groups of 3 units are smaller, *Design review*, B5), and mc with the bias block
     - met on the schematic at tt (sigma/mean 0.36% over 40 samples)
     - ``biquad:spec:cutoff_spread`` (layout)
   * - overshoot as d2 / d1, after a step of G x 0.75 uA x R / 10 in both directions
     - cmfb
     - met on the schematic
     - ``biquad:spec:cm_settling`` (layout)
   * - each transient ends after 2,000 steps; a stopped run is read on its record and fails unless it crossed its final value after its peak
     - cmfb, and its tests on the stand-in
     - built
     - none
   * - phase margin of the loop broken at the IS drains at least 60 degrees at every selected code, with no load and with 1 pF
     - cmloop, row cm_phase_margin
     - met on the schematic
     - ``biquad:spec:cm_phase_margin`` (layout)
   * - gain margin of the loop where its phase passes 180 degrees at least 10 dB at every selected code, with no load and with 1 pF
     - cmloop, row cm_gain_margin
     - met on the schematic (least 14.2, 14.1 and 14.0 dB at tt, slow and fast)
     - ``biquad:spec:cm_gain_margin`` (layout)
   * - selected codes at or above the least legal G of their R code (4, 6, 10 and 16)
     - tune, row cm_code_floor; the table's codes in tests/test_cmfb_bench.tcl and make cmfloor
     - met on the schematic (least 1.5 times the floor, at fast)
     - ``biquad:spec:cm_code_floor`` (layout)
   * - the least legal G of each R code under 20% and the G below it not, at the corners and the crossings ss at -40 C and ff at 85 C
     - make cmfloor for every R code; rows cm_floor, cm_floor_hot and cm_floor_below for R[1:0] = 3 in CI
     - met on the schematic (16.7% at the floor, 20.04% below it, at ff at 85 C)
     - ``biquad:spec:cm_floor``, ``biquad:spec:cm_floor_hot``, ``biquad:spec:cm_floor_below`` (layout)
   * - differential load of at most 1 kOhm up to three times the cutoff, with 1 pF on each output
     - load bench, rows load_shift (within 1%) and load_settling (at most 20%)
     - met on the schematic (-0.40% and 1.19% at worst)
     - ``biquad:spec:load_shift``, ``biquad:spec:load_settling`` (layout)
   * - cutoff spread of the 0.7 MHz table code, sigma/mean at most 2% over 40 samples
     - mc, row cutoff_spread_0p7
     - met on the schematic (0.85%)
     - ``biquad:spec:cutoff_spread_0p7`` (layout)
   * - gain difference of two biquads over 0.1 to 1 times the cutoff at most 0.1 dB (stretch)
     - iq, row iq_band
     - missed on the schematic (0.255 dB at 0.7 MHz); a stretch row gates nothing
     - none
   * - DC gain against the hand figure from the operating point
     - table prints gain_dc of each code; tests/test_dc_gain.tcl at tt
     - met (0.9854 against 0.9854)
     - none
   * - final value from a DC operating point, fixed stop time, failure if the end lies more than 1% of d1 from it
     - cmfb, and its tests on ideal loops with and without a slow tail
     - built
     - ``biquad:spec:cm_settling``
   * - reltol = 1e-5, halving the step moves the figure by less than one point
     - cmfb
     - met on the schematic at the 10 MHz code
     - ``biquad:spec:cm_settling`` (layout)
   * - common-mode load of at most 1 pF per output (provisional), cmfb and cmloop run with none and with 1 pF
     - cmfb and cmloop
     - met on the schematic
     - ``biquad:spec:cm_settling`` (layout)
   * - load limit derived from the extracted biquad input plus wiring
     - extraction of the biquad
     - not built yet
     - ``biquad:spec:cm_settling`` (layout)
   * - the capacitors Cc in the floorplan estimate
     - the sizing code
     - counted at their side of 26 um plus the MIM gap
     - ``biquad:spec:area``
   * - open 1x section of C1 fails the attenuation rows and passes the table rows
     - the fault entry c1_section_open
     - caught by att3x_min on the schematic
     - none
   * - both Cc shrunk to 5 um by 5 um fail cm_settling
     - the fault entry compensation_cut
     - caught by cm_settling on the schematic
     - none
   * - open 0.5x section of C2 fails the bench that steps C
     - the fault entry c2_half_open
     - caught by capstep on the schematic
     - none

Open items
----------

A passive mixer presents kilohms at baseband, about three orders below the 1 MOhm per side that the admittance limit of the inputs implies (Input driver). The plan holds only once the baseband current buffer of the next release meets the driver rule with its current and noise budgeted. The item is case C1 of the review of the changed plan in *Design review* and is held by the pending rows ``mixer:*`` and ``rx:*``.

The load limit of 1 pF per output stands until the extracted input of the biquad gives the derived figure (Common-mode load).

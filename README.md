# KAKTIL

KAKTIL is a library of hand-drawn SG13G2 leaf cells, written as Magic Tcl procedures that paint layers directly, and a Tcl tiler that assembles them into analog blocks. The first block is a tunable current-mode Gm-C biquad for a zero-IF LTE receiver: one fully differential biquad at 1.2 V with Q = 0.707 and a cutoff of 0.7, 1.5, 2.5, 5 or 10 MHz set by a digital code. A passive mixer and its co-simulation with the filter follow.

No kit device generator, PCell or kit cell draws any part of a layout. Every cell is built from source by `make` and signed off by the `signoff` command on the kit's DRC, LVS and extraction.

## Leaf cells

| cell | procedure | parameters | ports |
|---|---|---|---|
| MOS finger | `kaktil::mos_finger` in layout/leaf/mos_finger.tcl | type (sg13_lv_nmos or sg13_lv_pmos), W from 0.15 to 10 um, L from 0.13 to 10 um, tap (1 draws the body tie, 0 leaves it to a guard ring), left and right (1 draws the end dummy on that side, 0 ends the finger in its source or drain column) | D, G, S, and B with tap 1 |
| MIM unit | `kaktil::mim_unit` in layout/leaf/mim_unit.tcl | W and L from 1.14 to 30 um with at least 1.3 um2 of area, edge (1 draws the dummy edge, 0 leaves it to the array) | TOP (TopMetal1), BOT (Metal5), DUM (TopMetal1, with the edge) |
| guard-ring segment | `kaktil::ring_segment` in layout/leaf/guard_ring.tcl | kind (substrate or nwell), shape (straight or corner), length of a straight from 0.5 to 100 um | B (Metal1) |
| via array | `kaktil::via` in layout/leaf/via.tcl | from and to (metal1 to metal5, topmetal1), rows and cols from 1 to 16 (metals that are not adjacent give a stacked via) | A (the upper metal) |
| strap | `kaktil::strap` in layout/leaf/via.tcl | from and to (adjacent metals), length from 2 to 100 um, rows of vias from 1 to 4 | A (the upper metal) |

A MOS finger has one gate between two dummy gates on a shared diffusion. Each dummy has its gate and both diffusions on the source or drain strap beside it, so it is off and carries no current. A device narrower than 0.30 um gets a dog-bone diffusion at its contacts. The body tie is a substrate tap for NMOS and an n-well tap for PMOS. A finger without its body tie (tap 0) has the ports D, G and S only: its body is the substrate or its n-well, which a guard ring ties, so it is signed off inside a ring and its netlist is that of the ring cell. A finger without an end dummy ends in its source (left) or drain (right) contact column, and the port of that terminal is the column's Metal1.

A MIM unit is a cap_cmim with its bottom plate on Metal5 and its top plate on TopMetal1. The dummy edge is a frame of four MIM strips on the same bottom plate, with its own top plate DUM for the tiler to tie off.

A guard-ring segment is a tap diffusion 0.50 um wide (p+ on the substrate, or n+ in an n-well that encloses it by 0.24 um) with a row of contacts and Metal1 over its whole width. Its abutment box is the diffusion, and straight segments and 0.50 um corners abut on it into a closed ring with the contact space held across every joint. A via array paints every cut at the large-array space and sizes each metal pad for the cuts above and below it, the least width and the least area of the metal. A strap is a bar on two adjacent metals with rows of vias along it.

Every leaf cell carries an abutment box (the FIXED_BBOX property), and the tiler places cells so that the boxes of neighbours touch: the box of a MOS finger runs along the row between the centres of its two outer contact columns and across the row over the drawn cell, the box of a MIM unit is its outer MIM edge with half the gap between units on each side (0.90 um from the Metal5 rules, more where the top plate of a unit narrower than 1.48 um needs the TopMetal1 space), the box of a via array or a strap is its pad, and the box of a guard-ring segment is its diffusion.

The leaf cells read every design rule from the table of layout/rules.tcl, in nanometres, where the kit's rules stand under the kit's names (Cnt.a, M1.c1, TV1.d) and the project's choices and derived values under names that begin with kaktil. A choice, such as the 0.14 um from a contact column to a gate, is at or above the kit rule that it meets.

Vias, straps and guard-ring segments are wires, and `signoff`'s LVS refuses a schematic without a device. For these cells the LVS items are open on signoff/pending with a reason that starts with 'tool:', and check/wire_cells.tcl stands in: it extracts each cell in Magic and requires one net that carries the cell's one port.

Every length lies on the kit's 5 nm grid. A parameter out of range, off the grid, garbled or of an unknown type stops the build with a message that names the parameter and its limit, and no cell file is written.

The variants that are built are listed in layout/variants.tcl: the ends of every range go into CI (signoff/primitives.toml), and the middle values of the grid into `make sweep` (signoff/primitives_sweep.toml). Each variant has a netlist under netlist/ with its dummies as the layout draws them.

## Tiler

| primitive | procedure | parameters | ports |
|---|---|---|---|
| row | `kaktil::tiler::row` in layout/tiler/row.tcl | type, W and L of a finger, count of fingers from 1 to 16 | D (Metal2), G and S (Metal1) |
| pair | `kaktil::tiler::pair` in layout/tiler/pair.tcl | type, W and L of a finger, fingers per half from 1 to 16, multiplier (rows of the arrangement) 1 or 2, arrangement (id: interdigitated ABAB, cc: common-centroid ABBA), share (none, source, or gate for source and gate) | DA, GA, SA, DB, GB, SB (Metal2), a shared terminal once as S or G |
| cascoded mirror | `kaktil::tiler::mirror` in layout/tiler/mirror.tcl | type, W and L of the mirror finger, CW and CL of the cascode finger, fingers per unit from 1 to 4, multiplier (units of the reference) from 1 to 16, bits from 1 to 7 | S, G, R, CR, and Dk, Ck for each bit k (Metal2); B (Metal1) where the mirror carries tap bands |
| slice array | `kaktil::tiler::slice_array` in layout/tiler/slice_array.tcl | type, W and L of a finger, bits from 1 to 7, reference (diode-connected units) an even count from 0 to 16 | S, DP, DN, Gk for each bit k, and R with a reference (Metal1 on a net's widest vertical, Metal2 for a net of one track); B (Metal1) where the array carries tap bands |
| capacitor array | `kaktil::tiler::cap_array` in layout/tiler/cap_array.tcl | W and L of the MIM unit from 1.14 to 10 um, bits from 1 to 5, multiplier (units a half of the least section) from 1 to 16, base (units a half of the fixed section F) from 0 to 32, halves 1 or 2; at most 256 units besides the dummies | Ts and Bs of each section s (0 to bits-1, and F with a base), with P and N for halves 2, and SH (Metal3) |
| capacitor bank | `kaktil::tiler::cap_bank` in layout/tiler/cap_array.tcl | W and L of the MIM unit as for the array, a list of 1 to 4 capacitors, each {bits multiplier base} within the array's ranges, halves 1 or 2; at most 256 units of all capacitors besides the dummies | the array's ports of each capacitor n prefixed Cn_ (C1_T0P ... C2_BFN), and one SH (Metal3); a bank of one capacitor is the capacitor array of its parameters |
| side cell | `kaktil::tiler::side` in layout/tiler/side.tcl | part: code_nmos, code_pmos, bias_nmos, loop_nmos or loop_pmos | the biquad's nets of the part that leave the cell (Metal1 on the net's vertical, Metal2 for a net of one track) |
| stack | `kaktil::tiler::stack` in layout/tiler/stack.tcl | a built capacitor array and a built slice array in its ring, which it must cover | the slice array's ports and the capacitor array's, SH joined to S |
| bus row | `kaktil::tiler::busrow` in layout/tiler/busrow.tcl | the built cells of M1 (an interdigitated pair without shared terminals), M2, the C1 switches W10 and W11 (common-centroid pairs without shared terminals) and the C2 switches W20 and W21 (rows), each in its guard ring | INP, INN, BP, BN, OUTP, OUTN and the section nets C1S0P to C2S1N (Metal3, top edge), VG2, CB0, CB1, C0 and VSS (Metal2, left edge), C1 (Metal2, right edge) |
| guard ring | `kaktil::tiler::guard_ring` in layout/tiler/guard_ring.tcl | kind (substrate or nwell), the enclosed cell, spacing from the cell's box to the ring, loops (1 or 2) | the enclosed cell's ports, and B (Metal1) |

A row places tap-0 fingers on one diffusion, box to box, with every other finger mirrored, so each inner contact column is shared by two fingers and carries a source and a drain in turn. Only the two end fingers draw a dummy, each tied to the column beside it. The gates join on the fingers' gate bar below the row, the sources on a Metal1 bar above it, and the drains on a Metal2 bar through a Via1 on each drain column. All fingers of a row are in parallel.

Pairs and mirrors are drawn as rows of named nets (layout/tiler/net_rows.tcl). Every finger of a row is a tap-0 finger with its gate contacted below. Neighbouring fingers share a contact column where it carries one net for both, and elsewhere the diffusion breaks by one column's diffusion and Act.b, so only the row ends carry dummies. Drains and sources reach Metal2 tracks above each row and gates Metal2 tracks below it, one track a net and every track as long as the others, through a Via1 on each column or gate. A column that serves two fingers gets two cuts, so a device has one cut a finger on every terminal. A row may instead stack several cuts a finger along each column of a net, on a track of that net tall enough for them, and such a track keeps the wide-line space M2.e to the tracks beside it. Metal3 verticals at the ends join the tracks of a net that runs in more than one row. With the option verticals (slice arrays), Metal1 verticals right of the tap bands join them instead, in a given order and width with Via1 cuts across each vertical, the bands join in a Metal1 vertical at their left end, and a net's port lies on its widest vertical, so the cell uses no layer above Metal2. With the option stack (side cells), the verticals of nets whose tracks lie M1.e apart in height share one column. A row may share a net with the next row (row key shares): the net's last drain track of the row is then the last gate track of the next, so the two rows meet on one track of it, and a net on no other track needs no vertical.

A pair puts half A and half B in ABAB or ABBA order. A common-centroid pair with an odd count per half is tiled in two rows, AB over BA, and each row then holds that count of both halves, so each half has twice the count. The tracks of the two halves take turns in order from row to row, and the verticals of half A stand on the left and those of half B on the right. The stubs of both halves to one terminal reach the farther of that terminal's two tracks, so every stub of a terminal has one length, and each half's stub crosses the other half's track once.

A mirror has a reference group of the multiplier's units and a group of 2^k units for each bit k. A unit is the given count of mirror fingers from G and S to the unit's inner node and as many cascode fingers from that node to the group's output Dk (R for the reference) with the gate Ck (CR). The mirror fingers fill a grid in which every group is point-symmetric about the centre, so each group's centroid lies on it; the least bit takes the centre, the other groups fill point-symmetric pairs of slots row by row from the outer rows inwards, the largest first, so a row holds few groups and few tracks, slots left over are dummies on S, and fingers per unit must be even where the reference and the least bit both have an odd count. Each row of mirror fingers is followed by a row of their cascodes, and a tap band across the array follows as many such pairs as fit in 30 um, so no device lies beyond the 20 um latch-up reach of a tie. The bands are joined by a Metal3 vertical on the left and carry port B at the cell's left edge, where the guard ring joins them.

A slice array holds the binary-weighted slices of one current source for both halves. Bit k has 2^k fingers with their drains on DP and 2^k on DN, all on the gate Gk and the source S, and the reference fingers have gate and drain on R. The grid has an odd count of rows and an even count of columns. P0 and N0 take the two middle slots of the middle row, the reference the slots beside them, the slots left over (dummies on S) the start of the outer rows, and every half of every other bit fills point-symmetric pairs of slots row by row from the outer rows inwards, the largest bit first and its halves taking turns, so the centroid of every half of every bit and of the reference lies on the centre. The rows are islands of two fingers on a shared source. Above each row lie the tracks DP, S, DN and S, and R and S in the middle row; below it the gates of the row's bits and R, with S between any two, so no track of DP, DN, R or a gate lies beside a track of another, and places for more tracks keep the rows point-symmetric where the rows hold different counts. The verticals stand in the order DP, DN, R, G(bits-1) to G0, each followed by an S vertical, and the last S vertical is kaktil.source_vertical wide. Tap bands follow as in the mirror.

A capacitor array places MIM units (edge 0) on a grid inside a ring of dummy units, with both plates of every dummy on SH. Section s holds multiplier x 2^s units and F the base; with halves 2 each section is a P and an N half of that many units each. The units fill point-symmetric pairs of slots column by column, from the middle column outwards and each column from the bottom up, the least section first, so each section's centroid is the array's centre and a column holds few sections; with halves 2 one slot of a pair is P and the other N, P on the left in even columns. With halves 1 a section of odd count takes the centre slot, so only one section may be odd. Every slot is wired alike: the top plate comes down a TopMetal1 stub of the plate's width to a TopVia1 and a Metal5 bar across the slot, and the bottom plate reaches a Metal5 bar along its lower edge; a Via4 in each bar lands on the Metal4 track of its net. A column carries a track for each net that it holds, up to the top of the highest unit's bottom plate, so every unit of a section has its own top-plate track under its whole bottom plate; every top-plate track lies between two SH tracks, and a Metal5 line on SH lies between each bottom plate and the pad of the slot above; the tracks end on Metal3 buses below the array, which carry the ports. The buses are ordered T of P and B of N, SH, T of N and B of P (with halves 1: T, SH, B). A Metal3 strip under each column, tied to SH, shields the tracks and plates from what is routed beneath; TopMetal2 is left free.

A capacitor bank holds several capacitors in one array, inside one ring of dummy units on one SH, and is named by the bits, multiplier and base of each capacitor in turn (kaktil_caparray_w9p085_l9p085_b2_m7_f14_b2_m11_f22_h2 holds the biquad's C1 and C2). The sections of the first capacitor fill the slots from the centre as the array's do, and those of the next fill the slots around them, so every section of every capacitor is point-symmetric about the centre and two capacitors meet along few units. Taking the sections in turn by bit instead would set units of the two capacitors side by side across most of the array, and the plates of neighbouring units couple, which between two capacitors is a path between their nodes. A column carries tracks only for the nets of the units that it holds, so no track of one capacitor runs under a unit of another. The buses of each capacitor are ordered as in the array, with an SH bus between two capacitors, so that no bus lies beside a bus of another capacitor; every SH track joins each SH bus.

The router of layout/tiler/route.tcl places built cells by the lower left corner of their abutment box, mirrored left to right within the box where asked, and reads their port labels in the placing cell's coordinates. It draws straight wires of kaktil.route_width on Metal2, Metal3 or Metal4 and joins a port or a track to the metal above it with a line of cuts across the port's centre, the first cut on a given x and the others stepping left or right along the port, with a pad on every metal between. A pad has the endcap enclosure along the line and the least enclosure across it, and the least area of its metal unless a wire covers it. A line on a Metal1 port must lie on the port, and a line on a Metal2 port may run on past the port's end. Every shape carries its net, and the router fails where a shape lies closer than its layer's space to a shape of another net, the placed cells' shapes included (a cell's shape takes the net of a port that a line joined). A wire that carries a drain or source current of kaktil.route_branch (100 uA, the most that M1, M2 and a switch carry in a half) gets kaktil.route_cuts (7) cuts in every line, from the Via1 and Via2 current density of the kit's technology LEF over a V1.a square; a gate, a well or a substrate ring gets one cut. kaktil.route_width (0.29 um) holds a Via2 with its endcap on both sides and is above the width that the current needs on Metal2 and Metal3.

The bus row holds the parts of the biquad that lie under the capacitor array's bus header (*Biquad*, Floorplan). M1 stands on the differential axis with W10 on its left and W11 on its right, the space beside W11 made up to the width of W10. The parts on node BP (M2P, W20N and W21N, each a row in its n-well ring with the ring on its source) stand on the left and those on node BN on the right, mirrored about the axis, M2 nearest it, and kaktil.busrow_gap (5 um) lies between any two boxes. Each port reaches a Metal2 track through a Metal3 drop: drains, sources and wells a channel above the parts (INN, INP and node B), gates and substrate rings a channel below them (C0 and C1, CB1, CB0, VG2 and VSS), one track a net, with BP and BN on one track height either side of the axis. A line of drain or source cuts runs along its port away from every drop that crosses the port's height. The section nets, OUTP and OUTN go straight up from their drain to the top edge, node B leaves from M1's drops, INP from W10's and INN from W11's. The gate lines and VSS run from edge to edge, C0 to the left edge and C1 to the right edge. Where two mirror nets meet their ports or tracks at different heights, as DA and DB of a pair do, the drops of both reach the farther of the two, so both nets have one length. The C1 switches are pairs without shared terminals because the sources of W10P and W10N are INN and INP.

The bus row's parts carry the DC currents of the biquad at the top code (G = 127, R = 1) within the kit's current densities (Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, Via1 and Via2 0.4 mA/um2 over a V1.a square, so 14.44 uA a cut). M1 carries I0 and M2 carries IF less I0, 127 units of the sizing's 0.76 uA each, so 96.52 uA a half (kaktil.m1_branch and kaktil.m2_branch in the rule table); the capacitor switches carry none. A pair or a row variant takes the option current, the rule table's name of its current, and the tiler derives its Via1 cuts from it: the M1 pair stacks 7 cuts on each drain and source column on Metal2 tracks 2.75 um high, and the M2 row stacks 2 cuts on each drain column, which carries two of its ten fingers (19.30 uA), on a drain bar 0.70 um high. Without the option a pair or a row keeps one cut a finger. check/busrow_currents.tcl computes the current of every column, stub, cut stack and track of the M1 pair and the M2 row from the tiler's plan, and of every line of cuts, drop and track of the bus row from its drops (kaktil::tiler::busrow_drops): each net's drops and tracks make a tree from the net's port, a line carries the port currents beyond it, a drop or a track at most half the sum of the currents of its lines, and a net whose wiring closes a loop stops. The figures are compared with the technology LEF of the kit's standard cells. check/centroid.tcl and check/ring_check.tcl judge the parts, not the row: the centroid check reads a pair's ports, and the ring check finds the row's nine closed loops but requires every loop to enclose all the devices.

A guard ring wraps a built cell in a closed ring of segments, straights and corners abutted on their diffusion, sized from the cell's box, the spacing and the rule table. An n-well ring paints one n-well over the ring and the enclosed cell, so that a PMOS cell's well merges with it. check/ring_check.tcl reads the built layout in Magic and fails on any tap loop that is not closed. check/centroid.tcl extracts a flattened copy of a pair in Magic, assigns each device to a half by its drain and gate nets, and fails unless the centroids of the halves coincide within 10 nm (common-centroid) or lie one finger apart along the row within 10 nm and level across it (interdigitated). For a mirror it assigns each mirror device to its group through the cascodes on its inner node and fails unless the reference and the outputs, and every group with the array's centre, coincide within 10 nm. For a slice array (KAKTIL_SLICES, bits and reference read from the name) it assigns each device to a half of a bit by its gate and drain, or to the reference, and fails unless every group holds its count, every half of bits 1 and up and the reference lie within 10 nm of the centre of all groups, and the midpoint of P0 and N0 does. check/array_check.tcl extracts a flattened copy of a capacitor array, takes each MIM unit's section from its top-plate net (both plates on SH make a dummy), and fails unless every unit has a unit or dummy on its four sides and its four corners and the centroid of every section lies within 10 nm of the centre of all units.

A stack centres a capacitor array over a slice array. The slice array keeps its wiring on Metal1 and Metal2, under the array's Metal3 strips on SH, and a Via2 joins one S track to the strip above it, so that SH is the slice array's S. The stack bench (bench/stack.sp) drives the plates of the stacked test cell (one unit of 9.085 um over a one-bit NMOS slice array) and the drain track of its slices, against the same array and slice array alone, for the rows stack_shield (the plates to the slices' nets) and stack_added (what the slices add to the bottom plate) and for the sizing's extraction allowance.

The side cells hold the devices of the biquad that no other tiled part holds, drawn as rows of named nets with the biquad's net names and joined in Metal1 verticals, so that they use no Metal3 and can lie under the capacitor array. code_nmos and code_pmos hold the code logic (its inverters, nand and nor flattened, the inner net of a gate named as its instance and net, such as XRNAND_X) with the bit switches and the R switches. Each row holds one size: the IS switches of 4 um, the other NMOS switches of two bits at a time in islands on shared VBF, VB0 and VSS columns, the R switches with the nand, and the inverters and the nor. bias_nmos holds the 36 IREF bias units (0.6/10) in three rows of 13 slots in islands of two, with the PMOS bias unit XMP0 at the centre and the VA unit XVS above it. The diode units (10), the R groups C (6) and D (12) and three dummies are point-symmetric about the centre. The R groups A and B (3 each) are triangles that are each other's image, one and two slots right of the centre in the outer rows and three left of it in the middle row, whose offsets along the row cancel with the island breaks counted, so that every group but XVS has its centroid on the centre. IREF takes the last track above each bias row but the top one and the last below the next, so the rows meet on one IREF track and keep one pitch. loop_nmos holds the source follower XVY (8 fingers of 10/1), its diode XVX and the loads XAL, XAO and XCL, XCO, each pair on a shared VSS column. loop_pmos holds XFI, the four 8/4 devices on VBP, and the sense devices of each loop in one island in ABBA order, the input devices outside (XAA, XAB, XAD, XAC and XCA, XCB, XCD, XCC), so that the two halves of each have one centroid. The code and loop rows are ordered so that their verticals stack. code_nmos holds, from the bottom, the IS switches, the switches of bits 0 to 3, the inverters and the R switches with the switches of bits 4 to 6, the last two rows meeting on SRBB. code_pmos holds the nor, the nand with the inverters and the IF switches, the first two meeting on SRD, and loop_nmos holds the diode XVX below XVY, meeting it on VX. check/side_cover.tcl expands every side device of the biquad and every device of the side netlists into fingers (ng times m, each of w/ng) and fails unless both hold the same fingers with the same nets, type, W and L, B being VSS in a substrate ring and VDD in an n-well ring and a finger with gate and diffusions on one net a dummy that is left out.

The tiler's variants are signed off in their rings. Their netlists are written by netlist/generate.tcl from layout/variants.tcl and committed. The capacitor bench (bench/caparray.sp) holds the 5-bit array, the biquad's C1 array and the bank of C1 and C2 to the row cap_ratio: the capacitance of each section-half is the transcapacitance between its own T and B with every other port at AC ground, and its deviation is taken against the unit fitted over all section-halves of its capacitor (in the bank, C1 and C2 each have their own unit). The mirror bench (bench/mirror.sp) holds the 7-bit I0 mirror to the row mirror_ratio: 10 uA into R with G tied to R, the outputs together at mid-window, against the drawn ratio 127/16.

## Sizing

The biquad is sized as code in sizing/. sizing/gmid.tcl sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at the cornerMOSlv corners tt, ss, ff, sf and fs, at -40, 27 and 85 C, and writes the gm/ID tables of sizing/gmid. sizing/closed_form.tcl holds the transfer function and the noise transfers of the folded core, and the stacked form that reproduces the thesis's input-referred noise. sizing/size.tcl sizes the devices and the capacitor array from the tables, chooses the C and R codes of every cutoff across the corners, takes the G codes of the table from a schematic study bench of the folded core (sizing/core_bench.tcl, the only place with ideal bias and capacitors), sizes the capacitor switches, measures the output at 1% THD and the dynamic range of the 10 MHz setting at every corner on the study bench (2 MHz transients, FFT by bench/thd.py), and writes sizing/code_table.csv, sizing/sizes.csv and the report doc/sizing.rst. `make sizing` regenerates all of it. sizing/levers.tcl (`make levers`) re-runs the sizing with each rejected lever of the report changed and writes sizing/levers.csv, which the report reads. sizing/tiled_areas.tcl writes sizing/tiled_areas.csv, the cell, count and abutment box of every part of the floorplan from the layouts that `make` builds: the slice arrays, the bank of C1 and C2, and the pairs, rows and MIM units beside it at the netlist's sizes. The floorplan estimate places them, the slice arrays and pairs under the bank, and counts the devices that no tiled part holds from the netlist. CI re-runs the spot check of the tables and the whole sizing, and compares both with the committed files.

## Biquad

netlist/kaktil_biquad.spice is the biquad's netlist, of kit devices only (sg13_lv_nmos, sg13_lv_pmos and cap_cmim), with the tiler's one capacitor array of C1 and C2 as a subcircuit: the folded core, the 7-bit slices of I0, IF and IS switched at their gate lines, the capacitor switches, the bias block with the range code, the loop that holds node A, the common-mode feedback and the CMOS logic of the code inputs (doc/biquad.rst). `signoff run signoff/biquad.toml` runs its benches on the schematic until the layout exists:

| bench | deck | what it prints |
|---|---|---|
| tune | bench/tune.sp | at each corner, the code nearest each cutoff, searched from the table's codes, and its cutoff error, peaking, attenuation at three times the cutoff and Q fit, each the worse of the 2 MOhm driver shunt and open inputs, and the least ratio of a selected G to the least legal G of its R code (bench/cm_floor.inc) |
| table | bench/table.sp | the same figures at the committed codes of sizing/code_table.csv, at tt, and the DC gain of each code |
| supply | bench/supply.sp | the VDD current, the 10 uA reference included, at the 10 MHz code that the search finds at that corner |
| capstep | bench/capstep.sp | the cutoff and the attenuation at three times the cutoff as C steps at the G and R of the 0.7 MHz code |
| dr | bench/dr.sp, post bench/dr_post.tcl | at the 10 MHz code of the corner, the integrated output noise from 10 kHz to 10 MHz, the output at 1% THD of a 2 MHz tone from at most three transients (FFT by bench/thd.py), and their ratio dr_db |
| twotone | bench/twotone.sp, post bench/twotone_post.tcl | the in-band IIP3 at the 10 MHz code from tones at 4.75 and 5.25 MHz, for comparison only; no row reads it, so `signoff run` skips it and a test runs it with `signoff sim` at tt |
| cmfb | bench/cmfb.sp | at every code that the search selects at the corner, the overshoot of the output common mode after a common-mode current step of 10% of the IS current, in both directions, with no load and with 1 pF on each output (steps in bench/cmfb_code.inc, measure in bench/cmfb_measure.inc), and the offset of the output common mode against VOCM at each code |
| cmfloor | bench/cmfloor.sp | at the corner and an R code (at-value code_r), the same overshoot at the least legal G of that R code and at the G below it; `make cmfloor` runs every R code at the three corners and at the crossings ss at -40 C and ff at 85 C, both at 1.08 V, and writes doc/cm_floor_report.rst with bench/cm_floor_report.tcl |
| cmloop | bench/cm_loop.tcl, deck bench/cm_loop.sp | at every code that the search selects at the corner, the phase margin and the gain margin of the output common-mode loop broken at the drains of the IS slices, which it finds by their nets, with no load and with 1 pF on each output |
| load | bench/load.sp | at the 0.7 and 10 MHz codes that the search selects at the corner, the cutoff shift with 1 kOhm between the outputs and 1 pF from each output to VSS against the 0 V load, and the common-mode overshoot with that load |
| mc | bench/mc.sp | the cutoff of the 10 MHz and of the 0.7 MHz table codes and the offset of the output common mode against VOCM at the 10 MHz code, one mismatch sample a run (40 in CI; `make mc` runs 300 and writes doc/mc_report.rst with bench/mc_report.tcl) |
| iq | bench/iq.sp | two biquads, each with its own bias block from one reference, and their gain difference at 1 MHz at the 10 MHz table code, and the largest gain difference over 0.1 to 1 times the cutoff at the 10 MHz and 0.7 MHz table codes |

The decks share control lines: bench/biquad_ac.inc sets the code and runs one AC sweep, bench/biquad_both.inc runs it with the shunt and with open inputs, bench/biquad_search.inc searches G (and raises C while G lies below 46), and bench/filter_measure.inc measures the -3 dB frequency, peaking, attenuation and Q fit. The planted faults of the biquad are patches of the netlist in tests/faults (biquad_*.patch), listed in signoff/biquad.toml.

## Documents

doc/biquad.rst describes the biquad's ports and the rules that its drivers, loads and benches must meet, doc/sizing.rst is the generated sizing report, doc/mc_report.rst is the generated report of `make mc`, doc/cm_floor_report.rst is the generated report of `make cmfloor`, and doc/design_review.rst records every review of the plan with its failing cases, fixes and covering tests.

## Tools

| tool | version found | use |
|---|---|---|
| Magic | 8.3.629 | painting, GDS, extraction |
| Netgen | 1.5.321 | LVS, run by signoff |
| KLayout | 0.30.8 | the kit's DRC deck, run by signoff |
| ngspice | 45 | benches |
| Tcl with tcllib | 8.6.16, tcllib 2.0 | the leaf cells, the tiler and the tests |
| Python with numpy | Python 3.11.7, numpy 2.4.6 | the FFT of bench/thd.py, which .ci/run installs with pip |
| IHP SG13G2 open PDK | 0.3.0, under $PDK_ROOT/ihp-sg13g2 | models, Magic technology, DRC and LVS decks |
| signoff | 1.6c | the project's sign-off (required) |

`signoff` is the project's sign-off and a required tool. Its last line must read SIGNOFF PASS for anything to count as signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which is printed by CI, and is not a sign-off.

## Use

    make          # builds every layout and netlist from source into build/
    make test     # runs the tests and sign-off

`make sweep` signs off the middle values of the parameter grid, outside CI. `make mc` runs the mc bench over 300 mismatch samples at tt, outside CI, and writes doc/mc_report.rst. `make cmfloor` measures the least legal G of every R code, outside CI, and writes doc/cm_floor_report.rst. `make signoff` runs `signoff run signoff/primitives.toml` alone, and `make sizing` regenerates the gm/ID tables, the sizing and its report.

The tests live in tests/ (test_*.tcl, with inputs in tests/cases, files from elsewhere in tests/fixtures and planted faults in tests/faults). The runner closes with a line of the form `N passed, N failed`. A check listed in tests/cases/known_misses is a recorded miss that is reported but does not fail the run.

The specification is locked. signoff/primitives.limits.toml and signoff/biquad.limits.toml are unchanged copies, and signoff/pending holds every figure, cell and fault that is not met or not built yet.

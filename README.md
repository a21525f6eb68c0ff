# KAKTIL

KAKTIL is a library of hand-drawn SG13G2 leaf cells, written as Magic Tcl procedures that paint layers directly, and a Tcl tiler that assembles them into analog blocks. The first block is a tunable current-mode Gm-C biquad for a zero-IF LTE receiver: one fully differential biquad at 1.2 V with Q = 0.707 and a cutoff of 0.7, 1.5, 2.5, 5 or 10 MHz set by a digital code. A passive mixer and its co-simulation with the filter follow.

No kit device generator, PCell or kit cell draws any part of a layout. Every cell is built from source by `make` and signed off by the `signoff` command on the kit's DRC, LVS and extraction.

## Leaf cells

| cell | procedure | parameters | ports |
|---|---|---|---|
| MOS finger | `kaktil::mos_finger` in layout/leaf/mos_finger.tcl | type (sg13_lv_nmos or sg13_lv_pmos), W from 0.15 to 10 um, L from 0.13 to 10 um, tap (1 draws the body tie, 0 leaves it to a guard ring) | D, G, S, B |
| MIM unit | `kaktil::mim_unit` in layout/leaf/mim_unit.tcl | W and L from 1.14 to 30 um with at least 1.3 um2 of area, edge (1 draws the dummy edge, 0 leaves it to the array) | TOP (TopMetal1), BOT (Metal5), DUM (TopMetal1, with the edge) |
| guard-ring segment | `kaktil::ring_segment` in layout/leaf/guard_ring.tcl | kind (substrate or nwell), shape (straight or corner), length of a straight from 0.5 to 100 um | B (Metal1) |
| via array | `kaktil::via` in layout/leaf/via.tcl | from and to (metal1 to metal5, topmetal1), rows and cols from 1 to 16 (metals that are not adjacent give a stacked via) | A (the upper metal) |
| strap | `kaktil::strap` in layout/leaf/via.tcl | from and to (adjacent metals), length from 2 to 100 um, rows of vias from 1 to 4 | A (the upper metal) |

A MOS finger has one gate between two dummy gates on a shared diffusion. Each dummy has its gate and both diffusions on the source or drain strap beside it, so it is off and carries no current. A device narrower than 0.30 um gets a dog-bone diffusion at its contacts. The body tie is a substrate tap for NMOS and an n-well tap for PMOS.

A MIM unit is a cap_cmim with its bottom plate on Metal5 and its top plate on TopMetal1. The dummy edge is a frame of four MIM strips on the same bottom plate, with its own top plate DUM for the tiler to tie off.

A guard-ring segment is a tap diffusion 0.50 um wide (p+ on the substrate, or n+ in an n-well that encloses it by 0.24 um) with a row of contacts and Metal1 over its whole width. Its abutment box is the diffusion, and straight segments and 0.50 um corners abut on it into a closed ring with the contact space held across every joint. A via array paints every cut at the large-array space and sizes each metal pad for the cuts above and below it, the least width and the least area of the metal. A strap is a bar on two adjacent metals with rows of vias along it.

Vias, straps and guard-ring segments are wires, and `signoff`'s LVS refuses a schematic without a device. For these cells the LVS items are open on signoff/pending with a reason that starts with 'tool:', and check/wire_cells.tcl stands in: it extracts each cell in Magic and requires one net that carries the cell's one port.

Every length lies on the kit's 5 nm grid. A parameter out of range, off the grid, garbled or of an unknown type stops the build with a message that names the parameter and its limit, and no cell file is written.

The variants that are built are listed in layout/variants.tcl: the ends of every range go into CI (signoff/primitives.toml), and the middle values of the grid into `make sweep` (signoff/primitives_sweep.toml). Each variant has a netlist under netlist/ with its dummies as the layout draws them.

## Sizing

The biquad is sized as code in sizing/. sizing/gmid.tcl sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at the cornerMOSlv corners tt, ss, ff, sf and fs, at -40, 27 and 85 C, and writes the gm/ID tables of sizing/gmid. sizing/closed_form.tcl holds the transfer function and the noise transfers of the folded core, and the stacked form that reproduces the thesis's input-referred noise. sizing/size.tcl sizes the devices and the capacitor array from the tables, chooses the C and R codes of every cutoff across the corners, takes the G codes of the table from a schematic study bench of the folded core (sizing/core_bench.tcl, the only place with ideal bias and capacitors), sizes the capacitor switches, measures the output at 1% THD and the dynamic range of the 10 MHz setting at every corner on the study bench (2 MHz transients, FFT by bench/thd.py), and writes sizing/code_table.csv, sizing/sizes.csv and the report doc/sizing.rst. `make sizing` regenerates all of it. sizing/levers.tcl (`make levers`) re-runs the sizing with each rejected lever of the report changed and writes sizing/levers.csv, which the report reads. CI re-runs the spot check of the tables and the whole sizing, and compares both with the committed files.

## Documents

doc/biquad.rst describes the biquad's ports and the rules that its drivers, loads and benches must meet, doc/sizing.rst is the generated sizing report, and doc/design_review.rst records every review of the plan with its failing cases, fixes and covering tests.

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

`make sweep` signs off the middle values of the parameter grid, outside CI. `make signoff` runs `signoff run signoff/primitives.toml` alone, and `make sizing` regenerates the gm/ID tables, the sizing and its report.

The tests live in tests/ (test_*.tcl, with inputs in tests/cases, files from elsewhere in tests/fixtures and planted faults in tests/faults). The runner closes with a line of the form `N passed, N failed`. A check listed in tests/cases/known_misses is a recorded miss that is reported but does not fail the run.

The specification is locked. signoff/primitives.limits.toml and signoff/biquad.limits.toml are unchanged copies, and signoff/pending holds every figure, cell and fault that is not met or not built yet.

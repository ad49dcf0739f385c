# inert-carry

Sense Amplifier Based Logic (SABL) cells for IHP SG13G2. Every cell is a dynamic, differential stage whose supply charge per cycle does not follow the data, drawn in the kit's 3.78 um rows so that it sits beside sg13g2_stdcell cells in crypto blocks that must resist power analysis. The circuit style is the one of "A Dynamic and Differential CMOS Logic Style to Resist Power and Timing Attacks on Security IC's" (Tiri and Verbauwhede), sections II and III.

## Cells

| cell | function in evaluation | sites | layout | sign-off now |
|---|---|---|---|---|
| sabl_buf_1 | Y = !A_N, Y_N = !A (RO pair in, RZ pair out) | 6 | klayout.db generator | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, spec (NED 0.0021, mismatch 1.16 %) |
| sabl_xor2n_1 | Y = A ^ B, n-type, CLK high evaluates, RO outputs | 22 | klayout.db generator, shared n-type stage | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, spec (NED 0.0130, mismatch 0.27 %) |
| sabl_and2n_1 | Y = A & B, n-type with the enhanced DPDN (pass gate on the S side, load dummies on S_N), RO outputs | 24 | klayout.db generator, shared n-type stage | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, spec (NED 0.0058, mismatch 0.27 %) |
| sabl_xor2p_1 | Y = A ^ B, p-type, CLK_N low evaluates, RO inputs, RZ outputs | 22 | klayout.db generator, shared p-type stage | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, spec (NED 0.0124, mismatch 0.13 %) |
| sabl_dff_1 | Q = D sampled at the falling edge of CLK, released at the next rising edge; RZ pairs in and out | 46 | klayout.db generator, both shared stages under the cell's own names | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, spec (NED 0.0098, mismatch 1.06 %); setup, hold, least pulse widths and least period from our own bench |

The kit's sg13g2_xor2_1 is 8 sites (16 with sg13g2_xnor2_1 for both polarities, 9 for sg13g2_and2_1 with sg13g2_nand2_1), and under the same energy bench its NED is 1.00. The kit's sg13g2_dfrbpq_1 is 27 sites; our flip-flop releases Q 7 % sooner at typical and 2 % at slow (doc/characterisation.md, "The flip-flop"). NED and mismatch are the worse corner of the signoff run in doc/energy.md. The Liberty covers tt 1.2 V 25 C and ss 1.08 V 125 C only. It does not bound sabl_dff_1 at ss, 1.08 V and -40 C, where the flip-flop releases Q later than the slow Liberty says. Everything else the plan asks for stands on signoff/pending.

## Set-up

The project needs, on the machine (none of them is in this repository):

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command, a tool of the machine; `signoff help` lists its checks |
| ngspice (45) | characterisation, the energy benches and the cross-checks, and signoff's own runs |
| Magic and Netgen | extraction and LVS inside signoff |
| KLayout's Python module in `$PYTHON_EXE` | the layout generator and the tests; the venv in build/ sees that Python's packages |
| the IHP SG13G2 kit under `$PDK_ROOT` | rules, layer map, models and kit cells |
| make 4.3 or newer | grouped targets; .ci/run installs make where it is missing |

Export both variables before anything else, for example `export PDK_ROOT=/path/to/pdks PYTHON_EXE=/path/to/python3`; make and every Python command read them, and they are not guessed.

Two commands:

```
make          # builds the venv, every cell's GDS and LEF, the extracted netlists, the characterisation, the Liberty and the Verilog, into build/
make check    # unit tests, the second simulation of the Liberty, the energy bench's cross-checks, then the whole sign-off
```

`make` runs the whole characterisation and the flip-flop's setup and hold bench, which are most of its time (doc/characterisation.md, "CI time"). Every build step is a file target on its inputs, so `make check` after `make` reuses what is current and rebuilds only what a changed source reaches; a clean clone builds everything. `make check` is the test command: .ci/run installs make where it is missing, runs `make check`, prints each step's time beside its allowance with the projection for nine cells (python -m sabl.budget), prints signoff/pending and exits with the status of `make check`.

`make check` exits 0 when signoff's last line is `SIGNOFF OPEN`: every failure then stands on signoff/pending, which lists everything not met yet. Only a last line of `SIGNOFF PASS` from `signoff run signoff/sabl.toml` is signed off.

`make lef` copies the rebuilt LEF views into lef/, `make lib` the rebuilt Liberty into lib/ and `make views` the rebuilt Verilog models into cells/NAME/; signoff's rebuilt check compares each committed view with the one rebuilt. The Verilog takes its specify delays from the committed typical Liberty, so run `make lib` before `make views`. `make energy-early` runs every energy bench at both corners with inputs valid before CLK rises as well, into build/energy-early/; those figures gate nothing and are not part of `make check`. `make lclayout-trial` reruns the LibreCell trial of doc/lclayout.md in a venv of its own (lclayout 0.0.18 with klayout 0.29.12); it is not part of `make check`.

## Layout

- `sabl/tech.py` holds the SG13G2 layout rules by rule name, the kit's template and layer numbers, and the names lclayout reads from a technology file.
- tests/test_tech.py compares every rule value with the kit's KLayout deck (rule_decks/sg13g2_tech_default.json; M2.c1, which that file lacks, from the report text of sg13g2_maximal.drc) and every layer number with the kit's sg13g2.lyp, all read under $PDK_ROOT.
- `cells/NAME/NAME.cdl` is the schematic, written directly in CDL. `cells/NAME/NAME.toml` places its devices on a 0.255 um half pitch and lists the wires, pads and pin bars.
- A gate's description names its sense stage (`[stage]`, kind and first column). A cell with two stages, the flip-flop, lists them as `[[stage]]` entries, each with its own net and device names (`nets`, `devices`); their tracks resolve to heights inside each stage, each mirrors about its own axis, and their output pins become plain bars unless `pins = true`. sabl/layout/stages/ntype.toml describes the n-type stage once for every n-type gate, and ptype.toml its dual for every p-type gate: precharge (or predischarge) pair, cross-coupled pair, always-on device and output pins, with the joins for S, S_N and the clock line. The cell's own description holds its network, its foot, its input and clock pins and the joins. Each device's W and L come from the CDL, and a gate longer than 0.13 um widens its column and moves every later one. The generator refuses a stage device missing from the schematic or placed by the cell, a foot that is not clocked by the stage's clock or that the cell does not place, a track, mirror or axis that the cell and the stage give differently, and diffusion that does not fit the cell's width.
- The CDL reader refuses a port without a `*.PININFO` direction and an entry that names no port; the LEF takes every pin direction from the schematic.
- `python -m sabl.layout.generator cells/NAME` reads both, draws the cell in the kit's template (rails, ties, NWell, pSD) and writes the GDS and the LEF. It refuses a device that is not placed, a width that differs from the schematic, a device with m other than 1 (each parallel device gets its own CDL line), and a pin that is off the six pin tracks or shorter than 1.1 um. The LEF writes Metal1, Via1 and Metal2: pin nets' shapes in their PORT, every other net's in OBS.
- `python -m sabl.dpdn CDL` walks every complete differential input through a cell's DPDN (NMOS, conducting on the high rails) or DPUN (PMOS, conducting on the falling rails of RO inputs) and fails when an inner node or the foot Z reaches neither sense node. A node hung only on Z passes, because the branch that conducts joins Z to a sense node; an input at which no branch conducts leaves Z open and fails. `--function cells/NAME/function.toml` also compares each output's branch with the drawn network at every rail assignment the legal expression admits, spacer included, and fails a branch that conducts where the network is open or the reverse. For the flip-flop, whose networks are gated by inner pairs, `--function` is needed: its function.toml names the pair of each stage's network (`networks`), and each network is walked on its own.
- `python -m sabl.wiring NETLIST Y:Y_N ...` sums the extracted capacitors on each net of a pair and prints |C1 - C2| / max(C1, C2), wiring only. It reads the netlists that signoff's pex check leaves in build/signoff/sabl/netlists/.

## Characterisation and models

- `cells/NAME/function.toml` gives each cell's logic: an n-type cell's DPDN branch per rail (its Liberty function is `!(CLK & branch)`), a p-type cell's DPUN branch per rail written on the falling input rails (`!CLK_N & branch`), a static cell's function per output, the flip-flop's ff group (`clocked_on`, `next_state`) with Q = `CLK & IQ` and Q_N = `CLK & IQN`, and the legal input expression, which equals the `legal` key of signoff/sabl.toml.
- `python -m sabl.characterise` runs ngspice on the netlists of `signoff extract` (build/extracted/) at each corner of the limits file: five runs a cell and corner, one a slew, hold the 25 grid points (5 slews by 5 loads) as copies that go through every arc and side state in turn; n-type cells add each arc and side state alone from a long precharge, at the grid's four corners and, for the cycles whose corners come within 0.5 % of the running-clock table, at the other 21 points in one more run a cycle, and the evaluation tables keep the larger figure; one more run holds the leakage states and pin capacitances. Runs go in parallel up to `--jobs`, and each run prints a line as it starts and ends.
- `python -m sabl.flipflop` is the flip-flop's own bench, since signoff does not simulate its setup and hold: from build/extracted it sweeps the data offset (a driver XOR and buffer on a shifted clock, or on CLK itself for the least high time and period) as copies in one ngspice run, refined once, and writes setup and hold per D rail and edge, the least CLK high and low times and the least period, the late-D case and a two-flip-flop chain with the second clock 200 ps late into build/flipflop/sabl_dff_1/CORNER.json. `--check-liberty LIB` fails a Liberty whose constraints differ from those figures or whose hold slack for the chain disagrees with the simulation; `make` runs it on each Liberty it writes.
- `python -m sabl.liberty` writes lib/sabl_typ_1p20V_25C.lib and lib/sabl_slow_1p08V_125C.lib and refuses a missing, garbled or non-positive figure; the flip-flop's constraints come from build/flipflop. `python -m sabl.verilog` writes the models; `python -m sabl.verilog --check` compares every specify delay with its Liberty entry.
- `python -m sabl.crosscheck [--corner NAME]` repeats every leakage state and the energy of one arc (sabl_xor2n_1, CLK to Y; sabl_dff_1, CLK to Q at both edges) in single-cell decks and compares them with the committed Liberty; `make check` runs it at both corners.
- doc/characterisation.md gives the conditions, the figures, the kit comparison, the second simulation, the run times and what signoff's arcs check found.

## Energy and balance

- `python -m sabl.energy CELL` runs a cell for 64 counted cycles of a de Bruijn sequence, driven by our own extracted cells with inputs arriving after CLK rises (the spec figures), four sg13g2_inv_1 inputs on each output, and prints energy per cycle, NED, NSD, the rail split and the output pair's mismatch. signoff runs it as the benches `xor2n`, `and2n`, `xor2p`, `dff`, `buf` and `kit_xor2` (sg13g2_xor2_1 under the same bench); the flip-flop takes the one-input sequence B(2,6) and its Q carries the D of the cycle before; the p-type XOR takes its driver XORs' RO pairs straight, with CLK_N the complement of CLK and judges the locked spec rows; `--corner NAME` runs it outside signoff on the netlists of `make extract`, and `--early` adds a run with inputs valid before CLK rises (`make energy-early`).
- `python -m sabl.energy_crosscheck` (in `make check`) adds ideal loads to the XOR's rails and compares the energy with C VDD^2, and extracts a copy of the XOR with one Metal2 wire 2 um longer against the kit's per-area and per-length capacitance.
- tests/faults/ holds the planted faults that signoff's faults check applies to a copy: a doubled load on one XOR rail (caught by the NED row), A and A_N swapped on the XOR (caught by logic), and the AND-NAND's MNA_N moved back to S-Z (caught by python -m sabl.dpdn; its NED entry is not caught and stands on signoff/pending as a listed miss, as the plan expected).
- doc/energy.md gives the bench's conditions, the figures per corner and input timing, the XOR's balancing before and after, the cross-checks and the faults.

## Repository

| folder | contents |
|---|---|
| sabl/ | technology module, CDL reader, DPDN check, wiring sums, layout generator and LEF writer, sizing bench code, characteriser, the flip-flop's setup and hold bench, Liberty and Verilog writers, energy bench and its cross-checks, the CI time budget |
| cells/ | schematics, placement descriptions, logic descriptions, Verilog models, sizing notes with their benches |
| lef/ | committed LEF views, written by the generator |
| lib/ | committed Liberty, written by python -m sabl.liberty |
| signoff/ | sabl.toml, the locked limits and the pending list |
| tests/ | unit tests; cases/ holds our own inputs, faults/ the planted fault patches |
| doc/ | design review table, the characterisation and energy notes and the lclayout trial report |

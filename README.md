# inert-carry

Sense Amplifier Based Logic (SABL) cells for IHP SG13G2. Every cell is a dynamic, differential stage whose supply charge per cycle does not follow the data, drawn in the kit's 3.78 um rows so that it sits beside sg13g2_stdcell cells in crypto blocks that must resist power analysis. The circuit style is the one of "A Dynamic and Differential CMOS Logic Style to Resist Power and Timing Attacks on Security IC's" (Tiri and Verbauwhede), sections II and III.

## Cells

| cell | function in evaluation | sites | layout | sign-off now |
|---|---|---|---|---|
| sabl_buf_1 | Y = !A_N, Y_N = !A (RO pair in, RZ pair out) | 6 | klayout.db generator | drc, abutment, lvs, pex, lef, original, rebuilt |
| sabl_xor2n_1 | Y = A ^ B, n-type, CLK high evaluates, RO outputs | 22 | klayout.db generator | drc, abutment, lvs, pex, lef, original, rebuilt |

The kit's sg13g2_xor2_1 is 8 sites. Everything else the plan asks for stands on signoff/pending.

## Set-up

Two commands:

```
make          # builds the venv and every cell's GDS and LEF from source, into build/
make check    # unit tests, then the whole sign-off
```

`make check` is the test command: .ci/run installs make where it is missing, runs `make check`, prints signoff/pending and exits with the status of `make check`. The Makefile prints each step's wall time.

The project needs these tools on the machine: `signoff` (the project's sign-off command), KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen (used by signoff), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/sabl.toml` is signed off; `SIGNOFF OPEN` means every failure stands on signoff/pending.

`make lef` copies the rebuilt LEF views into lef/, which signoff's rebuilt check compares with the committed ones. `make lclayout-trial` reruns the LibreCell trial of doc/lclayout.md in a venv of its own (lclayout 0.0.18 with klayout 0.29.12); it is not part of `make check`.

## Layout

- `sabl/tech.py` holds the SG13G2 layout rules by rule name, the kit's template and layer numbers, and the names lclayout reads from a technology file.
- tests/test_tech.py compares every rule value with the kit's KLayout deck (rule_decks/sg13g2_tech_default.json; M2.c1, which that file lacks, from the report text of sg13g2_maximal.drc) and every layer number with the kit's sg13g2.lyp, all read under $PDK_ROOT.
- `cells/NAME/NAME.cdl` is the schematic, written directly in CDL. `cells/NAME/NAME.toml` places its devices on a 0.255 um half pitch and lists the wires, pads and pin bars.
- The CDL reader refuses a port without a `*.PININFO` direction and an entry that names no port; the LEF takes every pin direction from the schematic.
- `python -m sabl.layout.generator cells/NAME` reads both, draws the cell in the kit's template (rails, ties, NWell, pSD) and writes the GDS and the LEF. It refuses a device that is not placed, a width that differs from the schematic, a device with m other than 1 (each parallel device gets its own CDL line), and a pin that is off the six pin tracks or shorter than 1.1 um. The LEF writes Metal1, Via1 and Metal2: pin nets' shapes in their PORT, every other net's in OBS.
- `python -m sabl.dpdn CDL` walks every complete differential input through a cell's DPDN and fails when an inner node or the foot Z reaches neither sense node. A node hung only on Z passes, because the branch that conducts joins Z to a sense node; an input at which no branch conducts leaves Z open and fails.
- `python -m sabl.wiring NETLIST Y:Y_N ...` sums the extracted capacitors on each net of a pair and prints |C1 - C2| / max(C1, C2), wiring only. It reads the netlists that signoff's pex check leaves in build/signoff/sabl/netlists/.

## Repository

| folder | contents |
|---|---|
| sabl/ | technology module, CDL reader, DPDN check, wiring sums, layout generator and LEF writer, sizing bench code |
| cells/ | schematics, placement descriptions and sizing notes with their benches |
| lef/ | committed LEF views, written by the generator |
| signoff/ | sabl.toml, the locked limits and the pending list |
| tests/ | unit tests; cases/ holds our own inputs |
| doc/ | design review table and the lclayout trial report |

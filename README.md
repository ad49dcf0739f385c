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

The project needs these tools on the machine: `signoff` (the project's sign-off command), KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen (used by signoff), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/sabl.toml` is signed off; `SIGNOFF OPEN` means every failure stands on signoff/pending.

`make lef` copies the rebuilt LEF views into lef/, which signoff's rebuilt check compares with the committed ones. `make lclayout-trial` reruns the LibreCell trial of doc/lclayout.md in a venv of its own (lclayout 0.0.18 with klayout 0.29.12); it is not part of `make check`.

## Layout

- `sabl/tech.py` holds the SG13G2 layout rules by rule name, the kit's template and layer numbers, and the names lclayout reads from a technology file.
- `cells/NAME/NAME.cdl` is the schematic, written directly in CDL. `cells/NAME/NAME.toml` places its devices on a 0.255 um half pitch and lists the wires, pads and pin bars.
- `python -m sabl.layout.generator cells/NAME` reads both, draws the cell in the kit's template (rails, ties, NWell, pSD) and writes the GDS and the LEF. It refuses a device that is not placed, a width that differs from the schematic, and a pin that is off the six pin tracks or shorter than 1.1 um.
- `python -m sabl.dpdn CDL` walks every complete differential input through a cell's DPDN and fails when an inner node is left floating.

## Repository

| folder | contents |
|---|---|
| sabl/ | technology module, CDL reader, DPDN check, layout generator and LEF writer |
| cells/ | schematics, placement descriptions and sizing notes with their benches |
| lef/ | committed LEF views, written by the generator |
| signoff/ | sabl.toml, the locked limits and the pending list |
| tests/ | unit tests; cases/ holds our own inputs, faults/ the planted patches |
| doc/ | design review table and the lclayout trial report |

# sabl_xor2n_1 layout

Our klayout.db generator draws this cell from sabl_xor2n_1.cdl, sabl_xor2n_1.toml and the shared n-type sense stage in sabl/layout/stages/ntype.toml (`make layouts`). LibreCell's lclayout placed it at the 0.48 um gate pitch but could not route it ("Net 'S_N' has no routing terminal."), and its single gate pitch cannot meet Cnt.f beside shared contacts in the template (doc/lclayout.md).

| item | value |
|---|---|
| width | 22 sites, 10.56 um (the kit's sg13g2_xor2_1 is 8) |
| NMOS row | DPDN and foot on the left (columns 0 to 18), the shared sense stage from column 24 (NMOS in columns 26 to 36) |
| mirror | the sense stage about gate column 31 (MN2), with Y and Y_N swapped, as the stage describes it |
| pins | B/B_N and A_N/A on 2.52/2.94 um over one span each, CLK on 2.52 um (1.12 um long, ending 0.85 um left of Y's drain wire), Y_N/Y on 1.68/2.10 um over one span |
| Metal2 | S at 0.63 um from column 0 to 30 (7.65 um), S_N at 1.04 um from column 4 to 32 (7.14 um), under OBS in the LEF |

- The sense stage, its output pins and the CLK line over the PMOS come from the shared n-type stage, which sabl_and2n_1 uses too; this file holds the DPDN, the foot, the input and CLK pins and the joins (S on Metal2 into the stage at column 30, S_N at column 32, the CLK line from the foot to column 25). Moving the cell onto the shared stage left its drawing unchanged: the layer-by-layer XOR of the GDS before and after is empty, so the width and the wiring figures below stand.
- The DPDN joins S and S_N to both DA and DA_N. In one row that is a crossing, so S and S_N leave the row on Metal2 at two heights, with wires of equal length; everything else stays on Metal1 and GatPoly. The Metal2 sits low in the cell (0.53 to 1.14 um), away from the pin tracks, but the router cannot run Metal2 through that band over the cell.
- The cross-coupled gates meet their sense nodes through pads placed point-symmetrically about the middle of the output pin pair, so Y and Y_N have wires of the same length and the same kind of neighbour on each side.
- CLK reaches the foot and both precharge devices through one GatPoly line above the PMOS, at y = 3.42 to 3.55 um.
- MN2 is 0.30 um wide, not the 0.15 um the sizing preferred: a contact and its Activ enclosure need 0.30 um, and the generator draws no dog-bone.
- MN2's gate reaches VDD through a pad at 3.08 um, between the PMOS islands and clear of Y's pin bar.
- The VDD drops at columns 24 and 38 reach down to 2.3 um, below their PMOS contacts, so that Y's and Y_N's drain wires each face a VDD wire at the same distance and Y's no longer faces the CLK pin bar's end.
- Balancing by energy moved four things (doc/energy.md): the CLK pin bar, which ended 0.26 um from Y's drain wire, is shorter and further left; S_N climbs to its Metal2 at MN2's column 32 instead of beside Y_N's drain wire at column 34, so its Metal2 is two columns shorter than S's; and the VDD pad and VDD drops above. The rail split went from 1.04 to 0.56 % at typical.

Extracted wiring: `make signoff` writes the netlist of signoff's pex check to build/signoff/sabl/netlists/sabl_xor2n_1.spice, and `python -m sabl.wiring build/signoff/sabl/netlists/sabl_xor2n_1.spice Y:Y_N S:S_N A:A_N B:B_N DA:DA_N` sums every capacitor on each net and prints the mismatch |C1 - C2| / max(C1, C2).

| pair | first | second | mismatch |
|---|---|---|---|
| Y / Y_N | 1.131 fF | 1.128 fF | 0.27 % |
| S / S_N | 2.627 fF | 2.558 fF | 2.64 % |
| A / A_N | 0.768 fF | 0.769 fF | 0.17 % |
| B / B_N | 1.044 fF | 1.095 fF | 4.67 % |
| DA / DA_N | 1.387 fF | 0.725 fF | 47.72 % |

These are wiring only, without the devices' own capacitance. The energy bench judges the specification's 2 % row on the output pair (met at 0.27 %) and prints S/S_N and DA/DA_N beside it.

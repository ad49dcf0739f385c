# sabl_and2n_1 layout

Our klayout.db generator draws this cell from sabl_and2n_1.cdl, sabl_and2n_1.toml and the shared n-type sense stage in sabl/layout/stages/ntype.toml (`make layouts`), as it draws sabl_xor2n_1. Only the enhanced DPDN and the pins are the cell's own.

| item | value |
|---|---|
| width | 24 sites, 11.52 um (the kit's sg13g2_and2_1 and sg13g2_nand2_1 together are 9) |
| NMOS row | S_N S_N S_N W S P S (the load dummies MNDA and MNDA_N, then MNA, MNA_N, MNP, MNP_N) from column -4, P Z VSS Z W (MNB_N, the foot's two halves, MNB) from column 10, the stage from column 24 |
| joins | W on the outer track from column 2 to 18, P on the inner track from 6 to 10, Z on the inner track from 12 to 16 |
| Metal2 | S at 0.63 um from column 4 to 30, S_N at 1.04 um from column 0 to 32, under OBS in the LEF |
| pins | A/A_N on 2.52/2.94 um over columns -3 to 7, B_N/B on 2.52/2.94 um over columns 11 to 17, CLK on 2.52 um, Y_N/Y on 1.68/2.10 um from the stage |

- The pass gate sits on the S side (S - MNP/MNP_N - P - MNB_N - Z), so each rail of A drives two drains onto the sense nodes (A: MNA on S_N and MNP on S; A_N: MNA_N and MNP_N on S) and neither rail of B drives one. The sizing runs chose this side (cells/sabl_and2n_1/sizing.md).
- The first island alternates A and A_N gates (columns -3 to 7) under the A pair's pins; B_N and B gate the second island's ends under theirs.
- The load dummies MNDA and MNDA_N (0.30 um, drain and source on S_N) give S_N three drains as S has, and each rail of A one more gate (design review row 10). Both sides of each dummy's channel are S_N, so a Metal1 strip at 0.63 um ties columns -4 and -2 to S_N's column 0. They cost two sites; the first layout, without them, was 22 sites and its rail split 0.91 % at typical (sizing note, "Load dummies").
- W's two columns lie outside P's and Z's spans, so all three joins stay on Metal1 in two tracks, as the XOR's DA, DA_N and Z do.

Extracted wiring, from the netlist of `signoff extract` (`python -m sabl.wiring build/extracted/sabl_and2n_1.spice Y:Y_N S:S_N A:A_N B:B_N`), every capacitor on each net summed:

| pair | first | second | mismatch |
|---|---|---|---|
| Y / Y_N | 1.131 fF | 1.128 fF | 0.27 % |
| S / S_N | 2.563 fF | 2.761 fF | 7.16 % |
| A / A_N | 1.581 fF | 1.666 fF | 5.12 % |
| B / B_N | 0.768 fF | 0.769 fF | 0.17 % |

These are wiring only, without the devices' own capacitance. The energy bench judges the specification's 2 % row on the output pair. S_N's wiring grew with the dummies' Metal1 strip (1.02 % before them); its charge is the same in every cycle, and the rail split judges what it costs. A/A_N carries 5.1 % (4.4 % before the dummies), as B/B_N does in the XOR, from the same poly and pad pattern; the Liberty pin-pair check that would judge it is not built yet (signoff/pending, plan:check:pin_pairs).

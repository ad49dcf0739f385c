# sabl_xor2p_1 layout

Our klayout.db generator draws this cell from sabl_xor2p_1.cdl, sabl_xor2p_1.toml and the shared p-type sense stage in sabl/layout/stages/ptype.toml (`make layouts`). The cell is sabl_xor2n_1 turned over: the same columns, with the DPUN in the PMOS row and the stage as the dual of the n-type one.

| item | value |
|---|---|
| width | 22 sites, 10.56 um (the kit's sg13g2_xor2_1 and sg13g2_xnor2_1 together are 16) |
| PMOS row | DPUN and foot from column 0 (S DA S_N DA_N S, then DA_N Z VDD Z DA), hanging from 3.30 um; MP0, MP2, MP1 of the stage from column 26 |
| NMOS row | the stage's predischarge and cross-coupled NMOS, standing on 0.72 um, in columns 24 to 28 and 34 to 38 |
| clock | CLK_N on one GatPoly line at 0.23 to 0.36 um, under the NMOS, from the foot to the stage |
| Metal2 | S at 3.15 um from column 0 to 30, S_N at 2.74 um from column 4 to 32, under OBS in the LEF |
| pins | B/B_N and A/A_N on 1.26/0.84 um, CLK_N on 1.26 um, Y/Y_N on 1.68/2.10 um from the stage |

- The PMOS top is 3.30 um: a gate ending higher leaves less than pSD.i's 0.30 um of pSD over the channel below the NWell tie, which a first draft at 3.34 um broke.
- MP0 and MP1 are 0.90 um wide at most in this stage: the Y_N and Y gate pads on the output tracks need Gat.d (0.07 um) and Cnt.e (0.14 um) to the PMOS diffusion above them, and a 1.0 um device broke both.
- The inputs reach their pads on the two lowest pin tracks through GatPoly from the PMOS row down, over the part of the cell where there is no NMOS.

Extracted wiring, from the netlist of `signoff extract` (`python -m sabl.wiring build/extracted/sabl_xor2p_1.spice Y:Y_N S:S_N A:A_N B:B_N DA:DA_N`), every capacitor on each net summed:

| pair | first | second | mismatch |
|---|---|---|---|
| Y / Y_N | 1.137 fF | 1.136 fF | 0.13 % |
| S / S_N | 2.656 fF | 2.575 fF | 3.03 % |
| A / A_N | 0.731 fF | 0.735 fF | 0.50 % |
| B / B_N | 0.925 fF | 0.974 fF | 5.09 % |
| DA / DA_N | 1.396 fF | 0.731 fF | 47.62 % |

These are wiring only. The energy bench judges the output pair against the specification's 2 % row; B/B_N repeats the XOR's 4.7 % (5.1 % here) and waits for the pin-pair check (signoff/pending, plan:check:pin_pairs).

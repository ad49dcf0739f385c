# sabl_dff_1 layout

Our klayout.db generator draws this cell from sabl_dff_1.cdl, sabl_dff_1.toml and both shared sense stages in sabl/layout/stages/ (`make layouts`). The master is the p-type stage of sabl_xor2p_1 and the slave the n-type stage of sabl_xor2n_1, each under the flip-flop's own net and device names; the input inverters, the master's DPUN and foot, the slave's DPDN and foot, the output inverters, the clock and the pins are the cell's own.

| item | value |
|---|---|
| width | 46 sites, 22.08 um (the kit's sg13g2_dfrbpq_1, static and with a reset, is 27) |
| columns | master DPUN halves in the PMOS row 0 to 4 and 12 to 16 about the input inverters 6 to 10, master stage 16 to 30, slave DPDN and foot in the NMOS row 32 to 40, slave stage 42 to 56, output inverters 58 to 66 |
| long gates | MPI, MPI_N (L 1.00 um) widen columns 7 and 9 by 0.87 um each; MNW0, MNW1 (L 1.50 um) widen columns 17 and 29 by 1.37 um each |
| clock | CLK on GatPoly at 0.295 um under the NMOS row from column 1 to 37 and at 3.485 um over the PMOS row from 35 to the slave stage, joined through the slave's two foot gates |
| Metal2 | MZ at 0.84 um from column 2 to 14; MS at 3.15 um from 4 and MS_N at 2.74 um from 12 into the master stage; M at 1.68 um from 21 and M_N at 2.10 um from 28 to the slave's DPDN gates; S at 0.63 um and S_N at 1.04 um into the slave stage; R from 52 and R_N from 54 into the output inverters; all under OBS in the LEF |
| pins | D/D_N on 1.68/2.10 um between the inverter straps (2.24 um), CLK on 2.94 um from column 31 to 42, Q/Q_N on 2.52/2.10 um between the output straps (1.36 um) |

signoff's drc, lvs, abutment, lef, original and pex checks pass on this layout (`signoff run signoff/sabl.toml --only drc,lvs,abutment,lef,original,pex`, this issue).

## Stages

- The p-type stage sits at column 16 with Y, Y_N, S, S_N and CLK_N renamed M, M_N, MS, MS_N and CLK, and its devices MNC0, MNC1, MN0, MN1, MP0, MP1, MP2 and MPF renamed MNW0, MNW1, MNM0, MNM1, MPM0, MPM1, MPM2 and MPMF. The n-type stage sits at column 42 with Y and Y_N renamed R and R_N; its device names are the schematic's already. Inside the cell the stages' output pins are plain Metal1 bars.
- The generator takes each device's W and L from the CDL and widens a long gate's column by L - 0.13 um (design review row 18). The master is therefore the gates' p-type stage with the weak predischarge devices in their own columns 17 and 29, 1.37 um wider each, while sabl_xor2p_1 keeps its 0.13 um devices in the same stage. The four long gates cost 4.48 um, a little over 9 sites.

## Balance

The first drawing put the master's DPUN in one island right of the input inverters, so DI_N crossed DI's strap on Metal2 and M, R crossed their partners' straps while M_N and R_N stayed on Metal1. The energy bench measured DI/DI_N 44.3 %, R/R_N 6.9 %, M/M_N 4.5 % and Q/Q_N 2.7 % in wiring, and NED 0.0214 at typ, split by the D sampled (doc/energy.md). We then:

- split the DPUN into two halves mirrored about the inverters' VSS column 8, so DI and DI_N run the same Metal1 to their gates, with the foot node MZ joined on Metal2 at 0.84 um under the pins and both feet's clock poly stepping in by 0.18 um alike;
- brought MS down to a via at 2.74 um like MS_N, so both sense-node straps by the input section are alike;
- sent both M and M_N on Metal2 over the same 11 half pitches and the widened column, M's wire running on two half pitches left of its via, which brings M's wiring to M_N's;
- gave R and R_N one step and two vias each into the output inverters, the two inverters swapped so that neither crosses the other;
- ran the VDD bar over Q's pin the length of the pin, which brought Q up to Q_N's coupling.

Extracted wiring after these moves, every capacitor on each net summed (`python -m sabl.wiring build/extracted/sabl_dff_1.spice Q:Q_N R:R_N M:M_N DI:DI_N D:D_N MS:MS_N S:S_N`):

| pair | first | second | mismatch | judged |
|---|---|---|---|---|
| Q / Q_N | 0.834 fF | 0.836 fF | 0.17 % | yes |
| R / R_N | 2.397 fF | 2.379 fF | 0.78 % | yes |
| M / M_N | 2.261 fF | 2.285 fF | 1.06 % | yes |
| DI / DI_N | 0.716 fF | 0.715 fF | 0.19 % | yes |
| D / D_N | 1.050 fF | 1.025 fF | 2.37 % | input pins, see below |
| MS / MS_N | 2.086 fF | 1.771 fF | 15.13 % | printed only |
| S / S_N | 1.065 fF | 1.432 fF | 25.62 % | printed only |

The energy bench judges Q/Q_N and the stage pairs M/M_N, R/R_N and DI/DI_N, of which one rail moves in every cycle; MS/MS_N and S/S_N charge in every cycle and are printed only (design review row 19). D/D_N is the input pair, whose pin capacitances the characteriser measures; the wiring above is only part of them.

## Clock and pins

- The master's foot gates (columns 1 and 15) run down in GatPoly to the p-type stage's clock line under the NMOS row, which also gates MNW0 and MNW1. The input inverters' and the slave DPDN's NMOS stand on 0.72 um so that their gate end caps stay 0.18 um clear of that line. The slave's foot gates (35 and 37) run from that line up to the n-type stage's line over the PMOS row, which gates MPC0 and MPC1.
- The CLK pin lies on 2.94 um over the slave's DPDN and meets the clock at a pad in column 35.
- D and D_N each gate both devices of one inverter in columns 7 and 9 and reach their pads on 1.68 and 2.10 um under their pins.
- Q_N and Q are the drain straps in columns 58 and 66; their pins run between them on 2.10 and 2.52 um. As in sabl_buf_1, a VSS bar on 0.84 um and a VDD bar on 2.94 um join the inner supply columns 60 and 64.

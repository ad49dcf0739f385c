# sabl_and2n_1 sizing

The cell is the n-type SABL sense stage of sabl_xor2n_1 with the enhanced AND-NAND DPDN (sabl_and2n_1.cdl). Y_N falls through MNA (S_N to W) and MNB (W to Z). Y falls through MNA_N, repositioned from S-Z to S-W by the paper's procedure, and MNB, or through the pass gate MNP / MNP_N on A (S to P) and MNB_N (P to Z). Every discharge path is therefore two devices deep. All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. We chose the widths as for the XOR, from our own ngspice runs: the decision at slow (mos_ss, 1.08 V, 125 C) and the delay into four gate loads, with typical (mos_tt, 1.2 V, 25 C) beside them.

## Sizes

| devices | W (um) | reason |
|---|---|---|
| MPC0, MPC1 | 0.60 | Precharge ends at most 430 ps after CLK falls at slow (Results). At 0.40 it took 617 ps and the rail that must stay high fell to 91.0 % of VDD. |
| MP0, MP1 | 0.60 | As in sabl_xor2n_1, so both n-type cells use one sense stage. 0.30 was 13 ps faster at slow and kept the quiet rail at 93.0 %. |
| MN0, MN1 | 0.60 | As in sabl_xor2n_1. At 0.90 the delay at slow was 296 ps and the late copy's NED at typical 0.011 against 0.018, for 1.1 fJ (4 %) more per cycle and a stage of its own (Sweep). |
| MNA, MNA_N, MNB, MNB_N | 0.60 | Smallest DPDN that kept CLK-to-out near 300 ps at slow, as for the XOR: at 0.50 it was 350 ps. At 0.90 it was 271 ps, but A's rails then present 1.8 fF each and the cell draws 2.3 fJ more per cycle. |
| MNP, MNP_N | 0.60 | As wide as the devices of the paths they even out. At 0.30 the path through the pass gate lags: 404 ps at slow, and the late copy's NED rose to 0.158 at slow. At 0.90 the NED was 0.053. |
| MN2 | 0.30 | As in sabl_xor2n_1: the least the layout draws. |
| MNF | 0.90 | Row limit for NMOS; 0.60 cost 34 ps at slow. |
| MNDA, MNDA_N | 0.30 | Load dummies on S_N (drain and source both on S_N), one gated by each rail of A, added after the energy bench (Load dummies below). 0.60 over-corrected the rail split in a pre-layout run (Y_N's cycles 0.39 % dearer). |

Three distinct widths: 0.30, 0.60 and 0.90 um, the same as sabl_xor2n_1.

## Bench

`cells/sabl_and2n_1/sizing/and2n_bench.py` follows the XOR's bench (`sabl/sizing.py` for the CDL conversion, clock, sequence, copies and ngspice run) and writes `and2n_tt.sp` and `and2n_ss.sp` into `build/sizing/sabl_and2n_1/`, where it runs them.

- Clock 2 ns (500 MHz), 50 ps edges; four sg13g2_inv_1 inputs on each output; energy from the cell's own VDD source from one CLK rise to the next.
- Inputs: RZ ramps falling 200 ps after CLK falls. Sequence (A, B) = (1,1) (1,0) (0,0) (0,1) (1,1) (1,0); the four reported cycles hold each pattern once, Y falling in three and Y_N in (1,1).
- Copies ready, late, alate, blate and chain, as in the XOR's sizing note: both inputs 110 ps before CLK (60 ps ramps), both 200 ps after CLK (300 ps), A 400 ps after and B at CLK, the reverse, and both 600 ps after (400 ps).
- NED = (max - min) / max over the four reported cycles of one copy.
- Input capacitance: twelve more copies with CLK held low, so the cell stays precharged. In each, one input rail rises in 60 ps, the other rail of its pair stays low, and the other pair sits at the spacer or holds one of its rails high. The charge drawn from the rising rail's source from 20 ps before its ramp to 400 ps after, divided by VDD, is the pin's capacitance.
- `--variant z` runs the Z-side arrangement (S - MNB_N - P - MNP / MNP_N - Z), which the bench draws from the CDL text by moving those three devices, into `build/sizing/sabl_and2n_1/zside/`. It refuses a schematic whose pass gate is not drawn on the S side. The CDL keeps the S side. The Z-side netlist passes the DPDN floating-node check and the branch check against function.toml.

## Results

Command: `$PYTHON_EXE cells/sabl_and2n_1/sizing/and2n_bench.py`. Delays are 50 % to 50 %, the fall time 90 % to 10 %, precharge from CLK falling to the fallen rail back at 90 % of VDD. A crossing after the end of its phase counts as missing, since ngspice would otherwise take a later cycle's crossing. The bench stops with an error when any figure is missing, except the fall time of the alate, blate and chain copies and the delays of the chain copy, which print as none.

| figure | tt | ss |
|---|---|---|
| CLK to Y, ready inputs | 207.3 to 208.1 ps | 313.0 to 319.1 ps |
| CLK to Y_N, ready inputs | 195.7 ps | 297.8 ps |
| Y / Y_N fall time, ready inputs | 381 to 383 / 376 ps | 599 to 608 / 593 ps |
| last input to falling rail, late, alate, blate | 242 to 276 ps | 349 to 390 ps |
| least voltage of the rail that must stay high, all copies | 1.113 V (92.7 %) | 0.996 V (92.2 %) |
| precharge, all copies | 213 to 301 ps | 214 to 430 ps |
| energy per cycle, Y falls / Y_N falls, ready | 36.32 to 36.50 / 35.83 fJ | 27.57 to 27.58 / 27.18 fJ |
| falling rail at CLK fall, alate and blate | 0.026 to 0.035 V | 0.268 to 0.324 V |
| falling rail at CLK fall, chain | 0.455 to 0.484 V | 0.538 to 0.566 V |
| CLK to falling rail, chain | 892 to 903 ps | 999 ps for Y_N; none for Y, above 50 % when CLK falls |

- The decision is right in every copy at both corners. Apart from the chain copy at slow, the rail that must stay high stays at or above 1.000 V (92.6 %) at slow.
- Against sabl_xor2n_1 (its sizing note: 314.6 / 301.8 ps at slow) the delays match within 1.5 %, as the stage and the path depth are the same.
- The cycles in which Y_N falls draw 0.4 to 0.7 fJ less than those in which Y falls. S carries three DPDN drains against one on S_N, and this rail split is most of the NED below.
- As for the XOR, a second n-type level behind a buffer does not finish in one evaluation at slow and 500 MHz.

## Pass gate side

Both arrangements with the widths above. Energy per cycle of the late copy (both inputs 200 ps after CLK rises, 300 ps ramps), per pattern:

| A B | rail that falls | S side tt | S side ss | Z side tt | Z side ss |
|---|---|---|---|---|---|
| 1 0 | Y | 36.23 fJ | 25.84 fJ | 36.11 fJ | 25.85 fJ |
| 0 0 | Y | 36.53 fJ | 25.89 fJ | 36.39 fJ | 25.88 fJ |
| 0 1 | Y | 36.54 fJ | 25.92 fJ | 35.67 fJ | 25.65 fJ |
| 1 1 | Y_N | 35.89 fJ | 25.68 fJ | 35.53 fJ | 25.68 fJ |
| NED | | 0.0178 | 0.0091 | 0.0237 | 0.0087 |

NED of each copy; alate and blate also have their inputs after CLK rises:

| copy | S side tt | S side ss | Z side tt | Z side ss |
|---|---|---|---|---|
| ready | 0.0182 | 0.0146 | 0.0230 | 0.0209 |
| late | 0.0178 | 0.0091 | 0.0237 | 0.0087 |
| alate | 0.0148 | 0.0122 | 0.0187 | 0.0182 |
| blate | 0.0148 | 0.0134 | 0.0161 | 0.0184 |
| chain | 0.0128 | 0.0110 | 0.0261 | 0.0276 |

The chain copy's evaluation is incomplete at slow (Results), so its NED there compares unfinished cycles.

Input capacitance in fF, CLK held low, 60 ps input edge:

| pin | other pair | S side tt | S side ss | Z side tt | Z side ss |
|---|---|---|---|---|---|
| A | spacer | 1.222 | 1.212 | 1.393 | 1.356 |
| A_N | spacer | 1.257 | 1.241 | 1.381 | 1.345 |
| A | B high | 1.368 | 1.341 | 1.301 | 1.261 |
| A_N | B high | 1.469 | 1.443 | 1.295 | 1.256 |
| A | B_N high | 1.357 | 1.344 | 1.302 | 1.296 |
| A_N | B_N high | 1.469 | 1.437 | 1.320 | 1.303 |
| B | spacer | 0.736 | 0.708 | 0.770 | 0.738 |
| B_N | spacer | 0.736 | 0.708 | 0.608 | 0.604 |
| B | A high | 0.650 | 0.643 | 0.765 | 0.748 |
| B_N | A high | 0.650 | 0.643 | 0.749 | 0.727 |
| B | A_N high | 0.650 | 0.643 | 0.761 | 0.742 |
| B_N | A_N high | 0.650 | 0.643 | 0.740 | 0.713 |

- NED: the S side is lower in every copy at typical and in four of five at slow. In the late copy at slow both sides are equal (0.0091 against 0.0087). The order agrees with the trials behind the plan (S side 0.012, Z side 0.030 at typical), the figures do not: at typical our S side is higher (0.018) and our Z side lower (0.024). Our bench runs one cycle per pattern on the schematic with ideal ramps, so the two sets of figures are not measured alike.
- Pins: on the Z side B and B_N differ by 21 % at typical and 18 % at slow with A at the spacer, and by 2 to 4 % with A valid. The trials gave about the same split (1.73 against 2.22 fF), but there B was the lighter rail; here it is B_N (0.61 against 0.77 fF), and our values are about a third of the trials'. On the Z side MNB_N has its drain on S, while MNB has none on a sense node.
- On the S side B and B_N are equal in every state, as the trials found. A and A_N are not: 2.3 to 2.8 % apart with B at the spacer and 6.5 to 7.6 % with B valid, A_N heavier. Both of A_N's devices sit on S and join it to W and P together, while A's join S_N to W and S to P. On the Z side A and A_N are within 1.4 %.
- Neither side gives equal pins in our runs. The S side moves the split from B to A and has the lower NED, so the CDL keeps the S side.

## Load dummies

S carries three DPDN drains (MNA_N, MNP, MNP_N) against one on S_N (MNA), and the energy bench on the first layout found the cycles in which Y falls 0.91 % (typ) dearer than those in which Y_N falls, over the plan's 0.5 % (doc/energy.md). Design review row 10 balances X, Y and the input rails with dummy devices, so S_N now carries MNDA and MNDA_N, 0.30 um each, one on each rail of A, which keeps A and A_N at three gates each.

Pre-layout, with the energy bench's late inputs (`python -m sabl.energy sabl_and2n_1 --corner NAME --netlists FOLDER --no-balance`, the cell from its CDL, drivers and loads extracted):

| schematic | corner | mean | NED | rail split |
|---|---|---|---|---|
| no dummies | typ | 31.57 fJ | 0.0161 | 1.05 % (Y dearer) |
| no dummies | slow | 24.84 fJ | 0.0150 | 0.97 % (Y dearer) |
| dummies 0.60 um | typ | 34.67 fJ | 0.0095 | 0.39 % (Y_N dearer) |
| dummies 0.30 um | typ | 33.03 fJ | 0.0091 | 0.27 % (Y_N dearer) |
| dummies 0.30 um | slow | 26.01 fJ | 0.0087 | 0.22 % (Y_N dearer) |

This bench with the dummies drawn, against the Results above (without them): CLK to Y, ready inputs, 205.3 to 207.9 ps at tt and 310.9 to 317.3 ps at ss; NED over the four patterns 0.0035 (ready) and 0.0043 (late) at tt, 0.0019 and 0.0064 at ss; energy per cycle, ready, 37.35 to 37.48 fJ at tt and 28.27 to 28.32 fJ at ss. Input capacitance at tt, spacer / B high / B_N high: A 1.499 / 1.780 / 1.631 fF, A_N 1.576 / 1.792 / 1.792 fF; B and B_N unchanged.

## Sweep

Same command with width overrides, for example `$PYTHON_EXE cells/sabl_and2n_1/sizing/and2n_bench.py --set MNF=0.6`; `--set` changes only the netlist written to build/. Figures at ss except the last column: worst CLK-to-out and precharge of the ready copy, least voltage over all copies of the rail that must stay high, energy per cycle of the ready copy, NED of the late copy at tt / ss.

| change from the chosen sizes | CLK to out | must-stay-high least | precharge | energy | NED late tt / ss |
|---|---|---|---|---|---|
| none | 319 ps | 0.996 V (92.2 %) | 430 ps | 27.2 to 27.6 fJ | 0.018 / 0.009 |
| DPDN and pass gate at 0.50 | 350 ps | 1.001 V (92.7 %) | 416 ps | 26.2 to 26.6 fJ | 0.016 / 0.004 |
| DPDN and pass gate at 0.90 | 271 ps | 0.993 V (92.0 %) | 461 ps | 29.4 to 29.9 fJ | 0.019 / 0.017 |
| MN0, MN1, DPDN and pass gate at 0.90 | 247 ps | 0.987 V (91.4 %) | 480 ps | 30.6 to 31.1 fJ | 0.011 / 0.013 |
| MN0, MN1 at 0.90 | 296 ps | 0.995 V (92.2 %) | 448 ps | 28.3 to 28.6 fJ | 0.011 / 0.010 |
| every 0.60 device at 0.50 | 360 ps | 0.996 V (92.2 %) | 477 ps | 25.4 to 25.7 fJ | 0.019 / 0.004 |
| MPC0, MPC1, MP0, MP1 at 0.50 | 313 ps | 0.995 V (92.1 %) | 501 ps | 26.7 to 27.1 fJ | 0.018 / 0.009 |
| MP0, MP1 at 0.30 | 306 ps | 1.004 V (93.0 %) | 419 ps | 26.5 to 26.9 fJ | 0.017 / 0.009 |
| MPC0, MPC1 at 0.40 | 315 ps | 0.982 V (91.0 %) | 617 ps | 26.6 to 27.0 fJ | 0.018 / 0.009 |
| MNP, MNP_N at 0.30 | 404 ps | 0.995 V (92.1 %) | 419 ps | 25.4 to 26.8 fJ | 0.031 / 0.158 |
| MNP, MNP_N at 0.90 | 324 ps | 0.992 V (91.9 %) | 443 ps | 27.8 to 28.6 fJ | 0.025 / 0.053 |
| MNF at 0.60 | 353 ps | 1.002 V (92.8 %) | 423 ps | 26.7 to 27.0 fJ | 0.017 / 0.005 |

Not run: the fast corner, mismatch, the extracted netlist, and inputs from real cells. NED here is over four single cycles, not the 64-cycle de Bruijn run of the energy bench, which judges the cell.

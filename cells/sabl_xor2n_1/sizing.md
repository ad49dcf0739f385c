# sabl_xor2n_1 sizing

The cell is the n-type SABL sense stage with the XOR DPDN (sabl_xor2n_1.cdl): precharge PMOS on Y and Y_N, the cross-coupled pair, the always-on MN2 between the sense nodes S and S_N, the DPDN (MNA/MNA_N below, MNB0..MNB3 above) and the foot MNF. All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. We chose the widths from our own ngspice runs at typical (mos_tt, 1.2 V, 25 C) and checked them at slow (mos_ss, 1.08 V, 125 C). Nothing comes from the paper's 0.18 um sizes.

## Sizes

| devices | W (um) | reason |
|---|---|---|
| MPC0, MPC1 | 0.60 | Precharge ends at most 428 ps after CLK falls at slow (Results), well inside the 1 ns half period. At 0.40 it took 611 ps in the sweep and the wrong rail dipped further. |
| MP0, MP1 | 0.60 | Keep the losing rail static once the decision is made. 0.30 was 3 to 4 % faster and cheaper, but 0.60 keeps one PMOS width in the cell. |
| MN0, MN1 | 0.60 | In the discharge stack with the DPDN; as wide as the DPDN so the stack has one width. |
| MNB0..MNB3, MNA, MNA_N | 0.60 | Smallest DPDN that kept CLK-to-Y near 300 ps at slow: with every 0.60 device at 0.50 it was 348 ps, and the falling rail was still at 0.42 V when a late evaluation ended. Wider devices load the driving buffer and add internal node charge. |
| MN2 | 0.30 | It only has to tie S and S_N so both discharge in every cycle, and 0.15 would do electrically (309 against 315 ps at slow in the sweep, 0.3 fJ less). The layout needs 0.30: a contact with its Activ enclosure does not fit a 0.15 um device without a dog-bone, which the generator does not draw. L stays 0.13 um. |
| MNF | 0.90 | Row limit for NMOS. The drawn 1.00 um was over the limit; 0.60 cost 34 ps at slow. |

Three distinct widths: 0.30, 0.60 and 0.90 um.

## Bench

`cells/sabl_xor2n_1/sizing/xor2n_bench.py` writes `xor2n_tt.sp` and `xor2n_ss.sp` beside itself, turns the CDL into a SPICE subcircuit (the kit's devices are subcircuits, so each M line becomes an X line), and runs `ngspice -b xor2n_CORNER.sp` in `build/sizing/sabl_xor2n_1/CORNER/` with the kit's `.spiceinit`. No `.control` block is used.

- Clock: 2 ns period (500 MHz), 50 ps edges, evaluation while CLK is high.
- Load: four sg13g2_inv_1 inputs on each of Y and Y_N, supplied from their own source.
- Energy: the charge drawn from the cell's own VDD source from one CLK rise to the next, times VDD. The CLK source is not counted.
- Inputs: RZ ramps, one rail of each pair rising per evaluation, falling 200 ps after CLK falls as sabl_buf_1 behind an n-type gate does. Sequence (A, B) = (1,1) (1,0) (0,0) (0,1) (1,1) (1,0); the first and last cycles only set the history.
- Copies, one per input timing, each with its own VDD source:

| copy | A arrives | B arrives | ramp 0-100 % |
|---|---|---|---|
| ready | 110 ps before CLK | 110 ps before CLK | 60 ps |
| late | 200 ps after CLK | 200 ps after CLK | 300 ps |
| alate | 400 ps after CLK | at CLK | 300 ps |
| blate | at CLK | 400 ps after CLK | 300 ps |
| chain | 600 ps after CLK | 600 ps after CLK | 400 ps |

Arrival is the input's 50 % point against CLK's 50 % point. The chain copy stands for a second n-type level behind sabl_buf_1 at the slow corner: 314.6 ps for this cell plus 279.4 ps for the buffer, the slow figures of the ready copies in both Results tables (see cells/sabl_buf_1/sizing.md).

## Results

Command: `$PYTHON_EXE cells/sabl_xor2n_1/sizing/xor2n_bench.py` (decks `xor2n_tt.sp`, `xor2n_ss.sp`). Delays are 50 % to 50 %, the fall time 90 % to 10 %, precharge from CLK falling to the fallen rail back at 90 % of VDD. The bench stops with an error when ngspice misses any figure of any copy, except the fall time of the alate, blate and chain copies, whose rail may not reach 10 % of VDD before precharge (printed as none; at slow it is missing in all three), and the chain copy's delays. A delay, fall time or precharge whose crossing falls after its phase has ended counts as missing, since ngspice would otherwise take a crossing from precharge or a later cycle (sabl/sizing.py, late_crossings, added with the benches of issue 10). The figures below were printed again by the bench with those rules; only the chain copy's delays at slow changed.

| figure | tt | ss |
|---|---|---|
| CLK to Y, ready inputs | 204.7 ps | 314.6 ps |
| CLK to Y_N, ready inputs | 197.2 ps | 301.8 ps |
| Y / Y_N fall time, ready inputs | 382 / 376 ps | 606 / 595 ps |
| last input to falling rail, late, alate, blate | 242 to 266 ps | 348 to 378 ps |
| least voltage of the rail that must stay high, all copies | 1.121 V (93.4 %) | 1.006 V (93.1 %) |
| precharge, all copies | 216 to 299 ps | 216 to 428 ps |
| energy per cycle, Y falls / Y_N falls, ready | 36.20 / 35.90 fJ | 27.48 / 27.29 fJ |
| falling rail at CLK fall, alate and blate | 0.027 to 0.033 V | 0.27 to 0.32 V |
| falling rail at CLK fall, chain | 0.46 V | 0.54 V |
| CLK to falling rail, chain | 892 ps | 999 ps in two cycles; none in the other two, where the rail crossed 50 % 2.7 ps after CLK fell |

These figures are from the run with MN2 at 0.30 um, the width in the CDL. The sweep below was run before that change, with MN2 at 0.15 um.

- The decision is right in every copy at both corners, and the losing rail stays above 93 % of VDD.
- A late decision costs completeness: at slow, inputs finishing 550 ps after CLK leave the falling rail at 0.31 V and the sense nodes near 0.19 V when precharge starts, and the cycle draws about 21.5 fJ instead of 27 fJ. The chain copy's falling rail reaches 50 % of VDD at the CLK fall: 0.5 ps before it in two of the four cycles and 2.7 ps after it in the other two. At slow and 500 MHz a second n-type level behind a buffer does not finish in one evaluation.
- The output fall is slow (600 ps at slow) because the falling rail discharges through four devices in series into about four inverter inputs.

## Sweep

Same command with width overrides, for example `$PYTHON_EXE cells/sabl_xor2n_1/sizing/xor2n_bench.py --set MP0=0.3 --set MP1=0.3`; `--set` changes only the netlist written to build/, never the CDL. Figures at ss (losing-rail volts converted from the fraction of VDD, to about 1 mV): worst CLK-to-out and precharge of the ready copy, least losing-rail voltage over all copies, energy per cycle of the ready copy.

| change from the chosen sizes | CLK to out | losing rail least | precharge | energy |
|---|---|---|---|---|
| none (MN2 at 0.15) | 309 ps | 1.010 V | 425 ps | 27.0 to 27.2 fJ |
| every 0.60 device at 0.50 | 348 ps | 1.007 V | 474 ps | 25.2 to 25.4 fJ |
| PMOS at 0.50 | 303 ps | 1.006 V | 496 ps | 26.5 to 26.7 fJ |
| MN0, MN1 at 0.90, DPDN at 0.50 | 320 ps | 1.004 V | 429 ps | 27.1 to 27.2 fJ |
| MN0, MN1 and DPDN at 0.90 | 239 ps | 0.989 V | 473 ps | 30.5 to 30.7 fJ |
| MN2 at 0.30 | 315 ps | 1.007 V | 428 ps | 27.3 to 27.5 fJ |
| MP0, MP1 at 0.30 | 297 ps | 1.012 V | 415 ps | 26.3 to 26.5 fJ |
| MPC0, MPC1 at 0.40 | 305 ps | 0.994 V | 611 ps | 26.4 to 26.6 fJ |
| MNF at 0.60 | 343 ps | 1.011 V | 419 ps | 26.5 to 26.7 fJ |

Not run: the fast corner, mismatch, and the extracted netlist. The energy here is one decision at a time and is not the 64-cycle NED of the energy bench.

# sabl_xor2p_1 sizing

The cell is the p-type dual of the n-type XOR (sabl_xor2p_1.cdl): predischarge NMOS MNC0 and MNC1 on Y and Y_N, the cross-coupled pair (MN0 and MN1 to VSS, MP0 and MP1 up to the sense nodes S and S_N), the always-on MP2 between S and S_N, the DPUN (MPB0..MPB3 below the sense nodes, MPA and MPA_N below them) and the foot MPF from VDD. It predischarges while CLK_N is high and evaluates while CLK_N is low; a branch conducts on the falling rails of its RO inputs, and its output rail rises. All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um. We chose the widths from our own ngspice runs for the decision at slow (mos_ss, 1.08 V, 125 C) and the delay into four gate loads, and give typical (mos_tt, 1.2 V, 25 C) beside them.

## Sizes

| devices | W (um) | reason |
|---|---|---|
| MPB0..MPB3 | 1.20 | Row limit for PMOS. Four PMOS sit in series between VDD and the rising rail. At 1.00 CLK_N to out took 410 ps at slow against 398 ps. |
| MPA, MPA_N | 0.80 | Set the decision. B falling before A shares the charge left on DA and DA_N onto both sense nodes (Results), and the quiet rail then rises further. At slow the quiet rail reached 6.5 % of VDD at 0.80, 7.1 % at 1.00 and 7.9 % at 1.20, while CLK_N to out fell from 398 to 374 and 360 ps. 0.80 is the fastest of these widths that keeps the quiet rail below 7 %. |
| MPF | 2.40 | Two halves of 1.20, the limit for a p-type foot. At 1.80 the delay at slow was 417 ps. |
| MP0, MP1 | 0.80 | The same trade as MPA: 1.00 gave 382 ps and 7.1 %, 0.60 gave 429 ps and 6.2 % at slow. Using 0.80 means the cell needs no extra width. |
| MNC0, MNC1 | 0.30 | The gates' figure in design review row 18. Predischarge ends at most 475 ps after CLK_N rises at slow, inside the 1 ns half period. 0.60 lowered the quiet rail to 5.9 % but cost 13 ps. |
| MN0, MN1 | 0.30 | The least the layout draws. At 0.45 the outputs carry more drain and the delay at slow was 408 ps, with the quiet rail at 6.8 %. |
| MP2 | 0.30 | Only ties S and S_N, so both charge in every cycle; the least the layout draws (a contact and its Activ enclosure). |

Three distinct widths: 0.30, 0.80 and 1.20 um. The foot is drawn as two 1.20 um halves.

## Bench

`cells/sabl_xor2p_1/sizing/xor2p_bench.py` turns the CDL into a SPICE subcircuit as the n-type benches do (`sabl/sizing.py`), writes `xor2p_tt.sp` and `xor2p_ss.sp` into `build/sizing/sabl_xor2p_1/` and runs `ngspice -b` on each in its corner folder there, with the kit's `.spiceinit`.

- Clock: CLK_N is the complement of a 2 ns clock (500 MHz), 50 ps edges; evaluation while CLK_N is low.
- Load: four sg13g2_inv_1 inputs on each of Y and Y_N, supplied from their own source.
- Energy: the charge drawn from the cell's own VDD source from one CLK_N fall to the next, times VDD. The CLK_N source is not counted.
- Inputs: RO ramps, as an n-type gate delivers them. For each pair the rail of the value's complement falls in evaluation (A = 1 lowers A_N), and both rails return high 200 ps after CLK_N rises. Sequence (A, B) = (1,1) (1,0) (0,0) (0,1) (1,1) (1,0); the first and last cycles only set the history.
- Copies, one per input timing, each with its own VDD source (arrival is the input's 50 % point against CLK_N's falling 50 % point):

| copy | A arrives | B arrives | ramp 100-0 % |
|---|---|---|---|
| ready | 110 ps before CLK_N falls | 110 ps before | 60 ps |
| late | 200 ps after | 200 ps after | 300 ps |
| alate | 400 ps after | at CLK_N | 300 ps |
| blate | at CLK_N | 400 ps after | 300 ps |
| chain | 600 ps after | 600 ps after | 400 ps |

## Results

Command: `$PYTHON_EXE cells/sabl_xor2p_1/sizing/xor2p_bench.py`. Delays are 50 % to 50 %, the rise time 10 % to 90 %, predischarge from CLK_N rising at 50 % to the risen rail back below 10 % of VDD; the quiet rail is the highest level, during evaluation, of the output that must stay low. A delay, rise time or predischarge whose crossing falls after its phase has ended counts as missing (ngspice would otherwise take a later cycle's crossing). The bench stops with an error when any figure of any copy is missing, except the rise time of the late, alate, blate and chain copies and the delays of the chain copy, which print as none.

| figure | tt | ss |
|---|---|---|
| CLK_N to Y, ready inputs | 265.4 ps | 391.1 ps |
| CLK_N to Y_N, ready inputs | 270.8 ps | 398.1 ps |
| Y / Y_N rise time, ready inputs | 538 / 541 ps | 806 / 811 ps |
| last input to rising rail, late, alate, blate | 301 to 335 ps | 430 to 469 ps |
| highest voltage of the quiet rail, all copies | 0.069 V (5.8 %) | 0.070 V (6.5 %) |
| predischarge, all copies | 177 to 320 ps | 196 to 475 ps |
| energy per cycle, Y rises / Y_N rises, ready | 38.31 to 38.46 / 38.44 fJ | 27.52 to 27.55 / 27.57 fJ |
| rising rail at CLK_N rise, late | 1.149 V | 0.806 to 0.810 V |
| rising rail at CLK_N rise, alate and blate | 0.991 to 1.028 V | 0.613 to 0.628 V |
| rising rail at CLK_N rise, chain | 0.643 to 0.644 V | 0.401 to 0.407 V |
| CLK_N to rising rail, chain | 963 ps | none, the rail stays below 50 % |

- The decision is right in every copy at both corners. The quiet rail peaks in the alate copy, when B falls 400 ps before A: at slow, DA and DA_N still hold 1.02 and 0.94 V from earlier evaluations (in predischarge the RO spacer turns every DPUN device off), and B shares that charge onto S and S_N (0.49 and 0.45 V) before any branch conducts. MP0 and MP1 then feed both outputs until the winning rail is high enough for the cross-coupled NMOS.
- Against sabl_xor2n_1 (its sizing note, ready copies: 204.7 / 197.2 ps at typical, 314.6 / 301.8 ps at slow), the p-type cell is slower by 32 % at typical and 27 % at slow, worst output against worst output. Four PMOS in series charge the rising rail, and the PMOS rise is slow at its end (811 ps from 10 % to 90 % at slow).
- At slow and 500 MHz the rise is not complete for late inputs: with inputs 200 ps after CLK_N the rail reaches 75 % of VDD before predischarge, with one input 400 ps late 57 to 58 %, and the chain copy stays below 50 %. An incomplete cycle also draws less energy (about 24 fJ in the late copy at slow, 19 to 20 fJ in alate and blate).
- The ready copy's Y_N cycles (A = B) are 5 to 7 ps slower than its Y cycles at both corners.

## Sweep

Same command with width overrides, for example `$PYTHON_EXE cells/sabl_xor2p_1/sizing/xor2p_bench.py ss --set MPA=1.0 --set MPA_N=1.0`; `--set` changes only the netlist written to build/, never the CDL. Figures at ss: worst CLK_N-to-out and predischarge of the ready copy, highest quiet-rail voltage over all copies, energy per cycle of the ready copy.

| change from the chosen sizes | CLK_N to out | quiet rail highest | predischarge | energy |
|---|---|---|---|---|
| none | 398 ps | 0.070 V (6.5 %) | 475 ps | 27.5 to 27.6 fJ |
| MPA, MPA_N at 1.20 | 360 ps | 0.085 V (7.9 %) | 492 ps | 28.8 to 28.9 fJ |
| MPA, MPA_N at 1.00 | 374 ps | 0.077 V (7.1 %) | 485 ps | 28.3 to 28.4 fJ |
| MPA, MPA_N at 0.60 | 440 ps | 0.066 V (6.1 %) | 456 ps | 26.2 to 26.3 fJ |
| MP0, MP1 at 1.20 | 374 ps | 0.084 V (7.8 %) | 499 ps | 28.9 fJ |
| MP0, MP1 at 1.00 | 382 ps | 0.077 V (7.1 %) | 488 ps | 28.3 fJ |
| MP0, MP1 at 0.60 | 429 ps | 0.067 V (6.2 %) | 455 ps | 26.5 fJ |
| MPB0..MPB3 at 1.00 | 410 ps | 0.073 V (6.7 %) | 462 ps | 26.6 to 26.7 fJ |
| MPF at 1.80 | 417 ps | 0.069 V (6.4 %) | 464 ps | 26.8 to 26.9 fJ |
| MN0, MN1 at 0.45 | 408 ps | 0.074 V (6.8 %) | 480 ps | 27.8 fJ |
| MNC0, MNC1 at 0.45 | 404 ps | 0.066 V (6.1 %) | 322 ps | 28.0 to 28.1 fJ |
| MNC0, MNC1 at 0.60 | 411 ps | 0.064 V (5.9 %) | 236 ps | 28.5 fJ |
| MNC0, MNC1 at 0.60, MPA, MPA_N at 1.20 | 371 ps | 0.073 V (6.8 %) | 248 ps | 29.9 to 30.1 fJ |
| every PMOS at 1.00, MPF at 1.80 (first drawing) | 391 ps | 0.086 V (7.9 %) | 475 ps | 27.5 to 27.6 fJ |

The second-last row is the fastest set we found that keeps the quiet rail under 7 %. It needs the predischarge pair at twice the gates' figure in design review row 18, a fourth width and 2.4 fJ more per cycle, for 27 ps at slow.

Not run: the fast corner, mismatch, the extracted netlist, and inputs from real n-type gates (the energy bench drives the cell that way). The energy here is one decision at a time and is not the 64-cycle NED of the energy bench.

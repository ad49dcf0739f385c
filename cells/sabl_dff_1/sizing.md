# sabl_dff_1 sizing

The cell is a negative-edge master-slave flip-flop of two SABL stages and no static latch (sabl_dff_1.cdl). D comes as an RZ pair. Two input inverters turn it into the RO pair DI = !D_N, DI_N = !D, so that no master branch conducts at the spacer. The master is the p-type stage: it predischarges M and M_N while CLK is high and evaluates while CLK is low, M rising for D = 1 through MPD_N and M_N for D = 0 through MPD. The slave is the n-type stage: it precharges R and R_N while CLK is low and evaluates while CLK is high, its DPDN gated by M and M_N. The output inverters give Q = !R_N and Q_N = !R, so both are low while CLK is low and one of them rises after CLK rises.

The cell races its own clock at both edges (design review rows 2 and 3), and two devices are long for that: the input inverters' PMOS and the master's predischarge NMOS. Every other device is at L = 0.13 um. We chose the sizes from our own ngspice runs at slow (mos_ss, 1.08 V, 125 C) and typical (mos_tt, 1.2 V, 25 C), with the decision judged at slow.

## Sizes

Figures are from the bench below, schematic copies, worst over the four reported cycles. "Edge" is D returning as CLK falls; "normal" is the worst CLK-to-Q of the copies in which D returns 50 to 150 ps after CLK falls or arrives late.

| devices | W (um) | L (um) | reason |
|---|---|---|---|
| MPI, MPI_N | 0.30 | 1.00 | Return DI and DI_N high slowly after D returns, so the master's branch stays on until it has decided; without them the master stalls as in design review row 12. At slow, the least D return after CLK falls with a normal capture was 50 ps at L 1.00 (240 ps), 100 ps at L 0.50 (255 ps) and 150 ps at L 0.13 (267 ps). At 0.60 wide they cost 1.3 fJ per cycle at slow and moved no normal delay by more than 1 ps. |
| MNI, MNI_N | 0.30 | 0.13 | The least the layout draws. They are off the clock path: D arriving 300 ps after CLK falls gives the same CLK-to-Q at slow as D that was there 300 ps before it (236.9 against 236.7 ps). |
| MNW0, MNW1 | 0.30 | 1.50 | Weak predischarge, so the slave decides before M and M_N fall back at the rising edge (design review row 3). At L 0.13 no Q rail rose in any copy at either corner. At L 1.00 the normal delay at slow was 326 ps, and D returning at the edge left Q at 0.43 to 0.45 V. At L 2.00 the delay was 228 ps, but 1 ns into the high phase the master still held 0.086 V at slow, five times the 0.017 V at L 1.50, and that residual is what the least CLK high time of design review case S2 has to cover. |
| MPMF | 1.20 | 0.13 | Drawn as two halves of 0.60. At 0.60 the edge case failed (no Q at typical, Q at 0.23 to 0.24 V at slow) and the normal delay at slow rose to 264 ps. At 1.80 and 2.40 the edge case captured sooner (275 and 259 ps at slow), but once the next D had arrived the master ended the high phase at 0.068 and 0.088 V at slow, against 0.047 V. |
| MPD, MPD_N | 0.80 | 0.13 | As MPA and MPA_N in sabl_xor2p_1. At 1.20 the edge case took 267 ps at slow against 338, for 1.3 fJ more per cycle; at 0.60 it took 537 to 554 ps at slow and left Q at 0.57 to 0.58 V at typical. |
| MPM0, MPM1 | 0.80 | 0.13 | As MP0 and MP1 in sabl_xor2p_1. At 1.00 Q reached only 1.01 to 1.03 V in the edge case at typical, 489 to 508 ps after CLK. At 0.60 the normal delays stayed within 1.2 ps, the edge case took 307 ps at slow and the cycle 0.8 fJ less at slow (Sweep). |
| MNM0, MNM1 | 0.30 | 0.13 | As MN0 and MN1 in sabl_xor2p_1. At 0.45 the edge case slowed to 390 to 400 ps at slow and became a partial capture at typical. |
| MPM2 | 0.30 | 0.13 | Only ties MS to MS_N; the least the layout draws. |
| MPC0, MPC1, MP0, MP1, MN0, MN1, MN2 | 0.60, MN2 0.30 | 0.13 | The n-type stage of sabl_xor2n_1, whose sizing note gives the reasons. MPC0 and MPC1 at 0.40 changed no normal delay here. |
| MNM, MNM_N | 0.60 | 0.13 | As the DPDN of the n-type gates. At 0.90 the normal delay at slow was 225 ps against 240, for 1.0 fJ more per cycle and more gate load on M and M_N (0.021 V left 1 ns into the high phase); at 0.45 it was 260 ps. |
| MNF | 0.90 | 0.13 | Row limit for NMOS, drawn as two halves of 0.45. At 0.60 the normal delay at slow was 267 ps. |
| MPQ, MPQ_N | 1.00 | 0.13 | Row limit for PMOS, as in sabl_buf_1; they drive the rising output into four gate loads. At 0.60 the normal delay at slow was 274 ps. |
| MNQ, MNQ_N | 0.60 | 0.13 | As in sabl_buf_1, where they return the output to the spacer after CLK falls. At 0.30 the rise was faster here (226 against 240 ps at slow), because R and R_N carry less gate; the return to the spacer is not measured by this bench. |

## Bench

`cells/sabl_dff_1/sizing/dff_bench.py` turns the CDL into SPICE subcircuits as the other sizing benches do (`sabl/sizing.py`, which also takes gate-length overrides), writes `dff_tt.sp` and `dff_ss.sp` into `build/sizing/sabl_dff_1/` and runs `ngspice -b` on both at once, one thread each.

- Clock: 4 ns period, 2 ns high and 2 ns low, 50 ps edges; CLK starts high, so the master predischarges before the first falling edge.
- D: ideal RZ ramps of 60 ps (0 to 100 %), one rail per cycle. Sequence 1, 0, 0, 1, 1, 0; the first and last cycles give each reported cycle a D before and after it, and the four reported cycles hold each value after each value.
- Load: four sg13g2_inv_1 inputs on each of Q and Q_N, supplied from their own source.
- Energy: the charge from the cell's own VDD source from one CLK fall to the next, times VDD. The CLK and D sources are not counted.
- Variants, each a subcircuit of its own in one deck, with the gate lengths overridden in the netlist and never in the CDL:

| variant | what differs from the CDL |
|---|---|
| chosen | nothing |
| extracted | build/extracted/sabl_dff_1.spice, the netlist of `signoff extract`; `--netlists FOLDER` takes it from elsewhere |
| weak013, weak100, weak200 | MNW0 and MNW1 at L 0.13, 1.00 and 2.00 um (chosen: 1.50) |
| inverter013, inverter050 | MPI and MPI_N at L 0.13 and 0.50 um (chosen: 1.00) |
| bypass | the four input devices removed and MPD, MPD_N gated by D, D_N directly, both made by the bench from the CDL text |

- Timings (50 % points against CLK's falling 50 % point), one copy of each variant per timing:

| copy | D's rail rises | D's rail falls | variants |
|---|---|---|---|
| return0, return50, return100, return150 | 300 ps before | 0, 50, 100, 150 ps after | all but bypass |
| arrive100, arrive300 | 100, 300 ps after | 1 ns after | all |
| before100 | 300 ps before | 100 ps before | bypass |
| arrive200, arrive500 | 200, 500 ps after | 1 ns after | bypass |

- Capture, per cycle, from the highest level of each output in the high phase that follows: right when the value's rail passes 90 % of VDD and the other stays under 10 %; spacer when both stay under 10 %; wrong when the other rail passes 50 %; partial otherwise. CLK-to-Q runs from CLK rising at 50 % to the value's rail at 50 %; a crossing after the high phase counts as none. The master's level is the higher of M and M_N 1 ns after CLK rises and as CLK starts to fall.
- The bench stops with an error when ngspice fails or any figure other than CLK-to-Q is missing, and when a right capture has no CLK-to-Q.

## Results

Command: `$PYTHON_EXE cells/sabl_dff_1/sizing/dff_bench.py` (both corners, 3 min 56 s of wall time, 7 min 40 s of CPU); the extracted rows come from `--variants extracted` on the balanced layout of cells/sabl_dff_1/layout.md. CLK-to-Q in ps, range over the four reported cycles; where an entry is a figure, all four cycles captured right.

Typical (mos_tt, 1.2 V, 25 C):

| variant | returns 0 | returns 50 | returns 100 | returns 150 | arrives 100 | arrives 300 |
|---|---|---|---|---|---|---|
| chosen | 350 to 359 | 154 | 154 | 154 | 154 | 154 |
| extracted | 248 to 283 | 177 to 178 | 174 | 173 to 174 | 173 to 174 | 173 |
| weak013 | spacer | spacer | spacer | spacer | spacer | spacer |
| weak100 | spacer | 215 to 216 | 208 to 209 | 209 | 215 | 214 |
| weak200 | 195 to 198 | 147 | 146 | 146 | 146 | 146 |
| inverter013 | spacer | spacer | 171 to 172 | 153 | 152 | 152 |
| inverter050 | spacer | 188 to 189 | 155 | 152 | 153 | 153 |

Slow (mos_ss, 1.08 V, 125 C):

| variant | returns 0 | returns 50 | returns 100 | returns 150 | arrives 100 | arrives 300 |
|---|---|---|---|---|---|---|
| chosen | 332 to 338 | 240 | 237 | 237 | 237 | 237 |
| extracted | 327 to 350 | 286 to 290 | 278 to 280 | 277 to 278 | 276 | 275 |
| weak013 | spacer | spacer | spacer | spacer | spacer | spacer |
| weak100 | partial, Q peaks at 0.43 to 0.45 V | 325 to 326 | 306 | 303 | 309 | 307 |
| weak200 | 261 to 264 | 228 | 226 | 226 | 226 | 226 |
| inverter013 | spacer | spacer | partial, 1153 to 1249, Q peaks at 0.59 to 0.61 V | 266 to 267 | 234 | 233 |
| inverter050 | spacer | partial, 723 to 751, Q peaks at 0.92 to 0.94 V | 254 to 255 | 239 | 236 | 235 |

Without the input inverters (bypass), CLK-to-Q in ps:

| corner | returns 100 before | arrives 100 | arrives 200 | arrives 300 | arrives 500 |
|---|---|---|---|---|---|
| tt | 153 | 153 | D = 0: 153; D = 1: wrong | D = 0: 153; D = 1: wrong | D = 0: 153; D = 1: wrong |
| ss | 236 | 236 | D = 0: 235; D = 1: wrong | D = 0: 235; D = 1: wrong | D = 0: 235; D = 1: wrong |

Master and energy, highest level over every copy of the variant, energy per cycle over the four reported cycles of one copy; tt / ss:

| variant | master 1 ns into the high phase | master at its end, D returns copies | master at its end, late D | energy, returns 100 | energy, arrives 300 |
|---|---|---|---|---|---|
| chosen | 0.001 / 0.017 V | 0.028 / 0.047 V | 0.000 / 0.001 V | 50.94 to 50.95 / 40.44 to 40.45 fJ | 49.72 to 49.73 / 40.02 to 40.03 fJ |
| extracted | 0.002 / 0.057 V | 0.030 / 0.040 V | 0.001 / 0.003 V | 56.29 to 56.66 / 44.68 to 44.97 fJ | 55.80 to 56.01 / 44.89 to 45.15 fJ |
| weak013 | 0.000 / 0.000 V | 0.003 / 0.005 V | 0.000 / 0.000 V | 15.36 to 15.46 / 12.43 to 12.53 fJ | 14.72 to 14.82 / 12.10 to 12.20 fJ |
| weak100 | 0.001 / 0.002 V | 0.016 / 0.035 V | 0.000 / 0.001 V | 48.36 to 48.41 / 37.47 to 37.51 fJ | 47.77 to 47.79 / 37.11 to 37.13 fJ |
| weak200 | 0.005 / 0.086 V | 0.037 / 0.055 V | 0.001 / 0.003 V | 52.94 / 41.76 to 41.77 fJ | 51.54 to 51.55 / 41.31 fJ |
| inverter013 | 0.001 / 0.018 V | 0.026 / 0.047 V | 0.000 / 0.001 V | 47.04 to 47.30 / 29.65 to 31.21 fJ | 49.01 to 49.02 / 39.40 to 39.41 fJ |
| inverter050 | 0.001 / 0.017 V | 0.027 / 0.047 V | 0.000 / 0.001 V | 49.95 to 50.01 / 38.31 to 38.55 fJ | 49.30 to 49.31 / 39.63 to 39.64 fJ |
| bypass | 0.003 / 0.049 V | 0.002 / 0.010 V | 0.001 / 0.003 V | 52.70 to 52.73 / 41.97 to 42.01 fJ (returns 100 before) | 54.87 to 54.89 / 43.31 to 43.57 fJ |

- The chosen sizes capture right in every copy at both corners, D arriving as late as 300 ps after CLK falls included. The output that must stay low peaks at 0.003 V (0.006 V extracted). D returning at the edge still captures, but late: 350 to 359 ps at typical, slower than at slow, so the cell needs D held past the falling edge, by more than 0 ps and at most 50 ps in these runs.
- The extracted netlist is 19 to 24 ps (typical) and 35 to 53 ps (slow) slower than the schematic outside the edge case and draws 5.3 to 6.3 fJ (typical) and 4.2 to 5.1 fJ (slow) more per cycle. In the arrives-300 copy the D = 1 and D = 0 cycles differ by at most 0.21 fJ at typical. In the edge case D = 1 is captured 30 to 35 ps sooner than D = 0 at typical and 12 to 23 ps at slow.
- The master holds 0.057 V 1 ns into the high phase at slow on the extracted netlist, against 0.017 V on the schematic; M and M_N carry 2.26 and 2.29 fF of wiring for the weak predischarge to take down.
- The end-of-phase level in the returns copies follows the next D, which arrives 300 ps before CLK falls and turns on MPD or MPD_N while the master is still predischarging; the late-D copies, whose next D comes after CLK falls, end at 0.003 V or less.
- Without the input inverters the master evaluates as soon as CLK falls, both branches on at the spacer, and picks M_N. D = 1 arriving 100 ps late still overturns it; from 200 ps on the flip-flop releases the wrong value at both corners. With the inverters no late copy ever gave a wrong value.
- Where the master stalls, its rising rail stands at 0.82 V (inverter013, returns 100, slow) and 0.84 to 0.85 V (inverter050, returns 50, slow) when CLK rises, and Q rises only part of the way.
- A cycle that releases nothing draws 3 to 28 fJ, against 35 to 56 fJ for a right capture, so a clipped D also moves the energy.

## Sweep

Same command on the chosen copies with overrides, for example `$PYTHON_EXE cells/sabl_dff_1/sizing/dff_bench.py --variants chosen --set MPMF=2.4`; `--set NAME=WIDTH_UM` and `--length NAME=LENGTH_UM` change only the netlist written to build/, and a variant's own lengths stay over `--length`. Normal is the worst CLK-to-Q over the returns 50 to 150 and arrives copies; master figures are the highest over all copies; energy per cycle of the returns-100 copy. tt / ss:

| change from the chosen sizes | edge (returns 0) | normal | master 1 ns | master end | energy |
|---|---|---|---|---|---|
| none | 350 to 359 / 332 to 338 ps | 154.5 / 240.3 ps | 0.001 / 0.017 V | 0.028 / 0.047 V | 50.94 to 50.95 / 40.44 to 40.45 fJ |
| MPMF at 2.40 | 197 to 198 / 258 to 259 ps | 154.5 / 237.8 ps | 0.001 / 0.017 V | 0.049 / 0.088 V | 51.83 / 41.05 to 41.06 fJ |
| MPMF at 1.80 | 227 to 230 / 274 to 275 ps | 154.4 / 238.2 ps | 0.001 / 0.017 V | 0.038 / 0.068 V | 51.42 / 40.79 to 40.80 fJ |
| MPMF at 0.60 | spacer / partial, Q at 0.23 to 0.24 V | 160.8 / 263.7 ps | 0.001 / 0.017 V | 0.016 / 0.024 V | 50.06 to 50.11 / 39.49 to 39.59 fJ |
| MPD, MPD_N at 1.20 | 206 to 209 / 265 to 267 ps | 152.9 / 237.6 ps | 0.002 / 0.021 V | 0.030 / 0.045 V | 52.75 to 52.76 / 41.76 to 41.77 fJ |
| MPD, MPD_N at 0.60 | partial, Q at 0.57 to 0.58 V / 537 to 554 ps | 156.9 / 245.0 ps | 0.001 / 0.015 V | 0.026 / 0.047 V | 49.87 to 49.88 / 39.57 to 39.60 fJ |
| MPM0, MPM1 at 1.00 | partial, 489 to 508 ps / 378 to 388 ps | 154.5 / 241.5 ps | 0.001 / 0.024 V | 0.029 / 0.048 V | 51.91 to 51.92 / 41.13 to 41.16 fJ |
| MPM0, MPM1 at 0.60 | 280 to 287 / 302 to 307 ps | 155.7 / 240.2 ps | 0.001 / 0.012 V | 0.026 / 0.045 V | 49.83 to 49.84 / 39.63 to 39.65 fJ |
| MNM0, MNM1 at 0.45 | partial, 578 to 611 ps / 390 to 400 ps | 154.6 / 241.5 ps | 0.001 / 0.023 V | 0.028 / 0.046 V | 51.71 to 51.72 / 40.99 to 41.01 fJ |
| MNI, MNI_N at 0.60 | 195 to 196 / 264 to 265 ps | 154.5 / 238.2 ps | 0.001 / 0.017 V | 0.026 / 0.046 V | 51.44 / 40.78 to 40.79 fJ |
| MPI, MPI_N at 0.60 | 242 to 246 / 332 to 339 ps | 154.4 / 241.1 ps | 0.001 / 0.017 V | 0.029 / 0.048 V | 52.79 to 52.80 / 41.77 to 41.79 fJ |
| MPC0, MPC1 at 0.40 | 325 to 333 / 322 to 329 ps | 154.5 / 240.4 ps | 0.001 / 0.017 V | 0.028 / 0.047 V | 50.63 to 50.64 / 40.14 to 40.15 fJ |
| MNM, MNM_N at 0.90 | 271 to 283 / 284 to 293 ps | 145.5 / 225.2 ps | 0.001 / 0.021 V | 0.028 / 0.046 V | 52.23 to 52.25 / 41.47 to 41.49 fJ |
| MNM, MNM_N at 0.45 | partial, 579 to 599 ps / 414 to 421 ps | 166.5 / 260.4 ps | 0.001 / 0.015 V | 0.028 / 0.048 V | 49.88 / 39.59 to 39.61 fJ |
| MNF at 0.60 | partial, 622 to 661 ps / 418 to 429 ps | 171.0 / 267.1 ps | 0.001 / 0.017 V | 0.028 / 0.047 V | 49.94 to 49.98 / 39.71 to 39.76 fJ |
| MPQ, MPQ_N at 0.60 | 395 to 407 / 378 to 386 ps | 177.4 / 274.2 ps | 0.001 / 0.017 V | 0.028 / 0.047 V | 49.61 to 49.62 / 39.27 to 39.28 fJ |
| MNQ, MNQ_N at 0.30 | 265 to 272 / 291 to 296 ps | 144.9 / 225.5 ps | 0.001 / 0.017 V | 0.028 / 0.047 V | 49.80 to 49.81 / 39.48 to 39.50 fJ |

- The edge case sits on the hold limit and moves with almost every device, both ways; the normal delays move by a few percent. MNI, MNI_N at 0.60 and MPM0, MPM1 at 0.60 shorten the edge case at both corners and move the normal delays by 1.2 ps at most; the first costs 0.3 to 0.5 fJ per cycle, the second saves 0.8 to 1.1 fJ. MPMF at 1.80 or 2.40 and MPD, MPD_N at 1.20 shorten it as well, for a higher master level at the end of the high phase or 1.3 fJ more per cycle. How soon D may return is the flip-flop's own setup and hold bench's figure, which decides whether any of these is worth taking.

Not run here: the fast corner, mismatch, setup and hold, the least pulse widths, and D from a real driver. The energy bench drives D from sabl_xor2n_1 through sabl_buf_1, which returns it 131 to 200 ps after CLK falls (Energy and balance benches, "The flip-flop"), inside the range where the chosen sizes capture with their normal delay.

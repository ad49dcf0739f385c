# sabl_buf_1 sizing

The cell is two static inverters, Y = !A_N and Y_N = !A, turning the RO pair of an n-type gate into an RZ pair (sabl_buf_1.cdl). In evaluation one input rail falls and its inverter's PMOS raises the output; that edge is on the logic path. In precharge the input rises again and the NMOS returns the output to zero before the next evaluation. Devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, chosen at typical (mos_tt, 1.2 V, 25 C) and checked at slow (mos_ss, 1.08 V, 125 C).

## Sizes

| devices | W (um) | reason |
|---|---|---|
| MP0, MP1 | 1.00 | Drive the evaluation edge; row limit for PMOS. At 0.60 the rising output came 40 ps later at typical and 62 ps later at slow. |
| MN0, MN1 | 0.60 | Return to zero in precharge, 500 to 526 ps after CLK falls at slow (Results); 0.30 needed 681 ps in the sweep. 0.60 is a width the XOR already uses. |

Both halves are equal. The input presents 1.6 um of gate per rail, less than one sg13g2_inv_1 (1.86 um).

## Bench

`cells/sabl_buf_1/sizing/buf_bench.py` writes `buf_tt.sp` and `buf_ss.sp` beside itself and runs `ngspice -b buf_CORNER.sp` in `build/sizing/sabl_buf_1/CORNER/`. It shares the clock, input sequence, CDL conversion and ngspice run with the XOR bench through `sabl/sizing.py`.

- Driver: the sized sabl_xor2n_1, so the buffer sees the gate's real slow falling edge and the dip of its losing rail.
- Loads: each XOR output carries the buffer and three sg13g2_inv_1, four gate loads as in the XOR's own bench. Each buffer output carries four sg13g2_inv_1.
- Clock 2 ns (500 MHz); the XOR's inputs use its ready and late copies.
- Energy: charge from the buffer's own VDD source over one clock period, times VDD.

## Results

Command: `$PYTHON_EXE cells/sabl_buf_1/sizing/buf_bench.py` (decks `buf_tt.sp`, `buf_ss.sp`). The delay runs from the falling XOR rail at 50 % to the rising buffer output at 50 %; the return time from CLK falling at 50 % to the output below 10 % of VDD. The bench stops with an error when ngspice misses any figure of either copy. The figures below were printed again, unchanged, by the bench with that rule.

| figure | tt | ss |
|---|---|---|
| XOR Y_N to buffer Y rising | 169.7 ps | 276.3 ps |
| XOR Y to buffer Y_N rising | 171.5 ps | 279.4 ps |
| output rise time, 10 % to 90 % | 222 to 224 ps | 339 to 343 ps |
| highest voltage on the output that must stay low | 0.001 V | 0.001 V |
| return to zero | 347 to 350 ps | 500 to 526 ps |
| energy per cycle, Y rises / Y_N rises, ready copy | 24.62 / 24.63 fJ | 18.96 / 18.96 fJ |
| energy per cycle, late copy | 24.62 fJ | 18.83 to 18.85 fJ |

The figures are from the run with the driving XOR's MN2 at 0.30 um, as its CDL has it now.

- The XOR's losing rail dips to 93 % of VDD; that leaves the buffer's PMOS off and the quiet output at 1 mV.
- The delay is set mostly by the XOR's falling edge (about 380 ps at typical, 600 ps at slow): the buffer follows its input. A wider PMOS is not available in the row.
- From CLK rising, the RZ output reaches 50 % after about 374 ps at typical (204.7 + 169.7) and 594 ps at slow (314.6 + 279.4).

## Sweep

`$PYTHON_EXE cells/sabl_buf_1/sizing/buf_bench.py --set MP0=W --set MP1=W --set MN0=W --set MN1=W`, figures worst over both copies; `--set` changes only the netlist in build/.

| MP0, MP1 | MN0, MN1 | delay tt / ss | return tt / ss | energy tt / ss |
|---|---|---|---|---|
| 0.60 | 0.30 | 205.4 / 330.2 ps | 430 / 662 ps | 23.3 / 16.6 to 18.0 fJ |
| 0.60 | 0.60 | 211.7 / 340.3 ps | 339 / 509 ps | 23.9 / 16.2 to 18.4 fJ |
| 0.80 | 0.30 | 181.6 / 294.2 ps | 436 / 672 ps | 23.6 / 18.0 to 18.2 fJ |
| 0.80 | 0.50 | 185.5 / 300.1 ps | 363 / 550 ps | 24.1 / 18.2 to 18.5 fJ |
| 1.00 | 0.30 | 165.7 / 270.6 ps | 442 / 681 ps | 24.0 / 18.4 to 18.5 fJ |
| 1.00 | 0.50 | 169.4 / 276.0 ps | 369 / 557 ps | 24.4 / 18.7 to 18.8 fJ |
| 1.00 | 0.60 | 171.3 / 278.7 ps | 348 / 524 ps | 24.6 / 18.9 to 19.0 fJ |

With a 0.60 PMOS at slow the energy spreads from cycle to cycle by about 1.5 fJ; we did not trace the cause, since the size was not chosen.

Not run: the fast corner, mismatch, and the extracted netlist.

# Energy and balance benches

`python -m sabl.energy CELL` is the library's own energy measurement. signoff runs it as one `[[bench]]` command per cell at each corner (signoff/sabl.toml: `xor2n`, `and2n`, `xor2p`, `buf`, `kit_xor2`) on the netlists that its pex check extracts, and judges the figures it prints against the locked spec rows. Outside signoff, `--corner NAME` runs it on the netlists of `make extract`, and `--early` adds the early-input run. `make energy-early` runs every bench at both corners with `--early` into build/energy-early/; those runs gate nothing, so signoff's benches leave them out. With `--corner`, `--netlists FOLDER` takes the cells from another folder than build/extracted, `--work FOLDER` keeps the decks out of build/, and `--no-balance` leaves out the capacitor sums, which a netlist made from a schematic does not have; it then prints "balance: not measured".

## The bench

Each run clocks the cell for 68 cycles of a de Bruijn sequence over its input alphabet: four warm-up cycles (the sequence's last symbols) and the 64 counted cycles. The sequence's first symbol follows them, so that in the early run the last window also sees the next value arrive. Two inputs give B(4,3), one input B(2,6), three B(8,2). Every window of three (two inputs) occurs once among the counted cycles. The flip-flop takes a fifth warm-up cycle (see "The flip-flop").

| item | value |
|---|---|
| clock | ideal, 4.0 ns period, 50 % duty, 0.05 ns 20-80 % edges, first rise at 1 ns |
| cell under test | its own VDD source; energy per cycle is VDD times the charge from that source from one CLK rise (50 %) to the next |
| loads | four sg13g2_inv_1 inputs on each output, extracted, on their own supply |
| late inputs (spec figures) | ideal RZ sources 0.1 ns after CLK rises feed a sabl_xor2n_1 with B held at 0, whose RO pair goes through sabl_buf_1 where the cell takes RZ inputs (n-type gates); the buffer and the p-type XOR under test take that RO pair directly |
| early inputs (make energy-early only) | ideal RO sources fall 0.6 ns before CLK rises and return 0.1 ns after it falls, through sabl_buf_1 where the cell takes RZ inputs, straight into the buffer and the p-type XOR under test |
| p-type clock | CLK_N is an ideal source with CLK's edges inverted, so the p-type cell evaluates in the same half period as its drivers; the rail that left its spacer is the one that rose |
| kit reference | sg13g2_xor2_1 under the same bench, one rail of each input pair (the sabl_buf_1 output Y) as its data |
| decision | each counted cycle, just before CLK falls, the rail that left its spacer must be the one the cell's branches or functions name; a wrong or missing decision fails the run |
| simulator | ngspice, one thread a run, gear, reltol 1e-4, 10 ps maximum step; with `--early` the late and early runs in parallel |
| measured source | the deck writer reads back every deck it writes and refuses one in which anything but the cell under test, through its VDD pin, sits on the measured source |
| input timing | a late run fails when an input arrives at or before the CLK rise of its cycle, an early run when one arrives at or after it |

Printed figures: `energy_fj`, `energy_min_fj`, `energy_max_fj`, `ned` = (max - min) / max and `nsd` = standard deviation / mean (population), as section IV of the Tiri and Verbauwhede paper defines them; with `--early`, the same with `_early`; the measured input arrival at the cell (`arrival_min_ps`, `arrival_max_ps`, after the CLK rise); the mean energy of the cycles in which each output rail switched and their difference in % of the larger (`rail_split_pct`); and `mismatch_pct`, |C1 - C2| / max(C1, C2) of the output pair's summed extracted capacitors. The sense and inner pairs named under `mirrored` in cells/NAME/function.toml are printed beside it (`mismatch_s_pct`, `mismatch_da_pct`) and judged by nothing, as design review row 19 asks.

Each [[bench]] lists the cell under test, our driver cells and sg13g2_inv_1, so that $SIGNOFF_NETLIST holds all of them from signoff's own extraction. signoff refuses a binding row on a bench that holds only kit cells; the kit reference bench holds our drivers too, which it uses. tests/test_energy.py checks each list against `energy.bench_cells`.

## Figures

Late rows: `signoff run signoff/sabl.toml` at the commit that last changed the layout or the bench's conditions (3fa789e; build/signoff/sabl/spec/NAME/CORNER/command.log), repeated to the printed digits by the signoff run of the fresh-clone .ci/run of issue 16. Early rows: `make energy-early` on issue 16's change (build/energy-early/CELL.CORNER.txt), on the netlists of `make extract`, which gave the same late figures to the printed digits and the same early figures as the signoff run at 3fa789e. Energies in fJ; late inputs are the spec figures.

| cell | corner | inputs | mean | min | max | NED | NSD | rail split |
|---|---|---|---|---|---|---|---|---|
| sabl_xor2n_1 | typ | late, 273 to 283 ps after CLK | 31.82 | 31.62 | 32.03 | 0.0129 | 0.0036 | 0.56 % (Y 31.91, Y_N 31.73) |
| sabl_xor2n_1 | typ | early, 568 to 564 ps before CLK | 32.31 | 32.07 | 32.55 | 0.0148 | 0.0033 | 0.44 % |
| sabl_xor2n_1 | slow | late, 374 to 394 ps after CLK | 25.12 | 24.96 | 25.29 | 0.0130 | 0.0035 | 0.55 % (Y 25.19, Y_N 25.05) |
| sabl_xor2n_1 | slow | early, 557 to 553 ps before CLK | 25.32 | 25.13 | 25.52 | 0.0156 | 0.0035 | 0.43 % |
| sabl_buf_1 | typ | late, 222 to 226 ps after CLK | 21.30 | 21.28 | 21.32 | 0.0021 | 0.0010 | 0.20 % |
| sabl_buf_1 | typ | early, 600 ps before CLK | 21.22 | 20.96 | 21.47 | 0.0240 | 0.0086 | 1.23 % |
| sabl_buf_1 | slow | late, 285 to 294 ps after CLK | 16.74 | 16.72 | 16.76 | 0.0020 | 0.0010 | 0.19 % |
| sabl_buf_1 | slow | early, 600 ps before CLK | 16.82 | 16.61 | 17.03 | 0.0248 | 0.0088 | 1.27 % |
| sabl_and2n_1 | typ | late, 272 to 288 ps after CLK | 33.65 | 33.59 | 33.78 | 0.0058 | 0.0015 | 0.22 % (Y 33.63, Y_N 33.70) |
| sabl_and2n_1 | typ | early, 568 to 561 ps before CLK | 33.86 | 33.60 | 34.08 | 0.0142 | 0.0033 | 0.19 % |
| sabl_and2n_1 | slow | late, 374 to 403 ps after CLK | 26.62 | 26.57 | 26.71 | 0.0051 | 0.0013 | 0.14 % (Y 26.61, Y_N 26.65) |
| sabl_and2n_1 | slow | early, 557 to 550 ps before CLK | 26.55 | 26.36 | 26.71 | 0.0132 | 0.0030 | 0.24 % |
| sabl_xor2p_1 | typ | late, 213 to 229 ps after CLK | 32.27 | 32.04 | 32.45 | 0.0124 | 0.0040 | 0.53 % (Y 32.36, Y_N 32.19) |
| sabl_xor2p_1 | typ | early, 600 ps before CLK | 33.95 | 33.85 | 34.08 | 0.0066 | 0.0020 | 0.35 % |
| sabl_xor2p_1 | slow | late, 272 to 300 ps after CLK | 25.42 | 25.25 | 25.57 | 0.0124 | 0.0039 | 0.54 % (Y 25.49, Y_N 25.35) |
| sabl_xor2p_1 | slow | early, 600 ps before CLK | 26.61 | 26.54 | 26.72 | 0.0067 | 0.0019 | 0.31 % |
| sg13g2_xor2_1 | typ | late, 288 to 292 ps after CLK | 19.31 | 0.01 | 32.69 | 0.9997 | 0.72 | - |
| sg13g2_xor2_1 | typ | early, 558 to 556 ps before CLK | 19.53 | -2.70 | 37.39 | 1.072 | 0.66 | - |
| sg13g2_xor2_1 | slow | late, 397 to 403 ps after CLK | 15.32 | 0.003 | 25.90 | 0.9999 | 0.72 | - |
| sg13g2_xor2_1 | slow | early, 547 to 544 ps before CLK | 15.53 | -1.89 | 29.29 | 1.065 | 0.65 | - |

| spec row | typ | slow | limit | verdict |
|---|---|---|---|---|
| ned_xor2n | 0.0129 | 0.0130 | at most 0.02 | met |
| mismatch_xor2n (Y/Y_N) | 0.27 % | 0.27 % | at most 2 % | met |
| nsd_xor2n (stretch) | 0.0036 | 0.0035 | at most 0.005 | met |
| ned_and2n | 0.0058 | 0.0051 | at most 0.02 | met |
| mismatch_and2n (Y/Y_N) | 0.27 % | 0.27 % | at most 2 % | met |
| nsd_and2n (stretch) | 0.0015 | 0.0013 | at most 0.005 | met |
| ned_xor2p | 0.0124 | 0.0124 | at most 0.02 | met |
| mismatch_xor2p (Y/Y_N) | 0.13 % | 0.13 % | at most 2 % | met |
| nsd_xor2p (stretch) | 0.0040 | 0.0039 | at most 0.005 | met |
| ned_buf | 0.0021 | 0.0020 | at most 0.02 | met |
| mismatch_buf (Y/Y_N) | 1.16 % | 1.16 % | at most 2 % | met |
| nsd_buf (stretch) | 0.0010 | 0.0010 | at most 0.005 | met |
| ned_kit_xor2 | 0.9997 | 0.9999 | at least 0.5 | met |

The rows of sabl_and2n_1 (with its load dummies) and sabl_xor2p_1 come from `signoff run signoff/sabl.toml` on issue 10's change (build/signoff/sabl/spec/NAME/CORNER/command.log), their early rows from `python -m sabl.energy CELL --corner NAME --early` on the netlists of `make extract` of the same layouts (build/energy-early/), which repeated the late figures to the printed digits.

Printed beside the output pair, not judged: sabl_xor2n_1 S/S_N 2.64 %, DA/DA_N 47.7 %; sabl_and2n_1 S/S_N 7.16 %; sabl_xor2p_1 S/S_N 3.03 %, DA/DA_N 47.6 %.

- The AND-NAND's first layout, without load dummies, met its spec rows (NED 0.0139 typ, 0.0132 slow; mean 31.87 fJ at typ) but its cycles in which Y falls cost 0.29 fJ more at typical, a split of 0.91 % (0.86 % slow): S carries three DPDN drains against one on S_N. Two 0.30 um dummies on S_N, one on each rail of A, as design review row 10 asks, brought the split to 0.22 % and 0.14 % and NED to 0.0058 and 0.0051, for 1.78 fJ (5.6 %) more per cycle and two sites (cells/sabl_and2n_1/sizing.md, "Load dummies").
- The p-type XOR meets its spec rows as drawn, without balancing by energy, but its rail split stays over the plan's 0.5 % (signoff/pending, plan:layout:rail_split_xor2p).
- The p-type XOR's early run spreads less than its late one (NED 0.0066 against 0.0124), the reverse of the n-type gates; its early sources are ideal and go straight into the cell, while the late inputs come from real driver XORs. We have not traced the difference.
- The XOR spends 1.65 times the kit cell's mean at typical (31.8 against 19.3 fJ) and its spread is 0.41 fJ against 32.7 fJ.
- The buffer's early run is no block condition for it: an RO input that falls before CLK puts the next value's output edge into the window of the cycle before, so each window holds the return of one value and the arrival of the next. Its spread there follows whether the two use the same rail.
- Only the cell's own VDD is counted, as the plan and the paper count it. Charge that the cell draws through CLK and its input pins comes from the ideal clock source and the drivers' supply, and the bench does not measure whether that part follows the data; in a block all of it reaches the same supply.
- The kit cell gives negative cycles with early inputs (charge pushed back into VDD), as the trial runs behind the plan found; NED above 1 follows.

## The flip-flop

sabl_dff_1 runs under the same bench with style "flip-flop" in its function.toml. D comes as the n-type gates' inputs do: an RZ pair from a driver sabl_xor2n_1 (B held at 0) through sabl_buf_1, clocked by the same CLK, so D rises after CLK rises and returns after CLK falls, and the cell samples it at that falling edge. Q and Q_N each carry four sg13g2_inv_1 inputs.

- Lag: each cycle's Q or Q_N carries the D sampled at the falling edge before it, taken from `next_state` and the output functions of function.toml. The first cycle of a run releases nothing, so the flip-flop gets five warm-up cycles instead of four; every counted cycle then has the five symbols before it in the run, and every 6-bit history of D occurs once.
- Capture: in every counted cycle, just before CLK falls, the rail that rose must be the one the sampled D names, and both rails must be low again 0.1 ns before the next CLK rise. D's rail must return after CLK falls and before CLK rises again. Any miss fails the run with the cycle named, and no figure is printed.
- Extra figures: `return_min_ps` and `return_max_ps`, D's return after the CLK fall; `energy_d_fj`, `energy_d_n_fj` and `sample_split_pct`, the cycles grouped by the D that arrives in them, which the master samples at the window's falling edge (printed only). `rail_split_pct` groups the cycles by the value released, Q against Q_N.
- Balance: `mismatch_pct` is the worst of Q/Q_N and the pairs under `judged` (M/M_N, R/R_N, DI/DI_N). Exactly one rail of each of those moves in a cycle, so their imbalance follows the data. The sense nodes MS/MS_N and S/S_N are under `mirrored` and printed only, as for the gates.
- The [[bench]] entry is named `dff`, because the spec rows ned_dff, mismatch_dff and nsd_dff read dff.ned, dff.mismatch_pct and dff.nsd, and lists sabl_dff_1, sabl_xor2n_1, sabl_buf_1 and sg13g2_inv_1.

Late inputs, 4.0 ns period, 0.05 ns clock edges, four sg13g2_inv_1 inputs on Q and on Q_N. Energies in fJ.

| netlist | corner | D after CLK rise | D after CLK fall | mean | min | max | NED | NSD | rail split | sample split |
|---|---|---|---|---|---|---|---|---|---|---|
| balanced layout (signoff) | typ | 288 to 293 ps | 134 to 135 ps | 53.09 | 52.88 | 53.22 | 0.0064 | 0.0026 | 0.46 % (Q 52.97, Q_N 53.21) | 0.16 % (D 53.13, D_N 53.05) |
| balanced layout (signoff) | slow | 398 to 410 ps | 198 to 200 ps | 42.82 | 42.58 | 43.00 | 0.0098 | 0.0035 | 0.49 % (Q 42.72, Q_N 42.93) | 0.15 % (D 42.85, D_N 42.79) |
| first extracted layout | typ | 289 to 293 ps | 135 ps | 51.93 | 51.34 | 52.47 | 0.0214 | 0.0082 | 0.60 % (Q 51.77, Q_N 52.09) | 1.51 % (D 52.32, D_N 51.54) |
| first extracted layout | slow | 399 to 410 ps | 198 to 200 ps | 41.92 | 41.44 | 42.28 | 0.0198 | 0.0079 | 0.52 % (Q 41.81, Q_N 42.03) | 1.45 % (D 42.23, D_N 41.61) |
| schematic, devices only | typ | 282 to 288 ps | 131 to 132 ps | 47.30 | 47.28 | 47.33 | 0.0012 | 0.0004 | 0.004 % | 0.03 % |
| schematic, devices only | slow | 388 to 400 ps | 192 to 194 ps | 38.14 | 38.11 | 38.18 | 0.0020 | 0.0009 | 0.001 % | 0.001 % |

| pair | balanced layout (fF) | mismatch | first extracted layout (fF) | mismatch | judged |
|---|---|---|---|---|---|
| Q/Q_N | 0.834 / 0.836 | 0.17 % | 0.813 / 0.792 | 2.65 % | yes |
| M/M_N | 2.261 / 2.285 | 1.06 % | 1.831 / 1.916 | 4.45 % | yes |
| R/R_N | 2.397 / 2.379 | 0.78 % | 2.376 / 2.212 | 6.89 % | yes |
| DI/DI_N | 0.716 / 0.715 | 0.19 % | 0.655 / 1.175 | 44.3 % | yes |
| MS/MS_N | 2.086 / 1.771 | 15.1 % | 1.291 / 1.803 | 28.4 % | no |
| S/S_N | 1.065 / 1.432 | 25.6 % | 1.042 / 1.453 | 28.3 % | no |

The balanced rows are signoff's spec runs of this issue's layout (`make check`, benches `dff` at both corners). The first-layout rows were `python -m sabl.energy sabl_dff_1 --corner CORNER --netlists FOLDER` on a copy of the netlists of `make extract` taken while the layout was still being drawn; the schematic rows used a netlist made from the CDL as the sizing bench makes it (devices only, no wiring or junction areas) with `--no-balance`. Every counted cycle captured correctly in every run.

- On the first layout ned_dff failed at typical (0.0214 against 0.02), nsd_dff was over its stretch limit at both corners and mismatch_dff failed (44.3 %). The spread followed the D being sampled, not the value released: cycles in which D rises cost 0.79 fJ more at typical (0.61 fJ slow), and DI_N, which falls and is recharged in those cycles, carried 0.521 fF more wiring than DI; 0.521 fF times VDD squared is 0.75 fJ (typical) and 0.61 fJ (slow).
- The layout was then balanced (cells/sabl_dff_1/layout.md, "Balance"): the master's DPUN in two halves mirrored about the input inverters, both stages' outputs on Metal2 over equal lengths, and a longer VDD bar over Q. The sample split fell from 1.51 to 0.16 %, NED from 0.0214 to 0.0064 (typical) and from 0.0198 to 0.0098 (slow), and every judged pair is within 1.06 %. ned_dff and mismatch_dff are met at both corners, and nsd_dff at 0.0026 and 0.0035 is under its stretch limit.
- The rail split, 0.46 and 0.49 %, is under the plan's 0.5 % with little margin: the cycles in which Q_N rises cost more. In wiring, Q couples more to VDD and VSS (519 against 335 aF) and Q_N more to R and R_N (255 against 69 aF), with the totals equal.
- One late run took 57 CPU-s at typical and 54 to 59 CPU-s at slow in two runs of each on the first layout (ngspice one thread, the whole command), about twice a buffer run on the same machine (28 to 30 CPU-s at typical): the cell has 30 devices and D passes through a driver XOR and a buffer. signoff's two corners add about 115 CPU-s to its spec check.

## Balancing the XOR by energy

The first bench run found the cycles in which Y falls dearer by 0.33 fJ at typical (1.04 %). The extracted couplings of Y against Y_N showed where from: CLK 75.6 against 33.2 aF, because the CLK pin bar ended 0.26 um from Y's drain wire; Y_N to S_N 148 aF against Y to S 51 aF, from S_N's vertical Metal1 and via beside Y_N's drain wire; and VDD and VSS together 576 against 535 aF. A coupling from a rail to a sense node costs energy in the cycles where that rail stays high while the sense nodes fall, and one to CLK in the cycles where the rail fell and rises again while CLK falls. We changed the placement description in four steps:

| change | effect on the extracted netlist |
|---|---|
| CLK pin bar shortened to 1.12 um and moved left, away from Y's drain wire | CLK to Y 75.6 to 46.9 aF |
| S_N's via and its Metal2 end moved from column 34 to 32, two columns further from Y_N's drain wire | Y_N to S_N 148 to 110 aF |
| MN2's gate pad to VDD moved from 2.6 to 3.08 um, away from Y's pin bar | VDD to Y 385 to 367 aF |
| the VDD drops at columns 24 and 38 (mirror images) reach down to 2.3 um, so the CLK pin bar's end no longer faces Y's drain wire 0.77 um away and both drain wires see VDD alike | CLK to Y 46.9 to 36.9 aF; VDD to Y and to Y_N both up by about 45 aF |

| figure | before, typ | three moves, typ | all four, typ | before, slow | all four, slow |
|---|---|---|---|---|---|
| NED | 0.0176 | 0.0136 | 0.0129 | 0.0179 | 0.0130 |
| NSD | 0.0057 | 0.0039 | 0.0036 | 0.0058 | 0.0035 |
| rail split | 1.04 % | 0.63 % | 0.56 % | 1.06 % | 0.55 % |
| NED, early inputs | 0.0195 | 0.0155 | 0.0148 | 0.0206 | 0.0156 |
| Y/Y_N mismatch | 0.93 % | 0.49 % | 0.27 % | 0.93 % | 0.27 % |
| S/S_N mismatch (printed) | 0.19 % | 2.65 % | 2.64 % | 0.19 % | 2.64 % |
| CLK to Y / Y_N | 75.6 / 33.2 aF | 46.9 / 33.2 aF | 36.9 / 33.2 aF | same netlist | same netlist |

The before figures are this bench run with `--corner` on the layout of the previous commit, extracted by `signoff extract`; the three-move figures are signoff's run on the commit that made them; the last two columns are signoff's run on this change. The CLK coupling was traced by cutting the CLK poly and Metal1 into pieces in copies of the GDS and extracting them with Magic alone (a probe, not kept): the piece holding the pin bar, its pad and the poly drop to the CLK line carried 10 aF to Y and under 3 aF to Y_N.

The split stays over the plan's 0.5 % and NED over the 0.01 margin the energy issue asks for. On the three-move layout, a what-if probe (late runs at typ on copies of the extracted netlist, each with one kind of coupling made equal on both rails; not kept in the flow) moved the split from 0.63 % by 0.14 % (CLK), 0.13 % (VDD and VSS, then 559 against 530 aF), 0.13 % (S and S_N, 90 against 142 aF on Y_N) and 0.06 % (DA, 21 aF on Y and none on Y_N); with all four made equal it was 0.16 %, the rest being device asymmetry such as S's larger drain area (0.71 against 0.53 um2). The fourth move took most of the CLK part; Y still couples more to VDD and VSS together (601 against 564 aF) and Y_N more to S and S_N (142 against 90 aF). Two more tries were dropped: a dummy CLK poly beside Y_N raised CLK to Y as well (62.7 against 37.7 aF), and a Metal2 jog that took S_N from under Y_N's pin bar brought the sense couplings to 85 against 115 aF but Y/Y_N to 2.1 %, over the spec row. The split stays open on signoff/pending (plan:layout:rail_split_xor2n).

## Cross-checks

`python -m sabl.energy_crosscheck` (in `make check`) runs on sabl_xor2n_1 at typ_1p20V_25C with late inputs.

| comparison | measured | expected | limit |
|---|---|---|---|
| 5 fF on both rails, mean energy added | 7.38 fJ | 5 fF x VDD^2 = 7.20 fJ (+2.5 %) | 10 % |
| 10 fF on Y, cycles in which Y falls | 15.22 fJ | 14.40 fJ (+5.7 %) | 10 % |
| 10 fF on Y, cycles in which Y_N falls | 31.72 fJ | 31.73 fJ before (-0.0 %) | 1 % |
| S lengthened 2 um in Metal2 in open space, capacitance to substrate | 143.9 aF | 0.4 um2 x 18.18 aF/um2 + 4 um x 34.798 aF/um = 146.5 aF (-1.8 %) | 10 % |
| the same, the net's whole capacitance | 150.2 aF | 2 um x (0.2 um x 18.18 + 2 x 34.798) aF/um = 146.5 aF (+2.5 %) | 10 % |

The per-area and per-length values are read from the kit's Magic extraction rules (ihp-sg13g2-extract.tech, `defaultareacap` and `defaultperimeter` of metal2). The copy is written with klayout.db from build/gds and extracted by `signoff extract` in a project of its own under build/energy_crosscheck. The loaded rail costs 1.06 times C VDD^2 rather than 1: the loaded rail falls later and the other one dips further before the decision.

The p-type bench, with its CLK_N source and its RO inputs straight from the driver XORs, was compared the same way once, outside `make check` (`energy_crosscheck.load_runs` on sabl_xor2p_1, typ_1p20V_25C, late inputs, on the netlists of `make extract` of issue 10's layout): 5 fF on both rails added 7.35 fJ against 7.20 fJ (+2.0 %); 10 fF on Y added 14.95 fJ against 14.40 fJ (+3.8 %) to the cycles in which Y rose, and left those in which Y_N rose at 32.13 against 32.19 fJ (-0.2 %). A bench that counted the wrong clock edge or the wrong rail would miss the first two by the whole added charge.

One more hand check of the energy level: the Liberty's internal energy of CLK to Y (16.60 fJ typ, 13.02 fJ slow, held state, 4.8 ns cycle) plus four sg13g2_inv_1 inputs from the kit's Liberty (2.87 and 2.70 fF each) times VDD squared gives 33.1 fJ (typ) and 25.6 fJ (slow), against the bench's means of 31.8 and 25.1 fJ (-3.9 % and -2.0 %).

## Faults

| fault | patch | caught by | seen in the signoff run |
|---|---|---|---|
| xor_load: eight inverter inputs on Y, four on Y_N | tests/faults/xor_load.patch | spec:ned_xor2n | NED 0.377 (typ) and 0.368 (slow) |
| xor_swap: A and A_N swapped in the XOR's schematic and layout | tests/faults/xor_swap.patch | logic | Y wrong in 12 of 58 steps at typ |
| and2n_moved_ned: the AND-NAND's MNA_N moved back from S-W to S-Z, in schematic and layout | tests/faults/and2n_moved.patch | not caught (listed miss, sabl:faults:and2n_moved_ned) | NED 0.0093 (typ) and 0.0089 (slow) against 0.0058 and 0.0051 unpatched |
| and2n_moved_dpdn: the same patch | tests/faults/and2n_moved.patch | python -m sabl.dpdn on the patched schematic | W floats at A=0 B=0 |

The moved device leaves W floating only at A = B = 0, and the inner DPDN nodes end precharge near 0 V whatever the input (the plan, "Circuits"), so the NED row does not see it, as the plan expected: the patched layout raised NED by 0.0035 (typical) and 0.0038 (slow), with the rail split at 0.50 % and 0.43 % against 0.22 % and 0.14 %, still well under the 0.02 limit. On the first layout, before the load dummies, the same patch moved NED by -0.0001 and +0.0004. The patched layout rearranges the first island (the dummies and MNA, then MNA_N, MNP, MNP_N from Z) and carries W on Metal2; it passes LVS and DRC in a copy. We did not change the design to make the fault visible.

## Run time

In the fresh-clone .ci/run of issue 16, held to two cores, one late-only ngspice run of a bench took 27 to 69 s (the bench prints its own), and signoff's spec check took 202 s and its faults 132 s, side by side with its other checks in signoff's 336 s. The run of the commit before, with the early runs still in the benches, took 324 s and 173 s of 499 s. `make energy-early` (three benches at two corners, late and early runs in parallel) took 336 s on two cores while other runs shared the machine. `make energy-crosscheck` took 107 s. doc/characterisation.md, "CI time", gives every step.

With four cells (issue 10's fresh-clone runs at 07976ba and 3bb94fa, two cores), one late run took 30 to 71 s in the first; signoff's spec check, five benches at two corners, took 302 and 383 s and its faults (four entries) 155 and 182 s, side by side in signoff's 483 and 568 s, and `make energy-crosscheck` 102 and 142 s.

# Characterisation, Liberty and Verilog

We characterise every cell on the netlist that `signoff extract signoff/sabl.toml` writes (build/extracted/NAME.spice), with the kit's models at the corners of signoff/sabl.limits.toml. `python -m sabl.characterise` writes one JSON of tables per cell and corner into build/characterise/, `python -m sabl.liberty` turns them into build/lib/sabl_CORNER.lib, and `make lib` copies those to lib/. `python -m sabl.verilog` writes the Verilog models from each cell's function.toml and the committed typical Liberty; `make views` copies them to cells/NAME/NAME.v. signoff's rebuilt check compares the committed Liberty and Verilog with the ones rebuilt in CI.

## Conditions

| item | value |
|---|---|
| grid | input slew 0.02, 0.05, 0.12, 0.25, 0.5 ns (20 to 80 %, straight ramp) by load 1, 2.5, 5, 11.5, 20 fF; 11.5 fF is four sg13g2_inv_1 inputs |
| thresholds | delay at 50 %, transitions 20 to 80 %, as the kit's Liberty |
| loads | both output rails carry the table load, as a block's pairs do |
| ngspice | one thread, gear, reltol 1e-4, 10 ps maximum step |
| copies | one copy of the cell a grid point, each with its own VDD source, inputs and loads: 25 copies per cell and corner, in five runs of one slew each |
| n-type sequence | 13 cycles: one for history, then every arc and side state in turn. A clock cycle is 2.4 ns high and 2.4 ns low, with the inputs valid 1 ns before CLK rises and falling 0.5 ns after it falls (RZ). A data cycle holds CLK high 3.8 ns; the other inputs arrive 0.5 ns and the timed one 2 ns after CLK rises, with sharp CLK edges |
| p-type sequence | the n-type schedule with every level inverted: CLK_N falls to evaluate and rises to predischarge, the RO inputs start high and one rail of each pair falls, and the output rail rises; rise delays and rise transitions are the evaluation figures, fall_power the predischarge |
| static sequence | 3 cycles: the related RO rail falls and rises again, 2.4 ns apart |
| worst case | each table entry is the largest over the arc's side states (for CLK to Y: A = B = 1 and A_N = B_N = 1) |
| first evaluation | each measured n-type cycle also runs alone from the DC state with CLK and every input low (p-type: CLK_N and every input high), as after a long precharge, first at the grid's four corners (48 copies of the XOR in one run); a cycle whose corner reaches within 0.5 % of the running-clock table then runs the other 21 points (210 copies for 10 of the XOR's 12 cycles, one run a cycle). Each copy starts 0.5 ns before its first edge and stops when CLK falls. Evaluation delays and fall transitions keep the larger of this and the running clock |
| energy | VDD times the charge from the copy's VDD source: fall_power over the evaluation (CLK rise to CLK fall), rise_power over the following precharge less the load's C VDD squared; static cells per input edge the same way |
| leakage | a second run of 60 ns per cell and corner: each state is held (n-type states are evaluated at 1 ns) and leakage is the mean power of every source over the last 5 ns, never a DC operating point |
| pin capacitance | charge from the pin's source over a full swing, divided by VDD, with the other pairs at the spacer (n-type: CLK high) |

The Liberty covers tt 1.2 V 25 C and ss 1.08 V 125 C only. It does not bound sabl_dff_1 at ss, 1.08 V and -40 C, where the flip-flop releases Q later than the slow Liberty says.

The Verilog model of an n-type cell precharges both rails while CLK is low and, while CLK is high, drops the rail whose branch conducts and holds that decision until CLK falls; each output pair decides on its own. A rail whose branch may conduct because an input rail is x or z, or whose CLK is unknown while its branch may conduct or it has left the spacer, goes to x, so that an unset input shows in a block's gate-level run. The p-type model is its dual: both rails low while CLK_N is high and, while CLK_N is low, the rail whose branch conducts on the falling input rails rises and holds. tests/test_verilog.py runs the models in Icarus Verilog with x on every input rail, and the AND-NAND's review case S3 (Y holds with A_N high and B at the spacer). Its specify delays are the typical Liberty's entries at the second slew and the fourth load (0.05 ns, 11.5 fF); tests/test_verilog.py checks each of them against the committed Liberty.

## Figures

From lib/sabl_typ_1p20V_25C.lib and lib/sabl_slow_1p08V_125C.lib as issue 16 rewrote them, at input slew 0.05 ns and 11.5 fF on each rail.

| figure | typical | slow |
|---|---|---|
| sabl_xor2n_1, CLK rise to Y fall (evaluation) | 225.2 ps | 360.9 ps |
| sabl_xor2n_1, CLK fall to Y rise (precharge) | 136.3 ps | 201.4 ps |
| sabl_xor2n_1, late data input to Y or Y_N fall | 212.4 to 226.8 ps | 344.0 to 365.9 ps |
| sabl_xor2n_1, energy per cycle beyond the load (rise_power + fall_power, CLK to Y) | 16.5 fJ | 13.0 fJ |
| sabl_xor2n_1, leakage: precharge / Y low / Y_N low | 22.4 / 191.6 / 191.6 pW | 33.9 / 613.9 / 613.9 pW |
| sabl_xor2n_1, pin capacitance A, A_N, B, B_N, CLK | 1.53, 1.52, 2.02, 2.10, 3.95 fF | 1.49, 1.48, 2.00, 2.09, 3.82 fF |
| sabl_buf_1, A_N to Y rise / fall | 66.3 / 62.8 ps | 93.2 / 91.3 ps |

The two gates of issue 10, from the Liberty that its change wrote (`make lib` on build/characterise of the same run), same slew and load:

| figure | typical | slow |
|---|---|---|
| sabl_and2n_1, CLK rise to Y / Y_N fall (evaluation) | 232.6 / 234.8 ps | 383.0 / 386.9 ps |
| sabl_and2n_1, CLK fall to Y rise (precharge) | 142.0 ps | 210.4 ps |
| sabl_and2n_1, late data input to Y or Y_N fall | 227.8 to 235.6 ps | 371.3 to 385.6 ps |
| sabl_and2n_1, leakage: precharge / Y low / Y_N low | 23.1 / 197.6 / 197.6 pW | 35.6 / 614.9 / 614.9 pW |
| sabl_and2n_1, pin capacitance A, A_N, B, B_N, CLK | 2.80, 2.95, 1.53, 1.52, 3.95 fF | 2.78, 2.93, 1.49, 1.48, 3.82 fF |
| sabl_xor2p_1, CLK_N fall to Y / Y_N rise (evaluation) | 280.3 / 274.8 ps | 427.6 / 420.1 ps |
| sabl_xor2p_1, CLK_N rise to Y fall (predischarge) | 146.3 ps | 238.2 ps |
| sabl_xor2p_1, late data input to Y or Y_N rise | 269.7 to 285.6 ps | 413.0 to 441.4 ps |
| sabl_xor2p_1, leakage: predischarge / Y high / Y_N high | 30.4 / 167.5 / 167.5 pW | 977.6 / 443.1 / 443.1 pW |
| sabl_xor2p_1, pin capacitance A, A_N, B, B_N, CLK_N | 1.46, 1.47, 2.32, 2.41, 4.56 fF | 1.42, 1.43, 2.30, 2.39, 4.39 fF |

CLK to output at the five loads of the grid (1, 2.5, 5, 11.5 and 20 fF, 0.05 ns slew), evaluation edge, worse rail:

| cell | typical | slow |
|---|---|---|
| sabl_xor2n_1 | 119.6, 134.4, 159.5, 225.2, 312.1 ps | 185.5, 210.3, 252.1, 360.9, 506.0 ps |
| sabl_and2n_1 | 131.0, 145.6, 170.6, 234.8, 320.3 ps | 212.3, 237.2, 279.3, 386.9, 527.2 ps |
| sabl_xor2p_1 | 142.8, 162.0, 194.9, 280.3, 390.9 ps | 213.9, 244.0, 295.1, 427.6, 603.4 ps |

- The AND-NAND shares the XOR's stage and path depth; with its load dummies on S_N it is 4 % (typical) and 7 % (slow) slower than the XOR at 11.5 fF, and Y_N, whose sense node carries the dummies, is now its slower rail.
- The p-type XOR is 24 % (typical) and 18 % (slow) slower than the n-type one at 11.5 fF: four PMOS in series charge the rising rail. Its sizing note gives the trade against the predischarge device's width (cells/sabl_xor2p_1/sizing.md).
- In the p-type cell's predischarge state every DPUN device is off on the RO spacer, and its leakage at slow is the highest of the three states (977.6 pW), the reverse of the n-type gates.
| sabl_buf_1, leakage: one rail high / spacer | 98.8 / 136.0 pW | 523.9 / 848.5 pW |

Against the kit, read from its own Liberty at the same slew and load (linear between its grid points):

| corner | sabl_xor2n_1 CLK to Y (evaluation) | sg13g2_xor2_1 A to X, slowest state | ratio |
|---|---|---|---|
| typical | 225.2 ps | 149.3 ps (rise, B low) | 1.51 |
| slow | 360.9 ps | 225.1 ps (rise, B low) | 1.60 |

| corner | our gate, evaluation | the kit's cell, slowest arc | ratio |
|---|---|---|---|
| typical | sabl_and2n_1 CLK to Y_N 234.8 ps | sg13g2_and2_1 B to X 115.7 ps (rise) | 2.03 |
| slow | sabl_and2n_1 386.9 ps | sg13g2_and2_1 175.2 ps | 2.21 |
| typical | sabl_xor2p_1 CLK_N to Y 280.3 ps | sg13g2_xor2_1 A to X 149.3 ps (rise, B low) | 1.88 |
| slow | sabl_xor2p_1 427.6 ps | sg13g2_xor2_1 225.1 ps | 1.90 |

A SABL gate gives both polarities at once; the kit needs sg13g2_and2_1 and sg13g2_nand2_1 (9 sites together) or sg13g2_xor2_1 and sg13g2_xnor2_1 (16) for what our 22-site XORs and 24-site AND-NAND give.

The SABL gate is 22 sites against the kit's 8, and its energy does not follow the data: under the same energy bench its NED is 0.013 against the kit cell's 1.00 (doc/energy.md).

## The flip-flop

sabl_dff_1 is the paper's master-slave flip-flop (section III.B): a static inverter on each D rail (DI = !D_N, DI_N = !D), the p-type stage as master on CLK with its weak predischarge (MNW0, MNW1 at W 0.30, L 1.50), the n-type stage as slave on CLK, and an inverter on each slave output (Q = !R_N, Q_N = !R). D and Q are RZ pairs: the master decides while CLK is low, the slave releases at the rising edge, and Q or Q_N falls back to the spacer when CLK falls. Sizing and layout are in cells/sabl_dff_1/sizing.md and layout.md.

### Characterisation

| item | value |
|---|---|
| schedule | CLK 2.4 ns high and 2.4 ns low; D's valid rail rises 1.0 ns before CLK's falling 50 % point and returns 0.5 ns after its fall ramp ends; cycles Q after Q_N, Q after Q, Q_N after Q, Q_N after Q_N between an unmeasured first and last cycle |
| arcs | CLK to Q and to Q_N, each as a rising_edge group (cell_rise, rise_transition, the release) and a falling_edge group (cell_fall, fall_transition, the return to the spacer, review case S1) |
| step | 5 ps in the arc runs: at 10 ps the 33 ps return of Q_N came out 34.25 against 32.56 ps at 1 ps (typ, slew 0.25 ns, 2.5 fF), and signoff's arcs check failed it by 0.03 ps over its 2 ps; at 5 ps it is 33.04 ps |
| first evaluation | the release after a long CLK low, probed at the grid's corners, came within 0.5 % of the running clock for both cycles at both corners, so both run the whole grid and the tables keep the larger figure |
| leakage | the cell holds no node statically; each state is set by a capture and held 10 us in a run of its own (2 ns step): CLK low measured over 9.9 to 10 us, an output high over 0.9 to 1 us, before the slave's dynamic hold decays |
| setup, hold, pulse widths, period | from `python -m sabl.flipflop` (below), written by `python -m sabl.liberty` as scalar setup_falling and hold_falling groups on D and D_N and as min_pulse_width_high, min_pulse_width_low and min_period on CLK |

The Liberty has `ff (IQ, IQN) { clocked_on : "!CLK"; next_state : "D"; }`, Q = `CLK & IQ` and Q_N = `CLK & IQN`. On pin D, setup_falling's rise_constraint is D's own setup and its fall_constraint D_N's (a falling D, read as one rail, is a 0 arriving on D_N); hold_falling's fall_constraint is D's hold and its rise_constraint D_N's; the mirror on D_N. The Verilog model runs both stages: while CLK is low the master decides once, as soon as D has exactly one valid rail, and at the rising edge the slave takes that decision and the master returns to its spacer. It therefore starts at the spacer and never at x, takes a D that arrives late in the low phase as the transistors do when it comes early enough, and gives x for both rails high or an unknown rail. Its specify block holds the arcs at 0.05 ns and 11.5 fF, $setuphold of each rail's edges, $width of both CLK phases and $period between falling edges, each equal to its typical Liberty entry (tests/test_verilog.py).

signoff's logic check starts from a DC operating point, which with CLK low puts the master on its metastable point (M 0.56 and M_N 0.55 V at slow), where no transient leaves it; the [[cell]] entry therefore starts M and M_N at 0 V (`start`), as a predischarged master, and logic then passes at both corners. While CLK stays high the slave holds its decision only dynamically: on the cell's first extraction, with CLK held high at slow, R_N rose to 0.2 V by 5 us and Q fell to 0.6 V by 20 us, so CLK must not stop, high or low, for microseconds: in either phase the flip-flop holds its value only dynamically. No view states that limit.

### Figures

From lib/sabl_typ_1p20V_25C.lib and lib/sabl_slow_1p08V_125C.lib, CLK slew 0.05 ns and 11.5 fF on each output: the arcs, leakage and pin capacitances as issue 11 wrote them, and setup, hold, the least pulse widths and the least period as issue 25's flip-flop bench gave them.

| figure | typical | slow |
|---|---|---|
| CLK rise to Q / Q_N rise (release) | 188.1 / 189.0 ps | 301.4 / 303.1 ps |
| CLK fall to Q / Q_N fall (return to the spacer) | 138.1 / 138.5 ps | 213.6 / 214.4 ps |
| leakage: CLK low / Q high / Q_N high | 402.5 / 1078.6 / 1077.0 pW | 2269.7 / 2187.0 / 2177.2 pW |
| pin capacitance D, D_N, CLK | 4.31, 4.28, 16.76 fF | 4.06, 4.03, 15.80 fF |
| setup, D / D_N rising | -16.9 / -4.1 ps | 18.0 / 38.4 ps |
| hold, D / D_N returning | 37.6 / 38.6 ps | 61.2 / 63.0 ps |
| least CLK high / low | 641.6 / 246.2 ps | 1091.3 / 349.2 ps |
| least CLK period | 887.8 ps | 1440.5 ps |

Against sg13g2_dfrbpq_1, read from the kit's Liberty at the same slew and load: CLK to Q 202.1 ps rise and 195.1 ps fall (typical), 307.3 and 300.7 ps (slow). Our release is 7 % faster at typical and 2 % at slow, on 46 sites against the kit cell's 27, and gives both rails of Q. The kit cell holds its state statically and has a reset; ours returns to the spacer every cycle.

### The setup, hold and pulse-width bench

signoff does not simulate the flip-flop's setup and hold (arcs notes them as not simulated, since Q is low at the sampling edge) nor min_pulse_width (noted as not simulated), and its report names no min_period, so `python -m sabl.flipflop` measures them, in `make` before the Liberty (step `flipflop`; 123 and 125 CPU-s of ngspice at typ and slow in this issue's `make lib`, 98 s of wall time with four runs at once).

- Drive: D from the most lightly loaded RZ driver we have, an extracted sabl_xor2n_1 (B held at 0) through an extracted sabl_buf_1 whose outputs carry only the flip-flop's D pins. The data offset is set by the driver's own clock, a copy of CLK shifted in time, so D arrives and returns as a block delivers it; in the high-time and period copies that clock is CLK itself, as a block's registers take their D, which puts D on the master's gates well before CLK falls. Q and Q_N carry four sg13g2_inv_1 inputs each.
- A cycle passes when the captured value's rail rises through 90 % of VDD in the next high phase, the other stays under 10 %, and CLK to output is at most 10 % over the delay at a generous offset (173.4 ps typ, 272.8 ps slow, CLK 1.6 ns high and 0.8 ns low). Pulse-width, period and setup copies also need M and M_N under 10 % of VDD at CLK's 50 % fall and less than 10 % of VDD apart as CLK starts to fall. The second bound is the one that sets the least high time: the falling clock pulls both nodes down by about 0.3 V through the long predischarge gates, so a master still 0.3 V in favour of the last value passes the first.
- Each sweep runs as copies in one ngspice run and is refined once in a second run of four parameters. The least low time comes first, from the setup sweep's safest copy at each low time in a 2 ns period. Setup is then taken with CLK low for that time, since a D that arrives after CLK falls is still taken while CLK is low: the figure then holds for any low time the Liberty allows. Each high time runs over the data 0, 1, 1, 0, 0, 1, in which each value follows itself and the other, once with CLK low for the rest of a 2 ns period and once with CLK low for the least low time, which leaves M and M_N a few mV further apart.
- Both least times then run together over the same data, with the driver on CLK and with D about the falling edge. Every cycle of both passed at both corners, so min_period is the sum of the least times. Where one fails, the bench sweeps the period with one phase at its least and the other taking the rest, each way round.
- The figures and the first failing parameter beside them:

| figure | typical | slow |
|---|---|---|
| setup, D / D_N | -16.9 (-31.9) / -4.1 (-19.1) ps | 18.0 (-6.9) / 38.4 (12.4) ps |
| hold, D / D_N | 37.6 (27.2) / 38.6 (28.1) ps | 61.2 (45.5) / 63.0 (47.3) ps |
| least CLK high | 641.6 (615.6) ps | 1091.3 (1050.4) ps |
| least CLK low | 246.2 (234.1) ps | 349.2 (330.1) ps |
| least CLK period | 887.8 ps | 1440.5 ps |
| M and M_N apart at the least high time, worst cycle | 0.106 V | 0.105 V |

- Under the least high time M and M_N ended the high phase up to 0.34 V (typ) and 0.38 V (slow) apart, the rail of the value just taken the higher. At slow, with CLK high 682 ps, the next captures came out wrong, partial, empty or over 10 % late; at typical every capture under the least high time was right and only the bound on M and M_N failed. That bias is review case S2, and min_pulse_width_high and min_period keep a block out of it.
- Late D: a cycle with no D leaves both outputs at the spacer, and a D that arrives 257 ps before CLK rises at typ is still taken; from 161 ps before CLK rises (typ) and 143 ps (slow) onwards the outputs stay at the spacer. No copy gave the wrong value.
- Two flip-flops in a chain, the first one's Q and Q_N on the second one's D pins alone, the second clocked 200 ps late: the second never captures, at either corner, because the first one's outputs return 108.5 ps (typ) and 164.5 ps (slow) after CLK falls, before the second one's sampling edge. `python -m sabl.flipflop --check-liberty`, which `make` runs on each Liberty it writes, computes the hold slack from the Liberty's CLK-falling arc at the second one's pin capacitance, less 200 ps, less the hold: -122.7 and -123.3 ps at typ, -86.9 and -88.1 ps at slow, negative as the simulation says, so timing analysis with the Liberty catches this chain (review case S1). The check fails when the sign disagrees, and when a setup, hold, pulse width or period in the Liberty is under the bench's figure or more than 1 ps over it.
- tests/test_flipflop.py runs the search on hand-made pass/fail lists and the Liberty check on hand-made Liberty, and repeats one setup figure in two single-copy decks: at typ with CLK low 0.3 ns the sweep gives -123.0 ps for D (first fail -136.9 ps), and decks 18.9 ps either side of it pass at -103.0 ps and fail at -141.1 ps (Q 195.1 ps against a 169.6 ps limit).

## Second simulation

`python -m sabl.crosscheck` (run by `make check` at both corners) repeats the leakage states and one arc's energy in plain single-cell ngspice decks measured with .meas, with its own Liberty reader, and compares them with the committed Liberty.

| comparison | typical | slow | limit |
|---|---|---|---|
| leakage, all six states of both cells | within 0.01 % | within 0.01 % | 10 % |
| sabl_xor2n_1 CLK to Y, one cycle less the load (rise_power + fall_power) | 15.82 against 17.12 fJ (-7.6 %) | -5.6 % | 15 % |
| the same, evaluation only (fall_power) | 2.80 against 2.97 fJ (-5.7 %) | -5.0 % | 15 % |
| the same, precharge less the load (rise_power) | 13.02 against 14.15 fJ (-8.0 %) | -5.7 % | 25 % |
| hand count, 9.40 fF times VDD squared | 13.54 against 17.12 fJ (20.9 % low) | 17.9 % low | factor 1.6 |

Conditions of the energy run: CLK slew 0.05 ns, 20 fF on both rails, A = B = 1 held through every cycle, CLK rising every 4.8 ns and 2.4 ns high, the second cycle measured. The Liberty keeps the worse of the two input states in a sequence that changes state from cycle to cycle, and this run holds one state, so it lies under the table. The hand count takes Y and the inner nets (S, S_N, DA, DA_N, Z) with their wiring, the gates they drive and their junctions at zero bias; it leaves out the load, Y_N and the clocked gates.

The check finds its table entry by the slew and load it simulated, read against the template's input_net_transition and total_output_net_capacitance, and prints them on every line. It compares at the largest load because there fall_power stands apart from the entries a wrong read would give: the entry one load step down is 20.7 % lower, and the transposed entry (0.5 ns, 2.5 fF) 33 % (typical) and 31 % (slow) lower, both past the evaluation limit, which we tightened from 25 to 15 % for this. The command refuses a table in which those entries lie within the limit. With the lookup transposed in a copy of the code, the evaluation line failed at +41.0 % (typical) and +37.4 % (slow) and the command exited 1; the committed Liberty with its tables transposed made it exit 2. fall_power moves only a few percent from one slew to the next, so a read one slew step off is caught by the unit tests and not by the energy.

Leakage agrees almost exactly because both runs reach the same steady state with the same models and netlist: the comparison catches a wrong state, a wrong sign or unit and a missing input source (19 % of the buffer's figure, 41 % of the evaluated XOR's), not a model error. With the evaluated XOR state's leakage doubled in a copy of the Liberty the command failed that one line and exited 1.

## signoff's models checks

`signoff run` re-simulates the cells (logic, liberty, arcs). On the committed views logic, liberty and arcs pass at both corners (in issue 10's run with four cells, logic 33 of 33, liberty 52 of 52 and arcs 230 of 230 items: every leakage state it simulates, every pin capacitance and energy, every arc it draws).

A first Liberty, taken in a running clock alone, failed two XOR data arcs at the typical corner and 2.5 fF: B to Y 154.5 ps in signoff's run against 144.1 ps in the table, B_N to Y_N 111.3 against 101.9 ps. signoff starts those runs from a DC operating point with CLK low. There the sense nodes S and S_N sit at 1.08 V (1.11 V once CLK is high): MN0 and MN1 charge them from Y and Y_N only to VDD less a threshold, and they creep up in subthreshold while CLK stays low. In a running clock they start near 0.84 V whatever the precharge, 2.4 to 12 ns (a sweep of the precharge time moved B_N to Y_N by 0.3 ps). The first evaluation after a long precharge therefore needs more charge taken from S or S_N before MN0 or MN1 conducts.

We now run every measured cycle of an n-type cell once more from that DC state and keep the larger figure. The first evaluation against the running clock alone, over the whole grid (the first_evaluation tables of build/characterise against the running-clock tables of the CI run before this change, same netlist):

| arcs | typical | slow |
|---|---|---|
| A, B, B_N to Y or Y_N (data) | +1.3 to +9.6 % | +1.6 to +10.3 % |
| A_N to Y or Y_N (data) | -7.5 to -0.5 % (tables unchanged) | -8.0 to -0.2 % (unchanged) |
| CLK to Y or Y_N (evaluation) | -6.2 to +3.4 % | -3.0 to +5.5 % |
| fall transitions, all arcs | -10.2 to +1.7 % | -17.2 to +1.9 % |

The first evaluation cost 61 % of the XOR's characterisation, so it now runs only where it can change a table. Over the whole grids above, each cycle's difference moves smoothly across slew and load, and its largest value lies at or near a corner of the grid: an inner point lay at most 0.4 % above its cycle's largest corner in cell_fall and 2.2 % in fall_transition. Each cycle therefore runs first at the four corners (0.02 and 0.5 ns by 1 and 20 fF); a cycle goes on to the other 21 points when a corner's first evaluation reaches within 0.5 % of the running-clock table (the largest over side states) in either figure. For the XOR this sends the CLK, A, B and B_N cycles to the whole grid and leaves A_N to Y and A_N to Y_N at their corners, whose first evaluation stays under the table at every point of the whole grid (at most -0.3 %). The copies also start 0.5 ns before their first edge rather than 2 ns (nothing moves before it) and stop when CLK falls, since only the evaluation is kept.

We compared the tables with the whole-grid run on the same netlists (build/characterise of `make` before this change against `python -m sabl.characterise --out` after each step):

| step | delays and transitions | energies |
|---|---|---|
| first evaluation at the corners, the rest where needed, shorter copies | -0.41 to +0.37 % (fall_transition and cell_fall at typical; under 0.15 % at slow) | equal |
| and the arcs in one run a slew, the follow-ups in one run a cycle | -0.68 to +0.51 % (cell_rise and rise_transition at typical) | -2.8 to +1.1 %, the extremes on the XOR's fall_power at typical (entries of 0.7 to 1.8 fJ, at most 0.02 fJ apart); rise_power within 0.5 % |

All of it lies inside signoff's arcs tolerance (5 % or 2 ps for delays and slews, a factor of 1.35 for a pin's rise plus fall energy), and the committed Liberty is the second step's. The differences come from the time steps of smaller decks, not from skipped points: the two skipped cycles never set an entry. The buffer's fall_power entries lie within 0.01 fJ of zero either way and change sign between the runs. A cell whose inner points rise above its corners by more than the margin could still set an entry that a skipped cycle would have raised; signoff's arcs check, which starts from the DC state, remains the check on that.

A probe of the data cycles with the other inputs valid 1 ns before CLK, against them arriving 0.5 ns after CLK as in the tables, differed by at most 2.3 % (typical) and 2.1 % (slow), either way round (200 copies a corner, not kept in the flow). In the signoff run of issue 16's fresh-clone .ci/run, B to Y at 0.12 ns and 2.5 fF is 152.6 ps in our table against 155.2 ps in signoff's deck (-1.7 %), and B_N to Y_N at 0.02 ns and 2.5 fF 110.7 against 114.1 ps (-3.0 %), both inside its 5 %.

Outside the tables: the SABL sequence keeps RZ inputs low through the precharge. With the side inputs held high through a long precharge instead (as from a static source through a buffer), the DPDN's inner nodes charge up with S and S_N, and the first CLK evaluation at the typical corner was up to 18 % slower than the running-clock table (own run of the four clock cycles, 100 copies). signoff's clock arc from such a DC point, 0.25 ns slew and 20 fF, took 370 ps against our table's 354 ps.

## Unequal loads on the rails

signoff's arcs decks load the other rail with 0 or 1 fF while the timed one carries the table load. At the slow corner with 20 fF on Y and none on Y_N, from a DC start, Y_N fell for inputs that pull Y low. Our own runs of sabl_xor2n_1 (A_N = B_N = 1, so Y should fall; 4.8 ns cycle; the second evaluation observed), made on the layout before the energy bench's changes (CLK pin, S_N via, VDD pad and drops) and not repeated since:

| Y load | Y_N load | typical | slow |
|---|---|---|---|
| 5 fF | none | right | right |
| 8 fF | none | wrong (Y_N falls) | wrong |
| 11.5 fF | none | wrong | wrong |
| 20 fF | 2 fF | wrong | wrong |
| 11.5 fF | 5.75 fF | right | right |
| 20 fF | 11.5 fF | right | right |

The lighter rail discharges through S_N, the always-on MN2 and the conducting branch faster than the loaded rail through its own path, and the cross-coupled pair latches on the wrong side. A rail that drives at least one gate input against a sibling of four decides right; a nearly unloaded rail beside a loaded one does not. sabl_and2n_1 and sabl_xor2p_1 also decide wrongly with 20 fF on one rail and 1 fF on the other, at typical and slow; sabl_dff_1 has not been swept. The least load and the largest ratio are not in the views yet (signoff/pending, plan:check:rail_load_limit).

## Run time

Per cell and corner: five arcs runs (one a slew), for an n-type cell one run of first-evaluation probes and one follow-up run for each cycle that needs the whole grid, and one run for leakage and pin capacitance. Every run goes into one pool of `--jobs` runs at once (by default every core the process may use), largest decks first; the follow-up runs join the queue when their cell's arcs and probe runs have ended. Each run prints a line as it starts and as it ends.

We ran .ci/run on fresh clones of the commit before issue 16 (70bd2e3) and of issue 16's change (1332668, whose code the later commits of the issue only reformat), one after the other on the same machine, each held to two cores with taskset and with nothing else running (seconds of one ngspice thread, summed over a group of runs):

| cell | corner | arcs, before / after | first evaluation, before (clock + data) / after (probes + follow-ups) | leakage and capacitance, before / after |
|---|---|---|---|---|
| sabl_buf_1 | typical | 6.8 / 6.6 s (5 runs) | none (static) | 3.6 / 3.9 s |
| sabl_buf_1 | slow | 7.0 / 6.5 s | none | 3.9 / 2.8 s |
| sabl_xor2n_1 | typical | 173.0 / 96.9 s | 71.8 + 146.5 / 21.0 + 68.4 s | 22.9 / 14.9 s |
| sabl_xor2n_1 | slow | 182.1 / 101.9 s | 73.1 + 151.8 / 19.2 + 67.7 s | 23.5 / 17.9 s |

The characterise step took 437 s before and 215 s after. The leakage run is the same deck in both, and it ran faster after, we think because the two cores no longer shared their cache with decks of 200 and 300 copies. The characterisation issue's two-core CI run gave 98 s for the XOR's arcs as one run on an earlier machine, so these figures compare with each other and not with older ones.

## CI time

The same two runs, step by step (`make check`, two cores), with the projection for nine cells and the block that python -m sabl.budget prints at the end of .ci/run. signoff runs its checks side by side, so each signoff row takes the share of signoff's time that its checks' own times give it.

| step | before | after | allowance | nine cells, before | nine cells, after |
|---|---|---|---|---|---|
| install, tests, layouts, extraction, cross-checks | 148 s | 155 s | 240 s | 172 s | 176 s |
| characterisation, two corners | 437 s | 215 s | 900 s | 3389 s | 1641 s |
| block | not built | not built | 480 s | - | - |
| signoff: drawn checks, logic, arcs, routed | 295 s | 207 s | 600 s | 1328 s | 934 s |
| signoff: spec benches | 133 s | 78 s | 720 s | 443 s | 259 s |
| signoff: faults | 71 s | 51 s | 360 s | 106 s | 76 s |
| make check | 1084 s | 706 s | 3300 s | 5919 s | 3566 s |

- The nine-cell figures count the block at its allowance. A sense-amplifier cell's characterisation is the XOR's CPU time over both corners, eight of them and one static cell, on two cores; the signoff rows grow with cells (drawn), with benches (ten, the kit's xor2 among them) and with faults (three that run signoff's checks).
- Characterisation halved, from pruning the first evaluation (probes, follow-ups, shorter copies) and from smaller decks; the spec benches lost their early-input runs. signoff checks that did the same work in both runs moved by up to a third (drc 137 against 88 s, arcs 315 against 194 s), since they share two cores side by side; that is the noise of the signoff rows.
- Projected, characterisation is still 1.8 times its allowance and the drawn checks 1.6 times theirs; the whole stays under the 60-minute limit but over the plan's 55 minutes. Both stood on signoff/pending (plan:budget:characterisation and plan:budget:signoff_drawn, which issue 10's run replaced with plan:budget:total).
- `make` on a clean clone runs install, layouts, extraction, characterisation, Liberty and Verilog: 234 s of the run after.
- A second fresh-clone run at 9c3e91c, whose code differs from 1332668 only in a comment and folded lines, on the same machine and two cores, gave make check 732 s, characterise 238 s (the XOR's follow-ups 91 s a corner against 68 s) and a projection of 3783 s: the spread between two runs of the same code.

### Four cells (issue 10)

Two fresh-clone .ci/run runs of issue 10, each held to two cores with taskset and with nothing else of ours running: at 07976ba (the AND-NAND without its load dummies) exit 0 in 20 min 47 s, and at 3bb94fa (with them) exit 0 in 25 min 33 s.

| step | two cells (issue 16, 1332668) | four cells (07976ba) | four cells (3bb94fa) | allowance | nine cells, projected (07976ba / 3bb94fa) |
|---|---|---|---|---|---|
| install, tests, layouts, extraction, cross-checks | 155 s | 186 s | 214 s | 240 s | 197 / 223 s |
| characterisation, two corners | 215 s | 578 s | 751 s | 900 s | 1837 / 2239 s |
| block | not built | not built | not built | 480 s | - |
| signoff: drawn checks, logic, arcs, routed | 207 s | 262 s | 317 s | 600 s | 591 / 713 s |
| signoff: spec benches | 78 s | 146 s | 170 s | 720 s | 291 / 341 s |
| signoff: faults | 51 s | 75 s | 81 s | 360 s | 56 / 61 s |
| make check | 706 s | 1247 s | 1533 s | 3300 s | 3452 / 4056 s |

Seconds of one ngspice thread per gate over both corners (arcs, first-evaluation probes and follow-ups, leakage and capacitance):

| cell | CPU-s, 07976ba | CPU-s, 3bb94fa | first-evaluation cycles that ran the whole grid, typical / slow |
|---|---|---|---|
| sabl_xor2n_1 | 326 | 446 | 10 / 10 of 12 |
| sabl_and2n_1 | 344 | 558 | 12 / 12 of 12 |
| sabl_xor2p_1 | 456 | 472 | 12 / 12 of 12 |

- The second run was slower in every step, the unchanged XOR's arcs runs too (115.8 against 65.5 s at typical, the same decks), so most of the difference is the machine and not the dummies; the spread between two runs of one code reached 1.7 times before (issue 16). We count the slower run.
- A gate costs 163 to 279 s on two cores against the 100 s the plan allows, and the nine-cell projection of characterisation is two to two and a half times its allowance (signoff/pending, plan:budget:characterisation). The AND-NAND and the p-type XOR send all 12 cycles to the whole-grid follow-ups.
- The drawn checks project to 591 and 713 s against 600 s, and the whole to 3452 and 4056 s: over the plan's 55 minutes in both runs and over the 60-minute limit in the slower one (signoff/pending, plan:budget:total). The CI run itself, four cells and no block, took 21 and 26 minutes.

### Five cells (issue 11)

Two fresh-clone .ci/run runs, each held to two cores with taskset and with nothing else of ours running: at dc99ca9 exit 0 in 32 min 42 s (make check 1963 s, 1309 tests passed), and at 2773ea6, which changes only how the flip-flop bench reads Liberty, exit 0 in 34 min 20 s (make check 2058 s, 1310 tests passed).

| step | four cells (3bb94fa) | five cells (dc99ca9) | five cells (2773ea6) | allowance | nine cells, projected (dc99ca9 / 2773ea6) |
|---|---|---|---|---|---|
| install, tests, layouts, extraction, cross-checks | 214 s | 254 s | 250 s | 240 s | 261 / 257 s |
| characterisation, two corners (with the flip-flop bench) | 751 s | 1065 s (970 + 95) | 1118 s (1019 + 99) | 900 s | 2175 / 2318 s |
| block | not built | not built | not built | 480 s | - |
| signoff: drawn checks, logic, arcs, routed | 317 s | 376 s | 423 s | 600 s | 677 / 761 s |
| signoff: spec benches | 170 s | 193 s | 185 s | 720 s | 322 / 308 s |
| signoff: faults | 81 s | 75 s | 82 s | 360 s | 56 / 62 s |
| make check | 1533 s | 1963 s | 2058 s | 3300 s | 3971 / 4186 s |

Seconds of one ngspice thread over both corners, the run at dc99ca9: sabl_xor2n_1 434, sabl_and2n_1 517, sabl_xor2p_1 459 and sabl_dff_1 498, of which the flip-flop's arc runs at their 5 ps step take 352; the flip-flop bench adds 95 s on two cores.

- The flip-flop costs as much as a gate in characterisation and half as much again with its bench. Its arc runs would take about half their time at the gates' 10 ps step, which failed signoff's arcs check on the return of Q_N (above).
- The projection, 3971 and 4186 s, passes the 60-minute limit as well as the plan's 55 minutes, and three step rows are over their allowances: characterisation by 2.4 and 2.6 times, the drawn checks and the first row by less (signoff/pending, plan:budget:characterisation and plan:budget:total). The runs themselves, five cells and no block, took 33 and 34 minutes.

### The flip-flop bench's driver-on-CLK copies (issue 25)

One fresh-clone .ci/run run at 8e27ac6, held to two cores with taskset, exit 0 in 19 min 33 s (make check 1173 s, 1336 tests passed). The machine ran each ngspice deck about 1.9 times faster than issue 11's (sabl_xor2n_1's characterisation 226 against 434 CPU-s), so these figures compare with each other and not with the runs above.

| step | this run | allowance | nine cells, projected |
|---|---|---|---|
| install, tests, layouts, extraction, cross-checks | 149 s | 240 s | 154 s |
| characterisation, two corners (with the flip-flop bench) | 666 s (558 + 108) | 900 s | 1369 s |
| block | not built | 480 s | - |
| signoff: drawn checks, logic, arcs, routed | 217 s | 600 s | 391 s |
| signoff: spec benches | 97 s | 720 s | 161 s |
| signoff: faults | 44 s | 360 s | 33 s |
| make check | 1173 s | 3300 s | 2587 s |

- The flip-flop bench took 108 and 106 CPU-s at typ and slow, of which its high-time sweep took 67 and 59; the former bench, whose high-time copies ran three cycles and one low phase each, took 53 CPU-s at slow on the same machine.
- Characterisation still projects to 1.5 times its allowance (signoff/pending, plan:budget:characterisation). The whole projects under the plan's 55 minutes on this machine; issue 11's runs on the slower one did not, and plan:budget:total keeps their figures.

# Characterisation, Liberty and Verilog

We characterise every cell on the netlist that `signoff extract signoff/sabl.toml` writes (build/extracted/NAME.spice), with the kit's models at the corners of signoff/sabl.limits.toml. `python -m sabl.characterise` writes one JSON of tables per cell and corner into build/characterise/, `python -m sabl.liberty` turns them into build/lib/sabl_CORNER.lib, and `make lib` copies those to lib/. `python -m sabl.verilog` writes the Verilog models from each cell's function.toml and the committed typical Liberty; `make views` copies them to cells/NAME/NAME.v. signoff's rebuilt check compares the committed Liberty and Verilog with the ones rebuilt in CI.

## Conditions

| item | value |
|---|---|
| grid | input slew 0.02, 0.05, 0.12, 0.25, 0.5 ns (20 to 80 %, straight ramp) by load 1, 2.5, 5, 11.5, 20 fF; 11.5 fF is four sg13g2_inv_1 inputs |
| thresholds | delay at 50 %, transitions 20 to 80 %, as the kit's Liberty |
| loads | both output rails carry the table load, as a block's pairs do |
| ngspice | one thread, gear, reltol 1e-4, 10 ps maximum step |
| copies | one copy of the cell a grid point, each with its own VDD source, inputs and loads: 25 copies in one run per cell and corner |
| n-type sequence | 13 cycles: one for history, then every arc and side state in turn. A clock cycle is 2.4 ns high and 2.4 ns low, with the inputs valid 1 ns before CLK rises and falling 0.5 ns after it falls (RZ). A data cycle holds CLK high 3.8 ns; the other inputs arrive 0.5 ns and the timed one 2 ns after CLK rises, with sharp CLK edges |
| static sequence | 3 cycles: the related RO rail falls and rises again, 2.4 ns apart |
| worst case | each table entry is the largest over the arc's side states (for CLK to Y: A = B = 1 and A_N = B_N = 1) |
| first evaluation | each measured n-type cycle also runs alone from the DC state with CLK and every input low, as after a long precharge: 300 more copies of the XOR in two runs (clock and data cycles). Evaluation delays and fall transitions keep the larger of this and the running clock |
| energy | VDD times the charge from the copy's VDD source: fall_power over the evaluation (CLK rise to CLK fall), rise_power over the following precharge less the load's C VDD squared; static cells per input edge the same way |
| leakage | a second run of 60 ns per cell and corner: each state is held (n-type states are evaluated at 1 ns) and leakage is the mean power of every source over the last 5 ns, never a DC operating point |
| pin capacitance | charge from the pin's source over a full swing, divided by VDD, with the other pairs at the spacer (n-type: CLK high) |

The Verilog model of an n-type cell precharges both rails while CLK is low and, while CLK is high, drops the rail whose branch conducts first and holds that decision until CLK falls. Its specify delays are the typical Liberty's entries at the second slew and the fourth load (0.05 ns, 11.5 fF); tests/test_verilog.py checks each of them against the committed Liberty.

## Figures

From lib/sabl_typ_1p20V_25C.lib and lib/sabl_slow_1p08V_125C.lib at input slew 0.05 ns and 11.5 fF on each rail.

| figure | typical | slow |
|---|---|---|
| sabl_xor2n_1, CLK rise to Y fall (evaluation) | 225.5 ps | 361.5 ps |
| sabl_xor2n_1, CLK fall to Y rise (precharge) | 136.8 ps | 201.9 ps |
| sabl_xor2n_1, late data input to Y or Y_N fall | 212.4 to 227.2 ps | 344.0 to 366.4 ps |
| sabl_xor2n_1, energy per cycle beyond the load (rise_power + fall_power, CLK to Y) | 16.6 fJ | 13.0 fJ |
| sabl_xor2n_1, leakage: precharge / Y low / Y_N low | 22.4 / 191.6 / 191.6 pW | 33.9 / 613.9 / 613.9 pW |
| sabl_xor2n_1, pin capacitance A, A_N, B, B_N, CLK | 1.53, 1.52, 2.02, 2.10, 3.95 fF | 1.49, 1.48, 2.00, 2.09, 3.82 fF |
| sabl_buf_1, A_N to Y rise / fall | 66.8 / 63.4 ps | 93.7 / 91.8 ps |
| sabl_buf_1, leakage: one rail high / spacer | 98.8 / 136.0 pW | 523.9 / 848.5 pW |

Against the kit, read from its own Liberty at the same slew and load (linear between its grid points):

| corner | sabl_xor2n_1 CLK to Y (evaluation) | sg13g2_xor2_1 A to X, slowest state | ratio |
|---|---|---|---|
| typical | 225.5 ps | 149.3 ps (rise, B low) | 1.51 |
| slow | 361.5 ps | 225.1 ps (rise, B low) | 1.61 |

The SABL gate is 22 sites against the kit's 8, and its energy does not follow the data: under the same energy bench its NED is 0.013 against the kit cell's 1.00 (doc/energy.md).

## Second simulation

`python -m sabl.crosscheck` (run by `make check` at both corners) repeats the leakage states and one arc's energy in plain single-cell ngspice decks measured with .meas, with its own Liberty reader, and compares them with the committed Liberty.

| comparison | typical | slow | limit |
|---|---|---|---|
| leakage, all six states of both cells | within 0.01 % | within 0.01 % | 10 % |
| sabl_xor2n_1 CLK to Y, one cycle less the load (rise_power + fall_power) | 15.23 against 16.60 fJ (-8.3 %) | -6.6 % | 15 % |
| the same, evaluation only (fall_power) | 2.20 against 2.35 fJ (-6.6 %) | -5.7 % | 25 % |
| the same, precharge less the load (rise_power) | 13.03 against 14.25 fJ (-8.6 %) | -6.8 % | 25 % |
| hand count, 9.40 fF times VDD squared | 13.54 against 16.60 fJ (18.5 % low) | 15.8 % low | factor 1.6 |

Conditions of the energy run: CLK slew 0.05 ns, 11.5 fF on both rails, A = B = 1 held through every cycle, CLK rising every 4.8 ns and 2.4 ns high, the second cycle measured. The Liberty keeps the worse of the two input states in a sequence that changes state from cycle to cycle; the held state of this run costs about 3 % less charge, which is 7 to 8 % of the energy beyond the load. The hand count takes Y and the inner nets (S, S_N, DA, DA_N, Z) with their wiring, the gates they drive and their junctions at zero bias; it leaves out the load, Y_N and the clocked gates.

Leakage agrees almost exactly because both runs reach the same steady state with the same models and netlist: the comparison catches a wrong state, a wrong sign or unit and a missing input source (19 % of the buffer's figure, 41 % of the evaluated XOR's), not a model error. With the evaluated XOR state's leakage doubled in a copy of the Liberty the command failed that one line and exited 1.

## signoff's models checks

`signoff run` re-simulates the cells (logic, liberty, arcs). On the committed views logic, liberty and arcs pass at both corners (arcs 100 of 100 items: every leakage state it simulates, every pin capacitance and energy, every arc it draws).

A first Liberty, taken in a running clock alone, failed two XOR data arcs at the typical corner and 2.5 fF: B to Y 154.5 ps in signoff's run against 144.1 ps in the table, B_N to Y_N 111.3 against 101.9 ps. signoff starts those runs from a DC operating point with CLK low. There the sense nodes S and S_N sit at 1.08 V (1.11 V once CLK is high): MN0 and MN1 charge them from Y and Y_N only to VDD less a threshold, and they creep up in subthreshold while CLK stays low. In a running clock they start near 0.84 V whatever the precharge, 2.4 to 12 ns (a sweep of the precharge time moved B_N to Y_N by 0.3 ps). The first evaluation after a long precharge therefore needs more charge taken from S or S_N before MN0 or MN1 conducts.

We now run every measured cycle of an n-type cell once more from that DC state and keep the larger figure. The first evaluation against the running clock alone, over the whole grid (the first_evaluation tables of build/characterise against the running-clock tables of the CI run before this change, same netlist):

| arcs | typical | slow |
|---|---|---|
| A, B, B_N to Y or Y_N (data) | +1.3 to +9.6 % | +1.6 to +10.3 % |
| A_N to Y or Y_N (data) | -7.5 to -0.5 % (tables unchanged) | -8.0 to -0.2 % (unchanged) |
| CLK to Y or Y_N (evaluation) | -6.2 to +3.4 % | -3.0 to +5.5 % |
| fall transitions, all arcs | -10.2 to +1.7 % | -17.2 to +1.9 % |

A probe of the data cycles with the other inputs valid 1 ns before CLK, against them arriving 0.5 ns after CLK as in the tables, differed by at most 2.3 % (typical) and 2.1 % (slow), either way round (200 copies a corner, not kept in the flow). B to Y at 0.12 ns and 2.5 fF is now 154.4 ps in our table against signoff's 154.5 ps.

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

The lighter rail discharges through S_N, the always-on MN2 and the conducting branch faster than the loaded rail through its own path, and the cross-coupled pair latches on the wrong side. A rail that drives at least one gate input against a sibling of four decides right; a nearly unloaded rail beside a loaded one does not. The least load and the largest ratio are not in the views yet (signoff/pending, plan:check:rail_load_limit).

## Run time

One run per cell and corner for the arcs, two more for an n-type cell's first evaluations (clock and data cycles) and one for leakage and pin capacitance, all in one pool of `--jobs` runs at once (by default every core the process may use), largest decks first.

| cell | corner | arcs | first evaluation, clock / data | leakage and capacitance |
|---|---|---|---|---|
| sabl_buf_1 | typical | 4.3 s | none (static) | 2.4 s |
| sabl_buf_1 | slow | 4.0 s | none (static) | 2.3 s |
| sabl_xor2n_1 | typical | 97.9 s | 53.5 / 119.2 s | 11.9 s |
| sabl_xor2n_1 | slow | 98.0 s | 53.6 / 124.3 s | 11.2 s |

Measured in `.ci/run` on a fresh clone held to two cores with taskset: the characterise step took 294 s and the whole `.ci/run` 5 min 58 s (install 11 s, tests 4 s, crosscheck 9 s, liberty and verilog 1 s, signoff 36 s). On all eight cores the characterise step took 121 s. Each step's wall time in CI is printed by `make check`.

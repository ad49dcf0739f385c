Design review cases
===================

We build a small library of Sense Amplifier Based Logic (SABL) cells for IHP SG13G2, in
which every cell's differential pull-down network discharges all of its internal nodes in
every cycle so that the energy drawn does not depend on the data. This note lists the cases
of the design review of the plan, its first round (rows 1 to 17), its second round (rows 18
to 21) and its third round on the routed block (rows 22 to 25), and of a later review of the
plan (S1 to S3), with the fix and the test or run that covers each.

The later review read the plan alone; nothing was simulated for S1 to S3. "Not built yet"
marks a test that belongs to a part we have not started; those parts hold a row each in
signoff/pending until they land.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 24 12

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - A Liberty form such as ``!CLK | f`` drops one rail as CLK rises, while the
       transistors keep both rails at the spacer until the inputs arrive.
     - blocks the library
     - Write each rail as its own DPDN branch; the Verilog decides only once a branch
       conducts.
     - signoff's logic check on sabl_xor2n_1 and sabl_and2n_1 at both corners with
       ``precharge = "!CLK"`` and the spacer-legal ``!(A & A_N) & !(B & B_N)``, and on
       sabl_xor2p_1 with ``precharge = "CLK_N"`` and ``(A | A_N) & (B | B_N)``, and on
       sabl_dff_1 with ``legal = "D ^ D_N"`` (41 of 41 logic items pass over the five cells);
       tests/test_characterise.py checks the Liberty functions ``!(CLK & branch)`` and, for
       p-type cells, ``!CLK_N & branch``
     - fixed
   * - 2
     - At the falling edge the flip-flop's first stage samples D while D's driver is
       already precharging.
     - wrong result
     - Balanced inverter-pair delay inside the cell, as in the paper's section III.B.2.
     - sabl_dff_1 takes D through one static inverter per rail into its master (DI = !D_N,
       DI_N = !D), whose long PMOS (W 0.30, L 1.00) return DI and DI_N high slowly and hold
       the master's branch on after D returns; the sizing bench found the least clean return
       at 150, 100 and 50 ps after CLK falls at ss for L 0.13, 0.50 and 1.00
       (cells/sabl_dff_1/sizing.md). ``python -m sabl.flipflop`` drives D from the most
       lightly loaded RZ driver (sabl_xor2n_1 through sabl_buf_1, no other load) and gives
       hold 37.6 / 38.6 ps (D / D_N, typ) and 61.2 / 63.0 ps (slow), against D returning
       134 ps (typ) and 198 ps (slow) after CLK falls in the energy bench's block timing;
       the figures are in the Liberty and ``--check-liberty`` fails a Liberty that differs
     - fixed
   * - 3
     - At the rising edge the second stage evaluates while the first predischarges, and
       neither Q rail falls.
     - blocks the library
     - Weak, late first-stage predischarge; Q buffered through an inverter pair (RZ).
     - sabl_dff_1's predischarge devices MNW0 and MNW1 are W 0.30, L 1.50; its sizing bench
       reproduces the fault with L 0.13 (no Q at tt or ss) and finds L 1.00 marginal at ss
       (cells/sabl_dff_1/sizing.md). signoff's logic check passes the flip-flop at both
       corners, and the energy bench checks the capture in all 64 cycles of B(2,6) at both
       corners
     - fixed
   * - 4
     - The flip-flop's legal expression admits D = D_N = 1, for which Liberty and
       transistors disagree; setup and hold were filed as a permanent pending row.
     - blocks the release
     - Legal ``D ^ D_N``, next_state ``D``; setup, hold and late D in our own bench, with
       no pending row.
     - signoff/sabl.toml gives sabl_dff_1 ``legal = "D ^ D_N"``, and its logic check passes;
       arcs notes setup and hold as not simulated, and no pending row stands for them.
       ``python -m sabl.flipflop`` measures them per rail and edge, and its late-D copy gives
       the spacer or the right value, never the wrong one, at both corners
       (doc/characterisation.md, "The flip-flop")
     - fixed
   * - 5
     - Comparing mean energy with extracted wire capacitance times VDD squared misses a
       correct cell by 4 times and lets a factor of 2 through.
     - wrong result
     - Add 5 fF to both rails; the mean energy must rise by 5 fF times VDD squared within
       10 %.
     - ``python -m sabl.energy_crosscheck`` in ``make check``: 5 fF on both rails of
       sabl_xor2n_1 added 7.38 fJ against 7.20 fJ (+2.5 %) at typ; 10 fF on Y added
       15.22 against 14.40 fJ to the cycles in which Y falls and left the others within
       0.1 %; tests/test_energy.py plants a result just past each limit on both sides and
       checks that the command exits non-zero on a failing comparison (doc/energy.md)
     - built
   * - 6
     - On 2 cores the planned steps exceed the CI budget; characterisation alone is about
       320 ngspice runs.
     - blocks the library
     - One batched ngspice run per cell and corner; measured step times replace the
       budget table.
     - the step times that ``make check`` prints in .ci/run, and beside them each step's
       allowance and the projection for nine cells (``python -m sabl.budget``); one whole
       .ci/run on a fresh clone held to two cores with taskset spent 706 s in make check
       (characterise 215 s, signoff 336 s, energy crosscheck 107 s), against 1084 s for
       the commit before issue 16 on the same machine; with four cells (issue 10) two such
       runs spent 1247 and 1533 s (characterise 578 and 751 s, signoff 483 and 568 s); with
       five cells (issue 11) one run spent 1963 s (characterise 970 s, the flip-flop bench
       95 s, signoff 644 s) (doc/characterisation.md, "CI time")
     - timings and budget built; the projection stays over the plan's allowances, on
       signoff/pending (plan:budget:characterisation, plan:budget:total)
   * - 7
     - Swapping both input pairs of the XOR leaves its function unchanged, so the fault
       is never caught.
     - blocks CI
     - Swap A and A_N only, so the cell becomes an XNOR and fails logic.
     - fault xor_swap in signoff/sabl.toml (tests/faults/xor_swap.patch swaps A and A_N
       in the schematic and the layout alike, so LVS still matches): caught by signoff's
       logic check, Y wrong in 12 of 58 steps at typ
     - built
   * - 8
     - Pair pins on adjacent tracks are not mirror images under the sense stage's mirror,
       so one rail's wire is longer, over the 2 % mismatch limit.
     - wrong result
     - Pin region symmetric about the line between the two tracks: equal wires from the
       sense nodes, nets of the same kind on the tracks beyond.
     - layout: the XOR's placement description puts Y on 2.10 um and Y_N on 1.68 um over
       the same x span, each fed from its sense node by a wire of the same length, with
       the cross-coupled gate pads placed point-symmetrically; sabl_buf_1 has a VSS bar
       below A_N and a VDD bar above Y_N, so each pin of a pair has the same kind of
       neighbour on both sides. ``python -m sabl.wiring`` on the netlists of signoff's pex
       check gives Y/Y_N 0.93 % (XOR) and 1.16 % (buffer), and 9.19 % on a copy of the
       buffer without the bars (cells/sabl_buf_1/layout.md). Spec rows mismatch_xor2n and
       mismatch_buf, judged by the energy bench on signoff's extraction: 0.27 % and 1.16 %
       at both corners, after the XOR's CLK pin, S_N via and VDD shapes moved
       (doc/energy.md)
     - built for both cells
   * - 9
     - Site and Metal2 pitches differ, so a short pin can lose access points at some
       offsets; the outermost tracks cannot hold a Via1 landing.
     - wrong result
     - Pins at least 1.1 um long on the six tracks from 0.84 to 2.94 um; count access at
       all seven offsets in each orientation.
     - the generator's pin checks and the pin pairs in the placement descriptions; pin
       access report: not built yet
     - pin rules built; access count open, on signoff/pending
   * - 10
     - Moving the AND-NAND's repositioned device back floats node W at A = B = 0 but
       barely moves NED, so the NED row may miss it.
     - blocks the library
     - Dummy devices balance X, Y and the input rails; the fault gets a second entry run
       by the DPDN floating-node test; an uncaught NED entry is a listed miss.
     - tests/test_dpdn.py: the moved-device case floats W at A=0 B=0 only, and a copy of
       sabl_and2n_1's schematic with MNA_N moved fails the same way. The check walks the
       foot Z like an inner node. Two 0.30 um load dummies on S_N, one on each rail of A,
       brought the rail split from 0.91 to 0.22 % (typ); spec row ned_and2n met: 0.0058
       (typ) and 0.0051 (slow), 0.0139 and 0.0132 before the dummies.
       Faults and2n_moved_ned and and2n_moved_dpdn in signoff/sabl.toml apply
       tests/faults/and2n_moved.patch (schematic and layout alike, so LVS matches): the DPDN
       test catches it (W floats at A=0 B=0); the NED row does not, 0.0093 and 0.0089 with
       the fault (doc/energy.md)
     - built; the uncaught NED entry is a listed miss on signoff/pending
       (sabl:faults:and2n_moved_ned), as the plan expects
   * - 11
     - The block's core is smaller than the stock power grid allows, which stops with
       PDN-0185.
     - blocks the routed check
     - Our own power-grid script with a strap pitch that fits the core.
     - not built yet (block)
     - open, on signoff/pending
   * - 12
     - An RO pair on the flip-flop's D turns both first-stage pull-ups off at the
       sampling edge and the capture stalls.
     - blocks the library
     - D takes an RZ pair; hold is D's valid rail returning to the spacer.
     - sabl_dff_1 takes D RZ, and the hold bench times D's valid rail returning to the
       spacer from an RZ driver. With D's rails straight on the master's PMOS, which
       conduct at the RZ spacer, the sizing bench captured a D = 1 arriving 200 ps or more
       after CLK falls as a 0 at both corners, so the cell turns D into an RO pair inside
       (row 2). The routed block's 64 output words belong to its energy study: not built yet
     - cell part fixed; the block part open, on signoff/pending (plan:block:adder4)
   * - 13
     - Leakage from a DC operating point lands an evaluated XOR on its metastable point.
     - wrong result
     - Measure leakage in each state after a transient evaluation.
     - python -m sabl.characterise holds each state for 60 ns and averages the last 5 ns;
       signoff's arcs check, which simulates three states of sabl_buf_1 and two of
       sabl_xor2n_1's three at each corner, agrees on every one, and python -m
       sabl.crosscheck repeats all six in single-cell decks (doc/characterisation.md).
       sabl_dff_1 holds no node statically, so its states run 10 us in a run of their own;
       signoff compares one of its three states and notes the two that its DC point loses,
       and python -m sabl.crosscheck repeats all three, within 1.1 % at both corners
     - fixed
   * - 14
     - A pass gate on the Z side raises the AND-NAND's NED and splits B and B_N pin
       capacitance, unbalancing the driver.
     - wrong result
     - Both rails of an input pair drive the same number of drains onto X and Y; a check
       holds input pin pairs within 2 %.
     - the pass gate sits on the S (X) side: the sizing runs (cells/sabl_and2n_1/sizing.md)
       gave NED 0.0178 against 0.0237 at typ for the Z side, and on the S side B and B_N
       draw one equal set of drains; the committed Liberty gives B 1.531 against B_N
       1.524 fF but A 2.796 against A_N 2.952 fF (5.3 %, with the load dummies). The pin-pair check itself is not
       built yet
     - open, on signoff/pending (plan:check:pin_pairs, with every pair's figure)
   * - 15
     - dont_touch set at the power-grid step is too late; an earlier repair can buffer one
       rail of a pair.
     - wrong result
     - dont_touch on instances and pair nets before the floorplan's repairs; port
       buffering, pin swap and timing repair off.
     - not built yet (block)
     - open, on signoff/pending
   * - 16
     - The router treats Y and Y_N as unrelated nets and nothing compares routed pairs.
     - wrong result
     - Report each routed pair's capacitance mismatch from the block's parasitics.
     - not built yet (block)
     - open, on signoff/pending (plan:check:routed_pairs)
   * - 17
     - Walking the spacer in the switch-graph test floats every DPDN node, so every cell
       would fail.
     - blocks CI
     - Walk complete differential inputs only.
     - tests/test_dpdn.py: CVSL AND-NAND case fails at W for A=0 B=0, XOR passes, spacer
       not walked; the CDL reader refuses a port without a direction, so no input pair
       can drop out of the walk (tests/test_cdl.py, tests/test_dpdn.py)
     - built
   * - 18
     - One shared p-stage cannot carry both the gates' predischarge device and the
       flip-flop's weak one: with the first the flip-flop's second stage loses its race,
       with the second sabl_xor2p_1's outputs take 1.44 ns to return at ss.
     - blocks the library
     - The shared stage takes each device's W and L from the cell's CDL and widens a
       column for a long gate; the flip-flop's first stage is a variant of it.
     - sabl/layout/stages/ holds the n-type stage (sabl_xor2n_1, sabl_and2n_1) and its p-type
       dual (sabl_xor2p_1, predischarge W 0.30 L 0.13); the generator takes each device's
       W and L from the cell's CDL and widens a column by L - 0.13 um for a long gate.
       tests/test_generator.py: a 1.0 um gate on MNC0 widens its column and moves every
       later one by 0.87 um, a cell too narrow for it is refused, and the stage's refusals.
       sabl_dff_1 places the p-type stage as its master with MNW0 and MNW1 at L 1.50, which
       widens columns 17 and 29 by 1.37 um each, and the n-type stage as its slave, both under
       the cell's own net and device names ([[stage]] entries; tests/test_generator.py).
       signoff's lvs and logic pass on it at both corners
     - fixed
   * - 19
     - Judging the worst of the output and sense-node pairs at 2 % fails the AND-NAND on
       S against S_N (three DPDN drains against one), a pair whose charge is the same in
       every cycle.
     - blocks the library
     - mismatch_pct judges the output pair only; sense and inner pairs are printed, and
       the rail split and NED judge what they cost.
     - ``python -m sabl.energy`` judges mismatch_pct on the output pair and prints the
       pairs under ``mirrored`` in function.toml beside it: sabl_xor2n_1 Y/Y_N 0.27 %
       (met), S/S_N 2.64 % and DA/DA_N 47.7 % printed only; tests/test_energy.py checks
       that an inner pair far apart leaves mismatch_pct alone
     - built for sabl_xor2n_1, sabl_and2n_1 (S/S_N 7.16 % printed), sabl_xor2p_1 (S/S_N
       3.03 %, DA/DA_N 47.6 % printed) and sabl_buf_1. sabl_dff_1 judges Q/Q_N and the stage
       pairs M/M_N, R/R_N and DI/DI_N, of which one rail moves each cycle (1.06 % worst, M/M_N),
       and prints MS/MS_N 15.1 % and S/S_N 25.6 %
   * - 20
     - Comparing an output's extracted capacitance with its drawn area and perimeter
       cannot tell a factor of 2: the XOR's Y extracts 1.144 fF against about 0.5 fF from
       area and perimeter, because coupling dominates.
     - wrong result
     - Compare the capacitance to substrate with area and perimeter, and lengthen one wire
       by 2 um in open space in a copy, which must add that length's capacitance within
       10 %.
     - ``python -m sabl.energy_crosscheck``: a copy of sabl_xor2n_1 with S's Metal2
       lengthened 2 um into open space, extracted by ``signoff extract``, added 143.9 aF to
       substrate against 146.5 aF from the kit's Magic area and perimeter values (-1.8 %)
       and 150.2 aF in all against 146.5 aF (+2.5 %); tests/test_energy.py plants values
       just past 10 % on both sides
     - built
   * - 21
     - A routed-pair report of summed capacitance misses couplings that cancel in the sum
       but not in energy: 0.2 fF from Y to CLK and 0.2 fF from Y_N to VSS raised a
       schematic XOR's NED from 0.005 to 0.017 at ss.
     - wrong result
     - Report each rail's coupling to clock nets and to other pairs apart, flag
       differences above 0.03 fF, keep clock nets one track from pair pins, print each
       pair's rail split in the block study.
     - the energy bench prints each cell's rail split (doc/energy.md: sabl_xor2n_1 1.04 % at
       first, 0.56 % after four layout moves, the rest traced to Y's couplings to the
       supplies and Y_N's to the sense nodes);
       routed-pair report and block energy study: not built yet
     - cell part built; block part open, on signoff/pending (plan:check:routed_pairs,
       plan:block:adder4, plan:layout:rail_split_xor2n)
   * - 22
     - Our gates' CLK-to-output arcs make OpenSTA count every rail after an n-type gate as
       clock network, so TritonCTS buffers one rail of a pair, or stops on dont_touch.
     - blocks the routed check
     - CTS gets the clock nets by name; dont_touch stays on the pair nets and is lifted from
       instances for CTS alone; the final-netlist test admits new cells only on CLK and
       CLK_N.
     - not built yet (block): the final-netlist test, with a planted buffer on one rail that
       must fail it
     - open, on signoff/pending (plan:block:adder4)
   * - 23
     - On two cores nine cells and the block pass 60 minutes: the XOR's characterisation
       costs 283 + 287 CPU-s, 61 % of it first-evaluation runs, and every bench and fault
       adds to signoff.
     - blocks the library
     - An allowance per step; first-evaluation runs only where they change the table; the
       early-input runs out of signoff; .ci/run prints each step's time and the projection
       for nine cells.
     - .ci/run prints each step's time, its allowance and the projection for nine cells
       (tests/test_budget.py, tests/test_ci.py, a garbled step time fails .ci/run); the
       first evaluation runs at the grid's corners and over the whole grid only for the
       10 of the XOR's 12 cycles that need it, its delay and slew tables within 0.7 % of
       the whole-grid run (tests/test_characterise.py); ``make energy-early`` holds the
       early-input runs.
       Two-core make check 1084 s before, 706 s after; projected 5919 s before, 3566 s
       after, against 3300 s planned; with four cells 1247 and 1533 s, projected 3452 and
       4056 s, the AND-NAND and the p-type XOR sending all 12 cycles to the follow-ups; with
       five cells 1963 s, projected 3971 s (doc/characterisation.md, "CI time")
     - built; characterisation stays over its allowance and the projection over the plan's
       55 minutes and the 60-minute limit, on signoff/pending
       (plan:budget:characterisation, plan:budget:total)
   * - 24
     - Splitting a fat wire at a via stack or a pin landing puts two stacks side by side one
       track apart, whose middle pads break the minimum space and area.
     - blocks the routed check
     - Stagger stacks and pin landings diagonally, grow each middle pad away from its
       partner, and run the kit's DRC on the split design.
     - not built yet (fat-wire routing)
     - open, on signoff/pending (plan:block:fat_wires)
   * - 25
     - At the pins of a split pair the rail to the far bar runs 0.42 um further, over the
       0.03 fF flag and 2 % on short hops.
     - wrong result
     - At each pin the near rail runs one track past its via, over the far bar.
     - not built yet (fat-wire routing): the routed-pair report of the fat-routed block
     - open, on signoff/pending (plan:block:fat_wires, plan:check:routed_pairs)
   * - S1
     - sabl_dff_1's Liberty times Q only from the rising edge, so the hold race of a
       skewed downstream flip-flop sampling Q on its way back to the spacer after CLK
       falls is never checked.
     - wrong result
     - CLK-falling arcs for Q and Q_N returning low; hold check of the routed block with
       propagated clocks at every corner.
     - the Liberty gives Q and Q_N a falling_edge arc from CLK (their return to the spacer)
       beside the rising_edge arc, and signoff's arcs check compares both with ngspice. The
       hold bench's chain of two flip-flops, the second clocked 200 ps late, does not capture
       at either corner: the first one's Q returns 108 ps (typ) and 165 ps (slow) after CLK
       falls. ``python -m sabl.flipflop --check-liberty`` computes the hold slack from the
       Liberty, -123 ps (typ) and -87 to -88 ps (slow), and fails when its sign disagrees
       with the simulation. The block's hold check: not built yet
     - cell part fixed; the block part open, on signoff/pending (plan:review:S1)
   * - S2
     - The weak first-stage predischarge needs a least CLK high time that no view states;
       a short high phase at the slow corner leaves residual charge that biases the next
       capture and makes the energy data-dependent.
     - wrong result
     - Measure the least CLK high and low times and the least period at each corner, with
       the driver on CLK and data that repeats and alternates; bound how far apart M and M_N
       end the high phase; write min_pulse_width and min_period.
     - ``python -m sabl.flipflop`` sweeps CLK high over 0, 1, 1, 0, 0, 1 with the driver on
       CLK, once with a long low phase and once with the least low time, and requires M and
       M_N under 10 % of VDD at CLK's 50 % fall and less than 10 % of VDD apart as it starts
       to fall; both least times then run together. Least high 642 ps (typ) and 1091 ps
       (slow), least low 246 and 349 ps, least period 888 and 1441 ps, written as
       min_pulse_width_high, min_pulse_width_low and min_period, and as $width and $period
       in the Verilog. Shorter high phases at slow captured wrong values. signoff's arcs
       check notes min_pulse_width as not simulated and names no min_period
     - fixed
   * - S3
     - With A_N high and B at the spacer no path of the enhanced AND-NAND's false branch
       conducts, but the planned ``Y = !(CLK & (A_N | B_N))`` says Y falls.
     - blocks the library
     - ``Y = !(CLK & ((A_N & (B | B_N)) | (B_N & (A | A_N))))`` in both views; arcs to Y
       from all four input rails.
     - sabl_and2n_1's function.toml writes Y's branch as its drawn paths,
       ``(A_N & B) | ((A | A_N) & B_N)``, which equals the form above at every rail
       assignment; ``python -m sabl.dpdn CDL --function TOML`` compares each branch with the
       drawn network at every legal rail assignment, spacer included, and fails a view with
       ``Y = (A_N & B) | B_N`` (tests/test_dpdn.py); the Liberty has arcs to Y from A, A_N,
       B and B_N; tests/test_verilog.py runs the S3 case in Icarus; signoff's logic check
       passes at both corners
     - fixed

Severities of rows 1 to 25 are those of the design review of the plan. S1 to S3 are graded
on the same scale: S3 fails signoff's logic check the way row 1 does.

Rules for the parts not built yet
---------------------------------

- Routed block (S1): run a hold check with propagated clocks at every corner, using
  sabl_dff_1's falling-edge arcs.

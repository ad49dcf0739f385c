# lclayout on the first cells

We ran LibreCell's lclayout 0.0.18 on sabl_buf_1 and sabl_xor2n_1 with the `# LCLAYOUT` section of `sabl/tech.py`. The verdict: lclayout draws neither cell in a form we can keep, so the klayout.db generator draws both.

## Setup

- lclayout runs in its own venv with klayout 0.29.12, because klayout 0.30 breaks its notch filling:
  `python3 -m venv $(LCVENV) && $(LCVENV)/bin/pip install lclayout==0.0.18 klayout==0.29.12`
- `sabl/layout/lclayout_run.py` converts the CDL to lclayout's input (models `nmos` and `pmos`, widths as the CDL has them at run time). It runs placement and routing with one gate pitch and writes `build/lclayout/CELL/`: the input netlist, `placement.json`, `lclayout.log`, the GDS if routing finished, and `outcome.json` (placed, routed, lclayout's own LVS, error lines, sites, seconds).
- lclayout's result changes from run to run unless both the hash seed and the object addresses are fixed. The script restarts itself with `PYTHONHASHSEED` set and under `setarch -R` (no address randomisation), and stops if setarch is missing. Two runs of the buffer in this setup gave identical GDS.
- lclayout's well-tap passes are skipped because our template draws the ties. Routing uses GatPoly and Metal1 only. The Metal1 grid holds the rails and the six pin tracks from 0.84 to 2.94 um. The tracks at 0.42 and 3.36 um are left out (M1.b to the rails).
- The placer packs devices into the columns of one gate pitch. The site count is the cell width, (columns + 1) times the pitch, over 0.48 um.

## Results

| cell | gate pitch | command | placed | routed | sites | seconds | error |
|---|---|---|---|---|---|---|---|
| sabl_buf_1 | 0.48 um | `$(LCVENV)/bin/python sabl/layout/lclayout_run.py sabl_buf_1` | yes | yes, but LVS fails | 3 | 39.7 | VDD, VSS and Y_N left open; min-area fix "UNSAT: Constraints not satisfiable." |
| sabl_xor2n_1 | 0.48 um | `$(LCVENV)/bin/python sabl/layout/lclayout_run.py sabl_xor2n_1` | yes | no | 13 | 56.5 | "Net 'S_N' has no routing terminal.", "Net 'S' has no routing terminal." |
| sabl_xor2n_1 | 0.96 um | `$(LCVENV)/bin/python sabl/layout/lclayout_run.py sabl_xor2n_1 --gate-pitch 0.96 --out build/lclayout/sabl_xor2n_1-pitch0.96` | yes | not finished | 26 | stopped at about 200 | none; we stopped the router at iteration 150 of 1000, so no outcome.json was written |

The hash seed is 1 and the router may take up to 1000 iterations in every row. Seconds are wall time on a shared 8-core machine.

The flip-flop (issue 11) was tried the same way, `$(LCVENV)/bin/python sabl/layout/lclayout_run.py sabl_dff_1`, at the 0.48 um pitch: lclayout's hierarchical placer was still looking for a transistor placement of its 30 devices after 10 minutes, and we stopped it, with no placement.json or outcome.json written. Its one gate pitch could not hold the cell's long gates in any case (MPI and MPI_N at L 1.00 um, MNW0 and MNW1 at L 1.50 um, against 0.48 um a column), so the klayout.db generator draws the flip-flop too.

DRC of the raw buffer: `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/lclayout/sabl_buf_1/sabl_buf_1.gds --topcell=sabl_buf_1 --no_density --run_dir=DIR` reported 8 violations:

| rule | count |
|---|---|
| M1.d | 4 |
| M1.b | 2 |
| Gat.b | 1 |
| LU.b (no ties) | 1 |

The count misses the real faults: the layout is open, and the deck cannot flag a contact that was never drawn.

## Why the buffer is not kept

The placer puts the two inverters in two columns (Y, A_N, VDD/VSS, A, Y_N) and shares the supply diffusion between the gates. We checked the result against the template:

- **Site width and shared contact.** At the 0.48 um pitch the shared VSS and VDD diffusion between the gates is 0.35 um wide. A contact needs Cnt.a + 2 x Cnt.f = 0.38 um there, so lclayout draws none, leaves the VDD and VSS routes empty, and its own LVS fails. Post-processing that keeps lclayout's Activ and GatPoly cannot contact that source without moving a gate.
- **Pins.** The cell is 3 sites (1.44 um) wide. Each output needs a Metal1 strap from its NMOS drain to its PMOS drain, and the drain contacts sit at the two ends of the diffusion, x 0.145 to 0.305 and 1.135 to 1.295 um, so both straps cross the middle pin tracks. A bar of another net keeps M1.b (0.18 um) from each strap, so A and A_N get at most 0.47 um, and Y or Y_N at most 0.955 um from its own strap to the far edge. All of these are below the template's 1.1 um, so the pin rule and the pair rule (same x span on adjacent tracks) fail. A wider cell would need lclayout's devices to move, since its placement has no empty column.
- **Edges.** lclayout's Activ ends 0.075 um inside the cell edge. The template's pSD, 0.07 um past the edge, then encloses the PMOS Activ by 0.145 um against pSD.c (0.18 um). Two such cells abutted would be 0.15 um apart, against Act.b (0.21 um).

The buffer's notes should say that lclayout placed it at 3 sites but could not contact the shared supply diffusion (Cnt.f at the 0.48 um pitch), and that a 1.1 um pin bar does not fit between its drain straps. We wrote no post-processing of lclayout's output.

## Why the XOR is not kept

At 0.48 um the placer fills 12 columns (13 sites). The sense nodes S and S_N sit only on diffusion shared between gates, where Cnt.f leaves no room for a contact, so the router finds no terminal for them. At 0.96 um the same 12 columns give 26 sites, twice the width the template allows for this cell's devices, and the router had not converged when we stopped it. That pitch could not be kept even if it routed, since the template's pitch is 0.48 um.

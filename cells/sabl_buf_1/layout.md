# sabl_buf_1 layout

Our klayout.db generator draws this cell from sabl_buf_1.cdl and sabl_buf_1.toml (`make layouts`). LibreCell's lclayout placed it at 3 sites, but its shared supply diffusion had no room for a contact, so VDD and VSS stayed open, and its pins could not reach 1.1 um (doc/lclayout.md).

| item | value |
|---|---|
| width | 6 sites, 2.88 um |
| devices | two inverters, drains outside (Y at the left, Y_N at the right), supplies inside |
| pins | A_N/A on 1.26/1.68 um and Y/Y_N on 2.10/2.52 um, each pair over one span |
| supply bars | VSS on 0.84 um under A_N and VDD on 2.94 um over Y_N, between the supply contacts |

- Each gate column jogs in GatPoly to its pad in the middle of the cell, clear of the drain straps.
- The supply bars give the lower pin of each pair the same kind of neighbour that its partner has: A sees Y above, so A_N sees VSS below; Y sees A below, so Y_N sees VDD above.

Extracted wiring: `make signoff` writes the netlist of signoff's pex check to build/signoff/sabl/netlists/sabl_buf_1.spice, and `python -m sabl.wiring build/signoff/sabl/netlists/sabl_buf_1.spice Y:Y_N A:A_N` sums every capacitor on each net and prints the mismatch |C1 - C2| / max(C1, C2). Device capacitance is not in these sums.

| pair | first | second | mismatch |
|---|---|---|---|
| Y / Y_N | 0.794 fF | 0.803 fF | 1.16 % |
| A / A_N | 0.736 fF | 0.748 fF | 1.62 % |

A copy of sabl_buf_1.toml without the two supply bars, through `signoff run signoff/sabl.toml --only pex` and the same command, gave 9.19 % on Y/Y_N (0.784 against 0.712 fF) and 12.85 % on A/A_N (0.734 against 0.640 fF).

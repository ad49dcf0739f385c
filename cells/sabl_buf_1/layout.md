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

Summed capacitors of the netlist that `signoff run signoff/sabl.toml` extracts (build/signoff/sabl/netlists/sabl_buf_1.spice):

| pair | first | second | mismatch |
|---|---|---|---|
| Y / Y_N | 0.794 fF | 0.803 fF | 1.2 % |
| A / A_N | 0.736 fF | 0.748 fF | 1.6 % |

Without the bars the same extraction gave 9.2 % on Y/Y_N and 12.9 % on A/A_N.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sabl import sizing  # noqa: E402
from sabl.sizing import COPIES, CORNERS, clock_fall, clock_rise, picoseconds  # noqa: E402

CELL = "sabl_xor2n_1"
LOADS = 4

KINDS = ("clk", "data", "slew", "hold", "low", "pre", "inner", "charge")

# Inputs this late leave the falling rail above 10 % of VDD when precharge starts, so the fall
# time can be missing; it prints as "none". At slow the chain copy's rail can still be above 50 %
# when CLK falls, and its lowest level is the figure left. Every other figure must be there.
MAY_MISS = {"alate": ("slew",), "blate": ("slew",), "chain": ("clk", "data", "slew")}


def falling_rail(a, b):
    return "y" if a == b else "yn"


# DECK
def deck(corner):
    vdd = CORNERS[corner]["vdd"]
    out = sizing.deck_header(f"{CELL} sizing bench, corner {corner}",
                             f"cells/{CELL}/sizing/xor2n_bench.py", corner, [CELL])
    for copy, a_arrival, b_arrival, ramp in COPIES:
        out += sizing.copy_sources(copy, ["Vdd"], a_arrival, b_arrival, ramp, vdd)
        out.append(f"X{copy} a_{copy} an_{copy} b_{copy} bn_{copy} clk y_{copy} yn_{copy} vdd_{copy} 0 {CELL}")
        for rail in ("y", "yn"):
            out += sizing.inverter_loads(rail, LOADS, copy)
    out += sizing.transient()
    half = vdd / 2
    for (copy, a_arrival, b_arrival, _), cycle, a, b in sizing.reported_cycles(COPIES):
        fall = falling_rail(a, b)
        hold = "yn" if fall == "y" else "y"
        rise_t = clock_rise(cycle)
        fall_t = clock_fall(cycle)
        last = rise_t + max(a_arrival, b_arrival)
        tag = f"{copy}_{cycle}"
        window = f"from={rise_t * 1e9:.4f}n to={fall_t * 1e9:.4f}n"
        out += [
            f".meas tran clk_{tag} trig v(clk) val={half:g} td={(rise_t - 0.1e-9) * 1e9:.4f}n rise=1 "
            f"targ v({fall}_{copy}) val={half:g} td={(rise_t - 0.1e-9) * 1e9:.4f}n fall=1",
            f".meas tran data_{tag} trig at={last * 1e9:.4f}n "
            f"targ v({fall}_{copy}) val={half:g} td={(rise_t - 0.1e-9) * 1e9:.4f}n fall=1",
            f".meas tran slew_{tag} trig v({fall}_{copy}) val={0.9 * vdd:g} td={(rise_t - 0.1e-9) * 1e9:.4f}n fall=1 "
            f"targ v({fall}_{copy}) val={0.1 * vdd:g} td={(rise_t - 0.1e-9) * 1e9:.4f}n fall=1",
            f".meas tran hold_{tag} min v({hold}_{copy}) {window}",
            f".meas tran low_{tag} min v({fall}_{copy}) {window}",
            f".meas tran pre_{tag} trig v(clk) val={half:g} td={(fall_t - 0.1e-9) * 1e9:.4f}n fall=1 "
            f"targ v({fall}_{copy}) val={0.9 * vdd:g} td={(fall_t - 0.1e-9) * 1e9:.4f}n rise=1",
            f".meas tran inner_{tag} max par('max(max(v(x{copy}.s),v(x{copy}.s_n)),"
            f"max(max(v(x{copy}.da),v(x{copy}.da_n)),v(x{copy}.z)))') "
            f"from={(fall_t - 30e-12) * 1e9:.4f}n to={(fall_t - 20e-12) * 1e9:.4f}n",
            sizing.charge_measurement(tag, copy, rise_t),
        ]
    return sizing.deck_text(out)


# REPORT
HEADING = (f"{'copy':6} {'cyc':>3} {'A B':>4} {'fall':>4} {'clk->out ps':>11} {'data->out ps':>12} {'fall ps':>7} "
           f"{'hold min V':>10} {'low min V':>9} {'prech ps':>8} {'inner V':>7} {'E fJ':>6}")


def row(values, a, b, tag, energy):
    return (f"{falling_rail(a, b):>4} {picoseconds(values.get(f'clk_{tag}')):>11} "
            f"{picoseconds(values.get(f'data_{tag}')):>12} {picoseconds(values.get(f'slew_{tag}')):>7} "
            f"{values[f'hold_{tag}']:10.3f} {values[f'low_{tag}']:9.3f} {picoseconds(values[f'pre_{tag}']):>8} "
            f"{values[f'inner_{tag}']:7.3f} {energy:6.2f}")


def main(argv=None):
    args = sizing.arguments(CELL, argv)
    netlists = {CELL: sizing.cell_netlist(CELL, sizing.parse_overrides(args.set))}
    sizing.sweep(args.corners, HERE, "xor2n", deck, args.work, netlists, COPIES, KINDS, MAY_MISS, HEADING, row,
                 phases=True)


if __name__ == "__main__":
    sys.exit(main())

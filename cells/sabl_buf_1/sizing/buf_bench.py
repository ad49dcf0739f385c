import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sabl import sizing  # noqa: E402
from sabl.sizing import CORNERS, clock_fall, clock_rise  # noqa: E402

CELL = "sabl_buf_1"
DRIVER = "sabl_xor2n_1"
LOADS = 4

# The XOR sees the buffer and three inverters, four gate loads as in its own bench.
DRIVER_LOADS = LOADS - 1

COPIES = [copy for copy in sizing.COPIES if copy[0] in ("ready", "late")]

KINDS = ("delay", "slew", "wrong", "pre", "charge")
MAY_MISS = {}


def rising_output(a, b):
    # XOR Y falls when A equals B; the buffer's Y_N = !A then rises
    return "yn" if a == b else "y"


# DECK
def deck(corner):
    vdd = CORNERS[corner]["vdd"]
    out = sizing.deck_header(f"{CELL} sizing bench, corner {corner}, driven by {DRIVER}",
                             f"cells/{CELL}/sizing/buf_bench.py", corner, [DRIVER, CELL])
    for copy, a_arrival, b_arrival, ramp in COPIES:
        out += sizing.copy_sources(copy, ["Vgate", "Vdd"], a_arrival, b_arrival, ramp, vdd)
        out += [
            f"Xgate_{copy} a_{copy} an_{copy} b_{copy} bn_{copy} clk x_{copy} xn_{copy} vgate_{copy} 0 {DRIVER}",
            f"X{copy} x_{copy} xn_{copy} y_{copy} yn_{copy} vdd_{copy} 0 {CELL}",
        ]
        for rail, count in (("x", DRIVER_LOADS), ("xn", DRIVER_LOADS), ("y", LOADS), ("yn", LOADS)):
            out += sizing.inverter_loads(rail, count, copy)
    out += sizing.transient()
    half = vdd / 2
    for (copy, *_), cycle, a, b in sizing.reported_cycles(COPIES):
        rise = rising_output(a, b)
        other = "y" if rise == "yn" else "yn"
        source = "x" if rise == "yn" else "xn"
        rise_t = clock_rise(cycle)
        fall_t = clock_fall(cycle)
        start = f"td={(rise_t - 0.1e-9) * 1e9:.4f}n"
        tag = f"{copy}_{cycle}"
        out += [
            f".meas tran delay_{tag} trig v({source}_{copy}) val={half:g} {start} fall=1 "
            f"targ v({rise}_{copy}) val={half:g} {start} rise=1",
            f".meas tran slew_{tag} trig v({rise}_{copy}) val={0.1 * vdd:g} {start} rise=1 "
            f"targ v({rise}_{copy}) val={0.9 * vdd:g} {start} rise=1",
            f".meas tran wrong_{tag} max v({other}_{copy}) from={rise_t * 1e9:.4f}n to={fall_t * 1e9:.4f}n",
            f".meas tran pre_{tag} trig v(clk) val={half:g} td={(fall_t - 0.1e-9) * 1e9:.4f}n fall=1 "
            f"targ v({rise}_{copy}) val={0.1 * vdd:g} td={(fall_t - 0.1e-9) * 1e9:.4f}n fall=1",
            sizing.charge_measurement(tag, copy, rise_t),
        ]
    return sizing.deck_text(out)


# REPORT
HEADING = (f"{'copy':6} {'cyc':>3} {'A B':>4} {'rise':>4} {'in->out ps':>10} {'slew ps':>7} "
           f"{'wrong max V':>11} {'return ps':>9} {'E fJ':>6}")


def row(values, a, b, tag, energy):
    return (f"{rising_output(a, b):>4} {values[f'delay_{tag}'] * 1e12:10.1f} "
            f"{values[f'slew_{tag}'] * 1e12:7.1f} {values[f'wrong_{tag}']:11.3f} "
            f"{values[f'pre_{tag}'] * 1e12:9.1f} {energy:6.2f}")


def main(argv=None):
    args = sizing.arguments(CELL, argv)
    netlists = {
        DRIVER: sizing.cell_netlist(DRIVER, {}),
        CELL: sizing.cell_netlist(CELL, sizing.parse_overrides(args.set)),
    }
    sizing.sweep(args.corners, HERE, "buf", deck, args.work, netlists, COPIES, KINDS, MAY_MISS, HEADING, row)


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sabl import sizing  # noqa: E402
from sabl.sizing import (COPIES, CORNERS, INPUT_RETURN, SEQUENCE, clock_fall, clock_rise,  # noqa: E402
                         picoseconds)

CELL = "sabl_xor2p_1"
LOADS = 4

KINDS = ("clk", "data", "slew", "hold", "high", "pre", "inner", "charge")

# Late inputs leave the rising rail below 90 % of VDD when predischarge starts (at slow also in the
# late copy), so the rise time can be missing; it prints as "none". At slow the chain copy's rail
# stays below 50 % as well, and its highest level is the figure left. Every other figure must be there.
MAY_MISS = {"late": ("slew",), "alate": ("slew",), "blate": ("slew",), "chain": ("clk", "data", "slew")}

CLOCK = "Vclk clk 0 pulse(0 {vdd}"
CLOCK_N = "Vclk_n clk_n 0 pulse({vdd} 0"


def rising_rail(a, b):
    return "y" if a != b else "yn"


# RO INPUTS
def ro_rail_pwl(name, low_cycles, arrival, ramp, vdd):
    points = [(0.0, vdd)]
    for cycle, low in enumerate(low_cycles):
        if not low:
            continue
        start = clock_rise(cycle) + arrival - ramp / 2
        stop = clock_fall(cycle) + INPUT_RETURN
        points += [(start, vdd), (start + ramp, 0.0), (stop, 0.0), (stop + ramp, vdd)]
    text = " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)
    return f"V{name} {name} 0 pwl({text})"


def ro_copy_sources(copy, arrival_a, arrival_b, ramp, vdd):
    # A value of 1 lowers the _N rail, as an n-type gate's output pair does
    a = [pair[0] for pair in SEQUENCE]
    b = [pair[1] for pair in SEQUENCE]
    return [
        "",
        f"* COPY {copy.upper()}",
        f"Vdd_{copy} vdd_{copy} 0 {{vdd}}",
        ro_rail_pwl(f"a_{copy}", [1 - v for v in a], arrival_a, ramp, vdd),
        ro_rail_pwl(f"an_{copy}", a, arrival_a, ramp, vdd),
        ro_rail_pwl(f"b_{copy}", [1 - v for v in b], arrival_b, ramp, vdd),
        ro_rail_pwl(f"bn_{copy}", b, arrival_b, ramp, vdd),
    ]


def complement_clock(lines):
    swapped = [line.replace(CLOCK, CLOCK_N) for line in lines]
    if sum(CLOCK_N in line for line in swapped) != 1:
        raise SystemExit("deck header has no single CLK source to turn into CLK_N")
    return swapped


# DECK
def deck(corner):
    vdd = CORNERS[corner]["vdd"]
    out = complement_clock(sizing.deck_header(f"{CELL} sizing bench, corner {corner}",
                                              f"cells/{CELL}/sizing/xor2p_bench.py", corner, [CELL]))
    for copy, a_arrival, b_arrival, ramp in COPIES:
        out += ro_copy_sources(copy, a_arrival, b_arrival, ramp, vdd)
        out.append(f"X{copy} a_{copy} an_{copy} b_{copy} bn_{copy} clk_n y_{copy} yn_{copy} vdd_{copy} 0 {CELL}")
        for rail in ("y", "yn"):
            out += sizing.inverter_loads(rail, LOADS, copy)
    out += sizing.transient()
    half = vdd / 2
    for (copy, a_arrival, b_arrival, _), cycle, a, b in sizing.reported_cycles(COPIES):
        rise = rising_rail(a, b)
        hold = "yn" if rise == "y" else "y"
        clk_n_fall = clock_rise(cycle)
        clk_n_rise = clock_fall(cycle)
        last = clk_n_fall + max(a_arrival, b_arrival)
        tag = f"{copy}_{cycle}"
        start = f"td={(clk_n_fall - 0.1e-9) * 1e9:.4f}n"
        window = f"from={clk_n_fall * 1e9:.4f}n to={clk_n_rise * 1e9:.4f}n"
        out += [
            f".meas tran clk_{tag} trig v(clk_n) val={half:g} {start} fall=1 "
            f"targ v({rise}_{copy}) val={half:g} {start} rise=1",
            f".meas tran data_{tag} trig at={last * 1e9:.4f}n "
            f"targ v({rise}_{copy}) val={half:g} {start} rise=1",
            f".meas tran slew_{tag} trig v({rise}_{copy}) val={0.1 * vdd:g} {start} rise=1 "
            f"targ v({rise}_{copy}) val={0.9 * vdd:g} {start} rise=1",
            f".meas tran hold_{tag} max v({hold}_{copy}) {window}",
            f".meas tran high_{tag} max v({rise}_{copy}) {window}",
            f".meas tran pre_{tag} trig v(clk_n) val={half:g} td={(clk_n_rise - 0.1e-9) * 1e9:.4f}n rise=1 "
            f"targ v({rise}_{copy}) val={0.1 * vdd:g} td={(clk_n_rise - 0.1e-9) * 1e9:.4f}n fall=1",
            f".meas tran inner_{tag} min par('min(min(v(x{copy}.s),v(x{copy}.s_n)),"
            f"min(min(v(x{copy}.da),v(x{copy}.da_n)),v(x{copy}.z)))') "
            f"from={(clk_n_rise - 30e-12) * 1e9:.4f}n to={(clk_n_rise - 20e-12) * 1e9:.4f}n",
            sizing.charge_measurement(tag, copy, clk_n_fall),
        ]
    return sizing.deck_text(out)


# RUN
def run(corner, work, netlists):
    deck_path = work / f"xor2p_{corner}.sp"
    deck_path.write_text(deck(corner))
    return sizing.simulate(corner, deck_path, work / corner, netlists,
                           sizing.wanted_measurements(KINDS, COPIES, MAY_MISS), COPIES)


# REPORT
HEADING = (f"{'copy':6} {'cyc':>3} {'A B':>4} {'rise':>4} {'clkn->out ps':>12} {'data->out ps':>12} "
           f"{'rise ps':>7} {'hold max V':>10} {'high max V':>10} {'predis ps':>9} {'inner V':>7} {'E fJ':>6}")


def row(values, a, b, tag, energy):
    return (f"{rising_rail(a, b):>4} {picoseconds(values.get(f'clk_{tag}')):>12} "
            f"{picoseconds(values.get(f'data_{tag}')):>12} {picoseconds(values.get(f'slew_{tag}')):>7} "
            f"{values[f'hold_{tag}']:10.3f} {values[f'high_{tag}']:10.3f} {picoseconds(values[f'pre_{tag}']):>9} "
            f"{values[f'inner_{tag}']:7.3f} {energy:6.2f}")


def main(argv=None):
    args = sizing.arguments(CELL, argv)
    netlists = {CELL: sizing.cell_netlist(CELL, sizing.parse_overrides(args.set))}
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner '{corner}'")
        sizing.table(corner, HEADING, COPIES, run(corner, work, netlists), row)


if __name__ == "__main__":
    sys.exit(main())

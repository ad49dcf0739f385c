import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sabl import sizing  # noqa: E402
from sabl.sizing import COPIES, CORNERS, REPOSITORY, clock_fall, clock_rise, picoseconds  # noqa: E402

CELL = "sabl_and2n_1"
LOADS = 4

KINDS = ("clk", "data", "slew", "hold", "low", "pre", "inner", "charge")

# Inputs this late leave the falling rail above 10 % of VDD when precharge starts, so the fall
# time can be missing; it prints as "none". At slow the chain copy's rail can stay above 50 % as well,
# and its lowest level is the figure left. Every other figure must be there.
MAY_MISS = {"alate": ("slew",), "blate": ("slew",), "chain": ("clk", "data", "slew")}

INNER = ("s", "s_n", "w", "p", "z")

# The pass gate on A and MNB_N as the schematic draws them (S side), and as the Z-side variant
# redraws them: drain, gate, source of each device.
PASS_GATE = {
    "s": {"MNP": ("S", "A", "P"), "MNP_N": ("S", "A_N", "P"), "MNB_N": ("P", "B_N", "Z")},
    "z": {"MNP": ("P", "A", "Z"), "MNP_N": ("P", "A_N", "Z"), "MNB_N": ("S", "B_N", "P")},
}

# INPUT CAPACITANCE
# The cell sits in precharge (CLK held low) while one input rail rises and the others stay put;
# the charge the rail's source delivers over the edge, divided by VDD, is that pin's capacitance.
RAILS = ("a", "an", "b", "bn")
PIN = {"a": "A", "an": "A_N", "b": "B", "bn": "B_N"}
PARTNER = {"a": ("b", "bn"), "an": ("b", "bn"), "b": ("a", "an"), "bn": ("a", "an")}
OTHER_STATES = ("spacer", "rail", "complement")
EDGE = 1.0e-9
EDGE_RAMP = 60e-12
EDGE_WINDOW = 400e-12


def falling_rail(a, b):
    return "yn" if a and b else "y"


def capacitance_copies():
    return [(rail, state) for rail in RAILS for state in OTHER_STATES]


def capacitance_tag(rail, state):
    return f"cin_{rail}_{state}"


# Z-SIDE VARIANT
def z_side(cdl_text):
    # Moves the pass gate below MNB_N; the schematic must draw it on the S side
    lines = cdl_text.splitlines()
    found = set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] not in PASS_GATE["s"]:
            continue
        name = fields[0]
        if name in found or tuple(fields[1:4]) != PASS_GATE["s"][name]:
            raise SystemExit(f"{name} is not drawn as the S-side pass gate the Z-side variant starts from: {line}")
        found.add(name)
        drain, gate, source = PASS_GATE["z"][name]
        lines[index] = " ".join([name, drain, gate, source, *fields[4:]])
    missing = set(PASS_GATE["s"]) - found
    if missing:
        raise SystemExit(f"the schematic has no {', '.join(sorted(missing))} for the Z-side variant")
    return "\n".join(line.replace("* pass gate on the S side", "* pass gate on the Z side") for line in lines) + "\n"


def netlist(variant, overrides):
    text = (REPOSITORY / "cells" / CELL / f"{CELL}.cdl").read_text()
    if variant == "z":
        text = z_side(text)
    return sizing.spice_netlist(text, overrides)


# DECK
def capacitance_sources(rail, state, vdd):
    copy = f"cap_{rail}_{state}"
    levels = {name: 0.0 for name in RAILS}
    if state != "spacer":
        levels[PARTNER[rail][0 if state == "rail" else 1]] = vdd
    start = EDGE - EDGE_RAMP / 2
    out = ["", f"* INPUT CAPACITANCE {rail.upper()} {state.upper()}", f"Vdd_{copy} vdd_{copy} 0 {{vdd}}"]
    for name in RAILS:
        if name == rail:
            out.append(f"V{name}_{copy} {name}_{copy} 0 pwl(0 0 {start * 1e12:.1f}p 0 "
                       f"{(start + EDGE_RAMP) * 1e12:.1f}p {vdd:g})")
        else:
            out.append(f"V{name}_{copy} {name}_{copy} 0 {levels[name]:g}")
    out.append(f"X{copy} a_{copy} an_{copy} b_{copy} bn_{copy} 0 y_{copy} yn_{copy} vdd_{copy} 0 {CELL}")
    for output in ("y", "yn"):
        out += sizing.inverter_loads(output, LOADS, copy)
    out.append(f".meas tran {capacitance_tag(rail, state)} integ i(v{rail}_{copy}) "
               f"from={(start - 20e-12) * 1e9:.4f}n to={(start + EDGE_WINDOW) * 1e9:.4f}n")
    return out


def deck(corner):
    vdd = CORNERS[corner]["vdd"]
    out = sizing.deck_header(f"{CELL} sizing bench, corner {corner}",
                             f"cells/{CELL}/sizing/and2n_bench.py", corner, [CELL])
    for copy, a_arrival, b_arrival, ramp in COPIES:
        out += sizing.copy_sources(copy, ["Vdd"], a_arrival, b_arrival, ramp, vdd)
        out.append(f"X{copy} a_{copy} an_{copy} b_{copy} bn_{copy} clk y_{copy} yn_{copy} vdd_{copy} 0 {CELL}")
        for rail in ("y", "yn"):
            out += sizing.inverter_loads(rail, LOADS, copy)
    capacitance = []
    for rail, state in capacitance_copies():
        capacitance += capacitance_sources(rail, state, vdd)
    out += sizing.transient()
    out += capacitance
    half = vdd / 2
    for (copy, a_arrival, b_arrival, _), cycle, a, b in sizing.reported_cycles(COPIES):
        fall = falling_rail(a, b)
        hold = "yn" if fall == "y" else "y"
        rise_t = clock_rise(cycle)
        fall_t = clock_fall(cycle)
        last = rise_t + max(a_arrival, b_arrival)
        tag = f"{copy}_{cycle}"
        start = f"td={(rise_t - 0.1e-9) * 1e9:.4f}n"
        window = f"from={rise_t * 1e9:.4f}n to={fall_t * 1e9:.4f}n"
        inner = [f"v(x{copy}.{node})" for node in INNER]
        out += [
            f".meas tran clk_{tag} trig v(clk) val={half:g} {start} rise=1 "
            f"targ v({fall}_{copy}) val={half:g} {start} fall=1",
            f".meas tran data_{tag} trig at={last * 1e9:.4f}n "
            f"targ v({fall}_{copy}) val={half:g} {start} fall=1",
            f".meas tran slew_{tag} trig v({fall}_{copy}) val={0.9 * vdd:g} {start} fall=1 "
            f"targ v({fall}_{copy}) val={0.1 * vdd:g} {start} fall=1",
            f".meas tran hold_{tag} min v({hold}_{copy}) {window}",
            f".meas tran low_{tag} min v({fall}_{copy}) {window}",
            f".meas tran pre_{tag} trig v(clk) val={half:g} td={(fall_t - 0.1e-9) * 1e9:.4f}n fall=1 "
            f"targ v({fall}_{copy}) val={0.9 * vdd:g} td={(fall_t - 0.1e-9) * 1e9:.4f}n rise=1",
            f".meas tran inner_{tag} max par('{nested_max(inner)}') "
            f"from={(fall_t - 30e-12) * 1e9:.4f}n to={(fall_t - 20e-12) * 1e9:.4f}n",
            sizing.charge_measurement(tag, copy, rise_t),
        ]
    return sizing.deck_text(out)


def nested_max(terms):
    return terms[0] if len(terms) == 1 else f"max({terms[0]},{nested_max(terms[1:])})"


# FIGURES
def normalized_energy_deviation(energies):
    if len(energies) < 2 or max(energies) <= 0:
        raise SystemExit(f"NED needs at least two positive energies, got {energies}")
    return (max(energies) - min(energies)) / max(energies)


def cycle_energy(values, copy, cycle, vdd):
    return -values[f"charge_{copy}_{cycle}"] * vdd * 1e15


def input_capacitance(values, rail, state, vdd):
    charge = -values[capacitance_tag(rail, state)]
    if charge <= 0:
        raise SystemExit(f"{rail} ({state}): the rising edge drew {charge:.3e} C from its source")
    return charge / vdd * 1e15


def wanted():
    return (sizing.wanted_measurements(KINDS, COPIES, MAY_MISS)
            | {capacitance_tag(rail, state) for rail, state in capacitance_copies()})


# REPORT
HEADING = (f"{'copy':6} {'cyc':>3} {'A B':>4} {'fall':>4} {'clk->out ps':>11} {'data->out ps':>12} {'fall ps':>7} "
           f"{'hold min V':>10} {'low min V':>9} {'prech ps':>8} {'inner V':>7} {'E fJ':>6}")


def row(values, a, b, tag, energy):
    return (f"{falling_rail(a, b):>4} {picoseconds(values.get(f'clk_{tag}')):>11} "
            f"{picoseconds(values.get(f'data_{tag}')):>12} {picoseconds(values.get(f'slew_{tag}')):>7} "
            f"{values[f'hold_{tag}']:10.3f} {values[f'low_{tag}']:9.3f} {picoseconds(values[f'pre_{tag}']):>8} "
            f"{values[f'inner_{tag}']:7.3f} {energy:6.2f}")


def balance_report(values, vdd):
    print("NED over the four patterns, per copy")
    for copy, *_ in COPIES:
        energies = [cycle_energy(values, copy, cycle, vdd) for cycle in sizing.REPORTED]
        print(f"{copy:6} {normalized_energy_deviation(energies):.4f}  "
              f"({min(energies):.2f} to {max(energies):.2f} fJ)")
    print()
    print("input capacitance (fF), CLK low, other pair " + " / ".join(OTHER_STATES))
    for rail in RAILS:
        figures = [input_capacitance(values, rail, state, vdd) for state in OTHER_STATES]
        states = " / ".join(("spacer", *(f"{PIN[name]} high" for name in PARTNER[rail])))
        print(f"{PIN[rail]:4} {' / '.join(f'{c:.3f}' for c in figures)}  ({states})")
    print()


def arguments(argv):
    parser = argparse.ArgumentParser(description=f"{CELL} sizing bench")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=WIDTH_UM",
                        help="width override for a sweep; the CDL is not changed")
    parser.add_argument("--variant", choices=sorted(PASS_GATE), default="s",
                        help="side of the pass gate: s as the schematic draws it, z below MNB_N; "
                             "the CDL is not changed")
    parser.add_argument("--work", help="run folder (default build/sizing/CELL, and its zside folder for --variant z)")
    args = parser.parse_args(argv)
    if args.work is None:
        work = REPOSITORY / "build" / "sizing" / CELL
        args.work = str(work / "zside" if args.variant == "z" else work)
    return args


def main(argv=None):
    args = arguments(argv)
    netlists = {CELL: netlist(args.variant, sizing.parse_overrides(args.set))}
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner '{corner}'")
        deck_path = work / f"and2n_{corner}.sp"
        deck_path.write_text(deck(corner))
        values = sizing.simulate(corner, deck_path, work / corner, netlists, wanted(), COPIES)
        print(f"pass gate on the {args.variant.upper()} side")
        sizing.table(corner, HEADING, COPIES, values, row)
        balance_report(values, CORNERS[corner]["vdd"])


if __name__ == "__main__":
    sys.exit(main())

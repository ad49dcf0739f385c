import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from sabl import sizing  # noqa: E402
from sabl.sizing import CORNERS, REPOSITORY, picoseconds  # noqa: E402

CELL = "sabl_dff_1"
LOADS = 4

# CLOCK
# CLK starts high, so the master predischarges before the first falling edge. Cycle k samples
# VALUES[k] at its falling edge and shows it in the high phase that follows; the first and last
# cycles only give each reported one a D before and after it.
PERIOD = 4.0e-9
CLOCK_EDGE = 50e-12
FIRST_FALL = 2.0e-9
VALUES = (1, 0, 0, 1, 1, 0)
REPORTED = range(1, len(VALUES) - 1)
D_RAMP = 60e-12
SETTLED = 1.0e-9

# CRITERION
HIGH_LEVEL, LOW_LEVEL, MIDDLE = 0.9, 0.1, 0.5

# VARIANTS
# Gate lengths in um of the copies that differ from the schematic; "bypass" drops the input inverters.
VARIANTS = {
    "chosen": {},
    "extracted": None,
    "weak013": {"MNW0": 0.13, "MNW1": 0.13},
    "weak100": {"MNW0": 1.00, "MNW1": 1.00},
    "weak200": {"MNW0": 2.00, "MNW1": 2.00},
    "inverter013": {"MPI": 0.13, "MPI_N": 0.13},
    "inverter050": {"MPI": 0.50, "MPI_N": 0.50},
    "bypass": {},
}

# TIMINGS
# name, D's valid rail rising and falling (50 % points) against CLK falling (50 %)
TIMINGS = [
    ("return0", -300e-12, 0.0),
    ("return50", -300e-12, 50e-12),
    ("return100", -300e-12, 100e-12),
    ("return150", -300e-12, 150e-12),
    ("arrive100", 100e-12, SETTLED),
    ("arrive300", 300e-12, SETTLED),
]
BYPASS_TIMINGS = [
    ("before100", -300e-12, -100e-12),
    ("arrive100", 100e-12, SETTLED),
    ("arrive200", 200e-12, SETTLED),
    ("arrive300", 300e-12, SETTLED),
    ("arrive500", 500e-12, SETTLED),
]

KINDS = ("clk", "q", "qn", "mrise", "nrise", "mhalf", "nhalf", "mend", "nend", "charge")
MAY_MISS = ("clk",)

INVERTERS = {"MNI": ("DI", "D_N"), "MPI": ("DI", "D_N"), "MNI_N": ("DI_N", "D"), "MPI_N": ("DI_N", "D")}
BYPASSED = {"DI": "D", "DI_N": "D_N"}


def clock_fall(cycle):
    return FIRST_FALL + cycle * PERIOD


def clock_rise(cycle):
    return clock_fall(cycle) + PERIOD / 2


def copies(variants):
    return [(variant, timing, rise, fall) for variant in variants
            for timing, rise, fall in (BYPASS_TIMINGS if variant == "bypass" else TIMINGS)]


def copy_name(variant, timing):
    return f"{variant}_{timing}"


# NETLISTS
def renamed(netlist_text, name):
    header = re.compile(rf"^(\.subckt\s+){CELL}(?=\s)", re.I | re.M)
    text, count = header.subn(rf"\g<1>{name}", netlist_text)
    if count != 1:
        raise SystemExit(f"the netlist holds {count} definitions of {CELL}, not one")
    return text


def bypass(cdl_text):
    # Drops the input inverters and puts D and D_N straight on the master's DPUN gates
    lines = []
    found = set()
    for line in cdl_text.splitlines():
        fields = line.split()
        if fields and fields[0] in INVERTERS:
            if fields[0] in found or (fields[1], fields[2]) != INVERTERS[fields[0]]:
                raise SystemExit(f"{fields[0]} is not drawn as the input inverter the bypass removes: {line}")
            found.add(fields[0])
            continue
        if line[:1].upper() == "M":
            fields[1:4] = [BYPASSED.get(node, node) for node in fields[1:4]]
            line = " ".join(fields)
        lines.append(line)
    missing = set(INVERTERS) - found
    if missing:
        raise SystemExit(f"the schematic has no {', '.join(sorted(missing))} for the bypass")
    return "\n".join(lines) + "\n"


def variant_netlist(variant, cdl_text, widths, lengths, extracted):
    name = f"dff_{variant}"
    if variant == "extracted":
        if not extracted.is_file():
            raise SystemExit(f"no extracted netlist {extracted}; run signoff's extraction first")
        return renamed(extracted.read_text(), name)
    if variant == "bypass":
        # The bypass copy has no input inverters to size
        widths = {device: value for device, value in widths.items() if device not in INVERTERS}
        lengths = {device: value for device, value in lengths.items() if device not in INVERTERS}
        cdl_text = bypass(cdl_text)
    return renamed(sizing.spice_netlist(cdl_text, widths, {**lengths, **VARIANTS[variant]}), name)


def netlists(variants, widths, lengths, extracted):
    cdl_text = (REPOSITORY / "cells" / CELL / f"{CELL}.cdl").read_text()
    return {f"dff_{variant}": variant_netlist(variant, cdl_text, widths, lengths, extracted)
            for variant in variants}


# DECK
def rail_pwl(name, cycles, rise, fall, vdd):
    points = [(0.0, 0.0)]
    for cycle, high in enumerate(cycles):
        if not high:
            continue
        up = clock_fall(cycle) + rise - D_RAMP / 2
        down = clock_fall(cycle) + fall - D_RAMP / 2
        points += [(up, 0.0), (up + D_RAMP, vdd), (down, vdd), (down + D_RAMP, 0.0)]
    text = " ".join(f"{t * 1e12:.1f}p {v:g}" for t, v in points)
    return f"V{name} {name} 0 pwl({text})"


def clock_source():
    return (f"Vclk clk 0 pulse({{vdd}} 0 {(FIRST_FALL - CLOCK_EDGE / 2) * 1e9:g}n {CLOCK_EDGE * 1e12:g}p "
            f"{CLOCK_EDGE * 1e12:g}p {(PERIOD / 2 - CLOCK_EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)")


def with_clock(lines):
    # The shared header's clock rises first with a 2 ns period; the flip-flop's falls first every 4 ns
    found = [index for index, line in enumerate(lines) if line.startswith("Vclk clk 0 ")]
    if len(found) != 1:
        raise SystemExit("deck header has no single CLK source to replace")
    lines[found[0]] = clock_source()
    return lines


def measurement_lines(copy, cycle, vdd):
    tag = f"{copy}_{cycle}"
    half = vdd / 2
    rising = "q" if VALUES[cycle] else "qn"
    rise, end = clock_rise(cycle), clock_fall(cycle + 1)
    start = f"td={(rise - 0.1e-9) * 1e9:.4f}n"
    window = f"from={rise * 1e9:.4f}n to={end * 1e9:.4f}n"
    lines = [
        f".meas tran clk_{tag} trig v(clk) val={half:g} {start} rise=1 "
        f"targ v({rising}_{copy}) val={half:g} {start} rise=1",
        f".meas tran q_{tag} max v(q_{copy}) {window}",
        f".meas tran qn_{tag} max v(qn_{copy}) {window}",
        f".meas tran charge_{tag} integ i(vdd_{copy}) from={clock_fall(cycle) * 1e9:.4f}n to={end * 1e9:.4f}n",
    ]
    for moment, time in (("rise", rise - CLOCK_EDGE / 2), ("half", rise + SETTLED), ("end", end - CLOCK_EDGE / 2)):
        for kind, node in (("m", "m"), ("n", "m_n")):
            lines.append(f".meas tran {kind}{moment}_{tag} find v(x{copy}.{node}) at={time * 1e9:.4f}n")
    return lines


def deck(corner, variants):
    vdd = CORNERS[corner]["vdd"]
    out = with_clock(sizing.deck_header(f"{CELL} sizing bench, corner {corner}",
                                        f"cells/{CELL}/sizing/dff_bench.py", corner,
                                        [f"dff_{variant}" for variant in variants]))
    for variant, timing, rise, fall in copies(variants):
        copy = copy_name(variant, timing)
        out += [
            "",
            f"* COPY {copy.upper()}",
            f"Vdd_{copy} vdd_{copy} 0 {{vdd}}",
            rail_pwl(f"d_{copy}", VALUES, rise, fall, vdd),
            rail_pwl(f"dn_{copy}", [1 - value for value in VALUES], rise, fall, vdd),
            f"X{copy} d_{copy} dn_{copy} clk q_{copy} qn_{copy} vdd_{copy} 0 dff_{variant}",
        ]
        for rail in ("q", "qn"):
            out += sizing.inverter_loads(rail, LOADS, copy)
    out += ["", "* MEASUREMENTS", f".tran 10p {(clock_fall(REPORTED[-1] + 1) + 0.1e-9) * 1e9:g}n 0 10p"]
    for variant, timing, *_ in copies(variants):
        for cycle in REPORTED:
            out += measurement_lines(copy_name(variant, timing), cycle, vdd)
    return sizing.deck_text(out)


# RUN
def wanted(variants):
    return {f"{kind}_{copy_name(variant, timing)}_{cycle}" for variant, timing, *_ in copies(variants)
            for cycle in REPORTED for kind in KINDS if kind not in MAY_MISS}


def late_delays(text):
    """CLK-to-Q figures whose output crossing comes after the high phase has ended: ngspice finds
    the first crossing anywhere after its delay, which may belong to a later cycle."""
    late = set()
    for match in re.finditer(r"^(clk_\w+_(\d+))\s*=\s*[-+0-9.eE]+\s+targ=\s*([-+0-9.eE]+)", text, re.M):
        if float(match.group(3)) > clock_fall(int(match.group(2)) + 1):
            late.add(match.group(1).lower())
    return late


def run(corner, work, variants, texts):
    deck_path = work / f"dff_{corner}.sp"
    deck_path.write_text(deck(corner, variants))
    values = sizing.simulate(corner, deck_path, work / corner, texts, wanted(variants))
    log = (work / corner / "ngspice.out").read_text()
    for name in late_delays(log):
        values.pop(name, None)
    return values


# CAPTURE
def capture(value, q, qn, delay, vdd):
    """Right when the value's rail passes HIGH_LEVEL and the other stays under LOW_LEVEL, spacer
    when both stay under LOW_LEVEL, wrong when the other rail passes MIDDLE, partial otherwise."""
    right, other = (q, qn) if value else (qn, q)
    if max(q, qn) < LOW_LEVEL * vdd:
        result = "spacer"
    elif other >= MIDDLE * vdd:
        result = "wrong"
    elif right >= HIGH_LEVEL * vdd and other < LOW_LEVEL * vdd:
        result = "right"
    else:
        result = "partial"
    if result == "right" and delay is None:
        raise SystemExit(f"the output reached {right:.3f} V with no 50 % crossing in its high phase")
    return result


def master_level(values, moment, tag):
    return max(values[f"m{moment}_{tag}"], values[f"n{moment}_{tag}"])


def cycle_figures(values, copy, cycle, vdd):
    tag = f"{copy}_{cycle}"
    value = VALUES[cycle]
    delay = values.get(f"clk_{tag}")
    result = capture(value, values[f"q_{tag}"], values[f"qn_{tag}"], delay, vdd)
    return {
        "result": result,
        "delay": delay if result in ("right", "partial") else None,
        "peak": values[f"q_{tag}" if value else f"qn_{tag}"],
        "quiet": values[f"qn_{tag}" if value else f"q_{tag}"],
        "decided": values[f"{'m' if value else 'n'}rise_{tag}"],
        "half": master_level(values, "half", tag),
        "end": master_level(values, "end", tag),
        "energy": -values[f"charge_{tag}"] * vdd * 1e15,
    }


# REPORT
HEADING = (f"{'copy':24} {'cyc':>3} {'D':>2} {'capture':>8} {'clk->Q ps':>9} {'peak V':>6} {'quiet V':>7} "
           f"{'M rise V':>8} {'M 1ns V':>7} {'M end V':>7} {'E fJ':>6}")


def report(corner, variants, values):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    print(f"corner {corner} ({setting['lib']}, {vdd} V, {setting['temp']} C), period {PERIOD * 1e9:g} ns, "
          f"CLK high {PERIOD / 2 * 1e9:g} ns, {LOADS} sg13g2_inv_1 on Q and Q_N")
    print(HEADING)
    summary = []
    for variant, timing, *_ in copies(variants):
        copy = copy_name(variant, timing)
        figures = [cycle_figures(values, copy, cycle, vdd) for cycle in REPORTED]
        for cycle, item in zip(REPORTED, figures):
            print(f"{copy:24} {cycle:3} {VALUES[cycle]:2} {item['result']:>8} {picoseconds(item['delay']):>9} "
                  f"{item['peak']:6.3f} {item['quiet']:7.3f} {item['decided']:8.3f} {item['half']:7.3f} "
                  f"{item['end']:7.3f} {item['energy']:6.2f}")
        summary.append((copy, figures))
    print()
    print(f"{'copy':24} {'captures':>31} {'worst clk->Q ps':>15} {'M 1ns V':>7} {'M end V':>7} {'E fJ':>13}")
    for copy, figures in summary:
        delays = [item["delay"] for item in figures if item["delay"] is not None]
        energies = [item["energy"] for item in figures]
        print(f"{copy:24} {' '.join(item['result'] for item in figures):>31} "
              f"{picoseconds(max(delays) if delays else None):>15} {max(item['half'] for item in figures):7.3f} "
              f"{max(item['end'] for item in figures):7.3f} "
              f"{min(energies):6.2f}-{max(energies):6.2f}")
    print()


# CORNERS
def arguments(argv):
    parser = argparse.ArgumentParser(description=f"{CELL} sizing bench")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=WIDTH_UM",
                        help="width override on the schematic copies; the CDL is not changed")
    parser.add_argument("--length", action="append", default=[], metavar="NAME=LENGTH_UM",
                        help="gate length override on the schematic copies, under each copy's own lengths")
    parser.add_argument("--variants", nargs="+", choices=list(VARIANTS), default=list(VARIANTS))
    parser.add_argument("--netlists", default=str(REPOSITORY / "build" / "extracted"),
                        help="folder holding the extracted sabl_dff_1.spice")
    parser.add_argument("--work", default=str(REPOSITORY / "build" / "sizing" / CELL))
    args = parser.parse_args(argv)
    for corner in args.corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner '{corner}'")
    return args


def main(argv=None):
    args = arguments(argv)
    texts = netlists(args.variants, sizing.parse_overrides(args.set),
                     sizing.parse_overrides(args.length, "--length", "LENGTH_UM"),
                     Path(args.netlists) / f"{CELL}.spice")
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner: pool.submit(run, corner, work, args.variants, texts) for corner in args.corners}
        results = {corner: future.result() for corner, future in runs.items()}
    for corner in args.corners:
        report(corner, args.variants, results[corner])


if __name__ == "__main__":
    sys.exit(main())

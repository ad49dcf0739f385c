import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# GRID
# 20 to 80 % input transitions (ns) and output loads (pF); 0.0115 pF is four sg13g2_inv_1 inputs.
SLEWS = (0.02, 0.05, 0.12, 0.25, 0.5)
LOADS = (0.001, 0.0025, 0.005, 0.0115, 0.02)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
QUIET_SLEW = 0.03
MAX_STEP = "10p"
# A quiet run steps at exactly 10 ps; a stop time on that grid left ngspice a last step of 1e-23 s,
# which it refused as "timestep too small". Runs stop 3 ps past their last measured time.
STOP_MARGIN = 0.003

# LEAKAGE AND PIN CAPACITANCE (ns)
# An evaluated state's clock starts evaluation at 1.0 (CLK rises, a p-type cell's CLK_N falls); a pin
# moves at 2.0 and back at 4.0. Leakage is the mean power of the last 5 ns, long after the evaluation,
# because sense nodes settle for tens of ns.
CLOCK_EDGE = 1.0
PIN_MOVE, PIN_BACK = 2.0, 4.0
STATES_END = 60.0
LEAKAGE_WINDOW = 5.0
# A flip-flop has no state in which every node is driven: the slave's sense nodes float while CLK is
# low and the master's while it is high, and they creep as C nVT / t. Its states run for 10 us in a
# run of their own, at a 2 ns maximum step, and each is measured over the last 100 ns before it ends:
# one with CLK low at 10 us, where on the extracted cell it lies within 1.1 % of its level at 20 us
# (at 1 us it was still 26 % above it at the typical corner), and one with an output high at 1 us,
# since the slave holds that output only dynamically: at the slow corner R_N rose to 0.2 V by 5 us
# and the cell drew 165 times its leakage by 10 us. Maximum steps of 2 and 10 ns gave the same
# figures within 0.3 %.
HELD_END = 10000.0
HELD_HIGH_END = 1000.0
HELD_WINDOW = 100.0
HELD_STEP = "2n"
# A flip-flop's outputs return to the spacer in about 33 ps at the smallest loads, and a 10 ps step
# draws that edge too slowly: CLK to Q_N falling at typ, slew 0.25 ns and 2.5 fF gave 34.25 ps of fall
# transition at 10 ps, 33.04 at 5 ps, 32.74 at 3 ps and 32.56 at 1 ps. Its arc runs take 5 ps; its
# first-evaluation runs keep 10 ps, since they keep only the rising edges of 50 ps and more.
FLIP_FLOP_ARC_STEP = "5p"
# Without the leakage states, a flip-flop's pin capacitance run ends with the second move's window.
MOVES_END = PIN_BACK + (PIN_BACK - PIN_MOVE)


def ramp(slew):
    """0 to 100 % time of a straight ramp whose 20 to 80 % time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


@dataclass
class Copy:
    name: str
    kind: str                      # arcs, first, leakage or capacitance
    output: str = None
    related: str = None
    side: tuple = ()
    slew: float = QUIET_SLEW
    load: float = 0.0
    start: dict = field(default_factory=dict)    # input levels at time 0
    edges: dict = field(default_factory=dict)    # port: list of (50 % time ns, new level, slew ns)
    label: str = ""
    window_end: float = None                     # end (ns) of a held state's leakage window

    def node(self, port):
        return f"{port.lower()}_{self.name}"


def pwl(edges, start, vdd):
    points = [(0.0, start * vdd)]
    level = start
    for time, new, slew in sorted(edges):
        if new == level:
            continue
        width = ramp(slew)
        if time - width / 2 <= points[-1][0]:
            raise ValueError(f"an input edge at {time} ns overlaps the one before it")
        points += [(time - width / 2, level * vdd), (time + width / 2, new * vdd)]
        level = new
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


# NETLIST
def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.I | re.M)
    if not match:
        raise ValueError(f"no .subckt {cell} in the extracted netlist")
    return match.group(1).split()


def model_line(corner, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return f".lib {models} mos_{corner['process']}"


def header(cell, corner, netlist, pdk_root):
    return [
        f"* {cell} characterisation at {corner['name']}, written by python -m sabl.characterise",
        model_line(corner, pdk_root),
        f".include {netlist}",
        f".temp {corner['temp']}",
        ".option method=gear reltol=1e-4",
        "",
    ]


def copy_lines(cell, ports, outputs, copy, vdd):
    nodes = []
    for port in ports:
        if port == "VDD":
            nodes.append(copy.node("vdd"))
        elif port == "VSS":
            nodes.append("0")
        else:
            nodes.append(copy.node(port))
    lines = [f"* {copy.name}: {copy.label}",
             f"X{copy.name} {' '.join(nodes)} {cell}",
             f"Vvdd_{copy.name} {copy.node('vdd')} 0 {vdd}"]
    for port, start in copy.start.items():
        lines.append(f"V{port.lower()}_{copy.name} {copy.node(port)} 0 "
                     f"pwl({pwl(copy.edges.get(port, []), start, vdd)})")
    if copy.load:
        lines += [f"C{port.lower()}_{copy.name} {copy.node(port)} 0 {copy.load}p" for port in outputs]
    return lines


def deck(cell, corner, netlist, copies, inputs, outputs, end, saves, data_file, max_step=MAX_STEP):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    text = open(netlist).read()
    ports = subckt_ports(text, cell)
    missing = set(inputs + outputs + ["VDD", "VSS"]) - set(ports)
    if missing:
        raise ValueError(f"the extracted {cell} lacks {' '.join(sorted(missing))}")
    lines = header(cell, corner, Path(netlist).resolve(), pdk_root)
    for copy in copies:
        if set(copy.start) != set(inputs):
            raise ValueError(f"copy {copy.name} sets {' '.join(sorted(copy.start))}, not every input")
        lines += copy_lines(cell, ports, outputs, copy, corner["vdd"])
    vectors = " ".join(saves)
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {MAX_STEP} {end + STOP_MARGIN:.6g}n 0 {max_step}",
        f"wrdata {data_file} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

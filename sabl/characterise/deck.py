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


def deck(cell, corner, netlist, copies, inputs, outputs, end, saves, data_file):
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
        f"tran {MAX_STEP} {end + STOP_MARGIN:.6g}n 0 {MAX_STEP}",
        f"wrdata {data_file} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

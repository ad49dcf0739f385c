import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]

CORNERS = {
    "typ_1p20V_25C": {"process": "tt", "vdd": 1.2, "temp": 25},
    "slow_1p08V_125C": {"process": "ss", "vdd": 1.08, "temp": 125},
}
CELLS = ("sabl_buf_1", "sabl_xor2n_1")
CLOCK = "CLK"
SUPPLIES = ("VDD", "VSS")

# LIMITS
LEAKAGE_LIMIT = 0.10
CYCLE_LIMIT = 0.15
EVALUATION_LIMIT = 0.15
PRECHARGE_LIMIT = 0.25
HAND_FACTOR = 1.6
# The flip-flop's rising-edge window loses the load's C VDD^2, as the XOR's precharge does, and takes
# its limit; the falling edge takes the evaluation's.
RISING_LIMIT = PRECHARGE_LIMIT
FALLING_LIMIT = EVALUATION_LIMIT

# LEAKAGE RUNS (ns)
# Evaluated states are clocked at 1 ns and measured long after, because the sense nodes settle for
# tens of ns; a DC operating point would leave an evaluated XOR on its metastable point.
LEAKAGE_CLOCK = 1.0
LEAKAGE_CLOCK_RAMP = 0.05
LEAKAGE_END = 60.0
LEAKAGE_WINDOW = 5.0

# ARC UNDER CHECK (ns, pF)
# The largest load, because fall_power grows with load and hardly with slew: only there do the entries
# of a transposed read and of a read one load step off lie beyond the evaluation limit.
# The Liberty entry is the larger of the two input states that make Y fall, taken from RZ inputs in a
# sequence of other arcs' cycles. Here one state is held, so this run may sit below the table by as
# much as the cell's energy depends on the previous cycle.
ARC_CELL = "sabl_xor2n_1"
ARC_OUTPUT = "Y"
ARC_STATE = {"A": 1, "A_N": 0, "B": 1, "B_N": 0}
ARC_SLEW = 0.05
ARC_LOAD = 0.02
PERIOD = 4.8
HIGH = 2.4
FIRST_RISE = 1.0
MEASURED_CYCLE = 1
SLEW_SPAN = 0.6

# FLIP-FLOP (ns)
# sabl_dff_1 samples the RZ pair D, D_N at the falling edge of CLK, and Q = CLK & IQ. Each leakage state
# is set by a capture: the rail that gives its IQ rises at DATA_RISE, CLK falls at SAMPLE, the rails
# then take the state's levels and CLK rises again for a state with CLK high. The cell holds no node
# statically and its floating nodes creep as C nVT / t, so a state is held to HELD_END, or to
# HELD_HIGH_END with CLK high, where the slave holds its output only dynamically and loses it within
# microseconds at the slow corner, and measured over the last HELD_WINDOW, in steps of up to
# HELD_STEP. The arc run clocks it as ARC_CELL is clocked, falling first, with D's valid rail rising
# DATA_LEAD before each fall and returning DATA_RETURN after the fall's ramp, as an RZ driver on the
# same clock returns.
FLIP_FLOP = "sabl_dff_1"
FLIP_FLOP_PINS = {"D": "input", "D_N": "input", "CLK": "input", "Q": "output", "Q_N": "output"}
FLIP_FLOP_GROUP = {"clocked_on": "!CLK", "next_state": "D"}
FLIP_FLOP_STATE = ("IQ", "IQN")
FLIP_FLOP_OUTPUT = "Q"
FLIP_FLOP_ARC_STATE = {"D": 1, "D_N": 0}
DATA_RISE = 1.0
SAMPLE = 2.0
HELD_END = 10000.0
HELD_HIGH_END = 1000.0
HELD_WINDOW = 100.0
HELD_STEP = "2n"
DATA_LEAD = 1.0
DATA_RETURN = 0.5
FIRST_FALL = 2.0

# A run that steps at exactly 10 ps and stops on that grid ends on "timestep too small", so every
# stop time lies 3 ps past the grid.
MAX_STEP = "10p"
STOP_PAST = 0.003

SUFFIX = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class CrosscheckError(Exception):
    pass


# LIBERTY READER
@dataclass
class Group:
    kind: str
    name: str
    line: int
    attributes: dict = field(default_factory=dict)
    lists: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name, where):
        found = self.children(kind, name)
        if len(found) != 1:
            raise CrosscheckError(f"{where}: {len(found)} {kind} ({name}) groups, one expected")
        return found[0]

    def attribute(self, key, where):
        if key not in self.attributes:
            raise CrosscheckError(f"{where}: no {key}")
        return self.attributes[key]


STATEMENT = re.compile(r"""(?:
      (?P<kind>\w+)\s*\((?P<arguments>[^()]*)\)\s*(?P<end>[{;])
    | (?P<key>\w+)\s*:\s*(?P<value>"[^"]*"|[^;"{}()]*?)\s*;
    | (?P<close>\})
    )""", re.X)


def blank_comments(text):
    # Comments and line continuations become blanks, so positions keep their line numbers.
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group(0)), text, flags=re.S)
    return re.sub(r"\\[ \t]*\n", " \n", text)


SPACE = re.compile(r"\s*")


def arguments(text, where):
    quoted = re.findall(r'"([^"]*)"', text)
    if not quoted:
        return [word.strip() for word in text.split(",") if word.strip()]
    if re.sub(r'"[^"]*"', "", text).strip(", \n\t"):
        raise CrosscheckError(f"{where}: text between the quoted values")
    return quoted


def parse_liberty(text, source="<liberty>"):
    text = blank_comments(text)
    root = Group("file", "", 0)
    stack = [root]
    position = 0
    while True:
        position = SPACE.match(text, position).end()
        if position == len(text):
            break
        match = STATEMENT.match(text, position)
        line = text.count("\n", 0, position) + 1
        if not match:
            snippet = text[position:].splitlines()[0][:60]
            raise CrosscheckError(f"{source}:{line}: cannot read '{snippet}'")
        if match.group("close"):
            if len(stack) == 1:
                raise CrosscheckError(f"{source}:{line}: a closing brace without a group")
            stack.pop()
        elif match.group("key"):
            if match.group("key") in stack[-1].attributes:
                raise CrosscheckError(f"{source}:{line}: a second {match.group('key')} in one group")
            stack[-1].attributes[match.group("key")] = match.group("value").strip('"')
        elif match.group("end") == "{":
            group = Group(match.group("kind"), match.group("arguments").strip().strip('"'), line)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            if match.group("kind") in stack[-1].lists:
                raise CrosscheckError(f"{source}:{line}: a second {match.group('kind')} in one group")
            stack[-1].lists[match.group("kind")] = arguments(match.group("arguments"), f"{source}:{line}")
        position = match.end()
    if len(stack) != 1:
        raise CrosscheckError(f"{source}: group {stack[-1].kind} ({stack[-1].name}) of line "
                              f"{stack[-1].line} is not closed")
    libraries = root.children("library")
    if len(libraries) != 1 or len(root.groups) != 1:
        raise CrosscheckError(f"{source}: {len(root.groups)} top groups, one library expected")
    return libraries[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such file")
    return parse_liberty(path.read_text(), str(path))


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrosscheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CrosscheckError(f"{where}: '{text}' is not a number")
    return value


def numbers(text, where):
    return [number(word.strip(), where) for word in text.split(",")]


# LIBRARY FIGURES
def check_library(library, corner, source):
    if library.name != f"sabl_{corner}":
        raise CrosscheckError(f"{source}: library {library.name}, sabl_{corner} expected")
    units = {"leakage_power_unit": "1pW", "time_unit": "1ns", "voltage_unit": "1V"}
    for key, unit in units.items():
        if library.attribute(key, source) != unit:
            raise CrosscheckError(f"{source}: {key} is {library.attributes[key]}, we compare in {unit}")
    if [word.lower() for word in library.lists.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise CrosscheckError(f"{source}: capacitive_load_unit is not (1,pf)")
    for key, wanted in (("nom_voltage", CORNERS[corner]["vdd"]), ("nom_temperature", CORNERS[corner]["temp"])):
        if number(library.attribute(key, source), f"{source}: {key}") != wanted:
            raise CrosscheckError(f"{source}: {key} is {library.attributes[key]}, {corner} has {wanted}")


def pins(library, cell):
    group = library.child("cell", cell, f"library {library.name}")
    found = {}
    for pin in group.children("pin"):
        found[pin.name] = pin.attribute("direction", f"{cell} pin {pin.name}")
    return found


def leakage_states(library, cell):
    """(when, value in pW) for every leakage_power group of the cell."""
    group = library.child("cell", cell, f"library {library.name}")
    states = []
    for entry in group.children("leakage_power"):
        where = f"{cell} leakage_power of line {entry.line}"
        value = number(entry.attribute("value", where), where)
        states.append((entry.attribute("when", where), value))
    if not states:
        raise CrosscheckError(f"{cell}: no leakage_power groups")
    return states


def state_levels(when, inputs, where):
    levels = {}
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not match or match.group(2) not in inputs or match.group(2) in levels:
            raise CrosscheckError(f"{where}: cannot read the term '{term.strip()}' of \"{when}\"")
        levels[match.group(2)] = 0 if match.group(1) else 1
    if set(levels) != set(inputs):
        raise CrosscheckError(f"{where}: \"{when}\" leaves {' '.join(sorted(set(inputs) - set(levels)))} open")
    return levels


SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"


@dataclass
class Table:
    where: str
    slews: list
    loads: list
    values: list         # values[slew position][load position], pJ


@dataclass
class Entry:
    value: float
    slew: float
    load: float

    def point(self):
        return f"{self.slew:g} ns, {self.load:g} pF"


def energy_table(library, cell, pin, related, kind):
    """An internal_power table with its rows ordered by slew, whichever index the template gives first."""
    where = f"{cell} pin {pin} internal_power related {related} {kind}"
    pin_group = library.child("cell", cell, f"library {library.name}").child("pin", pin, cell)
    groups = [group for group in pin_group.children("internal_power")
              if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise CrosscheckError(f"{where}: {len(groups)} internal_power groups, one expected")
    tables = groups[0].children(kind)
    if len(tables) != 1:
        raise CrosscheckError(f"{where}: {len(tables)} tables, one expected")
    table = tables[0]
    template = library.child("power_lut_template", table.name, where)
    variables = [template.attributes.get(key) for key in ("variable_1", "variable_2")]
    if sorted(variables, key=str) != sorted([SLEW_VARIABLE, LOAD_VARIABLE]):
        raise CrosscheckError(f"{where}: template {table.name} has the variables {variables[0]} and "
                              f"{variables[1]}, not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
    indices = []
    for index in ("index_1", "index_2"):
        words = table.lists.get(index, template.lists.get(index))
        if words is None:
            raise CrosscheckError(f"{where}: template {table.name} has no {index}")
        indices.append(numbers(",".join(words), f"{where} {index}"))
    rows = [numbers(row, f"{where} values") for row in table.lists.get("values", [])]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise CrosscheckError(f"{where}: the values are not {len(indices[0])} by {len(indices[1])}")
    if variables[0] == LOAD_VARIABLE:
        return Table(where, indices[1], indices[0], [list(column) for column in zip(*rows)])
    return Table(where, indices[0], indices[1], rows)


def grid_position(index, value, unit, where):
    found = [position for position, point in enumerate(index) if math.isclose(point, value)]
    if len(found) != 1:
        grid = ", ".join(f"{point:g}" for point in index)
        raise CrosscheckError(f"{where}: {value:g} {unit} is not once in the grid {grid}")
    return found[0]


def table_entry(table, slew, load):
    slew_position = grid_position(table.slews, slew, "ns", table.where)
    load_position = grid_position(table.loads, load, "pF", table.where)
    return Entry(table.values[slew_position][load_position], table.slews[slew_position], table.loads[load_position])


def apart(first, second, fraction):
    """Whether a figure equal to either entry would fail a comparison of that fraction against the other."""
    return abs(first - second) > fraction * max(abs(first), abs(second))


def check_distinct(table, slew, load, fraction):
    """Refuse a point whose entry a transposed read, or a read one load step off, would pass for."""
    slew_position = grid_position(table.slews, slew, "ns", table.where)
    load_position = grid_position(table.loads, load, "pF", table.where)
    chosen = table.values[slew_position][load_position]
    reads = [("a transposed read", load_position, slew_position),
             ("a read one load step down", slew_position, load_position - 1),
             ("a read one load step up", slew_position, load_position + 1)]
    close = []
    for name, row, column in reads:
        if 0 <= row < len(table.values) and 0 <= column < len(table.values[row]):
            value = table.values[row][column]
            if not apart(value, chosen, fraction):
                close.append(f"{name} gives {value:g} pJ")
    if close:
        raise CrosscheckError(f"{table.where}: cannot tell its entry from its neighbours: at {slew:g} ns, "
                              f"{load:g} pF it holds {chosen:g} pJ, and within {100 * fraction:g} % of that "
                              f"{' and '.join(close)}")


# EXTRACTED NETLIST
def si_value(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk]?)", text.lower())
    if not match:
        raise CrosscheckError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


@dataclass
class Netlist:
    ports: list
    devices: list        # (name, [drain, gate, source, bulk], model, {parameter: value})
    capacitors: list     # (first net, second net, farads)


def read_netlist(text, cell, source="<netlist>"):
    # Nets fold to lower case as SPICE reads them; Magic writes the inner nets in lower case.
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise CrosscheckError(f"{source}: no .subckt {cell}")
    first_line = text.count("\n", 0, match.start(2)) + 1
    netlist = Netlist(match.group(1).split(), [], [])
    for line_number, line in enumerate(match.group(2).splitlines()[1:], first_line + 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{source}:{line_number}"
        if words[0][0] in "xX":
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise CrosscheckError(f"{where}: a device needs four nets and a model")
            parameters = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                parameters[key.lower()] = si_value(value, where) if key.lower() in ("w", "l", "ad", "as",
                                                                                      "pd", "ps") else value
            netlist.devices.append((words[0], [net.lower() for net in words[1:5]], words[5], parameters))
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise CrosscheckError(f"{where}: a capacitor needs two nets and a value")
            netlist.capacitors.append((words[1].lower(), words[2].lower(), si_value(words[3], where)))
        else:
            raise CrosscheckError(f"{where}: cannot read '{line.strip()}'")
    if not netlist.devices:
        raise CrosscheckError(f"{source}: .subckt {cell} has no devices")
    return netlist


# HAND COUNT
# Zero-bias values of the kit's PSP cards (sg13g2_moslv_parm.lib): oxide 3.9 eps0 / toxo, junction
# cjorbot per area, cjorsti per isolation edge, cjorgat per gate edge. The drawn W * L stands for
# the channel and both overlaps, since lov equals lap in both cards. Zero bias overstates the
# junctions, which see up to VDD in reverse.
EPSILON0 = 8.854e-12
DEVICE_CAPACITANCE = {
    "sg13_lv_nmos": {"oxide": 3.9 * EPSILON0 / 2.2404e-9, "bottom": 0.97636e-3,
                     "isolation": 2.5279e-11, "gate_edge": 3e-11},
    "sg13_lv_pmos": {"oxide": 3.9 * EPSILON0 / 1.9704e-9, "bottom": 0.86306e-3,
                     "isolation": 3.1915e-11, "gate_edge": 2.7474e-11},
}


def hand_count(netlist, falling_output):
    """Capacitance (F) per net that one cycle charges from VDD, for an input state that evaluates the
    falling output.

    We count the falling output and every inner net (sense nodes, DPDN nodes, foot): in SABL the
    conducting DPDN joins all of them, so each one falls in evaluation and is charged again in
    precharge. Per net: extracted wiring to any net outside that set (wiring between two nets of the
    set carries no charge, as both ends move together), gate capacitance of the devices it drives and
    junction capacitance of the diffusions on it. The inner nets only rise to about VDD - Vt, so
    charging them at VDD squared overstates their share; the cell's load, the other output (which
    stays high) and the CLK gates (the clock source charges them) are left out.
    """
    ports = [port.lower() for port in netlist.ports]
    nets = {net for _, nodes, _, _ in netlist.devices for net in nodes}
    nets |= {net for first, second, _ in netlist.capacitors for net in (first, second)}
    charged = [falling_output.lower()] + sorted(nets - set(ports))
    totals = dict.fromkeys(charged, 0.0)
    for first, second, value in netlist.capacitors:
        if (first in totals) != (second in totals):
            totals[first if first in totals else second] += value
    for name, (drain, gate, source, _), model, parameters in netlist.devices:
        if model not in DEVICE_CAPACITANCE:
            raise CrosscheckError(f"device {name}: no hand-count figures for model {model}")
        card = DEVICE_CAPACITANCE[model]
        width, length = parameters.get("w"), parameters.get("l")
        if not width or not length:
            raise CrosscheckError(f"device {name}: no w or l")
        if gate in totals:
            totals[gate] += card["oxide"] * width * length
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net not in totals:
                continue
            if area not in parameters or perimeter not in parameters:
                raise CrosscheckError(f"device {name}: no {area} or {perimeter}")
            totals[net] += card["bottom"] * parameters[area] + card["gate_edge"] * width + \
                card["isolation"] * max(parameters[perimeter] - width, 0.0)
    return totals


# DECKS
def ramp(slew):
    """0 to 100 % time of a straight ramp whose 20 to 80 % time is the slew."""
    return slew / SLEW_SPAN


def deck_header(title, corner, netlist_path):
    setting = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosscheckError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    return [f"* {title}", f".lib {models} mos_{setting['process']}", f".include {Path(netlist_path).resolve()}",
            f".temp {setting['temp']}", ""]


def instance(cell, ports):
    nodes = ["0" if port == "VSS" else port.lower() for port in ports]
    return f"Xcell {' '.join(nodes)} {cell}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def leakage_deck(cell, corner, netlist_path, ports, levels, when):
    vdd = CORNERS[corner]["vdd"]
    lines = deck_header(f"{cell} leakage at {corner}, {when}", corner, netlist_path)
    lines += [instance(cell, ports), f"Vvdd vdd 0 {vdd}"]
    for port, level in levels.items():
        if port == CLOCK and level:
            half = LEAKAGE_CLOCK_RAMP / 2
            wave = pwl([(0, 0), (LEAKAGE_CLOCK - half, 0), (LEAKAGE_CLOCK + half, vdd)])
        else:
            wave = f"{level * vdd}"
        lines.append(f"V{port.lower()} {port.lower()} 0 {wave}")
    begin, end = LEAKAGE_END - LEAKAGE_WINDOW, LEAKAGE_END
    lines += ["", f".tran {MAX_STEP} {LEAKAGE_END + STOP_PAST:.6g}n 0 {MAX_STEP}"]
    for source in ["vdd"] + [port.lower() for port in levels]:
        lines.append(f".meas tran current_{source} avg i(v{source}) from={begin:g}n to={end:g}n")
    return "\n".join(lines + [".end"]) + "\n"


def clock_rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def arc_windows():
    """Evaluation, precharge and cycle windows (ns) of the measured cycle, from the start of one CLK
    ramp to the start of the next, as the Liberty energies are split."""
    half = ramp(ARC_SLEW) / 2
    rise = clock_rise(MEASURED_CYCLE) - half
    fall = clock_rise(MEASURED_CYCLE) + HIGH - half
    following = clock_rise(MEASURED_CYCLE + 1) - half
    return {"evaluation": (rise, fall), "precharge": (fall, following), "cycle": (rise, following)}


def arc_deck(corner, netlist_path, ports, outputs):
    vdd = CORNERS[corner]["vdd"]
    half = ramp(ARC_SLEW) / 2
    clock = [(0, 0)]
    for cycle in range(MEASURED_CYCLE + 2):
        rise, fall = clock_rise(cycle), clock_rise(cycle) + HIGH
        clock += [(rise - half, 0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0)]
    windows = arc_windows()
    stop = clock_rise(MEASURED_CYCLE + 1) + STOP_PAST
    state = " ".join(f"{port}={level}" for port, level in ARC_STATE.items())
    lines = deck_header(f"{ARC_CELL} CLK to {ARC_OUTPUT} internal energy at {corner}, {state} held",
                        corner, netlist_path)
    lines += [instance(ARC_CELL, ports), f"Vvdd vdd 0 {vdd}", f"Vclk clk 0 {pwl(clock)}"]
    lines += [f"V{port.lower()} {port.lower()} 0 {level * vdd}" for port, level in ARC_STATE.items()]
    lines += [f"Cload_{port.lower()} {port.lower()} 0 {ARC_LOAD}p" for port in outputs]
    lines += ["", f".tran {MAX_STEP} {stop:.6g}n 0 {MAX_STEP}"]
    for name, (begin, end) in windows.items():
        lines.append(f".meas tran charge_{name} integ i(vvdd) from={begin:.6g}n to={end:.6g}n")
    # output levels of the measured cycle
    output, other = ARC_OUTPUT.lower(), [port.lower() for port in outputs if port != ARC_OUTPUT][0]
    begin, end = windows["cycle"]
    lines += [f".meas tran output_before find v({output}) at={begin:.6g}n",
              f".meas tran output_evaluated find v({output}) at={windows['evaluation'][1]:.6g}n",
              f".meas tran output_after find v({output}) at={end:.6g}n",
              f".meas tran other_lowest min v({other}) from={begin:.6g}n to={end:.6g}n"]
    return "\n".join(lines + [".end"]) + "\n"


# NGSPICE
def read_measurements(text, wanted, source="ngspice log"):
    for line in text.splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise CrosscheckError(f"{source}: {line.strip()}")
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        name = match.group(1).lower()
        if name in wanted:
            values[name] = number(match.group(2), f"{source}: {name}")
    missing = sorted(set(wanted) - set(values))
    if missing:
        raise CrosscheckError(f"{source}: no result for {' '.join(missing)}")
    return values


def simulate(workdir, deck_text, wanted):
    workdir.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosscheckError("PDK_ROOT is not set")
    if not shutil.which("ngspice"):
        raise CrosscheckError("ngspice is not on PATH")
    spiceinit = (Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (workdir / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
    (workdir / "deck.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CrosscheckError(f"{workdir}/ngspice.log: ngspice exit {result.returncode}")
    return read_measurements(log, wanted, f"{workdir}/ngspice.log")


# COMPARISONS
def within_fraction(figure, reference, fraction):
    return reference > 0 and abs(figure - reference) <= fraction * reference


def within_factor(figure, reference, factor):
    return figure > 0 and reference > 0 and max(figure / reference, reference / figure) <= factor


@dataclass
class Comparison:
    what: str
    figure: float
    reference: float
    unit: str
    passed: bool
    limit: str
    conditions: str

    def line(self):
        if self.reference:
            change = f"{100 * (self.figure - self.reference) / self.reference:+.1f} %"
        else:
            change = "no reference"
        return (f"{'PASS' if self.passed else 'FAIL'} {self.what}: {self.figure:.6g} against Liberty "
                f"{self.reference:.6g} {self.unit}, {change} (limit {self.limit}); {self.conditions}")


def leakage_power(values, levels, vdd):
    """Mean power (pW) of every source; a source that delivers current shows a negative branch current."""
    power = -vdd * values["current_vdd"]
    for port, level in levels.items():
        power -= level * vdd * values[f"current_{port.lower()}"]
    return power * 1e12


def leakage_comparison(cell, corner, when, levels, figure, reference):
    clock = ""
    if levels.get(CLOCK):
        clock = f", {CLOCK} rises at {LEAKAGE_CLOCK:g} ns (ramp {LEAKAGE_CLOCK_RAMP:g} ns)"
    conditions = (f"{corner}, no load, inputs held from 0 ns{clock}, mean of {LEAKAGE_END - LEAKAGE_WINDOW:g} "
                  f"to {LEAKAGE_END:g} ns over VDD and the input sources")
    return Comparison(f'leakage {cell} "{when}"', figure, reference, "pW",
                      within_fraction(figure, reference, LEAKAGE_LIMIT), f"{100 * LEAKAGE_LIMIT:g} %", conditions)


def check_arc_waves(values, vdd):
    problems = []
    if values["output_before"] < 0.9 * vdd:
        problems.append(f"{ARC_OUTPUT} is at {values['output_before']:.3f} V before evaluation")
    if values["output_evaluated"] > 0.1 * vdd:
        problems.append(f"{ARC_OUTPUT} is at {values['output_evaluated']:.3f} V at the end of evaluation")
    if values["output_after"] < 0.9 * vdd:
        problems.append(f"{ARC_OUTPUT} is at {values['output_after']:.3f} V at the end of precharge")
    if values["other_lowest"] < 0.5 * vdd:
        problems.append(f"the other output dips to {values['other_lowest']:.3f} V")
    if problems:
        raise CrosscheckError(f"{ARC_CELL} arc run: " + "; ".join(problems))


def arc_comparisons(corner, values, fall_power, rise_power, hand):
    vdd = CORNERS[corner]["vdd"]
    check_arc_waves(values, vdd)
    energy = {name: -vdd * values[f"charge_{name}"] * 1e12 for name in ("evaluation", "precharge", "cycle")}
    load_energy = ARC_LOAD * vdd * vdd
    windows = arc_windows()
    state = " ".join(f"{port}={level}" for port, level in ARC_STATE.items())
    conditions = (f"{corner}, {CLOCK} slew {ARC_SLEW:g} ns (ramp {ramp(ARC_SLEW):.4g} ns), load {ARC_LOAD:g} pF "
                  f"on both outputs, {state} held from 0 ns, {CLOCK} rises every {PERIOD:g} ns from "
                  f"{FIRST_RISE:g} ns, {HIGH:g} ns high")
    arc = f"{ARC_CELL} {CLOCK} to {ARC_OUTPUT}"

    def window(name):
        begin, end = windows[name]
        return f"{begin:.3f} to {end:.3f} ns"

    for entry in (fall_power, rise_power):
        if not (math.isclose(entry.slew, ARC_SLEW) and math.isclose(entry.load, ARC_LOAD)):
            raise CrosscheckError(f"{arc}: the Liberty entry at {entry.point()} is not the simulated point "
                                  f"{ARC_SLEW:g} ns, {ARC_LOAD:g} pF")
    internal = energy["cycle"] - load_energy
    total = rise_power.value + fall_power.value
    fall_at, rise_at = f"fall_power at {fall_power.point()}", f"rise_power at {rise_power.point()}"
    comparisons = [
        Comparison(f"energy {arc}, cycle less load {load_energy:.5g} pJ ({rise_at} + {fall_at})", internal,
                   total, "pJ", within_fraction(internal, total, CYCLE_LIMIT), f"{100 * CYCLE_LIMIT:g} %",
                   f"{conditions}, window {window('cycle')}"),
        Comparison(f"energy {arc}, evaluation ({fall_at})", energy["evaluation"], fall_power.value, "pJ",
                   within_fraction(energy["evaluation"], fall_power.value, EVALUATION_LIMIT),
                   f"{100 * EVALUATION_LIMIT:g} %", f"{conditions}, window {window('evaluation')}"),
        Comparison(f"energy {arc}, precharge less load ({rise_at})", energy["precharge"] - load_energy,
                   rise_power.value, "pJ",
                   within_fraction(energy["precharge"] - load_energy, rise_power.value, PRECHARGE_LIMIT),
                   f"{100 * PRECHARGE_LIMIT:g} %", f"{conditions}, window {window('precharge')}"),
    ]
    capacitance = sum(hand.values())
    hand_energy = capacitance * vdd * vdd * 1e12
    parts = ", ".join(f"{net} {value * 1e15:.2f}" for net, value in hand.items())
    comparisons.append(Comparison(
        f"energy {arc}, hand count {capacitance * 1e15:.2f} fF x VDD^2 ({rise_at} + {fall_at})", hand_energy,
        total, "pJ", within_factor(hand_energy, total, HAND_FACTOR), f"factor {HAND_FACTOR:g}",
        f"{corner}, {state}, per net fF: {parts}"))
    return comparisons


# RUN
def liberty_figures(path, corner):
    """Leakage states per cell as (when, pW, input levels) and the checked arc's fall_power and
    rise_power entries, read from the Liberty file and checked against the corner and the cells' pins."""
    library = read_liberty(path)
    check_library(library, corner, str(path))
    states = {}
    for cell in CELLS:
        inputs = [pin for pin, direction in pins(library, cell).items() if direction == "input"]
        states[cell] = [(when, value, state_levels(when, inputs, f"{cell} leakage_power"))
                        for when, value in leakage_states(library, cell)]
    directions = pins(library, ARC_CELL)
    inputs = {pin for pin, direction in directions.items() if direction == "input"}
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    if inputs != set(ARC_STATE) | {CLOCK} or ARC_OUTPUT not in outputs or len(outputs) != 2:
        raise CrosscheckError(f"{ARC_CELL}: pins {' '.join(directions)} do not fit the arc run")
    fall_table = energy_table(library, ARC_CELL, ARC_OUTPUT, CLOCK, "fall_power")
    rise_table = energy_table(library, ARC_CELL, ARC_OUTPUT, CLOCK, "rise_power")
    # Only fall_power and its load steps can place the point. Along slew, and anywhere in rise_power,
    # neighbouring entries lie within a few percent, so the comparison lines print the index values read.
    check_distinct(fall_table, ARC_SLEW, ARC_LOAD, EVALUATION_LIMIT)
    fall_power = table_entry(fall_table, ARC_SLEW, ARC_LOAD)
    rise_power = table_entry(rise_table, ARC_SLEW, ARC_LOAD)
    return library, states, fall_power, rise_power


def cell_netlist(library, cell, netlists):
    path = Path(netlists) / f"{cell}.spice"
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such file; run signoff extract first")
    netlist = read_netlist(path.read_text(), cell, str(path))
    directions = pins(library, cell)
    if set(netlist.ports) - set(SUPPLIES) != set(directions):
        raise CrosscheckError(f"{path}: ports {' '.join(netlist.ports)} do not match the Liberty pins "
                              f"{' '.join(directions)} of {cell}")
    return path, netlist


# FLIP-FLOP FIGURES
CONFIGURATION = REPOSITORY / "signoff" / "sabl.toml"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CrosscheckError(f"{path}: {error}") from None


def library_flip_flops(configuration=CONFIGURATION):
    """The cells of signoff's library whose function file gives the flip-flop style."""
    cells = read_toml(configuration).get("library", {}).get("cells", [])
    return [cell for cell in cells
            if read_toml(REPOSITORY / "cells" / cell / "function.toml").get("style") == "flip-flop"]


def flip_flop_figures(library, cell):
    """Leakage states as (when, pW, every level the when names) and the CLK to Q rise_power and fall_power
    entries of the flip-flop, checked against the pins, ff group and states that its decks set."""
    if cell != FLIP_FLOP:
        raise CrosscheckError(f"{cell}: a flip-flop for which the second simulation has no decks; "
                              f"it sets the states and clocks of {FLIP_FLOP} only")
    where = f"{cell} in library {library.name}"
    group = library.child("cell", cell, f"library {library.name}")
    if pins(library, cell) != FLIP_FLOP_PINS:
        raise CrosscheckError(f"{where}: pins {' '.join(pins(library, cell))} do not fit its decks")
    storage = group.children("ff")
    if len(storage) != 1 or [word.strip() for word in storage[0].name.split(",")] != list(FLIP_FLOP_STATE) or \
            {key: storage[0].attributes.get(key) for key in FLIP_FLOP_GROUP} != FLIP_FLOP_GROUP:
        raise CrosscheckError(f"{where}: no ff ({', '.join(FLIP_FLOP_STATE)}) group clocked on "
                              f"{FLIP_FLOP_GROUP['clocked_on']} with next_state {FLIP_FLOP_GROUP['next_state']}")
    names = [pin for pin, direction in FLIP_FLOP_PINS.items() if direction == "input"] + list(FLIP_FLOP_STATE)
    states = []
    for when, value in leakage_states(library, cell):
        levels = state_levels(when, names, f"{cell} leakage_power")
        if levels["IQ"] == levels["IQN"]:
            raise CrosscheckError(f'{cell} leakage_power "{when}": IQ and IQN are equal, which no capture sets')
        states.append((when, value, levels))
    # On the extracted cell every neighbour of the point, and the transposed entry, lies within 12 % of it
    # at both corners, inside the limits, so this comparison cannot tell a misread point; the XOR's
    # run checks the reader.
    tables = {kind: energy_table(library, cell, FLIP_FLOP_OUTPUT, CLOCK, kind) for kind in ("rise_power", "fall_power")}
    return states, {kind: table_entry(table, ARC_SLEW, ARC_LOAD) for kind, table in tables.items()}


def held_deck(corner, netlist_path, ports, levels, when):
    """A state set by a capture and held to HELD_END; the rail of D that gives IQ rises before CLK falls."""
    vdd = CORNERS[corner]["vdd"]
    half = LEAKAGE_CLOCK_RAMP / 2
    settle = SAMPLE + 2 * half + DATA_RETURN
    captured = {"D": levels["IQ"], "D_N": levels["IQN"]}
    lines = deck_header(f"{FLIP_FLOP} leakage at {corner}, {when}, set by a capture", corner, netlist_path)
    lines += [instance(FLIP_FLOP, ports), f"Vvdd vdd 0 {vdd}"]
    clock = [(0, vdd), (SAMPLE - half, vdd), (SAMPLE + half, 0)]
    if levels[CLOCK]:
        clock += [(SAMPLE + HIGH - half, 0), (SAMPLE + HIGH + half, vdd)]
    lines.append(f"Vclk clk 0 {pwl(clock)}")
    for port, level in captured.items():
        wave = [(0, 0)]
        if level:
            wave += [(DATA_RISE - half, 0), (DATA_RISE + half, vdd)]
        if levels[port] != level:
            wave += [(settle - half, level * vdd), (settle + half, levels[port] * vdd)]
        lines.append(f"V{port.lower()} {port.lower()} 0 {pwl(wave)}")
    end = held_end(levels)
    lines += ["", f".tran {MAX_STEP} {end + STOP_PAST:.6g}n 0 {HELD_STEP}"]
    for source in ["vdd", "clk", "d", "d_n"]:
        lines.append(f".meas tran current_{source} avg i(v{source}) from={end - HELD_WINDOW:g}n to={end:g}n")
    return "\n".join(lines + [".end"]) + "\n"


def held_end(levels):
    return HELD_HIGH_END if levels[CLOCK] else HELD_END


def held_comparison(corner, when, levels, figure, reference):
    end = held_end(levels)
    conditions = (f"{corner}, no load, D captured as CLK falls at {SAMPLE:g} ns (ramp {LEAKAGE_CLOCK_RAMP:g} ns), "
                  f"mean of {end - HELD_WINDOW:g} to {end:g} ns over VDD and the input sources")
    return Comparison(f'leakage {FLIP_FLOP} "{when}"', figure, reference, "pW",
                      within_fraction(figure, reference, LEAKAGE_LIMIT), f"{100 * LEAKAGE_LIMIT:g} %", conditions)


def flip_flop_windows():
    """Rising-edge, falling-edge and cycle windows (ns) of the measured cycle, each from the start of a CLK
    ramp, as the Liberty's rise_power and fall_power split the flip-flop's cycle."""
    half = ramp(ARC_SLEW) / 2
    rise = FIRST_FALL + (PERIOD - HIGH) + MEASURED_CYCLE * PERIOD - half
    fall, following = rise + HIGH, rise + PERIOD
    return {"rising": (rise, fall), "falling": (fall, following), "cycle": (rise, following)}


def flip_flop_arc_deck(corner, netlist_path, ports):
    vdd = CORNERS[corner]["vdd"]
    half = ramp(ARC_SLEW) / 2
    falls = [FIRST_FALL + cycle * PERIOD for cycle in range(MEASURED_CYCLE + 2)]
    clock = [(0, vdd)]
    for fall in falls:
        rise = fall + PERIOD - HIGH
        clock += [(fall - half, vdd), (fall + half, 0), (rise - half, 0), (rise + half, vdd)]
    data = [(0, 0)]
    for fall in falls:
        back = fall + 2 * half + DATA_RETURN
        data += [(fall - DATA_LEAD - half, 0), (fall - DATA_LEAD + half, vdd), (back - half, vdd), (back + half, 0)]
    windows = flip_flop_windows()
    state = " ".join(f"{port}={level}" for port, level in FLIP_FLOP_ARC_STATE.items())
    lines = deck_header(f"{FLIP_FLOP} {CLOCK} to {FLIP_FLOP_OUTPUT} internal energy at {corner}, "
                        f"{state} in every cycle", corner, netlist_path)
    lines += [instance(FLIP_FLOP, ports), f"Vvdd vdd 0 {vdd}", f"Vclk clk 0 {pwl(clock)}"]
    for port, level in FLIP_FLOP_ARC_STATE.items():
        lines.append(f"V{port.lower()} {port.lower()} 0 {pwl(data) if level else 0}")
    outputs = [pin for pin, direction in FLIP_FLOP_PINS.items() if direction == "output"]
    lines += [f"Cload_{port.lower()} {port.lower()} 0 {ARC_LOAD}p" for port in outputs]
    lines += ["", f".tran {MAX_STEP} {windows['cycle'][1] + half + STOP_PAST:.6g}n 0 {MAX_STEP}"]
    for name, (begin, end) in windows.items():
        lines.append(f".meas tran charge_{name} integ i(vvdd) from={begin:.6g}n to={end:.6g}n")
    output = FLIP_FLOP_OUTPUT.lower()
    other = [port.lower() for port in outputs if port != FLIP_FLOP_OUTPUT][0]
    begin, end = windows["cycle"]
    lines += [f".meas tran output_before find v({output}) at={begin:.6g}n",
              f".meas tran output_evaluated find v({output}) at={windows['rising'][1]:.6g}n",
              f".meas tran output_after find v({output}) at={end:.6g}n",
              f".meas tran other_highest max v({other}) from={begin:.6g}n to={end:.6g}n"]
    return "\n".join(lines + [".end"]) + "\n"


HELD_WANTED = ["current_vdd", "current_clk", "current_d", "current_d_n"]
FLIP_FLOP_WANTED = ["charge_rising", "charge_falling", "charge_cycle", "output_before", "output_evaluated",
                    "output_after", "other_highest"]


def check_flip_flop_waves(values, vdd):
    problems = []
    if values["output_before"] > 0.1 * vdd:
        problems.append(f"{FLIP_FLOP_OUTPUT} is at {values['output_before']:.3f} V before {CLOCK} rises")
    if values["output_evaluated"] < 0.9 * vdd:
        problems.append(f"{FLIP_FLOP_OUTPUT} is at {values['output_evaluated']:.3f} V as {CLOCK} falls")
    if values["output_after"] > 0.1 * vdd:
        problems.append(f"{FLIP_FLOP_OUTPUT} is at {values['output_after']:.3f} V as {CLOCK} rises again")
    if values["other_highest"] > 0.5 * vdd:
        problems.append(f"the other output rises to {values['other_highest']:.3f} V")
    if problems:
        raise CrosscheckError(f"{FLIP_FLOP} arc run: " + "; ".join(problems))


def flip_flop_arc_comparisons(corner, values, rise_power, fall_power):
    vdd = CORNERS[corner]["vdd"]
    check_flip_flop_waves(values, vdd)
    for entry in (rise_power, fall_power):
        if not (math.isclose(entry.slew, ARC_SLEW) and math.isclose(entry.load, ARC_LOAD)):
            raise CrosscheckError(f"{FLIP_FLOP}: the Liberty entry at {entry.point()} is not the simulated point "
                                  f"{ARC_SLEW:g} ns, {ARC_LOAD:g} pF")
    energy = {name: -vdd * values[f"charge_{name}"] * 1e12 for name in ("rising", "falling", "cycle")}
    load_energy = ARC_LOAD * vdd * vdd
    windows = flip_flop_windows()
    state = " ".join(f"{port}={level}" for port, level in FLIP_FLOP_ARC_STATE.items())
    conditions = (f"{corner}, {CLOCK} slew {ARC_SLEW:g} ns (ramp {ramp(ARC_SLEW):.4g} ns), load {ARC_LOAD:g} pF "
                  f"on both outputs, {state} valid {DATA_LEAD:g} ns before each {CLOCK} fall and back "
                  f"{DATA_RETURN:g} ns after its ramp, {CLOCK} falling every {PERIOD:g} ns from {FIRST_FALL:g} ns, "
                  f"{HIGH:g} ns high")
    arc = f"{FLIP_FLOP} {CLOCK} to {FLIP_FLOP_OUTPUT}"

    def window(name):
        begin, end = windows[name]
        return f"{begin:.3f} to {end:.3f} ns"

    rise_at, fall_at = f"rise_power at {rise_power.point()}", f"fall_power at {fall_power.point()}"
    internal = energy["cycle"] - load_energy
    total = rise_power.value + fall_power.value
    rising = energy["rising"] - load_energy
    return [
        Comparison(f"energy {arc}, cycle less load {load_energy:.5g} pJ ({rise_at} + {fall_at})", internal, total,
                   "pJ", within_fraction(internal, total, CYCLE_LIMIT), f"{100 * CYCLE_LIMIT:g} %",
                   f"{conditions}, window {window('cycle')}"),
        Comparison(f"energy {arc}, rising edge less load ({rise_at})", rising, rise_power.value, "pJ",
                   within_fraction(rising, rise_power.value, RISING_LIMIT), f"{100 * RISING_LIMIT:g} %",
                   f"{conditions}, window {window('rising')}"),
        Comparison(f"energy {arc}, falling edge ({fall_at})", energy["falling"], fall_power.value, "pJ",
                   within_fraction(energy["falling"], fall_power.value, FALLING_LIMIT), f"{100 * FALLING_LIMIT:g} %",
                   f"{conditions}, window {window('falling')}"),
    ]


def run(corner, liberty, netlists, work, workers):
    library, states, fall_power, rise_power = liberty_figures(liberty, corner)
    vdd = CORNERS[corner]["vdd"]
    work = Path(work) / corner
    leakage_runs = []
    for cell in CELLS:
        path, netlist = cell_netlist(library, cell, netlists)
        for index, (when, value, levels) in enumerate(states[cell]):
            wanted = ["current_vdd"] + [f"current_{port.lower()}" for port in levels]
            leakage_runs.append((cell, when, value, levels, work / f"{cell}_leakage{index}",
                                 leakage_deck(cell, corner, path, netlist.ports, levels, when), wanted))
    path, netlist = cell_netlist(library, ARC_CELL, netlists)
    outputs = [pin for pin, direction in pins(library, ARC_CELL).items() if direction == "output"]
    hand = hand_count(netlist, ARC_OUTPUT)
    arc_wanted = [f"charge_{name}" for name in arc_windows()] + \
        ["output_before", "output_evaluated", "output_after", "other_lowest"]
    flip_flop = flip_flop_runs(library, liberty, corner, netlists, work)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        arc_future = pool.submit(simulate, work / f"{ARC_CELL}_arc",
                                 arc_deck(corner, path, netlist.ports, outputs), arc_wanted)
        leakage_futures = [(cell, when, value, levels, pool.submit(simulate, folder, text, wanted))
                           for cell, when, value, levels, folder, text, wanted in leakage_runs]
        held_futures = [(when, value, levels, pool.submit(simulate, folder, text, HELD_WANTED))
                        for when, value, levels, folder, text in flip_flop["held"]]
        flip_flop_arcs = [(entries, pool.submit(simulate, folder, text, FLIP_FLOP_WANTED))
                          for folder, text, entries in flip_flop["arcs"]]
        comparisons = []
        for cell, when, value, levels, future in leakage_futures:
            figure = leakage_power(future.result(), levels, vdd)
            comparisons.append(leakage_comparison(cell, corner, when, levels, figure, value))
        comparisons += arc_comparisons(corner, arc_future.result(), fall_power, rise_power, hand)
        for when, value, levels, future in held_futures:
            comparisons.append(held_comparison(corner, when, levels, leakage_power(future.result(), levels, vdd),
                                               value))
        for entries, future in flip_flop_arcs:
            comparisons += flip_flop_arc_comparisons(corner, future.result(), entries["rise_power"],
                                                     entries["fall_power"])
    return comparisons


def flip_flop_runs(library, liberty, corner, netlists, work):
    """Decks of every flip-flop of the library, as listed in signoff's configuration or found with an ff
    group in the Liberty; a listed one that the Liberty lacks fails the run rather than being left out."""
    runs = {"held": [], "arcs": []}
    stored = {group.name for group in library.children("cell") if group.children("ff")}
    for cell in sorted(set(library_flip_flops()) | stored):
        if cell not in stored:
            raise CrosscheckError(f"{liberty}: no cell {cell} with an ff group, and signoff's library lists it")
        states, entries = flip_flop_figures(library, cell)
        path, netlist = cell_netlist(library, cell, netlists)
        inputs = [pin for pin, direction in FLIP_FLOP_PINS.items() if direction == "input"]
        for index, (when, value, levels) in enumerate(states):
            runs["held"].append((when, value, {port: levels[port] for port in inputs}, work / f"{cell}_leakage{index}",
                                 held_deck(corner, path, netlist.ports, levels, when)))
        runs["arcs"].append((work / f"{cell}_arc", flip_flop_arc_deck(corner, path, netlist.ports), entries))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.crosscheck",
        description="Second ngspice simulation of the Liberty leakage states and of the internal energy of "
                    f"{ARC_CELL} {CLOCK} to {ARC_OUTPUT} and of {FLIP_FLOP} {CLOCK} to {FLIP_FLOP_OUTPUT}, and a "
                    "hand count of the first.")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=sorted(CORNERS))
    parser.add_argument("--liberty", help="default: lib/sabl_CORNER.lib")
    parser.add_argument("--netlists", default=str(REPOSITORY / "build" / "extracted"))
    parser.add_argument("--work", default=str(REPOSITORY / "build" / "crosscheck"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once; default: the cores this process may use")
    args = parser.parse_args(argv)
    liberty = Path(args.liberty or REPOSITORY / "lib" / f"sabl_{args.corner}.lib")
    started = time.monotonic()
    try:
        comparisons = run(args.corner, liberty, args.netlists, args.work, args.jobs)
    except (CrosscheckError, OSError) as error:
        print(f"FAIL cannot compare: {error}", file=sys.stderr)
        return 2
    if not comparisons:
        print("FAIL cannot compare: the run gave no comparisons", file=sys.stderr)
        return 2
    for comparison in comparisons:
        print(comparison.line())
    failed = sum(not comparison.passed for comparison in comparisons)
    print(f"{len(comparisons) - failed} of {len(comparisons)} comparisons hold at {args.corner} "
          f"({time.monotonic() - started:.1f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

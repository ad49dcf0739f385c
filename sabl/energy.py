import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sabl import wiring
from sabl.characterise import deck, function, measure
from sabl.characterise.__main__ import CharacteriseError, corner_named, corners, simulate

REPOSITORY = Path(__file__).resolve().parents[1]
EXTRACTED = REPOSITORY / "build" / "extracted"

# CLOCK AND SEQUENCE (ns)
PERIOD = 4.0
FIRST_RISE = 1.0
CLOCK_SLEW = 0.05
SOURCE_SLEW = 0.05
CYCLES = 64
WARM_UP = 4
ORDERS = {1: 6, 2: 3, 3: 2}     # inputs: window length of the de Bruijn sequence

# INPUT TIMING (ns after the CLK rise of the cycle)
# Late: ideal RZ sources feed a driver XOR, whose RO pair goes through sabl_buf_1 where the cell
# takes RZ inputs and straight in where it takes RO. Early: ideal RO sources fall while CLK is
# still low, as a static source would.
SOURCE_RISE = 0.1
SOURCE_RETURN = PERIOD / 2 + 0.1
EARLY_VALUE = -0.6

# LOADS
LOAD_CELL = "sg13g2_inv_1"
LOAD_GATES = 4
DRIVER_GATE = "sabl_xor2n_1"
DRIVER_BUFFER = "sabl_buf_1"

# The kit's cells take single-rail data: one rail of each of our pairs.
KIT_CELLS = {"sg13g2_xor2_1": {"inputs": ("A", "B"), "outputs": ("X",), "function": {"X": "A ^ B"}}}

SUPPLY = "vdut"
AUXILIARY = "vaux"
STYLES = ("n-type", "p-type", "static", "flip-flop")


class EnergyError(Exception):
    pass


# SEQUENCE
def de_bruijn(symbols, order):
    """Lyndon-word construction: every window of 'order' symbols occurs once in the cyclic sequence."""
    if symbols < 2 or order < 1:
        raise EnergyError(f"no de Bruijn sequence B({symbols},{order})")
    word = [0] * (symbols * order)
    sequence = []

    def extend(position, period):
        if position > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return sequence


def input_sequence(inputs, warm_up=WARM_UP):
    """Warm-up cycles (the cyclic sequence's last symbols), the counted cycles and one more, as input levels.

    Early inputs of a cycle arrive in the window of the cycle before it, so the last counted window
    needs the sequence's first symbol after it."""
    count = len(inputs)
    order = ORDERS.get(count)
    if order is None:
        raise EnergyError(f"no de Bruijn order for {count} inputs")
    counted = de_bruijn(2 ** count, order)
    if len(counted) != CYCLES:
        raise EnergyError(f"B({2 ** count},{order}) has {len(counted)} symbols, not {CYCLES}")
    symbols = counted[-warm_up:] + counted + counted[:1]
    return [{name: (symbol >> (count - 1 - index)) & 1 for index, name in enumerate(inputs)}
            for symbol in symbols]


# FIGURES
def energy_figures(energies):
    """Mean, least and greatest energy, NED = (max - min) / max and NSD = standard deviation / mean."""
    if not energies:
        raise EnergyError("no cycles")
    greatest, least = max(energies), min(energies)
    mean = statistics.fmean(energies)
    if greatest <= 0 or mean <= 0:
        raise EnergyError(f"energy per cycle has max {greatest:.4g} and mean {mean:.4g}; NED and NSD need both positive")
    return {"energy_fj": mean, "energy_min_fj": least, "energy_max_fj": greatest,
            "ned": (greatest - least) / greatest, "nsd": statistics.pstdev(energies) / mean}


def rail_split(energies, rails, pair):
    """Mean energy of the cycles in which each rail of the pair switched, and their difference in % of the larger."""
    true, complement = pair
    means = []
    for rail in pair:
        chosen = [energy for energy, switched in zip(energies, rails) if switched == rail]
        if not chosen:
            raise EnergyError(f"no counted cycle switched {rail}")
        means.append(statistics.fmean(chosen))
    if max(means) <= 0:
        raise EnergyError(f"{true}/{complement}: energy per cycle is not positive")
    return means[0], means[1], 100 * abs(means[0] - means[1]) / max(means)


def worst_mismatch(found, pairs):
    """|C1 - C2| / max(C1, C2) in % for each pair, and the worst of them."""
    if not pairs:
        raise EnergyError("no pair to compare")
    each = {}
    for true, complement in pairs:
        each[true] = 100 * wiring.mismatch(wiring.net_total(found, true), wiring.net_total(found, complement))
    return each, max(each.values())


# CELL UNDER TEST
@dataclass
class Setup:
    cell: str
    kind: str                       # n-type, p-type, static or kit
    inputs: tuple                   # data inputs: pair names for our cells, rails for the kit's
    outputs: tuple
    logic: dict                     # output: Expression over the input state
    pairs: tuple = ()               # output pairs
    mirrored: tuple = ()            # inner pairs printed beside the output pairs
    clock: str = None               # clock pin; a p-type cell's takes the complement of CLK
    judged: tuple = ()              # inner pairs judged with the output pairs
    next_state: object = None       # a flip-flop's Expression over its data inputs

    @property
    def buffered(self):
        """The cell takes RZ inputs, so the driver XOR's RO pair goes through sabl_buf_1 first."""
        return self.kind in ("n-type", "kit", "flip-flop")

    @property
    def rz_outputs(self):
        """The output rail that leaves its spacer rises; an n-type cell's RO rail falls."""
        return self.kind in ("p-type", "static", "flip-flop")

    @property
    def warm_up(self):
        """A flip-flop releases each value a cycle after it samples it, so it takes one more warm-up
        cycle: every counted cycle then has the five symbols of B(2,6) before it in the run."""
        return WARM_UP + 1 if self.kind == "flip-flop" else WARM_UP

    def state(self, levels):
        if self.kind == "kit":
            return dict(levels)
        state = {}
        for name, level in levels.items():
            state[name], state[f"{name}_N"] = level, 1 - level
        return state

    def switched(self, levels):
        """The output rail that leaves its spacer in a cycle, or for the kit's cell the output's level."""
        state = self.state(levels)
        if self.kind == "kit":
            return {output: int(self.logic[output](state)) for output in self.outputs}
        return [output for output in self.outputs if self.logic[output](state)]

    def released(self, sequence, cycle):
        """The output rails that leave their spacer in a cycle. A flip-flop's outputs carry the D it
        sampled at the falling edge before the cycle, so its first cycle releases nothing."""
        if self.kind != "flip-flop":
            return self.switched(sequence[cycle])
        if cycle == 0:
            return []
        stored = int(self.next_state(self.state(sequence[cycle - 1])))
        state = dict(self.state(sequence[cycle]), **{self.clock: 1}, **dict(zip(function.STATE, (stored, 1 - stored))))
        return [output for output in self.outputs if self.logic[output](state)]


def setup(cell, cells=REPOSITORY / "cells"):
    if cell in KIT_CELLS:
        entry = KIT_CELLS[cell]
        logic = {output: function.Expression(text, entry["inputs"]) for output, text in entry["function"].items()}
        return Setup(cell, "kit", entry["inputs"], entry["outputs"], logic)
    described = function.load(Path(cells) / cell)
    if described.style not in STYLES:
        raise EnergyError(f"{cell}: the bench has no drive for style {described.style}")
    inputs = tuple(port for port in described.data if f"{port}_N" in described.data)
    if sorted(described.data) != sorted(inputs + tuple(f"{port}_N" for port in inputs)):
        raise EnergyError(f"{cell}: every data input must be one rail of a pair")
    outputs = tuple(described.outputs)
    pairs = tuple((port, f"{port}_N") for port in outputs if f"{port}_N" in outputs)
    if not pairs:
        raise EnergyError(f"{cell}: no output pair")
    flip_flop = described.style == "flip-flop"
    return Setup(cell, described.style, inputs, outputs, dict(described.logic), pairs, tuple(described.mirrored),
                 described.clock, tuple(described.judged), described.next_state if flip_flop else None)


# DECK
def subckt_ports(text, cell, source):
    try:
        return deck.subckt_ports(text, cell)
    except ValueError:
        raise EnergyError(f"{source}: no .subckt {cell}") from None


def instance(name, cell, ports, nodes):
    missing = set(ports) - set(nodes)
    if missing:
        raise EnergyError(f"{name}: {cell} has ports {' '.join(sorted(missing))} that the bench does not drive")
    return f"X{name} {' '.join(nodes[port] for port in ports)} {cell}"


def bench_cells(bench):
    """The cell under test first, then our driver cells and the load, as the [[bench]] entry lists them."""
    drivers = [DRIVER_GATE] + ([DRIVER_BUFFER] if bench.buffered else [])
    return [bench.cell] + [cell for cell in drivers + [LOAD_CELL] if cell != bench.cell]


def subckt_text(text, cell, source):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not match:
        raise EnergyError(f"{source}: no .subckt {cell}")
    return match.group(0)


def clock_rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def source_edges(levels, early):
    """Edges of one ideal rail from its level in each cycle: RZ into a driver gate when late, RO into
    the first cell when early."""
    edges = []
    for cycle, high in enumerate(levels):
        start = clock_rise(cycle)
        if early:
            if not high:
                edges += [(start + EARLY_VALUE, 0, SOURCE_SLEW), (start + SOURCE_RETURN, 1, SOURCE_SLEW)]
        elif high:
            edges += [(start + SOURCE_RISE, 1, SOURCE_SLEW), (start + SOURCE_RETURN, 0, SOURCE_SLEW)]
    return edges


def source(name, node, edges, start, vdd):
    return f"V{name} {node} 0 pwl({deck.pwl(edges, start, vdd)})"


# SUPPLY PINNING
def element_lines(text):
    """The element lines of a written deck, continuations joined, the control block left out."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not lines:
                raise EnergyError(f"deck: continuation '{line}' follows no element")
            lines[-1] += " " + line[1:]
        elif not line.startswith("."):
            lines.append(line)
    return lines


def supply_users(text, ports):
    """Each element of a written deck with a node on the measured source, and the ports (or for a
    primitive, the node positions) that sit on it. The measured source itself is left out."""
    found = {}
    for line in element_lines(text):
        tokens = line.split()
        name = tokens[0]
        if name.lower() == f"v{SUPPLY}":
            continue
        if name[0] in "xX":
            cell, nodes = tokens[-1], tokens[1:-1]
            if cell not in ports:
                raise EnergyError(f"deck: {name} instantiates {cell}, whose ports the bench did not read")
            if len(nodes) != len(ports[cell]):
                raise EnergyError(f"deck: {name} has {len(nodes)} nodes for the {len(ports[cell])} ports of {cell}")
            on = [port for port, node in zip(ports[cell], nodes) if node.lower() == SUPPLY]
        else:
            on = [f"node {index}" for index, token in enumerate(tokens[1:], 1) if token.lower() == SUPPLY]
        if on:
            found[name] = on
    return found


def pin_supply(text, ports):
    """Only the cell under test may draw from the measured source, and only through VDD: anything
    else on it would be counted as the cell's energy."""
    users = supply_users(text, ports)
    dut = [port.upper() for port in users.pop("Xdut", [])]
    if users:
        named = "; ".join(f"{name} ({' '.join(on)})" for name, on in users.items())
        raise EnergyError(f"deck: {named} on the measured source {SUPPLY}, which only the cell under test may use")
    if dut != ["VDD"]:
        raise EnergyError(f"deck: the cell under test has {' '.join(dut) or 'no port'} on {SUPPLY}, VDD alone expected")


def build_deck(bench, sequence, early, vdd, header, netlists, extra=()):
    """One ngspice deck: ideal sources, one rank of our extracted drivers, the cell under test on its
    own supply, and LOAD_GATES kit inverter inputs on each output. netlists hold every cell of
    bench_cells, each once."""
    text = "\n".join(Path(path).read_text() for path in netlists)
    source_names = " ".join(str(path) for path in netlists)
    ports = {cell: subckt_ports(text, cell, source_names) for cell in bench_cells(bench)}
    lines = [f"* energy bench of {bench.cell}, {'early' if early else 'late'} inputs, written by python -m sabl.energy",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [".option method=gear reltol=1e-4",
              f"V{SUPPLY} {SUPPLY} 0 {vdd}",
              f"V{AUXILIARY} {AUXILIARY} 0 {vdd}"]
    ramp = deck.ramp(CLOCK_SLEW)
    timing = (f"{FIRST_RISE - ramp / 2:.6g}n {ramp:.6g}n {ramp:.6g}n "
              f"{PERIOD / 2 - ramp:.6g}n {PERIOD:.6g}n")
    lines.append(f"Vclk clk 0 pulse(0 {vdd} {timing})")
    nodes = {"VDD": SUPPLY, "VSS": "0", "CLK": "clk"}
    if bench.kind == "p-type":
        if not bench.clock:
            raise EnergyError(f"{bench.cell}: a p-type cell needs its clock pin named")
        # same edges as CLK, inverted, so the cell evaluates in the half period its drivers do
        lines.append(f"Vclk_n clk_n 0 pulse({vdd} 0 {timing})")
        nodes[bench.clock] = "clk_n"
    for name in bench.inputs:
        value = [levels[name] for levels in sequence]
        inverse = [1 - level for level in value]
        rz_input = bench.buffered
        true, complement = name.lower(), f"{name.lower()}_n"
        nodes[name] = true
        if bench.kind != "kit":
            nodes[f"{name}_N"] = complement
        ro_true, ro_complement = (f"ro_{true}", f"ro_{complement}") if rz_input else (true, complement)
        if early:
            # an RO pair: the rail opposite to the value falls
            lines.append(source(f"{name}_ro", ro_true, source_edges(value, True), 1, vdd))
            lines.append(source(f"{name}_ro_n", ro_complement, source_edges(inverse, True), 1, vdd))
        else:
            # a driver XOR with B held at 0 passes A to its RO outputs
            gate_nodes = {"A": f"rz_{true}", "A_N": f"rz_{complement}", "B": "0", "B_N": "rz_zero",
                          "CLK": "clk", "Y": ro_true, "Y_N": ro_complement, "VDD": AUXILIARY, "VSS": "0"}
            lines.append(source(f"{name}_rz", f"rz_{true}", source_edges(value, False), 0, vdd))
            lines.append(source(f"{name}_rz_n", f"rz_{complement}", source_edges(inverse, False), 0, vdd))
            lines.append(instance(f"gate_{name}", DRIVER_GATE, ports[DRIVER_GATE], gate_nodes))
        if rz_input:
            buffer_nodes = {"A": ro_true, "A_N": ro_complement, "Y": true, "Y_N": complement,
                            "VDD": AUXILIARY, "VSS": "0"}
            lines.append(instance(f"buffer_{name}", DRIVER_BUFFER, ports[DRIVER_BUFFER], buffer_nodes))
    if not early:
        # B_N of the driver XORs: the RZ rail of a 0 rises in every cycle
        lines.append(source("zero_rz", "rz_zero", source_edges([1] * len(sequence), False), 0, vdd))
    for output in bench.outputs:
        nodes[output] = output.lower()
        for index in range(LOAD_GATES):
            load_nodes = {"A": output.lower(), "Y": f"load_{output.lower()}_{index}", "VDD": AUXILIARY, "VSS": "0"}
            lines.append(instance(f"load_{output}_{index}", LOAD_CELL, ports[LOAD_CELL], load_nodes))
    lines += list(extra)
    lines.append(instance("dut", bench.cell, ports[bench.cell], nodes))
    vectors = [f"i(v{SUPPLY})"] + [f"v({nodes[port]})" for port in bench.outputs] + \
        [f"v({nodes[name]})" for name in bench.inputs]
    if bench.kind != "kit":
        vectors += [f"v({nodes[name + '_N']})" for name in bench.inputs]
    end = clock_rise(bench.warm_up + CYCLES) + deck.STOP_MARGIN
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
              f"tran {deck.MAX_STEP} {end:.6g}n 0 {deck.MAX_STEP}", f"wrdata data.txt {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    text = "\n".join(line for line in lines if line) + "\n"
    pin_supply(text, ports)
    return text, vectors


# MEASUREMENT
def decided_at(cycle):
    """Just before CLK falls: the evaluation is over and precharge has not begun."""
    return clock_rise(cycle) + PERIOD / 2 - 2 * CLOCK_SLEW


def arrival(bench, levels, time, waves, vdd, cycle, where, early=False):
    """50 % time (ns after the CLK rise) of the input rails that leave their spacer in this cycle:
    the rails at 1 of RZ inputs rise, the rails at 0 of RO inputs (a p-type cell's or the buffer's)
    fall. A late run's inputs must arrive after CLK rises and an early run's before it, or the run
    is not the one it is named."""
    found = []
    rises = bench.buffered
    for rail, level in bench.state(levels).items():
        if level != rises:
            continue
        moved = measure.crossing(time, waves[f"v({rail.lower()})"], 0.5 * vdd, rises, clock_rise(cycle) - PERIOD / 2)
        if moved is None or moved > decided_at(cycle):
            raise EnergyError(f"{where}: input {rail} does not leave its spacer in time")
        after = moved - clock_rise(cycle)
        if early and after >= 0:
            raise EnergyError(f"{where}: input {rail} arrives {1e3 * after:.1f} ps after CLK rises; "
                              "the early run needs it before")
        if not early and after <= 0:
            raise EnergyError(f"{where}: input {rail} arrives {-1e3 * after:.1f} ps before CLK rises; "
                              "the late run needs it after")
        found.append(after)
    return found


def returned(bench, levels, time, waves, vdd, cycle, where):
    """50 % time (ns after the CLK fall) at which a flip-flop's D rails that rose in this cycle return
    to the spacer. The cell samples D at that falling edge, and a block's D returns after it."""
    found = []
    fall = clock_rise(cycle) + PERIOD / 2
    for rail, level in bench.state(levels).items():
        if not level:
            continue
        wave = waves[f"v({rail.lower()})"]
        rose = measure.crossing(time, wave, 0.5 * vdd, True, clock_rise(cycle) - PERIOD / 2)
        back = None if rose is None else measure.crossing(time, wave, 0.5 * vdd, False, rose)
        if back is None or back > clock_rise(cycle + 1):
            raise EnergyError(f"{where}: input {rail} does not return to the spacer before CLK rises again")
        after = back - fall
        if after <= 0:
            raise EnergyError(f"{where}: input {rail} returns {-1e3 * after:.1f} ps before CLK falls; the "
                              "flip-flop samples it at that edge, so the bench needs it after")
        found.append(after)
    return found


def at_spacer(bench, time, waves, vdd, cycle, where):
    """A flip-flop's Q and Q_N are RZ: both back at the spacer before CLK rises again."""
    high = [output for output in bench.outputs
            if measure.value_at(time, waves[f"v({output.lower()})"], clock_rise(cycle + 1) - 2 * CLOCK_SLEW)
            > 0.5 * vdd]
    if high:
        raise EnergyError(f"{where}: {' '.join(high)} still high before CLK rises again; Q and Q_N return to "
                          "the spacer while CLK is low")


def measure_run(bench, sequence, data, vectors, vdd, where, early=False):
    """Energy, the rails that left their spacer and the input arrivals of each counted cycle; a
    flip-flop's run adds the time its D rails return after CLK falls."""
    time, waves = measure.read_data(data, vectors)
    if time[-1] < clock_rise(bench.warm_up + CYCLES):
        raise EnergyError(f"{where}: the run stops at {time[-1]:.3f} ns, before the last cycle ends")
    current = waves[f"i(v{SUPPLY})"]
    energies, rails, arrivals, returns = [], [], [], []
    flip_flop = bench.kind == "flip-flop"
    for cycle in range(bench.warm_up, bench.warm_up + CYCLES):
        label = f"{where}, cycle {cycle - bench.warm_up}"
        levels = sequence[cycle]
        expected = bench.released(sequence, cycle)
        when = decided_at(cycle)
        if bench.kind == "kit":
            for output, level in expected.items():
                found = measure.value_at(time, waves[f"v({output.lower()})"], when) > 0.5 * vdd
                if found != bool(level):
                    raise EnergyError(f"{label}: {output} is {int(found)}, {level} expected")
            rails.append(None)
        else:
            # an RZ rail leaves its spacer by rising, an RO rail by falling
            moved = [output for output in bench.outputs
                     if (measure.value_at(time, waves[f"v({output.lower()})"], when) > 0.5 * vdd)
                     == bench.rz_outputs]
            if moved != expected:
                sampled = (f" (D = {sequence[cycle - 1][bench.inputs[0]]} sampled at the falling edge before)"
                           if flip_flop else "")
                raise EnergyError(f"{label}: {' '.join(moved) or 'no rail'} left the spacer, "
                                  f"{' '.join(expected)} expected{sampled}")
            # a flip-flop's cycle also holds the D rail that its master samples at the falling edge
            sampling = [rail for rail, level in bench.state(levels).items() if level] if flip_flop else []
            rails.append(moved + sampling)
        arrivals += arrival(bench, levels, time, waves, vdd, cycle, label, early)
        if flip_flop:
            at_spacer(bench, time, waves, vdd, cycle, label)
            returns += returned(bench, levels, time, waves, vdd, cycle, label)
        energies.append(measure.supply_energy(time, current, vdd, clock_rise(cycle), clock_rise(cycle + 1)) * 1e3)
    if flip_flop:
        return energies, rails, arrivals, returns
    return energies, rails, arrivals


def with_suffix(name, suffix):
    """energy_min_fj and ned become energy_min_early_fj and ned_early: the unit stays last."""
    stem, unit = (name[:-3], "_fj") if name.endswith("_fj") else (name, "")
    return f"{stem}{suffix}{unit}"


def figures_of(bench, energies, rails, arrivals, returns=(), suffix=""):
    figures = {with_suffix(key, suffix): value for key, value in energy_figures(energies).items()}
    figures[f"arrival{suffix}_min_ps"] = min(arrivals) * 1e3
    figures[f"arrival{suffix}_max_ps"] = max(arrivals) * 1e3
    if returns:
        figures[f"return{suffix}_min_ps"] = min(returns) * 1e3
        figures[f"return{suffix}_max_ps"] = max(returns) * 1e3
    splits = []
    for true, complement in bench.pairs:
        switched = [next((rail for rail in moved if rail in (true, complement)), None) for moved in rails]
        first, second, split = rail_split(energies, switched, (true, complement))
        figures[f"energy_{true.lower()}{suffix}_fj"] = first
        figures[f"energy_{complement.lower()}{suffix}_fj"] = second
        splits.append(split)
    if splits:
        figures[f"rail_split{suffix}_pct"] = max(splits)
    if bench.kind == "flip-flop":
        true, complement = bench.inputs[0], f"{bench.inputs[0]}_N"
        sampled = [next((rail for rail in moved if rail in (true, complement)), None) for moved in rails]
        first, second, split = rail_split(energies, sampled, (true, complement))
        figures[f"energy_{true.lower()}{suffix}_fj"] = first
        figures[f"energy_{complement.lower()}{suffix}_fj"] = second
        figures[f"sample_split{suffix}_pct"] = split
    return figures


def balance(bench, netlists):
    """Output pairs and the inner pairs named under judged; mirrored inner pairs printed beside them."""
    if bench.kind == "kit":
        return {}
    named = [pair[0].lower() for pair in bench.pairs + bench.judged + bench.mirrored]
    if len(set(named)) != len(named):
        raise EnergyError(f"{bench.cell}: two pairs would print under one mismatch name")
    text = "\n".join(Path(path).read_text() for path in netlists)
    found = wiring.capacitors(subckt_text(text, bench.cell, " ".join(map(str, netlists))), bench.cell)
    each, worst = worst_mismatch(found, bench.pairs + bench.judged)
    figures = {"mismatch_pct": worst}
    figures.update({f"mismatch_{name.lower()}_pct": value for name, value in each.items()})
    if bench.mirrored:
        inner, _ = worst_mismatch(found, bench.mirrored)
        figures.update({f"mismatch_{name.lower()}_pct": value for name, value in inner.items()})
    return figures


# RUNS
@dataclass
class Run:
    name: str
    early: bool
    extra: tuple = ()


def run_all(bench, runs, vdd, header, netlists, workdir, jobs=2):
    sequence = input_sequence(bench.inputs, bench.warm_up)
    decks = {entry.name: build_deck(bench, sequence, entry.early, vdd, header, netlists, entry.extra)
             for entry in runs}
    results, seconds = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(simulate, Path(workdir) / name, text) for name, (text, _) in decks.items()}
        for entry in runs:
            try:
                data, seconds[entry.name] = futures[entry.name].result()
            except CharacteriseError as error:
                raise EnergyError(str(error)) from None
            results[entry.name] = measure_run(bench, sequence, data, decks[entry.name][1], vdd,
                                              f"{bench.cell} {entry.name}", entry.early)
    return results, seconds


def corner_header(corner, path):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise EnergyError("PDK_ROOT is not set")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner['name']}\n{deck.model_line(corner, pdk_root)}\n.temp {corner['temp']}\n"
                    f".param vdd={corner['vdd']}\n")
    return path


def conditions(bench, figures, seconds, vdd, netlists, balanced=True):
    """The comment lines printed above the figures: the bench, each run's input timing and its ngspice time."""
    count = len(bench.inputs)
    driver = ("a driver sabl_xor2n_1 (B held at 0) through sabl_buf_1" if bench.buffered
              else "a driver sabl_xor2n_1 (B held at 0), its RO pair straight into the cell")
    clock = f", {bench.clock} the complement of CLK" if bench.kind == "p-type" else ""
    lines = [f"# {bench.cell}: {CYCLES} counted cycles of B({2 ** count},{ORDERS[count]}) after {bench.warm_up} "
             f"warm-up cycles, CLK period {PERIOD} ns{clock}, VDD {vdd:g} V, {LOAD_GATES} {LOAD_CELL} inputs on each "
             "output, energy from the cell's own VDD between CLK rises",
             f"# netlists: {' '.join(str(path) for path in netlists)}"]
    if bench.kind == "flip-flop":
        lines += [f"# late: D from {driver}, {figures['arrival_min_ps']:.0f} to {figures['arrival_max_ps']:.0f} ps "
                  f"after CLK rises, returning {figures['return_min_ps']:.0f} to {figures['return_max_ps']:.0f} ps "
                  "after CLK falls, where the cell samples it (the spec figures)",
                  "# each cycle's Q or Q_N carries the D sampled at the falling edge before it, checked in every "
                  "counted cycle; the rail split groups cycles by that value, the sample split by the D that "
                  "arrives in the cycle (printed only)"]
    else:
        lines.append(f"# late: inputs from {driver}, {figures['arrival_min_ps']:.0f} to "
                     f"{figures['arrival_max_ps']:.0f} ps after CLK rises (the spec figures)")
    if not balanced:
        lines.append("# balance: not measured (--no-balance), so no mismatch figure is printed")
    if "early" in seconds:
        source = "through sabl_buf_1" if bench.buffered else "straight into the cell"
        returning = (f", returning {figures['return_early_min_ps']:.0f} to {figures['return_early_max_ps']:.0f} ps "
                     "after CLK falls" if bench.kind == "flip-flop" else "")
        lines.append(f"# early: ideal RO sources {source}, inputs {-figures['arrival_early_min_ps']:.0f} to "
                     f"{-figures['arrival_early_max_ps']:.0f} ps before CLK rises{returning} (printed only)")
        lines.append(f"# runs: late and early, ngspice one thread each: late {seconds['late']:.1f} s, "
                     f"early {seconds['early']:.1f} s")
    else:
        lines.append(f"# runs: late only (--early adds the early-input run), ngspice one thread: "
                     f"late {seconds['late']:.1f} s")
    return "\n".join(lines)


def extracted_netlists(bench, folder=EXTRACTED):
    """Outside signoff: one file a cell, CELL.spice, from make extract or another folder."""
    paths = [Path(folder) / f"{cell}.spice" for cell in bench_cells(bench)]
    for path in paths:
        if not path.is_file():
            made = "; make extract writes it" if Path(folder) == EXTRACTED else ""
            raise EnergyError(f"{path}: no such file{made}")
    return paths


def bench_figures(cell, vdd, header, netlists, workdir, jobs=2, early=False, folder=EXTRACTED, balanced=True):
    bench = setup(cell)
    if netlists is None:
        netlists = extracted_netlists(bench, folder)
    runs = [Run("late", False)] + ([Run("early", True)] if early else [])
    results, seconds = run_all(bench, runs, vdd, header, netlists, workdir, jobs)
    figures = figures_of(bench, *results["late"])
    if early:
        figures.update(figures_of(bench, *results["early"], suffix="_early"))
    if balanced:
        figures.update(balance(bench, netlists))
    return figures, conditions(bench, figures, seconds, vdd, netlists, balanced)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.energy",
        description="Energy per cycle, NED, NSD, rail split and output-pair mismatch of one cell. Under "
                    "signoff it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the cell, its drivers and its load) "
                    "and $SIGNOFF_DIR; with --corner it runs on CELL.spice files in --netlists.")
    parser.add_argument("cell")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--netlists", type=Path, metavar="FOLDER",
                        help="with --corner: the folder of CELL.spice files for the cell, its drivers and its "
                             "load (default build/extracted, from make extract)")
    parser.add_argument("--work", type=Path, metavar="FOLDER",
                        help="with --corner: where the decks and waveforms go (default build/energy/CELL/CORNER)")
    parser.add_argument("--no-balance", action="store_true",
                        help="with --corner: leave out the output-pair mismatch, for netlists without "
                             "parasitic capacitors such as pre-layout ones")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--early", action="store_true",
                        help="add the early-input run (inputs before CLK rises) and print its _early figures; "
                             "it gates nothing, so signoff's benches leave it out")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            corner = corner_named(corners(), args.corner)
            workdir = args.work or REPOSITORY / "build" / "energy" / args.cell / args.corner
            header = corner_header(corner, workdir / "header.spice")
            netlists, vdd = None, corner["vdd"]
        else:
            # signoff's spec rows judge the mismatch on its own extraction
            given = [option for option, value in (("--netlists", args.netlists), ("--work", args.work),
                                                  ("--no-balance", args.no_balance)) if value]
            if given:
                raise EnergyError(f"{' '.join(given)} needs --corner; under signoff the bench takes "
                                  "$SIGNOFF_NETLIST and $SIGNOFF_DIR")
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                       if not os.environ.get(name)]
            if missing:
                raise EnergyError(f"{' '.join(missing)} not set; give --corner to run outside signoff")
            header, netlists = os.environ["SIGNOFF_HEADER"], [Path(os.environ["SIGNOFF_NETLIST"])]
            workdir, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
            if not netlists[0].is_file():
                raise EnergyError(f"{netlists[0]}: no such file")
        figures, text = bench_figures(args.cell, vdd, header, netlists, workdir, args.jobs, args.early,
                                      args.netlists or EXTRACTED, not args.no_balance)
    except (EnergyError, CharacteriseError, function.FunctionError, measure.MeasureError, wiring.WiringError,
            OSError) as error:
        print(f"cannot run: {error}", file=sys.stderr)
        return 1
    print(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

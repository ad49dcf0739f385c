import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from sabl import cdl
from sabl.characterise import function

CLOCKS = ("CLK", "CLK_N")

# An n-type DPDN conducts on the rails that rise out of the RZ spacer, a p-type DPUN on the
# rails that fall out of the RO spacer.
KINDS = {
    "nmos": {"style": "n-type", "network": "DPDN", "device": "NMOS", "conducts": 1},
    "pmos": {"style": "p-type", "network": "DPUN", "device": "PMOS", "conducts": 0},
}


class DpdnError(Exception):
    pass


@dataclass
class Network:
    cell: str
    kind: str
    inputs: list
    devices: list
    foot: str
    clocks: list
    top: list
    internal: list

    @property
    def network_name(self):
        return KINDS[self.kind]["network"]


def data_inputs(subckt):
    rails = [port for port in subckt.ports
             if subckt.directions.get(port) == "I" and port not in CLOCKS]
    for rail in rails:
        partner = rail[:-2] if rail.endswith("_N") else rail + "_N"
        if partner not in rails:
            raise DpdnError(f"input {rail} has no partner {partner}")
    return [rail for rail in rails if not rail.endswith("_N")]


def network_kind(gated):
    kinds = sorted({d.kind for d in gated})
    if not kinds:
        raise DpdnError("no DPDN: no NMOS or PMOS has a data input on its gate")
    if len(kinds) > 1:
        names = {kind: " ".join(d.name for d in gated if d.kind == kind) for kind in kinds}
        raise DpdnError(f"data inputs gate both NMOS ({names['nmos']}) and PMOS ({names['pmos']}), "
                        f"expected one network type")
    return kinds[0]


def network(subckt, inputs=None):
    """The DPDN or DPUN gated by the cell's input pairs, or by the inner pairs named in inputs."""
    inputs = data_inputs(subckt) if inputs is None else list(inputs)
    rails = set(inputs) | {name + "_N" for name in inputs}
    # A data-gated device with its drain on its source is a load dummy: it
    # connects nothing, so it is left out of the DPDN and of the sense stage.
    dummies = {d.name for d in subckt.devices if d.gate in rails and d.drain == d.source}
    # An inner pair also gates its own stage's cross-coupled devices, whose channels end on the pair.
    devices = [d for d in subckt.devices if d.gate in rails and d.name not in dummies and not rails & set(d.channel)]
    kind = network_kind(devices)
    words = KINDS[kind]
    nodes = {node for d in devices for node in d.channel}

    # foot
    feet = [d for d in subckt.devices
            if d.kind == kind and d.gate in CLOCKS and nodes & set(d.channel)]
    foot_nodes = sorted({node for d in feet for node in d.channel if node in nodes})
    if not foot_nodes:
        raise DpdnError(f"no foot: no clocked {words['device']} touches the {words['network']}")
    if len(foot_nodes) > 1:
        raise DpdnError(f"{len(foot_nodes)} foot nodes ({' '.join(foot_nodes)}), expected one")
    foot = foot_nodes[0]

    # pieces cut off from the foot
    joined = reached(devices, {d.gate for d in devices}, [foot])
    apart = [d for d in devices if d.drain not in joined]
    if apart:
        listed = ", ".join(f"{d.name} ({d.drain} {d.source})" for d in apart)
        raise DpdnError(f"{listed} cannot reach the foot {foot} even with every device on")

    # top nodes
    inside = {d.name for d in devices + feet} | dummies
    stage = [d for d in subckt.devices if d.name not in inside]
    touched = {node for d in stage for node in (d.drain, d.gate, d.source)}
    top = sorted((nodes & touched) - {foot})
    if len(top) != 2:
        raise DpdnError(f"{len(top)} top nodes ({' '.join(top) or 'none'}), expected two")

    internal = sorted(nodes - set(top) - {foot})
    clocks = sorted({d.gate for d in feet})
    return Network(subckt.name, kind, inputs, devices, foot, clocks, top, internal)


# CONDUCTION

def differential_inputs(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def rail_levels(levels):
    # A=1 holds rail A high and A_N low in both pair kinds: an RZ pair raises A, an RO pair drops A_N.
    rails = {}
    for name, value in levels.items():
        rails[name] = value
        rails[name + "_N"] = 1 - value
    return rails


def conducting(net, rails):
    level = KINDS[net.kind]["conducts"]
    return {rail for rail, value in rails.items() if value == level}


def reached(devices, gates, starts):
    channels = [d.channel for d in devices if d.gate in gates]
    seen = set(starts)
    grown = True
    while grown:
        grown = False
        for a, b in channels:
            if (a in seen) != (b in seen):
                seen.update((a, b))
                grown = True
    return seen


def floating(net):
    # The foot is walked like an inner node: a node hung only on Z is reached through the
    # branch that conducts, and an input at which no branch conducts leaves Z open too.
    found = []
    for levels in differential_inputs(net.inputs):
        seen = reached(net.devices, conducting(net, rail_levels(levels)), net.top)
        found.extend((node, levels) for node in net.internal + [net.foot] if node not in seen)
    return found


def label(levels):
    return " ".join(f"{name}={value}" for name, value in levels.items())


# BRANCHES

@dataclass
class Branches:
    rails: list
    legal: function.Expression
    logic: dict
    sense: dict


def sense_nodes(subckt, net):
    # The stage device of the network's type between an output and a top node, MN0 Y Y_N S in an
    # n-type stage and MP0 Y Y_N S in a p-type one, ties that output to its sense node.
    network_names = {d.name for d in net.devices}
    outputs = [port for port in subckt.ports if subckt.directions[port] == "O"]
    sense = {}
    for output in outputs:
        found = sorted({node for d in subckt.devices
                        if d.kind == net.kind and d.name not in network_names and output in d.channel
                        for node in d.channel if node in net.top})
        if len(found) != 1:
            raise DpdnError(f"output {output} sits over {len(found)} sense nodes "
                            f"({' '.join(found) or 'none'}), expected one")
        sense[output] = found[0]
    shared = [node for node in net.top if list(sense.values()).count(node) > 1]
    if shared:
        owners = " and ".join(output for output, node in sense.items() if node == shared[0])
        raise DpdnError(f"outputs {owners} share the sense node {shared[0]}")
    return sense


def read_branches(path, subckt, net):
    """The cell's logic as the characteriser and the view writers read it, once its style and clock
    are those of the drawn network."""
    style = KINDS[net.kind]["style"]
    try:
        description = function.read_description(path)
        if description.get("style") != style:
            raise DpdnError(f"{path}: style is {description.get('style', 'not given')}, "
                            f"the drawn {net.network_name} makes the cell {style}")
        if description.get("clock") not in net.clocks:
            raise DpdnError(f"{path}: clock is {description.get('clock', 'not given')}, "
                            f"the foot is gated by {' '.join(net.clocks)}")
        described = function.CellFunction(subckt.name, function.schematic_ports(subckt), description)
    except function.FunctionError as error:
        raise DpdnError(str(error).removeprefix(f"{subckt.name}: ")) from None
    sense = sense_nodes(subckt, net)
    rails = [rail for name in net.inputs for rail in (name, name + "_N")]
    return Branches(rails, described.legal, {output: described.logic[output] for output in sense}, sense)


def rail_assignments(rails):
    for values in itertools.product((0, 1), repeat=len(rails)):
        yield dict(zip(rails, values))


def seen_states(net, branches):
    # Each pair with at most one conducting rail: the spacer, one rail left at the spacer, or a
    # complete input. Every such state must be legal; a narrower legal expression would let a
    # branch that ignores a pass gate through unchecked.
    level = KINDS[net.kind]["conducts"]
    for rails in rail_assignments(branches.rails):
        if all(rails[name] + rails[name + "_N"] != 2 * level for name in net.inputs):
            yield rails


def mismatches(net, branches):
    # Compared over every legal rail level, which includes the spacer and pairs left half at it;
    # a pair with both rails conducting is compared only where legal admits it, since the drawn
    # network may short the sense nodes there (the AND-NAND's MNA and MNA_N join S to S_N).
    for rails in seen_states(net, branches):
        if not branches.legal(rails):
            raise DpdnError(f"the legal expression excludes {label(rails)}, where no input pair "
                            f"has both rails conducting")
    checked = 0
    found = []
    pending = dict(branches.sense)
    for rails in rail_assignments(branches.rails):
        if not branches.legal(rails):
            continue
        checked += 1
        seen = reached(net.devices, conducting(net, rails), [net.foot])
        for output, node in list(pending.items()):
            joined = node in seen
            if joined != branches.logic[output](rails):
                if joined:
                    text = f"branch of {output} is false at {label(rails)} where {node} joins {net.foot}"
                else:
                    text = f"branch of {output} is true at {label(rails)} where {node} is open"
                found.append(text)
                del pending[output]
    return checked, found


# CHECK

def walked(net):
    faults = floating(net)
    if faults:
        by_node = {}
        for node, levels in faults:
            by_node.setdefault(node, []).append(label(levels))
        return [f"{node} floats at {', '.join(inputs)}" for node, inputs in by_node.items()]
    return []


def flip_flop_networks(path, subckt):
    """A flip-flop's function.toml names the inner pair that gates each stage's network."""
    try:
        description = function.read_description(path)
    except function.FunctionError as error:
        raise DpdnError(str(error)) from None
    pairs = description.get("networks")
    if not pairs or not isinstance(pairs, list):
        raise DpdnError(f"{path}: a flip-flop names the pair of each stage's network under networks")
    for pair in pairs:
        if not isinstance(pair, str) or pair not in subckt.nets() or pair + "_N" not in subckt.nets():
            raise DpdnError(f"{path}: network pair {pair} is not a pair of nets of the schematic")
    return [network(subckt, [pair]) for pair in pairs]


def check_flip_flop(path, function, subckt):
    nets = flip_flop_networks(function, subckt)
    found = []
    for net in nets:
        found += [f"{net.network_name} on {net.inputs[0]}: {text}" for text in walked(net)]
    if found:
        return 1, f"{subckt.name}: FAIL: {'; '.join(found)}"
    parts = [f"{net.network_name} on {net.inputs[0]}: internal nodes {' '.join(net.internal) or 'none'} and foot "
             f"{net.foot} reach {net.top[0]} or {net.top[1]} at both inputs" for net in nets]
    return 0, f"{subckt.name}: pass: {'; '.join(parts)}"


def is_flip_flop(function_path):
    try:
        return function.read_description(function_path).get("style") == "flip-flop"
    except function.FunctionError:
        return False


def check(path, function=None):
    name = Path(path).stem
    try:
        subckt = cdl.read(path)
        if function and is_flip_flop(function):
            return check_flip_flop(path, function, subckt)
        net = network(subckt)
        branches = read_branches(function, subckt, net) if function else None
        checked, wrong = mismatches(net, branches) if branches else (0, [])
    except (cdl.CdlError, DpdnError) as error:
        return 2, f"{name}: cannot run: {error}"
    faults = floating(net)
    cases = 2 ** len(net.inputs)
    if not faults and not wrong:
        internal = " ".join(net.internal) or "none"
        line = (f"{net.cell}: pass: internal nodes {internal} and foot {net.foot} reach "
                f"{net.top[0]} or {net.top[1]} at all {cases} inputs")
        if branches:
            pairs = " and ".join(f"{output} on {node}" for output, node in branches.sense.items())
            line += (f"; branches of {pairs} match the {net.network_name} "
                     f"at all {checked} legal rail levels")
        return 0, line
    by_node = {}
    for node, levels in faults:
        by_node.setdefault(node, []).append(label(levels))
    text = [f"{node} floats at {', '.join(inputs)}" for node, inputs in by_node.items()]
    return 1, f"{net.cell}: FAIL: {'; '.join(text + wrong)}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.dpdn",
        description="Fail when an internal node or the foot of a DPDN (n-type) or DPUN (p-type) "
                    "connects to neither top node for a complete differential input, and, given "
                    "the cell's function.toml, when a branch differs from the drawn network.")
    parser.add_argument("cdl", nargs="+", help="cell schematic")
    parser.add_argument("--function", help="the cell's function.toml; one schematic only")
    args = parser.parse_args(argv)
    if args.function and len(args.cdl) != 1:
        parser.error("--function takes one schematic")
    worst = 0
    for path in args.cdl:
        code, line = check(path, args.function)
        print(line)
        worst = max(worst, code)
    return worst


if __name__ == "__main__":
    sys.exit(main())

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from sabl import cdl

CLOCKS = ("CLK", "CLK_N")


class DpdnError(Exception):
    pass


@dataclass
class Network:
    cell: str
    inputs: list
    devices: list
    foot: str
    top: list
    internal: list


def data_inputs(subckt):
    rails = [port for port in subckt.ports
             if subckt.directions.get(port) == "I" and port not in CLOCKS]
    for rail in rails:
        partner = rail[:-2] if rail.endswith("_N") else rail + "_N"
        if partner not in rails:
            raise DpdnError(f"input {rail} has no partner {partner}")
    return [rail for rail in rails if not rail.endswith("_N")]


def network(subckt):
    inputs = data_inputs(subckt)
    rails = set(inputs) | {name + "_N" for name in inputs}
    # A data-gated device with its drain on its source is a load dummy: it
    # connects nothing, so it is left out of the DPDN and of the sense stage.
    dummies = {d.name for d in subckt.devices if d.gate in rails and d.drain == d.source}
    devices = [d for d in subckt.devices
               if d.kind == "nmos" and d.gate in rails and d.name not in dummies]
    if not devices:
        raise DpdnError("no DPDN: no NMOS has a data input on its gate")
    nodes = {node for d in devices for node in d.channel}

    # foot
    feet = [d for d in subckt.devices
            if d.kind == "nmos" and d.gate in CLOCKS and nodes & set(d.channel)]
    foot_nodes = sorted({node for d in feet for node in d.channel if node in nodes})
    if not foot_nodes:
        raise DpdnError("no foot: no clocked NMOS touches the DPDN")
    if len(foot_nodes) > 1:
        raise DpdnError(f"{len(foot_nodes)} foot nodes ({' '.join(foot_nodes)}), expected one")
    foot = foot_nodes[0]

    # top nodes
    inside = {d.name for d in devices + feet} | dummies
    stage = [d for d in subckt.devices if d.name not in inside]
    touched = {node for d in stage for node in (d.drain, d.gate, d.source)}
    top = sorted((nodes & touched) - {foot})
    if len(top) != 2:
        raise DpdnError(f"{len(top)} top nodes ({' '.join(top) or 'none'}), expected two")

    internal = sorted(nodes - set(top) - {foot})
    return Network(subckt.name, inputs, devices, foot, top, internal)


def differential_inputs(inputs):
    for values in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def reached(devices, levels, starts):
    high = {name if value else name + "_N" for name, value in levels.items()}
    channels = [d.channel for d in devices if d.gate in high]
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
        seen = reached(net.devices, levels, net.top)
        found.extend((node, levels) for node in net.internal + [net.foot] if node not in seen)
    return found


def label(levels):
    return " ".join(f"{name}={value}" for name, value in levels.items())


def check(path):
    name = Path(path).stem
    try:
        net = network(cdl.read(path))
    except (cdl.CdlError, DpdnError) as error:
        return 2, f"{name}: cannot run: {error}"
    faults = floating(net)
    cases = 2 ** len(net.inputs)
    if not faults:
        internal = " ".join(net.internal) or "none"
        return 0, (f"{net.cell}: pass: internal nodes {internal} and foot {net.foot} reach "
                   f"{net.top[0]} or {net.top[1]} at all {cases} inputs")
    by_node = {}
    for node, levels in faults:
        by_node.setdefault(node, []).append(label(levels))
    text = "; ".join(f"{node} floats at {', '.join(inputs)}" for node, inputs in by_node.items())
    return 1, f"{net.cell}: FAIL: {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.dpdn",
        description="Fail when an internal DPDN node or the foot connects to neither top node "
                    "for a complete differential input.")
    parser.add_argument("cdl", nargs="+", help="cell schematic")
    args = parser.parse_args(argv)
    worst = 0
    for path in args.cdl:
        code, line = check(path)
        print(line)
        worst = max(worst, code)
    return worst


if __name__ == "__main__":
    sys.exit(main())

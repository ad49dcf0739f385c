import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WiringError(Exception):
    pass


def farads(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise WiringError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def capacitors(text, source="<netlist>"):
    # Net names fold to lower case as SPICE reads them; Magic writes inner nets in lower case.
    subcircuits = re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M)
    if len(subcircuits) > 1:
        raise WiringError(f"{source}: {len(subcircuits)} subcircuits ({' '.join(subcircuits)}); give one cell's netlist")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        where = f"{source}:{number}"
        if len(words) != 4:
            raise WiringError(f"{where}: a capacitor needs two nets and a value, got '{line.strip()}'")
        found.append((words[1].lower(), words[2].lower(), farads(words[3], where)))
    if not found:
        raise WiringError(f"{source}: no capacitors")
    return found


def net_total(found, net):
    net = net.lower()
    touching = [value for first, second, value in found if net in (first, second) and first != second]
    if not touching or sum(touching) <= 0:
        raise WiringError(f"no capacitance on net {net}")
    return sum(touching)


def mismatch(first, second):
    return abs(first - second) / max(first, second)


def report(path, pairs):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    found = capacitors(path.read_text(), str(path))
    lines = []
    for pair in pairs:
        nets = pair.split(":")
        if len(nets) != 2 or not all(nets):
            raise WiringError(f"a pair is NET:NET, got '{pair}'")
        values = [net_total(found, net) for net in nets]
        lines.append(f"{nets[0]}/{nets[1]}: {values[0] * 1e15:.3f} against {values[1] * 1e15:.3f} fF, "
                     f"mismatch {100 * mismatch(*values):.2f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.wiring",
        description="Sum the extracted capacitors on each net of a pair and print "
                    "|C1 - C2| / max(C1, C2). Wiring only: device capacitance is not counted.")
    parser.add_argument("netlist", help="extracted SPICE netlist, such as signoff's build/signoff/sabl/netlists/CELL.spice")
    parser.add_argument("pairs", nargs="+", metavar="NET:NET")
    args = parser.parse_args(argv)
    try:
        lines = report(args.netlist, args.pairs)
    except WiringError as error:
        print(f"cannot run: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from sabl import energy, wiring
from sabl.crosscheck import within_fraction
from sabl.characterise import function, measure
from sabl.characterise.__main__ import CharacteriseError, corner_named, corners

REPOSITORY = Path(__file__).resolve().parents[1]
CELL = "sabl_xor2n_1"
CORNER = "typ_1p20V_25C"

# LIMITS
LOAD_LIMIT = 0.10           # added energy against C VDD^2
OTHER_RAIL_LIMIT = 0.01     # cycles of the unloaded rail, against their own mean
CAPACITANCE_LIMIT = 0.10    # added capacitance against the kit's per-area and per-length values

# ADDED LOADS (F)
BOTH_RAILS = 5e-15
ONE_RAIL = 10e-15
LOADED = "Y"

# LENGTHENED WIRE
# S leaves the DPDN on Metal2 at y = 0.53 to 0.73 um and ends 0.29 um inside the cell's left edge;
# the copy carries it 2 um further left, where nothing else is drawn.
WIRE_NET = "S"
WIRE_LAYER = (10, 0)
WIRE_LAYER_NAME = "metal2"
WIRE_CENTRE = 0.63
EXTENSION = 2.0
SUBSTRATE = "VSS"


class CrosscheckError(Exception):
    pass


def comparison(name, figure, expected, limit, unit):
    verdict = "pass" if within_fraction(figure, expected, limit) else "FAIL"
    error = 100 * (figure - expected) / expected
    return verdict == "pass", (f"{verdict}  {name}: {figure:.4g} {unit} against {expected:.4g} {unit} "
                               f"({error:+.1f} %, limit {100 * limit:g} %)")


# ADDED LOADS
def split_means(result, rail):
    energies, rails, _ = result
    chosen = [value for value, moved in zip(energies, rails) if rail in moved]
    if not chosen:
        raise CrosscheckError(f"no counted cycle in which {rail} switched")
    return statistics.fmean(chosen)


def load_comparisons(bench, results, vdd):
    """Energy added by ideal capacitors: 5 fF on both rails raises every cycle by C VDD^2, because exactly
    one rail falls and is recharged; 10 fF on one rail raises only the cycles in which that rail falls."""
    base, both, one = results["base"], results["both"], results["one"]
    other = next(rail for rail in bench.pairs[0] if rail != LOADED)
    expected_both = BOTH_RAILS * vdd * vdd * 1e15
    expected_one = ONE_RAIL * vdd * vdd * 1e15
    added_both = statistics.fmean(both[0]) - statistics.fmean(base[0])
    added_one = split_means(one, LOADED) - split_means(base, LOADED)
    other_base = split_means(base, other)
    return [
        comparison("5 fF on both rails, mean energy added", added_both, expected_both, LOAD_LIMIT, "fJ"),
        comparison(f"10 fF on {LOADED}, cycles in which {LOADED} falls", added_one, expected_one, LOAD_LIMIT, "fJ"),
        comparison(f"10 fF on {LOADED}, cycles in which {other} falls", split_means(one, other), other_base,
             OTHER_RAIL_LIMIT, "fJ"),
    ]


def load_runs(header, vdd, work, jobs):
    bench = energy.setup(CELL)
    nodes = [rail.lower() for rail in bench.pairs[0]]
    runs = [energy.Run("base", False),
            energy.Run("both", False, tuple(f"Cadded_{node} {node} 0 {BOTH_RAILS}" for node in nodes)),
            energy.Run("one", False, (f"Cadded_{LOADED.lower()} {LOADED.lower()} 0 {ONE_RAIL}",))]
    results, _ = energy.run_all(bench, runs, vdd, header, energy.extracted_netlists(bench), work, jobs)
    return load_comparisons(bench, results, vdd)


# LENGTHENED WIRE
def kit_values(path, layer=WIRE_LAYER_NAME):
    """Per-area (aF/um2) and per-length (aF/um) capacitance to substrate of one metal, from Magic's
    extraction rules in the kit."""
    text = Path(path).read_text()
    found = {}
    for key in ("defaultareacap", "defaultperimeter"):
        match = re.search(rf"^\s*{key}\s+\S+\s+{layer}\s+([0-9.]+)\s*$", text, re.M)
        if not match:
            raise CrosscheckError(f"{path}: no '{key} ... {layer}' line")
        found[key] = float(match.group(1))
    return found["defaultareacap"], found["defaultperimeter"]


def lengthen(source, target, cell=CELL):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise CrosscheckError(f"{source}: no cell {cell}")
    layer = layout.layer(*WIRE_LAYER)
    wires = [shape.dbbox() for shape in top.shapes(layer).each()
             if shape.is_box() and abs(shape.dbbox().center().y - WIRE_CENTRE) < 1e-6]
    if len(wires) != 1:
        raise CrosscheckError(f"{source}: {len(wires)} Metal2 boxes centred at y = {WIRE_CENTRE} um, one expected")
    wire = wires[0]
    added = db.DBox(wire.left - EXTENSION, wire.bottom, wire.left, wire.top)
    top.shapes(layer).insert(added)
    layout.write(str(target))
    return added


def extract_copy(root, gds, cdl):
    """signoff extract on a project of one cell whose layout is the lengthened copy."""
    if root.exists():
        shutil.rmtree(root)
    (root / "signoff").mkdir(parents=True)
    (root / "gds").mkdir()
    (root / "cells").mkdir()
    shutil.copy(gds, root / "gds" / f"{CELL}.gds")
    shutil.copy(cdl, root / "cells" / f"{CELL}.cdl")
    (root / "signoff" / "lengthened.toml").write_text(
        'name = "lengthened"\nkind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\n'
        f'cells = ["{CELL}"]\nlayout = "gds/{{cell}}.gds"\nschematic = "cells/{{cell}}.cdl"\n')
    result = subprocess.run(["signoff", "extract", "signoff/lengthened.toml", CELL], cwd=root,
                            capture_output=True, text=True)
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    if result.returncode != 0 or not netlist.is_file():
        said = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        raise CrosscheckError(f"signoff extract of the lengthened copy failed: {said[-1]}")
    return netlist


def net_capacitance(text, net, to=None, source="<netlist>"):
    found = wiring.capacitors(text, source)
    if to is None:
        return wiring.net_total(found, net)
    net, to = net.lower(), to.lower()
    values = [value for first, second, value in found if {first, second} == {net, to}]
    if not values:
        raise CrosscheckError(f"{source}: no capacitor between {net} and {to}")
    return sum(values)


def wire_comparisons(original, lengthened, added, area_value, perimeter_value):
    before, after = Path(original).read_text(), Path(lengthened).read_text()
    width = added.height()
    area = added.width() * added.height()
    perimeter = 2 * added.width()     # the far end moves out; its own edge is not new
    to_substrate = (net_capacitance(after, WIRE_NET, SUBSTRATE, str(lengthened)) -
                    net_capacitance(before, WIRE_NET, SUBSTRATE, str(original))) * 1e18
    total = (net_capacitance(after, WIRE_NET, source=str(lengthened)) -
             net_capacitance(before, WIRE_NET, source=str(original))) * 1e18
    per_length = width * area_value + 2 * perimeter_value
    return [
        comparison(f"{WIRE_NET} to substrate, drawn area {area:.3f} um2 and perimeter {perimeter:.2f} um",
             to_substrate, area * area_value + perimeter * perimeter_value, CAPACITANCE_LIMIT, "aF"),
        comparison(f"{WIRE_NET} whole, {EXTENSION:g} um of {width:.2f} um Metal2", total, EXTENSION * per_length,
             CAPACITANCE_LIMIT, "aF"),
    ]


def wire_runs(work):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosscheckError("PDK_ROOT is not set")
    rules = Path(pdk_root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
    area_value, perimeter_value = kit_values(rules)
    gds = REPOSITORY / "build" / "gds" / f"{CELL}.gds"
    original = REPOSITORY / "build" / "extracted" / f"{CELL}.spice"
    for path in (gds, original):
        if not path.is_file():
            raise CrosscheckError(f"{path}: no such file; make extract writes it")
    work.mkdir(parents=True, exist_ok=True)
    added = lengthen(gds, work / f"{CELL}.gds")
    lengthened = extract_copy(work / "project", work / f"{CELL}.gds", REPOSITORY / "cells" / CELL / f"{CELL}.cdl")
    return wire_comparisons(original, lengthened, added, area_value, perimeter_value)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.energy_crosscheck",
        description=f"Cross-checks of the energy bench on {CELL} at {CORNER}: ideal loads added to the rails, "
                    "and the extracted capacitance of a Metal2 wire lengthened in a copy of the layout.")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    work = REPOSITORY / "build" / "energy_crosscheck"
    try:
        corner = corner_named(corners(), CORNER)
        header = energy.corner_header(corner, work / "header.spice")
        results = wire_runs(work / "wire")
        results += load_runs(header, corner["vdd"], work / "loads", args.jobs)
        if not results:
            raise CrosscheckError("no comparison was made")
    except (CrosscheckError, CharacteriseError, energy.EnergyError, function.FunctionError,
            measure.MeasureError, wiring.WiringError, OSError) as error:
        print(f"cannot run: {error}", file=sys.stderr)
        return 1
    for _, text in results:
        print(text)
    return 0 if all(passed for passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())

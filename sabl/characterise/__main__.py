import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sabl.characterise import deck, function, measure, plan

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIGURATION = REPOSITORY / "signoff" / "sabl.toml"
LIMITS = REPOSITORY / "signoff" / "sabl.limits.toml"


class CharacteriseError(Exception):
    pass


# CORNERS AND CELLS
def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    return {entry["name"]: entry for entry in entries}


def library_cells(configuration=CONFIGURATION):
    with open(configuration, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


# ONE RUN
def spiceinit(workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    text = (Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (workdir / ".spiceinit").write_text(text + "set num_threads=1\n")


def simulate(workdir, deck_text):
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    (workdir / "deck.sp").write_text(deck_text)
    data = workdir / "data.txt"
    data.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env,
                            capture_output=True, text=True)
    (workdir / "ngspice.log").write_text(result.stdout + result.stderr)
    seconds = time.monotonic() - started
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors or not data.is_file():
        raise CharacteriseError(f"{workdir}: ngspice exit {result.returncode}"
                                f"{'; ' + errors[0] if errors else ''}; see ngspice.log")
    return data, seconds


def arc_vectors(copies, outputs):
    vectors = []
    for copy in copies:
        vectors += [f"v({copy.node(port)})" for port in outputs]
        vectors.append(f"i(v{copy.node('vdd')})")
    return vectors


def state_vectors(copies, inputs):
    vectors = []
    for copy in copies:
        vectors.append(f"i(v{copy.node('vdd')})")
        vectors += [f"i(v{copy.node(port)})" for port in inputs]
    return vectors


# TABLES
def worst_tables(cycles, copies, figures):
    """Each table entry is the largest over the arc's side states; the side state of the largest
    delay is kept for the report."""
    tables = {}
    worst_side = {}
    for copy in copies:
        i, j = deck.SLEWS.index(copy.slew), deck.LOADS.index(copy.load)
        for cycle in cycles:
            for key, value in figures[(copy.name, cycle.index)].items():
                table = tables.setdefault(key, [[None] * len(deck.LOADS) for _ in deck.SLEWS])
                if table[i][j] is None or value > table[i][j]:
                    table[i][j] = value
                    if key.startswith("cell_"):
                        worst_side[(key, i, j)] = cycle.side
    for key, table in tables.items():
        if any(value is None for row in table for value in row):
            raise CharacteriseError(f"{cycles[0].label}: {key} lacks grid points")
    return tables, sorted({function.state_text(side) for side in worst_side.values()})


def decks(cell, corner, netlist):
    cell_function = function.load(REPOSITORY / "cells" / cell)
    sequence, copies = plan.arc_copies(cell_function)
    states = plan.state_copies(cell_function)
    outputs, inputs = cell_function.outputs, cell_function.inputs
    arc_deck = deck.deck(cell, corner, netlist, copies, inputs, outputs, plan.end_time(sequence),
                         arc_vectors(copies, outputs), "data.txt")
    state_deck = deck.deck(cell, corner, netlist, states, inputs, outputs, deck.STATES_END,
                           state_vectors(states, inputs), "data.txt")
    return cell_function, sequence, copies, states, arc_deck, state_deck


def measure_run(cell_function, sequence, copies, states, arc_data, state_data, vdd):
    outputs, inputs = cell_function.outputs, cell_function.inputs
    time_ns, waves = measure.read_data(arc_data, arc_vectors(copies, outputs))
    figures = {}
    for copy in copies:
        for position, cycle in enumerate(sequence):
            if not cycle.measured:
                continue
            following = sequence[position + 1].edge if position + 1 < len(sequence) else cycle.end
            where = f"copy {copy.name} ({copy.label}), cycle {cycle.index}"
            figures[(copy.name, cycle.index)] = measure.finite(
                measure.cycle_figures(cycle, copy, time_ns, waves, vdd, outputs, following), where)
    arc_results = []
    for arc in cell_function.arcs():
        members = [cycle for cycle in sequence if cycle.measured
                   and (cycle.output, cycle.related) == (arc.output, arc.related)]
        tables, sides = worst_tables(members, copies, figures)
        arc_results.append({"output": arc.output, "related": arc.related, "sense": arc.sense,
                            "worst_side_states": sides, "tables": tables})
    time_ns, waves = measure.read_data(state_data, state_vectors(states, inputs))
    leakage, capacitance = [], {}
    for copy in states:
        where = f"copy {copy.name} ({copy.label})"
        if copy.kind == "leakage":
            value = measure.finite({"leakage": measure.leakage_power(copy, time_ns, waves, vdd, inputs)},
                                   where)["leakage"]
            leakage.append({"when": function.when_text(dict(copy.side)), "value": value})
        else:
            capacitance[copy.related] = measure.finite(measure.pin_capacitance(copy, time_ns, waves, vdd),
                                                       where)
    return {"arcs": arc_results, "leakage": leakage, "capacitance": capacitance}


def run_cell(cell, corner, netlists, out):
    netlist = Path(netlists) / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no such file; run signoff extract first")
    workdir = Path(out) / cell / corner["name"]
    cell_function, sequence, copies, states, arc_deck, state_deck = decks(cell, corner, netlist)
    arc_data, arc_seconds = simulate(workdir / "arcs", arc_deck)
    state_data, state_seconds = simulate(workdir / "states", state_deck)
    result = measure_run(cell_function, sequence, copies, states, arc_data, state_data, corner["vdd"])
    result.update({
        "cell": cell,
        "corner": corner,
        "slews": list(deck.SLEWS),
        "loads": list(deck.LOADS),
        "copies": len(copies),
        "cycles": len(sequence),
        "seconds": round(arc_seconds + state_seconds, 1),
        "generator": "python -m sabl.characterise",
    })
    (workdir.parent / f"{corner['name']}.json").write_text(json.dumps(result, indent=1) + "\n")
    return cell, corner["name"], len(copies), arc_seconds, state_seconds


def main(argv=None):
    all_corners = corners()
    parser = argparse.ArgumentParser(prog="python -m sabl.characterise",
                                     description="batched ngspice characterisation of extracted cells")
    parser.add_argument("cells", nargs="*", help="default: the library's cells in signoff/sabl.toml")
    parser.add_argument("--corner", action="append", choices=sorted(all_corners))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at once; default: the cores this process may use")
    args = parser.parse_args(argv)
    cells = args.cells or library_cells()
    names = args.corner or list(all_corners)
    jobs = [(cell, all_corners[name]) for cell in cells for name in names]
    failures = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_cell, cell, corner, args.netlists, args.out): (cell, corner["name"])
                   for cell, corner in jobs}
        for future, (cell, name) in futures.items():
            try:
                _, _, count, arc_seconds, state_seconds = future.result()
                print(f"{cell} {name}: {count} arc copies, arcs {arc_seconds:.1f} s, "
                      f"leakage and capacitance {state_seconds:.1f} s")
            except (CharacteriseError, measure.MeasureError, function.FunctionError, ValueError) as error:
                failures += 1
                print(f"{cell} {name}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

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
EVALUATION = ("cell_fall", "fall_transition")


def worst_tables(entries, label):
    """Each table entry is the largest over its entries, one (slew, load, side state, figures) a
    measured cycle; the side state of the largest delay is kept for the report."""
    tables = {}
    worst_side = {}
    for slew, load, side, figures in entries:
        i, j = deck.SLEWS.index(slew), deck.LOADS.index(load)
        for key, value in figures.items():
            table = tables.setdefault(key, [[None] * len(deck.LOADS) for _ in deck.SLEWS])
            if table[i][j] is None or value > table[i][j]:
                table[i][j] = value
                if key.startswith("cell_"):
                    worst_side[(key, i, j)] = side
    for key, table in tables.items():
        if any(value is None for row in table for value in row):
            raise CharacteriseError(f"{label}: {key} lacks grid points")
    return tables, sorted({function.state_text(side) for side in worst_side.values()})


def cycle_entries(data, measured, copies, vdd, outputs):
    """Figures of each (cycle, copy, following) of one run, as table entries by (output, related)."""
    time_ns, waves = measure.read_data(data, arc_vectors(copies, outputs))
    entries = {}
    for cycle, copy, following in measured:
        where = f"copy {copy.name} ({copy.label}), cycle {cycle.index}"
        figures = measure.finite(
            measure.cycle_figures(cycle, copy, time_ns, waves, vdd, outputs, following), where)
        entries.setdefault((cycle.output, cycle.related), []).append((copy.slew, copy.load, cycle.side, figures))
    return entries


# RUNS OF ONE CELL AND CORNER
class CellRuns:
    def __init__(self, cell, corner, netlists, out):
        netlist = Path(netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"{netlist}: no such file; run signoff extract first")
        self.cell, self.corner = cell, corner
        self.workdir = Path(out) / cell / corner["name"]
        self.function = function.load(REPOSITORY / "cells" / cell)
        self.sequence, self.copies = plan.arc_copies(self.function)
        self.states = plan.state_copies(self.function)
        self.first = {}
        for cycle, copy in plan.first_copies(self.function):
            self.first.setdefault(f"first_{cycle.kind}", []).append((cycle, copy))
        outputs, inputs = self.function.outputs, self.function.inputs
        self.decks = {"arcs": deck.deck(cell, corner, netlist, self.copies, inputs, outputs,
                                        plan.end_time(self.sequence), arc_vectors(self.copies, outputs),
                                        "data.txt")}
        for name, pairs in self.first.items():
            copies = [copy for _, copy in pairs]
            self.decks[name] = deck.deck(cell, corner, netlist, copies, inputs, outputs,
                                         max(cycle.end for cycle, _ in pairs),
                                         arc_vectors(copies, outputs), "data.txt")
        self.decks["states"] = deck.deck(cell, corner, netlist, self.states, inputs, outputs,
                                         deck.STATES_END, state_vectors(self.states, inputs), "data.txt")

    def measure(self, data):
        vdd = self.corner["vdd"]
        outputs, inputs = self.function.outputs, self.function.inputs
        followings = [after.edge for after in self.sequence[1:]] + [self.sequence[-1].end]
        running = [(cycle, copy, following) for copy in self.copies
                   for cycle, following in zip(self.sequence, followings) if cycle.measured]
        entries = cycle_entries(data["arcs"], running, self.copies, vdd, outputs)
        first_entries = {}
        for name, pairs in self.first.items():
            copies = [copy for _, copy in pairs]
            measured = cycle_entries(data[name], [(cycle, copy, cycle.end) for cycle, copy in pairs],
                                     copies, vdd, outputs)
            for key, found in measured.items():
                first_entries.setdefault(key, []).extend(
                    (slew, load, side, {figure: figures[figure] for figure in EVALUATION})
                    for slew, load, side, figures in found)
        arc_results = []
        for arc in self.function.arcs():
            key = (arc.output, arc.related)
            label = f"{self.cell} {arc.related} to {arc.output}"
            tables, sides = worst_tables(entries.get(key, []) + first_entries.get(key, []), label)
            result = {"output": arc.output, "related": arc.related, "sense": arc.sense,
                      "worst_side_states": sides, "tables": tables}
            if key in first_entries:
                result["first_evaluation"] = worst_tables(first_entries[key], label)[0]
            arc_results.append(result)
        time_ns, waves = measure.read_data(data["states"], state_vectors(self.states, inputs))
        leakage, capacitance = [], {}
        for copy in self.states:
            where = f"copy {copy.name} ({copy.label})"
            if copy.kind == "leakage":
                value = measure.finite({"leakage": measure.leakage_power(copy, time_ns, waves, vdd, inputs)},
                                       where)["leakage"]
                leakage.append({"when": function.when_text(dict(copy.side)), "value": value})
            else:
                capacitance[copy.related] = measure.finite(measure.pin_capacitance(copy, time_ns, waves, vdd),
                                                           where)
        return {"arcs": arc_results, "leakage": leakage, "capacitance": capacitance}

    def write(self, data, seconds):
        result = self.measure(data)
        result.update({
            "cell": self.cell,
            "corner": self.corner,
            "slews": list(deck.SLEWS),
            "loads": list(deck.LOADS),
            "copies": len(self.copies),
            "first_evaluation_copies": sum(len(pairs) for pairs in self.first.values()),
            "cycles": len(self.sequence),
            "seconds": round(sum(seconds.values()), 1),
            "generator": "python -m sabl.characterise",
        })
        (self.workdir.parent / f"{self.corner['name']}.json").write_text(json.dumps(result, indent=1) + "\n")

    def summary(self, seconds):
        first = sum(len(pairs) for pairs in self.first.values())
        text = f"{self.cell} {self.corner['name']}: {len(self.copies)} arc copies, arcs {seconds['arcs']:.1f} s"
        if first:
            runs = ", ".join(f"{name.removeprefix('first_')} {seconds[name]:.1f} s" for name in self.first)
            text += f", {first} first-evaluation copies ({runs})"
        return text + f", leakage and capacitance {seconds['states']:.1f} s"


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
    failures = 0
    prepared = []
    for cell in cells:
        for name in names:
            try:
                prepared.append(CellRuns(cell, all_corners[name], args.netlists, args.out))
            except (CharacteriseError, function.FunctionError, ValueError) as error:
                failures += 1
                print(f"{cell} {name}: {error}", file=sys.stderr)
    # Every ngspice run goes into one pool, largest decks first, so the long XOR runs start at once.
    order = sorted(((len(text), index, name) for index, cell_runs in enumerate(prepared)
                    for name, text in cell_runs.decks.items()), reverse=True)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(index, name): pool.submit(simulate, prepared[index].workdir / name,
                                              prepared[index].decks[name])
                   for _, index, name in order}
        for index, cell_runs in enumerate(prepared):
            try:
                results = {name: futures[(index, name)].result() for name in cell_runs.decks}
                data = {name: result[0] for name, result in results.items()}
                seconds = {name: result[1] for name, result in results.items()}
                cell_runs.write(data, seconds)
                print(cell_runs.summary(seconds))
            except (CharacteriseError, measure.MeasureError, function.FunctionError, ValueError) as error:
                failures += 1
                print(f"{cell_runs.cell} {cell_runs.corner['name']}: {error}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

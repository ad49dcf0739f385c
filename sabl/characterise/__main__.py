import argparse
import json
import os
import subprocess
import sys
import threading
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


def corner_named(found, name):
    if name not in found:
        raise CharacteriseError(f"no corner {name} in the limits file")
    return found[name]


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
def evaluation_figures(edge):
    """The figures a first evaluation keeps: the delay and transition of the output leaving its spacer."""
    return (f"cell_{edge}", f"{edge}_transition")


EVALUATION = evaluation_figures("fall")
# A first-evaluation probe that comes within this fraction of the running-clock table sends its cycle
# to the whole grid. On the XOR's whole grids an inner point lay up to 0.4 % (cell_fall) and 2.2 %
# (fall_transition) above its cycle's largest corner, and at every inner point of the two cycles that
# the rule leaves at their corners (A_N to Y and to Y_N) the first evaluation stayed under the table.
PROBE_MARGIN = 0.005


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
        if cycle.alone:
            figures = {figure: figures[figure] for figure in evaluation_figures(cycle.evaluation)}
        entries.setdefault((cycle.output, cycle.related), []).append((copy.slew, copy.load, cycle.side, figures))
    return entries


def merged(*groups):
    entries = {}
    for group in groups:
        for key, found in group.items():
            entries.setdefault(key, []).extend(found)
    return entries


def running_table(entries):
    """(output, related) -> (slew, load) -> figure -> the largest running-clock value over side states."""
    table = {}
    for key, found in entries.items():
        for slew, load, _, figures in found:
            point = table.setdefault(key, {}).setdefault((slew, load), {})
            for figure, value in figures.items():
                point[figure] = max(value, point.get(figure, value))
    return table


def full_grid(probes, running, margin=PROBE_MARGIN, figures_kept=EVALUATION):
    """Cycles, as (output, related, side), at least one of whose first-evaluation probes reaches within
    margin of the running-clock table in one of figures_kept; only these can raise an entry between the
    probes."""
    wanted = set()
    for key, found in probes.items():
        for slew, load, side, figures in found:
            point = running.get(key, {}).get((slew, load))
            if point is None:
                raise CharacteriseError(f"{key[1]} to {key[0]}: no running-clock entry at slew {slew} ns, "
                                        f"load {load} pF")
            for figure in figures_kept:
                if figure not in point or figure not in figures:
                    raise CharacteriseError(f"{key[1]} to {key[0]}: no {figure} at slew {slew} ns, load {load} pF")
                if figures[figure] >= (1 - margin) * point[figure]:
                    wanted.add((key[0], key[1], side))
    return wanted


def arc_results(cell_function, running, first):
    """Liberty arcs from the running-clock entries and the first-evaluation entries: every table entry is
    the larger of the two."""
    results = []
    for arc in cell_function.arcs():
        key = (arc.output, arc.related)
        label = f"{cell_function.cell} {arc.related} to {arc.output}"
        tables, sides = worst_tables(running.get(key, []) + first.get(key, []), label)
        results.append({"output": arc.output, "related": arc.related, "sense": arc.sense,
                        "worst_side_states": sides, "tables": tables})
    return results


# RUNS OF ONE CELL AND CORNER
class CellRuns:
    def __init__(self, cell, corner, netlists, out):
        self.netlist = Path(netlists) / f"{cell}.spice"
        if not self.netlist.is_file():
            raise CharacteriseError(f"{self.netlist}: no such file; run signoff extract first")
        self.cell, self.corner = cell, corner
        self.workdir = Path(out) / cell / corner["name"]
        self.function = function.load(REPOSITORY / "cells" / cell)
        self.sequence, self.copies = plan.arc_copies(self.function)
        self.states = plan.state_copies(self.function)
        self.probes = plan.first_copies(self.function)
        self.full_grid = set()
        outputs, inputs = self.function.outputs, self.function.inputs
        # One arcs run per slew: the XOR's five copies of one slew ran in an eighth of the time of all
        # 25, whose edges at five slews all set time points, so the five runs cost about 60 % of one.
        self.arc_groups = {f"arcs_{index}": [copy for copy in self.copies if copy.slew == slew]
                           for index, slew in enumerate(deck.SLEWS)}
        end = plan.end_time(self.sequence)
        self.arc_step = deck.FLIP_FLOP_ARC_STEP if self.function.style == function.FLIP_FLOP else deck.MAX_STEP
        self.decks = {name: deck.deck(cell, corner, self.netlist, copies, inputs, outputs, end,
                                      arc_vectors(copies, outputs), "data.txt", max_step=self.arc_step)
                      for name, copies in self.arc_groups.items()}
        self.rest_groups = {}
        if self.probes:
            self.decks["first_probes"] = self.first_deck(self.probes)
        self.state_groups = {"states": self.states}
        states_end = deck.STATES_END
        if self.function.style == function.FLIP_FLOP:
            states_end = deck.MOVES_END
            self.state_groups = {"held": [copy for copy in self.states if copy.kind == "leakage"],
                                 "states": [copy for copy in self.states if copy.kind != "leakage"]}
            self.decks["held"] = deck.deck(cell, corner, self.netlist, self.state_groups["held"], inputs, outputs,
                                           deck.HELD_END, state_vectors(self.state_groups["held"], inputs),
                                           "data.txt", max_step=deck.HELD_STEP)
        self.decks["states"] = deck.deck(cell, corner, self.netlist, self.state_groups["states"], inputs, outputs,
                                         states_end, state_vectors(self.state_groups["states"], inputs), "data.txt")
        self.running = None

    @property
    def rest(self):
        return [pair for pairs in self.rest_groups.values() for pair in pairs]

    @property
    def name(self):
        return f"{self.cell} {self.corner['name']}"

    def first_deck(self, pairs):
        copies = [copy for _, copy in pairs]
        outputs = self.function.outputs
        return deck.deck(self.cell, self.corner, self.netlist, copies, self.function.inputs, outputs,
                         max(cycle.second_edge for cycle, _ in pairs), arc_vectors(copies, outputs), "data.txt")

    def running_entries(self, data):
        if self.running is None:
            followings = [after.edge for after in self.sequence[1:]] + [self.sequence[-1].end]
            found = []
            for name, copies in self.arc_groups.items():
                measured = [(cycle, copy, following) for copy in copies
                            for cycle, following in zip(self.sequence, followings) if cycle.measured]
                found.append(cycle_entries(data[name], measured, copies, self.corner["vdd"],
                                           self.function.outputs))
            self.running = merged(*found)
        return self.running

    def first_entries(self, data, pairs):
        copies = [copy for _, copy in pairs]
        return cycle_entries(data, [(cycle, copy, cycle.second_edge) for cycle, copy in pairs], copies,
                             self.corner["vdd"], self.function.outputs)

    def follow_up(self, data):
        """Names of the runs, one a cycle, of the other grid points for every cycle whose probes need them."""
        if not self.probes:
            return []
        probes = self.first_entries(data["first_probes"], self.probes)
        self.full_grid = full_grid(probes, running_table(self.running_entries(data)),
                                   figures_kept=evaluation_figures(self.function.evaluation_edge))
        for index, cycle in enumerate(sorted(self.full_grid)):
            pairs = plan.first_copies(self.function, plan.other_points(), {cycle})
            self.rest_groups[f"first_rest_{index}"] = pairs
            self.decks[f"first_rest_{index}"] = self.first_deck(pairs)
        return list(self.rest_groups)

    def arc_tables(self, data):
        first = {}
        if self.probes:
            first = merged(self.first_entries(data["first_probes"], self.probes),
                           *[self.first_entries(data[name], pairs) for name, pairs in self.rest_groups.items()])
        return arc_results(self.function, self.running_entries(data), first)

    def state_figures(self, data):
        vdd = self.corner["vdd"]
        inputs = self.function.inputs
        leakage, capacitance = [], {}
        for name, copies in self.state_groups.items():
            time_ns, waves = measure.read_data(data[name], state_vectors(copies, inputs))
            for copy in copies:
                where = f"copy {copy.name} ({copy.label})"
                if copy.kind == "leakage":
                    entry = {"when": function.when_text(dict(copy.side))}
                    if copy.window_end is None:
                        power = measure.leakage_power(copy, time_ns, waves, vdd, inputs)
                    else:
                        power = measure.leakage_power(copy, time_ns, waves, vdd, inputs, copy.window_end,
                                                      deck.HELD_WINDOW)
                        entry["window_ns"] = [copy.window_end - deck.HELD_WINDOW, copy.window_end]
                    entry["value"] = measure.finite({"leakage": power}, where)["leakage"]
                    leakage.append(entry)
                else:
                    capacitance[copy.related] = measure.finite(measure.pin_capacitance(copy, time_ns, waves, vdd),
                                                               where)
        return leakage, capacitance

    def measure(self, data):
        leakage, capacitance = self.state_figures(data)
        return {"arcs": self.arc_tables(data), "leakage": leakage, "capacitance": capacitance}

    def cycles_text(self, cycles):
        return [f"{related} to {output}, {function.state_text(side)}" for output, related, side in sorted(cycles)]

    def write(self, data, seconds):
        result = self.measure(data)
        probed = {(cycle.output, cycle.related, cycle.side) for cycle, _ in self.probes}
        result.update({
            "cell": self.cell,
            "corner": self.corner,
            "slews": list(deck.SLEWS),
            "loads": list(deck.LOADS),
            "copies": len(self.copies),
            "first_evaluation": {"probe_copies": len(self.probes), "other_copies": len(self.rest),
                                 "whole_grid": self.cycles_text(self.full_grid),
                                 "probes_only": self.cycles_text(probed - self.full_grid)},
            "cycles": len(self.sequence),
            "seconds": {name: round(value, 1) for name, value in seconds.items()},
            "generator": "python -m sabl.characterise",
        })
        (self.workdir.parent / f"{self.corner['name']}.json").write_text(json.dumps(result, indent=1) + "\n")

    def summary(self, seconds):
        arcs = sum(seconds[name] for name in self.arc_groups)
        text = f"{self.name}: {len(self.copies)} arc copies in {len(self.arc_groups)} runs {arcs:.1f} s"
        if self.probes:
            rest = sum(seconds[name] for name in self.rest_groups)
            text += (f", first evaluation {len(self.probes)} probe copies {seconds['first_probes']:.1f} s, "
                     f"{len(self.rest)} more for {len(self.full_grid)} of {len(self.probes) // len(plan.PROBES)} "
                     f"cycles {rest:.1f} s")
        if "held" in seconds:
            text += f", leakage {seconds['held']:.1f} s, capacitance {seconds['states']:.1f} s"
            return text
        return text + f", leakage and capacitance {seconds['states']:.1f} s"


# SCHEDULE
class Progress:
    """Prints each ngspice run as it starts and ends; make would otherwise hold every line to the end."""

    def __init__(self):
        self.lock = threading.Lock()
        self.started = self.finished = 0

    def run(self, cell_runs, name):
        with self.lock:
            self.started += 1
            print(f"started {cell_runs.name} {name} (run {self.started})", flush=True)
        try:
            data, seconds = simulate(cell_runs.workdir / name, cell_runs.decks[name])
        except CharacteriseError:
            with self.lock:
                print(f"failed {cell_runs.name} {name}", flush=True)
            raise
        with self.lock:
            self.finished += 1
            print(f"finished {cell_runs.name} {name} in {seconds:.1f} s ({self.finished} of {self.started} "
                  f"started runs done)", flush=True)
        return data, seconds


def characterise_cell(cell_runs, futures, pool, progress):
    """Waits for a cell's first runs, adds the first-evaluation follow-up where the probes need it, and
    writes the cell's tables."""
    results = {name: future.result() for name, future in futures.items()}
    follow_up = {name: pool.submit(progress.run, cell_runs, name)
                 for name in cell_runs.follow_up({name: result[0] for name, result in results.items()})}
    results.update({name: future.result() for name, future in follow_up.items()})
    data = {name: result[0] for name, result in results.items()}
    seconds = {name: result[1] for name, result in results.items()}
    cell_runs.write(data, seconds)
    return cell_runs.summary(seconds)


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
    # Every ngspice run goes into one pool, largest decks first, so the long XOR runs start at once;
    # follow-up runs join the queue as their cells' first runs end.
    order = sorted(((len(text), index, name) for index, cell_runs in enumerate(prepared)
                    for name, text in cell_runs.decks.items()), reverse=True)
    progress = Progress()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool, \
            ThreadPoolExecutor(max_workers=max(1, len(prepared))) as drivers:
        futures = {}
        for _, index, name in order:
            futures.setdefault(index, {})[name] = pool.submit(progress.run, prepared[index], name)
        cells_done = [(cell_runs, drivers.submit(characterise_cell, cell_runs, futures.get(index, {}), pool,
                                                 progress))
                      for index, cell_runs in enumerate(prepared)]
        for cell_runs, done in cells_done:
            try:
                print(done.result(), flush=True)
            except (CharacteriseError, measure.MeasureError, function.FunctionError, ValueError) as error:
                failures += 1
                print(f"{cell_runs.name}: {error}", file=sys.stderr, flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

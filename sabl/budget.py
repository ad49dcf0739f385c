import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]

# ALLOWANCES (s)
# The plan's "Build and time budget": nine cells and the block on two cores.
BASE = "install, tests, layouts, extraction, cross-checks"
CHARACTERISATION = "characterisation, two corners"
BLOCK = "block: place and route both ways, STA, gate-level run, pin access"
DRAWN = "signoff: drawn checks, arcs, routed"
SPEC = "signoff: spec benches"
FAULTS = "signoff: faults"
ALLOWANCES = {BASE: 240, CHARACTERISATION: 900, BLOCK: 480, DRAWN: 600, SPEC: 720, FAULTS: 360}
TOTAL_ALLOWANCE = 3300

# PLANNED LIBRARY
# Nine cells, of which only sabl_buf_1 is static; each has an energy bench and the kit's xor2 one
# more. Three faults run signoff's checks (load, swap, the AND-NAND's moved device); the moved
# device's second entry is a DPDN command of seconds.
PLANNED_CELLS = 9
PLANNED_STATIC = 1
PLANNED_BENCHES = PLANNED_CELLS + 1
PLANNED_FAULTS = 3
CORES = 2

# MAKE STEPS
FIXED_STEPS = ("install", "tests", "crosscheck", "energy crosscheck")
PER_CELL_STEPS = ("layouts", "extract", "liberty", "verilog")
KNOWN_STEPS = FIXED_STEPS + PER_CELL_STEPS + ("characterise", "flipflop", "signoff")
# The flip-flop's setup, hold and pulse-width bench counts as characterisation; the plan has one flip-flop.
FLIP_FLOPS = ("sabl_dff_1",)

STEP = re.compile(r"^=== (?P<step>[a-z][a-z ]*[a-z]): (?P<seconds>\d+) s$")
CHECK = re.compile(r"^(?P<verdict>PASS|FAIL|OPEN)\s+(?P<check>[a-z]+)\s+.*, (?P<seconds>\d+) s$")


class BudgetError(Exception):
    pass


# LOG
def read_log(text):
    """Seconds of each make step and of each signoff check in a make check log."""
    steps, checks = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("=== ") and line.endswith(" s"):
            match = STEP.match(line)
            if not match or match.group("step") not in KNOWN_STEPS:
                raise BudgetError(f"line {number}: cannot read the step time '{line}'")
            if match.group("step") in steps:
                raise BudgetError(f"line {number}: a second time for step {match.group('step')}")
            steps[match.group("step")] = int(match.group("seconds"))
            continue
        match = CHECK.match(line)
        if match:
            if match.group("check") in checks:
                raise BudgetError(f"line {number}: a second time for signoff check {match.group('check')}")
            checks[match.group("check")] = int(match.group("seconds"))
    if not steps:
        raise BudgetError("no step times")
    return steps, checks


def library(configuration):
    with open(configuration, "rb") as handle:
        found = tomllib.load(handle)
    benches = [entry for entry in found.get("bench", []) if "sabl.energy" in entry.get("command", "")]
    cells, faults = found["library"]["cells"], found.get("fault", [])
    if not cells or not benches or not faults:
        raise BudgetError(f"{configuration}: {len(cells)} cells, {len(benches)} energy benches and {len(faults)} "
                          f"faults; the projection scales from each")
    return cells, len(benches), len(faults)


def characterisation_seconds(folder, cells):
    """CPU seconds of every ngspice run of each cell, over its corners, and whether the cell is static."""
    found = {}
    for cell in cells:
        paths = sorted(Path(folder, cell).glob("*.json"))
        if not paths:
            raise BudgetError(f"{folder}/{cell}: no characterisation")
        total, static = 0.0, True
        for path in paths:
            try:
                result = json.loads(path.read_text())
                seconds = result["seconds"]
                total += sum(float(value) for value in seconds.values())
            except (ValueError, KeyError, TypeError, AttributeError) as error:
                raise BudgetError(f"{path}: no run times ({error})") from None
            static = static and "first_probes" not in seconds
        found[cell] = (total, static)
    return found


# ROWS
def rows(steps, checks, cells, benches, faults, characterised):
    """(row, measured s or None, allowance s, projection for nine cells s or None)"""
    scale = PLANNED_CELLS / len(cells)
    table = []
    base_parts = [steps.get(step) for step in FIXED_STEPS + PER_CELL_STEPS]
    if any(part is None for part in base_parts):
        table.append((BASE, None, ALLOWANCES[BASE], None))
    else:
        fixed = sum(steps[step] for step in FIXED_STEPS)
        per_cell = sum(steps[step] for step in PER_CELL_STEPS)
        table.append((BASE, fixed + per_cell, ALLOWANCES[BASE], fixed + per_cell * scale))
    projection = None
    if characterised:
        sense = [total for total, static in characterised.values() if not static]
        static = [total for total, static in characterised.values() if static]
        if sense and static:
            projection = (max(sense) * (PLANNED_CELLS - PLANNED_STATIC) + max(static) * PLANNED_STATIC) / CORES
    measured = steps.get("characterise")
    if any(cell in FLIP_FLOPS for cell in cells):
        bench = steps.get("flipflop")
        measured = None if measured is None or bench is None else measured + bench
        projection = None if projection is None or bench is None else projection + bench
    table.append((CHARACTERISATION, measured, ALLOWANCES[CHARACTERISATION], projection))
    table.append((BLOCK, None, ALLOWANCES[BLOCK], None))
    # signoff runs its checks side by side, so their times add up to more than its own; each row takes
    # the share of signoff's time that its checks' times give it.
    signoff = steps.get("signoff")
    together = sum(checks.values())
    if signoff is None or "spec" not in checks or "faults" not in checks or together <= 0:
        table += [(DRAWN, None, ALLOWANCES[DRAWN], None), (SPEC, None, ALLOWANCES[SPEC], None),
                  (FAULTS, None, ALLOWANCES[FAULTS], None)]
    else:
        spec = signoff * checks["spec"] / together
        fault_runs = signoff * checks["faults"] / together
        drawn = signoff - spec - fault_runs
        table += [(DRAWN, drawn, ALLOWANCES[DRAWN], drawn * scale),
                  (SPEC, spec, ALLOWANCES[SPEC], spec / benches * PLANNED_BENCHES),
                  (FAULTS, fault_runs, ALLOWANCES[FAULTS], fault_runs / faults * PLANNED_FAULTS)]
    return table


def seconds_text(value):
    return "not run" if value is None else f"{value:.0f} s"


def report(table, cores):
    lines = [f"=== time budget: this run on {cores} cores; allowances for nine cells and the block on two cores",
             f"{'step':<68} {'measured':>9} {'allowance':>9} {'nine cells':>10}"]
    measured_total = projected_total = 0.0
    complete = True
    for row, measured, allowance, projection in table:
        if row == BLOCK:
            lines.append(f"{row:<68} {'not built':>9} {allowance:>7} s {'not built':>10}")
            continue
        flag = "  over" if projection is not None and projection > allowance else ""
        lines.append(f"{row:<68} {seconds_text(measured):>9} {allowance:>7} s {seconds_text(projection):>10}{flag}")
        if measured is None or projection is None:
            complete = False
        else:
            measured_total += measured
            projected_total += projection
    if complete:
        flag = "  over" if projected_total + ALLOWANCES[BLOCK] > TOTAL_ALLOWANCE else ""
        lines.append(f"{'total, with the block at its allowance':<68} {measured_total:>7.0f} s "
                     f"{TOTAL_ALLOWANCE:>7} s {projected_total + ALLOWANCES[BLOCK]:>8.0f} s{flag}")
    else:
        lines.append("total: not every step ran, so no projection")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sabl.budget",
        description="Each make check step's time beside its allowance, and the projection for nine cells.")
    parser.add_argument("log", help="the output of make check")
    parser.add_argument("--configuration", default=str(REPOSITORY / "signoff" / "sabl.toml"))
    parser.add_argument("--characterisation", default=str(REPOSITORY / "build" / "characterise"))
    args = parser.parse_args(argv)
    try:
        steps, checks = read_log(Path(args.log).read_text())
        cells, benches, faults = library(args.configuration)
        characterised = characterisation_seconds(args.characterisation, cells) if "characterise" in steps else {}
        table = rows(steps, checks, cells, benches, faults, characterised)
    except (BudgetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"python -m sabl.budget: {error}", file=sys.stderr)
        return 1
    print(report(table, len(os.sched_getaffinity(0))))
    return 0


if __name__ == "__main__":
    sys.exit(main())

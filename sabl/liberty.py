import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from sabl.characterise import function
from sabl.layout import template

REPOSITORY = Path(__file__).resolve().parents[1]
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# The flip-flop bench writes BENCH/CELL/CORNER.json with these figures (ns), per D rail and edge.
BENCH_FIGURES = (("setup", "rise"), ("hold", "fall"))


class LibertyError(Exception):
    pass


# CHECKS ON THE MEASUREMENTS
def number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: '{value}' is not a number")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {value} is not above zero")
    return float(value)


def grid(table, slews, loads, where, positive=True):
    if not isinstance(table, list) or len(table) != len(slews) or \
            any(not isinstance(row, list) or len(row) != len(loads) for row in table):
        raise LibertyError(f"{where}: the table is not {len(slews)} by {len(loads)}")
    return [[number(value, where, positive) for value in row] for row in table]


def field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise LibertyError(f"{where}: no {key}")
    return record[key]


# FLIP-FLOP BENCH FIGURES
def bench_figures(figures, cell_function, where):
    """The bench's setup and hold per D rail, its least CLK pulse widths and its least period, checked;
    setup and hold may be negative, pulse widths may not, and the period may not be under their sum."""
    checked = {}
    for kind, edge in BENCH_FIGURES:
        rails = field(figures, kind, where)
        checked[kind] = {}
        for port in cell_function.data:
            value = field(field(rails, port, f"{where} {kind}"), edge, f"{where} {kind} {port}")
            checked[kind][port] = number(value, f"{where} {kind} {port} {edge}", positive=False)
    widths = field(figures, "min_pulse_width", where)
    checked["min_pulse_width"] = {level: number(field(widths, level, f"{where} min_pulse_width"),
                                                f"{where} min_pulse_width {level}")
                                  for level in ("high", "low")}
    period = number(field(figures, "min_period", where), f"{where} min_period")
    widths = sum(checked["min_pulse_width"].values())
    if period < widths - 1e-9:
        raise LibertyError(f"{where} min_period: {period:g} ns is under the least high and low times together, "
                           f"{widths:g} ns")
    checked["min_period"] = period
    return checked


def read_bench(folder, cell, corner_name):
    path = Path(folder) / cell / f"{corner_name}.json"
    if not path.is_file():
        raise LibertyError(f"{path}: no such file; run the flip-flop bench (python -m sabl.flipflop)")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not isinstance(figures, dict):
        raise LibertyError(f"{path}: holds no figures")
    return figures


def constraints(figures, cell_function, port):
    """Setup and hold of one D rail against the sampling edge: a rail rising is its own value arriving;
    a rail falling, read as one signal, is the partner rail's value arriving, and so takes the partner's
    figure. The hold of a rail is its valid level returning to the spacer."""
    partner = cell_function.partner(port)
    own = {"setup": "rise", "hold": "fall"}
    found = {}
    for kind, edge in own.items():
        other = "fall" if edge == "rise" else "rise"
        found[kind] = {edge: figures[kind][port], other: figures[kind][partner]}
    return found


# TEXT
def values_text(table, indent):
    rows = [", ".join(f"{value:.6g}" for value in row) for row in table]
    inner = f", \\\n{indent}  ".join(f'"{row}"' for row in rows)
    return f"{indent}values ( \\\n{indent}  {inner} \\\n{indent});"


def table_group(kind, template_name, table, indent):
    return [f"{indent}{kind} ({template_name}) {{", values_text(table, indent + "  "), f"{indent}}}"]


def index_text(values):
    return ", ".join(f"{value:g}" for value in values)


STYLE_NOTES = {
    "n-type": ["/* n-type cells: RZ inputs low in precharge; evaluation delays and fall transitions are the",
               "   larger of a running clock and the first evaluation after a long precharge. */"],
    "p-type": ["/* p-type cells: clock pin CLK_N, RO inputs high in predischarge; evaluation delays and rise",
               "   transitions are the larger of a running clock and the first evaluation after a long",
               "   predischarge. */"],
    "flip-flop": ["/* flip-flops: the RZ pair D, D_N is sampled at the falling edge of CLK; Q and Q_N are RZ, one",
                  "   of them rising after CLK rises and both low again after CLK falls. Their delays and rise",
                  "   transitions are the larger of a running clock and the first rise after a long CLK low.",
                  "   Setup, hold, the least CLK pulse widths and the least period come from the flip-flop",
                  "   bench. The cell holds no node statically: leakage is measured 10 us after the state was",
                  "   set with CLK low, and 1 us after it with an output high, which the slave holds only that",
                  "   long. */"],
}


def header(name, corner, slews, loads, styles):
    notes = [line for style in STYLE_NOTES if style in styles for line in STYLE_NOTES[style]]
    return [
        f"/* {name}: SABL cells for IHP SG13G2 at {corner['name']} */",
        "/* Generated by python -m sabl.liberty from the tables of python -m sabl.characterise,",
        "   which simulates the netlists of `signoff extract` in ngspice. Do not edit; run make lib. */",
        *notes,
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.003;",
        "  default_input_pin_cap : 0.003;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {slews[-1]:g};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner['temp']:g};",
        f"  nom_voltage : {corner['vdd']:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner['temp']:g};",
        f"    voltage : {corner['vdd']:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(slews)}");',
        f'    index_2 ("{index_text(loads)}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_text(slews)}");',
        f'    index_2 ("{index_text(loads)}");',
        "  }",
    ]


def cell_area(cell):
    path = REPOSITORY / "cells" / cell / f"{cell}.toml"
    if not path.is_file():
        raise LibertyError(f"{path}: no such file; the area comes from the placement description's sites")
    with open(path, "rb") as handle:
        sites = int(tomllib.load(handle)["sites"])
    return round(sites * template.SITE * template.HEIGHT, 4)


def table_edge(kind):
    """The output edge a table times: cell_rise and rise_transition time the rise."""
    return kind.split("_")[1] if kind.startswith("cell_") else kind.split("_")[0]


def scalar_group(kind, value, indent):
    return [f"{indent}{kind} (scalar) {{", f'{indent}  values ("{value:.6g}");', f"{indent}}}"]


def constraint_lines(cell_function, port, figures):
    edge = "falling" if cell_function.sampling_edge == "fall" else "rising"
    lines = []
    for kind, values in constraints(figures, cell_function, port).items():
        lines += ["      timing () {", f'        related_pin : "{cell_function.clock}";',
                  f"        timing_type : {kind}_{edge};"]
        for level in ("rise", "fall"):
            lines += scalar_group(f"{level}_constraint", values[level], "        ")
        lines.append("      }")
    return lines


def cell_lines(result, cell_function, area, slews, loads, bench=None):
    cell = cell_function.cell
    flip_flop = cell_function.style == function.FLIP_FLOP
    lines = [f"  cell ({cell}) {{", f"    area : {area:g};"]
    leakage = field(result, "leakage", cell)
    if not isinstance(leakage, list) or not leakage:
        raise LibertyError(f"{cell}: no leakage states")
    states = []
    for entry in leakage:
        when = field(entry, "when", f"{cell} leakage")
        value = number(field(entry, "value", f"{cell} leakage {when}"), f"{cell} leakage {when}")
        states.append((when, value))
    lines.append(f"    cell_leakage_power : {sum(value for _, value in states) / len(states):.6g};")
    for when, value in states:
        lines += ["    leakage_power () {", f"      value : {value:.6g};", f'      when : "{when}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if flip_flop:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{cell_function.clocked_on.text}";',
                  f'      next_state : "{cell_function.next_state.text}";', "    }"]
    capacitance = field(result, "capacitance", cell)
    for port in cell_function.inputs:
        where = f"{cell} pin {port}"
        entry = field(capacitance, port, cell)
        rise = number(field(entry, "rise", where), where)
        fall = number(field(entry, "fall", where), where)
        lines += [f"    pin ({port}) {{", "      direction : input;"]
        if flip_flop and port == cell_function.clock:
            lines.append("      clock : true;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {slews[-1]:g};"]
        if flip_flop and port == cell_function.clock:
            lines += [f"      min_pulse_width_{level} : {value:.6g};"
                      for level, value in bench["min_pulse_width"].items()]
            lines.append(f"      min_period : {bench['min_period']:.6g};")
        elif flip_flop:
            lines += constraint_lines(cell_function, port, bench)
        lines.append("    }")
    arcs = field(result, "arcs", cell)
    described = {(arc.output, arc.related): arc for arc in cell_function.arcs()}
    edges = {key: arc.edges for key, arc in described.items()}
    expected = set(edges)
    found = {(field(arc, "output", cell), field(arc, "related", cell)) for arc in arcs}
    if found != expected:
        missing = ", ".join(f"{related} to {output}" for output, related in sorted(expected - found))
        raise LibertyError(f"{cell}: the measurements lack the arcs {missing or '(none)'} "
                           f"or hold others")
    for output in cell_function.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f'      function : "{cell_function.liberty_function(output)}";',
                  f"      max_capacitance : {loads[-1]:g};"]
        power_lines = []
        for arc in arcs:
            if arc["output"] != output:
                continue
            where = f"{cell} {arc['related']} to {output}"
            tables = field(arc, "tables", where)
            sense = field(arc, "sense", where)
            timing_kinds = [kind for kind in TIMING_TABLES if kind in tables]
            if not timing_kinds or len(timing_kinds) % 2:
                raise LibertyError(f"{where}: delay and transition tables do not come in pairs")
            timed = sorted(kind.split("_")[1] for kind in timing_kinds if kind.startswith("cell_"))
            wanted = edges[(output, arc["related"])]
            if timed != sorted(wanted) or \
                    sorted(kind for kind in timing_kinds if kind.endswith("_transition")) != \
                    sorted(f"{edge}_transition" for edge in wanted):
                raise LibertyError(f"{where}: the tables are {', '.join(timing_kinds)}; the cell's function "
                                   f"times the output's {' and '.join(wanted)}")
            # A clock edge's arc takes its sense from its timing type, so only a combinational arc states one.
            for timing_type, group_edges in cell_function.timing_groups(described[(output, arc["related"])]):
                lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
                if timing_type == "combinational":
                    lines.append(f"        timing_sense : {sense};")
                lines.append(f"        timing_type : {timing_type};")
                for kind in timing_kinds:
                    if table_edge(kind) in group_edges:
                        lines += table_group(kind, "delay_5x5",
                                             grid(tables[kind], slews, loads, f"{where} {kind}"), "        ")
                lines.append("      }")
            power_kinds = [kind for kind in POWER_TABLES if kind in tables]
            if [kind.split("_")[0] for kind in power_kinds] != \
                    [kind.split("_")[1] for kind in timing_kinds if kind.startswith("cell_")]:
                raise LibertyError(f"{where}: the energy tables do not match the delay tables")
            power_lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            for kind in power_kinds:
                power_lines += table_group(kind, "energy_5x5",
                                           grid(tables[kind], slews, loads, f"{where} {kind}", positive=False),
                                           "        ")
            power_lines.append("      }")
        lines += power_lines
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner_name, results, functions, benches=None):
    """benches: the flip-flop bench's figures by cell, for every flip-flop among the cells."""
    benches = benches or {}
    if not results:
        raise LibertyError(f"{corner_name}: no measurements")
    first = results[0]
    slews = [number(value, "slew index") for value in field(first, "slews", "measurements")]
    loads = [number(value, "load index") for value in field(first, "loads", "measurements")]
    # The pin limits are the last index entries, so each index must rise strictly.
    for label, index in (("slew", slews), ("load", loads)):
        if any(after <= before for before, after in zip(index, index[1:])):
            raise LibertyError(f"the {label} index {index_text(index)} does not increase")
    corner = field(first, "corner", "measurements")
    for result in results:
        if result.get("slews") != first["slews"] or result.get("loads") != first["loads"] or \
                result.get("corner") != corner:
            raise LibertyError(f"{result.get('cell')}: measured on another grid or corner")
    name = f"sabl_{corner_name}"
    lines = header(name, corner, slews, loads, {cell_function.style for cell_function in functions})
    for result, cell_function in zip(results, functions):
        bench = None
        if cell_function.style == function.FLIP_FLOP:
            cell = cell_function.cell
            if cell not in benches:
                raise LibertyError(f"{cell}: no figures from the flip-flop bench at {corner_name}")
            bench = bench_figures(benches[cell], cell_function, f"{cell} flip-flop bench at {corner_name}")
        lines += cell_lines(result, cell_function, cell_area(cell_function.cell), slews, loads, bench)
    lines.append("}")
    return "\n".join(lines) + "\n"


def read_results(folder, cells, corner_name):
    results = []
    for cell in cells:
        path = Path(folder) / cell / f"{corner_name}.json"
        if not path.is_file():
            raise LibertyError(f"{path}: no such file; run python -m sabl.characterise")
        try:
            results.append(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path}: {error}") from None
        if results[-1].get("cell") != cell:
            raise LibertyError(f"{path}: holds {results[-1].get('cell')}, not {cell}")
    return results


def main(argv=None):
    from sabl.characterise.__main__ import corners, library_cells
    parser = argparse.ArgumentParser(prog="python -m sabl.liberty")
    parser.add_argument("cells", nargs="*", help="default: the library's cells in signoff/sabl.toml")
    parser.add_argument("--measurements", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--flipflop", default="build/flipflop",
                        help="the flip-flop bench's figures, FOLDER/CELL/CORNER.json")
    args = parser.parse_args(argv)
    cells = args.cells or library_cells()
    try:
        functions = [function.load(REPOSITORY / "cells" / cell) for cell in cells]
        flip_flops = [cell_function.cell for cell_function in functions if cell_function.style == function.FLIP_FLOP]
        Path(args.out).mkdir(parents=True, exist_ok=True)
        for corner_name in corners():
            benches = {cell: read_bench(args.flipflop, cell, corner_name) for cell in flip_flops}
            text = library_text(corner_name, read_results(args.measurements, cells, corner_name), functions,
                                benches)
            path = Path(args.out) / f"sabl_{corner_name}.lib"
            path.write_text(text)
            print(f"wrote {path}")
    except (LibertyError, function.FunctionError) as error:
        print(f"python -m sabl.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

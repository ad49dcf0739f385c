import argparse
import re
import sys
from pathlib import Path

from sabl.characterise import function

REPOSITORY = Path(__file__).resolve().parents[1]
SOURCE_LIBERTY = "lib/sabl_typ_1p20V_25C.lib"
# Specify delays come from this table point of the typical Liberty: the second slew (0.05 ns) and
# the fourth load (0.0115 pF, four sg13g2_inv_1 inputs).
SLEW_INDEX = 1
LOAD_INDEX = 3
TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class VerilogError(Exception):
    pass


# LIBERTY READER
def tokens(text):
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"cannot read the Liberty at '{text[position:position + 30]}'")
        comment, string, symbol, continuation, word = match.groups()
        position = match.end()
        if comment or continuation:
            continue
        yield string[1:-1] if string else (symbol or word)


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.repeated = set()
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def value(self, name):
        """An attribute given at most once in this group, or None."""
        if name in self.repeated:
            raise VerilogError(f"{self.kind} ({', '.join(self.names)}): {name} given more than once")
        return self.attributes.get(name)


def parse_liberty(text):
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise VerilogError("the Liberty ends early")
        token = stream[position]
        if expected and token != expected:
            raise VerilogError(f"the Liberty has '{token}' where '{expected}' belongs")
        position += 1
        return token

    def peek():
        if position >= len(stream):
            raise VerilogError("the Liberty ends early")
        return stream[position]

    def statement(parent):
        word = take()
        token = take()
        if token == ":":
            value = take()
            take(";")
            if word in parent.attributes:
                parent.repeated.add(word)
            parent.attributes[word] = value
            return
        if token != "(":
            raise VerilogError(f"the Liberty has '{token}' after {word}")
        names = []
        while peek() != ")":
            item = take()
            if item != ",":
                names.append(item)
        take(")")
        if position < len(stream) and stream[position] == "{":
            take("{")
            group = Group(word, names)
            while peek() != "}":
                statement(group)
            take("}")
            parent.groups.append(group)
        else:
            if position < len(stream) and stream[position] == ";":
                take(";")
            if word in parent.attributes:
                parent.repeated.add(word)
            parent.attributes[word] = names

    root = Group("root", [])
    while position < len(stream):
        statement(root)
    libraries = root.find("library")
    if len(libraries) != 1:
        raise VerilogError("the Liberty holds no single library group")
    return libraries[0]


def table_value(group, slew_index, load_index):
    rows = group.attributes.get("values")
    if not rows:
        raise VerilogError(f"{group.kind} has no values")
    try:
        return float(rows[slew_index].split(",")[load_index])
    except (IndexError, ValueError):
        raise VerilogError(f"{group.kind} has no entry {slew_index + 1}, {load_index + 1}") from None


def liberty_cell(library, cell):
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise VerilogError(f"the Liberty has no cell {cell}")
    return groups[0]


def liberty_delays(library, cell):
    """(related, output) -> {'rise': ns, 'fall': ns} at the stated table point; a flip-flop's output takes
    its rise from the rising_edge group and its fall from the falling_edge group."""
    delays = {}
    for pin in liberty_cell(library, cell).find("pin"):
        for timing in pin.find("timing"):
            found = {edge: timing.find(f"cell_{edge}") for edge in ("rise", "fall")}
            if not any(found.values()):
                continue
            related = timing.attributes.get("related_pin")
            entry = delays.setdefault((related, pin.names[0]), {})
            for edge, tables in found.items():
                if tables:
                    entry[edge] = table_value(tables[0], SLEW_INDEX, LOAD_INDEX)
    return delays


def scalar_value(group, where):
    rows = group.attributes.get("values")
    try:
        value, = rows
        return float(value)
    except (TypeError, ValueError):
        raise VerilogError(f"{where} is not one number") from None


def liberty_limits(library, cell):
    """Setup and hold of each data pin against its clock edge, the least clock pulse widths and the least
    period: (kind, pin, edge) -> ns, with kind setup, hold, width or period, a width's edge high or low and
    a period's cycle."""
    limits = {}
    for pin in liberty_cell(library, cell).find("pin"):
        name = pin.names[0]
        wanted = {f"min_pulse_width_{level}": ("width", name, level) for level in ("high", "low")}
        wanted["min_period"] = ("period", name, "cycle")
        for attribute, key in wanted.items():
            value = pin.attributes.get(attribute)
            if value is not None:
                try:
                    limits[key] = float(value)
                except ValueError:
                    raise VerilogError(f"{cell} pin {name}: {attribute} '{value}' is not a number") from None
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "")
            match = re.fullmatch(r"(setup|hold)_(rising|falling)", kind)
            if not match:
                continue
            for edge in ("rise", "fall"):
                groups = timing.find(f"{edge}_constraint")
                if len(groups) != 1:
                    raise VerilogError(f"{cell} pin {name}: {kind} has no single {edge}_constraint")
                limits[(match.group(1), name, edge)] = scalar_value(groups[0], f"{cell} pin {name} {kind} {edge}")
    return limits


# VERILOG TEXT
def verilog_expression(text):
    return re.sub(r"\s+", " ", text).strip()


def delay_text(entry):
    if set(entry) == {"rise", "fall"}:
        return f"({entry['rise']:.4f}, {entry['fall']:.4f})"
    (edge, value), = entry.items()
    return f"{value:.4f}"


def rail_pairs(cell_function):
    """Output pairs (NAME, NAME_N); each pair has its own sense amplifier and decides on its own."""
    outputs = cell_function.outputs
    pairs = [(output, f"{output}_N") for output in outputs if f"{output}_N" in outputs]
    unpaired = set(outputs) - {output for pair in pairs for output in pair}
    if unpaired:
        raise VerilogError(f"{cell_function.cell}: output {', '.join(sorted(unpaired))} has no partner rail")
    return pairs


def clocked_model(cell_function):
    """Rails of an n-type cell, or of a p-type cell as its dual: an n-type rail is 1 at the spacer and
    falls while CLK is high once its branch conducts; a p-type rail is 0 at the spacer and rises while
    CLK_N is low once its branch conducts on the falling RO rails."""
    clock = cell_function.clock
    ntype = cell_function.style == "n-type"
    spacer = "1'b1" if ntype else "1'b0"
    precharging, evaluating = ("1'b0", "1'b1") if ntype else ("1'b1", "1'b0")
    rails = {output: f"{output.lower()}_rail" for output in cell_function.outputs}
    branches = {output: verilog_expression(cell_function.texts[output]) for output in cell_function.outputs}
    lines = [f"  reg {', '.join(rails.values())};", ""]
    if ntype:
        lines += ["  // PRECHARGE, THEN EACH PAIR DECIDES ONCE",
                  "  // While its branch or the clock is unknown, a rail that may fall goes to x rather than",
                  "  // holding the spacer, so that an unset input shows downstream."]
    else:
        lines += ["  // PREDISCHARGE, THEN EACH PAIR DECIDES ONCE",
                  "  // Each branch is written on the falling rails of the RO inputs. While its branch or the",
                  "  // clock is unknown, a rail that may rise goes to x rather than holding the spacer, so",
                  "  // that an unset input shows downstream."]
    lines += ["  always @* begin", f"    if ({clock} === {precharging}) begin"]
    lines += [f"      {rail} = {spacer};" for rail in rails.values()]
    lines.append(f"    end else if ({clock} === {evaluating}) begin")
    for pair in rail_pairs(cell_function):
        at_spacer = " && ".join(f"{rails[output]} === {spacer}" for output in pair)
        lines.append(f"      if ({at_spacer}) begin")
        lines += [f"        {rails[output]} = {'~' if ntype else ''}({branches[output]});" for output in pair]
        lines.append("      end")
    lines.append("    end else begin")
    lines += [f"      if ({rail} !== {spacer} || ({branches[output]}) !== 1'b0) {rail} = 1'bx;"
              for output, rail in rails.items()]
    lines += ["    end", "  end", ""]
    lines += [f"  assign {output} = {rail};" for output, rail in rails.items()]
    return lines


def flip_flop_model(cell_function):
    """The two stages as the transistors run them. While CLK is low the master decides once, as soon as D
    has exactly one valid rail, and holds that decision; at the rising edge the slave takes it as the ff
    group's IQ and IQN and the master returns to its spacer. Each output is its Liberty function of CLK
    and that state. Both rails high race in the master, and an unknown rail may make it decide either
    way, so both give x; so does an unknown CLK once the run has set it."""
    clock = cell_function.clock
    decisions = []
    for state in cell_function.legal_states():
        if cell_function.complete(state):
            condition = " && ".join(f"{port} === 1'b{level}" for port, level in state.items())
            decisions.append((condition, cell_function.captured(state)))
    spacer = " && ".join(f"{port} === 1'b0" for port in cell_function.data)
    lines = ["  reg master, master_n, IQ, IQN, clock_low, clock_set;", "",
             "  // POWER-UP AT THE SPACER",
             f"  // Both stages start at the spacer. The first step of {clock} from x to 0 starts an evaluation of",
             "  // the master, as in the transistors, so the first rising edge releases the D valid then.",
             "  initial begin", "    master = 1'b0;", "    master_n = 1'b0;", "    IQ = 1'b0;", "    IQN = 1'b0;",
             "    clock_set = 1'b0;", "  end", "",
             "  // MASTER: DECIDES ONCE WHILE CLK IS LOW",
             "  always @* begin",
             f"    if ({clock} === 1'b0 && master === 1'b0 && master_n === 1'b0) begin"]
    keyword = "if"
    for condition, captured in decisions:
        lines += [f"      {keyword} ({condition}) begin",
                  f"        master = 1'b{captured['IQ']};", f"        master_n = 1'b{captured['IQN']};", "      end"]
        keyword = "else if"
    lines += [f"      else if (!({spacer})) begin", "        master = 1'bx;", "        master_n = 1'bx;", "      end",
              f"    end else if ({clock} !== 1'b0 && {clock} !== 1'b1 && clock_set && !({spacer})) begin",
              "      master = 1'bx;", "      master_n = 1'bx;", "    end",
              "  end", "",
              "  // SLAVE: TAKES THE MASTER AT THE RISING EDGE",
              f"  always @({clock}) begin",
              f"    if ({clock} === 1'b1 && clock_low !== 1'b0) begin",
              "      IQ = master;", "      IQN = master_n;", "      master = 1'b0;", "      master_n = 1'b0;",
              "    end",
              f"    clock_low = {clock} === 1'b0 ? 1'b1 : {clock} === 1'b1 ? 1'b0 : 1'bx;",
              f"    if ({clock} === 1'b0 || {clock} === 1'b1) clock_set = 1'b1;",
              "  end", ""]
    lines += [f"  assign {output} = {verilog_expression(cell_function.texts[output])};"
              for output in cell_function.outputs]
    return lines


def limit_lines(cell_function, limits):
    """$setuphold of each data rail's two edges against the sampling edge, $width of both clock phases and
    $period between sampling edges."""
    clock = cell_function.clock
    sampling = "negedge" if cell_function.sampling_edge == "fall" else "posedge"
    lines = []
    for port in cell_function.data:
        for edge, event in (("rise", "posedge"), ("fall", "negedge")):
            setup, hold = (limits.get((kind, port, edge)) for kind in ("setup", "hold"))
            if setup is None or hold is None:
                raise VerilogError(f"{cell_function.cell}: the Liberty has no setup and hold of {port} {edge}")
            lines.append(f"    $setuphold({sampling} {clock}, {event} {port}, {setup:.4f}, {hold:.4f});")
    for level, event in (("high", "posedge"), ("low", "negedge")):
        width = limits.get(("width", clock, level))
        if width is None:
            raise VerilogError(f"{cell_function.cell}: the Liberty has no min_pulse_width_{level} on {clock}")
        lines.append(f"    $width({event} {clock}, {width:.4f});")
    period = limits.get(("period", clock, "cycle"))
    if period is None:
        raise VerilogError(f"{cell_function.cell}: the Liberty has no min_period on {clock}")
    lines.append(f"    $period({sampling} {clock}, {period:.4f});")
    return lines


def module_text(cell_function, delays, liberty_name, limits=None):
    cell = cell_function.cell
    ports = cell_function.inputs + cell_function.outputs
    lines = [
        f"// {cell}: generated by python -m sabl.verilog from cells/{cell}/function.toml and the delays",
        f"// of {liberty_name} at slew index {SLEW_INDEX + 1} and load index {LOAD_INDEX + 1}. Run make views to rewrite.",
        "`timescale 1ns / 1ps",
        "",
        f"module {cell} ({', '.join(ports)});",
        f"  input {', '.join(cell_function.inputs)};",
        f"  output {', '.join(cell_function.outputs)};",
        "",
    ]
    if cell_function.style in function.CLOCKED:
        lines += clocked_model(cell_function)
    elif cell_function.style == function.FLIP_FLOP:
        lines += flip_flop_model(cell_function)
    else:
        lines += [f"  assign {output} = {verilog_expression(cell_function.texts[output])};"
                  for output in cell_function.outputs]
    lines += ["", "  specify"]
    for output in cell_function.outputs:
        for related in cell_function.inputs:
            if (related, output) in delays:
                lines.append(f"    ({related} => {output}) = {delay_text(delays[(related, output)])};")
    if cell_function.style == function.FLIP_FLOP and limits is not None:
        lines += limit_lines(cell_function, limits)
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


# SPECIFY AGAINST LIBERTY
SPECIFY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*(\([^)]*\)|[^;]+);")


def specify_body(verilog_text):
    body = re.search(r"\bspecify\b(.*?)\bendspecify\b", verilog_text, re.S)
    if not body:
        raise VerilogError("no specify block")
    return body.group(1)


def specify_delays(verilog_text):
    delays = {}
    for related, output, value in SPECIFY.findall(specify_body(verilog_text)):
        numbers = [float(item) for item in value.strip("() ").split(",")]
        delays[(related, output)] = numbers
    return delays


SETUPHOLD = re.compile(r"\$setuphold\s*\(\s*(?:posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,"
                       r"\s*([^,;]+),\s*([^,;)]+)\)\s*;")
WIDTH = re.compile(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*([^,;)]+)\)\s*;")
PERIOD = re.compile(r"\$period\s*\(\s*(?:posedge|negedge)\s+(\w+)\s*,\s*([^,;)]+)\)\s*;")


def specify_limits(verilog_text):
    """(kind, pin, edge) -> ns of the $setuphold, $width and $period checks, keyed as liberty_limits keys
    them."""
    body = specify_body(verilog_text)
    limits = {}
    try:
        for _, event, pin, setup, hold in SETUPHOLD.findall(body):
            edge = "rise" if event == "posedge" else "fall"
            limits[("setup", pin, edge)], limits[("hold", pin, edge)] = float(setup), float(hold)
        for event, pin, width in WIDTH.findall(body):
            limits[("width", pin, "high" if event == "posedge" else "low")] = float(width)
        for pin, period in PERIOD.findall(body):
            limits[("period", pin, "cycle")] = float(period)
    except ValueError as error:
        raise VerilogError(f"a timing check's limit is not a number: {error}") from None
    return limits


def limit_mismatches(verilog_text, library, cell, tolerance):
    stated = liberty_limits(library, cell)
    written = specify_limits(verilog_text)
    problems = []
    for key in sorted(set(stated) | set(written)):
        kind, pin, edge = key
        check = f"{kind} of {pin} {edge}"
        if key not in written:
            problems.append(f"{check} is in Liberty but not in specify")
        elif key not in stated:
            problems.append(f"{check} is in specify but not in Liberty")
        elif abs(stated[key] - written[key]) > tolerance:
            problems.append(f"{check} is {written[key]} in specify, {stated[key]} in Liberty")
    return problems


def specify_mismatches(verilog_text, library, cell, tolerance=5e-5):
    """Each specify delay and timing check against its Liberty entry; every difference, missing or extra
    entry is listed."""
    stated = liberty_delays(library, cell)
    written = specify_delays(verilog_text)
    problems = limit_mismatches(verilog_text, library, cell, tolerance)
    for key in sorted(set(stated) | set(written)):
        related, output = key
        path = f"({related} => {output})"
        if key not in written:
            problems.append(f"{path} is in Liberty but not in specify")
            continue
        if key not in stated:
            problems.append(f"{path} is in specify but not in Liberty")
            continue
        entry = stated[key]
        expected = [entry["rise"], entry["fall"]] if set(entry) == {"rise", "fall"} else list(entry.values())
        if len(expected) != len(written[key]) or \
                any(abs(a - b) > tolerance for a, b in zip(expected, written[key])):
            problems.append(f"{path} is {written[key]} in specify, {expected} in Liberty")
    return problems


def main(argv=None):
    from sabl.characterise.__main__ import library_cells
    parser = argparse.ArgumentParser(prog="python -m sabl.verilog")
    parser.add_argument("cells", nargs="*", help="default: the library's cells in signoff/sabl.toml")
    parser.add_argument("--liberty", default=SOURCE_LIBERTY)
    parser.add_argument("--out", default="build/verilog", help="folder for the written models")
    parser.add_argument("--check", action="store_true",
                        help="compare each committed cells/NAME/NAME.v with the Liberty instead")
    args = parser.parse_args(argv)
    try:
        library = parse_liberty(Path(args.liberty).read_text())
        failures = 0
        for cell in args.cells or library_cells():
            cell_function = function.load(REPOSITORY / "cells" / cell)
            if args.check:
                path = REPOSITORY / "cells" / cell / f"{cell}.v"
                problems = specify_mismatches(path.read_text(), library, cell)
                for problem in problems:
                    print(f"{cell}: {problem}", file=sys.stderr)
                failures += bool(problems)
                print(f"{cell}: {len(problems)} specify delays differ from {args.liberty}")
                continue
            limits = liberty_limits(library, cell) if cell_function.style == function.FLIP_FLOP else None
            text = module_text(cell_function, liberty_delays(library, cell), args.liberty, limits)
            Path(args.out).mkdir(parents=True, exist_ok=True)
            (Path(args.out) / f"{cell}.v").write_text(text)
            print(f"wrote {Path(args.out) / f'{cell}.v'}")
    except (VerilogError, function.FunctionError, OSError) as error:
        print(f"python -m sabl.verilog: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

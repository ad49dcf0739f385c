import itertools
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sabl import verilog
from sabl.characterise import function
from sabl.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "sabl_typ_1p20V_25C.lib"
CELLS = ("sabl_buf_1", "sabl_xor2n_1")
SEQUENCES = ROOT / "tests" / "cases" / "verilog_xor2n_sequences.toml"
STEP_NS = 2


@pytest.fixture(scope="module")
def library():
    return verilog.parse_liberty(TYPICAL.read_text())


def model(cell):
    return (ROOT / "cells" / cell / f"{cell}.v").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_each_specify_delay_is_its_liberty_entry(library, cell):
    assert verilog.specify_mismatches(model(cell), library, cell) == []


@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_is_what_the_writer_gives(library, cell):
    cell_function = function.load(ROOT / "cells" / cell)
    text = verilog.module_text(cell_function, verilog.liberty_delays(library, cell), verilog.SOURCE_LIBERTY)
    assert text == model(cell)


def test_stated_point_is_the_second_slew_and_fourth_load(library):
    cell, = library.find("cell", "sabl_xor2n_1")
    pin, = cell.find("pin", "Y")
    clock, = [timing for timing in pin.find("timing") if timing.attributes["related_pin"] == "CLK"]
    fall = clock.find("cell_fall")[0].attributes["values"][1].split(",")[3]
    assert verilog.specify_delays(model("sabl_xor2n_1"))[("CLK", "Y")][1] == pytest.approx(float(fall), abs=5e-5)


@pytest.mark.parametrize("path", ["(CLK => Y)", "(B_N => Y_N)"])
def test_a_mismatched_delay_fails(library, path):
    text = model("sabl_xor2n_1")
    # a planted shift of 1 ps on the first delay of one path
    pattern = re.escape(path) + r" = \(?(\d+\.\d+)"
    match = re.search(pattern, text)
    assert match
    shifted = f"{float(match.group(1)) + 0.001:.4f}"
    planted = text[:match.start(1)] + shifted + text[match.end(1):]
    problems = verilog.specify_mismatches(planted, library, "sabl_xor2n_1")
    assert len(problems) == 1 and problems[0].startswith(path)


def test_a_missing_and_an_extra_path_fail(library):
    text = model("sabl_buf_1")
    dropped = "\n".join(line for line in text.splitlines() if "(A => Y_N)" not in line)
    assert verilog.specify_mismatches(dropped, library, "sabl_buf_1") == \
        ["(A => Y_N) is in Liberty but not in specify"]
    extra = text.replace("  endspecify", "    (A => Y) = (0.1000, 0.1000);\n  endspecify")
    assert verilog.specify_mismatches(extra, library, "sabl_buf_1") == \
        ["(A => Y) is in specify but not in Liberty"]


def test_model_without_specify_fails(library):
    text = model("sabl_buf_1").replace("specify", "").replace("endspecify", "")
    with pytest.raises(VerilogError, match="no specify"):
        verilog.specify_mismatches(text, library, "sabl_buf_1")


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (a) { area : 1; }", "ends early"),
    ("library (x) { cell (a) { area ; 1; } }", "has ';' after area"),
    ("cell (a) { area : 1; }", "no single library"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(VerilogError, match=message):
        verilog.parse_liberty(text)


def test_cell_missing_from_liberty_fails(library):
    with pytest.raises(VerilogError, match="no cell sabl_none_1"):
        verilog.liberty_delays(library, "sabl_none_1")


def test_check_command_fails_on_a_mismatched_copy(tmp_path):
    text = TYPICAL.read_text()
    marker = "        cell_fall (delay_5x5) {\n          values ( \\\n"
    first = text.index(marker) + len(marker)
    row_start = text.index("\n", first) + 1
    row_end = text.index("\n", row_start)
    row = text[row_start:row_end]
    numbers = row.strip().strip('",\\ ').split(", ")
    numbers[3] = f"{float(numbers[3]) * 1.1:.6g}"
    planted = text[:row_start] + row.replace(row.strip().strip(' \\').rstrip(','),
                                             '"' + ", ".join(numbers) + '"') + text[row_end:]
    copy = tmp_path / "typ.lib"
    copy.write_text(planted)
    # the cells that the committed Liberty holds
    good = subprocess.run([sys.executable, "-m", "sabl.verilog", *CELLS, "--check", "--liberty", str(TYPICAL)],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    bad = subprocess.run([sys.executable, "-m", "sabl.verilog", *CELLS, "--check", "--liberty", str(copy)],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "differ" in bad.stdout and "in specify" in bad.stderr


@pytest.mark.parametrize("shift, fails", [(0.00004, False), (0.00006, True)])
def test_specify_tolerance_is_half_a_written_digit(library, shift, fails):
    text = model("sabl_buf_1")
    match = re.search(r"\(A => Y_N\) = \((\d+\.\d+)", text)
    entry = verilog.liberty_delays(library, "sabl_buf_1")[("A", "Y_N")]["rise"]
    planted = text[:match.start(1)] + f"{entry + shift:.5f}" + text[match.end(1):]
    assert bool(verilog.specify_mismatches(planted, library, "sabl_buf_1")) == fails


# SIMULATION IN ICARUS
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the model tests need Icarus Verilog")
    return path


def simulate(folder, models, inputs, outputs, instances, steps):
    """Each step sets the inputs it names; every output is read STEP_NS later as 0, 1, x or z."""
    lines = ["`timescale 1ns / 1ps", "module bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};", *instances, "  initial begin"]
    for number, step in enumerate(steps):
        lines += [f"    {port} = 1'b{level};" for port, level in step.items()]
        lines.append(f'    #{STEP_NS} $display("step {number}{" %b" * len(outputs)}", {", ".join(outputs)});')
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "models.v").write_text("".join(models))
    (folder / "bench.v").write_text("\n".join(lines))
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(folder / "bench.vvp"),
                               str(folder / "models.v"), str(folder / "bench.v")], capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("step ")]
    assert [int(row[1]) for row in rows] == list(range(len(steps))), run.stdout
    return [dict(zip(outputs, row[2:])) for row in rows]


def written(library, cell):
    cell_function = function.load(ROOT / "cells" / cell)
    return cell_function, verilog.module_text(cell_function, verilog.liberty_delays(library, cell),
                                              verilog.SOURCE_LIBERTY)


def simulate_cell(folder, cell_function, text, steps):
    ports = ", ".join(f".{port}({port})" for port in cell_function.inputs + cell_function.outputs)
    return simulate(folder, [text], cell_function.inputs, cell_function.outputs,
                    [f"  {cell_function.cell} model ({ports});"], steps)


def settled(logic, state):
    """0 or 1 where every setting of the unknown inputs gives that level, else x."""
    unknown = [port for port, level in state.items() if level not in "01"]
    found = set()
    for levels in itertools.product("01", repeat=len(unknown)):
        known = dict(state, **dict(zip(unknown, levels)))
        found.add(int(logic({port: int(level) for port, level in known.items()})))
    return str(found.pop()) if len(found) == 1 else "x"


def text_state(state):
    return {port: str(level) for port, level in state.items()}


def complete_states(cell_function):
    return [text_state(state) for state in cell_function.legal_states() if cell_function.complete(state)]


# CLOCKED MODELS
# sabl_xor2n_1 takes its delays from the committed typical Liberty. The p-type XOR and the AND-NAND
# are not in it yet, so their models are written without a specify block, which leaves the levels
# read STEP_NS after each step unchanged.
CLOCKED = ("sabl_xor2n_1", "sabl_xor2p_1")
SEQUENCE_FILES = {"sabl_xor2n_1": SEQUENCES,
                  "sabl_xor2p_1": ROOT / "tests" / "cases" / "ptype_xor2p_sequences.toml",
                  "sabl_and2n_1": ROOT / "tests" / "cases" / "and2n_s3_sequences.toml"}


@pytest.fixture(scope="module")
def models(library):
    found = {"sabl_xor2n_1": written(library, "sabl_xor2n_1")}
    for cell in ("sabl_xor2p_1", "sabl_and2n_1"):
        cell_function = function.load(ROOT / "cells" / cell)
        found[cell] = cell_function, verilog.module_text(cell_function, {}, "no library")
    return found


def spacer_rail(cell_function):
    """An output rail at the spacer: 1 for an n-type cell (RO), 0 for a p-type cell (RZ)."""
    return "1" if cell_function.style == "n-type" else "0"


def evaluate(cell_function):
    return {cell_function.clock: str(cell_function.active)}


def precharge(cell_function):
    return {cell_function.clock: str(1 - cell_function.active)}


def evaluated_rail(cell_function, branch_level):
    if cell_function.style == "n-type":
        return {"1": "0", "0": "1"}.get(branch_level, "x")
    return branch_level


def spacer(cell_function):
    return dict({port: str(cell_function.spacer) for port in cell_function.data}, **precharge(cell_function))


def sequences():
    for cell, path in SEQUENCE_FILES.items():
        with open(path, "rb") as handle:
            for sequence in tomllib.load(handle)["sequence"]:
                yield pytest.param(cell, sequence, id=f"{cell}: {sequence['name']}")


def pairs(text):
    return dict(item.split("=") for item in text.split())


@pytest.mark.parametrize("cell, sequence", sequences())
def test_hand_worked_sequence(tmp_path, models, cell, sequence):
    cell_function, text = models[cell]
    steps = [pairs(step["set"]) for step in sequence["steps"]]
    expected = [pairs(step["expect"]) for step in sequence["steps"]]
    assert simulate_cell(tmp_path, cell_function, text, steps) == expected


def unknown_rail_cases():
    for cell in CLOCKED:
        cell_function = function.load(ROOT / "cells" / cell)
        for state in complete_states(cell_function):
            for port in cell_function.data:
                name = " ".join(f"{other}={level}" for other, level in state.items() if other != port)
                yield pytest.param(cell, port, state, id=f"{cell} {port}=x {name}")


@pytest.mark.parametrize("order", ["inputs after the clock", "inputs before the clock"])
@pytest.mark.parametrize("cell, port, state", unknown_rail_cases())
def test_rail_whose_branch_may_conduct_goes_to_x(tmp_path, models, cell, port, state, order):
    cell_function, text = models[cell]
    vector = dict(state, **{port: "x"})
    if order == "inputs after the clock":
        steps = [spacer(cell_function), evaluate(cell_function), vector]
    else:
        steps = [spacer(cell_function), vector, evaluate(cell_function)]
    expected = {output: evaluated_rail(cell_function, settled(cell_function.logic[output], vector))
                for output in cell_function.outputs}
    assert "x" in expected.values()
    assert simulate_cell(tmp_path, cell_function, text, steps)[-1] == expected


def unknown_clock_cases():
    for cell in CLOCKED:
        cell_function = function.load(ROOT / "cells" / cell)
        clock = cell_function.clock
        for state in complete_states(cell_function):
            name = " ".join(f"{port}={level}" for port, level in state.items())
            yield pytest.param(cell, None, state, id=f"{cell} {clock}=x {name}")
            for port in cell_function.data:
                yield pytest.param(cell, port, state, id=f"{cell} {clock}=x {port}=x {name}")


@pytest.mark.parametrize("cell, port, state", unknown_clock_cases())
def test_unknown_clock_keeps_only_a_rail_that_cannot_leave_the_spacer(tmp_path, models, cell, port, state):
    cell_function, text = models[cell]
    vector = dict(state, **({port: "x"} if port else {}))
    steps = [spacer(cell_function), vector, {cell_function.clock: "x"}]
    expected = {output: spacer_rail(cell_function) if settled(cell_function.logic[output], vector) == "0" else "x"
                for output in cell_function.outputs}
    assert "x" in expected.values()
    assert simulate_cell(tmp_path, cell_function, text, steps)[-1] == expected


def legal_cases():
    for cell in CLOCKED:
        cell_function = function.load(ROOT / "cells" / cell)
        for state in cell_function.legal_states():
            yield pytest.param(cell, text_state(state),
                               id=f"{cell} " + " ".join(f"{port}={level}" for port, level in state.items()))


@pytest.mark.parametrize("order", ["inputs after the clock", "inputs before the clock"])
@pytest.mark.parametrize("cell, state", legal_cases())
def test_legal_input_evaluates_and_precharges_as_the_function(tmp_path, models, cell, state, order):
    cell_function, text = models[cell]
    if order == "inputs after the clock":
        steps = [spacer(cell_function), evaluate(cell_function), state, precharge(cell_function)]
    else:
        steps = [spacer(cell_function), state, evaluate(cell_function), precharge(cell_function)]
    levels = {output: str(cell_function.level(output, {port: int(level) for port, level in state.items()}))
              for output in cell_function.outputs}
    precharged = {output: spacer_rail(cell_function) for output in cell_function.outputs}
    assert simulate_cell(tmp_path, cell_function, text, steps)[-2:] == [levels, precharged]


def decision_cases():
    for cell in CLOCKED:
        for state in complete_states(function.load(ROOT / "cells" / cell)):
            yield pytest.param(cell, state, id=f"{cell} " + " ".join(f"{port}={level}" for port, level in state.items()))


@pytest.mark.parametrize("cell, state", decision_cases())
def test_decision_holds_until_precharge(tmp_path, models, cell, state):
    cell_function, text = models[cell]
    others = [text_state(other) for other in cell_function.legal_states() if text_state(other) != state]
    steps = [spacer(cell_function), dict(state, **evaluate(cell_function)), *others, precharge(cell_function)]
    decided = {output: str(cell_function.level(output, {port: int(level) for port, level in state.items()}))
               for output in cell_function.outputs}
    results = simulate_cell(tmp_path, cell_function, text, steps)
    assert sorted(decided.values()) == ["0", "1"]
    assert results[1:-1] == [decided] * (len(others) + 1)
    assert results[-1] == {output: spacer_rail(cell_function) for output in cell_function.outputs}


def stand_in_arcs(cell_function):
    """Tables in which each entry names its arc, edge and table point."""
    arcs = []
    for number, arc in enumerate(cell_function.arcs()):
        tables = {}
        for offset, edge in enumerate(arc.edges):
            base = 0.1 + 0.01 * number + 0.3 * offset
            tables[f"cell_{edge}"] = [[base + 0.001 * i + 0.0001 * j for j in range(5)] for i in range(5)]
            tables[f"{edge}_transition"] = [[0.05] * 5 for _ in range(5)]
            tables[f"{edge}_power"] = [[0.002] * 5 for _ in range(5)]
        arcs.append({"output": arc.output, "related": arc.related, "sense": arc.sense, "tables": tables})
    return arcs


def ptype_library():
    """A typical Liberty holding sabl_xor2p_1 with stand-in tables: each entry names its arc, edge and
    table point, so that a delay read from the wrong place cannot match."""
    from sabl import liberty
    from sabl.characterise import deck
    cell_function = function.load(ROOT / "cells" / "sabl_xor2p_1")
    arcs = stand_in_arcs(cell_function)
    result = {"cell": "sabl_xor2p_1", "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
              "slews": list(deck.SLEWS), "loads": list(deck.LOADS), "arcs": arcs,
              "leakage": [{"when": "CLK_N", "value": 20.0}],
              "capacitance": {port: {"rise": 0.002, "fall": 0.002} for port in cell_function.inputs}}
    return cell_function, verilog.parse_liberty(liberty.library_text("typ_1p20V_25C", [result], [cell_function]))


def test_ptype_specify_delays_are_the_rise_and_fall_entries():
    cell_function, library = ptype_library()
    text = verilog.module_text(cell_function, verilog.liberty_delays(library, "sabl_xor2p_1"), "a library")
    assert verilog.specify_mismatches(text, library, "sabl_xor2p_1") == []
    written_delays = verilog.specify_delays(text)
    assert len(written_delays) == 10
    # CLK_N to Y is the first arc: rise 0.1 and fall 0.4 at the second slew and fourth load
    assert written_delays[("CLK_N", "Y")] == [pytest.approx(0.1013), pytest.approx(0.4013)]
    # the data arcs carry their rise alone
    assert written_delays[("A", "Y")] == [pytest.approx(0.1113)]
    assert "if (CLK_N === 1'b1) begin" in text and "y_rail = ((!A_N & !B) | (!A & !B_N));" in text


def test_each_output_pair_decides_on_its_own(tmp_path):
    ports = {"A": "I", "A_N": "I", "B": "I", "B_N": "I", "CLK": "I", "G": "O", "G_N": "O", "P": "O", "P_N": "O"}
    cell_function = function.CellFunction("two_pairs", ports, {
        "style": "n-type", "clock": "CLK", "legal": "!(A & A_N) & !(B & B_N)",
        "branches": {"G": "A & B", "G_N": "A_N | B_N", "P": "(A & B_N) | (A_N & B)", "P_N": "(A & B) | (A_N & B_N)"}})
    steps = [{"CLK": "0", "A": "0", "A_N": "0", "B": "0", "B_N": "0"}, {"CLK": "1", "A_N": "1"}, {"B": "1"}]
    results = simulate_cell(tmp_path, cell_function, verilog.module_text(cell_function, {}, "a library"), steps)
    assert results[1:] == [{"G": "1", "G_N": "0", "P": "1", "P_N": "1"},
                           {"G": "1", "G_N": "0", "P": "0", "P_N": "1"}]


def test_an_output_without_its_partner_rail_is_refused():
    ports = {"A": "I", "A_N": "I", "CLK": "I", "Y": "O", "Z_N": "O"}
    cell_function = function.CellFunction("unpaired", ports, {
        "style": "n-type", "clock": "CLK", "legal": "!(A & A_N)", "branches": {"Y": "A", "Z_N": "A_N"}})
    with pytest.raises(VerilogError, match="Y, Z_N has no partner"):
        verilog.module_text(cell_function, {}, "a library")


# STATIC MODEL
def test_static_cell_stays_continuous_assigns(library):
    cell_function, text = written(library, "sabl_buf_1")
    assert "always" not in text and "reg " not in text
    for output in cell_function.outputs:
        assert f"  assign {output} = {cell_function.texts[output]};" in text


@pytest.mark.parametrize("port, level", [("A", "0"), ("A", "1"), ("A_N", "0"), ("A_N", "1")])
def test_buffer_passes_x_on_each_input(tmp_path, library, port, level):
    cell_function, text = written(library, "sabl_buf_1")
    other, = [name for name in cell_function.inputs if name != port]
    vector = {port: "x", other: level}
    expected = {output: settled(cell_function.logic[output], vector) for output in cell_function.outputs}
    assert sorted(expected.values()) == sorted(["x", str(1 - int(level))])
    assert simulate_cell(tmp_path, cell_function, text, [{port: "0", other: "0"}, vector])[-1] == expected


def test_unset_xor_input_reaches_the_buffer_output(tmp_path, library):
    models = [written(library, cell)[1] for cell in ("sabl_xor2n_1", "sabl_buf_1")]
    instances = ["  sabl_xor2n_1 gate (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CLK(CLK), .Y(Y), .Y_N(Y_N));",
                 "  sabl_buf_1 buffer (.A(Y), .A_N(Y_N), .Y(Z), .Y_N(Z_N));"]
    steps = [{"CLK": "0", "A": "0", "A_N": "0", "B": "0", "B_N": "0"}, {"CLK": "1"}, {"A": "x", "B_N": "1"}]
    results = simulate(tmp_path, models, ["A", "A_N", "B", "B_N", "CLK"], ["Y", "Y_N", "Z", "Z_N"], instances, steps)
    assert results == [{"Y": "1", "Y_N": "1", "Z": "0", "Z_N": "0"}] * 2 + \
        [{"Y": "1", "Y_N": "x", "Z": "x", "Z_N": "0"}]


def test_missing_iverilog_fails(tmp_path, monkeypatch, library):
    cell_function, text = written(library, "sabl_buf_1")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="iverilog is not on PATH"):
        simulate_cell(tmp_path, cell_function, text, [{"A": "0", "A_N": "1"}])


# FLIP-FLOP
FLIP_FLOP = "sabl_dff_1"
BENCH = ROOT / "tests" / "cases" / "dff_bench.json"


def flip_flop_library():
    """A typical Liberty holding sabl_dff_1 with stand-in tables in which each entry names its output, edge
    and table point, and the bench figures of the test case."""
    import json
    from sabl import liberty
    from sabl.characterise import deck
    cell_function = function.load(ROOT / "cells" / FLIP_FLOP)
    arcs = stand_in_arcs(cell_function)
    result = {"cell": FLIP_FLOP, "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
              "slews": list(deck.SLEWS), "loads": list(deck.LOADS), "arcs": arcs,
              "leakage": [{"when": "!CLK & D & !D_N & IQ & !IQN", "value": 500.0}],
              "capacitance": {port: {"rise": 0.002, "fall": 0.002} for port in cell_function.inputs}}
    text = liberty.library_text("typ_1p20V_25C", [result], [cell_function], {FLIP_FLOP: json.loads(BENCH.read_text())})
    return cell_function, verilog.parse_liberty(text)


@pytest.fixture(scope="module")
def flip_flop():
    cell_function, library = flip_flop_library()
    text = verilog.module_text(cell_function, verilog.liberty_delays(library, FLIP_FLOP), "a library",
                               verilog.liberty_limits(library, FLIP_FLOP))
    return cell_function, library, text


def test_flip_flop_specify_is_its_liberty(flip_flop):
    _, library, text = flip_flop
    assert verilog.specify_mismatches(text, library, FLIP_FLOP) == []
    # Q rises from the rising edge (first arc, 0.1) and falls back from the falling one (0.4), at the
    # second slew and fourth load
    assert verilog.specify_delays(text) == {("CLK", "Q"): [pytest.approx(0.1013), pytest.approx(0.4013)],
                                            ("CLK", "Q_N"): [pytest.approx(0.1113), pytest.approx(0.4113)]}
    assert verilog.specify_limits(text) == {
        ("setup", "D", "rise"): -0.0412, ("setup", "D", "fall"): -0.0387,
        ("hold", "D", "rise"): 0.0541, ("hold", "D", "fall"): 0.0563,
        ("setup", "D_N", "rise"): -0.0387, ("setup", "D_N", "fall"): -0.0412,
        ("hold", "D_N", "rise"): 0.0563, ("hold", "D_N", "fall"): 0.0541,
        ("width", "CLK", "high"): 0.612, ("width", "CLK", "low"): 0.445, ("period", "CLK", "cycle"): 1.1}
    assert "    $setuphold(negedge CLK, posedge D, -0.0412, 0.0541);" in text
    assert "    $width(negedge CLK, 0.4450);" in text
    assert "    $period(negedge CLK, 1.1000);" in text


@pytest.mark.parametrize("old, new, problem", [
    ("$setuphold(negedge CLK, posedge D, -0.0412,", "$setuphold(negedge CLK, posedge D, -0.0413,",
     "setup of D rise is -0.0413 in specify, -0.0412 in Liberty"),
    ("negedge D_N, -0.0412, 0.0541)", "negedge D_N, -0.0412, 0.0542)",
     "hold of D_N fall is 0.0542 in specify, 0.0541 in Liberty"),
    ("    $width(posedge CLK, 0.6120);\n", "", "width of CLK high is in Liberty but not in specify"),
    ("    $width(posedge CLK, 0.6120);\n", "    $width(posedge CLK, 0.6120);\n    $width(posedge D, 0.1000);\n",
     "width of D high is in specify but not in Liberty"),
    ("    $period(negedge CLK, 1.1000);\n", "", "period of CLK cycle is in Liberty but not in specify"),
    ("$period(negedge CLK, 1.1000)", "$period(negedge CLK, 1.0999)",
     "period of CLK cycle is 1.0999 in specify, 1.1 in Liberty"),
])
def test_flip_flop_timing_check_unlike_liberty_fails(flip_flop, old, new, problem):
    _, library, text = flip_flop
    assert old in text
    assert verilog.specify_mismatches(text.replace(old, new), library, FLIP_FLOP) == [problem]


def test_flip_flop_limit_that_is_no_number_fails(flip_flop):
    _, library, text = flip_flop
    with pytest.raises(VerilogError, match="is not a number"):
        verilog.specify_limits(text.replace("0.6120", "0.61.2"))
    with pytest.raises(VerilogError, match="is not a number"):
        verilog.specify_limits(text.replace("1.1000", "1.1.0"))


@pytest.mark.parametrize("limit", ["min_pulse_width_high", "min_period"])
def test_flip_flop_liberty_limit_that_is_no_number_fails(limit):
    _, library = flip_flop_library()
    clock, = [pin for pin in library.find("cell", FLIP_FLOP)[0].find("pin") if pin.names[0] == "CLK"]
    clock.attributes[limit] = "0.8x"
    with pytest.raises(VerilogError, match=f"pin CLK: {limit} '0.8x' is not a number"):
        verilog.liberty_limits(library, FLIP_FLOP)


@pytest.mark.parametrize("limit", ["min_pulse_width_low", "min_period"])
def test_flip_flop_liberty_without_a_limit_fails(limit):
    cell_function, library = flip_flop_library()
    clock, = [pin for pin in library.find("cell", FLIP_FLOP)[0].find("pin") if pin.names[0] == "CLK"]
    del clock.attributes[limit]
    with pytest.raises(VerilogError, match=f"no {limit} on CLK"):
        verilog.module_text(cell_function, verilog.liberty_delays(library, FLIP_FLOP), "a library",
                            verilog.liberty_limits(library, FLIP_FLOP))


def flip_flop_run(tmp_path, flip_flop, steps):
    cell_function, _, text = flip_flop
    return [row["Q"] + row["Q_N"] for row in simulate_cell(tmp_path, cell_function, text, steps)]


# Each step sets the inputs it names and the outputs are read 2 ns later, as Q and Q_N.
FLIP_FLOP_CASES = {
    "power-up with CLK unknown, then low": (
        [{"CLK": "x", "D": "0", "D_N": "0"}, {"CLK": "0"}, {"D": "1"}], ["00", "00", "00"]),
    "the step from x to 0 starts an evaluation, as in the transistors": (
        [{"CLK": "x", "D": "1", "D_N": "0"}, {"CLK": "0"}, {"CLK": "1"}, {"D": "0"}], ["00", "00", "10", "10"]),
    "power-up with CLK high": (
        [{"CLK": "1", "D": "1", "D_N": "0"}, {"D": "0"}], ["00", "00"]),
    "capture of a 1, release, return": (
        [{"CLK": "1", "D": "0", "D_N": "0"}, {"D": "1"}, {"CLK": "0"}, {"D": "0"}, {"CLK": "1"}, {"CLK": "0"}],
        ["00", "00", "00", "00", "10", "00"]),
    "capture of a 0, held while D moves": (
        [{"CLK": "1", "D": "0", "D_N": "1"}, {"CLK": "0"}, {"D_N": "0"}, {"CLK": "1"}, {"D": "1"}, {"D": "0"}],
        ["00", "00", "00", "01", "01", "01"]),
    "a D that arrives while CLK is low is taken, as in the transistors": (
        [{"CLK": "1", "D": "0", "D_N": "0"}, {"CLK": "0"}, {"D": "1"}, {"D": "0"}, {"CLK": "1"}],
        ["00", "00", "00", "00", "10"]),
    "a D that never arrives leaves both outputs at the spacer": (
        [{"CLK": "1", "D": "0", "D_N": "0"}, {"CLK": "0"}, {"CLK": "1"}, {"CLK": "0"}], ["00", "00", "00", "00"]),
    "the first decision holds while D moves in the low phase": (
        [{"CLK": "1", "D": "0", "D_N": "1"}, {"CLK": "0"}, {"D": "1", "D_N": "0"}, {"CLK": "1"}],
        ["00", "00", "00", "01"]),
    "an unknown D gives x": (
        [{"CLK": "1", "D": "x", "D_N": "0"}, {"CLK": "0"}, {"CLK": "1"}], ["00", "00", "xx"]),
    "both rails high give x": (
        [{"CLK": "1", "D": "1", "D_N": "1"}, {"CLK": "0"}, {"D": "0", "D_N": "0"}, {"CLK": "1"}],
        ["00", "00", "00", "xx"]),
    "CLK from 1 to x may have sampled": (
        [{"CLK": "1", "D": "1", "D_N": "0"}, {"CLK": "x"}, {"CLK": "1"}], ["00", "00", "xx"]),
    "each falling edge samples anew": (
        [{"CLK": "1", "D": "1", "D_N": "0"}, {"CLK": "0"}, {"CLK": "1", "D": "0", "D_N": "1"}, {"CLK": "0"},
         {"CLK": "1", "D_N": "0"}, {"CLK": "0"}, {"CLK": "1"}],
        ["00", "00", "10", "00", "01", "00", "00"]),
}


@pytest.mark.parametrize("case", list(FLIP_FLOP_CASES))
def test_flip_flop_model_in_icarus(tmp_path, flip_flop, case):
    steps, expected = FLIP_FLOP_CASES[case]
    assert flip_flop_run(tmp_path, flip_flop, steps) == expected


def test_flip_flop_model_ignores_the_order_of_time_zero_events(tmp_path, flip_flop):
    # CLK set to 1 at time 0 by a bench that starts before or after the model must still have a falling
    # edge at its first fall.
    cell_function, _, text = flip_flop
    bench = ["`timescale 1ns / 1ps", "module bench;", "  reg D, D_N, CLK;", "  wire Q, Q_N;", "INSTANCE",
             "  initial begin", "    CLK = 1'b1; D = 1'b1; D_N = 1'b0;", "    #2 CLK = 1'b0;", "    #2 CLK = 1'b1;",
             '    #1 $display("levels %b %b", Q, Q_N);', "    $finish;", "  end", "endmodule", ""]
    instance = "  sabl_dff_1 model (.D(D), .D_N(D_N), .CLK(CLK), .Q(Q), .Q_N(Q_N));"
    for before in (True, False):
        lines = [line for line in bench if line != "INSTANCE"]
        lines.insert(4 if before else len(lines) - 2, instance)
        (tmp_path / "models.v").write_text(text)
        (tmp_path / "bench.v").write_text("\n".join(lines))
        for order in ((tmp_path / "models.v", tmp_path / "bench.v"), (tmp_path / "bench.v", tmp_path / "models.v")):
            compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "bench.vvp"), *map(str, order)],
                                      capture_output=True, text=True)
            assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
            run = subprocess.run([tool("vvp"), "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
            assert "levels 1 0" in run.stdout, run.stdout


# COMMITTED FLIP-FLOP MODEL
# It is written by make views from the committed typical Liberty, which the flip-flop joins at make lib.

def test_committed_flip_flop_model_is_what_the_writer_gives(library):
    cell_function = function.load(ROOT / "cells" / FLIP_FLOP)
    text = verilog.module_text(cell_function, verilog.liberty_delays(library, FLIP_FLOP), verilog.SOURCE_LIBERTY,
                               verilog.liberty_limits(library, FLIP_FLOP))
    assert text == model(FLIP_FLOP)


def test_committed_flip_flop_specify_is_its_liberty_entry(library):
    assert verilog.specify_mismatches(model(FLIP_FLOP), library, FLIP_FLOP) == []

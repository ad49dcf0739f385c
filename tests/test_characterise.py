import tomllib
from pathlib import Path

import numpy
import pytest

from sabl.characterise import __main__ as runner
from sabl.characterise import deck, function, measure, plan
from sabl.characterise.function import FunctionError
from sabl.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
XOR = ROOT / "cells" / "sabl_xor2n_1"
BUFFER = ROOT / "cells" / "sabl_buf_1"
XOR_PORTS = {"A": "I", "A_N": "I", "B": "I", "B_N": "I", "CLK": "I", "Y": "O", "Y_N": "O",
             "VDD": "B", "VSS": "B"}


def xor_description(**changes):
    description = {"style": "n-type", "clock": "CLK", "legal": "!(A & A_N) & !(B & B_N)",
                   "branches": {"Y": "(A & B) | (A_N & B_N)", "Y_N": "(A & B_N) | (A_N & B)"}}
    description.update(changes)
    return description


# FUNCTIONS AND ARCS

def test_xor_rails_are_their_branches():
    xor = function.load(XOR)
    assert xor.liberty_function("Y") == "!(CLK & ((A & B) | (A_N & B_N)))"
    assert xor.liberty_function("Y_N") == "!(CLK & ((A & B_N) | (A_N & B)))"


def test_xor_arcs_and_side_states():
    arcs = {(arc.output, arc.related): arc for arc in function.load(XOR).arcs()}
    assert len(arcs) == 10
    clock = arcs[("Y", "CLK")]
    assert clock.edges == ("fall", "rise") and clock.sense == "negative_unate"
    assert [function.state_text(side) for side in clock.side_states] == \
        ["A=0 A_N=1 B=0 B_N=1", "A=1 A_N=0 B=1 B_N=0"]
    late = arcs[("Y_N", "B_N")]
    assert late.edges == ("fall",)
    assert [function.state_text(side) for side in late.side_states] == ["A=1 A_N=0 B=0"]


def test_buffer_arcs_leave_the_ro_spacer():
    arcs = {(arc.output, arc.related): arc for arc in function.load(BUFFER).arcs()}
    assert set(arcs) == {("Y", "A_N"), ("Y_N", "A")}
    assert arcs[("Y", "A_N")].edges == ("fall", "rise")
    assert [function.state_text(side) for side in arcs[("Y", "A_N")].side_states] == ["A=1"]


def test_leakage_states_of_the_xor():
    names = [name for name, _ in function.load(XOR).leakage_states()]
    assert names == ["precharge", "Y low", "Y_N low"]


def test_signoff_legal_keys_equal_the_function_files():
    with open(ROOT / "signoff" / "sabl.toml", "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["cell"]}
    for folder in (XOR, BUFFER):
        cell_function = function.load(folder)
        assert entries[folder.name]["legal"] == cell_function.legal_text
        if cell_function.clock:
            assert entries[folder.name]["precharge"] == f"!{cell_function.clock}"


@pytest.mark.parametrize("changes, message", [
    ({"style": "domino"}, "style must be one of"),
    ({"clock": None}, "needs its clock"),
    ({"legal": "!(A & A_N) & !(B & C)"}, "names C"),
    ({"legal": "!(A & & A_N)"}, "cannot read"),
    ({"legal": "A $ B"}, "cannot read"),
    ({"branches": {"Y": "A & B"}}, "logic is given for Y"),
    ({"mirrored": [["S", "S_N"], ["DA"]]}, "a mirrored entry is two nets"),
])
def test_function_refusals(changes, message):
    with pytest.raises(FunctionError, match=message):
        function.CellFunction("sabl_xor2n_1", XOR_PORTS, xor_description(**changes))


def test_function_without_legal_is_refused():
    description = xor_description()
    del description["legal"]
    with pytest.raises(FunctionError, match="no legal expression"):
        function.CellFunction("sabl_xor2n_1", XOR_PORTS, description)


def test_missing_and_garbled_function_files(tmp_path):
    folder = tmp_path / "sabl_xor2n_1"
    folder.mkdir()
    (folder / "sabl_xor2n_1.cdl").write_text((XOR / "sabl_xor2n_1.cdl").read_text())
    with pytest.raises(FunctionError, match="no such file"):
        function.load(folder)
    (folder / "function.toml").write_text("style = n-type\n")
    with pytest.raises(FunctionError):
        function.load(folder)


# SCHEDULE

def test_every_cycle_follows_the_last_and_one_sets_up_history():
    sequence = plan.cycles(function.load(XOR))
    assert not sequence[0].measured and all(cycle.measured for cycle in sequence[1:])
    assert len(sequence) == 13
    for before, after in zip(sequence, sequence[1:]):
        assert after.edge == pytest.approx(before.end)


def test_input_edges_of_the_largest_slew_do_not_overlap():
    xor = function.load(XOR)
    sequence, copies = plan.arc_copies(xor)
    assert len(copies) == len(deck.SLEWS) * len(deck.LOADS)
    for copy in copies:
        for port, edges in copy.edges.items():
            deck.pwl(edges, copy.start[port], 1.2)


def test_overlapping_edges_are_refused():
    with pytest.raises(ValueError, match="overlaps"):
        deck.pwl([(1.0, 1, 0.5), (1.5, 0, 0.5)], 0, 1.2)


def test_data_cycle_holds_the_timed_input_back():
    xor = function.load(XOR)
    sequence = plan.cycles(xor)
    cycle = next(cycle for cycle in sequence if (cycle.output, cycle.related) == ("Y_N", "B_N"))
    assert function.state_text(cycle.side) == "A=1 A_N=0 B=0"
    edges, _ = plan.ntype_edges(xor, sequence, 0.05)
    rises = {port: [time for time, level, _ in edges[port] if level and
                    cycle.edge <= time < cycle.second_edge] for port in ("A", "B_N")}
    assert rises == {"A": [pytest.approx(cycle.edge + plan.SIDE)], "B_N": [pytest.approx(cycle.arrival)]}


# MEASUREMENT

def ramp_wave(time, start, width, high, falling=False):
    wave = numpy.clip((time - start) / width, 0.0, 1.0) * high
    return high - wave if falling else wave


def test_edge_delay_and_transition_of_a_straight_ramp():
    time = numpy.linspace(0.0, 4.0, 4001)
    output = ramp_wave(time, 2.0, 0.5, 1.2, falling=True)
    delay, transition = measure.edge(time, output, 1.2, 1.9, 0.05, False, "case")
    assert delay == pytest.approx(0.35, abs=1e-6)
    assert transition == pytest.approx(0.3, abs=1e-6)


def test_edge_that_never_comes_fails():
    time = numpy.linspace(0.0, 4.0, 401)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.edge(time, numpy.full_like(time, 1.2), 1.2, 1.0, 0.05, False, "case")


def test_supply_energy_of_a_constant_current():
    time = numpy.linspace(0.0, 10.0, 11)
    current = numpy.full_like(time, -1e-6)
    assert measure.supply_energy(time, current, 1.2, 2.5, 4.5) == pytest.approx(1.2 * 1e-6 * 2e-9 * 1e12)


@pytest.mark.parametrize("text, message", [
    ("time v(a) i(b)\n0 1\n1 2\n", "columns"),
    ("time v(a) i(b)\n0 1 nan\n1 2 3\n", "not a number"),
    ("time v(a) i(b)\n0 1 x\n1 2 3\n", ""),
])
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_data(path, ["v(a)", "i(b)"])


def test_missing_data_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_data(tmp_path / "data.txt", ["v(a)"])


def waves_for(copy, cycle, time, falling_other):
    high = 1.2
    output = numpy.full_like(time, high)
    output = numpy.minimum(output, ramp_wave(time, cycle.arrival + 0.1, 0.2, high, falling=True) +
                           ramp_wave(time, cycle.second_edge + 0.05, 0.2, high))
    other = ramp_wave(time, cycle.arrival + 0.1, 0.2, high, falling=True) if falling_other \
        else numpy.full_like(time, high)
    return {f"v({copy.node(cycle.output)})": output, f"v({copy.node('Y_N')})": other,
            f"i(v{copy.node('vdd')})": numpy.zeros_like(time)}


def test_both_rails_falling_is_a_wrong_decision():
    xor = function.load(XOR)
    sequence, copies = plan.arc_copies(xor)
    cycle, copy = sequence[1], copies[0]
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 20001)
    figures = measure.cycle_figures(cycle, copy, time, waves_for(copy, cycle, time, False), 1.2,
                                    xor.outputs, cycle.end)
    assert figures["cell_fall"] == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(MeasureError, match="decided wrongly"):
        measure.cycle_figures(cycle, copy, time, waves_for(copy, cycle, time, True), 1.2,
                              xor.outputs, cycle.end)


# WORST SIDE STATE

def grid_entries(side, figures, skip=0):
    points = [(slew, load) for slew in deck.SLEWS for load in deck.LOADS][skip:]
    return [(slew, load, side, dict(figures)) for slew, load in points]


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_worst_side_state_is_taken_in_both_orders(first, second):
    sequence = plan.cycles(function.load(XOR))
    one, two = sequence[1].side, sequence[2].side
    assert one != two
    entries = grid_entries(one, {"cell_fall": first}) + grid_entries(two, {"cell_fall": second})
    tables, sides = runner.worst_tables(entries, "case")
    assert tables["cell_fall"][2][3] == 0.30
    assert sides == [function.state_text(one if first > second else two)]


@pytest.mark.parametrize("running, alone", [(0.20, 0.22), (0.22, 0.20)])
def test_first_evaluation_and_running_clock_give_the_larger(running, alone):
    side = plan.cycles(function.load(XOR))[1].side
    entries = grid_entries(side, {"cell_fall": running, "fall_power": 0.002}) + \
        grid_entries(side, {"cell_fall": alone})
    tables, _ = runner.worst_tables(entries, "case")
    assert tables["cell_fall"][4][0] == 0.22
    assert tables["fall_power"][4][0] == 0.002


def test_missing_grid_point_fails():
    side = plan.cycles(function.load(XOR))[1].side
    entries = grid_entries(side, {"cell_fall": 0.2}, skip=1) + [(deck.SLEWS[0], deck.LOADS[0], side, {})]
    with pytest.raises(runner.CharacteriseError, match="lacks grid points"):
        runner.worst_tables(entries, "case")


# FIRST EVALUATION

def test_first_evaluation_copies_start_from_the_precharged_spacer():
    xor = function.load(XOR)
    pairs = plan.first_copies(xor)
    measured = [cycle for cycle in plan.cycles(xor) if cycle.measured]
    assert len(pairs) == len(measured) * len(deck.SLEWS) * len(deck.LOADS)
    for cycle, copy in pairs:
        assert cycle.edge == plan.FIRST_EDGE
        assert set(copy.start.values()) == {0}
        for port, edges in copy.edges.items():
            deck.pwl(edges, copy.start[port], 1.2)
        assert max(time for edges in copy.edges.values() for time, _, _ in edges) < cycle.end
    assert plan.first_copies(function.load(BUFFER)) == []


# LEVEL LIMITS

@pytest.mark.parametrize("high, level, fails", [
    (True, 0.9 * 1.2 - 1e-6, True), (True, 0.9 * 1.2 + 1e-6, False),
    (False, 0.1 * 1.2 + 1e-6, True), (False, 0.1 * 1.2 - 1e-6, False),
])
def test_rail_levels_just_past_their_limits(high, level, fails):
    time = numpy.array([0.0, 1.0, 2.0])
    wave = numpy.full_like(time, level)
    if fails:
        with pytest.raises(MeasureError, match="at 1.0"):
            measure.require_level(time, wave, 1.0, high, 1.2, "case", "the rail")
    else:
        measure.require_level(time, wave, 1.0, high, 1.2, "case", "the rail")

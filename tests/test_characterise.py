import re
import tomllib
from pathlib import Path

import numpy
import pytest

from sabl.characterise import __main__ as runner
from sabl.characterise import deck, function, measure, plan
from sabl.characterise.function import FunctionError
from sabl.characterise.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
XOR = ROOT / "cells" / "sabl_xor2n_1"
XOR_P = ROOT / "cells" / "sabl_xor2p_1"
AND_NAND = ROOT / "cells" / "sabl_and2n_1"
BUFFER = ROOT / "cells" / "sabl_buf_1"
FLIP_FLOP = ROOT / "cells" / "sabl_dff_1"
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
    assert {XOR.name, BUFFER.name} <= set(entries)
    for name, entry in entries.items():
        cell_function = function.load(ROOT / "cells" / name)
        assert entry["legal"] == cell_function.legal_text
        assert entry.get("precharge") == cell_function.precharge


def test_precharge_keys_of_each_style():
    assert function.load(XOR).precharge == "!CLK"
    assert function.load(XOR_P).precharge == "CLK_N"
    assert function.load(BUFFER).precharge is None


# P-TYPE FUNCTIONS AND ARCS

def test_ptype_rails_rise_on_their_branches_while_the_clock_is_low():
    xor = function.load(XOR_P)
    assert (xor.style, xor.clock, xor.active, xor.spacer, xor.evaluation_edge) == ("p-type", "CLK_N", 0, 1, "rise")
    assert xor.liberty_function("Y") == "!CLK_N & ((!A_N & !B) | (!A & !B_N))"
    assert xor.liberty_function("Y_N") == "!CLK_N & ((!A_N & !B_N) | (!A & !B))"
    spacer = {"A": 1, "A_N": 1, "B": 1, "B_N": 1}
    assert [xor.level(output, spacer) for output in xor.outputs] == [0, 0]
    # A = 1 and B = 0: A_N and B fall, so Y rises and Y_N stays low
    state = {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
    assert [xor.level(output, state) for output in xor.outputs] == [1, 0]
    assert [xor.level(output, dict(state, A=0, A_N=1)) for output in xor.outputs] == [0, 1]


def test_ptype_legal_states_hold_the_spacer_and_no_falling_pair():
    xor = function.load(XOR_P)
    states = [function.state_text(sorted(state.items())) for state in xor.legal_states()]
    assert len(states) == 9 and "A=1 A_N=1 B=1 B_N=1" in states
    assert not [state for state in states if "A=0 A_N=0" in state or "B=0 B_N=0" in state]


def test_ptype_arcs_rise_from_the_falling_rails():
    arcs = {(arc.output, arc.related): arc for arc in function.load(XOR_P).arcs()}
    assert len(arcs) == 10
    clock = arcs[("Y", "CLK_N")]
    assert clock.edges == ("rise", "fall") and clock.sense == "negative_unate"
    assert [function.state_text(side) for side in clock.side_states] == \
        ["A=0 A_N=1 B=1 B_N=0", "A=1 A_N=0 B=0 B_N=1"]
    expected = {("Y", "A"): "A_N=1 B=1 B_N=0", ("Y", "A_N"): "A=1 B=0 B_N=1",
                ("Y", "B"): "A=1 A_N=0 B_N=1", ("Y", "B_N"): "A=0 A_N=1 B=1",
                ("Y_N", "A"): "A_N=1 B=0 B_N=1", ("Y_N", "A_N"): "A=1 B=1 B_N=0",
                ("Y_N", "B"): "A=0 A_N=1 B_N=1", ("Y_N", "B_N"): "A=1 A_N=0 B=1"}
    for key, side in expected.items():
        arc = arcs[key]
        assert arc.edges == ("rise",) and arc.sense == "negative_unate"
        assert [function.state_text(state) for state in arc.side_states] == [side]


def test_ptype_leakage_states_are_predischarge_and_each_rail_high():
    states = function.load(XOR_P).leakage_states()
    assert [name for name, _ in states] == ["predischarge", "Y high", "Y_N high"]
    assert states[0][1] == {"A": 1, "A_N": 1, "B": 1, "B_N": 1, "CLK_N": 1}
    for name, state in states[1:]:
        assert state["CLK_N"] == 0
        assert function.load(XOR_P).level(name.split()[0], state) == 1


def test_and_nand_rail_y_has_arcs_from_all_four_input_rails():
    # review case S3: Y's pass-gate path needs A or A_N as well as B_N
    arcs = {(arc.output, arc.related): arc for arc in function.load(AND_NAND).arcs()}
    assert set(arcs) == {("Y", "CLK"), ("Y", "A"), ("Y", "A_N"), ("Y", "B"), ("Y", "B_N"),
                         ("Y_N", "CLK"), ("Y_N", "A"), ("Y_N", "B")}
    assert [function.state_text(side) for side in arcs[("Y", "A")].side_states] == ["A_N=0 B=0 B_N=1"]
    assert [function.state_text(side) for side in arcs[("Y", "A_N")].side_states] == \
        ["A=0 B=0 B_N=1", "A=0 B=1 B_N=0"]
    assert all(arc.edges == ("fall",) and arc.sense == "negative_unate"
               for (output, related), arc in arcs.items() if related != "CLK")


def test_and_nand_y_holds_with_a_n_high_and_b_at_the_spacer():
    and_nand = function.load(AND_NAND)
    assert and_nand.level("Y", {"A": 0, "A_N": 1, "B": 0, "B_N": 0}) == 1
    assert and_nand.level("Y", {"A": 0, "A_N": 1, "B": 1, "B_N": 0}) == 0
    assert and_nand.level("Y", {"A": 0, "A_N": 0, "B": 0, "B_N": 1}) == 1


XOR_P_PORTS = {"A": "I", "A_N": "I", "B": "I", "B_N": "I", "CLK_N": "I", "Y": "O", "Y_N": "O",
               "VDD": "B", "VSS": "B"}


@pytest.mark.parametrize("case, message", [
    ("ptype_no_clock.toml", "a p-type cell needs its clock input named"),
    ("ptype_clock_clk.toml", "a p-type cell needs its clock input named, one of A, A_N, B, B_N, CLK_N"),
    ("ptype_unknown_rail.toml", "names C_N, which is not an input"),
    ("ptype_high_rails.toml", "the branch of Y, .* conducts with every input at the spacer"),
    ("ptype_mixed_rails.toml", "the branch of Y, .* stops conducting when A leaves the spacer; "
                               "write it on the falling rails"),
])
def test_garbled_ptype_function_files_are_refused(tmp_path, case, message):
    folder = tmp_path / "sabl_xor2p_1"
    folder.mkdir()
    (folder / "sabl_xor2p_1.cdl").write_text((XOR_P / "sabl_xor2p_1.cdl").read_text())
    (folder / "function.toml").write_text((CASES / case).read_text())
    with pytest.raises(FunctionError, match=message):
        function.load(folder)


@pytest.mark.parametrize("branches, message", [
    ({"Y": "(A & B) | (A_N & B_N)", "Y_N": "!A | !B"}, "the branch of Y_N, .* conducts with every input"),
    ({"Y": "(A & B) | (!A & B_N)", "Y_N": "(A & B_N) | (A_N & B)"},
     "stops conducting when A leaves the spacer; write it on the rising rails"),
])
def test_ntype_branch_on_the_wrong_rails_is_refused(branches, message):
    with pytest.raises(FunctionError, match=message):
        function.CellFunction("sabl_xor2n_1", XOR_PORTS, xor_description(branches=branches))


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
    edges, _ = plan.clocked_edges(xor, sequence, 0.05)
    rises = {port: [time for time, level, _ in edges[port] if level and
                    cycle.edge <= time < cycle.second_edge] for port in ("A", "B_N")}
    assert rises == {"A": [pytest.approx(cycle.edge + plan.SIDE)], "B_N": [pytest.approx(cycle.arrival)]}


def test_rz_inputs_return_half_a_nanosecond_after_clk_falls():
    xor = function.load(XOR)
    sequence = plan.cycles(xor)
    edges, _ = plan.clocked_edges(xor, sequence, 0.05)
    for cycle in sequence:
        assert [time for time, level, _ in edges["CLK"] if not level and cycle.edge <= time < cycle.end] == \
            [pytest.approx(cycle.second_edge)]
        high = {port for port, level in cycle.side if level}
        if cycle.kind == "data":
            high.add(cycle.related)
        for port in xor.data:
            falls = [time for time, level, _ in edges[port]
                     if not level and cycle.second_edge <= time < cycle.end]
            assert falls == ([pytest.approx(cycle.second_edge + 0.5)] if port in high else [])
        # In a clock cycle the inputs are valid 1 ns before CLK rises.
        if cycle.kind == "clock":
            rises = {port for port in xor.data
                     for time, level, _ in edges[port] if level and time == pytest.approx(cycle.edge - 1.0)}
            assert rises == high


def test_ptype_clock_falls_to_evaluate_and_ro_inputs_fall_and_return():
    xor = function.load(XOR_P)
    sequence = plan.cycles(xor)
    assert len(sequence) == 13 and {cycle.evaluation for cycle in sequence} == {"rise"}
    edges, start = plan.clocked_edges(xor, sequence, 0.05)
    assert start == {port: 1 for port in xor.inputs}
    for cycle in sequence:
        clock = [(time, level) for time, level, _ in edges["CLK_N"] if cycle.edge <= time < cycle.end - 0.1]
        assert clock == [(pytest.approx(cycle.edge), 0), (pytest.approx(cycle.second_edge), 1)]
        low = {port for port, level in cycle.side if not level}
        if cycle.kind == "data":
            low.add(cycle.related)
        for port in xor.data:
            rises = [time for time, level, _ in edges[port] if level and cycle.second_edge <= time < cycle.end]
            assert rises == ([pytest.approx(cycle.second_edge + plan.RETURN)] if port in low else [])
            falls = [time for time, level, _ in edges[port] if not level and cycle.edge - 1.5 <= time < cycle.second_edge]
            if port not in low:
                assert falls == []
            elif cycle.kind == "clock":
                assert falls == [pytest.approx(cycle.edge - plan.EARLY)]
            elif port == cycle.related:
                assert falls == [pytest.approx(cycle.arrival)]
            else:
                assert falls == [pytest.approx(cycle.edge + plan.SIDE)]
    for copy in plan.arc_copies(xor)[1]:
        for port, found in copy.edges.items():
            deck.pwl(found, copy.start[port], 1.2)


def test_ptype_probe_copies_start_from_the_predischarged_spacer():
    xor = function.load(XOR_P)
    pairs = plan.first_copies(xor)
    assert len(pairs) == 12 * 4
    for cycle, copy in pairs:
        assert cycle.alone and cycle.evaluation == "rise"
        assert set(copy.start.values()) == {1}
        falls = [time for edges in copy.edges.values() for time, level, _ in edges if not level]
        assert min(falls) - deck.ramp(copy.slew) / 2 > 0 and max(falls) < cycle.second_edge
        assert [level for _, level, _ in copy.edges["CLK_N"]] == [0, 1]


def test_ramp_of_a_20_to_80_slew():
    # A 0.06 ns slew spans 60 % of the swing, so the ramp runs 0.1 ns, from 0.95 to 1.05 ns about a 1 ns edge.
    assert deck.ramp(0.06) == pytest.approx(0.1)
    assert deck.pwl([(1.0, 1, 0.06)], 0, 1.2) == "0n 0 0.95n 0 1.05n 1.2"
    # 0.24 V at 0.97 ns and 0.96 V at 1.03 ns
    time = numpy.linspace(0.0, 2.0, 2001)
    wave = numpy.interp(time, [0.0, 0.95, 1.05], [0.0, 0.0, 1.2])
    delay, transition = measure.edge(time, wave, 1.2, 1.0, 0.06, True, "case")
    assert delay == pytest.approx(0.0, abs=1e-9)
    assert transition == pytest.approx(0.06, abs=1e-9)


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


def pulse(time, begin, end, current):
    """A constant current from begin to end (ns) with 10 ps edges centred on both, so its charge is
    current x (end - begin)."""
    return numpy.interp(time, [begin - 0.005, begin + 0.005, end - 0.005, end + 0.005],
                        [0.0, current, current, 0.0])


def test_rise_power_of_a_clock_cycle_leaves_out_the_load():
    xor = function.load(XOR)
    sequence, copies = plan.arc_copies(xor)
    cycle, copy = sequence[1], copies[2]
    assert cycle.kind == "clock" and (copy.slew, copy.load) == (0.02, 0.005)
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 58001)
    waves = waves_for(copy, cycle, time, False)
    # 100 uA before CLK rises, outside both windows; 20 uA for 1 ns while CLK is high: 1.2 V x 20 uA x
    # 1 ns = 0.024 pJ; 50 uA for 1 ns in precharge: 0.060 pJ, less the load's 0.005 pF x 1.2 V^2 =
    # 0.0072 pJ, leaves 0.0528 pJ. ngspice counts delivered current as negative.
    waves[f"i(v{copy.node('vdd')})"] = -(pulse(time, cycle.edge - 0.8, cycle.edge - 0.4, 100e-6) +
                                         pulse(time, cycle.edge + 0.5, cycle.edge + 1.5, 20e-6) +
                                         pulse(time, cycle.second_edge + 0.3, cycle.second_edge + 1.3, 50e-6))
    figures = measure.cycle_figures(cycle, copy, time, waves, 1.2, xor.outputs, cycle.end)
    assert figures["fall_power"] == pytest.approx(0.024, abs=1e-6)
    assert figures["rise_power"] == pytest.approx(0.0528, abs=1e-6)


@pytest.mark.parametrize("rises_first, rise_power, fall_power", [(True, 0.0168, 0.060), (False, 0.0528, 0.024)])
def test_static_power_leaves_out_the_load_from_the_rising_edge(rises_first, rise_power, fall_power):
    buffer = function.load(BUFFER)
    sequence, copies = plan.arc_copies(buffer)
    cycle, copy = sequence[1], copies[2]
    assert cycle.kind == "static" and copy.load == 0.005
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 58001)
    moved = ramp_wave(time, cycle.edge + 0.05, 0.2, 1.2) - ramp_wave(time, cycle.second_edge + 0.05, 0.2, 1.2)
    waves = {f"v({copy.node(port)})": moved if rises_first else 1.2 - moved for port in buffer.outputs}
    # 0.024 pJ between the edges and 0.060 pJ after the second, as in the clock cycle; the window in
    # which the output rises loses the load's 0.0072 pJ.
    waves[f"i(v{copy.node('vdd')})"] = -(pulse(time, cycle.edge + 0.5, cycle.edge + 1.5, 20e-6) +
                                         pulse(time, cycle.second_edge + 0.3, cycle.second_edge + 1.3, 50e-6))
    figures = measure.cycle_figures(cycle, copy, time, waves, 1.2, buffer.outputs, cycle.end)
    assert figures["rise_power"] == pytest.approx(rise_power, abs=1e-6)
    assert figures["fall_power"] == pytest.approx(fall_power, abs=1e-6)


def ptype_waves(copy, cycle, time, rising_other):
    high = 1.2
    output = numpy.maximum(numpy.zeros_like(time), ramp_wave(time, cycle.arrival + 0.1, 0.2, high) -
                           ramp_wave(time, cycle.second_edge + 0.05, 0.2, high))
    other = ramp_wave(time, cycle.arrival + 0.1, 0.2, high) if rising_other else numpy.zeros_like(time)
    partner = "Y_N" if cycle.output == "Y" else "Y"
    return {f"v({copy.node(cycle.output)})": output, f"v({copy.node(partner)})": other,
            f"i(v{copy.node('vdd')})": numpy.zeros_like(time)}


def test_ptype_clock_cycle_times_the_rise_then_the_fall():
    xor = function.load(XOR_P)
    sequence, copies = plan.arc_copies(xor)
    cycle, copy = sequence[1], copies[2]
    assert cycle.kind == "clock" and (copy.slew, copy.load) == (0.02, 0.005)
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 58001)
    waves = ptype_waves(copy, cycle, time, False)
    # 20 uA for 1 ns in evaluation is 0.024 pJ and 50 uA for 1 ns in predischarge 0.060 pJ; the rising
    # output's load, 0.005 pF x 1.2 V^2 = 0.0072 pJ, comes off the evaluation: 0.0168 pJ.
    waves[f"i(v{copy.node('vdd')})"] = -(pulse(time, cycle.edge + 0.5, cycle.edge + 1.5, 20e-6) +
                                         pulse(time, cycle.second_edge + 0.3, cycle.second_edge + 1.3, 50e-6))
    figures = measure.cycle_figures(cycle, copy, time, waves, 1.2, xor.outputs, cycle.end)
    assert set(figures) == {"cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition",
                            "fall_power"}
    # output 50 % at 0.2 ns after the clock edge, and back down 0.15 ns after the second edge
    assert figures["cell_rise"] == pytest.approx(0.2, abs=1e-3)
    assert figures["rise_transition"] == pytest.approx(0.12, abs=1e-3)
    assert figures["cell_fall"] == pytest.approx(0.15, abs=1e-3)
    assert figures["rise_power"] == pytest.approx(0.0168, abs=1e-6)
    assert figures["fall_power"] == pytest.approx(0.060, abs=1e-6)


def test_ptype_data_cycle_times_the_rise_only_and_refuses_both_rails_rising():
    xor = function.load(XOR_P)
    sequence, copies = plan.arc_copies(xor)
    cycle = next(cycle for cycle in sequence if cycle.kind == "data")
    copy = copies[0]
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 20001)
    figures = measure.cycle_figures(cycle, copy, time, ptype_waves(copy, cycle, time, False), 1.2,
                                    xor.outputs, cycle.end)
    assert set(figures) == {"cell_rise", "rise_transition", "rise_power"}
    assert figures["cell_rise"] == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(MeasureError, match="the other rail rose too"):
        measure.cycle_figures(cycle, copy, time, ptype_waves(copy, cycle, time, True), 1.2,
                              xor.outputs, cycle.end)


def test_ptype_output_high_before_evaluation_fails():
    xor = function.load(XOR_P)
    sequence, copies = plan.arc_copies(xor)
    cycle, copy = sequence[1], copies[0]
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 20001)
    waves = ptype_waves(copy, cycle, time, False)
    waves[f"v({copy.node(cycle.output)})"] = numpy.full_like(time, 1.2)
    with pytest.raises(MeasureError, match="the output before evaluation is at 1.200 V"):
        measure.cycle_figures(cycle, copy, time, waves, 1.2, xor.outputs, cycle.end)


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


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_ptype_worst_rise_is_taken_in_both_orders(first, second):
    sequence = plan.cycles(function.load(XOR_P))
    one, two = sequence[1].side, sequence[2].side
    entries = grid_entries(one, {"cell_rise": first, "rise_transition": second}) + \
        grid_entries(two, {"cell_rise": second, "rise_transition": first})
    tables, sides = runner.worst_tables(entries, "case")
    assert tables["cell_rise"][1][4] == tables["rise_transition"][1][4] == 0.30
    assert sides == [function.state_text(one if first > second else two)]


def test_missing_grid_point_fails():
    side = plan.cycles(function.load(XOR))[1].side
    entries = grid_entries(side, {"cell_fall": 0.2}, skip=1) + [(deck.SLEWS[0], deck.LOADS[0], side, {})]
    with pytest.raises(runner.CharacteriseError, match="lacks grid points"):
        runner.worst_tables(entries, "case")


# FIRST EVALUATION

def test_probe_copies_start_from_the_precharged_spacer():
    xor = function.load(XOR)
    pairs = plan.first_copies(xor)
    measured = [cycle for cycle in plan.cycles(xor) if cycle.measured]
    assert len(pairs) == len(measured) * 4
    assert {(copy.slew, copy.load) for _, copy in pairs} == {
        (0.02, 0.001), (0.02, 0.02), (0.5, 0.001), (0.5, 0.02)}
    for cycle, copy in pairs:
        assert cycle.alone and cycle.index == 0
        # inputs rise 1 ns before CLK in a clock cycle, so its CLK edge lies 1 ns later
        assert cycle.edge == (1.5 if cycle.kind == "clock" else 0.5)
        assert set(copy.start.values()) == {0}
        for port, edges in copy.edges.items():
            deck.pwl(edges, copy.start[port], 1.2)
        rises = [time for edges in copy.edges.values() for time, level, _ in edges if level]
        assert min(rises) - deck.ramp(copy.slew) / 2 > 0
        assert max(rises) < cycle.second_edge
    assert plan.first_copies(function.load(BUFFER)) == []


def test_other_points_complete_the_grid():
    others = plan.other_points()
    assert len(others) == 21 and not set(others) & set(plan.PROBES)
    assert set(others) | set(plan.PROBES) == {(slew, load) for slew in deck.SLEWS for load in deck.LOADS}


def test_follow_up_copies_cover_the_wanted_cycles_only():
    xor = function.load(XOR)
    cycle = [cycle for cycle in plan.cycles(xor) if cycle.measured][3]
    wanted = {(cycle.output, cycle.related, cycle.side)}
    pairs = plan.first_copies(xor, plan.other_points(), wanted)
    assert len(pairs) == 21
    assert {(copy.output, copy.related, copy.side) for _, copy in pairs} == wanted


def probe(side, cell_fall, fall_transition, point=plan.PROBES[0]):
    return {("Y", "A"): [(point[0], point[1], side, {"cell_fall": cell_fall, "fall_transition": fall_transition})]}


@pytest.mark.parametrize("first, second", [(0.30, 0.20), (0.20, 0.30)])
def test_running_table_takes_the_larger_side_in_both_orders(first, second):
    one, two = (("A_N", 0), ("B", 1)), (("A_N", 1), ("B", 0))
    entries = {("Y", "A"): [(0.02, 0.001, one, {"cell_fall": first}), (0.02, 0.001, two, {"cell_fall": second})]}
    assert runner.running_table(entries) == {("Y", "A"): {(0.02, 0.001): {"cell_fall": 0.30}}}


# A probe at 0.995 of the table (PROBE_MARGIN 0.5 %) sends its cycle to the whole grid; at 0.994 not.
@pytest.mark.parametrize("figure", ["cell_fall", "fall_transition"])
@pytest.mark.parametrize("scale, wanted", [(0.9951, True), (0.9949, False), (1.05, True), (0.9, False)])
def test_probe_just_past_the_margin(figure, scale, wanted):
    side = (("A_N", 0), ("B", 1))
    running = {("Y", "A"): {plan.PROBES[0]: {"cell_fall": 0.2, "fall_transition": 0.05}}}
    figures = {"cell_fall": 0.1, "fall_transition": 0.02}
    figures[figure] = scale * running[("Y", "A")][plan.PROBES[0]][figure]
    found = runner.full_grid(probe(side, **figures), running)
    assert found == ({("Y", "A", side)} if wanted else set())


# The same margin on a p-type cell's rise; its fall figures send nothing to the whole grid.
@pytest.mark.parametrize("figure", ["cell_rise", "rise_transition"])
@pytest.mark.parametrize("scale, wanted", [(0.9951, True), (0.9949, False)])
def test_ptype_probe_just_past_the_margin(figure, scale, wanted):
    side = (("A_N", 1), ("B", 1), ("B_N", 0))
    running = {("Y", "A"): {plan.PROBES[0]: {"cell_rise": 0.2, "rise_transition": 0.05}}}
    figures = {"cell_rise": 0.1, "rise_transition": 0.02}
    figures[figure] = scale * running[("Y", "A")][plan.PROBES[0]][figure]
    probes = {("Y", "A"): [(*plan.PROBES[0], side, figures)]}
    kept = runner.evaluation_figures("rise")
    assert runner.full_grid(probes, running, figures_kept=kept) == ({("Y", "A", side)} if wanted else set())
    with pytest.raises(runner.CharacteriseError, match="no cell_fall"):
        runner.full_grid(probes, running)


def test_probe_without_a_running_entry_fails():
    side = (("A_N", 0), ("B", 1))
    with pytest.raises(runner.CharacteriseError, match="no running-clock entry"):
        runner.full_grid(probe(side, 0.2, 0.05), {("Y", "A"): {plan.PROBES[1]: {"cell_fall": 0.2}}})
    with pytest.raises(runner.CharacteriseError, match="no fall_transition"):
        runner.full_grid(probe(side, 0.2, 0.05), {("Y", "A"): {plan.PROBES[0]: {"cell_fall": 0.2}}})


# FIRST EVALUATION INTO THE TABLES
# A cell's runs with stand-in measurements: every running cycle gives 0.2 ns, every first evaluation
# 0.1 ns, but for one cycle, whose first evaluation is given by the case at one inner grid point and
# at one probe, and is near the table elsewhere.
def stand_in_runs(monkeypatch, tmp_path, special_first, near=0.199):
    netlist = tmp_path / "sabl_xor2n_1.spice"
    netlist.write_text(".subckt sabl_xor2n_1 A A_N B B_N CLK Y Y_N VDD VSS\n.ends\n")
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    runs = runner.CellRuns("sabl_xor2n_1", corner, tmp_path, tmp_path / "out")
    chosen = [cycle for cycle in runs.sequence if cycle.measured and cycle.kind == "data"][0]
    point = plan.other_points()[7]

    def entries(data, measured, copies, vdd, outputs):
        found = {}
        for cycle, copy, _ in measured:
            if data.startswith("arcs"):
                figures = {"cell_fall": 0.2, "fall_transition": 0.05, "fall_power": 0.002}
            else:
                delay = 0.1
                if (cycle.output, cycle.related, cycle.side) == (chosen.output, chosen.related, chosen.side):
                    delay = special_first if (copy.slew, copy.load) in (point, plan.PROBES[3]) else near
                figures = {"cell_fall": delay, "fall_transition": 0.04}
            found.setdefault((cycle.output, cycle.related), []).append((copy.slew, copy.load, cycle.side, figures))
        return found

    monkeypatch.setattr(runner, "cycle_entries", entries)
    return runs, chosen, point


@pytest.mark.parametrize("special, written", [(0.25, 0.25), (0.15, 0.2)])
def test_the_larger_first_evaluation_reaches_the_written_table(monkeypatch, tmp_path, special, written):
    runs, chosen, point = stand_in_runs(monkeypatch, tmp_path, special)
    data = {name: name for name in runs.decks}
    assert runs.follow_up(data) == ["first_rest_0"]
    assert runs.full_grid == {(chosen.output, chosen.related, chosen.side)}
    assert len(runs.rest) == 21 and "first_rest_0" in runs.decks
    data["first_rest_0"] = "first_rest_0"
    arcs = runs.arc_tables(data)
    from sabl import liberty, verilog
    result = {"cell": "sabl_xor2n_1", "corner": runs.corner, "slews": list(deck.SLEWS), "loads": list(deck.LOADS),
              "arcs": [dict(arc, tables=dict(arc["tables"], **{
                  edge: [[0.1] * 5 for _ in range(5)] for edge in ("cell_rise", "rise_transition")
                  if arc["related"] == "CLK"})) for arc in arcs],
              "leakage": [{"when": "!CLK", "value": 20.0}],
              "capacitance": {port: {"rise": 0.002, "fall": 0.002} for port in runs.function.inputs}}
    for arc in result["arcs"]:
        for kind in ("rise_power", "fall_power"):
            if kind.split("_")[0] in [name.split("_")[1] for name in arc["tables"] if name.startswith("cell_")]:
                arc["tables"].setdefault(kind, [[0.002] * 5 for _ in range(5)])
    text = liberty.library_text("typ_1p20V_25C", [result], [runs.function])
    library = verilog.parse_liberty(text)
    pin, = library.find("cell", "sabl_xor2n_1")[0].find("pin", chosen.output)
    timing, = [group for group in pin.find("timing") if group.attributes["related_pin"] == chosen.related]
    for slew, load in (point, plan.PROBES[3]):
        i, j = deck.SLEWS.index(slew), deck.LOADS.index(load)
        assert verilog.table_value(timing.find("cell_fall")[0], i, j) == pytest.approx(written)
    assert verilog.table_value(timing.find("cell_fall")[0], 0, 0) == pytest.approx(0.2)


def test_probes_far_under_the_table_leave_out_the_follow_up(monkeypatch, tmp_path):
    runs, _, _ = stand_in_runs(monkeypatch, tmp_path, 0.1, near=0.1)
    assert runs.follow_up({name: name for name in runs.decks}) == []
    assert runs.rest == [] and not [name for name in runs.decks if name.startswith("first_rest")]


def ptype_stand_in_runs(monkeypatch, tmp_path, special_first):
    netlist = tmp_path / "sabl_xor2p_1.spice"
    netlist.write_text(".subckt sabl_xor2p_1 A A_N B B_N CLK_N Y Y_N VDD VSS\n.ends\n")
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    runs = runner.CellRuns("sabl_xor2p_1", corner, tmp_path, tmp_path / "out")
    chosen = [cycle for cycle in runs.sequence if cycle.measured and cycle.kind == "clock"][0]

    def entries(data, measured, copies, vdd, outputs):
        found = {}
        for cycle, copy, _ in measured:
            if data.startswith("arcs"):
                figures = {"cell_rise": 0.2, "rise_transition": 0.05, "rise_power": 0.002}
                if cycle.kind == "clock":
                    figures.update(cell_fall=0.1, fall_transition=0.03, fall_power=0.004)
            else:
                delay = 0.1
                if (cycle.output, cycle.related, cycle.side) == (chosen.output, chosen.related, chosen.side):
                    delay = special_first
                figures = {"cell_rise": delay, "rise_transition": 0.04}
            found.setdefault((cycle.output, cycle.related), []).append((copy.slew, copy.load, cycle.side, figures))
        return found

    monkeypatch.setattr(runner, "cycle_entries", entries)
    return runs, chosen


@pytest.mark.parametrize("special, written", [(0.25, 0.25), (0.15, 0.2)])
def test_ptype_first_evaluation_reaches_the_rise_table(monkeypatch, tmp_path, special, written):
    runs, chosen = ptype_stand_in_runs(monkeypatch, tmp_path, special)
    assert "first_probes" in runs.decks and len(runs.probes) == 48
    data = {name: name for name in runs.decks}
    follow_ups = runs.follow_up(data)
    assert follow_ups == (["first_rest_0"] if special > 0.2 else [])
    data.update({name: name for name in follow_ups})
    arcs = {(arc["output"], arc["related"]): arc for arc in runs.arc_tables(data)}
    tables = arcs[(chosen.output, chosen.related)]["tables"]
    assert tables["cell_rise"][0][0] == pytest.approx(written)
    assert tables["cell_fall"][0][0] == pytest.approx(0.1)
    assert set(arcs[("Y", "A")]["tables"]) == {"cell_rise", "rise_transition", "rise_power"}


def test_ptype_first_evaluation_keeps_the_rise(tmp_path):
    xor = function.load(XOR_P)
    cycle, copy = plan.first_copies(xor)[0]
    assert cycle.kind == "clock"
    time = numpy.linspace(0.0, cycle.second_edge, 4001)
    waves = ptype_waves(copy, cycle, time, False)
    vectors = runner.arc_vectors([copy], xor.outputs)
    path = tmp_path / "data.txt"
    numpy.savetxt(path, numpy.column_stack([time * 1e-9] + [waves[vector] for vector in vectors]),
                  header=" ".join(["time"] + vectors), comments="")
    entries = runner.cycle_entries(path, [(cycle, copy, cycle.second_edge)], [copy], 1.2, xor.outputs)
    (slew, load, side, figures), = entries[(cycle.output, "CLK_N")]
    assert (slew, load, side) == (copy.slew, copy.load, cycle.side)
    assert set(figures) == {"cell_rise", "rise_transition"}
    assert figures["cell_rise"] == pytest.approx(0.2, abs=1e-3)


def test_ptype_decks_drive_clk_n_and_ro_inputs(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    runs, _ = ptype_stand_in_runs(monkeypatch, tmp_path, 0.1)
    text = runs.decks["arcs_0"]
    assert "Xk0 a_k0 a_n_k0 b_k0 b_n_k0 clk_n_k0 y_k0 y_n_k0 vdd_k0 0 sabl_xor2p_1" in text
    assert "Vclk_n_k0 clk_n_k0 0 pwl(0n 1.2 " in text and "Va_k0 a_k0 0 pwl(0n 1.2 " in text


# LEAKAGE AND PIN CAPACITANCE

def test_ptype_leakage_and_capacitance_copies():
    xor = function.load(XOR_P)
    copies = plan.state_copies(xor)
    predischarge, *evaluated = [copy for copy in copies if copy.kind == "leakage"]
    assert predischarge.label == "leakage, predischarge"
    assert predischarge.start == {"A": 1, "A_N": 1, "B": 1, "B_N": 1, "CLK_N": 1} and predischarge.edges == {}
    assert function.when_text(dict(predischarge.side)) == "A & A_N & B & B_N & CLK_N"
    assert [copy.label for copy in evaluated] == ["leakage, Y high", "leakage, Y_N high"]
    for copy in evaluated:
        assert copy.start["CLK_N"] == 1 and copy.edges == {"CLK_N": [(1.0, 0, 0.03)]}
    capacitance = {copy.related: copy for copy in copies if copy.kind == "capacitance"}
    assert set(capacitance) == set(xor.inputs)
    a = capacitance["A"]
    assert a.start == {"A": 1, "A_N": 1, "B": 1, "B_N": 1, "CLK_N": 1}
    assert a.edges == {"CLK_N": [(1.0, 0, 0.03)], "A": [(2.0, 0, 0.03), (4.0, 1, 0.03)]}
    clock = capacitance["CLK_N"]
    assert clock.start == {"A": 1, "A_N": 1, "B": 1, "B_N": 1, "CLK_N": 1}
    assert clock.edges == {"CLK_N": [(2.0, 0, 0.03), (4.0, 1, 0.03)]}


def test_ptype_pin_capacitance_names_the_fall_first():
    copy, = [copy for copy in plan.state_copies(function.load(XOR_P))
             if copy.kind == "capacitance" and copy.related == "B_N"]
    time = numpy.linspace(0.0, 8.0, 8001)
    # 15 uA out of B_N for 0.2 ns as it falls is 3.0 fC, 12 uA in as it rises 2.4 fC
    current = pulse(time, 2.0, 2.2, 15e-6) + pulse(time, 4.0, 4.2, -12e-6)
    figures = measure.pin_capacitance(copy, time, {f"i(v{copy.node('B_N')})": current}, 1.2)
    assert figures == {"fall": pytest.approx(0.0025, rel=1e-5), "rise": pytest.approx(0.002, rel=1e-5)}


def test_precharge_leakage_is_held_with_clk_low():
    xor = function.load(XOR)
    precharge, *evaluated = [copy for copy in plan.state_copies(xor) if copy.kind == "leakage"]
    assert precharge.label == "leakage, precharge"
    assert precharge.start == {"A": 0, "A_N": 0, "B": 0, "B_N": 0, "CLK": 0}
    assert precharge.edges == {}
    assert function.when_text(dict(precharge.side)) == "!A & !A_N & !B & !B_N & !CLK"
    assert len(evaluated) == 2
    for copy in evaluated:
        assert copy.start["CLK"] == 0 and copy.edges == {"CLK": [(1.0, 1, 0.03)]}
        assert dict(copy.side)["CLK"] == 1


@pytest.mark.parametrize("vdd, rise, fall", [(1.2, 0.002, 0.0025), (1.08, 0.00222222, 0.00277778)])
def test_pin_capacitance_is_charge_over_vdd_in_pf(vdd, rise, fall):
    xor = function.load(XOR)
    copy, = [copy for copy in plan.state_copies(xor) if copy.kind == "capacitance" and copy.related == "A"]
    assert copy.edges["A"] == [(2.0, 1, 0.03), (4.0, 0, 0.03)]
    time = numpy.linspace(0.0, 8.0, 8001)
    # 12 uA for 0.2 ns into A as it rises is 2.4 fC, 15 uA back out as it falls is 3.0 fC: 2.4 fC / 1.2 V
    # = 0.002 pF and 3.0 fC / 1.2 V = 0.0025 pF. The pulse at 7 ns lies past the fall's window.
    current = pulse(time, 2.0, 2.2, -12e-6) + pulse(time, 4.0, 4.2, 15e-6) + pulse(time, 7.0, 7.2, 50e-6)
    figures = measure.pin_capacitance(copy, time, {f"i(v{copy.node('A')})": current}, vdd)
    assert figures == {"rise": pytest.approx(rise, rel=1e-5), "fall": pytest.approx(fall, rel=1e-5)}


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


def test_one_arcs_run_a_slew_and_every_copy_measured(monkeypatch, tmp_path):
    runs, _, _ = stand_in_runs(monkeypatch, tmp_path, 0.25)
    assert list(runs.arc_groups) == [f"arcs_{index}" for index in range(len(deck.SLEWS))]
    for (name, copies), slew in zip(runs.arc_groups.items(), deck.SLEWS):
        assert {copy.slew for copy in copies} == {slew} and name in runs.decks
    assert sorted(copy.name for copies in runs.arc_groups.values() for copy in copies) == \
        sorted(copy.name for copy in runs.copies)
    table = runner.running_table(runs.running_entries({name: name for name in runs.decks}))
    assert all(len(points) == len(deck.SLEWS) * len(deck.LOADS) for points in table.values())


# FLIP-FLOP

FLIP_FLOP_PORTS = {"D": "I", "D_N": "I", "CLK": "I", "Q": "O", "Q_N": "O", "VDD": "B", "VSS": "B"}


def flip_flop_description(**changes):
    description = {"style": "flip-flop", "clock": "CLK", "clocked_on": "!CLK", "next_state": "D",
                   "legal": "D ^ D_N", "functions": {"Q": "CLK & IQ", "Q_N": "CLK & IQN"}}
    description.update(changes)
    return description


def test_flip_flop_reads_as_rz_in_and_rz_out():
    dff = function.load(FLIP_FLOP)
    assert (dff.style, dff.clock, dff.active, dff.spacer, dff.evaluation_edge) == ("flip-flop", "CLK", 1, 0, "rise")
    assert dff.precharge is None and dff.sampling_edge == "fall"
    assert [dff.liberty_function(output) for output in dff.outputs] == ["CLK & IQ", "CLK & IQN"]
    assert (dff.clocked_on.text, dff.next_state.text, dff.legal_text) == ("!CLK", "D", "D ^ D_N")
    assert dff.captured({"D": 1, "D_N": 0}) == {"IQ": 1, "IQN": 0}
    assert dff.captured({"D": 0, "D_N": 1}) == {"IQ": 0, "IQN": 1}
    assert (dff.partner("D"), dff.partner("D_N")) == ("D_N", "D")


def test_flip_flop_arcs_run_from_both_clock_edges():
    dff = function.load(FLIP_FLOP)
    arcs = {(arc.output, arc.related): arc for arc in dff.arcs()}
    assert set(arcs) == {("Q", "CLK"), ("Q_N", "CLK")}
    assert [function.state_text(side) for side in arcs[("Q", "CLK")].side_states] == ["D=1 D_N=0"]
    assert [function.state_text(side) for side in arcs[("Q_N", "CLK")].side_states] == ["D=0 D_N=1"]
    for arc in arcs.values():
        assert arc.edges == ("rise", "fall")
        assert dff.timing_groups(arc) == [("rising_edge", ("rise",)), ("falling_edge", ("fall",))]
    xor = function.load(XOR)
    clock = next(arc for arc in xor.arcs() if arc.related == "CLK")
    assert xor.timing_groups(clock) == [("combinational", ("fall", "rise"))]


def test_flip_flop_leakage_states_name_the_captured_state():
    states = function.load(FLIP_FLOP).leakage_states()
    assert [name for name, _ in states] == ["CLK low", "Q high", "Q_N high"]
    assert [function.when_text(dict(sorted(state.items()))) for _, state in states] == \
        ["!CLK & D & !D_N & IQ & !IQN", "CLK & D & !D_N & IQ & !IQN", "CLK & !D & D_N & !IQ & IQN"]


@pytest.mark.parametrize("changes, message", [
    ({"clocked_on": "CLK"}, "samples at the rising edge of CLK"),
    ({"functions": {"Q": "IQ", "Q_N": "CLK & IQN"}}, "Q = 'IQ' is high while CLK is low"),
    ({"functions": {"Q": "CLK & IQ", "Q_N": "CLK & IQ & IQN"}}, "never rises for a legal D"),
    ({"functions": {"Q": "CLK & IQ"}}, "logic is given for Q, the schematic's outputs are Q, Q_N"),
    ({"next_state": "E"}, "names E, which is not an input"),
    ({"clock": "D"}, "'!CLK' names CLK"),
    ({"clock": "CLOCK"}, "needs its clock input named"),
    ({"judged": [["M", "M_N"], ["R"]]}, "a judged entry is two nets"),
])
def test_flip_flop_refusals(changes, message):
    with pytest.raises(FunctionError, match=re.escape(message) if "'" in message else message):
        function.CellFunction("sabl_dff_1", FLIP_FLOP_PORTS, flip_flop_description(**changes))


@pytest.mark.parametrize("key", ["clocked_on", "next_state", "legal"])
def test_flip_flop_without_an_expression_is_refused(key):
    description = flip_flop_description()
    del description[key]
    with pytest.raises(FunctionError, match=f"no {key} expression"):
        function.CellFunction("sabl_dff_1", FLIP_FLOP_PORTS, description)


def test_flip_flop_pair_without_a_partner_is_refused():
    ports = {"D": "I", "CLK": "I", "Q": "O", "Q_N": "O"}
    dff = function.CellFunction("one_rail", ports, flip_flop_description(legal="D | !D"))
    with pytest.raises(FunctionError, match="D has no partner rail"):
        dff.partner("D")


def test_flip_flop_cycles_cover_each_output_after_either():
    sequence = plan.cycles(function.load(FLIP_FLOP))
    assert [(cycle.output, cycle.measured) for cycle in sequence] == \
        [("Q_N", False), ("Q", True), ("Q", True), ("Q_N", True), ("Q_N", True), ("Q", False)]
    assert {cycle.kind for cycle in sequence} == {"clock"} and {cycle.evaluation for cycle in sequence} == {"rise"}
    assert sequence[0].edge == pytest.approx(plan.FIRST_EDGE + plan.LOW)
    for before, after in zip(sequence, sequence[1:]):
        assert after.edge == pytest.approx(before.end)
        assert before.second_edge - before.edge == pytest.approx(plan.HIGH) == pytest.approx(2.4)
        assert after.edge - before.second_edge == pytest.approx(plan.LOW) == pytest.approx(2.4)


@pytest.mark.parametrize("slew", deck.SLEWS)
def test_flip_flop_d_comes_before_the_falling_edge_and_returns_after_it(slew):
    dff = function.load(FLIP_FLOP)
    sequence = plan.cycles(dff)
    edges, start = plan.input_edges(dff, sequence, slew)
    assert start == {"D": 0, "D_N": 0, "CLK": 1}
    falls = [time for time, level, _ in edges["CLK"] if not level]
    rises = [time for time, level, _ in edges["CLK"] if level]
    assert rises == [pytest.approx(cycle.edge) for cycle in sequence]
    assert falls == [pytest.approx(cycle.edge - plan.LOW) for cycle in sequence] + \
        [pytest.approx(sequence[-1].second_edge)]
    for cycle in sequence:
        sample = cycle.edge - plan.LOW
        for port in dff.data:
            valid = dict(cycle.side)[port]
            came = [time for time, level, _ in edges[port] if level and sample - 1.5 < time < sample]
            went = [time for time, level, _ in edges[port] if not level and sample < time < cycle.edge]
            assert came == ([pytest.approx(sample - plan.EARLY)] if valid else [])
            assert went == ([pytest.approx(sample + deck.ramp(slew) + plan.RETURN)] if valid else [])
    for port, found in edges.items():
        deck.pwl(found, start[port], 1.2)
    # D's return ramp ends before CLK's next rising ramp begins
    assert sequence[0].edge - plan.LOW + deck.ramp(slew) * 1.5 + plan.RETURN < sequence[0].edge - deck.ramp(slew) / 2


def test_flip_flop_first_evaluation_takes_d_while_clk_is_low():
    dff = function.load(FLIP_FLOP)
    pairs = plan.first_copies(dff)
    assert len(pairs) == 2 * len(plan.PROBES)
    assert {(cycle.output, cycle.side) for cycle, _ in pairs} == \
        {("Q", (("D", 1), ("D_N", 0))), ("Q_N", (("D", 0), ("D_N", 1)))}
    for cycle, copy in pairs:
        assert cycle.alone and cycle.edge == pytest.approx(plan.FIRST_LEAD + plan.EARLY + plan.LOW)
        assert copy.start == {"D": 0, "D_N": 0, "CLK": 0}
        clock = deck.pwl(copy.edges["CLK"], copy.start["CLK"], 1.2).split()
        # CLK starts low, so its first level change is the rise at the cycle's edge
        assert clock[:2] == ["0n", "0"] and float(clock[2][:-1]) == pytest.approx(cycle.edge - deck.ramp(copy.slew) / 2)
        valid, = [port for port, level in cycle.side if level]
        assert copy.edges[valid][0][:2] == (pytest.approx(plan.FIRST_LEAD), 1)
    rest = plan.first_copies(dff, plan.other_points(), {("Q", "CLK", (("D", 1), ("D_N", 0)))})
    assert len(rest) == 21 and {cycle.output for cycle, _ in rest} == {"Q"}


def test_flip_flop_states_are_set_by_a_capture():
    dff = function.load(FLIP_FLOP)
    copies = plan.state_copies(dff)
    held = [copy for copy in copies if copy.kind == "leakage"]
    assert [copy.label for copy in held] == ["leakage, CLK low", "leakage, Q high", "leakage, Q_N high"]
    sample = deck.CLOCK_EDGE + plan.EARLY
    for copy in held:
        state = dict(copy.side)
        assert copy.start == {"D": 0, "D_N": 0, "CLK": 1}
        clock = [(sample, 0, deck.QUIET_SLEW)] + ([(sample + plan.LOW, 1, deck.QUIET_SLEW)] if state["CLK"] else [])
        assert copy.edges["CLK"] == clock
        valid, = [port for port in dff.data if state[port]]
        assert copy.edges[valid] == [(deck.CLOCK_EDGE, 1, deck.QUIET_SLEW)]
        assert (state["IQ"], state["IQN"]) == (state["D"], state["D_N"])
        # an output held high is measured before the slave lets it go
        assert copy.window_end == (deck.HELD_HIGH_END if state["CLK"] else deck.HELD_END)
    assert deck.HELD_HIGH_END < deck.HELD_END
    capacitance = {copy.related: copy for copy in copies if copy.kind == "capacitance"}
    assert set(capacitance) == {"D", "D_N", "CLK"}
    assert [copy.name for copy in copies] == [f"k{index}" for index in range(len(copies))]
    assert capacitance["D"].start == {"D": 0, "D_N": 0, "CLK": 0}
    assert capacitance["D"].edges == {"CLK": [(1.0, 1, 0.03)], "D": [(2.0, 1, 0.03), (4.0, 0, 0.03)]}
    assert capacitance["D_N"].start == {"D": 0, "D_N": 0, "CLK": 0}
    assert capacitance["CLK"].edges == {"CLK": [(2.0, 1, 0.03), (4.0, 0, 0.03)]}


def flip_flop_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sabl_dff_1.spice").write_text(".subckt sabl_dff_1 D D_N CLK Q Q_N VDD VSS\n.ends\n")
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    return runner.CellRuns("sabl_dff_1", corner, tmp_path, tmp_path / "out")


def test_flip_flop_states_are_held_in_a_run_of_their_own(monkeypatch, tmp_path):
    runs = flip_flop_runs(monkeypatch, tmp_path)
    assert set(runs.state_groups) == {"held", "states"}
    assert {copy.kind for copy in runs.state_groups["held"]} == {"leakage"}
    assert {copy.kind for copy in runs.state_groups["states"]} == {"capacitance"}
    assert f"tran 10p {deck.HELD_END + deck.STOP_MARGIN:g}n 0 {deck.HELD_STEP}" in runs.decks["held"]
    assert f"tran 10p {deck.MOVES_END + deck.STOP_MARGIN:g}n 0 10p" in runs.decks["states"]
    assert "first_probes" in runs.decks and "Vclk_k0 clk_k0 0 pwl(0n 1.2 " in runs.decks["arcs_0"]
    (tmp_path / "sabl_xor2n_1.spice").write_text(".subckt sabl_xor2n_1 A A_N B B_N CLK Y Y_N VDD VSS\n.ends\n")
    xor = runner.CellRuns("sabl_xor2n_1", runs.corner, tmp_path, tmp_path / "out")
    assert set(xor.state_groups) == {"states"} and "held" not in xor.decks
    assert {copy.window_end for copy in xor.states} == {None}
    assert f"tran 10p {deck.STATES_END + deck.STOP_MARGIN:g}n 0 10p" in xor.decks["states"]


def test_flip_flop_arcs_take_a_finer_step_than_the_gates(monkeypatch, tmp_path):
    runs = flip_flop_runs(monkeypatch, tmp_path)
    arcs = [name for name in runs.decks if name.startswith("arcs_")]
    assert arcs and all(f" 0 {deck.FLIP_FLOP_ARC_STEP}\n" in runs.decks[name] for name in arcs)
    assert f" 0 {deck.MAX_STEP}\n" in runs.decks["first_probes"]
    (tmp_path / "sabl_xor2n_1.spice").write_text(".subckt sabl_xor2n_1 A A_N B B_N CLK Y Y_N VDD VSS\n.ends\n")
    xor = runner.CellRuns("sabl_xor2n_1", runs.corner, tmp_path, tmp_path / "out")
    assert all(f" 0 {deck.MAX_STEP}\n" in xor.decks[name] for name in xor.decks if name.startswith("arcs_"))
    assert deck.FLIP_FLOP_ARC_STEP != deck.MAX_STEP


def write_data(path, time, columns, vectors):
    numpy.savetxt(path, numpy.column_stack([time * 1e-9] + [columns.get(vector, numpy.zeros_like(time))
                                                             for vector in vectors]),
                  header=" ".join(["time"] + vectors), comments="")


def test_flip_flop_leakage_is_the_mean_of_each_held_window(monkeypatch, tmp_path):
    runs = flip_flop_runs(monkeypatch, tmp_path)
    low, high, high_n = runs.state_groups["held"]
    time = numpy.concatenate([numpy.linspace(0.0, deck.HELD_END + 1.0, 100011)])
    # VDD gives 10 nA outside each copy's window and 1, 3 and 2 nA inside it: 1200, 3600 and 2400 pW.
    # The CLK source of the states with CLK high takes 0.5 nA back in its window, 600 pW less.
    columns = {}
    for copy, inside in ((low, 1e-9), (high, 3e-9), (high_n, 2e-9)):
        window = (time >= copy.window_end - deck.HELD_WINDOW) & (time <= copy.window_end)
        columns[f"i(v{copy.node('vdd')})"] = numpy.where(window, -inside, -10e-9)
        if copy is not low:
            columns[f"i(v{copy.node('CLK')})"] = numpy.where(window, 0.5e-9, 0.0)
    held_vectors = runner.state_vectors(runs.state_groups["held"], runs.function.inputs)
    write_data(tmp_path / "held.txt", time, columns, held_vectors)
    short = numpy.linspace(0.0, deck.MOVES_END + 0.003, 6004)
    write_data(tmp_path / "states.txt", short, {},
               runner.state_vectors(runs.state_groups["states"], runs.function.inputs))
    leakage, capacitance = runs.state_figures({"held": tmp_path / "held.txt", "states": tmp_path / "states.txt"})
    assert [(entry["when"], entry["window_ns"]) for entry in leakage] == [
        ("!CLK & D & !D_N & IQ & !IQN", [9900.0, 10000.0]), ("CLK & D & !D_N & IQ & !IQN", [900.0, 1000.0]),
        ("CLK & !D & D_N & !IQ & IQN", [900.0, 1000.0])]
    assert [entry["value"] for entry in leakage] == \
        [pytest.approx(value, rel=2e-3) for value in (1200.0, 3000.0, 1800.0)]
    assert set(capacitance) == {"D", "D_N", "CLK"}


def test_held_leakage_of_a_run_that_ends_early_fails(monkeypatch, tmp_path):
    runs = flip_flop_runs(monkeypatch, tmp_path)
    copy = runs.state_groups["held"][0]
    time = numpy.linspace(0.0, 9990.0, 1000)
    waves = {f"i(v{copy.node(port)})": numpy.zeros_like(time) for port in ("vdd", "D", "D_N", "CLK")}
    with pytest.raises(MeasureError, match="the run ends at 9990.000 ns, before 10000 ns"):
        measure.leakage_power(copy, time, waves, 1.2, ["D", "D_N", "CLK"], copy.window_end, deck.HELD_WINDOW)


def flip_flop_waves(copy, cycle, time, rising_other):
    high = 1.2
    output = numpy.maximum(numpy.zeros_like(time), ramp_wave(time, cycle.edge + 0.1, 0.2, high) -
                           ramp_wave(time, cycle.second_edge + 0.05, 0.2, high))
    other = ramp_wave(time, cycle.edge + 0.1, 0.2, high) if rising_other else numpy.zeros_like(time)
    partner = "Q_N" if cycle.output == "Q" else "Q"
    return {f"v({copy.node(cycle.output)})": output, f"v({copy.node(partner)})": other,
            f"i(v{copy.node('vdd')})": numpy.zeros_like(time)}


def test_flip_flop_cycle_times_the_rise_from_clk_rising_and_the_return_from_clk_falling():
    dff = function.load(FLIP_FLOP)
    sequence, copies = plan.arc_copies(dff)
    cycle, copy = sequence[1], copies[2]
    assert (copy.slew, copy.load) == (0.02, 0.005)
    time = numpy.linspace(cycle.edge - 1.0, cycle.end, 58001)
    waves = flip_flop_waves(copy, cycle, time, False)
    # 20 uA for 1 ns while CLK is high is 0.024 pJ, less the rising output's 0.005 pF x 1.2 V^2 = 0.0072 pJ;
    # 50 uA for 1 ns while CLK is low, the master taking the next D, is 0.060 pJ
    waves[f"i(v{copy.node('vdd')})"] = -(pulse(time, cycle.edge + 0.5, cycle.edge + 1.5, 20e-6) +
                                         pulse(time, cycle.second_edge + 0.3, cycle.second_edge + 1.3, 50e-6))
    figures = measure.cycle_figures(cycle, copy, time, waves, 1.2, dff.outputs, cycle.end)
    assert figures["cell_rise"] == pytest.approx(0.2, abs=1e-3)
    assert figures["cell_fall"] == pytest.approx(0.15, abs=1e-3)
    assert figures["rise_power"] == pytest.approx(0.0168, abs=1e-6)
    assert figures["fall_power"] == pytest.approx(0.060, abs=1e-6)
    with pytest.raises(MeasureError, match="the other rail rose too"):
        measure.cycle_figures(cycle, copy, time, flip_flop_waves(copy, cycle, time, True), 1.2, dff.outputs,
                              cycle.end)

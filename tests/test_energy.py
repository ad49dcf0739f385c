import itertools
import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from sabl import energy, energy_crosscheck, wiring
from sabl.characterise import function, measure
from sabl.energy import EnergyError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


# SEQUENCE

@pytest.mark.parametrize("symbols, order", [(2, 6), (4, 3), (8, 2)])
def test_de_bruijn_holds_every_window_once(symbols, order):
    sequence = energy.de_bruijn(symbols, order)
    assert len(sequence) == symbols ** order == energy.CYCLES
    windows = [tuple((sequence + sequence)[start:start + order]) for start in range(len(sequence))]
    assert sorted(windows) == sorted(itertools.product(range(symbols), repeat=order))


def test_counted_cycles_see_every_history_once():
    sequence = energy.input_sequence(["A", "B"])
    assert len(sequence) == energy.WARM_UP + energy.CYCLES + 1
    histories = [tuple((levels["A"], levels["B"]) for levels in sequence[cycle - 2:cycle + 1])
                 for cycle in range(energy.WARM_UP, energy.WARM_UP + energy.CYCLES)]
    assert len(set(histories)) == energy.CYCLES


@pytest.mark.parametrize("symbols, order", [(1, 3), (4, 0)])
def test_de_bruijn_refuses_a_degenerate_alphabet(symbols, order):
    with pytest.raises(EnergyError):
        energy.de_bruijn(symbols, order)


def test_four_inputs_have_no_sequence():
    with pytest.raises(EnergyError, match="4 inputs"):
        energy.input_sequence(["A", "B", "C", "D"])


# FIGURES

@pytest.mark.parametrize("energies", [[30.0, 29.7, 30.3], [30.3, 30.0, 29.7]])
def test_energy_figures_by_hand(energies):
    figures = energy.energy_figures(energies)
    assert figures["energy_fj"] == pytest.approx(30.0)
    assert figures["energy_min_fj"] == 29.7 and figures["energy_max_fj"] == 30.3
    assert figures["ned"] == pytest.approx(0.6 / 30.3)
    assert figures["nsd"] == pytest.approx(numpy.std([30.0, 29.7, 30.3]) / 30.0)


@pytest.mark.parametrize("least, over", [(97.99, True), (98.01, False)])
def test_ned_just_past_the_spec_limit(least, over):
    # the spec row's 0.02, judged by signoff on the printed figure
    assert (energy.energy_figures([100.0, least, 99.0])["ned"] > 0.02) is over


@pytest.mark.parametrize("spread, over", [(0.5001, True), (0.4999, False)])
def test_nsd_just_past_the_stretch_limit(spread, over):
    # two values at mean +- spread have a population deviation of spread
    assert (energy.energy_figures([100.0 - spread, 100.0 + spread])["nsd"] > 0.005) is over


@pytest.mark.parametrize("dearer, over", [(100.5026, True), (100.5024, False)])
def test_rail_split_just_past_the_plans_half_percent(dearer, over):
    _, _, split = energy.rail_split([dearer, 100.0], ["Y", "Y_N"], ("Y", "Y_N"))
    assert (split > 0.5) is over


def test_negative_cycles_as_the_kit_cell_gives_them():
    figures = energy.energy_figures([-2.0, 10.0, 20.0])
    assert figures["ned"] == pytest.approx(22.0 / 20.0)
    assert figures["nsd"] == pytest.approx(numpy.std([-2.0, 10.0, 20.0]) / (28.0 / 3))


@pytest.mark.parametrize("energies", [[], [-1.0, -2.0], [-5.0, 1.0]])
def test_energy_figures_refuse_what_cannot_be_normalised(energies):
    with pytest.raises(EnergyError):
        energy.energy_figures(energies)


@pytest.mark.parametrize("dear, cheap", [("Y", "Y_N"), ("Y_N", "Y")])
def test_rail_split_in_both_orders(dear, cheap):
    energies = [11.0, 10.0, 11.0, 10.0]
    rails = [dear, cheap, dear, cheap]
    first, second, split = energy.rail_split(energies, rails, ("Y", "Y_N"))
    assert {first, second} == {11.0, 10.0}
    assert (first if dear == "Y" else second) == 11.0
    assert split == pytest.approx(100 / 11)


def test_rail_split_needs_both_rails_to_switch():
    with pytest.raises(EnergyError, match="Y_N"):
        energy.rail_split([10.0, 10.0], ["Y", "Y"], ("Y", "Y_N"))


def capacitors(values):
    return [(first.lower(), second.lower(), value * 1e-15) for (first, second), value in values.items()]


@pytest.mark.parametrize("y, y_n", [(1.0, 1.03), (1.03, 1.0)])
def test_mismatch_in_either_order(y, y_n):
    found = capacitors({("Y", "VSS"): y, ("Y_N", "VSS"): y_n})
    each, worst = energy.worst_mismatch(found, [("Y", "Y_N")])
    assert worst == pytest.approx(100 * 0.03 / 1.03)


@pytest.mark.parametrize("g, g_n, p, p_n, worst", [(1.0, 1.05, 1.0, 1.01, "G"), (1.0, 1.01, 1.05, 1.0, "P")])
def test_mismatch_takes_the_worse_pair(g, g_n, p, p_n, worst):
    found = capacitors({("G", "VSS"): g, ("G_N", "VSS"): g_n, ("P", "VSS"): p, ("P_N", "VSS"): p_n})
    each, figure = energy.worst_mismatch(found, [("G", "G_N"), ("P", "P_N")])
    assert figure == each[worst] == pytest.approx(100 * 0.05 / 1.05)


def two_pair_bench():
    """A cell with two output pairs, as sabl_gp2n_1 will have."""
    return energy.Setup("gp_pairs", "n-type", ("A", "B"), ("G", "G_N", "P", "P_N"), {}, (("G", "G_N"), ("P", "P_N")))


# cycles 0 and 2 switch G, 1 and 3 G_N; cycles 0 and 3 switch P, 1 and 2 P_N
TWO_PAIR_RAILS = [["G", "P"], ["G_N", "P_N"], ["G", "P_N"], ["G_N", "P"]]


@pytest.mark.parametrize("energies, worse", [([12.0, 10.0, 11.8, 10.2], "g"), ([12.0, 10.0, 10.2, 11.8], "p")],
                         ids=["worse-first", "worse-second"])
def test_rail_split_takes_the_worse_output_pair(energies, worse):
    figures = energy.figures_of(two_pair_bench(), energies * 16, TWO_PAIR_RAILS * 16, [0.3])
    splits = {pair: 100 * abs(figures[f"energy_{pair}_fj"] - figures[f"energy_{pair}_n_fj"]) /
              max(figures[f"energy_{pair}_fj"], figures[f"energy_{pair}_n_fj"]) for pair in ("g", "p")}
    better = "p" if worse == "g" else "g"
    assert splits[worse] == pytest.approx(100 * 1.8 / 11.9) and splits[better] == pytest.approx(100 * 0.2 / 11.1)
    assert figures["rail_split_pct"] == pytest.approx(splits[worse])


@pytest.mark.parametrize("values, worse", [((1.0, 1.05, 1.0, 1.01), "g"), ((1.0, 1.01, 1.05, 1.0), "p")],
                         ids=["worse-first", "worse-second"])
def test_balance_takes_the_worse_output_pair(tmp_path, values, worse):
    path = tmp_path / "gp_pairs.spice"
    path.write_text(".subckt gp_pairs A A_N B B_N CLK G G_N P P_N VDD VSS\n" +
                    "".join(f"Cw{index} {net} VSS {value}e-15\n"
                            for index, (net, value) in enumerate(zip(("G", "G_N", "P", "P_N"), values))) + ".ends\n")
    figures = energy.balance(two_pair_bench(), [path])
    better = "p" if worse == "g" else "g"
    assert figures[f"mismatch_{worse}_pct"] == pytest.approx(100 * 0.05 / 1.05)
    assert figures[f"mismatch_{better}_pct"] == pytest.approx(100 * 0.01 / 1.01)
    assert figures["mismatch_pct"] == figures[f"mismatch_{worse}_pct"]


def test_mismatch_of_a_net_without_capacitance_fails():
    with pytest.raises(wiring.WiringError):
        energy.worst_mismatch(capacitors({("Y", "VSS"): 1.0}), [("Y", "Y_N")])


# MEASUREMENT ON HAND-MADE WAVEFORMS

def captured(sequence, cycle):
    """The flip-flop's rail that rises in a cycle, from the D of the cycle before."""
    if cycle == 0:
        return []
    return ["Q"] if sequence[cycle - 1]["D"] else ["Q_N"]


def written_run(tmp_path, bench, sequence, cycle_energy, wrong_cycle=None, wrong="swapped", stop=None, arrive=0.31,
                back=2.31):
    """A wrdata file whose supply current gives each counted window the energy asked for. Input rails
    that leave their spacer cross 50 % 'arrive' ns after their CLK rise and return 'back' ns after it:
    the rails at 1 rise where the cell takes RZ inputs, the rails at 0 fall where it takes RO. The rail
    that decides leaves its spacer 0.5 ns after CLK rises, falling from VDD for an n-type cell and
    rising from 0 for a p-type cell or a flip-flop, whose rail carries the D of the cycle before; in
    wrong_cycle the outputs decide as 'wrong' says, and 'held' keeps the deciding rail past the next
    CLK rise."""
    end = energy.clock_rise(bench.warm_up + energy.CYCLES) if stop is None else stop
    boundaries = [energy.clock_rise(cycle) for cycle in range(len(sequence))]
    edges = [t + moment + d for t in boundaries for moment in (arrive, back) for d in (-0.01, 0.01)]
    time = numpy.unique(numpy.concatenate([numpy.arange(0.0, end, 0.02), [end], edges,
                                           [t + d for t in boundaries for d in (-1e-7, 1e-7)]]))
    time = time[time <= end]
    current = numpy.zeros_like(time)
    for cycle, start in enumerate(boundaries):
        inside = (time > start) & (time < start + energy.PERIOD)
        current[inside] = -cycle_energy(cycle) * 1e-15 / (VDD * energy.PERIOD * 1e-9)

    def wave(points, start_level):
        points = [(0.0, start_level)] + points
        return numpy.interp(time, [t for t, _ in points], [v for _, v in points])

    columns = {f"i(v{energy.SUPPLY})": current}
    spacer = 0.0 if bench.rz_outputs else VDD
    flip_flop = bench.kind == "flip-flop"
    for output in bench.outputs:
        points = []
        for cycle, levels in enumerate(sequence):
            start = energy.clock_rise(cycle)
            leaves = output in (captured(sequence, cycle) if flip_flop else bench.switched(levels))
            held = cycle == wrong_cycle and wrong == "held" and leaves
            if cycle == wrong_cycle and wrong != "held":
                leaves = {"swapped": not leaves, "none": False, "both": True}[wrong]
            if leaves:
                returns = start + (4.3 if held else 2.2)
                points += [(start + 0.5, spacer), (start + 0.55, VDD - spacer), (returns, VDD - spacer),
                           (returns + 0.05, spacer)]
        columns[f"v({output.lower()})"] = wave(points, spacer)
    spacer = 0.0 if bench.buffered else VDD
    for rail in [name for name in bench.inputs] + [f"{name}_N" for name in bench.inputs]:
        points = []
        for cycle, levels in enumerate(sequence):
            start = energy.clock_rise(cycle)
            if bool(bench.state(levels)[rail]) == bench.buffered:
                points += [(start + arrive - 0.01, spacer), (start + arrive + 0.01, VDD - spacer),
                           (start + back - 0.01, VDD - spacer), (start + back + 0.01, spacer)]
        columns[f"v({rail.lower()})"] = wave(points, spacer)
    path = tmp_path / "data.txt"
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        numpy.savetxt(handle, numpy.column_stack([time * 1e-9] + list(columns.values())))
    return path, list(columns)


def test_measured_windows_give_the_energies_written(tmp_path):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)

    def cycle_energy(cycle):
        return 32.0 if "Y" in bench.switched(sequence[cycle]) else 31.0

    path, vectors = written_run(tmp_path, bench, sequence, cycle_energy)
    energies, rails, arrivals = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")
    assert len(energies) == energy.CYCLES
    assert energies == pytest.approx([cycle_energy(cycle) for cycle in range(energy.WARM_UP, energy.WARM_UP + energy.CYCLES)],
                                     rel=1e-4)
    figures = energy.figures_of(bench, energies, rails, arrivals)
    assert figures["rail_split_pct"] == pytest.approx(100 / 32, rel=1e-3)
    assert figures["arrival_min_ps"] == pytest.approx(310, abs=1)


def test_a_wrong_decision_fails_the_run(tmp_path):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=energy.WARM_UP + 5)
    with pytest.raises(EnergyError, match="cycle 5"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


@pytest.mark.parametrize("wrong", ["none", "both"])
@pytest.mark.parametrize("cycle", [0, 37, energy.CYCLES - 1])
def test_a_counted_cycle_without_one_decision_fails(tmp_path, wrong, cycle):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=energy.WARM_UP + cycle,
                                wrong=wrong)
    with pytest.raises(EnergyError, match=f"cycle {cycle}: {'no rail' if wrong == 'none' else 'Y Y_N'} left"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


def test_a_wrong_decision_in_warm_up_is_not_counted(tmp_path):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=1, wrong="none")
    assert len(energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")[0]) == energy.CYCLES


@pytest.mark.parametrize("stop", [100.0, energy.clock_rise(energy.WARM_UP + energy.CYCLES - 1) + 3.0,
                                  energy.clock_rise(energy.WARM_UP + energy.CYCLES) - 0.001])
def test_a_run_that_stops_early_fails(tmp_path, stop):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, stop=stop)
    with pytest.raises(EnergyError, match="stops"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


def test_a_run_that_stops_at_the_last_clock_rise_is_whole(tmp_path):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0,
                                stop=energy.clock_rise(energy.WARM_UP + energy.CYCLES))
    energies, _, _ = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")
    assert energies == pytest.approx([30.0] * energy.CYCLES, rel=1e-4)


# the 50 % input crossing against CLK's rise, in ns; a late run needs it after, an early run before
@pytest.mark.parametrize("early, arrive, refused", [
    (False, 0.001, None), (False, -0.001, "before CLK rises; the late run"), (False, -0.55, "the late run"),
    (True, -0.001, None), (True, 0.001, "after CLK rises; the early run"), (True, 0.31, "the early run")])
def test_input_arrival_against_the_clock_rise(tmp_path, early, arrive, refused):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, arrive=arrive)
    if refused:
        with pytest.raises(EnergyError, match=refused):
            energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made", early)
    else:
        arrivals = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made", early)[2]
        assert min(arrivals) == pytest.approx(arrive, abs=1e-6) and max(arrivals) == pytest.approx(arrive, abs=1e-6)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "time i(vvdut)\n0 1\nnot a number\n"])
def test_empty_or_garbled_simulator_output_fails(tmp_path, text):
    bench = energy.setup("sabl_xor2n_1")
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        energy.measure_run(bench, energy.input_sequence(bench.inputs), path, ["i(vvdut)"], VDD, "garbled")


# DECK

PORTS = {"sabl_xor2n_1": "A A_N B B_N CLK Y Y_N VDD VSS", "sabl_buf_1": "A A_N Y Y_N VDD VSS",
         "sg13g2_inv_1": "Y A VDD VSS", "sg13g2_xor2_1": "X A B VDD VSS",
         "sabl_xor2p_1": "A A_N B B_N CLK_N Y Y_N VDD VSS", "sabl_and2n_1": "A A_N B B_N CLK Y Y_N VDD VSS",
         "sabl_dff_1": "D D_N CLK Q Q_N VDD VSS"}


def fake_netlist(folder, ports=PORTS):
    """One file with every cell, as signoff hands a bench that lists several."""
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {cell} {names}\nCw0 Y Y_N 1e-16\nCw1 Y VSS 1e-15\nCw2 Y_N VSS 1.1e-15\n"
                            "Cw3 S VSS 2e-15\nCw4 S_N VSS 2e-15\nCw5 DA VSS 1e-15\nCw6 DA_N VSS 1e-15\n"
                            f".ends {cell}\n" for cell, names in ports.items()))
    return [path]


def on_the_supply(text):
    """Each element line ahead of the control block that names the measured source's node, with the
    ports of an instance that sit on it."""
    found = {}
    for line in text.split(".control")[0].splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            continue
        if tokens[0][0] in "xX":
            ports = PORTS[tokens[-1]].split()
            assert len(ports) == len(tokens) - 2, line
            on = [port for port, node in zip(ports, tokens[1:-1]) if node.lower() == energy.SUPPLY]
        else:
            on = [token for token in tokens[1:] if token.lower() == energy.SUPPLY]
        if on:
            found[tokens[0]] = on
    return found


@pytest.mark.parametrize("early", [False, True], ids=["late", "early"])
@pytest.mark.parametrize("cell", ["sabl_xor2n_1", "sabl_and2n_1", "sabl_buf_1", "sg13g2_xor2_1"])
def test_only_the_cell_under_test_draws_on_the_measured_source(tmp_path, cell, early):
    bench = energy.setup(cell)
    text, vectors = energy.build_deck(bench, energy.input_sequence(bench.inputs), early, VDD, tmp_path / "h",
                                      fake_netlist(tmp_path))
    assert f"V{energy.SUPPLY} {energy.SUPPLY} 0 {VDD}" in text and vectors[0] == f"i(v{energy.SUPPLY})"
    assert on_the_supply(text) == {f"V{energy.SUPPLY}": [energy.SUPPLY], "Xdut": ["VDD"]}


@pytest.mark.parametrize("extra", [f"Cleak {energy.SUPPLY} 0 1e-15", f"Rleak y {energy.SUPPLY} 1e6",
                                   f"Xspare y spare_out {energy.SUPPLY} 0 sg13g2_inv_1",
                                   f"Xspare y spare_out vaux\n+ {energy.SUPPLY} sg13g2_inv_1"],
                         ids=["capacitor", "resistor", "inverter", "continued"])
def test_the_deck_writer_refuses_anything_else_on_the_measured_source(tmp_path, extra):
    bench = energy.setup("sabl_xor2n_1")
    with pytest.raises(EnergyError, match="measured source"):
        energy.build_deck(bench, energy.input_sequence(bench.inputs), False, VDD, tmp_path / "h",
                          fake_netlist(tmp_path), (extra,))


PINNED_PORTS = {cell: names.split() for cell, names in PORTS.items()}


@pytest.mark.parametrize("line, refused", [
    (f"Xdut a a_n b b_n clk y y_n {energy.SUPPLY} 0 sabl_xor2n_1", None),
    (f"Xdut a a_n b b_n clk y y_n vaux {energy.SUPPLY} sabl_xor2n_1", "VSS on vdut, VDD alone"),
    (f"Xdut a a_n b b_n {energy.SUPPLY} y y_n {energy.SUPPLY} 0 sabl_xor2n_1", "CLK VDD on vdut"),
    ("Xdut a a_n b b_n clk y y_n vaux 0 sabl_xor2n_1", "no port on vdut"),
    (f"Xdut a a_n b b_n clk y y_n {energy.SUPPLY} sabl_xor2n_1", "8 nodes for the 9 ports"),
    (f"Xdut a b c x {energy.SUPPLY} 0 sabl_maj3n_1", "did not read")])
def test_supply_pinning_of_a_hand_written_deck(line, refused):
    text = (f"* hand-written\nV{energy.SUPPLY} {energy.SUPPLY} 0 1.2\nVclk clk 0 pulse(0 1.2 1n)\n"
            f"Xload y load_y vaux 0 sg13g2_inv_1\n{line}\n.control\nsave i(v{energy.SUPPLY}) {energy.SUPPLY}\n"
            ".endc\n.end\n")
    if refused:
        with pytest.raises(EnergyError, match=refused):
            energy.pin_supply(text, PINNED_PORTS)
    else:
        energy.pin_supply(text, PINNED_PORTS)


def test_the_xor_deck_has_its_drivers_loads_and_own_supply(tmp_path):
    netlists = fake_netlist(tmp_path)
    bench = energy.setup("sabl_xor2n_1")
    text, vectors = energy.build_deck(bench, energy.input_sequence(bench.inputs), False, VDD, tmp_path / "h",
                                      netlists)
    assert text.count(" sabl_buf_1\n") == 2 and text.count(" sabl_xor2n_1\n") == 3
    assert text.count(" sg13g2_inv_1\n") == 2 * energy.LOAD_GATES
    assert f"Xdut a a_n b b_n clk y y_n {energy.SUPPLY} 0 sabl_xor2n_1" in text
    assert vectors[0] == f"i(v{energy.SUPPLY})"


def test_the_deck_needs_the_load_netlist(tmp_path):
    netlists = fake_netlist(tmp_path, {cell: ports for cell, ports in PORTS.items() if cell != "sg13g2_inv_1"})
    bench = energy.setup("sabl_xor2n_1")
    with pytest.raises(EnergyError, match="sg13g2_inv_1"):
        energy.build_deck(bench, energy.input_sequence(bench.inputs), True, VDD, tmp_path / "h", netlists)


def test_a_port_the_bench_does_not_drive_fails(tmp_path):
    netlists = fake_netlist(tmp_path, dict(PORTS, sabl_xor2n_1=PORTS["sabl_xor2n_1"] + " EXTRA"))
    bench = energy.setup("sabl_xor2n_1")
    with pytest.raises(EnergyError, match="EXTRA"):
        energy.build_deck(bench, energy.input_sequence(bench.inputs), True, VDD, tmp_path / "h", netlists)


def test_balance_reads_the_cell_under_test_only(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sabl_buf_1 A A_N Y Y_N VDD VSS\nCw0 Y VSS 1e-15\nCw1 Y_N VSS 2e-15\n.ends\n"
                    ".subckt sabl_xor2n_1 A A_N B B_N CLK Y Y_N VDD VSS\nCw0 Y VSS 1.1e-15\nCw1 Y_N VSS 1e-15\n"
                    "Cw2 s VSS 2e-15\nCw3 s_n VSS 2.2e-15\nCw4 da VSS 1e-15\nCw5 da_n VSS 0.5e-15\n.ends\n")
    figures = energy.balance(energy.setup("sabl_xor2n_1"), [path])
    assert figures["mismatch_pct"] == figures["mismatch_y_pct"] == pytest.approx(100 * 0.1 / 1.1)
    assert figures["mismatch_s_pct"] == pytest.approx(100 * 0.2 / 2.2)
    assert figures["mismatch_da_pct"] == pytest.approx(50)


def energy_benches():
    with open(ROOT / "signoff" / "sabl.toml", "rb") as handle:
        return [entry for entry in tomllib.load(handle).get("bench", []) if "sabl.energy" in entry.get("command", "")]


@pytest.mark.parametrize("entry", energy_benches(), ids=lambda entry: entry["name"])
def test_each_bench_lists_the_cells_its_deck_uses(entry):
    cell = entry["command"].split()[-1]
    assert entry["cell"] == energy.bench_cells(energy.setup(cell))


def test_outside_signoff_the_bench_needs_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert energy.main(["sabl_xor2n_1"]) == 1
    assert "--corner" in capsys.readouterr().err


def limits_without_corners():
    raise energy.CharacteriseError("signoff/sabl.limits.toml: no [[corner]]")


@pytest.mark.parametrize("found, said", [(lambda: {"slow_1p08V_125C": {"vdd": 1.08}}, "no corner typ_1p20V_25C"),
                                         (limits_without_corners, "no [[corner]]")])
def test_a_corner_the_limits_file_lacks_fails_the_bench(monkeypatch, capsys, found, said):
    monkeypatch.setattr(energy, "corners", found)
    assert energy.main(["sabl_xor2n_1", "--corner", "typ_1p20V_25C"]) == 1
    assert said in capsys.readouterr().err


EARLY_FIGURES = ("energy_early_fj", "energy_min_early_fj", "energy_max_early_fj", "ned_early", "nsd_early",
                 "arrival_early_min_ps", "arrival_early_max_ps", "energy_y_early_fj", "energy_y_n_early_fj",
                 "rail_split_early_pct")


def fake_simulate(written, bench=None, wrong_cycle=None):
    """Stands in for ngspice: keeps each deck and writes waveforms whose inputs arrive as the run's name says."""
    bench = bench or energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)

    def simulate(workdir, text):
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "deck.sp").write_text(text)
        early = "early inputs" in text.splitlines()[0]
        written.append(workdir.name)
        data, _ = written_run(workdir, bench, sequence, lambda cycle: 30.0 + cycle % 2,
                              arrive=-0.55 if early else 0.28, wrong_cycle=wrong_cycle)
        return data, 11.5 if early else 12.5
    return simulate


@pytest.mark.parametrize("where", ["signoff", "corner"])
@pytest.mark.parametrize("early", [False, True], ids=["late-only", "with-early"])
def test_the_early_run_only_on_request(monkeypatch, tmp_path, capsys, where, early):
    netlists = fake_netlist(tmp_path)
    written = []
    monkeypatch.setattr(energy, "simulate", fake_simulate(written))
    if where == "signoff":
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlists[0]))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        arguments = ["sabl_xor2n_1"]
        folder = tmp_path / "run"
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
        monkeypatch.setattr(energy, "REPOSITORY", tmp_path)
        monkeypatch.setattr(energy, "corners", lambda: {"typ_1p20V_25C": {
            "name": "typ_1p20V_25C", "process": "tt", "temp": 25, "vdd": VDD}})
        monkeypatch.setattr(energy, "extracted_netlists", lambda bench, folder: netlists)
        arguments = ["sabl_xor2n_1", "--corner", "typ_1p20V_25C"]
        folder = tmp_path / "build" / "energy" / "sabl_xor2n_1" / "typ_1p20V_25C"
    assert energy.main(arguments + (["--early"] if early else [])) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    runs = ["late", "early"] if early else ["late"]
    assert sorted(written) == sorted(runs)
    assert sorted(path.parent.name for path in folder.glob("*/deck.sp")) == sorted(runs)
    assert float(printed["ned"]) == pytest.approx(1 / 31, rel=1e-3)
    assert float(printed["arrival_min_ps"]) == pytest.approx(280, abs=0.01)
    if early:
        assert all(name in printed for name in EARLY_FIGURES)
        assert float(printed["arrival_early_max_ps"]) == pytest.approx(-550, abs=0.01)
        assert "late 12.5 s, early 11.5 s" in out and "550 to 550 ps before CLK rises" in out
    else:
        assert not [name for name in printed if "early" in name]
        assert "late only" in out and "late 12.5 s" in out and "# early:" not in out


def test_mirrored_pairs_come_from_the_function_file():
    assert energy.setup("sabl_xor2n_1").mirrored == (("S", "S_N"), ("DA", "DA_N"))


def test_the_kit_cell_takes_single_rails():
    bench = energy.setup("sg13g2_xor2_1")
    assert bench.kind == "kit" and bench.inputs == ("A", "B") and not bench.pairs
    assert bench.switched({"A": 1, "B": 0}) == {"X": 1}


def test_an_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit_xor2_1"):
        energy.setup("nokit_xor2_1")


# P-TYPE BENCH

def p_type_bench():
    """sabl_xor2p_1 read from its function file alone, so that these tests do not lean on the
    characteriser's reader; test_the_p_type_cell_reads_as_its_stand_in compares the two."""
    with open(ROOT / "cells" / "sabl_xor2p_1" / "function.toml", "rb") as handle:
        described = tomllib.load(handle)
    data = ("A", "A_N", "B", "B_N")
    logic = {output: function.Expression(text, data) for output, text in described["branches"].items()}
    return energy.Setup("sabl_xor2p_1", described["style"], ("A", "B"), ("Y", "Y_N"), logic, (("Y", "Y_N"),),
                        tuple(tuple(pair) for pair in described["mirrored"]), described["clock"])


@pytest.mark.parametrize("a, b, rises", [(0, 0, "Y_N"), (0, 1, "Y"), (1, 0, "Y"), (1, 1, "Y_N")])
def test_the_p_type_rail_that_rises_carries_the_xor(a, b, rises):
    bench = p_type_bench()
    assert bench.rz_outputs and not bench.buffered and bench.clock == "CLK_N"
    assert bench.switched({"A": a, "B": b}) == [rises]


def test_the_p_type_cell_reads_as_its_stand_in():
    bench, stand_in = energy.setup("sabl_xor2p_1"), p_type_bench()
    assert (bench.kind, bench.inputs, bench.outputs, bench.pairs, bench.mirrored, bench.clock) == \
        (stand_in.kind, stand_in.inputs, stand_in.outputs, stand_in.pairs, stand_in.mirrored, stand_in.clock)
    for a, b in itertools.product((0, 1), repeat=2):
        assert bench.switched({"A": a, "B": b}) == stand_in.switched({"A": a, "B": b})


def test_the_p_type_bench_lists_no_buffer():
    assert energy.bench_cells(p_type_bench()) == ["sabl_xor2p_1", "sabl_xor2n_1", "sg13g2_inv_1"]


def pulse_wave(line, times):
    """The level of an ngspice pulse source at each time (ns)."""
    fields = line.split("pulse(")[1].rstrip(")").split()
    low, high = float(fields[0]), float(fields[1])
    delay, rise, fall, width, period = (float(field.rstrip("n")) for field in fields[2:7])
    phase = numpy.mod(numpy.asarray(times) - delay, period)
    level = numpy.interp(phase, [0, rise, rise + width, rise + width + fall, period], [0, 1, 1, 0, 0])
    level[numpy.asarray(times) < delay] = 0
    return low + (high - low) * level


def instances(text):
    """Each instance line of a deck as its cell and a port-to-node map."""
    found = {}
    for line in text.split(".control")[0].splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            found[tokens[0]] = (tokens[-1], dict(zip(PORTS[tokens[-1]].split(), tokens[1:-1])))
    return found


def test_the_p_type_deck_takes_the_driver_xors_straight(tmp_path):
    bench = p_type_bench()
    text, vectors = energy.build_deck(bench, energy.input_sequence(bench.inputs), False, VDD, tmp_path / "h",
                                      fake_netlist(tmp_path))
    found = instances(text)
    cells = sorted(cell for cell, _ in found.values())
    assert cells == sorted(["sabl_xor2p_1"] + ["sabl_xor2n_1"] * 2 + ["sg13g2_inv_1"] * 2 * energy.LOAD_GATES)
    cell, dut = found["Xdut"]
    assert cell == "sabl_xor2p_1" and dut["VDD"] == energy.SUPPLY and dut["CLK_N"] == "clk_n"
    for name in bench.inputs:
        _, gate = found[f"Xgate_{name}"]
        assert (gate["Y"], gate["Y_N"]) == (dut[name], dut[f"{name}_N"])
        assert gate["CLK"] == "clk" and gate["B"] == "0" and gate["VDD"] == energy.AUXILIARY
    assert [f"v({dut[rail]})" for rail in ("A", "B", "A_N", "B_N")] == vectors[-4:]


@pytest.mark.parametrize("early", [False, True], ids=["late", "early"])
def test_the_p_type_clock_is_the_complement_of_clk(tmp_path, early):
    bench = p_type_bench()
    text, _ = energy.build_deck(bench, energy.input_sequence(bench.inputs), early, VDD, tmp_path / "h",
                                fake_netlist(tmp_path))
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vclk")}
    assert sorted(sources) == ["Vclk", "Vclk_n"] and sources["Vclk_n"].split()[1] == "clk_n"
    times = numpy.linspace(0.0, energy.clock_rise(8), 4001)
    clock, complement = pulse_wave(sources["Vclk"], times), pulse_wave(sources["Vclk_n"], times)
    assert clock.max() == pytest.approx(VDD) and clock.min() == pytest.approx(0.0)
    assert clock + complement == pytest.approx(numpy.full_like(times, VDD))
    assert instances(text)["Xdut"][1]["CLK_N"] == "clk_n"


def test_the_early_p_type_deck_drives_the_cell_from_ideal_ro_sources(tmp_path):
    bench = p_type_bench()
    text, _ = energy.build_deck(bench, energy.input_sequence(bench.inputs), True, VDD, tmp_path / "h",
                                fake_netlist(tmp_path))
    assert sorted(cell for cell, _ in instances(text).values()) == \
        sorted(["sabl_xor2p_1"] + ["sg13g2_inv_1"] * 2 * energy.LOAD_GATES)
    for name in bench.inputs:
        for rail, source in ((name.lower(), f"V{name}_ro"), (f"{name.lower()}_n", f"V{name}_ro_n")):
            line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
            assert line.split()[1] == rail and f"0n {VDD:.6g}" in line


@pytest.mark.parametrize("early", [False, True], ids=["late", "early"])
def test_only_the_p_type_cell_draws_on_the_measured_source(tmp_path, early):
    bench = p_type_bench()
    text, _ = energy.build_deck(bench, energy.input_sequence(bench.inputs), early, VDD, tmp_path / "h",
                                fake_netlist(tmp_path))
    assert on_the_supply(text) == {f"V{energy.SUPPLY}": [energy.SUPPLY], "Xdut": ["VDD"]}


@pytest.mark.parametrize("moved", ["Xgate_A", "Xgate_B", "Xload_Y_N_3"])
def test_a_driver_moved_onto_the_measured_source_fails_the_p_type_deck(tmp_path, moved):
    bench = p_type_bench()
    text, _ = energy.build_deck(bench, energy.input_sequence(bench.inputs), False, VDD, tmp_path / "h",
                                fake_netlist(tmp_path))
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{moved} "))
    assert f" {energy.AUXILIARY} " in lines[index]
    lines[index] = lines[index].replace(f" {energy.AUXILIARY} ", f" {energy.SUPPLY} ")
    with pytest.raises(EnergyError, match=f"{moved} \\(VDD\\) on the measured source"):
        energy.pin_supply("\n".join(lines) + "\n", PINNED_PORTS)


def test_a_p_type_cell_without_its_clock_pin_fails(tmp_path):
    bench = p_type_bench()
    bench.clock = None
    with pytest.raises(EnergyError, match="clock pin"):
        energy.build_deck(bench, energy.input_sequence(bench.inputs), False, VDD, tmp_path / "h",
                          fake_netlist(tmp_path))


def test_measured_p_type_windows_give_the_energies_written(tmp_path):
    bench = p_type_bench()
    sequence = energy.input_sequence(bench.inputs)

    def cycle_energy(cycle):
        return 32.0 if "Y" in bench.switched(sequence[cycle]) else 31.0

    path, vectors = written_run(tmp_path, bench, sequence, cycle_energy, arrive=0.28)
    energies, rails, arrivals = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")
    counted = range(energy.WARM_UP, energy.WARM_UP + energy.CYCLES)
    assert rails == [bench.switched(sequence[cycle]) for cycle in counted]
    assert energies == pytest.approx([cycle_energy(cycle) for cycle in counted], rel=1e-4)
    figures = energy.figures_of(bench, energies, rails, arrivals)
    assert figures["energy_y_fj"] == pytest.approx(32.0, rel=1e-4)
    assert figures["energy_y_n_fj"] == pytest.approx(31.0, rel=1e-4)
    assert figures["arrival_min_ps"] == pytest.approx(280, abs=1)
    assert len(arrivals) == 2 * energy.CYCLES


@pytest.mark.parametrize("wrong, said", [("none", "no rail left"), ("both", "Y Y_N left"), ("swapped", None)])
@pytest.mark.parametrize("cycle", [0, 37, energy.CYCLES - 1])
def test_a_p_type_cycle_without_one_rising_rail_fails(tmp_path, wrong, said, cycle):
    bench = p_type_bench()
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=energy.WARM_UP + cycle,
                                wrong=wrong)
    if said is None:
        expected = bench.switched(sequence[energy.WARM_UP + cycle])[0]
        other = "Y_N" if expected == "Y" else "Y"
        said = f"{other} left the spacer, {expected} expected"
    with pytest.raises(EnergyError, match=f"cycle {cycle}: {said}"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


# a p-type cell's inputs are RO: the 50 % fall of the rails at 0 against CLK's rise, in ns
@pytest.mark.parametrize("early, arrive, refused", [
    (False, 0.001, None), (False, -0.001, "before CLK rises; the late run"), (False, -0.55, "the late run"),
    (True, -0.001, None), (True, 0.001, "after CLK rises; the early run"), (True, 0.31, "the early run")])
def test_p_type_arrival_is_the_fall_of_its_ro_inputs(tmp_path, early, arrive, refused):
    bench = p_type_bench()
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, arrive=arrive)
    if refused:
        with pytest.raises(EnergyError, match=refused):
            energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made", early)
    else:
        arrivals = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made", early)[2]
        assert min(arrivals) == pytest.approx(arrive, abs=1e-6) and max(arrivals) == pytest.approx(arrive, abs=1e-6)



# AND-NAND BENCH

def test_the_and_nand_runs_as_an_n_type_cell():
    bench = energy.setup("sabl_and2n_1")
    assert (bench.kind, bench.clock, bench.buffered, bench.rz_outputs) == ("n-type", "CLK", True, False)
    assert bench.mirrored == (("S", "S_N"),)
    assert energy.bench_cells(bench) == ["sabl_and2n_1", "sabl_xor2n_1", "sabl_buf_1", "sg13g2_inv_1"]
    falls = {(a, b): bench.switched({"A": a, "B": b}) for a, b in itertools.product((0, 1), repeat=2)}
    assert falls == {(0, 0): ["Y"], (0, 1): ["Y"], (1, 0): ["Y"], (1, 1): ["Y_N"]}


def test_the_and_nand_deck_has_its_drivers_loads_and_own_supply(tmp_path):
    bench = energy.setup("sabl_and2n_1")
    text, _ = energy.build_deck(bench, energy.input_sequence(bench.inputs), False, VDD, tmp_path / "h",
                                fake_netlist(tmp_path))
    found = instances(text)
    assert found["Xdut"] == ("sabl_and2n_1", {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n", "CLK": "clk",
                                              "Y": "y", "Y_N": "y_n", "VDD": energy.SUPPLY, "VSS": "0"})
    assert sorted(cell for cell, _ in found.values()) == sorted(
        ["sabl_and2n_1"] + ["sabl_xor2n_1", "sabl_buf_1"] * 2 + ["sg13g2_inv_1"] * 2 * energy.LOAD_GATES)
    assert "clk_n" not in text


@pytest.mark.parametrize("dearer", ["Y", "Y_N"])
def test_the_and_nand_split_weighs_each_rail_by_its_own_cycles(tmp_path, dearer):
    # Y_N falls in one pattern of four, so a mean over all cycles would sit near Y's
    bench = energy.setup("sabl_and2n_1")
    sequence = energy.input_sequence(bench.inputs)

    def cycle_energy(cycle):
        return 31.0 if dearer in bench.switched(sequence[cycle]) else 30.0

    path, vectors = written_run(tmp_path, bench, sequence, cycle_energy)
    energies, rails, arrivals = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")
    assert sum(rail == ["Y_N"] for rail in rails) == energy.CYCLES // 4
    figures = energy.figures_of(bench, energies, rails, arrivals)
    cheaper = "Y_N" if dearer == "Y" else "Y"
    assert figures[f"energy_{dearer.lower()}_fj"] == pytest.approx(31.0, rel=1e-4)
    assert figures[f"energy_{cheaper.lower()}_fj"] == pytest.approx(30.0, rel=1e-4)
    assert figures["rail_split_pct"] == pytest.approx(100 / 31, rel=1e-3)


@pytest.mark.parametrize("wrong", ["none", "both", "swapped"])
def test_an_and_nand_cycle_with_a_wrong_decision_fails(tmp_path, wrong):
    bench = energy.setup("sabl_and2n_1")
    sequence = energy.input_sequence(bench.inputs)
    cycle = next(cycle for cycle in range(energy.WARM_UP, energy.WARM_UP + energy.CYCLES)
                 if bench.switched(sequence[cycle]) == ["Y_N"])
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=cycle, wrong=wrong)
    said = {"none": "no rail left", "both": "Y Y_N left", "swapped": "Y left the spacer, Y_N expected"}[wrong]
    with pytest.raises(EnergyError, match=f"cycle {cycle - energy.WARM_UP}: {said}"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


def test_the_and_nand_balance_prints_its_one_mirrored_pair(tmp_path):
    path = tmp_path / "sabl_and2n_1.spice"
    path.write_text(".subckt sabl_and2n_1 A A_N B B_N CLK Y Y_N VDD VSS\nCw0 Y VSS 1e-15\nCw1 Y_N VSS 1.02e-15\n"
                    "Cw2 S VSS 3e-15\nCw3 S_N VSS 2e-15\n.ends\n")
    figures = energy.balance(energy.setup("sabl_and2n_1"), [path])
    assert sorted(figures) == ["mismatch_pct", "mismatch_s_pct", "mismatch_y_pct"]
    assert figures["mismatch_pct"] == pytest.approx(100 * 0.02 / 1.02)
    assert figures["mismatch_s_pct"] == pytest.approx(100 / 3)


# OTHER NETLISTS

def netlist_folder(folder, cells, capacitors=True):
    """One CELL.spice a cell, as make extract writes them; without capacitors, as a pre-layout netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    parasitics = ("Cw0 Y VSS 1e-15\nCw1 Y_N VSS 1.01e-15\nCw2 S VSS 2e-15\nCw3 S_N VSS 2e-15\n"
                  "Cw4 DA VSS 1e-15\nCw5 DA_N VSS 1e-15\n")
    for cell in cells:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {PORTS[cell]}\n"
                                              f"{parasitics if capacitors else ''}"
                                              f"XM0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    return folder


def corner_outside_signoff(monkeypatch, tmp_path, written, bench=None):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(energy, "REPOSITORY", tmp_path)
    monkeypatch.setattr(energy, "corners", lambda: {"slow_1p08V_125C": {
        "name": "slow_1p08V_125C", "process": "ss", "temp": 125, "vdd": VDD}})
    monkeypatch.setattr(energy, "simulate", fake_simulate(written, bench))
    if bench:
        monkeypatch.setattr(energy, "setup", lambda cell: bench)
    return ["--corner", "slow_1p08V_125C"]


@pytest.mark.parametrize("cell", ["sabl_xor2n_1", "sabl_and2n_1"])
def test_the_bench_runs_on_a_folder_of_netlists(monkeypatch, tmp_path, capsys, cell):
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written, energy.setup(cell))
    folder = netlist_folder(tmp_path / "prelayout", energy.bench_cells(energy.setup(cell)))
    work = tmp_path / "scratch"
    assert energy.main([cell, "--netlists", str(folder), "--work", str(work)] + arguments) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["mismatch_pct"]) == pytest.approx(100 * 0.01 / 1.01, rel=1e-4)
    deck = (work / "late" / "deck.sp").read_text()
    assert all(f".include {(folder / f'{name}.spice').resolve()}" in deck
               for name in energy.bench_cells(energy.setup(cell)))
    assert (work / "header.spice").is_file() and not (tmp_path / "build").exists()
    assert str(folder) in out


def test_the_p_type_bench_prints_the_names_the_spec_rows_read(monkeypatch, tmp_path, capsys):
    bench = p_type_bench()
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written, bench)
    folder = netlist_folder(tmp_path / "extracted", energy.bench_cells(bench))
    assert energy.main(["sabl_xor2p_1", "--netlists", str(folder), "--early"] + arguments) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert {"energy_fj", "energy_min_fj", "energy_max_fj", "ned", "nsd", "arrival_min_ps", "arrival_max_ps",
            "energy_y_fj", "energy_y_n_fj", "rail_split_pct", "mismatch_pct", "mismatch_y_pct", "mismatch_s_pct",
            "mismatch_da_pct"} | set(EARLY_FIGURES) == set(printed)
    assert float(printed["ned"]) == pytest.approx(1 / 31, rel=1e-3)
    assert "CLK_N the complement of CLK" in out and "its RO pair straight into the cell" in out
    assert "early: ideal RO sources straight into the cell" in out
    folder = tmp_path / "build" / "energy" / "sabl_xor2p_1" / "slow_1p08V_125C"
    assert " sabl_buf_1" not in (folder / "late" / "deck.sp").read_text()


def test_a_pre_layout_netlist_needs_no_balance_said(monkeypatch, tmp_path, capsys):
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written)
    folder = netlist_folder(tmp_path / "prelayout", energy.bench_cells(energy.setup("sabl_xor2n_1")), False)
    assert energy.main(["sabl_xor2n_1", "--netlists", str(folder)] + arguments) == 1
    assert "no capacitors" in capsys.readouterr().err
    assert energy.main(["sabl_xor2n_1", "--netlists", str(folder), "--no-balance"] + arguments) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert "ned" in printed and not [name for name in printed if "mismatch" in name]
    assert "# balance: not measured (--no-balance)" in out


def test_a_folder_without_a_drivers_netlist_fails(monkeypatch, tmp_path, capsys):
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written)
    folder = netlist_folder(tmp_path / "prelayout", ["sabl_xor2n_1", "sg13g2_inv_1"])
    assert energy.main(["sabl_xor2n_1", "--netlists", str(folder)] + arguments) == 1
    err = capsys.readouterr().err
    assert "sabl_buf_1.spice: no such file" in err and "make extract" not in err and not written


def test_a_garbled_netlist_in_the_folder_fails(monkeypatch, tmp_path, capsys):
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written)
    folder = netlist_folder(tmp_path / "prelayout", energy.bench_cells(energy.setup("sabl_and2n_1")))
    (folder / "sabl_buf_1.spice").write_text((ROOT / "tests" / "cases" / "energy_buf_cut_short.spice").read_text())
    assert energy.main(["sabl_and2n_1", "--netlists", str(folder)] + arguments) == 1
    assert "no .subckt sabl_buf_1" in capsys.readouterr().err and not written


@pytest.mark.parametrize("option", [["--netlists", "elsewhere"], ["--work", "elsewhere"], ["--no-balance"]])
def test_under_signoff_the_other_netlist_options_are_refused(monkeypatch, tmp_path, capsys, option):
    netlists = fake_netlist(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlists[0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert energy.main(["sabl_xor2n_1"] + option) == 1
    assert f"{option[0]} needs --corner" in capsys.readouterr().err


# CROSS-CHECKS

@pytest.mark.parametrize("figure, passed", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_cross_check_limit(figure, passed):
    assert energy_crosscheck.comparison("x", figure, 1.0, 0.10, "fJ")[0] is passed


def load_results(added_both, added_loaded, other_shift):
    rails = [["Y"], ["Y_N"]] * 32
    base = ([30.0, 29.0] * 32, rails, [0.3])
    both = ([30.0 + added_both, 29.0 + added_both] * 32, rails, [0.3])
    one = ([30.0 + added_loaded, 29.0 + other_shift] * 32, rails, [0.3])
    return {"base": base, "both": both, "one": one}


@pytest.mark.parametrize("scale, passed", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_added_loads_against_c_vdd_squared(scale, passed):
    bench = energy.setup("sabl_xor2n_1")
    expected_both = energy_crosscheck.BOTH_RAILS * VDD ** 2 * 1e15
    expected_one = energy_crosscheck.ONE_RAIL * VDD ** 2 * 1e15
    flags = [ok for ok, _ in energy_crosscheck.load_comparisons(
        bench, load_results(expected_both * scale, expected_one, 0.0), VDD)]
    assert flags == [passed, True, True]
    flags = [ok for ok, _ in energy_crosscheck.load_comparisons(
        bench, load_results(expected_both, expected_one * scale, 0.0), VDD)]
    assert flags == [True, passed, True]


@pytest.mark.parametrize("shift, passed", [(0.2901, False), (0.2899, True), (-0.2901, False)])
def test_the_unloaded_rail_stays_within_one_percent(shift, passed):
    bench = energy.setup("sabl_xor2n_1")
    results = load_results(energy_crosscheck.BOTH_RAILS * VDD ** 2 * 1e15,
                           energy_crosscheck.ONE_RAIL * VDD ** 2 * 1e15, shift)
    assert [ok for ok, _ in energy_crosscheck.load_comparisons(bench, results, VDD)] == [True, True, passed]


def crosscheck_main(monkeypatch, tmp_path, wire, loads):
    """energy_crosscheck.main with its runs replaced, writing nothing outside tmp_path."""
    monkeypatch.setattr(energy_crosscheck, "REPOSITORY", tmp_path)
    monkeypatch.setattr(energy_crosscheck, "corners", lambda: {energy_crosscheck.CORNER: {"vdd": VDD}})
    monkeypatch.setattr(energy, "corner_header", lambda corner, path: path)
    monkeypatch.setattr(energy_crosscheck, "wire_runs", wire)
    monkeypatch.setattr(energy_crosscheck, "load_runs", loads)
    return energy_crosscheck.main(["--jobs", "1"])


def comparisons(*passed):
    return lambda *arguments: [(flag, f"{'pass' if flag else 'FAIL'}  comparison {index}")
                               for index, flag in enumerate(passed)]


@pytest.mark.parametrize("wire, loads", [((False, True), (True, True, True)), ((True, True), (True, False, True)),
                                         ((True, True), (True, True, False))])
def test_the_cross_check_exits_non_zero_when_a_comparison_fails(monkeypatch, tmp_path, capsys, wire, loads):
    assert crosscheck_main(monkeypatch, tmp_path, comparisons(*wire), comparisons(*loads)) != 0
    assert "FAIL  comparison" in capsys.readouterr().out


def test_the_cross_check_exits_zero_when_every_comparison_holds(monkeypatch, tmp_path, capsys):
    assert crosscheck_main(monkeypatch, tmp_path, comparisons(True, True), comparisons(True, True, True)) == 0
    assert capsys.readouterr().out.count("pass  comparison") == 5


def refuse(error):
    def run(*arguments):
        raise error
    return run


@pytest.mark.parametrize("wire, loads, said", [
    (refuse(energy_crosscheck.CrosscheckError("signoff extract of the lengthened copy failed")), comparisons(True),
     "lengthened copy"),
    (comparisons(True), refuse(EnergyError("no such file; make extract writes it")), "make extract"),
    (comparisons(), comparisons(), "no comparison")], ids=["wire", "loads", "nothing"])
def test_the_cross_check_that_cannot_run_exits_non_zero(monkeypatch, tmp_path, capsys, wire, loads, said):
    assert crosscheck_main(monkeypatch, tmp_path, wire, loads) != 0
    assert said in capsys.readouterr().err


def missing_corner():
    raise energy_crosscheck.CharacteriseError("signoff/sabl.limits.toml: no [[corner]]")


@pytest.mark.parametrize("found, said", [(lambda: {"nokit_corner": {"vdd": VDD}}, "no corner typ_1p20V_25C"),
                                         (missing_corner, "no [[corner]]")])
def test_the_cross_check_without_its_corner_exits_non_zero(monkeypatch, tmp_path, capsys, found, said):
    crosscheck_main(monkeypatch, tmp_path, comparisons(True, True), comparisons(True, True, True))
    capsys.readouterr()
    monkeypatch.setattr(energy_crosscheck, "corners", found)
    assert energy_crosscheck.main(["--jobs", "1"]) == 1
    assert said in capsys.readouterr().err


def test_kit_values_are_read_from_magic_rules(tmp_path):
    rules = tmp_path / "rules.tech"
    rules.write_text(" defaultareacap     allm2 metal2 18.180\n defaultperimeter   allm2 metal2 34.798\n")
    assert energy_crosscheck.kit_values(rules) == (18.18, 34.798)
    rules.write_text(" defaultareacap     allm2 metal2 18.180\n")
    with pytest.raises(energy_crosscheck.CrosscheckError, match="defaultperimeter"):
        energy_crosscheck.kit_values(rules)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_the_kits_metal2_values():
    rules = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
    area, perimeter = energy_crosscheck.kit_values(rules)
    assert 10 < area < 30 and 20 < perimeter < 50


@pytest.mark.parametrize("added, passed", [(161.2, False), (160.9, True), (131.8, False), (132.0, True)])
def test_lengthened_wire_limit(tmp_path, added, passed):
    original, lengthened = tmp_path / "original.spice", tmp_path / "lengthened.spice"
    original.write_text(".subckt c S VSS Y\nCw0 S VSS 100e-18\nCw1 S Y 50e-18\n.ends\n")
    lengthened.write_text(f".subckt c S VSS Y\nCw0 S VSS {100 + added}e-18\nCw1 S Y 50e-18\n.ends\n")
    box = db.DBox(-2.0, 0.53, 0.0, 0.73)
    flags = [ok for ok, _ in energy_crosscheck.wire_comparisons(original, lengthened, box, 18.18, 34.798)]
    # 0.4 um2 and 4 um: 146.5 aF; 10 % either way is 131.8 to 161.2 aF
    assert flags == [passed, passed]


def test_a_missing_capacitor_to_substrate_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt c S Y\nCw1 S Y 50e-18\n.ends\n")
    with pytest.raises(energy_crosscheck.CrosscheckError, match="vss"):
        energy_crosscheck.wire_comparisons(netlist, netlist, db.DBox(0, 0, 2, 0.2), 18.18, 34.798)


def wire_layout(path, centres):
    layout = db.Layout()
    top = layout.create_cell(energy_crosscheck.CELL)
    layer = layout.layer(*energy_crosscheck.WIRE_LAYER)
    for centre in centres:
        top.shapes(layer).insert(db.DBox(0.29, centre - 0.1, 8.23, centre + 0.1))
    layout.write(str(path))
    return path


def test_the_copy_carries_the_wire_two_microns_further(tmp_path):
    added = energy_crosscheck.lengthen(wire_layout(tmp_path / "a.gds", [0.63, 1.04]), tmp_path / "b.gds")
    assert (added.left, added.right, added.bottom, added.top) == pytest.approx((-1.71, 0.29, 0.53, 0.73))
    copy = db.Layout()
    copy.read(str(tmp_path / "b.gds"))
    assert copy.top_cell().shapes(copy.layer(*energy_crosscheck.WIRE_LAYER)).size() == 3


@pytest.mark.parametrize("centres", [[], [0.63, 0.63]], ids=["none", "two"])
def test_the_copy_needs_exactly_one_wire(tmp_path, centres):
    with pytest.raises(energy_crosscheck.CrosscheckError, match="one expected"):
        energy_crosscheck.lengthen(wire_layout(tmp_path / "a.gds", centres), tmp_path / "b.gds")


# FAULTS

def faults():
    with open(ROOT / "signoff" / "sabl.toml", "rb") as handle:
        return [entry for entry in tomllib.load(handle).get("fault", []) if "patch" in entry]


@pytest.mark.parametrize("fault", faults(), ids=lambda entry: entry["patch"])
def test_each_fault_patch_is_marked_and_applies(tmp_path, fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# FLIP-FLOP BENCH

DFF_PAIRS = ROOT / "tests" / "cases" / "energy_dff_pairs.spice"


def test_the_flip_flop_reads_its_function_file():
    bench = energy.setup("sabl_dff_1")
    assert (bench.kind, bench.clock, bench.inputs, bench.outputs) == ("flip-flop", "CLK", ("D",), ("Q", "Q_N"))
    assert bench.pairs == (("Q", "Q_N"),)
    assert bench.judged == (("M", "M_N"), ("R", "R_N"), ("DI", "DI_N"))
    assert bench.mirrored == (("MS", "MS_N"), ("S", "S_N"))
    assert bench.buffered and bench.rz_outputs and bench.warm_up == energy.WARM_UP + 1
    assert energy.bench_cells(bench) == ["sabl_dff_1", "sabl_xor2n_1", "sabl_buf_1", "sg13g2_inv_1"]


def test_the_flip_flop_sequence_holds_every_six_bit_history_once():
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)
    assert len(sequence) == bench.warm_up + energy.CYCLES + 1 and energy.CYCLES == 2 ** 6
    counted = range(bench.warm_up, bench.warm_up + energy.CYCLES)
    assert counted[0] >= 5
    histories = {tuple(levels["D"] for levels in sequence[cycle - 5:cycle + 1]) for cycle in counted}
    assert histories == set(itertools.product((0, 1), repeat=6))


def test_q_carries_the_d_sampled_a_cycle_before():
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)
    released = [bench.released(sequence, cycle) for cycle in range(len(sequence))]
    assert released == [captured(sequence, cycle) for cycle in range(len(sequence))] and released[0] == []
    counted = released[bench.warm_up:bench.warm_up + energy.CYCLES]
    assert counted.count(["Q"]) == counted.count(["Q_N"]) == energy.CYCLES // 2


def test_the_flip_flop_deck_takes_d_from_a_driver_xor_and_buffer(tmp_path):
    bench = energy.setup("sabl_dff_1")
    text, vectors = energy.build_deck(bench, energy.input_sequence(bench.inputs, bench.warm_up), False, VDD,
                                      tmp_path / "h", fake_netlist(tmp_path))
    found = instances(text)
    assert found["Xdut"] == ("sabl_dff_1", {"D": "d", "D_N": "d_n", "CLK": "clk", "Q": "q", "Q_N": "q_n",
                                            "VDD": energy.SUPPLY, "VSS": "0"})
    assert sorted(cell for cell, _ in found.values()) == sorted(
        ["sabl_dff_1", "sabl_xor2n_1", "sabl_buf_1"] + ["sg13g2_inv_1"] * 2 * energy.LOAD_GATES)
    gate, buffer = found["Xgate_D"][1], found["Xbuffer_D"][1]
    assert gate["CLK"] == "clk" and gate["B"] == "0" and (buffer["Y"], buffer["Y_N"]) == ("d", "d_n")
    assert (buffer["A"], buffer["A_N"]) == (gate["Y"], gate["Y_N"])
    assert "clk_n" not in text and on_the_supply(text) == {f"V{energy.SUPPLY}": [energy.SUPPLY], "Xdut": ["VDD"]}
    end = energy.clock_rise(bench.warm_up + energy.CYCLES) + 0.003
    assert f"tran 10p {end:.6g}n 0 10p" in text and vectors[:3] == [f"i(v{energy.SUPPLY})", "v(q)", "v(q_n)"]


@pytest.mark.parametrize("dearer", ["Q", "Q_N"])
def test_flip_flop_cycles_are_grouped_by_the_value_released(tmp_path, dearer):
    # B(2,6) holds each pair of successive values 16 times, so the D that arrives splits evenly
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)

    def cycle_energy(cycle):
        return 31.0 if captured(sequence, cycle) == [dearer] else 30.0

    path, vectors = written_run(tmp_path, bench, sequence, cycle_energy, arrive=0.28, back=2.13)
    energies, rails, arrivals, returns = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")
    figures = energy.figures_of(bench, energies, rails, arrivals, returns)
    cheaper = "Q_N" if dearer == "Q" else "Q"
    assert figures[f"energy_{dearer.lower()}_fj"] == pytest.approx(31.0, rel=1e-4)
    assert figures[f"energy_{cheaper.lower()}_fj"] == pytest.approx(30.0, rel=1e-4)
    assert figures["rail_split_pct"] == pytest.approx(100 / 31, rel=1e-3)
    assert figures["energy_d_fj"] == pytest.approx(30.5, rel=1e-4) and figures["sample_split_pct"] < 1e-3
    assert figures["arrival_min_ps"] == pytest.approx(280, abs=0.5)
    assert figures["return_min_ps"] == pytest.approx(130, abs=0.5)
    assert figures["return_max_ps"] == pytest.approx(130, abs=0.5)
    assert len(returns) == energy.CYCLES


@pytest.mark.parametrize("dearer", ["D", "D_N"])
def test_flip_flop_cycles_are_grouped_by_the_d_sampled_in_them(tmp_path, dearer):
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)

    def cycle_energy(cycle):
        return 31.0 if sequence[cycle]["D"] == (dearer == "D") else 30.0

    path, vectors = written_run(tmp_path, bench, sequence, cycle_energy, arrive=0.28)
    figures = energy.figures_of(bench, *energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made"))
    cheaper = "D_N" if dearer == "D" else "D"
    assert figures[f"energy_{dearer.lower()}_fj"] == pytest.approx(31.0, rel=1e-4)
    assert figures[f"energy_{cheaper.lower()}_fj"] == pytest.approx(30.0, rel=1e-4)
    assert figures["sample_split_pct"] == pytest.approx(100 / 31, rel=1e-3)
    assert figures["energy_q_fj"] == pytest.approx(30.5, rel=1e-4) and figures["rail_split_pct"] < 1e-3


@pytest.mark.parametrize("wrong", ["none", "both", "swapped"])
@pytest.mark.parametrize("cycle", [0, 37, energy.CYCLES - 1])
def test_a_wrong_or_missing_capture_fails(tmp_path, wrong, cycle):
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)
    index = bench.warm_up + cycle
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=index, wrong=wrong)
    expected = captured(sequence, index)[0]
    other = "Q_N" if expected == "Q" else "Q"
    said = {"none": "no rail", "both": "Q Q_N", "swapped": other}[wrong]
    with pytest.raises(EnergyError, match=f"cycle {cycle}: {said} left the spacer, {expected} expected "
                                          f"\\(D = {sequence[index - 1]['D']} sampled"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


@pytest.mark.parametrize("cycle", [0, energy.CYCLES - 1])
def test_a_flip_flop_output_held_past_the_next_rise_fails(tmp_path, cycle):
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)
    index = bench.warm_up + cycle
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, wrong_cycle=index, wrong="held")
    with pytest.raises(EnergyError, match=f"cycle {cycle}: {captured(sequence, index)[0]} still high"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


# D's 50 % crossings in ns after the CLK rise: the fall is at 2.0, the next rise at 4.0
@pytest.mark.parametrize("arrive, back, refused", [
    (0.28, 2.001, None), (0.28, 1.999, "returns 1.0 ps before CLK falls"), (0.28, 1.5, "before CLK falls"),
    (0.28, 3.98, None), (0.28, 4.02, "cycle 0: input D(_N)? does not return"),
    (-0.001, 2.3, "before CLK rises; the late run")])
def test_d_against_the_clock_edges(tmp_path, arrive, back, refused):
    bench = energy.setup("sabl_dff_1")
    sequence = energy.input_sequence(bench.inputs, bench.warm_up)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, arrive=arrive, back=back)
    if refused:
        with pytest.raises(EnergyError, match=refused):
            energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")
    else:
        returns = energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")[3]
        assert min(returns) == pytest.approx(back - 2.0, abs=1e-6)
        assert max(returns) == pytest.approx(back - 2.0, abs=1e-6)


def dff_netlist(folder, **values):
    """The case netlist with some nets' capacitors to VSS set in fF."""
    text = DFF_PAIRS.read_text()
    for net, value in values.items():
        text, count = re.subn(rf"^(Cw\d+ {net} VSS) \S+$", rf"\g<1> {value}e-15", text, flags=re.M)
        assert count == 1, net
    path = folder / "sabl_dff_1.spice"
    path.write_text(text)
    return [path]


def test_a_balanced_flip_flop_prints_every_pair(tmp_path):
    figures = energy.balance(energy.setup("sabl_dff_1"), dff_netlist(tmp_path))
    assert sorted(figures) == sorted(["mismatch_pct", "mismatch_q_pct", "mismatch_m_pct", "mismatch_r_pct",
                                      "mismatch_di_pct", "mismatch_ms_pct", "mismatch_s_pct"])
    assert all(value == pytest.approx(0.0) for value in figures.values())


# a judged pair just past the spec row's 2 % and just inside it, each rail the larger in turn
@pytest.mark.parametrize("fraction, over", [(0.0201, True), (0.0199, False)])
@pytest.mark.parametrize("net, base", [("m", 0.8), ("m_n", 0.8), ("r", 1.0), ("r_n", 1.0), ("di", 0.6),
                                       ("di_n", 0.6)])
def test_a_judged_stage_pair_raises_the_mismatch(tmp_path, fraction, over, net, base):
    figures = energy.balance(energy.setup("sabl_dff_1"), dff_netlist(tmp_path, **{net: base / (1 - fraction)}))
    pair = net.removesuffix("_n")
    assert figures[f"mismatch_{pair}_pct"] == pytest.approx(100 * fraction)
    assert figures["mismatch_pct"] == figures[f"mismatch_{pair}_pct"]
    assert (figures["mismatch_pct"] > 2.0) is over


@pytest.mark.parametrize("net, base", [("ms", 0.4), ("ms_n", 0.4), ("s", 0.5), ("s_n", 0.5)])
def test_a_mirrored_pair_is_printed_and_not_judged(tmp_path, net, base):
    figures = energy.balance(energy.setup("sabl_dff_1"), dff_netlist(tmp_path, **{net: base * 1.25}))
    assert figures[f"mismatch_{net.removesuffix('_n')}_pct"] == pytest.approx(20.0)
    assert figures["mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("values, worst", [({"Q_N": 1.25, "r": 1.02}, "q"), ({"Q_N": 1.212, "r": 1.05}, "r")],
                         ids=["output-worse", "stage-worse"])
def test_the_flip_flop_mismatch_is_the_worse_of_output_and_stage_pairs(tmp_path, values, worst):
    # Q and Q_N each carry the 0.1 fF between them as well
    figures = energy.balance(energy.setup("sabl_dff_1"), dff_netlist(tmp_path, **values))
    assert figures["mismatch_q_pct"] == pytest.approx(100 * (1 - 1.3 / (values["Q_N"] + 0.1)))
    assert figures["mismatch_r_pct"] == pytest.approx(100 * (1 - 1.0 / values["r"]))
    assert figures["mismatch_pct"] == figures[f"mismatch_{worst}_pct"]


@pytest.mark.parametrize("net", ["m_n", "r", "di_n", "Q"])
def test_a_flip_flop_netlist_missing_a_judged_net_fails(tmp_path, net):
    path = tmp_path / "sabl_dff_1.spice"
    path.write_text("".join(line + "\n" for line in DFF_PAIRS.read_text().splitlines()
                            if not re.match(rf"Cw\d+ {net} ", line)))
    with pytest.raises(wiring.WiringError, match=f"no capacitance on net {net.lower()}"):
        energy.balance(energy.setup("sabl_dff_1"), [path])


def test_a_garbled_flip_flop_capacitor_fails(tmp_path):
    path = tmp_path / "sabl_dff_1.spice"
    path.write_text(DFF_PAIRS.read_text().replace("Cw8 di_n VSS 6e-16", "Cw8 di_n VSS 6e-16x"))
    with pytest.raises(wiring.WiringError, match="cannot read the value"):
        energy.balance(energy.setup("sabl_dff_1"), [path])


def test_two_pairs_under_one_mismatch_name_fail(tmp_path):
    bench = energy.setup("sabl_dff_1")
    bench.mirrored = bench.mirrored + (("m", "m_x"),)
    with pytest.raises(EnergyError, match="one mismatch name"):
        energy.balance(bench, dff_netlist(tmp_path))


def dff_folder(tmp_path):
    folder = netlist_folder(tmp_path / "extracted", ["sabl_xor2n_1", "sabl_buf_1", "sg13g2_inv_1"])
    dff_netlist(folder, r=1.03)
    return folder


def test_the_flip_flop_bench_prints_the_names_the_spec_rows_read(monkeypatch, tmp_path, capsys):
    bench = energy.setup("sabl_dff_1")
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written, bench)
    assert energy.main(["sabl_dff_1", "--netlists", str(dff_folder(tmp_path))] + arguments) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert {"energy_fj", "energy_min_fj", "energy_max_fj", "ned", "nsd", "arrival_min_ps", "arrival_max_ps",
            "return_min_ps", "return_max_ps", "energy_q_fj", "energy_q_n_fj", "rail_split_pct", "energy_d_fj",
            "energy_d_n_fj", "sample_split_pct", "mismatch_pct",
            "mismatch_q_pct", "mismatch_m_pct", "mismatch_r_pct", "mismatch_di_pct", "mismatch_ms_pct",
            "mismatch_s_pct"} == set(printed)
    assert float(printed["mismatch_pct"]) == pytest.approx(100 * 0.03 / 1.03, rel=1e-4)
    assert float(printed["ned"]) == pytest.approx(1 / 31, rel=1e-3)
    assert "B(2,6) after 5 warm-up cycles" in out
    assert "280 to 280 ps after CLK rises, returning 310 to 310 ps after CLK falls" in out
    assert written == ["late"]


def test_the_flip_flop_early_run_prints_when_d_returns(monkeypatch, tmp_path, capsys):
    bench = energy.setup("sabl_dff_1")
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written, bench)
    assert energy.main(["sabl_dff_1", "--netlists", str(dff_folder(tmp_path)), "--early"] + arguments) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["return_early_min_ps"]) == pytest.approx(310, abs=0.01)
    assert "550 to 550 ps before CLK rises, returning 310 to 310 ps after CLK falls (printed only)" in out
    assert sorted(written) == ["early", "late"]


@pytest.mark.parametrize("cycle", [0, energy.CYCLES - 1])
def test_a_wrong_capture_fails_the_flip_flop_bench(monkeypatch, tmp_path, capsys, cycle):
    bench = energy.setup("sabl_dff_1")
    written = []
    arguments = corner_outside_signoff(monkeypatch, tmp_path, written, bench)
    monkeypatch.setattr(energy, "simulate", fake_simulate(written, bench, bench.warm_up + cycle))
    assert energy.main(["sabl_dff_1", "--netlists", str(dff_folder(tmp_path))] + arguments) == 1
    captured_output = capsys.readouterr()
    assert f"cycle {cycle}: " in captured_output.err and " = " not in captured_output.out

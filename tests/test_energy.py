import itertools
import os
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from sabl import energy, energy_crosscheck, wiring
from sabl.characterise import measure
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


def test_mismatch_of_a_net_without_capacitance_fails():
    with pytest.raises(wiring.WiringError):
        energy.worst_mismatch(capacitors({("Y", "VSS"): 1.0}), [("Y", "Y_N")])


# MEASUREMENT ON HAND-MADE WAVEFORMS

def written_run(tmp_path, bench, sequence, cycle_energy, wrong_cycle=None, stop=None):
    """A wrdata file whose supply current gives each counted window the energy asked for."""
    end = energy.clock_rise(energy.WARM_UP + energy.CYCLES) if stop is None else stop
    boundaries = [energy.clock_rise(cycle) for cycle in range(len(sequence))]
    time = numpy.unique(numpy.concatenate([numpy.arange(0.0, end, 0.02), [end],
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
    for output in bench.outputs:
        points = []
        for cycle, levels in enumerate(sequence):
            start = energy.clock_rise(cycle)
            falls = output in bench.switched(levels)
            if cycle == wrong_cycle:
                falls = not falls
            if falls:
                points += [(start + 0.5, VDD), (start + 0.55, 0.0), (start + 2.2, 0.0), (start + 2.25, VDD)]
        columns[f"v({output.lower()})"] = wave(points, VDD)
    for rail in [name for name in bench.inputs] + [f"{name}_N" for name in bench.inputs]:
        points = []
        for cycle, levels in enumerate(sequence):
            start = energy.clock_rise(cycle)
            if bench.state(levels)[rail]:
                points += [(start + 0.3, 0.0), (start + 0.32, VDD), (start + 2.3, VDD), (start + 2.32, 0.0)]
        columns[f"v({rail.lower()})"] = wave(points, 0.0)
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


def test_a_run_that_stops_early_fails(tmp_path):
    bench = energy.setup("sabl_xor2n_1")
    sequence = energy.input_sequence(bench.inputs)
    path, vectors = written_run(tmp_path, bench, sequence, lambda cycle: 30.0, stop=100.0)
    with pytest.raises(EnergyError, match="stops"):
        energy.measure_run(bench, sequence, path, vectors, VDD, "hand-made")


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
         "sg13g2_inv_1": "Y A VDD VSS"}


def fake_netlist(folder, ports=PORTS):
    """One file with every cell, as signoff hands a bench that lists several."""
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {cell} {names}\nCw0 Y Y_N 1e-16\nCw1 Y VSS 1e-15\nCw2 Y_N VSS 1.1e-15\n"
                            f".ends {cell}\n" for cell, names in ports.items()))
    return [path]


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


def test_mirrored_pairs_come_from_the_function_file():
    assert energy.setup("sabl_xor2n_1").mirrored == (("S", "S_N"), ("DA", "DA_N"))


def test_the_kit_cell_takes_single_rails():
    bench = energy.setup("sg13g2_xor2_1")
    assert bench.kind == "kit" and bench.inputs == ("A", "B") and not bench.pairs
    assert bench.switched({"A": 1, "B": 0}) == {"X": 1}


def test_an_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit_xor2_1"):
        energy.setup("nokit_xor2_1")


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

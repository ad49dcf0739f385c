import re
from pathlib import Path

import pytest

from sabl import crosscheck
from sabl.crosscheck import CrosscheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "crosscheck.lib"
ARC_LOG = CASES / "crosscheck_arc.out"
FAILED_LOG = CASES / "crosscheck_arc_failed.out"
NETLIST = CASES / "crosscheck_cell.spice"
CORNER = "typ_1p20V_25C"
VDD = 1.2
FALL, RISE = 0.002, 0.014
ARC_WANTED = ["charge_evaluation", "charge_precharge", "charge_cycle", "output_before", "output_evaluated",
              "output_after", "other_lowest"]


def variant(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, 1))
    return path


VALUES = re.compile(r"values \( \\\n(.*?)\n\s*\);", re.S)


def transposed(text):
    def flip(match):
        rows = [row.split(", ") for row in re.findall(r'"([^"]*)"', match.group(1))]
        body = ", \\\n".join(f'            "{", ".join(column)}"' for column in zip(*rows))
        return f"values ( \\\n{body} \\\n          );"
    return VALUES.sub(flip, text)


def entry(value, slew=None, load=None):
    return crosscheck.Entry(value, crosscheck.ARC_SLEW if slew is None else slew,
                            crosscheck.ARC_LOAD if load is None else load)


def arc(evaluation, precharge, hand_energy=FALL + RISE, fall=FALL, rise=RISE, **levels):
    """Pass flags for an evaluation energy and a precharge energy less the load, in pJ."""
    load = crosscheck.ARC_LOAD * VDD * VDD
    values = {"charge_evaluation": -evaluation / VDD * 1e-12,
              "charge_precharge": -(precharge + load) / VDD * 1e-12,
              "output_before": VDD, "output_evaluated": 0.0, "output_after": VDD, "other_lowest": 1.1}
    values["charge_cycle"] = values["charge_evaluation"] + values["charge_precharge"]
    values.update(levels)
    hand = {"y": hand_energy / VDD ** 2 * 1e-12}
    comparisons = crosscheck.arc_comparisons(CORNER, values, entry(fall), entry(rise), hand)
    return dict(zip(("cycle", "evaluation", "precharge", "hand"), (c.passed for c in comparisons)))


# LIMITS

@pytest.mark.parametrize("figure, passed", [(110.02, False), (109.98, True), (89.98, False), (90.02, True)])
def test_leakage_limit(figure, passed):
    comparison = crosscheck.leakage_comparison("sabl_buf_1", CORNER, "A & A_N", {"A": 1, "A_N": 1}, figure, 100.0)
    assert comparison.passed is passed
    assert comparison.line().startswith("PASS" if passed else "FAIL")


@pytest.mark.parametrize("scale, passed", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_cycle_limit(scale, passed):
    flags = arc(FALL, RISE + (FALL + RISE) * (scale - 1))
    assert flags["cycle"] is passed
    assert flags["evaluation"] and flags["precharge"]


@pytest.mark.parametrize("scale, passed", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_evaluation_limit(scale, passed):
    flags = arc(FALL * scale, RISE - FALL * (scale - 1))
    assert flags["evaluation"] is passed
    assert flags["cycle"]


@pytest.mark.parametrize("scale, passed", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
def test_precharge_limit(scale, passed):
    assert arc(FALL, RISE * scale)["precharge"] is passed


@pytest.mark.parametrize("factor, passed", [(1.6002, False), (1.5998, True), (1 / 1.6002, False), (1 / 1.5998, True)])
def test_hand_count_factor(factor, passed):
    assert arc(FALL, RISE, hand_energy=(FALL + RISE) * factor)["hand"] is passed


def test_swapped_edge_fails_both_halves():
    assert arc(RISE, FALL) == {"cycle": True, "evaluation": False, "precharge": False, "hand": True}


@pytest.mark.parametrize("levels, words", [({"output_evaluated": 1.2}, "at the end of evaluation"),
                                           ({"output_before": 0.5}, "before evaluation"),
                                           ({"other_lowest": 0.3}, "the other output dips")])
def test_run_that_did_not_evaluate_the_output(levels, words):
    with pytest.raises(CrosscheckError, match=words):
        arc(FALL, RISE, **levels)


def test_leakage_counts_the_input_sources():
    values = {"current_vdd": -1e-10, "current_a": 5e-12, "current_a_n": -1e-11}
    assert crosscheck.leakage_power(values, {"A": 0, "A_N": 1}, VDD) == pytest.approx(132.0)


# LIBERTY

def test_reads_the_case():
    library, states, fall, rise = crosscheck.liberty_figures(LIBERTY, CORNER)
    assert (fall.value, fall.slew, fall.load) == (0.00296828, 0.05, 0.02)
    assert (rise.value, rise.slew, rise.load) == (0.0141494, 0.05, 0.02)
    assert [value for _, value, _ in states["sabl_buf_1"]] == [98.8027, 98.8027, 136.045]
    assert states["sabl_xor2n_1"][1][2] == {"A": 0, "A_N": 1, "B": 0, "B_N": 1, "CLK": 1}


def test_missing_liberty_file(tmp_path):
    with pytest.raises(CrosscheckError, match="absent.lib: no such file"):
        crosscheck.liberty_figures(tmp_path / "absent.lib", CORNER)
    assert crosscheck.main(["--liberty", str(tmp_path / "absent.lib"), "--work", str(tmp_path)]) == 2


@pytest.mark.parametrize("old, new, words", [
    ("value : 22.3646;", "value : 22.3.646;", "'22.3.646' is not a number"),
    ('"0.0143019, 0.0142928, 0.0142916, 0.0142495, 0.0141494"', '"0.0143019, 0.0142928, 0.0142916, 0.0142495"',
     "values are not 5 by 5"),
    ('related_pin : "CLK";', 'related_pin : "CLK_N";', "0 internal_power groups"),
    ("fall_power (energy_5x5) {", "fall_power (energy_3x3) {", "0 power_lut_template"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : output_net_length;",
     "has the variables input_transition_time and output_net_length"),
    ("    variable_1 : input_transition_time;\n", "", "has the variables None and total_output_net_capacitance"),
    ('when : "A & !A_N";', 'when : "A & !A_M";', "cannot read the term '!A_M'"),
    ('when : "A & A_N";', 'when : "A";', "leaves A_N open"),
    ('      when : "A & A_N";\n', "", "no when"),
    ("value : 136.045;", "value : 136.045;\n      value : 13.6;", "a second value in one group"),
    ('index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.02");', 'index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.021");',
     "0.02 pF is not once in the grid 0.001, 0.0025, 0.005, 0.0115, 0.021"),
    ('index_1 ("0.02, 0.05, 0.12, 0.25, 0.5");', 'index_1 ("0.02, 0.06, 0.12, 0.25, 0.5");',
     "0.05 ns is not once in the grid 0.02, 0.06, 0.12, 0.25, 0.5"),
    ('index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.02");', 'index_2 ("0.001, 0.0025, 0.02, 0.0115, 0.02");',
     "0.02 pF is not once in the grid"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage is 1.08"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', "we compare in 1pW"),
    ("    pin (Y_N) {", "    pin (Y_N)", ":39: cannot read 'pin \\(Y_N\\)'"),
    ("  }\n}\n", "  }\n", "is not closed"),
], ids=["number", "short-row", "no-arc", "no-template", "other-variable", "no-variable", "unknown-pin",
        "open-pin", "no-when", "two-values", "off-grid-load", "off-grid-slew", "twice-on-grid", "corner", "unit",
        "garbled", "unclosed"])
def test_refused_liberty(tmp_path, old, new, words):
    with pytest.raises(CrosscheckError, match=words):
        crosscheck.liberty_figures(variant(tmp_path, LIBERTY, old, new), CORNER)


def test_finds_the_entry_by_the_template_variables(tmp_path):
    # Loads first in the template, the values turned to match: the same entries must come back.
    text = transposed(LIBERTY.read_text())
    for old, new in (("variable_1 : input_transition_time;", "variable_1 : total_output_net_capacitance;"),
                     ("variable_2 : total_output_net_capacitance;", "variable_2 : input_transition_time;"),
                     ('index_1 ("0.02, 0.05, 0.12, 0.25, 0.5");', 'index_1 ("0.001, 0.0025, 0.005, 0.0115, 0.02");'),
                     ('index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.02");', 'index_2 ("0.02, 0.05, 0.12, 0.25, 0.5");')):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "loads_first.lib"
    path.write_text(text)
    _, _, fall, rise = crosscheck.liberty_figures(path, CORNER)
    assert (fall.value, fall.slew, fall.load) == (0.00296828, 0.05, 0.02)
    assert (rise.value, rise.slew, rise.load) == (0.0141494, 0.05, 0.02)


def test_transposed_liberty_fails(tmp_path):
    path = tmp_path / "transposed.lib"
    path.write_text(transposed(LIBERTY.read_text()))
    with pytest.raises(CrosscheckError, match="cannot tell its entry from its neighbours"):
        crosscheck.liberty_figures(path, CORNER)
    assert crosscheck.main(["--liberty", str(path), "--work", str(tmp_path)]) == 2


# The entry one load step below the checked point (0.05 ns, 11.5 fF) on either side of 15 % under it
@pytest.mark.parametrize("value, refused", [("0.002524", True), ("0.002522", False)])
def test_load_step_at_the_evaluation_limit(tmp_path, value, refused):
    path = variant(tmp_path, LIBERTY, "0.00235443", value)
    if refused:
        with pytest.raises(CrosscheckError, match="neighbours: .*a read one load step down gives 0.002524 pJ$"):
            crosscheck.liberty_figures(path, CORNER)
    else:
        assert crosscheck.liberty_figures(path, CORNER)[2].value == 0.00296828


def table(near, value):
    """A 3 by 3 table with 1 pJ at 0.02 ns and 5 fF and the read named by near set to value."""
    values = [[9.0] * 3 for _ in range(3)]
    values[0][1] = 1.0
    position = {"transposed": (1, 0), "down": (0, 0), "up": (0, 2)}[near]
    values[position[0]][position[1]] = value
    return crosscheck.Table("case table", [0.02, 0.05, 0.12], [0.001, 0.005, 0.02], values)


@pytest.mark.parametrize("near", ["transposed", "down", "up"])
@pytest.mark.parametrize("value, refused", [(0.8501, True), (0.8499, False), (1.1764, True), (1.1766, False)])
def test_neighbour_limit(near, value, refused):
    # A neighbour above must lie beyond the limit of its own value, since a read of it becomes the reference.
    read = {"transposed": "a transposed read", "down": "a read one load step down", "up": "a read one load step up"}
    if refused:
        with pytest.raises(CrosscheckError, match=f"cannot tell its entry from its neighbours: .*{read[near]} gives"):
            crosscheck.check_distinct(table(near, value), 0.02, 0.005, 0.15)
    else:
        crosscheck.check_distinct(table(near, value), 0.02, 0.005, 0.15)


def test_point_on_the_diagonal_is_refused():
    values = [[1.0, 2.0, 4.0], [2.0, 1.0, 2.0], [4.0, 2.0, 1.0]]
    square = crosscheck.Table("case table", [0.02, 0.05, 0.12], [0.001, 0.005, 0.02], values)
    with pytest.raises(CrosscheckError, match="it holds 1 pJ, and within 15 % of that a transposed read gives 1 pJ$"):
        crosscheck.check_distinct(square, 0.05, 0.005, 0.15)


@pytest.mark.parametrize("slew, load, passed",
                         [(0.05, 0.02, True), (0.5, 0.0025, False), (0.05, 0.0115, False)],
                         ids=["right", "transposed", "load-step"])
def test_reads_off_the_point_fail_the_evaluation(slew, load, passed):
    # Figures equal to the case's entries at 0.05 ns and 20 fF, against the entry each read gives
    library = crosscheck.read_liberty(LIBERTY)
    fall = crosscheck.energy_table(library, "sabl_xor2n_1", "Y", "CLK", "fall_power")
    right, rise = 0.00296828, 0.0141494
    read = crosscheck.table_entry(fall, slew, load).value
    assert arc(right, rise, fall=read, rise=rise, hand_energy=right + rise)["evaluation"] is passed


def test_entry_off_the_simulated_point():
    values = {"charge_evaluation": -1e-15, "charge_precharge": -1e-14, "charge_cycle": -1.1e-14,
              "output_before": VDD, "output_evaluated": 0.0, "output_after": VDD, "other_lowest": 1.1}
    with pytest.raises(CrosscheckError, match="the Liberty entry at 0.12 ns, 0.02 pF is not the simulated point"):
        crosscheck.arc_comparisons(CORNER, values, entry(FALL, slew=0.12), entry(RISE), {"y": 1e-14})
    with pytest.raises(CrosscheckError, match="at 0.05 ns, 0.0115 pF is not the simulated point"):
        crosscheck.arc_comparisons(CORNER, values, entry(FALL), entry(RISE, load=0.0115), {"y": 1e-14})


def test_comparison_lines_name_the_entry():
    values = {"charge_evaluation": -FALL / VDD * 1e-12,
              "charge_precharge": -(RISE + crosscheck.ARC_LOAD * VDD * VDD) / VDD * 1e-12,
              "output_before": VDD, "output_evaluated": 0.0, "output_after": VDD, "other_lowest": 1.1}
    values["charge_cycle"] = values["charge_evaluation"] + values["charge_precharge"]
    lines = [comparison.line() for comparison in
             crosscheck.arc_comparisons(CORNER, values, entry(FALL), entry(RISE), {"y": 1e-14})]
    assert "evaluation (fall_power at 0.05 ns, 0.02 pF)" in lines[1]
    assert "precharge less load (rise_power at 0.05 ns, 0.02 pF)" in lines[2]
    assert all("rise_power at 0.05 ns, 0.02 pF + fall_power at 0.05 ns, 0.02 pF" in line
               for line in (lines[0], lines[3]))


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    code = crosscheck.main(["--liberty", str(LIBERTY), "--netlists", str(tmp_path), "--work", str(tmp_path)])
    assert code == 2
    assert "sabl_buf_1.spice: no such file" in capsys.readouterr().err


# COMMAND

def leakage(figure):
    return crosscheck.leakage_comparison("sabl_buf_1", CORNER, "A & A_N", {"A": 1, "A_N": 1}, figure, 100.0)


@pytest.mark.parametrize("figures, code", [((105.0, 95.0), 0), ((105.0, 111.0), 1), ((89.0, 95.0), 1)])
def test_exit_status(monkeypatch, tmp_path, capsys, figures, code):
    monkeypatch.setattr(crosscheck, "run", lambda *arguments: [leakage(figure) for figure in figures])
    assert crosscheck.main(["--work", str(tmp_path)]) == code
    output = capsys.readouterr().out
    assert output.count("FAIL leakage") == (code == 1)
    assert f"{2 - (code == 1)} of 2 comparisons hold" in output


@pytest.mark.parametrize("error", [CrosscheckError("ngspice is not on PATH"),
                                   PermissionError("work: permission denied")])
def test_run_that_cannot_compare(monkeypatch, tmp_path, capsys, error):
    def run(*arguments):
        raise error
    monkeypatch.setattr(crosscheck, "run", run)
    assert crosscheck.main(["--work", str(tmp_path)]) == 2
    assert f"FAIL cannot compare: {error}" in capsys.readouterr().err


def test_run_without_comparisons(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(crosscheck, "run", lambda *arguments: [])
    assert crosscheck.main(["--work", str(tmp_path)]) == 2
    assert "no comparisons" in capsys.readouterr().err


def test_arc_failure_fails_the_command(monkeypatch, tmp_path):
    # Figures of the right entry against the one a transposed read gives
    values = {"charge_evaluation": -0.00296828 / VDD * 1e-12,
              "charge_precharge": -(0.0141494 + crosscheck.ARC_LOAD * VDD * VDD) / VDD * 1e-12,
              "output_before": VDD, "output_evaluated": 0.0, "output_after": VDD, "other_lowest": 1.1}
    values["charge_cycle"] = values["charge_evaluation"] + values["charge_precharge"]

    def run(*arguments):
        return crosscheck.arc_comparisons(CORNER, values, entry(0.00198677), entry(0.0141494), {"y": 1.2e-14})
    monkeypatch.setattr(crosscheck, "run", run)
    assert crosscheck.main(["--work", str(tmp_path)]) == 1


@pytest.mark.parametrize("cores", [{0, 1}, {3}])
def test_jobs_follow_the_cores_this_process_may_use(monkeypatch, tmp_path, cores):
    workers = []

    def run(corner, liberty, netlists, work, jobs):
        workers.append(jobs)
        return [leakage(100.0)]
    monkeypatch.setattr(crosscheck, "run", run)
    monkeypatch.setattr(crosscheck.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(crosscheck.os, "cpu_count", lambda: 8)
    assert crosscheck.main(["--work", str(tmp_path)]) == 0
    assert crosscheck.main(["--work", str(tmp_path), "--jobs", "3"]) == 0
    assert workers == [len(cores), 3]


# NGSPICE LOGS

def test_reads_the_measurements():
    values = crosscheck.read_measurements(ARC_LOG.read_text(), ARC_WANTED)
    assert values["charge_cycle"] == pytest.approx(-2.6596e-14)
    assert values["other_lowest"] == pytest.approx(1.120447)


@pytest.mark.parametrize("old, new, words", [
    ("output_after        =  1.199711e+00\n", "", "no result for output_after"),
    ("charge_cycle        =   -2.65960e-14", "charge_cycle        =   nan", "'nan' is not a number"),
    ("Initial Transient Solution", "doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
], ids=["missing", "garbled", "timestep"])
def test_refused_log(tmp_path, old, new, words):
    text = variant(tmp_path, ARC_LOG, old, new).read_text()
    with pytest.raises(CrosscheckError, match=words):
        crosscheck.read_measurements(text, ARC_WANTED)


def test_failed_measurement():
    with pytest.raises(CrosscheckError, match="measure  output_after"):
        crosscheck.read_measurements(FAILED_LOG.read_text(), ARC_WANTED)


# HAND COUNT

def junction(card, area, perimeter, width):
    return card["bottom"] * area + card["gate_edge"] * width + card["isolation"] * (perimeter - width)


def test_hand_count_of_the_case():
    nmos, pmos = crosscheck.DEVICE_CAPACITANCE["sg13_lv_nmos"], crosscheck.DEVICE_CAPACITANCE["sg13_lv_pmos"]
    netlist = crosscheck.read_netlist(NETLIST.read_text(), "crosscheck_cell")
    totals = crosscheck.hand_count(netlist, "Y")
    assert list(totals) == ["y", "s", "z"]
    assert totals["y"] == pytest.approx(1e-15 + pmos["oxide"] * 0.5e-6 * 0.13e-6
                                        + junction(nmos, 0.2e-12, 1.4e-6, 0.5e-6))
    assert totals["s"] == pytest.approx(0.5e-15 + 2 * junction(nmos, 0.1e-12, 1.2e-6, 0.5e-6))
    assert totals["z"] == pytest.approx(junction(nmos, 0.1e-12, 1.2e-6, 0.5e-6))


@pytest.mark.parametrize("old, new, words", [
    ("VDD VDD sg13_lv_pmos", "VDD VDD sg13_hv_pmos", "no hand-count figures for model sg13_hv_pmos"),
    ("Cw2 s VDD 0.5f", "Cw2 s VDD 0.5x", "crosscheck_cell.spice:10: cannot read the value '0.5x'"),
    ("Cw2 s VDD 0.5f", "Cw2 s VDD", "crosscheck_cell.spice:10: a capacitor needs two nets and a value"),
    (".subckt crosscheck_cell", ".subckt other_cell", "no .subckt crosscheck_cell"),
], ids=["model", "value", "no-value", "no-subckt"])
def test_refused_netlist(tmp_path, old, new, words):
    path = variant(tmp_path, NETLIST, old, new)
    with pytest.raises(CrosscheckError, match=words):
        crosscheck.hand_count(crosscheck.read_netlist(path.read_text(), "crosscheck_cell", str(path)), "Y")


# DECKS

def test_arc_windows_follow_the_clock(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = crosscheck.arc_deck(CORNER, NETLIST, ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"],
                               ["Y", "Y_N"])
    assert "Vclk clk 0 pwl(0n 0 0.958333n 0 1.04167n 1.2 3.35833n 1.2 3.44167n 0 5.75833n 0" in text
    assert ".meas tran charge_evaluation integ i(vvdd) from=5.75833n to=8.15833n" in text
    assert ".meas tran charge_precharge integ i(vvdd) from=8.15833n to=10.5583n" in text
    assert "Cload_y y 0 0.02p" in text
    assert "Cload_y_n y_n 0 0.02p" in text
    assert ".tran 10p 10.603n 0 10p" in text


def test_leakage_deck_clocks_an_evaluated_state(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    levels = {"A": 0, "A_N": 1, "B": 0, "B_N": 1, "CLK": 1}
    text = crosscheck.leakage_deck("sabl_xor2n_1", CORNER, NETLIST,
                                   ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"], levels, "Y low")
    assert "Xcell a a_n b b_n clk y y_n vdd 0 sabl_xor2n_1" in text
    assert "Vclk clk 0 pwl(0n 0 0.975n 0 1.025n 1.2)" in text
    assert "Vb_n b_n 0 1.2" in text
    assert ".meas tran current_clk avg i(vclk) from=55n to=60n" in text
    assert ".tran 10p 60.003n 0 10p" in text


# FLIP-FLOP
FLIP_FLOP_LIBERTY = CASES / "dff_crosscheck.lib"
FLIP_FLOP_PORTS = ["D", "D_N", "CLK", "Q", "Q_N", "VDD", "VSS"]


def flip_flop_library(tmp_path=None, old=None, new=None):
    path = FLIP_FLOP_LIBERTY if old is None else variant(tmp_path, FLIP_FLOP_LIBERTY, old, new)
    return crosscheck.read_liberty(path)


def test_reads_the_flip_flop_case():
    states, entries = crosscheck.flip_flop_figures(flip_flop_library(), "sabl_dff_1")
    assert [(when, value) for when, value, _ in states] == [
        ("!CLK & D & !D_N & IQ & !IQN", 512.909), ("CLK & D & !D_N & IQ & !IQN", 1049.3),
        ("CLK & !D & D_N & !IQ & IQN", 1049.3)]
    assert states[2][2] == {"CLK": 1, "D": 0, "D_N": 1, "IQ": 0, "IQN": 1}
    rise, fall = entries["rise_power"], entries["fall_power"]
    assert (rise.value, rise.slew, rise.load) == (0.00497217, 0.05, 0.02)
    assert (fall.value, fall.slew, fall.load) == (0.0246427, 0.05, 0.02)


@pytest.mark.parametrize("old, new, words", [
    ('clocked_on : "!CLK";', 'clocked_on : "CLK";', "no ff (IQ, IQN) group clocked on !CLK with next_state D"),
    ("ff (IQ, IQN) {", "ff (IQN, IQ) {", "no ff (IQ, IQN) group"),
    ('when : "CLK & D & !D_N & IQ & !IQN";', 'when : "CLK & D & !D_N";', '"CLK & D & !D_N" leaves IQ IQN open'),
    ('when : "CLK & D & !D_N & IQ & !IQN";', 'when : "CLK & D & !D_N & IQ & IQN";', "IQ and IQN are equal"),
    ("pin (Q_N) {", "pin (QB) {", "pins D D_N CLK Q QB do not fit its decks"),
    ("related_pin : \"CLK\";\n        rise_power", "related_pin : \"D\";\n        rise_power",
     "0 internal_power groups"),
], ids=["edge", "state", "open", "equal", "pins", "power"])
def test_refused_flip_flop(tmp_path, old, new, words):
    library = flip_flop_library(tmp_path, old, new)
    with pytest.raises(CrosscheckError, match=re.escape(words)):
        crosscheck.flip_flop_figures(library, "sabl_dff_1")


def test_another_flip_flop_is_refused_by_name(tmp_path):
    library = flip_flop_library(tmp_path, "cell (sabl_dff_1)", "cell (sabl_dfr_1)")
    with pytest.raises(CrosscheckError, match="sabl_dfr_1: a flip-flop for which the second simulation has no decks"):
        crosscheck.flip_flop_figures(library, "sabl_dfr_1")


def pwl_points(text, source):
    line, = [line for line in text.splitlines() if line.startswith(f"V{source} ")]
    words = line[line.index("pwl(") + 4:-1].split()
    return [(float(time[:-1]), float(level)) for time, level in zip(words[::2], words[1::2])]


def middles(points, level):
    """50 % times of the ramps of a pwl that end at the level."""
    return [(before + after) / 2 for (before, was), (after, now) in zip(points, points[1:])
            if now == level and was != level]


@pytest.mark.parametrize("when, clock, data, data_n", [
    ("!CLK & D & !D_N & IQ & !IQN", [(0, 1.2), (1.975, 1.2), (2.025, 0)],
     [(0, 0), (0.975, 0), (1.025, 1.2)], [(0, 0)]),
    ("CLK & !D & D_N & !IQ & IQN", [(0, 1.2), (1.975, 1.2), (2.025, 0), (4.375, 0), (4.425, 1.2)],
     [(0, 0)], [(0, 0), (0.975, 0), (1.025, 1.2)]),
    # D returns to the spacer after the capture: it rises for IQ and falls again once CLK has fallen
    ("CLK & !D & !D_N & IQ & !IQN", [(0, 1.2), (1.975, 1.2), (2.025, 0), (4.375, 0), (4.425, 1.2)],
     [(0, 0), (0.975, 0), (1.025, 1.2), (2.525, 1.2), (2.575, 0)], [(0, 0)]),
])
def test_held_state_is_set_by_a_capture(monkeypatch, when, clock, data, data_n):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    levels = crosscheck.state_levels(when, ["CLK", "D", "D_N", "IQ", "IQN"], "case")
    text = crosscheck.held_deck(CORNER, NETLIST, FLIP_FLOP_PORTS, levels, when)
    assert "Xcell d d_n clk q q_n vdd 0 sabl_dff_1" in text
    for source, wanted in (("clk", clock), ("d", data), ("d_n", data_n)):
        assert pwl_points(text, source) == [pytest.approx(point) for point in wanted]
    # with CLK high the slave holds the output only dynamically, so that state is measured early
    end = 1000 if levels["CLK"] else 10000
    assert f".tran 10p {end + 0.003:g}n 0 2n" in text
    for source in ("vdd", "clk", "d", "d_n"):
        assert f".meas tran current_{source} avg i(v{source}) from={end - 100}n to={end}n" in text


def test_flip_flop_arc_deck_clocks_d_through_the_measured_cycle(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = crosscheck.flip_flop_arc_deck(CORNER, NETLIST, FLIP_FLOP_PORTS)
    clock = pwl_points(text, "clk")
    assert clock[:5] == [(0, 1.2), pytest.approx((1.958333, 1.2), abs=1e-5), pytest.approx((2.041667, 0), abs=1e-5),
                         pytest.approx((4.358333, 0), abs=1e-5), pytest.approx((4.441667, 1.2), abs=1e-5)]
    falls, data = middles(clock, 0.0), pwl_points(text, "d")
    rises, back = middles(data, 1.2), middles(data, 0.0)
    assert falls == pytest.approx([2.0, 6.8, 11.6], abs=1e-5)
    assert len(rises) == len(back) == 3
    ramp = crosscheck.ramp(crosscheck.ARC_SLEW)
    for fall, rise, returned in zip(falls, rises, back):
        assert rise == pytest.approx(fall - crosscheck.DATA_LEAD, abs=5e-5)
        # D starts back DATA_RETURN after CLK's fall has ended
        assert returned - ramp / 2 == pytest.approx(fall + ramp / 2 + crosscheck.DATA_RETURN, abs=5e-5)
    assert "Vd_n d_n 0 0" in text
    assert ".meas tran charge_rising integ i(vvdd) from=9.15833n to=11.5583n" in text
    assert ".meas tran charge_falling integ i(vvdd) from=11.5583n to=13.9583n" in text
    assert "Cload_q q 0 0.02p" in text and "Cload_q_n q_n 0 0.02p" in text
    assert ".meas tran other_highest max v(q_n) from=9.15833n to=13.9583n" in text


RISE_POWER, FALL_POWER = 0.005, 0.0246


def flip_flop_arc(rising, falling, **levels):
    """Pass flags for a rising-edge energy less the load and a falling-edge energy, in pJ."""
    load = crosscheck.ARC_LOAD * VDD * VDD
    values = {"charge_rising": -(rising + load) / VDD * 1e-12, "charge_falling": -falling / VDD * 1e-12,
              "output_before": 0.0, "output_evaluated": VDD, "output_after": 0.0, "other_highest": 0.02}
    values["charge_cycle"] = values["charge_rising"] + values["charge_falling"]
    values.update(levels)
    comparisons = crosscheck.flip_flop_arc_comparisons(CORNER, values, entry(RISE_POWER), entry(FALL_POWER))
    return dict(zip(("cycle", "rising", "falling"), (comparison.passed for comparison in comparisons)))


@pytest.mark.parametrize("scale, passed", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_flip_flop_cycle_limit(scale, passed):
    flags = flip_flop_arc(RISE_POWER, FALL_POWER + (RISE_POWER + FALL_POWER) * (scale - 1))
    assert flags["cycle"] is passed


@pytest.mark.parametrize("scale, passed", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
def test_flip_flop_rising_limit(scale, passed):
    flags = flip_flop_arc(RISE_POWER * scale, FALL_POWER - RISE_POWER * (scale - 1))
    assert flags["rising"] is passed and flags["cycle"]


@pytest.mark.parametrize("scale, passed", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_flip_flop_falling_limit(scale, passed):
    assert flip_flop_arc(RISE_POWER, FALL_POWER * scale)["falling"] is passed


def test_flip_flop_swapped_edges_fail_both_halves():
    assert flip_flop_arc(FALL_POWER, RISE_POWER) == {"cycle": True, "rising": False, "falling": False}


@pytest.mark.parametrize("levels, words", [({"output_before": 0.5}, "before CLK rises"),
                                           ({"output_evaluated": 1.0}, "as CLK falls"),
                                           ({"output_after": 0.2}, "as CLK rises again"),
                                           ({"other_highest": 0.61}, "the other output rises")])
def test_flip_flop_run_that_did_not_capture(levels, words):
    with pytest.raises(CrosscheckError, match=words):
        flip_flop_arc(RISE_POWER, FALL_POWER, **levels)


@pytest.mark.parametrize("figure, passed", [(110.02, False), (109.98, True), (89.98, False), (90.02, True)])
def test_held_leakage_limit(figure, passed):
    levels = {"CLK": 1, "D": 1, "D_N": 0}
    comparison = crosscheck.held_comparison(CORNER, "CLK & D & !D_N & IQ & !IQN", levels, figure, 100.0)
    assert comparison.passed is passed
    assert "mean of 900 to 1000 ns" in comparison.line()
    low = crosscheck.held_comparison(CORNER, "!CLK & D & !D_N & IQ & !IQN", dict(levels, CLK=0), figure, 100.0)
    assert "mean of 9900 to 10000 ns" in low.line()


def configuration(tmp_path, cells):
    path = tmp_path / "sabl.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    return path


def test_library_flip_flops_follow_the_function_files(tmp_path):
    assert crosscheck.library_flip_flops(configuration(tmp_path, ["sabl_xor2n_1", "sabl_dff_1"])) == ["sabl_dff_1"]
    assert crosscheck.library_flip_flops(configuration(tmp_path, ["sabl_buf_1"])) == []
    with pytest.raises(CrosscheckError, match="sabl_none_1/function.toml: no such file"):
        crosscheck.library_flip_flops(configuration(tmp_path, ["sabl_none_1"]))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\n")
    with pytest.raises(CrosscheckError, match="garbled.toml"):
        crosscheck.library_flip_flops(garbled)


def flip_flop_netlist(folder):
    (folder / "sabl_dff_1.spice").write_text(
        ".subckt sabl_dff_1 D D_N CLK Q Q_N VDD VSS\n"
        "X0 Q CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u\n.ends\n")


def test_listed_flip_flop_missing_from_the_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(crosscheck, "library_flip_flops", lambda: ["sabl_dff_1"])
    with pytest.raises(CrosscheckError, match="no cell sabl_dff_1 with an ff group, and signoff's library lists it"):
        crosscheck.flip_flop_runs(crosscheck.read_liberty(LIBERTY), LIBERTY, CORNER, tmp_path, tmp_path)


@pytest.mark.parametrize("listed", [["sabl_dff_1"], []])
def test_every_flip_flop_gets_its_runs(monkeypatch, tmp_path, listed):
    # listed in signoff's library or only found in the Liberty, the flip-flop is compared either way
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(crosscheck, "library_flip_flops", lambda: listed)
    flip_flop_netlist(tmp_path)
    runs = crosscheck.flip_flop_runs(flip_flop_library(), FLIP_FLOP_LIBERTY, CORNER, tmp_path, tmp_path)
    assert [when for when, _, _, _, _ in runs["held"]] == [
        "!CLK & D & !D_N & IQ & !IQN", "CLK & D & !D_N & IQ & !IQN", "CLK & !D & D_N & !IQ & IQN"]
    assert runs["held"][1][2] == {"CLK": 1, "D": 1, "D_N": 0}
    (folder, text, entries), = runs["arcs"]
    assert folder == tmp_path / "sabl_dff_1_arc" and "charge_rising" in text
    assert entries["rise_power"].value == 0.00497217


def test_flip_flop_without_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(crosscheck, "library_flip_flops", lambda: [])
    with pytest.raises(CrosscheckError, match="sabl_dff_1.spice: no such file"):
        crosscheck.flip_flop_runs(flip_flop_library(), FLIP_FLOP_LIBERTY, CORNER, tmp_path, tmp_path)

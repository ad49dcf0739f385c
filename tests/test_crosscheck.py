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


def arc(evaluation, precharge, hand_energy=FALL + RISE, **levels):
    """Pass flags for an evaluation energy and a precharge energy less the load, in pJ."""
    load = crosscheck.ARC_LOAD * VDD * VDD
    values = {"charge_evaluation": -evaluation / VDD * 1e-12,
              "charge_precharge": -(precharge + load) / VDD * 1e-12,
              "output_before": VDD, "output_evaluated": 0.0, "output_after": VDD, "other_lowest": 1.1}
    values["charge_cycle"] = values["charge_evaluation"] + values["charge_precharge"]
    values.update(levels)
    hand = {"y": hand_energy / VDD ** 2 * 1e-12}
    comparisons = crosscheck.arc_comparisons(CORNER, values, FALL, RISE, hand)
    return dict(zip(("cycle", "evaluation", "precharge", "hand"), (c.passed for c in comparisons)))


# LIMITS

@pytest.mark.parametrize("figure, passed", [(110.02, False), (109.98, True), (89.98, False), (90.02, True)])
def test_leakage_limit(figure, passed):
    comparison = crosscheck.leakage_comparison("sabl_buf_1", CORNER, "A & A_N", {"A": 1, "A_N": 1}, figure, 100.0)
    assert comparison.passed is passed
    assert comparison.line().startswith("PASS" if passed else "FAIL")


@pytest.mark.parametrize("scale, passed", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_cycle_limit(scale, passed):
    flags = arc(FALL * scale, RISE * scale)
    assert flags["cycle"] is passed
    assert flags["evaluation"] and flags["precharge"]


@pytest.mark.parametrize("scale, passed", [(1.2501, False), (1.2499, True), (0.7499, False), (0.7501, True)])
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
    assert (fall, rise) == (0.00234416, 0.0143887)
    assert [value for _, value, _ in states["sabl_buf_1"]] == [98.8027, 98.8027, 136.045]
    assert states["sabl_xor2n_1"][1][2] == {"A": 0, "A_N": 1, "B": 0, "B_N": 1, "CLK": 1}


def test_missing_liberty_file(tmp_path):
    with pytest.raises(CrosscheckError, match="absent.lib: no such file"):
        crosscheck.liberty_figures(tmp_path / "absent.lib", CORNER)
    assert crosscheck.main(["--liberty", str(tmp_path / "absent.lib"), "--work", str(tmp_path)]) == 2


@pytest.mark.parametrize("old, new, words", [
    ("value : 22.3646;", "value : 22.3.646;", "'22.3.646' is not a number"),
    ('"0.0144374, 0.0143887"', '"0.0144374"', "values are not 2 by 2"),
    ('related_pin : "CLK";', 'related_pin : "CLK_N";', "0 internal_power groups"),
    ("fall_power (energy_2x2) {", "fall_power (energy_3x3) {", "0 power_lut_template"),
    ('when : "A & !A_N";', 'when : "A & !A_M";', "cannot read the term '!A_M'"),
    ('when : "A & A_N";', 'when : "A";', "leaves A_N open"),
    ('      when : "A & A_N";\n', "", "no when"),
    ("value : 136.045;", "value : 136.045;\n      value : 13.6;", "a second value in one group"),
    ('index_2 ("0.005, 0.0115");', 'index_2 ("0.005, 0.012");', "is not a grid point"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage is 1.08"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', "we compare in 1pW"),
    ("    pin (Y_N) {", "    pin (Y_N)", ":39: cannot read 'pin \\(Y_N\\)'"),
    ("  }\n}\n", "  }\n", "is not closed"),
], ids=["number", "short-row", "no-arc", "no-template", "unknown-pin", "open-pin", "no-when", "two-values",
        "off-grid", "corner", "unit", "garbled", "unclosed"])
def test_refused_liberty(tmp_path, old, new, words):
    with pytest.raises(CrosscheckError, match=words):
        crosscheck.liberty_figures(variant(tmp_path, LIBERTY, old, new), CORNER)


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    code = crosscheck.main(["--liberty", str(LIBERTY), "--netlists", str(tmp_path), "--work", str(tmp_path)])
    assert code == 2
    assert "sabl_buf_1.spice: no such file" in capsys.readouterr().err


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
    assert "Cload_y_n y_n 0 0.0115p" in text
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

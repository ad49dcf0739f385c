import subprocess
import sys
from pathlib import Path

import pytest

from sabl import wiring
from sabl.wiring import WiringError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wiring_pair.spice"


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


# SUMS AND MISMATCH

def test_sums_match_the_hand_count():
    # the totals written at the head of the case, added up from its capacitor lines
    found = wiring.capacitors(CASE.read_text())
    assert wiring.net_total(found, "Y") == pytest.approx(0.55e-15)
    assert wiring.net_total(found, "Y_N") == pytest.approx(0.5485e-15, abs=1e-21)
    assert wiring.net_total(found, "S") == pytest.approx(0.4e-15)
    assert wiring.net_total(found, "s_n") == pytest.approx(0.5e-15)


@pytest.mark.parametrize("pair", ["Y:Y_N", "Y_N:Y"])
def test_mismatch_is_over_the_larger_in_both_orders(pair):
    first, second = pair.split(":")
    line, = wiring.report(CASE, [pair])
    assert line.endswith("mismatch 0.27 %"), line
    assert line.startswith(f"{first}/{second}: ")


@pytest.mark.parametrize("first, second", [(0.4, 0.5), (0.5, 0.4)])
def test_mismatch_formula(first, second):
    assert wiring.mismatch(first, second) == pytest.approx(0.2)


def test_larger_side_changes_with_the_netlist(tmp_path):
    path = variant(tmp_path, "Cw2 VSS Y 0.3f", "Cw2 VSS Y 0.2f")
    assert wiring.report(path, ["Y:Y_N"]) == ["Y/Y_N: 0.450 against 0.548 fF, mismatch 17.96 %"]
    assert wiring.report(CASE, ["S:S_N"]) == ["S/S_N: 0.400 against 0.500 fF, mismatch 20.00 %"]


# REFUSED INPUT

@pytest.mark.parametrize("old, new, words", [
    ("Cw2 VSS Y 0.3f", "Cw2 VSS Y 0.3x", "variant.spice:8: cannot read the value '0.3x'"),
    ("Cw2 VSS Y 0.3f", "Cw2 VSS Y", "variant.spice:8: a capacitor needs two nets and a value"),
    ("Cw2 VSS Y 0.3f", "Cw2 VSS Y 0.3f m=2", "variant.spice:8: a capacitor needs two nets and a value"),
    (".ends wiring_pair", ".ends wiring_pair\n.subckt other A\n.ends other", "2 subcircuits"),
    ("Cw2 VSS Y 0.3f", "Cw2 VSS Y -0.3f", "variant.spice:8: cannot read the value '-0.3f'"),
], ids=["garbled-value", "no-value", "extra-word", "two-subcircuits", "negative"])
def test_refused_netlist(tmp_path, old, new, words):
    with pytest.raises(WiringError, match=words):
        wiring.report(variant(tmp_path, old, new), ["Y:Y_N"])


def test_net_with_zero_capacitance(tmp_path):
    path = variant(tmp_path, "Cw6 s VDD 4e-16", "Cw6 s VDD 0")
    with pytest.raises(WiringError, match="no capacitance on net s$"):
        wiring.report(path, ["S:S_N"])


def test_netlist_without_capacitors(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt bare A\n.ends bare\n")
    with pytest.raises(WiringError, match="no capacitors"):
        wiring.report(path, ["A:A"])


@pytest.mark.parametrize("pair, words", [("Y:CLK", "no capacitance on net clk"), ("Y", "a pair is NET:NET"),
                                         ("Y:", "a pair is NET:NET"), ("Y:Y_N:S", "a pair is NET:NET")])
def test_refused_pair(pair, words):
    with pytest.raises(WiringError, match=words):
        wiring.report(CASE, [pair])


def test_missing_file(tmp_path):
    with pytest.raises(WiringError, match="absent.spice: no such file"):
        wiring.report(tmp_path / "absent.spice", ["Y:Y_N"])


# COMMAND LINE

@pytest.mark.parametrize("pairs, code", [(["Y:Y_N", "S:S_N"], 0), (["Y:CLK"], 2)], ids=["pass", "cannot-run"])
def test_command(pairs, code):
    result = subprocess.run([sys.executable, "-m", "sabl.wiring", str(CASE), *pairs],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code, result.stderr
    assert len(result.stdout.splitlines()) == (len(pairs) if code == 0 else 0)

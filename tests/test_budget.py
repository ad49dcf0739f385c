import json
from pathlib import Path

import pytest

from sabl import budget
from sabl.budget import BudgetError

ROOT = Path(__file__).resolve().parents[1]

LOG = """=== install
=== install: 10 s
=== tests: 5 s
=== layouts: 2 s
=== extract: 4 s
=== crosscheck: 10 s
=== energy crosscheck: 100 s
=== characterise: 300 s
=== liberty: 1 s
=== verilog: 1 s
signoff 1.6c: sabl (cells, ihp-sg13g2); logs in build/signoff/sabl
OPEN  routed       0 of 1 items passed, 0 s
N/A   lock         nothing was compared
PASS  abutment     1 of 1 items passed, 67 s
PASS  spec         21 of 21 items passed, 150 s
PASS  faults       2 of 2 items passed, 80 s
=== signoff: 300 s
"""


# LOG

def test_reads_steps_and_checks():
    steps, checks = budget.read_log(LOG)
    assert steps["energy crosscheck"] == 100 and steps["signoff"] == 300 and len(steps) == 10
    assert checks == {"routed": 0, "abutment": 67, "spec": 150, "faults": 80}


@pytest.mark.parametrize("line, message", [
    ("=== tests: three s", "cannot read"),
    ("=== tests: -3 s", "cannot read"),
    ("=== nokit step: 3 s", "cannot read"),
    ("=== tests: 4 s", "second time"),
    ("PASS  spec         1 of 1 items passed, 9 s", "second time"),
])
def test_garbled_or_repeated_lines_fail(line, message):
    with pytest.raises(BudgetError, match=message):
        budget.read_log(LOG + line + "\n")


def test_a_log_without_steps_fails():
    with pytest.raises(BudgetError, match="no step times"):
        budget.read_log("make: *** No rule to make target\n")


def test_missing_log_fails_the_command(tmp_path, capsys):
    assert budget.main([str(tmp_path / "check.log")]) == 1
    assert "check.log" in capsys.readouterr().err


# PROJECTION
# Two cells now, nine planned: per-cell steps scale by 4.5, the spec benches by 10 over 3, the faults
# by 3 over 2, characterisation by eight sense-amplifier cells and one static cell on two cores. The
# log's checks add up to 297 s in signoff's 300 s: spec takes 150/297 of it, faults 80/297.

def characterised(sense=600.0, static=20.0):
    return {"sabl_xor2n_1": (sense, False), "sabl_buf_1": (static, True)}


def test_rows_by_hand():
    steps, checks = budget.read_log(LOG)
    table = {row: (measured, projection) for row, measured, _, projection in
             budget.rows(steps, checks, ["sabl_buf_1", "sabl_xor2n_1"], 3, 2, characterised())}
    assert table[budget.BASE] == (133, pytest.approx(125 + 8 * 4.5))
    assert table[budget.CHARACTERISATION] == (300, pytest.approx((600 * 8 + 20) / 2))
    spec, faults = 300 * 150 / 297, 300 * 80 / 297
    assert table[budget.DRAWN] == (pytest.approx(300 - spec - faults), pytest.approx((300 - spec - faults) * 4.5))
    assert table[budget.SPEC] == (pytest.approx(spec), pytest.approx(spec / 3 * 10))
    assert table[budget.FAULTS] == (pytest.approx(faults), pytest.approx(faults / 2 * 3))
    assert table[budget.BLOCK] == (None, None)


@pytest.mark.parametrize("first, second", [(600.0, 400.0), (400.0, 600.0)])
def test_the_dearest_sense_amplifier_cell_stands_for_all_in_both_orders(first, second):
    found = {"one": (first, False), "two": (second, False), "buf": (20.0, True)}
    steps, checks = budget.read_log(LOG)
    table = {row: projection for row, _, _, projection in budget.rows(steps, checks, list(found), 3, 2, found)}
    assert table[budget.CHARACTERISATION] == pytest.approx((600 * 8 + 20) / 2)


@pytest.mark.parametrize("signoff, flagged", [(432, False), (433, True)])
def test_a_projection_just_past_its_allowance_is_flagged(signoff, flagged):
    # spec and faults share a signoff of 432 s evenly: 216 s over three benches is 720 s for ten,
    # the allowance itself
    log = "=== tests: 5 s\nPASS  spec  1 of 1 items passed, 100 s\nPASS  faults  2 of 2 items passed, 100 s\n"
    steps, checks = budget.read_log(log + f"=== signoff: {signoff} s\n")
    text = budget.report(budget.rows(steps, checks, ["a", "b"], 3, 2, characterised()), 2)
    line, = [line for line in text.splitlines() if line.startswith(budget.SPEC)]
    assert line.endswith("over") == flagged


def test_steps_that_did_not_run_print_as_such():
    steps, checks = budget.read_log("=== tests: 5 s\n")
    text = budget.report(budget.rows(steps, checks, ["a", "b"], 3, 2, {}), 2)
    assert "not run" in text and "no projection" in text


def test_characterisation_needs_run_times(tmp_path):
    folder = tmp_path / "sabl_xor2n_1"
    folder.mkdir()
    (folder / "typ_1p20V_25C.json").write_text(json.dumps({"seconds": {"arcs": 98.0, "first_probes": 14.0}}))
    (folder / "slow_1p08V_125C.json").write_text(json.dumps({"seconds": {"arcs": 99.0, "first_probes": 15.0}}))
    assert budget.characterisation_seconds(tmp_path, ["sabl_xor2n_1"]) == {"sabl_xor2n_1": (226.0, False)}
    (folder / "slow_1p08V_125C.json").write_text(json.dumps({"seconds": 112.0}))
    with pytest.raises(BudgetError, match="no run times"):
        budget.characterisation_seconds(tmp_path, ["sabl_xor2n_1"])
    (folder / "slow_1p08V_125C.json").write_text("{garbled")
    with pytest.raises(BudgetError, match="no run times"):
        budget.characterisation_seconds(tmp_path, ["sabl_xor2n_1"])
    with pytest.raises(BudgetError, match="no characterisation"):
        budget.characterisation_seconds(tmp_path, ["sabl_buf_1"])


def test_the_library_counts_its_cells_benches_and_faults(tmp_path):
    assert budget.library(ROOT / "signoff" / "sabl.toml") == (
        ["sabl_buf_1", "sabl_xor2n_1", "sabl_and2n_1", "sabl_xor2p_1", "sabl_dff_1"], 6, 4)
    path = tmp_path / "sabl.toml"
    path.write_text('[library]\ncells = ["sabl_buf_1"]\n')
    with pytest.raises(BudgetError, match="0 energy benches"):
        budget.library(path)


def test_the_flip_flop_bench_counts_as_characterisation():
    steps, checks = budget.read_log(LOG + "=== flipflop: 40 s\n")
    cells = ["sabl_buf_1", "sabl_xor2n_1", "sabl_dff_1"]
    table = {row: (measured, projection) for row, measured, _, projection in
             budget.rows(steps, checks, cells, 3, 2, characterised())}
    assert table[budget.CHARACTERISATION] == (340, pytest.approx((600 * 8 + 20) / 2 + 40))


def test_a_flip_flop_without_its_bench_time_has_no_characterisation_figure():
    steps, checks = budget.read_log(LOG)
    table = {row: (measured, projection) for row, measured, _, projection in
             budget.rows(steps, checks, ["sabl_buf_1", "sabl_dff_1"], 3, 2, characterised())}
    assert table[budget.CHARACTERISATION] == (None, None)

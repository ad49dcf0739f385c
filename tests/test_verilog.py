import re
import subprocess
import sys
from pathlib import Path

import pytest

from sabl import verilog
from sabl.characterise import function
from sabl.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "sabl_typ_1p20V_25C.lib"
CELLS = ("sabl_buf_1", "sabl_xor2n_1")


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
    with pytest.raises(VerilogError, match="no cell sabl_and2n_1"):
        verilog.liberty_delays(library, "sabl_and2n_1")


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
    good = subprocess.run([sys.executable, "-m", "sabl.verilog", "--check", "--liberty", str(TYPICAL)],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    bad = subprocess.run([sys.executable, "-m", "sabl.verilog", "--check", "--liberty", str(copy)],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "differ" in bad.stdout and "in specify" in bad.stderr


@pytest.mark.parametrize("shift, fails", [(0.00004, False), (0.00006, True)])
def test_specify_tolerance_is_half_a_written_digit(library, shift, fails):
    text = model("sabl_buf_1")
    match = re.search(r"\(A => Y_N\) = \((\d+\.\d+)", text)
    entry = verilog.liberty_delays(library, "sabl_buf_1")[("A", "Y_N")]["rise"]
    planted = text[:match.start(1)] + f"{entry + shift:.5f}" + text[match.end(1):]
    assert bool(verilog.specify_mismatches(planted, library, "sabl_buf_1")) == fails

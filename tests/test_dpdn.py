import subprocess
import sys
from pathlib import Path

import pytest

from sabl import cdl, dpdn

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
XOR = ROOT / "cells" / "sabl_xor2n_1" / "sabl_xor2n_1.cdl"
BUFFER = ROOT / "cells" / "sabl_buf_1" / "sabl_buf_1.cdl"

FUNCTIONS = {
    "sabl_xor2n_1": (XOR, lambda v: v["A"] ^ v["B"]),
    "cvsl_and2": (CASES / "cvsl_and2.cdl", lambda v: v["A"] & v["B"]),
    "and2_pass": (CASES / "and2_pass.cdl", lambda v: v["A"] & v["B"]),
    "and2_moved": (CASES / "and2_moved.cdl", lambda v: v["A"] & v["B"]),
    "xor3": (CASES / "xor3.cdl", lambda v: v["A"] ^ v["B"] ^ v["C"]),
    "maj3": (CASES / "maj3.cdl", lambda v: int(v["A"] + v["B"] + v["C"] >= 2)),
}


def floating(path):
    return dpdn.floating(dpdn.network(cdl.read(path)))


def without(*devices):
    return [line for line in XOR.read_text().splitlines(keepends=True)
            if line.split()[:1] and line.split()[0] in devices]


def xor_variant(tmp_path, name, *edits):
    text = XOR.read_text().replace("sabl_xor2n_1", name)
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    return path


def cannot_run(path, words):
    code, line = dpdn.check(path)
    assert code == 2, line
    assert words in line
    return line


# CASES THAT PASS

@pytest.mark.parametrize("path", [XOR, CASES / "and2_pass.cdl", CASES / "xor3.cdl", CASES / "maj3.cdl"],
                         ids=lambda path: path.stem)
def test_special_dpdn_passes(path):
    assert floating(path) == []
    assert dpdn.check(path)[0] == 0


def test_xor_nodes_found():
    net = dpdn.network(cdl.read(XOR))
    assert (net.inputs, net.foot, net.top, net.internal) == (["A", "B"], "Z", ["S", "S_N"], ["DA", "DA_N"])


def test_pass_gate_node_is_internal():
    net = dpdn.network(cdl.read(CASES / "and2_pass.cdl"))
    assert net.internal == ["P", "W"]


def test_dummy_device_is_left_out(tmp_path):
    path = xor_variant(tmp_path, "xor_dummy", (
        "* foot",
        "MND S B_N S VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1\n"
        "MNV VSS B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1\n* foot"))
    assert dpdn.check(path)[0] == 0


# NODES AT THE FOOT
# A node joined only to Z by a device pair on both rails of an input passes: at every complete
# input one device of the pair joins it to Z, and Z reaches S or S_N through the branch that
# conducts. Without that branch Z and everything behind it are open, and the check fails.
FOOT_PAIR = ("* foot", "MNQ Q A Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1\n"
                       "MNQ_N Q A_N Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1\n* foot")


def test_node_behind_the_foot_passes(tmp_path):
    path = xor_variant(tmp_path, "xor_foot_pair", FOOT_PAIR)
    assert dpdn.network(cdl.read(path)).internal == ["DA", "DA_N", "Q"]
    assert dpdn.check(path) == (0, "xor_foot_pair: pass: internal nodes DA DA_N Q and foot Z "
                                   "reach S or S_N at all 4 inputs")


def test_input_with_no_conducting_branch_leaves_the_foot_open(tmp_path):
    path = xor_variant(tmp_path, "xor_foot_open", FOOT_PAIR, *((line, "") for line in without("MNB3")))
    # A=0 B=0 is the one input whose branch ran through MNB3; DA_N also loses it at A=1 B=0
    assert dpdn.check(path) == (1, "xor_foot_open: FAIL: DA_N floats at A=0 B=0, A=1 B=0; "
                                   "Q floats at A=0 B=0; Z floats at A=0 B=0")


# FLOATING NODES

def test_cvsl_and_nand_floats_w_at_a_b_low():
    assert floating(CASES / "cvsl_and2.cdl") == [("W", {"A": 0, "B": 0})]
    code, line = dpdn.check(CASES / "cvsl_and2.cdl")
    assert (code, line) == (1, "cvsl_and2: FAIL: W floats at A=0 B=0")


def test_moved_device_floats_w_only_at_a_b_low():
    assert floating(CASES / "and2_moved.cdl") == [("W", {"A": 0, "B": 0})]


def test_every_floating_input_is_named(tmp_path):
    text = (CASES / "and2_pass.cdl").read_text().replace("and2_pass", "and2_open")
    line = "MNA_N S A_N W VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1\n"
    assert line in text
    path = tmp_path / "and2_open.cdl"
    path.write_text(text.replace(line, ""))
    # at A=0 B=1 no branch conducts at all, so the foot is open as well
    assert dpdn.check(path) == (1, "and2_open: FAIL: W floats at A=0 B=0, A=0 B=1; Z floats at A=0 B=1")


@pytest.mark.parametrize("name", FUNCTIONS)
def test_case_realises_its_function(name):
    # One top node reaches the foot per input, S when Y falls, so each case is the gate it claims
    path, function = FUNCTIONS[name]
    net = dpdn.network(cdl.read(path))
    for levels in dpdn.differential_inputs(net.inputs):
        seen = dpdn.reached(net.devices, levels, [net.foot])
        falling = [node for node in net.top if node in seen]
        assert falling == [net.top[function(levels)]], (name, levels)


# CHECK CANNOT RUN

def test_garbled_cdl():
    cannot_run(CASES / "garbled.cdl", "garbled.cdl:5: a MOS needs drain")


def test_missing_file(tmp_path):
    cannot_run(tmp_path / "absent.cdl", "no such file")


def test_no_dpdn():
    cannot_run(CASES / "sense_only.cdl", "no DPDN")


def test_buffer_has_no_foot():
    cannot_run(BUFFER, "no foot")


def test_unpaired_input():
    cannot_run(CASES / "unpaired.cdl", "input B has no partner B_N")


def test_complement_without_true_rail(tmp_path):
    path = xor_variant(tmp_path, "xor_half", ("A:I A_N:I", "A:O A_N:I"))
    cannot_run(path, "input A_N has no partner A")


def test_no_pin_directions(tmp_path):
    path = xor_variant(tmp_path, "xor_bare",
                       ("*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B\n", ""))
    cannot_run(path, "no *.PININFO direction for A A_N B B_N CLK Y Y_N VDD VSS")


def test_input_pair_missing_from_pin_directions(tmp_path):
    # review case: without B and B_N in *.PININFO the check once passed on A alone
    path = xor_variant(tmp_path, "xor_no_b", (" B:I B_N:I", ""))
    cannot_run(path, "no *.PININFO direction for B B_N")


def test_no_foot(tmp_path):
    path = xor_variant(tmp_path, "xor_footless", *((line, "") for line in without("MNF")))
    cannot_run(path, "no foot")


def test_two_foot_nodes(tmp_path):
    path = xor_variant(tmp_path, "xor_two_feet", (
        "* foot", "* foot\nMNF1 DA CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1"))
    cannot_run(path, "2 foot nodes (DA Z)")


def test_one_top_node(tmp_path):
    path = xor_variant(tmp_path, "xor_one_top", *((line, "") for line in without("MN1", "MN2")))
    cannot_run(path, "1 top nodes (S)")


def test_three_top_nodes(tmp_path):
    path = xor_variant(tmp_path, "xor_three_tops", (
        "* foot", "MNK DA VDD S VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1\n* foot"))
    cannot_run(path, "3 top nodes (DA S S_N)")


# COMMAND LINE

def run(*paths):
    return subprocess.run([sys.executable, "-m", "sabl.dpdn", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("path, code", [
    (XOR, 0), (CASES / "cvsl_and2.cdl", 1), (CASES / "garbled.cdl", 2)],
    ids=["pass", "floating", "cannot-run"])
def test_command_exit_code(path, code):
    result = run(path)
    assert result.returncode == code, result.stderr
    assert len(result.stdout.splitlines()) == 1


def test_command_one_line_per_cell_and_worst_code(capsys):
    paths = [XOR, CASES / "and2_moved.cdl", CASES / "unpaired.cdl", CASES / "and2_pass.cdl"]
    assert dpdn.main([str(path) for path in paths]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [path.stem for path in paths]
    assert dpdn.main([str(XOR), str(CASES / "and2_moved.cdl")]) == 1


def test_command_without_files():
    assert run().returncode == 2


# LISTED MISSES

@pytest.mark.xfail(strict=True, reason="p-type gates: the check walks NMOS DPDNs only, "
                                       "so a DPUN cell such as sabl_xor2p_1 cannot run (exit 2)")
def test_p_type_xor_passes():
    assert dpdn.check(CASES / "xor2p.cdl")[0] == 0

import subprocess
import sys
from pathlib import Path

import pytest

from sabl import cdl, dpdn

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
XOR = CELLS / "sabl_xor2n_1" / "sabl_xor2n_1.cdl"
XOR_P = CELLS / "sabl_xor2p_1" / "sabl_xor2p_1.cdl"
AND = CELLS / "sabl_and2n_1" / "sabl_and2n_1.cdl"
BUFFER = CELLS / "sabl_buf_1" / "sabl_buf_1.cdl"

FUNCTIONS = {
    "sabl_xor2n_1": (XOR, lambda v: v["A"] ^ v["B"]),
    "cvsl_and2": (CASES / "cvsl_and2.cdl", lambda v: v["A"] & v["B"]),
    "and2_pass": (CASES / "and2_pass.cdl", lambda v: v["A"] & v["B"]),
    "and2_moved": (CASES / "and2_moved.cdl", lambda v: v["A"] & v["B"]),
    "xor3": (CASES / "xor3.cdl", lambda v: v["A"] ^ v["B"] ^ v["C"]),
    "maj3": (CASES / "maj3.cdl", lambda v: int(v["A"] + v["B"] + v["C"] >= 2)),
    "sabl_and2n_1": (AND, lambda v: v["A"] & v["B"]),
    "sabl_xor2p_1": (XOR_P, lambda v: v["A"] ^ v["B"]),
    "xor2p": (CASES / "xor2p.cdl", lambda v: 1 - (v["A"] ^ v["B"])),
    "ptype_cvsl_and2": (CASES / "ptype_cvsl_and2.cdl", lambda v: v["A"] & v["B"]),
}


def floating(path):
    return dpdn.floating(dpdn.network(cdl.read(path)))


def without(*devices):
    return [line for line in XOR.read_text().splitlines(keepends=True)
            if line.split()[:1] and line.split()[0] in devices]


def variant(source, tmp_path, name, *edits):
    text = source.read_text().replace(source.stem, name)
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / f"{name}.cdl"
    path.write_text(text)
    return path


def xor_variant(tmp_path, name, *edits):
    return variant(XOR, tmp_path, name, *edits)


def ptype_variant(tmp_path, name, *edits):
    return variant(CASES / "xor2p.cdl", tmp_path, name, *edits)


def cannot_run(path, words):
    code, line = dpdn.check(path)
    assert code == 2, line
    assert words in line
    return line


# CASES THAT PASS

@pytest.mark.parametrize("path", [XOR, AND, CASES / "and2_pass.cdl", CASES / "xor3.cdl", CASES / "maj3.cdl",
                                  XOR_P, CASES / "xor2p.cdl"],
                         ids=lambda path: path.stem)
def test_special_dpdn_passes(path):
    assert floating(path) == []
    assert dpdn.check(path)[0] == 0


def test_xor_nodes_found():
    net = dpdn.network(cdl.read(XOR))
    assert (net.kind, net.inputs, net.foot, net.top, net.internal) == (
        "nmos", ["A", "B"], "Z", ["S", "S_N"], ["DA", "DA_N"])


def test_p_type_xor_nodes_found():
    net = dpdn.network(cdl.read(XOR_P))
    assert (net.kind, net.inputs, net.foot, net.clocks, net.top, net.internal) == (
        "pmos", ["A", "B"], "Z", ["CLK_N"], ["S", "S_N"], ["DA", "DA_N"])
    assert sorted(d.name for d in net.devices) == ["MPA", "MPA_N", "MPB0", "MPB1", "MPB2", "MPB3"]


def test_p_type_xor_passes():
    # plan:check:dpdn_ptype
    assert dpdn.check(XOR_P) == (0, "sabl_xor2p_1: pass: internal nodes DA DA_N and foot Z reach "
                                    "S or S_N at all 4 inputs")
    assert dpdn.check(CASES / "xor2p.cdl")[0] == 0


def test_rails_that_conduct():
    # A=1: an RZ pair raises A, an RO pair drops A_N
    levels = {"A": 1, "B": 0}
    assert dpdn.rail_levels(levels) == {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
    n_type = dpdn.network(cdl.read(XOR))
    p_type = dpdn.network(cdl.read(XOR_P))
    assert dpdn.conducting(n_type, dpdn.rail_levels(levels)) == {"A", "B_N"}
    assert dpdn.conducting(p_type, dpdn.rail_levels(levels)) == {"A_N", "B"}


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


def test_p_type_cvsl_and_nand_floats_w_at_a_b_low():
    # W hangs between A_N and B_N, both of which stay high when A and B are 0
    assert floating(CASES / "ptype_cvsl_and2.cdl") == [("W", {"A": 0, "B": 0})]
    assert dpdn.check(CASES / "ptype_cvsl_and2.cdl") == (1, "ptype_cvsl_and2: FAIL: W floats at A=0 B=0")


def test_p_type_floating_inputs_are_named(tmp_path):
    # A=1 B=1 is the one input whose branch ran through MPB3; DA_N also loses it at A=0 B=1,
    # where B_N is the falling rail and MPB2 on B is off
    path = ptype_variant(tmp_path, "xor2p_open", (
        "MPB3 S B_N DA_N VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1\n", ""))
    assert dpdn.check(path) == (1, "xor2p_open: FAIL: DA_N floats at A=0 B=1, A=1 B=1; "
                                   "Z floats at A=1 B=1")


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
    # One top node reaches the foot per input, S when Y falls (n-type) or rises (p-type),
    # so each case is the gate it claims
    path, function = FUNCTIONS[name]
    net = dpdn.network(cdl.read(path))
    for levels in dpdn.differential_inputs(net.inputs):
        seen = dpdn.reached(net.devices, dpdn.conducting(net, dpdn.rail_levels(levels)), [net.foot])
        joined = [node for node in net.top if node in seen]
        value = function(levels) if net.kind == "nmos" else 1 - function(levels)
        assert joined == [net.top[value]], (name, levels)


# CHECK CANNOT RUN

def test_garbled_cdl():
    cannot_run(CASES / "garbled.cdl", "garbled.cdl:5: a MOS needs drain")


def test_missing_file(tmp_path):
    cannot_run(tmp_path / "absent.cdl", "no such file")


def test_no_dpdn():
    cannot_run(CASES / "sense_only.cdl", "no DPDN")


def test_buffer_gates_both_types():
    cannot_run(BUFFER, "data inputs gate both NMOS (MN0 MN1) and PMOS (MP0 MP1)")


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


def test_device_cut_off_from_the_foot(tmp_path):
    path = xor_variant(tmp_path, "xor_stray", (
        "* foot", "MNX Q A R VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1\n* foot"))
    cannot_run(path, "MNX (Q R) cannot reach the foot Z even with every device on")


# P-TYPE NETWORKS THAT CANNOT RUN

def test_p_type_device_cut_off_from_the_foot(tmp_path):
    path = ptype_variant(tmp_path, "xor2p_stray", (
        "* foot", "MPX Q A R VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1\n* foot"))
    cannot_run(path, "MPX (Q R) cannot reach the foot Z even with every device on")


def test_p_type_two_foot_nodes(tmp_path):
    path = ptype_variant(tmp_path, "xor2p_two_feet", (
        "* foot", "* foot\nMPF1 DA CLK_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1"))
    cannot_run(path, "2 foot nodes (DA Z)")


def test_p_type_no_foot(tmp_path):
    path = ptype_variant(tmp_path, "xor2p_footless", (
        "MPF Z CLK_N VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.13u ng=1\n", ""))
    cannot_run(path, "no foot: no clocked PMOS touches the DPUN")


def test_nmos_foot_does_not_serve_a_dpun(tmp_path):
    path = ptype_variant(tmp_path, "xor2p_nmos_foot", (
        "MPF Z CLK_N VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.13u ng=1",
        "MNF Z CLK_N VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1"))
    cannot_run(path, "no foot: no clocked PMOS touches the DPUN")


@pytest.mark.parametrize("source", [XOR, CASES / "xor2p.cdl"], ids=["n-type", "p-type"])
def test_both_types_in_one_network(tmp_path, source):
    path = variant(source, tmp_path, "mixed", (
        "* foot", "MNX DA A Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1\n"
                  "MPX DA_N A_N Z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1\n* foot"))
    line = cannot_run(path, "data inputs gate both NMOS (")
    assert "MNX" in line and "MPX" in line


# COMMAND LINE

def run(*paths):
    return subprocess.run([sys.executable, "-m", "sabl.dpdn", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("path, code", [
    (XOR, 0), (CASES / "cvsl_and2.cdl", 1), (CASES / "garbled.cdl", 2),
    (XOR_P, 0), (CASES / "ptype_cvsl_and2.cdl", 1)],
    ids=["pass", "floating", "cannot-run", "p-type-pass", "p-type-floating"])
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


def test_command_refuses_a_garbled_p_type_network(tmp_path):
    path = ptype_variant(tmp_path, "xor2p_two_feet", (
        "* foot", "* foot\nMPF1 DA CLK_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1"))
    result = run(path)
    assert result.returncode == 2, result.stdout
    assert result.stdout == "xor2p_two_feet: cannot run: 2 foot nodes (DA Z), expected one\n"


def test_function_takes_one_schematic():
    result = run(XOR, XOR_P, "--function", CELLS / "sabl_xor2n_1" / "function.toml")
    assert result.returncode == 2
    assert "--function takes one schematic" in result.stderr


# BRANCHES AGAINST THE DRAWN NETWORK

@pytest.mark.parametrize("cell", ["sabl_xor2n_1", "sabl_and2n_1", "sabl_xor2p_1"])
def test_committed_function_matches_its_network(cell):
    code, line = dpdn.check(CELLS / cell / f"{cell}.cdl", CELLS / cell / "function.toml")
    assert code == 0, line
    kind = "DPUN" if cell.endswith("p_1") else "DPDN"
    assert line.endswith(f"; branches of Y on S and Y_N on S_N match the {kind} at all 9 legal rail levels")


def test_sense_nodes():
    subckt = cdl.read(XOR_P)
    assert dpdn.sense_nodes(subckt, dpdn.network(subckt)) == {"Y": "S", "Y_N": "S_N"}


def branch_check(path, view):
    return dpdn.check(path, CASES / view)


def test_branch_ignoring_the_pass_gate_fails():
    # review case S3: Y claims B_N alone, while the drawn path also waits for A or A_N
    assert branch_check(AND, "dpdn_and2n_ignores_a.toml") == (
        1, "sabl_and2n_1: FAIL: branch of Y is true at A=0 A_N=0 B=0 B_N=1 where S is open")


def test_branch_missing_a_path_fails():
    assert branch_check(AND, "dpdn_and2n_drops_path.toml") == (
        1, "sabl_and2n_1: FAIL: branch of Y is false at A=0 A_N=1 B=0 B_N=1 where S joins Z")


def test_both_rails_conducting_are_compared_where_legal():
    assert branch_check(AND, "dpdn_and2n_both_rails.toml") == (
        1, "sabl_and2n_1: FAIL: branch of Y_N is false at A=1 A_N=1 B=0 B_N=1 where S_N joins Z")


def test_p_type_branches_on_high_rails_are_refused():
    # on complete inputs both forms give the XOR; at the RO spacer the high-rail form already conducts,
    # which the cell's function reader refuses before any rail level is compared
    assert branch_check(XOR_P, "dpdn_xor2p_high_rails.toml") == (
        2, "sabl_xor2p_1: cannot run: the branch of Y, '(A_N & B) | (A & B_N)', conducts with every "
           "input at the spacer")


def test_p_type_exchanged_branches_fail_both_ways():
    assert branch_check(XOR_P, "dpdn_xor2p_swapped.toml") == (
        1, "sabl_xor2p_1: FAIL: branch of Y is true at A=0 A_N=1 B=0 B_N=1 where S is open; "
           "branch of Y_N is false at A=0 A_N=1 B=0 B_N=1 where S_N joins Z")


def test_floating_node_and_wrong_branch_both_reported(tmp_path):
    code, line = dpdn.check(moved_device(tmp_path / "moved"), CASES / "dpdn_and2n_drops_path.toml")
    assert code == 1
    assert line.split("; ") == ["sabl_and2n_1: FAIL: W floats at A=0 B=0",
                                "branch of Y is false at A=0 A_N=1 B=0 B_N=0 where S joins Z"]


# BRANCH CHECK CANNOT RUN

REFUSED_VIEWS = [
    (XOR, "dpdn_garbled.toml", "dpdn_garbled.toml: Illegal character"),
    (XOR, "dpdn_no_branches.toml", "logic is given for no output, the schematic's outputs are Y, Y_N"),
    (XOR, "dpdn_one_output.toml", "logic is given for Y, the schematic's outputs are Y, Y_N"),
    (XOR, "dpdn_unknown_rail.toml", "names C, which is not an input of the cell"),
    (XOR, "dpdn_unreadable_branch.toml", "cannot read '(A & B_N) | & (A_N & B)'"),
    (XOR, "absent.toml", "absent.toml: no such file"),
    (XOR_P, "dpdn_xor2p_wrong_clock.toml", "clock is CLK, the foot is gated by CLK_N"),
    (AND, "dpdn_and2n_complete_only.toml",
     "the legal expression excludes A=0 A_N=0 B=0 B_N=0, where no input pair"),
    (AND, "dpdn_and2n_hides_s3.toml",
     "the legal expression excludes A=0 A_N=0 B=0 B_N=1, where no input pair"),
]


@pytest.mark.parametrize("path, view, words", REFUSED_VIEWS,
                         ids=[Path(view).stem for _, view, _ in REFUSED_VIEWS])
def test_function_view_cannot_run(path, view, words):
    code, line = dpdn.check(path, CASES / view)
    assert code == 2, line
    assert words in line


@pytest.mark.parametrize("path, view, words", [
    (XOR_P, CELLS / "sabl_xor2n_1" / "function.toml",
     "style is n-type, the drawn DPUN makes the cell p-type"),
    (XOR, CELLS / "sabl_xor2p_1" / "function.toml",
     "style is p-type, the drawn DPDN makes the cell n-type"),
], ids=["n-view-on-p-cell", "p-view-on-n-cell"])
def test_function_view_of_the_other_type(path, view, words):
    code, line = dpdn.check(path, view)
    assert code == 2, line
    assert words in line


def test_output_over_no_sense_node(tmp_path):
    path = xor_variant(tmp_path, "xor_loose_y", ("MN0 Y Y_N S VSS", "MN0 Y Y_N VSS VSS"))
    assert dpdn.check(path)[0] == 0
    code, line = dpdn.check(path, CELLS / "sabl_xor2n_1" / "function.toml")
    assert (code, line) == (2, "xor_loose_y: cannot run: output Y sits over 0 sense nodes (none), "
                               "expected one")


def test_outputs_sharing_a_sense_node(tmp_path):
    path = xor_variant(tmp_path, "xor_shared", ("MN0 Y Y_N S VSS", "MN0 Y Y_N S_N VSS"))
    code, line = dpdn.check(path, CELLS / "sabl_xor2n_1" / "function.toml")
    assert (code, line) == (2, "xor_shared: cannot run: outputs Y and Y_N share the sense node S_N")


@pytest.mark.parametrize("view, code", [
    ("function.toml", 0), ("dpdn_and2n_ignores_a.toml", 1), ("dpdn_garbled.toml", 2)],
    ids=["pass", "mismatch", "cannot-run"])
def test_command_branch_check_exit_code(view, code):
    path = CELLS / "sabl_and2n_1" / view if view == "function.toml" else CASES / view
    result = run(AND, "--function", path)
    assert result.returncode == code, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 1


# THE AND-NAND'S MOVED DEVICE
# The fault entry applies its patch to the cell's schematic and needs the command to fail.

def moved_device(folder):
    lines = AND.read_text().splitlines(keepends=True)
    moved = [number for number, line in enumerate(lines) if line.split()[:1] == ["MNA_N"]]
    assert len(moved) == 1
    words = lines[moved[0]].split()
    assert words[1:4] == ["S", "A_N", "W"], words
    words[3] = "Z"
    lines[moved[0]] = " ".join(words) + "\n"
    folder.mkdir()
    path = folder / AND.name
    path.write_text("".join(lines))
    return path


def test_command_passes_the_and_nand():
    result = run(AND)
    assert result.returncode == 0, result.stdout
    assert result.stdout.startswith("sabl_and2n_1: pass: internal nodes P W and foot Z")


def test_command_fails_the_and_nand_with_its_device_moved(tmp_path):
    result = run(moved_device(tmp_path / "moved"))
    assert result.returncode == 1, result.stdout
    assert result.stdout == "sabl_and2n_1: FAIL: W floats at A=0 B=0\n"


# FLIP-FLOP
# The flip-flop has two networks, each gated by an inner pair that its function.toml names.

DFF = CELLS / "sabl_dff_1" / "sabl_dff_1.cdl"
DFF_FUNCTION = CELLS / "sabl_dff_1" / "function.toml"


def flip_flop_function(tmp_path, text):
    path = tmp_path / "function.toml"
    path.write_text(DFF_FUNCTION.read_text().replace('networks = ["DI", "M"]', text))
    return path


def test_flip_flop_walks_both_stage_networks():
    assert dpdn.check(DFF, DFF_FUNCTION) == (
        0, "sabl_dff_1: pass: DPUN on DI: internal nodes none and foot MZ reach MS or MS_N at both inputs; "
           "DPDN on M: internal nodes none and foot Z reach S or S_N at both inputs")


def test_flip_flop_inner_pair_leaves_its_own_stage_out():
    net = dpdn.network(cdl.read(DFF), ["M"])
    assert sorted(d.name for d in net.devices) == ["MNM", "MNM_N"]
    assert (net.kind, net.foot, net.top) == ("nmos", "Z", ["S", "S_N"])


def test_flip_flop_with_a_node_hung_on_one_rail_fails(tmp_path):
    path = variant(DFF, tmp_path, "dff_hung", (
        "MNM S_N M Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1",
        "MNM S_N M W VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1\n"
        "MNMW W M Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1"))
    assert dpdn.check(path, DFF_FUNCTION) == (1, "dff_hung: FAIL: DPDN on M: W floats at M=0")


def test_flip_flop_without_its_network_pairs_cannot_run(tmp_path):
    code, line = dpdn.check(DFF, flip_flop_function(tmp_path, ""))
    assert code == 2 and "names the pair of each stage's network under networks" in line


def test_flip_flop_network_pair_not_in_the_schematic(tmp_path):
    code, line = dpdn.check(DFF, flip_flop_function(tmp_path, 'networks = ["DI", "X"]'))
    assert code == 2 and "network pair X is not a pair of nets of the schematic" in line


def test_flip_flop_schematic_alone_cannot_run():
    assert cannot_run(DFF, "data inputs gate both NMOS").startswith("sabl_dff_1: cannot run")

from pathlib import Path

import pytest

from sabl import cdl
from sabl.cdl import CdlError

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "cells" / "sabl_buf_1" / "sabl_buf_1.cdl"
XOR = ROOT / "cells" / "sabl_xor2n_1" / "sabl_xor2n_1.cdl"

SMALL = """\
.SUBCKT small A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
.ENDS
"""
DEVICE = "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1"


def small(tmp_path, old="", new=""):
    assert old in SMALL
    path = tmp_path / "small.cdl"
    path.write_text(SMALL.replace(old, new, 1))
    return path


# REAL CELLS

def test_buffer_parses():
    cell = cdl.read(BUFFER)
    assert cell.ports == ["A", "A_N", "Y", "Y_N", "VDD", "VSS"]
    assert cell.directions == {"A": "I", "A_N": "I", "Y": "O", "Y_N": "O", "VDD": "B", "VSS": "B"}
    assert len(cell.devices) == 4
    assert cell.device("MN0").w == pytest.approx(0.60)
    assert cell.device("MP0").w == pytest.approx(1.00)
    assert (cell.device("MP1").kind, cell.device("MP1").gate) == ("pmos", "A")


def test_xor_parses():
    cell = cdl.read(XOR)
    assert cell.ports == ["A", "A_N", "B", "B_N", "CLK", "Y", "Y_N", "VDD", "VSS"]
    assert [cell.directions[port] for port in cell.ports] == list("IIIIIOOBB")
    assert len(cell.devices) == 14
    assert cell.device("MNF").w == pytest.approx(0.90)
    assert cell.device("MN2").w == pytest.approx(0.30)
    assert all(device.l == pytest.approx(0.13) for device in cell.devices)


@pytest.mark.parametrize("width, length", [
    ("w=600n", "l=130n"), ("w=600000p", "l=130000p"), ("w=0.0006m", "l=0.00013m"), ("w=6e-7", "l=1.3e-7")],
    ids=["n", "p", "m", "bare"])
def test_value_suffixes(tmp_path, width, length):
    cell = cdl.read(small(tmp_path, "w=0.60u l=0.13u", f"{width} {length}"))
    assert (cell.device("MN0").w, cell.device("MN0").l) == (pytest.approx(0.60), pytest.approx(0.13))


def test_multiplier_is_kept(tmp_path):
    assert cdl.read(small(tmp_path, "m=1", "m=2")).device("MN0").m == 2


def test_continuation_joins_parameters(tmp_path):
    cell = cdl.read(small(tmp_path, "w=0.60u l=0.13u", "w=0.60u\n+ l=0.13u"))
    assert (cell.device("MN0").w, cell.device("MN0").l) == (pytest.approx(0.60), pytest.approx(0.13))


# REFUSED INPUT

@pytest.mark.parametrize("old, new, words", [
    (DEVICE, "MN0 Y A VSS", "small.cdl:3: a MOS needs drain"),
    ("sg13_lv_nmos", "nokit_nmos", "small.cdl:3: unknown model 'nokit_nmos'"),
    (".SUBCKT", "+ w=0.60u\n.SUBCKT", "small.cdl:1: continuation with nothing before it"),
    (".ENDS\n", "", "small.cdl: small has no .ENDS"),
    ("ng=1", "ng=2", "small.cdl:3: MN0: fingers are drawn as separate devices"),
    ("w=0.60u", "w=0.60x", "small.cdl:3: cannot read the value '0.60x'"),
    (".ENDS\n", ".SUBCKT inner B VSS\n.ENDS\n.ENDS\n", "small.cdl:4: .SUBCKT inside small"),
    ("A:I ", "", "small.cdl:4: small: no \\*.PININFO direction for A$"),
    ("*.PININFO A:I Y:O VDD:B VSS:B\n", "", "small.cdl:3: small: no \\*.PININFO direction for A Y VDD VSS"),
    ("A:I", "A:I C:I", "small.cdl:2: pin entry 'C:I' names no port of small"),
    ("A:I", "A:I A:I", "small.cdl:2: A has a second pin entry"),
    ("A:I", "A:X", "small.cdl:2: bad pin entry 'A:X'"),
    ("A:I", "A", "small.cdl:2: bad pin entry 'A'"),
], ids=["garbled", "unknown-model", "continuation-first", "no-ends", "fingers", "garbled-width", "nested",
        "port-without-direction", "no-pininfo", "entry-names-no-port", "second-entry", "bad-direction",
        "entry-without-direction"])
def test_refused(tmp_path, old, new, words):
    with pytest.raises(CdlError, match=words):
        cdl.read(small(tmp_path, old, new))


def test_xor_without_b_directions_is_refused(tmp_path):
    # review case: with B and B_N dropped from *.PININFO the DPDN check once walked A alone
    text = XOR.read_text()
    assert " B:I B_N:I" in text
    path = tmp_path / "sabl_xor2n_1.cdl"
    path.write_text(text.replace(" B:I B_N:I", ""))
    with pytest.raises(CdlError, match="no \\*.PININFO direction for B B_N$"):
        cdl.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="absent.cdl: no such file"):
        cdl.read(tmp_path / "absent.cdl")


def test_subcircuit_not_in_file(tmp_path):
    path = small(tmp_path)
    with pytest.raises(CdlError, match="small.cdl: no subcircuit other"):
        cdl.read(path, "other")
    renamed = path.rename(tmp_path / "other.cdl")
    with pytest.raises(CdlError, match="other.cdl: no subcircuit other"):
        cdl.read(renamed)


def test_garbled_multiplier(tmp_path):
    with pytest.raises(CdlError, match="small.cdl:3"):
        cdl.read(small(tmp_path, "m=1", "m=two"))

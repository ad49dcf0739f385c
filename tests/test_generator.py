import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sabl import cdl
from sabl.layout import lef
from sabl.layout.generator import PlacementError, build, load

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "cells" / "sabl_buf_1"
XOR = ROOT / "cells" / "sabl_xor2n_1"
PIN_TRACKS = [0.84, 1.26, 1.68, 2.10, 2.52, 2.94]
PAIRS = [("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]
METALS = ("Metal1", "Metal2")


def buffer_placement():
    with open(BUFFER / "sabl_buf_1.toml", "rb") as handle:
        return tomllib.load(handle)


def build_buffer(placement):
    return build(cdl.read(BUFFER / "sabl_buf_1.cdl"), placement)


def pin_entry(placement, net):
    entry, = [entry for entry in placement["pin"] if entry["net"] == net]
    return entry


def refused(placement, words):
    with pytest.raises(PlacementError, match=words):
        build_buffer(placement)


def pin_bars(cell):
    bars = {}
    for net, (x1, y1, x2, y2) in cell.pins:
        bars.setdefault(net, []).append((x1, x2, round((y1 + y2) / 2, 3)))
    return bars


def signals(schematic):
    return [port for port in schematic.ports if port not in ("VDD", "VSS")]


# REAL CELLS

@pytest.mark.parametrize("folder, sites", [(BUFFER, 6), (XOR, 22)], ids=["buffer", "xor"])
def test_cell_builds_with_pins_on_tracks(folder, sites):
    schematic, placement = load(folder)
    cell = build(schematic, placement)
    assert cell.sites == sites
    bars = pin_bars(cell)
    for port in signals(schematic):
        assert any(y in PIN_TRACKS and x2 - x1 >= 1.1 - 1e-9 for x1, x2, y in bars[port]), port


@pytest.mark.parametrize("folder", [BUFFER, XOR], ids=["buffer", "xor"])
def test_pairs_on_adjacent_tracks(folder):
    schematic, placement = load(folder)
    bars = pin_bars(build(schematic, placement))
    pairs = [pair for pair in PAIRS if pair[0] in schematic.ports]
    assert pairs
    for true, complement in pairs:
        (x1, x2, y), = bars[true]
        (u1, u2, v), = bars[complement]
        assert abs(y - v) == pytest.approx(0.42), (true, complement)
        assert max(x1, u1) < min(x2, u2), (true, complement)


# REFUSED PLACEMENTS

def test_device_not_in_schematic():
    placement = buffer_placement()
    placement["nmos"]["islands"][1]["devices"] = ["MN9"]
    refused(placement, "MN9 is not in the schematic")


def test_device_left_unplaced():
    placement = buffer_placement()
    del placement["nmos"]["islands"][1]
    refused(placement, "devices not placed: MN1$")


def test_shared_diffusion_needs_a_common_net():
    placement = buffer_placement()
    placement["nmos"]["islands"] = [{"at": 0, "devices": ["MN0", "MN1~"]}]
    build_buffer(placement)
    placement["nmos"]["islands"] = [{"at": 0, "devices": ["MN0", "MN1"]}]
    refused(placement, "MN1: Y_N cannot share diffusion with VSS")


def test_placed_width_matches_the_schematic():
    placement = buffer_placement()
    placement["nmos"]["islands"][0]["devices"] = ["MN0*1/2", "MN0~*1/2"]
    build_buffer(placement)
    placement["nmos"]["islands"][0]["devices"] = ["MN0*1/2"]
    refused(placement, "MN0: placed width 0.3 differs from the schematic's 0.6")


def test_garbled_device_entry():
    placement = buffer_placement()
    placement["nmos"]["islands"][0]["devices"] = ["MN0**2"]
    refused(placement, "cannot read the device entry 'MN0\\*\\*2'")


def test_garbled_anchor():
    placement = buffer_placement()
    placement["route"][0]["path"][0][0] = "q2"
    refused(placement, "cannot read the x anchor 'q2'")


def test_slanted_segment():
    placement = buffer_placement()
    placement["route"][0]["path"] = [["c2", 0.6], ["c3", "rail_low"]]
    refused(placement, "is not straight")


@pytest.mark.parametrize("contacts, passes", [([0.55, 0.71], True), ([0.55, 0.70], False)],
                         ids=["one-contact", "just-short"])
def test_contact_room(contacts, passes):
    placement = buffer_placement()
    placement["nmos"]["contacts"] = contacts
    if passes:
        build_buffer(placement)
    else:
        refused(placement, "no room for a contact at column 0")


@pytest.mark.parametrize("track, passes", [
    (0.42, False), (0.84, True), (1.47, False), (2.94, True), (3.36, False)])
def test_pin_track(track, passes):
    placement = buffer_placement()
    pin_entry(placement, "A_N")["track"] = track
    if passes:
        assert [y for _, _, y in pin_bars(build_buffer(placement))["A_N"]] == [track]
    else:
        refused(placement, f"pin A_N is off the pin tracks at y = {track}")


def test_pin_track_given_by_offset():
    placement = buffer_placement()
    pin_entry(placement, "Y_N")["track"] = "rail_high-1.26"
    build_buffer(placement)


@pytest.mark.parametrize("x, passes", [
    ([0.78, 1.87], False), ([1.87, 0.78], False), ([0.78, 1.88], True), ([1.88, 0.78], True)],
    ids=["1.09", "1.09-reversed", "1.10", "1.10-reversed"])
def test_pin_length(x, passes):
    placement = buffer_placement()
    pin_entry(placement, "A")["x"] = x
    if passes:
        build_buffer(placement)
    else:
        refused(placement, "pin A is 1.090 um long")


def test_port_without_pin_bar():
    placement = buffer_placement()
    placement["pin"].remove(pin_entry(placement, "Y_N"))
    refused(placement, "port Y_N has no pin bar")


def test_missing_placement_file(tmp_path):
    folder = tmp_path / "sabl_buf_1"
    folder.mkdir()
    shutil.copy(BUFFER / "sabl_buf_1.cdl", folder)
    with pytest.raises(PlacementError, match="sabl_buf_1.toml: no such file"):
        load(folder)


# LEF

def lef_text(folder):
    schematic, placement = load(folder)
    cell = build(schematic, placement)
    return lef.text(cell, schematic), cell, schematic


def test_buffer_lef_macro():
    text, _, schematic = lef_text(BUFFER)
    lines = text.splitlines()
    assert "  CLASS CORE ;" in lines
    assert "  SYMMETRY X Y ;" in lines
    assert [line for line in lines if "SITE" in line] == ["  SITE CoreSite ;"]
    blocks = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))
    assert sorted(blocks) == sorted(schematic.ports)
    assert all(text.count(f"  PIN {port}\n") == 1 for port in schematic.ports)
    for port, block in blocks.items():
        assert ("SHAPE ABUTMENT ;" in block) == (port in ("VDD", "VSS")), port


@pytest.mark.parametrize("folder, internal", [(BUFFER, False), (XOR, True)], ids=["buffer", "xor"])
def test_lef_obstruction_exactly_for_internal_metal(folder, internal):
    text, cell, schematic = lef_text(folder)
    drawn = any(shape.layer in METALS and shape.net not in schematic.ports for shape in cell.shapes)
    assert drawn == internal
    assert ("  OBS" in text.splitlines()) == internal

import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sabl import cdl
from sabl.cdl import CdlError
from sabl.layout import lef
from sabl.layout.generator import PlacementError, build, load, main

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "cells" / "sabl_buf_1"
XOR = ROOT / "cells" / "sabl_xor2n_1"
PIN_TRACKS = [0.84, 1.26, 1.68, 2.10, 2.52, 2.94]
PAIRS = [("A", "A_N"), ("B", "B_N"), ("Y", "Y_N")]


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


def test_multiplier_is_refused():
    schematic = cdl.read(BUFFER / "sabl_buf_1.cdl")
    schematic.device("MN0").m = 2
    with pytest.raises(PlacementError, match="MN0: m=2; give each parallel device its own line"):
        build(schematic, buffer_placement())


def test_multiplier_in_the_cdl_fails_the_command(tmp_path, capsys):
    folder = tmp_path / "sabl_buf_1"
    shutil.copytree(BUFFER, folder)
    schematic = folder / "sabl_buf_1.cdl"
    line = "MN0 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.60u"
    assert line in schematic.read_text()
    schematic.write_text(schematic.read_text().replace(line, line.replace("m=1", "m=2")))
    assert main([str(folder), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]) == 1
    assert "MN0: m=2" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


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


@pytest.mark.parametrize("track, y", [("rail_high-1.26", 2.52), ("rail_high-2.52", 1.26), ("y+0.42", 2.52)])
def test_pin_track_given_by_offset(track, y):
    placement = buffer_placement()
    pin_entry(placement, "Y_N")["track"] = track
    assert [bar_y for _, _, bar_y in pin_bars(build_buffer(placement))["Y_N"]] == [y]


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
    blocks = {name: block for name, block in lef_blocks(text).items() if name != "OBS"}
    assert sorted(blocks) == sorted(schematic.ports)
    assert all(text.count(f"  PIN {port}\n") == 1 for port in schematic.ports)
    for port, block in blocks.items():
        assert ("SHAPE ABUTMENT ;" in block) == (port in ("VDD", "VSS")), port


def lef_blocks(text):
    blocks = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))
    obstruction = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S)
    blocks["OBS"] = obstruction.group(1) if obstruction else ""
    return blocks


def layer_rects(block):
    found = set()
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.add((layer, tuple(float(value) for value in words[1:5])))
    return found


def kit_lef_layers(kinds):
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    found = re.findall(r"^LAYER (\S+)\s+TYPE\s+(\w+)", path.read_text(), re.M)
    assert found, path
    return {name for name, kind in found if kind in kinds}


@pytest.mark.parametrize("folder, internal", [(BUFFER, False), (XOR, True)], ids=["buffer", "xor"])
def test_lef_obstruction_exactly_for_internal_metal(folder, internal):
    text, cell, schematic = lef_text(folder)
    drawn = any(shape.layer in lef.LAYERS and shape.net not in schematic.ports for shape in cell.shapes)
    assert drawn == internal
    assert ("  OBS" in text.splitlines()) == internal


@pytest.mark.parametrize("folder", [BUFFER, XOR], ids=["buffer", "xor"])
def test_lef_writes_every_routing_and_cut_shape(folder):
    text, cell, schematic = lef_text(folder)
    drawn = {shape.layer for shape in cell.shapes}
    assert drawn & kit_lef_layers({"ROUTING", "CUT"}) - {"Cont"} <= set(lef.LAYERS)
    blocks = {name: layer_rects(block) for name, block in lef_blocks(text).items()}
    for shape in cell.shapes:
        if shape.layer in lef.LAYERS:
            owner = shape.net if shape.net in schematic.ports else "OBS"
            assert (shape.layer, shape.box) in blocks[owner], (shape.net, shape.layer, shape.box)


def test_xor_lef_covers_its_via1_cuts():
    text, cell, _ = lef_text(XOR)
    cuts = {("Via1", shape.box) for shape in cell.shapes if shape.layer == "Via1"}
    assert len(cuts) == 5
    assert cuts <= layer_rects(lef_blocks(text)["OBS"])


def test_via_on_a_port_net_goes_into_its_pin():
    schematic, placement = load(BUFFER)
    placement["via"] = [{"net": "Y", "at": ["c0", 1.5]}]
    cell = build(schematic, placement)
    blocks = lef_blocks(lef.text(cell, schematic))
    assert "Via1" in blocks["Y"]
    assert blocks["OBS"] == ""


def test_lef_refuses_a_port_without_direction():
    schematic, placement = load(BUFFER)
    cell = build(schematic, placement)
    del schematic.directions["A_N"]
    with pytest.raises(CdlError, match="sabl_buf_1: port A_N has no direction in the schematic"):
        lef.text(cell, schematic)

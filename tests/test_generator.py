import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from sabl import cdl
from sabl.cdl import CdlError
from sabl.layout import lef
from sabl.layout.generator import STAGE_FILES, STAGES, PlacementError, build, device_entry, load, main, with_stage

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "cells" / "sabl_buf_1"
XOR = ROOT / "cells" / "sabl_xor2n_1"
AND = ROOT / "cells" / "sabl_and2n_1"
PXOR = ROOT / "cells" / "sabl_xor2p_1"
DFF = ROOT / "cells" / "sabl_dff_1"
CELLS = [BUFFER, XOR, AND, PXOR, DFF]
CELL_IDS = ["buffer", "xor", "and", "pxor", "dff"]
PIN_TRACKS = [0.84, 1.26, 1.68, 2.10, 2.52, 2.94]
PAIRS = [("A", "A_N"), ("B", "B_N"), ("Y", "Y_N"), ("D", "D_N"), ("Q", "Q_N")]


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

@pytest.mark.parametrize("folder, sites", [(BUFFER, 6), (XOR, 22), (AND, 24), (PXOR, 22), (DFF, 46)], ids=CELL_IDS)
def test_cell_builds_with_pins_on_tracks(folder, sites):
    schematic, placement = load(folder)
    cell = build(schematic, placement)
    assert cell.sites == sites
    bars = pin_bars(cell)
    for port in signals(schematic):
        assert any(y in PIN_TRACKS and x2 - x1 >= 1.1 - 1e-9 for x1, x2, y in bars[port]), port


@pytest.mark.parametrize("folder", CELLS, ids=CELL_IDS)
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


# SHARED SENSE STAGE

def cell_placement(folder):
    with open(folder / f"{folder.name}.toml", "rb") as handle:
        return tomllib.load(handle)


def stage_refused(folder, words, placement=None, schematic=None, stage=None):
    placement = placement if placement is not None else cell_placement(folder)
    schematic = schematic if schematic is not None else cdl.read(folder / f"{folder.name}.cdl")
    with pytest.raises(PlacementError, match=words):
        build(schematic, with_stage(placement, stage))


def stage_file(kind):
    with open(STAGES / STAGE_FILES[kind], "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("folder, kind", [(XOR, "n-type"), (AND, "n-type"), (PXOR, "p-type")],
                         ids=["xor", "and", "pxor"])
def test_gates_take_their_sense_stage_from_the_shared_description(folder, kind):
    placement = cell_placement(folder)
    stage = stage_file(kind)
    assert placement["stage"]["kind"] == kind
    own = {device_entry(text, cdl.read(folder / f"{folder.name}.cdl"))[0].name
           for row in ("nmos", "pmos") for island in placement.get(row, {}).get("islands", [])
           for text in island["devices"]}
    assert not own & set(stage["devices"])
    assert stage["foot"] in own
    schematic, merged = load(folder)
    cell = build(schematic, merged)
    drawn = {name[2:] for name in cell.anchors}
    assert set(stage["devices"]) <= drawn


def test_n_and_p_stages_are_duals():
    n, p = stage_file("n-type"), stage_file("p-type")
    swap = {"N": "P", "P": "N"}
    assert sorted(n["devices"]) == sorted(name[0] + swap[name[1]] + name[2:] for name in p["devices"])
    assert (n["foot"], n["clock"], p["foot"], p["clock"]) == ("MNF", "CLK", "MPF", "CLK_N")
    assert n["axis"] == p["axis"]
    assert n["tracks"]["y"] == p["tracks"]["y_n"] and n["tracks"]["y_n"] == p["tracks"]["y"]


def test_stage_of_unknown_kind():
    placement = cell_placement(XOR)
    placement["stage"]["kind"] = "q-type"
    with pytest.raises(PlacementError, match="no sense stage of kind 'q-type'"):
        with_stage(placement)


def test_stage_without_a_column():
    placement = cell_placement(XOR)
    del placement["stage"]["at"]
    with pytest.raises(PlacementError, match="gives no column"):
        with_stage(placement)


def test_stage_device_missing_from_the_schematic():
    schematic = cdl.read(XOR / "sabl_xor2n_1.cdl")
    schematic.devices = [device for device in schematic.devices if device.name != "MN2"]
    stage_refused(XOR, "the sense stage needs MN2", schematic=schematic)


def test_stage_device_placed_by_the_cell():
    placement = cell_placement(XOR)
    placement["nmos"]["islands"].append({"at": 20, "devices": ["MN0"]})
    stage_refused(XOR, "MN0 belongs to the sense stage", placement=placement)


def test_stage_foot_left_out_of_the_network():
    placement = cell_placement(XOR)
    placement["nmos"]["islands"][1]["devices"] = ["MNA_N"]
    placement["nmos"]["islands"].append({"at": 14, "devices": ["MNA~"]})
    stage_refused(XOR, "does not place the stage's foot MNF", placement=placement)


def test_stage_foot_must_be_clocked():
    schematic = cdl.read(XOR / "sabl_xor2n_1.cdl")
    schematic.device("MNF").gate = "VDD"
    stage_refused(XOR, "foot MNF has VDD on its gate, not CLK", schematic=schematic)


def test_n_stage_in_a_p_type_cell():
    placement = cell_placement(PXOR)
    placement["stage"]["kind"] = "n-type"
    placement["tracks"] = {key: value for key, value in placement["tracks"].items()
                           if key not in ("strip", "upper_strip", "clock")}
    stage_refused(PXOR, "the sense stage needs MPC0", placement=placement)


def test_stage_track_clash():
    placement = cell_placement(XOR)
    placement["tracks"]["strip"] = 0.70
    with pytest.raises(PlacementError, match="track strip is 0.7 in the cell and 0.63 in the stage"):
        with_stage(placement)


def test_stage_mirror_clash():
    placement = cell_placement(XOR)
    placement["mirror"] = {"Y": "S_N"}
    with pytest.raises(PlacementError, match="the cell mirrors Y onto S_N, the stage onto Y_N"):
        with_stage(placement)


def test_stage_axis_given_twice():
    placement = cell_placement(XOR)
    placement["axis"] = "c31"
    with pytest.raises(PlacementError, match="both the cell and its stage give a mirror axis"):
        with_stage(placement)


# TWO STAGES IN ONE CELL

def dff_stage_entries():
    return cell_placement(DFF)["stage"]


def test_flip_flop_takes_both_stages_under_its_own_names():
    schematic, placement = load(DFF)
    stages = {stage["foot"]: stage for stage in placement["stages"]}
    assert set(stages) == {"MPMF", "MNF"}
    assert stages["MPMF"]["devices"] == ["MNW0", "MNW1", "MNM0", "MNM1", "MPM0", "MPM1", "MPM2"]
    assert stages["MNF"]["devices"] == stage_file("n-type")["devices"]
    assert {stage["clock"] for stage in stages.values()} == {"CLK"}
    cell = build(schematic, placement)
    # the stages' outputs stay inside: bars of metal, no pins
    assert {net for net, _ in cell.pins} == {"D", "D_N", "CLK", "Q", "Q_N"}
    assert {"M", "M_N", "R", "R_N"} <= {shape.net for shape in cell.shapes if shape.layer == "Metal1"}


def test_flip_flop_long_gates_widen_their_columns():
    schematic, placement = load(DFF)
    cell = build(schematic, placement)
    lengths = {}
    for shape in cell.shapes:
        if shape.layer == "GatPoly":
            lengths.setdefault(shape.net, set()).add(round(shape.box[2] - shape.box[0], 3))
    assert 1.5 in lengths["CLK"] and 1.0 in lengths["D"] and 1.0 in lengths["D_N"]


def test_a_stage_output_pin_can_stay_a_pin():
    placement = cell_placement(DFF)
    placement["stage"][1]["pins"] = True
    merged = with_stage(placement)
    assert {entry["net"] for entry in merged["pin"]} >= {"R", "R_N"}


def test_stage_entry_with_an_unknown_key():
    placement = cell_placement(DFF)
    placement["stage"][0]["colour"] = "red"
    with pytest.raises(PlacementError, match="unknown keys: colour"):
        with_stage(placement)


def test_named_stage_without_a_column():
    placement = cell_placement(DFF)
    del placement["stage"][1]["at"]
    with pytest.raises(PlacementError, match="gives no column"):
        with_stage(placement)


def test_two_stages_mirroring_one_net_apart():
    placement = cell_placement(DFF)
    placement["stage"][1]["nets"] = {"Y": "M", "Y_N": "R_N"}
    with pytest.raises(PlacementError, match="the cell mirrors M onto M_N, a stage onto R_N"):
        with_stage(placement)


def test_second_stage_device_missing_from_the_schematic():
    schematic = cdl.read(DFF / "sabl_dff_1.cdl")
    schematic.devices = [device for device in schematic.devices if device.name != "MN2"]
    stage_refused(DFF, "the sense stage needs MN2", schematic=schematic)


def test_second_stage_foot_must_be_clocked():
    schematic = cdl.read(DFF / "sabl_dff_1.cdl")
    schematic.device("MNF").gate = "VDD"
    stage_refused(DFF, "foot MNF has VDD on its gate, not CLK", schematic=schematic)


def test_renamed_stage_device_placed_by_the_cell():
    placement = cell_placement(DFF)
    placement["pmos"]["islands"][0]["devices"] = ["MPI_N", "MPM2"]
    stage_refused(DFF, "MPM2 belongs to the sense stage", placement=placement)


# LONG GATES

def long_gate_cell(length, sites=22):
    schematic = cdl.read(PXOR / "sabl_xor2p_1.cdl")
    schematic.device("MNC0").l = length
    placement = cell_placement(PXOR)
    placement["sites"] = sites
    return build(schematic, with_stage(placement))


def predischarge_gate(cell):
    """MNC0's gate: the leftmost CLK_N poly box of the device's own height, W plus both end caps."""
    height = round(cdl.read(PXOR / "sabl_xor2p_1.cdl").device("MNC0").w + 2 * 0.18, 3)
    boxes = [shape.box for shape in cell.shapes if shape.layer == "GatPoly" and shape.net == "CLK_N"
             and round(shape.box[3] - shape.box[1], 3) == height]
    return min(boxes)


def test_long_gate_widens_its_column():
    normal = long_gate_cell(0.13, sites=26)
    long = long_gate_cell(1.0, sites=26)
    widened = 1.0 - 0.13
    # the predischarge gate at stage column 1 grows to 1.0 um, centred half the growth further right
    gate, before = predischarge_gate(long), predischarge_gate(normal)
    assert round(gate[2] - gate[0], 3) == 1.0 and round(before[2] - before[0], 3) == 0.13
    assert (gate[0] + gate[2]) / 2 == pytest.approx((before[0] + before[2]) / 2 + widened / 2, abs=1e-3)
    # everything right of it moves by the whole growth, everything left stays
    def pin(cell, net):
        (x1, _, x2, _), = [box for name, box in cell.pins if name == net]
        return x1, x2
    assert pin(long, "Y")[0] == pytest.approx(pin(normal, "Y")[0] + widened, abs=1e-3)
    assert pin(long, "A") == pytest.approx(pin(normal, "A"), abs=1e-3)


def test_long_gate_past_the_cell_edge():
    long_gate_cell(1.0, sites=26)
    with pytest.raises(PlacementError, match="does not fit"):
        long_gate_cell(1.0, sites=22)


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


@pytest.mark.parametrize("folder, internal", [(BUFFER, False), (XOR, True), (AND, True), (PXOR, True), (DFF, True)],
                         ids=CELL_IDS)
def test_lef_obstruction_exactly_for_internal_metal(folder, internal):
    text, cell, schematic = lef_text(folder)
    drawn = any(shape.layer in lef.LAYERS and shape.net not in schematic.ports for shape in cell.shapes)
    assert drawn == internal
    assert ("  OBS" in text.splitlines()) == internal


@pytest.mark.parametrize("folder", CELLS, ids=CELL_IDS)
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


@pytest.mark.parametrize("length, fits", [(0.31, True), (0.315, False)], ids=["at-the-margin", "5-nm-past"])
def test_long_gate_just_past_the_edge_margin(length, fits):
    # the rightmost diffusion ends 0.18 um inside the Act.b / 2 margin of the 22-site cell
    if fits:
        long_gate_cell(length)
    else:
        with pytest.raises(PlacementError, match="does not fit"):
            long_gate_cell(length)

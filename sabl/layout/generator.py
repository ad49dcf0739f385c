import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sabl import cdl
from sabl.layout import lef, template
from sabl.tech import RULES, TEMPLATE, snap

HALF_PITCH = (RULES["Cnt.a"] + 2 * RULES["Cnt.f"] + RULES["Gat.a"]) / 2
CONTACT_REACH = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
PAD = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
STRIP = RULES["Cnt.a"]
STAGES = Path(__file__).resolve().parent / "stages"
STAGE_FILES = {"n-type": "ntype.toml", "p-type": "ptype.toml"}
ENTRY_KINDS = ("route", "pad", "via", "pin")


class PlacementError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    net: str
    box: tuple


@dataclass
class Column:
    index: int
    net: str
    low: float
    high: float
    left: tuple = None
    right: tuple = None


@dataclass
class Placed:
    device: cdl.Device
    gate: int
    width: float
    low: float
    high: float


@dataclass
class Cell:
    name: str
    sites: int
    width: float
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)

    def add(self, layer, net, x1, y1, x2, y2):
        self.shapes.append(Shape(layer, net, (snap(min(x1, x2)), snap(min(y1, y2)),
                                              snap(max(x1, x2)), snap(max(y1, y2)))))


# DESCRIPTION
def load(cell_dir):
    cell_dir = Path(cell_dir)
    name = cell_dir.name
    schematic = cdl.read(cell_dir / f"{name}.cdl")
    placement_path = cell_dir / f"{name}.toml"
    if not placement_path.is_file():
        raise PlacementError(f"{placement_path}: no such file")
    with open(placement_path, "rb") as handle:
        placement = tomllib.load(handle)
    return schematic, with_stage(placement)


# SHARED SENSE STAGE
def shifted(value, offset):
    """A stage anchor moved to the cell's columns: c7 becomes c31 for a stage at column 24."""
    if isinstance(value, str):
        match = re.fullmatch(r"c(-?\d+)([+-]\d*\.?\d+)?", value)
        if match:
            return f"c{int(match.group(1)) + offset}{match.group(2) or ''}"
    return value


def shifted_entry(entry, offset):
    moved = dict(entry)
    if "path" in moved:
        moved["path"] = [[shifted(x, offset), y] for x, y in moved["path"]]
    if "at" in moved:
        moved["at"] = [shifted(moved["at"][0], offset), moved["at"][1]]
    if "x" in moved:
        moved["x"] = [shifted(x, offset) for x in moved["x"]]
    return moved


def read_stage(kind):
    if kind not in STAGE_FILES:
        raise PlacementError(f"no sense stage of kind '{kind}'; known: {', '.join(STAGE_FILES)}")
    with open(STAGES / STAGE_FILES[kind], "rb") as handle:
        return tomllib.load(handle)


def with_stage(placement, stage=None):
    """The cell's own description with the shared sense stage merged in at the cell's column.

    The stage's islands keep their own row heights and contact windows, so a cell's rows may differ
    from the stage's. A cell with two stages lists them as [[stage]] entries with their own names
    (with_named_stages)."""
    joins = placement.get("stage")
    if joins is None:
        return placement
    if isinstance(joins, list):
        return with_named_stages(placement, joins)
    if "at" not in joins:
        raise PlacementError("the stage entry gives no column (at)")
    stage = stage if stage is not None else read_stage(joins.get("kind"))
    offset = int(joins["at"])
    merged = dict(placement)
    merged["stages"] = [{"devices": list(stage["devices"]), "foot": stage["foot"], "clock": stage["clock"]}]
    tracks = dict(placement.get("tracks", {}))
    for name, value in stage.get("tracks", {}).items():
        if name in tracks and abs(float(tracks[name]) - float(value)) > 1e-9:
            raise PlacementError(f"track {name} is {tracks[name]} in the cell and {value} in the stage")
        tracks[name] = value
    merged["tracks"] = tracks
    mirror = dict(placement.get("mirror", {}))
    for net, partner in stage.get("mirror", {}).items():
        if mirror.get(net, partner) != partner:
            raise PlacementError(f"the cell mirrors {net} onto {mirror[net]}, the stage onto {partner}")
        mirror[net] = partner
    merged["mirror"] = mirror
    if "axis" in stage:
        if "axis" in placement:
            raise PlacementError("both the cell and its stage give a mirror axis")
        merged["axis"] = shifted(stage["axis"], offset)
    for kind in ("nmos", "pmos"):
        islands = [dict(island, at=int(island["at"]) + offset, stage=True) for island in stage.get(kind, [])]
        if not islands:
            continue
        row = dict(placement.get(kind, {}))
        row["islands"] = list(row.get("islands", [])) + islands
        merged[kind] = row
    for kind in ENTRY_KINDS:
        entries = [shifted_entry(entry, offset) for entry in stage.get(kind, [])]
        merged[kind] = list(placement.get(kind, [])) + entries
    return merged


# STAGES UNDER NAMES OF THEIR OWN
# A stage entry of a cell with two stages renames the stage's nets and devices, so that both can sit
# in one cell, and resolves the stage's tracks to heights, so that the two stages' tracks may differ.
# Its output pins become plain bars unless the entry keeps them.
STAGE_KEYS = {"kind", "at", "nets", "devices", "pins"}
DEVICE_TEXT = re.compile(r"(\w+)(.*)")
Y_ANCHOR = re.compile(r"(\w+)([+-]\d*\.?\d+)?")


def renamed_device(text, devices):
    name, rest = DEVICE_TEXT.fullmatch(text).groups()
    return devices.get(name, name) + rest


def stage_height(value, tracks):
    if isinstance(value, str):
        match = Y_ANCHOR.fullmatch(value)
        if match and match.group(1) in tracks:
            return round(float(tracks[match.group(1)]) + float(match.group(2) or 0), 4)
    return value


def renamed_entry(entry, offset, nets, devices, tracks, axis):
    moved = shifted_entry(entry, offset)
    moved["net"] = nets.get(moved["net"], moved["net"])

    def x_anchor(value):
        if isinstance(value, str) and value.startswith("g:"):
            return "g:" + devices.get(value[2:], value[2:])
        return value

    if "path" in moved:
        moved["path"] = [[x_anchor(x), stage_height(y, tracks)] for x, y in moved["path"]]
    if "at" in moved:
        moved["at"] = [x_anchor(moved["at"][0]), stage_height(moved["at"][1], tracks)]
    if "x" in moved:
        moved["x"] = [x_anchor(x) for x in moved["x"]]
    if "track" in moved:
        moved["track"] = stage_height(moved["track"], tracks)
    if moved.get("mirror"):
        moved["axis"] = axis
    return moved


def bar(pin):
    """A stage's output pin drawn as a Metal1 wire of the pin's size, for an output that stays inside."""
    half = RULES["M1.a"] / 2
    return {"net": pin["net"], "path": [[f"{pin['x'][0]}+{half}", pin["track"]], [f"{pin['x'][1]}-{half}", pin["track"]]],
            **({"mirror": True, "axis": pin["axis"]} if pin.get("mirror") else {})}


def with_named_stages(placement, entries):
    merged = dict(placement)
    merged["stages"] = []
    mirror = dict(placement.get("mirror", {}))
    for entry in entries:
        unknown = set(entry) - STAGE_KEYS
        if unknown:
            raise PlacementError(f"a stage entry has unknown keys: {', '.join(sorted(unknown))}")
        if "at" not in entry:
            raise PlacementError("the stage entry gives no column (at)")
        stage = read_stage(entry.get("kind"))
        offset = int(entry["at"])
        nets, devices = entry.get("nets", {}), entry.get("devices", {})
        tracks = stage.get("tracks", {})
        axis = shifted(stage["axis"], offset)
        merged["stages"].append({"devices": [devices.get(name, name) for name in stage["devices"]],
                                 "foot": devices.get(stage["foot"], stage["foot"]),
                                 "clock": nets.get(stage["clock"], stage["clock"])})
        for net, partner in stage.get("mirror", {}).items():
            net, partner = nets.get(net, net), nets.get(partner, partner)
            if mirror.get(net, partner) != partner:
                raise PlacementError(f"the cell mirrors {net} onto {mirror[net]}, a stage onto {partner}")
            mirror[net] = partner
        for kind in ("nmos", "pmos"):
            islands = [dict(island, at=int(island["at"]) + offset, stage=True,
                            devices=[renamed_device(text, devices) for text in island["devices"]])
                       for island in stage.get(kind, [])]
            if islands:
                row = dict(merged.get(kind, {}))
                row["islands"] = list(row.get("islands", [])) + islands
                merged[kind] = row
        for kind in ENTRY_KINDS:
            moved = [renamed_entry(item, offset, nets, devices, tracks, axis) for item in stage.get(kind, [])]
            if kind == "pin" and not entry.get("pins", False):
                merged["route"] = list(merged.get("route", [])) + [bar(pin) for pin in moved]
                continue
            merged[kind] = list(merged.get(kind, [])) + moved
    merged["mirror"] = mirror
    return merged


def device_entry(text, schematic):
    match = re.fullmatch(r"(\w+)(~?)(?:\*(\d+)/(\d+))?", text)
    if not match:
        raise PlacementError(f"cannot read the device entry '{text}'")
    name, flipped, numerator, denominator = match.groups()
    try:
        device = schematic.device(name)
    except KeyError:
        raise PlacementError(f"{name} is not in the schematic") from None
    share = int(numerator) / int(denominator) if numerator else 1.0
    left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
    return device, left, right, share


# DEVICES
class Builder:
    def __init__(self, schematic, placement):
        self.schematic = schematic
        self.placement = placement
        self.sites = int(placement["sites"])
        self.cell = Cell(schematic.name, self.sites, round(self.sites * template.SITE, 3))
        self.origin = float(placement["origin"])
        self.tracks = {key: float(value) for key, value in placement.get("tracks", {}).items()}
        self.mirror = placement.get("mirror", {})
        self.axis = placement.get("axis")
        self.drawn = {}
        self.widened = {}

    def x(self, index):
        """Column position; a gate longer than Gat.a widens its own column and moves every later one."""
        extra = sum(width for gate, width in self.widened.items() if gate < index)
        return self.origin + index * HALF_PITCH + extra + self.widened.get(index, 0.0) / 2

    def widen(self):
        for kind in ("nmos", "pmos"):
            for island in self.placement.get(kind, {}).get("islands", []):
                for position, text in enumerate(island["devices"]):
                    device = device_entry(text, self.schematic)[0]
                    gate = int(island["at"]) + 2 * position + 1
                    extra = round(device.l - RULES["Gat.a"], 4)
                    if extra > 0:
                        self.widened[gate] = max(self.widened.get(gate, 0.0), extra)

    def check_stage(self):
        stages = self.placement.get("stages", [])
        names = {device.name for device in self.schematic.devices}
        placed = [device_entry(text, self.schematic)[0].name
                  for kind in ("nmos", "pmos")
                  for island in self.placement.get(kind, {}).get("islands", []) if not island.get("stage")
                  for text in island["devices"]] if stages else []
        for stage in stages:
            devices = stage["devices"]
            for name in devices + [stage["foot"]]:
                if name not in names:
                    raise PlacementError(f"the sense stage needs {name}, which is not in the schematic")
            clock = stage["clock"]
            if clock not in self.schematic.ports:
                raise PlacementError(f"the sense stage is clocked by {clock}, which is not a port of the cell")
            foot = self.schematic.device(stage["foot"])
            if foot.gate != clock:
                raise PlacementError(f"the stage's foot {foot.name} has {foot.gate} on its gate, not {clock}")
            for name in placed:
                if name in devices:
                    raise PlacementError(f"{name} belongs to the sense stage; the cell places only its network and foot")
            if foot.name not in placed:
                raise PlacementError(f"the cell does not place the stage's foot {foot.name} in its network")

    def build_rows(self):
        for kind in ("nmos", "pmos"):
            row = self.placement.get(kind)
            if row:
                self.build_row(kind, row)
        missing = {device.name for device in self.schematic.devices} - set(self.drawn)
        if missing:
            raise PlacementError(f"devices not placed: {' '.join(sorted(missing))}")
        for name, parts in self.drawn.items():
            total = sum(part.width for part in parts)
            device = self.schematic.device(name)
            if device.m != 1:
                raise PlacementError(f"{name}: m={device.m}; give each parallel device its own line in the schematic")
            if abs(total - device.w) > 1e-6:
                raise PlacementError(f"{name}: placed width {total} differs from the schematic's {device.w}")
        margin = RULES["Act.b"] / 2
        for shape in self.cell.shapes:
            if shape.layer == "Activ" and (shape.box[0] < margin - 1e-9 or shape.box[2] > self.cell.width - margin + 1e-9):
                raise PlacementError(f"diffusion from x = {shape.box[0]:.3f} to {shape.box[2]:.3f} um does not fit "
                                     f"{self.cell.width:.3f} um with {margin:.3f} um to each edge")

    def build_row(self, kind, row):
        for island in row["islands"]:
            bottom = island.get("bottom", row.get("bottom"))
            top = island.get("top", row.get("top"))
            if (bottom is None) == (top is None):
                raise PlacementError(f"an {kind} island at column {island['at']} needs either a bottom or a top")
            contact_low, contact_high = island.get("contacts", row.get("contacts", [None, None]))
            start = int(island["at"])
            entries = [device_entry(text, self.schematic) for text in island["devices"]]
            placed = []
            columns = []
            index = start
            for position, (device, left, right, share) in enumerate(entries):
                if device.kind != kind:
                    raise PlacementError(f"{device.name} is not an {kind}")
                if position and columns[-1].net != left:
                    raise PlacementError(f"{device.name}: {left} cannot share diffusion with {columns[-1].net}")
                width = round(device.w * share, 3)
                low = bottom if bottom is not None else round(top - width, 3)
                high = round(low + width, 3)
                if not position:
                    columns.append(Column(index, left, low, high))
                columns[-1].right = (low, high)
                columns.append(Column(index + 2, right, low, high))
                columns[-1].left = (low, high)
                placed.append(Placed(device, index + 1, width, low, high))
                self.drawn.setdefault(device.name, []).append(placed[-1])
                index += 2
            self.draw_island(placed, columns, contact_low, contact_high)

    def draw_island(self, placed, columns, contact_low, contact_high):
        for part in placed:
            x = self.x(part.gate)
            self.cell.add("Activ", "", self.x(part.gate - 1), part.low, self.x(part.gate + 1), part.high)
            half = part.device.l / 2
            cap = RULES["Gat.c"]
            self.cell.add("GatPoly", part.device.gate, x - half, part.low - cap, x + half, part.high + cap)
            self.cell.anchors.setdefault(f"g:{part.device.name}", part.gate)
        for column in columns:
            x = self.x(column.index)
            spans = [span for span in (column.left, column.right) if span]
            left = column.left or column.right
            right = column.right or column.left
            step = x
            if left != right:
                # a width step sits Act.c past the wider gate and Gat.d short of the narrower one
                wider = 1 if (left[1] - left[0]) > (right[1] - right[0]) else -1
                step = x + wider * (RULES["Act.c"] + RULES["Gat.a"] / 2 - HALF_PITCH)
            self.cell.add("Activ", "", x - CONTACT_REACH, left[0], step, left[1])
            self.cell.add("Activ", "", step, right[0], x + CONTACT_REACH, right[1])
            column.low = max(span[0] for span in spans)
            column.high = min(span[1] for span in spans)
            low = max(column.low + RULES["Cnt.c"], contact_low if contact_low is not None else -1)
            high = min(column.high - RULES["Cnt.c"], contact_high if contact_high is not None else 99)
            count = int((high - low + RULES["Cnt.b"]) / (RULES["Cnt.a"] + RULES["Cnt.b"]) + 1e-6)
            if count < 1:
                raise PlacementError(f"no room for a contact at column {column.index}")
            y = low
            for _ in range(count):
                self.cell.add("Cont", column.net, x - STRIP / 2, y, x + STRIP / 2, y + RULES["Cnt.a"])
                y += RULES["Cnt.a"] + RULES["Cnt.b"]
            top_contact = y - RULES["Cnt.b"]
            self.cell.add("Metal1", column.net, x - STRIP / 2, low - RULES["M1.c1"],
                          x + STRIP / 2, top_contact + RULES["M1.c1"])

    # ANCHORS
    def point_x(self, value):
        if isinstance(value, (int, float)):
            return float(value)
        if value.startswith("g:"):
            if value not in self.cell.anchors:
                raise PlacementError(f"no gate {value[2:]}")
            return self.x(self.cell.anchors[value])
        match = re.fullmatch(r"c(-?\d+)([+-]\d*\.?\d+)?", value)
        if match:
            return self.x(int(match.group(1))) + float(match.group(2) or 0)
        raise PlacementError(f"cannot read the x anchor '{value}'")

    def point_y(self, value):
        if isinstance(value, (int, float)):
            return float(value)
        match = re.fullmatch(r"(\w+)([+-]\d*\.?\d+)?", value)
        if match and match.group(1) in self.tracks:
            return self.tracks[match.group(1)] + float(match.group(2) or 0)
        raise PlacementError(f"cannot read the y anchor '{value}'")

    def flip_net(self, net):
        return self.mirror.get(net, net)

    def mirrored(self, entry):
        copies = [(entry, False)]
        if entry.get("mirror"):
            copies.append((entry, True))
        return copies

    def place_x(self, value, flipped, axis=None):
        x = self.point_x(value)
        if not flipped:
            return x
        axis = axis if axis is not None else self.axis
        axis = self.point_x(axis) if axis is not None else self.cell.width / 2
        return round(2 * axis - x, 4)

    # WIRES
    def build_routes(self):
        for entry in self.placement.get("route", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                layer = source.get("layer", "Metal1")
                width = float(source.get("width", RULES["M1.a"] if layer == "Metal1" else
                                         RULES["Gat.a"] if layer == "GatPoly" else RULES["M2.a"]))
                points = [(self.place_x(x, flipped, source.get("axis")), self.point_y(y)) for x, y in source["path"]]
                for (x1, y1), (x2, y2) in zip(points, points[1:]):
                    if x1 != x2 and y1 != y2:
                        raise PlacementError(f"{net}: segment {x1},{y1} to {x2},{y2} is not straight")
                    half = width / 2
                    self.cell.add(layer, net, min(x1, x2) - half, min(y1, y2) - half,
                                  max(x1, x2) + half, max(y1, y2) + half)
        for entry in self.placement.get("pad", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                x = self.place_x(source["at"][0], flipped, source.get("axis"))
                y = self.point_y(source["at"][1])
                self.poly_pad(net, x, y, source.get("metal", [PAD, PAD]))
        for entry in self.placement.get("via", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                x = self.place_x(source["at"][0], flipped, source.get("axis"))
                y = self.point_y(source["at"][1])
                self.via(net, x, y, source.get("metal"))

    def poly_pad(self, net, x, y, metal):
        half = PAD / 2
        self.cell.add("GatPoly", net, x - half, y - half, x + half, y + half)
        contact = RULES["Cnt.a"] / 2
        self.cell.add("Cont", net, x - contact, y - contact, x + contact, y + contact)
        self.cell.add("Metal1", net, x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)

    def via(self, net, x, y, metal=None):
        cut = RULES["V1.a"] / 2
        self.cell.add("Via1", net, x - cut, y - cut, x + cut, y + cut)
        if metal:
            self.cell.add("Metal1", net, x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)
        else:
            self.cell.add("Metal1", net, x - cut - RULES["V1.c1"], y - cut - RULES["V1.c"],
                          x + cut + RULES["V1.c1"], y + cut + RULES["V1.c"])
        self.cell.add("Metal2", net, x - cut - RULES["M2.c1"], y - cut - RULES["M2.c"],
                      x + cut + RULES["M2.c1"], y + cut + RULES["M2.c"])

    # PINS
    def build_pins(self):
        for entry in self.placement.get("pin", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                xs = sorted(self.place_x(value, flipped, source.get("axis")) for value in source["x"])
                y = round(self.point_y(source["track"]), 3)
                if y not in template.PIN_TRACKS:
                    raise PlacementError(f"pin {net} is off the pin tracks at y = {y}")
                if xs[1] - xs[0] < TEMPLATE["pin_length_least"] - 1e-9:
                    raise PlacementError(f"pin {net} is {xs[1] - xs[0]:.3f} um long")
                half = RULES["M1.a"] / 2
                self.cell.add("Metal1", net, xs[0], y - half, xs[1], y + half)
                self.cell.pins.append((net, (snap(xs[0]), snap(y - half), snap(xs[1]), snap(y + half))))
        for port in self.schematic.ports:
            if port in ("VDD", "VSS"):
                continue
            if not any(net == port for net, _ in self.cell.pins):
                raise PlacementError(f"port {port} has no pin bar")


def build(schematic, placement):
    builder = Builder(schematic, placement)
    builder.check_stage()
    builder.widen()
    builder.build_rows()
    builder.build_routes()
    builder.build_pins()
    return builder.cell


# GDS
def write_gds(cell, path):
    layout = template.new_layout()
    top = layout.create_cell(cell.name)
    template.draw_frame(top, cell.sites)
    template.draw_pmos_implant(top, cell.width)
    for shape in cell.shapes:
        top.shapes(template.layer(layout, shape.layer)).insert(template.box(*shape.box))
    for net, box in cell.pins:
        template.add(top, "Metal1.pin", *box)
        template.label(top, "Metal1.text", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "pSD", "NWell"):
        index = template.layer(layout, name)
        merged = db.Region(top.shapes(index)).merged()
        top.shapes(index).clear()
        top.shapes(index).insert(merged)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sabl.layout.generator")
    parser.add_argument("cells", nargs="+", help="cell folders, such as cells/sabl_buf_1")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.cells:
        try:
            schematic, placement = load(folder)
            cell = build(schematic, placement)
        except (cdl.CdlError, PlacementError, tomllib.TOMLDecodeError, KeyError) as error:
            print(f"{folder}: {error}", file=sys.stderr)
            status = 1
            continue
        write_gds(cell, Path(args.gds) / f"{cell.name}.gds")
        lef.write(cell, schematic, Path(args.lef) / f"{cell.name}.lef")
        print(f"{cell.name}: {cell.sites} sites, {len(cell.shapes)} shapes")
    return status


if __name__ == "__main__":
    sys.exit(main())

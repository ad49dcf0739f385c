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
    return schematic, placement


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

    def x(self, index):
        return self.origin + index * HALF_PITCH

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

    def build_row(self, kind, row):
        bottom = row.get("bottom")
        top = row.get("top")
        contact_low, contact_high = row.get("contacts", [None, None])
        for island in row["islands"]:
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

    def place_x(self, value, flipped):
        x = self.point_x(value)
        if not flipped:
            return x
        axis = self.point_x(self.axis) if self.axis is not None else self.cell.width / 2
        return round(2 * axis - x, 4)

    # WIRES
    def build_routes(self):
        for entry in self.placement.get("route", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                layer = source.get("layer", "Metal1")
                width = float(source.get("width", RULES["M1.a"] if layer == "Metal1" else
                                         RULES["Gat.a"] if layer == "GatPoly" else RULES["M2.a"]))
                points = [(self.place_x(x, flipped), self.point_y(y)) for x, y in source["path"]]
                for (x1, y1), (x2, y2) in zip(points, points[1:]):
                    if x1 != x2 and y1 != y2:
                        raise PlacementError(f"{net}: segment {x1},{y1} to {x2},{y2} is not straight")
                    half = width / 2
                    self.cell.add(layer, net, min(x1, x2) - half, min(y1, y2) - half,
                                  max(x1, x2) + half, max(y1, y2) + half)
        for entry in self.placement.get("pad", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                x = self.place_x(source["at"][0], flipped)
                y = self.point_y(source["at"][1])
                self.poly_pad(net, x, y, source.get("metal", [PAD, PAD]))
        for entry in self.placement.get("via", []):
            for source, flipped in self.mirrored(entry):
                net = self.flip_net(source["net"]) if flipped else source["net"]
                x = self.place_x(source["at"][0], flipped)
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
                xs = sorted(self.place_x(value, flipped) for value in source["x"])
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

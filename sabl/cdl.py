import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: int = 1

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def value_um(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)] * 1e6


def logical_lines(text, source):
    merged = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not merged:
                raise CdlError(f"{source}:{number}: continuation with nothing before it")
            merged[-1] = (merged[-1][0], merged[-1][1] + " " + line[1:])
        elif line.startswith("*.PININFO") or (line.strip() and not line.startswith("*")):
            merged.append((number, line))
    return merged


def parse(text, source="<cdl>"):
    cells = {}
    current = None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:])
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            undirected = [port for port in current.ports if port not in current.directions]
            if undirected:
                raise CdlError(f"{where}: {current.name}: no *.PININFO direction for {' '.join(undirected)}")
            cells[current.name] = current
            current = None
        elif head == "*.PININFO":
            if current is None:
                raise CdlError(f"{where}: *.PININFO outside a subcircuit")
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                if pin not in current.ports:
                    raise CdlError(f"{where}: pin entry '{item}' names no port of {current.name}")
                if direction not in ("I", "O", "B"):
                    raise CdlError(f"{where}: bad pin entry '{item}'")
                if pin in current.directions:
                    raise CdlError(f"{where}: {pin} has a second pin entry")
                current.directions[pin] = direction
        elif head.startswith("M"):
            if current is None:
                raise CdlError(f"{where}: device outside a subcircuit")
            current.devices.append(device_line(words, where))
        else:
            raise CdlError(f"{where}: cannot read '{line.strip()}'")
    if current is not None:
        raise CdlError(f"{source}: {current.name} has no .ENDS")
    if not cells:
        raise CdlError(f"{source}: no subcircuit")
    return cells


def device_line(words, where):
    if len(words) < 6:
        raise CdlError(f"{where}: a MOS needs drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown model '{model}'")
    params = {}
    for item in words[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise CdlError(f"{where}: cannot read the parameter '{item}'")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: {name} has no {key}")
    multiplier = whole(params.get("m", "1"), "m", where)
    if whole(params.get("ng", "1"), "ng", where) != 1:
        raise CdlError(f"{where}: {name}: fingers are drawn as separate devices, ng must be 1")
    return Device(name, drain, gate, source, bulk, model,
                  value_um(params["w"], where), value_um(params["l"], where), multiplier)


def whole(text, key, where):
    if not text.isdigit():
        raise CdlError(f"{where}: {key}={text} is not a whole number")
    return int(text)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such file")
    cells = parse(path.read_text(), str(path))
    name = cell or path.stem
    if name not in cells:
        raise CdlError(f"{path}: no subcircuit {name}")
    return cells[name]

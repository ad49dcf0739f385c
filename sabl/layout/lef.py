from sabl.layout import template
from sabl.tech import TEMPLATE

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
METALS = ("Metal1", "Metal2")


def rect(box):
    return "      RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def rails(width):
    half = TEMPLATE["rail_width"] / 2
    return {"VSS": (0.0, -half, width, half),
            "VDD": (0.0, template.HEIGHT - half, width, template.HEIGHT + half)}


def text(cell, schematic):
    signals = [port for port in schematic.ports if port not in ("VDD", "VSS")]
    by_net = {}
    for shape in cell.shapes:
        if shape.layer in METALS:
            by_net.setdefault((shape.net, shape.layer), []).append(shape.box)
    for net, box in rails(cell.width).items():
        by_net.setdefault((net, "Metal1"), []).append(box)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {cell.width:.3f} BY {template.HEIGHT:.3f} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port in signals + ["VDD", "VSS"]:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {DIRECTION[schematic.directions.get(port, 'B')]} ;")
        if port in ("VDD", "VSS"):
            lines.append(f"    USE {'POWER' if port == 'VDD' else 'GROUND'} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for layer in METALS:
            boxes = by_net.get((port, layer), [])
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines.extend(rect(box) for box in boxes)
        lines.append("    END")
        lines.append(f"  END {port}")
    obstruction = {layer: [] for layer in METALS}
    for (net, layer), boxes in sorted(by_net.items()):
        if net not in schematic.ports:
            obstruction[layer].extend(boxes)
    if any(obstruction.values()):
        lines.append("  OBS")
        for layer in METALS:
            if obstruction[layer]:
                lines.append(f"      LAYER {layer} ;")
                lines.extend(rect(box) for box in obstruction[layer])
        lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(cell, schematic, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell, schematic))

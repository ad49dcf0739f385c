import argparse
import json
import logging
import math
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sabl import cdl, tech  # noqa: E402

def lclayout_netlist(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        if device.m != 1:
            raise cdl.CdlError(f"{cell.name}: {device.name} has m={device.m}, lclayout takes m=1 only")
        # lclayout takes any model not starting with n for a PMOS
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.kind} "
                     f"w={device.w:g}u l={device.l:g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def set_gate_pitch(pitch_um):
    pitch = tech.nm(pitch_um)
    if pitch % (tech.nm(tech.RULES["Grid"]) * 2):
        raise ValueError(f"gate pitch {pitch_um} um is off the {tech.RULES['Grid']} um grid when halved")
    tech.unit_cell_width = pitch
    tech.routing_grid_pitch_x = tech.half(pitch)
    tech.grid_offset_x = tech.routing_grid_pitch_x


class ErrorLines(logging.Handler):
    def __init__(self):
        super().__init__(logging.ERROR)
        self.lines = []

    def emit(self, record):
        self.lines.append(record.getMessage())


def run(cell_name, cdl_path, pitch_um, out_dir, route_iterations):
    import klayout.db as db
    from lclayout import standalone
    from lclayout.layout.layers import via_layers
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter
    from lclayout.lvs import lvs
    from lclayout.place import meta_placer
    from lclayout.writer.gds_writer import GdsWriter

    out_dir.mkdir(parents=True, exist_ok=True)
    placement_path = out_dir / "placement.json"
    placement_path.unlink(missing_ok=True)
    netlist_path = out_dir / f"{cell_name}.sp"
    netlist_path.write_text(lclayout_netlist(cdl.read(cdl_path, cell_name)))

    set_gate_pitch(pitch_um)
    tech.via_layers = via_layers
    tech.output_writers = [GdsWriter(db_unit=tech.db_unit, output_map=tech.output_map)]

    errors = ErrorLines()
    logging.basicConfig(filename=out_dir / "lclayout.log", filemode="w", level=logging.INFO,
                        format="%(module)s %(levelname)s: %(message)s")
    logging.getLogger().addHandler(errors)

    # Our template draws the ties, so lclayout's well-tap passes are skipped.
    class WithoutTaps(standalone.LcLayout):
        def _08_2_insert_well_taps(self, vdd_net, gnd_net):
            pass

        def _08_03_connect_well_taps(self, gnd_net, vdd_net):
            pass

    router = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=route_iterations),
                           orientation_change_penalty=tech.orientation_change_penalty)
    layout = db.Layout()
    layouter = WithoutTaps(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(),
                           router=router)

    outcome = {
        "cell": cell_name,
        "gate_pitch_um": pitch_um,
        "hash_seed": os.environ["PYTHONHASHSEED"],
        "route_iterations": route_iterations,
        "placed": False,
        "routed": False,
        "lvs": None,
        "error": None,
        "exception": None,
        "logged_errors": errors.lines,
        "sites": None,
        "seconds": None,
    }
    start = time.monotonic()
    try:
        top, pins, _ = layouter.create_cell_layout(cell_name, str(netlist_path),
                                                   str(placement_path))
        outcome["placed"] = outcome["routed"] = True
        width = top.bbox_per_layer(layout.layer(*standalone.layermap[standalone.l_abutment_box])).width()
        outcome["sites"] = math.ceil(width / tech.nm(tech.TEMPLATE["site_width"]))
        reference = lvs.read_netlist_mos4_to_mos3(str(netlist_path))
        keep = reference.circuit_by_name(cell_name)
        for circuit in [c for c in reference.each_circuit() if c != keep]:
            reference.remove(circuit)
        outcome["lvs"] = bool(lvs.compare_netlist(lvs.extract_netlist(layout, top), reference))
        for writer in tech.output_writers:
            writer.write_layout(layout=layout, pin_geometries=pins, top_cell=top, output_dir=str(out_dir))
    except Exception as error:
        outcome["placed"] = layouter._abstract_cell is not None
        outcome["exception"] = f"{type(error).__name__}: {error}"
        outcome["error"] = errors.lines[-1] if errors.lines else outcome["exception"]
        logging.warning("stopped", exc_info=True)
        if layouter._abstract_cell is not None:
            outcome["sites"] = math.ceil((layouter._abstract_cell.width + 1) * tech.unit_cell_width
                                         / tech.nm(tech.TEMPLATE["site_width"]))
    outcome["seconds"] = round(time.monotonic() - start, 1)
    (out_dir / "outcome.json").write_text(json.dumps(outcome, indent=2) + "\n")
    return outcome


def main():
    parser = argparse.ArgumentParser(description="Run lclayout 0.0.18 on one SABL cell with sabl/tech.py.")
    parser.add_argument("cell")
    parser.add_argument("--cdl", type=Path, help="default cells/CELL/CELL.cdl")
    parser.add_argument("--gate-pitch", type=float, default=tech.TEMPLATE["site_width"], help="um")
    parser.add_argument("--out", type=Path, help="default build/lclayout/CELL")
    parser.add_argument("--hash-seed", default="1")
    parser.add_argument("--route-iterations", type=int, default=1000)
    args = parser.parse_args()

    # lclayout iterates over sets of strings and of objects hashed by address, so
    # we fix the hash seed and turn address randomisation off (setarch -R) before
    # it starts; with either one left free its layout changes from run to run.
    fixed = f"{args.hash_seed} {os.uname().machine}"
    if os.environ.get("SABL_LCLAYOUT_FIXED") != fixed:
        setarch = shutil.which("setarch")
        if setarch is None:
            sys.exit("lclayout_run: setarch not found, cannot run lclayout reproducibly")
        os.environ["PYTHONHASHSEED"] = args.hash_seed
        os.environ["SABL_LCLAYOUT_FIXED"] = fixed
        os.execv(setarch, [setarch, os.uname().machine, "-R", sys.executable] + sys.argv)

    cdl_path = args.cdl or ROOT / "cells" / args.cell / f"{args.cell}.cdl"
    out_dir = args.out or ROOT / "build" / "lclayout" / args.cell
    outcome = run(args.cell, cdl_path, args.gate_pitch, out_dir, args.route_iterations)
    print(json.dumps(outcome))
    return 0 if outcome["routed"] else 1


if __name__ == "__main__":
    sys.exit(main())

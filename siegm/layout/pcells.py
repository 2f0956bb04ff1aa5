import argparse
import json
import os
import sys
from pathlib import Path

from siegm import design
from siegm.layout import plan

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0)}
IMPLANTS = {"ptap1": "psd", "ntap1": "nwell"}


class DeviceError(RuntimeError):
    """The kit's PCell library can't be loaded or drew something unexpected."""


def _kit_library():
    base = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    python = Path(base) / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise DeviceError(f"no sg13g2_pycell_lib under {python}; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    try:
        import pya
    except ImportError:
        raise DeviceError(f"{sys.executable} has no klayout module; run this with $PYTHON_EXE or klayout -zz") from None
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    if pya.Library.library_by_name(LIBRARY) is None:
        raise DeviceError(f"the kit did not register the {LIBRARY} library")
    return pya


# SHAPES
def _um(layout, box):
    return [round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]


def _boxes(layout, cell, layer):
    """The distinct boxes on a layer. The pmos PCell draws some of its gates twice."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    boxes = {shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()}
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def _merged(boxes):
    total = boxes[0].dup()
    for box in boxes[1:]:
        total += box
    return total


def _mos_terminals(layout, cell, device):
    activ = _boxes(layout, cell, LAYERS["activ"])
    polys = _boxes(layout, cell, LAYERS["gatpoly"])
    metal = _boxes(layout, cell, LAYERS["metal1"])

    # one stripe per contact column, with the stacked M1 boxes of a column joined
    stripes = []
    for box in metal:
        if stripes and stripes[-1].left == box.left and stripes[-1].right == box.right:
            stripes[-1] += box
        else:
            stripes.append(box.dup())
    if len(polys) != device.fingers or len(stripes) != device.fingers + 1:
        raise DeviceError(f"{device.name}: the PCell drew {len(polys)} gates and {len(stripes)} source/drain stripes for ng={device.fingers}")

    fingers = []
    for index, gate in enumerate(polys):
        left, right = stripes[index], stripes[index + 1]
        source, drain = (left, right) if index % 2 == 0 else (right, left)
        fingers.append({"source": _um(layout, source), "gate": _um(layout, gate), "drain": _um(layout, drain)})
    return {
        "active": _um(layout, _merged(activ)),
        "stripes": [_um(layout, box) for box in stripes],
        "gates": [_um(layout, box) for box in polys],
        "fingers": fingers,
    }


def _tap_terminals(layout, cell, device):
    implant = IMPLANTS[device.pcell]
    shapes = {name: _boxes(layout, cell, LAYERS[name]) for name in ("activ", "metal1", implant)}
    if not all(shapes.values()):
        raise DeviceError(f"{device.name}: the PCell {device.pcell} drew no {', '.join(name for name, boxes in shapes.items() if not boxes)}")
    return {
        "active": _um(layout, _merged(shapes["activ"])),
        "metal1": _um(layout, _merged(shapes["metal1"])),
        implant: _um(layout, _merged(shapes[implant])),
    }


# BUILD
def build(design_path, gds_path):
    block = design.load(design_path)
    devices = plan.cells(block)
    pya = _kit_library()

    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    record = {"format": "siegm-devices-1", "design": str(design_path), "sizes": plan.sizes(block), "cells": {}}

    for device in devices.values():
        variant = layout.create_cell(device.pcell, LIBRARY, device.params)
        if variant is None:
            raise DeviceError(f"{device.name}: {LIBRARY} has no PCell {device.pcell}")

        # Own cell names keep the GDS free of library proxies and $-suffixed variants.
        cell = layout.create_cell(device.name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            raise DeviceError(f"{device.name}: the PCell {device.pcell} {device.params} drew nothing")

        entry = {"pcell": device.pcell, "group": device.group, "params": device.params, "fingers": device.fingers,
                 "bbox": _um(layout, cell.bbox())}
        entry |= _tap_terminals(layout, cell, device) if device.pcell in IMPLANTS else _mos_terminals(layout, cell, device)
        record["cells"][device.name] = entry

    for cell in list(layout.each_cell()):
        if cell.name not in devices:
            layout.delete_cell(cell.cell_index())

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    gds_path.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.layout.pcells", description="Draw the kit's PCells at the design's sizes.")
    parser.add_argument("design", help="design/BLOCK.toml")
    parser.add_argument("gds", help="device GDS to write; its terminals go to the .json beside it")
    args = parser.parse_args(argv)
    try:
        build(args.design, args.gds)
    except (design.DesignError, plan.PlanError, DeviceError) as err:
        print(f"siegm.layout.pcells: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

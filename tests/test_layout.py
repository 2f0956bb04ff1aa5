import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from siegm import design
from siegm.layout import input_pair, plan

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "input_pair.toml"
PORTS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")
METAL_LABELS = {(8, 25): (8, 0), (10, 25): (10, 0)}  # label purpose -> drawing
ACTIV, NWELL = (1, 0), (31, 0)
NW_C, NW_E = 0.31, 0.24  # NWell enclosure of P+Activ and of the well tie


# KIT
def kit_environment():
    """The KLayout Python and the kit's PCell folder. Missing tools fail the test, never skip it."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not (shutil.which(python) or os.access(python, os.X_OK)):
        pytest.fail(f"PYTHON_EXE {python} is missing; the device cells need KLayout's Python module")
    klayout = os.environ.get("KLAYOUT_PATH") or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    if not (Path(klayout) / "python" / "sg13g2_pycell_lib").is_dir():
        pytest.fail(f"no IHP PCell library under {klayout}; set PDK_ROOT or KLAYOUT_PATH")
    return python, os.environ | {"KLAYOUT_PATH": klayout, "PYTHONPATH": str(ROOT)}


def run_pcells(design_path, gds_path):
    python, environment = kit_environment()
    return subprocess.run([python, "-m", "siegm.layout.pcells", str(design_path), str(gds_path)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def make_devices(design_path, gds_path):
    done = run_pcells(design_path, gds_path)
    if done.returncode:
        pytest.fail(f"siegm.layout.pcells failed ({done.returncode}):\n{done.stderr}")
    return gds_path


def write_design(block, path):
    lines = [f"block = {json.dumps(block['block'])}"]
    for section in ("bias", *design.BLOCKS["input_pair"]["groups"]):
        lines += [f"[{section}]"] + [f"{key} = {json.dumps(value)}" for key, value in block[section].items()]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    return make_devices(DESIGN, tmp_path_factory.mktemp("gds") / "input_pair_devices.gds")


@pytest.fixture(scope="module")
def layout(devices):
    output = devices.parent / "input_pair.gds"
    input_pair.generate(DESIGN, devices, output)
    return gdstk.read_gds(str(output))


def port_labels(library):
    """(text, label layer) of every label in the top cell that sits on drawn metal of its layer."""
    (top,) = library.top_level()
    flat = top.copy("flat").flatten()
    found = set()
    for label in top.labels:
        drawing = METAL_LABELS.get((label.layer, label.texttype))
        if drawing is None:
            continue
        shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == drawing]
        if any(gdstk.inside([label.origin], [polygon])[0] for polygon in shapes):
            found.add(label.text)
    return found


# LABELS
def test_top_cell_is_input_pair(layout):
    assert [cell.name for cell in layout.top_level()] == ["input_pair"]


def test_every_port_is_labelled_on_metal(layout):
    missing = set(PORTS) - port_labels(layout)
    assert not missing, f"ports without a label on Metal1 or Metal2: {sorted(missing)}"


def test_other_sizes_build(tmp_path):
    block = design.load(DESIGN)
    block["pair"] |= {"fingers": 3, "w_um": 6.0, "l_um": 0.13}
    block["tail"] |= {"fingers": 31, "w_um": 62.0}
    block["load"] |= {"fingers": 3, "w_um": 4.5}
    other = write_design(block, tmp_path / "input_pair.toml")

    devices = make_devices(other, tmp_path / "input_pair_devices.gds")
    input_pair.generate(other, devices, tmp_path / "input_pair.gds")
    assert set(PORTS) <= port_labels(gdstk.read_gds(str(tmp_path / "input_pair.gds")))


# DEVICES
def test_devices_json_has_terminals(devices):
    record = json.loads(devices.with_suffix(".json").read_text())
    wanted = plan.cells(design.load(DESIGN))
    assert set(record["cells"]) == set(wanted)
    for name, cell in record["cells"].items():
        if cell["pcell"] in ("nmos", "pmos"):
            assert len(cell["fingers"]) == wanted[name].fingers
            assert all(set(finger) == {"source", "gate", "drain"} for finger in cell["fingers"])


def references(library, pcell):
    """The top cell's references to device cells drawn from the given PCell."""
    wanted = {name for name, cell in plan.cells(design.load(DESIGN)).items() if cell.pcell == pcell}
    (top,) = library.top_level()
    return [reference for reference in top.references if reference.cell.name in wanted]


def activ_box(reference):
    """The Activ extent of a placed device cell in um, as (x0, y0, x1, y1)."""
    corners = [corner for polygon in reference.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]) for corner in polygon.bounding_box()]
    return min(x for x, _ in corners), min(y for _, y in corners), max(x for x, _ in corners), max(y for _, y in corners)


def test_pmos_devices_sit_inside_one_nwell_with_its_tie(layout):
    (top,) = layout.top_level()
    flat = top.copy("flat").flatten()
    wells = gdstk.boolean([polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == NWELL], [], "or")
    pmos, ties = references(layout, "pmos"), references(layout, "ntap1")
    assert len(pmos) == 3 and len(ties) == 1

    holders = set()
    for reference, margin in [(device, NW_C) for device in pmos] + [(tie, NW_E) for tie in ties]:
        x0, y0, x1, y1 = activ_box(reference)
        box = gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))
        inside = [index for index, well in enumerate(wells) if not gdstk.boolean(box, well, "not")]
        assert inside, f"{reference.cell.name} at {reference.origin} is not {margin} um inside an NWell"
        holders.update(inside)
    assert len(holders) == 1, "the PMOS devices and their well tie are in separate NWells"


def test_bleed_sources_are_mirrored(layout):
    sources = [reference for reference in references(layout, "pmos") if reference.cell.name.endswith("_bleed")]
    boxes = sorted(activ_box(reference) for reference in sources)
    assert len(boxes) == 2
    (left_x0, left_y0, left_x1, left_y1), (right_x0, right_y0, right_x1, right_y1) = boxes
    assert (left_y0, left_y1) == pytest.approx((right_y0, right_y1))
    assert (left_x0, left_x1) == pytest.approx((-right_x1, -right_x0))


def test_pair_order_is_common_centroid():
    for fingers in (2, 4, 8):
        order = [input_pair.pair_gate_side(index) for index in range(2 * fingers)]
        centres = {side: sum(i for i, s in enumerate(order) if s == side) / fingers for side in "AB"}
        assert order.count("A") == fingers and centres["A"] == centres["B"], "".join(order)
    assert "".join(input_pair.pair_gate_side(index) for index in range(8)) == "ABBAABBA"


# ERRORS
@pytest.mark.parametrize("group, device", [("bleed", "sg13_lv_nmos"), ("bleed_mirror", "sg13_lv_nmos"),
                                           ("bleed_bias", "sg13_lv_pmos"), ("pair", "sg13_lv_pmos"), ("bleed", "sg13_hv_pmos")])
def test_device_of_another_type_is_refused(group, device):
    block = design.load(DESIGN)
    block[group]["device"] = device
    with pytest.raises(plan.PlanError, match=rf"\[{group}\] device {device} is not drawn"):
        plan.cells(block)


@pytest.mark.parametrize("device, message", [
    ("sg13_lv_nmos", "[bleed] device sg13_lv_nmos is not drawn; the layout places sg13_lv_pmos here"),
    ("sg13_hv_pmos", "[bleed] device 'sg13_hv_pmos' is not one of"),
])
def test_wrong_bleed_device_is_refused_by_the_command(tmp_path, device, message):
    block = design.load(DESIGN)
    block["bleed"]["device"] = device
    done = run_pcells(write_design(block, tmp_path / "input_pair.toml"), tmp_path / "devices.gds")
    assert done.returncode == 2
    assert message in done.stderr
    assert "Traceback" not in done.stderr and not (tmp_path / "devices.gds").exists()


@pytest.fixture
def copied(devices, tmp_path):
    gds = tmp_path / "input_pair_devices.gds"
    shutil.copy(devices, gds)
    shutil.copy(devices.with_suffix(".json"), gds.with_suffix(".json"))
    return gds


def test_garbled_json_is_refused(copied, tmp_path):
    copied.with_suffix(".json").write_text('{"format": "siegm-devices-1", "cells": ')
    with pytest.raises(input_pair.LayoutError, match="not valid JSON"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_missing_json_is_refused(copied, tmp_path):
    copied.with_suffix(".json").unlink()
    with pytest.raises(input_pair.LayoutError, match="no such file"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_missing_gds_is_refused(copied, tmp_path):
    copied.unlink()
    with pytest.raises(input_pair.LayoutError, match="no such file"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_garbled_gds_is_refused(copied, tmp_path):
    copied.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(input_pair.LayoutError, match="not a readable GDS"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_broken_terminals_are_refused(copied, tmp_path):
    record = json.loads(copied.with_suffix(".json").read_text())
    record["cells"]["input_pair_pair"]["stripes"] = "none"
    copied.with_suffix(".json").write_text(json.dumps(record))
    with pytest.raises(input_pair.LayoutError, match="no usable terminal shapes"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_stale_devices_are_refused(copied, tmp_path):
    record = json.loads(copied.with_suffix(".json").read_text())
    record["sizes"]["pair"]["w_um"] += 1.0
    copied.with_suffix(".json").write_text(json.dumps(record))
    with pytest.raises(input_pair.LayoutError, match="other device sizes"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_command_line_reports_the_error(tmp_path):
    done = subprocess.run([sys.executable, "-m", "siegm.layout.input_pair", str(DESIGN), str(tmp_path / "none.gds"), str(tmp_path / "out.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "no such file" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "out.gds").exists()

import itertools
import json
import re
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
ACTIV, NWELL, NBULAY, METAL2, METAL2_LABEL = (1, 0), (31, 0), (32, 0), (10, 0), (10, 25)
NW_C, NW_E = 0.31, 0.24  # NWell enclosure of P+Activ and of the well tie
NMOSI_B, NMOSI_C = 1.24, 0.39  # nBuLay enclosure of, and NWell space to, the Activ in an isolated p-well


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


def other_sizes(tmp_path, **pair):
    block = design.load(DESIGN)
    block["pair"] |= pair
    block["tail"] |= {"fingers": 31, "w_um": 62.0}
    block["load"] |= {"fingers": 3, "w_um": 4.5, "body": "source"}
    return write_design(block, tmp_path / "input_pair.toml")


@pytest.mark.parametrize("pair", [
    {"fingers": 4, "w_um": 8.0, "l_um": 0.13},
    {"fingers": 6, "w_um": 12.0, "l_um": 0.13},
    {"fingers": 8, "w_um": 38.0, "l_um": 0.15},
    {"fingers": 8, "w_um": 42.0, "l_um": 0.13},
])
def test_other_sizes_build(tmp_path, pair):
    other = other_sizes(tmp_path, **pair)
    devices = make_devices(other, tmp_path / "input_pair_devices.gds")
    input_pair.generate(other, devices, tmp_path / "input_pair.gds")
    library = gdstk.read_gds(str(tmp_path / "input_pair.gds"))
    assert set(PORTS) <= port_labels(library)
    check_input_buses(library)
    check_isolated_loads(library)
    check_supply_bars(library, design.load(other))


# INPUTS
def input_buses(library):
    """The Metal2 rectangle, as (x0, y0, x1, y1) in um, under the label of each input."""
    (top,) = library.top_level()
    labels = {label.text: label.origin for label in top.labels if label.text in ("inp", "inn") and (label.layer, label.texttype) == METAL2_LABEL}
    assert set(labels) == {"inp", "inn"}, "the inputs are not labelled on Metal2"
    found = {}
    for net, origin in labels.items():
        (polygon,) = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL2 and gdstk.inside([origin], [polygon])[0]]
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found[net] = (x0, y0, x1, y1)
    return found


def check_input_buses(library):
    buses = input_buses(library)
    (top,) = library.top_level()
    (left, _), _ = top.bounding_box()
    assert buses["inp"][0] == pytest.approx(left) and buses["inn"][0] == pytest.approx(left), "the inputs leave on different edges"
    assert buses["inp"][2] - buses["inp"][0] == pytest.approx(buses["inn"][2] - buses["inn"][0]), "the input buses differ in length"

    # nothing on Metal2 between them
    below, above = sorted(buses.values(), key=lambda box: box[1])
    assert above[1] - below[3] < 3.0
    band = gdstk.rectangle((left, below[3] + 0.001), (below[2], above[1] - 0.001))
    between = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL2 and gdstk.boolean(polygon, band, "and")]
    assert not between, f"Metal2 between the inputs at {[polygon.bounding_box() for polygon in between]}"


def test_inputs_leave_side_by_side(layout):
    check_input_buses(layout)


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


def flat_layer(library, layer):
    (top,) = library.top_level()
    flat = top.copy("flat").flatten()
    return gdstk.boolean([polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer], [], "or")


def grown(box, margin):
    x0, y0, x1, y1 = box
    return gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))


def covered(shape, region):
    return not gdstk.boolean(shape, region, "not")


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def well_holes(library):
    """Areas that NWell encloses on every side, each with the NWell around it."""
    holes = []
    for well in flat_layer(library, NWELL):
        x0, y0, x1, y1 = bounds(well)
        for piece in gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), well, "not"):
            a0, b0, a1, b1 = bounds(piece)
            if a0 > x0 and b0 > y0 and a1 < x1 and b1 < y1:
                holes.append((well, piece))
    return holes


def load_activs(library):
    """The Activ of each load with its body tap, as (x0, y0, x1, y1) in um, left to right."""
    (top,) = library.top_level()
    found = []
    for name in ("_load", "_body_tap"):
        placed = [reference for reference in top.references if reference.cell.name.endswith(name)]
        found.append(sorted(activ_box(reference) for reference in placed))
    loads, taps = found
    assert len(loads) == len(taps) == 2, "expected two loads, each with a body tap"
    return [(tap[0], tap[1], load[2], load[3]) for load, tap in zip(loads, taps)]


def check_isolated_loads(library):
    holes, buried = [hole for _, hole in well_holes(library)], flat_layer(library, NBULAY)
    assert len(holes) == 2, f"{len(holes)} NWell holes, one per load expected"
    held = set()
    for activ in load_activs(library):
        inside = [index for index, hole in enumerate(holes) if covered(grown(activ, NMOSI_C), hole)]
        assert len(inside) == 1, f"load Activ {activ} is not {NMOSI_C} um inside an NWell hole"
        held.update(inside)
        assert covered(grown(activ, NMOSI_B), buried), f"load Activ {activ} is not {NMOSI_B} um inside nBuLay"
    assert len(held) == 2, "both loads sit in one hole"


@pytest.fixture(scope="module")
def isolated(layout, tmp_path_factory):
    """The layout with the loads' body on their sources, whatever the design file holds."""
    block = design.load(DESIGN)
    if block["load"]["body"] == "source":
        return layout
    folder = tmp_path_factory.mktemp("isolated")
    block["load"]["body"] = "source"
    other = write_design(block, folder / "input_pair.toml")
    input_pair.generate(other, make_devices(other, folder / "input_pair_devices.gds"), folder / "input_pair.gds")
    return gdstk.read_gds(str(folder / "input_pair.gds"))


def test_each_load_sits_in_its_own_isolated_well(isolated):
    check_isolated_loads(isolated)


def test_isolated_wells_are_mirror_images(isolated):
    found = well_holes(isolated)
    holes = sorted(bounds(hole) for _, hole in found)
    assert len(holes) == 2
    (left_x0, left_y0, left_x1, left_y1), (right_x0, right_y0, right_x1, right_y1) = holes
    assert (left_y0, left_y1) == pytest.approx((right_y0, right_y1))
    assert (left_x0, left_x1) == pytest.approx((-right_x1, -right_x0))

    # every well layer, inside the wells' outer edge, against its mirror image
    (outer,) = {bounds(well) for well, _ in found}
    frame = gdstk.rectangle(outer[:2], outer[2:])
    for layer in (NWELL, NBULAY, ACTIV):
        shapes = gdstk.boolean(flat_layer(isolated, layer), frame, "and")
        mirrored = [polygon.copy().mirror((0, 0), (0, 1)) for polygon in shapes]
        assert not gdstk.boolean(shapes, mirrored, "xor"), f"layer {layer} differs from its mirror image"


def test_body_on_vss_draws_no_nbulay(tmp_path):
    block = design.load(DESIGN)
    block["load"]["body"] = "vss"
    other = write_design(block, tmp_path / "input_pair.toml")
    devices = make_devices(other, tmp_path / "input_pair_devices.gds")
    input_pair.generate(other, devices, tmp_path / "input_pair.gds")
    library = gdstk.read_gds(str(tmp_path / "input_pair.gds"))
    assert set(PORTS) <= port_labels(library)
    check_supply_bars(library, block)

    # the only nBuLay is the one that the ntap1 PCell draws under the bleed devices' well tie
    (top,) = library.top_level()
    assert not [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == NBULAY]
    (tie,) = [reference for reference in top.references if reference.cell.name == f"{block['block']}_well_tap"]
    assert covered(flat_layer(library, NBULAY), [gdstk.rectangle(*tie.bounding_box())])
    assert not well_holes(library)
    assert not [reference for reference in top.references if reference.cell.name.endswith("_body_tap")]


def test_body_tap_is_planned_only_for_isolated_loads():
    block = design.load(DESIGN)
    block["load"]["body"] = "source"
    (tap,) = [cell for cell in plan.cells(block).values() if cell.name.endswith("_body_tap")]
    assert tap.pcell == "ptap1" and tap.params["w"] == f"{plan.row_width_nm(block, 'load', block['load']['fingers']) / 1000:g}u"
    block["load"]["body"] = "vss"
    assert not [cell for cell in plan.cells(block).values() if cell.name.endswith("_body_tap")]


def test_bleed_sources_are_mirrored(layout):
    sources = [reference for reference in references(layout, "pmos") if reference.cell.name.endswith("_bleed")]
    boxes = sorted(activ_box(reference) for reference in sources)
    assert len(boxes) == 2
    (left_x0, left_y0, left_x1, left_y1), (right_x0, right_y0, right_x1, right_y1) = boxes
    assert (left_y0, left_y1) == pytest.approx((right_y0, right_y1))
    assert (left_x0, left_x1) == pytest.approx((-right_x1, -right_x0))


# SUPPLY BARS
METAL1, VIA1 = (8, 0), (19, 0)
METAL_NAMES = {METAL1: "Metal1", METAL2: "Metal2"}
SUPPLY_RULES = {  # net -> kind of shape -> the generator's rule for its width, by name and in nm
    "vdd": {"bar": ("BAR", input_pair.BAR), "riser": ("WELL_STRAP", input_pair.WELL_STRAP),
            "ring": ("WELL_RING - 2 * NW_TIE", input_pair.WELL_RING - 2 * input_pair.NW_TIE)},
    "vss": {"bar": ("BAR", input_pair.BAR), "riser": ("TRUNK", input_pair.TRUNK), "ring": ("RING", input_pair.RING)},
}


def nm_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(value * 1000) for value in (x0, y0, x1, y1))


def rectangles(cell, layer):
    """The cell's own shapes on a layer as (x0, y0, x1, y1) in nm. A shape that is not an upright rectangle fails."""
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        box = nm_box(polygon)
        corners = {(round(x * 1000), round(y * 1000)) for x, y in polygon.points}
        assert corners == set(itertools.product(box[::2], box[1::2])), f"layer {layer}: {polygon.points.tolist()} is not an upright rectangle"
        boxes.append(box)
    return boxes


def touch(a, b):
    """Whether two boxes overlap or share a length of edge."""
    width, height = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return width >= 0 and height >= 0 and width + height > 0


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def across(box):
    return min(box[2] - box[0], box[3] - box[1])


def runs_on(box, other):
    """Whether box carries on from other at other's width, with both edges along its run in line."""
    if box[2] - box[0] >= box[3] - box[1]:
        return (box[1], box[3]) == (other[1], other[3])
    return (box[0], box[2]) == (other[0], other[2])


def centred_on_via(box, vias):
    return box[2] - box[0] == box[3] - box[1] and any(
        via[0] - box[0] == box[2] - via[2] >= 0 and via[1] - box[1] == box[3] - via[3] >= 0 for via in vias)


def um(box):
    return f"({box[0] / 1000:g}, {box[1] / 1000:g})-({box[2] / 1000:g}, {box[3] / 1000:g}) um"


def supply_shapes(top):
    """The top cell's Metal1 and Metal2 rectangles on vdd and on vss, traced from their labels through Via1."""
    shapes = [(layer, box) for layer in METAL_NAMES for box in rectangles(top, layer)]
    group = list(range(len(shapes)))

    def find(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for a, b in itertools.combinations(range(len(shapes)), 2):
        if shapes[a][0] == shapes[b][0] and touch(shapes[a][1], shapes[b][1]):
            group[find(a)] = find(b)
    for via in rectangles(top, VIA1):
        holders = [index for index, (_, box) in enumerate(shapes) if inside(via, box)]
        for a, b in zip(holders, holders[1:]):
            group[find(a)] = find(b)

    nets = {}
    for label in top.labels:
        layer = METAL_LABELS.get((label.layer, label.texttype))
        if label.text in SUPPLY_RULES and layer:
            x, y = (round(value * 1000) for value in label.origin)
            nets[label.text] = {find(index) for index, (on, box) in enumerate(shapes) if on == layer and inside((x, y, x, y), box)}
            assert nets[label.text], f"the {label.text} label sits on no top-cell metal"
    assert set(nets) == set(SUPPLY_RULES), f"supplies labelled on metal: {sorted(nets)}"
    assert not nets["vdd"] & nets["vss"], "vdd and vss are one piece of metal"
    return {net: [shape for index, shape in enumerate(shapes) if find(index) in roots] for net, roots in nets.items()}


def supply_kinds(library):
    """Each supply rectangle of the top cell as (net, layer, kind, box, rule name, rule in nm)."""
    (top,) = library.top_level()
    vias, activ = rectangles(top, VIA1), set(rectangles(top, ACTIV))
    device_metal = [nm_box(polygon) for reference in top.references for polygon in reference.get_polygons(layer=METAL1[0], datatype=METAL1[1])]
    found = []
    for net, shapes in supply_shapes(top).items():
        rules = SUPPLY_RULES[net]
        rings = [box for layer, box in shapes if layer == METAL1 and box in activ]
        for layer, box in shapes:
            if centred_on_via(box, vias):
                found.append((net, layer, "landing", box, "BAR", input_pair.BAR))
            elif box in rings:
                found.append((net, layer, "ring", box, *rules["ring"]))
            elif layer == METAL1 and any(touch(box, ring) and runs_on(box, ring) for ring in rings):
                found.append((net, layer, "ring join", box, *rules["ring"]))
            elif layer == METAL1 and (shape := next((shape for shape in device_metal if touch(box, shape) and runs_on(box, shape)), None)):
                found.append((net, layer, "device join", box, "the device's Metal1", across(shape)))
            elif box[2] - box[0] > box[3] - box[1]:
                found.append((net, layer, "bar", box, *rules["bar"]))
            else:
                found.append((net, layer, "riser", box, *rules["riser"]))
    return found


def check_supply_bars(library, block):
    """Every supply shape at the width of its rule, and every supply bar, ring and riser that the generator draws."""
    found = supply_kinds(library)
    wrong = [f"{net} {METAL_NAMES[layer]} {kind} {um(box)} is {across(box) / 1000:g} um wide, {name} is {value / 1000:g} um"
             for net, layer, kind, box, name, value in found if across(box) != value]
    assert not wrong, "\n".join(wrong)

    # vdd bars under the loads' gates and the bleed sources, vss shields over the guard ring and buses from the tail and mirror sources
    isolated = plan.isolated(block)
    wanted = {("vdd", METAL1, "bar"): 2, ("vss", METAL2, "bar"): 3 + len(plan.tail_rows(block)),
              ("vss", METAL1, "ring"): 4, ("vss", METAL1, "ring join"): 1, ("vss", METAL1, "riser"): 1}
    if isolated:
        wanted |= {("vdd", METAL1, "ring"): 4, ("vdd", METAL1, "riser"): 1}
    counted = {}
    for net, layer, kind, *_ in found:
        if kind not in ("landing", "device join"):
            counted[net, layer, kind] = counted.get((net, layer, kind), 0) + 1
    assert counted == wanted, f"supply shapes {counted}, the generator draws {wanted}"


def test_supply_bars_have_their_rule_widths(layout):
    check_supply_bars(layout, design.load(DESIGN))


def check_vias_and_metal2(library):
    (top,) = library.top_level()
    bar, via = input_pair.BAR, input_pair.VIA
    metal = {layer: set(rectangles(top, layer)) for layer in METAL_NAMES}
    vias = rectangles(top, VIA1)
    assert vias, "no Via1 in the top cell"
    for box in vias:
        assert box[2] - box[0] == box[3] - box[1] == via, f"Via1 {um(box)} is not a {via / 1000:g} um square (VIA)"
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        landing = (x - bar // 2, y - bar // 2, x + bar // 2, y + bar // 2)
        for layer, shapes in metal.items():
            assert landing in shapes, f"Via1 {um(box)} has no {bar / 1000:g} um landing (BAR) on {METAL_NAMES[layer]}"
    narrow = [um(box) for box in metal[METAL2] if across(box) != bar]
    assert not narrow, f"Metal2 buses not {bar / 1000:g} um wide (BAR): {narrow}"


def test_vias_and_metal2_are_drawn_to_their_rules(layout):
    check_vias_and_metal2(layout)


def test_thin_vdd_bar_fails_the_supply_check(devices, tmp_path):
    fault = ROOT / "tests" / "faults" / "thin_vdd_bar.patch"
    assert "deliberate test bug" in "".join(fault.read_text().splitlines()[:3]).lower()
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH; the planted fault can't be applied")

    # the generator with the fault planted, run from a copy of the package
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "siegm", copy / "siegm", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(fault)], cwd=copy, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"{fault.name} does not apply:\n{done.stdout}{done.stderr}"
    output = tmp_path / "input_pair.gds"
    done = subprocess.run([sys.executable, "-m", "siegm.layout.input_pair", str(DESIGN), str(devices), str(output)],
                          cwd=copy, env=os.environ | {"PYTHONPATH": str(copy)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"the generator with {fault.name} failed:\n{done.stderr}"

    with pytest.raises(AssertionError, match=r"vdd Metal1 bar .* is 0\.217 um wide, BAR is 0\.29 um"):
        check_supply_bars(gdstk.read_gds(str(output)), design.load(DESIGN))


@pytest.fixture
def redrawn(layout, devices):
    """The layout read again from its GDS, for one test to change."""
    return gdstk.read_gds(str(devices.parent / "input_pair.gds"))


def redraw(library, layers, box, new=None):
    """Replace the top cell's rectangle box on each of the layers by new, both in nm, or remove it."""
    (top,) = library.top_level()
    for layer in layers:
        (old,) = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == layer and nm_box(polygon) == box]
        top.remove(old)
        if new:
            top.add(gdstk.rectangle((new[0] / 1000, new[1] / 1000), (new[2] / 1000, new[3] / 1000), layer=layer[0], datatype=layer[1]))


def first_supply(library, net, layer, kind):
    return next(box for found_net, found_layer, found_kind, box, *_ in supply_kinds(library) if (found_net, found_layer, found_kind) == (net, layer, kind))


@pytest.mark.parametrize("step", [-input_pair.GRID, input_pair.GRID])
@pytest.mark.parametrize("net, metal, kind", [
    ("vdd", "Metal1", "bar"), ("vdd", "Metal1", "riser"), ("vdd", "Metal1", "ring"),
    ("vss", "Metal2", "bar"), ("vss", "Metal1", "riser"), ("vss", "Metal1", "ring"), ("vss", "Metal1", "ring join"),
])
def test_supply_shape_one_grid_off_its_rule_fails(redrawn, net, metal, kind, step):
    layer = {name: layer for layer, name in METAL_NAMES.items()}[metal]
    box = first_supply(redrawn, net, layer, kind)
    x0, y0, x1, y1 = box
    changed = (x0, y0 - step, x1, y1) if x1 - x0 > y1 - y0 else (x0 - step, y0, x1, y1)
    redraw(redrawn, [layer, ACTIV] if kind == "ring" else [layer], box, changed)
    with pytest.raises(AssertionError, match=rf"{net} {metal} [a-z ]+ {re.escape(um(changed))} is {across(changed) / 1000:g} um wide"):
        check_supply_bars(redrawn, design.load(DESIGN))


@pytest.mark.parametrize("layer, grow, message", [
    (VIA1, input_pair.GRID, "is not a 0.19 um square"),
    (VIA1, -input_pair.GRID, "is not a 0.19 um square"),
    (METAL1, input_pair.GRID, "has no 0.29 um landing"),
    (METAL2, -input_pair.GRID, "has no 0.29 um landing"),
])
def test_via_one_grid_off_its_rule_fails(redrawn, layer, grow, message):
    (top,) = redrawn.top_level()
    via = rectangles(top, VIA1)[0]
    x, y = (via[0] + via[2]) // 2, (via[1] + via[3]) // 2
    size = input_pair.VIA if layer == VIA1 else input_pair.BAR
    box = (x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    redraw(redrawn, [layer], box, (box[0] - grow, box[1] - grow, box[2], box[3]))
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_vias_and_metal2(redrawn)


def test_metal2_bus_one_grid_thin_fails(redrawn):
    box = first_supply(redrawn, "vss", METAL2, "bar")
    redraw(redrawn, [METAL2], box, (box[0], box[1] + input_pair.GRID, box[2], box[3]))
    with pytest.raises(AssertionError, match=r"Metal2 buses not 0\.29 um wide"):
        check_vias_and_metal2(redrawn)


def test_missing_supply_bar_fails(redrawn):
    bars = [box for net, layer, kind, box, *_ in supply_kinds(redrawn) if (net, layer, kind) == ("vdd", METAL1, "bar")]
    redraw(redrawn, [METAL1], max(bars, key=lambda box: box[1]))  # the bleed sources' bar
    with pytest.raises(AssertionError, match=r"supply shapes .*\('vdd', \(8, 0\), 'bar'\): 1"):
        check_supply_bars(redrawn, design.load(DESIGN))


def test_supply_shape_that_is_no_rectangle_fails(redrawn):
    x0, y0, x1, y1 = box = first_supply(redrawn, "vdd", METAL1, "bar")
    redraw(redrawn, [METAL1], box)
    (top,) = redrawn.top_level()
    notch = [(x0, y0), (x1, y0), (x1, y1), ((x0 + x1) // 2, y1), ((x0 + x1) // 2, y1 - input_pair.GRID), (x0, y1 - input_pair.GRID)]
    top.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in notch], layer=METAL1[0], datatype=METAL1[1]))
    with pytest.raises(AssertionError, match="is not an upright rectangle"):
        check_supply_bars(redrawn, design.load(DESIGN))


def test_unlabelled_supply_fails(redrawn):
    (top,) = redrawn.top_level()
    top.remove(*[label for label in top.labels if label.text == "vss"])
    with pytest.raises(AssertionError, match=r"supplies labelled on metal: \['vdd'\]"):
        check_supply_bars(redrawn, design.load(DESIGN))


def test_joined_supplies_fail(redrawn):
    strap, trunk = first_supply(redrawn, "vdd", METAL1, "riser"), first_supply(redrawn, "vss", METAL1, "riser")
    (top,) = redrawn.top_level()
    top.add(gdstk.rectangle((strap[0] / 1000, trunk[3] / 1000), (trunk[2] / 1000, strap[1] / 1000), layer=METAL1[0], datatype=METAL1[1]))
    with pytest.raises(AssertionError, match="vdd and vss are one piece of metal"):
        check_supply_bars(redrawn, design.load(DESIGN))


# PAIR ORDER
def centroid(order, unit):
    return sum(index for index, name in enumerate(order) if name == unit) / order.count(unit)


def common_centroid_orders(pairs, middle):
    """Every order of the finger pairs with both devices' centroids at the same place."""
    found = set()
    for order in set(itertools.permutations("A" * pairs + "B" * pairs)):
        order = "".join(order)
        if middle:
            order = order[:pairs] + "D" + order[pairs:]
        if centroid(order, "A") == centroid(order, "B"):
            found.add(order)
    return found


@pytest.mark.parametrize("fingers", range(4, 42, 2))
def test_pair_order_is_common_centroid(fingers):
    order = plan.pair_order(fingers)
    assert order.count("A") == order.count("B") == fingers // 2
    assert centroid(order, "A") == centroid(order, "B") == (len(order) - 1) / 2, order
    if fingers != 4:
        assert (order[0], order[-1]) == ("A", "B"), f"{order}: one device holds both ends"


def test_pair_order_of_eight_fingers():
    assert plan.pair_order(8) == "ABBABAAB"


def test_two_pairs_leave_both_ends_to_one_device():
    orders = common_centroid_orders(2, middle=False)
    assert plan.pair_order(4) in orders
    assert all(order[0] == order[-1] for order in orders)


def test_odd_pairs_need_the_middle_slot():
    assert not common_centroid_orders(3, middle=False)
    assert plan.pair_order(6) in common_centroid_orders(3, middle=True)


@pytest.mark.parametrize("fingers", [4, 6, 8, 10, 12, 16])
def test_pair_drains_are_interior_and_equal(fingers):
    block = design.load(DESIGN)
    block["pair"] |= {"fingers": fingers, "w_um": 4.75 * fingers}
    gates, stripes = plan.pair_gates(block), plan.pair_stripes(block)
    assert len(stripes) == len(gates) + 1
    assert gates[0] == gates[-1] == "tail"
    assert stripes[:2] == stripes[-2:] == ["tail", "tail"]
    assert stripes.count("outn") == stripes.count("outp") == fingers // 2
    for index, net in enumerate(stripes):
        if net != "tail":
            assert gates[index - 1] == gates[index] == {"outn": "inp", "outp": "inn"}[net]


def test_pair_and_dummies_are_one_cell():
    block = design.load(DESIGN)
    pair = [cell for cell in plan.cells(block).values() if cell.group == "pair"]
    assert len(pair) == 1 and pair[0].fingers == 2 * block["pair"]["fingers"] + 2


# ERRORS
@pytest.mark.parametrize("fingers, message", [
    (7, "[pair] fingers 7 is odd"),
    (3, "[pair] fingers 3 is odd"),
    (2, "[pair] fingers 2 leaves one finger pair per device"),
])
def test_pair_finger_count_is_refused(fingers, message):
    block = design.load(DESIGN)
    block["pair"] |= {"fingers": fingers, "w_um": 4.75 * fingers}
    with pytest.raises(plan.PlanError) as caught:
        plan.cells(block)
    assert message in str(caught.value)


def test_odd_pair_fingers_are_refused_by_the_command(tmp_path):
    done = run_pcells(other_sizes(tmp_path, fingers=7, w_um=33.25), tmp_path / "devices.gds")
    assert done.returncode == 2
    assert "[pair] fingers 7 is odd" in done.stderr
    assert "Traceback" not in done.stderr and not (tmp_path / "devices.gds").exists()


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


@pytest.mark.parametrize("group, key, change", [
    ("pair", "w_um", lambda value: value + 1.0),
    ("load", "body", lambda value: "vss" if value == "source" else "source"),
])
def test_stale_devices_are_refused(copied, tmp_path, group, key, change):
    record = json.loads(copied.with_suffix(".json").read_text())
    record["sizes"][group][key] = change(record["sizes"][group][key])
    copied.with_suffix(".json").write_text(json.dumps(record))
    with pytest.raises(input_pair.LayoutError, match="other device sizes"):
        input_pair.generate(DESIGN, copied, tmp_path / "out.gds")


def test_command_line_reports_the_error(tmp_path):
    done = subprocess.run([sys.executable, "-m", "siegm.layout.input_pair", str(DESIGN), str(tmp_path / "none.gds"), str(tmp_path / "out.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "no such file" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "out.gds").exists()


# WELL JUNCTION
def kit_junction():
    """Area and sidewall parameters of the p-well to nBuLay junction in the kit's isolbox model."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    if not library.is_file():
        pytest.fail(f"no kit diode models at {library}")
    text = library.read_text()
    start = text.find(".model dincaparea_mod")
    if start < 0:
        pytest.fail(f"{library} has no dincaparea_mod")
    block = text[start:text.find(".model", start + 1)]
    values = {}
    for key in ("cj", "cjsw", "mj", "mjsw", "vj", "php"):
        found = re.search(rf"\+{key}=(\S+)", block)
        if not found:
            pytest.fail(f"dincaparea_mod has no {key}")
        values[key] = float(found.group(1))
    return values


def bench_wells(bench):
    text = (ROOT / "benches" / "input_pair" / f"{bench}.sp").read_text()
    return {net: float(value) * 1e-15 for net, value in re.findall(r"^cwell[pn] (out[pn]) vdd (\S+)f$", text, re.M)}


@pytest.mark.parametrize("bench", ["ac", "noise"])
def test_bench_well_capacitors_match_the_drawn_wells(layout, bench):
    junction = kit_junction()
    reverse = 0.4  # below the least load Vgs, which is the wells' reverse bias
    holes = [hole for _, hole in well_holes(layout)]
    assert len(holes) == 2
    wells = bench_wells(bench)
    assert set(wells) == {"outp", "outn"}, f"{bench}.sp has no junction capacitor on both outputs"
    for hole in holes:
        area, perimeter = hole.area(), hole.perimeter()
        # the kit's dpwdnw passes its sidewall as pj = perimeter - 3 (um)
        # cj is per um2 and cjsw per um of the model's own area and perimeter
        expected = (junction["cj"] * area * (1 + reverse / junction["vj"]) ** -junction["mj"]
                    + junction["cjsw"] * (perimeter - 3) * (1 + reverse / junction["php"]) ** -junction["mjsw"])
        for net, value in wells.items():
            assert value == pytest.approx(expected, rel=0.05, abs=0), f"{bench}.sp {net}: {value * 1e15:.1f} fF, the drawn well gives {expected * 1e15:.1f} fF"

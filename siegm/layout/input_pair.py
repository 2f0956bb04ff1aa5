import argparse
import json
import math
import sys
from pathlib import Path

import gdstk

from siegm import design
from siegm.layout import plan

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0), "nbulay": (32, 0),
    "via1": (19, 0), "metal2": (10, 0), "metal1.label": (8, 25), "metal2.label": (10, 25),
}
PORTS = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")

# RULES (nm, with some margin over the kit's minimum where it is cheap)
GRID = 5
CONT = 160
CONT_PITCH = 340  # Cnt.a + Cnt.b
POLY_CONT = 70  # Cnt.d
CONT_ACTIV = 140  # Cnt.e
PAD_MIN = 300  # poly pad for one contact
PAD_LAP = 10  # pad overlap onto the gate's end
BAR = 290  # gate bus, M2 bus and via landings: Via1 plus 50 on every side
VIA = 190
STUB = 200  # Metal1 from a poly pad to its bus
M1_END = 50  # M1.c1
LANE_GAP = 600  # around the input buses, twice M2.b or more to keep their coupling down
M1_GAP = 250  # M1.b, or M1.e next to a wide line
POLY_GAP = 200  # Gat.b
ACTIV_GAP = 210  # Act.b
ROW_GAP = 400
LOAD_GAP = 600
RING = 360
RING_CLEAR = 400
PSD_OVER = 30  # pSD.c1
BUS_GAP = 300
M2_SPACE = 210  # M2.b
TRUNK = 400
TRUNK_GAP = 350
VIA_REACH = 340  # gate bus run past its last pad to carry the Via1 to Metal2
MIRROR_GAP = 420
NWELL_OVER = 310  # NW.c
WELL_TIE_GAP = 400  # pSD.d1 from the bleed mirror's pSD, which reaches 300 past its Activ
NBL_CLEAR = 1240  # NBL.e from the loads' N+Activ to the well tie's nBuLay, which reaches 240 past its Activ

# ISOLATED LOADS
ISO_SPACE = 390  # nmosi.c
ISO_BURIED = 850  # nBuLay past the hole, for nmosi.b (1.24 from the Activ inside)
WELL_RING = 1250  # NWell past the hole, 0.40 beyond the nBuLay as the kit's isolbox draws it
WELL_WALL = 620  # NW.a between the two holes
WELL_GAP = 620  # NW.b to the bleed devices' NWell
NW_TIE = 240  # NW.e on both sides of the ntap ring
BODY_TAP_GAP = 330  # pSD.j, the body tap's pSD 0.30 from the gates
PAD_CLEAR = 50  # hole edge above the loads' gate pads
WELL_STRAP = 600  # Metal1 from the loads' gate bus up to the ring
MOS = ("nmos", "pmos")


class LayoutError(RuntimeError):
    """Device cells or sizes that the generator can't place."""


def snap(value, up=False):
    return int((math.ceil if up else math.floor)(value / GRID)) * GRID


# DEVICE CELLS
def load_devices(block, gds_path, json_path=None):
    """The device library and its terminals, checked against the design file."""
    gds_path = Path(gds_path)
    json_path = Path(json_path) if json_path else gds_path.with_suffix(".json")
    for path in (gds_path, json_path):
        if not path.is_file():
            raise LayoutError(f"{path}: no such file; make it with siegm.layout.pcells (make layout)")
    try:
        record = json.loads(json_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise LayoutError(f"{json_path}: not valid JSON ({err})") from None
    if not isinstance(record, dict) or record.get("format") != "siegm-devices-1" or not isinstance(record.get("cells"), dict):
        raise LayoutError(f"{json_path}: not a siegm-devices-1 terminal file")
    if record.get("sizes") != plan.sizes(block):
        raise LayoutError(f"{json_path}: made for other device sizes than the design file's; run siegm.layout.pcells again")

    try:
        library = gdstk.read_gds(str(gds_path))
    except Exception as err:  # gdstk raises plain errors on a damaged stream
        raise LayoutError(f"{gds_path}: not a readable GDS ({err})") from None
    cells = {cell.name: cell for cell in library.cells}

    devices = {}
    for name, wanted in plan.cells(block).items():
        entry = record["cells"].get(name)
        if entry is None or name not in cells:
            raise LayoutError(f"{json_path}: device cell {name} is missing from the JSON or the GDS")
        if entry.get("params") != wanted.params or entry.get("pcell") != wanted.pcell:
            raise LayoutError(f"{json_path}: {name} was drawn with {entry.get('params')}, the design needs {wanted.params}")
        try:
            devices[name] = Device(name, cells[name], entry)
        except (KeyError, TypeError, ValueError, IndexError) as err:
            raise LayoutError(f"{json_path}: {name} has no usable terminal shapes ({err!r})") from None
    return devices


def _nm(box):
    x0, y0, x1, y1 = (round(float(value) * 1000) for value in box)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box {box}")
    return x0, y0, x1, y1


class Device:
    def __init__(self, name, cell, entry):
        self.name, self.cell = name, cell
        self.bbox = _nm(entry["bbox"])
        self.active = _nm(entry["active"])
        self.stripes = [_nm(box) for box in entry.get("stripes", [])]
        self.gates = [_nm(box) for box in entry.get("gates", [])]
        self.metal1 = _nm(entry["metal1"]) if "metal1" in entry else None
        if entry["pcell"] in MOS and len(self.stripes) != len(self.gates) + 1:
            raise ValueError(f"{len(self.gates)} gates but {len(self.stripes)} stripes")


class Placed:
    """A device cell in the block, with its terminals moved there. mirror flips it about its own y axis."""

    def __init__(self, device, x, y, mirror=False):
        self.device, self.x, self.y, self.mirror = device, x, y, mirror
        self.bbox = self.move(device.bbox)
        self.active = self.move(device.active)
        self.stripes = [self.move(box) for box in device.stripes]
        self.gates = [self.move(box) for box in device.gates]
        self.metal1 = self.move(device.metal1) if device.metal1 else None

    def move(self, box):
        x0, y0, x1, y1 = box
        if self.mirror:
            x0, x1 = -x1, -x0
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y

    def reference(self):
        return gdstk.Reference(self.device.cell, (self.x / 1000, self.y / 1000),
                               rotation=math.pi if self.mirror else 0, x_reflection=self.mirror)


# DRAWING
class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1}) nm")
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y):
        self.square("metal1", x, y, BAR)
        self.square("via1", x, y, VIA)
        self.square("metal2", x, y, BAR)

    def label(self, layer, text, x, y):
        layer_number, datatype = LAYERS[layer + ".label"]
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=layer_number, texttype=datatype))


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def grow(box, by):
    return box[0] - by, box[1] - by, box[2] + by, box[3] + by


def gate_height(row, side):
    """The closest y to a row, on one side, of a Metal1 gate bus over contacted poly pads."""
    active, stripe_low, stripe_high = row.active, min(s[1] for s in row.stripes), max(s[3] for s in row.stripes)
    poly_low, poly_high = min(g[1] for g in row.gates), max(g[3] for g in row.gates)
    if side == "bottom":
        return snap(min(active[1] - CONT_ACTIV - CONT // 2, poly_low + PAD_LAP - POLY_CONT - CONT // 2, stripe_low - M1_GAP - BAR // 2))
    return snap(max(active[3] + CONT_ACTIV + CONT // 2, poly_high - PAD_LAP + POLY_CONT + CONT // 2, stripe_high + M1_GAP + BAR // 2), up=True)


def gate_row(drawing, row, gates, side, y=None, neck=False):
    """Poly pads with contacts on the given gates of a row, on one side. Returns the y of their Metal1 bus and its x span.

    With neck, pads below the row are joined to their gates at the gates' own width, for pads set well below gate_height.
    """
    if y is None:
        y = gate_height(row, side)

    left = right = None
    for index in gates:
        x0, y0, x1, y1 = row.gates[index]
        grow = snap(max(0, PAD_MIN - (x1 - x0)) / 2, up=True)
        pad = (x0 - grow, y - CONT // 2 - POLY_CONT, x1 + grow, y0 + PAD_LAP) if side == "bottom" else (x0 - grow, y1 - PAD_LAP, x1 + grow, y + CONT // 2 + POLY_CONT)
        if neck and side == "bottom":
            drawing.rect("gatpoly", x0, y + CONT // 2, x1, y0 + PAD_LAP)
            pad = (pad[0], pad[1], pad[2], y + CONT // 2 + POLY_CONT)
        drawing.rect("gatpoly", *pad)
        width = pad[2] - pad[0]
        count = max(1, (width - 2 * POLY_CONT + CONT_PITCH - CONT) // CONT_PITCH)
        start = pad[0] + snap((width - count * CONT_PITCH + CONT_PITCH - CONT) / 2)
        for step in range(count):
            drawing.rect("cont", start + step * CONT_PITCH, y - CONT // 2, start + step * CONT_PITCH + CONT, y + CONT // 2)
        left = pad[0] if left is None else min(left, pad[0])
        right = pad[2] if right is None else max(right, pad[2])
    return y, left, right


def bus_heights(row, count):
    """Heights of count Metal2 buses spread over a row's source/drain stripes, packed to M2.b on short stripes."""
    low, high = max(s[1] for s in row.stripes) + BAR // 2, min(s[3] for s in row.stripes) - BAR // 2
    if count == 1 and high >= low:
        return [snap((low + high) / 2)]
    spread = [snap(low + (high - low) * (k + 1) / (count + 1)) for k in range(count)]
    if all(b - a >= BAR + BUS_GAP for a, b in zip(spread, spread[1:])):
        return spread
    if count > 1 and (high - low) // (count - 1) >= BAR + M2_SPACE:
        return [low + snap((high - low) * k / (count - 1)) for k in range(count)]
    raise LayoutError(f"{row.device.name}: stripes {(high - low + BAR) / 1000:g} um long can't carry {count} Metal2 buses; use fewer, wider fingers")


def stripe_bus(drawing, row, stripes, y):
    """Via1 from each of the given stripes up to a Metal2 bus at y. Returns the bus's x span."""
    xs = [centre(row.stripes[index])[0] for index in stripes]
    for x in xs:
        drawing.via1(x, y)
    return min(xs) - BAR // 2, max(xs) + BAR // 2


def join_stripes(drawing, row, stripes, y):
    """Run the given stripes on Metal1 into a gate bus at y, for a diode-connected device."""
    for index in stripes:
        x0, y0, x1, y1 = row.stripes[index]
        drawing.rect("metal1", x0, min(y0, y - BAR // 2), x1, max(y1, y + BAR // 2))


# BLOCK
class Block:
    def __init__(self, block, devices):
        self.block, self.devices, self.name = block, devices, block["block"]
        self.cell = gdstk.Cell(self.name)
        self.draw = Drawing(self.cell)
        self.placed = []
        self.links = {}  # net -> [(y, x0, x1)] Metal2 buses to run on to the net's trunk
        self.taps = {}  # net -> [(y0, y1, x of the Metal1 end)] joined on Metal1
        self.stubs = []  # (net, y, x, side) Metal2 runs out to the block's edge
        self.marks = {}  # net -> label place
        self.ring_outer = None
        self.vdd_bar = None  # (y, x0, x1) of the Metal1 bar over the loads
        self.load_top = None  # top of the loads' Activ
        self.well_outer = None  # NWell outer edge around isolated loads

    def place(self, name, x, y, mirror=False):
        placed = Placed(self.devices[name], x, y, mirror)
        self.placed.append(placed)
        self.cell.add(placed.reference())
        return placed

    def link(self, net, y, x0, x1):
        self.links.setdefault(net, []).append((y, x0, x1))

    # PAIR AND RING
    def pair(self):
        device = self.devices[f"{self.name}_pair"]
        width = device.active[2] - device.active[0]
        row = self.place(device.name, snap(-width / 2) - device.active[0], -device.active[1])
        gates, nets = plan.pair_gates(self.block), plan.pair_stripes(self.block)
        if len(gates) != len(row.gates):
            raise LayoutError(f"{device.name} has {len(row.gates)} gates, the pair's order needs {len(gates)}")

        # input gates on one row of pads below the row, XM2's run up to inn and XM1's down to inp
        # The pads sit between the two buses, so every stub has the same length and no stub runs beside one of the
        # other input. The vss lines above inn and below inp give both buses the same neighbours.
        inputs = [index for index, net in enumerate(gates) if net in ("inp", "inn")]
        lane = BAR + LANE_GAP
        shield = gate_height(row, "bottom")
        buses = {"inn": shield - lane, "inp": shield - 3 * lane}
        pads, _, right = gate_row(self.draw, row, inputs, "bottom", shield - 2 * lane, neck=True)
        for index in inputs:
            x0, _, x1, _ = row.gates[index]
            x, stub, y = (x0 + x1) // 2, max(STUB, x1 - x0), buses[gates[index]]
            self.draw.rect("metal1", x - stub // 2, min(y, pads - CONT // 2 - M1_END), x + stub // 2, max(y, pads + CONT // 2 + M1_END))
            self.draw.via1(x, y)
        for net, y in buses.items():
            self.stubs.append((net, y, right, "left"))
        strap = buses["inp"] - lane

        # dummy gates joined to the stripes on both sides
        dummies = [index for index, net in enumerate(gates) if net == "tail"]
        high, _, _ = gate_row(self.draw, row, dummies, "top")
        for index in dummies:
            join_stripes(self.draw, row, [index, index + 1], high)
            self.draw.rect("metal1", row.stripes[index][0], high - BAR // 2, row.stripes[index + 1][2], high + BAR // 2)

        # drains and sources
        order = ["outp", "tail", "outn"]
        for net, y in zip(order, bus_heights(row, len(order))):
            self.link(net, y, *stripe_bus(self.draw, row, [i for i, n in enumerate(nets) if n == net], y))

        # guard ring, with vss on Metal2 across it above inn and below inp
        inner = (row.active[0] - RING_CLEAR, strap + RING // 2, row.active[2] + RING_CLEAR, high + BAR // 2 + RING_CLEAR)
        self.ring_outer = self.ring(inner)
        sides = (inner[0] - RING // 2, inner[2] + RING // 2)
        for y in (shield, strap):
            self.draw.rect("metal2", sides[0] - BAR // 2, y - BAR // 2, sides[1] + BAR // 2, y + BAR // 2)
            for x in sides:
                self.draw.via1(x, y)

    def ring(self, inner, width=RING, implant="psd"):
        """A tap ring of Activ and Metal1 around inner, P+ with pSD or N+ without. Returns its outer edge."""
        x0, y0, x1, y1 = inner
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        for side in sides:
            self.draw.rect("activ", *side)
            self.draw.rect("metal1", *side)
        if implant:
            self.draw.rect(implant, outer[0] - PSD_OVER, outer[1] - PSD_OVER, outer[2] + PSD_OVER, y0 + PSD_OVER)
            self.draw.rect(implant, outer[0] - PSD_OVER, y1 - PSD_OVER, outer[2] + PSD_OVER, outer[3] + PSD_OVER)
            self.draw.rect(implant, outer[0] - PSD_OVER, y0 + PSD_OVER, x0 + PSD_OVER, y1 - PSD_OVER)
            self.draw.rect(implant, x1 - PSD_OVER, y0 + PSD_OVER, outer[2] + PSD_OVER, y1 - PSD_OVER)

        # contacts on the ring's centre line, the corners taken by the lower and upper sides
        left, bottom, right, top = outer[0] + width // 2, outer[1] + width // 2, outer[2] - width // 2, outer[3] - width // 2
        for y in (bottom, top):
            for x in self._spread(left, right):
                self.draw.square("cont", x, y, CONT)
        for x in (left, right):
            for y in self._spread(bottom, top)[1:-1]:
                self.draw.square("cont", x, y, CONT)
        return outer

    @staticmethod
    def _spread(start, end):
        """Contact centres from start towards end, never closer than Cnt.b."""
        gaps = max(1, (end - start) // CONT_PITCH)
        step = snap((end - start) / gaps)
        return [start + k * step for k in range(gaps + 1)]

    # LOADS
    def loads(self, floor):
        load = self.devices[f"{self.name}_load"]
        isolated = plan.isolated(self.block)
        gap = 2 * ISO_SPACE + WELL_WALL if isolated else LOAD_GAP
        if isolated:
            tap = self.devices[f"{self.name}_body_tap"]
            y = floor + WELL_RING + ISO_SPACE + tap.active[3] - tap.active[1] + BODY_TAP_GAP - load.active[1]
        else:
            y = floor - load.bbox[1]
        rows = [self.place(load.name, -gap // 2 - load.active[2], y),
                self.place(load.name, gap // 2 + load.active[2], y, mirror=True)]
        top, xs = None, []
        for row, net in zip(rows, ("outn", "outp")):
            gates = range(len(row.gates))
            top, left, right = gate_row(self.draw, row, gates, "top")
            drains = [i for i in range(len(row.stripes)) if i % 2]
            join_stripes(self.draw, row, drains, top)
            xs += [left, right] + [row.stripes[i][k] for i in drains for k in (0, 2)]
            sources = [i for i in range(len(row.stripes)) if i % 2 == 0]
            (height,) = bus_heights(row, 1)
            self.link(net, height, *stripe_bus(self.draw, row, sources, height))
        self.draw.rect("metal1", min(xs), top - BAR // 2, max(xs), top + BAR // 2)
        self.marks["vdd"] = ("metal1", (min(xs) + max(xs)) // 2, top)
        self.vdd_bar = (top, min(xs), max(xs))
        self.load_top = max(row.active[3] for row in rows)
        if isolated:
            self.isolate(rows, top)

    def isolate(self, rows, bus):
        """Each load in its own p-well over nBuLay, with a P+ body tap on its sources below it.

        Both holes sit in one NWell on vdd with a 0.62 um wall between them, and one nBuLay runs under both.
        """
        tap = self.devices[f"{self.name}_body_tap"]
        low = rows[0].active[1] - BODY_TAP_GAP - (tap.active[3] - tap.active[1])
        left = self.place(tap.name, rows[0].active[0] - tap.active[0], low - tap.active[1])
        taps = [left, self.place(tap.name, -left.x, left.y, mirror=True)]

        # sources down into the tap's Metal1
        for row, body in zip(rows, taps):
            for index in range(0, len(row.stripes), 2):
                x0, y0, x1, _ = row.stripes[index]
                self.draw.rect("metal1", x0, body.metal1[1], x1, y0)

        top = max(row.active[3] + ISO_SPACE, bus + CONT // 2 + POLY_CONT + PAD_CLEAR)
        holes = [(row.active[0] - ISO_SPACE, body.active[1] - ISO_SPACE, row.active[2] + ISO_SPACE, top) for row, body in zip(rows, taps)]
        frame = (holes[0][0], holes[0][1], holes[1][2], top)

        # NWell around and between the holes, nBuLay under all of it
        outer = grow(frame, WELL_RING)
        self.draw.rect("nwell", outer[0], outer[1], outer[2], frame[1])
        self.draw.rect("nwell", outer[0], frame[3], outer[2], outer[3])
        edges = [outer[0]] + [x for hole in holes for x in (hole[0], hole[2])] + [outer[2]]
        for x0, x1 in zip(edges[::2], edges[1::2]):
            self.draw.rect("nwell", x0, frame[1], x1, frame[3])
        self.draw.rect("nbulay", *grow(frame, ISO_BURIED))
        self.ring(grow(frame, NW_TIE), WELL_RING - 2 * NW_TIE, implant=None)
        self.well_outer = outer

        # gate bus up into the ring, whose upper side is then the vdd bar for the bleed devices
        band = (frame[3] + NW_TIE, outer[3] - NW_TIE)
        self.draw.rect("metal1", -WELL_STRAP // 2, bus - BAR // 2, WELL_STRAP // 2, (band[0] + band[1]) // 2)
        self.vdd_bar = ((band[0] + band[1]) // 2, outer[0] + NW_TIE, outer[2] - NW_TIE)

    # BLEED
    def bleed(self):
        source, diode, tie = (self.devices[f"{self.name}_{part}"] for part in ("bleed", "bleed_mirror", "well_tap"))
        bar, bar_left, bar_right = self.vdd_bar
        overhang = source.active[1] - min(gate[1] for gate in source.gates)

        # clear of the vdd bar on Metal1, of the loads' gate pads on poly and of the loads' NWell
        floor = max(bar + BAR // 2 + M1_GAP, bar + CONT // 2 + POLY_CONT + POLY_GAP + overhang)
        if self.well_outer:
            floor = max(floor, self.well_outer[3] + WELL_GAP + NWELL_OVER)
        top = floor + source.active[3] - source.active[1]

        # diode in the middle, tops aligned, current sources mirrored about it
        width = diode.active[2] - diode.active[0]
        tie_width = tie.active[2] - tie.active[0]
        gap = max(ACTIV_GAP, snap((tie_width - width) / 2 + WELL_TIE_GAP, up=True))
        x = snap(-width / 2)
        middle = self.place(diode.name, x - diode.active[0], top - diode.active[3])
        left = self.place(source.name, x - gap - source.active[2], floor - source.active[1])
        right = self.place(source.name, -left.x, left.y, mirror=True)

        # well tie in the gap under the diode
        tie_top = middle.active[1] - WELL_TIE_GAP
        well = self.place(tie.name, snap(-tie_width / 2) - tie.active[0], tie_top - tie.active[3])
        if well.active[1] - self.load_top < NBL_CLEAR:
            raise LayoutError(f"{tie.name}: the well tie ends {(well.active[1] - self.load_top) / 1000:g} um above the loads, "
                              f"under the {NBL_CLEAR / 1000:g} um that NBL.e needs; make the bleed mirror's fingers shorter")
        self.draw.rect("metal1", well.metal1[0], bar - BAR // 2, well.metal1[2], well.metal1[3])
        parts = (left, middle, right, well)
        self.draw.rect("nwell", min(part.active[0] for part in parts) - NWELL_OVER, min(part.active[1] for part in parts) - NWELL_OVER,
                       max(part.active[2] for part in parts) + NWELL_OVER, max(part.active[3] for part in parts) + NWELL_OVER)

        # gates and the diode's drain on one bus, out to pbias on the right
        rows = (left, middle, right)
        y = max(gate_height(row, "top") for row in rows)
        spans = [gate_row(self.draw, row, range(len(row.gates)), "top", y)[1:] for row in rows]
        start, end = min(span[0] for span in spans), max(span[1] for span in spans) + VIA_REACH
        self.draw.rect("metal1", start, y - BAR // 2, end, y + BAR // 2)
        self.draw.via1(end - BAR // 2, y)
        self.link("pbias", y, end - BAR, end)
        join_stripes(self.draw, middle, [1], y)

        # sources down to the vdd bar, which is widened under the outer ones
        join_stripes(self.draw, middle, [0], bar)
        for row in (left, right):
            join_stripes(self.draw, row, [i for i in range(len(row.stripes)) if i % 2 == 0], bar)
        edges = [box[k] for row in (left, right) for box in row.stripes for k in (0, 2)]
        self.draw.rect("metal1", min(edges + [bar_left]), bar - BAR // 2, max(edges + [bar_right]), bar + BAR // 2)

        # drains low on the stripes, to keep the output trunks short
        for row, net in ((left, "outn"), (right, "outp")):
            height = snap(max(s[1] for s in row.stripes) + BAR // 2, up=True)
            self.link(net, height, *stripe_bus(self.draw, row, [i for i in range(len(row.stripes)) if i % 2], height))

    # TAIL, MIRROR, TIE
    def tail(self, ceiling):
        for fingers in plan.tail_rows(self.block):
            device = self.devices[f"{self.name}_tail{fingers}"]
            width = device.active[2] - device.active[0]
            row = self.place(device.name, snap(-width / 2) - device.active[0], ceiling - device.bbox[3])
            low, left, right = gate_row(self.draw, row, range(len(row.gates)), "bottom")
            self.draw.rect("metal1", left - VIA_REACH, low - BAR // 2, right, low + BAR // 2)
            self.draw.via1(left - VIA_REACH + BAR // 2, low)
            self.link("ibias", low, left - VIA_REACH, left - VIA_REACH + BAR)
            for net, y in zip(("vss", "tail"), bus_heights(row, 2)):
                self.link(net, y, *stripe_bus(self.draw, row, [i for i in range(len(row.stripes)) if i % 2 == (net == "tail")], y))
            ceiling = low - BAR // 2 - ROW_GAP
        return ceiling

    def mirror(self, ceiling):
        device, copy = self.devices[f"{self.name}_mirror"], self.devices[f"{self.name}_bleed_bias"]
        width = device.active[2] - device.active[0] + MIRROR_GAP + copy.active[2] - copy.active[0]
        row = self.place(device.name, snap(-width / 2) - device.active[0], ceiling - device.bbox[3])
        twin = self.place(copy.name, row.active[2] + MIRROR_GAP - copy.active[0], ceiling - copy.bbox[3])

        # both gates on the diode's bus, which is ibias
        low = min(gate_height(part, "bottom") for part in (row, twin))
        _, left, _ = gate_row(self.draw, row, range(len(row.gates)), "bottom", low)
        _, _, right = gate_row(self.draw, twin, range(len(twin.gates)), "bottom", low)
        drains = [i for i in range(len(row.stripes)) if i % 2]
        join_stripes(self.draw, row, drains, low)
        xs = [left, right] + [row.stripes[i][k] for i in drains for k in (0, 2)]
        self.draw.rect("metal1", min(xs), low - BAR // 2, max(xs), low + BAR // 2)

        vss, drain = bus_heights(row, 2)
        spans = [stripe_bus(self.draw, part, [i for i in range(len(part.stripes)) if i % 2 == 0], vss) for part in (row, twin)]
        self.link("vss", vss, min(span[0] for span in spans), max(span[1] for span in spans))
        self.link("ibias", drain, *stripe_bus(self.draw, row, drains, drain))
        self.link("pbias", drain, *stripe_bus(self.draw, twin, [i for i in range(len(twin.stripes)) if i % 2], drain))
        return low - BAR // 2 - ROW_GAP

    def tie(self, ceiling):
        device = self.devices[f"{self.name}_tap"]
        width = device.active[2] - device.active[0]
        row = self.place(device.name, snap(-width / 2) - device.active[0], ceiling - device.bbox[3])
        self.taps.setdefault("vss", []).append((row.metal1[1], row.metal1[3], row.metal1[2]))

    # CHANNELS
    def channels(self):
        (low, _), (high, _) = self.cell.bounding_box()
        x_low, x_high = snap(low * 1000) - RING_CLEAR, snap(high * 1000, up=True) + RING_CLEAR
        trunks = {}
        for nets, edge, step in ((("tail", "outn", "ibias"), x_low, -1), (("vss", "outp", "pbias"), x_high, 1)):
            for k, net in enumerate(nets):
                near = edge + step * k * (TRUNK + TRUNK_GAP)
                trunks[net] = (min(near, near + step * TRUNK), max(near, near + step * TRUNK))

        # the ring joins vss along its lower side
        outer = self.ring_outer
        self.taps.setdefault("vss", []).append((outer[1], outer[1] + RING, outer[2]))

        for net, (x0, x1) in trunks.items():
            ends = []
            for y, start, end in self.links.get(net, []):
                self.draw.rect("metal2", min(start, x0), y - BAR // 2, max(end, x1), y + BAR // 2)
                self.draw.via1((x0 + x1) // 2, y)
                ends.append(y)
            for y0, y1, x in self.taps.get(net, []):
                self.draw.rect("metal1", min(x, x0), y0, max(x, x1), y1)
                ends += [y0 + BAR // 2, y1 - BAR // 2]
            if not ends:
                raise LayoutError(f"net {net} has a trunk but nothing to join")
            low, high = min(ends) - BAR // 2 - 100, max(ends) + BAR // 2 + 100
            self.draw.rect("metal1", x0, low, x1, high)
            self.marks[net] = ("metal1", (x0 + x1) // 2, (low + high) // 2)

        # inputs leave on Metal2 to the block's edge
        edge_low = min(x for x, _ in trunks.values())
        edge_high = max(x for _, x in trunks.values())
        for net, y, x, side in self.stubs:
            end = edge_low if side == "left" else edge_high
            self.draw.rect("metal2", min(x, end), y - BAR // 2, max(x, end), y + BAR // 2)
            self.marks[net] = ("metal2", end + (BAR if side == "left" else -BAR), y)

    # PORTS
    def labels(self):
        missing = [net for net in PORTS if net not in self.marks]
        if missing:
            raise LayoutError(f"no shape to label for port {', '.join(missing)}")
        for net in PORTS:
            layer, x, y = self.marks[net]
            self.draw.label(layer, net, x, y)

    def build(self):
        self.pair()
        self.loads(self.ring_outer[3] + PSD_OVER + ROW_GAP)
        self.bleed()
        floor = self.tail(self.ring_outer[1] - PSD_OVER - ROW_GAP)
        floor = self.mirror(floor)
        self.tie(floor)
        self.channels()
        self.labels()
        return self.cell


def generate(design_path, devices_gds, output_gds):
    block = design.load(design_path)
    devices = load_devices(block, devices_gds)
    top = Block(block, devices).build()

    library = gdstk.Library(name=block["block"], unit=1e-6, precision=1e-9)
    for device in devices.values():
        library.add(device.cell, *device.cell.dependencies(True))
    library.add(top)
    output_gds = Path(output_gds)
    output_gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output_gds))
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.layout.input_pair", description="Place and route the input pair from its device cells.")
    parser.add_argument("design", help="design/input_pair.toml")
    parser.add_argument("devices", help="device GDS from siegm.layout.pcells, with its .json beside it")
    parser.add_argument("output", help="GDS to write, top cell input_pair")
    args = parser.parse_args(argv)
    try:
        generate(args.design, args.devices, args.output)
    except (design.DesignError, plan.PlanError, LayoutError) as err:
        print(f"siegm.layout.input_pair: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
from dataclasses import dataclass, field

from siegm import design

GRID_NM = 5
GATE_PITCH_EXTRA_NM = 380  # one contact and two contact-to-gate spaces in the kit's nmos PCell
ROW_ENDS_NM = 300  # outer contact and Activ enclosure at both ends of a row
TAIL_ROW_MIN_UM = 12.0
TAP_LENGTH_UM = 0.78
BODY_TAP_UM = 0.36  # below ptap1's 0.78 um minimum, which the PCell still draws with one row of contacts
WELL_TIE_WIDTH_UM = 1.0  # for NBL.a, as the sign-off notes give it for ntap1
WELL_TIE_MARGIN_NM = 1000  # NBL.e clearance below the well tie and pSD space above it
WELL_TIE_MIN_NM = 780  # ntap1_minLW

# Finger-pair orders for two to five pairs per device, from an exhaustive search: exact common centroid, then one
# end of the row for each device, then the least difference in second moment. No order of two pairs gives each
# device an end, so XM1 holds both there. An odd count of pairs has no common centroid on a row of equal slots,
# so two dummy gates (D) take the middle slot. Larger counts wrap one of these in ABBA ... BAAB.
PAIR_ORDERS = {2: "ABBA", 3: "ABBDAAB", 4: "ABBABAAB", 5: "ABBABDAABAB"}

# Groups and the one device type that the layout draws for each.
DEVICES = {
    "pair": "sg13_lv_nmos", "load": "sg13_lv_nmos", "tail": "sg13_lv_nmos", "mirror": "sg13_lv_nmos",
    "bleed": "sg13_lv_pmos", "bleed_mirror": "sg13_lv_pmos", "bleed_bias": "sg13_lv_nmos",
}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class PlanError(ValueError):
    """Sizes that the kit's PCells would draw wrongly."""


@dataclass
class DeviceCell:
    name: str
    pcell: str  # nmos, pmos, ptap1 or ntap1
    group: str
    params: dict = field(default_factory=dict)
    fingers: int = 1


def nm(um):
    return round(um * 1000)


def _length(um):
    return f"{nm(um) / 1000:g}u"


def finger_nm(block, group):
    """The finger width of a group in nm, refused where the PCell would round or lose its contacts."""
    section = block[group]
    width = nm(section["w_um"] / section["fingers"])
    if abs(width - section["w_um"] / section["fingers"] * 1000) > 0.01:
        raise PlanError(f"[{group}] finger width {section['w_um'] / section['fingers']:g} um is not a whole number of nm")
    if width % GRID_NM:
        raise PlanError(f"[{group}] finger width {width / 1000:g} um is off the kit's 5 nm grid")
    if width < 300 and width % 10:
        raise PlanError(f"[{group}] finger width {width / 1000:g} um is under 0.3 um and no multiple of 10 nm, so the PCell draws no contacts")
    if nm(section["l_um"]) % GRID_NM:
        raise PlanError(f"[{group}] l_um {section['l_um']:g} is off the kit's 5 nm grid")
    wanted = DEVICES.get(group)
    if wanted is None:
        raise PlanError(f"[{group}] has no place in the layout")
    if section["device"] != wanted:
        raise PlanError(f"[{group}] device {section['device']} is not drawn; the layout places {wanted} here")
    return width


def row_width_nm(block, group, fingers):
    return fingers * (nm(block[group]["l_um"]) + GATE_PITCH_EXTRA_NM) + ROW_ENDS_NM


def pair_order(fingers):
    """Finger pairs along the pair's row, A for XM1 and B for XM2, each pair two fingers around one drain."""
    if fingers % 2:
        raise PlanError(f"[pair] fingers {fingers} is odd; the pair's fingers share drains two by two, so the count must be even")
    pairs = fingers // 2
    if pairs < 2:
        raise PlanError(f"[pair] fingers {fingers} leaves one finger pair per device, which has no common centroid; use 4 or more")
    wraps = (pairs - 2) // 4
    return "ABBA" * wraps + PAIR_ORDERS[pairs - 4 * wraps] + "BAAB" * wraps


def pair_gates(block):
    """Gate nets of the pair's row from left to right, with a dummy at each end.

    A dummy's gate and both its sides are on tail. Sign-off's LVS drops a device only where drain, gate and source
    share one net, so a dummy gate on vss would show as an extra device.
    """
    nets = {"A": "inp", "B": "inn", "D": "tail"}
    return ["tail"] + [nets[unit] for unit in pair_order(block["pair"]["fingers"]) for _ in range(2)] + ["tail"]


def pair_stripes(block):
    """Source and drain nets of the pair's row from left to right. A finger pair drains into the stripe between its gates."""
    gates = pair_gates(block)
    drains = {"inp": "outn", "inn": "outp"}
    nets = ["tail"] * (len(gates) + 1)
    for index in range(1, len(gates) - 1, 2):
        nets[index + 1] = drains.get(gates[index], "tail")
    return nets


def tail_rows(block):
    """Finger counts of the tail's rows, as even as the total allows, each row no wider than the pair's row."""
    fingers = block["tail"]["fingers"]
    widest = max(row_width_nm(block, "pair", len(pair_gates(block))), nm(TAIL_ROW_MIN_UM))
    per_row = max(1, (widest - ROW_ENDS_NM) // (nm(block["tail"]["l_um"]) + GATE_PITCH_EXTRA_NM))
    count = math.ceil(fingers / per_row)
    base, extra = divmod(fingers, count)
    return [base + 1] * extra + [base] * (count - extra)


def _mos(block, name, group, fingers):
    width = finger_nm(block, group) * fingers
    params = {"w": f"{width / 1000:g}u", "l": _length(block[group]["l_um"]), "ng": str(fingers)}
    return DeviceCell(name, PCELLS[block[group]["device"]], group, params, fingers)


def well_tie_nm(block):
    """Length of the ntap1 in the gap under the bleed mirror, whose fingers are shorter than those of the bleed devices."""
    length = finger_nm(block, "bleed") - finger_nm(block, "bleed_mirror") - WELL_TIE_MARGIN_NM
    length -= length % GRID_NM
    if length < WELL_TIE_MIN_NM:
        raise PlanError(f"[bleed_mirror] fingers must be at least {(WELL_TIE_MIN_NM + WELL_TIE_MARGIN_NM) / 1000:g} um "
                        f"shorter than [bleed]'s to leave room for the well tie under them")
    return length


def cells(block):
    """Every device cell that the layout of the block places, keyed by cell name."""
    name = block["block"]
    found = [
        _mos(block, f"{name}_pair", "pair", len(pair_gates(block))),
        _mos(block, f"{name}_load", "load", block["load"]["fingers"]),
        _mos(block, f"{name}_mirror", "mirror", block["mirror"]["fingers"]),
        _mos(block, f"{name}_bleed", "bleed", block["bleed"]["fingers"]),
        _mos(block, f"{name}_bleed_mirror", "bleed_mirror", block["bleed_mirror"]["fingers"]),
        _mos(block, f"{name}_bleed_bias", "bleed_bias", block["bleed_bias"]["fingers"]),
    ]
    for fingers in sorted(set(tail_rows(block)), reverse=True):
        found.append(_mos(block, f"{name}_tail{fingers}", "tail", fingers))
    if isolated(block):
        body = row_width_nm(block, "load", block["load"]["fingers"])
        found.append(DeviceCell(f"{name}_body_tap", "ptap1", "tap", {"w": f"{body / 1000:g}u", "l": _length(BODY_TAP_UM)}))

    # TIE
    tap = max(row_width_nm(block, "tail", count) for count in tail_rows(block))
    tap -= tap % GRID_NM
    found.append(DeviceCell(f"{name}_tap", "ptap1", "tap", {"w": f"{tap / 1000:g}u", "l": _length(TAP_LENGTH_UM)}))
    well = {"w": _length(WELL_TIE_WIDTH_UM), "l": f"{well_tie_nm(block) / 1000:g}u"}
    found.append(DeviceCell(f"{name}_well_tap", "ntap1", "tap", well))
    return {cell.name: cell for cell in found}


def isolated(block):
    """Whether the loads sit in their own p-wells with the body on the source."""
    return block["load"]["body"] == "source"


def sizes(block):
    """The design's device sizes and the load's body, as recorded beside the device cells."""
    keys = ("device", "w_um", "l_um", "fingers", "body")
    return {group: {key: block[group][key] for key in keys if key in block[group]}
            for group in design.BLOCKS[block["block"]]["groups"]}

import math
import tomllib
from pathlib import Path

from siegm import tables

DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# SCHEMA
# Each section lists its keys and whether a value must be above zero. A
# device group also names the only device that the topology allows there.
OTA_SECTIONS = {
    "supply": {"vdd": True, "vcmi": True, "vcmo": True, "reference_ua": True},
    "network": {"cs_pf": True, "ci_pf": True, "load_pf": False, "sense_pf": True, "refresh_pf": True,
                "wiring_input_pf": False, "wiring_first_pf": False, "wiring_output_pf": False, "phase_ns": True,
                "step_v": True, "osr": True, "tolerance": True, "switch_ohm": False},
    "compensation": {"cc_pf": True, "rz_ohm": True, "rz_width_um": True, "cm_resistor_mohm": True,
                     "cm_resistor_width_um": True, "damping_pf": False},
    "currents": {"tail_ua": True, "second_ua": True},
}
OTA_GROUPS = {
    "pair": ("sg13_lv_pmos", ("gm_id", "l_um")),
    "tail": ("sg13_lv_pmos", ("gm_id", "l_um")),
    "cascode": ("sg13_lv_nmos", ("gm_id", "l_um", "x_v")),
    "load": ("sg13_lv_nmos", ("l_um",)),
    "second": ("sg13_lv_nmos", ("gm_id", "l_um")),
    "second_load": ("sg13_lv_pmos", ("gm_id", "l_um")),
    "cascode_bias": ("sg13_lv_nmos", ("l_um",)),
    "reference": ("sg13_lv_nmos", ("gm_id", "l_um")),
}
DERIVED = {
    "load": "its gate is the second stage's gate, so its gm/ID follows from the second stage",
    "cascode_bias": "it is a diode at the reference current whose VGS is set by x_v and the cascode",
}


class CaseError(ValueError):
    """A case file that can't be read or breaks its schema."""


def _number(path, where, key, value, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CaseError(f"{path}: [{where}] {key} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CaseError(f"{path}: [{where}] {key} = {value} is not finite")
    if value < 0 or (positive and value == 0):
        raise CaseError(f"{path}: [{where}] {key} = {value:g} must be {'above' if positive else 'at least'} zero")
    return value


def _section(path, data, where, keys):
    table = data.get(where)
    if not isinstance(table, dict):
        raise CaseError(f"{path}: missing section [{where}]")
    missing = [key for key in keys if key not in table]
    if missing:
        raise CaseError(f"{path}: [{where}] lacks {', '.join(missing)}")
    return table


def read_ota(path):
    """The OTA case of a TOML file: a dict of sections with numbers in the file's units."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise CaseError(f"{path}: not valid TOML ({err})") from None
    return check_ota(data, path)


def check_ota(data, path="case"):
    if data.get("kind") != "miller_ota":
        raise CaseError(f"{path}: kind = {data.get('kind')!r}, expected 'miller_ota'")
    corner = data.get("corner")
    if corner not in tables.CORNERS:
        raise CaseError(f"{path}: corner = {corner!r} is not one of {', '.join(tables.CORNERS)}")
    known = {"kind", "corner", *OTA_SECTIONS, *OTA_GROUPS}
    unknown = sorted(set(data) - known)
    if unknown:
        raise CaseError(f"{path}: unknown section or device group {', '.join(unknown)} "
                        f"(device groups: {', '.join(OTA_GROUPS)})")
    case = {"kind": "miller_ota", "corner": corner, "path": str(path)}

    for where, keys in OTA_SECTIONS.items():
        table = _section(path, data, where, keys)
        extra = sorted(set(table) - set(keys))
        if extra:
            raise CaseError(f"{path}: [{where}] has unknown key {', '.join(extra)}")
        case[where] = {key: _number(path, where, key, table[key], positive) for key, positive in keys.items()}

    for group, (device, keys) in OTA_GROUPS.items():
        table = _section(path, data, group, ("device",) + keys)
        if table["device"] not in DEVICES:
            raise CaseError(f"{path}: [{group}] device = {table['device']!r} is unknown; "
                            f"expected one of {', '.join(DEVICES)}")
        if table["device"] != device:
            raise CaseError(f"{path}: [{group}] device = {table['device']!r}, but the miller_ota {group} is a {device}")
        extra = sorted(set(table) - {"device", *keys})
        if extra:
            reason = f" ({DERIVED[group]})" if group in DERIVED and "gm_id" in extra else ""
            raise CaseError(f"{path}: [{group}] has unknown key {', '.join(extra)}{reason}")
        case[group] = {"device": DEVICES[device],
                       **{key: _number(path, group, key, table[key], True) for key in keys}}
        if case[group]["l_um"] not in tables.L_UM:
            raise CaseError(f"{path}: [{group}] l_um = {case[group]['l_um']:g} is not a length of the tables "
                            f"({', '.join(f'{length:g}' for length in tables.L_UM)} um)")

    supply, network = case["supply"], case["network"]
    if not supply["vcmi"] < supply["vcmo"] < supply["vdd"]:
        raise CaseError(f"{path}: [supply] needs vcmi < vcmo < vdd")
    if network["tolerance"] >= 1:
        raise CaseError(f"{path}: [network] tolerance = {network['tolerance']:g} is a fraction of the step, below 1")
    return case

import math
import tomllib
from pathlib import Path

from siegm import tables

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# SCHEMA
DEVICE_KEYS = {"device": str, "w_um": float, "l_um": float, "fingers": int}

BLOCKS = {
    "input_pair": {
        "bias": {"vdd": float, "ibias_ua": float, "input_cm": float},
        "groups": ("pair", "load", "tail", "mirror", "bleed", "bleed_mirror", "bleed_bias"),
        "choices": {"load": {"body": ("vss", "source")}},  # source: each load in its own isolated p-well
    },
}


class DesignError(ValueError):
    """A design file that can't be read or breaks the schema."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"{path}: not valid TOML ({err})") from None
    data = check(data, path)

    # A drawn length lies on the tables' grid, where the lookup is exact.
    # Size sweeps of siegm.study may go between grid points.
    for group in BLOCKS[data["block"]]["groups"]:
        if data[group]["l_um"] not in tables.L_UM:
            raise DesignError(f"{path}: [{group}] l_um = {data[group]['l_um']:g} is not a length of the tables "
                              f"({', '.join(f'{length:g}' for length in tables.L_UM)} um)")
    return data


def check(data, path):
    """The design data if it keeps to its block's schema; path names it in the errors."""
    block = data.get("block")
    if not isinstance(block, str):
        raise DesignError(f"{path}: missing key 'block' (the block's name)")
    if block not in BLOCKS:
        raise DesignError(f"{path}: unknown block '{block}', expected one of {', '.join(BLOCKS)}")
    schema = BLOCKS[block]

    bias = _section(path, data, "bias")
    for key, kind in schema["bias"].items():
        _value(path, bias, "bias", key, kind)

    for group in schema["groups"]:
        section = _section(path, data, group)
        for key, kind in DEVICE_KEYS.items():
            _value(path, section, group, key, kind)
        if section["device"] not in DEVICES:
            raise DesignError(f"{path}: [{group}] device '{section['device']}' is not one of {', '.join(DEVICES)}")
        if section["fingers"] < 1:
            raise DesignError(f"{path}: [{group}] fingers must be 1 or more, not {section['fingers']}")
        for key in ("w_um", "l_um"):
            if not section[key] > 0:
                raise DesignError(f"{path}: [{group}] {key} must be positive, not {section[key]}")
        if section["l_um"] < 0.13:
            raise DesignError(f"{path}: [{group}] l_um {section['l_um']} is below the kit's 0.13 um")
        if section["w_um"] / section["fingers"] < 0.15:
            raise DesignError(f"{path}: [{group}] finger width {section['w_um'] / section['fingers']:.3f} um is below the kit's 0.15 um")

    for group, keys in schema.get("choices", {}).items():
        for key, allowed in keys.items():
            value = _value(path, data[group], group, key, str)
            if value not in allowed:
                raise DesignError(f"{path}: [{group}] {key} = {value!r} is not one of {', '.join(allowed)}")
    return data


def _section(path, data, name):
    section = data.get(name)
    if section is None:
        raise DesignError(f"{path}: missing section [{name}]")
    if not isinstance(section, dict):
        raise DesignError(f"{path}: '{name}' must be a section, not a {type(section).__name__}")
    return section


def _value(path, section, name, key, kind):
    if key not in section:
        raise DesignError(f"{path}: [{name}] missing key '{key}'")
    value = section[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
        section[key] = value
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{path}: [{name}] {key} = {value!r} is not a {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise DesignError(f"{path}: [{name}] {key} = {value!r} is not a finite number")
    return value

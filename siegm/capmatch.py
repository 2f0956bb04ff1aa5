import argparse
import copy
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from siegm import design, lookup, tables

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "input_pair.toml"
BOLTZMANN = 1.380649e-23
STEP = 1.15                      # width step of the noise sweep
UNITS = {
    "capacitance": {"aF": 1e-18, "fF": 1e-15, "pF": 1e-12, "nF": 1e-9},
    "frequency": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9},
}
SENSOR_KEYS = {"sense": "capacitance", "parasitic": "capacitance", "modulation": "frequency"}
WIDTH_UM = (2.0, 2000.0)         # search range of the pair width
MAX_FINGER_UM = 5.0
GOLDEN_STEPS = 18                # narrows a grid step to 2e-4 of a width
ROW_STEPS = 16                   # bisections of a grid step for the capacitance row


class CapmatchError(ValueError):
    """A sensor case or an input_pair bias that the capacitance matching can't use."""


# SENSOR CASES
def quantity(text, kind, where):
    """A number with its unit, such as '20 fF' or '1 MHz', in SI units."""
    if not isinstance(text, str):
        raise CapmatchError(f"{where} = {text!r} needs a unit, for example '20 fF'")
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not match:
        raise CapmatchError(f"{where} = {text!r} is not a number and a unit")
    value, unit = float(match.group(1)), match.group(2)
    if unit not in UNITS[kind]:
        raise CapmatchError(f"{where} = {text!r}: unknown unit '{unit}', expected one of {', '.join(UNITS[kind])}")
    if not value > 0:
        raise CapmatchError(f"{where} = {text!r} must be above zero")
    return value * UNITS[kind][unit]


def read_sensor(path):
    """A sensor case: per-cell sense capacitance on each side, parasitic capacitance, cells and modulation."""
    path = Path(path)
    if not path.is_file():
        raise CapmatchError(f"{path}: no such sensor case")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise CapmatchError(f"{path}: not valid TOML ({err})") from None
    missing = [key for key in ("kind", "source", "cells", *SENSOR_KEYS) if key not in data]
    if missing:
        raise CapmatchError(f"{path}: lacks {', '.join(missing)}")
    if data["kind"] != "sensor":
        raise CapmatchError(f"{path}: kind = {data['kind']!r}, expected 'sensor'")
    unknown = sorted(set(data) - {"kind", "source", "cells", *SENSOR_KEYS})
    if unknown:
        raise CapmatchError(f"{path}: unknown key {', '.join(unknown)}")
    cells = data["cells"]
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise CapmatchError(f"{path}: cells = {cells!r} must be a whole number of 1 or more")
    values = {key: quantity(data[key], kind, f"{path}: {key}") for key, kind in SENSOR_KEYS.items()}
    sense, parasitic = cells * values["sense"], cells * values["parasitic"]
    return {"path": str(path), "source": str(data["source"]), "cells": cells, "sense": sense, "parasitic": parasitic,
            "node": 2 * sense + parasitic, "modulation": values["modulation"]}


# INPUT PAIR AT A WIDTH
def fingers_for(w_um):
    """An even finger count with fingers of at most 5 um, for the pair's interdigitated row."""
    count = 2 * max(1, math.ceil(w_um / (2 * MAX_FINGER_UM)))
    return count + 2 if w_um / count > MAX_FINGER_UM else count


def with_pair_width(data, w_um):
    changed = copy.deepcopy(data)
    changed["pair"]["w_um"] = float(w_um)
    changed["pair"]["fingers"] = fingers_for(w_um)
    return changed


def tabled(data):
    """The design with every device whose fingers are wider than the tables' widest drawn again in narrower
    fingers, and the names of those devices; their current per width then differs by a few percent (F-3)."""
    changed, redrawn = copy.deepcopy(data), []
    for name, group in changed.items():
        if isinstance(group, dict) and "fingers" in group and group["w_um"] / group["fingers"] > MAX_FINGER_UM:
            group["fingers"] = math.ceil(group["w_um"] / MAX_FINGER_UM - 1e-9)
            redrawn.append(name)
    return changed, redrawn


def _diode_of(device, current, group, start=0.6):
    return device.diode(current, group["w_um"], group["fingers"], group["l_um"], start=start)


def _current(device, group, vgs, vds, vsb=0.0):
    return device.look("id_w", group["l_um"], vgs, vds, vsb, group["w_um"] / group["fingers"]) * group["w_um"]


def bias_point(data, corner="tt_27", current=None):
    """Every device of input_pair at its operating point: the mirrors, the bleed, the pair and its loads. The pair
    current is what the tail mirror gives, or the drain current asked for."""
    nmos, pmos = lookup.device("nmos", corner), lookup.device("pmos", corner)
    data, redrawn = tabled(data)
    vdd, vcm, reference = data["bias"]["vdd"], data["bias"]["input_cm"], data["bias"]["ibias_ua"] * 1e-6
    mirror_gate = _diode_of(nmos, reference, data["mirror"])
    bleed_gate = 0.7
    for _ in range(100):
        bleed_reference = _current(nmos, data["bleed_bias"], mirror_gate, vdd - bleed_gate)
        new = _diode_of(pmos, bleed_reference, data["bleed_mirror"])
        if abs(new - bleed_gate) < 1e-7:
            break
        bleed_gate = new
    else:
        raise CapmatchError("the bleed mirror did not settle")

    tail_node, output, load_vgs = 0.3, 0.7, 0.5
    for _ in range(300):
        half = _current(nmos, data["tail"], mirror_gate, tail_node) / 2 if current is None else current
        bleed = _current(pmos, data["bleed"], bleed_gate, vdd - output)
        load_current = half - bleed
        if not load_current > 0:
            raise CapmatchError(f"{corner}: the bleed takes {bleed * 1e6:.1f} uA of a pair current of {half * 1e6:.1f} uA")
        load_vgs = _diode_of(nmos, load_current, data["load"], start=load_vgs)
        new_output = vdd - load_vgs
        pair_vgs = nmos.vgs_for_current(half, data["pair"]["w_um"], data["pair"]["fingers"], data["pair"]["l_um"],
                                        new_output - tail_node, tail_node)
        new_tail = vcm - pair_vgs
        if not 0 < new_tail < new_output:
            raise CapmatchError(f"{corner}: no operating point at a pair of {data['pair']['w_um']:.3g} um "
                                f"(tail node {new_tail:.3f} V, output {new_output:.3f} V)")
        moved = max(abs(new_tail - tail_node), abs(new_output - output))
        tail_node, output = new_tail, new_output
        if moved < 1e-7:
            break
    else:
        raise CapmatchError(f"{corner}: the input_pair bias did not settle")

    pair = data["pair"]
    return {
        "pair": nmos.bias(half, pair["w_um"], pair["fingers"], pair["l_um"], output - tail_node, tail_node),
        "load": nmos.bias(load_current, data["load"]["w_um"], data["load"]["fingers"], data["load"]["l_um"], vdd - output),
        "bleed": pmos.bias(bleed, data["bleed"]["w_um"], data["bleed"]["fingers"], data["bleed"]["l_um"], vdd - output),
        "output": output, "tail_node": tail_node, "temp_k": tables.CORNERS[corner][1] + 273.15, "redrawn": redrawn,
    }


# NOISE AND CAPACITANCE
def loaded_gain(point):
    """gm1 / (gm3 + gds1 + gds3 + gds9): the load's body sits on its source, so its gmb does not count."""
    pair, load, bleed = point["pair"], point["load"], point["bleed"]
    return pair["gm"] / (load["gm"] + pair["gds"] + load["gds"] + bleed["gds"])


def pin_capacitance(point, wiring=0.0):
    """Cgs + Cgb + (1 + Av) Cgd of one pair device, plus the wiring at the pin."""
    pair = point["pair"]
    return pair["cgs"] + pair["cgb"] + (1 + loaded_gain(point)) * pair["cgd"] + wiring


def thesis_capacitance(point):
    """Cgs + Cgd alone, the form of equations 3-24 and 3-26."""
    return point["pair"]["cgs"] + point["pair"]["cgd"]


def gate_capacitance(point, wiring=0.0):
    """Cgs + Cgb + Cgd of one pair device and the wiring: what sets the sensor-referred noise. The Miller part
    of Cgd feeds the output back to the gate, which cuts the pair's drain noise and the sensor's signal alike."""
    pair = point["pair"]
    return pair["cgs"] + pair["cgb"] + pair["cgd"] + wiring


def _current_noise(device, frequency, temp_k):
    """Drain noise current density of a device: thermal and flicker at a frequency (A^2/Hz)."""
    flicker = device["flicker"] / (device["w_um"] * device["l_um"] * frequency)
    return 4 * BOLTZMANN * temp_k * device["gamma"] * device["gm"] + device["gm"] ** 2 * flicker


def input_noise(point, frequency):
    """Differential input-referred noise density (V^2/Hz): both pair devices, and both loads and bleed
    devices through 1/gm1."""
    pair, temp = point["pair"], point["temp_k"]
    others = _current_noise(point["load"], frequency, temp) + _current_noise(point["bleed"], frequency, temp)
    return 2 * (_current_noise(pair, frequency, temp) + others) / pair["gm"] ** 2


def sensor_noise(point, sensor, wiring=0.0, capacitance=None):
    """Noise referred to a differential drive of the sensor (V/rtHz): the pair's input noise with its gates held,
    times (2Cs + Cp + Cgs + Cgb + Cgd) / (4 Cs) for a drive of +-v through 2Cs. With the gates free, the output
    feeds back through Cgd, and the pin's (1 + Av) Cgd divides the signal and the noise by the same factor, so it
    does not count here. capacitance=pin_capacitance gives the pin form for comparison."""
    total = sensor["node"] + (capacitance or gate_capacitance)(point, wiring)
    return math.sqrt(input_noise(point, sensor["modulation"])) * total / (4 * sensor["sense"])


def least(values):
    """Index of the least value; a value that is not a finite number is an error."""
    values = list(values)
    if not values:
        raise CapmatchError("no value to pick the least of")
    for index, value in enumerate(values):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise CapmatchError(f"value {index} ({value!r}) is not a finite number")
    return min(range(len(values)), key=lambda index: values[index])


_POINTS = {}


def point_at(data, w_um, corner, current=None):
    """The bias at a pair width, kept for the next call with the same design, corner and current."""
    key = (repr(sorted((name, sorted(group.items()) if isinstance(group, dict) else group)
                       for name, group in data.items())), round(w_um, 9), corner, current)
    if key not in _POINTS:
        if len(_POINTS) > 4096:
            _POINTS.clear()
        _POINTS[key] = bias_point(with_pair_width(data, w_um), corner, current)
    return _POINTS[key]


def noise_at(data, w_um, sensor, corner, wiring, current=None, capacitance=None):
    point = point_at(data, w_um, corner, current)
    return sensor_noise(point, sensor, wiring, capacitance), point


def optimum(data, sensor, corner="tt_27", wiring=0.0, current=None, capacitance=None, span=WIDTH_UM, points=19):
    """Pair width of least sensor-referred noise (equation 3-22, with the tables), by a grid and golden sections."""
    widths = np.geomspace(span[0], span[1], points)
    values = []
    for width in widths:
        try:
            values.append(noise_at(data, width, sensor, corner, wiring, current, capacitance)[0])
        except (CapmatchError, lookup.TableLookupError):
            values.append(math.inf)
    finite = [value for value in values if math.isfinite(value)]
    if not finite:
        raise CapmatchError(f"no pair width between {span[0]:g} and {span[1]:g} um can be biased at {corner}")
    index = min(range(len(values)), key=lambda position: values[position])
    if index in (0, len(values) - 1):
        raise CapmatchError(f"the least noise lies at the end of the search, {widths[index]:.4g} um")
    low, high = math.log(widths[index - 1]), math.log(widths[index + 1])
    golden = (math.sqrt(5) - 1) / 2
    evaluate = lambda logarithm: noise_at(data, math.exp(logarithm), sensor, corner, wiring, current, capacitance)[0]
    left, right = high - golden * (high - low), low + golden * (high - low)
    at_left, at_right = evaluate(left), evaluate(right)
    for _ in range(GOLDEN_STEPS):
        if at_left <= at_right:
            high, right, at_right = right, left, at_left
            left = high - golden * (high - low)
            at_left = evaluate(left)
        else:
            low, left, at_left = left, right, at_right
            right = low + golden * (high - low)
            at_right = evaluate(right)
    width = math.exp((low + high) / 2)
    noise, point = noise_at(data, width, sensor, corner, wiring, current, capacitance)
    return width, noise, point


def widest_in_row(data, sensor, corner="tt_27", wiring=0.0, current=None, limit=1.0, span=WIDTH_UM):
    """Widest pair whose pin capacitance, wiring included, stays at or below limit times 2Cs + Cp
    (the capacitance_match row), by bisection over the width."""
    def ratio(width):
        try:
            return pin_capacitance(point_at(data, width, corner, current), wiring) / sensor["node"]
        except (CapmatchError, lookup.TableLookupError):
            return None

    widths = np.geomspace(span[0], span[1], 25)
    biased = [(width, ratio(width)) for width in widths]
    biased = [(width, value) for width, value in biased if value is not None]
    if not biased:
        raise CapmatchError(f"no pair width between {span[0]:g} and {span[1]:g} um can be biased at {corner}")
    if biased[0][1] > limit:
        raise CapmatchError(f"even a pair of {biased[0][0]:.3g} um puts more than {limit:g} of 2Cs + Cp on the pin")
    inside = [width for width, value in biased if value <= limit]
    low = inside[-1]
    outside = [width for width, value in biased if width > low]
    if not outside:
        return low
    high = outside[0]
    for _ in range(ROW_STEPS):
        middle = math.sqrt(low * high)
        if ratio(middle) <= limit:
            low = middle
        else:
            high = middle
    return low


def width_3_26(eta, node, per_um, wiring=0.0):
    """Equation 3-26 solved for W: the width whose capacitance per width, with the wiring, is eta (2Cs + Cp)."""
    if not (per_um > 0 and node > 0 and eta > 0):
        raise CapmatchError("equation 3-26 needs a positive eta, node capacitance and capacitance per width")
    return (eta * node - wiring) / per_um


# BOUNDS AND THE FORMS OF 3-26
def bounds(point, sensor):
    """Widths of equations 3-23 (flicker), 3-33 (thermal, long channel) and 3-36 (velocity saturation), with
    (Cgs + Cgd) / W of the tables at the bias in place of 2/3 Cox L + 2 Cox Lov."""
    per_um = thesis_capacitance(point) / point["pair"]["w_um"]
    flicker = sensor["node"] / per_um
    return {"3-23": flicker, "3-33": flicker / 3, "3-36": flicker}


def match(data, sensor, corner="tt_27", wiring=0.0, current=None):
    """Everything the command prints: W_opt, eta at the gate and at the pin, the forms of 3-26, the bounds,
    where W_opt lies, the pin form's optimum for comparison, and the widest pair the capacitance row allows."""
    width, noise, point = optimum(data, sensor, corner, wiring, current)
    gate, pin, thesis = gate_capacitance(point, wiring), pin_capacitance(point, wiring), thesis_capacitance(point)
    eta = gate / sensor["node"]
    limits = bounds(point, sensor)
    pin_width = optimum(data, sensor, corner, wiring, current, pin_capacitance)[0]
    result = {
        "w_opt": width, "noise": noise, "eta": eta, "eta_pin": pin / sensor["node"], "av": loaded_gain(point),
        "wiring": wiring, "current": point["pair"]["current"], "l_um": point["pair"]["l_um"],
        "redrawn": point["redrawn"],
        "w_3_26": width_3_26(eta, sensor["node"], (gate - wiring) / width, wiring),
        "w_3_26_thesis": width_3_26(eta, sensor["node"], thesis / width),
        "w_pin_form": pin_width, "w_row": widest_in_row(data, sensor, corner, wiring, current),
        **{f"w_{key.replace('-', '_')}": value for key, value in limits.items()},
    }
    result["verdict"] = placement(width, limits)
    return result


def placement(width, limits):
    """Whether W_opt lies between the thermal and flicker bounds, and if not, which it crosses and why."""
    if limits["3-33"] <= width <= limits["3-23"]:
        return "between the thermal bound (3-33) and the flicker bound (3-23)"
    if width < limits["3-33"]:
        return ("below the thermal bound (3-33): the pair's noise falls more slowly with W than the long-channel "
                "law behind 3-33, as it does when the pair nears weak inversion")
    return ("above the flicker bound (3-23): the wiring adds to 2Cs + Cp, or the noise of the loads and bleed "
            "devices, referred through 1/gm1, keeps falling with W after the flicker law of 3-23 has stopped")


def report(result, sensor, corner):
    steps = math.log(result["w_opt"] / result["w_pin_form"]) / math.log(STEP)
    lines = [f"{sensor['path']}: {sensor['source']}",
             f"  2Cs + Cp = {sensor['node'] * 1e15:.2f} fF ({sensor['cells']} cells), modulation "
             f"{sensor['modulation'] / 1e6:g} MHz, {corner}, wiring {result['wiring'] * 1e15:g} fF",
             f"  W_opt                       {result['w_opt']:8.2f} um  ({fingers_for(result['w_opt'])} fingers)",
             f"  sensor-referred noise       {result['noise'] * 1e9:8.3f} nV/rtHz at "
             f"{result['current'] * 1e6:.1f} uA a device, L = {result['l_um']:g} um",
             f"  eta at the gate             {result['eta']:8.3f}  (Cgs + Cgb + Cgd + wiring over 2Cs + Cp)",
             f"  W by 3-26 at the gate       {result['w_3_26']:8.2f} um",
             f"  W by 3-26, thesis form      {result['w_3_26_thesis']:8.2f} um  (Cgs + Cgd alone at the same eta)",
             f"  flicker bound 3-23          {result['w_3_23']:8.2f} um",
             f"  thermal bound 3-33          {result['w_3_33']:8.2f} um",
             f"  velocity saturation 3-36    {result['w_3_36']:8.2f} um  (equal to 3-23 in this form)",
             f"  W_opt lies {result['verdict']}",
             f"  loaded gain Av              {result['av']:8.3f}",
             f"  eta at the pin              {result['eta_pin']:8.3f}  (Cgs + Cgb + (1 + Av) Cgd + wiring)",
             f"  optimum of the pin form     {result['w_pin_form']:8.2f} um  ({steps:.1f} steps of 15 % below W_opt)",
             f"  widest pair in the row      {result['w_row']:8.2f} um  (pin capacitance at 1.0 of 2Cs + Cp)"]
    if result["w_opt"] > result["w_row"]:
        lines.append("  W_opt breaks the capacitance_match row at this corner; the row bounds the width")
    if result["redrawn"]:
        lines.append(f"  note: {', '.join(result['redrawn'])} drawn with fingers wider than 5 um, looked up in fingers "
                     f"of at most 5 um (design review, F-3)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.capmatch",
                                     description="Pair width of least sensor-referred noise for a sensor case.")
    parser.add_argument("case", help="sensor case (tests/cases/sensors/*.toml)")
    parser.add_argument("--design", default=str(DESIGN), help="input_pair design file (default: design/input_pair.toml)")
    parser.add_argument("--l-um", type=float, help="pair length (default: the design file's)")
    parser.add_argument("--current-ua", type=float, help="drain current of one pair device (default: the tail mirror's)")
    parser.add_argument("--corner", default="tt_27", help="table corner (default: tt_27)")
    parser.add_argument("--wiring-ff", type=float, default=0.0, help="wiring capacitance at each pin (default: 0)")
    args = parser.parse_args(argv)
    try:
        if args.corner not in tables.CORNERS:
            raise CapmatchError(f"unknown corner {args.corner}; expected one of {', '.join(tables.CORNERS)}")
        if not (math.isfinite(args.wiring_ff) and args.wiring_ff >= 0):
            raise CapmatchError(f"--wiring-ff {args.wiring_ff} must be zero or more")
        sensor = read_sensor(args.case)
        data = design.load(args.design)
        if args.l_um is not None:
            data["pair"]["l_um"] = args.l_um
        if args.current_ua is not None and not (math.isfinite(args.current_ua) and args.current_ua > 0):
            raise CapmatchError(f"--current-ua {args.current_ua} must be above zero")
        current = None if args.current_ua is None else args.current_ua * 1e-6
        result = match(data, sensor, args.corner, args.wiring_ff * 1e-15, current)
    except (CapmatchError, design.DesignError, lookup.TableLookupError) as err:
        print(f"siegm.capmatch: {err}", file=sys.stderr)
        return 1
    print(report(result, sensor, args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())

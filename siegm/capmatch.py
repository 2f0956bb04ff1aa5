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
SLOPE_STEP = 0.01                # log width step of the slopes at W_opt
LAWS = {"3-23": 1.0, "3-33": 0.5}  # input noise as W^-n behind each bound
FACTORS = ("wiring", "cgb", "capacitance", "noise", "step")
MAX_FINGER_UM = 5.0
GOLDEN_STEPS = 18                # narrows a grid step to 2e-4 of a width
COUNT_STEPS = 10                 # narrows a grid step within a finger count to 3e-3 of a width or finer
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


def count_span(count):
    """Widths that fingers_for draws in count fingers: above the lower end, up to and with the upper end."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise CapmatchError(f"{count!r} fingers is not an even count of 2 or more")
    return MAX_FINGER_UM * (count - 2), MAX_FINGER_UM * count


def with_pair_width(data, w_um, fingers=None):
    changed = copy.deepcopy(data)
    changed["pair"]["w_um"] = float(w_um)
    changed["pair"]["fingers"] = fingers_for(w_um) if fingers is None else fingers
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


def point_at(data, w_um, corner, current=None, fingers=None):
    """The bias at a pair width, in the fingers that fingers_for draws unless a count is given, kept for the next
    call with the same design, corner, current and count."""
    # The finger count is part of the key, as a width rounded to a step (20.0 um) and one just past it
    # (20.0000000001 um) round alike but are drawn in different counts.
    fingers = fingers_for(w_um) if fingers is None else fingers
    key = (repr(sorted((name, sorted(group.items()) if isinstance(group, dict) else group)
                       for name, group in data.items())), round(w_um, 9), fingers, corner, current)
    if key not in _POINTS:
        if len(_POINTS) > 4096:
            _POINTS.clear()
        _POINTS[key] = bias_point(with_pair_width(data, w_um, fingers), corner, current)
    return _POINTS[key]


def noise_at(data, w_um, sensor, corner, wiring, current=None, capacitance=None, fingers=None):
    point = point_at(data, w_um, corner, current, fingers)
    return sensor_noise(point, sensor, wiring, capacitance), point


def sections(evaluate, low, high, steps=GOLDEN_STEPS):
    """Golden sections of evaluate over a logarithm from low to high; the logarithm of the least value seen."""
    # The noise steps where the pair takes two more fingers, and the sections can close on such a step from its
    # noisier side. The least value evaluated is kept for that reason, not the middle of the last section.
    golden = (math.sqrt(5) - 1) / 2
    seen = {}

    def value(logarithm):
        seen[logarithm] = evaluate(logarithm)
        return seen[logarithm]

    left, right = high - golden * (high - low), low + golden * (high - low)
    at_left, at_right = value(left), value(right)
    for _ in range(steps):
        if at_left <= at_right:
            high, right, at_right = right, left, at_left
            left = high - golden * (high - low)
            at_left = value(left)
        else:
            low, left, at_left = left, right, at_right
            right = low + golden * (high - low)
            at_right = value(right)
    value((low + high) / 2)
    return min(seen, key=seen.get)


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
    evaluate = lambda logarithm: noise_at(data, math.exp(logarithm), sensor, corner, wiring, current, capacitance)[0]
    best = min((sections(evaluate, math.log(widths[index - 1]), math.log(widths[index + 1])), math.log(widths[index])),
               key=evaluate)
    width = math.exp(best)
    noise, point = noise_at(data, width, sensor, corner, wiring, current, capacitance)
    return width, noise, point


def least_in_count(data, sensor, count, corner="tt_27", wiring=0.0, current=None, points=9):
    """Width and noise of the least sensor-referred noise over the widths drawn in count fingers."""
    low, high = count_span(count)
    low, high = max(low * (1 + 1e-6), WIDTH_UM[0]), min(high, WIDTH_UM[1])
    if not low < high:
        raise CapmatchError(f"{count} fingers lie outside the search from {WIDTH_UM[0]:g} to {WIDTH_UM[1]:g} um")

    def evaluate(logarithm):
        try:
            return noise_at(data, min(math.exp(logarithm), high), sensor, corner, wiring, current, fingers=count)[0]
        except (CapmatchError, lookup.TableLookupError):
            return math.inf

    grid = np.linspace(math.log(low), math.log(high), points)
    values = [evaluate(logarithm) for logarithm in grid]
    if not any(math.isfinite(value) for value in values):
        raise CapmatchError(f"no pair of {count} fingers between {low:.4g} and {high:.4g} um can be biased at {corner}")
    index = min(range(points), key=lambda position: values[position])
    start, end = grid[max(index - 1, 0)], grid[min(index + 1, points - 1)]
    best = min((sections(evaluate, start, end, COUNT_STEPS), grid[index]), key=evaluate)
    return min(math.exp(best), high), evaluate(best)


def neighbours(data, sensor, width, corner="tt_27", wiring=0.0, current=None):
    """The least noise in the finger count below that of W_opt, and in the count above when its step is the nearer
    one by ratio or there is no count below: a list of (count, width, noise)."""
    count = fingers_for(width)
    low, high = count_span(count)
    counts = [count - 2] if count > 2 else []
    if count == 2 or high / width < width / low:
        counts.append(count + 2)
    return [(other, *least_in_count(data, sensor, other, corner, wiring, current)) for other in counts]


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


# WHY W_OPT CROSSES A BOUND
def slopes(data, sensor, width, corner="tt_27", current=None):
    """At a width, in its finger count: n of the gates-held input noise as W^-n, and the gate's own capacitance
    (Cgs + Cgb + Cgd) per width on average and at the margin, beside Cgs + Cgd per width."""
    count = fingers_for(width)
    low, high = width * math.exp(-SLOPE_STEP), width * math.exp(SLOPE_STEP)
    if high > count_span(count)[1]:
        low, high = width * math.exp(-2 * SLOPE_STEP), width
    below, at, above = (point_at(data, value, corner, current, count) for value in (low, width, high))
    frequency = sensor["modulation"]
    return {
        "n": math.log(input_noise(below, frequency) / input_noise(above, frequency)) / math.log(high / low),
        "average": gate_capacitance(at) / width,
        "margin": (gate_capacitance(above) - gate_capacitance(below)) / (high - low),
        "thesis": thesis_capacitance(at) / width,
        "fingers": count,
    }


def stationary(law, margin, average, node):
    """Width where the sensor-referred noise is flat, for an input noise falling as W^-law and a node of
    node + W average that grows by margin per width: law node / (2 margin - law average)."""
    denominator = 2 * margin - law * average
    if not (law > 0 and node > 0 and denominator > 0):
        raise CapmatchError(f"no flat point for W^-{law:.3g} noise, {margin * 1e15:.3g} fF/um at the margin and "
                            f"{average * 1e15:.3g} fF/um on average")
    return law * node / denominator


def crossing(slope, sensor, width, wiring, bound):
    """W_opt over a bound as factors that multiply to it, taken one at a time from the bound's own terms: the
    wiring, Cgb beside Cgs + Cgd, the margin against the average capacitance per width, the noise's slope against
    the bound's law, and what is left, which is the finger step when W_opt sits at one."""
    law, node = LAWS[bound], sensor["node"]
    thesis, average, margin = slope["thesis"], slope["average"], slope["margin"]
    chain = [stationary(law, thesis, thesis, node), stationary(law, thesis, thesis, node + wiring),
             stationary(law, average, average, node + wiring), stationary(law, margin, average, node + wiring),
             stationary(slope["n"], margin, average, node + wiring), width]
    return dict(zip(FACTORS, (after / before for before, after in zip(chain, chain[1:]))))


def causes(factors, slope, wiring, bound, upward):
    """What moves W_opt past a bound, the strongest first: every factor that moves it that way by more than 1 %,
    or the strongest one if none does."""
    margin, average, thesis = (slope[key] * 1e15 for key in ("margin", "average", "thesis"))
    words = {
        "wiring": f"the wiring adds {wiring * 1e15:.3g} fF to 2Cs + Cp",
        "cgb": f"Cgb of {average - thesis:.3f} fF/um sits beside the Cgs + Cgd of the bound",
        "capacitance": (f"the gate capacitance grows {'more slowly' if upward else 'faster'} than W, "
                        f"{margin:.3f} fF/um at W_opt against {average:.3f} fF/um on average"),
        "noise": (f"the input noise falls as W^-{slope['n']:.2f}, {'faster' if upward else 'more slowly'} than the "
                  f"W^-{LAWS[bound]:g} behind {bound}"),
        "step": (f"a finger step holds W_opt {'above' if upward else 'below'} the flat point of its "
                 f"{slope['fingers']}-finger curve"),
    }
    strength = {name: math.log(factor) * (1 if upward else -1) for name, factor in factors.items()}
    moving = sorted((name for name in FACTORS if strength[name] > 0), key=lambda name: -strength[name])
    if not moving:
        raise CapmatchError(f"no factor moves W_opt {'above' if upward else 'below'} {bound}")
    named = [name for name in moving if strength[name] > math.log(1.01)] or moving[:1]
    return [words[name] for name in named]


def placement(width, limits, slope=None, factors=None, wiring=0.0):
    """Whether W_opt lies between the thermal and flicker bounds, and if not, which it crosses and why. factors
    holds the crossing factors against each bound."""
    if limits["3-33"] <= width <= limits["3-23"]:
        return "between the thermal bound (3-33) and the flicker bound (3-23)"
    if slope is None or factors is None:
        raise CapmatchError(f"W_opt of {width:.4g} um crosses a bound, and the slopes to say why are missing")
    if width < limits["3-33"]:
        reasons = causes(factors["3-33"], slope, wiring, "3-33", upward=False)
        return "below the thermal bound (3-33): " + ", and ".join(reasons)
    reasons = causes(factors["3-23"], slope, wiring, "3-23", upward=True)
    return "above the flicker bound (3-23): " + ", and ".join(reasons)


def explain(data, sensor, width, limits, corner="tt_27", wiring=0.0, current=None):
    """Where W_opt lies against the bounds and why, with its factors against the bound it crosses, or against
    3-23 when it lies between them."""
    slope = slopes(data, sensor, width, corner, current)
    factors = {bound: crossing(slope, sensor, width, wiring, bound) for bound in LAWS}
    against = "3-33" if width < limits["3-33"] else "3-23"
    return {"slope": slope, "against": against, "factors": factors[against],
            "verdict": placement(width, limits, slope, factors, wiring)}


def match(data, sensor, corner="tt_27", wiring=0.0, current=None):
    """Everything the command prints: W_opt with its finger count and the least of the counts beside it, eta at
    the gate and at the pin, the forms of 3-26, the bounds, where W_opt lies and why, the pin form's optimum for
    comparison, and the widest pair the capacitance row allows."""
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
        "fingers": fingers_for(width), "neighbours": neighbours(data, sensor, width, corner, wiring, current),
        **explain(data, sensor, width, limits, corner, wiring, current),
    }
    return result


def report(result, sensor, corner):
    steps = math.log(result["w_opt"] / result["w_pin_form"]) / math.log(STEP)
    low, high = count_span(result["fingers"])
    factors, slope, bound = result["factors"], result["slope"], result["against"]
    lines = [f"{sensor['path']}: {sensor['source']}",
             f"  2Cs + Cp = {sensor['node'] * 1e15:.2f} fF ({sensor['cells']} cells), modulation "
             f"{sensor['modulation'] / 1e6:g} MHz, {corner}, wiring {result['wiring'] * 1e15:g} fF",
             f"  W_opt                       {result['w_opt']:8.2f} um  ({result['fingers']} fingers, drawn so above "
             f"{low:g} and up to {high:g} um)",
             f"  sensor-referred noise       {result['noise'] * 1e9:8.3f} nV/rtHz at "
             f"{result['current'] * 1e6:.1f} uA a device, L = {result['l_um']:g} um"]

    # least of the neighbouring finger counts
    for count, width, noise in result["neighbours"]:
        change = (noise / result["noise"] - 1) * 100
        label = f"least in {count} fingers"
        if abs(change) < 0.005:
            against = "within 0.01 % of W_opt's"
        else:
            against = f"{abs(change):.2f} % {'above' if change > 0 else 'below'} W_opt's"
        lines.append(f"  {label:28s}{width:8.2f} um  ({noise * 1e9:.3f} nV/rtHz, {against})")

    lines += [
        f"  eta at the gate             {result['eta']:8.3f}  (Cgs + Cgb + Cgd + wiring over 2Cs + Cp)",
        f"  W by 3-26 at the gate       {result['w_3_26']:8.2f} um",
        f"  W by 3-26, thesis form      {result['w_3_26_thesis']:8.2f} um  (Cgs + Cgd alone at the same eta)",
        f"  flicker bound 3-23          {result['w_3_23']:8.2f} um",
        f"  thermal bound 3-33          {result['w_3_33']:8.2f} um",
        f"  velocity saturation 3-36    {result['w_3_36']:8.2f} um  (equal to 3-23 in this form)",
        f"  W_opt lies {result['verdict']}",
    ]

    # W_opt against the bound, one factor at a time
    lines += [
        f"  W_opt over {bound}             {math.prod(factors.values()):8.3f}  (the product of the five below)",
        f"    wiring                    {factors['wiring']:8.3f}",
        f"    Cgb beside Cgs + Cgd      {factors['cgb']:8.3f}",
        f"    capacitance per width     {factors['capacitance']:8.3f}  ({slope['margin'] * 1e15:.3f} fF/um at the "
        f"margin, {slope['average'] * 1e15:.3f} on average)",
        f"    noise slope               {factors['noise']:8.3f}  (W^-{slope['n']:.3f} against W^-{LAWS[bound]:g})",
        f"    finger step               {factors['step']:8.3f}",
    ]

    lines += [
        f"  loaded gain Av              {result['av']:8.3f}",
        f"  eta at the pin              {result['eta_pin']:8.3f}  (Cgs + Cgb + (1 + Av) Cgd + wiring)",
        f"  optimum of the pin form     {result['w_pin_form']:8.2f} um  ({steps:.1f} steps of 15 % below W_opt)",
        f"  widest pair in the row      {result['w_row']:8.2f} um  (pin capacitance at 1.0 of 2Cs + Cp)",
    ]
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

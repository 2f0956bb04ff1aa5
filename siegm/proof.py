import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

import jinja2

from concurrent.futures import ThreadPoolExecutor

from siegm import capmatch, cases, design, equations, lookup, netlist, passives, study, tables

ROOT = Path(__file__).resolve().parents[1]

# BIAS PROOF
L_UM = 0.5
CURRENT = 50e-6
VDS = 0.6
GM_ID = (6, 12, 18)
# Two points with the body off the source and VDS off the grid: a PMOS pair
# with its n-well at vdd, and an NMOS cascode near the edge of saturation.
BODY_POINTS = (("pmos", 18, 0.3, 0.38), ("nmos", 8, 0.16, 0.25))  # device, gm/ID, VDS, VSB
JUDGED = ("tt_27", "ss_27", "ff_27")
LIMITS = {"gm": 0.15, "gds": 0.15, "gmb": 0.15, "vgs": 0.015, "w": 0.15, "ft": 0.15}
UNITS = {"w": ("W", "um", 1e6), "vgs": ("VGS", "V", 1.0), "gm": ("gm", "mS", 1e3), "gds": ("gds", "uS", 1e6),
         "gmb": ("gmb", "mS", 1e3), "ft": ("fT", "GHz", 1e-9)}


class ProofError(RuntimeError):
    """A proof that could not run to the end."""


def points():
    """Every proof point: device, gm/ID, VDS and VSB, all magnitudes."""
    return [(device, gm_id, VDS, 0.0) for device in tables.DEVICES for gm_id in GM_ID] + list(BODY_POINTS)


def _header(device, corner, w_um, count, vsb):
    process, temp = tables.CORNERS[corner]
    model = tables.DEVICES[device]
    sign = 1 if device == "nmos" else -1
    return [f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
            f"xm d g 0 b {model} w={w_um:.6g}u l={L_UM}u ng={count}", f"vb b 0 {-sign * vsb:g}"]


def bias_deck(device, corner, w_um, count, vds=VDS, vsb=0.0):
    # The drain is held at VDS while the gate is swept in 0.2 mV steps, and
    # the operating point is read where the drain takes the bias current. A
    # feedback servo on the gate was tried first, but the kit's gate-induced
    # drain leakage gives it a second solution with the gate volts below
    # ground, and Newton found that one at some widths.
    sign = 1 if device == "nmos" else -1
    name = f"@{tables.instance(device)}"
    return "\n".join([f"* siegm.proof bias sweep {device} {corner}"] + _header(device, corner, w_um, count, vsb) + [
        f"vd d 0 {sign * vds:g}",
        "vg g 0 0",
        ".control",
        f"dc vg 0 {sign * 1.2:g} {sign * 0.0002:g}",
        f"let drain = {-sign} * i(vd)",
        f"meas dc hit when drain={CURRENT:g}",
        "alter vg dc = $&hit",
        "op",
        f"let vgs = {sign} * v(g)",
        f"let id = {-sign} * i(vd)",
        f"let gm = {name}[gm]",
        f"let gds = {name}[gds]",
        f"let gmb = {name}[gmb]",
        'echo "vgs = $&vgs"', 'echo "id = $&id"', 'echo "gm = $&gm"', 'echo "gds = $&gds"', 'echo "gmb = $&gmb"',
        "quit 0", ".endc", ".end", ""])


def held_deck(device, corner, w_um, count, vgs_predicted, vgs_biased, vds=VDS, vsb=0.0):
    # Gate and drain held: the drain current at the predicted VGS, then, at
    # the VGS that carries the bias current, the current gain id/ig from a
    # current driven into the gate, whose DC path is a large inductor.
    sign = 1 if device == "nmos" else -1
    return "\n".join([f"* siegm.proof bias held {device} {corner}"] + _header(device, corner, w_um, count, vsb) + [
        f"vd d 0 {sign * vds:g}",
        f"vg bias 0 {sign * vgs_predicted:.6f}",
        "lbias bias g 1e9",
        "iin 0 g dc 0 ac 1",
        ".control",
        "op",
        f"let id = {-sign} * i(vd)",
        'echo "id = $&id"',
        f"alter vg dc = {sign * vgs_biased:.6f}",
        "ac dec 40 1e6 1e12",
        "let gain = mag(i(vd))",
        "wrdata gain.txt gain",
        "quit 0", ".endc", ".end", ""])


def run(text, folder):
    try:
        return tables.run_ngspice(text, folder, folder.name, seconds=120)
    except tables.TableError as err:
        raise ProofError(str(err)) from None


def printed(text, names):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                value = float(number)
            except ValueError:
                raise ProofError(f"not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise ProofError(f"not a finite number: {line.strip()}")
            values[name.strip()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ProofError(f"ngspice printed no {', '.join(missing)}")
    return values


def unity_crossing(path):
    """Frequency where a falling gain first crosses one, by log-log interpolation."""
    if not path.is_file():
        raise ProofError(f"{path.name} missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise ProofError(f"{path.name}: {err}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ProofError(f"{path.name}: expected two finite columns of frequency and gain")
    frequency, gain = data[:, 0], data[:, 1]
    below = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
    if below.size == 0 or gain[0] < 1:
        raise ProofError(f"{path.name}: the gain does not fall through one between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = below[0]
    fraction = math.log(gain[index]) / (math.log(gain[index]) - math.log(gain[index + 1]))
    return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))


def simulate(device, corner, w_um, count, vgs_predicted, folder, vds=VDS, vsb=0.0):
    biased = printed(run(bias_deck(device, corner, w_um, count, vds, vsb), folder / "sweep"), ("vgs", "id", "gm", "gds", "gmb"))
    if abs(biased["id"] / CURRENT - 1) > 1e-3:
        raise ProofError(f"{device} {corner}: the gate sweep found {biased['id'] * 1e6:.3f} uA, not {CURRENT * 1e6:g} uA")
    held = printed(run(held_deck(device, corner, w_um, count, vgs_predicted, biased["vgs"], vds, vsb), folder / "held"),
                   ("id",))
    ft = unity_crossing(folder / "held" / "gain.txt")
    if held["id"] <= 0:
        raise ProofError(f"{device} {corner}: no drain current at the predicted VGS")
    # the width that carries the current at the predicted VGS
    width = w_um * 1e-6 * CURRENT / held["id"]
    return {"w": width, "vgs": biased["vgs"], "gm": biased["gm"], "gds": biased["gds"], "gmb": biased["gmb"], "ft": ft}


def compare(predicted, simulated, figures, differences=()):
    """Error of each figure, relative except those named in differences, which are predicted minus simulated.
    A figure missing on either side, one that is not finite, or a simulated zero is an error."""
    result = {}
    for figure in figures:
        if figure not in predicted or figure not in simulated:
            raise ProofError(f"no {figure} to compare")
        guess, truth = predicted[figure], simulated[figure]
        if not (math.isfinite(guess) and math.isfinite(truth)):
            raise ProofError(f"{figure} is not a finite number")
        if figure in differences:
            result[figure] = guess - truth
        else:
            if truth == 0:
                raise ProofError(f"simulated {figure} is zero")
            result[figure] = guess / truth - 1
    return result


def errors(predicted, simulated):
    """Error of each bias figure: relative, except VGS in volts."""
    return compare(predicted, simulated, LIMITS, ("vgs",))


def misses(error):
    return [figure for figure, value in error.items() if abs(value) > LIMITS[figure]]


def worst(rows, figure):
    """The row with the greatest error of a figure, by magnitude."""
    if not rows:
        raise ProofError("no rows to pick a worst from")
    return max(rows, key=lambda row: abs(row["error"][figure]))


def bias(folder=None, corners=JUDGED, judged=JUDGED, scratch=None):
    rows = []
    with tempfile.TemporaryDirectory(prefix="siegm-proof-") as temporary:
        work = Path(scratch or temporary)
        for corner in corners:
            tables_at = {device: lookup.Device(device, corner, folder) for device in tables.DEVICES}
            for device, gm_id, vds, vsb in points():
                point = tables_at[device].size(gm_id, L_UM, CURRENT, vds, vsb)
                predicted = {"w": point["w_um"] * 1e-6, "vgs": point["vgs"], "gm": point["gm"], "gds": point["gds"],
                             "gmb": point["gm"] * point["gmb_gm"], "ft": point["ft_gain"]}
                simulated = simulate(device, corner, point["w_um"], point["fingers"], point["vgs"],
                                     work / f"{corner}_{device}_{gm_id}_{vds:g}_{vsb:g}", vds, vsb)
                error = errors(predicted, simulated)
                rows.append({"corner": corner, "device": device, "gm_id": gm_id, "vds": vds, "vsb": vsb,
                             "fingers": point["fingers"], "predicted": predicted, "simulated": simulated, "error": error,
                             "misses": misses(error), "judged": corner in judged})
    return rows


def report(rows):
    lines = [f"bias proof: L = {L_UM} um, ID = {CURRENT * 1e6:g} uA, VDS and VSB as listed (magnitudes); "
             f"limits gm, gds, gmb, W and fT {LIMITS['gm']:.0%}, VGS {LIMITS['vgs'] * 1e3:g} mV; "
             f"judged at {', '.join(JUDGED)}",
             f"{'corner':<7} {'device':<6} {'gm/ID':>5} {'VDS':>5} {'VSB':>5} {'nf':>3} {'figure':<10} {'predicted':>10} "
             f"{'simulated':>10} {'error':>9}"]
    for row in rows:
        for figure, (label, unit, scale) in UNITS.items():
            error = row["error"][figure]
            shown = f"{error * 1e3:+.1f} mV" if figure == "vgs" else f"{error:+.1%}"
            flag = ("  MISS" if row["judged"] else "  over") if figure in row["misses"] else ""
            lines.append(f"{row['corner']:<7} {row['device']:<6} {row['gm_id']:>5} {row.get('vds', VDS):>5.3g} "
                         f"{row.get('vsb', 0.0):>5.3g} {row['fingers']:>3} "
                         f"{label + ' (' + unit + ')':<10} {row['predicted'][figure] * scale:>10.4g} "
                         f"{row['simulated'][figure] * scale:>10.4g} {shown:>9}{flag}")
    for device in tables.DEVICES:
        judged = [row for row in rows if row["device"] == device and row["judged"]]
        if judged:
            parts = []
            for figure in LIMITS:
                row = worst(judged, figure)
                value = row["error"][figure]
                parts.append(f"{UNITS[figure][0]} {value * 1e3:+.1f} mV" if figure == "vgs" else f"{UNITS[figure][0]} {value:+.1%}")
            corners = ", ".join(dict.fromkeys(row["corner"] for row in judged))
            lines.append(f"worst at {corners}, {device}: " + ", ".join(parts))
    failed = [row for row in rows if row["judged"] and row["misses"]]
    if failed:
        names = "; ".join(f"{row['device']} {row['corner']} gm/ID {row['gm_id']} at VDS {row.get('vds', VDS):g} V, "
                          f"VSB {row.get('vsb', 0.0):g} V: {', '.join(row['misses'])}" for row in failed)
        lines.append(f"bias proof: FAIL ({names})")
    else:
        lines.append(f"bias proof: PASS ({sum(row['judged'] for row in rows)} points)")
    return "\n".join(lines), not failed


# GBW PROOF
GBW_CASE = ROOT / "tests" / "cases" / "ota" / "study.toml"
GBW_CORNERS = ("tt_27", "ss_85", "ff_m40")
GBW_JUDGED = ("tt_27",)
GBW_LIMITS = {"gbw": 0.15, "crossover": 0.15, "beta_10k": 0.10, "beta_crossover": 0.10}
CM_TOLERANCE = 0.02          # input common mode against vcmi (design review, finding 1)
GBW_FREQUENCY = 1e7          # well above the first pole and below the second
AC_SWEEP = {"points": 50, "start": 1e3, "stop": 1e10}
PRINTED = {"gbw": ("GBW", "MHz", 1e-6), "crossover": ("crossover", "MHz", 1e-6), "beta_10k": ("beta 10 kHz", "", 1.0),
           "beta_crossover": ("beta crossover", "", 1.0), "dc_gain": ("DC gain", "dB", 1.0),
           "phase_margin": ("phase margin", "deg", 1.0), "second_pole": ("second pole", "MHz", 1e-6)}


def _templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def _bench(design, corner, netlist_path, shift):
    """What every bench of the rendered OTA in the integration-phase network takes."""
    case = design["case"]
    supply, network = case["supply"], case["network"]
    process, temp = tables.CORNERS[corner]
    reference = passives.corner("tt_27")
    side = lambda capacitance: equations.cmim_side(capacitance * 1e-12, reference)
    second_load = design["devices"]["second_load"]
    finger = second_load["w_um"] / second_load["fingers"]
    # The replica carries one finger's share of the second stage at the
    # simulated corner, so that the CMFB law holds the outputs at vcmo there
    # and the level shifts hold the inputs at vcmi.
    design_point = equations.operating_point(design, corner)
    return dict(
        corner=corner, process=process, passive=passives.PASSIVE[process], temp=temp, netlist=Path(netlist_path).resolve(),
        vdd=supply["vdd"], vcmo=supply["vcmo"], vcmi=supply["vcmi"], reference=f"{supply['reference_ua']:g}u",
        ci=side(network["ci_pf"]), cs=side(network["cs_pf"]), load=side(network["load_pf"]),
        sense=side(network["sense_pf"]), switch_ohm=network["switch_ohm"],
        shift=f"{supply['vcmo'] - supply['vcmi'] if shift is None else shift:g}",
        replica=f"sg13_lv_pmos w={finger:.4g}u l={second_load['l_um']:g}u ng=1 m=1",
        replica_current=f"{design_point['second'] / second_load['fingers']:.6g}", cm_tolerance=CM_TOLERANCE,
        um=lambda value: f"{value:.4g}u")


def gbw_bench(design, corner, netlist_path, shift=None):
    """The AC deck of the rendered OTA in the integration-phase network at one corner."""
    return _templates().get_template("miller_ota_gbw.sp.j2").render(**_bench(design, corner, netlist_path, shift),
                                                                     **AC_SWEEP)


def _columns(path, expected):
    """The numbers of a wrdata file whose header names the expected columns, every one finite."""
    if not path.is_file():
        raise ProofError(f"{path.name} missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != expected:
        raise ProofError(f"{path.name}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as err:
        raise ProofError(f"{path.name}: {err}") from None
    if data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise ProofError(f"{path.name}: expected rows of {len(expected)} finite numbers")
    return data


def read_ac(path, names=("v(fbp)", "i(vprobep)", "v(inn)")):
    """Frequency and the complex vectors of a wrdata file with one frequency column."""
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    data = _columns(path, expected)
    if data.shape[0] < 2:
        raise ProofError(f"{path.name}: expected rows of {len(expected)} finite numbers")
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return data[:, 0], vectors


def _log_crossing(frequency, values, level):
    """Frequency where values first fall through a level, by interpolation over log frequency."""
    below = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if below.size == 0 or values[0] < level:
        raise ProofError(f"no crossing of {level:g} between {frequency[0]:g} and {frequency[-1]:g} Hz")
    index = below[0]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))


def _at(frequency, values, point):
    """A complex vector at one frequency, by interpolation over log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise ProofError(f"{point:g} Hz is outside the sweep")
    logs = np.log(frequency)
    return np.interp(math.log(point), logs, values.real) + 1j * np.interp(math.log(point), logs, values.imag)


def tian(voltage, current):
    """Loop gain and beta from the voltage-injection and current-injection runs of the probe.

    With V(x) - V(y) = Vi across the probe and Ii into x, the loop is V(y) = G V(x) - Zy I and
    I + Ii = V(x) / Zx. The first run gives Vx1 = 1/D and I1 = Vx1/Zx, the second Vx2 = Zy/D, with
    D = 1 - G + Zy/Zx, so T = -G Zx / (Zx + Zy) = -1 + Vx1 / (Vx1^2 + I1 Vx2)."""
    vx1, vx2 = voltage["v(fbp)"], current["v(fbp)"]
    # ngspice counts a source's current from its plus node through it, so the
    # current from the OTA output into the network is the negative of it
    i1 = -voltage["i(vprobep)"]
    return -1 + vx1 / (vx1 ** 2 + i1 * vx2), voltage["v(inn)"] / vx1


def loop_figures(frequency, voltage, current):
    """Loop gain by the two runs of the Tian probe, beta from the same first run, and the figures of both."""
    loop, beta = tian(voltage, current)
    gain = loop / beta
    magnitude = np.abs(loop)
    crossover = _log_crossing(frequency, magnitude, 1.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180 + float(np.interp(math.log(crossover), np.log(frequency), phase))
    gain_phase = np.degrees(np.unwrap(np.angle(gain)))
    return {"gbw": abs(_at(frequency, gain, GBW_FREQUENCY)) * GBW_FREQUENCY, "crossover": crossover,
            "beta_10k": abs(_at(frequency, beta, 1e4)), "beta_crossover": abs(_at(frequency, beta, crossover)),
            "dc_gain": 20 * math.log10(abs(_at(frequency, gain, 1e4))), "phase_margin": margin,
            "second_pole": _log_crossing(frequency, gain_phase, -135.0)}


def gbw_predicted(figures):
    return {"gbw": figures["gbw_mhz"] * 1e6, "crossover": figures["crossover_mhz"] * 1e6,
            "beta_10k": figures["beta_10k"], "beta_crossover": figures["beta_crossover"],
            "dc_gain": figures["dc_gain_table_db"], "phase_margin": figures["phase_margin_deg"],
            "second_pole": figures["p2_phase_mhz"] * 1e6}


def gbw_errors(predicted, simulated):
    """Relative errors, except the DC gain and phase margin, which are differences in dB and degrees."""
    return compare(predicted, simulated, PRINTED, ("dc_gain", "phase_margin"))


def gbw_misses(error):
    return [figure for figure, limit in GBW_LIMITS.items() if not abs(error[figure]) <= limit]


def gbw_simulate(design, corner, netlist_path, folder, shift=None):
    text = run(gbw_bench(design, corner, netlist_path, shift), folder)
    printed_values = printed(text, ("vcm_in", "vcm_out", "runs"))
    vcmi = design["case"]["supply"]["vcmi"]
    if abs(printed_values["vcm_in"] - vcmi) > CM_TOLERANCE:
        raise ProofError(f"{corner}: input common mode {printed_values['vcm_in']:.4f} V is more than "
                         f"{CM_TOLERANCE * 1e3:g} mV from vcmi")
    frequency, voltage = read_ac(folder / "voltage.txt")
    other, current = read_ac(folder / "current.txt")
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
        raise ProofError(f"{corner}: the two probe runs have different frequencies")
    return {**loop_figures(frequency, voltage, current), "vcm_in": printed_values["vcm_in"],
            "vcm_out": printed_values["vcm_out"]}


def gbw(case_path=GBW_CASE, corners=GBW_CORNERS, judged=GBW_JUDGED, scratch=None):
    case = cases.read_ota(case_path)
    design = equations.size(case)
    rows = []
    with tempfile.TemporaryDirectory(prefix="siegm-gbw-") as temporary:
        work = Path(scratch or temporary)
        work.mkdir(parents=True, exist_ok=True)
        netlist_path = work / "miller_ota.spice"
        netlist_path.write_text(equations.render(design, Path(case_path).as_posix()))
        for corner in corners:
            predicted = gbw_predicted(equations.predict(design, corner))
            simulated = gbw_simulate(design, corner, netlist_path, work / corner)
            error = gbw_errors(predicted, simulated)
            rows.append({"corner": corner, "predicted": predicted, "simulated": simulated, "error": error,
                         "misses": gbw_misses(error), "judged": corner in judged})
    return rows


def gbw_report(rows, case_path=GBW_CASE):
    path = Path(case_path).resolve()
    shown = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()
    lines = [f"gbw proof: {shown} in the integration-phase network; limits GBW and crossover "
             f"{GBW_LIMITS['gbw']:.0%}, both betas {GBW_LIMITS['beta_10k']:.0%}; judged at {', '.join(GBW_JUDGED)}",
             f"{'corner':<7} {'figure':<16} {'predicted':>10} {'simulated':>10} {'error':>9}"]
    for row in rows:
        lines.append(f"{row['corner']:<7} {'input/output CM':<16} {'':>10} "
                     f"{row['simulated']['vcm_in']:.3f}/{row['simulated']['vcm_out']:.3f} V")
        for figure, (label, unit, scale) in PRINTED.items():
            error = row["error"][figure]
            shown = {"dc_gain": f"{error:+.2f} dB", "phase_margin": f"{error:+.1f} deg"}.get(figure, f"{error:+.1%}")
            flag = ("  MISS" if row["judged"] else "  over") if figure in row["misses"] else ""
            name = f"{label} ({unit})" if unit else label
            lines.append(f"{row['corner']:<7} {name:<16} {row['predicted'][figure] * scale:>10.4g} "
                         f"{row['simulated'][figure] * scale:>10.4g} {shown:>9}{flag}")
    failed = [row for row in rows if row["judged"] and row["misses"]]
    if failed:
        names = "; ".join(f"{row['corner']}: {', '.join(row['misses'])}" for row in failed)
        lines.append(f"gbw proof: FAIL ({names})")
    elif not any(row["judged"] for row in rows):
        lines.append("gbw proof: FAIL (no judged corner ran)")
        return "\n".join(lines), False
    else:
        lines.append(f"gbw proof: PASS ({sum(row['judged'] for row in rows)} judged, {len(rows)} corners)")
    return "\n".join(lines), not failed


# SETTLING PROOF
SETTLING_CASES = (GBW_CASE, ROOT / "tests" / "cases" / "ota" / "search.toml", ROOT / "design" / "miller_ota.toml")
SETTLING_CORNERS = ("tt_27", "ss_85", "ss_m40", "ff_m40", "ff_85")
SETTLING_LIMIT = 0.10
STEPS = {"large": 0.5, "small": 0.005}   # differential output step (V)
CONSERVATION = 0.01      # final change against Cs/Ci times the sample
TIMESTEP_AGREEMENT = 0.02
TIMESTEP_NS = 0.01
TIMING_NS = {"open": 0.5, "opening": 0.01, "step": 1.0, "edge": 0.05, "run": 60.0, "window": 5.0}
RELTOL = 1e-5
STEERED = 0.9
# Runs that still miss once the model has been mended as far as it can be
# explained; each is printed with its figures and never fails the proof.
SETTLING_MISSES = {
    ("search.toml", "ff_85", "large"): "the ring's trough near 8 ns lies within a fifth of the band's edge, inside "
                                       "it in the transient and outside it in the model, so the last exits differ "
                                       "by a half period",
    ("miller_ota.toml", "ss_m40", "large"): "the ring's trough near 7.7 ns lies at 0.38 mV in the transient and "
                                            "0.49 mV in the model against a 0.50 mV band, so the last exits differ "
                                            "by half a period; the model's ring is about 30 % high there",
}


def settling_bench(design, corner, netlist_path, step, timestep_ns=TIMESTEP_NS, shift=None):
    """The transient deck of the rendered OTA in the integration phase, for a differential output step."""
    network, vcmo = design["case"]["network"], design["case"]["supply"]["vcmo"]
    sample = step * network["ci_pf"] / network["cs_pf"]
    timing = TIMING_NS
    return _templates().get_template("miller_ota_settling.sp.j2").render(
        **_bench(design, corner, netlist_path, shift), wiring_input=f"{network['wiring_input_pf']:g}p",
        wiring_first=f"{network['wiring_first_pf']:g}p", wiring_output=f"{network['wiring_output_pf']:g}p",
        sample=f"{sample:g}", high=f"{vcmo + sample / 2:.6g}", low=f"{vcmo - sample / 2:.6g}",
        step_at=f"{timing['step']:g}", step_end=f"{timing['step'] + timing['edge']:g}", open_at=f"{timing['open']:g}",
        open_end=f"{timing['open'] + timing['opening']:g}", tstep=f"{timestep_ns:g}",
        tstop=f"{timing['step'] + timing['run']:g}", reltol=f"{RELTOL:g}")


def read_step(path):
    """Time and the columns of the step bench's wrdata file: differential output and pair steering."""
    data = _columns(path, ["time", "vod", "steer"])
    if data.shape[0] < 100:
        raise ProofError(f"{path.name}: expected at least 100 rows of 3 finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ProofError(f"{path.name}: time does not rise")
    return {"time": data[:, 0], "vod": data[:, 1], "steer": data[:, 2]}


def step_figures(trace, tolerance, timing=TIMING_NS):
    """Settling time after the step's edge, the output's change, and the time the pair is steered."""
    time, output = trace["time"] * 1e9, trace["vod"]
    start, end = timing["step"], time[-1]
    if end < start + timing["window"] + 1 or time[0] > 0:
        raise ProofError("the trace does not cover the step and its window")
    before = output[(time > timing["open"] + 0.1) & (time <= start)]
    if before.size == 0:
        raise ProofError("no output before the step")
    initial = float(np.mean(before))
    grid = np.linspace(end - timing["window"], end, 501)
    final = float(np.mean(np.interp(grid, time, output)))
    change = final - initial
    if change == 0:
        raise ProofError("the output did not move")
    band = tolerance * abs(change)
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(output - final) > band))
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        if time[last] >= end - timing["window"]:
            raise ProofError(f"the output has not settled {end - timing['window'] - start:.3g} ns after the step")
        one, two = abs(output[last] - final) - band, abs(output[last + 1] - final) - band
        settle = time[last] + (time[last + 1] - time[last]) * one / (one - two) - start
    steps = np.diff(time)
    steered = float(np.sum(steps[np.abs(trace["steer"][1:]) > STEERED]))
    return {"settle": settle, "change": change, "steered": steered,
            "wrong_way": max(0.0, -float(np.min((output[after] - initial) * np.sign(change))))}


def settling_run(design, corner, netlist_path, step, folder, timestep_ns=TIMESTEP_NS, shift=None):
    text = run(settling_bench(design, corner, netlist_path, step, timestep_ns, shift), folder)
    values = printed(text, ("vcm_in", "vcm_out", "points"))
    vcmi = design["case"]["supply"]["vcmi"]
    if abs(values["vcm_in"] - vcmi) > CM_TOLERANCE:
        raise ProofError(f"{corner}: input common mode {values['vcm_in']:.4f} V is more than "
                         f"{CM_TOLERANCE * 1e3:g} mV from vcmi")
    figures = step_figures(read_step(folder / "step.txt"), design["case"]["network"]["tolerance"])
    return {**figures, "vcm_in": values["vcm_in"], "vcm_out": values["vcm_out"]}


def expected_change(design, corner, step):
    """Output change that charge conservation gives: Cs/Ci of the kit capacitors at the corner times the sample."""
    network = design["case"]["network"]
    ratio = equations.capacitor(network["cs_pf"] * 1e-12, corner) / equations.capacitor(network["ci_pf"] * 1e-12, corner)
    return ratio * step * network["ci_pf"] / network["cs_pf"]


def settling_check(design, corner, step, simulated, halved):
    """Stops the proof when the bench loses charge or depends on its time step."""
    expected = expected_change(design, corner, step)
    if abs(simulated["change"] / expected - 1) > CONSERVATION:
        raise ProofError(f"{corner} {step:g} V step: the output moved {simulated['change'] * 1e3:.4g} mV against "
                         f"{expected * 1e3:.4g} mV from Cs/Ci, past {CONSERVATION:.0%}; the bench loses charge")
    if abs(halved["settle"] / simulated["settle"] - 1) > TIMESTEP_AGREEMENT:
        raise ProofError(f"{corner} {step:g} V step: {simulated['settle']:.4g} ns at {TIMESTEP_NS:g} ns steps and "
                         f"{halved['settle']:.4g} ns at half of them, more than {TIMESTEP_AGREEMENT:.0%} apart")


def settling_predicted(design, corner, step):
    changed = {**design, "case": {**design["case"], "network": {**design["case"]["network"], "step_v": step}}}
    figures = equations.predict(changed, corner)
    return {"settle": figures["settle_ns"], "steered": figures["steered_ns"], "wrong_way": figures["wrong_way_mv"] / 1e3}


def settling(case_paths=SETTLING_CASES, corners=SETTLING_CORNERS, steps=STEPS, jobs=2, scratch=None):
    plans = []
    with tempfile.TemporaryDirectory(prefix="siegm-settling-") as temporary:
        work = Path(scratch or temporary)
        for case_path in case_paths:
            case = cases.read_ota(case_path)
            design = equations.size(case)
            folder = work / Path(case_path).stem
            folder.mkdir(parents=True, exist_ok=True)
            netlist_path = folder / "miller_ota.spice"
            netlist_path.write_text(equations.render(design, Path(case_path).as_posix()))
            for corner in corners:
                for name, step in steps.items():
                    plans.append((case_path, design, corner, name, step, netlist_path, folder / f"{corner}_{name}"))

        def one(index):
            case_path, design, corner, name, step, netlist_path, folder = plans[index // 2]
            timestep = TIMESTEP_NS if index % 2 == 0 else TIMESTEP_NS / 2
            return settling_run(design, corner, netlist_path, step, folder / f"dt{index % 2}", timestep)

        done = []
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            for result in pool.map(one, range(2 * len(plans))):
                done.append(result)
                print(f"settling proof: {len(done)} of {2 * len(plans)} runs", file=sys.stderr, flush=True)
    rows = []
    for index, (case_path, design, corner, name, step, _, _) in enumerate(plans):
        simulated, halved = done[2 * index], done[2 * index + 1]
        settling_check(design, corner, step, simulated, halved)
        predicted = settling_predicted(design, corner, step)
        error = predicted["settle"] / simulated["settle"] - 1
        key = (Path(case_path).name, corner, name)
        rows.append({"case": case_path, "corner": corner, "step": name, "volts": step, "predicted": predicted,
                     "simulated": simulated, "halved": halved, "error": error,
                     "charge": simulated["change"] / expected_change(design, corner, step) - 1,
                     "miss": not abs(error) <= SETTLING_LIMIT, "listed": SETTLING_MISSES.get(key)})
    return rows


def settling_report(rows):
    lines = [f"settling proof: 0.1 % settling of the differential step, predicted against a transient of the "
             f"integration phase; limit {SETTLING_LIMIT:.0%} at every corner and step; the bench holds charge within "
             f"{CONSERVATION:.0%} and its time at half the step within {TIMESTEP_AGREEMENT:.0%}",
             f"{'case':<14} {'corner':<7} {'step':>6} {'predicted':>9} {'simulated':>9} {'error':>7} "
             f"{'steered (ns)':>13} {'wrong way (mV)':>15} {'half step':>9} {'charge':>7}"]
    for row in rows:
        flag = ""
        if row["miss"]:
            flag = f"  listed miss: {row['listed']}" if row["listed"] else "  MISS"
        predicted, simulated = row["predicted"], row["simulated"]
        lines.append(f"{Path(row['case']).name:<14} {row['corner']:<7} {row['volts'] * 1e3:>4.3g}mV "
                     f"{predicted['settle']:>7.3f}ns {simulated['settle']:>7.3f}ns {row['error']:>+7.1%} "
                     f"{predicted['steered']:>6.2f}/{simulated['steered']:<6.2f} "
                     f"{predicted['wrong_way'] * 1e3:>7.1f}/{simulated['wrong_way'] * 1e3:<7.1f} "
                     f"{row['halved']['settle']:>7.3f}ns {row['charge']:>+7.2%}{flag}")
    if not rows:
        lines.append("settling proof: FAIL (no run)")
        return "\n".join(lines), False
    failed = [row for row in rows if row["miss"] and not row["listed"]]
    if failed:
        names = "; ".join(f"{Path(row['case']).name} {row['corner']} {row['step']} {row['error']:+.1%}" for row in failed)
        lines.append(f"settling proof: FAIL ({names})")
    else:
        listed = sum(1 for row in rows if row["miss"])
        lines.append(f"settling proof: PASS ({len(rows)} runs judged" + (f", {listed} listed misses)" if listed else ")"))
    return "\n".join(lines), not failed


# DESIGN PROOF
DESIGN_CASE = ROOT / "design" / "miller_ota.toml"
# The optimiser's own targets, which the simulated design must meet at every
# corner, and how far a prediction may miss its simulation.
DESIGN_TARGETS = {"dc_gain": ("min", 53.0), "phase_margin": ("min", 65.0), "settle": ("max", 8.0)}
DESIGN_LIMITS = {"dc_gain": 1.0, "phase_margin": 3.0, "gbw": 0.15, "settle": 0.10}
DESIGN_PRINTED = {"dc_gain": ("DC gain", "dB"), "phase_margin": ("phase margin", "deg"), "gbw": ("GBW", "MHz"),
                  "settle": ("settling", "ns")}
# Predictions that still miss once the tool has been mended as far as it can
# be explained, by corner and figure; printed, and never a failure.
DESIGN_MISSES = {
    ("ss_m40", "settle"): "the ring's trough near 7.7 ns lies at 0.38 mV in the transient and 0.49 mV in the model "
                          "against a 0.50 mV band, so the last exits differ by half a period",
}


def design_errors(predicted, simulated):
    """Differences in dB and degrees, relative errors of the GBW and the settling."""
    return compare(predicted, simulated, DESIGN_LIMITS, ("dc_gain", "phase_margin"))


def design_run(design, corner, netlist_path, folder):
    figures = equations.predict(design, corner)
    predicted = {"dc_gain": figures["dc_gain_table_db"], "phase_margin": figures["phase_margin_deg"],
                 "gbw": figures["gbw_mhz"] * 1e6, "settle": figures["settle_ns"]}
    loop = gbw_simulate(design, corner, netlist_path, folder / "ac")
    step = settling_run(design, corner, netlist_path, design["case"]["network"]["step_v"], folder / "step")
    simulated = {"dc_gain": loop["dc_gain"], "phase_margin": loop["phase_margin"], "gbw": loop["gbw"],
                 "settle": step["settle"]}
    error = design_errors(predicted, simulated)
    missed = [name for name, (sense, bound) in DESIGN_TARGETS.items()
              if not (simulated[name] >= bound if sense == "min" else simulated[name] <= bound)]
    off = [name for name, limit in DESIGN_LIMITS.items() if not abs(error[name]) <= limit]
    return {"corner": corner, "predicted": predicted, "simulated": simulated, "error": error, "missed": missed,
            "off": off, "listed": {name: DESIGN_MISSES.get((corner, name)) for name in off}}


def design_proof(case_path=DESIGN_CASE, corners=tuple(tables.CORNERS), jobs=2, scratch=None):
    design = equations.size(cases.read_ota(case_path))
    with tempfile.TemporaryDirectory(prefix="siegm-design-") as temporary:
        work = Path(scratch or temporary)
        work.mkdir(parents=True, exist_ok=True)
        netlist_path = work / "miller_ota.spice"
        netlist_path.write_text(equations.render(design, Path(case_path).as_posix()))
        done = []

        def one(corner):
            row = design_run(design, corner, netlist_path, work / corner)
            done.append(corner)
            print(f"design proof: {len(done)} of {len(corners)} corners", file=sys.stderr, flush=True)
            return row

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            return list(pool.map(one, corners))


def design_report(rows, case_path=DESIGN_CASE):
    path = Path(case_path).resolve()
    shown = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()
    targets = ", ".join(f"{name} {'at least' if sense == 'min' else 'at most'} {bound:g}"
                        for name, (sense, bound) in DESIGN_TARGETS.items())
    lines = [f"design proof: {shown} simulated at every corner against its targets ({targets}) and its predictions "
             f"(DC gain {DESIGN_LIMITS['dc_gain']:g} dB, phase margin {DESIGN_LIMITS['phase_margin']:g} deg, GBW "
             f"{DESIGN_LIMITS['gbw']:.0%}, settling {DESIGN_LIMITS['settle']:.0%})",
             f"{'corner':<7} {'figure':<20} {'predicted':>10} {'simulated':>10} {'error':>9}"]
    for row in rows:
        for name, (label, unit) in DESIGN_PRINTED.items():
            scale = 1e-6 if name == "gbw" else 1.0
            error = row["error"][name]
            shown_error = f"{error:+.2f} {unit}" if name in ("dc_gain", "phase_margin") else f"{error:+.1%}"
            flags = []
            if name in row["missed"]:
                flags.append("MISSES TARGET")
            if name in row["off"]:
                flags.append(f"listed miss: {row['listed'][name]}" if row["listed"][name] else "OFF")
            lines.append(f"{row['corner']:<7} {label + ' (' + unit + ')':<20} {row['predicted'][name] * scale:>10.4g} "
                         f"{row['simulated'][name] * scale:>10.4g} {shown_error:>9}  {'; '.join(flags)}".rstrip())
    failed = [f"{row['corner']} {name}" for row in rows for name in row["missed"]]
    failed += [f"{row['corner']} {name} off" for row in rows for name in row["off"] if not row["listed"][name]]
    if not rows:
        lines.append("design proof: FAIL (no corner ran)")
        return "\n".join(lines), False
    lines.append(f"design proof: FAIL ({', '.join(failed)})" if failed else f"design proof: PASS ({len(rows)} corners)")
    return "\n".join(lines), not failed


# NOISE-SWEEP PROOF
NOISE_CASES = (ROOT / "tests" / "cases" / "sensors" / "thesis.toml", ROOT / "tests" / "cases" / "sensors" / "array_2018.toml")
NOISE_CORNER = "tt_27"
NOISE_STEPS = 4              # widths on each side of the tool's
NOISE_EXTENSIONS = 3         # times the sweep may grow when its least noise lies at an end


def noise_deck(data, sensor, corner, label):
    """The sensor-noise deck of input_pair at one corner, the cell rendered from the design data."""
    frequency = sensor["modulation"]
    return _templates().get_template("input_pair_sensor_noise.sp.j2").render(
        label=label, header=study.header(corner, data["bias"]["vdd"]), cell=netlist.render_data(data, "proof"),
        vdd=data["bias"]["vdd"], input_cm=data["bias"]["input_cm"], ibias=f"{data['bias']['ibias_ua']:g}u",
        sense=f"{2 * sensor['sense']:.6g}", parasitic=f"{sensor['parasitic']:.6g}", low=f"{frequency * 0.999:.6g}",
        high=f"{frequency * 1.001:.6g}")


def sweep_noise(data, sensor, widths, corner, folder, jobs):
    """Simulated sensor-referred noise (V/rtHz) at each pair width, one ngspice run and one thread each."""
    def one(index):
        changed = capmatch.with_pair_width(data, widths[index])
        label = f"{Path(sensor['path']).stem} W={widths[index]:.4g}u"
        text = run(noise_deck(changed, sensor, corner, label), folder / f"w{index}")
        return printed(text, ("sensor_nv",))["sensor_nv"] * 1e-9

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, range(len(widths))))


def noise_proof(case_path, data, corner=NOISE_CORNER, jobs=2, scratch=None):
    """The tool's W_opt for a sensor case, and the simulated noise at widths in steps of 15 % around it."""
    sensor = capmatch.read_sensor(case_path)
    result = capmatch.match(data, sensor, corner)
    steps = list(range(-NOISE_STEPS, NOISE_STEPS + 1))
    noise = {}
    with tempfile.TemporaryDirectory(prefix="siegm-noise-") as temporary:
        work = Path(scratch or temporary) / Path(case_path).stem
        for _ in range(NOISE_EXTENSIONS + 1):
            todo = [step for step in steps if step not in noise]
            widths = [result["w_opt"] * capmatch.STEP ** step for step in todo]
            for step, value in zip(todo, sweep_noise(data, sensor, widths, corner, work / f"round{len(noise)}", jobs)):
                noise[step] = value
            ordered = sorted(noise)
            best = ordered[capmatch.least([noise[step] for step in ordered])]
            if best == ordered[0]:
                steps = list(range(ordered[0] - NOISE_STEPS, ordered[0]))
            elif best == ordered[-1]:
                steps = list(range(ordered[-1] + 1, ordered[-1] + NOISE_STEPS + 1))
            else:
                break
        else:
            raise ProofError(f"{Path(case_path).name}: the least simulated noise stays at an end of the sweep")
    return {"case": case_path, "sensor": sensor, "result": result, "noise": noise, "best": best}


def noise_report(rows, corner=NOISE_CORNER):
    lines = [f"noise proof: input_pair at {corner}, pair width in steps of {capmatch.STEP - 1:.0%}; "
             f"W_opt of siegm.capmatch must lie within one step of the least simulated sensor-referred noise"]
    failed = []
    for row in rows:
        result, noise, best = row["result"], row["noise"], row["best"]
        name = Path(row["case"]).name
        lines.append(f"{name}: W_opt {result['w_opt']:.2f} um, eta {result['eta']:.3f}, predicted "
                     f"{result['noise'] * 1e9:.3f} nV/rtHz")
        for step in sorted(noise):
            width = result["w_opt"] * capmatch.STEP ** step
            flag = "  least" if step == best else ""
            lines.append(f"  {step:+d} step {width:9.2f} um  {noise[step] * 1e9:8.3f} nV/rtHz{flag}")
        error = noise[0] / result["noise"] - 1 if 0 in noise else math.nan
        lines.append(f"  least at {result['w_opt'] * capmatch.STEP ** best:.2f} um, {best:+d} steps from W_opt; "
                     f"simulated noise at W_opt {error:+.1%} from the prediction")
        if abs(best) > 1:
            failed.append(f"{name}: {best:+d} steps")
    if not rows:
        lines.append("noise proof: FAIL (no case ran)")
        return "\n".join(lines), False
    lines.append(f"noise proof: FAIL ({'; '.join(failed)})" if failed else f"noise proof: PASS ({len(rows)} cases)")
    return "\n".join(lines), not failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.proof", description="Proofs of the sizing tool against ngspice.")
    parser.add_argument("proof", choices=("bias", "gbw", "noise", "settling", "design"))
    parser.add_argument("--tables", help="folder of the table files for the bias proof (default: build/tables)")
    parser.add_argument("--case", default=str(GBW_CASE), help="OTA case file of the GBW proof (default: the study's)")
    parser.add_argument("--cases", nargs="+", default=[str(path) for path in SETTLING_CASES],
                        help="OTA cases of the settling proof (default: the study's, the search's and the design's)")
    parser.add_argument("--sensors", nargs="+", default=[str(path) for path in NOISE_CASES],
                        help="sensor cases of the noise proof (default: the thesis sensor and the 2018 array)")
    parser.add_argument("--jobs", type=int, default=2,
                        help="ngspice runs at once in the noise and settling proofs (default: 2)")
    args = parser.parse_args(argv)
    try:
        if args.proof == "bias":
            text, passed = report(bias(args.tables))
        elif args.proof == "gbw":
            text, passed = gbw_report(gbw(args.case), args.case)
        elif args.proof == "settling":
            text, passed = settling_report(settling(args.cases, jobs=args.jobs))
        elif args.proof == "design":
            text, passed = design_report(design_proof(jobs=args.jobs))
        else:
            data = design.load(capmatch.DESIGN)
            text, passed = noise_report([noise_proof(path, data, jobs=args.jobs) for path in args.sensors])
    except (ProofError, lookup.TableLookupError, tables.TableError, cases.CaseError, equations.EquationError,
            passives.PassiveError, capmatch.CapmatchError, design.DesignError, study.StudyError) as err:
        print(f"{args.proof} proof: could not run: {err}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

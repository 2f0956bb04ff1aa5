import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from siegm import lookup, tables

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


def errors(predicted, simulated):
    """Error of each figure: relative, except VGS in volts. A figure missing on either side is an error."""
    result = {}
    for figure in LIMITS:
        if figure not in predicted or figure not in simulated:
            raise ProofError(f"no {figure} to compare")
        guess, truth = predicted[figure], simulated[figure]
        if not (math.isfinite(guess) and math.isfinite(truth)):
            raise ProofError(f"{figure} is not a finite number")
        if figure == "vgs":
            result[figure] = guess - truth
        else:
            if truth == 0:
                raise ProofError(f"simulated {figure} is zero")
            result[figure] = guess / truth - 1
    return result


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.proof", description="Proofs of the sizing tool against ngspice.")
    parser.add_argument("proof", choices=("bias",))
    parser.add_argument("--tables", help="folder of the table files (default: build/tables)")
    args = parser.parse_args(argv)
    try:
        text, passed = report(bias(args.tables))
    except (ProofError, lookup.TableLookupError, tables.TableError) as err:
        print(f"bias proof: could not run: {err}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

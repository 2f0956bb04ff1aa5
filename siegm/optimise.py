import argparse
import copy
import math
import os
import sys
import tomllib
from pathlib import Path

# OpenBLAS sums in another order with another number of threads, and the
# polish then ends on a different design, so the optimiser keeps it to one
# thread. This must come before numpy is first imported.
for _threads in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_threads] = "1"

import numpy as np
import optuna
from scipy import optimize as scipy_optimize

from siegm import cases, equations, lookup, passives, settling, tables

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "tests" / "cases" / "ota" / "study.toml"
START = ROOT / "tests" / "cases" / "ota" / "start.toml"
OUTPUT = ROOT / "design" / "miller_ota.toml"
SEED = 20261221
TRIALS = 40
POLISH = 12
FIRST_CORNERS = ("ff_85", "ss_85", "ss_m40", "ff_m40")

# TARGETS
# The optimiser's own margins on the specification's rows: figure, sense,
# bound and the scale that makes one unit of each margin alike for SLSQP.
TARGETS = {
    "dc_gain": ("dc_gain_db", "min", 53.0, 1.0),
    "phase_margin": ("phase_margin_deg", "min", 65.0, 1.0),
    "settling": ("settle_envelope_ns", "max", 8.0, 0.25),
    "swing": ("swing_vpp", "min", 1.1, 0.05),
    "offset": ("offset_3sigma_mv", "max", 4.5, 0.25),
    "headroom": ("headroom_least_mv", "min", 0.0, 10.0),
    "cm_damping": ("cm_damping", "min", 0.7, 0.1),
}
# The search holds the envelope of the ring, which moves smoothly; the last
# exit of the band, which is what the specification reads, is checked on the
# result and never lies later.
NOISE = ("noise_uv", "max", 20.0, 1.0)
HEADROOM_MARGIN_MV = 50.0

# VARIABLES
# name: section and key of the case, range, and whether it is searched on a
# log scale. x_share sets x_v as a share of the first-stage output, which is
# the second stage's VGS, so that the cascode never starts without room.
CONTINUOUS = {
    "tail_ua": ("currents", "tail_ua", 40.0, 400.0, True),
    "second_ua": ("currents", "second_ua", 60.0, 800.0, True),
    "cc_pf": ("compensation", "cc_pf", 0.1, 1.5, True),
    "rz_ohm": ("compensation", "rz_ohm", 300.0, 6000.0, True),
    "damping_pf": ("compensation", "damping_pf", 0.03, 0.3, True),
    "pair_gm_id": ("pair", "gm_id", 8.0, 22.0, False),
    "tail_gm_id": ("tail", "gm_id", 5.0, 14.0, False),
    "cascode_gm_id": ("cascode", "gm_id", 5.0, 22.0, False),
    "second_gm_id": ("second", "gm_id", 4.0, 10.0, False),
    "second_load_gm_id": ("second_load", "gm_id", 4.0, 12.0, False),
    "x_share": ("cascode", "x_v", 0.3, 0.75, False),
}
LENGTHS = {
    "pair_l": ("pair", (0.25, 0.35, 0.5, 0.7)),
    "tail_l": ("tail", (0.5, 0.7, 1.0, 1.5, 2.0)),
    "cascode_l": ("cascode", (0.25, 0.35, 0.5, 0.7, 1.0)),
    "load_l": ("load", (0.5, 0.7, 1.0, 1.5, 2.0)),
    "second_l": ("second", (0.25, 0.35, 0.5, 0.7)),
    "second_load_l": ("second_load", (0.35, 0.5, 0.7, 1.0)),
}
POLISHED = ("tail_ua", "second_ua", "cc_pf", "rz_ohm", "pair_gm_id", "cascode_gm_id", "second_gm_id", "x_share")
INSIDE = 0.05            # margin, in the targets' scales, that the polish keeps inside every target
STARTS = 2
DIGITS = 5


class OptimiseError(RuntimeError):
    """A problem the optimiser can't solve, or a design file it can't read."""


# CASES
def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise OptimiseError(f"{path}: no such case file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise OptimiseError(f"{path}: not valid TOML ({err})") from None
    try:
        cases.check_ota(data, path)
    except cases.CaseError as err:
        raise OptimiseError(str(err)) from None
    return data


def first_output(raw, gm_id, l_um):
    """The second stage's VGS at its gm/ID and L, at the case's corner and VDS = vcmo."""
    nmos = lookup.device("nmos", raw["corner"])
    return nmos.vgs(gm_id, l_um, raw["supply"]["vcmo"])


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def apply(base, params):
    """The raw case of the base with the parameters set, every value at DIGITS significant digits."""
    raw = copy.deepcopy(base)
    for name, (group, _) in LENGTHS.items():
        raw[group]["l_um"] = float(params[name])
    for name, (section, key, _, _, _) in CONTINUOUS.items():
        if name != "x_share":
            raw[section][key] = rounded(params[name])
    raw["cascode"]["x_v"] = rounded(params["x_share"] * first_output(raw, raw["second"]["gm_id"], raw["second"]["l_um"]))
    return raw


def parameters(raw):
    """The parameters of a raw case, the inverse of apply()."""
    params = {name: raw[group]["l_um"] for name, (group, _) in LENGTHS.items()}
    for name, (section, key, _, _, _) in CONTINUOUS.items():
        if name != "x_share":
            params[name] = raw[section][key]
    params["x_share"] = raw["cascode"]["x_v"] / first_output(raw, raw["second"]["gm_id"], raw["second"]["l_um"])
    return params


def toml_text(raw, header):
    """A case file of the raw case, in the sections of the case schema."""
    def value(item):
        if isinstance(item, str):
            return f'"{item}"'
        return f"{item:g}" if isinstance(item, float) and item != int(item) else f"{float(item):.1f}"
    lines = [f"# {line}" if line else "#" for line in header] + ["", f'kind = "{raw["kind"]}"', f'corner = "{raw["corner"]}"']
    for section in list(cases.OTA_SECTIONS) + list(cases.OTA_GROUPS):
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {value(item)}" for key, item in raw[section].items()]
    return "\n".join(lines) + "\n"


# EVALUATION
def score(targets, figures):
    """Supply current (mA) at the corner where it is greatest, and each target's least margin over the corners
    in the target's scale, positive where it is met, with the worst corner and value of each."""
    margins, worst = {}, {}
    for name, (figure, sense, bound, scale) in targets.items():
        corner, value = equations.worst({corner: values[figure] for corner, values in figures.items()}, sense)
        margins[name] = (value - bound if sense == "min" else bound - value) / scale
        worst[name] = (corner, value)
    supply_corner, supply = equations.worst({corner: values["supply_ma"] for corner, values in figures.items()}, "max")
    return {"supply": supply, "supply_corner": supply_corner, "margins": margins, "worst": worst}


class Problem:
    """The default problem: the base case's network and supply, the variables above, and the targets."""

    def __init__(self, base=BASE, noise=False, headroom_mv=0.0, targets=None):
        self.base = read_raw(base)
        self.targets = dict(targets or TARGETS)
        if noise:
            self.targets["noise"] = NOISE
        figure, sense, _, scale = self.targets["headroom"]
        self.targets["headroom"] = (figure, sense, headroom_mv, scale)
        self.corners = list(FIRST_CORNERS)
        self.cache = {}

    def evaluate(self, params, corners=None, quick=False):
        """Supply current (mA, greatest over the corners) and each target's least margin in its scale, or the
        reason when the case can't be sized or biased. A quick evaluation leaves out the step where a target
        of the operating point or the small-signal loop already misses, and gives no settling then."""
        corners = tuple(corners or self.corners)
        try:
            raw = apply(self.base, params)
        except lookup.TableLookupError as err:
            return {"failed": str(err)}
        key = (toml_text(raw, []), corners)
        if key in self.cache:
            return self.cache[key]
        if quick and (key, "quick") in self.cache:
            return self.cache[(key, "quick")]
        try:
            design = equations.size(cases.check_ota(raw, "candidate"))
            if quick:
                figures = {corner: equations.predict(design, corner, step=False) for corner in corners}
                early = {name: target for name, target in self.targets.items() if target[0] != "settle_envelope_ns"}
                result = score(early, figures)
                if any(margin < 0 for margin in result["margins"].values()):
                    result.update(figures=figures, raw=raw, quick=True)
                    self.cache[(key, "quick")] = result
                    return result
            figures = {corner: equations.predict(design, corner) for corner in corners}
        except (equations.EquationError, lookup.TableLookupError, cases.CaseError, passives.PassiveError,
                settling.SettlingError) as err:
            result = {"failed": str(err)}
        else:
            result = {**score(self.targets, figures), "figures": figures, "raw": raw}
        self.cache[key] = result
        return result

    def violation(self, result):
        if "failed" in result:
            return math.inf
        return sum(max(0.0, -margin) for margin in result["margins"].values())

    def feasible(self, result):
        return "failed" not in result and "quick" not in result and self.violation(result) == 0


# SEARCH
def _suggest(trial):
    params = {}
    for name, (_, choices) in LENGTHS.items():
        params[name] = trial.suggest_categorical(name, choices)
    for name, (_, _, low, high, log) in CONTINUOUS.items():
        params[name] = trial.suggest_float(name, low, high, log=log)
    return params


def search(problem, trials, seed, start=None, progress=print):
    """TPE over every variable with the targets as constraints; the trials in the order they ran."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(10, trials), multivariate=True)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if start is not None:
        study.enqueue_trial(start)
    best = [math.inf]

    def objective(trial):
        params = _suggest(trial)
        result = problem.evaluate(params, quick=True)
        for name in problem.targets:
            # A candidate that can't be sized is as far out as any, and a
            # settling left out for a miss elsewhere counts as met.
            margin = 100.0 if "failed" in result else -result["margins"].get(name, 0.0)
            trial.set_constraint(name, margin)
        if "failed" in result:
            value = 100.0
        else:
            value = result["supply"]
            if problem.feasible(result):
                best[0] = min(best[0], value)
        shown = f"{best[0]:.4f} mA" if math.isfinite(best[0]) else "none yet"
        progress(f"siegm.optimise: trial {trial.number + 1} of {trials}, best feasible supply {shown}")
        return value

    study.optimize(objective, n_trials=trials)
    return [trial.params for trial in study.trials]


def _scaled(params):
    vector = []
    for name in POLISHED:
        _, _, low, high, log = CONTINUOUS[name]
        value = min(max(params[name], low), high)
        vector.append((math.log(value / low) / math.log(high / low)) if log else (value - low) / (high - low))
    return np.array(vector)


def _unscaled(vector, params):
    params = dict(params)
    for name, value in zip(POLISHED, vector):
        _, _, low, high, log = CONTINUOUS[name]
        value = min(max(float(value), 0.0), 1.0)
        params[name] = low * (high / low) ** value if log else low + value * (high - low)
    return params


def polish(problem, params, steps, progress=print):
    """SLSQP over the continuous sizes from a point, with the lengths held; the best feasible point it met."""
    names = list(problem.targets)
    failed = -10.0

    def result_at(vector):
        return problem.evaluate(_unscaled(vector, params))

    # Each target at each corner is a constraint of its own, and the supply
    # of each corner too, because the worst of several corners has a kink
    # wherever the worst one changes, which misleads the finite differences.
    count = len(names) * len(problem.corners)

    def supply(vector):
        result = result_at(vector)
        return result.get("supply", 100.0)

    def margins(vector):
        result = result_at(vector)
        if "failed" in result:
            return np.full(count, failed)
        return np.array([_margin(problem, name, result["figures"][corner]) - INSIDE
                         for corner in problem.corners for name in names])

    met = []

    def step(vector):
        met.append(len(met) + 1)
        progress(f"siegm.optimise: polish step {len(met)} of {steps}")

    start = _scaled(params)
    scipy_optimize.minimize(supply, start, method="SLSQP", bounds=[(0.0, 1.0)] * len(POLISHED),
                            constraints=[{"type": "ineq", "fun": margins}], callback=step,
                            options={"maxiter": steps, "ftol": 1e-4, "eps": 2e-3})
    # the best feasible point of every one evaluated, so that a step that
    # left the feasible region does not lose an earlier one
    return _feasible(problem)


def _feasible(problem):
    """Every point met so far that meets the targets at the problem's corners, least supply first."""
    found = [(value["supply"], value["raw"]) for key, value in problem.cache.items()
             if key[1] == tuple(problem.corners) and problem.feasible(value)]
    return sorted(found, key=lambda item: (item[0], toml_text(item[1], [])))


def optimise(problem, trials=TRIALS, steps=POLISH, seed=SEED, start=START, progress=print):
    """The sized case of least supply current that meets every target at every corner, as a raw case, with
    its figures at the nine corners."""
    start_params = parameters(read_raw(start)) if start else None
    history = search(problem, trials, seed, start_params, progress)
    scored = []
    for params in history:
        result = problem.evaluate(params, quick=True)
        # a quick result misses a target already, so it ranks behind a whole one
        rank = problem.violation(result) + (1.0 if "quick" in result else 0.0)
        scored.append((rank, result.get("supply", math.inf), len(scored), params))
    scored.sort(key=lambda item: item[:3])
    starts = [item[3] for item in scored]

    # The polish runs from the best trial, and from the next one only when
    # the first found nothing that meets the targets. A corner where the
    # result misses joins the corners and the polish runs again from there.
    for _ in range(len(tables.CORNERS)):
        for point in starts[:STARTS]:
            polish(problem, point, steps, progress)
            if _feasible(problem):
                break
        feasible = _feasible(problem)
        if not feasible:
            break
        raw = feasible[0][1]
        everywhere = problem.evaluate(parameters(raw), tables.CORNERS)
        if "failed" in everywhere:
            raise OptimiseError(f"the best design fails at the nine corners: {everywhere['failed']}")
        missed = [corner for corner in tables.CORNERS if corner not in problem.corners and any(
            _margin(problem, name, everywhere["figures"][corner]) < 0 for name in problem.targets)]
        if not missed:
            return raw, everywhere
        progress(f"siegm.optimise: {', '.join(missed)} added to the corners")
        problem.corners += missed
        starts = [parameters(raw)]
    raise OptimiseError(binding(problem))


def _margin(problem, name, figures):
    figure, sense, bound, scale = problem.targets[name]
    value = figures[figure]
    return (value - bound if sense == "min" else bound - value) / scale


def binding(problem):
    """The reason no design was found: the target most violated by the least violating candidate."""
    results = [value for key, value in problem.cache.items() if "failed" not in value and "quick" not in value]
    if not results:
        reasons = sorted({value["failed"] for value in problem.cache.values()})
        return f"no candidate could be sized or biased ({reasons[0] if reasons else 'none ran'})"
    least = min(results, key=problem.violation)
    name = min(least["margins"], key=least["margins"].get)
    figure, sense, bound, _ = problem.targets[name]
    corner, value = least["worst"][name]
    return (f"no design meets every target; {name} binds: the least violating candidate gives {figure} = "
            f"{value:.4g} at {corner}, against {'at least' if sense == 'min' else 'at most'} {bound:g}")


# REPORT
def report(problem, raw, everywhere):
    lines = [f"supply {everywhere['supply']:.4f} mA at {everywhere['supply_corner']}"]
    for name, (figure, sense, bound, _) in problem.targets.items():
        corner, value = equations.worst({corner: everywhere["figures"][corner][figure] for corner in tables.CORNERS},
                                        sense)
        margin = value - bound if sense == "min" else bound - value
        lines.append(f"  {name:13s} worst {figure} = {value:.4g} at {corner:7s} (target {sense} {bound:g}, margin "
                     f"{margin:+.4g})")
    for figure in ("noise_uv", "crossover_mhz", "tail_ua", "second_ua"):
        corner, value = equations.worst({corner: everywhere["figures"][corner][figure] for corner in tables.CORNERS},
                                        "max")
        lines.append(f"  {figure:13s} greatest {value:.4g} at {corner}")
    return lines


def headroom_cost(base, noise, targets, raw, corners, steps, progress=print):
    """What every device's VDS at least HEADROOM_MARGIN_MV above its vdsat costs, polished from the design."""
    problem = Problem(base, noise=noise, headroom_mv=HEADROOM_MARGIN_MV, targets=targets)
    problem.corners = list(corners)
    candidates = polish(problem, parameters(raw), steps, progress)
    if not candidates:
        least = min((value for value in problem.cache.values() if "failed" not in value), key=problem.violation,
                    default=None)
        reached = "" if least is None else f"; the polish reached {least['worst']['headroom'][1]:.1f} mV"
        return f"  {HEADROOM_MARGIN_MV:g} mV on every device: not met within {steps} polish steps{reached}"
    supply = candidates[0][0]
    return (f"  {HEADROOM_MARGIN_MV:g} mV on every device: {supply:.4f} mA at the design's corners "
            f"({supply - problem.evaluate(parameters(raw))['supply']:+.4f} mA)")


def header(arguments, problem, everywhere):
    return [f"Generated by `python3 -m siegm.optimise {arguments}`; rerun that command to renew it, and do not edit.",
            f"Supply {everywhere['supply']:.4f} mA at {everywhere['supply_corner']}, every target met at the nine "
            f"corners: {', '.join(f'{name} {bound:g}' for name, (_, _, bound, _) in problem.targets.items())}."]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.optimise",
                                     description="Size miller_ota for the least supply current that meets the targets.")
    parser.add_argument("--trials", type=int, default=TRIALS, help=f"TPE trials (default: {TRIALS})")
    parser.add_argument("--polish", type=int, default=POLISH, help=f"SLSQP steps (default: {POLISH})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"TPE seed (default: {SEED})")
    parser.add_argument("--base", default=str(BASE), help="case whose network and supply are kept")
    parser.add_argument("--start", default=str(START), help="case tried first")
    parser.add_argument("--with-noise", action="store_true", help="add the noise row as a target")
    parser.add_argument("--dc-gain-db", type=float, help="another DC gain target")
    parser.add_argument("-o", "--output", default=str(OUTPUT), help=f"design file to write (default: {OUTPUT})")
    parser.add_argument("--compare", action="store_true", help="write nothing; fail unless the result equals the output file")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.polish < 1:
        print("siegm.optimise: --trials and --polish take at least 1", file=sys.stderr)
        return 2
    progress = lambda text: print(text, file=sys.stderr, flush=True)
    try:
        targets = dict(TARGETS)
        if args.dc_gain_db is not None:
            targets["dc_gain"] = ("dc_gain_db", "min", args.dc_gain_db, 1.0)
        problem = Problem(args.base, noise=args.with_noise, targets=targets)
        raw, everywhere = optimise(problem, args.trials, args.polish, args.seed, args.start, progress)
        lines = report(problem, raw, everywhere)
        if not args.compare:
            lines.append(headroom_cost(args.base, args.with_noise, targets, raw, problem.corners, args.polish, progress))
    except OptimiseError as err:
        print(f"siegm.optimise: {err}", file=sys.stderr)
        return 1
    arguments = [f"--trials {args.trials}", f"--polish {args.polish}", f"--seed {args.seed}"]
    if args.with_noise:
        arguments.append("--with-noise")
    if args.dc_gain_db is not None:
        arguments.append(f"--dc-gain-db {args.dc_gain_db:g}")
    text = toml_text(raw, header(" ".join(arguments), problem, everywhere))
    print("\n".join(lines))
    if args.compare:
        path = Path(args.output)
        if not path.is_file() or path.read_text() != text:
            print(f"siegm.optimise: the result differs from {path}", file=sys.stderr)
            return 1
        print(f"siegm.optimise: the result equals {path}")
        return 0
    Path(args.output).write_text(text)
    print(f"siegm.optimise: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

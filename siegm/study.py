import argparse
import copy
import csv
import itertools
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from siegm import design, netlist, tables

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "input_pair"
FIGURES = {"ac": ("gain_vv", "f3db_mhz", "cin_ratio", "cin_split"), "noise": ("vn_nv",), "supply": ("idd_ua",), "offset": ("vos_mv",)}
CORNERS = tables.CORNERS
COLUMNS = ("gain_min", "gain_max", "noise_max", "cin_ratio_max", "idd_max", "cin_split_min", "cin_split_max",
           "vos_min", "vos_max", "sensor_nv_tt")
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# Reference sensor of the reference thesis, section 3.1.3
SENSE_FF = 20.0
PARASITIC_FF = 100.0


class StudyError(RuntimeError):
    """A study run that could not give every figure."""


def kit_root():
    try:
        return tables.kit_root()
    except tables.TableError as err:
        raise StudyError(str(err)) from None


def header(corner, vdd=1.2, seed=None):
    if corner not in CORNERS:
        raise StudyError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    process, temp = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    mismatch = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {models}/cornerRES.lib res_{PASSIVES[process]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVES[process]}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def parse(text, names):
    """Every value printed under each name, in print order. A bench may print a name more than once (one a pin)."""
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in values:
            try:
                value = float(match.group(2))
            except ValueError:
                raise StudyError(f"figure line not a number: {line.strip()}") from None
            # float() takes nan and inf, which ngspice prints for a failed measure
            if not math.isfinite(value):
                raise StudyError(f"figure line not a finite number: {line.strip()}")
            values[match.group(1)].append(value)
    missing = [name for name, found in values.items() if not found]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    return values


def run_bench(data, bench, corner, workdir, names=None, vdd=1.2, cell=None, seed=None):
    if cell is None:
        cell = netlist.render_data(data, source="study")
    deck_path = Path(bench) if bench.endswith(".sp") else BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise StudyError(f"no deck {deck_path}")
    body = deck_path.read_text().splitlines()
    deck = "\n".join([body[0], header(corner, vdd, seed), cell] + body[1:]) + "\n"
    try:
        text = tables.run_ngspice(deck, workdir, f"{bench} at {corner}, {vdd} V", seconds=120)
    except tables.TableError as err:
        raise StudyError(str(err)) from None
    return parse(text, names if names is not None else FIGURES[bench])


def deck_names(deck):
    text = Path(deck).read_text() if Path(deck).is_file() else ""
    names = re.findall(r'^echo "(\w+) = ', text, re.M) + re.findall(r'^meas \w+ (\w+) ', text, re.M)
    if not names:
        raise StudyError(f"{deck}: no echo \"name = ...\" lines to read")
    return list(dict.fromkeys(names))


def evaluate(data, corner, workdir, vdd=1.2, also=()):
    figures = {}
    for bench in FIGURES:
        figures.update(run_bench(data, bench, corner, workdir / bench, vdd=vdd))
    for index, deck in enumerate(also):
        figures.update(run_bench(data, deck, corner, workdir / f"also{index}", deck_names(deck), vdd))
    (noise,) = figures["vn_nv"]
    sensor = 2 * SENSE_FF + PARASITIC_FF
    figures["sensor_nv"] = [noise * (sensor + ratio * sensor) / (2 * SENSE_FF) for ratio in figures["cin_ratio"]]
    return figures


def spread(data, corner, workdir, samples, bench="offset", name="vos_mv"):
    """Mean less and plus 3 sigma of a figure over mismatch samples with the fixed seeds 1 to samples."""
    if samples < 2:
        raise StudyError(f"{samples} mismatch samples give no sigma; use 2 or more")
    values = []
    for seed in range(1, samples + 1):
        values += run_bench(data, bench, corner, workdir / f"seed{seed}", [name], seed=seed)[name]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean - 3 * sigma, mean + 3 * sigma


def worst(rows, name, largest):
    """The least or greatest value of a figure over rows that each hold a list of its values."""
    values = [value for row in rows for value in row[name]]
    if not values:
        raise StudyError(f"no value of {name} to pick a worst from")
    if any(not math.isfinite(value) for value in values):
        raise StudyError(f"{name} is not a finite number at some corner; no worst can be picked")
    return max(values) if largest else min(values)


def sized(base, point, load_twice=False):
    data = copy.deepcopy(base)
    for key, value in point.items():
        group, _, field = key.partition(".")
        if group not in data or not isinstance(data[group], dict) or field not in data[group]:
            raise StudyError(f"no design key {key}")
        data[group][field] = value
    if load_twice:
        data["load"]["l_um"] = round(2 * data["pair"]["l_um"], 3)
    try:
        return design.check(data, "study point " + ", ".join(f"{key}={value}" for key, value in point.items()))
    except design.DesignError as err:
        raise StudyError(str(err)) from None


def sweep(base, axes, corners, jobs, load_twice=False, supplies=(1.2,), also=(), samples=0):
    keys = list(axes)
    points = [dict(zip(keys, values)) for values in itertools.product(*(axes[key] for key in keys))]
    tasks = [(point, corner, vdd) for point in points for corner in corners for vdd in supplies]
    with tempfile.TemporaryDirectory(prefix="siegm-study-") as scratch:
        def one(index):
            point, corner, vdd = tasks[index]
            try:
                return point, corner, vdd, evaluate(sized(base, point, load_twice), corner, Path(scratch) / str(index), vdd, also)
            except StudyError as err:
                return point, corner, vdd, {"error": str(err)}

        # mismatch at tt 27 C and 1.2 V only, as the offset row is judged at the typical corners
        def scatter(index):
            try:
                return spread(sized(base, points[index], load_twice), "tt_27", Path(scratch) / f"mismatch{index}", samples)
            except StudyError as err:
                return str(err)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, range(len(tasks))))
            spreads = list(pool.map(scatter, range(len(points)))) if samples else [None] * len(points)
    extra = [name for deck in also for name in deck_names(deck)]
    table = []
    for point, scattered in zip(points, spreads):
        rows = [dict(figures, corner=corner, vdd=vdd) for p, corner, vdd, figures in results if p == point]
        failed = [f"{row['corner']} {row['vdd']} V: {row['error']}" for row in rows if "error" in row]
        if isinstance(scattered, str):
            failed.append(f"mismatch: {scattered}")
        mismatch = {} if not samples else {"offset_low": float("nan"), "offset_high": float("nan")}
        if samples and not isinstance(scattered, str):
            mismatch = {"offset_low": scattered[0], "offset_high": scattered[1]}
        if failed:
            table.append({**point, **{column: float("nan") for column in COLUMNS},
                          **{f"{name}_{end}": float("nan") for name in extra for end in ("min", "max")},
                          **{key: float("nan") for key in mismatch}, "error": "; ".join(failed)})
            continue
        spans = {}
        for name in extra:
            spans[f"{name}_min"] = worst(rows, name, largest=False)
            spans[f"{name}_max"] = worst(rows, name, largest=True)
        table.append({
            **point,
            "gain_min": worst(rows, "gain_vv", largest=False),
            "gain_max": worst(rows, "gain_vv", largest=True),
            "noise_max": worst(rows, "vn_nv", largest=True),
            "cin_ratio_max": worst(rows, "cin_ratio", largest=True),
            "idd_max": worst(rows, "idd_ua", largest=True),
            "cin_split_min": worst(rows, "cin_split", largest=False),
            "cin_split_max": worst(rows, "cin_split", largest=True),
            "vos_min": worst(rows, "vos_mv", largest=False),
            "vos_max": worst(rows, "vos_mv", largest=True),
            "sensor_nv_tt": next((max(row["sensor_nv"]) for row in rows if row["corner"] == "tt_27" and row["vdd"] == 1.2), float("nan")),
            **spans,
            **mismatch,
            "error": "",
        })
    return table


def print_deck(data, deck, corners, supplies=(1.2,)):
    names = deck_names(deck)
    with tempfile.TemporaryDirectory(prefix="siegm-deck-") as scratch:
        for corner in corners:
            for vdd in supplies:
                values = run_bench(data, deck, corner, Path(scratch) / f"{corner}_{vdd}", names, vdd)
                print(corner, f"vdd={vdd:g}", " ".join(f"{name}=" + "/".join(f"{value:.4g}" for value in values[name]) for name in names))
    return 0


def supply_list(text):
    try:
        supplies = [float(item) for item in text.split(",")]
    except ValueError:
        raise StudyError(f"--vdd {text}: expected a comma list of volts such as 1.08,1.2,1.32") from None
    if not all(0.5 <= vdd <= 1.5 for vdd in supplies):
        raise StudyError(f"--vdd {text}: a supply outside 0.5 to 1.5 V is not a supply of this kit's thin-oxide devices")
    return supplies


def axis(text):
    values = []
    for item in text.split(","):
        try:
            values.append(float(item) if "." in item else int(item))
        except ValueError:
            if not item.isidentifier():
                raise StudyError(f"--set value {item!r} is neither a number nor a word") from None
            values.append(item)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.study", description="Sweep input_pair sizes through its own benches.")
    parser.add_argument("design", help="design/input_pair.toml, the base point")
    parser.add_argument("--set", action="append", default=[], metavar="GROUP.KEY=V1,V2", help="an axis of the sweep")
    parser.add_argument("--load-device", choices=design.DEVICES, help="swap the load device")
    parser.add_argument("--load-twice", action="store_true", help="hold the load length at twice the pair length")
    parser.add_argument("--corners", default="tt_27", help="comma list of corners")
    parser.add_argument("--vdd", default="1.2", help="comma list of supplies, each run at every corner")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--also", action="append", default=[], metavar="DECK", help="a design-note deck whose figures join the table as least and greatest")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the offset bench at tt 27 C (seeds 1 to N)")
    parser.add_argument("--csv", help="write the table here too")
    parser.add_argument("--sort", default="gain_min")
    parser.add_argument("--deck", help="run this deck once per corner and print its figures instead of sweeping")
    args = parser.parse_args(argv)
    try:
        base = design.load(args.design)
        if args.load_device:
            base["load"]["device"] = args.load_device
        axes = {}
        for item in args.set:
            key, _, values = item.partition("=")
            if not values:
                raise StudyError(f"--set {item}: expected GROUP.KEY=V1,V2")
            axes[key] = axis(values)
        supplies = supply_list(args.vdd)
        if args.deck:
            return print_deck(base, args.deck, args.corners.split(","), supplies)
        for deck in args.also:
            deck_names(deck)
        if args.samples == 1 or args.samples < 0:
            raise StudyError(f"--samples {args.samples}: use 0 or 2 or more")
        table = sweep(base, axes, args.corners.split(","), args.jobs, args.load_twice, supplies, args.also, args.samples)
    except (design.DesignError, StudyError, ValueError) as err:
        print(f"siegm.study: {err}", file=sys.stderr)
        return 2
    if not table or args.sort not in table[0]:
        print(f"siegm.study: nothing to sort by '{args.sort}'", file=sys.stderr)
        return 2
    sign = -1 if args.sort.startswith("gain") else 1
    table.sort(key=lambda row: (row["error"] != "", sign * row[args.sort] if row["error"] == "" else 0))
    columns = list(table[0])
    writer = csv.DictWriter(sys.stdout, columns, delimiter="\t", lineterminator="\n")
    writer.writeheader()
    for row in table:
        writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})
    errors = sum(1 for row in table if row["error"])
    if errors:
        print(f"siegm.study: {errors} of {len(table)} points gave no figure at some corner (see the error column)", file=sys.stderr)
    if args.csv:
        Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
        with open(args.csv, "w", newline="") as handle:
            csv.DictWriter(handle, columns).writeheader()
            csv.DictWriter(handle, columns).writerows(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())

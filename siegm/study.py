import argparse
import copy
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from siegm import design, netlist

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "input_pair"
FIGURES = {"ac": ("gain_vv", "f3db_mhz", "cin_ratio"), "noise": ("vn_nv",), "supply": ("idd_ua",)}
CORNERS = {
    "tt_27": ("tt", 27), "tt_m40": ("tt", -40), "tt_85": ("tt", 85),
    "ss_m40": ("ss", -40), "ss_27": ("ss", 27), "ss_85": ("ss", 85),
    "ff_m40": ("ff", -40), "ff_27": ("ff", 27), "ff_85": ("ff", 85),
}
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# Reference sensor of the reference thesis, section 3.1.3
SENSE_FF = 20.0
PARASITIC_FF = 100.0


class StudyError(RuntimeError):
    """A study run that could not give every figure."""


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise StudyError(f"no IHP SG13G2 ngspice models under {root}")
    return root


def header(corner, vdd=1.2):
    if corner not in CORNERS:
        raise StudyError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    process, temp = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{PASSIVES[process]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVES[process]}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def parse(text, names):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"figure line not a number: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    return values


def run_bench(data, bench, corner, workdir, names=None):
    cell = netlist.render_data(data, source="study")
    deck_path = Path(bench) if bench.endswith(".sp") else BENCHES / f"{bench}.sp"
    if not deck_path.is_file():
        raise StudyError(f"no deck {deck_path}")
    body = deck_path.read_text().splitlines()
    deck = "\n".join([body[0], header(corner), cell] + body[1:]) + "\n"
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", workdir / ".spiceinit")
    (workdir / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{bench} at {corner} ran past 120 s") from None
    if done.returncode != 0:
        raise StudyError(f"{bench} at {corner}: ngspice exit {done.returncode}: {done.stderr.strip()[-300:]}")
    return parse(done.stdout, names if names is not None else FIGURES[bench])


def evaluate(data, corner, workdir):
    figures = {}
    for bench in FIGURES:
        figures.update(run_bench(data, bench, corner, workdir / bench))
    cin_ff = figures["cin_ratio"] * (2 * SENSE_FF + PARASITIC_FF)
    figures["sensor_nv"] = figures["vn_nv"] * (2 * SENSE_FF + PARASITIC_FF + cin_ff) / (2 * SENSE_FF)
    return figures


def worst(rows, name, largest):
    if not rows:
        raise StudyError("no corner to pick a worst from")
    pick = max if largest else min
    return pick(rows, key=lambda row: row[name])


def sized(base, point, load_twice=False):
    data = copy.deepcopy(base)
    for key, value in point.items():
        group, _, field = key.partition(".")
        if group not in data or not isinstance(data[group], dict) or field not in data[group]:
            raise StudyError(f"no design key {key}")
        data[group][field] = value
    if load_twice:
        data["load"]["l_um"] = round(2 * data["pair"]["l_um"], 3)
    return data


def sweep(base, axes, corners, jobs, load_twice=False):
    keys = list(axes)
    points = [dict(zip(keys, values)) for values in itertools.product(*(axes[key] for key in keys))]
    tasks = [(point, corner) for point in points for corner in corners]
    with tempfile.TemporaryDirectory(prefix="siegm-study-") as scratch:
        def one(index):
            point, corner = tasks[index]
            try:
                return point, corner, evaluate(sized(base, point, load_twice), corner, Path(scratch) / str(index))
            except StudyError as err:
                return point, corner, {"error": str(err)}

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(one, range(len(tasks))))
    table = []
    for point in points:
        rows = [dict(figures, corner=corner) for p, corner, figures in results if p == point]
        failed = [f"{row['corner']}: {row['error']}" for row in rows if "error" in row]
        if failed:
            table.append({**point, "gain_min": float("nan"), "noise_max": float("nan"), "cin_ratio_max": float("nan"),
                          "idd_max": float("nan"), "sensor_nv_tt": float("nan"), "error": "; ".join(failed)})
            continue
        table.append({
            **point,
            "gain_min": worst(rows, "gain_vv", largest=False)["gain_vv"],
            "noise_max": worst(rows, "vn_nv", largest=True)["vn_nv"],
            "cin_ratio_max": worst(rows, "cin_ratio", largest=True)["cin_ratio"],
            "idd_max": worst(rows, "idd_ua", largest=True)["idd_ua"],
            "sensor_nv_tt": next((row["sensor_nv"] for row in rows if row["corner"] == "tt_27"), float("nan")),
            "error": "",
        })
    return table


def print_deck(data, deck, corners):
    text = Path(deck).read_text() if Path(deck).is_file() else ""
    names = re.findall(r'^echo "(\w+) = ', text, re.M) + re.findall(r'^meas \w+ (\w+) ', text, re.M)
    if not names:
        raise StudyError(f"{deck}: no echo \"name = ...\" lines to read")
    with tempfile.TemporaryDirectory(prefix="siegm-deck-") as scratch:
        for corner in corners:
            values = run_bench(data, deck, corner, Path(scratch) / corner, names)
            print(corner, " ".join(f"{name}={values[name]:.4g}" for name in names))
    return 0


def axis(text):
    return [float(item) if "." in item else int(item) for item in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.study", description="Sweep input_pair sizes through its own benches.")
    parser.add_argument("design", help="design/input_pair.toml, the base point")
    parser.add_argument("--set", action="append", default=[], metavar="GROUP.KEY=V1,V2", help="an axis of the sweep")
    parser.add_argument("--load-device", choices=design.DEVICES, help="swap the load device")
    parser.add_argument("--load-twice", action="store_true", help="hold the load length at twice the pair length")
    parser.add_argument("--corners", default="tt_27", help="comma list of corners")
    parser.add_argument("--jobs", type=int, default=2)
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
        if args.deck:
            return print_deck(base, args.deck, args.corners.split(","))
        table = sweep(base, axes, args.corners.split(","), args.jobs, args.load_twice)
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

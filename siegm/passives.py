import argparse
import functools
import hashlib
import math
import os
import shlex
import sys
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from siegm import tables
from siegm.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "tables"
FILE_NAME = "passives.npz"

# GRID
PASSIVE = {"tt": "typ", "ss": "wcs", "ff": "bcs"}  # transistor corner to cornerRES.lib and cornerCAP.lib section
MODEL_FILES = ("capacitors_mod.lib", "resistors_mod.lib", "cornerCAP.lib", "cornerRES.lib")
WIDTHS_UM = (0.5, 1.0, 2.0)
LENGTHS_UM = {"rhigh": (10.0, 50.0, 200.0), "rppd": (2.0, 5.0, 20.0)}
KINDS = tuple(LENGTHS_UM)
CMIM_UM = (5.0, 10.0, 20.0)  # sides of the square cap_cmim
FREQUENCY = 1e6
BIAS = 0.5  # both resistor ends, body at 0 V
STEP = 0.01  # one end moves by this much either side of BIAS
FIT_LIMIT = 0.005  # greatest relative distance of a point from its fit
DECK_SECONDS = 120  # guard against a hung run only; a deck takes well under 1 s
WIDTH_TOLERANCE = 1e-9

# FIGURES
CMIM_FIGURES = ("cmim_area", "cmim_perimeter", "cmim_residual")
KIND_FIGURES = ("r_length", "r_end", "r_residual", "c_length", "c_end", "c_residual")


class PassiveError(ValueError):
    """A passive figure the table can't give: an unknown name, a size off the table, or a bad table file."""


def passive_corner(corner):
    """Section of cornerRES.lib and cornerCAP.lib that goes with a transistor corner."""
    if corner not in tables.CORNERS:
        raise PassiveError(f"unknown corner '{corner}', expected one of {', '.join(tables.CORNERS)}")
    return PASSIVE[tables.CORNERS[corner][0]]


def model_digest(root=None):
    """SHA-256 over the four passive model files, in the order of MODEL_FILES."""
    try:
        root = root or tables.kit_root()
    except TableError as err:
        raise PassiveError(str(err)) from None
    models = root / "libs.tech" / "ngspice" / "models"
    missing = [name for name in MODEL_FILES if not (models / name).is_file()]
    if missing:
        raise PassiveError(f"no passive models under {models} ({', '.join(missing)} missing)")
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update((models / name).read_bytes())
    return digest.hexdigest()


# DECKS
def figure_names():
    names = [f"cmim_{index}" for index in range(len(CMIM_UM))]
    for kind in KINDS:
        for quantity in ("r", "c"):
            names += [f"{quantity}_{kind}_{index_w}_{index_l}" for index_w in range(len(WIDTHS_UM))
                      for index_l in range(len(LENGTHS_UM[kind]))]
    return names


def deck(corner):
    process, temp = tables.CORNERS[corner]
    section = PASSIVE[process]
    omega = f"(2*pi*{FREQUENCY:g})"
    capacitors, resistors, capacitances, bodies, resistances = [], [], [], [], []
    for index, side in enumerate(CMIM_UM):
        capacitors.append(f"vc{index} c{index} 0 dc 0 ac 1\nxc{index} c{index} 0 cap_cmim w={side:g}u l={side:g}u")
        capacitances.append(f"let cmim_{index} = -imag(i(vc{index}))/{omega}\nprint cmim_{index}")

    # Every resistor has its own ammeter at the swept end and its own body
    # source, so one DC sweep and one AC point measure them all.
    for kind in KINDS:
        for index_w, width in enumerate(WIDTHS_UM):
            for index_l, length in enumerate(LENGTHS_UM[kind]):
                tag = f"{kind}_{index_w}_{index_l}"
                resistors.append(f"x{tag} a n{tag} bn{tag} {kind} w={width:g}u l={length:g}u\n"
                                 f"vm{tag} n{tag} b 0\n"
                                 f"vbn{tag} bn{tag} 0 0")
                bodies.append(f"let c_{tag} = imag(i(vbn{tag}))/{omega}\nprint c_{tag}")
                resistances.append(f"let r_{tag} = {2 * STEP:g}/(i(vm{tag})[0]-i(vm{tag})[1])\nprint r_{tag}")
    capacitors, resistors, measures, sweeps = ("\n".join(lines) for lines in
                                               (capacitors, resistors, capacitances + bodies, resistances))
    return f"""* siegm.passives {corner} res_{section} cap_{section} {temp} C
.lib cornerRES.lib res_{section}
.lib cornerCAP.lib cap_{section}
.temp {temp}

* CMIM
{capacitors}

* RESISTORS
va a 0 dc {BIAS:g} ac 1
vb b 0 dc {BIAS:g} ac 1
{resistors}

.control
set numdgt=12
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
{measures}
dc vb {BIAS - STEP:g} {BIAS + STEP:g} {2 * STEP:g}
{sweeps}
quit 0
.endc
.end
"""


def parse(output, names):
    """The printed figures of one deck, each a finite positive number."""
    if not output.strip():
        raise TableError("printed nothing")
    printed = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
            printed[fields[0]] = fields[2]
    missing = [name for name in names if name not in printed]
    if missing:
        raise TableError(f"no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''} in the output")
    values = {}
    for name in names:
        try:
            value = float(printed[name])
        except ValueError:
            raise TableError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{name} = {printed[name]} is not finite")
        if value <= 0:
            raise TableError(f"{name} = {printed[name]} is not positive")
        values[name] = value
    return values


# FITS
def fit(columns, values, label):
    """Least-squares coefficients of values over the columns, and the greatest relative distance of a point from the fit."""
    design = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    values = np.asarray(values, dtype=float)
    coefficients = np.linalg.lstsq(design, values, rcond=None)[0]
    residual = float(np.max(np.abs(design @ coefficients - values) / np.abs(values)))
    if not residual <= FIT_LIMIT:
        raise TableError(f"{label}: the fit leaves {100 * residual:.3g} % residual, above {100 * FIT_LIMIT:g} %")
    if not np.all(coefficients > 0):
        raise TableError(f"{label}: a fitted part that is not positive ({', '.join(f'{value:.4g}' for value in coefficients)})")
    return coefficients, residual


def reduce(corner, values):
    """Measured points and fitted figures of one corner."""
    sides = np.array(CMIM_UM)
    measured = np.array([values[f"cmim_{index}"] for index in range(len(CMIM_UM))])
    (area, perimeter), residual = fit((sides * sides, 2 * (sides + sides)), measured, f"{corner} cap_cmim")
    result = {"cmim_measured": measured, "cmim_area": area, "cmim_perimeter": perimeter, "cmim_residual": residual}
    for kind in KINDS:
        lengths = np.array(LENGTHS_UM[kind])
        for quantity, name in (("r", "resistance"), ("c", "body")):
            points = np.array([[values[f"{quantity}_{kind}_{index_w}_{index_l}"] for index_l in range(len(lengths))]
                               for index_w in range(len(WIDTHS_UM))])
            parts = [fit((lengths, np.ones_like(lengths)), row, f"{corner} {kind} w={width:g} um {name}")
                     for row, width in zip(points, WIDTHS_UM)]
            result[f"{kind}_{quantity}_measured"] = points
            result[f"{kind}_{quantity}_length"] = np.array([coefficients[0] for coefficients, _ in parts])
            result[f"{kind}_{quantity}_end"] = np.array([coefficients[1] for coefficients, _ in parts])
            result[f"{kind}_{quantity}_residual"] = np.array([residual for _, residual in parts])
    return result


def run_deck(corner, folder):
    label = f"passives {corner}"
    output = tables.run_ngspice(deck(corner), folder, label, DECK_SECONDS)
    try:
        return reduce(corner, parse(output, figure_names()))
    except TableError as err:
        raise TableError(f"deck {label}: {err}") from None


# BUILD
def build(output, jobs=2, command=None):
    """One deck a corner, then passives.npz; nothing is written unless every corner ran and fitted."""
    if jobs < 1:
        raise TableError(f"--jobs {jobs}: at least one worker is needed")
    root = tables.kit_root()
    try:
        digest = model_digest(root)
    except PassiveError as err:
        raise TableError(str(err)) from None
    meta = {"kit": f"ihp-sg13g2 at {root}", "model_digest": digest, "ngspice": tables.ngspice_version(),
            "command": command or "siegm.passives.build"}
    corners = tuple(tables.CORNERS)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".partial-passives-", dir=output) as scratch:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_deck, corner, Path(scratch) / f"deck{index}") for index, corner in enumerate(corners)]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        arrays = {name: np.array([result[name] for result in results]) for name in results[0]}
        path = Path(scratch) / FILE_NAME
        np.savez_compressed(path, **arrays, corners=np.array(corners),
                            process=np.array([tables.CORNERS[corner][0] for corner in corners]),
                            temp=np.array([float(tables.CORNERS[corner][1]) for corner in corners]),
                            passive=np.array([passive_corner(corner) for corner in corners]),
                            widths_um=np.array(WIDTHS_UM), cmim_um=np.array(CMIM_UM),
                            **{f"{kind}_lengths_um": np.array(LENGTHS_UM[kind]) for kind in KINDS},
                            frequency=np.array(FREQUENCY), bias=np.array(BIAS), fit_limit=np.array(FIT_LIMIT),
                            **{key: np.array(value) for key, value in meta.items()})
        os.replace(path, output / FILE_NAME)
    return output / FILE_NAME, len(corners)


# TABLE FILE
def _text(archive, key):
    value = archive[key]
    if value.shape != () or value.dtype.kind != "U":
        raise PassiveError(f"{key} is not a text field")
    return str(value)


class Passives:
    """Capacitors and resistors of the kit at one corner, from passives.npz."""

    def __init__(self, corner, folder=None):
        self.passive = passive_corner(corner)
        self.corner = corner
        self.path = Path(folder or FOLDER) / FILE_NAME
        if not self.path.is_file():
            raise PassiveError(f"{self.path}: no passives table; run make tables")
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                self._read(archive)
        except PassiveError as err:
            raise PassiveError(f"{self.path}: {err}") from None
        except (zipfile.BadZipFile, ValueError, KeyError, OSError, EOFError) as err:
            raise PassiveError(f"{self.path}: garbled passives table ({type(err).__name__}: {err}); "
                               f"run make tables") from None

    def _read(self, archive):
        per_kind = [f"{kind}_{figure}" for kind in KINDS for figure in KIND_FIGURES]
        axes = ["widths_um", "corners", "passive", "temp"]
        missing = [key for key in CMIM_FIGURES + tuple(per_kind) + tuple(axes) + ("model_digest",)
                   if key not in archive.files]
        if missing:
            raise PassiveError(f"no {', '.join(missing)}; run make tables")
        if _text(archive, "model_digest") != model_digest():
            raise PassiveError("made from other passive model files than those installed; run make tables")

        corners = [str(name) for name in archive["corners"]]
        if corners.count(self.corner) != 1:
            raise PassiveError(f"no corner {self.corner}; run make tables")
        index = corners.index(self.corner)
        count = len(corners)
        if archive["passive"].shape != (count,) or archive["temp"].shape != (count,):
            raise PassiveError("the corner fields do not match the corner list; run make tables")
        if str(archive["passive"][index]) != self.passive or float(archive["temp"][index]) != tables.CORNERS[self.corner][1]:
            raise PassiveError(f"holds {self.corner} at res_{archive['passive'][index]} and {archive['temp'][index]} C, "
                               f"not res_{self.passive} at {tables.CORNERS[self.corner][1]} C; run make tables")

        widths = np.array(archive["widths_um"], dtype=float)
        if widths.ndim != 1 or widths.size < 1 or not np.all(np.isfinite(widths)) or not np.all(widths > 0) \
                or not np.all(np.diff(widths) > 0):
            raise PassiveError("widths_um is not a rising list of positive widths; run make tables")
        self.widths = tuple(float(width) for width in widths)

        self.figures = {}
        for name in CMIM_FIGURES + tuple(per_kind):
            values = np.array(archive[name], dtype=float)
            expected = (count,) if name in CMIM_FIGURES else (count, widths.size)
            if values.shape != expected:
                raise PassiveError(f"{name} has shape {values.shape}, expected {expected}; run make tables")
            if name.endswith("residual"):
                if not np.all((values >= 0) & (values <= FIT_LIMIT)):
                    raise PassiveError(f"{name} is outside 0 to the {100 * FIT_LIMIT:g} % fit limit; run make tables")
            elif not (np.all(np.isfinite(values)) and np.all(values > 0)):
                raise PassiveError(f"{name} holds a value that is not finite and positive; run make tables")
            self.figures[name] = values[index]

    # SIZES
    @staticmethod
    def _positive(name, value, unit):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not (math.isfinite(value) and value > 0):
            raise PassiveError(f"{name} = {value} {unit}; a positive size is needed")
        return float(value)

    def _width(self, kind, w_um):
        if kind not in KINDS:
            raise PassiveError(f"unknown resistor '{kind}', expected one of {', '.join(KINDS)}")
        w_um = self._positive("w", w_um, "um")
        for index, width in enumerate(self.widths):
            if abs(w_um - width) <= WIDTH_TOLERANCE:
                return index
        raise PassiveError(f"{kind} w = {w_um:g} um is not in the passives table, which holds "
                           f"{', '.join(f'{width:g}' for width in self.widths)} um; use one of those or add the width "
                           f"to WIDTHS_UM in siegm/passives.py and run make tables")

    def part(self, kind, figure, w_um):
        """One fitted figure of a resistor: r_length (ohm/um), r_end (ohm), c_length (F/um) or c_end (F)."""
        index = self._width(kind, w_um)
        if figure not in KIND_FIGURES:
            raise PassiveError(f"unknown figure '{figure}', expected one of {', '.join(KIND_FIGURES)}")
        return float(self.figures[f"{kind}_{figure}"][index])

    # CAPACITORS
    @property
    def cmim_area_part(self):
        return float(self.figures["cmim_area"])

    @property
    def cmim_perimeter_part(self):
        return float(self.figures["cmim_perimeter"])

    def cmim(self, w_um, l_um):
        w_um, l_um = self._positive("w", w_um, "um"), self._positive("l", l_um, "um")
        return self.cmim_area_part * w_um * l_um + self.cmim_perimeter_part * 2 * (w_um + l_um)

    def cmim_area(self, area_um2, w_um=None):
        """A cap_cmim of that plate area, square unless a width is given."""
        area_um2 = self._positive("area", area_um2, "um^2")
        w_um = math.sqrt(area_um2) if w_um is None else self._positive("w", w_um, "um")
        return self.cmim(w_um, area_um2 / w_um)

    # RESISTORS
    def resistance(self, kind, w_um, l_um):
        index = self._width(kind, w_um)
        l_um = self._positive("l", l_um, "um")
        return float(self.figures[f"{kind}_r_length"][index] * l_um + self.figures[f"{kind}_r_end"][index])

    def body(self, kind, w_um, l_um):
        index = self._width(kind, w_um)
        l_um = self._positive("l", l_um, "um")
        return float(self.figures[f"{kind}_c_length"][index] * l_um + self.figures[f"{kind}_c_end"][index])

    def length(self, kind, ohms, w_um):
        index = self._width(kind, w_um)
        if isinstance(ohms, bool) or not isinstance(ohms, (int, float, np.floating, np.integer)) \
                or not (math.isfinite(ohms) and ohms > 0):
            raise PassiveError(f"{ohms} ohm; a positive resistance is needed")
        end = float(self.figures[f"{kind}_r_end"][index])
        if ohms <= end:
            raise PassiveError(f"{ohms:g} ohm is not above the {end:.4g} ohm of the two ends of a {w_um:g} um {kind} "
                               f"at {self.corner}; use a narrower resistor or a larger value")
        return float((ohms - end) / self.figures[f"{kind}_r_length"][index])


@functools.lru_cache(maxsize=None)
def corner(name, folder=None):
    return Passives(name, folder)


# REPORT
def report(folder=None, rhigh_um=0.5, rppd_um=1.0):
    """Markdown table of the figures at every corner."""
    header = ("| corner | passives | rhigh ohm/um | rhigh end ohm | rhigh body aF/um | rhigh body end aF "
              "| rppd ohm/um | rppd end ohm | rppd body aF/um | rppd body end aF | cmim fF/um^2 | cmim aF/um |")
    lines = [f"rhigh at w = {rhigh_um:g} um, rppd at w = {rppd_um:g} um", "", header,
             "|" + "---|" * (header.count("|") - 1)]
    for name in tables.CORNERS:
        table = Passives(name, folder)
        cells = [name, table.passive]
        for kind, width in (("rhigh", rhigh_um), ("rppd", rppd_um)):
            cells += [f"{table.part(kind, 'r_length', width):.2f}", f"{table.part(kind, 'r_end', width):.1f}",
                      f"{table.part(kind, 'c_length', width) * 1e18:.1f}", f"{table.part(kind, 'c_end', width) * 1e18:.1f}"]
        cells += [f"{table.cmim_area_part * 1e15:.4f}", f"{table.cmim_perimeter_part * 1e18:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.passives",
                                     description="Measure cap_cmim, rhigh and rppd in ngspice at every corner and "
                                                 "write passives.npz.")
    parser.add_argument("-o", "--output", default="build/tables", help="folder of passives.npz (default: build/tables)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default: 2)")
    parser.add_argument("--print", action="store_true", dest="show",
                        help="print the figures of every corner from the existing table instead of building it")
    args = parser.parse_args(argv)
    if args.show:
        try:
            print(report(args.output))
        except PassiveError as err:
            print(f"siegm.passives: {err}", file=sys.stderr)
            return 1
        return 0
    command = "python3 -m siegm.passives " + " ".join(shlex.quote(arg) for arg in (sys.argv[1:] if argv is None else argv))
    start = time.monotonic()
    try:
        path, count = build(args.output, args.jobs, command.strip())
    except TableError as err:
        print(f"siegm.passives: {err}; nothing was written", file=sys.stderr)
        return 1
    print(f"siegm.passives: {count} runs, {path}, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

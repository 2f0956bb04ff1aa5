import bisect
import functools
import math
import zipfile
from pathlib import Path

import numpy as np

from siegm import tables

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23
MAX_FINGER_UM = max(tables.FINGER_UM)

# drain geometry of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits (um)
Z1 = 0.34
Z2 = 0.38
WMIN = 0.15

# Every figure is per micron of width where it scales with W. The
# capacitances are totals: the overlaps and the drain junction are added to
# the intrinsic parts, because a pin sees them all, and both depend on the
# number of fingers as well as their width.
FIGURES = {
    "id_w": "drain current per width (A/um)",
    "gm_id": "gm/ID (1/V)",
    "gm_gds": "intrinsic gain gm/gds",
    "ft": "transit frequency gm/(2 pi cgg) (Hz)",
    "ft_gain": "frequency where the current gain |id/ig| falls to one, gm/(2 pi sqrt(cgg^2 - cdg^2)) (Hz)",
    "cgg_w": "gate capacitance per width, overlaps included (F/um)",
    "cgs_w": "gate-source capacitance per width, overlap included (F/um)",
    "cgd_w": "gate-drain capacitance per width, overlap included (F/um)",
    "cgb_w": "gate-bulk capacitance per width (F/um)",
    "cdd_w": "drain capacitance per width, overlap and junction included (F/um)",
    "cdg_w": "drain-to-gate transcapacitance per width, overlap included (F/um)",
    "gmb_gm": "gmb/gm",
    "vth": "threshold voltage (V)",
    "vdsat": "saturation voltage (V)",
    "gamma": "thermal noise factor sid/(4kT gm)",
    "flicker": "gate-referred flicker density at 1 Hz times W L (V^2 um^2/Hz)",
}


# saved quantities behind each figure
NEEDS = {
    "id_w": ("id",), "gm_id": ("gm", "id"), "gm_gds": ("gm", "gds"), "ft": ("gm", "cgg", "cgsol", "cgdol"),
    "ft_gain": ("gm", "cgg", "cdg", "cgsol", "cgdol"), "cgg_w": ("cgg", "cgsol", "cgdol"), "cgs_w": ("cgs", "cgsol"),
    "cgd_w": ("cgd", "cgdol"), "cgb_w": ("cgb",), "cdd_w": ("cdd", "cgdol", "cjdbot", "cjdsti", "cjdgat"),
    "cdg_w": ("cdg", "cgdol"), "gmb_gm": ("gmb", "gm"), "vth": ("vth",), "vdsat": ("vdss",), "gamma": ("sid", "gm"),
    "flicker": ("sfl", "gm"),
}


class TableLookupError(ValueError):
    """A lookup the tables can't answer: off the grid, an unknown name, or a bad table file."""


def _scalar_text(archive, key):
    value = archive[key]
    if value.shape != () or value.dtype.kind != "U":
        raise TableLookupError(f"{key} is not a text field")
    return str(value)


def _bracket(axis, value):
    """Index of the grid step that holds each value, and the fraction along it."""
    if np.ndim(value) == 0:
        # one value, without numpy's overhead and with the same arithmetic
        index = min(max(bisect.bisect_right(axis.tolist(), value) - 1, 0), axis.size - 2)
        low, high = float(axis[index]), float(axis[index + 1])
        return index, min(max((float(value) - low) / (high - low), 0.0), 1.0)
    index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2)
    fraction = (np.asarray(value) - axis[index]) / (axis[index + 1] - axis[index])
    return index, np.clip(fraction, 0.0, 1.0)


def _blend(low, high, fraction):
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp((1 - fraction) * np.log(low) + fraction * np.log(high))
    return np.where((low > 0) & (high > 0), geometric, (1 - fraction) * low + fraction * high)


def _lagrange(axis, value):
    """Indices and weights of the cubic through the four grid points around a value, fewer on a shorter axis."""
    count = min(4, axis.size)
    index = min(max(bisect.bisect_right(axis.tolist(), value) - 1, 0), axis.size - 2)
    first = min(max(index - 1, 0), axis.size - count)
    nodes = range(first, first + count)
    weights = []
    for node in nodes:
        weight = 1.0
        for other in nodes:
            if other != node:
                weight *= (value - axis[other]) / (axis[node] - axis[other])
        weights.append(weight)
    return list(nodes), weights


def _slope(axis, rows, index):
    """Fritsch-Carlson slope at a grid point, one-sided at the ends of the rows held."""
    left = (rows[index] - rows[index - 1]) / (axis[index] - axis[index - 1]) if index - 1 in rows else None
    right = (rows[index + 1] - rows[index]) / (axis[index + 1] - axis[index]) if index + 1 in rows else None
    if left is None or right is None:
        return right if left is None else left
    step_left, step_right = axis[index] - axis[index - 1], axis[index + 1] - axis[index]
    weight_left, weight_right = 2 * step_right + step_left, step_right + 2 * step_left
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    return np.where(left * right > 0, mean, 0.0)


def _monotone(axis, rows, index, value):
    """Monotone cubic through the rows around the step from axis[index] to axis[index + 1]."""
    step = axis[index + 1] - axis[index]
    t = (value - axis[index]) / step
    start, end = _slope(axis, rows, index), _slope(axis, rows, index + 1)
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * rows[index] + (t ** 3 - 2 * t ** 2 + t) * step * start
            + (-2 * t ** 3 + 3 * t ** 2) * rows[index + 1] + (t ** 3 - t ** 2) * step * end)


def _monotone_rows(axis, near, rows, index, value, at=3):
    """_monotone over one axis of an array whose entries along it are the grid points near."""
    held = {step: np.take(rows, position, axis=at) for position, step in enumerate(near)}
    return _monotone(axis, held, index, value)


def fingers(w_um):
    """Fingers of a device, each at most as wide as the widest table finger."""
    return max(1, math.ceil(w_um / MAX_FINGER_UM - 1e-9))


def drain_geometry(w_um, count):
    """Drain area (um^2) and perimeter (um) that the kit's subcircuits give a device of count fingers."""
    finger = max(w_um / count, WMIN)
    if count % 2:
        return finger * (Z1 + (count - 1) / 2 * Z2), 2 * (finger * ((count - 1) / 2 + 1) + Z1 + (count - 1) / 2 * Z2)
    return finger * Z2 / 2 * count, (finger + Z2) * count


class Device:
    """The tables of one device at one corner, looked up at a point of finger width, L, VGS, VDS and VSB."""

    def __init__(self, device, corner, folder=None):
        if device not in tables.DEVICES:
            raise TableLookupError(f"unknown device '{device}', expected one of {', '.join(tables.DEVICES)}")
        if corner not in tables.CORNERS:
            raise TableLookupError(f"unknown corner '{corner}', expected one of {', '.join(tables.CORNERS)}")
        self.device = device
        self.corner = corner
        self.temp_k = tables.CORNERS[corner][1] + 273.15
        path = Path(folder or FOLDER) / f"{device}_{corner}.npz"
        self.path = path
        if not path.is_file():
            raise TableLookupError(f"{path}: no table file; run make tables")
        try:
            with np.load(path, allow_pickle=False) as archive:
                self._read(archive)
        except TableLookupError as err:
            raise TableLookupError(f"{path}: {err}") from None
        except (zipfile.BadZipFile, ValueError, KeyError, OSError, EOFError) as err:
            raise TableLookupError(f"{path}: garbled table file ({type(err).__name__}: {err})") from None

    def _read(self, archive):
        axes = ("finger_um", "l_um", "vgs", "vds", "vsb")
        names = tables.SAVED + tuple(f"pair_{name}" for name in tables.PAIR_SAVED)
        missing = [key for key in names + axes + ("device", "corner", "kit_digest") if key not in archive.files]
        if missing:
            raise TableLookupError(f"no {', '.join(missing)}")
        if _scalar_text(archive, "device") != self.device or _scalar_text(archive, "corner") != self.corner:
            raise TableLookupError(f"holds {archive['device']} {archive['corner']}, not {self.device} {self.corner}")
        if _scalar_text(archive, "kit_digest") != tables.kit_digest():
            raise TableLookupError("made from other kit model files than those installed; run make tables")
        self.axes = {}
        for name in axes:
            axis = np.array(archive[name], dtype=float)
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
                raise TableLookupError(f"axis {name} is not a rising list of two or more numbers")
            self.axes[name] = axis
        if self.axes["finger_um"][0] <= 0 or self.axes["l_um"][0] <= 0:
            raise TableLookupError("a finger width or length that is not positive")
        shape = tuple(self.axes[name].size for name in ("finger_um", "l_um", "vsb", "vds", "vgs"))
        pairs = tuple(f"pair_{name}" for name in tables.PAIR_SAVED)
        # kept in single precision as stored, one array for all quantities so
        # that a lookup gathers them together; each lookup works in double
        self.stack = np.empty((len(tables.SAVED),) + shape, dtype=np.float32)
        self.pair_stack = np.empty((len(pairs),) + shape[1:], dtype=np.float32)
        self.data = {}
        for names_of, stack, expected in ((tables.SAVED, self.stack, shape), (pairs, self.pair_stack, shape[1:])):
            for index, name in enumerate(names_of):
                values = np.asarray(archive[name], dtype=np.float32)
                if values.shape != expected:
                    raise TableLookupError(f"{name} has shape {values.shape}, the axes give {expected}")
                if not np.all(np.isfinite(values)):
                    raise TableLookupError(f"{name} holds a value that is not finite")
                stack[index] = values
                self.data[name] = stack[index]
        self.rows = {name: index for index, name in enumerate(tables.SAVED)}
        self.pair_rows = {name: index for index, name in enumerate(pairs)}

    @property
    def vgs_axis(self):
        return self.axes["vgs"]

    # GRID
    def _vsb_weights(self, vsb):
        """Grid indices and Lagrange weights over VSB: one point on the grid, else the three nearest."""
        axis = self.axes["vsb"]
        if not (math.isfinite(vsb) and axis[0] - 1e-9 <= vsb <= axis[-1] + 1e-9):
            raise TableLookupError(f"VSB = {vsb} V is outside the {self.device} tables, "
                                   f"{axis[0]:g} to {axis[-1]:g} V")
        matches = np.flatnonzero(np.abs(axis - vsb) < 1e-9)
        if matches.size:
            return ((int(matches[0]), 1.0),)
        nearest = sorted(np.argsort(np.abs(axis - vsb), kind="stable")[:3])
        weights = []
        for index in nearest:
            weight = 1.0
            for other in nearest:
                if other != index:
                    weight *= (vsb - axis[other]) / (axis[index] - axis[other])
            weights.append((int(index), weight))
        return tuple(weights)

    def _check(self, finger_um, l_um, vgs, vds):
        for name, value, axis, unit in (("finger width", finger_um, "finger_um", "um"), ("L", l_um, "l_um", "um"),
                                        ("VGS", vgs, "vgs", "V"), ("VDS", vds, "vds", "V")):
            low, high = float(self.axes[axis][0]), float(self.axes[axis][-1])
            values = np.atleast_1d(np.asarray(value, dtype=float))
            if not np.all(np.isfinite(values)) or np.any(values < low - 1e-12) or np.any(values > high + 1e-12):
                raise TableLookupError(f"{name} = {value} {unit} is outside the {self.device} {self.corner} grid, "
                                       f"{low:g} to {high:g} {unit}")

    def _raw(self, name, weights, finger_um, l_um, vgs, vds):
        return self._raws((name,), weights, finger_um, l_um, vgs, vds)[0]

    def _raws(self, names, weights, finger_um, l_um, vgs, vds):
        """Saved quantities at a point, one row each, all of the single-finger or all of the pair tables."""
        # Between the VSB points each quantity follows a parabola through
        # three of them, in its logarithm where all three are positive,
        # because the threshold moves as a square root of VSB.
        values = [self._raws_at(names, index, finger_um, l_um, vgs, vds) for index, _ in weights]
        if len(values) == 1:
            return values[0]
        stacked = np.stack(values)
        factors = np.array([weight for _, weight in weights]).reshape((-1,) + (1,) * (stacked.ndim - 1))
        with np.errstate(divide="ignore", invalid="ignore"):
            geometric = np.exp(np.sum(factors * np.log(stacked), axis=0))
        return np.where(np.all(stacked > 0, axis=0), geometric, np.sum(factors * stacked, axis=0))

    def _raws_at(self, names, vsb_index, finger_um, l_um, vgs, vds):
        # Each step over finger width and VGS is geometric where both ends
        # are positive, which follows the exponential of weak inversion and
        # the power law in W, and linear where a value is zero or negative.
        if names[0].startswith("pair_"):
            rows = [self.pair_rows[name] for name in names]
            stack = self.pair_stack[:, np.newaxis]
            widths, fraction_w = [0], 0.0
        else:
            rows = [self.rows[name] for name in names]
            stack = self.stack
            index_w, fraction_w = _bracket(np.log(self.axes["finger_um"]), math.log(finger_um))
            widths = [int(index_w), int(index_w) + 1]
        nodes_l, weights_l = _lagrange(np.log(self.axes["l_um"]), math.log(l_um))
        exact = [node for node, weight in zip(nodes_l, weights_l) if weight == 1.0]
        if len(nodes_l) == 1 or len(exact) == 1 and weights_l.count(0.0) == len(weights_l) - 1:
            nodes_l, weights_l = exact or nodes_l, [1.0]
        index_d, fraction_d = _bracket(self.axes["vds"], float(vds))
        index_g, fraction_g = _bracket(self.axes["vgs"], np.asarray(vgs, dtype=float))
        axis_d = self.axes["vds"]
        near = list(range(max(0, int(index_d) - 1), min(axis_d.size - 1, int(index_d) + 2) + 1))

        # block of (quantity, width, length, VDS, VGS) around the point
        block = stack[np.ix_(rows, widths, nodes_l, [vsb_index], near)][:, :, :, 0]
        low, high = block[..., index_g], block[..., index_g + 1]
        planes = np.asarray(_blend(low, high, fraction_g), dtype=float)

        # Over VDS a monotone cubic through two grid points either side
        # follows the knee from triode to saturation, where a straight step
        # read gm/gds 25 % low. It runs in the logarithm where every point
        # is positive, and in the values near VDS = 0, where ID starts at zero.
        positive = np.all(planes > 0, axis=3)
        with np.errstate(divide="ignore", invalid="ignore"):
            both = _monotone_rows(axis_d, near, np.stack([np.log(planes), planes]), int(index_d), float(vds), at=4)
            planes = np.where(positive, np.exp(both[0]), both[1])

        # Over L a cubic through four lengths in log L follows the rise of
        # the current per width from 0.18 to 0.25 um, where a straight step
        # read ID/W up to 10 % low. It runs in the logarithm where all four
        # values are positive.
        if len(weights_l) == 1:
            planes = planes[:, :, 0]
        else:
            factors = np.array(weights_l).reshape((1, 1, -1) + (1,) * (planes.ndim - 3))
            with np.errstate(divide="ignore", invalid="ignore"):
                geometric = np.exp(np.sum(factors * np.log(planes), axis=2))
            planes = np.where(np.all(planes > 0, axis=2), geometric, np.sum(factors * planes, axis=2))

        if len(widths) == 1:
            return planes[:, 0]
        return _blend(planes[:, 0], planes[:, 1], fraction_w)

    # FIGURES
    def figures(self, l_um, vgs, vds, vsb=0.0, finger_um=MAX_FINGER_UM, names=tuple(FIGURES), count=1):
        """Figures at one point, or along an array of VGS, of a device of count fingers of finger_um each."""
        unknown = [name for name in names if name not in FIGURES]
        if unknown:
            raise TableLookupError(f"unknown figure {', '.join(unknown)}, expected one of {', '.join(FIGURES)}")
        if count < 1 or count != int(count):
            raise TableLookupError(f"{count} fingers")
        self._check(finger_um, l_um, vgs, vds)
        index = self._vsb_weights(vsb)
        # each saved quantity is read once, and only for the figures asked for
        needed = sorted({quantity for name in names for quantity in NEEDS[name]}, key=tables.SAVED.index)
        cache = dict(zip(needed, self._raws(tuple(needed), index, finger_um, l_um, vgs, vds)))

        def raw(name):
            if name not in cache:
                cache[name] = self._raw(name, index, finger_um, l_um, vgs, vds)
            return cache[name]

        def overlap(name):
            key = f"{name}_total"
            if key not in cache:
                cache[key] = raw(name) * self._overlap_share(index, l_um, vgs, vds, count)[name]
            return cache[key]

        cgg = lambda: raw("cgg") + overlap("cgsol") + overlap("cgdol")
        cdg = lambda: raw("cdg") + overlap("cgdol")
        every = {
            "id_w": lambda: raw("id") / finger_um,
            "gm_id": lambda: raw("gm") / raw("id"),
            "gm_gds": lambda: raw("gm") / raw("gds"),
            "ft": lambda: raw("gm") / (2 * math.pi * cgg()),
            # the drain current also carries -j w cdg vg, which lifts the
            # crossing of |id/ig| 5 to 20 % above gm/(2 pi cgg)
            "ft_gain": lambda: raw("gm") / (2 * math.pi * np.sqrt(cgg() ** 2 - cdg() ** 2)),
            "cgg_w": lambda: cgg() / finger_um,
            "cgs_w": lambda: (raw("cgs") + overlap("cgsol")) / finger_um,
            "cgd_w": lambda: (raw("cgd") + overlap("cgdol")) / finger_um,
            "cgb_w": lambda: raw("cgb") / finger_um,
            "cdd_w": lambda: (raw("cdd") + overlap("cgdol") + self._junction(raw, finger_um, count)) / finger_um,
            "cdg_w": lambda: cdg() / finger_um,
            "gmb_gm": lambda: raw("gmb") / raw("gm"),
            "vth": lambda: raw("vth"),
            "vdsat": lambda: raw("vdss"),
            "gamma": lambda: raw("sid") / (4 * BOLTZMANN * self.temp_k * raw("gm")),
            "flicker": lambda: raw("sfl") / raw("gm") ** 2 * finger_um * l_um,
        }
        with np.errstate(divide="ignore", invalid="ignore"):
            values = {name: every[name]() for name in names}
        return {name: float(value) if np.ndim(value) == 0 else value for name, value in values.items()}

    def _overlap_share(self, index, l_um, vgs, vds, count):
        """Each overlap of a device of count fingers over count times that of one finger."""
        # A part k of one finger's overlap follows the finger width and is not
        # repeated by further fingers: two fingers give (2 - k) times one.
        if count == 1:
            return {"cgsol": 1.0, "cgdol": 1.0}
        share = {}
        ones = self._raws(("cgsol", "cgdol"), index, MAX_FINGER_UM, l_um, vgs, vds)
        twos = self._raws(("pair_cgsol", "pair_cgdol"), index, MAX_FINGER_UM, l_um, vgs, vds)
        for name, one, two in zip(("cgsol", "cgdol"), ones, twos):
            part = 2 - two / one
            share[name] = 1 - part + part / count
        return share

    def _junction(self, raw, finger_um, count):
        """Drain junction per finger of a device of count fingers."""
        # The table's one-finger drain has the area finger*z1, an STI edge of
        # finger + 2 z1 and a gate edge of finger. Shared drains of several
        # fingers lose most of the STI edge, so each part is scaled alone.
        width = finger_um * count
        area, perimeter = drain_geometry(width, count)
        one_area, one_perimeter = drain_geometry(finger_um, 1)
        total = (raw("cjdbot") * area / one_area + raw("cjdsti") * (perimeter - width) / (one_perimeter - finger_um)
                 + raw("cjdgat") * count)
        return total / count

    def drain_capacitance(self, l_um, vgs, vds, vsb, w_um, count):
        """Drain capacitance (F) of a device of count fingers: intrinsic, overlap and the junction of its drain geometry."""
        if count < 1 or count != int(count) or not w_um > 0:
            raise TableLookupError(f"{w_um} um in {count} fingers is not a device")
        return float(self.figures(l_um, vgs, vds, vsb, w_um / count, ("cdd_w",), count)["cdd_w"]) * w_um

    def look(self, name, l_um, vgs, vds, vsb=0.0, finger_um=MAX_FINGER_UM):
        value = float(self.figures(l_um, vgs, vds, vsb, finger_um, (name,))[name])
        if not math.isfinite(value):
            raise TableLookupError(f"{name} is not defined at L = {l_um} um, VGS = {vgs} V, VDS = {vds} V, VSB = {vsb} V")
        return value

    def vgs(self, gm_id, l_um, vds, vsb=0.0, finger_um=MAX_FINGER_UM):
        """VGS at which gm/ID takes a value, on the side where gm/ID falls steadily up to the top of the grid."""
        curve = self.figures(l_um, self.vgs_axis, vds, vsb, finger_um, ("gm_id",))["gm_id"]
        if not np.all(np.isfinite(curve)):
            raise TableLookupError(f"gm/ID is not defined along VGS at L = {l_um} um, VDS = {vds} V, VSB = {vsb} V")
        # Deep in weak inversion gm/ID wobbles by a few percent, so the branch
        # starts where the last steady fall begins, not at the greatest value.
        start = curve.size - 1
        while start > 0 and curve[start - 1] > curve[start]:
            start -= 1
        falling = curve[start:]
        if falling.size < 2 or not falling[-1] <= gm_id <= falling[0]:
            raise TableLookupError(f"gm/ID = {gm_id} is outside {falling[-1]:.2f} to {falling[0]:.2f}, where it falls with "
                                   f"VGS on the {self.device} {self.corner} grid at L = {l_um} um, VDS = {vds} V, VSB = {vsb} V")
        step = min(int(np.flatnonzero(falling >= gm_id)[-1]), falling.size - 2)
        low, high = self.vgs_axis[start + step], self.vgs_axis[start + step + 1]
        fraction = (falling[step] - gm_id) / (falling[step] - falling[step + 1])
        return float(low + fraction * (high - low))

    def vgs_for_current(self, current, w_um, count, l_um, vds, vsb=0.0):
        """VGS at which a drawn device of count fingers carries a drain current."""
        if not (current > 0 and math.isfinite(current)) or not w_um > 0 or count < 1 or count != int(count):
            raise TableLookupError(f"{current} A in {w_um} um of {count} fingers is not a bias point")
        finger = w_um / count
        curve = self.figures(l_um, self.vgs_axis, vds, vsb, finger, ("id_w",))["id_w"] * finger * count
        target = current
        if not np.all(np.isfinite(curve)) or not curve[0] < target <= curve[-1]:
            raise TableLookupError(f"{self.device} {self.corner} of {w_um:.4g} um, L = {l_um} um at VDS = {vds:.3f} V "
                                   f"can't carry {current * 1e6:.4g} uA below VGS = {self.vgs_axis[-1]:g} V")
        # the current rises steadily with VGS, so the first step past it holds it
        step = int(np.flatnonzero(curve >= target)[0]) - 1
        low, high = curve[step], curve[step + 1]
        if low > 0:
            fraction = math.log(target / low) / math.log(high / low)
        else:
            fraction = (target - low) / (high - low)
        return float(self.vgs_axis[step] + fraction * (self.vgs_axis[step + 1] - self.vgs_axis[step]))

    def diode(self, current, w_um, count, l_um, vsb=0.0, start=0.6):
        """VGS of a diode-connected device, whose VDS equals its VGS."""
        vgs = start
        for _ in range(100):
            new = self.vgs_for_current(current, w_um, count, l_um, vgs, vsb)
            if abs(new - vgs) < 1e-7:
                return new
            vgs = new
        raise TableLookupError(f"{self.device} diode of {w_um:.4g} um at {current * 1e6:.4g} uA did not settle")

    def bias(self, current, w_um, count, l_um, vds, vsb=0.0):
        """Every figure of a drawn device at a drain current, with its VGS, gm, gds and total capacitances."""
        vgs = self.vgs_for_current(current, w_um, count, l_um, vds, vsb)
        point = {name: float(value) for name, value in self.figures(l_um, vgs, vds, vsb, w_um / count, count=count).items()}
        gm = point["gm_id"] * current
        totals = {name[:-2]: point[name] * w_um for name in ("cgg_w", "cgs_w", "cgd_w", "cgb_w", "cdd_w", "cdg_w")}
        return {**point, **totals, "vgs": vgs, "vds": vds, "current": current, "w_um": w_um, "fingers": count,
                "finger_um": w_um / count, "l_um": l_um, "gm": gm, "gds": gm / point["gm_gds"],
                "gmb": gm * point["gmb_gm"]}

    def size(self, gm_id, l_um, current, vds, vsb=0.0):
        """Width, fingers, VGS and small-signal figures of a device that carries a current at a gm/ID."""
        if not (current > 0 and math.isfinite(current)):
            raise TableLookupError(f"drain current {current} A; a positive current is needed")
        # The current density depends on the finger width, so the width is
        # found for one finger count at a time, from one finger upwards, and
        # the first count whose fingers fit the widest table finger is kept.
        # Every count starts from the widest finger, so the counts that this
        # first step already rules out are skipped.
        narrowest = self.axes["finger_um"][0]
        first = current / self.look("id_w", l_um, self.vgs(gm_id, l_um, vds, vsb, MAX_FINGER_UM), vds, vsb,
                                    MAX_FINGER_UM)
        start = max(1, math.ceil(first / (MAX_FINGER_UM * (1 + 1e-6))) - 1)
        for count in range(start, 10001):
            finger = MAX_FINGER_UM
            for _ in range(50):
                vgs = self.vgs(gm_id, l_um, vds, vsb, finger)
                width = current / self.look("id_w", l_um, vgs, vds, vsb, finger)
                if width / count > MAX_FINGER_UM * (1 + 1e-6):
                    break
                if width / count < narrowest:
                    raise TableLookupError(f"{self.device} at gm/ID {gm_id}, L = {l_um} um and {current * 1e6:g} uA needs "
                                           f"{width:.3g} um, narrower than the {narrowest:g} um finger of the tables")
                if abs(width / count - finger) < 1e-5 * finger:
                    break
                finger = width / count
            else:
                raise TableLookupError(f"{self.device}: the width at {count} fingers did not settle in 50 steps")
            if width / count <= MAX_FINGER_UM * (1 + 1e-6):
                break
        else:
            raise TableLookupError(f"{self.device}: more than 10000 fingers")
        point = {name: float(value) for name, value in self.figures(l_um, vgs, vds, vsb, finger, count=count).items()}
        gm = point["gm_id"] * current
        return {**point, "vgs": vgs, "w_um": width, "fingers": count, "finger_um": finger, "gm": gm,
                "gds": gm / point["gm_gds"]}


@functools.lru_cache(maxsize=None)
def device(name, corner, folder=None):
    return Device(name, corner, folder)

import math

import numpy as np
import pytest

from siegm import lookup, proof, tables

# LIMITS
LIMITS = {"vgs": 0.003, "id_w": 0.05, "gm_gds": 0.05, "cgg_w": 0.05}  # VGS in volts, the rest relative
GM_ID = (6, 8, 12, 18)
CORNERS = ("tt_27", "ss_m40", "ff_85")
STEP = 0.001  # VGS sweep step (V)

# OFF-GRID POINTS
CASES = {
    "l_0.3": dict(l_um=0.3, finger_um=5.0, vds=0.6),
    "finger_1.5": dict(l_um=0.5, finger_um=1.5, vds=0.6),
    "finger_3.5": dict(l_um=0.5, finger_um=3.5, vds=0.6),
    "finger_0.4": dict(l_um=1.0, finger_um=0.4, vds=0.6),
    "vds_0.45": dict(l_um=0.5, finger_um=5.0, vds=0.45),
    "fingers_4": dict(l_um=0.5, finger_um=5.0, vds=0.6, count=4),
    "vsb_0.15": dict(l_um=0.5, finger_um=5.0, vds=0.6, vsb=0.15),
    "vsb_0.45": dict(l_um=0.5, finger_um=5.0, vds=0.6, vsb=0.45),
    "vsb_0.1_l_0.13": dict(l_um=0.13, finger_um=5.0, vds=0.6, vsb=0.1),
    "vds_0.16": dict(l_um=0.5, finger_um=5.0, vds=0.16),
    "vds_0.13": dict(l_um=0.5, finger_um=5.0, vds=0.13),
    "vds_0.03": dict(l_um=0.5, finger_um=5.0, vds=0.03),
}
QUANTITIES = ("gm", "gds", "cgg", "cgsol", "cgdol")

# LENGTHS BETWEEN THE GRID POINTS
# The kit's current per width rises with L from 0.18 to 0.25 um, which a
# straight step over log L read up to 17 % low. These points hold the cubic
# over L from strong to weak inversion at a cold, a room and a hot corner.
LENGTHS = (0.2, 0.3, 0.42, 0.6, 0.85, 1.2, 1.75)
LENGTH_GM_ID = (4, 8, 12, 18)
LENGTH_CORNERS = {"tt_m40": 24, "ss_27": 24, "ff_85": 22}  # corner and the top gm/ID, which the PMOS at 0.2 um can't reach at 85 C


def compare(looked, simulated):
    """Error of each figure, relative except VGS in volts, and the figures past their limit."""
    errors = {}
    for figure in LIMITS:
        if figure == "vgs":
            errors[figure] = looked[figure] - simulated[figure]
        else:
            errors[figure] = looked[figure] / simulated[figure] - 1 if simulated[figure] else math.nan
    # written so that a NaN error counts as a miss
    missed = [figure for figure, error in errors.items() if not abs(error) <= LIMITS[figure]]
    return errors, missed


def deck(device, corner, l_um, finger_um, vds, count=1, vsb=0.0):
    # PMOS runs with gate, drain and body mirrored, as in the tables.
    process, temp = tables.CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    vectors = " ".join(f"@{tables.instance(device)}[{quantity}]" for quantity in QUANTITIES)
    return "\n".join([
        f"* siegm lookup accuracy {device} {corner} l={l_um}u w={finger_um}u vds={vds}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"xm d g 0 b {tables.DEVICES[device]} w={finger_um * count:g}u l={l_um}u ng={count}",
        f"vd d 0 {sign * vds:g}",
        f"vb b 0 {-sign * vsb:g}",
        "vg g 0 0",
        ".control",
        f"save i(vd) {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc vg 0 {sign * 1.2:g} {sign * STEP:g}",
        f"wrdata sweep.txt i(vd) {vectors}",
        "quit 0",
        ".endc",
        ".end",
        ""])


def sweep(device, corner, l_um, finger_um, vds, folder, count=1, vsb=0.0):
    """The simulated VGS sweep in magnitudes: vgs, id, gm, gds and cgg with its overlaps."""
    proof.run(deck(device, corner, l_um, finger_um, vds, count, vsb), folder)
    path = folder / "sweep.txt"
    assert path.is_file(), f"ngspice wrote no {path}"
    lines = path.read_text().splitlines()
    expected = ["v-sweep", "i(vd)"] + [f"@{tables.instance(device)}[{quantity}]" for quantity in QUANTITIES]
    assert lines and lines[0].split() == expected, f"{path.name} header: {lines[:1]}"
    values = np.loadtxt(lines[1:], ndmin=2)
    assert values.shape == (1201, len(expected)), f"{path.name} holds {values.shape}, expected 1201 rows"
    assert np.all(np.isfinite(values)), f"{path.name} holds a value that is not finite"

    sign = 1 if device == "nmos" else -1
    result = {"vgs": sign * values[:, 0], "id": -sign * values[:, 1]}
    result.update({quantity: values[:, 2 + index] for index, quantity in enumerate(QUANTITIES)})
    result["cgg"] = result["cgg"] + result["cgsol"] + result["cgdol"]
    assert np.allclose(result["vgs"], np.arange(1201) * STEP, rtol=0, atol=1e-9), "the swept VGS is not 0 to 1.2 V"
    assert np.all(result["id"] > 0), f"drain current not positive everywhere (least {result['id'].min():.3g} A)"
    return result


def crossing(simulated, gm_id, finger_um):
    """Simulated figures where gm/ID falls through a value, above its weak-inversion peak."""
    curve = simulated["gm"] / simulated["id"]
    peak = int(np.argmax(curve))
    assert curve[peak] > gm_id, f"gm/ID peaks at {curve[peak]:.2f}, it never reaches {gm_id}"
    below = np.flatnonzero(curve[peak:] < gm_id)
    assert below.size, f"gm/ID only falls to {curve[-1]:.2f} at 1.2 V, it never reaches {gm_id}"
    index = peak + int(below[0])
    assert np.all(curve[index:] < gm_id), f"gm/ID rises back through {gm_id} above {simulated['vgs'][index]:.3f} V"

    fraction = (curve[index - 1] - gm_id) / (curve[index - 1] - curve[index])

    def at(values):
        return float(values[index - 1] + fraction * (values[index] - values[index - 1]))

    return {"vgs": at(simulated["vgs"]), "id_w": at(simulated["id"]) / finger_um,
            "gm_gds": at(simulated["gm"] / simulated["gds"]), "cgg_w": at(simulated["cgg"]) / finger_um}


def looked_up(table, gm_id, l_um, finger_um, vds, count=1, vsb=0.0):
    """Lookup figures at a gm/ID, the way the sizing uses them."""
    vgs = table.vgs(gm_id, l_um, vds, vsb, finger_um=finger_um)
    figures = table.figures(l_um, vgs, vds, vsb, finger_um=finger_um, names=("id_w", "gm_gds", "cgg_w"), count=count)
    return {"vgs": vgs, **{name: float(value) for name, value in figures.items()}}


def line(gm_id, looked, simulated, errors, missed):
    parts = []
    for figure, (label, unit, scale) in {"vgs": ("VGS", " mV", 1e3), "id_w": ("ID/W", " uA/um", 1e6),
                                         "gm_gds": ("gm/gds", "", 1.0), "cgg_w": ("cgg/W", " fF/um", 1e15)}.items():
        error = f"{errors[figure] * 1e3:+.2f} mV" if figure == "vgs" else f"{errors[figure]:+.2%}"
        flag = " MISS" if figure in missed else ""
        parts.append(f"{label} {looked[figure] * scale:.5g}/{simulated[figure] * scale:.5g}{unit} {error}{flag}")
    return f"gm/ID {gm_id:>2}: " + ", ".join(parts)


# COMPARISON
@pytest.mark.parametrize("figure", ["id_w", "gm_gds", "cgg_w"])
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_error_past_5_percent_is_a_miss(figure, sign):
    simulated = {"vgs": 0.5, "id_w": 2e-5, "gm_gds": 40.0, "cgg_w": 1.5e-15}
    for error, expected in ((0.051, [figure]), (0.049, [])):
        looked = dict(simulated, **{figure: simulated[figure] * (1 + sign * error)})
        assert compare(looked, simulated)[1] == expected, f"{figure} off by {sign * error:+.1%}"


@pytest.mark.parametrize("sign", [1, -1])
def test_vgs_past_3_mv_is_a_miss(sign):
    simulated = {"vgs": 0.5, "id_w": 2e-5, "gm_gds": 40.0, "cgg_w": 1.5e-15}
    for error, expected in ((0.0031, ["vgs"]), (0.0029, [])):
        looked = dict(simulated, vgs=simulated["vgs"] + sign * error)
        assert compare(looked, simulated)[1] == expected, f"VGS off by {sign * error * 1e3:+.1f} mV"


def test_figure_that_is_not_a_number_is_a_miss():
    simulated = {"vgs": 0.5, "id_w": 2e-5, "gm_gds": 40.0, "cgg_w": 1.5e-15}
    assert compare(dict(simulated, gm_gds=math.nan), simulated)[1] == ["gm_gds"]
    assert compare(simulated, dict(simulated, id_w=0.0))[1] == ["id_w"]


# CASES OFF THE GRID
@pytest.mark.parametrize("case", CASES)
def test_case_is_off_the_grid_where_it_should_be(case):
    point = CASES[case]
    off = [point["l_um"] not in tables.L_UM, point["finger_um"] not in tables.FINGER_UM, point["vds"] not in tables.VDS,
           point.get("count", 1) != 1, point.get("vsb", 0.0) not in tables.VSB]
    assert sum(off) == 1, f"{case} is off the grid on {sum(off)} axes"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("case", CASES)
def test_lookup_matches_ngspice_off_the_grid(tmp_path, case, device, corner):
    point = CASES[case]
    table = lookup.device(device, corner)
    simulated_sweep = sweep(device, corner, **point, folder=tmp_path)

    lines, failed = [], []
    for gm_id in GM_ID:
        simulated = crossing(simulated_sweep, gm_id, point["finger_um"] * point.get("count", 1))
        looked = looked_up(table, gm_id, **point)
        errors, missed = compare(looked, simulated)
        lines.append(line(gm_id, looked, simulated, errors, missed))
        failed += [f"gm/ID {gm_id} {figure}" for figure in missed]

    header = (f"{device} {corner} L = {point['l_um']} um, {point.get('count', 1)} x {point['finger_um']} um, "
              f"VDS = {point['vds']} V, VSB = {point.get('vsb', 0.0)} V "
              "(lookup/simulated, error):")
    assert not failed, "\n".join([header] + lines + [f"missed: {', '.join(failed)}"])


@pytest.mark.parametrize("corner", LENGTH_CORNERS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("l_um", LENGTHS)
def test_lookup_matches_ngspice_between_grid_lengths(tmp_path, l_um, device, corner):
    table = lookup.device(device, corner)
    simulated_sweep = sweep(device, corner, l_um, 5.0, 0.6, tmp_path)

    lines, failed = [], []
    for gm_id in LENGTH_GM_ID + (LENGTH_CORNERS[corner],):
        simulated = crossing(simulated_sweep, gm_id, 5.0)
        looked = looked_up(table, gm_id, l_um, 5.0, 0.6)
        errors, missed = compare(looked, simulated)
        lines.append(line(gm_id, looked, simulated, errors, missed))
        failed += [f"gm/ID {gm_id} {figure}" for figure in missed]
    header = f"{device} {corner} L = {l_um} um, one 5 um finger, VDS = 0.6 V (lookup/simulated, error):"
    assert not failed, "\n".join([header] + lines + [f"missed: {', '.join(failed)}"])


def test_grid_holds_every_drawn_length_and_the_checked_ones_lie_between():
    assert 0.2 in tables.L_UM
    between = [length for length in LENGTHS if length not in tables.L_UM]
    assert between == [0.3, 0.42, 0.6, 0.85, 1.2, 1.75]


# LISTED MISS
@pytest.mark.xfail(strict=True, reason="listed miss (design review, H-4): between the VSB points a parabola reads the "
                                       "weak-inversion PMOS gm/gds at L = 2 um, ss -40 C and VSB = 0.15 V about 6 % high; "
                                       "more VSB points would cut it to about 4 %")
def test_vsb_parabola_in_weak_inversion_at_long_l(tmp_path):
    simulated = sweep("pmos", "ss_m40", 2.0, 5.0, 1.2, tmp_path, vsb=0.15)
    index = int(round(0.42 / STEP))
    truth = simulated["gm"][index] / simulated["gds"][index]
    looked = lookup.device("pmos", "ss_m40").look("gm_gds", 2.0, 0.42, 1.2, 0.15, 5.0)
    assert abs(looked / truth - 1) <= LIMITS["gm_gds"], f"gm/gds {looked:.1f} against {truth:.1f}"

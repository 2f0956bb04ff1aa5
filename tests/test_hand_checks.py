import math
import re

import numpy as np
import pytest

from siegm import lookup, proof, tables

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON0 = 8.8541878128e-12
CORNER = "tt_27"
DEVICES = tuple(tables.DEVICES)
FINGER_UM = 5.0

# bias points, all on the table grid
WEAK = {"l_um": 1.0, "vgs": 0.15, "vds": 0.6}
LONG = {"l_um": 2.0, "vgs": 0.8, "vds": 0.6}
AC = {"l_um": 0.5, "vgs": 0.6, "vds": 0.6}
ARRAYS = ((20.0, 4), (15.0, 3))  # total width (um) and fingers
NOISE_HZ = (1.0, 10.0, 1e8)


def table(device):
    return lookup.device(device, CORNER)


def thermal_voltage(device):
    return BOLTZMANN * table(device).temp_k / CHARGE


def raw(device, name, l_um, vgs, vds, vsb=0.0, finger_um=FINGER_UM):
    """One saved quantity at a grid point, read straight from the table."""
    axes = table(device).axes
    index = []
    for axis, value in (("finger_um", finger_um), ("l_um", l_um), ("vsb", vsb), ("vds", vds), ("vgs", vgs)):
        matches = np.flatnonzero(np.abs(axes[axis] - value) < 1e-9)
        assert matches.size == 1, f"{axis} = {value} is not on the grid"
        index.append(int(matches[0]))
    return float(table(device).data[name][tuple(index)])


def slope_factor(device, l_um, vgs, vds):
    """n from the table's drain current 10 mV either side of vgs."""
    below, above = (raw(device, "id", l_um, round(vgs + step, 2), vds) for step in (-0.01, 0.01))
    return 0.02 / math.log(above / below) / thermal_voltage(device)


def steepest_slope_factor(device, l_um, vds):
    """n from the greatest gm/ID along VGS, deep in weak inversion."""
    curve = table(device).figures(l_um, table(device).vgs_axis, vds, names=("gm_id",))["gm_id"]
    return 1 / (thermal_voltage(device) * np.nanmax(curve))


# KIT PARAMETERS
def model_card(device):
    """The device's PSP parameters at the tt corner, each expression evaluated with the corner factors."""
    models = tables.kit_root() / "libs.tech" / "ngspice" / "models"
    corner = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt", (models / "cornerMOSlv.lib").read_text(),
                       re.M | re.S | re.I)
    assert corner, "no mos_tt section in cornerMOSlv.lib"
    names = {key: float(value) for key, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", corner.group(1))}

    # pre_layout and the other defaults of the kit's subcircuit
    subckt = re.search(rf"^\.subckt {tables.DEVICES[device]} .*\n((?:\+.*\n)+)",
                       (models / "sg13g2_moslv_mod.lib").read_text(), re.M)
    assert subckt, f"no {tables.DEVICES[device]} subcircuit in sg13g2_moslv_mod.lib"
    for key, value in re.findall(r"(\w+)=(\S+)", subckt.group(1)):
        try:
            names[key] = float(value)
        except ValueError:
            pass

    # The model cards sit in sg13g2_moslv_parm.lib, which the subcircuit includes.
    parm = (models / "sg13g2_moslv_parm.lib").read_text()
    card = re.search(rf"^\.model sg13g2_lv_{device}_psp .*?\n(?:\+.*\n)+", parm, re.M)
    assert card, f"no sg13g2_lv_{device}_psp model card"
    fields = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", card.group(0)))

    def parameter(key):
        return float(eval(fields[key].strip("'"), {"__builtins__": {}}, names))

    return parameter


# SECOND SIMULATION
def deck(device):
    # The AC point is placed three times: one finger for the terminal
    # capacitances, noise and operating point, then the two finger arrays,
    # then a copy whose gate is fed by an AC current for the current gain.
    # The copies share only ground, so each one sees its own sources alone.
    sign = 1 if device == "nmos" else -1
    model = tables.DEVICES[device]
    bias = {"l": AC["l_um"], "vg": sign * AC["vgs"], "vd": sign * AC["vds"]}
    lines = [f"* siegm hand checks {device} {CORNER}",
             ".lib cornerMOSlv.lib mos_tt",
             ".temp 27",
             f"xm d g s b {model} w={FINGER_UM:g}u l={bias['l']:g}u ng=1",
             f"vd d 0 dc {bias['vd']:g} ac 0",
             f"vg g 0 dc {bias['vg']:g} ac 0",
             "vs s 0 dc 0 ac 0",
             "vb b 0 dc 0 ac 0",
             "h1 out 0 vd 1"]
    for width, count in ARRAYS:
        lines += [f"xm{count} d{count} g{count} 0 0 {model} w={width:g}u l={bias['l']:g}u ng={count}",
                  f"vd{count} d{count} 0 dc {bias['vd']:g} ac 0",
                  f"vg{count} g{count} 0 dc {bias['vg']:g}"]
    lines += [f"xf df gf 0 0 {model} w={FINGER_UM:g}u l={bias['l']:g}u ng=1",
              f"vdf df 0 dc {bias['vd']:g}",
              f"vgf bias 0 dc {bias['vg']:g}",
              "lf bias gf 1e9",
              "iin 0 gf dc 0 ac 1"]

    def show(*names):
        return [f'echo "{name} = $&{name}"' for name in names]

    def drive(*sources):
        return [f"alter {source} acmag = 1" for source in sources] + ["ac lin 1 1e6 1e6", "let omega = 2 * pi * 1e6"]

    def rest(*sources):
        return [f"alter {source} acmag = 0" for source in sources]

    instance = f"@n.xm.n{model}"
    drains = [f"vd{count}" for _, count in ARRAYS]
    lines += [".control",
              "op",
              f"let id = {-sign} * i(vd)",
              f"let gm = {instance}[gm]",
              f"let gds = {instance}[gds]",
              f"let rg = {instance}[lp_rg]"]
    for _, count in ARRAYS:
        lines += [f"let gm{count} = @n.xm{count}.n{model}[gm]", f"let rg{count} = @n.xm{count}.n{model}[lp_rg]"]
    lines += show("id", "gm", "gds", "rg", *[f"{name}{count}" for _, count in ARRAYS for name in ("gm", "rg")])

    # gate, drains, source and bulk driven in turn
    lines += drive("vg") + ["let cgg = -imag(i(vg)) / omega", "let cdg = imag(i(vd)) / omega"] + show("cgg", "cdg")
    lines += rest("vg") + drive("vd", *drains) + ["let cdd = -imag(i(vd)) / omega", "let cgd = imag(i(vg)) / omega"]
    for _, count in ARRAYS:
        lines += [f"let cdd{count} = -imag(i(vd{count})) / omega", f"let cgd{count} = imag(i(vg{count})) / omega"]
    lines += show("cdd", "cgd", *[f"{name}{count}" for _, count in ARRAYS for name in ("cdd", "cgd")])
    lines += rest("vd", *drains) + drive("vs") + ["let cgs = imag(i(vg)) / omega"] + show("cgs")
    lines += rest("vs") + drive("vb") + ["let cgb = imag(i(vg)) / omega"] + show("cgb") + rest("vb")

    # current gain of the copy
    lines += ["ac dec 40 1e6 1e12", "let gain = mag(i(vdf))", "wrdata gain.txt gain"]

    # drain current noise, read as a voltage across h1
    lines += [f"noise v(out) vg dec 1 {NOISE_HZ[0]:g} {NOISE_HZ[-1]:g}", "setplot previous"]
    for number, frequency in enumerate(NOISE_HZ):
        point = round(math.log10(frequency / NOISE_HZ[0]))
        lines += [f"let noise{number} = onoise_spectrum[{point}]^2", f"let frequency{number} = frequency[{point}]"]
        lines += show(f"noise{number}", f"frequency{number}")
    return "\n".join(lines + ["quit 0", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    done = {}

    def run(device):
        if device not in done:
            folder = tmp_path_factory.mktemp(device)
            text = deck(device)
            names = re.findall(r'^echo "(\w+) = ', text, re.M)
            done[device] = proof.printed(proof.run(text, folder), names)
            done[device]["ft_gain"] = proof.unity_crossing(folder / "gain.txt")
        return done[device]

    return run


# WEAK INVERSION
@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_gm_id_is_the_subthreshold_slope(device):
    n = slope_factor(device, **WEAK)
    assert 1.0 < n < 2.0

    # A central difference over +-10 mV of an exponential is good to far
    # better than 1 %, where a wrong unit or a decade slip shows as 2x.
    gm_id = table(device).look("gm_id", **WEAK)
    assert gm_id == pytest.approx(1 / (n * thermal_voltage(device)), rel=0.01, abs=0)


GMB_NMOS = ("nmos gmb/gm 0.132 against n - 1 = 0.270 (n 1.270) at VGS 0.15 V, L 1 um. PSP's interface-state factor "
            "(lp_ct 0.072 here) steepens the gate slope without adding to the body coupling, and 0.15 V is only 87 mV "
            "below vth, where moderate inversion lifts the slope's n. At VGS 0.05 V, n = 1.226 and n/(1 + ct) - 1 = "
            "0.143 against gmb/gm 0.140")


@pytest.mark.parametrize("device", [pytest.param("nmos", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                                             reason=GMB_NMOS)), "pmos"])
def test_weak_inversion_gmb_gm_is_n_minus_one(device):
    n = slope_factor(device, **WEAK)
    gmb_gm = table(device).look("gmb_gm", **WEAK)

    # PSP's interface-state factor (0.014 in this PMOS) steepens the gate
    # slope alone, which puts gmb/gm 9 % under n - 1, so 15 % is allowed. A
    # factor of 2 or a negative gmb still fails.
    assert gmb_gm == pytest.approx(n - 1, rel=0.15, abs=0)


# STRONG INVERSION
@pytest.mark.parametrize("device", DEVICES)
def test_inverted_gate_capacitance_against_the_oxide(device):
    card = model_card(device)
    oxide = EPSILON0 * card("epsroxo") / card("toxo") * 1e-12  # F/um^2
    overlap = EPSILON0 * card("epsroxo") * card("lov") / card("toxovo") * 1e-6  # F/um per side
    l_um = 2.0
    expected = oxide * l_um + 2 * overlap
    measured = table(device).look("cgg_w", l_um, 1.2, 0.0)

    # Poly depletion and the depth of the inversion layer lower the
    # effective oxide capacitance by 10 to 25 % (19 % in the NMOS), and by
    # some 30 % in the PMOS, whose p+ gate is lighter doped (npo 1.3e26
    # against 4.6e26 per m^3). The window stops a factor of 2 either way.
    assert 0.6 < measured / expected < 0.95


@pytest.mark.parametrize("device", DEVICES)
def test_thermal_noise_factor_in_saturation(device):
    # The kit scales the PMOS channel noise by fnto = 1.85, so gamma is
    # judged per unit of fnto.
    gamma = table(device).look("gamma", **LONG) / model_card(device)("fnto")
    assert 0.6 < gamma < 1.2

    # Long-channel theory gives 2n/3, with n from the steepest subthreshold
    # slope. Mobility loss lifts gamma a little even at 2 um, so 20 % is
    # allowed.
    n = steepest_slope_factor(device, LONG["l_um"], LONG["vds"])
    assert gamma == pytest.approx(2 * n / 3, rel=0.2, abs=0)


@pytest.mark.parametrize("device", DEVICES)
def test_saturation_voltage_is_overdrive_over_n(device):
    # long-channel value, loosely
    figures = table(device).figures(**LONG, names=("vth", "vdsat"))
    n = steepest_slope_factor(device, LONG["l_um"], LONG["vds"])
    assert float(figures["vdsat"]) == pytest.approx((LONG["vgs"] - float(figures["vth"])) / n, rel=0.3, abs=0)


# THRESHOLD
def extrapolated_threshold(device, l_um, vds, vsb):
    """VGS where the tangent at the greatest gm meets zero current, less VDS/2."""
    vgs = table(device).vgs_axis
    current = np.array([raw(device, "id", l_um, value, vds, vsb) for value in vgs])
    gm = np.array([raw(device, "gm", l_um, value, vds, vsb) for value in vgs])
    peak = int(np.argmax(gm))
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


@pytest.mark.parametrize("device", DEVICES)
def test_threshold_against_linear_extrapolation(device):
    l_um, vds = 1.0, 0.05
    vth = {vsb: table(device).look("vth", l_um, 0.6, vds, vsb) for vsb in (0.0, 0.3)}
    extracted = {vsb: extrapolated_threshold(device, l_um, vds, vsb) for vsb in (0.0, 0.3)}

    # Extrapolation from the gm peak lands 10 to 40 mV above the model's
    # threshold, so 50 mV is allowed. A swapped sign or a factor of 2 is
    # hundreds of millivolts.
    assert vth[0.0] == pytest.approx(extracted[0.0], rel=0, abs=0.05)

    # The body effect is a difference of two extractions, so their common
    # offset drops out and 10 mV is allowed on a shift of 30 to 50 mV.
    assert vth[0.3] > vth[0.0]
    assert vth[0.3] - vth[0.0] == pytest.approx(extracted[0.3] - extracted[0.0], rel=0, abs=0.01)


# DERIVATIVES OF THE TABLE'S OWN CURRENT
@pytest.mark.parametrize("device", DEVICES)
def test_conductances_integrate_to_the_table_current(device):
    # Simpson's rule over three grid points leaves well under 0.5 % here,
    # so 1 % is allowed.
    l_um, vgs, vds = AC["l_um"], AC["vgs"], AC["vds"]

    def simpson(values, span):
        return span / 6 * (values[0] + 4 * values[1] + values[2])

    gates = (vgs - 0.1, vgs, vgs + 0.1)
    rise = raw(device, "id", l_um, round(gates[2], 2), vds) - raw(device, "id", l_um, round(gates[0], 2), vds)
    gm = [raw(device, "gm", l_um, round(value, 2), vds) for value in gates]
    assert rise == pytest.approx(simpson(gm, 0.2), rel=0.01, abs=0)

    drains = (vds - 0.1, vds, vds + 0.1)
    rise = raw(device, "id", l_um, vgs, round(drains[2], 1)) - raw(device, "id", l_um, vgs, round(drains[0], 1))
    gds = [raw(device, "gds", l_um, vgs, round(value, 1)) for value in drains]
    assert rise == pytest.approx(simpson(gds, 0.2), rel=0.01, abs=0)

    bodies = (0.0, 0.3, 0.6)
    current = [raw(device, "id", l_um, vgs, vds, vsb) for vsb in bodies]
    gmb = [raw(device, "gmb", l_um, vgs, vds, vsb) for vsb in bodies]
    assert min(gmb) > 0
    assert current[0] > current[1] > current[2]
    assert current[0] - current[2] == pytest.approx(simpson(gmb, 0.6), rel=0.01, abs=0)


def test_flicker_figure_from_the_raw_table():
    l_um, finger_um = 0.35, 2.0
    sfl = raw("nmos", "sfl", l_um, 0.6, 0.6, finger_um=finger_um)
    gm = raw("nmos", "gm", l_um, 0.6, 0.6, finger_um=finger_um)
    flicker = table("nmos").look("flicker", l_um, 0.6, 0.6, finger_um=finger_um)
    assert flicker == pytest.approx(sfl / gm ** 2 * finger_um * l_um, rel=1e-9, abs=0)


# AGAINST NGSPICE
@pytest.mark.parametrize("device", DEVICES)
def test_operating_point(device, simulated):
    spice = simulated(device)
    figures = table(device).figures(**AC, names=("id_w", "gm_id", "gm_gds"))

    # ngspice's reltol of 1e-3 lets two solutions of one bias differ by 0.1 %
    assert float(figures["id_w"]) * FINGER_UM == pytest.approx(spice["id"], rel=0.005, abs=0)
    assert float(figures["gm_id"]) == pytest.approx(spice["gm"] / spice["id"], rel=0.005, abs=0)
    assert float(figures["gm_gds"]) == pytest.approx(spice["gm"] / spice["gds"], rel=0.005, abs=0)


@pytest.mark.parametrize("device", DEVICES)
def test_terminal_capacitances_at_1_mhz(device, simulated):
    spice = simulated(device)
    names = ("cgg", "cgs", "cgd", "cgb", "cdd", "cdg")
    figures = table(device).figures(**AC, names=tuple(f"{name}_w" for name in names))
    measured = dict(spice)

    # The kit's gate resistance turns the gate current into a gate voltage
    # that gm sees, which adds gm rg cgg (cgd with the drain driven) to the
    # drain's AC current. It is 1.3 % of the NMOS cdg and is taken off
    # before the 1 % comparison. The tables leave out the PMOS gate-bulk
    # overlap (11 aF here), 0.5 % of its cgb.
    measured["cdg"] -= spice["gm"] * spice["rg"] * spice["cgg"]
    measured["cdd"] -= spice["gm"] * spice["rg"] * spice["cgd"]
    for name in names:
        assert float(figures[f"{name}_w"]) * FINGER_UM == pytest.approx(measured[name], rel=0.01, abs=0), name


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("width, count", ARRAYS)
def test_drain_capacitance_of_finger_arrays(device, width, count, simulated):
    spice = simulated(device)

    # the fingers' gate resistances are in parallel
    rg = spice[f"rg{count}"] / count
    measured = spice[f"cdd{count}"] - spice[f"gm{count}"] * rg * spice[f"cgd{count}"]

    # The junction of a shared drain is scaled from one finger's, part by
    # part, which is good to a fraction of a percent, and 3 % is allowed. A
    # fringe counted once per finger instead of once per device shows as 10
    # to 25 %.
    predicted = table(device).drain_capacitance(AC["l_um"], AC["vgs"], AC["vds"], 0.0, width, count)
    assert predicted == pytest.approx(measured, rel=0.03, abs=0)


@pytest.mark.parametrize("device", DEVICES)
def test_current_gain_crossing(device, simulated):
    spice = simulated(device)
    figures = table(device).figures(**AC, names=("ft", "ft_gain"))

    # The quasi-static gain crossing follows from gm, cgg and cdg alone, and
    # 40 points a decade keep the interpolation under 0.1 %.
    assert float(figures["ft_gain"]) == pytest.approx(spice["ft_gain"], rel=0.01, abs=0)
    assert float(figures["ft"]) == pytest.approx(spice["gm"] / (2 * math.pi * spice["cgg"]), rel=0.01, abs=0)
    assert figures["ft"] < figures["ft_gain"]


@pytest.mark.parametrize("device", DEVICES)
def test_drain_current_noise(device, simulated):
    spice = simulated(device)
    figures = {name: float(value) for name, value in table(device).figures(**AC).items()}
    gm = figures["gm_id"] * figures["id_w"] * FINGER_UM
    sid = figures["gamma"] * 4 * BOLTZMANN * table(device).temp_k * gm
    sfl = figures["flicker"] * gm ** 2 / (FINGER_UM * AC["l_um"])

    # The gate resistance adds 4kT rg gm^2, 0.6 % of the NMOS thermal floor.
    # Flicker is still 7 % of the NMOS total at 100 MHz, so it stays in.
    resistance = 4 * BOLTZMANN * table(device).temp_k * spice["rg"] * spice["gm"] ** 2
    for number, frequency in enumerate(NOISE_HZ):
        assert spice[f"frequency{number}"] == pytest.approx(frequency, rel=1e-6, abs=0)
        expected = sid + sfl / frequency + resistance
        assert spice[f"noise{number}"] == pytest.approx(expected, rel=0.01, abs=0), f"{frequency:g} Hz"

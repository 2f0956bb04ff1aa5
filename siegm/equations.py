import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from siegm import cases, lookup, netlist, passives, settling, tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sc_integrator.limits.toml"
BOLTZMANN = 1.380649e-23
TEN_KHZ = 1e4
MAX_DIODE_FINGERS = 10

# The kit's PMOS output conductance reads low in places, so the budget never
# takes a PMOS gm/gds above 50 (siegm architecture, section Gain).
PMOS_GAIN_CAP = 50.0

# rows of the specification that the equations predict, by figure
ROWS = {
    "dc_gain": "dc_gain_db",
    "phase_margin": "phase_margin_deg",
    "settling": "settle_ns",
    "swing": "swing_vpp",
    "supply_current": "supply_ma",
    "offset": "offset_3sigma_mv",
    "noise": "noise_uv",
}


class EquationError(ValueError):
    """A relation that has no answer for its inputs, or a design that the equations can't bias."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise EquationError(f"{name} = {value!r}; a positive number is needed")


# FEEDBACK NETWORK
def miller_multiplier(gain):
    """|1 - A| for the signed gain A from a gate to its drain: 1 + |A| for an inverting stage at low frequency."""
    return float(np.abs(1 - gain))


def input_capacitance(cgs, cgb, cgd, gain):
    """Capacitance into the pair's gate: Cgs + Cgb + Cgd (1 - A1), with A1 the signed first-stage gain."""
    return cgs + cgb + cgd * miller_multiplier(gain)


def feedback_factor(ci, cs, cin, cp):
    """beta = Ci / (Ci + Cs + Cin + Cp) of the integration phase."""
    _positive(ci=ci)
    if min(cs, cin, cp) < 0:
        raise EquationError("a negative capacitance on the summing node")
    return ci / (ci + cs + cin + cp)


def feedback_factor_ac(frequency, ci, cs, cin_fixed, cgd, first_gain, cp, r_switch=0.0):
    """Complex beta at a frequency: Cs through the phase-2 switch, and the pair's Cgd times (1 - A1) with the
    signed, complex first-stage gain A1, whose imaginary part acts as a conductance on the summing node."""
    _positive(ci=ci, frequency=frequency)
    if min(cs, cin_fixed, cgd, cp, r_switch) < 0:
        raise EquationError("a negative capacitance or resistance on the summing node")
    s = 2j * math.pi * frequency
    sampling = cs / (1 + s * r_switch * cs)
    return ci / (ci + sampling + cin_fixed + cgd * (1 - first_gain) + cp)


def probe_gain(loop_gain, beta):
    """Open-loop gain A = T / beta from the loop gain that a probe reads (design review, finding 5)."""
    _positive(beta=beta)
    return loop_gain / beta


def output_load(cs_next, ci, beta, c_sense, c_drains, c_wiring):
    """Load on each output in the integration phase: next Cs, Ci (1 - beta), CMFB sense, drains and wiring."""
    if not 0 < beta < 1:
        raise EquationError(f"beta = {beta}; it lies between 0 and 1")
    return cs_next + ci * (1 - beta) + c_sense + c_drains + c_wiring


def first_stage_node(c_gate, c_drains, c_wiring, c_damping, c_body):
    """C1: second-stage gate, pair and cascode drains, wiring, the damping capacitor and the rhigh body."""
    # the averaging node is an AC ground for a differential signal, so the
    # damping capacitor across each resistor sits on C1 whole
    return c_gate + c_drains + c_wiring + c_damping + c_body


# TWO-STAGE MILLER OTA
def gbw(gm1, cc):
    """Gain-bandwidth product gm1 / (2 pi Cc) in Hz."""
    _positive(gm1=gm1, cc=cc)
    return gm1 / (2 * math.pi * cc)


def loaded_gbw(gm1, gm2, g1, g2, c1, cl, cc, rz=0.0):
    """GBW of the loaded two-stage OTA, gm1 gm2 / (2 pi a1) with a1 = Cc (g1 + g2 + gm2) + g1 CL + g2 C1
    + g1 g2 Rz Cc, the s term of its denominator. It falls below gm1 / (2 pi Cc) when gm2/g2 is low."""
    _positive(gm1=gm1, gm2=gm2, cc=cc)
    return gm1 * gm2 / (2 * math.pi * (cc * (g1 + g2 + gm2) + g1 * cl + g2 * c1 + g1 * g2 * rz * cc))


def cascode_conductance(gds_cascode, gm_cascode, gmb_cascode, gds_load):
    """Output conductance looking into a cascode over its bottom device."""
    resistance = 1 / gds_cascode + 1 / gds_load + (gm_cascode + gmb_cascode) / (gds_cascode * gds_load)
    return 1 / resistance


def first_stage_gain(gm1, gds_pair, g_load, r_cm):
    """gm1 / (gds1 + g_load + 1/R_cm); each averaging resistor ends on an AC ground for a differential signal."""
    _positive(r_cm=r_cm)
    return gm1 / (gds_pair + g_load + 1 / r_cm)


def second_stage_gain(gm2, gds2, gds_load):
    return gm2 / (gds2 + gds_load)


def second_pole(gm2, cc, c1, cl):
    """Non-dominant pole gm2 Cc / (C1 CL + Cc (C1 + CL)) in Hz."""
    _positive(gm2=gm2, cc=cc, c1=c1, cl=cl)
    return gm2 * cc / (2 * math.pi * (c1 * cl + cc * (c1 + cl)))


def zero(gm2, cc, rz):
    """Zero of Cc in series with Rz, 1 / (2 pi Cc (1/gm2 - Rz)) in Hz; positive in the right half-plane."""
    _positive(gm2=gm2, cc=cc)
    if abs(1 / gm2 - rz) < 1e-12 / gm2:
        return math.inf
    return 1 / (2 * math.pi * cc * (1 / gm2 - rz))


def third_pole(rz, c1, cc, cl):
    """Pole of Rz with C1, Cc and CL in series, in Hz; for Cc and CL well above C1 it is 1 / (2 pi Rz C1)."""
    _positive(rz=rz, c1=c1, cc=cc, cl=cl)
    return (1 / c1 + 1 / cc + 1 / cl) / (2 * math.pi * rz)


def slew_rate(i_tail, cc, i_second, cl, c1):
    """Output slew rate of one side, min(Itail / (2 Cc), I2 / (CL + C1)), in V/s. With the pair steered the
    tail current leaves one side and enters the other, so each side's Cc gets half of it."""
    _positive(i_tail=i_tail, cc=cc, i_second=i_second, cl=cl)
    return min(i_tail / (2 * cc), i_second / (cl + c1))


def swing(vdd, vcm, vdsat_low, vdsat_high):
    """Differential peak-to-peak swing of two outputs centred on vcm between vdsat and vdd - vdsat."""
    side = min(vcm - vdsat_low, vdd - vcm - vdsat_high)
    return max(0.0, 4 * side)


def supply_current(i_tail, i_second, branches):
    """Current from vdd: the tail, both second-stage sides and the bias branches."""
    return i_tail + 2 * i_second + sum(branches)


# SMALL-SIGNAL MODEL
class TwoStage:
    """Two-node model of the Miller OTA: each stage a transconductance into a conductance and a capacitance,
    Cc in series with Rz, and the second stage's gate-drain capacitance across it. cdg1 and cdg2 are the drain
    transcapacitances, by which each drain current lags its gate at high frequency; cdg2 defaults to Cgd2, a
    plain capacitor, and cdg1 to none."""

    def __init__(self, gm1, g1, c1, gm2, g2, cl, cc, rz, cgd2=0.0, cdg1=0.0, cdg2=None):
        _positive(gm1=gm1, g1=g1, c1=c1, gm2=gm2, g2=g2, cl=cl, cc=cc)
        cdg2 = cgd2 if cdg2 is None else cdg2
        if rz < 0 or min(cgd2, cdg1, cdg2) < 0:
            raise EquationError("Rz and the gate-drain capacitances can't be negative")
        self.gm1, self.g1, self.c1, self.gm2, self.g2, self.cl = gm1, g1, c1, gm2, g2, cl
        self.cc, self.rz, self.cgd2, self.cdg1, self.cdg2 = cc, rz, cgd2, cdg1, cdg2

    def polynomials(self, time_unit=1.0):
        """Numerators of A and A1 and their common denominator, in s times time_unit, lowest power first."""
        poly = np.polynomial.Polynomial
        scale = 1 / time_unit
        series = poly([1, self.rz * self.cc * scale])
        coupling = poly([0, self.cc * scale])
        # each admittance times (1 + s Rz Cc)
        y11 = poly([self.g1, (self.c1 + self.cgd2) * scale]) * series + coupling
        y12 = -(coupling + poly([0, self.cgd2 * scale]) * series)
        y21 = poly([self.gm2, -self.cdg2 * scale]) * series - coupling
        y22 = poly([self.g2, (self.cl + self.cgd2) * scale]) * series + coupling
        denominator, rest = divmod(y11 * y22 - y12 * y21, series)
        if np.max(np.abs(rest.coef)) > 1e-9 * np.max(np.abs(denominator.coef)):
            raise EquationError("the two-node determinant does not divide by (1 + s Rz Cc)")
        source = poly([self.gm1, -self.cdg1 * scale])
        return source * y21, -source * y22, denominator

    def response(self, frequency):
        """Signed gains A = v2/vin and A1 = v1/vin at frequencies in Hz."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        coupling = s * self.cc / (1 + s * self.rz * self.cc)
        y11 = self.g1 + s * (self.c1 + self.cgd2) + coupling
        y12 = -coupling - s * self.cgd2
        y21 = self.gm2 - s * self.cdg2 - coupling
        y22 = self.g2 + s * (self.cl + self.cgd2) + coupling
        determinant = y11 * y22 - y12 * y21
        source = self.gm1 - s * self.cdg1
        return source * y21 / determinant, -source * y22 / determinant

    def dc_gain(self):
        return self.gm1 * self.gm2 / (self.g1 * self.g2)


def phase_crossing(model, degrees=-135.0, low=1e3, high=1e11):
    """Frequency in Hz where the phase of A falls through a value, the second pole's mark at -135 degrees."""
    grid = np.geomspace(low, high, 801)
    angles = np.degrees(np.unwrap(np.angle(model.response(grid)[0])))
    below = np.flatnonzero(angles < degrees)
    if below.size == 0 or below[0] == 0:
        raise EquationError(f"the phase of A does not fall through {degrees:g} degrees between {low:g} and {high:g} Hz")
    index = below[0]
    fraction = (angles[index - 1] - degrees) / (angles[index - 1] - angles[index])
    return math.exp(math.log(grid[index - 1]) + fraction * math.log(grid[index] / grid[index - 1]))


def crossover(model, beta, low=1e3, high=1e12):
    """Frequency in Hz where |beta A| falls through one, and the phase margin there in degrees; beta may be
    complex, and its phase then counts in the margin."""
    _positive(beta=abs(beta))
    magnitude = lambda frequency: abs(beta * model.response(frequency)[0]) - 1
    if magnitude(low) <= 0:
        raise EquationError(f"the loop gain is below one at {low:g} Hz")
    if magnitude(high) >= 0:
        raise EquationError(f"the loop gain is still above one at {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    frequency = math.sqrt(low * high)
    loop = beta * model.response(frequency)[0]
    margin = 180 + math.degrees(math.atan2(loop.imag, loop.real))
    return frequency, margin


# SETTLING
class ClosedLoop:
    """Step response of a loop T = numerator / denominator closed around unity, by its poles and residues."""

    def __init__(self, numerator, denominator, time_unit=1e-9):
        self.time_unit = time_unit
        closed = denominator + numerator
        self.final = numerator(0) / closed(0)
        self.poles = closed.roots()
        if self.poles.size and np.any(self.poles.real >= 0):
            raise EquationError("the closed loop has a pole in the right half-plane")
        spread = np.abs(self.poles[:, None] - self.poles[None, :])[~np.eye(self.poles.size, dtype=bool)]
        if spread.size and spread.min() < 1e-9 * np.abs(self.poles).max():
            raise EquationError("the closed loop has a repeated pole, which the residue form can't step")
        derivative = closed.deriv()
        self.residues = numerator(self.poles) / (self.poles * derivative(self.poles))

    def error(self, seconds):
        """1 - y(t)/y(final) of a unit step, at times in s."""
        t = np.asarray(seconds, dtype=float)[..., None] / self.time_unit
        response = self.final + np.sum(self.residues * np.exp(self.poles * t), axis=-1).real
        return 1 - response / self.final

    def settling(self, start, tolerance, horizon):
        """Time in s after which |start * error| stays within tolerance, searched up to horizon."""
        _positive(start=start, tolerance=tolerance, horizon=horizon)
        if start <= tolerance:
            return 0.0
        grid = np.linspace(0, horizon, 4001)
        outside = np.flatnonzero(np.abs(start * self.error(grid)) > tolerance)
        if outside[-1] == grid.size - 1:
            raise EquationError(f"the step has not settled within {horizon * 1e9:.3g} ns")
        low, high = grid[outside[-1]], grid[outside[-1] + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if abs(start * self.error(middle)) > tolerance:
                low = middle
            else:
                high = middle
        return high


def single_pole(tau):
    """Loop T = 1/(s tau) as polynomials in s per ns, for the closed loop 1/(1 + s tau)."""
    _positive(tau=tau)
    poly = np.polynomial.Polynomial
    return poly([1.0]), poly([0.0, tau / 1e-9])


def closed_loop_poles(model, ci, cs, cin_fixed, cgd, cp, r_switch=0.0, time_unit=1e-9):
    """Poles in rad/s of the two-node model closed through the complex feedback factor beta(s), whose Miller
    part cgd (1 - A1(s)) and phase-2 switch follow s. With beta = Ci (1 + s R Cs) D / Db and A = Na / D the
    loop is beta A = Ci (1 + s R Cs) Na / Db, so the poles are the roots of Db + Ci (1 + s R Cs) Na."""
    _positive(ci=ci, cs=cs)
    if min(cin_fixed, cgd, cp, r_switch) < 0:
        raise EquationError("a negative capacitance or resistance on the summing node")
    poly = np.polynomial.Polynomial
    gain, first, denominator = model.polynomials(time_unit)
    switch = poly([1.0, r_switch * cs / time_unit])
    beta_denominator = (ci + cin_fixed + cp) * switch * denominator + cs * denominator + cgd * (denominator - first) * switch
    return (beta_denominator + ci * switch * gain).roots() / time_unit


def dominant(poles):
    """The complex pole of least magnitude with a positive imaginary part, or the real pole of least magnitude."""
    poles = np.asarray(poles)
    if poles.size == 0:
        raise EquationError("no poles")
    complex_ones = poles[poles.imag > 1e-6 * np.abs(poles)]
    chosen = complex_ones if complex_ones.size else poles
    return complex(chosen[np.argmin(np.abs(chosen))])


def settles(settle_time, phase):
    """True when the step is within its tolerance by the end of the phase."""
    return settle_time <= phase


# NOISE
def ktc(c, temp_k):
    """rms kT/C noise voltage of a capacitor."""
    _positive(c=c, temp_k=temp_k)
    return math.sqrt(BOLTZMANN * temp_k / c)


def ktc_in_band(cs, temp_k, osr):
    """In-band input-referred kT/C noise of the differential bottom-plate integrator, sqrt(4kT / Cs / OSR)."""
    _positive(cs=cs, temp_k=temp_k, osr=osr)
    return math.sqrt(4 * BOLTZMANN * temp_k / cs / osr)


def ota_noise_in_band(gm1, gamma1, gm_load, gamma_load, crossover_hz, osr, temp_k):
    """In-band sampled OTA noise referred to the input: 8kT (gamma1 + gamma_load gm_load/gm1) / gm1
    over the noise bandwidth (pi/2) f_c of the closed loop, folded into the band by OSR."""
    _positive(gm1=gm1, gamma1=gamma1, crossover_hz=crossover_hz, osr=osr, temp_k=temp_k)
    density = 8 * BOLTZMANN * temp_k * (gamma1 + gamma_load * gm_load / gm1) / gm1
    return math.sqrt(density * math.pi / 2 * crossover_hz / osr)


def total_noise(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))


# OFFSET
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")


def mismatch_coefficients(device, root=None):
    """One-sigma mismatch of the kit for one device: threshold (V um), current factor (um), width and length (um)."""
    path = (Path(root) if root else tables.kit_root()) / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    if not path.is_file():
        raise EquationError(f"{path}: no mismatch file in the kit")
    text = path.read_text()
    values = {}
    for key in MISMATCH_KEYS:
        name = f"sg13g2_lv_{device}_{key}_mm"
        found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise EquationError(f"{path}: {len(found)} definitions of {name}, expected one")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise EquationError(f"{path}: {name} = {found[0]} is not a number") from None
        if not values[key] > 0:
            raise EquationError(f"{path}: {name} = {found[0]} is not positive")
    # the kit draws delvto and factuo over sqrt(W L) in square microns, and w and l in metres
    return {"threshold": values["delvto"], "factor": values["factuo"], "width": values["dw"] * 1e6,
            "length": values["dl"] * 1e6}


def device_offset(coefficients, w_um, l_um, gm_id):
    """One-sigma gate-referred mismatch of one device: threshold, current factor, width and length draws."""
    _positive(w_um=w_um, l_um=l_um, gm_id=gm_id)
    area = w_um * l_um
    current = math.hypot(coefficients["factor"] / math.sqrt(area),
                         math.hypot(coefficients["width"] / w_um, coefficients["length"] / l_um))
    return math.hypot(coefficients["threshold"] / math.sqrt(area), current / gm_id)


def offset_sigma(pair, load, gm_load, gm1, second=0.0, first_gain=math.inf):
    """Input-referred one-sigma offset: both pair devices, both loads through gm_load/gm1, and the
    second stage through the first-stage gain."""
    _positive(gm1=gm1)
    return math.sqrt(2 * pair ** 2 + 2 * (load * gm_load / gm1) ** 2 + 2 * (second / first_gain) ** 2)


# COMMON MODE
def first_stage_cm_loop(gm_load, g_node, c_node, r_cm, c_damping, c_middle):
    """Common-mode loop of the first stage: each output through R_cm with C_damping across it onto the
    load gates (c_middle per side). Returns the loop's closed poles, natural frequency (Hz) and damping."""
    _positive(gm_load=gm_load, c_node=c_node, r_cm=r_cm, c_middle=c_middle)
    poly = np.polynomial.Polynomial
    node = poly([g_node, c_node])
    resistor = poly([1 / r_cm, c_damping])
    middle = poly([1 / r_cm, c_damping + c_middle])
    characteristic = node * middle + poly([0, c_middle]) * resistor + gm_load * resistor
    poles = characteristic.roots()
    a0, a1, a2 = characteristic.coef
    natural = math.sqrt(a0 / a2)
    return {"poles": poles, "frequency": natural / (2 * math.pi), "damping": a1 / (2 * math.sqrt(a0 * a2)),
            "disturbance": (middle, characteristic)}


def cm_disturbance_settling(loop, tolerance, horizon):
    """Time for a current step into both first-stage outputs to settle within a fraction of its final value."""
    numerator, denominator = loop["disturbance"]
    unit = 1e-9
    scale = lambda p: np.polynomial.Polynomial(p.coef / unit ** np.arange(p.coef.size))
    response = ClosedLoop(scale(numerator), scale(denominator) - scale(numerator), unit)
    return response.settling(1.0, tolerance, horizon)


def cmfb_divider(c_sense, c_node):
    """Share of the output common mode that the sense capacitor puts on the cmfb node."""
    _positive(c_sense=c_sense)
    return c_sense / (c_sense + c_node)


def cmfb_loop(gm_load, divider, g_output, c_output):
    """Output common-mode loop through the PMOS loads: DC loop gain, unity-gain frequency (Hz), time constant (s)."""
    _positive(gm_load=gm_load, divider=divider, g_output=g_output, c_output=c_output)
    gain = divider * gm_load / g_output
    unity = divider * gm_load / (2 * math.pi * c_output)
    return {"gain": gain, "unity": unity, "tau": 1 / (2 * math.pi * unity)}


def cmfb_refresh(c_sense, c_refresh, tolerance):
    """Fraction of a sense-capacitor error left after each refresh by C2, and the cycles to reach a tolerance."""
    _positive(c_sense=c_sense, c_refresh=c_refresh, tolerance=tolerance)
    left = c_sense / (c_sense + c_refresh)
    return left, math.ceil(math.log(tolerance) / math.log(left))


# PASSIVES AT A CORNER
def cmim_side(capacitance, reference):
    """Side of a square cap_cmim that has a capacitance at the reference corner."""
    low, high = 1.0, 1000.0
    if not reference.cmim(low, low) < capacitance < reference.cmim(high, high):
        raise EquationError(f"{capacitance * 1e15:.4g} fF is outside the cap_cmim squares of 1 to 1000 um")
    for _ in range(80):
        middle = (low + high) / 2
        if reference.cmim(middle, middle) < capacitance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def capacitor(capacitance, corner, reference="tt_27"):
    """A cap_cmim of a typical capacitance, at a corner with its paired capacitor corner."""
    if capacitance == 0:
        return 0.0
    side = cmim_side(capacitance, passives.corner(reference))
    return passives.corner(corner).cmim(side, side)


def resistor(kind, resistance, width_um, corner, reference="tt_27"):
    """Resistance and body capacitance of a resistor drawn for a typical resistance, at a corner."""
    length = passives.corner(reference).length(kind, resistance, width_um)
    table = passives.corner(corner)
    return table.resistance(kind, width_um, length), table.body(kind, width_um, length)


# OTA SIZING
def _width_at(device, current, vgs, l_um, vds, vsb=0.0):
    """Width and fingers that carry a current at a given VGS, with fingers of at most 5 um."""
    # Every count starts from the widest finger, so the counts that this
    # first step already rules out are skipped.
    narrowest = device.axes["finger_um"][0]
    first = current / device.look("id_w", l_um, vgs, vds, vsb, lookup.MAX_FINGER_UM)
    start = max(1, math.ceil(first / (lookup.MAX_FINGER_UM * (1 + 1e-6))) - 1)
    for count in range(start, 10001):
        finger = lookup.MAX_FINGER_UM
        for _ in range(50):
            width = current / device.look("id_w", l_um, vgs, vds, vsb, finger)
            if width / count > lookup.MAX_FINGER_UM * (1 + 1e-6) or width / count < narrowest:
                break
            if abs(width / count - finger) < 1e-6 * finger:
                break
            finger = width / count
        if width / count < narrowest:
            raise EquationError(f"{device.device} at VGS = {vgs:.3f} V and L = {l_um} um needs {width:.3g} um for "
                                f"{current * 1e6:.3g} uA, narrower than a {narrowest:g} um finger; take a longer L")
        if width / count <= lookup.MAX_FINGER_UM * (1 + 1e-6):
            return width, count
    raise EquationError(f"{device.device}: more than 10000 fingers")


def _drawn(point):
    return {"w_um": point["w_um"], "fingers": int(point["fingers"]), "l_um": point["l_um"]}


# Sizes and operating points are kept for the last few hundred cases, because
# a search moves one value at a time and most moves leave them as they were.
# The tables are loaded once per process, so a key need not name them.
_SIZES, _POINTS, _KEPT = {}, {}, 512


def _kept(store, key, make):
    if key not in store:
        if len(store) >= _KEPT:
            store.clear()
        store[key] = make()
    return store[key]


def _sizing_key(case):
    return repr([(name, case[name]) for name in sorted(case) if name not in ("network", "compensation", "path")])


def size(case):
    """Widths of every device of the case at its design corner, from its gm/ID, L and currents."""
    devices = _kept(_SIZES, _sizing_key(case), lambda: _size(case)["devices"])
    return {"case": case, "devices": devices}


def _size(case):
    corner = case["corner"]
    nmos, pmos = lookup.device("nmos", corner), lookup.device("pmos", corner)
    supply, currents = case["supply"], case["currents"]
    vdd, vcmi, vcmo = supply["vdd"], supply["vcmi"], supply["vcmo"]
    reference = supply["reference_ua"] * 1e-6
    tail_current, second_current = currents["tail_ua"] * 1e-6, currents["second_ua"] * 1e-6
    half = tail_current / 2

    def sized(group, device, current, vds, vsb=0.0):
        spec = case[group]
        point = device.size(spec["gm_id"], spec["l_um"], current, vds, vsb)
        return {**point, "l_um": spec["l_um"]}

    # second stage first, because its gate is the first-stage output
    second = sized("second", nmos, second_current, vcmo)
    first_output = second["vgs"]
    second_load = sized("second_load", pmos, second_current, vdd - vcmo)

    # the pair's n-well sits at vdd, so its body effect follows its source
    pair_vds, pair_vsb = 0.3, 0.3
    for _ in range(100):
        pair = sized("pair", pmos, half, pair_vds, pair_vsb)
        source = vcmi + pair["vgs"]
        new = source - first_output
        if not 0 < new < vdd:
            raise EquationError(f"the pair has {new:.3f} V of VSD at the case's first-stage output of "
                                f"{first_output:.3f} V")
        if abs(new - pair_vds) < 1e-6 and abs(vdd - source - pair_vsb) < 1e-6:
            break
        pair_vds, pair_vsb = new, vdd - source
    else:
        raise EquationError("the pair's VSD did not settle")

    x = case["cascode"]["x_v"]
    if not 0 < x < first_output:
        raise EquationError(f"x_v = {x} V must lie between 0 and the first-stage output, {first_output:.3f} V")
    cascode = sized("cascode", nmos, half, first_output - x, x)
    load_w, load_count = _width_at(nmos, half, first_output, case["load"]["l_um"], x)
    load = {"w_um": load_w, "fingers": load_count, "l_um": case["load"]["l_um"]}
    cascode_gate = x + cascode["vgs"]

    # ibias enters a diode, whose twin pulls the reference out of the tail's
    # diode, and a twin of that diode feeds the cascode bias
    spec = case["reference"]
    vgs = 0.6
    for _ in range(100):
        point = nmos.size(spec["gm_id"], spec["l_um"], reference, vgs)
        if abs(point["vgs"] - vgs) < 1e-7:
            break
        vgs = point["vgs"]
    ibias = {**_drawn({**point, "l_um": spec["l_um"]})}

    # The tail mirrors its diode. Both take one finger width and the finger
    # counts set the ratio, so they draw alike over the corners (design
    # review, F-5). The diode gets the fewest fingers whose ratio lands
    # within half a percent of the tail current, each finger at the current
    # density of the tail's gm/ID. The ratio counts the current that the
    # ibias mirror delivers at its own VDS, not the nominal reference.
    tail = sized("tail", pmos, tail_current, vdd - source)
    length = tail["l_um"]
    delivered = reference
    best = None
    for count in range(1, MAX_DIODE_FINGERS + 1):
        finger, diode_vgs = tail["finger_um"], tail["vgs"]
        for _ in range(100):
            delivered = nmos.look("id_w", ibias["l_um"], point["vgs"], vdd - diode_vgs, 0.0,
                                  ibias["w_um"] / ibias["fingers"]) * ibias["w_um"]
            finger = delivered / pmos.look("id_w", length, tail["vgs"], tail["vgs"], 0.0, finger) / count
            if not lookup.WMIN <= finger <= lookup.MAX_FINGER_UM:
                break
            new = pmos.diode(delivered, count * finger, count, length)
            if abs(new - diode_vgs) < 1e-7:
                break
            diode_vgs = new
        if not lookup.WMIN <= finger <= lookup.MAX_FINGER_UM:
            continue
        ratio = (tail_current / delivered * count * pmos.look("id_w", length, diode_vgs, diode_vgs, 0.0, finger)
                 / pmos.look("id_w", length, diode_vgs, vdd - source, 0.0, finger))
        tail_count = max(1, round(ratio))
        error = abs(tail_count / ratio - 1)
        if best is None or error < best[0]:
            best = (error, count, finger, diode_vgs, delivered, tail_count)
        if error <= 0.005:
            break
    if best is None:
        raise EquationError(f"no finger width of the tail's diode between {lookup.WMIN} and {lookup.MAX_FINGER_UM} um "
                            f"carries {reference * 1e6:g} uA at the tail's gm/ID")
    _, count, finger, diode_vgs, delivered, tail_count = best

    # the cascode bias diode carries what the tail diode's twin gives it
    bias_current = pmos.look("id_w", length, diode_vgs, vdd - cascode_gate, 0.0, finger) * count * finger
    bias_l = case["cascode_bias"]["l_um"]
    bias_w, bias_count = _width_at(nmos, bias_current, cascode_gate, bias_l, cascode_gate)
    diode = {"w_um": count * finger, "fingers": count, "l_um": length}
    drawn = {
        "pair": _drawn(pair),
        "tail": {"w_um": tail_count * finger, "fingers": tail_count, "l_um": length},
        "tail_diode": diode,
        "cascode": _drawn(cascode),
        "load": load,
        "second": _drawn(second),
        "second_load": _drawn(second_load),
        "cascode_bias": {"w_um": bias_w, "fingers": bias_count, "l_um": bias_l},
        "reference": ibias,
        "reference_mirror": dict(ibias),
        "bias_mirror": dict(diode),
    }
    return {"case": case, "devices": drawn}


# OTA AT A CORNER
def operating_point(design, corner):
    """Bias of every device of a sized design at a corner, with the currents that its mirrors give there."""
    key = (repr(design["devices"]), _sizing_key(design["case"]), corner)
    return _kept(_POINTS, key, lambda: _operating_point(design, corner))


def _operating_point(design, corner):
    case, drawn = design["case"], design["devices"]
    nmos, pmos = lookup.device("nmos", corner), lookup.device("pmos", corner)
    supply = case["supply"]
    vdd, vcmi, vcmo = supply["vdd"], supply["vcmi"], supply["vcmo"]
    reference = supply["reference_ua"] * 1e-6

    def arguments(group):
        device = drawn[group]
        return device["w_um"], device["fingers"], device["l_um"]

    def current(device, group, vgs, vds):
        w_um, count, l_um = arguments(group)
        return device.look("id_w", l_um, vgs, vds, 0.0, w_um / count) * w_um

    # the bias branches, each at the current its mirror gives at its own VDS
    ibias_gate = nmos.diode(reference, *arguments("reference"))
    tail_gate, cascode_gate = 0.6, 0.6
    for _ in range(100):
        tail_reference = current(nmos, "reference_mirror", ibias_gate, vdd - tail_gate)
        new_tail_gate = pmos.diode(tail_reference, *arguments("tail_diode"))
        bias_reference = current(pmos, "bias_mirror", new_tail_gate, vdd - cascode_gate)
        new_cascode_gate = nmos.diode(bias_reference, *arguments("cascode_bias"))
        moved = max(abs(new_tail_gate - tail_gate), abs(new_cascode_gate - cascode_gate))
        tail_gate, cascode_gate = new_tail_gate, new_cascode_gate
        if moved < 1e-7:
            break
    else:
        raise EquationError(f"{corner}: the bias branches did not settle")
    x, pair_vds, tail_vds, pair_vgs = case["cascode"]["x_v"], 0.3, 0.4, 0.5
    for step in range(300):
        tail_current = current(pmos, "tail", tail_gate, tail_vds)
        half = tail_current / 2
        pair_vgs = pmos.vgs_for_current(half, *arguments("pair"), pair_vds, vdd - vcmi - pair_vgs)
        load_vgs = nmos.vgs_for_current(half, *arguments("load"), x)
        cascode_vds = load_vgs - x
        if not 0 < cascode_vds < vdd:
            raise EquationError(f"{corner}: the cascode has {cascode_vds:.3f} V of VDS; the bias leaves it no room")
        cascode_vgs = nmos.vgs_for_current(half, *arguments("cascode"), cascode_vds, x)
        new_x = cascode_gate - cascode_vgs
        source = vcmi + pair_vgs
        new_pair = source - load_vgs
        new_tail = vdd - source
        if not (0 < new_x < vdd and 0 < new_pair < vdd and 0 < new_tail < vdd):
            raise EquationError(f"{corner}: no operating point (X {new_x:.3f} V, pair VSD {new_pair:.3f} V, "
                                f"tail VSD {new_tail:.3f} V)")
        moved = max(abs(new_x - x), abs(new_pair - pair_vds), abs(new_tail - tail_vds))
        x, pair_vds, tail_vds = (x + new_x) / 2, (pair_vds + new_pair) / 2, (tail_vds + new_tail) / 2
        if moved < 1e-7:
            break
    else:
        raise EquationError(f"{corner}: the first-stage bias did not settle")

    first_output = load_vgs
    second_current = current(nmos, "second", first_output, vcmo)
    points = {
        "pair": pmos.bias(half, *arguments("pair"), pair_vds, vdd - source),
        "tail": pmos.bias(tail_current, *arguments("tail"), tail_vds),
        "tail_diode": pmos.bias(tail_reference, *arguments("tail_diode"), tail_gate),
        "cascode": nmos.bias(half, *arguments("cascode"), first_output - x, x),
        "load": nmos.bias(half, *arguments("load"), x),
        "second": nmos.bias(second_current, *arguments("second"), vcmo),
        "second_load": pmos.bias(second_current, *arguments("second_load"), vdd - vcmo),
        "cascode_bias": nmos.bias(bias_reference, *arguments("cascode_bias"), cascode_gate),
        "reference": nmos.bias(reference, *arguments("reference"), ibias_gate),
        "reference_mirror": nmos.bias(tail_reference, *arguments("reference_mirror"), vdd - tail_gate),
        "bias_mirror": pmos.bias(bias_reference, *arguments("bias_mirror"), vdd - cascode_gate),
    }
    nodes = {"first_output": first_output, "x": x, "source": source, "cascode_gate": cascode_gate,
             "tail_gate": vdd - tail_gate, "load_gate": first_output, "ibias": ibias_gate,
             "cmfb": vdd - points["second_load"]["vgs"]}
    return {"corner": corner, "points": points, "nodes": nodes, "tail": tail_current, "second": second_current,
            "branches": (tail_reference, bias_reference)}


def _pmos_gds(point):
    return max(point["gds"], point["gm"] / PMOS_GAIN_CAP)


def predict(design, corner, pmos_gain_cap=True, step=True):
    """Every figure the equations give for a sized design at one corner, passives at their paired corner.
    Without step the time-domain figures of the step are NaN, which saves most of the time."""
    case = design["case"]
    network, compensation, supply = case["network"], case["compensation"], case["supply"]
    op = operating_point(design, corner)
    points, temp_k = op["points"], tables.CORNERS[corner][1] + 273.15
    pair, cascode, load = points["pair"], points["cascode"], points["load"]
    second, second_load = points["second"], points["second_load"]
    pmos_gds = _pmos_gds if pmos_gain_cap else (lambda point: point["gds"])

    # passives
    pf = 1e-12
    cs, ci = capacitor(network["cs_pf"] * pf, corner), capacitor(network["ci_pf"] * pf, corner)
    cs_next = capacitor(network["load_pf"] * pf, corner)
    c_sense = capacitor(network["sense_pf"] * pf, corner)
    c_refresh = capacitor(network["refresh_pf"] * pf, corner)
    cc = capacitor(compensation["cc_pf"] * pf, corner)
    c_damping = capacitor(compensation["damping_pf"] * pf, corner)
    rz, _ = resistor("rppd", compensation["rz_ohm"], compensation["rz_width_um"], corner)
    r_cm, r_cm_body = resistor("rhigh", compensation["cm_resistor_mohm"] * 1e6, compensation["cm_resistor_width_um"],
                               corner)

    # first stage; the PMOS gain cap is a budget for the gain rows, so the
    # dynamics use the table's own conductances
    g_load = cascode_conductance(cascode["gds"], cascode["gm"], cascode["gmb"], load["gds"])
    g1 = pair["gds"] + g_load + 1 / r_cm
    g1_budget = pmos_gds(pair) + g_load + 1 / r_cm
    c1 = first_stage_node(second["cgs"] + second["cgb"], pair["cdd"] + cascode["cdd"], network["wiring_first_pf"] * pf,
                          c_damping, r_cm_body / 2)

    # second stage and the loop, with beta and the load at the crossover
    g2 = second["gds"] + second_load["gds"]
    g2_budget = second["gds"] + pmos_gds(second_load)
    drains = second["cdd"] - second["cgd"] + second_load["cdd"]
    wiring_input = network["wiring_input_pf"] * pf

    def network_at(beta):
        cl = output_load(cs_next, ci, beta, c_sense, drains, network["wiring_output_pf"] * pf)
        return TwoStage(pair["gm"], g1, c1, second["gm"], g2, cl, cc, rz, second["cgd"], pair["cdg"], second["cdg"]), cl

    def beta_at(model, frequency):
        first = model.response(frequency)[1]
        cin = input_capacitance(pair["cgs"], pair["cgb"], pair["cgd"], first)
        beta = feedback_factor_ac(frequency, ci, cs, pair["cgs"] + pair["cgb"], pair["cgd"], first, wiring_input,
                                  network["switch_ohm"])
        return beta, cin, abs(first)

    # beta is complex at the crossover, and its phase counts in the margin
    beta = 0.5
    for _ in range(100):
        model, cl = network_at(abs(beta))
        f_c, margin = crossover(model, beta)
        new, cin_c, a1_c = beta_at(model, f_c)
        if abs(new - beta) < 1e-9:
            break
        beta = new
    else:
        raise EquationError(f"{corner}: beta at the crossover did not settle")
    beta_10k, cin_10k, a1_10k = beta_at(model, TEN_KHZ)
    beta_10k, beta_phase, beta = abs(beta_10k), math.degrees(np.angle(beta)), abs(beta)

    # step, followed in time through both halves with the pair and the second
    # stage on their large-signal curves
    unit = 1e-9
    slew = slew_rate(op["tail"], cc + second["cgd"], op["second"], cl, c1)
    # Each source junction of the pair is taken as its drain's, cdd less cgd.
    try:
        integrator = settling.Network(
            cs=cs, ci=ci, r_switch=network["switch_ohm"], c_input=wiring_input, cgs1=pair["cgs"], cgb1=pair["cgb"],
            cgd1=pair["cgd"], cdg1=pair["cdg"], gm1=pair["gm"], gds1=pair["gds"], body=pair["gmb_gm"],
            c_tail=2 * (pair["cdd"] - pair["cgd"]) + points["tail"]["cdd"], g_tail=points["tail"]["gds"],
            g_load=g_load, gm_load=load["gm"], c1=c1 - c_damping, r_cm=r_cm, c_damping=c_damping,
            c_middle=2 * load["cgg"] + r_cm_body, rz=rz, cc=cc, cgd2=second["cgd"], cdg2=second["cdg"],
            gm2=second["gm"], g2=g2, c_output=cs_next + drains + network["wiring_output_pf"] * pf, c_sense=c_sense,
            gm_cmfb=second_load["gm"], tail=op["tail"], second_current=op["second"],
            pair_curve=settling.pair_curve(lookup.device("pmos", corner), pair, supply["vdd"] - op["nodes"]["source"]),
            second_curve=settling.stage_curve(lookup.device("nmos", corner), second))
        sample = network["step_v"] * network["ci_pf"] / network["cs_pf"]
        unknown = {"settle": math.nan, "envelope": math.nan, "steered": math.nan, "wrong_way": math.nan}
        response = integrator.step(sample, network["tolerance"]) if step else unknown
        nodal = dominant(integrator.poles())
    except settling.SettlingError as err:
        raise EquationError(f"{corner}: {err}") from None
    closed = dominant(closed_loop_poles(model, ci, cs, pair["cgs"] + pair["cgb"], pair["cgd"], wiring_input,
                                        network["switch_ohm"]))

    # noise
    noise_ktc = ktc_in_band(cs, temp_k, network["osr"])
    noise_ota = ota_noise_in_band(pair["gm"], pair["gamma"], load["gm"], load["gamma"], f_c, network["osr"], temp_k)

    # offset
    pair_mismatch = device_offset(mismatch_coefficients("pmos"), pair["w_um"], pair["l_um"], pair["gm_id"])
    load_mismatch = device_offset(mismatch_coefficients("nmos"), load["w_um"], load["l_um"], load["gm_id"])
    second_mismatch = device_offset(mismatch_coefficients("nmos"), second["w_um"], second["l_um"], second["gm_id"])
    a1_dc = first_stage_gain(pair["gm"], pair["gds"], g_load, r_cm)
    offset = 3 * offset_sigma(pair_mismatch, load_mismatch, load["gm"], pair["gm"], second_mismatch, a1_dc)

    # common mode
    c_node_cm = c1 - c_damping + cc * (1 + second["gm"] / (cmfb_divider(c_sense, second_load["cgg"]) * second_load["gm"]))
    cm = first_stage_cm_loop(load["gm"], g_load, c_node_cm, r_cm, c_damping, load["cgg"] + r_cm_body / 2)
    cm_settle = cm_disturbance_settling(cm, 0.01, 1000 * network["phase_ns"] * unit)
    divider = cmfb_divider(c_sense, second_load["cgg"])
    cmfb = cmfb_loop(second_load["gm"], divider, g2, cl)
    refresh, refresh_cycles = cmfb_refresh(c_sense, c_refresh, network["tolerance"])

    headroom = {
        "pair": pair["vds"] - pair["vdsat"],
        "tail": points["tail"]["vds"] - points["tail"]["vdsat"],
        "cascode": cascode["vds"] - cascode["vdsat"],
        "load": load["vds"] - load["vdsat"],
        "second": second["vds"] - second["vdsat"],
        "second_load": second_load["vds"] - second_load["vdsat"],
    }
    first_gain = first_stage_gain(pair["gm"], pmos_gds(pair), g_load, r_cm)
    second_gain = second_stage_gain(second["gm"], second["gds"], pmos_gds(second_load))
    figures = {
        "beta_10k": beta_10k, "beta_crossover": beta, "beta_phase_deg": beta_phase, "cin_10k_pf": cin_10k / pf,
        "cin_crossover_pf": cin_c / pf,
        "a1_10k": a1_10k, "a1_crossover": a1_c, "c1_pf": c1 / pf, "cl_pf": cl / pf,
        "gm1_ms": pair["gm"] * 1e3, "gm2_ms": second["gm"] * 1e3,
        "gbw_mhz": loaded_gbw(pair["gm"], second["gm"], g1, g2, c1, cl, cc + second["cgd"], rz) / 1e6,
        "gbw_ideal_mhz": gbw(pair["gm"], cc + second["cgd"]) / 1e6, "crossover_mhz": f_c / 1e6,
        "phase_margin_deg": margin, "p2_mhz": second_pole(second["gm"], cc + second["cgd"], c1, cl) / 1e6,
        "p2_phase_mhz": phase_crossing(model) / 1e6,
        "zero_mhz": zero(second["gm"], cc, rz) / 1e6, "p3_mhz": third_pole(rz, c1, cc + second["cgd"], cl) / 1e6,
        "dc_gain_db": 20 * math.log10(first_gain * second_gain), "dc_gain_table_db": 20 * math.log10(model.dc_gain()),
        "first_gain_db": 20 * math.log10(first_gain),
        "second_gain_db": 20 * math.log10(second_gain),
        "slew_v_per_ns": slew * 1e-9, "steered_ns": response["steered"] / unit, "settle_ns": response["settle"] / unit,
        "settle_envelope_ns": response["envelope"] / unit,
        "wrong_way_mv": 1e3 * response["wrong_way"],
        "pole_real_mhz": nodal.real / 2e6 / math.pi, "pole_imag_mhz": nodal.imag / 2e6 / math.pi,
        "pole_beta_real_mhz": closed.real / 2e6 / math.pi, "pole_beta_imag_mhz": closed.imag / 2e6 / math.pi,
        "swing_vpp": swing(supply["vdd"], supply["vcmo"], second["vdsat"], second_load["vdsat"]),
        "supply_ma": supply_current(op["tail"], op["second"], op["branches"]) * 1e3,
        "noise_ktc_uv": noise_ktc * 1e6, "noise_ota_uv": noise_ota * 1e6, "noise_uv": total_noise(noise_ktc, noise_ota) * 1e6,
        "offset_3sigma_mv": offset * 1e3,
        "cm_damping": cm["damping"], "cm_frequency_mhz": cm["frequency"] / 1e6, "cm_settle_ns": cm_settle / unit,
        "cmfb_gain_db": 20 * math.log10(cmfb["gain"]), "cmfb_unity_mhz": cmfb["unity"] / 1e6,
        "cmfb_refresh": refresh, "cmfb_refresh_cycles": refresh_cycles,
        "tail_ua": op["tail"] * 1e6, "second_ua": op["second"] * 1e6, "rz_ohm": rz, "r_cm_mohm": r_cm / 1e6,
        "cc_pf": cc / pf, "cs_pf": cs / pf, "ci_pf": ci / pf,
        **{f"headroom_{name}_mv": value * 1e3 for name, value in headroom.items()},
        "headroom_least_mv": min(headroom.values()) * 1e3,
        **{f"v_{name}": value for name, value in op["nodes"].items()},
    }
    return figures


# DESIGN PROCEDURE
KIT_NAMES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
DEVICE_OF = {"pair": "pmos", "tail": "pmos", "tail_diode": "pmos", "bias_mirror": "pmos", "second_load": "pmos",
             "cascode": "nmos", "load": "nmos", "second": "nmos", "cascode_bias": "nmos", "reference": "nmos",
             "reference_mirror": "nmos"}


def drawn_passives(case, reference="tt_27"):
    """Square side of each cap_cmim and length of each resistor that give the case's typical values."""
    compensation = case["compensation"]
    table = passives.corner(reference)
    result = {"cc": cmim_side(compensation["cc_pf"] * 1e-12, table)}
    if compensation["damping_pf"] > 0:
        result["damping"] = cmim_side(compensation["damping_pf"] * 1e-12, table)
    result["rz"] = (compensation["rz_width_um"], table.length("rppd", compensation["rz_ohm"], compensation["rz_width_um"]))
    result["cm_resistor"] = (compensation["cm_resistor_width_um"],
                             table.length("rhigh", compensation["cm_resistor_mohm"] * 1e6,
                                          compensation["cm_resistor_width_um"]))
    return result


def template_data(design):
    """What the miller_ota netlist template takes: every device with its kit name, and the drawn passives."""
    data = {"block": "miller_ota"}
    for group, device in design["devices"].items():
        data[group] = {"device": KIT_NAMES[DEVICE_OF[group]], **device}
    drawn = drawn_passives(design["case"])
    data["cc"] = {"w_um": drawn["cc"], "l_um": drawn["cc"]}
    data["damping"] = {"w_um": drawn["damping"], "l_um": drawn["damping"]} if "damping" in drawn else None
    data["rz"] = {"w_um": drawn["rz"][0], "l_um": drawn["rz"][1]}
    data["cm_resistor"] = {"w_um": drawn["cm_resistor"][0], "l_um": drawn["cm_resistor"][1]}
    return data


def render(design, source):
    return netlist.render_data(template_data(design), source)


# ROWS
def limits(path=LIMITS):
    """The specification's bound of each row that the equations predict: (figure, 'min' or 'max', bound)."""
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"{path}: no limits file")
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as err:
        raise EquationError(f"{path}: garbled limits ({err})") from None
    bounds = {}
    for name, figure in ROWS.items():
        row = rows.get(name)
        if row is None:
            raise EquationError(f"{path}: no row {name}")
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1 or not isinstance(row[senses[0]], (int, float)):
            raise EquationError(f"{path}: row {name} needs exactly one numeric min or max")
        bounds[name] = (figure, senses[0], float(row[senses[0]]))
    return bounds


def worst(values, sense):
    """(corner, value) of the least value for a 'min' row or the greatest for a 'max' row."""
    if sense not in ("min", "max"):
        raise EquationError(f"sense {sense!r}; expected 'min' or 'max'")
    if not values:
        raise EquationError("no corner to pick from")
    for corner, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise EquationError(f"{corner}: {value!r} is not a finite number")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def misses(figures, bounds, phase_ns=None):
    """Rows whose figure lies past its bound; the settling also misses when it runs past the phase."""
    found = []
    for name, (figure, sense, bound) in bounds.items():
        value = figures[figure]
        if (sense == "min" and value < bound) or (sense == "max" and value > bound):
            found.append(f"{name}: {figure} = {value:.4g}, {'below' if sense == 'min' else 'above'} {bound:g}")
    if phase_ns is not None and not settles(figures["settle_ns"], phase_ns):
        found.append(f"settling: {figures['settle_ns']:.4g} ns runs past the {phase_ns:g} ns phase")
    return found


# COMMAND
SHOWN = ("beta_10k", "beta_crossover", "a1_10k", "a1_crossover", "c1_pf", "cl_pf", "gbw_mhz", "crossover_mhz",
         "phase_margin_deg", "p2_mhz", "p2_phase_mhz", "zero_mhz", "p3_mhz", "dc_gain_db", "dc_gain_table_db",
         "pole_real_mhz", "pole_imag_mhz", "slew_v_per_ns", "steered_ns", "wrong_way_mv",
         "settle_ns", "settle_envelope_ns", "swing_vpp",
         "supply_ma", "noise_uv", "offset_3sigma_mv", "cm_damping", "cm_settle_ns", "cmfb_gain_db",
         "cmfb_unity_mhz", "tail_ua", "second_ua", "headroom_least_mv", "v_first_output", "v_x")


def _devices(design):
    lines = []
    for group, device in design["devices"].items():
        lines.append(f"  {group:17s} {KIT_NAMES[DEVICE_OF[group]]:13s} {device['w_um']:8.3f} um in "
                     f"{device['fingers']:3d} fingers, L = {device['l_um']:g} um")
    return lines


def design_report(design, corner):
    """Every width, current and bias voltage of a sized design at one corner, and its predicted figures."""
    op = operating_point(design, corner)
    figures = predict(design, corner)
    drawn = drawn_passives(design["case"])
    lines = [f"devices, sized at {design['case']['corner']}:"] + _devices(design)
    lines.append(f"  Cc: cap_cmim {drawn['cc']:.3f} um square; Rz: rppd {drawn['rz'][0]:g} by {drawn['rz'][1]:.3f} um; "
                 f"averaging: rhigh {drawn['cm_resistor'][0]:g} by {drawn['cm_resistor'][1]:.1f} um"
                 + (f", damping cap_cmim {drawn['damping']:.3f} um square" if "damping" in drawn else ""))
    lines.append(f"currents at {corner}:")
    lines.append(f"  tail {op['tail'] * 1e6:.2f} uA, second stage {op['second'] * 1e6:.2f} uA a side, "
                 f"bias branches {op['branches'][0] * 1e6:.2f} and {op['branches'][1] * 1e6:.2f} uA, "
                 f"supply {figures['supply_ma']:.4f} mA")
    lines.append(f"bias voltages at {corner}:")
    lines.append("  " + ", ".join(f"{name} {value:.4f} V" for name, value in op["nodes"].items()))
    lines.append(f"predicted at {corner}:")
    lines += [f"  {name:20s} {figures[name]:.4g}" for name in SHOWN]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.equations",
                                     description="Size a miller_ota case and predict its figures at the table corners.")
    commands = parser.add_subparsers(dest="command", required=True)
    predict_parser = commands.add_parser("predict", help="size a case at its corner and predict it at every corner")
    predict_parser.add_argument("case", help="OTA case file (TOML)")
    predict_parser.add_argument("--corners", nargs="+", default=list(tables.CORNERS), help="default: all nine")
    design_parser = commands.add_parser("design", help="size a case, print its devices, currents, bias voltages and "
                                                       "figures at one corner, and render its netlist")
    design_parser.add_argument("case", help="OTA case file (TOML)")
    design_parser.add_argument("--corner", help="corner of the figures (default: the case's own)")
    design_parser.add_argument("-o", "--output", help="netlist to write (default: none)")
    args = parser.parse_args(argv)
    corners = args.corners if args.command == "predict" else [args.corner] if args.corner else []
    try:
        unknown = [corner for corner in corners if corner not in tables.CORNERS]
        if unknown:
            raise EquationError(f"unknown corner {', '.join(unknown)}; expected some of {', '.join(tables.CORNERS)}")
        case = cases.read_ota(args.case)
        design = size(case)
        if args.command == "design":
            text = design_report(design, args.corner or case["corner"])
            netlist_text = render(design, Path(args.case).as_posix())
        else:
            results = {corner: predict(design, corner) for corner in args.corners}
            bounds = limits()
    except (cases.CaseError, EquationError, lookup.TableLookupError, passives.PassiveError) as err:
        print(f"siegm.equations: {err}", file=sys.stderr)
        return 1

    if args.command == "design":
        print(text)
        if args.output:
            Path(args.output).write_text(netlist_text)
            print(f"netlist: {args.output}")
        return 0
    print(f"{args.case}: sized at {case['corner']}")
    print("\n".join(_devices(design)))
    print()
    print(f"{'figure':20s}" + "".join(f"{corner:>10s}" for corner in args.corners))
    for name in SHOWN:
        print(f"{name:20s}" + "".join(f"{results[corner][name]:10.4g}" for corner in args.corners))
    print()
    for name, (figure, sense, bound) in bounds.items():
        corner, value = worst({corner: results[corner][figure] for corner in args.corners}, sense)
        verdict = "meets" if (value >= bound if sense == "min" else value <= bound) else "misses"
        print(f"worst {name:15s} {value:10.4g} at {corner:7s} ({sense} {bound:g}, {verdict})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

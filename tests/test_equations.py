import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from siegm import cases, equations, passives

ROOT = Path(__file__).resolve().parents[1]
OTA = ROOT / "tests" / "cases" / "ota"
STUDY_CORNERS = ("tt_27", "ss_m40", "ss_85", "ff_m40", "ff_85")


@pytest.fixture(scope="module")
def study():
    return equations.size(cases.read_ota(OTA / "study.toml"))


@pytest.fixture(scope="module")
def predicted(study):
    return {corner: equations.predict(study, corner) for corner in STUDY_CORNERS}


# HAND CHECKS
def test_ktc_of_0p4_pf_at_300_k():
    """sqrt(kT/C) = sqrt(1.380649e-23 * 300 / 0.4e-12) = sqrt(1.03549e-8) = 101.76 uVrms."""
    assert equations.ktc(0.4e-12, 300.0) == pytest.approx(101.76e-6, rel=1e-3)


def test_ktc_in_band_of_the_integrator():
    """4kT/Cs/OSR at 0.4 pF, 300.15 K and OSR 64: 1.65766e-20 / 0.4e-12 / 64 = 6.4752e-10 V^2, 25.45 uVrms,
    the 25 uVrms that the noise budget quotes at 27 C (design review, finding 9)."""
    assert equations.ktc_in_band(0.4e-12, 300.15, 64) == pytest.approx(25.45e-6, rel=1e-3)


def test_ota_sampled_noise_at_the_budget_point():
    """8kT (1 + 0.67) / 0.61 mS = 9.0715e-17 V^2/Hz, times (pi/2) 135 MHz = 1.9237e-8 V^2, over 64:
    17.34 uVrms, inside the 16 to 19 uVrms of the noise budget (design review, R3-4)."""
    noise = equations.ota_noise_in_band(0.61e-3, 1.0, 0.67 * 0.61e-3, 1.0, 135e6, 64, 300.0)
    assert noise == pytest.approx(17.34e-6, rel=2e-3)


def test_single_pole_settling_is_tau_ln_1000():
    """A loop 1/(s tau) closes to 1/(1 + s tau), whose error exp(-t/tau) falls to 0.1 % at
    tau ln(1000) = 6.9078 ns for tau = 1 ns."""
    loop = equations.ClosedLoop(*equations.single_pole(1e-9))
    assert loop.settling(1.0, 1e-3, 50e-9) == pytest.approx(6.9078e-9, abs=1e-12)


def test_beta_of_the_budget_capacitors():
    """Ci = 0.8 pF, Cs = 0.4 pF, Cin = 0.15 pF and 0.05 pF of wiring: 0.8 / 1.4 = 0.571, the first budget's 0.57."""
    assert equations.feedback_factor(0.8e-12, 0.4e-12, 0.15e-12, 0.05e-12) == pytest.approx(0.5714, abs=1e-4)


MILLER = dict(gm1=0.6e-3, g1=1.5e-5, c1=0.25e-12, gm2=3e-3, g2=1.5e-4, cl=1e-12, cc=0.25e-12)


def test_miller_pole_and_zero_hand_check():
    """gm2 = 3 mS, Cc = C1 = 0.25 pF, CL = 1 pF, Rz = 870 ohm:
    p2 = 3e-3 * 0.25e-12 / (2 pi (0.25e-24 + 0.25e-12 * 1.25e-12)) = 212.2 MHz;
    z = 1 / (2 pi 0.25e-12 (333.3 - 870)) = -1186.2 MHz, in the left half-plane because Rz > 1/gm2;
    without Rz, z = +gm2 / (2 pi Cc) = +1909.9 MHz in the right half-plane;
    p3 = (4 + 4 + 1) / pF / (2 pi 870) = 1646 MHz; GBW = 0.6 mS / (2 pi 0.25 pF) = 382.0 MHz."""
    assert equations.second_pole(3e-3, 0.25e-12, 0.25e-12, 1e-12) == pytest.approx(212.2e6, rel=1e-3)
    assert equations.zero(3e-3, 0.25e-12, 870.0) == pytest.approx(-1186.2e6, rel=1e-3)
    assert equations.zero(3e-3, 0.25e-12, 0.0) == pytest.approx(1909.9e6, rel=1e-3)
    assert equations.third_pole(870.0, 0.25e-12, 0.25e-12, 1e-12) == pytest.approx(1646e6, rel=1e-3)
    assert equations.gbw(0.6e-3, 0.25e-12) == pytest.approx(382.0e6, rel=1e-3)


@pytest.mark.parametrize("rz, p2_within, p3_within", [(0.0, 0.15, None), (870.0, 0.35, 0.25)])
def test_miller_closed_forms_against_the_exact_two_node_model(rz, p2_within, p3_within):
    """The exact model's zero is the closed form's, and its poles lie near the closed forms.

    With Rz = 0 the poles are 0.425 and 238.3 MHz against GBW/A0 = 0.477 MHz and p2 = 212.2 MHz (the
    closed forms leave out Cc (g1 + g2) and the node capacitances' share); with Rz = 870 ohm they are
    0.425, 280.7 and 1398.8 MHz against 212.2 and 1646 MHz, because p2 and p3 are only five times apart."""
    model = equations.TwoStage(**MILLER, rz=rz)
    gain, _, denominator = model.polynomials(1e-9)
    poles = np.sort(np.abs(denominator.roots().real)) * 1e9 / (2 * math.pi)
    zeros = gain.roots().real * 1e9 / (2 * math.pi)
    assert zeros.size == 1
    assert zeros[0] == pytest.approx(equations.zero(3e-3, 0.25e-12, rz), rel=1e-6)
    assert poles[0] == pytest.approx(equations.gbw(0.6e-3, 0.25e-12) / model.dc_gain(), rel=0.15)
    assert poles[1] == pytest.approx(equations.second_pole(3e-3, 0.25e-12, 0.25e-12, 1e-12), rel=p2_within)
    if p3_within:
        assert poles[2] == pytest.approx(equations.third_pole(rz, 0.25e-12, 0.25e-12, 1e-12), rel=p3_within)


def test_miller_pole_and_zero_of_the_sized_study_ota(study, predicted):
    """The study's OTA sized at tt 27 C: the exact model's second pole lies within 30 % of
    gm2 Cc / (C1 CL + Cc (C1 + CL)), and its zero is the left half-plane zero of Rz > 1/gm2."""
    figures = predicted["tt_27"]
    gm2, cc, c1, cl = figures["gm2_ms"] * 1e-3, figures["cc_pf"] * 1e-12, figures["c1_pf"] * 1e-12, figures["cl_pf"] * 1e-12
    op = equations.operating_point(study, "tt_27")
    cgd2 = op["points"]["second"]["cgd"]
    assert figures["p2_mhz"] == pytest.approx(equations.second_pole(gm2, cc + cgd2, c1, cl) / 1e6, rel=1e-9)
    model = equations.TwoStage(figures["gm1_ms"] * 1e-3, 1e-5, c1, gm2, 1e-4, cl, cc, figures["rz_ohm"], cgd2)
    _, _, denominator = model.polynomials(1e-9)
    poles = np.sort(np.abs(denominator.roots())) * 1e9 / (2 * math.pi)
    assert poles[1] == pytest.approx(figures["p2_mhz"] * 1e6, rel=0.30)
    assert figures["zero_mhz"] < 0
    assert abs(figures["zero_mhz"]) > 2 * figures["p2_mhz"]


def test_offset_of_the_study_loads_hand_check():
    """Loads of 1.86 um by 0.5 um: the kit draws 3.9 mV um / sqrt(0.93 um^2) = 4.044 mV per device, so a
    pair of loads at gm_load/gm1 = 0.67 gives sqrt(2) 4.044 * 0.67 = 3.83 mV at one sigma and 11.5 mV at
    three. The budget's 8 mV took 3.9 mV um as the difference of a pair, a factor sqrt(2) low."""
    threshold_only = {"threshold": 0.0039, "factor": 0.0, "width": 0.0, "length": 0.0}
    load = equations.device_offset(threshold_only, 1.86, 0.5, 7.0)
    assert load == pytest.approx(4.044e-3, rel=1e-3)
    assert 3 * equations.offset_sigma(0.0, load, 0.67, 1.0) == pytest.approx(11.5e-3, rel=2e-3)


def test_mismatch_coefficients_of_the_kit():
    assert equations.mismatch_coefficients("nmos") == pytest.approx(
        {"threshold": 0.0039, "factor": 0.005, "width": 0.004, "length": 0.002})
    assert equations.mismatch_coefficients("pmos")["threshold"] == pytest.approx(0.0022)


def test_probe_reads_beta_a():
    """A loop gain read alone is 20 log10(1/beta) below A: 8.4 dB at beta = 0.38, 7.5 dB at 0.42 (finding 5)."""
    for beta, low_db in ((0.38, 8.40), (0.42, 7.54)):
        assert 20 * math.log10(equations.probe_gain(1.0, beta)) == pytest.approx(low_db, abs=0.01)


def test_cm_loop_of_the_second_review_rings_and_the_damping_capacitor_fixes_it():
    """500 kOhm into 70 fF of load gates, 0.3 pF on each output and 0.25 mS of load gm (the second review's
    case 1): a2 = 0.3p * 70f, a1 = 0.37p / 500k, a0 = 0.25m / 500k, so zeta = a1 / (2 sqrt(a0 a2)) = 0.114.
    0.1 pF across 2 MOhm makes the loop overdamped."""
    ringing = equations.first_stage_cm_loop(0.25e-3, 0.0, 0.3e-12, 500e3, 0.0, 70e-15)
    assert ringing["damping"] == pytest.approx(0.114, abs=0.002)
    assert ringing["frequency"] == pytest.approx(math.sqrt(0.25e-3 / 500e3 / (0.3e-12 * 70e-15)) / (2 * math.pi), rel=1e-9)
    damped = equations.first_stage_cm_loop(0.25e-3, 0.0, 0.3e-12, 2e6, 0.1e-12, 70e-15)
    assert damped["damping"] > 1


def test_cmfb_refresh_halves_the_error_each_cycle():
    left, cycles = equations.cmfb_refresh(0.1e-12, 0.1e-12, 1e-3)
    assert left == pytest.approx(0.5)
    assert cycles == 10                 # 2^-10 = 0.98e-3


# SETTLING
def test_a_phase_that_misses_by_a_hair(predicted):
    settle = predicted["tt_27"]["settle_ns"]
    assert equations.settles(settle, settle * (1 + 1e-6))
    assert not equations.settles(settle, settle * (1 - 1e-6))


def test_the_error_is_past_the_tolerance_just_before_the_settling_time():
    loop = equations.ClosedLoop(*equations.TwoStage(**MILLER, rz=870.0).polynomials(1e-9)[::2], 1e-9)
    settle = loop.settling(1.0, 1e-3, 200e-9)
    assert abs(loop.error(settle * (1 - 1e-6))) > 1e-3
    assert abs(loop.error(settle * (1 + 1e-6))) <= 1e-3


def test_a_loop_that_has_not_settled_is_an_error():
    loop = equations.ClosedLoop(*equations.single_pole(1e-9))
    with pytest.raises(equations.EquationError, match="not settled"):
        loop.settling(1.0, 1e-3, 5e-9)


def test_a_closed_loop_pole_in_the_right_half_plane_is_an_error():
    poly = np.polynomial.Polynomial
    with pytest.raises(equations.EquationError, match="right half-plane"):
        equations.ClosedLoop(poly([1.0]), poly([-2.0, 0.0, 1.0]))


# ROWS
@pytest.fixture(scope="module")
def bounds():
    return equations.limits()


def passing():
    return {"dc_gain_db": 55.0, "phase_margin_deg": 65.0, "settle_ns": 8.0, "swing_vpp": 1.2, "supply_ma": 1.0,
            "offset_3sigma_mv": 4.0, "noise_uv": 19.0}


def test_limits_are_the_specification(bounds):
    assert bounds["dc_gain"] == ("dc_gain_db", "min", 50.0)
    assert bounds["phase_margin"] == ("phase_margin_deg", "min", 60.0)
    assert bounds["settling"] == ("settle_ns", "max", 10.0)
    assert bounds["swing"] == ("swing_vpp", "min", 1.0)
    assert bounds["supply_current"] == ("supply_ma", "max", 2.0)
    assert bounds["offset"] == ("offset_3sigma_mv", "max", 5.0)
    assert bounds["noise"] == ("noise_uv", "max", 20.0)


@pytest.mark.parametrize("figure, inside, outside", [
    ("dc_gain_db", 50.001, 49.999), ("phase_margin_deg", 60.001, 59.999), ("settle_ns", 9.999, 10.001),
    ("swing_vpp", 1.0001, 0.9999), ("supply_ma", 1.999, 2.001), ("offset_3sigma_mv", 4.999, 5.001),
    ("noise_uv", 19.999, 20.001),
])
def test_a_figure_just_past_each_bound_misses(bounds, figure, inside, outside):
    figures = passing()
    figures[figure] = inside
    assert equations.misses(figures, bounds) == []
    figures[figure] = outside
    found = equations.misses(figures, bounds)
    assert len(found) == 1 and figure in found[0]


def test_a_swing_just_under_1_vpp_misses(bounds):
    """Outputs at 0.6 V with 0.35 V of vdsat below and 0.35 V above give 4 * 0.25 = 1.0 Vpp."""
    assert equations.swing(1.2, 0.6, 0.35, 0.35) == pytest.approx(1.0)
    figures = passing()
    figures["swing_vpp"] = equations.swing(1.2, 0.6, 0.35 + 1e-6, 0.35)
    assert [row.split(":")[0] for row in equations.misses(figures, bounds)] == ["swing"]


def test_settling_past_the_phase_misses(bounds):
    figures = passing()
    assert equations.misses(figures, bounds, phase_ns=8.0 + 1e-9) == []
    assert equations.misses(figures, bounds, phase_ns=8.0 - 1e-9)[0].startswith("settling")


@pytest.mark.parametrize("values, sense, corner", [
    ({"ss_85": 1.0, "ff_85": 2.0}, "min", "ss_85"), ({"ff_85": 2.0, "ss_85": 1.0}, "min", "ss_85"),
    ({"ss_85": 1.0, "ff_85": 2.0}, "max", "ff_85"), ({"ff_85": 2.0, "ss_85": 1.0}, "max", "ff_85"),
])
def test_worst_corner_in_both_orders(values, sense, corner):
    assert equations.worst(values, sense) == (corner, values[corner])


@pytest.mark.parametrize("values, sense", [({}, "min"), ({"tt_27": math.nan}, "min"), ({"tt_27": 1.0}, "least"),
                                           ({"tt_27": "1.0"}, "max")])
def test_worst_refuses_what_it_cannot_order(values, sense):
    with pytest.raises(equations.EquationError):
        equations.worst(values, sense)


def test_limits_file_missing_or_garbled(tmp_path):
    with pytest.raises(equations.EquationError, match="no limits file"):
        equations.limits(tmp_path / "none.toml")
    (tmp_path / "broken.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(equations.EquationError, match="garbled"):
        equations.limits(tmp_path / "broken.toml")
    (tmp_path / "both.toml").write_text("".join(
        f'[[spec]]\nname = "{name}"\nfigure = "x"\nmin = 1\n{"max = 2" if name == "swing" else ""}\n'
        for name in equations.ROWS))
    with pytest.raises(equations.EquationError, match="swing"):
        equations.limits(tmp_path / "both.toml")


def test_mismatch_file_garbled(tmp_path):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    source = (equations.tables.kit_root() / "libs.tech" / "ngspice" / "models" / equations.MISMATCH_FILE).read_text()
    (models / equations.MISMATCH_FILE).write_text(source.replace("sg13g2_lv_nmos_delvto_mm  = 0.0039",
                                                                 "sg13g2_lv_nmos_delvto_mm  = 3.9m"))
    with pytest.raises(equations.EquationError, match="not a number"):
        equations.mismatch_coefficients("nmos", tmp_path)
    (models / equations.MISMATCH_FILE).write_text(source.replace("sg13g2_lv_nmos_dl_mm", "sg13g2_lv_nmos_dl"))
    with pytest.raises(equations.EquationError, match="0 definitions"):
        equations.mismatch_coefficients("nmos", tmp_path)
    with pytest.raises(equations.EquationError, match="no mismatch file"):
        equations.mismatch_coefficients("nmos", tmp_path / "none")


@pytest.mark.parametrize("call", [
    lambda: equations.feedback_factor(0.0, 0.4e-12, 0.1e-12, 0.0),
    lambda: equations.feedback_factor(0.8e-12, -0.4e-12, 0.1e-12, 0.0),
    lambda: equations.output_load(0.4e-12, 0.8e-12, 1.2, 0.1e-12, 0.0, 0.0),
    lambda: equations.gbw(0.0, 0.2e-12),
    lambda: equations.second_pole(3e-3, math.nan, 0.2e-12, 1e-12),
    lambda: equations.ktc(-0.4e-12, 300.0),
    lambda: equations.TwoStage(**{**MILLER, "g1": 0.0}, rz=870.0),
])
def test_relations_refuse_inputs_without_an_answer(call):
    with pytest.raises(equations.EquationError):
        call()


# CASE FILES
@pytest.mark.parametrize("name, message", [
    ("missing_key.toml", r"\[network\] lacks ci_pf"),
    ("garbled_value.toml", r"cs_pf = '0.4p' is not a number"),
    ("unknown_device.toml", r"device = 'nokit_nmos' is unknown"),
    ("unknown_group.toml", r"unknown section or device group buffer"),
    ("load_gm_id.toml", r"\[load\] has unknown key gm_id \(its gate is the second stage's gate"),
    ("negative_capacitance.toml", r"load_pf = -0.4 must be at least zero"),
    ("nmos_pair.toml", r"the miller_ota pair is a sg13_lv_pmos"),
    ("broken.toml", r"not valid TOML"),
    ("none.toml", r"no such case file"),
    ("off_grid_length.toml", r"\[second\] l_um = 0.42 is not a length of the tables"),
])
def test_bad_case_files_fail_clearly(name, message):
    with pytest.raises(cases.CaseError, match=message):
        cases.read_ota(OTA / name)


def test_case_with_an_unknown_corner():
    with pytest.raises(cases.CaseError, match="corner = 'xx_27'"):
        cases.check_ota({"kind": "miller_ota", "corner": "xx_27"})


def test_case_reads_the_study():
    case = cases.read_ota(OTA / "study.toml")
    assert case["pair"] == {"device": "pmos", "gm_id": 19.2, "l_um": 0.5}
    assert case["network"]["cs_pf"] == 0.4


def test_command_fails_on_a_bad_case_and_names_it():
    done = subprocess.run([sys.executable, "-m", "siegm.equations", "predict", str(OTA / "missing_key.toml")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "lacks ci_pf" in done.stderr
    assert done.stdout == ""


# THE STUDY'S OTA
def test_sizes_follow_the_study(study):
    """The case holds the study's gm/ID values, so the tool should draw the study's devices again."""
    devices = study["devices"]
    assert devices["pair"]["w_um"] == pytest.approx(79.0, rel=0.06)
    assert devices["second"]["w_um"] == pytest.approx(18.55, rel=0.03)
    assert devices["second_load"]["w_um"] == pytest.approx(73.9, rel=0.03)
    assert devices["cascode"]["w_um"] == pytest.approx(3.66, rel=0.05)
    assert devices["load"]["w_um"] == pytest.approx(1.86, rel=0.05)
    assert 0.3 < devices["cascode_bias"]["w_um"] < 0.6       # the case's x_v sets it, not the study
    for device in devices.values():
        assert device["w_um"] / device["fingers"] <= 5.0 + 1e-6


def test_tail_mirror_keeps_the_finger_width_of_its_diode(study):
    """Mirror outputs keep the finger width of their reference, and the finger counts set the ratio (F-5)."""
    tail, diode = study["devices"]["tail"], study["devices"]["tail_diode"]
    assert tail["w_um"] / tail["fingers"] == pytest.approx(diode["w_um"] / diode["fingers"], rel=1e-12)
    assert tail["l_um"] == diode["l_um"]
    assert tail["fingers"] / diode["fingers"] == pytest.approx(6.4, rel=0.1)


def test_study_gain_and_current_against_its_simulation(predicted):
    """The study simulated 58.1 dB at ss -40 C and 0.87 to 0.99 mA over five corners."""
    assert predicted["ss_m40"]["dc_gain_db"] == pytest.approx(58.1, abs=1.0)
    for figures in predicted.values():
        assert 0.85 <= figures["supply_ma"] <= 1.0


@pytest.mark.xfail(strict=True, reason="listed miss: the equations give 54.94 dB at ff 85 C against the study's 53.0 dB "
                                       "with the PMOS gm/gds held at 50; the study's cascode bias is not known, and the "
                                       "GBW proof holds the DC gain within 0.3 dB of ngspice on the tool's own netlist")
def test_study_gain_at_ff_85(predicted):
    assert predicted["ff_85"]["dc_gain_db"] == pytest.approx(53.0, abs=1.0)


@pytest.mark.xfail(strict=True, reason="listed miss: the equations give beta at 10 kHz of 0.20 to 0.27 against the "
                                       "study's 0.38 to 0.42, because they take a first-stage gain of 44 to 65 at "
                                       "10 kHz against the 12 to 30 that the architecture quotes; the GBW proof holds "
                                       "beta at 10 kHz within 2 % of ngspice on the tool's own netlist")
def test_study_beta_at_10_khz(predicted):
    for figures in predicted.values():
        assert 0.38 <= figures["beta_10k"] <= 0.42


def test_beta_at_the_crossover_is_above_beta_at_10_khz(predicted):
    """The Miller part of the pair's Cgd sees the first-stage gain at 10 kHz but not at the crossover (R3-2)."""
    for figures in predicted.values():
        assert figures["a1_10k"] > 10 * figures["a1_crossover"]
        assert figures["beta_crossover"] > figures["beta_10k"] + 0.1
        assert 0.45 <= figures["beta_crossover"] <= 0.6


def test_input_capacitance_grows_with_the_pair(study):
    """Cin comes from the pair's own capacitances, never from a constant (S3)."""
    wide = {**study, "devices": {**study["devices"], "pair": {**study["devices"]["pair"]}}}
    wide["devices"]["pair"]["w_um"] *= 2
    wide["devices"]["pair"]["fingers"] *= 2
    narrow, doubled = equations.predict(study, "tt_27"), equations.predict(wide, "tt_27")
    assert doubled["cin_crossover_pf"] == pytest.approx(2 * narrow["cin_crossover_pf"], rel=0.15)


def test_c1_counts_the_damping_capacitor_and_the_resistor_body(study, predicted):
    """C1 drops by the damping capacitor at the corner when it is left out (R3-1), and the rhigh body adds
    tens of fF."""
    case = {**study["case"], "compensation": {**study["case"]["compensation"], "damping_pf": 0.0}}
    bare = equations.predict({**study, "case": case}, "ss_85")
    damping = equations.capacitor(0.1e-12, "ss_85") * 1e12
    assert predicted["ss_85"]["c1_pf"] - bare["c1_pf"] == pytest.approx(damping, rel=1e-6)
    _, body = equations.resistor("rhigh", 2e6, 0.5, "ss_85")
    assert 10e-15 < body / 2 < 100e-15


def test_passives_follow_the_transistor_corner(predicted):
    """cap_wcs at ss and cap_bcs at ff move every MIM capacitor by +10 and -10 %, and res_bcs at 85 C brings the
    2 MOhm rhigh near 1.3 MOhm (R3-3)."""
    typical = predicted["tt_27"]
    for corner, factor in (("ss_85", 1.1), ("ff_85", 0.9)):
        for name in ("cs_pf", "ci_pf", "cc_pf"):
            assert predicted[corner][name] == pytest.approx(factor * typical[name], rel=0.01)
    assert predicted["ff_85"]["r_cm_mohm"] == pytest.approx(1.3, abs=0.05)
    assert predicted["tt_27"]["r_cm_mohm"] == pytest.approx(2.0, rel=1e-6)


def test_second_pole_is_counted_with_the_device_capacitances(predicted):
    """C1 and CL hold the device capacitances, so p2 is well below gm2 / (2 pi C1) alone (finding 10)."""
    for figures in predicted.values():
        assert figures["c1_pf"] > 0.2
        assert figures["cl_pf"] > 0.85
        assert figures["p2_mhz"] < 1.6 * figures["crossover_mhz"]


def test_noise_terms_at_the_study_point(predicted):
    """kT/C 25 to 29 uVrms and the OTA's sampled noise 16 to 21 uVrms, as the noise budget estimates (R3-4)."""
    for figures in predicted.values():
        assert 20 < figures["noise_ktc_uv"] < 30
        assert 15 < figures["noise_ota_uv"] < 22
        assert figures["noise_uv"] == pytest.approx(math.hypot(figures["noise_ktc_uv"], figures["noise_ota_uv"]))


def test_cascode_headroom_at_ff_85(predicted):
    """The architecture's tight spot: at ff 85 C the first-stage output sits near 0.465 V and the cascode has about
    0.16 V of VDS against 0.22 V of vdsat."""
    figures = predicted["ff_85"]
    assert figures["v_first_output"] == pytest.approx(0.465, abs=0.015)
    assert figures["v_first_output"] - figures["v_x"] == pytest.approx(0.16, abs=0.02)
    assert figures["headroom_cascode_mv"] < 0


def test_predict_runs_at_every_corner_and_picks_the_worst(study):
    values = {}
    for corner in ("tt_m40", "tt_85"):
        values[corner] = equations.predict(study, corner)["dc_gain_db"]
    corner, least = equations.worst(values, "min")
    assert least == min(values.values()) and values[corner] == least



def _study_data():
    import tomllib
    return tomllib.loads((OTA / "study.toml").read_text())


@pytest.mark.parametrize("section, key, good, bad, message", [
    ("network", "tolerance", 0.999, 1.0, "below 1"),
    ("supply", "vcmo", 1.199, 1.2, "vcmi < vcmo < vdd"),
    ("supply", "vcmi", 0.599, 0.6, "vcmi < vcmo < vdd"),
    ("compensation", "cc_pf", 1e-6, 0.0, "must be above zero"),
    ("network", "load_pf", 0.0, -1e-6, "must be at least zero"),
    ("network", "refresh_pf", 1e-6, 0.0, "must be above zero"),
])
def test_case_values_just_past_each_bound(section, key, good, bad, message):
    data = _study_data()
    data[section][key] = good
    cases.check_ota(data)
    data[section][key] = bad
    with pytest.raises(cases.CaseError, match=message):
        cases.check_ota(data)


def test_cascode_drain_must_sit_below_the_first_stage_output():
    data = _study_data()
    data["cascode"]["x_v"] = 0.7
    with pytest.raises(equations.EquationError, match="x_v = 0.7 V must lie between 0 and the first-stage output"):
        equations.size(cases.check_ota(data))


def test_capacitor_outside_the_drawable_squares():
    with pytest.raises(equations.EquationError, match="outside the cap_cmim squares"):
        equations.capacitor(1e-18, "tt_27")
    assert equations.capacitor(0.0, "ss_85") == 0.0
    assert equations.capacitor(0.1e-12, "tt_27") == pytest.approx(0.1e-12, rel=1e-9)


def test_crossover_and_phase_margin_from_the_poles():
    """The crossover and phase margin of the exact model agree with the same loop written from its own poles
    and zero: |T| = beta A0 |1 - s/z| / prod |1 + s/p| and phase margin 180 - sum atan(f/p) - atan(f/z)."""
    model = equations.TwoStage(**MILLER, rz=870.0)
    frequency, margin = equations.crossover(model, 0.5)
    gain, _, denominator = model.polynomials(1e-9)
    poles = -denominator.roots() * 1e9 / (2 * math.pi)
    zero = gain.roots()[0] * 1e9 / (2 * math.pi)
    s = 1j * frequency
    loop = 0.5 * model.dc_gain() * (1 - s / zero) / np.prod(1 + s / poles)
    assert abs(loop) == pytest.approx(1.0, rel=1e-6)
    assert margin == pytest.approx(180 + math.degrees(np.angle(loop)), abs=1e-6)
    assert 180 - sum(math.degrees(math.atan(frequency / pole.real)) for pole in poles) \
        + math.degrees(math.atan(frequency / -zero.real)) == pytest.approx(margin, abs=0.5)


def test_cmfb_loop_by_hand():
    """gm 2 mS of PMOS load, half of the output CM on the cmfb node, 0.1 mS at the output, 1 pF:
    loop gain 0.5 * 2m / 0.1m = 10, unity-gain frequency 0.5 * 2m / (2 pi 1p) = 159.15 MHz, tau 1 ns."""
    loop = equations.cmfb_loop(2e-3, 0.5, 1e-4, 1e-12)
    assert loop["gain"] == pytest.approx(10.0)
    assert loop["unity"] == pytest.approx(159.15e6, rel=1e-4)
    assert loop["tau"] == pytest.approx(1e-9, rel=1e-9)
    assert equations.cmfb_divider(0.1e-12, 0.1e-12) == pytest.approx(0.5)


def test_loaded_gbw_hand_check():
    """gm1 = 0.6 mS, gm2 = 3 mS, g1 = 15 uS, g2 = 150 uS, C1 = Cc = 0.25 pF, CL = 1 pF, Rz = 870 ohm:
    a1 = 0.25p (3.165m) + 15u 1p + 150u 0.25p + 15u 150u 870 0.25p = 8.4424e-16, GBW = 1.8e-6 / (2 pi a1)
    = 339.3 MHz, 11 % below gm1 / (2 pi Cc) = 382.0 MHz because gm2/g2 is only 20. The exact model gives
    |A| f at 10 MHz within 0.1 % of it."""
    assert equations.loaded_gbw(0.6e-3, 3e-3, 1.5e-5, 1.5e-4, 0.25e-12, 1e-12, 0.25e-12, 870.0) == \
        pytest.approx(339.3e6, rel=1e-3)
    model = equations.TwoStage(**MILLER, rz=870.0)
    assert abs(model.response(1e7)[0]) * 1e7 == pytest.approx(339.3e6, rel=2e-3)


def test_transcapacitance_of_the_pair_adds_lag():
    """A drain current of gm1 - s cdg1 lags by atan(w cdg1 / gm1): 5.6 degrees at 100 MHz for 93 fF at 0.6 mS."""
    plain = equations.TwoStage(**MILLER, rz=870.0)
    lagging = equations.TwoStage(**MILLER, rz=870.0, cdg1=93e-15)
    extra = math.degrees(np.angle(plain.response(1e8)[0]) - np.angle(lagging.response(1e8)[0]))
    assert extra == pytest.approx(math.degrees(math.atan(2 * math.pi * 1e8 * 93e-15 / 0.6e-3)), rel=1e-6)
    gain, _, denominator = lagging.polynomials(1e-9)
    assert abs(gain(0.2j * math.pi) / denominator(0.2j * math.pi) - lagging.response(1e8)[0]) < 1e-9 * abs(
        lagging.response(1e8)[0])

import math
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from siegm import cases, equations, proof, settling

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "tests" / "cases" / "ota" / "study.toml"
PF = 1e-12


@pytest.fixture(scope="module")
def design():
    return equations.size(cases.read_ota(STUDY))


@pytest.fixture(scope="module")
def typical(design):
    return equations.predict(design, "tt_27")


def network(**changes):
    values = dict(cs=0.4 * PF, ci=0.8 * PF, r_switch=0.0, c_input=0.2 * PF, cgs1=0.0, cgb1=0.0, cgd1=0.0, cdg1=0.0,
                  gm1=1e-3, gds1=0.0, body=0.0, c_tail=0.1 * PF, g_tail=0.0, g_load=1e-6, gm_load=1e-3, c1=0.3 * PF,
                  r_cm=2e6, c_damping=0.1 * PF, c_middle=0.05 * PF, rz=1e3, cc=0.5 * PF, cgd2=0.0, cdg2=0.0, gm2=5e-3,
                  g2=1e-4, c_output=0.5 * PF, c_sense=0.1 * PF, gm_cmfb=3e-3, tail=100e-6, second_current=300e-6)
    values.update(changes)
    return settling.Network(**values)


# HAND CHECKS
def test_slew_rate_of_one_side_of_the_study_ota(design, typical):
    """At tt 27 C the study's tail carries 64.17 uA, Cc is 0.225 pF and the second stage's Cgd 8.67 fF. With the
    pair steered each side's Cc gets half the tail: 64.17 uA / (2 x 0.2337 pF) = 0.1373 V/ns. The second stage
    could give 414.1 uA / (0.9705 + 0.2585) pF = 0.337 V/ns, so the pair sets the rate."""
    op = equations.operating_point(design, "tt_27")
    assert op["tail"] == pytest.approx(64.17e-6, rel=1e-3)
    assert op["points"]["second"]["cgd"] == pytest.approx(8.67e-15, rel=1e-3)
    assert typical["slew_v_per_ns"] == pytest.approx(0.1373, rel=1e-3)
    assert equations.slew_rate(64.17e-6, 0.2337e-12, 414.1e-6, 0.9705e-12, 0.2585e-12) == pytest.approx(0.1373e9, rel=1e-3)


def test_jump_through_ci_is_the_capacitive_divider():
    """A 1 V differential sample moves each plate by 0.5 V. Without device capacitances the first-stage output
    holds, the Rz-Cc node follows the output, and per side
    x = Cs dplate / (Cs + Ci + Cin - Ci^2 / (Ci + Cout + Csense)) = 0.4 (-0.5) / (1.4 - 0.64 / 1.4) = -0.21212 V,
    out = Ci / (Ci + 0.6 pF) x = -0.12121 V, so the differential output first moves -0.24242 V, the wrong way."""
    moved = network().jump(1.0)
    assert moved["inn"] == pytest.approx(-0.212121, rel=1e-5)
    assert moved["outp"] - moved["outn"] == pytest.approx(-0.242424, rel=1e-5)
    assert moved["d1"] == pytest.approx(0.0, abs=1e-12) and moved["z1"] == pytest.approx(moved["outp"], rel=1e-9)


def test_closed_loop_poles_with_the_complex_beta_against_the_nodal_model(typical):
    """The two-node model closed through beta(s) and the nodal network of both halves give the same dominant
    pair at tt 27 C: -118.7 +- 199.5j MHz from the network. beta taken as its magnitude at the crossover put it at
    -110.3 +- 203j MHz, 7 % off in its decay."""
    assert typical["pole_real_mhz"] == pytest.approx(-118.7, abs=0.1)
    assert typical["pole_imag_mhz"] == pytest.approx(199.5, abs=0.1)
    assert typical["pole_beta_real_mhz"] == pytest.approx(typical["pole_real_mhz"], rel=0.02)
    assert typical["pole_beta_imag_mhz"] == pytest.approx(typical["pole_imag_mhz"], rel=0.02)


def test_closed_loop_poles_of_a_constant_beta():
    """With no Miller capacitance, no wiring and no switch, beta is Ci / (Ci + Cs) = 2/3 at every frequency, and
    the closed poles are the roots of D + 2/3 Na."""
    model = equations.TwoStage(1e-3, 1e-6, 0.3e-12, 5e-3, 1e-4, 1e-12, 0.5e-12, 1e3)
    gain, _, denominator = model.polynomials(1e-9)
    direct = np.sort_complex((denominator + 2 / 3 * gain).roots() / 1e-9)
    poles = np.sort_complex(equations.closed_loop_poles(model, 0.8e-12, 0.4e-12, 0.0, 0.0, 0.0))
    assert np.allclose(poles, direct, rtol=1e-9)


# MODEL
def test_linear_network_steps_as_its_closed_form():
    """Without large-signal curves the stepped response is the exact solution exp(A t) v0 of the network."""
    model = network()
    result = model.step(1.0, horizon=40e-9, window=5e-9, edge=5e-12, fine=5e-12, coarse=5e-12)
    a = model.system()[0]
    start = np.zeros(len(settling.NODES))
    start[settling.PLATE_P], start[settling.PLATE_N] = 0.5, -0.5
    # the edge drops the plates' drive in one step of 5 ps
    first = model._steps(5e-12)
    state = first[0] @ start + first[1] * 0.5 * 0.5
    for at in (1e-9, 3e-9, 10e-9):
        exact = scipy.linalg.expm(a * (at - 5e-12)) @ state
        index = int(round(at / 5e-12))
        assert result["outputs"][index] == pytest.approx(exact[settling.OUTP] - exact[settling.OUTN], abs=1e-9)


def test_settling_time_is_the_last_exit_of_the_band():
    result = network().step(1.0, 1e-3)
    band = 1e-3 * abs(result["final"])
    times, error = result["times"], np.abs(result["outputs"] - result["final"])
    assert np.all(error[times > result["settle"] + 1e-13] <= band)
    before = times[times < result["settle"]][-1]
    assert error[times == before][0] > band


def test_a_step_that_has_not_settled_is_an_error():
    with pytest.raises(settling.SettlingError, match="not settled"):
        network().step(1.0, 1e-3, horizon=6e-9, window=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"cs": -0.4e-12}, "cs"), ({"gm1": math.nan}, "gm1"), ({"rz": -1.0}, "rz"), ({"tail": 0.0}, "tail"),
    ({"c_tail": 0.0, "pair_curve": settling.Curve(np.array([-1.0, 1.0]), np.array([-1e-4, 1e-4]))}, "common source"),
])
def test_a_network_with_a_bad_value_is_an_error(changes, message):
    with pytest.raises(settling.SettlingError, match=message):
        network(**changes)


@pytest.mark.parametrize("sample", [0.0, math.nan, math.inf])
def test_a_sample_that_is_not_a_number_or_zero_is_an_error(sample):
    with pytest.raises(settling.SettlingError, match="sample"):
        network().step(sample)


def test_pair_curve_turns_off_and_keeps_the_small_signal_gm(design):
    op = equations.operating_point(design, "tt_27")
    pair = op["points"]["pair"]
    curve = settling.pair_curve(equations.lookup.device("pmos", "tt_27"), pair, 1.2 - op["nodes"]["source"])
    assert curve(-0.5) == pytest.approx(-pair["current"], rel=0.01)
    assert (curve(1e-4) - curve(-1e-4)) / 2e-4 == pytest.approx(pair["gm"], rel=1e-3)
    assert curve(0.2) > pair["gm"] * 0.2          # a square law above its bias grows faster than gm v


# PROOF
def trace(settle_tau=1.0, steered_ns=1.5, end=61.0, step=0.01):
    """A first-order step of 0.5 V at 1 ns with time constant settle_tau, and the pair steered for steered_ns."""
    time = np.arange(0, end + step / 2, step)
    after = np.clip(time - 1.0, 0, None)
    vod = 0.5 * (1 - np.exp(-after / settle_tau))
    steer = np.where((time > 1.0) & (time <= 1.0 + steered_ns + 1e-9), -1.0, 0.0)
    return {"time": time * 1e-9, "vod": vod, "steer": steer}


def test_step_figures_of_a_first_order_step():
    """tau ln(1000) = 6.9078 ns for a 1 ns time constant, and the steered time as drawn."""
    figures = proof.step_figures(trace(), 1e-3)
    assert figures["settle"] == pytest.approx(6.9078, abs=2e-3)
    assert figures["steered"] == pytest.approx(1.5, abs=0.011)
    assert figures["change"] == pytest.approx(0.5, rel=1e-6) and figures["wrong_way"] == 0.0


def test_a_trace_that_has_not_settled_is_an_error():
    with pytest.raises(proof.ProofError, match="not settled"):
        proof.step_figures(trace(settle_tau=12.0), 1e-3)


def test_a_trace_that_never_moves_is_an_error():
    flat = {**trace(), "vod": np.zeros_like(trace()["vod"])}
    with pytest.raises(proof.ProofError, match="did not move"):
        proof.step_figures(flat, 1e-3)


@pytest.mark.parametrize("text, message", [
    ("time vod\n0 1\n", "header"),
    ("time vod steer\n" + "0 1 x\n" * 200, "could not"),
    ("time vod steer\n" + "0 1 nan\n" * 200, "finite"),
    ("time vod steer\n0 1 0\n1 1 0\n", "at least 100 rows"),
    ("time vod steer\n" + "".join(f"{1 - index} 0 0\n" for index in range(200)), "does not rise"),
    ("", "header"),
])
def test_garbled_step_files_are_errors(tmp_path, text, message):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(proof.ProofError, match=message):
        proof.read_step(tmp_path / "step.txt")


def test_missing_step_file_is_an_error(tmp_path):
    with pytest.raises(proof.ProofError, match="missing"):
        proof.read_step(tmp_path / "step.txt")


def figures(change=0.5 * 0.995, settle=9.0):
    return {"settle": settle, "change": change, "steered": 1.6, "wrong_way": 0.2}


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_and_time_step_checks_just_past_their_limits(design, sign):
    ratio = equations.capacitor(0.4e-12, "tt_27") / equations.capacitor(0.8e-12, "tt_27")
    expected = ratio * 0.5 * 2
    assert proof.expected_change(design, "tt_27", 0.5) == pytest.approx(expected, rel=1e-12)
    inside = figures(change=expected * (1 + sign * (proof.CONSERVATION - 1e-4)))
    proof.settling_check(design, "tt_27", 0.5, inside, figures(settle=9.0 * (1 + sign * 0.0199)))
    with pytest.raises(proof.ProofError, match="loses charge"):
        proof.settling_check(design, "tt_27", 0.5, figures(change=expected * (1 + sign * (proof.CONSERVATION + 1e-4))),
                             figures())
    with pytest.raises(proof.ProofError, match="half of them"):
        proof.settling_check(design, "tt_27", 0.5, inside, figures(settle=9.0 * (1 + sign * 0.0201)))


def settling_row(error, listed=None):
    predicted = {"settle": 9.0 * (1 + error), "steered": 1.5, "wrong_way": 0.19}
    return {"case": STUDY, "corner": "tt_27", "step": "large", "volts": 0.5, "predicted": predicted,
            "simulated": figures(settle=9.0), "halved": figures(settle=9.0), "error": error, "charge": -0.005,
            "miss": not abs(error) <= proof.SETTLING_LIMIT, "listed": listed}


@pytest.mark.parametrize("sign", [1, -1])
def test_a_prediction_just_past_the_limit_fails(sign):
    text, passed = proof.settling_report([settling_row(sign * (proof.SETTLING_LIMIT - 1e-4))])
    assert passed and text.splitlines()[-1] == "settling proof: PASS (1 runs judged)"
    text, passed = proof.settling_report([settling_row(sign * (proof.SETTLING_LIMIT + 1e-4))])
    assert not passed and "MISS" in text and text.splitlines()[-1].startswith("settling proof: FAIL (study.toml tt_27")


def test_a_listed_miss_is_printed_and_does_not_fail():
    text, passed = proof.settling_report([settling_row(0.2, listed="slow tail near the band"), settling_row(0.01)])
    assert passed and "listed miss: slow tail near the band" in text
    assert text.splitlines()[-1] == "settling proof: PASS (2 runs judged, 1 listed misses)"


def test_a_report_without_runs_fails():
    text, passed = proof.settling_report([])
    assert not passed and text.splitlines()[-1] == "settling proof: FAIL (no run)"


# BENCH
@pytest.fixture(scope="module")
def netlist_file(design, tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "miller_ota.spice"
    path.write_text(equations.render(design, "tests/cases/ota/study.toml"))
    return path


def test_bench_without_the_level_shift_stops(design, netlist_file, tmp_path):
    text = proof.settling_bench(design, "tt_27", netlist_file, 0.5, shift=0)
    assert "vshp shp inn 0\n" in text
    with pytest.raises(proof.ProofError, match="exit 1"):
        proof.settling_run(design, "tt_27", netlist_file, 0.5, tmp_path / "run", shift=0)


def test_a_bench_that_loses_charge_stops_the_proof(design, netlist_file, tmp_path, monkeypatch):
    """A 3.75 MOhm leak across each Ci drains the integrated charge with a 3 us time constant, about 2 % by the
    end of the run, while the output still lies within its band over the last few nanoseconds."""
    bench = proof.settling_bench

    def leaky(*args, **kwargs):
        return bench(*args, **kwargs).replace("* WIRING", "rleakp outp inn 3.75meg\nrleakn outn inp 3.75meg\n* WIRING")

    monkeypatch.setattr(proof, "settling_bench", leaky)
    simulated = proof.settling_run(design, "tt_27", netlist_file, 0.5, tmp_path / "run")
    with pytest.raises(proof.ProofError, match="loses charge"):
        proof.settling_check(design, "tt_27", 0.5, simulated, simulated)


def test_a_simulation_that_prints_no_figure_is_an_error(design, netlist_file, tmp_path, monkeypatch):
    monkeypatch.setattr(proof, "run", lambda text, folder: "vcm_in = 0.35\nvcm_out = 0.6\n")
    with pytest.raises(proof.ProofError, match="printed no points"):
        proof.settling_run(design, "tt_27", netlist_file, 0.5, tmp_path)


def test_an_input_common_mode_off_vcmi_is_an_error(design, netlist_file, tmp_path, monkeypatch):
    monkeypatch.setattr(proof, "run", lambda text, folder: "vcm_in = 0.329\nvcm_out = 0.6\npoints = 6101\n")
    with pytest.raises(proof.ProofError, match="more than 20 mV from vcmi"):
        proof.settling_run(design, "tt_27", netlist_file, 0.5, tmp_path)

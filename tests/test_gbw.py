import math
from pathlib import Path

import numpy as np
import pytest

from siegm import cases, equations, netlist, proof

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "tests" / "cases" / "ota" / "study.toml"


@pytest.fixture(scope="module")
def design():
    return equations.size(cases.read_ota(STUDY))


@pytest.fixture(scope="module")
def rendered(design):
    return equations.render(design, "tests/cases/ota/study.toml")


# NETLIST
def test_rendered_ota_holds_only_kit_devices(rendered):
    assert netlist.ideal_elements(rendered) == []
    lines = [line.split() for line in rendered.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "miller_ota", "inp", "inn", "outp", "outn", "cmfb", "ibias", "vdd", "vss"]
    models = [[word for word in line if "=" not in word][-1] for line in lines[1:-1]]
    assert models.count("sg13_lv_nmos") == 9 and models.count("sg13_lv_pmos") == 7
    assert models.count("rhigh") == 2 and models.count("rppd") == 2 and models.count("cap_cmim") == 4


@pytest.mark.parametrize("line", ["R9 d1 vss 1k", "C9 d1 vss 1p", "E9 d1 vss inp inn 10", "V9 d1 vss 0.5",
                                  "X9 d1 vss resistor_ideal r=1k", "XM9 d1"])
def test_an_ideal_or_unknown_element_is_found(rendered, line):
    planted = rendered.replace(".ends", f"{line}\n.ends")
    assert netlist.ideal_elements(planted) == [f"line {len(rendered.splitlines())}: {line}"]


def test_an_unclosed_subcircuit_is_found(rendered):
    assert netlist.ideal_elements(rendered.replace(".ends", "")) == ["no .ends after the last .subckt"]


def test_pair_drives_the_second_stage_of_its_own_side(rendered):
    """inp raises outp: the pair's drain d1 is the gate of the second stage that drives outp."""
    devices = {line.split()[0]: line.split()[1:5] for line in rendered.splitlines() if line.startswith("XM")}
    assert devices["XM1"][:2] == ["d1", "inp"] and devices["XM7"][:2] == ["outp", "d1"]
    assert devices["XM2"][:2] == ["d2", "inn"] and devices["XM8"][:2] == ["outn", "d2"]
    assert devices["XM1"][3] == "vdd" and devices["XM3"][3] == "vss"       # bodies at their rails


def test_no_damping_capacitor_without_one_in_the_case(design):
    case = {**design["case"], "compensation": {**design["case"]["compensation"], "damping_pf": 0.0}}
    text = equations.render({**design, "case": case}, "case")
    assert "XC1" not in text and netlist.ideal_elements(text) == []


# TIAN PROBE
def synthetic_runs(gain, z_x, z_y, beta):
    """Both probe runs of a loop V(y) = G V(x) - Zy I with Zx at x, as ngspice reports them."""
    d = 1 - gain + z_y / z_x
    vx1, vx2 = 1 / d, z_y / d
    voltage = {"v(fbp)": vx1, "i(vprobep)": -vx1 / z_x, "v(inn)": beta * vx1}
    current = {"v(fbp)": vx2, "i(vprobep)": -(vx2 / z_x - 1), "v(inn)": beta * vx2}
    return voltage, current


@pytest.mark.parametrize("gain, z_x, z_y", [(-100.0, 1000.0, 50.0), (-3 + 4j, 200 - 300j, 400 + 10j)])
def test_tian_gives_the_loop_gain_of_a_known_loop(gain, z_x, z_y):
    voltage, current = synthetic_runs(gain, z_x, z_y, 0.4)
    loop, beta = proof.tian(voltage, current)
    assert loop == pytest.approx(-gain * z_x / (z_x + z_y), rel=1e-12)
    assert beta == pytest.approx(0.4, rel=1e-12)


KNOWN_LOOP = """* siegm test: Tian probe on an amplifier of gain -1000 with 1 kohm out, into a capacitive divider
e1 y0 0 inn 0 -1000
ro y0 outp 1k
vprobep fbp outp dc 0 ac 1
iprobep 0 fbp dc 0 ac 0
ci fbp inn 0.8p
cs inn 0 0.4p
cl fbp 0 1p
rdc inn 0 1e12
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1e6 1e9
wrdata voltage.txt v(fbp) i(vprobep) v(inn)
alter @vprobep[acmag] = 0
alter @iprobep[acmag] = 1
ac dec 5 1e6 1e9
wrdata current.txt v(fbp) i(vprobep) v(inn)
quit 0
.endc
.end
"""


def test_tian_on_ngspice_matches_the_known_loop(tmp_path):
    """T = a beta Zx / (Zx + Ro), beta = Ci / (Ci + Cs), Zx = 1 / (j w (CL + Ci Cs / (Ci + Cs)))."""
    proof.run(KNOWN_LOOP, tmp_path)
    frequency, voltage = proof.read_ac(tmp_path / "voltage.txt")
    _, current = proof.read_ac(tmp_path / "current.txt")
    loop, beta = proof.tian(voltage, current)
    omega = 2 * math.pi * frequency
    z_x = 1 / (1j * omega * (1e-12 + 0.8e-12 * 0.4e-12 / 1.2e-12))
    expected = 1000 * (0.8 / 1.2) * z_x / (z_x + 1e3)
    assert np.allclose(loop, expected, rtol=1e-4)
    assert np.allclose(beta, 0.8 / 1.2, rtol=1e-6)


# OUTPUT FILES
def test_ac_file_is_read(tmp_path):
    (tmp_path / "a.txt").write_text("frequency v(fbp) v(fbp) i(vprobep) i(vprobep) v(inn) v(inn)\n"
                                    "1e3 1 0 2 0 3 1\n1e4 1 1 2 2 3 3\n")
    frequency, vectors = proof.read_ac(tmp_path / "a.txt")
    assert frequency.tolist() == [1e3, 1e4] and vectors["v(inn)"][0] == 3 + 1j


@pytest.mark.parametrize("text, message", [
    ("frequency v(fbp) v(fbp)\n1e3 1 0\n1e4 1 0\n", "header"),
    ("frequency v(fbp) v(fbp) i(vprobep) i(vprobep) v(inn) v(inn)\n1e3 1 0 2 0 3 x\n1e4 1 1 2 2 3 3\n", "could not"),
    ("frequency v(fbp) v(fbp) i(vprobep) i(vprobep) v(inn) v(inn)\n1e3 1 0 2 0 3 nan\n1e4 1 1 2 2 3 3\n", "finite"),
    ("frequency v(fbp) v(fbp) i(vprobep) i(vprobep) v(inn) v(inn)\n1e3 1 0 2 0 3 1\n", "finite"),
    ("", "header"),
])
def test_garbled_ac_files_are_errors(tmp_path, text, message):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(proof.ProofError, match=message):
        proof.read_ac(tmp_path / "a.txt")


def test_missing_ac_file_is_an_error(tmp_path):
    with pytest.raises(proof.ProofError, match="missing"):
        proof.read_ac(tmp_path / "voltage.txt")


# LIMITS
TRUTH = {"gbw": 360e6, "crossover": 170e6, "beta_10k": 0.23, "beta_crossover": 0.54, "dc_gain": 61.0,
         "phase_margin": 52.0, "second_pole": 200e6}


def guess(**errors):
    predicted = dict(TRUTH)
    for figure, error in errors.items():
        predicted[figure] = TRUTH[figure] + error if figure in ("dc_gain", "phase_margin") else TRUTH[figure] * (1 + error)
    return predicted


@pytest.mark.parametrize("figure, limit", [("gbw", 0.15), ("crossover", 0.15), ("beta_10k", 0.10),
                                           ("beta_crossover", 0.10)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_its_limit_misses(figure, limit, sign):
    inside = proof.gbw_errors(guess(**{figure: sign * (limit - 0.001)}), TRUTH)
    outside = proof.gbw_errors(guess(**{figure: sign * (limit + 0.001)}), TRUTH)
    assert proof.gbw_misses(inside) == []
    assert proof.gbw_misses(outside) == [figure]


def test_dc_gain_phase_margin_and_second_pole_are_printed_not_judged():
    error = proof.gbw_errors(guess(dc_gain=-6.0, phase_margin=20.0, second_pole=1.0), TRUTH)
    assert proof.gbw_misses(error) == []
    assert error["dc_gain"] == pytest.approx(-6.0) and error["phase_margin"] == pytest.approx(20.0)


@pytest.mark.parametrize("predicted, simulated, message", [
    ({k: v for k, v in TRUTH.items() if k != "gbw"}, TRUTH, "no gbw"),
    (TRUTH, {**TRUTH, "crossover": math.nan}, "not a finite"),
    (TRUTH, {**TRUTH, "beta_10k": 0.0}, "zero"),
])
def test_a_figure_missing_or_not_finite_is_an_error(predicted, simulated, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.gbw_errors(predicted, simulated)


def gbw_row(corner, judged, **errors):
    error = proof.gbw_errors(guess(**errors), TRUTH)
    return {"corner": corner, "predicted": guess(**errors), "simulated": {**TRUTH, "vcm_in": 0.35, "vcm_out": 0.6},
            "error": error, "misses": proof.gbw_misses(error), "judged": judged}


def test_report_fails_on_a_judged_miss_only():
    text, passed = proof.gbw_report([gbw_row("tt_27", True, gbw=0.1), gbw_row("ss_85", False, beta_10k=0.3)])
    assert passed and text.splitlines()[-1] == "gbw proof: PASS (1 judged, 2 corners)"
    assert "  over" in text and "MISS" not in text
    text, passed = proof.gbw_report([gbw_row("tt_27", True, crossover=-0.2)])
    assert not passed and text.splitlines()[-1] == "gbw proof: FAIL (tt_27: crossover)"


def test_report_without_a_judged_corner_fails():
    text, passed = proof.gbw_report([gbw_row("ss_85", False)])
    assert not passed and text.splitlines()[-1] == "gbw proof: FAIL (no judged corner ran)"


# BENCH
@pytest.fixture(scope="module")
def netlist_file(rendered, tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "miller_ota.spice"
    path.write_text(rendered)
    return path


def test_bench_holds_the_inputs_at_vcmi(design, netlist_file, tmp_path):
    figures = proof.gbw_simulate(design, "tt_27", netlist_file, tmp_path / "run")
    assert figures["vcm_in"] == pytest.approx(0.35, abs=0.005)
    assert figures["vcm_out"] == pytest.approx(0.6, abs=0.01)


def test_bench_without_the_level_shift_stops(design, netlist_file, tmp_path):
    """Without the 0.25 V shift the inputs sit at the output common mode (design review, finding 1)."""
    text = proof.gbw_bench(design, "tt_27", netlist_file, shift=0)
    assert "vshp shp inn 0\n" in text
    with pytest.raises(proof.ProofError, match="exit 1"):
        proof.gbw_simulate(design, "tt_27", netlist_file, tmp_path / "run", shift=0)


def test_a_simulation_that_prints_no_figure_is_an_error(design, netlist_file, tmp_path, monkeypatch):
    monkeypatch.setattr(proof, "run", lambda text, folder: "vcm_in = 0.35\n")
    with pytest.raises(proof.ProofError, match="printed no vcm_out, runs"):
        proof.gbw_simulate(design, "tt_27", netlist_file, tmp_path)


def test_an_input_common_mode_off_vcmi_is_an_error(design, netlist_file, tmp_path, monkeypatch):
    monkeypatch.setattr(proof, "run", lambda text, folder: "vcm_in = 0.371\nvcm_out = 0.6\nruns = 2\n")
    with pytest.raises(proof.ProofError, match="more than 20 mV from vcmi"):
        proof.gbw_simulate(design, "tt_27", netlist_file, tmp_path)


def test_a_run_without_its_ac_files_is_an_error(design, netlist_file, tmp_path, monkeypatch):
    monkeypatch.setattr(proof, "run", lambda text, folder: "vcm_in = 0.35\nvcm_out = 0.6\nruns = 2\n")
    with pytest.raises(proof.ProofError, match="voltage.txt missing"):
        proof.gbw_simulate(design, "tt_27", netlist_file, tmp_path)

import math
from pathlib import Path

import pytest

from siegm import capmatch, design, proof

ROOT = Path(__file__).resolve().parents[1]
SENSORS = ROOT / "tests" / "cases" / "sensors"


@pytest.fixture(scope="module")
def data():
    return design.load(ROOT / "design" / "input_pair.toml")


@pytest.fixture(scope="module")
def thesis():
    return capmatch.read_sensor(SENSORS / "thesis.toml")


@pytest.fixture(scope="module")
def point(data):
    return capmatch.bias_point(capmatch.with_pair_width(data, 34.0))


# SENSOR CASES
def test_sensor_cases_read():
    thesis = capmatch.read_sensor(SENSORS / "thesis.toml")
    assert thesis["node"] == pytest.approx(140e-15) and thesis["modulation"] == pytest.approx(1e6)
    array = capmatch.read_sensor(SENSORS / "array_2018.toml")
    assert array["sense"] == pytest.approx(28 * 3.43e-15) and array["node"] == pytest.approx(28 * 20.08e-15)
    assert array["modulation"] == pytest.approx(625e3)


@pytest.mark.parametrize("name, message", [
    ("missing_key.toml", "lacks parasitic"),
    ("garbled_value.toml", "'twenty fF' is not a number and a unit"),
    ("negative_capacitance.toml", "must be above zero"),
    ("unknown_unit.toml", "unknown unit 'ff'"),
    ("no_unit.toml", "needs a unit"),
    ("none.toml", "no such sensor case"),
])
def test_bad_sensor_cases_fail_clearly(name, message):
    with pytest.raises(capmatch.CapmatchError, match=message):
        capmatch.read_sensor(SENSORS / name)


@pytest.mark.parametrize("text, kind, value", [("20 fF", "capacitance", 20e-15), ("0.1pF", "capacitance", 1e-13),
                                               ("625 kHz", "frequency", 625e3), ("1e6 Hz", "frequency", 1e6)])
def test_quantities(text, kind, value):
    assert capmatch.quantity(text, kind, "x") == pytest.approx(value)


def test_a_frequency_unit_is_not_a_capacitance():
    with pytest.raises(capmatch.CapmatchError, match="unknown unit 'MHz'"):
        capmatch.quantity("1 MHz", "capacitance", "x")


# HAND CHECKS
def test_equation_3_26_by_hand():
    """eta (2Cs + Cp) = W c: with eta = 0.9, 140 fF and 1.5 fF/um, W = 126 fF / 1.5 fF/um = 84 um; with 14 fF of
    wiring, (126 - 14) / 1.5 = 74.67 um."""
    assert capmatch.width_3_26(0.9, 140e-15, 1.5e-15) == pytest.approx(84.0)
    assert capmatch.width_3_26(0.9, 140e-15, 1.5e-15, 14e-15) == pytest.approx(74.667, rel=1e-4)
    with pytest.raises(capmatch.CapmatchError):
        capmatch.width_3_26(0.9, 140e-15, 0.0)


def test_the_pair_at_34_um_against_the_design_note(point):
    """The input_pair note gives Av = 3.615 and 104.3 fF at the pin at tt 27 C from its testbenches."""
    assert capmatch.loaded_gain(point) == pytest.approx(3.615, rel=0.03)
    assert capmatch.pin_capacitance(point) == pytest.approx(104.3e-15, rel=0.02)
    assert capmatch.gate_capacitance(point) == pytest.approx((31.9 + 3.5 + 14.8) * 1e-15, rel=0.03)


def test_input_noise_against_the_noise_row_bench(point):
    """The gates-held noise bench reads 7.73 nV/rtHz at 34 um, tt 27 C and 1 MHz (input_pair note)."""
    assert math.sqrt(capmatch.input_noise(point, 1e6)) == pytest.approx(7.73e-9, rel=0.03)


def test_miller_part_cancels_in_the_sensor_referred_noise(point, thesis):
    """The pin form puts (1 + Av) Cgd in the divider. With the gates free the same factor divides the noise, so
    the gate form is the one that sets the signal-to-noise ratio; the pin form reads it 4.3/2.3 high here."""
    gate = capmatch.sensor_noise(point, thesis)
    pin = capmatch.sensor_noise(point, thesis, capacitance=capmatch.pin_capacitance)
    expected = (140e-15 + capmatch.pin_capacitance(point)) / (140e-15 + capmatch.gate_capacitance(point))
    assert pin / gate == pytest.approx(expected, rel=1e-9)
    assert pin / gate > 1.2


# PICKS AND BOUNDS
@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 1), ([1.0, 3.0, 2.0], 0), ([2.0, 3.0, 1.0], 2)])
def test_least_in_every_order(values, index):
    assert capmatch.least(values) == index


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0], ["1.0"]])
def test_least_refuses_what_it_cannot_order(values):
    with pytest.raises(capmatch.CapmatchError):
        capmatch.least(values)


LIMITS = {"3-23": 120.0, "3-33": 40.0, "3-36": 120.0}


@pytest.mark.parametrize("width, start", [(40.0, "between"), (120.0, "between"), (39.999, "below the thermal"),
                                          (120.001, "above the flicker")])
def test_placement_just_past_each_bound(width, start):
    assert capmatch.placement(width, LIMITS).startswith(start)


def test_bounds_follow_the_thesis_form(point, thesis):
    limits = capmatch.bounds(point, thesis)
    per_um = capmatch.thesis_capacitance(point) / 34.0
    assert limits["3-23"] == pytest.approx(140e-15 / per_um)
    assert limits["3-33"] == pytest.approx(limits["3-23"] / 3)
    assert limits["3-36"] == limits["3-23"]


def test_fingers_stay_even_and_at_most_5_um():
    for width in (4.0, 10.0, 10.0000001, 34.0, 50.0, 96.5, 248.2):
        count = capmatch.fingers_for(width)
        assert count % 2 == 0 and width / count <= 5.0


def test_wide_fingers_are_redrawn_for_the_tables(data):
    changed, redrawn = capmatch.tabled(data)
    assert redrawn == ["bleed"] and changed["bleed"]["fingers"] == 5
    assert data["bleed"]["fingers"] == 2


# NOISE PROOF
def test_noise_deck_holds_the_sensor(data, thesis):
    deck = proof.noise_deck(data, thesis, "tt_27", "test")
    assert "csp dp inp 4e-14" in deck and "cpp inp 0 1e-13" in deck
    assert "noise v(outp, outn) vsig lin 3 999000 1.001e+06" in deck


def fake_result(width=100.0):
    return {"w_opt": width, "eta": 0.9, "noise": 16e-9}


@pytest.mark.parametrize("best, passed", [(0, True), (1, True), (-1, True), (2, False), (-2, False)])
def test_report_fails_more_than_one_step_off(best, passed):
    noise = {step: 16e-9 + abs(step - best) * 1e-10 for step in range(-4, 5)}
    row = {"case": "thesis.toml", "result": fake_result(), "noise": noise, "best": best}
    text, ok = proof.noise_report([row])
    assert ok is passed and text.splitlines()[-1].startswith("noise proof: PASS" if passed else "noise proof: FAIL")


def test_report_without_a_case_fails():
    assert proof.noise_report([])[1] is False


def test_sweep_grows_toward_a_minimum_at_its_end(data, thesis, monkeypatch):
    monkeypatch.setattr(proof.capmatch, "match", lambda data, sensor, corner: fake_result(100.0))
    seen = []

    def sweep(data, sensor, widths, corner, folder, jobs):
        seen.extend(widths)
        return [abs(math.log(width / (100.0 * 1.15 ** 6))) for width in widths]

    monkeypatch.setattr(proof, "sweep_noise", sweep)
    row = proof.noise_proof(SENSORS / "thesis.toml", data)
    assert row["best"] == 6 and len(seen) == 13


def test_sweep_that_never_finds_its_minimum_fails(data, monkeypatch):
    monkeypatch.setattr(proof.capmatch, "match", lambda data, sensor, corner: fake_result(100.0))
    monkeypatch.setattr(proof, "sweep_noise", lambda data, sensor, widths, corner, folder, jobs: [-w for w in widths])
    with pytest.raises(proof.ProofError, match="stays at an end"):
        proof.noise_proof(SENSORS / "thesis.toml", data)


def test_a_noise_run_that_prints_no_figure_is_an_error(data, thesis, monkeypatch, tmp_path):
    monkeypatch.setattr(proof, "run", lambda text, folder: "nothing here\n")
    with pytest.raises(proof.ProofError, match="printed no sensor_nv"):
        proof.sweep_noise(data, thesis, [34.0], "tt_27", tmp_path, 1)

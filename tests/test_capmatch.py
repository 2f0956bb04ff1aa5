import math
import re
from pathlib import Path

import numpy as np
import pytest

from siegm import capmatch, design, proof, study

ROOT = Path(__file__).resolve().parents[1]
SENSORS = ROOT / "tests" / "cases" / "sensors"
OP_BENCH = ROOT / "benches" / "input_pair" / "op.sp"


@pytest.fixture(scope="module")
def data():
    return design.load(ROOT / "design" / "input_pair.toml")


@pytest.fixture(scope="module")
def thesis():
    return capmatch.read_sensor(SENSORS / "thesis.toml")


@pytest.fixture(scope="module")
def point(data):
    return capmatch.bias_point(capmatch.with_pair_width(data, 34.0))


def solved(data, name, wiring=0.0):
    sensor = capmatch.read_sensor(SENSORS / name)
    width, noise, point = capmatch.optimum(data, sensor, wiring=wiring)
    limits = capmatch.bounds(point, sensor)
    return {"sensor": sensor, "width": width, "noise": noise, "limits": limits, "wiring": wiring,
            **capmatch.explain(data, sensor, width, limits, wiring=wiring)}


@pytest.fixture(scope="module")
def small(data):
    return solved(data, "small.toml")


@pytest.fixture(scope="module")
def small_wired(data):
    return solved(data, "small.toml", wiring=10e-15)


@pytest.fixture(scope="module")
def small_step(data):
    return solved(data, "small_step.toml")


# SENSOR CASES
def test_sensor_cases_read():
    thesis = capmatch.read_sensor(SENSORS / "thesis.toml")
    assert thesis["node"] == pytest.approx(140e-15, rel=1e-6, abs=0) and thesis["modulation"] == pytest.approx(1e6)
    array = capmatch.read_sensor(SENSORS / "array_2018.toml")
    assert array["sense"] == pytest.approx(28 * 3.43e-15, rel=1e-6, abs=0)
    assert array["node"] == pytest.approx(28 * 20.08e-15, rel=1e-6, abs=0)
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
    assert capmatch.quantity(text, kind, "x") == pytest.approx(value, rel=1e-6, abs=0)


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
    """The input_pair note gives Av = 3.615 and 104.3 fF at the pin at tt 27 C from its testbenches. abs=0 holds
    each check to its relative bound, as pytest.approx would otherwise pass anything within 1e-12 F."""
    assert capmatch.loaded_gain(point) == pytest.approx(3.615, rel=0.03)
    assert capmatch.pin_capacitance(point) == pytest.approx(104.3e-15, rel=0.02, abs=0)
    assert capmatch.gate_capacitance(point) == pytest.approx((31.9 + 3.5 + 14.8) * 1e-15, rel=0.03, abs=0)


def test_input_noise_against_the_noise_row_bench(point):
    """The gates-held noise bench reads 7.73 nV/rtHz at 34 um, tt 27 C and 1 MHz (input_pair note)."""
    assert math.sqrt(capmatch.input_noise(point, 1e6)) == pytest.approx(7.73e-9, rel=0.03, abs=0)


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


SLOPE = {"n": 0.9, "average": 1.5e-15, "margin": 1.3e-15, "thesis": 1.4e-15, "fingers": 8}
STILL = dict.fromkeys(capmatch.FACTORS, 1.0)


def factors(bound="3-23", **changed):
    other = "3-33" if bound == "3-23" else "3-23"
    return {bound: {**STILL, **changed}, other: dict(STILL)}


@pytest.mark.parametrize("width, start", [(40.0, "between"), (120.0, "between"), (39.999, "below the thermal"),
                                          (120.001, "above the flicker")])
def test_placement_just_past_each_bound(width, start):
    crossed = factors("3-33", noise=0.9) if width < 40.0 else factors(capacitance=1.2)
    assert capmatch.placement(width, LIMITS, SLOPE, crossed).startswith(start)


def test_a_crossing_without_its_slopes_fails():
    with pytest.raises(capmatch.CapmatchError, match="slopes to say why are missing"):
        capmatch.placement(120.001, LIMITS)


def test_the_wiring_is_named_only_when_there_is_wiring():
    bare = capmatch.placement(130.0, LIMITS, SLOPE, factors(capacitance=1.3, noise=0.85))
    assert "wiring" not in bare and "grows more slowly than W, 1.300 fF/um at W_opt against 1.500" in bare
    wired = capmatch.placement(130.0, LIMITS, SLOPE, factors(wiring=1.1, capacitance=1.3, noise=0.85), 14e-15)
    assert wired.endswith("and the wiring adds 14 fF to 2Cs + Cp")


@pytest.mark.parametrize("capacitance, step, first", [(1.3, 1.1, "the gate capacitance"), (1.1, 1.3, "a finger step")])
def test_the_stronger_cause_comes_first_in_either_order(capacitance, step, first):
    text = capmatch.placement(130.0, LIMITS, SLOPE, factors(capacitance=capacitance, step=step))
    assert text.split(": ", 1)[1].startswith(first) and "8-finger curve" in text


@pytest.mark.parametrize("step, named", [(1.0101, True), (1.0099, False)])
def test_a_second_cause_is_named_just_past_1_percent(step, named):
    text = capmatch.placement(130.0, LIMITS, SLOPE, factors(capacitance=1.3, step=step))
    assert ("finger step" in text) is named


def test_below_the_thermal_bound_names_what_moves_it_down():
    slope = {**SLOPE, "n": 0.4}
    text = capmatch.placement(30.0, LIMITS, slope, factors("3-33", cgb=0.9, noise=0.8))
    assert text == ("below the thermal bound (3-33): the input noise falls as W^-0.40, more slowly than the W^-0.5 "
                    "behind 3-33, and Cgb of 0.100 fF/um sits beside the Cgs + Cgd of the bound")


def test_a_crossing_that_no_factor_explains_fails():
    with pytest.raises(capmatch.CapmatchError, match="no factor moves W_opt above 3-23"):
        capmatch.placement(130.0, LIMITS, SLOPE, factors(noise=0.9))


def test_crossing_factors_by_hand():
    """With n = 0.8, 1.2 fF/um at the margin, 1.5 on average and 1.4 for Cgs + Cgd, a 140 fF node and no wiring:
    3-23 = 140 / 1.4 = 100 um; Cgb gives 1.4/1.5 = 0.9333; the margin gives 1.5 / (2.4 - 1.5) = 1.6667; the noise
    gives (0.8 / (2.4 - 1.2)) (2.4 - 1.5) = 0.6; so the flat point is 93.33 um, and W_opt = 98 um leaves 1.05 to the
    step. Against 3-33 (law 0.5) the margin gives 2.25 / 1.65 = 1.3636 and the noise 0.6667 / 0.30303 = 2.2."""
    slope = {"n": 0.8, "average": 1.5e-15, "margin": 1.2e-15, "thesis": 1.4e-15, "fingers": 20}
    sensor = {"node": 140e-15}
    upper = capmatch.crossing(slope, sensor, 98.0, 0.0, "3-23")
    assert upper == pytest.approx({"wiring": 1.0, "cgb": 0.93333, "capacitance": 1.66667, "noise": 0.6, "step": 1.05},
                                  rel=1e-4)
    lower = capmatch.crossing(slope, sensor, 98.0, 0.0, "3-33")
    assert lower["capacitance"] == pytest.approx(1.36364, rel=1e-4) and lower["noise"] == pytest.approx(2.2, rel=1e-4)
    assert math.prod(lower.values()) == pytest.approx(98.0 / (140 / (3 * 1.4)), rel=1e-9)
    wired = capmatch.crossing(slope, sensor, 98.0, 14e-15, "3-23")
    assert wired["wiring"] == pytest.approx(1.1) and wired["capacitance"] == pytest.approx(upper["capacitance"])


def test_no_flat_point_fails():
    with pytest.raises(capmatch.CapmatchError, match="no flat point"):
        capmatch.stationary(1.0, 0.7e-15, 1.5e-15, 140e-15)


# WHY THE SMALL SENSOR CROSSES 3-23
def test_the_small_sensor_crosses_3_23_because_its_gate_capacitance_grows_slower_than_w(small):
    assert small["width"] > 1.05 * small["limits"]["3-23"]
    assert small["verdict"].startswith("above the flicker bound (3-23): the gate capacitance grows more slowly than W")
    assert "wiring" not in small["verdict"] and "finger step" not in small["verdict"]
    factors = small["factors"]
    assert factors["wiring"] == 1.0 and 1.2 < factors["capacitance"] < 1.6
    assert factors["noise"] < 1.0 and factors["cgb"] < 1.0 and factors["step"] == pytest.approx(1.0, abs=0.01)
    assert math.prod(factors.values()) == pytest.approx(small["width"] / small["limits"]["3-23"], rel=1e-9)


@pytest.mark.parametrize("name", ["small", "small_wired"])
def test_the_flat_point_of_the_slopes_is_w_opt(name, request):
    """Away from a finger step the slopes' flat point, n (node + wiring) / (2 margin - n average), is the width the
    search found; a slope off by a factor of 2 would move it by far more than 1 %."""
    case = request.getfixturevalue(name)
    slope = case["slope"]
    flat = capmatch.stationary(slope["n"], slope["margin"], slope["average"], case["sensor"]["node"] + case["wiring"])
    assert flat == pytest.approx(case["width"], rel=0.01)


def test_the_small_sensor_with_wiring_names_the_wiring(small_wired):
    assert small_wired["verdict"].startswith("above the flicker bound (3-23)")
    assert "the wiring adds 10 fF to 2Cs + Cp" in small_wired["verdict"]
    assert small_wired["factors"]["wiring"] == pytest.approx((34.0 + 10.0) / 34.0)


def test_bounds_follow_the_thesis_form(point, thesis):
    limits = capmatch.bounds(point, thesis)
    per_um = capmatch.thesis_capacitance(point) / 34.0
    assert limits["3-23"] == pytest.approx(140e-15 / per_um)
    assert limits["3-33"] == pytest.approx(limits["3-23"] / 3)
    assert limits["3-36"] == limits["3-23"]


# FINGER COUNTS
@pytest.mark.parametrize("width, count", [(10.0, 2), (10.0001, 4), (20.0, 4), (20.0001, 6), (30.0, 6), (30.0001, 8)])
def test_finger_count_just_past_each_step(width, count):
    assert capmatch.fingers_for(width) == count
    low, high = capmatch.count_span(count)
    assert low < width <= high


@pytest.mark.parametrize("count", [5, 0, True, "6", 6.0])
def test_count_span_refuses_what_is_not_an_even_count(count):
    with pytest.raises(capmatch.CapmatchError):
        capmatch.count_span(count)


@pytest.mark.parametrize("order", [(20.0, 20.0 + 1e-10), (20.0 + 1e-10, 20.0)])
def test_widths_on_both_sides_of_a_step_keep_their_own_count(data, monkeypatch, order):
    monkeypatch.setattr(capmatch, "_POINTS", {})
    for width in order:
        capmatch.point_at(data, width, "tt_27")
    assert capmatch.point_at(data, 20.0, "tt_27")["pair"]["fingers"] == 4
    assert capmatch.point_at(data, 20.0 + 1e-10, "tt_27")["pair"]["fingers"] == 6


@pytest.mark.parametrize("mirrored", [False, True])
def test_sections_keep_the_quiet_side_of_a_step(mirrored):
    """Falling to a step at 0.5 that drops by 0.2, then rising: the least lies just past the step."""
    def stepped(x):
        x = 1 - x if mirrored else x
        return -x if x <= 0.5 else x - 1.2

    found = capmatch.sections(stepped, 0.0, 1.0)
    assert stepped(found) < -0.69 and (found < 0.5 if mirrored else found > 0.5)


def test_sections_find_a_smooth_least():
    assert capmatch.sections(lambda x: (x - 0.3) ** 2, 0.0, 1.0) == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("width, counts", [(30.001, [6]), (34.6, [6]), (34.7, [6, 10]), (8.0, [4]), (96.5, [18, 22])])
def test_neighbours_take_the_count_below_and_the_nearer_step_above(monkeypatch, width, counts):
    """Within 8 fingers, 30 to 40 um, the steps lie equally far by ratio at 34.64 um."""
    monkeypatch.setattr(capmatch, "least_in_count", lambda data, sensor, count, *rest: (5.0 * count, 1e-8))
    assert [count for count, _, _ in capmatch.neighbours({}, {}, width)] == counts


def test_w_opt_just_past_the_step_to_8_fingers(data, small_step):
    """W_opt sits at the lower end of 8 fingers; the least of 6 fingers lies a few percent narrower and a little
    noisier."""
    assert 30.0 < small_step["width"] < 30.3 and capmatch.fingers_for(small_step["width"]) == 8
    assert "a finger step holds W_opt above the flat point of its 8-finger curve" in small_step["verdict"]
    assert small_step["factors"]["step"] > 1.02
    (count, width, noise), = capmatch.neighbours(data, small_step["sensor"], small_step["width"])
    assert count == 6 and 0.90 < width / small_step["width"] < 0.98
    assert 1.0 < noise / small_step["noise"] < 1.01


def test_least_in_a_count_against_a_dense_grid(data, small_step):
    sensor = small_step["sensor"]
    width, noise = capmatch.least_in_count(data, sensor, 6)
    grid = np.linspace(20.0 * (1 + 1e-6), 30.0, 21)
    values = [capmatch.noise_at(data, value, sensor, "tt_27", 0.0, fingers=6)[0] for value in grid]
    assert noise <= min(values) * (1 + 1e-4)
    assert width == pytest.approx(grid[int(np.argmin(values))], rel=0.03)


def test_least_in_a_count_outside_the_search_fails(data, thesis):
    with pytest.raises(capmatch.CapmatchError, match="outside the search"):
        capmatch.least_in_count(data, thesis, 402)


def test_least_in_a_count_that_cannot_be_biased_fails(data, thesis, monkeypatch):
    def refuse(*args, **kwargs):
        raise capmatch.CapmatchError("no bias")

    monkeypatch.setattr(capmatch, "noise_at", refuse)
    with pytest.raises(capmatch.CapmatchError, match="no pair of 6 fingers"):
        capmatch.least_in_count(data, thesis, 6)


@pytest.mark.parametrize("width, span", [(29.70, (29.404, 29.999)), (29.71, (29.122, 29.71)), (30.0, (29.406, 30.0))])
def test_slopes_stay_within_the_count(point, monkeypatch, width, span):
    """Up to 29.70 um the slopes take 1 % either side; past it they step back below W_opt, as a 6-finger pair wider
    than 30 um would be looked up in 7 fingers."""
    seen = []

    def record(data, value, corner, current, fingers):
        seen.append((value, fingers))
        return point

    monkeypatch.setattr(capmatch, "point_at", record)
    capmatch.slopes({}, {"modulation": 1e6}, width)
    assert {fingers for _, fingers in seen} == {6}
    assert min(value for value, _ in seen) == pytest.approx(span[0], abs=0.002)
    assert max(value for value, _ in seen) == pytest.approx(span[1], abs=0.002)


def fake_report(neighbour_noise):
    result = {"w_opt": 30.001, "noise": 27.686e-9, "fingers": 8, "neighbours": [(6, 28.13, neighbour_noise)],
              "eta": 1.127, "w_3_26": 30.0, "w_3_26_thesis": 32.17, "w_3_23": 28.55, "w_3_33": 9.52,
              "w_3_36": 28.55, "verdict": "above the flicker bound (3-23): ...", "against": "3-23",
              "factors": {"wiring": 1.0, "cgb": 0.933, "capacitance": 1.406, "noise": 0.770, "step": 1.041},
              "slope": SLOPE, "av": 3.573, "eta_pin": 2.293, "w_pin_form": 10.24, "w_row": 12.9, "wiring": 0.0,
              "current": 145.2e-6, "l_um": 0.2, "redrawn": []}
    sensor = {"path": "small_step.toml", "source": "x", "node": 40e-15, "cells": 1, "modulation": 2e6}
    return capmatch.report(result, sensor, "tt_27").splitlines()


@pytest.mark.parametrize("neighbour, words", [(27.750e-9, "0.23 % above W_opt's"), (27.600e-9, "0.31 % below W_opt's"),
                                             (27.6874e-9, "0.01 % above W_opt's"),
                                             (27.6873e-9, "within 0.01 % of W_opt's"),
                                             (27.6846e-9, "0.01 % below W_opt's")])
def test_report_names_the_count_and_the_neighbour_on_either_side(neighbour, words):
    lines = fake_report(neighbour)
    assert "W_opt                          30.00 um  (8 fingers, drawn so above 30 and up to 40 um)" in [
        line.strip() for line in lines]
    (line,) = [line for line in lines if "least in" in line]
    assert re.fullmatch(r"\s+least in 6 fingers\s+28\.13 um  \(27\.\d{3} nV/rtHz, " + re.escape(words) + r"\)", line)
    assert any(re.fullmatch(r"\s+W_opt over 3-23\s+1\.051  \(the product of the five below\)", line) for line in lines)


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


# BIAS POINT AGAINST THE OPERATING-POINT BENCH
def test_the_op_bench_drives_the_design_files_bias(data):
    """op.sp sets its own reference current and input common mode, so they must stay those of the design file."""
    text = OP_BENCH.read_text()
    reference = re.search(r"^ibias vdd ibias (\S+)u\s*$", text, re.M)
    common = re.search(r"^vcm cm 0 (\S+)\s*$", text, re.M)
    assert reference and common, "op.sp no longer sets ibias and vcm in the form this test reads"
    assert float(reference.group(1)) == data["bias"]["ibias_ua"]
    assert float(common.group(1)) == data["bias"]["input_cm"]


def test_bias_point_against_the_op_bench(data, tmp_path):
    """At tt 27 C op.sp gives ID1 = 145.97 uA and gm1 = 2.360 mS for the design file's pair; the tool gives
    146.08 uA and 2.361 mS at commit 406e8fd. Half the reference current would put gm1 near 1.49 mS."""
    bench = study.run_bench(data, str(OP_BENCH), "tt_27", tmp_path, ["id1", "gm1"])
    pair = capmatch.bias_point(data)["pair"]
    assert pair["current"] == pytest.approx(bench["id1"][0], rel=0.03)
    assert pair["gm"] == pytest.approx(bench["gm1"][0], rel=0.03)


@pytest.mark.parametrize("printed, message", [("id1 = 1.46e-4\n", "printed no gm1"),
                                              ("id1 = 1.46e-4\ngm1 = 2.36e-3x\n", "not a number")])
def test_an_op_run_without_a_clean_gm1_fails(data, tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(study.tables, "run_ngspice", lambda *args, **kwargs: printed)
    with pytest.raises(study.StudyError, match=message):
        study.run_bench(data, str(OP_BENCH), "tt_27", tmp_path, ["id1", "gm1"])

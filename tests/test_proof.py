import math

import pytest

from siegm import proof

TRUTH = {"w": 10e-6, "vgs": 0.5, "gm": 1e-3, "gds": 4e-5, "gmb": 1.5e-4, "ft": 2e9}


def guess(**errors):
    """A prediction off the truth by relative errors, and VGS by volts."""
    predicted = dict(TRUTH)
    for figure, error in errors.items():
        predicted[figure] = TRUTH[figure] + error if figure == "vgs" else TRUTH[figure] * (1 + error)
    return predicted


# LIMITS
@pytest.mark.parametrize("figure", ["gm", "gds", "gmb", "w", "ft"])
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_error_just_past_the_limit_fails(figure, sign):
    assert proof.misses(proof.errors(guess(**{figure: sign * 0.151}), TRUTH)) == [figure]
    assert proof.misses(proof.errors(guess(**{figure: sign * 0.149}), TRUTH)) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_vgs_just_past_15_mv_fails(sign):
    assert proof.misses(proof.errors(guess(vgs=sign * 0.0151), TRUTH)) == ["vgs"]
    assert proof.misses(proof.errors(guess(vgs=sign * 0.0149), TRUTH)) == []


def test_error_is_predicted_against_simulated():
    error = proof.errors(guess(gm=0.1, vgs=-0.004), TRUTH)
    assert error["gm"] == pytest.approx(0.1, rel=1e-9, abs=0)
    assert error["vgs"] == pytest.approx(-0.004, rel=1e-9, abs=0)


@pytest.mark.parametrize("bad", [dict(gm=float("nan")), dict(gds=float("inf"))])
def test_figure_that_is_not_finite_is_an_error(bad):
    with pytest.raises(proof.ProofError, match="not a finite number"):
        proof.errors({**TRUTH, **bad}, TRUTH)


def test_missing_or_zero_figure_is_an_error():
    with pytest.raises(proof.ProofError, match="no ft"):
        proof.errors({key: value for key, value in TRUTH.items() if key != "ft"}, TRUTH)
    with pytest.raises(proof.ProofError, match="zero"):
        proof.errors(TRUTH, {**TRUTH, "gds": 0.0})


# WORST
def rows(*gm_errors):
    return [{"error": {"gm": value}, "name": index} for index, value in enumerate(gm_errors)]


@pytest.mark.parametrize("values, expected", [((0.02, -0.05), 1), ((-0.05, 0.02), 0), ((0.03, 0.01), 0),
                                              ((0.01, 0.03), 1)])
def test_worst_is_the_greatest_error_by_magnitude_in_either_order(values, expected):
    assert proof.worst(rows(*values), "gm")["name"] == expected


def test_worst_of_nothing_is_an_error():
    with pytest.raises(proof.ProofError):
        proof.worst([], "gm")


# NGSPICE OUTPUT
def test_printed_figures_are_read():
    assert proof.printed("Circuit: x\nvgs = 0.4123\ngm = 6.0E-04\n", ("vgs", "gm")) == {"vgs": 0.4123, "gm": 6e-4}


@pytest.mark.parametrize("text, message", [("vgs = 0.41\n", "printed no gm"), ("vgs = 0.41\ngm = abc\n", "not a number"),
                                           ("vgs = nan\ngm = 1e-3\n", "not a finite number"), ("", "printed no")])
def test_missing_or_garbled_figures_are_errors(text, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.printed(text, ("vgs", "gm"))


def test_unity_crossing_by_log_interpolation(tmp_path):
    path = tmp_path / "gain.txt"
    # gain 1e10/f: one at exactly 10 GHz, between the points at 5 and 20 GHz
    path.write_text("".join(f" {frequency:e} {1e10 / frequency:e}\n" for frequency in (1e9, 5e9, 2e10, 1e11)))
    assert proof.unity_crossing(path) == pytest.approx(1e10, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [(" 1e9 0.5\n 1e10 0.1\n", "does not fall through one"),
                                           (" 1e9 5\n 1e10 2\n", "does not fall through one"),
                                           (" 1e9 5\n 1e10 oops\n", "gain.txt"), (" 1e9 5\n", "two finite columns"),
                                           (" 1e9 5 3\n 1e10 0.1 3\n", "two finite columns")])
def test_gain_that_does_not_cross_or_is_garbled_is_an_error(tmp_path, text, message):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    with pytest.raises(proof.ProofError, match=message):
        proof.unity_crossing(path)


def test_missing_gain_file_is_an_error(tmp_path):
    with pytest.raises(proof.ProofError, match="missing"):
        proof.unity_crossing(tmp_path / "gain.txt")


# REPORT
def row(corner, judged, **errors):
    error = proof.errors(guess(**errors), TRUTH)
    return {"corner": corner, "device": "nmos", "gm_id": 12, "fingers": 2, "predicted": guess(**errors),
            "simulated": TRUTH, "error": error, "misses": proof.misses(error), "judged": judged}


def test_report_fails_on_a_judged_miss_only():
    text, passed = proof.report([row("tt_27", True, gm=0.02), row("ss_27", False, gds=0.4)])
    assert passed and text.splitlines()[-1] == "bias proof: PASS (1 points)"
    assert "  over" in text and "MISS" not in text
    text, passed = proof.report([row("tt_27", True, gds=-0.2), row("ss_27", False)])
    assert not passed
    assert text.splitlines()[-1] == "bias proof: FAIL (nmos tt_27 gm/ID 12 at VDS 0.6 V, VSB 0 V: gds)"


def test_report_names_the_worst_error_per_device():
    text, _ = proof.report([row("tt_27", True, vgs=0.003), row("tt_27", True, vgs=-0.009)])
    assert "worst at tt_27, nmos: gm +0.0%, gds +0.0%, gmb +0.0%, VGS -9.0 mV" in text
    assert math.isclose(proof.LIMITS["vgs"], 0.015)


# NGSPICE RUNS
def test_run_without_ngspice_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(proof.ProofError, match="ngspice is not on PATH"):
        proof.run("* empty\n.end\n", tmp_path / "run")


def test_deck_that_ngspice_refuses_is_an_error(tmp_path):
    with pytest.raises(proof.ProofError, match="ngspice exit"):
        proof.run("* broken\n.control\nfoo bar\nquit 1\n.endc\n.end\n", tmp_path / "run")


def test_points_hold_a_body_point_for_each_device():
    points = proof.points()
    assert len(points) == 8
    assert ("pmos", 18, 0.3, 0.38) in points and ("nmos", 8, 0.16, 0.25) in points


@pytest.mark.parametrize("device, body", [("pmos", "vb b 0 0.38"), ("nmos", "vb b 0 -0.38")])
def test_body_sits_above_the_pmos_source_and_below_the_nmos_source(device, body):
    for deck in (proof.bias_deck(device, "tt_27", 10.0, 2, 0.3, 0.38),
                 proof.held_deck(device, "tt_27", 10.0, 2, 0.5, 0.5, 0.3, 0.38)):
        assert body in deck.splitlines()

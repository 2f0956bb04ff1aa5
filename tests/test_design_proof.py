import math

import pytest

from siegm import proof

SIMULATED = {"dc_gain": 57.0, "phase_margin": 68.0, "gbw": 280e6, "settle": 6.5}


def row(corner="tt_27", predicted=None, simulated=None):
    simulated = {**SIMULATED, **(simulated or {})}
    predicted = {**simulated, **(predicted or {})}
    error = proof.design_errors(predicted, simulated)
    missed = [name for name, (sense, bound) in proof.DESIGN_TARGETS.items()
              if not (simulated[name] >= bound if sense == "min" else simulated[name] <= bound)]
    off = [name for name, limit in proof.DESIGN_LIMITS.items() if not abs(error[name]) <= limit]
    return {"corner": corner, "predicted": predicted, "simulated": simulated, "error": error, "missed": missed,
            "off": off, "listed": {name: proof.DESIGN_MISSES.get((corner, name)) for name in off}}


def test_a_design_that_meets_everything_passes():
    text, passed = proof.design_report([row(), row("ff_85")])
    assert passed and text.splitlines()[-1] == "design proof: PASS (2 corners)"


@pytest.mark.parametrize("name", list(proof.DESIGN_TARGETS))
@pytest.mark.parametrize("past", [True, False])
def test_a_simulated_figure_just_past_its_target_fails(name, past):
    sense, bound = proof.DESIGN_TARGETS[name]
    step = 1e-6 * abs(bound)
    value = (bound - step if sense == "min" else bound + step) if past else (bound + step if sense == "min" else bound - step)
    text, passed = proof.design_report([row(simulated={name: value})])
    assert passed != past
    assert ("MISSES TARGET" in text) == past


@pytest.mark.parametrize("name", list(proof.DESIGN_LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_prediction_just_past_its_limit_fails(name, sign):
    limit = proof.DESIGN_LIMITS[name]
    for margin, fails in ((1.001, True), (0.999, False)):
        if name in ("dc_gain", "phase_margin"):
            guess = SIMULATED[name] + sign * limit * margin
        else:
            guess = SIMULATED[name] * (1 + sign * limit * margin)
        text, passed = proof.design_report([row(corner="tt_27", predicted={name: guess})])
        assert passed != fails, f"{name} {sign * margin:+}"


def test_a_listed_miss_is_printed_and_does_not_fail():
    corner, name = next(iter(proof.DESIGN_MISSES))
    text, passed = proof.design_report([row(corner, predicted={name: SIMULATED[name] * 1.2})])
    assert passed and "listed miss: " in text


def test_a_report_without_corners_fails():
    text, passed = proof.design_report([])
    assert not passed and text.splitlines()[-1] == "design proof: FAIL (no corner ran)"


def test_a_missing_or_garbled_figure_is_an_error():
    with pytest.raises(proof.ProofError, match="no gbw"):
        proof.design_errors({k: v for k, v in SIMULATED.items() if k != "gbw"}, SIMULATED)
    with pytest.raises(proof.ProofError, match="not a finite"):
        proof.design_errors({**SIMULATED, "settle": math.nan}, SIMULATED)

import math
from pathlib import Path

import pytest

from siegm import design, study

ROOT = Path(__file__).resolve().parents[1]


def test_parse_reads_the_named_figures():
    text = "Circuit: x\ngain_vv             =  2.351000e+00\nf3db_mhz = 492.5\nother = 1\n"
    assert study.parse(text, ["gain_vv", "f3db_mhz"]) == {"gain_vv": [2.351], "f3db_mhz": [492.5]}


def test_parse_keeps_every_value_of_a_repeated_name():
    text = "cin_ratio = 0.77\ncin_ratio = 1.20\n"
    assert study.parse(text, ["cin_ratio"]) == {"cin_ratio": [0.77, 1.20]}


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(study.StudyError, match="printed no vn_nv"):
        study.parse("gain_vv = 2.3\n", ["gain_vv", "vn_nv"])


def test_parse_fails_on_a_garbled_figure():
    with pytest.raises(study.StudyError, match="not a number"):
        study.parse("vn_nv = nan(ind)x\n", ["vn_nv"])


@pytest.mark.parametrize("text", ["vn_nv = nan\n", "vn_nv = inf\n", "vn_nv = -inf\n"])
def test_parse_refuses_a_figure_that_is_not_finite(text):
    with pytest.raises(study.StudyError, match="not a finite number"):
        study.parse(text, ["vn_nv"])


@pytest.mark.parametrize("order", [(2.1, 2.4), (2.4, 2.1)])
def test_worst_picks_least_and_greatest_in_either_order(order):
    rows = [{"gain_vv": [order[0]], "corner": "a"}, {"gain_vv": [order[1]], "corner": "b"}]
    assert study.worst(rows, "gain_vv", largest=False) == 2.1
    assert study.worst(rows, "gain_vv", largest=True) == 2.4


@pytest.mark.parametrize("pins", [(0.77, 0.81), (0.81, 0.77)])
def test_worst_reads_every_pin_of_a_row(pins):
    rows = [{"cin_ratio": list(pins)}, {"cin_ratio": [0.79, 0.79]}]
    assert study.worst(rows, "cin_ratio", largest=True) == 0.81
    assert study.worst(rows, "cin_ratio", largest=False) == 0.77


@pytest.mark.parametrize("values", [(float("nan"), 2.4), (2.4, float("nan"))])
def test_worst_never_orders_a_nan(values):
    rows = [{"gain_vv": [values[0]]}, {"gain_vv": [values[1]]}]
    for largest in (False, True):
        with pytest.raises(study.StudyError, match="not a finite number"):
            study.worst(rows, "gain_vv", largest=largest)


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([], "gain_vv", largest=False)


@pytest.mark.parametrize("text", ["1.08,x", "1.08;1.32", "12", "0.4"])
def test_garbled_or_absurd_supply_list_fails(text):
    with pytest.raises(study.StudyError, match="--vdd"):
        study.supply_list(text)


def test_supply_list_reads_volts():
    assert study.supply_list("1.08,1.2,1.32") == [1.08, 1.2, 1.32]


def test_unknown_corner_fails():
    with pytest.raises(study.StudyError, match="unknown corner"):
        study.header("nokit_27")


def test_unknown_design_key_fails():
    base = design.load(ROOT / "design" / "input_pair.toml")
    with pytest.raises(study.StudyError, match="no design key pair.width"):
        study.sized(base, {"pair.width": 3.0})


def test_load_twice_follows_the_pair_length():
    base = design.load(ROOT / "design" / "input_pair.toml")
    data = study.sized(base, {"pair.l_um": 0.26}, load_twice=True)
    assert data["load"]["l_um"] == 0.52
    assert base["pair"]["l_um"] != 0.26


def test_benches_print_every_figure_on_the_schematic(tmp_path):
    base = design.load(ROOT / "design" / "input_pair.toml")
    figures = study.evaluate(base, "tt_27", tmp_path)
    for name in ("gain_vv", "f3db_mhz", "vn_nv", "idd_ua"):
        assert len(figures[name]) == 1 and figures[name][0] > 0
    assert len(figures["cin_ratio"]) == 2 and all(value > 0 for value in figures["cin_ratio"])
    assert all(math.isfinite(value) for value in figures["cin_split"] + figures["vos_mv"])


def test_a_failing_point_is_reported_not_dropped(tmp_path, capsys):
    code = study.main([str(ROOT / "design" / "input_pair.toml"), "--set", "pair.l_um=0.05", "--corners", "tt_27"])
    output = capsys.readouterr()
    assert code == 0
    assert "gave no figure" in output.err
    assert "below the kit's 0.13 um" in output.out


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]])
def test_spread_is_the_mean_less_and_plus_three_sample_sigma(monkeypatch, tmp_path, values):
    draws = iter(values)
    monkeypatch.setattr(study, "run_bench", lambda *args, **kwargs: {"vos_mv": [next(draws)]})
    low, high = study.spread({}, "tt_27", tmp_path, len(values))
    sigma = math.sqrt(sum((value - 2.5) ** 2 for value in values) / 3)
    assert (low, high) == pytest.approx((2.5 - 3 * sigma, 2.5 + 3 * sigma))


def test_axis_reads_numbers_and_words():
    assert study.axis("0.2,8,vss") == [0.2, 8, "vss"]


@pytest.mark.parametrize("text", ["0.2,,0.3", "1.0.2", "3u"])
def test_garbled_axis_fails(text):
    with pytest.raises(study.StudyError, match="neither a number nor a word"):
        study.axis(text)


def test_a_word_outside_the_design_choices_is_reported(tmp_path, capsys):
    code = study.main([str(ROOT / "design" / "input_pair.toml"), "--set", "load.body=well", "--corners", "tt_27"])
    assert code == 0
    assert "gave no figure" in capsys.readouterr().err

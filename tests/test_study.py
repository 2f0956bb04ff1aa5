import math
from pathlib import Path

import pytest

from siegm import design, study

ROOT = Path(__file__).resolve().parents[1]


def test_parse_reads_the_named_figures():
    text = "Circuit: x\ngain_vv             =  2.351000e+00\nf3db_mhz = 492.5\nother = 1\n"
    assert study.parse(text, ["gain_vv", "f3db_mhz"]) == {"gain_vv": 2.351, "f3db_mhz": 492.5}


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(study.StudyError, match="printed no vn_nv"):
        study.parse("gain_vv = 2.3\n", ["gain_vv", "vn_nv"])


def test_parse_fails_on_a_garbled_figure():
    with pytest.raises(study.StudyError, match="not a number"):
        study.parse("vn_nv = nan(ind)x\n", ["vn_nv"])


@pytest.mark.parametrize("order", [(2.1, 2.4), (2.4, 2.1)])
def test_worst_picks_least_and_greatest_in_either_order(order):
    rows = [{"gain_vv": order[0], "corner": "a"}, {"gain_vv": order[1], "corner": "b"}]
    assert study.worst(rows, "gain_vv", largest=False)["gain_vv"] == 2.1
    assert study.worst(rows, "gain_vv", largest=True)["gain_vv"] == 2.4


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([], "gain_vv", largest=False)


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


def test_benches_print_all_five_figures_on_the_schematic(tmp_path):
    base = design.load(ROOT / "design" / "input_pair.toml")
    figures = study.evaluate(base, "tt_27", tmp_path)
    for name in ("gain_vv", "f3db_mhz", "cin_ratio", "vn_nv", "idd_ua"):
        assert math.isfinite(figures[name]) and figures[name] > 0


def test_a_failing_point_is_reported_not_dropped(tmp_path, capsys):
    code = study.main([str(ROOT / "design" / "input_pair.toml"), "--set", "pair.l_um=0.05", "--corners", "tt_27"])
    output = capsys.readouterr()
    assert code == 0
    assert "gave no figure" in output.err
    assert "ngspice" in output.out

import re
from pathlib import Path

import pytest

from siegm import design, netlist, study

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "input_pair.toml"
SENSOR_FF = 140.0  # 2Cs + Cp of the reference sensor


def schematic(edit=None):
    text = netlist.render_data(design.load(DESIGN), source="test")
    if edit is None:
        return text
    changed, count = re.subn(edit[0], edit[1], text, flags=re.M)
    assert count == 1, f"the edit {edit[0]!r} did not land"
    return changed


def run(bench, tmp_path, cell, names, corner="tt_27"):
    return study.run_bench(design.load(DESIGN), str(ROOT / "benches" / "input_pair" / f"{bench}.sp"), corner, tmp_path, names, cell=cell)


# GAIN SIGN
def test_gain_is_positive_for_a_positive_input(tmp_path):
    (gain,) = run("ac", tmp_path, schematic(), ["gain_vv"])["gain_vv"]
    assert 3.0 < gain < 5.0


def test_swapped_inputs_print_a_negative_gain(tmp_path):
    straight = run("ac", tmp_path / "straight", schematic(), ["gain_vv"])["gain_vv"][0]
    cell = schematic((r"^(XM1 outn) inp (tail)", r"\1 inn \2"))
    cell = re.sub(r"^(XM2 outp) inn (tail)", r"\1 inp \2", cell, flags=re.M)
    swapped = run("ac", tmp_path / "swapped", cell, ["gain_vv"])["gain_vv"][0]
    assert swapped == pytest.approx(-straight, rel=1e-3)


# CAPACITANCE AT BOTH PINS
def test_both_pins_are_read_and_equal_on_the_schematic(tmp_path):
    values = run("ac", tmp_path, schematic(), ["cin_ratio", "cin_split"])
    inp, inn = values["cin_ratio"]
    assert inp == pytest.approx(inn, rel=1e-3)
    assert abs(values["cin_split"][0]) < 1e-3


@pytest.mark.parametrize("pin, sign", [("inn", -1), ("inp", 1)])
def test_capacitance_added_on_one_pin_shows_on_that_pin(tmp_path, pin, sign):
    plain = run("ac", tmp_path / "plain", schematic(), ["cin_ratio"])["cin_ratio"]
    cell = schematic((r"^\.ends", f"Cextra {pin} vss 60f\n.ends"))
    values = run("ac", tmp_path / "loaded", cell, ["cin_ratio", "cin_split"])
    index = 0 if pin == "inp" else 1
    assert values["cin_ratio"][index] - plain[index] == pytest.approx(60.0 / SENSOR_FF, rel=0.01)
    assert values["cin_ratio"][1 - index] == pytest.approx(plain[1 - index], rel=1e-3)
    assert values["cin_split"][0] == pytest.approx(sign * 60.0 / SENSOR_FF, rel=0.01)


# OFFSET
def test_symmetric_schematic_has_no_offset(tmp_path):
    values = run("offset", tmp_path, schematic(), ["vos_mv", "residual_mv"])
    assert abs(values["vos_mv"][0]) < 0.01
    assert abs(values["residual_mv"][0]) < 0.01


def test_offset_of_a_wide_bleed_matches_the_hand_calculation(tmp_path):
    """A bleed 2 um wider on outp pushes 12.5 % more current there, which the pair must steer back: Vos = -dI / gm1."""
    operating = run("op", tmp_path / "op", schematic(), ["id9", "gm1"])
    extra = 2.0 / design.load(DESIGN)["bleed"]["w_um"] * operating["id9"][0]
    by_hand = -extra / operating["gm1"][0] * 1e3

    width = design.load(DESIGN)["bleed"]["w_um"]
    cell = schematic((rf"^(XM10 outp pbias vdd vdd sg13_lv_pmos) w={width:g}u", rf"\1 w={width + 2:g}u"))
    values = run("offset", tmp_path / "offset", cell, ["vos_mv", "residual_mv"])
    assert values["vos_mv"][0] == pytest.approx(by_hand, rel=0.10)
    assert abs(values["residual_mv"][0]) < 0.01


def test_offset_bench_without_its_figure_fails(tmp_path):
    with pytest.raises(study.StudyError, match="printed no"):
        run("offset", tmp_path, schematic(), ["vos_mv", "offset_uv"])


# Listed miss: the pins' capacitances follow each side's gain, so the offset
# under mismatch splits them by about 0.006 of 140 fF per mV. Seeds 1 to 40
# give a mean -+ 3 sigma of -0.036/+0.028 at tt 27 C and -0.053/+0.042 at
# tt -40 C. The capacitance_balance row holds the nominal split only.
@pytest.mark.xfail(strict=True, reason="pin capacitance split under mismatch, 3 sigma about 0.03 to 0.05")
@pytest.mark.parametrize("corner", ["tt_27", "tt_m40"])
def test_capacitance_balance_holds_under_mismatch(tmp_path, corner):
    low, high = study.spread(design.load(DESIGN), corner, tmp_path, 40, bench="ac", name="cin_split")
    assert -0.02 <= low and high <= 0.02


def test_spread_needs_two_samples(tmp_path):
    with pytest.raises(study.StudyError, match="no sigma"):
        study.spread(design.load(DESIGN), "tt_27", tmp_path, 1)

import re
import shutil
from pathlib import Path

import pytest

from siegm import design, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "design"


def test_design_file_of_the_block_loads():
    data = design.load(ROOT / "design" / "input_pair.toml")
    assert data["block"] == "input_pair"
    assert data["pair"]["device"] == "sg13_lv_nmos"
    assert data["load"]["l_um"] > 0


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.toml")


def test_missing_key_is_refused():
    with pytest.raises(design.DesignError, match=r"\[pair\] missing key 'l_um'"):
        design.load(CASES / "missing_key.toml")


def test_garbled_value_is_refused():
    with pytest.raises(design.DesignError, match=r"\[load\] w_um = '3.2u' is not a float"):
        design.load(CASES / "garbled_value.toml")


def test_broken_toml_is_refused():
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(CASES / "broken_toml.toml")


def test_length_off_the_tables_is_refused():
    with pytest.raises(design.DesignError, match=r"\[pair\] l_um = 0.22 is not a length of the tables"):
        design.load(CASES / "off_grid_length.toml")


def test_every_drawn_length_is_a_length_of_the_tables():
    for path in sorted((ROOT / "design").glob("*.toml")) + sorted((ROOT / "tests" / "cases" / "ota").glob("*.toml")):
        lengths = re.findall(r"^l_um = (\S+)", path.read_text(), flags=re.M)
        off = [length for length in lengths if float(length) not in tables.L_UM]
        assert lengths and (not off or path.name == "off_grid_length.toml"), f"{path.name}: {off}"


def test_unknown_device_is_refused():
    with pytest.raises(design.DesignError, match="nokit_nmos"):
        design.load(CASES / "wrong_kit.toml")


def test_refused_file_is_left_as_it_was(tmp_path):
    path = tmp_path / "garbled.toml"
    shutil.copy(CASES / "garbled_value.toml", path)
    before = path.read_bytes()
    with pytest.raises(design.DesignError):
        design.load(path)
    assert path.read_bytes() == before


def with_value(text, section, key, value):
    changed, count = re.subn(rf"(\[{section}\]\n(?:.*\n)*?){key} = .*", rf"\g<1>{key} = {value}", text, count=1)
    assert count == 1, f"no {key} in [{section}]"
    return changed


@pytest.mark.parametrize("section, key, below, limit, message", [
    ("load", "l_um", 0.129, 0.13, r"\[load\] l_um 0.129 is below the kit's 0.13 um"),
    ("mirror", "w_um", 0.149, 0.15, r"\[mirror\] finger width 0.149 um is below"),
])
def test_size_just_below_the_kit_minimum_is_refused(tmp_path, section, key, below, limit, message):
    text = (CASES / "valid.toml").read_text()
    path = tmp_path / "small.toml"
    path.write_text(with_value(text, section, key, below))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)
    path.write_text(with_value(text, section, key, limit))
    assert design.load(path)[section][key] == limit


@pytest.mark.parametrize("value, message", [
    ('"well"', r"\[load\] body = 'well' is not one of vss, source"),
    ("1", r"\[load\] body = 1 is not a str"),
])
def test_load_body_outside_its_choices_is_refused(tmp_path, value, message):
    path = tmp_path / "body.toml"
    path.write_text(with_value((CASES / "valid.toml").read_text(), "load", "body", value))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


def test_missing_load_body_is_refused(tmp_path):
    text = (CASES / "valid.toml").read_text().replace('body = "source"\n', "", 1)
    path = tmp_path / "nobody.toml"
    path.write_text(text)
    with pytest.raises(design.DesignError, match=r"\[load\] missing key 'body'"):
        design.load(path)


@pytest.mark.parametrize("body, bulk", [("source", "outn"), ("vss", "vss")])
def test_load_body_reaches_the_netlist(tmp_path, body, bulk):
    from siegm import netlist
    path = tmp_path / "load.toml"
    path.write_text(with_value((CASES / "valid.toml").read_text(), "load", "body", f'"{body}"'))
    assert f"XM3 vdd vdd outn {bulk} sg13_lv_nmos" in netlist.render(path)

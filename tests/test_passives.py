import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from siegm import passives, tables
from siegm.passives import PassiveError
from siegm.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_passives"
LIMITS = ROOT / "signoff" / "sc_integrator.limits.toml"

# kit parameters (cornerRES.lib, cornerCAP.lib, resistors_mod.lib, capacitors_mod.lib)
SHEET = {"rhigh": {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}, "rppd": {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}}
END_SPEC = {"rhigh": 80e-6, "rppd": 35e-6}  # rzspec, ohm m a contact
CMIM_AREA = 1.5e-15  # cap_carea of cap_typ, F/um^2
CMIM_EDGE = 40e-18  # CJSW of cmim_core, F/um; cap_cpara does not reach cap_cmim
RHIGH_TC1 = -2300e-6
BODY_AREA = 90e-18  # cax, F/um^2
BODY_EDGE = 25e-18  # cpx, F/um
LHEAD_UM = 0.86

# The subcircuits pass weff = w - 0.04 um (rhigh) and w + 0.006 um (rppd) to
# r3_cmc, and the model cards add the same offset again as xw, so the sheet
# width in ngspice carries it twice.
WIDTH_OFFSET_UM = {"rhigh": 2 * -0.04, "rppd": 2 * 0.006}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    output = tmp_path_factory.mktemp("passives")
    passives.build(output, jobs=2, command="tests/test_passives.py")
    return output


@pytest.fixture(scope="module")
def table(folder):
    return {name: passives.Passives(name, folder) for name in tables.CORNERS}


def rewrite(source, target, **changes):
    """A copy of passives.npz with some arrays replaced or, given None, left out."""
    with np.load(source, allow_pickle=False) as archive:
        arrays = {key: archive[key] for key in archive.files}
    for key, value in changes.items():
        if value is None:
            del arrays[key]
        else:
            arrays[key] = value
    target.mkdir(parents=True, exist_ok=True)
    np.savez(target / passives.FILE_NAME, **arrays)
    return target


def array(folder, key):
    with np.load(folder / passives.FILE_NAME, allow_pickle=False) as archive:
        return np.array(archive[key])


# BUILD
def test_build_holds_every_corner_and_records_its_origin(folder):
    assert sorted(path.name for path in folder.iterdir()) == [passives.FILE_NAME]
    assert array(folder, "corners").tolist() == list(tables.CORNERS)
    assert str(array(folder, "model_digest")) == passives.model_digest()
    assert str(array(folder, "command")) == "tests/test_passives.py"
    assert "ngspice" in str(array(folder, "ngspice"))
    assert array(folder, "widths_um").tolist() == list(passives.WIDTHS_UM)
    assert array(folder, "rhigh_r_measured").shape == (9, 3, 3)


def test_command_line_builds_and_prints_every_corner(tmp_path, capsys):
    assert passives.main(["-o", str(tmp_path), "--jobs", "1"]) == 0
    assert "9 runs" in capsys.readouterr().out
    assert str(array(tmp_path, "command")).startswith("python3 -m siegm.passives -o")
    assert passives.main(["-o", str(tmp_path), "--print"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ")]
    assert [row.split()[1] for row in rows[1:]] == list(tables.CORNERS)


def test_print_without_a_table_fails(tmp_path, capsys):
    assert passives.main(["-o", str(tmp_path), "--print"]) == 1
    assert "run make tables" in capsys.readouterr().err


@pytest.mark.parametrize("name, section, temp", [("tt_m40", "typ", -40), ("ss_85", "wcs", 85), ("ff_27", "bcs", 27)])
def test_deck_loads_the_paired_passive_corner(name, section, temp):
    deck = passives.deck(name)
    assert f".lib cornerRES.lib res_{section}\n" in deck and f".lib cornerCAP.lib cap_{section}\n" in deck
    assert f".temp {temp}\n" in deck
    assert deck.count(" rhigh w=") == 9 and deck.count(" rppd w=") == 9 and deck.count(" cap_cmim w=") == 3
    assert "dc vb 0.49 0.51 0.02" in deck and "ac lin 1 1e+06 1e+06" in deck


@pytest.fixture
def fake_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


@pytest.mark.parametrize("mode, message", [
    ("drop:r_rhigh_1_2", "no r_rhigh_1_2 in the output"),
    ("nan:c_rppd_0_0", "c_rppd_0_0 = nan is not finite"),
    ("zero:cmim_1", "cmim_1 = 0.000000000000e+00 is not positive"),
    ("negative:r_rppd_2_0", "is not positive"),
    ("text:cmim_0", "is not a number"),
    ("bend:r_rhigh_1_1", "ss_85 rhigh w=1 um resistance: the fit leaves"),
    ("silent", "printed nothing"),
    ("exit", "ngspice exit 1"),
])
def test_one_bad_deck_fails_the_build_by_name_and_writes_nothing(fake_ngspice, tmp_path, mode, message):
    fake_ngspice.setenv("FAKE_DECK", "ss_85")
    fake_ngspice.setenv("FAKE_MODE", mode)
    earlier = tmp_path / passives.FILE_NAME
    earlier.write_bytes(b"an earlier table")
    with pytest.raises(TableError) as failure:
        passives.build(tmp_path, jobs=2)
    assert "deck passives ss_85" in str(failure.value)
    assert message in str(failure.value)
    assert [path.name for path in tmp_path.iterdir()] == [passives.FILE_NAME]
    assert earlier.read_bytes() == b"an earlier table"


def test_fake_ngspice_spoils_only_the_deck_named(fake_ngspice, tmp_path):
    fake_ngspice.setenv("FAKE_DECK", "nokit")
    fake_ngspice.setenv("FAKE_MODE", "drop:cmim_0")
    passives.build(tmp_path, jobs=1)
    assert passives.Passives("ss_85", tmp_path).cmim_area_part > 0


def test_build_without_ngspice_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        passives.build(tmp_path / "out", jobs=1)
    assert passives.main(["-o", str(tmp_path / "out")]) == 1
    assert "nothing was written" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.npz"))


def test_build_without_the_passive_models_fails(monkeypatch, tmp_path):
    models = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in tables.MODEL_FILES + passives.MODEL_FILES[1:]:
        (models / name).write_text("* nokit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="capacitors_mod.lib missing"):
        passives.build(tmp_path / "out", jobs=1)
    assert not (tmp_path / "out" / passives.FILE_NAME).exists()


@pytest.mark.parametrize("jobs", [0, -1])
def test_build_needs_a_worker(tmp_path, jobs):
    with pytest.raises(TableError, match="at least one worker"):
        passives.build(tmp_path, jobs=jobs)


# FITS
LENGTHS = np.array([10.0, 50.0, 200.0])
STRAIGHT = 3.0 * LENGTHS + 300.0
BEND = np.array([50.0 - 200.0, 200.0 - 10.0, 10.0 - 50.0])  # orthogonal to both columns, so the fit stays STRAIGHT


def bent(residual):
    """STRAIGHT bent off its line so that the worst point lies exactly residual (relative) from the fit."""
    scale = min(residual * STRAIGHT / (np.abs(BEND) - residual * BEND))
    return STRAIGHT + scale * BEND


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_fit_passes_just_inside_the_limit_in_either_order(order):
    (slope, end), residual = passives.fit((LENGTHS[order], np.ones(3)), bent(0.0049)[order], "made-up")
    assert slope == pytest.approx(3.0) and end == pytest.approx(300.0)
    assert residual == pytest.approx(0.0049)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_fit_fails_just_past_the_limit_in_either_order(order):
    with pytest.raises(TableError, match=r"made-up: the fit leaves 0.51 % residual, above 0.5 %"):
        passives.fit((LENGTHS[order], np.ones(3)), bent(0.0051)[order], "made-up")


def test_fit_of_a_square_capacitor_splits_area_and_edge():
    sides = np.array([5.0, 10.0, 20.0])
    (area, edge), residual = passives.fit((sides * sides, 4 * sides), 1.5e-15 * sides ** 2 + 40e-18 * 4 * sides, "cmim")
    assert area == pytest.approx(1.5e-15) and edge == pytest.approx(40e-18) and residual < 1e-9


@pytest.mark.parametrize("end, passes", [(-1e-6, False), (0.0, False), (1e-6, True)])
def test_fit_refuses_a_part_that_is_not_positive(end, passes):
    values = 3.0 * LENGTHS + end
    if passes:
        assert passives.fit((LENGTHS, np.ones(3)), values, "made-up")[0][1] > 0
    else:
        with pytest.raises(TableError, match="not positive"):
            passives.fit((LENGTHS, np.ones(3)), values, "made-up")


# OUTPUT
NAMES = ["cmim_0", "r_rhigh_0_0"]


@pytest.mark.parametrize("output, message", [
    ("", "printed nothing"),
    ("cmim_0 = 1e-13\n", "no r_rhigh_0_0"),
    ("cmim_0 = 1e-13\nr_rhigh_0_0 = inf\n", "not finite"),
    ("cmim_0 = -nan\nr_rhigh_0_0 = 1e4\n", "not finite"),
    ("cmim_0 = 0\nr_rhigh_0_0 = 1e4\n", "not positive"),
    ("cmim_0 = -1e-30\nr_rhigh_0_0 = 1e4\n", "not positive"),
    ("cmim_0 = 1e-13,2e-20\nr_rhigh_0_0 = 1e4\n", "not a number"),
])
def test_output_without_every_figure_fails(output, message):
    with pytest.raises(TableError, match=message):
        passives.parse(output, NAMES)


def test_output_of_tiny_positive_figures_passes():
    assert passives.parse("noise\ncmim_0 = 1e-30\nr_rhigh_0_0 = 1.0e+04\n", NAMES) == {"cmim_0": 1e-30,
                                                                                    "r_rhigh_0_0": 1e4}


# LOOKUP
def test_unknown_corner_is_an_error(folder):
    with pytest.raises(PassiveError, match="unknown corner 'xx_27'"):
        passives.Passives("xx_27", folder)
    with pytest.raises(PassiveError, match="unknown corner 'xx_27'"):
        passives.corner("xx_27", folder)


def test_corner_is_read_once(folder):
    assert passives.corner("ss_85", folder) is passives.corner("ss_85", folder)


def test_unknown_resistor_is_an_error(table):
    with pytest.raises(PassiveError, match="unknown resistor 'rsil'"):
        table["tt_27"].resistance("rsil", 1.0, 10.0)


@pytest.mark.parametrize("width", [0.7, 0.5 + 1e-6, 0.5 - 1e-6, 4.0])
def test_width_off_the_table_is_an_error(table, width):
    with pytest.raises(PassiveError, match="not in the passives table, which holds 0.5, 1, 2 um"):
        table["tt_27"].resistance("rhigh", width, 10.0)


def test_width_within_rounding_of_the_table_is_taken(table):
    assert table["tt_27"].resistance("rhigh", 0.5 + 1e-12, 10.0) == table["tt_27"].resistance("rhigh", 0.5, 10.0)


@pytest.mark.parametrize("call", [
    lambda p: p.cmim(0.0, 10.0), lambda p: p.cmim(10.0, -1.0), lambda p: p.cmim(math.nan, 10.0),
    lambda p: p.cmim_area(0.0), lambda p: p.cmim_area(100.0, -2.0),
    lambda p: p.resistance("rhigh", 0.5, 0.0), lambda p: p.resistance("rppd", -1.0, 5.0),
    lambda p: p.body("rppd", 1.0, -5.0), lambda p: p.body("rhigh", 0.0, 5.0),
    lambda p: p.length("rhigh", 0.0, 0.5), lambda p: p.length("rhigh", -1e3, 0.5), lambda p: p.length("rhigh", True, 0.5),
])
def test_size_or_resistance_that_is_not_positive_is_an_error(table, call):
    with pytest.raises(PassiveError, match="positive"):
        call(table["tt_27"])


def test_small_positive_sizes_pass(table):
    assert table["tt_27"].cmim(1e-3, 1e-3) > 0
    assert table["tt_27"].resistance("rppd", 1.0, 1e-3) > table["tt_27"].part("rppd", "r_end", 1.0)


def test_length_needs_more_than_the_ends(table):
    ends = table["ff_85"].part("rhigh", "r_end", 0.5)
    with pytest.raises(PassiveError, match="not above the .* ohm of the two ends"):
        table["ff_85"].length("rhigh", ends, 0.5)
    assert table["ff_85"].length("rhigh", ends * 1.001, 0.5) > 0


@pytest.mark.parametrize("kind, width, ohms", [("rhigh", 0.5, 200e3), ("rhigh", 2.0, 1e4), ("rppd", 1.0, 2e3)])
def test_length_inverts_resistance(table, kind, width, ohms):
    length = table["ss_m40"].length(kind, ohms, width)
    assert table["ss_m40"].resistance(kind, width, length) == pytest.approx(ohms, rel=1e-12)


def test_cmim_area_is_square_unless_a_width_is_given(table):
    assert table["tt_27"].cmim_area(400.0) == pytest.approx(table["tt_27"].cmim(20.0, 20.0))
    assert table["tt_27"].cmim_area(400.0, 10.0) == pytest.approx(table["tt_27"].cmim(10.0, 40.0))


# TABLE FILE
def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(PassiveError, match="no passives table; run make tables"):
        passives.Passives("tt_27", tmp_path)


def test_truncated_file_is_an_error(folder, tmp_path):
    whole = (folder / passives.FILE_NAME).read_bytes()
    (tmp_path / passives.FILE_NAME).write_bytes(whole[: len(whole) // 2])
    with pytest.raises(PassiveError, match="garbled passives table .* run make tables"):
        passives.Passives("tt_27", tmp_path)


def test_garbled_file_is_an_error(tmp_path):
    (tmp_path / passives.FILE_NAME).write_bytes(bytes(range(256)) * 16)
    with pytest.raises(PassiveError, match="garbled passives table"):
        passives.Passives("tt_27", tmp_path)


def test_file_of_other_model_files_is_an_error(folder, tmp_path):
    rewrite(folder / passives.FILE_NAME, tmp_path, model_digest=np.array("nokit"))
    with pytest.raises(PassiveError, match="other passive model files than those installed; run make tables"):
        passives.Passives("tt_27", tmp_path)


def test_digest_follows_every_model_file(monkeypatch, tmp_path):
    models = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in tables.MODEL_FILES + passives.MODEL_FILES:
        (models / name).write_text(f"* {name}\n")
    root = tmp_path / "nokit" / "ihp-sg13g2"
    first = passives.model_digest(root)
    for name in passives.MODEL_FILES:
        (models / name).write_text(f"* {name} changed\n")
        assert passives.model_digest(root) != first
        first = passives.model_digest(root)


@pytest.mark.parametrize("key, change, message", [
    ("rhigh_r_length", None, "no rhigh_r_length"),
    ("model_digest", None, "no model_digest"),
    ("rppd_c_end", np.ones((9, 2)), r"shape \(9, 2\)"),
    ("cmim_area", np.full(9, -1.5e-15), "cmim_area holds a value that is not finite and positive"),
    ("passive", np.array(["typ"] * 3 + ["bcs"] * 3 + ["wcs"] * 3), "holds ss_85 at res_bcs"),
    ("temp", np.array([-40.0, 27, 85] * 2 + [-40, 27, 27]), "holds ff_85 at res_bcs and 27.0 C"),
    ("widths_um", np.array([2.0, 1.0, 0.5]), "not a rising list"),
    ("corners", np.array(["tt_m40"] * 9), "no corner"),
    ("rhigh_r_residual", np.full((9, 3), 0.0051), "outside 0 to the 0.5 % fit limit"),
])
def test_file_that_breaks_the_format_is_an_error(folder, tmp_path, key, change, message):
    rewrite(folder / passives.FILE_NAME, tmp_path, **{key: change})
    name = "ff_85" if key == "temp" else "ss_85"
    with pytest.raises(PassiveError, match=message):
        passives.Passives(name, tmp_path)


def test_file_with_a_residual_just_inside_the_limit_is_read(folder, tmp_path):
    rewrite(folder / passives.FILE_NAME, tmp_path, rhigh_r_residual=np.full((9, 3), 0.0049),
            cmim_residual=np.zeros(9))
    assert passives.Passives("ss_85", tmp_path).cmim(10.0, 10.0) > 0


# HAND CHECKS
@pytest.mark.parametrize("kind", passives.KINDS)
@pytest.mark.parametrize("width", passives.WIDTHS_UM)
def test_resistor_at_tt_27_follows_its_sheet_and_contacts(table, kind, width):
    sheet = SHEET[kind]["typ"] / (width + WIDTH_OFFSET_UM[kind])
    ends = 2 * END_SPEC[kind] / (width * 1e-6)
    assert table["tt_27"].part(kind, "r_length", width) == pytest.approx(sheet, rel=0.05)
    assert table["tt_27"].part(kind, "r_end", width) == pytest.approx(ends, rel=0.05)
    assert table["tt_27"].resistance(kind, width, 20.0) == pytest.approx(sheet * 20.0 + ends, rel=0.05)


@pytest.mark.parametrize("kind", passives.KINDS)
@pytest.mark.parametrize("name, section", [("ss_27", "wcs"), ("ff_27", "bcs")])
def test_resistor_corner_follows_its_sheet_ratio(table, kind, name, section):
    for width in passives.WIDTHS_UM:
        ratio = table[name].part(kind, "r_length", width) / table["tt_27"].part(kind, "r_length", width)
        assert ratio == pytest.approx(SHEET[kind][section] / SHEET[kind]["typ"], rel=0.03)


def test_rhigh_falls_with_temperature_by_its_tc1(table):
    for width in passives.WIDTHS_UM:
        ratio = table["tt_85"].part("rhigh", "r_length", width) / table["tt_27"].part("rhigh", "r_length", width)
        assert ratio == pytest.approx(1 + RHIGH_TC1 * (85 - 27), rel=0.02)
        ends = table["tt_85"].part("rhigh", "r_end", width) / table["tt_27"].part("rhigh", "r_end", width)
        assert ends == pytest.approx(1 + RHIGH_TC1 * (85 - 27), rel=0.02)


@pytest.mark.parametrize("name, factor", [("tt_27", 1.0), ("ss_27", 1.1), ("ff_27", 0.9)])
def test_cmim_follows_its_area_and_edge(table, name, factor):
    assert table[name].cmim_area_part == pytest.approx(factor * CMIM_AREA, rel=0.03)
    assert table[name].cmim_perimeter_part == pytest.approx(CMIM_EDGE, rel=0.03)
    assert table[name].cmim(10.0, 10.0) == pytest.approx(factor * CMIM_AREA * 100 + CMIM_EDGE * 40, rel=0.03)


@pytest.mark.parametrize("kind", passives.KINDS)
@pytest.mark.parametrize("width", passives.WIDTHS_UM)
def test_body_follows_the_area_and_edge_of_the_subcircuit(table, kind, width):
    # both halves of the r3_cmc body, each of area (l + lhead) w / 2 and edge l + lhead + w
    per_length = BODY_AREA * width + 2 * BODY_EDGE
    end = BODY_AREA * LHEAD_UM * width + 2 * BODY_EDGE * (LHEAD_UM + width)
    for name in ("tt_27", "ss_85", "ff_m40"):
        assert table[name].part(kind, "c_length", width) == pytest.approx(per_length, rel=0.05)
        assert table[name].part(kind, "c_end", width) == pytest.approx(end, rel=0.05)


# PAIRING
def test_passive_corners_agree_with_the_integrator_limits(folder):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    assert sorted(corner["name"] for corner in corners) == sorted(tables.CORNERS)
    stored = dict(zip(array(folder, "corners").tolist(), array(folder, "passive").tolist()))
    for corner in corners:
        assert tables.CORNERS[corner["name"]] == (corner["process"], corner["temp"])
        assert passives.PASSIVE[corner["process"]] == corner.get("res", "typ") == corner.get("cap", "typ")
        assert passives.passive_corner(corner["name"]) == stored[corner["name"]] == passives.PASSIVE[corner["process"]]

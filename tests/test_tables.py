import math
import os
from pathlib import Path

import numpy as np
import pytest

from siegm import lookup, tables

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"


@pytest.fixture(scope="module")
def nmos():
    return lookup.Device("nmos", "tt_27")


def rewrite(source, target, **changes):
    """A copy of a table file with some arrays replaced or, given None, left out."""
    with np.load(source, allow_pickle=False) as archive:
        arrays = {key: archive[key] for key in archive.files}
    for key, value in changes.items():
        if value is None:
            del arrays[key]
        else:
            arrays[key] = value
    np.savez(target, **arrays)


# BUILD
@pytest.fixture
def fake_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


def test_fake_build_writes_one_table_per_device_and_corner(fake_ngspice, tmp_path):
    written, count = tables.build(tmp_path, jobs=2, devices=("nmos",), corners=("ss_m40",))
    assert count == len(tables.L_UM) * len(tables.VSB)
    assert [path.name for path in written] == ["nmos_ss_m40.npz"]
    with np.load(written[0]) as archive:
        assert archive["id"].shape == (len(tables.FINGER_UM), len(tables.L_UM), len(tables.VSB), len(tables.VDS),
                                       len(tables.VGS))
        assert str(archive["corner"]) == "ss_m40"
    assert not list(tmp_path.glob(".partial-*"))


@pytest.mark.parametrize("mode, message", [("exit", "ngspice exit 1"), ("short", "120 points, expected 121"),
                                           ("nan", "not finite"), ("missing", "sweep7.raw missing"),
                                           ("text", "without a number of variables and points")])
def test_one_bad_deck_fails_the_build_by_name_and_writes_nothing(fake_ngspice, tmp_path, mode, message):
    fake_ngspice.setenv("FAKE_DECK", "l=0.15u vsb=0.3")
    fake_ngspice.setenv("FAKE_MODE", mode)
    earlier = tmp_path / "pmos_tt_27.npz"
    earlier.write_bytes(b"an earlier table")
    with pytest.raises(tables.TableError) as failure:
        tables.build(tmp_path, jobs=2, devices=("nmos",), corners=("tt_27",))
    assert "deck nmos tt_27 L=0.15 um VSB=0.3 V" in str(failure.value)
    assert message in str(failure.value)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pmos_tt_27.npz"]
    assert earlier.read_bytes() == b"an earlier table"


def raw_file(path, names, rows, flags="real", points=None, count=None, body=None):
    header = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    values = np.array(rows, dtype="<f8").tobytes() if body is None else body
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values)
    return path


def test_raw_file_reads_back_its_values(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(va0)", "v(@n.xm0.nsg13_lv_nmos[vth])"],
                    [[0.0, 1e-9, 0.4], [0.01, 2e-9, 0.41]])
    names, values = tables.read_raw(path)
    assert names == ["v(v-sweep)", "i(va0)", "@n.xm0.nsg13_lv_nmos[vth]"]
    assert values.tolist() == [[0.0, 0.01], [1e-9, 2e-9], [0.4, 0.41]]


@pytest.mark.parametrize("changes, message", [
    (dict(flags="complex"), "expected real"), (dict(points="x"), "without a number"),
    (dict(count=3), "2 variables listed, 3 in the header"), (dict(body=b"\0" * 15), "15 bytes for 2 variables of 2 points"),
])
def test_garbled_raw_file_is_an_error(tmp_path, changes, message):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(va0)"], [[0.0, 1.0], [0.01, 2.0]], **changes)
    with pytest.raises(tables.TableError, match=message):
        tables.read_raw(path)


def test_raw_file_without_its_binary_section_is_an_error(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nFlags: real\n")
    with pytest.raises(tables.TableError, match="no binary section"):
        tables.read_raw(tmp_path / "a.raw")


def test_sweep_with_a_wrong_variable_is_an_error(tmp_path):
    names = ["v(v-sweep)"] + tables.columns("nmos")
    names[5] = "i(va9)"
    rows = [[0.01 * index] + [1e-6] * (len(names) - 1) for index in range(len(tables.VGS))]
    with pytest.raises(tables.TableError, match="variable i\\(va9\\) where"):
        tables.read_sweep(raw_file(tmp_path / "a.raw", names, rows), "nmos")


def test_command_line_reports_a_failed_build(fake_ngspice, tmp_path, capsys):
    fake_ngspice.setenv("FAKE_DECK", "l=0.13u vsb=0")
    fake_ngspice.setenv("FAKE_MODE", "exit")
    assert tables.main(["--devices", "pmos", "--corners", "ff_85", "-o", str(tmp_path)]) == 1
    assert "no table was written" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))


@pytest.mark.parametrize("arguments, message", [(dict(devices=("nokit",)), "unknown device or corner: nokit"),
                                                (dict(corners=("tt_30",)), "unknown device or corner: tt_30"),
                                                (dict(jobs=0), "at least one worker")])
def test_build_refuses_bad_requests(tmp_path, arguments, message):
    with pytest.raises(tables.TableError, match=message):
        tables.build(tmp_path, **arguments)


def test_build_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(tables.TableError, match="no IHP SG13G2 ngspice models"):
        tables.build(tmp_path / "out", devices=("nmos",), corners=("tt_27",))


def test_deck_sweeps_every_finger_width_and_mirrors_the_pmos():
    nmos_deck = tables.deck("nmos", "ss", -40, 0.13, 0.6)
    pmos_deck = tables.deck("pmos", "ss", -40, 0.13, 0.6)
    assert ".lib cornerMOSlv.lib mos_ss" in nmos_deck and ".temp -40" in nmos_deck
    assert nmos_deck.count("sg13_lv_nmos w=") == len(tables.FINGER_UM) + 1
    assert "sg13_lv_nmos w=10u l=0.13u ng=2" in nmos_deck
    assert "vb b 0 -0.6" in nmos_deck and "vb b 0 0.6" in pmos_deck
    assert "dc vg 0 1.2 0.01" in nmos_deck and "dc vg 0 -1.2 -0.01" in pmos_deck


# TABLE FILES
def test_every_table_of_the_build_is_there_and_whole():
    for device in tables.DEVICES:
        for corner in tables.CORNERS:
            table = lookup.Device(device, corner)
            assert table.data["gm"].shape == (6, len(tables.L_UM), 3, len(tables.VDS), 121)
            assert table.axes["l_um"].tolist() == list(tables.L_UM)


def test_table_records_its_kit_and_command():
    with np.load(lookup.FOLDER / "pmos_ff_m40.npz") as archive:
        assert str(archive["kit_digest"]) == tables.kit_digest()
        assert str(archive["command"]).startswith("python3 -m siegm.tables")
        assert "ngspice" in str(archive["ngspice"])


def test_missing_table_file_is_an_error(tmp_path):
    with pytest.raises(lookup.TableLookupError, match="no table file"):
        lookup.Device("nmos", "tt_27", tmp_path)


def test_truncated_table_file_is_an_error(tmp_path):
    whole = (lookup.FOLDER / "nmos_tt_27.npz").read_bytes()
    (tmp_path / "nmos_tt_27.npz").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(lookup.TableLookupError, match="garbled"):
        lookup.Device("nmos", "tt_27", tmp_path)


def test_garbled_table_file_is_an_error(tmp_path):
    (tmp_path / "nmos_tt_27.npz").write_bytes(bytes(range(256)) * 64)
    with pytest.raises(lookup.TableLookupError, match="garbled"):
        lookup.Device("nmos", "tt_27", tmp_path)


@pytest.mark.parametrize("changes, message", [
    (dict(gds=None), "no gds"),
    (dict(kit_digest=np.array("nokit")), "other kit model files"),
    (dict(device=np.array("pmos")), "holds pmos tt_27, not nmos tt_27"),
    (dict(l_um=np.array(tables.L_UM[::-1])), "axis l_um is not a rising list"),
    (dict(vsb=np.array([0.0, 0.3])), "shape"),
])
def test_table_file_that_breaks_the_format_is_an_error(tmp_path, changes, message):
    rewrite(lookup.FOLDER / "nmos_tt_27.npz", tmp_path / "nmos_tt_27.npz", **changes)
    with pytest.raises(lookup.TableLookupError, match=message):
        lookup.Device("nmos", "tt_27", tmp_path)


def test_table_file_with_a_value_that_is_not_finite_is_an_error(tmp_path, nmos):
    spoiled = nmos.data["gm"].copy()
    spoiled[2, 3, 1, 8, 60] = np.nan
    rewrite(lookup.FOLDER / "nmos_tt_27.npz", tmp_path / "nmos_tt_27.npz", gm=spoiled)
    with pytest.raises(lookup.TableLookupError, match="gm holds a value that is not finite"):
        lookup.Device("nmos", "tt_27", tmp_path)


# GRID
POINT = dict(l_um=0.5, vgs=0.6, vds=0.6, vsb=0.0, finger_um=5.0)


@pytest.mark.parametrize("name, value", [("l_um", 0.1299), ("l_um", 2.0001), ("vgs", -0.0001), ("vgs", 1.2001),
                                         ("vds", -0.0001), ("vds", 1.2001), ("finger_um", 0.1499),
                                         ("finger_um", 5.0001)])
def test_point_just_outside_an_axis_is_refused(nmos, name, value):
    with pytest.raises(lookup.TableLookupError, match="outside the nmos tt_27 grid"):
        nmos.look("id_w", **{**POINT, name: value})


@pytest.mark.parametrize("name, value", [("l_um", 0.13), ("l_um", 2.0), ("vgs", 1.2), ("vds", 1.2),
                                         ("finger_um", 0.15), ("finger_um", 5.0)])
def test_grid_edges_are_inside(nmos, name, value):
    assert nmos.look("id_w", **{**POINT, name: value}) > 0


def test_grid_points_give_the_table_values(nmos):
    index = (tables.FINGER_UM.index(2.0), tables.L_UM.index(0.5), 1, tables.VDS.index(0.6), 45)
    assert nmos.look("id_w", 0.5, 0.45, 0.6, 0.3, 2.0) == pytest.approx(nmos.data["id"][index] / 2.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("vsb", [0.6 + 1e-6, -1e-6, 0.9, float("nan")])
def test_vsb_outside_the_grid_is_refused(nmos, vsb):
    with pytest.raises(lookup.TableLookupError, match="outside the nmos tables"):
        nmos.look("gm_id", **{**POINT, "vsb": vsb})


def test_figures_at_one_point_are_plain_numbers(nmos):
    figures = nmos.figures(**POINT)
    assert all(type(value) is float for value in figures.values())


def test_vsb_weights_are_the_parabola_through_the_grid(nmos):
    """At 0.15 V the Lagrange weights of 0, 0.3 and 0.6 V are 3/8, 3/4 and -1/8."""
    weights = dict(nmos._vsb_weights(0.15))
    assert weights == pytest.approx({0: 0.375, 1: 0.75, 2: -0.125}, abs=1e-12)
    assert nmos._vsb_weights(0.3) == ((1, 1.0),)


@pytest.mark.parametrize("vsb", [0.0, 0.3, 0.6])
def test_vsb_is_continuous_through_a_grid_point(nmos, vsb):
    at = nmos.look("id_w", **{**POINT, "vsb": vsb})
    for step in (-1e-7, 1e-7):
        if 0 <= vsb + step <= 0.6:
            assert nmos.look("id_w", **{**POINT, "vsb": vsb + step}) == pytest.approx(at, rel=1e-5)


def test_vds_interpolation_is_exact_on_lines_and_monotone_through_a_knee():
    axis = np.array(tables.VDS)
    line = {index: 0.3 + 2.0 * axis[index] for index in range(axis.size)}
    for value in (0.03, 0.16, 0.45, 1.15):
        index = min(int(np.searchsorted(axis, value)) - 1, axis.size - 2)
        assert lookup._monotone(axis, line, index, value) == pytest.approx(0.3 + 2.0 * value, rel=1e-12)
    knee = {index: min(axis[index], 0.2) for index in range(axis.size)}    # rises, then flat
    index = tables.VDS.index(0.2)
    for value in np.linspace(0.2, 0.25, 11):
        assert 0.2 - 1e-12 <= lookup._monotone(axis, knee, index, value) <= 0.2 + 1e-12


def test_vsb_interpolation_follows_a_log_parabola_and_a_signed_one(nmos, tmp_path):
    """A quantity that is exp(a + b VSB + c VSB^2) over the grid, or a signed parabola, is read back exactly."""
    source = nmos.path
    with np.load(source, allow_pickle=False) as archive:
        shape = archive["vth"].shape
    vsb = np.array(tables.VSB).reshape(1, 1, -1, 1, 1)
    positive = np.broadcast_to(np.exp(-1.0 + 0.8 * vsb - 0.5 * vsb ** 2), shape).astype(np.float32)
    signed = np.broadcast_to(-0.02 + 0.3 * vsb - 0.4 * vsb ** 2, shape).astype(np.float32)
    rewrite(source, tmp_path / source.name, vth=positive, vdss=signed)
    table = lookup.Device("nmos", "tt_27", tmp_path)
    for point in (0.07, 0.15, 0.41, 0.55):
        figures = table.figures(**{**POINT, "vsb": point}, names=("vth", "vdsat"))
        assert float(figures["vth"]) == pytest.approx(math.exp(-1.0 + 0.8 * point - 0.5 * point ** 2), rel=1e-6)
        assert float(figures["vdsat"]) == pytest.approx(-0.02 + 0.3 * point - 0.4 * point ** 2, abs=1e-7)


@pytest.mark.parametrize("device, corner", [("nokit", "tt_27"), ("nmos", "tt_30"), ("pmos", "tt_m20"), ("nmos", "fs_27")])
def test_unknown_device_or_corner_is_refused(device, corner):
    with pytest.raises(lookup.TableLookupError, match="unknown"):
        lookup.Device(device, corner)


def test_unknown_figure_is_refused(nmos):
    with pytest.raises(lookup.TableLookupError, match="unknown figure"):
        nmos.look("gm_over_id", **POINT)


@pytest.mark.parametrize("gm_id", [45.0, 1.0])
def test_gm_id_the_device_cannot_reach_is_refused(nmos, gm_id):
    with pytest.raises(lookup.TableLookupError, match="is outside"):
        nmos.vgs(gm_id, 0.5, 0.6)


def test_gm_id_is_undefined_with_no_drain_voltage(nmos):
    with pytest.raises(lookup.TableLookupError):
        nmos.vgs(12, 0.5, 0.0)


def test_inverted_vgs_gives_back_the_gm_id(nmos):
    for gm_id in (6, 12, 18, 24):
        vgs = nmos.vgs(gm_id, 0.35, 0.45, 0.3, 1.0)
        assert nmos.look("gm_id", 0.35, vgs, 0.45, 0.3, 1.0) == pytest.approx(gm_id, rel=0.005)


def test_higher_gm_id_needs_lower_vgs(nmos):
    assert nmos.vgs(16, 0.5, 0.6) < nmos.vgs(12, 0.5, 0.6) < nmos.vgs(8, 0.5, 0.6)


# SIZING
def test_size_settles_where_the_finger_count_has_no_fixed_point():
    # At 6 fingers this device needs 30.01 um, which is more than 6 x 5 um, and
    # at 7 fingers it needs 29.8 um, because narrower PMOS fingers carry more
    # current per width. The sizing keeps the first count that fits.
    point = lookup.Device("pmos", "tt_27").size(12, 0.5, 50e-6, 0.6)
    assert point["fingers"] == 7
    assert point["w_um"] / 7 <= lookup.MAX_FINGER_UM
    assert point["id_w"] * point["w_um"] == pytest.approx(50e-6, rel=1e-4)


def test_size_below_the_narrowest_finger_is_refused():
    nmos = lookup.Device("nmos", "ss_m40")
    with pytest.raises(lookup.TableLookupError, match="narrower than the 0.15 um finger"):
        nmos.size(6, 0.13, 0.2e-6, 0.6)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_size_refuses_a_current_that_is_not_positive(nmos, current):
    with pytest.raises(lookup.TableLookupError, match="positive current"):
        nmos.size(12, 0.5, current, 0.6)


@pytest.mark.parametrize("count, area, perimeter", [(1, 1.7, 10.68), (2, 1.9, 10.76), (3, 3.6, 21.44), (4, 3.8, 21.52)])
def test_drain_geometry_follows_the_kit_formula(count, area, perimeter):
    # the kit's ad and pd for 5 um fingers, as ngspice reports them for ng = 1 to 4
    assert lookup.drain_geometry(5.0 * count, count) == pytest.approx((area, perimeter), rel=1e-9, abs=0)


def test_drain_capacitance_of_one_finger_is_the_table_total(nmos):
    one = nmos.drain_capacitance(0.5, 0.6, 0.6, 0.0, 5.0, 1)
    assert one == pytest.approx(nmos.look("cdd_w", 0.5, 0.6, 0.6) * 5.0, rel=1e-3)
    assert nmos.drain_capacitance(0.5, 0.6, 0.6, 0.0, 10.0, 2) < 2 * one


def test_a_diode_sits_where_its_vgs_is_its_vds(nmos):
    vgs = nmos.diode(10e-6, 4.0, 1, 1.0)
    assert nmos.vgs_for_current(10e-6, 4.0, 1, 1.0, vgs) == pytest.approx(vgs, abs=1e-6)
    assert nmos.look("id_w", 1.0, vgs, vgs, 0.0, 4.0) * 4.0 == pytest.approx(10e-6, rel=1e-4)

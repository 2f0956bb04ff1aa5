import numpy as np
import pytest

from siegm import plots

DEVICE, CORNER = "nmos", "tt_27"
LABELS = [("VGS (V)", "gm/ID (1/V)"), ("gm/ID (1/V)", "gm/gds"), ("gm/ID (1/V)", "fT = gm/(2 pi Cgg) (Hz)")]  # x, y of each panel


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The PNG that siegm.plots writes for one device and corner, with the figure it saved."""
    folder = tmp_path_factory.mktemp("plots")
    figures = []
    draw = plots.draw

    def keep(*args, **kwargs):
        figures.append(draw(*args, **kwargs))
        return figures[-1]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(plots, "draw", keep)
        path = plots.plot(DEVICE, CORNER, None, folder)
    assert len(figures) == 1, f"plot drew {len(figures)} figures"
    return path, figures[0]


# FIGURE
def test_plot_writes_one_png(drawn):
    path, _ = drawn
    assert path.name == f"{DEVICE}_{CORNER}.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_three_panels_with_their_labels(drawn):
    _, figure = drawn
    assert len(figure.axes) == 3, f"{len(figure.axes)} panels"
    assert [(axis.get_xlabel(), axis.get_ylabel()) for axis in figure.axes] == LABELS
    assert figure.axes[2].get_yscale() == "log"


def test_each_panel_has_one_curve_per_length(drawn):
    _, figure = drawn
    wanted = [f"L = {l_um:g} um" for l_um in plots.LENGTHS]
    for index, axis in enumerate(figure.axes):
        lines = axis.get_lines()
        assert [line.get_label() for line in lines] == wanted, f"panel {index}"
        assert [text.get_text() for text in axis.get_legend().get_texts()] == wanted, f"panel {index}"
        for line in lines:
            x, y = np.asarray(line.get_xdata(), dtype=float), np.asarray(line.get_ydata(), dtype=float)
            assert x.size > 10 and x.shape == y.shape, f"panel {index}, {line.get_label()}: {x.size} points"
            assert np.all(np.isfinite(x)) and np.all(np.isfinite(y)), f"panel {index}, {line.get_label()}: data not finite"


# ERRORS
def test_missing_tables_folder_fails(tmp_path, capsys):
    output = tmp_path / "plots"
    assert plots.main(["-o", str(output), "--tables", str(tmp_path / "none"), "--corner", CORNER]) == 1
    error = capsys.readouterr().err
    assert f"{tmp_path / 'none'}" in error and "no table file; run make tables" in error
    assert not list(output.glob("*.png"))

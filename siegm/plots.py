import argparse
import sys
from pathlib import Path


from siegm import lookup, tables

LENGTHS = (0.13, 0.5, 2.0)
VDS = 0.6


def curves(table, l_um):
    figures = table.figures(l_um, table.vgs_axis, VDS, 0.0, lookup.MAX_FINGER_UM, ("gm_id", "gm_gds", "ft"))
    # from the weak-inversion edge upwards, where gm/ID falls with VGS
    keep = table.vgs_axis >= 0.1
    return table.vgs_axis[keep], {name: values[keep] for name, values in figures.items()}


def draw(device, corner, folder=None):
    """The gm/ID, gm/gds and fT panels of one device at one corner, as a matplotlib figure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = lookup.Device(device, corner, folder)
    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    for l_um in LENGTHS:
        vgs, values = curves(table, l_um)
        label = f"L = {l_um:g} um"
        axes[0].plot(vgs, values["gm_id"], label=label)
        axes[1].plot(values["gm_id"], values["gm_gds"], label=label)
        axes[2].semilogy(values["gm_id"], values["ft"], label=label)
    axes[0].set(xlabel="VGS (V)" if device == "nmos" else "VSG (V)", ylabel="gm/ID (1/V)")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    axes[2].set(xlabel="gm/ID (1/V)", ylabel="fT = gm/(2 pi Cgg) (Hz)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.suptitle(f"{tables.DEVICES[device]}, {corner}, one 5 um finger, VDS = {VDS} V, VSB = 0 (siegm.plots)")
    figure.tight_layout()
    return figure


def plot(device, corner, folder, output):
    import matplotlib.pyplot as plt

    figure = draw(device, corner, folder)
    path = Path(output) / f"{device}_{corner}.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.plots", description="gm/ID, gm/gds and fT plots from the tables.")
    parser.add_argument("-o", "--output", default="build/plots")
    parser.add_argument("--tables", help="folder of the table files (default: build/tables)")
    parser.add_argument("--corner", default="tt_27")
    args = parser.parse_args(argv)
    Path(args.output).mkdir(parents=True, exist_ok=True)
    try:
        for device in tables.DEVICES:
            print(f"siegm.plots: wrote {plot(device, args.corner, args.tables, args.output)}")
    except lookup.TableLookupError as err:
        print(f"siegm.plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

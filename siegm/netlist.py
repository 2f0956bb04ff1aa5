import argparse
import sys
from pathlib import Path

import jinja2

from siegm import design

TEMPLATES = Path(__file__).parent / "templates"


def _um(value):
    return f"{value:.4g}u"


def mos(group):
    return f"{group['device']} w={_um(group['w_um'])} l={_um(group['l_um'])} ng={group['fingers']} m=1"


# Every element of a block is an instance of one of these kit subcircuits.
KIT_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd", "cap_cmim")


def ideal_elements(text, cells=KIT_CELLS):
    """Lines of a subcircuit body that are not instances of kit cells: ideal elements, unknown cells, garble."""
    found, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1] if positional else None
        if not keyword.startswith("x") or model not in cells:
            found.append(f"line {number}: {line.strip()}")
    if inside:
        found.append("no .ends after the last .subckt")
    return found


def render(design_path, source=None):
    data = design.load(design_path)
    return render_data(data, source or Path(design_path).as_posix())


def render_data(data, source):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = env.get_template(f"{data['block']}.spice.j2")
    return template.render(data, mos=mos, um=_um, source=source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m siegm.netlist", description="Render a cell netlist from its design file.")
    parser.add_argument("design", help="design/BLOCK.toml")
    parser.add_argument("-o", "--output", help="netlist to write (default: standard output)")
    args = parser.parse_args(argv)
    try:
        text = render(args.design)
    except design.DesignError as err:
        print(f"siegm.netlist: {err}", file=sys.stderr)
        return 2
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

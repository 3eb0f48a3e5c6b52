"""PNG of a drawn block, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 800


def plot(gds, png, size=SIZE):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such layout")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not colours.is_file():
        raise FileNotFoundError(f"{colours}: the kit's layer colours are missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), size, size)


def main(argv):
    if len(argv) != 2:
        print("usage: plot.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    try:
        plot(*argv)
    except FileNotFoundError as error:
        print(f"layout/plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ==========================================================================
# layout_png.py    Layout picture of a GDS for the datasheet
# ==========================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 800
HEIGHT = 800


def render(gds, png):
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such file")
    if not layers.is_file():
        raise FileNotFoundError(f"{layers}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.layout_png")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        render(arguments.gds, arguments.png)
    except (OSError, RuntimeError) as error:
        print(f"dockcoil.layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

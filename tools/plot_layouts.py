#!/usr/bin/env python3
"""Draw each built block layout as a small PNG for the documentation."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800
MAX_HEIGHT = 1000


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    # a tall block, such as the pixel array, keeps its shape within MAX_HEIGHT
    aspect = box.height() / box.width()
    width, height = WIDTH, max(200, int(WIDTH * aspect))
    if height > MAX_HEIGHT:
        width, height = max(100, int(MAX_HEIGHT / aspect)), MAX_HEIGHT
    # Labels only where a pixel is finer than 0.2 um, since the macro's would bury its wires
    view.set_config("text-visible", "true" if box.width() / width < 0.2 else "false")
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) < 3:
        print("usage: plot_layouts.py OUT_DIR GDS...", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:]:
        gds = Path(name)
        if not gds.is_file():
            print(f"{gds} is missing", file=sys.stderr)
            return 1
        png = out / f"layout_{gds.stem}.png"
        plot(gds, png)
        print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

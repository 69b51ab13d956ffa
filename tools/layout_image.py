#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_image.py  PNG of a GDS layout
# ---------------------------------------------------------------------------
"""Usage: layout_image.py GDS LAYER_PROPERTIES PNG
Needs KLayout's Python module ($PYTHON_EXE)."""

import sys
from pathlib import Path

import klayout.lay as lay

PIXELS = 800


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    gds, layers, png = (Path(word) for word in argv[1:])
    for path in (gds, layers):
        if not path.is_file():
            sys.exit(f"layout_image: missing {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), PIXELS, PIXELS)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)

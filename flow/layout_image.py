#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_image.py  PNG of the routed calibration logic
# ---------------------------------------------------------------------------
"""Usage: layout_image.py RUN_FOLDER [PNG], with the RUN_FOLDER of
run_flow.tcl; the PNG defaults to doc/plots/whamult_cal_layout.png.
Needs KLayout's Python module ($PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 800


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    gds = Path(argv[1]) / "orfs" / "results" / "sky130hd" / "whamult_cal" / "base" / "6_final.gds"
    png = Path(argv[2]) if len(argv) == 3 else ROOT / "doc" / "plots" / "whamult_cal_layout.png"
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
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

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a signoff run's transfer sweeps
# ---------------------------------------------------------------------------
"""Draws the DC transfer curves of one corner into doc/plots/.

Usage: plot_datasheet.py RUN_FOLDER CORNER, where RUN_FOLDER holds the
transfer bench's sweep files of that corner (for example
build/signoff/whamult/spec/transfer/tt).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.whamult_measure import read_sweep  # noqa: E402


def main(folder, corner):
    folder = Path(folder)
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)

    # x swept at y = +-250 mV, y swept at x = +-250 mV
    for axis, swept, other in ((axes[0], "x", "y"), (axes[1], "y", "x")):
        for sign, label in (("p", "+250 mV"), ("n", "-250 mV")):
            sweep = read_sweep(folder / f"sweep_{swept}_{other}{sign}.txt")
            axis.plot(1e3 * sweep[0], 1e3 * sweep[1], label=f"{other} = {label}")
        axis.set_xlabel(f"{swept} (mV)")
        axis.set_ylabel("OUTP - OUTN (mV)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)

    figure.suptitle(f"DC transfer, extracted core, {corner}", fontsize=9)
    figure.tight_layout()
    out = Path(__file__).resolve().parent.parent / "doc" / "plots" / f"transfer_{corner}.png"
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])

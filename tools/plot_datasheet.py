#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a signoff run's files
# ---------------------------------------------------------------------------
"""Draws a datasheet figure of one corner into doc/plots/.

Usage: plot_datasheet.py transfer|timing RUN_FOLDER CORNER, where RUN_FOLDER
holds the transfer bench's sweep files or the calibrate bench's timing.txt
of that corner (for example build/signoff/whamult/spec/transfer/tt).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.whamult_measure import read_sweep  # noqa: E402


def transfer(folder, corner):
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
    figure.savefig(ROOT / "doc" / "plots" / f"transfer_{corner}.png")


def read_timing(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise ValueError(f"{path}: not a timing record")
    return {name: data[:, column] for column, name in enumerate(names)}


def timing(folder, corner):
    wave = read_timing(folder / "timing.txt")
    time = 1e6 * wave["time_window"]
    logic_high = 0.5 * wave["rst_n"].max()
    code = sum((wave[f"trim{bit}"] > logic_high).astype(int) << bit for bit in range(6))

    traces = ("rst_n", "clk", "cal", "trim", "comp", "cal_done", "vout")
    labels = ("RST_N", "CLK", "CAL", "TRIM", "COMP", "CAL_DONE", "OUTP - OUTN\n(mV)")
    figure, axes = plt.subplots(len(traces), 1, figsize=(7.0, 4.6), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1, 1, 1.3, 1, 1, 2.2]})
    for axis, trace, label in zip(axes, traces, labels):
        if trace == "trim":
            axis.step(time, code, where="post", linewidth=0.8)
            changes = np.flatnonzero(np.diff(code)) + 1
            for index in np.concatenate(([0], changes)):
                axis.text(time[index] + 0.05, 34, f"{code[index]:06b}", fontsize=5.5)
            axis.set_ylim(0, 63)
            axis.set_yticks([])
        elif trace == "vout":
            axis.plot(time, 1e3 * wave[trace], linewidth=0.8)
            axis.grid(True, linewidth=0.3)
        else:
            axis.plot(time, wave[trace], linewidth=0.8)
            axis.set_yticks([])
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=7)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time (µs)", fontsize=7)
    figure.suptitle(f"First calibration after power-up, calibrate bench, extracted core, {corner}",
                    fontsize=8)
    figure.tight_layout(h_pad=0.1)
    figure.savefig(ROOT / "doc" / "plots" / f"calibration_timing_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("transfer", "timing"):
        sys.exit(__doc__)
    {"transfer": transfer, "timing": timing}[sys.argv[1]](Path(sys.argv[2]), sys.argv[3])

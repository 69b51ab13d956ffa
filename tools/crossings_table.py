#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table.py  transfer figures over the crossings, as RST
# ---------------------------------------------------------------------------
"""Usage: crossings_table.py OUT.rst RECORDED_DIR CROSSING [CROSSING ...]

Reads the transfer run of each CROSSING from RECORDED_DIR/transfer_CROSSING
and writes one row a crossing, the worst of each figure and the misses.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.whamult_measure import MeasureError  # noqa: E402

CONFIG = ROOT / "signoff" / "whamult.toml"
BENCH  = "transfer"
LOGS   = ("run.log", "post.log")
CORE   = "* whamult_core, extracted by Magic"

# figure, heading, unit, decimals, worst
COLUMNS = (
    ("fullscale_mv",    "Full scale",        "mV",   1, min),
    ("linearity_x_pct", "Linearity x",       "% FS", 2, max),
    ("linearity_y_pct", "Linearity y",       "% FS", 2, max),
    ("headroom_min_mv", "Headroom",          "mV",   1, min),
    ("cm_error_mv",     "Common-mode error", "mV",   1, max),
)
LIMITED = ("fullscale_mv", "linearity_x_pct", "linearity_y_pct", "headroom_min_mv")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


# ---------------------------------------------------------------- limits

def read_specs(config):
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{config}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config}: {error}") from None
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = read_specs(ROOT / data["include"]) + specs
    return specs


# The tightest binding row of a figure sets its limit; stretch rows gate nothing.
def read_limits(config=CONFIG):
    limits = {}
    for spec in read_specs(config):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench != BENCH or spec.get("stretch"):
            continue
        lower, upper = limits.get(figure, (None, None))
        if "min" in spec:
            lower = spec["min"] if lower is None else max(lower, spec["min"])
        if "max" in spec:
            upper = spec["max"] if upper is None else min(upper, spec["max"])
        limits[figure] = (lower, upper)
    for figure in LIMITED:
        if limits.get(figure, (None, None)) == (None, None):
            raise MeasureError(f"{config}: no limit on {BENCH}.{figure}")
    return limits


def misses(value, limit):
    lower, upper = limit
    return (lower is not None and value < lower) or (upper is not None and value > upper)


def limit_text(limit, unit):
    lower, upper = limit
    parts = []
    if lower is not None:
        parts.append(f"at least {lower:g} {unit}")
    if upper is not None:
        parts.append(f"at most {upper:g} {unit}")
    return " and ".join(parts)


# ---------------------------------------------------------------- runs

def run_figures(recorded, crossing):
    run = Path(recorded) / f"{BENCH}_{crossing}"
    if not run.is_dir():
        raise MeasureError(f"{run}: no run folder")
    folder = run / "spec" / BENCH / crossing
    if not folder.is_dir():
        raise MeasureError(f"{folder}: missing, the run gave no figures")

    wanted = {column[0] for column in COLUMNS}
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        for line, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(text)
            if not match or match.group(1) not in wanted:
                continue
            figure, word = match.group(1), match.group(2).strip()
            if figure in figures:
                raise MeasureError(f"{path}:{line}: {figure} given twice")
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{line}: {figure} = '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line}: {figure} = '{word}' is not finite")
            figures[figure] = value

    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(sorted(missing))}")
    return figures


def core_view(recorded, crossing):
    path = Path(recorded) / f"{BENCH}_{crossing}" / "spec" / BENCH / crossing / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    return "extracted" if CORE in lines else "schematic"


# ---------------------------------------------------------------- table

def simple_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def crossing_report(recorded, crossings, config=CONFIG):
    if not crossings:
        raise MeasureError("no crossings given")
    if len(set(crossings)) != len(crossings):
        raise MeasureError("a crossing is named twice")
    limits = read_limits(config)
    runs = {crossing: run_figures(recorded, crossing) for crossing in crossings}
    views = {crossing: core_view(recorded, crossing) for crossing in crossings}

    worst = {}
    for figure, _, _, _, pick in COLUMNS:
        value = pick(runs[crossing][figure] for crossing in crossings)
        worst[figure] = (value, next(crossing for crossing in crossings
                                     if runs[crossing][figure] == value))

    found = []
    for crossing in crossings:
        for figure, heading, unit, decimals, _ in COLUMNS:
            value = runs[crossing][figure]
            if figure in limits and misses(value, limits[figure]):
                found.append((crossing, heading, f"{value:.{decimals}f} {unit}",
                              limit_text(limits[figure], unit)))
    return {"runs": runs, "views": views, "limits": limits, "worst": worst, "misses": found}


def cell(report, crossing, figure, decimals):
    value = report["runs"][crossing][figure]
    text = f"{value:.{decimals}f}"
    if figure in report["limits"] and misses(value, report["limits"][figure]):
        return f"**{text}**"
    return text


def render(report, recorded, crossings):
    limits = report["limits"]
    limited = ", ".join(f"{heading.lower()} {limit_text(limits[figure], unit)}"
                        for figure, heading, unit, _, _ in COLUMNS if figure in limits)
    lines = ["Transfer at the crossings", "=========================", "",
             f"Each row is one transfer run with nominal devices ({recorded}/transfer_CROSSING).",
             "The core column gives the netlist of the core, extracted or schematic.",
             f"Figures in bold miss their limit: {limited}.", ""]

    header = ["Crossing"] + [f"{heading} ({unit})" for _, heading, unit, _, _ in COLUMNS] + ["Core"]
    rows = [[crossing] + [cell(report, crossing, figure, decimals)
                          for figure, _, _, decimals, _ in COLUMNS] + [report["views"][crossing]]
            for crossing in crossings]
    lines += simple_table(header, rows)

    lines += ["", "The worst of each figure over these crossings is given below.", ""]
    rows = [[f"{heading} ({unit})", f"{report['worst'][figure][0]:.{decimals}f}",
             report["worst"][figure][1]]
            for figure, heading, unit, decimals, _ in COLUMNS]
    lines += simple_table(["Figure", "Worst", "Crossing"], rows)

    lines.append("")
    if report["misses"]:
        lines += ["These figures miss their limit:", ""]
        lines += [f"- {crossing}: {heading.lower()} {value}, {limit}"
                  for crossing, heading, value, limit in report["misses"]]
    else:
        lines.append("Every figure meets its limit.")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    out, recorded, crossings = Path(argv[1]), argv[2], argv[3:]
    try:
        report = crossing_report(recorded, crossings)
    except MeasureError as error:
        sys.exit(f"crossings_table: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(report, recorded, crossings))


if __name__ == "__main__":
    main(sys.argv)

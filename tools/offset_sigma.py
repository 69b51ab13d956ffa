#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_sigma.py  offset and trim spread of a mismatch run
# ---------------------------------------------------------------------------
"""Usage: offset_sigma.py CALIBRATE_VALUES_CSV TRIM_SWEEP_DIR CORNER

Reads every mismatch sample of CORNER from the signoff values.csv of the
calibrate run and from the sample folders of the trim_sweep run, and prints
the sample count, the RMS and largest untrimmed offset, the largest residual
and feedthroughs (% FS), the largest DAC step (% FS) and the trim code range.
"""

import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.whamult_measure import MeasureError  # noqa: E402

CALIBRATE_ROWS  = ("untrimmed_offset", "residual_offset", "feedthrough_x", "feedthrough_y",
                   "trim_code_inside")
STEP_FIGURE     = "dac_step_max_pct"
STEP_LOG        = "post.log"
MINIMUM_SAMPLES = 8
FIGURE_LINE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
SAMPLE_NUMBER   = re.compile(r"[1-9][0-9]*")


def magnitude(word, where):
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: value {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{where}: value {word!r} is not a finite magnitude")
    return value


# ---------------------------------------------------------------- calibrate run

def calibrate_samples(path, corner):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")

    rows = {row: {} for row in CALIBRATE_ROWS}
    prefix = f"{corner} sample "
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for record in reader:
            row, where = record["row"], record["where"] or ""
            if row not in rows or not where.startswith(prefix):
                continue
            number = where[len(prefix):]
            if not SAMPLE_NUMBER.fullmatch(number):
                raise MeasureError(f"{path}: {row}: sample {where!r}")
            sample = int(number)
            if sample in rows[row]:
                raise MeasureError(f"{path}: {row}: {where} given twice")
            rows[row][sample] = magnitude(record["value"], f"{path}: {row}: {where}")

    for row, values in rows.items():
        if len(values) < MINIMUM_SAMPLES:
            raise MeasureError(f"{path}: {len(values)} samples of {row} at {corner}, "
                               f"at least {MINIMUM_SAMPLES} needed")
    first = CALIBRATE_ROWS[0]
    for row, values in rows.items():
        if set(values) != set(rows[first]):
            raise MeasureError(f"{path}: samples of {row} and {first} at {corner} differ: "
                               f"{describe(set(values) ^ set(rows[first]))}")
    return rows


def describe(samples):
    return ", ".join(str(sample) for sample in sorted(samples))


# ---------------------------------------------------------------- trim_sweep run

def step_from_log(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    value = None
    for line, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(text)
        if not match or match.group(1) != STEP_FIGURE:
            continue
        if value is not None:
            raise MeasureError(f"{path}:{line}: {STEP_FIGURE} given twice")
        value = magnitude(match.group(2).strip(), f"{path}:{line}: {STEP_FIGURE}")
    if value is None:
        raise MeasureError(f"{path}: no {STEP_FIGURE}")
    return value


# The sweep keeps one folder a run (CORNER for the nominal run, CORNER_sample_N
# for each sample), and values.csv holds only the nominal step, so the
# per-sample figure is read from each sample's own post.log.
def sweep_steps(folder, corner, samples):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no trim_sweep run folder")

    prefix = f"{corner}_sample_"
    found = set()
    for entry in folder.iterdir():
        if not entry.name.startswith(prefix):
            continue
        number = entry.name[len(prefix):]
        if not SAMPLE_NUMBER.fullmatch(number):
            raise MeasureError(f"{entry}: not a sample folder")
        found.add(int(number))

    missing = set(samples) - found
    if missing:
        raise MeasureError(f"{folder}: no folder for sample {describe(missing)} at {corner}")
    extra = found - set(samples)
    if extra:
        raise MeasureError(f"{folder}: sample {describe(extra)} at {corner} "
                           f"is not in the calibrate run")
    return {sample: step_from_log(folder / f"{prefix}{sample}" / STEP_LOG)
            for sample in sorted(samples)}


# ---------------------------------------------------------------- figures

# The figure is a magnitude, so the spread about zero is taken as the RMS.
def offset_spread(values):
    rms = math.sqrt(sum(value * value for value in values) / len(values))
    return {"samples": len(values), "untrimmed_rms_pct": rms,
            "untrimmed_max_pct": max(values)}


def sample_report(calibrate, sweep, corner):
    rows = calibrate_samples(calibrate, corner)
    steps = sweep_steps(sweep, corner, rows["untrimmed_offset"])
    values = {row: list(samples.values()) for row, samples in rows.items()}

    figures = offset_spread(values["untrimmed_offset"])
    figures.update({
        "residual_max_pct":      max(values["residual_offset"]),
        "feedthrough_x_max_pct": max(values["feedthrough_x"]),
        "feedthrough_y_max_pct": max(values["feedthrough_y"]),
        "dac_step_max_pct":      max(steps.values()),
        "code_min":              min(values["trim_code_inside"]),
        "code_max":              max(values["trim_code_inside"]),
    })
    return figures


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    try:
        figures = sample_report(argv[1], argv[2], argv[3])
    except MeasureError as error:
        sys.exit(f"offset_sigma: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_sigma.py  offset and trim spread of a mismatch run
# ---------------------------------------------------------------------------
"""Usage: offset_sigma.py VALUES_CSV [VALUES_CSV ...] CORNER

Reads every mismatch sample of CORNER from the signoff values.csv files of
the calibrate and trim_sweep runs and prints the sample count, the RMS and
largest untrimmed offset, the largest residual and feedthroughs (% FS), the
largest DAC step (% FS) and the trim code range.
"""

import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.whamult_measure import MeasureError  # noqa: E402

ROW = "untrimmed_offset"
MINIMUM_SAMPLES = 8


def untrimmed_offsets(path, corner):
    return sample_values(path, corner, ROW)


def sample_values(paths, corner, row):
    paths = [Path(path) for path in (paths if isinstance(paths, (list, tuple)) else [paths])]
    values = []
    for path in paths:
        values += file_values(path, corner, row)
    if len(values) < MINIMUM_SAMPLES:
        raise MeasureError(f"{', '.join(map(str, paths))}: {len(values)} samples of {row} "
                           f"at {corner}, at least {MINIMUM_SAMPLES} needed")
    return values


def file_values(path, corner, row):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        values = []
        for record in reader:
            if record["row"] != row or not record["where"].startswith(f"{corner} sample "):
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {record['where']}: value {record['value']!r}")
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}: {record['where']}: value {value!r}")
            values.append(value)
    return values


# The figure is a magnitude, so the spread about zero is taken as the RMS.
def offset_spread(values):
    rms = math.sqrt(sum(value * value for value in values) / len(values))
    return {"samples": len(values), "untrimmed_rms_pct": rms,
            "untrimmed_max_pct": max(values)}


# Every row must hold the same samples, so a run that lost some is refused.
def sample_report(paths, corner):
    rows = {name: sample_values(paths, corner, name) for name in
            ("untrimmed_offset", "residual_offset", "feedthrough_x", "feedthrough_y",
             "trim_code_inside", "dac_step_largest")}
    counts = {name: len(values) for name, values in rows.items()}
    if len(set(counts.values())) != 1:
        raise MeasureError(f"unequal sample counts at {corner}: {counts}")
    figures = offset_spread(rows["untrimmed_offset"])
    figures.update({
        "residual_max_pct": max(rows["residual_offset"]),
        "feedthrough_x_max_pct": max(rows["feedthrough_x"]),
        "feedthrough_y_max_pct": max(rows["feedthrough_y"]),
        "dac_step_max_pct": max(rows["dac_step_largest"]),
        "code_min": min(rows["trim_code_inside"]),
        "code_max": max(rows["trim_code_inside"]),
    })
    return figures


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    try:
        figures = sample_report(argv[1:-1], argv[-1])
    except MeasureError as error:
        sys.exit(f"offset_sigma: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

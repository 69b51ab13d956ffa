#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_sigma.py  untrimmed offset spread of a mismatch run
# ---------------------------------------------------------------------------
"""Usage: offset_sigma.py VALUES_CSV CORNER

Reads the untrimmed_offset row of every mismatch sample of CORNER from a
signoff values.csv and prints the sample count, the RMS and the largest
value, in % FS.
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
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        values = []
        for record in reader:
            if record["row"] != ROW or not record["where"].startswith(f"{corner} sample "):
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {record['where']}: value {record['value']!r}")
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}: {record['where']}: value {value!r}")
            values.append(value)
    if len(values) < MINIMUM_SAMPLES:
        raise MeasureError(f"{path}: {len(values)} samples of {ROW} at {corner}, "
                           f"at least {MINIMUM_SAMPLES} needed")
    return values


# The figure is a magnitude, so the spread about zero is taken as the RMS.
def offset_spread(values):
    rms = math.sqrt(sum(value * value for value in values) / len(values))
    return {"samples": len(values), "untrimmed_rms_pct": rms,
            "untrimmed_max_pct": max(values)}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        figures = offset_spread(untrimmed_offsets(argv[1], argv[2]))
    except MeasureError as error:
        sys.exit(f"offset_sigma: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

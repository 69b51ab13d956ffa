#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_split.py  output offset sensitivity by device
# ---------------------------------------------------------------------------
"""Usage: offset_split.py devices LISTING SCRIPT PREFIX [PREFIX ...]
       offset_split.py table SPLIT [SPLIT ...]

devices writes the ngspice script that sets $devices to every MOSFET of the
expanded listing under each instance PREFIX (for example xdut.xcore).
table prints one line a device with its sensitivity in each SPLIT file of the
offset_split bench, largest magnitude first.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.whamult_measure import MeasureError  # noqa: E402

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)")
DEVICE_NAME  = re.compile(r"^m(\.[a-z0-9_]+){2,}$")
KIT_DEVICE   = "msky130_fd_pr__"
UNIT         = "mV/mV"


# ---------------------------------------------------------------- device list

def listed_devices(listing, prefixes):
    listing = Path(listing)
    if not listing.is_file():
        raise MeasureError(f"{listing}: missing")
    if not prefixes:
        raise MeasureError("no instance prefix given")
    names = [match.group(1).lower() for match in map(LISTING_LINE.match, listing.read_text().splitlines())
             if match]

    devices = []
    for prefix in prefixes:
        stem = f"m.{prefix.lower().strip('.')}."
        found = [name for name in names if name.startswith(stem)]
        if not found:
            raise MeasureError(f"{listing}: no MOSFET under {prefix}")
        devices += found

    repeated = sorted({name for name in devices if devices.count(name) > 1})
    if repeated:
        raise MeasureError(f"{listing}: listed more than once: {', '.join(repeated)}")
    return devices


# ngspice reads a file that begins with *ng_script as commands, not as a new circuit.
def device_script(devices):
    return "*ng_script\nset devices = ( " + " ".join(devices) + " )\n"


# ---------------------------------------------------------------- split files

# m.xdut.xcore.xpxb.msky130_fd_pr__pfet_01v8_lvt is XCORE.XPXB: the bench's
# instance and the kit's inner device are dropped.
def device_label(name):
    if not DEVICE_NAME.match(name):
        raise MeasureError(f"device name {name!r}")
    parts = name.split(".")[2:]
    if len(parts) > 1 and parts[-1].startswith(KIT_DEVICE):
        parts = parts[:-1]
    return ".".join(parts).upper()


def read_split(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    temperature = None
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: value {fields[1]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value {fields[1]!r}")

        if fields[0] == "temp":
            if temperature is not None:
                raise MeasureError(f"{path}:{number}: second temperature")
            temperature = value
            continue
        try:
            label = device_label(fields[0])
        except MeasureError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if label in values:
            raise MeasureError(f"{path}:{number}: {label} repeated")
        values[label] = value

    if temperature is None:
        raise MeasureError(f"{path}: no temperature")
    if not values:
        raise MeasureError(f"{path}: no device")
    return temperature, values


# ---------------------------------------------------------------- table

def split_table(paths):
    if not paths:
        raise MeasureError("no split file given")
    columns = sorted((read_split(path) + (path,) for path in paths), key=lambda column: column[0])

    temperatures = [column[0] for column in columns]
    if len(set(temperatures)) != len(temperatures):
        raise MeasureError("two split files at one temperature")
    devices = set(columns[0][1])
    for temperature, values, path in columns[1:]:
        if set(values) != devices:
            odd = sorted(devices.symmetric_difference(values))
            raise MeasureError(f"{path}: devices differ from {columns[0][2]}: {', '.join(odd)}")

    rows = [(device, [values[device] for _, values, _ in columns]) for device in devices]
    rows.sort(key=lambda row: (-max(abs(value) for value in row[1]), row[0]))
    return temperatures, rows


def render(temperatures, rows):
    width = max(len("Device"), *(len(device) for device, _ in rows))
    heads = [f"{temperature:g} C" for temperature in temperatures]
    lines = [f"{'Device':<{width}}" + "".join(f"{head:>10}" for head in heads) + f"  ({UNIT})"]
    for device, values in rows:
        lines.append(f"{device:<{width}}" + "".join(f"{value:>+10.3f}" for value in values))
    return "\n".join(lines)


# ---------------------------------------------------------------- main

def main(argv):
    if len(argv) >= 4 and argv[0] == "devices":
        Path(argv[2]).unlink(missing_ok=True)
        devices = listed_devices(argv[1], argv[3:])
        Path(argv[2]).write_text(device_script(devices))
        print(f"offset_split: {len(devices)} devices")
    elif len(argv) >= 2 and argv[0] == "table":
        print(render(*split_table(argv[1:])))
    else:
        raise MeasureError(__doc__.strip())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"offset_split: {error}")

# ---------------------------------------------------------------------------
# test_offset_split.py  tests of the offset split by device
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset_split"
sys.path.insert(0, str(ROOT))

from tools.offset_split import (device_label, device_script, listed_devices,  # noqa: E402
                                read_split, render, split_table)
from tools.whamult_measure import MeasureError  # noqa: E402

COLD, HOT = CASES / "tt_cold.txt", CASES / "tt_hot.txt"
PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8_lvt"


def split_file(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# ---------------------------------------------------------------- device list

def test_devices_under_each_prefix_in_listing_order():
    devices = listed_devices(CASES / "expanded.txt", ["xdut.xcore", "xdut.xload"])
    assert devices == [
        f"m.xdut.xcore.xm1a.{NFET}",
        f"m.xdut.xcore.xpxb.{PFET}",
        f"m.xdut.xload.xpt1.{PFET}",
        f"m.xdut.xload.xnsp.{NFET}",
    ]


def test_device_script_sets_one_list():
    script = device_script([f"m.xdut.xcore.xm1a.{NFET}", f"m.xdut.xcore.xpxb.{PFET}"])
    assert script.splitlines() == [
        "*ng_script",
        f"set devices = ( m.xdut.xcore.xm1a.{NFET} m.xdut.xcore.xpxb.{PFET} )",
    ]


def test_devices_command_writes_script(tmp_path):
    script = tmp_path / "devices.cir"
    subprocess.run([sys.executable, ROOT / "tools" / "offset_split.py", "devices",
                    CASES / "expanded.txt", script, "xdut.xload"], check=True, capture_output=True)
    assert script.read_text() == device_script([f"m.xdut.xload.xpt1.{PFET}", f"m.xdut.xload.xnsp.{NFET}"])


@pytest.mark.parametrize("prefixes", [["xdut.xcore", "xdut.xbias"], ["xdut.xcor"], []])
def test_prefix_without_devices_fails(prefixes):
    with pytest.raises(MeasureError):
        listed_devices(CASES / "expanded.txt", prefixes)


def test_repeated_listing_line_fails(tmp_path):
    listing = tmp_path / "expanded.txt"
    lines = (CASES / "expanded.txt").read_text().splitlines()
    listing.write_text("\n".join(lines + [line for line in lines if "xcore.xpxb" in line]) + "\n")
    with pytest.raises(MeasureError, match="more than once"):
        listed_devices(listing, ["xdut.xcore"])


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasureError):
        listed_devices(tmp_path / "expanded.txt", ["xdut.xcore"])


def test_failed_list_leaves_no_script(tmp_path):
    script = tmp_path / "devices.cir"
    script.write_text("*ng_script\nset devices = ( stale )\n")
    result = subprocess.run([sys.executable, ROOT / "tools" / "offset_split.py", "devices",
                             CASES / "expanded.txt", script, "xdut.xbias"], capture_output=True)
    assert result.returncode != 0
    assert not script.exists()


# ---------------------------------------------------------------- split files

@pytest.mark.parametrize("name, label", [
    (f"m.xdut.xcore.xpxb.{PFET}", "XCORE.XPXB"),
    (f"m.xdut.xload.xnsp.{NFET}", "XLOAD.XNSP"),
    ("m.xdut.xcore.m7", "XCORE.M7"),
])
def test_device_label(name, label):
    assert device_label(name) == label


def test_known_split():
    temperatures, rows = split_table([HOT, COLD])
    assert temperatures == [-40, 125]
    values = dict(rows)
    assert values["XCORE.XPXB"] == [28.5123, 17.3991]
    assert values["XCORE.XPOB"] == [-12.7221, -7.9351]
    assert values["XCORE.XM1A"] == [-1.81284, -3.25]


def test_sorted_by_larger_magnitude_at_either_temperature():
    _, rows = split_table([COLD, HOT])
    assert [device for device, _ in rows] == [
        "XCORE.XPXB", "XCORE.XPXA", "XLOAD.XNSP", "XCORE.XPOB", "XCORE.XM1A", "XLOAD.XP1"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sort_in_both_orders(tmp_path, order):
    lines = [f"m.xdut.xcore.xpa.{PFET} 2.5", f"m.xdut.xcore.xpb.{PFET} -7.5"]
    cold = split_file(tmp_path, "cold.txt", ["temp -40"] + [lines[index] for index in order])
    hot = split_file(tmp_path, "hot.txt", ["temp 125"] + [lines[index] for index in reversed(order)])
    _, rows = split_table([cold, hot])
    assert rows == [("XCORE.XPB", [-7.5, -7.5]), ("XCORE.XPA", [2.5, 2.5])]


def test_render_is_signed_and_aligned():
    text = render(*split_table([COLD, HOT])).splitlines()
    assert text[0].split() == ["Device", "-40", "C", "125", "C", "(mV/mV)"]
    assert text[1].split() == ["XCORE.XPXB", "+28.512", "+17.399"]
    assert text[4].split() == ["XCORE.XPOB", "-12.722", "-7.935"]
    assert len({len(line) for line in text[1:]}) == 1


def test_table_command_prints_rows():
    result = subprocess.run([sys.executable, ROOT / "tools" / "offset_split.py", "table", COLD, HOT],
                            check=True, capture_output=True, text=True)
    assert result.stdout.splitlines()[1].split() == ["XCORE.XPXB", "+28.512", "+17.399"]


GOOD = ["temp -40", f"m.xdut.xcore.xpxb.{PFET} 28.5", f"m.xdut.xcore.xpxa.{PFET} -28.5"]


@pytest.mark.parametrize("lines", [
    [],
    GOOD[:1],
    GOOD[1:],
    GOOD + ["temp 125"],
    GOOD + [f"m.xdut.xcore.xpxb.{PFET} 28.5"],
    GOOD + [f"m.xdut.xcore.xpob.{PFET} nan"],
    GOOD + [f"m.xdut.xcore.xpob.{PFET} inf"],
    GOOD + [f"m.xdut.xcore.xpob.{PFET} 1.2e"],
    GOOD + [f"m.xdut.xcore.xpob.{PFET}"],
    GOOD + [f"m.xdut.xcore.xpob.{PFET} 1.0 mV"],
    GOOD + ["xcore.xpob 1.0"],
    GOOD + ["m.xdut 1.0"],
])
def test_garbled_split_fails(tmp_path, lines):
    with pytest.raises(MeasureError):
        read_split(split_file(tmp_path, "split.txt", lines))


def test_missing_split_fails(tmp_path):
    with pytest.raises(MeasureError):
        split_table([COLD, tmp_path / "offset_split.txt"])
    with pytest.raises(MeasureError):
        split_table([])


def test_device_missing_at_one_temperature_fails(tmp_path):
    hot = split_file(tmp_path, "hot.txt", [line for line in HOT.read_text().splitlines() if "xpob" not in line])
    with pytest.raises(MeasureError, match="XCORE.XPOB"):
        split_table([COLD, hot])


def test_two_files_at_one_temperature_fail(tmp_path):
    copy = split_file(tmp_path, "cold.txt", COLD.read_text().splitlines())
    with pytest.raises(MeasureError):
        split_table([COLD, copy])


def test_table_command_fails_on_garbled_file(tmp_path):
    bad = split_file(tmp_path, "hot.txt", ["temp 125", f"m.xdut.xcore.xpxb.{PFET} nan"])
    result = subprocess.run([sys.executable, ROOT / "tools" / "offset_split.py", "table", COLD, bad],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""

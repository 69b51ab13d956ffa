# ---------------------------------------------------------------------------
# test_crossings_table.py  tests of the transfer table over the crossings
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT))

from tools.crossings_table import crossing_report, read_limits, render  # noqa: E402
from tools.whamult_measure import MeasureError  # noqa: E402

FS, TT, FF = "fs_1v7_hot_low", "tt_1v9_cold_high", "ff_1v9_hot_low"


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "recorded")
    return tmp_path / "recorded"


def log(recorded, crossing, name):
    return recorded / f"transfer_{crossing}" / "spec" / "transfer" / crossing / name


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- limits

def test_limits_from_the_configuration():
    limits = read_limits()
    assert limits["fullscale_mv"] == (400, None)
    assert limits["linearity_x_pct"] == (None, 2)
    assert limits["linearity_y_pct"] == (None, 2)
    assert limits["headroom_min_mv"] == (50, None)
    assert "cm_error_mv" not in limits


def test_configuration_without_a_limit_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "fullscale"\nfigure = "transfer.fullscale_mv"\nmin = 400\n')
    with pytest.raises(MeasureError, match="linearity_x_pct"):
        read_limits(config)


# ---------------------------------------------------------------- known answer

def test_known_answer():
    report = crossing_report(CASES, [FS, TT, FF])
    assert report["runs"][FS] == pytest.approx({
        "fullscale_mv": 361.436, "linearity_x_pct": 0.977299, "linearity_y_pct": 0.0549064,
        "headroom_min_mv": 10.9011, "cm_error_mv": 14.3334})
    assert report["views"] == {FS: "extracted", TT: "extracted", FF: "schematic"}
    assert [(crossing, heading) for crossing, heading, _, _ in report["misses"]] == [
        (FS, "Full scale"), (FS, "Headroom"), (FF, "Linearity x")]

    text = render(report, "build/recorded", [FS, TT, FF])
    rows = {line.split()[0]: line.split() for line in text.splitlines()
            if line.split() and line.split()[0] in (FS, TT, FF) and len(line.split()) == 7}
    assert rows[FS][1:] == ["**361.4**", "0.98", "0.05", "**10.9**", "14.3", "extracted"]
    assert rows[TT][1:] == ["1186.1", "0.62", "0.74", "90.5", "17.4", "extracted"]
    assert rows[FF][1:] == ["512.3", "**2.41**", "1.52", "64.2", "9.8", "schematic"]
    assert "- fs_1v7_hot_low: headroom 10.9 mV, at least 50 mV" in text


def test_no_misses():
    text = render(crossing_report(CASES, [TT]), "build/recorded", [TT])
    assert "Every figure meets its limit." in text
    assert "**" not in text


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("crossings", [[FS, TT], [TT, FS]])
def test_worst_in_either_order(crossings):
    worst = crossing_report(CASES, crossings)["worst"]
    assert worst["fullscale_mv"] == (pytest.approx(361.436), FS)
    assert worst["linearity_x_pct"] == (pytest.approx(0.977299), FS)
    assert worst["linearity_y_pct"] == (pytest.approx(0.740978), TT)
    assert worst["headroom_min_mv"] == (pytest.approx(10.9011), FS)
    assert worst["cm_error_mv"] == (pytest.approx(17.4452), TT)


@pytest.mark.parametrize("crossings", [[FS, TT, FF], [FF, TT, FS]])
def test_worst_in_the_table(crossings):
    text = render(crossing_report(CASES, crossings), "build/recorded", crossings)
    assert "Full scale (mV)         361.4  fs_1v7_hot_low" in text
    assert "Linearity x (% FS)      2.41   ff_1v9_hot_low" in text
    assert "Linearity y (% FS)      1.52   ff_1v9_hot_low" in text
    assert "Common-mode error (mV)  17.4   tt_1v9_cold_high" in text


# ---------------------------------------------------------------- bad input

def test_missing_run_folder_fails():
    with pytest.raises(MeasureError, match="no run folder"):
        crossing_report(CASES, [FS, "ss_1v7_hot_low"])


@pytest.mark.parametrize("name, old", [
    ("run.log", "cm_error_mv = 14.3334\n"),
    ("run.log", "headroom_min_mv = 10.9011\n"),
    ("post.log", "linearity_y_pct = 0.0549064\n"),
])
def test_missing_figure_fails(tmp_path, name, old):
    recorded = copy_cases(tmp_path)
    edit(log(recorded, FS, name), old, "")
    with pytest.raises(MeasureError, match="no "):
        crossing_report(recorded, [TT, FS])


@pytest.mark.parametrize("name", ["run.log", "post.log", "cells.spice"])
def test_missing_log_fails(tmp_path, name):
    recorded = copy_cases(tmp_path)
    log(recorded, FS, name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        crossing_report(recorded, [FS])


@pytest.mark.parametrize("name, old, new", [
    ("post.log", "fullscale_mv = 361.436", "fullscale_mv = 361.4.36"),
    ("post.log", "fullscale_mv = 361.436", "fullscale_mv = "),
    ("run.log", "headroom_min_mv = 10.9011", "headroom_min_mv = nan"),
    ("run.log", "cm_error_mv = 14.3334", "cm_error_mv = 14.3334 mV"),
])
def test_garbled_figure_fails(tmp_path, name, old, new):
    recorded = copy_cases(tmp_path)
    edit(log(recorded, FS, name), old, new)
    with pytest.raises(MeasureError, match="not"):
        crossing_report(recorded, [FS])


@pytest.mark.parametrize("name", ["run.log", "post.log"])
def test_duplicate_figure_fails(tmp_path, name):
    recorded = copy_cases(tmp_path)
    path = log(recorded, FS, name)
    path.write_text(path.read_text() + "fullscale_mv = 361.436\n")
    with pytest.raises(MeasureError, match="twice"):
        crossing_report(recorded, [FS])


# ---------------------------------------------------------------- command line

def test_command_writes_the_table(tmp_path):
    out = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, "tools/crossings_table.py", str(out), str(CASES), FS, TT],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "**361.4**" in out.read_text()


def test_command_fails_on_a_run_without_figures(tmp_path):
    recorded = copy_cases(tmp_path)
    shutil.rmtree(recorded / f"transfer_{FS}" / "spec")
    out = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, "tools/crossings_table.py", str(out), str(recorded), FS],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "gave no figures" in result.stderr
    assert not out.exists()

# -----------------------------------------------------------------------------
# test_measure.py  Tests of the whamult measurements and post scripts
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from tools import whamult_measure as measure
from tools.whamult_measure import MeasureError


# ---------------------------------------------------------------- helpers

def write_table(path, names, *columns):
    rows = "".join(" ".join(f"{value: .8e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows)
    return path


def write_sweep(path, output, rows=101, falling=False):
    swept = np.linspace(-0.25, 0.25, rows)
    if falling:
        swept = swept[::-1]
    return write_table(path, ["v-sweep", "vout"], swept, output(swept))


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run_script(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, f"benches/{name}_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------- linearity

def cubic_deviation(rows, cubic):
    """Endpoint deviation of cubic * x**3 from its least-squares line on the grid."""
    swept = np.linspace(-0.25, 0.25, rows)
    slope = np.sum(swept**4) / np.sum(swept**2)
    return cubic * (0.25**3 - slope * 0.25)


@pytest.mark.parametrize("falling", [False, True])
def test_line_with_offset(tmp_path, falling):
    path = write_sweep(tmp_path / "sweep.txt", lambda x: 1.7 * x + 0.01, falling=falling)
    swept, output = measure.read_sweep(path)
    assert measure.value_at(swept, output, 0.25) == pytest.approx(0.435, abs=1e-9)
    assert measure.value_at(swept, output, -0.25) == pytest.approx(-0.415, abs=1e-9)
    assert measure.linearity_pct(swept, output, 0.435) < 1e-9


@pytest.mark.parametrize("cubic", [0.8, -0.8])
def test_cubic_linearity(tmp_path, cubic):
    results = []
    for falling in (False, True):
        path = write_sweep(tmp_path / "sweep.txt", lambda x: 1.6 * x + cubic * x**3 - 0.02, falling=falling)
        results.append(measure.linearity_pct(*measure.read_sweep(path), -0.4))
    expected = abs(cubic_deviation(101, cubic)) / 0.4 * 100
    assert results[0] == pytest.approx(expected, rel=1e-6)
    assert results[1] == pytest.approx(results[0], rel=1e-12)
    assert expected == pytest.approx(0.4 * 0.8 * 0.25**3 / 0.4 * 100, rel=0.05)


def test_value_at_extends_within_cover():
    swept = np.array([-0.2495, 0.0, 0.2495])
    assert measure.value_at(swept, 2 * swept, 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.value_at(swept, 2 * swept, 0.252)


# ---------------------------------------------------------------- transfer

def write_transfer(folder, cubic_yp=0.0, cubic_yn=0.0, cubic_xp=0.0, cubic_xn=0.0, gain=8.0,
                   offset=0.0, feedthrough=0.0):
    # offset + feedthrough * x + gain * x * y, with a cubic term of its own in each sweep
    folder.mkdir(exist_ok=True)
    write_sweep(folder / "sweep_x_yp.txt", lambda x: offset + feedthrough * x + gain * 0.25 * x + cubic_yp * x**3)
    write_sweep(folder / "sweep_x_yn.txt", lambda x: offset + feedthrough * x - gain * 0.25 * x + cubic_yn * x**3,
                falling=True)
    write_sweep(folder / "sweep_y_xp.txt", lambda y: offset + feedthrough * 0.25 + gain * 0.25 * y + cubic_xp * y**3,
                falling=True)
    write_sweep(folder / "sweep_y_xn.txt", lambda y: offset - feedthrough * 0.25 - gain * 0.25 * y + cubic_xn * y**3)
    (folder / "rest.txt").write_text(f"rest {offset:.8e}\n")
    return folder


@pytest.mark.parametrize("larger", ["first", "second"])
def test_transfer_worst_file(tmp_path, larger):
    big, small = (0.4, 0.2) if larger == "first" else (0.2, 0.4)
    folder = write_transfer(tmp_path / "run", cubic_yp=big, cubic_yn=-small, cubic_xp=small, cubic_xn=big)
    figures = measure.transfer_figures(folder)

    # the gain part averages the cubic terms of the two x sweeps
    fullscale = 0.5 + 0.3 * 0.25**3 if larger == "first" else 0.5 + 0.2 * 0.25**3
    expected = cubic_deviation(101, 0.4) / fullscale * 100
    assert figures["fullscale_mv"] == pytest.approx(fullscale * 1000, rel=1e-9)
    assert figures["linearity_x_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["linearity_y_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_transfer_fullscale_without_offset(tmp_path, offset):
    figures = measure.transfer_figures(write_transfer(tmp_path / "run", cubic_yp=0.4, cubic_xp=0.4, offset=offset))

    # the reading at the reset code would be 550 or 450 mV
    assert figures["fullscale_rest_mv"] == pytest.approx(500 + 0.4 * 0.25**3 * 1000, rel=1e-9)
    assert figures["fullscale_gain_mv"] == pytest.approx(500 + 0.2 * 0.25**3 * 1000, rel=1e-9)
    assert figures["fullscale_mv"] == pytest.approx(figures["fullscale_gain_mv"], rel=1e-12)
    expected = cubic_deviation(101, 0.4) / (0.5 + 0.2 * 0.25**3) * 100
    assert figures["linearity_x_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("feedthrough, smaller", [(0.04, "gain"), (-0.04, "rest")])
def test_transfer_fullscale_smaller_part(tmp_path, feedthrough, smaller):
    folder = write_transfer(tmp_path / "run", cubic_yp=0.4, cubic_xp=0.4, offset=0.03, feedthrough=feedthrough)
    figures = measure.transfer_figures(folder)
    assert figures["fullscale_rest_mv"] == pytest.approx(500 + feedthrough * 250 + 0.4 * 0.25**3 * 1000,
                                                         rel=1e-9)
    assert figures["fullscale_gain_mv"] == pytest.approx(500 + 0.2 * 0.25**3 * 1000, rel=1e-9)
    fullscale = figures[f"fullscale_{smaller}_mv"]
    assert fullscale == min(figures["fullscale_rest_mv"], figures["fullscale_gain_mv"])
    assert figures["fullscale_mv"] == fullscale
    expected = cubic_deviation(101, 0.4) / (fullscale / 1000) * 100
    assert figures["linearity_x_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["linearity_y_pct"] == pytest.approx(expected, rel=1e-6)


def test_transfer_negative_fullscale(tmp_path):
    figures = measure.transfer_figures(write_transfer(tmp_path / "run", cubic_yp=0.4, cubic_xp=0.4, gain=-8.0))
    assert figures["fullscale_rest_mv"] == pytest.approx(-500 + 0.4 * 0.25**3 * 1000, rel=1e-9)
    assert figures["fullscale_gain_mv"] == pytest.approx(-500 + 0.2 * 0.25**3 * 1000, rel=1e-9)
    assert figures["fullscale_mv"] == figures["fullscale_rest_mv"]
    assert figures["linearity_x_pct"] > 0


def test_transfer_fullscale_disagreement(tmp_path):
    folder = write_transfer(tmp_path / "run")
    write_sweep(folder / "sweep_y_xp.txt", lambda y: 1.97 * y)
    with pytest.raises(MeasureError, match="disagree"):
        measure.transfer_figures(folder)


def test_transfer_rest_beyond_fullscale(tmp_path):
    folder = write_transfer(tmp_path / "run")
    (folder / "rest.txt").write_text("rest 0.6\n")
    with pytest.raises(MeasureError, match="sign"):
        measure.transfer_figures(folder)


BAD_RESTS = {
    "empty": "",
    "no value": "rest\n",
    "two values": "rest 0.002 0.003\n",
    "garbled": "rest 0.0x02\n",
    "nan": "rest nan\n",
    "truncated": "rest 0.002",
    "unknown keyword": "offset 0.002\n",
    "twice": "rest 0.002\nrest 0.002\n",
    "binary": "rest \xff\xfe\n",
}


@pytest.mark.parametrize("case", BAD_RESTS)
def test_bad_rest_fails(tmp_path, case):
    folder = write_transfer(tmp_path / "run")
    (folder / "rest.txt").write_bytes(BAD_RESTS[case].encode("latin-1"))
    with pytest.raises(MeasureError):
        measure.transfer_figures(folder)


def test_missing_rest_fails(tmp_path):
    folder = write_transfer(tmp_path / "run")
    (folder / "rest.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.transfer_figures(folder)


# ---------------------------------------------------------------- bad sweeps

GOOD_SWEEP = "v-sweep vout\n" + "".join(f"{x:.4f} {2 * x:.4f}\n" for x in np.linspace(-0.25, 0.25, 11))

BAD_SWEEPS = {
    "empty": "",
    "header only": "v-sweep vout\n",
    "no header": GOOD_SWEEP.split("\n", 1)[1] + "0.3 0.6\n",
    "truncated": GOOD_SWEEP[:-8],
    "cut row": GOOD_SWEEP.rsplit(" ", 1)[0] + "\n",
    "garbled": GOOD_SWEEP.replace("0.1000 0.2000", "0.1000 0.2x00"),
    "nan": GOOD_SWEEP.replace("0.1000 0.2000", "0.1000 nan"),
    "three columns": "v-sweep v(in) v(out)\n" + "".join(f"{x:.4f} {x:.4f} {2 * x:.4f}\n"
                                                      for x in np.linspace(-0.25, 0.25, 11)),
    "blank inside": GOOD_SWEEP.replace("\n0.1000", "\n\n0.1000"),
    "short": "v-sweep vout\n" + "".join(f"{x:.4f} {2 * x:.4f}\n" for x in np.linspace(-0.25, 0.25, 10)),
    "duplicate row": GOOD_SWEEP.replace("0.1000 0.2000\n", "0.1000 0.2000\n0.1000 0.2000\n"),
    "not monotonic": GOOD_SWEEP.replace("0.1000 0.2000\n", "0.1000 0.2000\n0.0500 0.1000\n"),
    "narrow": GOOD_SWEEP.replace("0.2500 0.5000", "0.2480 0.4960"),
    "binary": "v-sweep vout\n\xff\xfe\n",
}


def test_good_sweep_reads(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(GOOD_SWEEP + "\n")
    assert len(measure.read_sweep(path)[0]) == 11


@pytest.mark.parametrize("case", BAD_SWEEPS)
def test_bad_sweep_fails(tmp_path, case):
    path = tmp_path / "sweep.txt"
    path.write_bytes(BAD_SWEEPS[case].encode("latin-1"))
    with pytest.raises(MeasureError):
        measure.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_sweep(tmp_path / "sweep.txt")


# ---------------------------------------------------------------- calibration

def edit_case(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("swap", [False, True])
def test_calibration_worst_picks(tmp_path, swap):
    folder = copy_case("calibrate", tmp_path)
    if swap:
        edit_case(folder, "points.txt", "point 0.25 0 0.004\npoint -0.25 0 -0.001",
                  "point 0.25 0 -0.001\npoint -0.25 0 0.004")
        edit_case(folder, "points.txt", "point 0 0.25 0.0005\npoint 0 -0.25 0.008",
                  "point 0 0.25 0.008\npoint 0 -0.25 0.0005")
        edit_case(folder, "points.txt", "0.25 -0.25 -0.49\n", "0.25 -0.25 -0.495\n")
        edit_case(folder, "points.txt", "-0.25 0.25 -0.505\n", "-0.25 0.25 -0.51\n")
        edit_case(folder, "codes.txt", "code second 35", "code second 30")
        edit_case(folder, "codes.txt", "code third 30", "code third 35")
        edit_case(folder, "codes.txt", "1.9005E-05", "1.902E-05")
        edit_case(folder, "codes.txt", "5.402E-05", "5.4005E-05")
    figures = measure.calibration_figures(folder)
    assert figures["feedthrough_x_pct"] == pytest.approx(0.6)
    assert figures["feedthrough_y_pct"] == pytest.approx(1.2)
    assert figures["total_error_pct"] == pytest.approx(2.0)
    assert figures["restart_code_change"] == 3
    assert figures["cal_cycles"] == 15


def test_calibration_signs(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "points.txt", "point 0 0 0.002", "point 0 0 -0.002")
    edit_case(folder, "points.txt", "untrimmed 0 0 0.03", "untrimmed 0 0 -0.03")
    figures = measure.calibration_figures(folder)
    assert figures["residual_offset_pct"] == pytest.approx(0.4)
    assert figures["untrimmed_offset_pct"] == pytest.approx(6.0)
    assert figures["feedthrough_x_pct"] == pytest.approx(1.2)
    assert figures["feedthrough_y_pct"] == pytest.approx(2.0)


def test_calibration_two_runs_only(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "codes.txt", "calibration third 6E-05 7.4E-05\ncode third 30\n", "")
    edit_case(folder, "codes.txt", "calibration recal 1.005E-04 1.155E-04\ncode recal 31\ndone_held recal 1\n", "")
    figures = measure.calibration_figures(folder)
    assert figures["restart_code_change"] == 2
    assert figures["cal_cycles"] == 15
    assert "recal_code_change" not in figures


@pytest.mark.parametrize("code, change", [("31", 2), ("36", 3), ("33", 0)])
def test_recal_code_change(tmp_path, code, change):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "codes.txt", "code recal 31", f"code recal {code}")
    figures = measure.calibration_figures(folder)
    assert figures["recal_code_change"] == change
    assert figures["restart_code_change"] == 3


def test_recal_kept_out_of_latency(tmp_path):
    # a longer RECAL search moves its own count only
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "codes.txt", "recal 1.005E-04 1.155E-04", "recal 1.005E-04 1.205E-04")
    figures = measure.calibration_figures(folder)
    assert figures["recal_cycles"] == 20
    assert figures["cal_cycles"] == 15


def test_recal_done_dropped(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "codes.txt", "done_held recal 1", "done_held recal 0")
    assert measure.calibration_figures(folder)["recal_done_drop"] == 1


def test_calibration_mismatch_points(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "points.txt", "point -0.25 -0.25 0.496\npoint 0.25 -0.25 -0.49\npoint -0.25 0.25 -0.505\n", "")
    figures = measure.calibration_figures(folder)
    assert "total_error_pct" not in figures
    assert figures["feedthrough_y_pct"] == pytest.approx(1.2)
    assert figures["residual_offset_pct"] == pytest.approx(0.4)


def test_cal_cycles_edge_delay(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "codes.txt", "5.402E-05", "5.4E-05")
    assert measure.calibration_figures(folder)["cal_cycles"] == 14


BAD_CALIBRATIONS = {
    "duplicate point": ("points.txt", "point 0 0 0.002\n", "point 0 0 0.002\npoint 0 0 0.002\n"),
    "missing point": ("points.txt", "point 0 -0.25 0.008\n", ""),
    "missing quadrant": ("points.txt", "point 0.25 -0.25 -0.49\n", ""),
    "missing fullscale": ("points.txt", "point 0.25 0.25 0.5\n", ""),
    "stray point": ("points.txt", "point 0 -0.25 0.008", "point 0.1 -0.25 0.008"),
    "no untrimmed": ("points.txt", "untrimmed 0 0 0.03\n", ""),
    "negative fullscale": ("points.txt", "point 0.25 0.25 0.5", "point 0.25 0.25 -0.5"),
    "garbled point": ("points.txt", "point 0 0 0.002", "point 0 0 0.0.02"),
    "truncated points": ("points.txt", "0 -0.25 0.008\n", "0 -0.25 0.0"),
    "no second code": ("codes.txt", "code second 35\n", ""),
    "duplicate code": ("codes.txt", "code third 30", "code first 30"),
    "code too large": ("codes.txt", "code second 35", "code second 64"),
    "fractional code": ("codes.txt", "code second 35", "code second 35.5"),
    "done before release": ("codes.txt", "first 5E-06 1.9005E-05", "first 5E-06 4E-06"),
    "no clock period": ("codes.txt", "clock_period 1E-06\n", ""),
    "time without code": ("codes.txt", "code third 30\n", ""),
    "unknown keyword": ("codes.txt", "clock_period", "clock_periods"),
    "recal without done_held": ("codes.txt", "done_held recal 1\n", ""),
    "done_held without recal": ("codes.txt", "calibration recal 1.005E-04 1.155E-04\ncode recal 31\n", ""),
    "done_held not 0 or 1": ("codes.txt", "done_held recal 1", "done_held recal 2"),
    "done_held of a first search": ("codes.txt", "done_held recal 1", "done_held first 1"),
    "done_held twice": ("codes.txt", "done_held recal 1", "done_held recal 1\ndone_held recal 1"),
    "unknown search": ("codes.txt", "code recal 31", "code again 31"),
    "missing neighbour": ("neighbours.txt", "neighbour 1 0.0045\n", ""),
    "duplicate neighbour": ("neighbours.txt", "neighbour -1 -0.0005", "neighbour 0 -0.0005"),
    "far neighbour": ("neighbours.txt", "neighbour 1 0.0045", "neighbour 2 0.0045"),
    "garbled neighbour": ("neighbours.txt", "neighbour 1 0.0045", "neighbour 1 0.00x45"),
    "truncated neighbours": ("neighbours.txt", "neighbour 1 0.0045\n", "neighbour 1"),
    "flat neighbours": ("neighbours.txt", "neighbour 1 0.0045", "neighbour 1 -0.0005"),
}


@pytest.mark.parametrize("case", BAD_CALIBRATIONS)
def test_bad_calibration_fails(tmp_path, case):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, *BAD_CALIBRATIONS[case])
    with pytest.raises(MeasureError):
        measure.calibration_figures(folder)


def write_neighbours(folder, at_code, step):
    (folder / "neighbours.txt").write_text("".join(
        f"neighbour {offset} {at_code + offset * step:.8f}\n" for offset in (0, -1, 1)))


def test_local_step_known(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    write_neighbours(folder, 0.001, 0.005)
    figures = measure.calibration_figures(folder)
    assert figures["dac_step_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["residual_steps"] == pytest.approx(0.4, rel=1e-6)
    assert figures["static_code"] == 35


@pytest.mark.parametrize("step, residual", [(0.0025, -0.4), (-0.0025, 0.4)])
def test_local_step_signs(tmp_path, step, residual):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "points.txt", "point 0 0 0.002", "point 0 0 -0.001")
    write_neighbours(folder, -0.001, step)
    figures = measure.calibration_figures(folder)
    assert figures["dac_step_pct"] == pytest.approx(math.copysign(0.5, step), rel=1e-6)
    assert figures["residual_steps"] == pytest.approx(residual, rel=1e-6)
    assert figures["static_code"] == 35


# The code in use (35) is two steps above zero, so the static code is two
# below it whichever way the DAC counts.
@pytest.mark.parametrize("step", [0.0025, -0.0025])
def test_static_code_two_steps_off(tmp_path, step):
    folder = copy_case("calibrate", tmp_path)
    write_neighbours(folder, 2.1 * step, step)
    figures = measure.calibration_figures(folder)
    assert figures["static_code"] == 33
    assert figures["search_static_diff_lsb"] == 0
    write_neighbours(folder, -2.1 * step, step)
    figures = measure.calibration_figures(folder)
    assert figures["static_code"] == 37
    assert figures["search_static_diff_lsb"] == 4


# ---------------------------------------------------------------- trim sweep

def write_trim_sweep(folder, step, jumps=None, fullscale=0.5):
    jumps = jumps or {}
    output = [step * (code - 31.5) + sum(extra for at, extra in jumps.items() if code >= at)
              for code in range(64)]
    (folder / "trim_sweep.txt").write_text("".join(f"{code} {value:.8f}\n" for code, value in enumerate(output)))
    (folder / "fullscale.txt").write_text(f"fullscale {fullscale}\n")


def test_dac_step_known(tmp_path):
    write_trim_sweep(tmp_path, 0.0025)
    figures = measure.trim_sweep_figures(tmp_path)
    assert figures["dac_step_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["dac_step_max_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["dac_dnl_max_lsb"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("step", [0.0025, -0.0025])
def test_dac_step_signs(tmp_path, step):
    write_trim_sweep(tmp_path, step, fullscale=0.25)
    figures = measure.trim_sweep_figures(tmp_path)
    assert figures["dac_step_pct"] == pytest.approx(math.copysign(1.0, step), rel=1e-6)
    assert figures["dac_step_max_pct"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("order", ["rising first", "falling first"])
def test_dac_step_max_picks_largest(tmp_path, order):
    jumps = {16: 0.002, 48: -0.0075} if order == "rising first" else {16: -0.0075, 48: 0.002}
    write_trim_sweep(tmp_path, 0.0025, jumps)
    figures = measure.trim_sweep_figures(tmp_path)
    mean = (0.0025 * 63 - 0.0055) / 63
    assert figures["dac_step_max_pct"] == pytest.approx(0.005 / 0.5 * 100, rel=1e-6)
    assert figures["dac_step_pct"] == pytest.approx(mean / 0.5 * 100, rel=1e-6)
    assert figures["dac_dnl_max_lsb"] == pytest.approx(0.005 / mean + 1, rel=1e-6)


def test_flat_trim_sweep_fails(tmp_path):
    write_trim_sweep(tmp_path, 0.0)
    with pytest.raises(MeasureError, match="does not move"):
        measure.trim_sweep_figures(tmp_path)


BAD_TRIM_SWEEPS = {
    "missing trim code": ("trim_sweep.txt", "\n50 0.08616\n", "\n"),
    "duplicate trim code": ("trim_sweep.txt", "\n50 0.08616\n", "\n50 0.08616\n50 0.08616\n"),
    "garbled trim value": ("trim_sweep.txt", "\n50 0.08616\n", "\n50 0.08x616\n"),
    "truncated trim sweep": ("trim_sweep.txt", "\n50 0.08616\n", "\n50\n"),
    "negative fullscale": ("fullscale.txt", "fullscale 0.5", "fullscale -0.5"),
    "garbled fullscale": ("fullscale.txt", "fullscale 0.5", "fullscale 0.5.0"),
    "no fullscale": ("fullscale.txt", "fullscale 0.5\n", "full 0.5\n"),
}


@pytest.mark.parametrize("case", BAD_TRIM_SWEEPS)
def test_bad_trim_sweep_fails(tmp_path, case):
    folder = copy_case("trim_sweep", tmp_path)
    edit_case(folder, *BAD_TRIM_SWEEPS[case])
    with pytest.raises(MeasureError):
        measure.trim_sweep_figures(folder)


# ---------------------------------------------------------------- settling

BAND = 2e-3   # a differential band for the settling-time tests


def exponential_record(tau_diff, tau_common, event=2e-6, end=40e-6, final=0.001):
    time = np.linspace(0, end, 4001)
    after = np.clip(time - event, 0, None)
    diff = final - 0.05 * np.exp(-after / tau_diff)
    common = 0.9 + 0.3 * np.exp(-after / tau_common)
    return time, diff, common


@pytest.mark.parametrize("taus", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_settling_exponential(taus):
    tau_diff, tau_common = taus
    time, diff, common = exponential_record(tau_diff, tau_common)
    expected = max(tau_diff * math.log(0.05 / BAND), tau_common * math.log(0.3 / 0.01))
    assert measure.settling_time(time, diff, common, 2e-6, BAND) == pytest.approx(expected, abs=2e-9)


def test_settling_band_is_given():
    time, diff, common = exponential_record(1e-6, 0.1e-6)
    assert measure.settling_time(time, diff, common, 2e-6, 5e-3) == pytest.approx(1e-6 * math.log(10), abs=2e-9)


def test_settling_already_inside():
    time, diff, common = exponential_record(1e-6, 1e-6)
    assert measure.settling_time(time, diff, common, 20e-6, BAND) == 0


def test_settling_not_shown():
    time, diff, common = exponential_record(1e-6, 1e-6, end=4e-6)
    with pytest.raises(MeasureError, match="not shown"):
        measure.settling_time(time, diff, common, 2e-6, BAND)


@pytest.mark.parametrize("event", [-1e-6, 41e-6])
def test_settling_event_outside(event):
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(*exponential_record(1e-6, 1e-6), event, BAND)


def test_step_band_under_half_a_step():
    assert 0 < measure.STEP_BAND < 0.5


def test_dac_step_known():
    assert measure.dac_step(-0.0605, 0.0655) == pytest.approx(0.002, rel=1e-12)


@pytest.mark.parametrize("low, high", [(0.01, 0.01), (0.0655, -0.0605)])
def test_dac_step_zero_or_reversed_fails(low, high):
    with pytest.raises(MeasureError, match="not positive"):
        measure.dac_step(low, high)


def test_window_mean_cancels_ringing():
    # trapezoidal-rule ringing of a capacitor's current around 0.3 uA
    time = np.arange(0, 8e-6 + 1e-12, 10e-9)
    current = 0.3e-6 + 6e-6 * (-1.0) ** np.arange(time.size)
    assert measure.window_mean(time, current, (4e-6, 7.9e-6)) == pytest.approx(0.3e-6, rel=1e-9)


def test_window_mean_ramp():
    time = np.linspace(0, 10e-6, 101)
    assert measure.window_mean(time, 1e-6 * time / 10e-6, (2e-6, 6e-6)) == pytest.approx(0.4e-6, rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-6, 5e-6), (5e-6, 11e-6), (5.01e-6, 5.05e-6)])
def test_window_mean_bad_window(window):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.window_mean(time, np.zeros_like(time), window)


def write_powerup(folder, taus, finals=None, standby=None):
    """Four records of exponential settling, two standby records, events at 2 us and 10 us."""
    finals = finals or {"000000": -0.0315, "111111": 0.0315}
    standby = standby or {"000000": 0.2e-6, "111111": 0.2e-6}
    for (which, code), tau in taus.items():
        time, diff, common = exponential_record(tau, tau, event=(2e-6 if which == "supply" else 10e-6),
                                                end=50e-6, final=finals[code])
        # the settling records carry a current the standby figure must not read
        supply = np.where(time < 10e-6, 5e-6, 200e-6)
        write_table(folder / f"settle_{which}_{code}.txt", ["time", "vdiff", "vcm", "isupply"],
                    time, diff, common, supply)
    for code in ("000000", "111111"):
        time = np.linspace(0, 10e-6, 101)
        write_table(folder / f"standby_{code}.txt", ["time", "vdiff", "vcm", "isupply"],
                    time, np.zeros_like(time), np.full_like(time, 0.06), np.full_like(time, standby[code]))
    (folder / "events.txt").write_text("supply 2E-06\nenable 1E-05\nstandby 5E-06 9.5E-06\n")


RECORDS = [(which, code) for which in ("supply", "enable") for code in ("000000", "111111")]


@pytest.mark.parametrize("slowest", RECORDS)
def test_powerup_worst_record(tmp_path, slowest):
    taus = {record: 1e-6 for record in RECORDS}
    taus[slowest] = 2e-6
    write_powerup(tmp_path, taus)
    figures = measure.powerup_figures(tmp_path)
    # step 1 mV, band 0.4 mV, 50 mV excursion
    assert figures["dac_step_supply_mv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["dac_step_enable_mv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(2 * math.log(0.05 / 0.4e-3), abs=0.01)
    assert figures["settle_us"] == figures["settle_{}_{}_us".format(*slowest)]
    for record in RECORDS:
        if record != slowest:
            assert figures["settle_{}_{}_us".format(*record)] == pytest.approx(math.log(0.05 / 0.4e-3), abs=0.01)


@pytest.mark.parametrize("larger", ["000000", "111111"])
def test_powerup_standby_worst(tmp_path, larger):
    standby = {"000000": 0.2e-6, "111111": 0.2e-6}
    standby[larger] = 0.7e-6
    write_powerup(tmp_path, {record: 1e-6 for record in RECORDS}, standby=standby)
    assert measure.powerup_figures(tmp_path)["standby_current_ua"] == pytest.approx(0.7, rel=1e-9)


def test_standby_not_settled_fails():
    time = np.linspace(0, 10e-6, 1001)
    supply = 1e-6 * np.exp(-time / 20e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.standby_current(time, supply, (4e-6, 9e-6))


def test_standby_settled_within_floor():
    # 0.2 nA of drift on a 3 nA current passes on the 1 nA floor
    time = np.linspace(0, 10e-6, 1001)
    supply = 3e-9 + 0.2e-9 * time / 10e-6
    assert measure.standby_current(time, supply, (4e-6, 9e-6)) == pytest.approx(3.13e-9, rel=1e-6)


def test_powerup_negative_standby_fails(tmp_path):
    write_powerup(tmp_path, {record: 1e-6 for record in RECORDS}, standby={"000000": -0.1e-6, "111111": 0.2e-6})
    with pytest.raises(MeasureError, match="negative"):
        measure.powerup_figures(tmp_path)


def test_powerup_case_uses_each_events_step():
    # the supply records settle later in the band of their own 2 mV step than
    # they would in the enable records' 3 mV one, and the enable 111111 record
    # would not settle before 50 us in the supply band
    figures = measure.powerup_figures(CASES / "powerup")
    assert figures["settle_supply_000000_us"] == pytest.approx(23.125, rel=1e-9)
    assert figures["settle_enable_111111_us"] == pytest.approx(9.0, rel=1e-9)
    assert figures["settle_enable_000000_us"] == pytest.approx(7.5, rel=1e-9)   # common mode last


@pytest.mark.parametrize("which", ["supply", "enable"])
def test_powerup_zero_step_fails(tmp_path, which):
    folder = copy_case("powerup", tmp_path)
    for code in ("000000", "111111"):
        path = folder / f"settle_{which}_{code}.txt"
        lines = path.read_text().splitlines(keepends=True)
        words = lines[-1].split()
        words[1] = "1.00000000e-03"
        lines[-1] = " " + "  ".join(words) + "\n"
        path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="not positive"):
        measure.powerup_figures(folder)


@pytest.mark.parametrize("which", ["supply", "enable"])
def test_powerup_codes_swapped_fails(tmp_path, which):
    folder = copy_case("powerup", tmp_path)
    low, high = (folder / f"settle_{which}_{code}.txt" for code in ("000000", "111111"))
    low_text, high_text = low.read_text(), high.read_text()
    low.write_text(high_text)
    high.write_text(low_text)
    with pytest.raises(MeasureError, match="not positive"):
        measure.powerup_figures(folder)


@pytest.mark.parametrize("name", ["settle_{}_{}.txt".format(*record) for record in RECORDS]
                         + ["standby_000000.txt", "standby_111111.txt"])
def test_powerup_missing_record_fails(tmp_path, name):
    folder = copy_case("powerup", tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.powerup_figures(folder)


def test_powerup_standby_from_its_own_record():
    # the enable records of the case read 0.9 uA with EN low, the standby records 0.45 and 0.6 uA
    assert measure.powerup_figures(CASES / "powerup")["standby_current_ua"] == pytest.approx(0.6, rel=1e-9)


BAD_POWERUPS = {
    "duplicate event": ("events.txt", lambda text: text + "enable 2E-05\n"),
    "missing event": ("events.txt", lambda text: text.replace("enable 2E-05\n", "")),
    "missing standby": ("events.txt", lambda text: text.replace("standby 5E-06 1.5E-05\n", "")),
    "event outside": ("events.txt", lambda text: text.replace("enable 2E-05", "enable 2E-04")),
    "standby one value": ("events.txt", lambda text: text.replace("standby 5E-06 1.5E-05", "standby 5E-06")),
    "standby reversed": ("events.txt", lambda text: text.replace("standby 5E-06 1.5E-05", "standby 1.5E-05 5E-06")),
    "standby after EN": ("events.txt", lambda text: text.replace("standby 5E-06 1.5E-05", "standby 5E-06 2.5E-05")),
    "standby garbled": ("events.txt", lambda text: text.replace("standby 5E-06", "standby 5E-06x")),
    "time reversed": ("settle_enable_000000.txt", lambda text: text.replace(" 1.00000000e-05 ", " 3.00000000e-06 ")),
    "truncated record": ("settle_supply_000000.txt", lambda text: text[:-8]),
    "garbled record": ("settle_supply_111111.txt", lambda text: text.replace(" 9.00000000e-01", " 9.00000000e-01x", 1)),
    "garbled current": ("standby_111111.txt", lambda text: text.replace(" 6.00000000e-07", " 6.0000000e-07e", 1)),
    "short standby": ("standby_000000.txt", lambda text: "\n".join(text.splitlines()[:9]) + "\n"),
    "standby three columns": ("standby_000000.txt", lambda text: text.replace("isupply", "")),
    "three columns": ("settle_enable_111111.txt", lambda text: text.replace("isupply", "")),
    "empty record": ("settle_enable_000000.txt", lambda text: ""),
}


@pytest.mark.parametrize("case", BAD_POWERUPS)
def test_bad_powerup_fails(tmp_path, case):
    folder = copy_case("powerup", tmp_path)
    name, change = BAD_POWERUPS[case]
    path = folder / name
    text = path.read_text()
    assert change(text) != text
    path.write_text(change(text))
    with pytest.raises(MeasureError):
        measure.powerup_figures(folder)


# ---------------------------------------------------------------- drift

def drift_output(step, null):
    return lambda code: step * (code - null)


def search_lines(temp, output):
    # the deck's search: a set bit raises the output, a trial below zero keeps it
    code, lines = 0, []
    for weight in (32, 16, 8, 4, 2, 1):
        trial = code + weight
        lines.append(f"search {temp} {trial} {output(trial):.9g}")
        if output(trial) < 0:
            code = trial
    if code == 0:
        lines.append(f"search {temp} 0 {output(0):.9g}")
    return lines


def write_drift(folder, outputs, fullscales, order=(-40, 125, 27)):
    best = {}
    lines = []
    for temp in order:
        tried = search_lines(temp, outputs[temp])
        lines += tried
        codes = [int(line.split()[2]) for line in tried]
        best[temp] = min(codes, key=lambda code: abs(outputs[temp](code)))
    for temp in (-40, 125):
        lines.append(f"fullscale {temp} {best[temp]} {outputs[temp](best[temp]) + fullscales[temp]:.9g}")
    for held in (-40, 125, 27):
        for end in (-40, 125):
            if held != end:
                lines.append(f"hold {held} {end} {best[held]} {outputs[end](best[held]):.9g}")
    (folder / "drift.txt").write_text("\n".join(lines) + "\n")
    return best


def test_drift_known(tmp_path):
    outputs = {-40: drift_output(0.006, 33.3), 125: drift_output(0.004, 31.8), 27: drift_output(0.005, 32.6)}
    best = write_drift(tmp_path, outputs, {-40: 1.0, 125: 0.5})
    assert best == {-40: 33, 125: 32, 27: 33}
    figures = measure.drift_figures(tmp_path)
    assert figures["drift_cold_hot_pct"] == pytest.approx(0.004 * 1.2 / 0.5 * 100, rel=1e-6)
    assert figures["drift_hot_cold_pct"] == pytest.approx(0.006 * 1.3 / 1.0 * 100, rel=1e-6)
    assert figures["drift_room_cold_pct"] == pytest.approx(0.006 * 0.3 / 1.0 * 100, rel=1e-6)
    assert figures["drift_room_hot_pct"] == pytest.approx(0.004 * 1.2 / 0.5 * 100, rel=1e-6)
    assert figures["residual_cold_pct"] == pytest.approx(0.006 * 0.3 * 100, rel=1e-6)
    assert figures["residual_hot_pct"] == pytest.approx(0.004 * 0.2 / 0.5 * 100, rel=1e-6)
    assert (figures["code_cold"], figures["code_hot"], figures["code_room"]) == (33, 32, 33)


@pytest.mark.parametrize("step", [0.005, -0.005])
def test_drift_magnitudes(tmp_path, step):
    # a falling output, as a reversed trim would give, still reads as a magnitude
    outputs = {temp: drift_output(step, 40.4) for temp in (-40, 125, 27)}
    (tmp_path / "drift.txt").write_text("".join(
        f"search {temp} {code} {outputs[temp](code):.9g}\n" for temp in (-40, 125, 27) for code in (40, 41))
        + "".join(f"fullscale {temp} 40 {outputs[temp](40) + 0.5:.9g}\n" for temp in (-40, 125))
        + "".join(f"hold {held} {end} 40 {outputs[end](40):.9g}\n"
                  for held, end in ((-40, 125), (125, -40), (27, -40), (27, 125))))
    figures = measure.drift_figures(tmp_path)
    assert figures["drift_cold_hot_pct"] == pytest.approx(0.005 * 0.4 / 0.5 * 100, rel=1e-6)
    assert figures["code_cold"] == 40


@pytest.mark.parametrize("order", [(-40, 125, 27), (27, 125, -40)])
def test_drift_best_code_either_order(tmp_path, order):
    outputs = {-40: drift_output(0.006, 20.45), 125: drift_output(0.004, 20.55), 27: drift_output(0.005, 20.5)}
    write_drift(tmp_path, outputs, {-40: 1.0, 125: 0.5}, order)
    figures = measure.drift_figures(tmp_path)
    assert (figures["code_cold"], figures["code_hot"]) == (20, 21)
    assert figures["drift_cold_hot_pct"] == pytest.approx(0.004 * 0.55 / 0.5 * 100, rel=1e-6)
    assert figures["drift_hot_cold_pct"] == pytest.approx(0.006 * 0.55 * 100, rel=1e-6)


BAD_DRIFTS = {
    "garbled output": ("search -40 32 ", "search -40 32 0.00x"),
    "unknown keyword": ("fullscale 125", "full 125"),
    "short hold": ("hold -40 125 ", "hold -40 "),
    "code out of range": ("search 125 32 ", "search 125 64 "),
    "fractional code": ("search 125 32 ", "search 125 32.5 "),
    "searched twice": ("search 125 16 ", "search 125 32 "),
    "no hold cold to hot": ("hold -40 125 ", "hold -40 -40 "),
    "hold at another code": ("hold -40 125 33", "hold -40 125 34"),
    "fullscale at another code": ("fullscale 125 32", "fullscale 125 33"),
    "no room search": ("search 27 ", "search 28 "),
}


@pytest.mark.parametrize("case", BAD_DRIFTS)
def test_bad_drift_fails(tmp_path, case):
    outputs = {-40: drift_output(0.006, 33.3), 125: drift_output(0.004, 31.8), 27: drift_output(0.005, 32.6)}
    write_drift(tmp_path, outputs, {-40: 1.0, 125: 0.5})
    old, new = BAD_DRIFTS[case]
    text = (tmp_path / "drift.txt").read_text()
    assert old in text, case
    (tmp_path / "drift.txt").write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        measure.drift_figures(tmp_path)


def test_drift_fullscale_not_positive(tmp_path):
    outputs = {temp: drift_output(0.005, 32.5) for temp in (-40, 125, 27)}
    write_drift(tmp_path, outputs, {-40: 1.0, 125: -0.5})
    with pytest.raises(MeasureError, match="not positive"):
        measure.drift_figures(tmp_path)


# ---------------------------------------------------------------- post scripts

@pytest.mark.parametrize("name", ["transfer", "calibrate", "powerup", "trim_sweep", "drift"])
def test_post_script_end_to_end(name):
    result = run_script(name, CASES / name)
    assert result.returncode == 0, result.stderr
    expected = parse_figures((CASES / name / "expected.txt").read_text())
    figures = parse_figures(result.stdout)
    assert list(figures) == list(expected)
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=1e-5), key


@pytest.mark.parametrize("name", ["transfer", "calibrate", "powerup", "trim_sweep", "drift"])
def test_post_script_fails_without_input(tmp_path, name):
    result = run_script(name, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_post_script_fails_on_bad_file(tmp_path):
    folder = copy_case("calibrate", tmp_path)
    edit_case(folder, "codes.txt", "code second 35", "code second")
    result = run_script("calibrate", folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_transfer_post_fails_without_rest(tmp_path):
    folder = copy_case("transfer", tmp_path)
    (folder / "rest.txt").unlink()
    result = run_script("transfer", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rest.txt: missing" in result.stderr

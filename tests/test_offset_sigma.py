# ---------------------------------------------------------------------------
# test_offset_sigma.py  tests of the offset and trim spread
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset_sigma"
TOOL = ROOT / "tools" / "offset_sigma.py"
sys.path.insert(0, str(ROOT))

from tools.offset_sigma import calibrate_samples, sample_report  # noqa: E402
from tools.whamult_measure import MeasureError  # noqa: E402

CORNER = "ss_cold"

# sum of squares of the eight untrimmed offsets is 75.8
KNOWN = {
    "samples":               8,
    "untrimmed_rms_pct":     math.sqrt(75.8 / 8),
    "untrimmed_max_pct":     5.6,
    "residual_max_pct":      0.31,
    "feedthrough_x_max_pct": 0.87,
    "feedthrough_y_max_pct": 0.89,
    "dac_step_max_pct":      0.66,
    "code_min":              23,
    "code_max":              41,
}


def copy_cases(tmp_path):
    shutil.copytree(CASES, tmp_path / "recorded")
    return tmp_path / "recorded" / "calibrate" / "values.csv", tmp_path / "recorded" / "trim_sweep"


def set_row(path, row, values):
    prefix = f"{row},{CORNER} sample "
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith(prefix):
            fields = line.split(",")
            fields[2] = str(values[int(fields[1].split()[-1]) - 1])
            line = ",".join(fields)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def post_log(sweep, sample):
    return sweep / f"{CORNER}_sample_{sample}" / "post.log"


def set_steps(sweep, values):
    for sample, value in enumerate(values, 1):
        post_log(sweep, sample).write_text(
            f"dac_step_pct = 0.5\ndac_step_max_pct = {value}\ndac_dnl_max_lsb = 0.09\n")


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# ---------------------------------------------------------------- known answer

# The nominal folder and the ff_hot rows and folder hold larger values, so
# reading either of them changes the answer.
def test_known_answer():
    figures = sample_report(CASES / "calibrate" / "values.csv", CASES / "trim_sweep", CORNER)
    assert list(figures) == list(KNOWN)
    assert figures == pytest.approx(KNOWN, rel=1e-9)


def test_tool_prints_figures():
    result = run_tool(CASES / "calibrate" / "values.csv", CASES / "trim_sweep", CORNER)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "samples = 8",
        "untrimmed_rms_pct = 3.07815",
        "untrimmed_max_pct = 5.6",
        "residual_max_pct = 0.31",
        "feedthrough_x_max_pct = 0.87",
        "feedthrough_y_max_pct = 0.89",
        "dac_step_max_pct = 0.66",
        "code_min = 23",
        "code_max = 41",
    ]


# ---------------------------------------------------------------- worst of unequal values

@pytest.mark.parametrize("values", [[0.9, 0.2, 0.3, 0.2, 0.3, 0.2, 0.3, 0.4],
                                    [0.4, 0.3, 0.2, 0.3, 0.2, 0.3, 0.2, 0.9]])
def test_largest_step_in_either_order(tmp_path, values):
    calibrate, sweep = copy_cases(tmp_path)
    set_steps(sweep, values)
    assert sample_report(calibrate, sweep, CORNER)["dac_step_max_pct"] == pytest.approx(0.9)


@pytest.mark.parametrize("row, figure", [
    ("untrimmed_offset", "untrimmed_max_pct"),
    ("residual_offset",  "residual_max_pct"),
    ("feedthrough_x",    "feedthrough_x_max_pct"),
    ("feedthrough_y",    "feedthrough_y_max_pct"),
])
@pytest.mark.parametrize("values", [[9, 1, 2, 1, 2, 1, 2, 3], [3, 2, 1, 2, 1, 2, 1, 9]])
def test_largest_calibrate_figure_in_either_order(tmp_path, row, figure, values):
    calibrate, sweep = copy_cases(tmp_path)
    set_row(calibrate, row, values)
    assert sample_report(calibrate, sweep, CORNER)[figure] == 9


@pytest.mark.parametrize("codes", [[12, 50, 30, 30, 30, 30, 30, 30],
                                   [30, 30, 30, 30, 30, 30, 50, 12]])
def test_code_range_in_either_order(tmp_path, codes):
    calibrate, sweep = copy_cases(tmp_path)
    set_row(calibrate, "trim_code_inside", codes)
    figures = sample_report(calibrate, sweep, CORNER)
    assert (figures["code_min"], figures["code_max"]) == (12, 50)


# ---------------------------------------------------------------- trim_sweep folder

def test_missing_sweep_folder_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    with pytest.raises(MeasureError, match="no trim_sweep run folder"):
        sample_report(calibrate, tmp_path / "none", CORNER)
    with pytest.raises(MeasureError, match="no trim_sweep run folder"):
        sample_report(calibrate, calibrate, CORNER)


def test_missing_sample_folder_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    shutil.rmtree(post_log(sweep, 3).parent)
    with pytest.raises(MeasureError, match="no folder for sample 3"):
        sample_report(calibrate, sweep, CORNER)


def test_missing_post_log_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    post_log(sweep, 5).unlink()
    with pytest.raises(MeasureError, match="ss_cold_sample_5/post.log: missing"):
        sample_report(calibrate, sweep, CORNER)


@pytest.mark.parametrize("text", [
    "dac_step_max_pct = 0.6.6\n",
    "dac_step_max_pct = \n",
    "dac_step_max_pct = 0.66 % FS\n",
    "dac_step_max_pct 0.66\n",
    "dac_step_max_pct = nan\n",
    "dac_step_max_pct = inf\n",
    "dac_step_max_pct = -0.66\n",
    "dac_step_max_pct = 0.66\ndac_step_max_pct = 0.66\n",
    "dac_step_pct = 0.61\n",
    "",
])
def test_garbled_post_log_fails(tmp_path, text):
    calibrate, sweep = copy_cases(tmp_path)
    post_log(sweep, 4).write_text(text)
    with pytest.raises(MeasureError, match="ss_cold_sample_4"):
        sample_report(calibrate, sweep, CORNER)


def test_sample_folder_not_in_calibrate_run_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    shutil.copytree(post_log(sweep, 1).parent, sweep / f"{CORNER}_sample_9")
    with pytest.raises(MeasureError, match="sample 9 at ss_cold is not in the calibrate run"):
        sample_report(calibrate, sweep, CORNER)


def test_garbled_sample_folder_name_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    (sweep / f"{CORNER}_sample_x").mkdir()
    with pytest.raises(MeasureError, match="not a sample folder"):
        sample_report(calibrate, sweep, CORNER)


# ---------------------------------------------------------------- calibrate values.csv

def test_calibrate_samples_by_number():
    rows = calibrate_samples(CASES / "calibrate" / "values.csv", CORNER)
    assert rows["untrimmed_offset"][2] == 5.6
    assert rows["trim_code_inside"][5] == 23
    assert all(set(values) == set(range(1, 9)) for values in rows.values())


def test_missing_calibrate_file_or_header_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        sample_report(tmp_path / "none.csv", sweep, CORNER)
    calibrate.write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError, match="no row, where and value columns"):
        sample_report(calibrate, sweep, CORNER)


@pytest.mark.parametrize("old, new", [
    ("feedthrough_x,ss_cold sample 6,0.29,", "feedthrough_x,ss_cold sample 6,abc,"),
    ("feedthrough_x,ss_cold sample 6,0.29,", "feedthrough_x,ss_cold sample 6,nan,"),
    ("feedthrough_x,ss_cold sample 6,0.29,", "feedthrough_x,ss_cold sample 6,-0.29,"),
    ("feedthrough_x,ss_cold sample 6,0.29,", "feedthrough_x,ss_cold sample 6,,"),
    ("feedthrough_x,ss_cold sample 6,0.29,", "feedthrough_x,ss_cold sample six,0.29,"),
    ("feedthrough_x,ss_cold sample 6,0.29,", "feedthrough_x,ss_cold sample 5,0.29,"),
])
def test_garbled_calibrate_row_fails(tmp_path, old, new):
    calibrate, sweep = copy_cases(tmp_path)
    text = calibrate.read_text()
    assert old in text
    calibrate.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match="feedthrough_x"):
        sample_report(calibrate, sweep, CORNER)


def test_unequal_calibrate_samples_fail(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    with calibrate.open("a") as handle:
        handle.write("residual_offset,ss_cold sample 9,0.1,% FS,schematic\n")
    with pytest.raises(MeasureError, match="samples of residual_offset and untrimmed_offset"):
        sample_report(calibrate, sweep, CORNER)


def test_sample_without_sweep_folder_fails(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    with calibrate.open("a") as handle:
        for row in ("untrimmed_offset", "residual_offset", "feedthrough_x", "feedthrough_y",
                    "trim_code_inside"):
            handle.write(f"{row},ss_cold sample 9,1,% FS,schematic\n")
    with pytest.raises(MeasureError, match="no folder for sample 9"):
        sample_report(calibrate, sweep, CORNER)


def test_too_few_samples_fail(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    lines = [line for line in calibrate.read_text().splitlines()
             if "ss_cold sample 8," not in line]
    calibrate.write_text("\n".join(lines) + "\n")
    shutil.rmtree(post_log(sweep, 8).parent)
    with pytest.raises(MeasureError, match="7 samples of untrimmed_offset"):
        sample_report(calibrate, sweep, CORNER)


# ---------------------------------------------------------------- command line

def test_tool_fails_with_nonzero_exit(tmp_path):
    calibrate, sweep = copy_cases(tmp_path)
    post_log(sweep, 2).unlink()
    result = run_tool(calibrate, sweep, CORNER)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offset_sigma:" in result.stderr and "post.log: missing" in result.stderr
    assert run_tool(calibrate, CORNER).returncode != 0

# ---------------------------------------------------------------------------
# test_offset_sigma.py  tests of the untrimmed offset spread
# ---------------------------------------------------------------------------

import math

import pytest

from tools.offset_sigma import offset_spread, sample_report, untrimmed_offsets
from tools.whamult_measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def samples(corner, values, row="untrimmed_offset"):
    return [f"{row},{corner} sample {index + 1},{value},% FS,schematic\n"
            for index, value in enumerate(values)]


def test_known_rms(tmp_path):
    # eight samples of 3 and 4 in turn: RMS is sqrt(12.5)
    path = write(tmp_path, samples("ss_cold", [3, 4] * 4) + samples("tt", [40] * 8))
    figures = offset_spread(untrimmed_offsets(path, "ss_cold"))
    assert figures["samples"] == 8
    assert figures["untrimmed_rms_pct"] == pytest.approx(math.sqrt(12.5))
    assert figures["untrimmed_max_pct"] == 4


def test_largest_in_either_order(tmp_path):
    for values in ([9, 1, 1, 1, 1, 1, 1, 2], [2, 1, 1, 1, 1, 1, 1, 9]):
        path = write(tmp_path, samples("ff_hot", values))
        assert offset_spread(untrimmed_offsets(path, "ff_hot"))["untrimmed_max_pct"] == 9


def test_other_rows_and_nominal_ignored(tmp_path):
    lines = samples("tt", [1] * 8) + samples("tt", [50] * 8, row="residual_offset")
    lines.append("untrimmed_offset,tt,70,% FS,schematic\n")
    path = write(tmp_path, lines)
    assert offset_spread(untrimmed_offsets(path, "tt"))["untrimmed_rms_pct"] == pytest.approx(1)


@pytest.mark.parametrize("lines", [
    [],
    samples("tt", [1] * 7),
    samples("tt", [1] * 7) + ["untrimmed_offset,tt sample 8,nan,% FS,schematic\n"],
    samples("tt", [1] * 7) + ["untrimmed_offset,tt sample 8,abc,% FS,schematic\n"],
    samples("tt", [1] * 7) + ["untrimmed_offset,tt sample 8,-1,% FS,schematic\n"],
])
def test_short_or_garbled_fails(tmp_path, lines):
    with pytest.raises(MeasureError):
        untrimmed_offsets(write(tmp_path, lines), "tt")


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(MeasureError):
        untrimmed_offsets(tmp_path / "none.csv", "tt")
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(MeasureError):
        untrimmed_offsets(path, "tt")


def report_lines(corner, count=8, **overrides):
    rows = {"untrimmed_offset": [3, 4] * (count // 2), "residual_offset": [0.2] * count,
            "feedthrough_x": [0.5] * count, "feedthrough_y": [0.7] * count,
            "trim_code_inside": [30] * count, "dac_step_largest": [0.8] * count}
    rows.update(overrides)
    return [line for row, values in rows.items() for line in samples(corner, values, row)]


def test_report_known_answer(tmp_path):
    path = write(tmp_path, report_lines("ff_hot", residual_offset=[0.1] * 7 + [0.6],
                                        trim_code_inside=[20, 40] + [30] * 6))
    figures = sample_report(path, "ff_hot")
    assert figures["untrimmed_rms_pct"] == pytest.approx(math.sqrt(12.5))
    assert figures["residual_max_pct"] == pytest.approx(0.6)
    assert figures["feedthrough_x_max_pct"] == pytest.approx(0.5)
    assert figures["feedthrough_y_max_pct"] == pytest.approx(0.7)
    assert figures["dac_step_max_pct"] == pytest.approx(0.8)
    assert (figures["code_min"], figures["code_max"]) == (20, 40)


def test_report_extremes_in_either_order(tmp_path):
    for codes in ([12, 50] + [30] * 6, [30] * 6 + [50, 12]):
        figures = sample_report(write(tmp_path, report_lines("tt", trim_code_inside=codes)), "tt")
        assert (figures["code_min"], figures["code_max"]) == (12, 50)


def test_report_missing_row_or_sample_fails(tmp_path):
    lines = [line for line in report_lines("tt") if not line.startswith("dac_step_largest")]
    with pytest.raises(MeasureError):
        sample_report(write(tmp_path, lines), "tt")
    lines = report_lines("tt", count=10, feedthrough_x=[0.5] * 9)
    with pytest.raises(MeasureError):
        sample_report(write(tmp_path, lines), "tt")


def test_report_from_two_files(tmp_path):
    lines = report_lines("ss_cold")
    sweep = [line for line in lines if line.startswith("dac_step_largest")]
    calibrate = [line for line in lines if not line.startswith("dac_step_largest")]
    (tmp_path / "calibrate").mkdir()
    (tmp_path / "sweep").mkdir()
    paths = [write(tmp_path / "calibrate", calibrate), write(tmp_path / "sweep", sweep)]
    figures = sample_report(paths, "ss_cold")
    assert figures["dac_step_max_pct"] == pytest.approx(0.8)
    assert figures["samples"] == 8
    with pytest.raises(MeasureError):
        sample_report(paths[:1], "ss_cold")
    with pytest.raises(MeasureError):
        sample_report([paths[0], tmp_path / "none.csv"], "ss_cold")

# ---------------------------------------------------------------------------
# test_datasheet_table.py  tests of the electrical-characteristics table
# ---------------------------------------------------------------------------

import pytest

from tools.datasheet_table import read_values, table_rows
from tools.whamult_measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"

CONFIG = """
[[spec]]
name = "fullscale"
about = "Full scale"
figure = "transfer.fullscale_mv"
min = 400
unit = "mV"

[[spec]]
name = "model_gain"
about = "Model gain"
figure = "model.gain_error_pct"
max = 3
unit = "%"
"""


def write(tmp_path, lines):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "".join(lines))
    return [(config, values)]


def test_min_typ_max_in_either_order(tmp_path):
    forward = ["fullscale,tt,800,mV,schematic\n", "fullscale,ss_hot,410,mV,schematic\n",
               "fullscale,ss_cold,1190,mV,schematic\n", "fullscale,ff_cold,1230,mV,schematic\n"]
    for lines in (forward, forward[::-1]):
        rows = table_rows(write(tmp_path, lines))
        assert rows[0][:6] == ("Full scale", "410", "800", "1230", "mV", "≥ 400")
        assert rows[0][6] == "transistors, core extracted"


def test_samples_and_source(tmp_path):
    lines = ["model_gain,tt,0.5,%,schematic\n", "model_gain,ff_hot sample 2,-1.5,%,schematic\n"]
    row = table_rows(write(tmp_path, lines))[0]
    assert row[1:4] == ("-1.5", "0.5", "0.5")
    assert row[6] == "model"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", ["fullscale,tt,abc,mV,schematic\n",
                                  "fullscale,nokit,800,mV,schematic\n",
                                  "fullscale,tt\n"])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(MeasureError):
        table_rows(write(tmp_path, [line]))


def test_no_row_fails(tmp_path):
    with pytest.raises(MeasureError):
        table_rows(write(tmp_path, ["other,tt,1,mV,schematic\n"]))

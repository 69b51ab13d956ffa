# -----------------------------------------------------------------------------
# test_flow_report.py  Tests of the flow's report readers
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
READER = ROOT / "flow" / "flow_report.tcl"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def read(*args):
    return subprocess.run(["tclsh", str(READER), *map(str, args)],
                          capture_output=True, text=True, timeout=30)


def figures(*args):
    result = read(*args)
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: value for name, value in pairs}


def refused(*args):
    result = read(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# ---------------------------------------------------------------- routing DRC

def test_drc_counts_report_against_last_summary():
    # summaries 56, 1, 15, 3: the last one binds, not the largest or smallest
    found = figures("drc", CASES / "route_drc_three.rpt", CASES / "route_three.log")
    assert found == {"drc_violations": "3"}


def test_drc_clean_report_is_empty():
    found = figures("drc", CASES / "route_drc_clean.rpt", CASES / "route_clean.log")
    assert found == {"drc_violations": "0"}


@pytest.mark.parametrize("report, log", [
    ("route_drc_three.rpt", "route_clean.log"),
    ("route_drc_clean.rpt", "route_three.log"),
])
def test_drc_report_and_log_disagree(report, log):
    assert "lists" in refused("drc", CASES / report, CASES / log)


def test_drc_garbled_report():
    assert "unexpected line" in refused("drc", CASES / "route_drc_garbled.rpt",
                                        CASES / "route_three.log")


def test_drc_log_without_summary():
    assert "no violation summary" in refused("drc", CASES / "route_drc_clean.rpt",
                                             CASES / "antenna_clean.log")


def test_drc_missing_report(tmp_path):
    assert "missing report" in refused("drc", tmp_path / "5_route_drc.rpt",
                                       CASES / "route_clean.log")


# ---------------------------------------------------------------- antennas

@pytest.mark.parametrize("log, count", [("antenna_two.log", "2"), ("antenna_clean.log", "0")])
def test_antenna_count(log, count):
    assert figures("antenna", CASES / log) == {"antenna_violations": count}


@pytest.mark.parametrize("log", ["antenna_truncated.log", "antenna_pins_only.log",
                                 "antenna_twice.log", "route_clean.log", "missing.log"])
def test_antenna_bad_log(log):
    refused("antenna", CASES / log)


# ---------------------------------------------------------------- slack

def test_slack_from_sta_session():
    found = figures("slack", CASES / "sta_slow.log")
    assert found == {"setup": "9.0407", "hold": "0.7426"}


def test_slack_negative_setup_listed_after_hold():
    # setup below hold here, the other way round in sta_slow.log
    found = figures("slack", CASES / "sta_negative.log")
    assert found == {"setup": "-1.2500", "hold": "0.4125"}
    assert float(found["setup"]) < 0


@pytest.mark.parametrize("log", ["sta_truncated.log", "sta_garbled.log", "sta_twice.log",
                                 "missing.log"])
def test_slack_bad_log(log):
    refused("slack", CASES / log)


def test_usage():
    assert "usage" in refused("slack")

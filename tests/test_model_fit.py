# -----------------------------------------------------------------------------
# test_model_fit.py  Tests of the model fit and the model figures
# -----------------------------------------------------------------------------

import itertools
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from tools import model_fit as fit
from tools.whamult_measure import MeasureError

# terms of the synthetic case in tests/cases/model
KNOWN = {
    "GAIN": 12.0, "CUBIC_X": -1.5, "CUBIC_Y": 2.5, "CUBIC_XY": -20.0,
    "FEED_X": 0.004, "FEED_Y": -0.006, "OFFSET": 0.001,
    "TAU_NS": 250.0, "DAC_STEP": 0.005, "DAC_HALF": 0.0025,
}
TOLERANCE = {"TAU_NS": 1e-3, "CUBIC_XY": 1e-5}


# ---------------------------------------------------------------- helpers

def transfer(terms):
    def output(x, y):
        return (terms["GAIN"] * x * y + terms["CUBIC_X"] * x**3 * y + terms["CUBIC_Y"] * x * y**3
                + terms["CUBIC_XY"] * x**3 * y**3 + terms["FEED_X"] * x + terms["FEED_Y"] * y
                + terms["CONSTANT"])
    return output


def write_table(path, names, *columns):
    rows = "".join(" ".join(f"{value: .8e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows)
    return path


def write_fit_lines(folder, output, reverse=False, points=9):
    swept = np.linspace(-0.25, 0.25, points)
    if reverse:
        swept = swept[::-1]
    levels = fit.FIT_LEVELS[::-1] if reverse else fit.FIT_LEVELS
    for index, level in enumerate(levels):
        held = np.full_like(swept, level)
        write_table(folder / f"fit_x_{index}.txt", ["v-sweep", "xd", "yd", "vout"],
                    swept, swept, held, output(swept, held))
        write_table(folder / f"fit_y_{index}.txt", ["v-sweep", "xd", "yd", "vout"],
                    swept, held, swept, output(held, swept))


def copy_case(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def run_script(command, folder):
    return subprocess.run([sys.executable, "tools/model_fit.py", command, str(folder)], cwd=ROOT,
                          env=dict(os.environ), capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------- transfer fit

SIGNED_TERMS = [
    {"GAIN": 12.0, "CUBIC_X": -1.5, "CUBIC_Y": 2.5, "CUBIC_XY": -20.0,
     "FEED_X": 0.004, "FEED_Y": -0.006, "CONSTANT": 0.0035},
    {"GAIN": -6.0, "CUBIC_X": 3.0, "CUBIC_Y": -0.8, "CUBIC_XY": 35.0,
     "FEED_X": -0.01, "FEED_Y": 0.002, "CONSTANT": -0.02},
]


@pytest.mark.parametrize("terms", SIGNED_TERMS)
def test_fit_recovers_terms(tmp_path, terms):
    write_fit_lines(tmp_path, transfer(terms))
    x, y, v = fit.read_points(tmp_path, "fit_*.txt")
    fit.check_fit_lines(x, y)
    found = fit.fit_transfer(x, y, v)
    for name, value in terms.items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-7), name


def test_fit_either_order(tmp_path):
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    forward.mkdir()
    backward.mkdir()
    write_fit_lines(forward, transfer(SIGNED_TERMS[0]))
    write_fit_lines(backward, transfer(SIGNED_TERMS[0]), reverse=True)
    first = fit.fit_transfer(*fit.read_points(forward, "fit_*.txt"))
    second = fit.fit_transfer(*fit.read_points(backward, "fit_*.txt"))
    for name in first:
        assert second[name] == pytest.approx(first[name], rel=1e-9, abs=1e-12), name


def test_fit_needs_interior_lines(tmp_path):
    write_fit_lines(tmp_path, transfer(SIGNED_TERMS[0]))
    (tmp_path / "fit_y_1.txt").unlink()
    x, y, _ = fit.read_points(tmp_path, "fit_*.txt")
    with pytest.raises(MeasureError, match="no y line"):
        fit.check_fit_lines(x, y)


def test_fit_short_line_fails(tmp_path):
    write_fit_lines(tmp_path, transfer(SIGNED_TERMS[0]), points=5)
    with pytest.raises(MeasureError, match="at least"):
        fit.check_fit_lines(*fit.read_points(tmp_path, "fit_*.txt")[:2])


def test_fit_stray_point_fails(tmp_path):
    write_fit_lines(tmp_path, transfer(SIGNED_TERMS[0]))
    write_table(tmp_path / "fit_z.txt", ["v-sweep", "xd", "yd", "vout"], [0.1], [0.1], [0.1], [0.12])
    with pytest.raises(MeasureError, match="no fit line"):
        fit.check_fit_lines(*fit.read_points(tmp_path, "fit_*.txt")[:2])


def test_fit_parameters_of_case(tmp_path):
    parameters = fit.fit_parameters(copy_case(tmp_path))
    assert list(parameters) == list(fit.PARAMETERS)
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=TOLERANCE.get(name, 1e-6)), name


# ---------------------------------------------------------------- output pole

def pole_response(tau_ns, start=1e3):
    frequency = start * 10 ** (np.arange(101) / 20)
    response = -2.5 / (1 + 2j * math.pi * frequency * tau_ns * 1e-9)
    return frequency, response.real, response.imag


@pytest.mark.parametrize("tau_ns", [100.0, 400.0])
def test_pole_known(tau_ns):
    assert fit.output_pole_ns(*pole_response(tau_ns)) == pytest.approx(tau_ns, rel=1e-3)


def test_pole_never_falls():
    frequency, real, imaginary = pole_response(0.1)
    with pytest.raises(MeasureError, match="never falls"):
        fit.output_pole_ns(frequency, real, imaginary)


def test_pole_sweep_starts_too_high():
    with pytest.raises(MeasureError, match="decade"):
        fit.output_pole_ns(*pole_response(250.0, start=2e5))


# ---------------------------------------------------------------- trim sweep

def trim_rows(step, half, offset=0.001, low_code=32):
    code = np.append(np.arange(64.0), low_code)
    cal = np.append(np.ones(64), 0.0)
    vout = np.append(offset + step * (np.arange(64) - 32), offset + step * (low_code - 32) + half)
    return code, cal, vout


@pytest.mark.parametrize("step, half", [(0.005, 0.0025), (-0.004, 0.0015)])
def test_trim_known(step, half):
    found_step, found_half = fit.trim_terms(*trim_rows(step, half))
    assert found_step == pytest.approx(step, rel=1e-9)
    assert found_half == pytest.approx(half, rel=1e-9)


def test_trim_half_at_other_code():
    assert fit.trim_terms(*trim_rows(0.005, 0.002, low_code=10))[1] == pytest.approx(0.002, rel=1e-9)


@pytest.mark.parametrize("case", ["missing code", "duplicate code", "two low rows", "no low row",
                                  "odd cal", "flat"])
def test_trim_bad(case):
    code, cal, vout = trim_rows(0.005, 0.0025)
    if case == "missing code":
        code, cal, vout = np.delete(code, 5), np.delete(cal, 5), np.delete(vout, 5)
    elif case == "duplicate code":
        code[5] = 6
    elif case == "two low rows":
        cal[5] = 0
    elif case == "no low row":
        cal[-1] = 1
        code[-1] = 70
    elif case == "odd cal":
        cal[3] = 0.5
    else:
        vout[:] = 0.001
    with pytest.raises(MeasureError):
        fit.trim_terms(code, cal, vout)


# ---------------------------------------------------------------- held-out gain

def point_grid(output, values):
    return {(round(x, 6), round(y, 6)): output(x, y) for x in values for y in values}


HELD_VALUES = [sign * magnitude for magnitude in fit.HELD_MAGNITUDES for sign in (1, -1)]


@pytest.mark.parametrize("order", ["first worse", "second worse"])
def test_gain_error_picks_worst(order):
    output = transfer(SIGNED_TERMS[0])
    scales = {(0.1, 0.15): 0.98, (0.2, 0.2): 0.99}
    if order == "second worse":
        scales = {(0.1, 0.15): 0.99, (0.2, 0.2): 0.98}

    def measured(x, y):
        return output(x, y) * scales.get((round(abs(x), 6), round(abs(y), 6)), 1.0)

    error = fit.gain_error_pct(point_grid(measured, HELD_VALUES), point_grid(output, HELD_VALUES))
    assert error == pytest.approx((1 / 0.98 - 1) * 100, rel=1e-9)


def test_gain_error_ignores_offset_and_feed():
    output = transfer(SIGNED_TERMS[0])
    plain = dict(SIGNED_TERMS[0], FEED_X=0.0, FEED_Y=0.0, CONSTANT=0.0)
    error = fit.gain_error_pct(point_grid(output, HELD_VALUES), point_grid(transfer(plain), HELD_VALUES))
    assert error < 1e-9


def test_gain_error_missing_point():
    output = transfer(SIGNED_TERMS[0])
    transistor = point_grid(output, HELD_VALUES)
    del transistor[(-0.15, 0.2)]
    with pytest.raises(MeasureError, match="no point"):
        fit.gain_error_pct(transistor, point_grid(output, HELD_VALUES))


def test_held_point_on_fit_line_fails(tmp_path):
    folder = copy_case(tmp_path)
    write_table(folder / "fit_x_9.txt", ["v-sweep", "xd", "yd", "vout"],
                [0.2], [0.2], [0.15], [0.3])
    with pytest.raises(MeasureError, match="also a fit point"):
        fit.model_figures(folder)


# ---------------------------------------------------------------- grid linearity

def cubic_line_deviation(swept, cubic):
    slope = np.sum(swept**4) / np.sum(swept**2)
    return abs(cubic) * np.max(np.abs(swept**3 - slope * swept))


@pytest.mark.parametrize("name, cubic", [("CUBIC_X", 2.0), ("CUBIC_X", -2.0), ("CUBIC_Y", 2.0),
                                         ("CUBIC_Y", -2.0)])
def test_grid_linearity_known(name, cubic):
    terms = {"GAIN": 12.0, "CUBIC_X": 0.0, "CUBIC_Y": 0.0, "CUBIC_XY": 0.0,
             "FEED_X": 0.0, "FEED_Y": 0.0, "CONSTANT": 0.01}
    terms[name] = cubic
    values = np.linspace(-0.25, 0.25, 11)
    output = np.array([[transfer(terms)(x, y) for x in values] for y in values])
    scale = 12.0 * 0.25**2 + cubic * 0.25**4
    expected = cubic_line_deviation(values, cubic * 0.25) / scale * 100
    assert fit.grid_linearity_pct(values, values, output, scale) == pytest.approx(expected, rel=1e-9)


def test_grid_fullscale_four_quadrant():
    values = np.linspace(-0.25, 0.25, 5)
    table = point_grid(transfer(SIGNED_TERMS[1]), values)
    expected = -6.0 * 0.25**2 + (3.0 - 0.8) * 0.25**4 + 35.0 * 0.25**6
    assert fit.fullscale(table, "grid") == pytest.approx(expected, rel=1e-9)


def test_grid_not_rectangular(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "grid.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:-1]))
    with pytest.raises(MeasureError, match="rectangular"):
        fit.read_grid(path)


# ---------------------------------------------------------------- residual sweep

def residual_rows(worst):
    offset = 0.005 * ((np.arange(256) + 0.5) / 4 - 32)
    code = np.full(256, 32.0)
    done = np.ones(256)
    out = np.tile([0.0015, -0.0005, 0.0005, -0.0015], 64)
    for index, value in worst.items():
        out[index] = value
    return offset, code, done, out


@pytest.mark.parametrize("worst", [{10: -0.004, 200: 0.003}, {10: 0.003, 200: -0.004}])
def test_residual_picks_worst(worst):
    figure = fit.residual_sweep_pct(*residual_rows(worst), 0.005, 0.8)
    assert figure == pytest.approx(0.004 / 0.8 * 100, rel=1e-9)


@pytest.mark.parametrize("case", ["not done", "narrow", "short", "bad code"])
def test_residual_bad(case):
    offset, code, done, out = residual_rows({})
    if case == "not done":
        done[7] = 0
    elif case == "narrow":
        offset = offset / 2
    elif case == "short":
        offset, code, done, out = offset[:40], code[:40], done[:40], out[:40]
    else:
        code[3] = 64
    with pytest.raises(MeasureError):
        fit.residual_sweep_pct(offset, code, done, out, 0.005, 0.8)


# ---------------------------------------------------------------- re-search record

@pytest.mark.parametrize("first, again", [(31, 33), (33, 31)])
def test_recal_change_known(first, again):
    change = fit.recal_code_change(np.array([1.0, 2.0]), np.array([first, again], float), np.ones(2))
    assert change == again - first


@pytest.mark.parametrize("case", ["one search", "three searches", "reversed", "code too high",
                                  "code not whole", "not done"])
def test_recal_bad(case):
    search, code, done = np.array([1.0, 2.0]), np.array([20.0, 21.0]), np.ones(2)
    if case == "one search":
        search, code, done = search[:1], code[:1], done[:1]
    elif case == "three searches":
        search, code, done = np.arange(1.0, 4.0), np.full(3, 20.0), np.ones(3)
    elif case == "reversed":
        search = search[::-1]
    elif case == "code too high":
        code[1] = 64
    elif case == "code not whole":
        code[0] = 20.5
    else:
        done[1] = 0
    with pytest.raises(MeasureError):
        fit.recal_code_change(search, code, done)


def test_recal_garbled_fails_figures(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "recal.txt", "2 30 1", "2 3O 1")
    with pytest.raises(MeasureError):
        fit.model_figures(folder)


# ---------------------------------------------------------------- parameters file

def test_parameters_round_trip(tmp_path):
    fit.write_parameters(tmp_path / "params.txt", KNOWN)
    assert fit.read_parameters(tmp_path / "params.txt") == pytest.approx(KNOWN, rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "unknown", "duplicate", "garbled"])
def test_parameters_bad(tmp_path, change):
    folder = copy_case(tmp_path)
    path = folder / "params.txt"
    if change == "missing":
        edit(path, "TAU_NS", "# TAU_NS")
        edit(path, "# TAU_NS 2.500000000e+02\n", "")
    elif change == "unknown":
        edit(path, "TAU_NS", "TAU_US")
    elif change == "duplicate":
        edit(path, "GAIN 1.200000000e+01\n", "GAIN 1.200000000e+01\nGAIN 1.200000000e+01\n")
    else:
        edit(path, "GAIN 1.200000000e+01", "GAIN 1.2000x0000e+01")
    with pytest.raises(MeasureError):
        fit.read_parameters(path)


# ---------------------------------------------------------------- bad inputs

def last_value(text, word):
    lines = text.splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1] + [word])
    return "\n".join(lines) + "\n"


BAD_FILES = {
    "truncated fit line": ("fit_x_2.txt", lambda text: text[:-1]),
    "cut fit row": ("fit_y_3.txt", lambda text: text.rstrip("\n").rsplit(" ", 2)[0] + "\n"),
    "garbled fit value": ("fit_x_4.txt", lambda text: last_value(text, "7.5O2e-01")),
    "nan fit value": ("fit_y_0.txt", lambda text: last_value(text, "nan")),
    "no header": ("fit_x_1.txt", lambda text: text.split("\n", 1)[1]),
    "blank inside": ("fit_x_1.txt", lambda text: text.replace("\n", "\n\n", 3)),
    "binary": ("fit_x_1.txt", lambda text: "\xff\xfe" + text),
    "empty ac": ("ac.txt", lambda text: ""),
    "truncated ac": ("ac.txt", lambda text: text[:-20]),
    "garbled ac": ("ac.txt", lambda text: text.replace("e+03", "e+0.3", 1)),
    "truncated trim": ("trim.txt", lambda text: text[:-3]),
    "garbled trim": ("trim.txt", lambda text: text.replace(" 1.00000000e+00", " 1.0000000Oe+00", 1)),
    "trim header only": ("trim.txt", lambda text: text.split("\n", 1)[0] + "\n"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_fails_fit(tmp_path, case):
    folder = copy_case(tmp_path)
    name, change = BAD_FILES[case]
    path = folder / name
    text = path.read_text()
    assert change(text) != text
    path.write_bytes(change(text).encode("latin-1"))
    with pytest.raises(MeasureError):
        fit.fit_parameters(folder)


@pytest.mark.parametrize("name", ["ac.txt", "trim.txt", "fit_x_0.txt"])
def test_missing_file_fails_fit(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        fit.fit_parameters(folder)


@pytest.mark.parametrize("name", ["grid.txt", "thd.txt", "residual.txt", "recal.txt", "params.txt",
                                  "held_3.txt"])
def test_missing_file_fails_figures(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        fit.model_figures(folder)


@pytest.mark.parametrize("name", ["grid.txt", "thd.txt", "residual.txt", "recal.txt"])
def test_truncated_model_run_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    path = folder / name
    path.write_text(path.read_text()[:-9])
    with pytest.raises(MeasureError):
        fit.model_figures(folder)


# ---------------------------------------------------------------- command line

def test_fit_command(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "params.txt").unlink()
    result = run_script("fit", folder)
    assert result.returncode == 0, result.stderr
    parameters = fit.read_parameters(folder / "params.txt")
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=TOLERANCE.get(name, 1e-6)), name


def test_figures_command():
    result = run_script("figures", CASE)
    assert result.returncode == 0, result.stderr
    expected = parse_figures((CASE / "expected.txt").read_text())
    figures = parse_figures(result.stdout)
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert "real-number model" in result.stdout.splitlines()[0]


def test_figures_known_values():
    figures = parse_figures(run_script("figures", CASE).stdout)
    assert figures["gain_error_pct"] == pytest.approx((1 / 0.98 - 1) * 100, rel=1e-5)
    fullscale = 12.0 * 0.25**2 + (-1.5 + 2.5) * 0.25**4 - 20.0 * 0.25**6
    assert figures["residual_sweep_pct"] == pytest.approx(0.003 / fullscale * 100, rel=1e-5)
    assert figures["recal_code_change"] == -1
    cubic = -1.5 * 0.2 - 20.0 * 0.2**3
    linear = 12.0 * 0.2 + 2.5 * 0.2**3 + 0.004
    expected = 20 * math.log10(abs(cubic * 0.25**3 / 4) / abs(linear * 0.25 + 0.75 * cubic * 0.25**3))
    assert figures["thd_dbc"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("command", ["fit", "figures"])
def test_command_fails_without_input(tmp_path, command):
    result = run_script(command, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "model_fit:" in result.stderr


def test_command_usage():
    result = subprocess.run([sys.executable, "tools/model_fit.py", "plot"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_fit.py  Model parameter fit and figures of the model
# -----------------------------------------------------------------------------
"""Usage: model_fit.py fit FOLDER      writes FOLDER/params.txt
          model_fit.py figures FOLDER  prints the figures of the model runs"""

import itertools
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.thd import thd_dbc  # noqa: E402
from tools.whamult_measure import MeasureError, number, read_lines  # noqa: E402

SPAN            = 0.25                          # input full scale (V)
FIT_LEVELS      = (-0.25, -0.125, 0.0, 0.125, 0.25)
HELD_MAGNITUDES = (0.1, 0.15, 0.2)
LEVEL_SLACK     = 1e-6                          # V
COVER           = 1e-3                          # sweep end tolerance (V)
LINE_POINTS     = 7
GRID_LINES      = 5
CODES           = 64
MID_CODE        = 32
THD_FREQUENCY   = 1e3                           # Hz
RESIDUAL_ROWS   = 64
STILL           = 1e-6                          # least span of the trim sweep (V)

TERMS = ("GAIN", "CUBIC_X", "CUBIC_Y", "CUBIC_XY", "FEED_X", "FEED_Y", "CONSTANT")
PARAMETERS = {
    "GAIN":     "V/V^2",
    "CUBIC_X":  "V/V^4",
    "CUBIC_Y":  "V/V^4",
    "CUBIC_XY": "V/V^6",
    "FEED_X":   "V/V",
    "FEED_Y":   "V/V",
    "OFFSET":   "V",
    "TAU_NS":   "ns",
    "DAC_STEP": "V",
    "DAC_HALF": "V",
}


# ---------------------------------------------------------------- reading

def read_named(path, names):
    """Columns of a table with a header of names, picked by name."""
    lines = read_lines(path)
    header = lines[0][1]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    rows = []
    for line, words in lines[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}:{line}: {len(words)} columns, expected {len(header)}")
        rows.append([number(path, line, word) for word in words])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def read_points(folder, pattern):
    paths = sorted(Path(folder).glob(pattern))
    if not paths:
        raise MeasureError(f"{folder}: no {pattern} files")
    columns = [read_named(path, ("xd", "yd", "vout")) for path in paths]
    return tuple(np.concatenate([table[name] for table in columns]) for name in ("xd", "yd", "vout"))


def on_level(values, level):
    return np.abs(values - level) <= LEVEL_SLACK


def point_table(x, y, v, name):
    table = {}
    for point in zip(x, y, v):
        key = (round(point[0], 6), round(point[1], 6))
        if key in table:
            raise MeasureError(f"{name}: point ({key[0]:g}, {key[1]:g}) given twice")
        table[key] = point[2]
    return table


def lookup(table, x, y, name):
    key = (round(x, 6), round(y, 6))
    if key not in table:
        raise MeasureError(f"{name}: no point at ({x:g}, {y:g})")
    return table[key]


# ---------------------------------------------------------------- fit

def check_fit_lines(x, y):
    for level in FIT_LEVELS:
        for swept, held, names in ((x, y, ("x", "y")), (y, x, ("y", "x"))):
            values = np.unique(np.round(swept[on_level(held, level)], 6))
            if (len(values) < LINE_POINTS or values[0] > -SPAN + COVER or values[-1] < SPAN - COVER):
                raise MeasureError(f"no {names[0]} line over +-{SPAN:g} V of at least {LINE_POINTS} "
                                   f"points at {names[1]} = {level:g} V")
    on_any = np.zeros(len(x), dtype=bool)
    for level in FIT_LEVELS:
        on_any |= on_level(x, level) | on_level(y, level)
    if not np.all(on_any):
        stray = np.flatnonzero(~on_any)[0]
        raise MeasureError(f"fit point ({x[stray]:g}, {y[stray]:g}) lies on no fit line")


def basis(x, y):
    return np.column_stack([x * y, x**3 * y, x * y**3, x**3 * y**3, x, y, np.ones_like(x)])


def fit_transfer(x, y, v):
    matrix = basis(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the fit points do not determine every term")
    coefficients = np.linalg.lstsq(matrix, np.asarray(v, dtype=float), rcond=None)[0]
    return dict(zip(TERMS, (float(value) for value in coefficients)))


def output_pole_ns(frequency, real, imaginary):
    if len(frequency) < 3:
        raise MeasureError("fewer than three AC points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("AC frequencies are not positive and rising")
    magnitude = np.hypot(real, imaginary)
    if magnitude[0] == 0:
        raise MeasureError("no AC response at the first frequency")

    # The gain at the first frequency is the reference, so the sweep must start well below the pole.
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    cut = -10 * math.log10(2)
    below = np.flatnonzero(level < cut)
    if below.size == 0:
        raise MeasureError("the AC response never falls by 3 dB")
    last = below[0]
    if last == 0 or frequency[last - 1] < 10 * frequency[0]:
        raise MeasureError("the AC sweep starts less than a decade below the -3 dB point")
    share = (cut - level[last - 1]) / (level[last] - level[last - 1])
    log_f = math.log10(frequency[last - 1]) + share * math.log10(frequency[last] / frequency[last - 1])
    return 1e9 / (2 * math.pi * 10**log_f)


def trim_terms(code, cal, vout, name="trim sweep"):
    if not np.all((cal == 0) | (cal == 1)):
        raise MeasureError(f"{name}: CAL is neither 0 nor 1")
    if np.any(code != np.round(code)) or np.any((code < 0) | (code >= CODES)):
        raise MeasureError(f"{name}: code is not an integer in 0..{CODES - 1}")
    high = cal == 1
    sweep = dict(zip(code[high].astype(int), vout[high]))
    if len(sweep) != np.count_nonzero(high):
        raise MeasureError(f"{name}: a code with CAL high is given twice")
    missing = [str(value) for value in range(CODES) if value not in sweep]
    if missing:
        raise MeasureError(f"{name}: no CAL high row for codes {', '.join(missing)}")
    low = np.flatnonzero(cal == 0)
    if low.size != 1:
        raise MeasureError(f"{name}: {low.size} rows with CAL low, expected one")

    codes = np.arange(CODES)
    step = float(np.polyfit(codes, [sweep[value] for value in codes], 1)[0])
    if abs(step) * (CODES - 1) < STILL:
        raise MeasureError(f"{name}: the static trim sweep does not move")
    half = float(vout[low[0]] - sweep[int(code[low[0]])])
    return step, half


def fit_parameters(folder):
    folder = Path(folder)
    x, y, v = read_points(folder, "fit_*.txt")
    check_fit_lines(x, y)
    terms = fit_transfer(x, y, v)

    ac = read_named(folder / "ac.txt", ("frequency", "gain_re", "gain_im"))
    tau = output_pole_ns(ac["frequency"], ac["gain_re"], ac["gain_im"])

    trim = read_named(folder / "trim.txt", ("code", "cal", "vout"))
    step, half = trim_terms(trim["code"], trim["cal"], trim["vout"], folder / "trim.txt")

    # The sweeps run with CAL low at the middle code, where the half unit is on,
    # and the model's OFFSET is the output with CAL high.
    parameters = {name: terms[name] for name in TERMS if name != "CONSTANT"}
    parameters.update(OFFSET=terms["CONSTANT"] - half, TAU_NS=tau, DAC_STEP=step, DAC_HALF=half)
    return {name: parameters[name] for name in PARAMETERS}


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


def read_parameters(path):
    parameters = {}
    for line, words in read_lines(path):
        if len(words) != 2:
            raise MeasureError(f"{path}:{line}: expected a name and a value")
        name = words[0]
        if name not in PARAMETERS:
            raise MeasureError(f"{path}:{line}: unknown parameter '{name}'")
        if name in parameters:
            raise MeasureError(f"{path}:{line}: duplicate parameter '{name}'")
        parameters[name] = number(path, line, words[1])
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return parameters


# ---------------------------------------------------------------- model figures

def read_grid(path):
    grid = read_named(path, ("x", "y", "out"))
    table = point_table(grid["x"], grid["y"], grid["out"], path)
    xs = sorted({key[0] for key in table})
    ys = sorted({key[1] for key in table})
    if len(table) != len(xs) * len(ys):
        raise MeasureError(f"{path}: the points do not fill a rectangular grid")
    for values, name in ((xs, "x"), (ys, "y")):
        if len(values) < GRID_LINES or values[0] > -SPAN + COVER or values[-1] < SPAN - COVER:
            raise MeasureError(f"{path}: {name} needs at least {GRID_LINES} values over +-{SPAN:g} V")
    output = np.array([[table[(column, row)] for column in xs] for row in ys])
    return np.array(xs), np.array(ys), output, table


def four_quadrant(table, x, y, name):
    def at(point_x, point_y):
        return lookup(table, point_x, point_y, name)
    return (at(x, y) - at(-x, y) - at(x, -y) + at(-x, -y)) / (4 * x * y)


def fullscale(table, name):
    return four_quadrant(table, SPAN, SPAN, name) * SPAN * SPAN


def line_deviation(swept, output):
    slope, intercept = np.polyfit(swept, output, 1)
    return float(np.max(np.abs(output - (slope * swept + intercept))))


def grid_linearity_pct(xs, ys, output, scale):
    worst = max(max(line_deviation(xs, row) for row in output),
                max(line_deviation(ys, column) for column in output.T))
    return worst / abs(scale) * 100


def gain_error_pct(transistor, model):
    worst = 0.0
    for x, y in itertools.product(HELD_MAGNITUDES, repeat=2):
        measured = four_quadrant(transistor, x, y, "held-out points")
        if measured == 0:
            raise MeasureError(f"no transistor gain at ({x:g}, {y:g})")
        error = abs(four_quadrant(model, x, y, "model grid") / measured - 1) * 100
        worst = max(worst, error)
    return worst


def residual_sweep_pct(offset, code, done, out, step, scale):
    if len(offset) < RESIDUAL_ROWS:
        raise MeasureError(f"residual sweep: {len(offset)} rows, at least {RESIDUAL_ROWS} needed")
    if not np.all(done == 1):
        raise MeasureError("residual sweep: a calibration did not finish")
    if np.any(code != np.round(code)) or np.any((code < 0) | (code >= CODES)):
        raise MeasureError(f"residual sweep: code outside 0..{CODES - 1}")
    reach = (MID_CODE - 1) * abs(step)
    if offset.min() > -reach or offset.max() < reach:
        raise MeasureError(f"residual sweep: offsets {offset.min():g} to {offset.max():g} V "
                           f"do not cover the DAC range")
    return float(np.max(np.abs(out))) / abs(scale) * 100


def recal_code_change(search, code, done):
    """Code of the re-search less the code of the first search, in LSB."""
    if list(search) != [1, 2]:
        raise MeasureError(f"re-search record: searches {', '.join(f'{s:g}' for s in search)}, "
                           f"expected 1 and 2")
    if np.any(code != np.round(code)) or np.any((code < 0) | (code >= CODES)):
        raise MeasureError(f"re-search record: code outside 0..{CODES - 1}")
    if not np.all(done == 1):
        raise MeasureError("re-search record: CAL_DONE low at the end of a search")
    return int(code[1] - code[0])


def model_figures(folder):
    folder = Path(folder)
    parameters = read_parameters(folder / "params.txt")

    x, y, v = read_points(folder, "held_*.txt")
    transistor = point_table(x, y, v, "held-out points")
    fit_x, fit_y, _ = read_points(folder, "fit_*.txt")
    fitted = set(zip(np.round(fit_x, 6), np.round(fit_y, 6)))
    for point_x, point_y in itertools.product(HELD_MAGNITUDES, repeat=2):
        for sign_x, sign_y in itertools.product((1, -1), repeat=2):
            if (round(sign_x * point_x, 6), round(sign_y * point_y, 6)) in fitted:
                raise MeasureError(f"held-out point ({sign_x * point_x:g}, {sign_y * point_y:g}) "
                                   f"is also a fit point")

    xs, ys, output, model = read_grid(folder / "grid.txt")
    scale = fullscale(model, "model grid")
    if scale == 0:
        raise MeasureError("the model's full scale is zero")

    record = read_named(folder / "thd.txt", ("time", "out"))
    residual = read_named(folder / "residual.txt", ("offset", "code", "done", "out"))
    recal = read_named(folder / "recal.txt", ("search", "code", "done"))

    return parameters, {
        "gain_error_pct": gain_error_pct(transistor, model),
        "thd_dbc": thd_dbc(record["time"], record["out"], THD_FREQUENCY),
        "grid_linearity_pct": grid_linearity_pct(xs, ys, output, scale),
        "residual_sweep_pct": residual_sweep_pct(residual["offset"], residual["code"], residual["done"],
                                                 residual["out"], parameters["DAC_STEP"], scale),
        "recal_code_change": recal_code_change(recal["search"], recal["code"], recal["done"]),
    }


# ---------------------------------------------------------------- commands

def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("fit", "figures"):
        sys.exit(__doc__)
    command, folder = arguments
    try:
        if command == "fit":
            write_parameters(Path(folder) / "params.txt", fit_parameters(folder))
            return
        parameters, figures = model_figures(folder)
    except MeasureError as error:
        sys.exit(f"model_fit: {error}")

    # Every figure is computed before the first is printed.
    print("figures of the real-number model whamult_model, fitted to the transistors at this corner")
    print("fitted parameters: " + ", ".join(f"{name} {value:.5g} {PARAMETERS[name]}"
                                            for name, value in parameters.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
